"""Characterisation plans."""
from __future__ import annotations

import itertools
import os
import re
import tomllib
from dataclasses import dataclass

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# Input slews in ns, 20 to 80 %: the kit's hd grid at tt (0.01 to 1.5 ns, ratio 2.305), used at every corner.
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)

# Loads in pF: 0.5 fF to the drive times 0.165716 pF, 7 points in ratio; drive 2 gives the kit's inv_2 grid.
LOAD_MIN_PF = 0.0005
LOAD_PER_DRIVE_PF = 0.165716

# Slew thresholds and delay points, shares of the swing (the FA study's choice: 20 and 80 %).
SLEW_LOW, SLEW_HIGH, DELAY_POINT = 0.2, 0.8, 0.5

# Pin capacitance point: the middle slew and load of the grid (index 3 of 0 to 6).
CAPACITANCE_POINT = (3, 3)


class PlanError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Arc:
    pin: str             # the switching input
    output: str
    sense: str           # positive_unate or negative_unate
    side_states: tuple   # each a tuple of (input, level) pairs for the other inputs


@dataclass(frozen=True)
class CellPlan:
    name: str            # full name, LIB__CELL
    inputs: tuple
    outputs: tuple
    function: dict       # output -> Verilog expression
    arcs: tuple
    slews: tuple         # ns
    loads: tuple         # pF
    drive: int


def corners(limits_path: str) -> list[Corner]:
    """The [[corner]] entries of a library's limits file."""
    if not os.path.isfile(limits_path):
        raise PlanError(f"{limits_path}: no such limits file")
    with open(limits_path, "rb") as fh:
        data = tomllib.load(fh)
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in data.get("corner", [])]
    if not found:
        raise PlanError(f"{limits_path}: no [[corner]]")
    return found


def evaluate(expression: str, levels: dict) -> int:
    """Value (0 or 1) of a Verilog expression of ~ & | ^ ( ) and 1'b0 / 1'b1 at the given input levels."""
    text = expression.replace("1'b1", "1").replace("1'b0", "0")

    # Turn ~NAME into (1^NAME); any other ~ is refused, as Python's ~ is not Verilog's on one bit.
    text = re.sub(r"~\s*([A-Za-z_]\w*)", r"(1^\1)", text)
    if "~" in text or not re.fullmatch(r"[\w\s()&|^]*", text):
        raise PlanError(f"cannot evaluate {expression!r}")

    # Refuse numbers other than 0 and 1: 2 & A would read as a number, not a bit
    if any(not re.fullmatch(r"[A-Za-z_]\w*|[01]", word) for word in re.findall(r"\w+", text)):
        raise PlanError(f"cannot evaluate {expression!r}: a number other than 0 or 1")
    names = set(re.findall(r"[A-Za-z_]\w*", text))
    unknown = names - set(levels)
    if unknown:
        raise PlanError(f"{expression!r} names {sorted(unknown)}, which are not inputs")

    # Refuse text that Python cannot read as one expression of bits (A && B, A B, ())
    try:
        value = eval(text, {"__builtins__": {}}, dict(levels))  # noqa: S307 - text holds only names, 0, 1 and & | ^
    except (SyntaxError, TypeError) as error:
        raise PlanError(f"cannot evaluate {expression!r}: {error.__class__.__name__}") from None
    if not isinstance(value, int):
        raise PlanError(f"cannot evaluate {expression!r}: not one bit")
    return value & 1


def liberty_function(expression: str) -> str:
    """A Verilog expression in Liberty's syntax."""
    return expression.replace("1'b1", "1").replace("1'b0", "0").replace("~", "!").strip()


def arcs_of(inputs, function: dict) -> list[Arc]:
    """Every input to output arc, with the side states under which the output follows the input."""
    found = []
    for output, expression in function.items():
        for pin in inputs:
            others = [i for i in inputs if i != pin]
            by_sense = {}
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                low = evaluate(expression, {**side, pin: 0})
                high = evaluate(expression, {**side, pin: 1})
                if low == high:
                    continue
                sense = "positive_unate" if high > low else "negative_unate"
                by_sense.setdefault(sense, []).append(tuple(sorted(side.items())))
            if len(by_sense) > 1:
                raise PlanError(f"{output} is not unate in {pin}; arcs with `when` are not built yet")
            for sense, states in by_sense.items():
                found.append(Arc(pin, output, sense, tuple(states)))
    return found


def drive_of(cell: str) -> int:
    """Drive strength from the name's last number (inv_2 -> 2)."""
    match = re.search(r"_(\d+)$", cell)
    if not match:
        raise PlanError(f"{cell}: no drive strength in the name")
    return int(match.group(1))


def loads_for(drive: int) -> tuple:
    high = LOAD_PER_DRIVE_PF * drive
    return tuple(float(f"{LOAD_MIN_PF * (high / LOAD_MIN_PF) ** (k / 6):.7g}") for k in range(7))


def plan_cell(full_name: str, ports, function: dict) -> CellPlan:
    """Plan of one cell from its ports (subcircuit order) and its function."""
    signals = [p for p in ports if p not in SUPPLIES]
    missing = [s for s in SUPPLIES if s not in ports]
    if missing:
        raise PlanError(f"{full_name}: no supply port {', '.join(missing)}")
    outputs = tuple(o for o in signals if o in function)
    if sorted(outputs) != sorted(function):
        raise PlanError(f"{full_name}: functions for {sorted(function)} but ports {signals}")
    inputs = tuple(s for s in signals if s not in function)
    arcs = tuple(arcs_of(inputs, function))
    drive = drive_of(full_name) if arcs else 0
    return CellPlan(full_name, inputs, outputs, dict(function), arcs, SLEWS_NS if arcs else (),
                    loads_for(drive) if arcs else (), drive)


def input_states(plan: CellPlan) -> list[dict]:
    """Every input vector, for leakage; one empty state for a cell with no inputs."""
    return [dict(zip(plan.inputs, v)) for v in itertools.product((0, 1), repeat=len(plan.inputs))]


def when_of(state: dict) -> str:
    """Liberty's condition of an input state ("A&!B"); empty for no inputs."""
    return "&".join(name if level else f"!{name}" for name, level in state.items())


def ramp_ns(slew_ns: float) -> float:
    """Full-swing time of a straight ramp whose 20 to 80 % time is SLEW_NS."""
    return slew_ns / (SLEW_HIGH - SLEW_LOW)


def pull_ohms(drive: int, corner: Corner) -> float:
    """A generous output resistance: 14 kOhm at drive 1 and 1.8 V (about twice the kit's inv_1 at tt),
    scaled by (1.8 / vdd)^2 for the slow supply and by 1.5 above 60 C."""
    return 14e3 / max(drive, 1) * (1.8 / corner.vdd) ** 2 * (1.5 if corner.temp > 60 else 1.0)


def settle_ns(load_pf: float, drive: int, corner: Corner) -> float:
    """Time after the ramp that a run waits for the output to settle: eight time constants of the load on
    pull_ohms, plus 0.5 ns. Each run checks that its output settled, so a short wait fails instead of
    passing."""
    return 0.5 + 8 * pull_ohms(drive, corner) * load_pf * 1e-12 * 1e9
