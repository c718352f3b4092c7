"""Timing beside the kit's hd cells."""
from __future__ import annotations

import argparse
import math
import os
import sys

from magtrack.liberty_read import LibertyReadError, read_liberty

KIT_LIB = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
KIT_PREFIX = "sky130_fd_sc_hd__"
OURS = os.path.join("build", "lib")
LIBRARIES = ("mt_dense", "mt_12t")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")

# The table point: slew index 2 and load index 3 (from 0) of our 7 by 7 grid, the same at both corners.
SLEW_NS = 0.0531329
SLEW_INDEX, LOAD_INDEX = 2, 3
# cell -> (input, output, load in pF)
CELLS = {"inv_2": ("A", "Y", 0.01287307), "clkbuf_8": ("A", "X", 0.02574615)}

# Axes each table must have, by template variable (Liberty's own names).
SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"

# Header attributes that must agree between our file and the kit's before any figure is set beside another.
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
              "nom_voltage", "nom_temperature")
UNITS = {"time_unit": "1ns", "leakage_power_unit": "1nW"}

# Rows: label, unit, scale from Liberty units, kind, name
ROWS = (("delay, output rise", "ps", 1e3, "table", "cell_rise"),
        ("delay, output fall", "ps", 1e3, "table", "cell_fall"),
        ("slew, output rise", "ps", 1e3, "table", "rise_transition"),
        ("slew, output fall", "ps", 1e3, "table", "fall_transition"),
        ("internal energy, rise + fall", "fJ", 1e3, "energy", None),
        ("A rise capacitance", "fF", 1e3, "pin", "rise_capacitance"),
        ("A fall capacitance", "fF", 1e3, "pin", "fall_capacitance"),
        ("leakage, cell", "pW", 1e3, "cell", "cell_leakage_power"),
        ("leakage, A = 0", "pW", 1e3, "state", "!A"),
        ("leakage, A = 1", "pW", 1e3, "state", "A"))


class ReportError(ValueError):
    pass


def significant(value: float, digits: int) -> str:
    """VALUE to DIGITS significant digits in plain notation."""
    if value == 0:
        return "0"
    if not math.isfinite(value):
        raise ReportError(f"{value} is not a finite figure")
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{round(value, decimals):.{decimals}f}"


def check_table(table, slew: float, load: float, on_grid: bool):
    """Refuse a table whose axes are not slew then load, or, where ON_GRID, whose grid misses the point."""
    if len(table.variables) != 2 or table.variables[0] not in SLEW_VARIABLES or table.variables[1] != LOAD_VARIABLE:
        raise ReportError(f"{table.where}: axes {table.variables}; input slew then output load expected")
    if on_grid and (slew not in table.index_1 or load not in table.index_2 or
                    (table.index_1.index(slew), table.index_2.index(load)) != (SLEW_INDEX, LOAD_INDEX)):
        raise ReportError(f"{table.where}: slew {slew} ns and load {load} pF are not slew index {SLEW_INDEX} "
                          f"and load index {LOAD_INDEX} of our grid")


def figure(lib, cell_name: str, row, load: float, ours: bool) -> tuple[float, bool]:
    """One figure of one cell in Liberty units, and whether it was read at a grid point of every table."""
    _label, _unit, _scale, kind, name = row
    cell = lib.cell(cell_name)
    short = cell_name.split("__", 1)[1]
    pin_in, pin_out, _ = CELLS[short]
    if kind == "cell":
        return cell.number(name), True
    if kind == "state":
        return cell.leakage_when(name), True
    if kind == "pin":
        return cell.pin(pin_in).number(name), True

    # Read a table, or the sum of the two energy tables, at the point.
    names = ("rise_power", "fall_power") if kind == "energy" else (name,)
    total, exact = 0.0, True
    for table_name in names:
        table = cell.pin(pin_out).table(pin_in, table_name)
        check_table(table, SLEW_NS, load, on_grid=ours)
        exact = exact and SLEW_NS in table.index_1 and load in table.index_2
        total += table.at(SLEW_NS, load)
    return total, exact


