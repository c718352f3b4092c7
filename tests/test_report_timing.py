"""Timing report tests."""
import dataclasses
import os
import re
from pathlib import Path

import pytest

from magtrack.liberty_read import LibertyReadError, read_liberty
from magtrack.report_timing import (CELLS, CORNERS, KIT_LIB, ReportError, check_header, check_table, main,
                                    report, significant)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SMALL = CASES / "liberty_small.lib"


def _small(cells=("case_inv",)):
    return read_liberty(str(SMALL), cells)


def _edited(tmp_path, old, new, name="edited.lib"):
    # Write liberty_small.lib with one edit, which must take.
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return str(path)


# ---- the reader on the small case

def test_small_case_reads():
    cell = _small().cell("case_inv")
    print(cell.leakage)
    assert cell.number("cell_leakage_power") == 0.5
    assert cell.leakage_when("!A") == 0.25 and cell.leakage_when("A") == 0.75
    assert cell.pin("A").number("rise_capacitance") == 0.004
    table = cell.pin("Y").table("A", "cell_rise")
    assert table.index_1 == (0.1, 0.3) and table.index_2 == (1, 2, 4)
    assert table.values == ((1, 2, 4), (3, 5, 9))
    assert cell.pin("Y").table("A", "cell_fall").values == ((-1, 0.5, 0.2), (3.5, 7, 12.5))


@pytest.mark.parametrize("case, message", [
    ("liberty_missing_index.lib", "cell_rise: no index_2"),
    ("liberty_garbled_values.lib", "garbled number '5x0'"),
    ("liberty_short_row.lib", "values row 2 has 2 numbers for 3 entries of index_2"),
    ("liberty_short_column.lib", "1 rows of values for 2 entries of index_1"),
])
def test_broken_table_fails(case, message):
    with pytest.raises(LibertyReadError, match=re.escape(message)):
        read_liberty(str(CASES / case))


def test_missing_cell_fails():
    with pytest.raises(LibertyReadError, match="no cell case_nand"):
        read_liberty(str(SMALL), ["case_inv", "case_nand"])


def test_missing_pin_and_table_fail():
    cell = _small().cell("case_inv")
    with pytest.raises(LibertyReadError, match="no pin X"):
        cell.pin("X")
    with pytest.raises(LibertyReadError, match="no rise_transition table related to pin A"):
        cell.pin("Y").table("A", "rise_transition")
    with pytest.raises(LibertyReadError, match="no timing group related to pin B"):
        cell.pin("Y").table("B", "cell_rise")
    with pytest.raises(LibertyReadError, match="no leakage_power when B"):
        cell.leakage_when("B")


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyReadError, match="no such Liberty file"):
        read_liberty(str(tmp_path / "nokit.lib"))


def test_garbled_attribute_fails(tmp_path):
    path = _edited(tmp_path, "cell_leakage_power : 0.5;", "cell_leakage_power : 0.5.1;")
    with pytest.raises(LibertyReadError, match="garbled number '0.5.1'"):
        read_liberty(path, ["case_inv"]).cell("case_inv").number("cell_leakage_power")


def test_unclosed_group_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(SMALL.read_text().rsplit("}", 2)[0])
    with pytest.raises(LibertyReadError, match="not closed"):
        read_liberty(str(path))


def test_table_in_two_groups_fails(tmp_path):
    # Two timing groups on one pin pair that both hold cell_rise: which one is meant is not known.
    text = SMALL.read_text()
    timing = text[text.index("      timing () {"):text.index("      internal_power () {")]
    path = tmp_path / "twice.lib"
    path.write_text(text.replace(timing, timing + timing, 1))
    pin = read_liberty(str(path)).cell("case_inv").pin("Y")
    with pytest.raises(LibertyReadError, match="2 timing groups related to pin A hold cell_rise"):
        pin.table("A", "cell_rise")


def test_skipped_cell_is_not_read():
    # A cell not asked for is stepped over, so the garbled one in this case does not stop the reader.
    lib = read_liberty(str(CASES / "liberty_garbled_values.lib"), [])
    assert lib.cells == {} and lib.attributes["time_unit"] == "1ns"


# ---- bilinear interpolation

