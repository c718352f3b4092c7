"""ngspice runner tests."""
import pytest

from magtrack import spice


def test_run_folder_takes_the_kits_spinit(tmp_path):
    # Ohm's law: 1 V across 1 kOhm gives 1 mA.
    figures = spice.run("* one resistor\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 2n\n.meas tran i_ma avg par('-i(v1)*1e3') from=0 to=2n\n.end\n",
              str(tmp_path))
    text = (tmp_path / ".spiceinit").read_text()
    print(text, figures)
    assert "set ngbehavior=hsa" in text and "set num_threads=1" in text
    assert figures["i_ma"] == pytest.approx(1.0, rel=1e-6)


def test_missing_kit_spinit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SPINIT", str(tmp_path / "nokit" / "spinit"))
    with pytest.raises(spice.SpiceError, match="spinit"):
        spice.run("* nothing\n.meas tran x find v(a) at=1n\n.end\n", str(tmp_path / "run"))

