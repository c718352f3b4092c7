"""FA_GDI_1 chain levels bench."""
from __future__ import annotations

import argparse
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from magtrack import circuits
from magtrack.spice import SpiceError, corner_header, run
from magtrack.study import ROOT, corners
from magtrack.study.fa_topology import PROPAGATE, chain_logic, experiments

BENCH = os.path.join(ROOT, "benches", "fa_chain_levels.sp")
REPORT = os.path.join(ROOT, "reports", "fa_topology.md")
OUT = os.path.join(ROOT, "build", "scratch", "chain_levels")
LIBRARY = "mt_dense"
# The retargeter's library runs the same bench on its own cells, from a deck of its own.
LIBRARIES = ("mt_dense", "mt_12t")
FA = f"{LIBRARY}__fa_gdi_1"
INV_2 = f"{LIBRARY}__inv_2"
INV_1 = "inv_1"
M = 6
# Sample at FA_GDI_1's settling time on the extracted chain, 7 ns: at the FA study's 5 ns (schematics,
# whose devices carry no junction areas) the extracted chain has not settled at ss. The schematic
# comparison keeps the study's 5 ns.
SETTLE_NS = 7.0
STUDY_SETTLE_NS = 5.0
FIRST_EDGE_NS = 5.0
PERIOD_NS = 25.0
EDGE_NS = 0.05            # ideal source ramp ahead of the INV_1 and INV_2 drivers
STEP_NS = 0.1             # largest time step, as the study's
# Stop 5 ns past the last sample: the study's 55 ns run gives the same levels and takes 10 s more.
STOP_AFTER_NS = 5.0
WIRE_FF = 2.0
# Sweep the receivers' input over a window of vdd in 2 mV steps: under the kit's ngbehavior=hsa, which
# signoff sets, each DC point takes some 26 iterations of the whole chain, so a 1 mV sweep from 0 to vdd
# takes 48 s. Both points lie near 0.4 and 0.5 of vdd; 2 mV steps move them by under 0.1 mV.
DC_FROM, DC_TO = 0.25, 0.65
DC_STEP_V = 0.002
# The carries that cross the whole chain, and the two kills that set the study's weakest SUM 1 of
# stages 5 and 6: 25 s a run under signoff, where all 13 of the study's take 41 s.
EXPERIMENTS = ("prop", "gen1", "kill1", "kill5", "kill6")
PORTS = ("CIN", "SUM", "COUT")
# CIN of stage 6 driven at its lowest 1 on each library's extracted chain at 7 ns, rounded down at both
# corners: the CIN levels in signoff/LIBRARY.toml (review R14). mt_12t's chain, with its doubled contacts
# and their patches, settles 38 mV (tt) and 41 mV (ss) under mt_dense's drive in signoff's run of this
# bench on the cells of commit b0cd684, so it takes its own: 1.616 V at 1.8 V and 1.107 V at 1.6 V.
CIN_DRIVE_LOW1 = {"mt_dense": (2.527, -2.894), "mt_12t": (2.545, -2.965)}
AGREE_MV = 20.0


class BenchError(RuntimeError):
    pass


# ---------------------------------------------------------------- libraries

def bench_path(library: str = LIBRARY) -> str:
    """The library's deck: the dense one keeps its first name."""
    if library not in LIBRARIES:
        raise BenchError(f"no chain levels bench for {library}; libraries: {', '.join(LIBRARIES)}")
    if library == LIBRARY:
        return BENCH
    return os.path.join(ROOT, "benches", f"fa_chain_levels_{library}.sp")


def write_command(library: str = LIBRARY) -> str:
    option = "" if library == LIBRARY else f" --library {library}"
    return f"python3 -m magtrack.study.chain_levels{option} --write"


# ---------------------------------------------------------------- names

def level_name(stage: int, port: str, value: int) -> str:
    return f"{port.lower()}{stage}_{'high0' if value == 0 else 'low1'}_v"


