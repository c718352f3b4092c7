"""Characterisation deck of one cell at one corner."""
from __future__ import annotations

from dataclasses import dataclass

from magtrack.characterise.plan import (CAPACITANCE_SLEW_NS, DELAY_POINT, SLEW_HIGH, SLEW_LOW, CellPlan, Corner,
                                        PlanError, capacitance_loads, drive_of_pin, evaluate, input_states, pull_ohms,
                                        ramp_ns, settle_ns)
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

# Largest step of a cell that states a settling time, whose runs last nanoseconds: a flat 20 ps under a
# tighter truncation error (trtol 0.15, chgtol 1e-16, as signoff's arcs decks run), which held FA_GDI_1's
# 144 corner runs at tt within 0.8 % or 0.5 ps of the 1 to 5 ps rule in a quarter of its time.
LTE_STEP_PS = 20.0
LTE_OPTIONS = "trtol=0.15 chgtol=1e-16"

# Junction conductance of the leakage operating points, and ngspice's default for the transients.
LEAKAGE_GMIN = 1e-15
DEFAULT_GMIN = 1e-12

# An output within this share of the swing of its rail at the run's end counts as settled.
SETTLED = 0.02


class DeckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    key: tuple           # (arc index, side state index, input edge, slew index, load index); a capacitance
                         # run's slew index is "c"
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


def _run(plan: CellPlan, corner: Corner, key: tuple, scale: float) -> Run:
    a, s, edge, i, j = key
    arc = plan.arcs[a]
    state = dict(arc.side_states[s])
    after = {**state, arc.pin: 1 if edge == "rise" else 0}
    final = evaluate(plan.function[arc.output], after)
    slew = CAPACITANCE_SLEW_NS if i == "c" else plan.slews[i]
    load = plan.loads[j]
    stop = LEAD_NS + ramp_ns(slew) + settle_ns(load, plan.drive, corner, plan.settle_limit_ns)
    step = LTE_STEP_PS * scale if plan.settle_limit_ns else step_ps(slew, load, plan.drive, corner, scale)
    return Run(key, a, state, edge, "rise" if final else "fall", slew, load, LEAD_NS, stop, final, step)


def runs_of(plan: CellPlan, corner: Corner, scale: float = 1.0) -> list[Run]:
    """Every transient of the cell at the corner: each arc, side state, edge, slew and load."""
    grid = [(i, j) for i in range(len(plan.slews)) for j in range(len(plan.loads))]
    planned = []
    for a, arc in enumerate(plan.arcs):
        for edge in ("rise", "fall"):
            for s in range(len(arc.side_states)):
                for i, j in grid:
                    planned.append(_run(plan, corner, (a, s, edge, i, j), scale))
    return planned


def capacitance_runs(plan: CellPlan, corner: Corner, scale: float = 1.0) -> list[Run]:
    """Transients for pin capacitance: every arc, side state and edge of each input at the capacitance slew,
    with every output at each capacitance load (the first is signoff's condition)."""
    return [_run(plan, corner, (a, s, edge, "c", j), scale)
            for a, arc in enumerate(plan.arcs) for s in range(len(arc.side_states)) for edge in ("rise", "fall")
            for j in capacitance_loads(plan)]


def names(run_index: int) -> dict:
    """Figure names of one run."""
    return {kind: f"{kind}_{run_index}" for kind in ("delay", "slew", "qpwr", "qpb", "qin", "ein", "vstart", "vend")}