def check_header(ours, kit, corner: str):
    """Refuse a pair of files whose units, thresholds, supply or temperature differ."""
    for lib in (ours, kit):
        if lib.name.split("__")[-1] != corner:
            raise ReportError(f"{lib.path}: library {lib.name} is not at corner {corner}")
        for name, want in UNITS.items():
            if lib.attributes.get(name) != want:
                raise ReportError(f"{lib.path}: {name} is {lib.attributes.get(name)!r}, {want!r} expected")
        load_unit = lib.complex.get("capacitive_load_unit", [[]])[0]
        if len(load_unit) != 2 or load_unit[1].strip('"').lower() != "pf" or float(load_unit[0]) != 1:
            raise ReportError(f"{lib.path}: capacitive_load_unit {load_unit}; 1 pf expected")
    for name in THRESHOLDS:
        values = []
        for lib in (ours, kit):
            if name not in lib.attributes:
                raise ReportError(f"{lib.path}: no {name}")
            values.append(float(lib.attributes[name]))
        if values[0] != values[1]:
            raise ReportError(f"{name}: {values[0]} in {ours.path}, {values[1]} in {kit.path}")


def read_corner(corner: str, ours_folder: str, kit_pattern: str) -> dict:
    """Library -> Library of our two cells, and 'kit' -> the kit's two, at one corner."""
    out = {}
    kit_path = os.path.expandvars(kit_pattern.format(corner=corner))
    print(f"report_timing: reading {kit_path}")
    out["kit"] = read_liberty(kit_path, [KIT_PREFIX + c for c in CELLS])
    for lib in LIBRARIES:
        path = os.path.join(ours_folder, f"{lib}__{corner}.lib")
        print(f"report_timing: reading {path}")
        out[lib] = read_liberty(path, [f"{lib}__{c}" for c in CELLS])
        check_header(out[lib], out["kit"], corner)
    return out


def cell_table(libraries: dict, cell: str) -> tuple[str, bool]:
    """Markdown rows of one cell at one corner, and whether every kit figure sat on the kit's grid."""
    load = CELLS[cell][2]
    rows = [f"| figure | unit | {LIBRARIES[0]} | {LIBRARIES[1]} | kit | {LIBRARIES[0]} / kit | {LIBRARIES[1]} / kit |",
            "|---|---|---|---|---|---|---|"]
    kit_on_grid = True
    for row in ROWS:
        label, unit, scale = row[:3]
        ours = [figure(libraries[lib], f"{lib}__{cell}", row, load, ours=True)[0] for lib in LIBRARIES]
        kit, exact = figure(libraries["kit"], KIT_PREFIX + cell, row, load, ours=False)
        kit_on_grid = kit_on_grid and exact

        # Give a ratio only where the kit's figure is not zero.
        ratios = [significant(v / kit, 3) if kit != 0 else "n/a" for v in ours]
        cells = [significant(v * scale, 4) for v in ours + [kit]]
        rows.append(f"| {label} | {unit} | {' | '.join(cells)} | {' | '.join(ratios)} |")
    return "\n".join(rows) + "\n", kit_on_grid