def figures(m: int = M) -> list[str]:
    """Every figure the bench prints that a row or the comparison reads."""
    names = [f"{p}_{cell}" for cell in ("inv_1", "inv_2") for p in ("vil", "vih")]
    names += ["vil_v", "vih_v", "vdd_v"]
    names += [level_name(stage, port, value) for stage in range(1, m + 1) for port in PORTS for value in (0, 1)]
    names += ["margin_low_mv", "margin_high_mv", "margin_mv", "cin_lowest_v", "cin_drive_v", "cin_drive_margin_mv"]
    return names


# ---------------------------------------------------------------- deck

def _chosen(names=EXPERIMENTS, m: int = M):
    found = {exp.name: exp for exp in experiments(m)}
    chosen = []
    for name in names:
        if name not in found:
            raise BenchError(f"no experiment {name} in the study's chain of {m}")
        exp = found[name]

        # Refuse a state 0 or 2 that is not propagate: the bench drives only state 1 from parameters.
        for k in range(m):
            if exp.operands[k][0] != PROPAGATE or exp.operands[k][2] != PROPAGATE:
                raise BenchError(f"{name}: stage {k + 1} does not propagate before and after its edges")
        chosen.append(exp)
    return chosen


def _pwl(level: str) -> str:
    # Drive the inverted level: the INV_1 or INV_2 inverts it again.
    t1, t2 = FIRST_EDGE_NS, FIRST_EDGE_NS + PERIOD_NS
    return (f"pwl(0 {{(1-{level}_0)*vdd}} {t1:g}n {{(1-{level}_0)*vdd}} {t1 + EDGE_NS:g}n {{(1-{level}_1)*vdd}} "
            f"{t2:g}n {{(1-{level}_1)*vdd}} {t2 + EDGE_NS:g}n {{(1-{level}_2)*vdd}})")


def _operand_pwl(name: str, propagate: int) -> str:
    # Hold states 0 and 2 at propagate; state 1 comes from the parameter.
    t1, t2 = FIRST_EDGE_NS, FIRST_EDGE_NS + PERIOD_NS
    rest = "{vdd}" if propagate == 0 else "0"
    return (f"pwl(0 {rest} {t1:g}n {rest} {t1 + EDGE_NS:g}n {{(1-{name})*vdd}} "
            f"{t2:g}n {{(1-{name})*vdd}} {t2 + EDGE_NS:g}n {rest})")


def _keep(level: str, sample: str, sense: str) -> list[str]:
    # Keep the higher (">") or the lower ("<") of a level and a sample.
    return [f"if {sample} {sense} {level}", f"  let {level} = {sample}", "end"]


def _inv_1_text() -> list[str]:
    # Copy the schematic's cards, less its comments.
    circ = circuits.load(INV_1)
    return [line for line in circ.text.splitlines() if line.strip() and not line.startswith("*")]