def deck_text(plan: CellPlan, corner: Corner, netlist: str, scale: float = 1.0, runs: list | None = None,
              leakage: bool = True) -> tuple[str, list[Run], list[str]]:
    """The deck, its runs (default: the whole grid) and every figure name it prints; SCALE multiplies each
    run's largest step."""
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
    options = f" {LTE_OPTIONS}" if plan.settle_limit_ns else ""
    lines += [f".option method=gear seed=1{options}", "", ".control", "set noaskquit"]
    printed = []

    # Drive each input between its levels: the rails, or the levels that the configuration states
    drives = {pin: drive_of_pin(plan, pin, corner) for pin in plan.inputs}

    def level(pin: str, value: int) -> float:
        return drives[pin][1] if value else drives[pin][0]

    # Measure each input state's leakage at a DC operating point
    # ngspice's default gmin of 1e-12 S across each junction adds pW to figures of a few pW, so the
    # operating points run at 1e-15 S and the transients at the default.
    if leakage:
        lines += ["* leakage: power from every source, and from the supplies alone", f"option gmin={LEAKAGE_GMIN:g}"]
        for k, state in enumerate(input_states(plan)):
            for pin, value in state.items():
                lines.append(f"alter @v{pin.lower()}[pwl] = {_pwl([(0, level(pin, value)), (1, level(pin, value))])}")
            lines.append("op")
            supplies = f"- {vdd} * i(vvpwr) - {vdd} * i(vvpb)"
            drivers = "".join(f" - {level(pin, value):.6g} * i(v{pin.lower()})" for pin, value in state.items())
            lines += [f"let leak_all_{k} = {supplies}{drivers}", f"let leak_sup_{k} = {supplies}",
                      f"print leak_all_{k} leak_sup_{k}"]
            printed += [f"leak_all_{k}", f"leak_sup_{k}"]

    # Run each arc, side state, edge, slew and load
    lines.append(f"option gmin={DEFAULT_GMIN:g}")
    runs = runs if runs is not None else runs_of(plan, corner, scale)
    for n, run in enumerate(runs):
        arc = plan.arcs[run.arc]
        pin, out = arc.pin.lower(), arc.output.lower()
        start, stop = run.start_ns * 1e-9, run.stop_ns * 1e-9
        end = start + ramp_ns(run.slew_ns) * 1e-9
        low, high = drives[arc.pin]
        v0, v1 = (low, high) if run.edge == "rise" else (high, low)
        lines.append(f"* run {n}: {arc.pin} {run.edge} -> {arc.output} {run.out_edge}, "
                     f"slew {run.slew_ns} ns, load {run.load_pf} pF, {run.state}")
        for other, value in run.state.items():
            lines.append(f"alter @v{other.lower()}[pwl] = {_pwl([(0, level(other, value)), (1, level(other, value))])}")
        lines.append(f"alter @v{pin}[pwl] = {_pwl([(0, v0), (start, v0), (end, v1), (1, v1)])}")

        # Load every output with the run's load, as signoff's arcs check does
        for each in plan.outputs:
            lines.append(f"alter cload_{each.lower()} = {run.load_pf * 1e-12:.6g}")

        # Run 10 ps past the last measure: ngspice refuses a FIND at the very end of a run
        lines.append(f"tran 1e-12 {stop + 1e-11:.6g} 0 {run.step_ps * 1e-12:.6g}")
        f = names(n)

        # Time from the input's middle to the output's 50 % of vdd, the output's last crossing
        # The slew's thresholds are 20 and 80 % of the output's own swing, from its start to its end: a
        # pass-gate output stops at the level of the input it passes.
        lines += [
            f"meas tran {f['vstart']} find v({out}) at={start:.6g}",
            f"meas tran {f['vend']} find v({out}) at={stop:.6g}",
            f"let low_{n} = {f['vstart']} + {SLEW_LOW:g} * ({f['vend']} - {f['vstart']})",
            f"let high_{n} = {f['vstart']} + {SLEW_HIGH:g} * ({f['vend']} - {f['vstart']})",
            f"meas tran {f['delay']} trig v({pin}) val={(low + high) / 2:.6g} {run.edge}=1 "
            f"targ v({out}) val={DELAY_POINT * vdd:.6g} {run.out_edge}=LAST",
            f"meas tran {f['slew']} trig v({out}) val=$&low_{n} {run.out_edge}=LAST "
            f"targ v({out}) val=$&high_{n} {run.out_edge}=LAST",
            f"meas tran {f['qpwr']} integ i(vvpwr) from=0 to={stop:.6g}",
            f"meas tran {f['qpb']} integ i(vvpb) from=0 to={stop:.6g}",
            f"meas tran {f['qin']} integ i(v{pin}) from=0 to={stop:.6g}",
            f"let pin_power_{n} = -v({pin}) * i(v{pin})",
            f"meas tran {f['ein']} integ pin_power_{n} from=0 to={stop:.6g}",
            "destroy all"]
        printed += list(f.values())
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), runs, printed


