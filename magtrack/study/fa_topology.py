"""FA_GDI_1 topology study."""
from __future__ import annotations

import argparse
import itertools
import json
import math
import os
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

from magtrack import circuits
from magtrack.spice import SpiceError, corner_header, run
from magtrack.study import ROOT, corners

CANDIDATES = os.path.join(ROOT, "circuits", "fa_candidates")
PORTS = ("A", "B", "CIN", "SUM", "COUT", "VGND", "VNB", "VPB", "VPWR")
M_MAX = 6
PERIOD_NS = 25.0          # time between input edges
FIRST_EDGE_NS = 5.0
SETTLE_NS = (1.0, 2.0, 3.0, 4.0, 5.0, 7.0, 10.0, 20.0)
EDGE_NS = 0.05            # ideal source ramp ahead of the INV_1 and INV_2 drivers
WIRE_FF = 2.0
SMALL_LOAD_FF = 0.5       # the smallest table load, for pin capacitance
SAMPLES = 30
STEP_NS = 0.1           # largest time step; one delay is held against a 1 ps deck
PROPAGATE, GENERATE, KILL = (0, 1), (1, 1), (0, 0)


class StudyError(RuntimeError):
    pass


# ---------------------------------------------------------------- candidates

def load_candidate(path: str) -> circuits.Circuit:
    if not os.path.isfile(path):
        raise StudyError(f"{path}: no such CDL")
    with open(path) as fh:
        try:
            circuit = circuits.parse(fh.read(), path)
        except circuits.CircuitError as exc:
            raise StudyError(str(exc)) from exc
    if tuple(circuit.ports) != PORTS:
        raise StudyError(f"{path}: ports {' '.join(circuit.ports)}, not {' '.join(PORTS)}")
    return circuit


def candidate_paths(folder: str = CANDIDATES) -> list[str]:
    paths = sorted(os.path.join(folder, f) for f in os.listdir(folder) if f.endswith(".cdl"))
    if not paths:
        raise StudyError(f"{folder}: no candidate CDL")
    return paths


# ---------------------------------------------------------------- logic

def full_add(a: int, b: int, c: int) -> tuple[int, int]:
    return a ^ b ^ c, int(a + b + c >= 2)


def chain_logic(cin: int, operands) -> list[dict]:
    """Per stage: its CIN, SUM and COUT for one state of the chain."""
    stages = []
    for a, b in operands:
        s, cout = full_add(a, b, cin)
        stages.append({"CIN": cin, "SUM": s, "COUT": cout})
        cin = cout
    return stages


@dataclass
class Experiment:
    name: str
    kind: str                 # prop, gen, kill
    stage: int                # the stage that generates or kills (0 for prop)
    cin: tuple                # CIN of stage 1 in states 0, 1, 2
    operands: list            # per stage, (A, B) in states 0, 1, 2

    def state(self, s: int, m: int):
        return self.cin[s], [self.operands[i][s] for i in range(m)]

    def switching(self, edge: int) -> str:
        # Name the input whose edge this is: CIN for prop, else A or B of the stage.
        if self.kind == "prop":
            return "CIN"
        before, after = self.operands[self.stage - 1][edge - 1], self.operands[self.stage - 1][edge]
        return "A" if before[0] != after[0] else "B"


def experiments(m_max: int = M_MAX) -> list[Experiment]:
    # Propagate everywhere with CIN toggling, then a generate and a kill at each stage in turn.
    found = [Experiment("prop", "prop", 0, (0, 1, 0), [(PROPAGATE,) * 3] * m_max)]
    for k in range(1, m_max + 1):
        for kind, cin, event in (("gen", 0, GENERATE), ("kill", 1, KILL)):
            operands = [(PROPAGATE,) * 3] * m_max
            operands[k - 1] = (PROPAGATE, event, PROPAGATE)
            found.append(Experiment(f"{kind}{k}", kind, k, (cin,) * 3, operands))
    return found