def test_interpolation_at_grid_points_equals_values():
    table = _small().cell("case_inv").pin("Y").table("A", "cell_fall")
    for i, slew in enumerate(table.index_1):
        for j, load in enumerate(table.index_2):
            got = table.at(slew, load)
            print(f"slew {slew} load {load}: {got}")
            assert got == table.values[i][j]


def test_interpolation_between_points_by_hand():
    table = _small().cell("case_inv").pin("Y").table("A", "cell_rise")

    # Slew 0.15 is a quarter of 0.1 to 0.3, load 1.5 half of 1 to 2:
    # 0.75 * 0.5 * 1 + 0.25 * 0.5 * 3 + 0.75 * 0.5 * 2 + 0.25 * 0.5 * 5 = 2.125
    assert table.at(0.15, 1.5) == pytest.approx(2.125, abs=1e-12)

    # On the slew grid line 0.3, load 3 half of 2 to 4: (5 + 9) / 2 = 7
    assert table.at(0.3, 3) == pytest.approx(7.0, abs=1e-12)

    # Slew 0.2 half way, load 3 half way: (2 + 4 + 5 + 9) / 4 = 5
    assert table.at(0.2, 3) == pytest.approx(5.0, abs=1e-12)


def test_point_outside_the_grid_fails():
    table = _small().cell("case_inv").pin("Y").table("A", "cell_rise")
    with pytest.raises(LibertyReadError, match="outside the grid"):
        table.at(0.05, 2)
    with pytest.raises(LibertyReadError, match="outside the grid"):
        table.at(0.2, 4.001)


# ---- the report's own checks

def test_swapped_axes_fail():
    table = read_liberty(str(CASES / "liberty_swapped_axes.lib")).cell("case_inv").pin("Y").table("A", "cell_rise")
    with pytest.raises(ReportError, match="input slew then output load expected"):
        check_table(table, 0.1, 1, on_grid=False)


def test_point_off_our_grid_fails():
    table = _small().cell("case_inv").pin("Y").table("A", "cell_rise")
    with pytest.raises(ReportError, match="not slew index 2 and load index 3 of our grid"):
        check_table(table, 0.3, 4, on_grid=True)


def test_header_mismatch_fails():
    ours = read_liberty(str(ROOT / "lib" / f"mt_dense__{CORNERS[0]}.lib"), [])
    kit = read_liberty(os.path.expandvars(KIT_LIB.format(corner=CORNERS[0])), [])
    check_header(ours, kit, CORNERS[0])

    # Slew from 10 to 90 % in one file only
    other = dataclasses.replace(ours, attributes={**ours.attributes, "slew_lower_threshold_pct_rise": "10"})
    with pytest.raises(ReportError, match="slew_lower_threshold_pct_rise: 10.0 in"):
        check_header(other, kit, CORNERS[0])

    # The kit's file of another corner
    with pytest.raises(ReportError, match="is not at corner ss_100C_1v60"):
        check_header(ours, kit, CORNERS[1])

    # A leakage unit of pW
    other = dataclasses.replace(ours, attributes={**ours.attributes, "leakage_power_unit": "1pW"})
    with pytest.raises(ReportError, match="leakage_power_unit is '1pW'"):
        check_header(other, kit, CORNERS[0])


def test_significant_digits():
    assert significant(4574.468, 4) == "4574"
    assert significant(0.0079423, 4) == "0.007942"
    assert significant(111.0, 4) == "111.0"
    assert significant(-58.18602, 3) == "-58.2"
    assert significant(0, 4) == "0"


# ---- the report on the kit's Liberty and the committed lib/

def test_report_holds_both_cells_and_corners(tmp_path):
    text = report(str(tmp_path / "timing_vs_kit.md"), ours_folder=str(ROOT / "lib"))
    print(text)
    for corner in CORNERS:
        for cell in CELLS:
            assert f"### {cell} at {corner}" in text
        assert f"| {corner} |" in text
    for cell in ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__clkbuf_8"):
        assert cell in text
    assert text.count("| delay, output rise | ps |") == 4
    assert text.count("| leakage, A = 1 | pW |") == 4
    assert "n/a" not in text


def test_report_with_missing_kit_file_fails(tmp_path):
    out = tmp_path / "timing_vs_kit.md"
    code = main(["--out", str(out), "--ours", str(ROOT / "lib"), "--kit", str(tmp_path / "nokit_{corner}.lib")])
    assert code == 1 and not out.exists()
