"""Characterisation plans."""
from __future__ import annotations

import ast
import itertools
import os
import re
import tomllib
from dataclasses import dataclass

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# Input slews in ns, 20 to 80 %: the kit's hd grid at tt (0.01 to 1.5 ns, ratio 2.305), used at every corner.
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)

# Input slews of a cell that states a settling time (FA_GDI_1), 5 points in equal ratio over the same range:
# its 36 tables of both side states at every point on the 7 x 7 grid cost 27 CPU-minutes for both
# libraries, against 13 left of the budget (magtrack architecture, section 15).
SLOW_CELL_SLEWS_NS = (0.01, 0.0349964, 0.122474, 0.428594, 1.5)
SLOW_CELL_POINTS = 5

# Loads in pF: 0.5 fF to the drive times 0.165716 pF, 7 points in ratio; drive 2 gives the kit's inv_2 grid.
LOAD_MIN_PF = 0.0005
LOAD_PER_DRIVE_PF = 0.165716

# Slew thresholds and delay points, shares of the swing (the FA study's choice: 20 and 80 %).
SLEW_LOW, SLEW_HIGH, DELAY_POINT = 0.2, 0.8, 0.5

# Pin capacitance: charge over swing with every output at the grid's least load and inputs at a 50 ps slew,
# the condition of signoff's capacitance runs of fa_gdi_1 (83.3 ps and 16.7 ps ramps, that is 50 and 10 ps
# from 20 to 80 %, with 0.5 fF on SUM and COUT; C(CIN) moves by under 0.1 % between the two). The runs also
# take the middle and the greatest load, for the load dependence of a pass input.
CAPACITANCE_SLEW_NS = 0.05

# Wait after the ramp of a cell that states a settling time: its outputs follow an inverter and a
# transmission gate behind the input, 0.7 ns at ss into the least load.
SLOW_CELL_WAIT_NS = 2.0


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
    when: str = ""       # Liberty's condition of the side states; empty for a cell with one input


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
    levels: tuple = ()   # (input, low, high) drives other than the rails, as expressions of vdd
    settle_limit_ns: float = 0.0   # the cell's settling time: no delay may exceed it (0: none stated)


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
            # Split a pin that is not unate by sense, each arc with the condition of its side states
            for sense, states in by_sense.items():
                when = "|".join(when_of(dict(state)) for state in states) if others else ""
                found.append(Arc(pin, output, sense, tuple(states), when))
    return found


def drive_of(cell: str) -> int:
    """Drive strength from the name's last number (inv_2 -> 2)."""
    match = re.search(r"_(\d+)$", cell)
    if not match:
        raise PlanError(f"{cell}: no drive strength in the name")
    return int(match.group(1))


def loads_for(drive: int) -> tuple:
    return loads_between(LOAD_MIN_PF, LOAD_PER_DRIVE_PF * drive)


def loads_between(low: float, high: float, points: int = 7) -> tuple:
    """POINTS loads in pF from LOW to HIGH in equal ratio."""
    if not 0 < low < high:
        raise PlanError(f"no load grid from {low:g} to {high:g} pF")
    return tuple(float(f"{low * (high / low) ** (k / (points - 1)):.7g}") for k in range(points))


def level_value(expression: str, vdd: float) -> float:
    """Value of a level written as signoff writes one: a number, or +, -, *, / of numbers and vdd."""
    try:
        tree = ast.parse(str(expression), mode="eval")
    except SyntaxError:
        raise PlanError(f"cannot read the level {expression!r}") from None

    # Walk the tree: numbers, vdd, unary minus and the four operators only
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            return left / right
        raise PlanError(f"cannot read the level {expression!r}")
    return walk(tree)


def drive_of_pin(plan: CellPlan, pin: str, corner: Corner) -> tuple[float, float]:
    """Low and high drive of an input at a corner: its stated levels, else the rails."""
    for name, low, high in plan.levels:
        if name == pin:
            low_v, high_v = level_value(low, corner.vdd), level_value(high, corner.vdd)
            if not 0 <= low_v < high_v <= corner.vdd:
                raise PlanError(f"{plan.name}: levels of {pin} at {corner.name} are {low_v:.4g} and {high_v:.4g} V, "
                                f"not within 0 to {corner.vdd:g} V")
            return low_v, high_v
    return 0.0, corner.vdd


def cell_settings(config_path: str, full_name: str) -> dict:
    """The [[cell]] entry of FULL_NAME in a signoff configuration: its levels and step_ns."""
    if not os.path.isfile(config_path):
        raise PlanError(f"{config_path}: no such configuration")
    with open(config_path, "rb") as fh:
        data = tomllib.load(fh)
    entry = next((c for c in data.get("cell", []) if c.get("name") == full_name), {})
    return {"levels": dict(entry.get("levels", {})), "step_ns": float(entry.get("step_ns", 0.0))}


def plan_cell(full_name: str, ports, function: dict, levels=(), settle_limit_ns: float = 0.0,
              max_load_pf: float = 0.0) -> CellPlan:
    """Plan of one cell from its ports (subcircuit order) and its function; LEVELS holds (input, low, high)
    drives as expressions of vdd, and MAX_LOAD_PF, where stated, is the greatest load of the grid."""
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

    # Refuse levels on a pin that is no input
    for pin, _, _ in levels:
        if pin not in inputs:
            raise PlanError(f"{full_name}: levels for {pin}, which is no input")
    # Take the coarser grid for a cell that states a settling time, up to its stated greatest load
    points = SLOW_CELL_POINTS if settle_limit_ns else 7
    slews = (SLOW_CELL_SLEWS_NS if settle_limit_ns else SLEWS_NS) if arcs else ()
    loads = (loads_between(LOAD_MIN_PF, max_load_pf, points) if max_load_pf else loads_for(drive)) if arcs else ()
    return CellPlan(full_name, inputs, outputs, dict(function), arcs, slews, loads, drive, tuple(levels),
                    settle_limit_ns)


def capacitance_loads(plan: CellPlan) -> tuple:
    """Load indices of the capacitance runs: the least (signoff's condition), the middle and the greatest."""
    last = len(plan.loads) - 1
    return tuple(sorted({0, last // 2, last}))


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


def settle_ns(load_pf: float, drive: int, corner: Corner, settle_limit_ns: float = 0.0) -> float:
    """Time after the ramp that a run waits for the output to settle: eight time constants of the load on
    pull_ohms, plus 0.5 ns, or SLOW_CELL_WAIT_NS for a cell that states a settling time. Each run checks
    that its output settled, so a short wait fails instead of passing."""
    base = SLOW_CELL_WAIT_NS if settle_limit_ns else 0.5
    return base + 8 * pull_ohms(drive, corner) * load_pf * 1e-12 * 1e9