def walk() -> list[tuple]:
    """Every vector of (A, B, CIN) and every single-input change, as one Euler circuit from 000."""
    out = {v: [v ^ (1 << bit) for bit in (2, 1, 0)] for v in range(8)}
    stack, path = [0], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop(0))
        else:
            path.append(stack.pop())
    path.reverse()
    return [((v >> 2) & 1, (v >> 1) & 1, v & 1) for v in path]


# ---------------------------------------------------------------- deck

def _pwl(levels, times, vdd) -> str:
    points = [f"0 {levels[0] * vdd:.4g}"]
    for t, before, after in zip(times, levels, levels[1:]):
        points.append(f"{t:.4f}n {before * vdd:.4g}")
        points.append(f"{t + EDGE_NS:.4f}n {after * vdd:.4g}")
    return "pwl(" + " ".join(points) + ")"


def _param_pwl(name: str) -> str:
    # Drive an inverted level from the experiment's parameters: the driver inverts it again.
    t1, t2 = FIRST_EDGE_NS, FIRST_EDGE_NS + PERIOD_NS
    return (f"pwl(0 {{(1-{name}_0)*vdd}} {t1}n {{(1-{name}_0)*vdd}} {t1 + EDGE_NS}n {{(1-{name}_1)*vdd}} "
            f"{t2}n {{(1-{name}_1)*vdd}} {t2 + EDGE_NS}n {{(1-{name}_2)*vdd}})")


@dataclass
class Deck:
    text: str
    expect: list = field(default_factory=list)
    may_fail: list = field(default_factory=list)
    samples: list = field(default_factory=list)     # (figure, m, experiment, edge, settle, stage, port, expected)
    crossings: dict = field(default_factory=dict)


