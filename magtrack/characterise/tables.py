"""Tables from characterisation runs."""
from __future__ import annotations

from dataclasses import dataclass

from magtrack.characterise.plan import CellPlan, PlanError, input_states, when_of


class TableError(ValueError):
    pass


@dataclass
class ArcTables:
    pin: str
    output: str
    sense: str
    when: str            # Liberty's condition; empty for a cell with one input
    delay: dict          # output edge -> 7 x 7 rows of ns
    slew: dict           # output edge -> rows of ns
    energy: dict         # output edge -> rows of pJ
    state: dict          # output edge -> rows of the side state index that set each point


def worst(values: list) -> int:
    """Index of the greatest of VALUES, the slowest side state; the first wins a tie."""
    if not values:
        raise TableError("no side state to choose from")
    best = 0
    for k, value in enumerate(values):
        if value != value:
            raise TableError(f"side state {k} has no figure")
        if value > values[best]:
            best = k
    return best


def arc_tables(plan: CellPlan, runs: dict) -> list[ArcTables]:
    """Each arc's tables at the slowest side state of each point."""
    found = []
    for a, arc in enumerate(plan.arcs):
        tables = ArcTables(arc.pin, arc.output, arc.sense, arc.when, {}, {}, {}, {})
        for edge in ("rise", "fall"):
            states = range(len(arc.side_states))
            out_edge = edge if arc.sense == "positive_unate" else ("fall" if edge == "rise" else "rise")
            rows = {"delay": [], "slew": [], "energy": [], "state": []}
            for i in range(len(plan.slews)):
                row = {key: [] for key in rows}
                for j in range(len(plan.loads)):
                    keys = [(a, s, edge, i, j) for s in states]
                    missing = [k for k in keys if k not in runs]
                    if missing:
                        raise TableError(f"{plan.name}: no run for {missing[0]}")
                    pick = worst([runs[k]["delay"] for k in keys])
                    chosen = runs[keys[pick]]
                    row["delay"].append(chosen["delay"] * 1e9)
                    row["slew"].append(chosen["slew"] * 1e9)
                    row["energy"].append(chosen["energy"] * 1e12)
                    row["state"].append(keys[pick][1])
                for key in rows:
                    rows[key].append(row[key])
            tables.delay[out_edge] = rows["delay"]
            tables.slew[out_edge] = rows["slew"]
            tables.energy[out_edge] = rows["energy"]
            tables.state[out_edge] = rows["state"]
        found.append(tables)
    return found


def pin_capacitance(plan: CellPlan, runs: dict, load: int = 0) -> dict:
    """Charge over swing of each input in pF, rise and fall, from the capacitance runs with every output at
    load index LOAD (default: signoff's condition), greatest over arcs and side states."""
    found = {}
    for pin in plan.inputs:
        edges = {}
        for edge in ("rise", "fall"):
            keys = [(a, s, edge, "c", load) for a, arc in enumerate(plan.arcs) if arc.pin == pin
                    for s in range(len(arc.side_states))]
            if not keys:
                raise TableError(f"{plan.name}: input {pin} has no arc to measure its capacitance on")
            missing = [k for k in keys if k not in runs]
            if missing:
                raise TableError(f"{plan.name}: no capacitance run for {missing[0]}")
            values = [runs[k]["capacitance"] * 1e12 for k in keys]
            edges[edge] = values[worst(values)]
        found[pin] = edges
    return found


# Leakage is written to 1 fW (1e-6 nW): an operating point of a cell with no path between the rails
# gives a few 1e-17 W of either sign, which is the solver's residue and not a figure.
LEAKAGE_RESOLUTION_NW = 1e-6


def leakage(plan: CellPlan, states: list) -> list[tuple[str, float]]:
    """Each input state's condition and leakage in nW (power from every source)."""
    conditions = [when_of(s) for s in input_states(plan)]
    if len(states) != len(conditions):
        raise PlanError(f"{plan.name}: {len(states)} leakage figures for {len(conditions)} states")
    found = []
    for when, state in zip(conditions, states):
        value = round(state["all"] * 1e9 / LEAKAGE_RESOLUTION_NW) * LEAKAGE_RESOLUTION_NW + 0.0

        # Refuse a state whose sources take in power: a powered cell at rest cannot give any back
        if value < 0:
            raise TableError(f"{plan.name}: leakage of state {when or 'at rest'} is {value:g} nW, below zero")
        found.append((when, value))
    return found
