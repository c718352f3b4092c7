"""Area report tests."""
import pytest

from magtrack.gds import write_gds
from magtrack.geometry import Cell, Rect
from magtrack.report_area import KIT_LEF, AreaError, gds_outline, kit_sizes, table, table_target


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


# ---- mt_12t, read from the retargeter's GDS

def _write_outline(folder, name, width, height, bounds=1):
    # Write a cell of a prBoundary and one metal shape, as the retargeter's GDS holds.
    cell = Cell(name, width, height)
    for k in range(bounds):
        cell.add(Rect("prBoundary", 0, 0, width, height))
    cell.add(Rect("met1", 0, 0, 340, 170))
    path = folder / f"{name}.gds"
    write_gds(str(path), cell, libname="mt_12t")
    return path


def test_target_table_reads_the_outline_from_gds(tmp_path):
    # 4 sites of 0.46 um by 4.08 um: 7.5072 um2, twice the dense inv_2's 3.7536 um2 and the kit's
    _write_outline(tmp_path, "mt_12t__inv_2", 1840, 4080)
    text = table_target(["inv_2"], gds_folder=str(tmp_path))
    print(text)
    assert ("| mt_12t__inv_2 | 1.84 | 4.08 | 7.5072 | mt_dense__inv_2 | 3.7536 | 2.00 | "
            "sky130_fd_sc_hd__inv_2 | 3.7536 | 2.00 |") in text


def test_target_table_follows_the_gds_not_the_generator(tmp_path):
    # Widen the outline in the GDS: the table must move with it.
    _write_outline(tmp_path, "mt_12t__inv_2", 2300, 4080)
    text = table_target(["inv_2"], gds_folder=str(tmp_path))
    print(text)
    assert "| mt_12t__inv_2 | 2.30 | 4.08 | 9.3840 | mt_dense__inv_2 | 3.7536 | 2.50 |" in text


def test_target_missing_gds_fails(tmp_path):
    with pytest.raises(AreaError, match="no such file") as caught:
        table_target(["inv_2"], gds_folder=str(tmp_path))
    print(caught.value)


def test_gds_with_two_outlines_fails(tmp_path):
    path = _write_outline(tmp_path, "mt_12t__inv_2", 1840, 4080, bounds=2)
    with pytest.raises(AreaError, match="2 prBoundary shapes") as caught:
        gds_outline(str(path))
    print(caught.value)