def deck(candidate: circuits.Circuit, path: str, corner: dict, chains=range(1, M_MAX + 1),
         with_walk: bool = True, library: str | None = None, seed: int | None = None) -> Deck:
    name, vdd = candidate.name, corner["vdd"]
    half = vdd / 2
    lines = [f"* FA topology study: {name} at {corner['name']}",
             corner_header(library or corner["process"], vdd, corner["temp"]).rstrip()]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".include {path}",
              f".include {os.path.join(ROOT, 'circuits', 'inv_1.cdl')}",
              f".include {os.path.join(ROOT, 'circuits', 'inv_2.cdl')}",
              "",
              "* rated load: one INV_2 input, one FA CIN in propagate, 2 fF of wire",
              ".subckt rated_load IN VGND VPWR",
              "xinv IN inv_out VGND VGND VPWR VPWR inv_2",
              f"xfa VGND VPWR IN fa_sum fa_cout VGND VGND VPWR VPWR {name}",
              "xsum fa_sum sum_out VGND VGND VPWR VPWR inv_2",
              f"csum fa_sum VGND {WIRE_FF}f",
              "xcout fa_cout cout_out VGND VGND VPWR VPWR inv_2",
              f"ccout fa_cout VGND {WIRE_FF}f",
              f"cwire IN VGND {WIRE_FF}f",
              ".ends rated_load",
              "",
              "* next-stage load: one INV_2 input and 2 fF of wire beside the next stage's CIN",
              ".subckt stage_load IN VGND VPWR",
              "xinv IN inv_out VGND VGND VPWR VPWR inv_2",
              f"cwire IN VGND {WIRE_FF}f",
              ".ends stage_load",
              "",
              "vvpwr vpwr 0 {vdd}",
              ""]
    out = Deck("")

    # Set the experiment parameters, one per stage operand and state.
    params = [f"cin_{s}=0" for s in range(3)]
    params += [f"{x}{k}_{s}={PROPAGATE[j]}" for k in range(1, M_MAX + 1) for j, x in enumerate("ab")
               for s in range(3)]
    for chunk in range(0, len(params), 12):
        lines.append(".param " + " ".join(params[chunk:chunk + 12]))

    # Draw one chain for each m, stage 1's CIN from an INV_2, the last COUT into a rated load.
    for m in chains:
        lines.append(f"* chain of {m}")
        lines.append(f"vcin{m} cin{m}_drv 0 {_param_pwl('cin')}")
        lines.append(f"xcin{m} cin{m}_drv c{m}_0 0 0 vpwr vpwr inv_2")
        for i in range(1, m + 1):
            for x in "ab":
                lines.append(f"v{x}{m}_{i} {x}{m}_{i}_drv 0 {_param_pwl(f'{x}{i}')}")
                lines.append(f"x{x}{m}_{i} {x}{m}_{i}_drv {x}{m}_{i} 0 0 vpwr vpwr inv_1")
            lines.append(f"xfa{m}_{i} a{m}_{i} b{m}_{i} c{m}_{i - 1} s{m}_{i} c{m}_{i} 0 0 vpwr vpwr {name}")
            lines.append(f"xls{m}_{i} s{m}_{i} 0 vpwr rated_load")
            lines.append(f"xlc{m}_{i} c{m}_{i} 0 vpwr {'rated_load' if i == m else 'stage_load'}")
        lines.append("")

    walk_states = walk()
    if with_walk:
        lines += _walk_netlist(name, walk_states, vdd)

    # Run each experiment with its parameters, then sample every stage.
    control = [".control", "set noaskquit"]
    stop = FIRST_EDGE_NS + 2 * PERIOD_NS
    for exp in experiments():
        used = [m for m in chains if exp.stage <= m]
        if not used:
            continue
        for s in range(3):
            control.append(f"alterparam cin_{s}={exp.cin[s]}")
        for k in range(1, M_MAX + 1):
            for j, x in enumerate("ab"):
                for s in range(3):
                    control.append(f"alterparam {x}{k}_{s}={exp.operands[k - 1][s][j]}")
        control += ["reset", f"tran {STEP_NS}n {stop}n"]
        for m in used:
            for edge in (1, 2):
                node = {"CIN": f"c{m}_0", "A": f"a{m}_{exp.stage}", "B": f"b{m}_{exp.stage}"}[exp.switching(edge)]
                t_from = FIRST_EDGE_NS + (edge - 1) * PERIOD_NS - 0.5
                cross = f"x_{exp.name}_{m}_{edge}"
                control.append(f"meas tran {cross} when v({node})={half:.4g} cross=1 from={t_from}n")
                out.expect.append(cross)
                out.crossings[cross] = (m, exp.name, edge)
                cin, ops = exp.state(edge, m)
                logic = chain_logic(cin, ops)
                for settle in SETTLE_NS:
                    control.append(f"let t_at = {cross} + {settle}e-9")
                    for i in range(1, m + 1):
                        for port, node_name in (("CIN", f"c{m}_{i - 1}"), ("SUM", f"s{m}_{i}"),
                                                ("COUT", f"c{m}_{i}")):
                            fig = f"v_{exp.name}_{m}_{edge}_{int(settle * 10)}_{i}_{port.lower()}"
                            control.append(f"meas tran {fig} find v({node_name}) at=$&t_at")
                            out.expect.append(fig)
                            out.samples.append((fig, m, exp.name, edge, settle, i, port, logic[i - 1][port]))

            # Time the chain from stage 1's CIN to the last COUT.
            if exp.kind == "prop":
                for edge, sense in ((1, "rise"), (2, "fall")):
                    fig = f"d_chain_{m}_{sense}"
                    t_from = FIRST_EDGE_NS + (edge - 1) * PERIOD_NS - 0.5
                    control.append(f"meas tran {fig} trig v(c{m}_0) val={half:.4g} {sense}=1 td={t_from}n "
                                   f"targ v(c{m}_{m}) val={half:.4g} {sense}=1 td={t_from}n")
                    out.may_fail.append(fig)

    if with_walk:
        control += _walk_control(walk_states, vdd, out)
    control += ["quit", ".endc", ".end"]
    out.text = "\n".join(lines + control) + "\n"
    return out


