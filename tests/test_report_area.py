"""Area report tests."""
import pytest

from magtrack.report_area import KIT_LEF, AreaError, kit_sizes, table


def test_kit_inv_2_size_from_lef():
    # 3 sites of 0.46 um by 2.72 um: 3.7536 um2, the area the kit's tt Liberty states for inv_2
    w, h = kit_sizes(KIT_LEF, ["sky130_fd_sc_hd__inv_2"])["sky130_fd_sc_hd__inv_2"]
    assert (w, h) == (1.38, 2.72)


def test_table_rows_match_hand_arithmetic():
    text = table("mt_dense", ["inv_2", "tap_1"])
    assert "| mt_dense__inv_2 | 1.38 | 2.72 | 3.7536 | sky130_fd_sc_hd__inv_2 | 3.7536 | 1.00 |" in text
    # two sites against the kit's one: 0.92 x 2.72 = 2.5024 um2 against 0.46 x 2.72 = 1.2512 um2
    assert "| mt_dense__tap_1 | 0.92 | 2.72 | 2.5024 | sky130_fd_sc_hd__tapvpwrvgnd_1 | 1.2512 | 2.00 |" in text


def test_missing_macro_fails():
    with pytest.raises(AreaError, match="no MACRO nokit_inv"):
        kit_sizes(KIT_LEF, ["nokit_inv"])


def test_missing_lef_fails(tmp_path):
    with pytest.raises(AreaError, match="no such LEF"):
        kit_sizes(str(tmp_path / "nokit.lef"), ["x"])


def test_macro_without_size_fails(tmp_path):
    lef = tmp_path / "cut.lef"
    lef.write_text("MACRO cut_1\n  CLASS CORE ;\nEND cut_1\n")
    with pytest.raises(AreaError, match="no SIZE"):
        kit_sizes(str(lef), ["cut_1"])