def deck(names=EXPERIMENTS, m: int = M, settle_ns: float = SETTLE_NS, library: str = LIBRARY) -> str:
    bench_path(library)
    fa, inv_2 = f"{library}__fa_gdi_1", f"{library}__inv_2"
    chosen = _chosen(names, m)
    stop_ns = FIRST_EDGE_NS + PERIOD_NS + settle_ns + STOP_AFTER_NS
    slope, offset = CIN_DRIVE_LOW1[library]
    drive = f"{slope:g} * vdd - {-offset:g}"
    text = [
        f"* fa_chain_levels: {fa} chain of {m}, levels at {settle_ns:g} ns",
        "* Corner: each corner of the configuration (tt_025C_1v80, ss_100C_1v60); signoff sets models, temp,",
        "* vdd and, for a row's samples, the seed.",
        f"* Written by {write_command(library)}: edit magtrack/study/chain_levels.py, not",
        "* this file (tests/test_chain_levels.py holds the two alike).",
        "*",
        f"* A chain of {m} stages, each stage's CIN the previous stage's COUT; the first CIN from an",
        f"* {inv_2}, A and B through inv_1. Every SUM and COUT carries the rated load of",
        "* reports/fa_topology.md: one INV_2 input, one FA_GDI_1 CIN (the next stage's, or a stage held in",
        f"* propagate whose outputs each carry an INV_2 input and {WIRE_FF:g} fF), and {WIRE_FF:g} fF of wire.",
        f"* Experiments, as in the study: {', '.join(exp.name for exp in chosen)}. Each output is sampled "
        f"{settle_ns:g} ns",
        "* (FA_GDI_1's settling time) after the switching input's 50 % crossing, at both edges.",
        f"* VIL and VIH: unity-gain points of {inv_2} and inv_1, unloaded, in this run; the lowest VIL",
        "* and the highest VIH count. A margin is VIL less a 0, or a 1 less VIH.",
        "* Prints, as name = number: each stage's highest 0 and lowest 1 of CIN, SUM and COUT (V);",
        f"* margin_low_mv, margin_high_mv, margin_mv; cin_lowest_v, the lowest 1 on CIN of stage {m};",
        f"* cin_drive_margin_mv, that less CIN's stated drive {drive}, the 1 of CIN's levels in",
        f"* signoff/{library}.toml.",
        "",
        "* inv_1 is not drawn yet, so its schematic (circuits/inv_1.cdl) stands here; signoff keeps it, being",
        f"* no library cell. Once {library}__inv_1 is drawn, name that cell here and drop this copy.",
        *_inv_1_text(),
        "",
        "* rated load: one INV_2 input, one FA_GDI_1 CIN in propagate, 2 fF of wire",
        ".subckt rated_load IN VGND VPWR",
        f"xinv IN inv_out VGND VGND VPWR VPWR {inv_2}",
        f"xfa VGND VPWR IN fa_sum fa_cout VGND VGND VPWR VPWR {fa}",
        f"xsum fa_sum sum_out VGND VGND VPWR VPWR {inv_2}",
        f"csum fa_sum VGND {WIRE_FF:g}f",
        f"xcout fa_cout cout_out VGND VGND VPWR VPWR {inv_2}",
        f"ccout fa_cout VGND {WIRE_FF:g}f",
        f"cwire IN VGND {WIRE_FF:g}f",
        ".ends rated_load",
        "",
        "* next-stage load: one INV_2 input and 2 fF of wire beside the next stage's CIN",
        ".subckt stage_load IN VGND VPWR",
        f"xinv IN inv_out VGND VGND VPWR VPWR {inv_2}",
        f"cwire IN VGND {WIRE_FF:g}f",
        ".ends stage_load",
        "",
        "* supply",
        "vpwr vpwr 0 {vdd}",
        "",
        "* experiment parameters: CIN of stage 1 in states 0, 1, 2; each stage's A and B in state 1",
        ".param cin_0=0 cin_1=1 cin_2=0",
    ]
    params = [f"{x}{k}={PROPAGATE[j]}" for k in range(1, m + 1) for j, x in enumerate("ab")]
    text.append(".param " + " ".join(params))

    # Draw the chain.
    text += ["", "* chain: CIN of stage 1 from an INV_2, A and B through inv_1",
             f"vcin cin_drv 0 {_pwl('cin')}",
             f"xcin cin_drv c0 0 0 vpwr vpwr {inv_2}"]
    for k in range(1, m + 1):
        text.append(f"* stage {k}")
        for j, x in enumerate("ab"):
            text.append(f"v{x}{k} {x}{k}_drv 0 {_operand_pwl(f'{x}{k}', PROPAGATE[j])}")
            text.append(f"x{x}{k} {x}{k}_drv {x}{k} 0 0 vpwr vpwr {INV_1}")
        text.append(f"xfa{k} a{k} b{k} c{k - 1} s{k} c{k} 0 0 vpwr vpwr {fa}")
        text.append(f"xls{k} s{k} 0 vpwr rated_load")
        text.append(f"xlc{k} c{k} 0 vpwr {'rated_load' if k == m else 'stage_load'}")

    # Add the receivers for the DC sweep.
    text += ["", "* receivers, unloaded, on one input that only the DC sweep moves",
             "vrx rx 0 0",
             f"xrx_inv_1 rx y_inv_1 0 0 vpwr vpwr {INV_1}",
             f"xrx_inv_2 rx y_inv_2 0 0 vpwr vpwr {inv_2}",
             ""]

    # Start the control block: levels start past the rails, so the first sample sets each.
    ctl = [".control",
           "* Start every level before any analysis, in the constants plot: a let in a later plot finds",
           "* it there and sets it, where a new name would stay in that plot alone.",
           "let vdd_v = @vpwr[dc]",
           "let half_v = vdd_v / 2",
           f"let sweep_from_v = {DC_FROM:g} * vdd_v",
           f"let sweep_to_v = {DC_TO:g} * vdd_v",
           "let vil_v = 0",
           "let vih_v = 0"]
    for stage in range(1, m + 1):
        for port in PORTS:
            ctl.append(f"let {level_name(stage, port, 0)} = -vdd_v")
            ctl.append(f"let {level_name(stage, port, 1)} = 2 * vdd_v")

    # Sweep the receivers.
    ctl += ["", "* receivers' thresholds: unity-gain points, the lowest VIL and the highest VIH",
            f"dc vrx $&sweep_from_v $&sweep_to_v {DC_STEP_V:g}"]
    for cell in ("inv_1", "inv_2"):
        ctl += [f"let gain_{cell} = deriv(v(y_{cell}))",
                f"meas dc vil_{cell} when gain_{cell}=-1 cross=1",
                f"meas dc vih_{cell} when gain_{cell}=-1 cross=2"]
    ctl += ["let vil_v = vil_inv_1", *_keep("vil_v", "vil_inv_2", "<"),
            "let vih_v = vih_inv_1", *_keep("vih_v", "vih_inv_2", ">")]

    # Run each experiment, then sample every stage at each edge.
    for exp in chosen:
        ctl += ["", f"* {exp.name}: " + {"prop": "every stage propagating, CIN of stage 1 toggling",
                                          "gen": f"a generate at stage {exp.stage}, CIN of stage 1 at 0",
                                          "kill": f"a kill at stage {exp.stage}, CIN of stage 1 at 1"}[exp.kind]]
        ctl += [f"alterparam cin_{s}={exp.cin[s]}" for s in range(3)]
        ctl += [f"alterparam {x}{k}={exp.operands[k - 1][1][j]}" for k in range(1, m + 1)
                for j, x in enumerate("ab")]
        ctl += ["reset", f"tran {STEP_NS:g}n {stop_ns:g}n"]
        for edge in (1, 2):
            pin = exp.switching(edge)
            node = {"CIN": "c0", "A": f"a{exp.stage}", "B": f"b{exp.stage}"}[pin]
            cin, operands = exp.state(edge, m)
            after = cin if pin == "CIN" else operands[exp.stage - 1]["AB".index(pin)]
            where = "of stage 1" if pin == "CIN" else f"of stage {exp.stage}"
            t_from = FIRST_EDGE_NS + (edge - 1) * PERIOD_NS - 0.5
            cross = f"x_{exp.name}_{edge}"
            ctl += [f"* edge {edge}: {pin} {where} {'rises' if after else 'falls'}; "
                    f"sample {settle_ns:g} ns after its 50 % crossing",
                    f"meas tran {cross} when v({node})=$&half_v cross=1 from={t_from:g}n",
                    f"let t_at = {cross} + {settle_ns:g}e-9"]
            logic = chain_logic(cin, operands)
            for stage in range(1, m + 1):
                for port, net in (("CIN", f"c{stage - 1}"), ("SUM", f"s{stage}"), ("COUT", f"c{stage}")):
                    sample = f"{exp.name}_{edge}_{port.lower()}{stage}"
                    value = logic[stage - 1][port]
                    ctl += [f"meas tran {sample} find v({net}) at=$&t_at",
                            *_keep(level_name(stage, port, value), sample, ">" if value == 0 else "<")]

    # Print the levels, then take the worst over every stage and port.
    ctl += ["", "* levels per stage and port"]
    ctl += [f"print {level_name(stage, port, value)}" for stage in range(1, m + 1) for port in PORTS
            for value in (0, 1)]
    ctl += ["", "* margins against the receivers: the highest 0 and the lowest 1 of any stage",
            f"let high0_v = {level_name(1, 'CIN', 0)}",
            f"let low1_v = {level_name(1, 'CIN', 1)}"]
    for stage in range(1, m + 1):
        for port in PORTS:
            ctl += _keep("high0_v", level_name(stage, port, 0), ">")
            ctl += _keep("low1_v", level_name(stage, port, 1), "<")
    ctl += ["let margin_low_mv = 1000 * (vil_v - high0_v)",
            "let margin_high_mv = 1000 * (low1_v - vih_v)",
            "let margin_mv = margin_low_mv", *_keep("margin_mv", "margin_high_mv", "<"),
            "",
            f"* CIN of stage {m} against its stated drive",
            f"let cin_lowest_v = {level_name(m, 'CIN', 1)}",
            f"let cin_drive_v = {drive.replace('vdd', 'vdd_v')}",
            "let cin_drive_margin_mv = 1000 * (cin_lowest_v - cin_drive_v)",
            "",
            "print vdd_v vil_v vih_v",
            "print margin_low_mv margin_high_mv margin_mv",
            "print cin_lowest_v cin_drive_v cin_drive_margin_mv",
            ".endc",
            "",
            ".end"]
    return "\n".join(text + ctl) + "\n"