def _walk_netlist(name: str, states, vdd) -> list[str]:
    times = [FIRST_EDGE_NS + j * PERIOD_NS for j in range(len(states) - 1)]
    lines = ["* one adder through the walk, on its own supply, with ammeters on every pin"]
    for bit, port, driver in ((0, "a", "inv_1"), (1, "b", "inv_1"), (2, "cin", "inv_2")):
        levels = [1 - st[bit] for st in states]
        lines.append(f"vw_{port} w_{port}_src 0 {_pwl(levels, times, vdd)}")
        lines.append(f"xw_{port} w_{port}_src w_{port}_drv 0 0 vpwr vpwr {driver}")
        lines.append(f"vm_{port} w_{port}_drv w_{port} 0")
    lines += ["vdut w_vpwr 0 {vdd}",
              f"xdut w_a w_b w_cin w_sum_pin w_cout_pin 0 0 w_vpwr w_vpwr {name}",
              "vm_sum w_sum_pin w_sum 0",
              "vm_cout w_cout_pin w_cout 0",
              "xwl_sum w_sum 0 vpwr rated_load",
              "xwl_cout w_cout 0 vpwr rated_load",
              ""]

    # Pin capacitance at the smallest table load: ideal ramps on A or CIN in each side state.
    lines.append(f"* pin capacitance: outputs at {SMALL_LOAD_FF} fF")
    for pin in ("a", "cin"):
        for side in itertools.product((0, 1), repeat=2):
            tag = f"{pin}_{side[0]}{side[1]}"
            values = {"a": None, "b": side[0], "cin": side[1]} if pin == "a" else \
                {"a": side[0], "b": side[1], "cin": None}
            nodes = []
            for port in ("a", "b", "cin"):
                if values[port] is None:
                    nodes.append(f"k_{tag}_in")
                else:
                    nodes.append("vpwr" if values[port] else "0")
            lines.append(f"vk_{tag} k_{tag}_in 0 {_pwl([0, 1, 0], [FIRST_EDGE_NS, FIRST_EDGE_NS + PERIOD_NS], vdd)}")
            lines.append(f"xk_{tag} {' '.join(nodes)} k_{tag}_sum k_{tag}_cout 0 0 vpwr vpwr {name}")
            lines.append(f"ck_{tag}_sum k_{tag}_sum 0 {SMALL_LOAD_FF}f")
            lines.append(f"ck_{tag}_cout k_{tag}_cout 0 {SMALL_LOAD_FF}f")
    lines.append("")
    return lines