def supply_shares(plan: CellPlan, corner: Corner, runs: list[Run], figures: dict) -> dict:
    """Share of the load's charge on each output rise that the supplies deliver, from the slope of their charge
    against the load over runs that differ only in load; a run with no such pair takes 1."""
    groups = {}
    for n, run in enumerate(runs):
        if run.out_edge == "rise":
            groups.setdefault(run.key[:4], []).append(n)
    shares = {}
    for members in groups.values():
        if len({runs[n].load_pf for n in members}) < 2:
            shares.update({runs[n].key: 1.0 for n in members})
            continue
        least = min(members, key=lambda n: runs[n].load_pf)
        most = max(members, key=lambda n: runs[n].load_pf)

        # Take the supplies' charge at the greatest load less that at the least, over the load's charge
        def supplied(n):
            return -(figures[f"qpwr_{n}"] + figures[f"qpb_{n}"])
        swing = figures[f"vend_{most}"] - figures[f"vstart_{most}"]
        extra = (runs[most].load_pf - runs[least].load_pf) * 1e-12 * swing
        share = min(max((supplied(most) - supplied(least)) / extra, 0.0), 1.0) if extra > 0 else 1.0
        shares.update({runs[n].key: share for n in members})
    return shares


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

    # Allow a final level at the rail, or at a driven level of an input that a pass gate may hand on
    drives = {pin: drive_of_pin(plan, pin, corner) for pin in plan.inputs}
    passed = {0: [low for pin, (low, high) in drives.items() if (low, high) != (0.0, vdd)],
              1: [high for pin, (low, high) in drives.items() if (low, high) != (0.0, vdd)]}
    shares = supply_shares(plan, corner, runs, figures)

    results = {}
    for n, run in enumerate(runs):
        f = {kind: figures[name] for kind, name in names(n).items()}
        arc = plan.arcs[run.arc]

        # Refuse an output that did not reach its rail, or a passed level, by the run's end
        finals = [vdd if run.final else 0.0] + passed[run.final]
        if min(abs(f["vend"] - level) for level in finals) > SETTLED * vdd:
            targets = " or ".join(f"{level:.4g}" for level in finals)
            raise DeckError(f"{plan.name} at {corner.name}: {arc.output} at {f['vend']:.4g} V, not settled to "
                            f"{targets} V by {run.stop_ns:.3g} ns ({arc.pin} {run.edge}, slew {run.slew_ns} ns, "
                            f"load {run.load_pf} pF, {run.state})")

        # Energy from the supplies, less leakage before and after the edge, less the supplies' share of the
        # load's charge on a rise
        before = state_index({**run.state, arc.pin: 0 if run.edge == "rise" else 1})
        after = state_index({**run.state, arc.pin: 1 if run.edge == "rise" else 0})
        middle = (run.start_ns + ramp_ns(run.slew_ns) / 2) * 1e-9
        supplied = -vdd * (f["qpwr"] + f["qpb"])
        leaked = leakage[before]["supplies"] * middle + leakage[after]["supplies"] * (run.stop_ns * 1e-9 - middle)
        swing = f["vend"] - f["vstart"]
        load = shares.get(run.key, 1.0) * run.load_pf * 1e-12 * vdd * swing if run.out_edge == "rise" else 0.0

        # Charge over swing of the input: the driver gives +Q on a rise and takes it back on a fall
        low, high = drives[arc.pin]
        charge = -f["qin"] if run.edge == "rise" else f["qin"]
        results[run.key] = {"delay": f["delay"], "slew": f["slew"], "energy": supplied - leaked - load,
                            "capacitance": charge / (high - low), "input_energy": f["ein"], "share": shares.get(run.key, 0.0)}
    return {"leakage": leakage, "runs": results}