# ---------------------------------------------------------------- runs

def schematics(folder: str, library: str = LIBRARY) -> str:
    """The schematics of fa_gdi_1 and inv_2, prefixed with the library, in one file; its path."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "cells.spice")
    with open(path, "w") as fh:
        for cell in ("fa_gdi_1", "inv_2"):
            fh.write(circuits.prefixed(circuits.load(cell), library))
    return path


def compose(bench: str, corner: dict, netlist: str, library: str | None = None, seed: int | None = None,
            models: bool = True) -> str:
    """As signoff runs a bench: title, corner, cells, then the bench's own lines."""
    title, body = bench.split("\n", 1)
    head = corner_header(library or corner["process"], corner["vdd"], corner["temp"], models)
    if seed is not None:
        head += f".option seed={seed}\n"
    return title + "\n" + head + f".include {netlist}\n" + body


def levels(corner: dict, workdir: str, bench: str | None = None, netlist: str | None = None,
           library: str | None = None, seed: int | None = None, models: bool = True) -> dict:
    """Run the bench at CORNER on NETLIST (default: the schematics); its figures and the run's seconds."""
    bench = bench if bench is not None else read_bench()
    netlist = netlist or schematics(workdir)
    started = time.time()
    found = run(compose(bench, corner, netlist, library, seed, models), workdir, expect=figures())
    found["seconds"] = time.time() - started
    return found