def report(out_path: str, ours_folder: str = OURS, kit_pattern: str = KIT_LIB) -> str:
    """The whole report's text."""
    sections, conditions, headers = [], [], []
    for corner in CORNERS:
        libraries = read_corner(corner, ours_folder, kit_pattern)
        headers.append(libraries[LIBRARIES[0]].attributes)
        read_by = []
        for cell in CELLS:
            body, on_grid = cell_table(libraries, cell)
            sections.append(f"### {cell} at {corner}\n\n{body}")
            read_by.append(f"{cell}: {'its grid point' if on_grid else 'bilinear interpolation'}")
        ours = libraries[LIBRARIES[0]]
        conditions.append(f"| {corner} | {float(ours.attributes['nom_voltage']):g} | "
                          f"{float(ours.attributes['nom_temperature']):g} | {SLEW_NS} | "
                          f"{CELLS['inv_2'][2]} | {CELLS['clkbuf_8'][2]} | {'; '.join(read_by)} |")

    # Name the thresholds, which check_header holds equal in every file read; a rise unlike its fall stops.
    attributes = headers[0]
    for name in THRESHOLDS:
        if name.endswith("_rise") and float(attributes[name]) != float(attributes[name[:-4] + "fall"]):
            raise ReportError(f"{name} differs from its fall threshold; one figure cannot name both")
    delay = f'{float(attributes["input_threshold_pct_rise"]):g}'
    low = f'{float(attributes["slew_lower_threshold_pct_rise"]):g}'
    high = f'{float(attributes["slew_upper_threshold_pct_rise"]):g}'

    lines = [
        "# Timing, energy and leakage of inv_2 and clkbuf_8 beside the kit's hd cells",
        "",
        f"Written by `python3 -m magtrack.report_timing --out {out_path}` (magtrack/report_timing.py).",
        "",
        "## Design",
        "",
        "You compare inv_2 and clkbuf_8 of mt_dense (the dense 2.72 um template) and of mt_12t (the 12-track "
        "template that the retargeter makes from mt_dense's GDS) with the kit's sky130_fd_sc_hd__inv_2 and "
        "sky130_fd_sc_hd__clkbuf_8, corner by corner, at one table point per cell.",
        "",
        f"- Ours: {ours_folder}/LIB__CORNER.lib, written by `python3 -m magtrack.characterise LIB` (make target "
        "build/lib/LIB.stamp) from ngspice runs on the netlists of signoff extract (magtrack architecture, "
        "section 8).",
        f"- The kit's: {kit_pattern.format(corner='CORNER')}, the file of the same corner name.",
        f"- Both put delay at {delay} % of the swing and slew from {low} to {high} % (each file's threshold "
        "attributes; the report stops if they differ, or if the units, supply or temperature differ).",
        "",
        "## Table point",
        "",
        f"Each point is on our grid: slew index {SLEW_INDEX} and load index {LOAD_INDEX} (from 0) of each cell's "
        "tables. "
        "The kit's grids differ per cell and corner, so you read the kit at the same point by bilinear "
        "interpolation in each table's own indices, linear in slew and in load, as timing tools read a table; "
        "the last column says whether the point was a grid point of every kit table read or was interpolated.",
        "",
        "| corner | VDD V | temperature C | input slew ns | inv_2 load pF | clkbuf_8 load pF | kit read by |",
        "|---|---|---|---|---|---|---|",
    ] + conditions + [
        "",
        "## Results",
        "",
        "The arc is A to the output (Y of inv_2, X of clkbuf_8); each edge named is the output's. Ratios are "
        "ours over the kit's.",
        "",
    ]
    for section in sections:
        lines += section.splitlines() + [""]
    lines += [
        "## What the figures mean",
        "",
        "- Internal energy is rise_power plus fall_power of the internal_power group related to A. Ours is "
        "the energy from VPWR and VPB, less leakage, less the load's CV2 on each output rise (the header "
        "of our Liberty file). The kit's rise plus fall is the kit's own definition: its fall_power is "
        "negative at most points, so you compare the sums only, never one edge.",
        "- Pin capacitance is each file's rise_capacitance and fall_capacitance of A; the capacitance "
        "attribute of each file derives from these two and is left out.",
        "- Leakage is cell_leakage_power and the leakage_power of each state of A. Ours is the power from "
        "every source at a DC operating point, and the cell's figure is the mean of the states.",
        "- clkbuf_8 is not the kit's circuit: its first stage has four fingers of nfet_01v8 at 0.65 um and "
        "pfet_01v8_hvt at 1.0 um (magtrack/library.py), where the kit's SPICE netlist has two of 0.42 and "
        "1.0 um, and its output nfets are 0.65 um against 0.42. The wider gates on A give its greater pin "
        "capacitance and energy and its shorter delay and slew.",
        "- At ss_100C_1v60 the kit's leakage is two to three orders above ours. ngspice with the kit's "
        "combined models gives ours at the same operating points (signoff's arcs check measures the same), "
        "so the kit's Liberty leakage comes from another characterisation; the cause is not established "
        "here.",
        "",
    ]
    return "\n".join(lines)


# python3 -m magtrack.report_timing --out build/reports/timing_vs_kit.md
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--ours", default=OURS, help="folder of our Liberty files (default build/lib)")
    ap.add_argument("--kit", default=KIT_LIB, help="the kit's Liberty, {corner} standing for the corner name")
    args = ap.parse_args(argv)
    try:
        text = report(args.out, args.ours, args.kit)
    except (LibertyReadError, ReportError, ValueError) as exc:
        print(f"report_timing: {exc}", file=sys.stderr)
        return 1

    # Write the report and show it.
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as fh:
        fh.write(text)
    print(text, end="")
    print(f"report_timing: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
