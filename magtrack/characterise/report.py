"""Pass-input figures of a characterised cell."""
from __future__ import annotations

import os

from magtrack.characterise.plan import CAPACITANCE_SLEW_NS, CellPlan, capacitance_loads, drive_of_pin
from magtrack.characterise.tables import pin_capacitance

# Table point of the energy rows: the middle slew and load of the grid.
def middle(plan: CellPlan) -> tuple[int, int]:
    return len(plan.slews) // 2, len(plan.loads) // 2


def energy_rows(plan: CellPlan, runs: dict, tables: list) -> list[tuple]:
    """Per arc at the middle point: (pin, output, when, the Liberty's rise plus fall in fJ, the switching
    input's driver's rise plus fall in fJ). The driver's is a whole cycle in one side state, the greatest
    over the states that the `when` allows."""
    i, j = middle(plan)
    rows = []
    for a, table in enumerate(tables):
        liberty = sum(table.energy[edge][i][j] for edge in ("rise", "fall")) * 1e3
        cycles = [sum(runs[(a, s, edge, i, j)]["input_energy"] for edge in ("rise", "fall")) * 1e15
                  for s in range(len(plan.arcs[a].side_states))]
        rows.append((table.pin, table.output, table.when, liberty, max(cycles)))
    return rows


def report_text(library: str, name: str, corners: list, plans: dict, results: dict, tables: dict,
                notes: dict) -> str:
    """A short report of a cell's pass inputs: drive, rated load, capacitance against the output load, and
    the energy that each input's driver gives beside the Liberty's."""
    plan = plans[name]
    lines = [f"# {name}: pass inputs", "",
             f"Written by `python3 -m magtrack.characterise {library}` from the same ngspice runs as the Liberty",
             "of each corner; do not edit. The cell passes A and CIN through transmission gates to SUM and",
             "COUT, so their drivers charge the outputs' load, and one pin capacitance or one energy leaves",
             "part of it out.", "", "## Drive and rated load", "",
             "| corner | CIN driven from, V | to, V | rated load (rise, fall), fF |", "|---|---|---|---|"]
    for corner in corners:
        low, high = drive_of_pin(plan, "CIN", corner)
        rise, fall = notes["rated_load_by_corner"][corner.name]
        lines.append(f"| {corner.name} | {low:.4f} | {high:.4f} | {rise * 1e3:.2f}, {fall * 1e3:.2f} |")
    lines += ["", f"max_capacitance of SUM and COUT is {notes['rated_load_pf'] * 1e3:.1f} fF, the greater rated load",
              "rounded up: one INV_2 input, one FA_GDI_1 CIN in propagate whose outputs each carry an INV_2",
              "input and 2 fF, and 2 fF of wire (report \"FA_GDI_1 topology study\", section \"Chains\").", "",
              "## Pin capacitance against the output load", "",
              f"Charge over swing in fF, inputs at a {CAPACITANCE_SLEW_NS * 1e3:g} ps slew, every output at the load "
              "of the column,", "greatest over side states and edges. The Liberty's figure is the first column, "
              "signoff's arcs condition.", ""]
    loads = capacitance_loads(plan)
    head = " | ".join(f"{plan.loads[j] * 1e3:.2f} fF" for j in loads)
    lines += [f"| corner | pin | {head} |", "|---|---|" + "---|" * len(loads)]
    for corner in corners:
        runs = results[(name, corner.name)]["runs"]
        by_load = [pin_capacitance(plan, runs, j) for j in loads]
        for pin in plan.inputs:
            cells = " | ".join(f"{max(c[pin].values()) * 1e3:.2f}" for c in by_load)
            lines.append(f"| {corner.name} | {pin} | {cells} |")
    i, j = middle(plan)
    lines += ["", "## Energy through the inputs", "",
              f"At input slew {plan.slews[i] * 1e3:.1f} ps and load {plan.loads[j] * 1e3:.2f} fF, rise plus fall. The "
              "Liberty's internal energy", "is the supplies' (signoff's definition), from the side state that "
              "each table holds. The driver's is", "the energy that the switching input's source gives over a "
              "rise and a fall in one side state,", "the greatest over the states that the condition allows; a "
              "block's power adds it to the driving cell.", "",
              "| corner | arc | when | Liberty, fJ | driver, fJ |", "|---|---|---|---|---|"]
    for corner in corners:
        runs = results[(name, corner.name)]["runs"]
        for pin, output, when, liberty, driver in energy_rows(plan, runs, tables[(name, corner.name)]):
            condition = when.replace("|", "\\|")
            lines.append(f"| {corner.name} | {pin} to {output} | {condition} | {liberty:.2f} | {driver:.2f} |")
    return "\n".join(lines) + "\n"


def write_report(path: str, text: str) -> None:
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path + ".part", "w") as fh:
        fh.write(text)
    os.replace(path + ".part", path)