def read_bench(path: str = BENCH) -> str:
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no bench; write it with python3 -m magtrack.study.chain_levels --write")
    with open(path) as fh:
        return fh.read()


# ---------------------------------------------------------------- the study's levels

def study_levels(path: str = REPORT, m: int = M, settle_ns: float = STUDY_SETTLE_NS) -> dict:
    """{corner: {(stage, port, value): volts}} from the report's table of levels per stage."""
    with open(path) as fh:
        text = fh.read()
    section = re.search(rf"^### tg_carry: levels per stage in the chain of {m} at {settle_ns:g} ns.*?(?=^#)",
                        text, re.M | re.S)
    if not section:
        raise BenchError(f"{path}: no section of levels per stage for the chain of {m}")
    found = {}
    for row in re.finditer(r"^\| (\w+) \| (\d+) \| (.*) \|$", section.group(0), re.M):
        corner, stage = row.group(1), int(row.group(2))
        for port, cell in zip(PORTS, row.group(3).split(" | ")):
            high0, low1 = (float(v) for v in cell.split(" / "))
            found.setdefault(corner, {})[(stage, port, 0)] = high0
            found[corner][(stage, port, 1)] = low1
    for corner, table in found.items():
        if len(table) != 2 * len(PORTS) * m:
            raise BenchError(f"{path}: {len(table)} levels at {corner}, expected {2 * len(PORTS) * m}")
    if not found:
        raise BenchError(f"{path}: the table of levels per stage has no row")
    return found