def _walk_control(states, vdd, out: Deck) -> list[str]:
    half = vdd / 2
    params = [f"alterparam cin_{s}=0" for s in range(3)]
    params += [f"alterparam {x}{k}_{s}={PROPAGATE[j]}" for k in range(1, M_MAX + 1)
               for j, x in enumerate("ab") for s in range(3)]
    stop = FIRST_EDGE_NS + len(states) * PERIOD_NS
    control = params + ["reset", f"tran {STEP_NS}n {stop}n"]

    # Sample the outputs, time the arcs and count the charge of each transition.
    for j, (before, after) in enumerate(zip(states, states[1:])):
        t0 = FIRST_EDGE_NS + j * PERIOD_NS
        bit = [x != y for x, y in zip(before, after)].index(True)
        pin = ("a", "b", "cin")[bit]
        sense = "rise" if after[bit] else "fall"
        cross = f"w_x_{j}"
        control.append(f"meas tran {cross} when v(w_{pin})={half:.4g} cross=1 from={t0 - 0.5}n")
        out.expect.append(cross)
        s, c = full_add(*after)
        for settle in SETTLE_NS:
            control.append(f"let t_at = {cross} + {settle}e-9")
            for port, value in (("SUM", s), ("COUT", c)):
                fig = f"w_v_{j}_{int(settle * 10)}_{port.lower()}"
                control.append(f"meas tran {fig} find v(w_{port.lower()}) at=$&t_at")
                out.expect.append(fig)
                out.samples.append((fig, 0, f"walk{j}", j, settle, 1, port, value))
        s0, c0 = full_add(*before)
        for port, was, now in (("sum", s0, s), ("cout", c0, c)):
            if was != now and (pin, port) in (("cin", "cout"), ("a", "sum")):
                fig = f"w_d_{pin}_{port}_{j}"
                out_sense = "rise" if now else "fall"
                control.append(f"meas tran {fig} trig v(w_{pin}) val={half:.4g} {sense}=1 td={t0 - 0.5}n "
                               f"targ v(w_{port}) val={half:.4g} {out_sense}=1 td={t0 - 0.5}n")
                out.may_fail.append(fig)
        for source, fig in (("vdut", f"w_q_vdd_{j}"), ("vm_a", f"w_q_a_{j}"), ("vm_b", f"w_q_b_{j}"),
                            ("vm_cin", f"w_q_cin_{j}"), ("vm_sum", f"w_q_sum_{j}"),
                            ("vm_cout", f"w_q_cout_{j}")):
            control.append(f"meas tran {fig} integ i({source}) from={t0}n to={t0 + PERIOD_NS - 0.1}n")
            out.expect.append(fig)
        fig = f"w_leak_{j}"
        control.append(f"meas tran {fig} avg i(vdut) from={t0 - 2}n to={t0 - 0.1}n")
        out.expect.append(fig)

    # Count each pin's charge over an edge and over the swing.
    for pin in ("a", "cin"):
        for side in itertools.product((0, 1), repeat=2):
            tag = f"{pin}_{side[0]}{side[1]}"
            for edge, t0 in (("rise", FIRST_EDGE_NS), ("fall", FIRST_EDGE_NS + PERIOD_NS)):
                fig = f"k_q_{tag}_{edge}"
                control.append(f"meas tran {fig} integ i(vk_{tag}) from={t0 - 0.1}n to={t0 + PERIOD_NS - 0.2}n")
                out.expect.append(fig)
    return control


# ---------------------------------------------------------------- figures

def margins(samples, figures, vil: float, vih: float) -> list[dict]:
    """Each sample's margin in mV: VIL less a 0, or a 1 less VIH."""
    rows = []
    for fig, m, exp, edge, settle, stage, port, expected in samples:
        v = figures[fig]
        if v is None:
            raise StudyError(f"{fig}: no level")
        margin = (v - vih) if expected else (vil - v)
        rows.append({"figure": fig, "m": m, "experiment": exp, "edge": edge, "settle_ns": settle,
                     "stage": stage, "port": port, "expected": expected, "volts": v,
                     "margin_mv": margin * 1000})
    return rows


def worst(rows: list[dict]) -> dict:
    """The sample with the least margin; the first of equals in the given order."""
    if not rows:
        raise StudyError("no sample to judge")
    least = rows[0]
    for row in rows[1:]:
        if row["margin_mv"] < least["margin_mv"]:
            least = row
    return least


def qualifies(rows: list[dict], floor_mv: float = 0.0) -> bool:
    return worst(rows)["margin_mv"] >= floor_mv


def energy(q_vdd: float, q_inputs, q_outputs, leak_current: float, window_s: float, vdd: float) -> float:
    """Internal energy of one transition in J; supply charges are positive when delivered.

    The load's charge is subtracted only for the share that the supply delivered: a pass-driven
    output is charged by the input's driver, and subtracting its whole CV2 would go negative.
    """
    q_leak = leak_current * window_s
    q_supply = max(q_vdd - q_leak, 0.0)
    q_in = sum(max(q, 0.0) for q in q_inputs)
    q_load = sum(max(q, 0.0) for q in q_outputs)
    share = q_supply / (q_supply + q_in) if q_supply + q_in > 0 else 0.0
    return vdd * (q_supply - share * min(q_load, q_supply + q_in))


def within_window(delay):
    # Refuse a crossing found after the next edge: ngspice's trig and targ search on to the run's end.
    if delay is None or delay > (PERIOD_NS - 0.5) * 1e-9:
        return None
    return delay


