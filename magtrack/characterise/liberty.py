"""Liberty writer."""
from __future__ import annotations

import os
import re

from magtrack.characterise.plan import (CAPACITANCE_SLEW_NS, DELAY_POINT, LOAD_MIN_PF, LOAD_PER_DRIVE_PF, SLEW_HIGH,
                                        SLEW_LOW, CellPlan, Corner, drive_of_pin, liberty_function)

PG_PINS = (("VGND", "primary_ground", "VNB"), ("VNB", "pwell", None), ("VPB", "nwell", None),
           ("VPWR", "primary_power", "VPB"))


class LibertyError(ValueError):
    pass


def lef_area(path: str) -> float:
    """Area in um2 from the SIZE line of a LEF macro."""
    if not os.path.isfile(path):
        raise LibertyError(f"{path}: no such LEF")
    with open(path) as fh:
        match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", fh.read(), re.M)
    if not match:
        raise LibertyError(f"{path}: no SIZE line")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def _number(value: float) -> str:
    return f"{value:.7g}"


def _list(values) -> str:
    return ", ".join(_number(v) for v in values)


def _table(kind: str, template: str, slews, loads, rows, indent: str) -> list[str]:
    lines = [f'{indent}{kind} ("{template}") {{', f'{indent}  index_1 ("{_list(slews)}");',
             f'{indent}  index_2 ("{_list(loads)}");']
    body = f", \\\n{indent}    ".join(f'"{_list(row)}"' for row in rows)
    lines += [f"{indent}  values ({body});", f"{indent}}}"]
    return lines


def drive_lines(library: str, cells, corner: Corner) -> list[str]:
    """A line for each input that is driven between levels other than the rails."""
    lines = []
    for plan in cells:
        for pin, _, _ in plan.levels:
            low, high = drive_of_pin(plan, pin, corner)
            lines.append(f"  {plan.name} {pin}: {low:.4f} to {high:.4f} V, the levels that signoff/{library}.toml states.")
    return lines


def header(library: str, corner: Corner, netlists: str, cells=()) -> list[str]:
    low, high = int(SLEW_LOW * 100), int(SLEW_HIGH * 100)
    point = int(DELAY_POINT * 100)
    driven = drive_lines(library, cells, corner)
    comment = [
        f"{library} at {corner.name}: written by magtrack.characterise from ngspice runs; do not edit.",
        f"Netlists: {netlists}, as signoff extract writes them. Models: the kit's combined library,",
        f"corner {corner.process}, {corner.vdd:g} V, {corner.temp:g} C. Inputs: straight ramps from rail to rail,",
        "but for the inputs below, which ramp between their stated levels:", *driven,
        f"Delay from {point} % of the input's swing to {point} % of vdd on the output, its last crossing; slew",
        f"from {low} to {high} % of the output's own swing, start to end (a pass-gate output stops at the level",
        "it passes), the thresholds of the FA topology study.",
        f"Loads: {LOAD_MIN_PF * 1e3:g} fF to the drive times {LOAD_PER_DRIVE_PF:g} pF in 7 steps of equal ratio; for a cell",
        "that states a settling time (FA_GDI_1), 5 slews and 5 loads up to its max_capacitance, the rated load.",
        "Every output carries the load. Tables hold the slowest side state that the `when` allows at each point.",
        f"Pin capacitance: charge over swing with inputs at a {CAPACITANCE_SLEW_NS * 1e3:g} ps slew and every output at the",
        f"least load, {LOAD_MIN_PF * 1e3:g} fF, as signoff's capacitance runs (10 and 50 ps), greatest over arcs, side",
        "states and edges.",
        "Energy: rise plus fall is the energy from VPWR and VPB, less leakage, less the share of the load's",
        "charge on each output rise that the supplies deliver (the slope of their charge against the load).",
        "Leakage: power from every source at a DC operating point with gmin 1e-15 S, to 1 fW."]
    lines = ["/*"] + [f" * {c}" for c in comment] + [" */"]
    lines += [
        f'library ("{library}__{corner.name}") {{',
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        '  capacitive_load_unit (1, "pf");',
        f"  nom_process : 1;",
        f"  nom_voltage : {_number(corner.vdd)};",
        f"  nom_temperature : {_number(corner.temp)};",
        f"  input_threshold_pct_rise : {point};",
        f"  input_threshold_pct_fall : {point};",
        f"  output_threshold_pct_rise : {point};",
        f"  output_threshold_pct_fall : {point};",
        f"  slew_lower_threshold_pct_rise : {low};",
        f"  slew_lower_threshold_pct_fall : {low};",
        f"  slew_upper_threshold_pct_rise : {high};",
        f"  slew_upper_threshold_pct_fall : {high};",
        "  slew_derate_from_library : 1;",
        "  default_max_transition : 1.5;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_fanout_load : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_leakage_power_density : 0;",
        f'  voltage_map ("VPWR", {_number(corner.vdd)});',
        f'  voltage_map ("VPB", {_number(corner.vdd)});',
        '  voltage_map ("VGND", 0);',
        '  voltage_map ("VNB", 0);',
        f'  operating_conditions ("{corner.name}") {{',
        "    process : 1;",
        f"    voltage : {_number(corner.vdd)};",
        f"    temperature : {_number(corner.temp)};",
        "  }",
        f'  default_operating_conditions : "{corner.name}";',
        '  lu_table_template ("delay_7x7") {',
        '    variable_1 : "input_net_transition";',
        '    variable_2 : "total_output_net_capacitance";',
        '    index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '    index_2 ("1, 2, 3, 4, 5, 6, 7");',
        "  }",
        '  power_lut_template ("energy_7x7") {',
        '    variable_1 : "input_transition_time";',
        '    variable_2 : "total_output_net_capacitance";',
        '    index_1 ("1, 2, 3, 4, 5, 6, 7");',
        '    index_2 ("1, 2, 3, 4, 5, 6, 7");',
        "  }"]

    # Add the 5 x 5 templates where a cell's tables have five points
    if any(len(plan.slews) == 5 for plan in cells):
        lines += [
            '  lu_table_template ("delay_5x5") {',
            '    variable_1 : "input_net_transition";',
            '    variable_2 : "total_output_net_capacitance";',
            '    index_1 ("1, 2, 3, 4, 5");',
            '    index_2 ("1, 2, 3, 4, 5");',
            "  }",
            '  power_lut_template ("energy_5x5") {',
            '    variable_1 : "input_transition_time";',
            '    variable_2 : "total_output_net_capacitance";',
            '    index_1 ("1, 2, 3, 4, 5");',
            '    index_2 ("1, 2, 3, 4, 5");',
            "  }"]
    return lines