def comparison(found: dict, study: dict, m: int = M) -> list[dict]:
    """Each level of the bench beside the study's, in mV apart."""
    rows = []
    for stage in range(1, m + 1):
        for port in PORTS:
            for value in (0, 1):
                name = level_name(stage, port, value)
                rows.append({"name": name, "bench": found[name], "study": study[(stage, port, value)],
                             "apart_mv": 1000 * (found[name] - study[(stage, port, value)])})
    return rows


def print_comparison(corner: str, rows: list[dict]) -> None:
    print(f"{corner}: bench against reports/fa_topology.md, levels per stage (V)")
    print(f"  {'level':<16} {'bench':>7} {'study':>7} {'apart mV':>9}")
    for row in rows:
        print(f"  {row['name']:<16} {row['bench']:7.3f} {row['study']:7.3f} {row['apart_mv']:9.1f}")


# python3 -m magtrack.study.chain_levels --write
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--library", choices=LIBRARIES, default=LIBRARY,
                    help="the library whose cells the written deck names")
    ap.add_argument("--write", action="store_true", help="write benches/fa_chain_levels.sp, or the library's own")
    ap.add_argument("--run", action="store_true", help="run the bench on the schematics at every corner")
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--seed", type=int, help="one mismatch sample at the typical corner")
    args = ap.parse_args(argv)
    if args.write:
        path = bench_path(args.library)
        with open(path, "w") as fh:
            fh.write(deck(library=args.library))
        print(f"chain_levels: wrote {os.path.relpath(path, ROOT)}")
    if not args.run:
        return 0

    # Run the corners side by side, one ngspice process each.
    found = corners()
    if args.seed is not None:
        found = [c for c in found if c["process"] == "tt"]
    deck_text = read_bench(bench_path(args.library))
    jobs = []
    for corner in found:
        folder = os.path.join(args.out, corner["name"] + (f"_seed{args.seed}" if args.seed is not None else ""))
        library = f"{corner['process']}_mm" if args.seed is not None else None
        print(f"chain_levels: run at {corner['name']} in {folder}", flush=True)
        jobs.append((corner, folder, library))
    try:
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            results = list(pool.map(lambda job: levels(job[0], job[1], bench=deck_text,
                                                       netlist=schematics(job[1], args.library), library=job[2],
                                                       seed=args.seed), jobs))
    except (SpiceError, BenchError) as exc:
        print(f"chain_levels: {exc}", file=sys.stderr)
        return 1

    # Print the figures and the comparison with the study.
    study = study_levels()
    for corner, result in zip(found, results):
        print(f"{corner['name']}: one run {result['seconds']:.1f} s")
        for name in ("vil_v", "vih_v", "margin_low_mv", "margin_high_mv", "margin_mv", "cin_lowest_v",
                     "cin_drive_v", "cin_drive_margin_mv"):
            print(f"  {name} = {result[name]:.4f}")
        if args.seed is None:
            rows = comparison(result, study[corner["name"]])
            print_comparison(corner["name"], rows)
            worst = max(rows, key=lambda row: abs(row["apart_mv"]))
            print(f"  farthest: {worst['name']} {worst['apart_mv']:+.1f} mV (bound {AGREE_MV:g} mV)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