def walk_figures(figures: dict, vdd: float) -> dict:
    states = walk()
    energies, delays = [], {}
    window = (PERIOD_NS - 0.1) * 1e-9
    for j in range(len(states) - 1):
        # Ammeter and supply currents flow into the source's + node: negate for delivered charge.
        q_vdd = -figures[f"w_q_vdd_{j}"]
        q_in = [figures[f"w_q_{p}_{j}"] for p in ("a", "b", "cin")]
        q_out = [figures[f"w_q_{p}_{j}"] for p in ("sum", "cout")]
        energies.append(energy(q_vdd, q_in, q_out, -figures[f"w_leak_{j}"], window, vdd))
    for name, value in figures.items():
        if name.startswith("w_d_"):
            kind = "_".join(name.split("_")[2:4])
            delays.setdefault(kind, []).append(within_window(value))
    caps = {}
    for pin in ("a", "cin"):
        caps[pin] = max(abs(figures[f"k_q_{pin}_{s0}{s1}_{edge}"]) / vdd
                        for s0, s1 in itertools.product((0, 1), repeat=2) for edge in ("rise", "fall"))
    return {"energy_fj_mean": statistics.mean(energies) * 1e15, "energy_fj_max": max(energies) * 1e15,
            "delays": delays, "cap_a_ff": caps["a"] * 1e15, "cap_cin_ff": caps["cin"] * 1e15}


# ---------------------------------------------------------------- runs

def run_candidate(path: str, corner: dict, workdir: str, thresholds: dict, chains=range(1, M_MAX + 1),
                  with_walk=True, library=None, seed=None) -> dict:
    """One ngspice process: the chains given, the single adder's walk if asked, at one corner."""
    candidate = load_candidate(path)
    path = os.path.abspath(path)
    made = deck(candidate, path, corner, chains=chains, with_walk=with_walk, library=library, seed=seed)
    started = time.time()
    figures = run(made.text, workdir, expect=made.expect, may_fail=made.may_fail)
    rows = margins(made.samples, figures, thresholds["vil"], thresholds["vih"])
    result = {"candidate": candidate.name, "corner": corner["name"], "transistors": len(candidate.devices),
              "rows": rows, "seconds": round(time.time() - started, 1), "seed": seed,
              "chain_delays": {k: within_window(v) for k, v in figures.items() if k.startswith("d_chain_")},
              "figures": figures}
    if with_walk:
        result["walk"] = walk_figures(figures, corner["vdd"])
    return result


def _job(args):
    path, corner, workdir, thresholds, kwargs = args
    print(f"study: start {os.path.basename(path)} at {corner['name']}"
          + (f" seed {kwargs['seed']}" if kwargs.get("seed") else ""), flush=True)
    result = run_candidate(path, corner, workdir, thresholds, **kwargs)
    print(f"study: done {result['candidate']} at {corner['name']} in {result['seconds']} s", flush=True)
    return result


def pool(jobs, workers: int):
    with ProcessPoolExecutor(max_workers=workers) as executor:
        return list(executor.map(_job, jobs))


def description(path: str) -> str:
    # Take the CDL's title line, less its name.
    with open(path) as fh:
        title = fh.readline().lstrip("* ").strip()
    return title.split(":", 1)[1].strip() if ":" in title else title