def cell_text(plan: CellPlan, area: float, leakage: list, capacitance: dict, arcs: list) -> list[str]:
    """One cell group: area, leakage, supply pins, inputs and outputs with their tables."""
    lines = [f'  cell ("{plan.name}") {{', f"    area : {_number(area)};"]

    # Leakage: each input state, and the mean as the cell's figure
    if not leakage:
        raise LibertyError(f"{plan.name}: no leakage figure")
    lines.append(f"    cell_leakage_power : {_number(sum(v for _, v in leakage) / len(leakage))};")
    for when, value in leakage:
        if when:
            lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {_number(value)};", "    }"]

    # Supply pins
    for name, kind, bias in PG_PINS:
        lines += [f'    pg_pin ("{name}") {{', f'      pg_type : "{kind}";', f'      voltage_name : "{name}";']
        if bias:
            lines.append(f'      related_bias_pin : "{bias}";')
        lines.append("    }")

    # Inputs
    for pin in plan.inputs:
        if pin not in capacitance:
            raise LibertyError(f"{plan.name}: no capacitance for input {pin}")
        rise, fall = capacitance[pin]["rise"], capacitance[pin]["fall"]
        lines += [f'    pin ("{pin}") {{', '      direction : "input";', f"      capacitance : {_number(max(rise, fall))};",
                  f"      rise_capacitance : {_number(rise)};", f"      fall_capacitance : {_number(fall)};",
                  f"      max_transition : {_number(max(plan.slews))};",
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";', "    }"]

    # Outputs: function, timing and internal energy of each arc
    for out in plan.outputs:
        lines += [f'    pin ("{out}") {{', '      direction : "output";',
                  f'      function : "{liberty_function(plan.function[out])}";',
                  '      related_power_pin : "VPWR";', '      related_ground_pin : "VGND";']
        mine = [t for t in arcs if t.output == out]
        if mine:
            lines.append(f"      max_capacitance : {_number(max(plan.loads))};")
        for tables in mine:
            lines += ["      timing () {", f'        related_pin : "{tables.pin}";',
                      f'        timing_sense : "{tables.sense}";', '        timing_type : "combinational";']
            if tables.when:
                lines += [f'        when : "{tables.when}";', f'        sdf_cond : "{tables.when}";']
            size = f"{len(plan.slews)}x{len(plan.loads)}"
            for kind, source in (("cell_rise", tables.delay["rise"]), ("cell_fall", tables.delay["fall"]),
                                 ("rise_transition", tables.slew["rise"]), ("fall_transition", tables.slew["fall"])):
                lines += _table(kind, f"delay_{size}", plan.slews, plan.loads, source, "        ")
            lines += ["      }", "      internal_power () {", f'        related_pin : "{tables.pin}";']
            if tables.when:
                lines.append(f'        when : "{tables.when}";')
            for kind, source in (("rise_power", tables.energy["rise"]), ("fall_power", tables.energy["fall"])):
                lines += _table(kind, f"energy_{size}", plan.slews, plan.loads, source, "        ")
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(library: str, corner: Corner, netlists: str, cells: list) -> str:
    """The whole Liberty file; CELLS holds (plan, area, leakage, capacitance, arcs) per cell."""
    if not cells:
        raise LibertyError(f"{library} at {corner.name}: no cell")
    lines = header(library, corner, netlists, [entry[0] for entry in cells])
    for entry in cells:
        lines.append("")
        lines += cell_text(*entry)
    lines += ["}", ""]
    return "\n".join(lines)
