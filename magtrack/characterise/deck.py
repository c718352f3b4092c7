"""Characterisation deck of one cell at one corner."""
from __future__ import annotations

from dataclasses import dataclass

from magtrack.characterise.plan import (DELAY_POINT, SLEW_HIGH, SLEW_LOW, CellPlan, Corner, PlanError,
                                        evaluate, input_states, pull_ohms, ramp_ns, settle_ns)
from magtrack.spice import corner_header

# Time before each ramp.
LEAD_NS = 0.05

# Largest time step of a run: a twentieth of the input ramp or of the load's time constant on pull_ohms,
# whichever is shorter, from 1 to 5 ps.
# A flat 5 ps moved the fastest points of inv_2 at tt by 3 % in delay and 15 % in slew against 1 ps, and a
# flat 1 ps costs 17 CPU-minutes for both libraries, most of it waiting for large loads to settle; the
# steps are held against a fifth of themselves across the grid (tests/test_characterise.py).
MIN_STEP_PS = 1.0
MAX_STEP_PS = 5.0

# Junction conductance of the leakage operating points, and ngspice's default for the transients.
LEAKAGE_GMIN = 1e-15
DEFAULT_GMIN = 1e-12

# An output within this share of the swing of its rail at the run's end counts as settled.
SETTLED = 0.02


class DeckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    key: tuple           # (arc index, side state index, input edge, slew index, load index)
    arc: int
    state: dict          # levels of the other inputs
    edge: str            # rise or fall, of the input
    out_edge: str        # rise or fall, of the output
    slew_ns: float
    load_pf: float
    start_ns: float      # ramp start
    stop_ns: float       # run end
    final: int           # the output's level after the edge
    step_ps: float       # largest time step


def step_ps(slew_ns: float, load_pf: float, drive: int, corner: Corner, scale: float = 1.0) -> float:
    """Largest time step of a run at SLEW_NS into LOAD_PF, times SCALE (a test's finer run)."""
    edge_ps = min(pull_ohms(drive, corner) * load_pf * 1e-12, ramp_ns(slew_ns) * 1e-9) * 1e12
    return scale * min(max(edge_ps / 20, MIN_STEP_PS), MAX_STEP_PS)


def _pwl(points) -> str:
    return "[ " + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + " ]"


def runs_of(plan: CellPlan, corner: Corner, scale: float = 1.0) -> list[Run]:
    """Every transient of the cell at the corner: each arc, side state, edge, slew and load."""
    planned = []
    for a, arc in enumerate(plan.arcs):
        for s, side in enumerate(arc.side_states):
            state = dict(side)
            for edge in ("rise", "fall"):
                after = {**state, arc.pin: 1 if edge == "rise" else 0}
                final = evaluate(plan.function[arc.output], after)
                out_edge = "rise" if final else "fall"
                for i, slew in enumerate(plan.slews):
                    for j, load in enumerate(plan.loads):
                        stop = LEAD_NS + ramp_ns(slew) + settle_ns(load, plan.drive, corner)
                        planned.append(Run((a, s, edge, i, j), a, state, edge, out_edge, slew, load,
                                           LEAD_NS, stop, final, step_ps(slew, load, plan.drive, corner, scale)))
    return planned


def names(run_index: int) -> dict:
    """Figure names of one run."""
    return {kind: f"{kind}_{run_index}" for kind in ("delay", "slew", "qpwr", "qpb", "qin", "vend")}