# python3 -m magtrack.study.fa_topology --report reports/fa_topology.md
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/study/fa_topology")
    ap.add_argument("--thresholds", default="build/study/thresholds.json")
    ap.add_argument("--report", default="build/study/fa_topology.md")
    ap.add_argument("--workers", type=int, default=os.cpu_count() or 2)
    ap.add_argument("--samples", type=int, default=SAMPLES)
    ap.add_argument("--commit", default="(not given)")
    ap.add_argument("--from-results", help="write the report from a results.json of an earlier run")
    args = ap.parse_args(argv)
    started = time.time()
    if args.from_results:
        return write_report(args, *load_results(args.from_results, args.thresholds))
    if not os.path.isfile(args.thresholds):
        print(f"study: {args.thresholds} is missing: run python3 -m magtrack.study.thresholds first",
              file=sys.stderr)
        return 1
    with open(args.thresholds) as fh:
        limits = json.load(fh)["corners"]
    found = corners()
    typical = next(c for c in found if c["process"] == "tt")

    # Run every candidate at every corner: the chains in one process, the single adder in another.
    # The walk runs apart because every chain would be solved again through its 600 ns.
    paths = candidate_paths()
    jobs = []
    for path in paths:
        for corner in found:
            folder = os.path.join(args.out, os.path.basename(path)[:-4], corner["name"])
            threshold = limits[corner["name"]]["worst"]
            jobs.append((path, corner, os.path.join(folder, "chains"), threshold,
                         {"chains": range(1, M_MAX + 1), "with_walk": False}))
            jobs.append((path, corner, os.path.join(folder, "walk"), threshold, {"chains": (), "with_walk": True}))
    print(f"study: {len(jobs)} nominal runs on {args.workers} workers", flush=True)
    try:
        nominal, samples = _runs(args, jobs, limits, found, typical)
    except (SpiceError, StudyError) as exc:
        print(f"study: {exc}", file=sys.stderr)
        return 1

    # Keep the figures in the build and write the report.
    for sample in samples:
        sample.pop("figures", None)
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "results.json"), "w") as fh:
        json.dump({"nominal": nominal, "samples": samples, "thresholds": limits}, fh)
    print(f"study: runs took {time.time() - started:.0f} s")
    return write_report(args, nominal, samples, limits)


def _runs(args, jobs, limits, found, typical):
    from magtrack.study import fa_report

    results = pool(jobs, args.workers)
    nominal = {}
    for result in results:
        merged = nominal.setdefault(result["candidate"], {}).setdefault(result["corner"], {
            "candidate": result["candidate"], "corner": result["corner"], "transistors": result["transistors"],
            "rows": [], "seconds": 0.0, "seed": None, "chain_delays": {}})
        merged["rows"] += result["rows"]
        merged["seconds"] += result["seconds"]
        merged["chain_delays"].update(result["chain_delays"])
        if "walk" in result:
            merged["walk"] = result["walk"]

    # Draw mismatch samples of the chosen candidate at the typical corner, on the chain of 6.
    chosen, _ = fa_report.choose(nominal, typical["name"], next(c["name"] for c in found if c["process"] == "ss"))
    path = os.path.join(CANDIDATES, f"{chosen}.cdl")
    jobs = [(path, typical, os.path.join(args.out, chosen, f"mismatch_{seed}"),
             limits[typical["name"]]["worst"],
             {"chains": [M_MAX], "with_walk": False, "library": f"{typical['process']}_mm", "seed": seed})
            for seed in range(1, args.samples + 1)]
    print(f"study: {chosen} chosen on nominal margins; {len(jobs)} mismatch runs", flush=True)
    return nominal, pool(jobs, args.workers)


def load_results(path: str, thresholds: str):
    with open(path) as fh:
        saved = json.load(fh)
    if "thresholds" not in saved:
        with open(thresholds) as fh:
            saved["thresholds"] = json.load(fh)["corners"]
    return saved["nominal"], saved["samples"], saved["thresholds"]


def write_report(args, nominal, samples, limits) -> int:
    from magtrack.study import fa_report

    try:
        analysis = fa_report.analyse(nominal, samples, limits, corners())
    except StudyError as exc:
        print(f"study: {exc}", file=sys.stderr)
        return 1
    command = f"python3 -m magtrack.study.fa_topology --report {args.report}"
    if args.from_results:
        command += f" --from-results {args.from_results}"
    text = fa_report.report(analysis, command, args.commit,
                            {name: description(os.path.join(CANDIDATES, f"{name}.cdl")) for name in nominal})
    os.makedirs(os.path.dirname(os.path.abspath(args.report)), exist_ok=True)
    with open(args.report, "w") as fh:
        fh.write(text)
    print(f"study: chose {analysis['chosen']}, settling {analysis['settle_ns']:g} ns, guard band "
          f"{analysis['guard_band_mv']:.0f} mV; wrote {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