def deck_text(plan: CellPlan, corner: Corner, netlist: str, scale: float = 1.0) -> tuple[str, list[Run], list[str]]:
    """The deck, its runs and every figure name it prints; SCALE multiplies each run's largest step."""
    vdd = corner.vdd
    ports = list(plan.inputs) + list(plan.outputs) + ["VGND", "VNB", "VPB", "VPWR"]
    lines = [f"* {plan.name} characterisation at {corner.name}", corner_header(corner.process, vdd, corner.temp).rstrip(),
             f".include {netlist}", "", "* Place the cell, its supplies, drivers and loads",
             f"xdut {' '.join(p.lower() for p in ports)} {plan.name}",
             "vvgnd vgnd 0 0", "vvnb vnb 0 0", f"vvpb vpb 0 {vdd}", f"vvpwr vpwr 0 {vdd}"]
    for pin in plan.inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for out in plan.outputs:
        lines.append(f"cload_{out.lower()} {out.lower()} 0 1f")
    lines += [".option method=gear seed=1", "", ".control", "set noaskquit"]
    printed = []

    # Measure each input state's leakage at a DC operating point
    # ngspice's default gmin of 1e-12 S across each junction adds pW to figures of a few pW, so the
    # operating points run at 1e-15 S and the transients at the default.
    lines += ["* leakage: power from every source, and from the supplies alone", f"option gmin={LEAKAGE_GMIN:g}"]
    for k, state in enumerate(input_states(plan)):
        for pin, level in state.items():
            lines.append(f"alter @v{pin.lower()}[pwl] = {_pwl([(0, level * vdd), (1, level * vdd)])}")
        lines.append("op")
        supplies = f"- {vdd} * i(vvpwr) - {vdd} * i(vvpb)"
        drivers = "".join(f" - {level * vdd} * i(v{pin.lower()})" for pin, level in state.items())
        lines += [f"let leak_all_{k} = {supplies}{drivers}", f"let leak_sup_{k} = {supplies}",
                  f"print leak_all_{k} leak_sup_{k}"]
        printed += [f"leak_all_{k}", f"leak_sup_{k}"]

    # Run each arc, side state, edge, slew and load
    lines.append(f"option gmin={DEFAULT_GMIN:g}")
    runs = runs_of(plan, corner, scale)
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    for n, run in enumerate(runs):
        arc = plan.arcs[run.arc]
        pin, out = arc.pin.lower(), arc.output.lower()
        start, stop = run.start_ns * 1e-9, run.stop_ns * 1e-9
        end = start + ramp_ns(run.slew_ns) * 1e-9
        v0, v1 = (0.0, vdd) if run.edge == "rise" else (vdd, 0.0)
        lines.append(f"* run {n}: {arc.pin} {run.edge} -> {arc.output} {run.out_edge}, "
                     f"slew {run.slew_ns} ns, load {run.load_pf} pF, {run.state}")
        for other, level in run.state.items():
            lines.append(f"alter @v{other.lower()}[pwl] = {_pwl([(0, level * vdd), (1, level * vdd)])}")
        lines.append(f"alter @v{pin}[pwl] = {_pwl([(0, v0), (start, v0), (end, v1), (1, v1)])}")
        # Load the switching output with the run's load and any other output with 1 fF
        for other_out in plan.outputs:
            farads = run.load_pf * 1e-12 if other_out.lower() == out else 1e-15
            lines.append(f"alter cload_{other_out.lower()} = {farads:.6g}")
        # Run 10 ps past the last measure: ngspice refuses a FIND at the very end of a run
        lines.append(f"tran 1e-12 {stop + 1e-11:.6g} 0 {run.step_ps * 1e-12:.6g}")
        f = names(n)
        first, second = (low, high) if run.out_edge == "rise" else (high, low)
        lines += [
            f"meas tran {f['delay']} trig v({pin}) val={DELAY_POINT * vdd:.6g} {run.edge}=1 "
            f"targ v({out}) val={DELAY_POINT * vdd:.6g} {run.out_edge}=1",
            f"meas tran {f['slew']} trig v({out}) val={first:.6g} {run.out_edge}=1 "
            f"targ v({out}) val={second:.6g} {run.out_edge}=1",
            f"meas tran {f['qpwr']} integ i(vvpwr) from=0 to={stop:.6g}",
            f"meas tran {f['qpb']} integ i(vvpb) from=0 to={stop:.6g}",
            f"meas tran {f['qin']} integ i(v{pin}) from=0 to={stop:.6g}",
            f"meas tran {f['vend']} find v({out}) at={stop:.6g}",
            "destroy all"]
        printed += list(f.values())
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), runs, printed


def reduce(plan: CellPlan, corner: Corner, runs: list[Run], figures: dict) -> dict:
    """Delay, slew, energy and charge of each run, and leakage of each state, from the printed figures."""
    vdd = corner.vdd
    states = input_states(plan)
    leakage = []
    for k in range(len(states)):
        leakage.append({"all": figures[f"leak_all_{k}"], "supplies": figures[f"leak_sup_{k}"]})

    # Index the states, for the leakage before and after each edge
    def state_index(levels: dict) -> int:
        for k, state in enumerate(states):
            if state == levels:
                return k
        raise PlanError(f"{plan.name}: no input state {levels}")

    results = {}
    for n, run in enumerate(runs):
        f = {kind: figures[name] for kind, name in names(n).items()}
        arc = plan.arcs[run.arc]

        # Refuse an output that did not reach its rail by the run's end
        rail = vdd if run.final else 0.0
        if abs(f["vend"] - rail) > SETTLED * vdd:
            raise DeckError(f"{plan.name} at {corner.name}: {arc.output} at {f['vend']:.4g} V, not settled to "
                            f"{rail} V by {run.stop_ns:.3g} ns ({arc.pin} {run.edge}, slew {run.slew_ns} ns, "
                            f"load {run.load_pf} pF)")

        # Energy from the supplies, less leakage before and after the edge, less the load's CV2 on a rise
        before = state_index({**run.state, arc.pin: 0 if run.edge == "rise" else 1})
        after = state_index({**run.state, arc.pin: 1 if run.edge == "rise" else 0})
        middle = (run.start_ns + ramp_ns(run.slew_ns) / 2) * 1e-9
        supplied = -vdd * (f["qpwr"] + f["qpb"])
        leaked = leakage[before]["supplies"] * middle + leakage[after]["supplies"] * (run.stop_ns * 1e-9 - middle)
        load = run.load_pf * 1e-12 * vdd * vdd if run.out_edge == "rise" else 0.0

        # Charge over swing of the input: the driver gives +Q on a rise and takes it back on a fall
        charge = -f["qin"] if run.edge == "rise" else f["qin"]
        results[run.key] = {"delay": f["delay"], "slew": f["slew"], "energy": supplied - leaked - load,
                            "capacitance": charge / vdd}
    return {"leakage": leakage, "runs": results}
