"""Characterisation runs of a library."""
from __future__ import annotations

import os
import re
import resource
import subprocess
import time
from collections import namedtuple
from concurrent.futures import ProcessPoolExecutor, as_completed

from magtrack import spice
from magtrack.characterise.deck import capacitance_runs, deck_text, reduce, runs_of
from magtrack.characterise.liberty import lef_area, library_text
from magtrack.characterise.plan import CellPlan, Corner, cell_settings, corners, plan_cell
from magtrack.characterise.rated import rated_load_pf
from magtrack.characterise.report import report_text, write_report
from magtrack.characterise.tables import arc_tables, leakage, pin_capacitance
from magtrack.library import CELLS, full_name
from magtrack.views.verilog import write_verilog

Port = namedtuple("Port", "name direction")

# Table point of the Verilog path delays: slew index 2 and load index 2 (from 0) of the typical corner.
SPECIFY_POINT = (2, 2)


class CharacteriseError(RuntimeError):
    pass


def subckt_ports(netlist: str, name: str) -> list[str]:
    """Port order of NAME's .subckt line in NETLIST."""
    if not os.path.isfile(netlist):
        raise CharacteriseError(f"{netlist}: no such netlist (signoff extract writes it)")
    with open(netlist) as fh:
        match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", fh.read(), re.M | re.I)
    if not match:
        raise CharacteriseError(f"{netlist}: no .subckt {name}")
    return match.group(1).split()


def check_settling(plan: CellPlan, corner: Corner, arcs: list) -> None:
    """Refuse a table delay above the cell's stated settling time."""
    if not plan.settle_limit_ns:
        return
    for tables in arcs:
        for edge, rows in tables.delay.items():
            longest = max(max(row) for row in rows)
            if longest > plan.settle_limit_ns:
                raise CharacteriseError(f"{plan.name} at {corner.name}: {tables.pin} to {tables.output} {edge} takes "
                                        f"{longest:.3g} ns, above the stated settling time of {plan.settle_limit_ns:g} ns")


def extract(lib: str, cells: list[str], netlists: str, logs: str, jobs: int) -> None:
    """Netlists of CELLS by signoff extract, the ones that signoff's arcs simulate."""
    command = ["signoff", "extract", f"signoff/{lib}.toml", *cells, "--out", logs, "--to", netlists, "-j", str(jobs)]
    print("characterise: " + " ".join(command), flush=True)
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0:
        raise CharacteriseError(f"signoff extract exited {proc.returncode}: {(proc.stdout + proc.stderr)[-2000:]}")
    for cell in cells:
        if not os.path.isfile(os.path.join(netlists, f"{cell}.spice")):
            raise CharacteriseError(f"signoff extract wrote no {netlists}/{cell}.spice")


def characterise_job(plan: CellPlan, corner: Corner, netlist: str, workdir: str, runs=None) -> dict:
    """One ngspice process: every leakage state and the transients RUNS (default: the whole grid and the
    capacitance runs) of one cell at one corner."""
    if runs is None:
        runs = runs_of(plan, corner) + capacitance_runs(plan, corner)
    deck, runs, printed = deck_text(plan, corner, os.path.abspath(netlist), runs=runs)
    figures = spice.run(deck, workdir, expect=printed)
    return reduce(plan, corner, runs, figures)


def parts_of(plan: CellPlan, corner: Corner) -> list[list]:
    """The runs of one cell at one corner, one part per switching input, so that a wide cell spreads over
    the workers; a cell with one input is one part."""
    table = runs_of(plan, corner)
    capacitance = capacitance_runs(plan, corner)
    parts = []
    for pin in plan.inputs:
        mine = [r for r in table + capacitance if plan.arcs[r.arc].pin == pin]
        if mine:
            parts.append(mine)

    # Keep one part for a cell with no arc: its leakage
    return parts or [[]]


def merge(results: list[dict]) -> dict:
    """One cell's results at one corner from its parts; every part holds the same leakage states."""
    merged = {"leakage": results[0]["leakage"], "runs": {}}
    for result in results:
        merged["runs"].update(result["runs"])
    return merged


def cell_levels(lib: str, name: str) -> dict:
    """Levels and settling time of a cell from signoff/LIB.toml, as (input, low, high) triples."""
    settings = cell_settings(f"signoff/{lib}.toml", name)
    return {"levels": tuple((pin, str(low), str(high)) for pin, (low, high) in settings["levels"].items()),
            "step_ns": settings["step_ns"]}


def characterise(lib: str, cells: list[str], out: str, jobs: int, limits: str | None = None) -> dict:
    """Liberty at each corner and Verilog with path delays for CELLS of LIB, into OUT/lib and OUT/verilog."""
    started = time.time()
    found_corners = corners(limits or f"signoff/{lib}.limits.toml")
    names = [full_name(lib, c) for c in cells]
    netlists = os.path.join(out, "extracted", lib)
    extract_names = list(names)
    if "fa_gdi_1" in cells and full_name(lib, "inv_2") not in extract_names:
        extract_names.append(full_name(lib, "inv_2"))
    extract(lib, extract_names, netlists, os.path.join(out, "characterise", lib, "extract"), jobs)

    # Plan each cell from its netlist's ports, its function, and its levels and settling time
    plans, notes = {}, {}
    for cell, name in zip(cells, names):
        settings = cell_levels(lib, name)
        inputs_with_levels = tuple(t for t in settings["levels"] if t[0] not in CELLS[cell].function)
        max_load = 0.0
        if cell == "fa_gdi_1":
            cin = next((t for t in inputs_with_levels if t[0] == "CIN"), None)
            if cin is None:
                raise CharacteriseError(f"{name}: no levels for CIN in signoff/{lib}.toml")
            max_load, by_corner = rated_load_pf(lib, found_corners, netlists, cin[1:],
                                                os.path.join(out, "characterise", lib, "rated_load"))
            notes[name] = {"rated_load_pf": max_load, "rated_load_by_corner": by_corner}
        plans[name] = plan_cell(name, subckt_ports(os.path.join(netlists, f"{name}.spice"), name),
                                CELLS[cell].function, inputs_with_levels, settings["step_ns"], max_load)

    # Run each cell's parts, one process each, on a pool
    parts = {(name, corner.name): parts_of(plans[name], corner) for name in names for corner in found_corners}
    planned = sum(len(runs) for each in parts.values() for runs in each)
    print(f"characterise: {lib}, {len(names)} cells at {len(found_corners)} corners, "
          f"{sum(len(each) for each in parts.values())} ngspice processes, {planned} transients planned on "
          f"{jobs} workers", flush=True)
    results, done = {}, 0
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {}
        for name in names:
            for corner in found_corners:
                for k, runs in enumerate(parts[(name, corner.name)]):
                    folder = os.path.join(out, "characterise", lib, name, corner.name, f"part{k}")
                    future = pool.submit(characterise_job, plans[name], corner,
                                         os.path.join(netlists, f"{name}.spice"), folder, runs)
                    futures[future] = (name, corner, k)
        finished = {key: [None] * len(each) for key, each in parts.items()}
        for future in as_completed(futures):
            name, corner, k = futures[future]
            try:
                finished[(name, corner.name)][k] = future.result()
            except Exception as error:
                for other in futures:
                    other.cancel()
                raise CharacteriseError(f"{name} at {corner.name}, part {k}: {error}") from error
            done += len(parts[(name, corner.name)][k])
            if all(finished[(name, corner.name)]):
                results[(name, corner.name)] = merge(finished[(name, corner.name)])
                print(f"characterise: {name} at {corner.name} done, {done} of {planned} transients", flush=True)

    # Write each corner's Liberty
    os.makedirs(os.path.join(out, "lib"), exist_ok=True)
    tables = {}
    for corner in found_corners:
        entries = []
        for name in names:
            plan, result = plans[name], results[(name, corner.name)]
            arcs = arc_tables(plan, result["runs"]) if plan.arcs else []
            check_settling(plan, corner, arcs)
            tables[(name, corner.name)] = arcs
            capacitance = pin_capacitance(plan, result["runs"]) if plan.inputs else {}
            area = lef_area(os.path.join(out, "lef", f"{name}.lef"))
            entries.append((plan, area, leakage(plan, result["leakage"]), capacitance, arcs))
        path = os.path.join(out, "lib", f"{lib}__{corner.name}.lib")
        with open(path + ".part", "w") as fh:
            fh.write(library_text(lib, corner, netlists, entries))
        os.replace(path + ".part", path)
        print(f"characterise: wrote {path}", flush=True)

    # Write the Verilog of each cell with arcs, its delays from the typical corner
    typical = next((c for c in found_corners if c.process == "tt"), None)
    if typical is None:
        raise CharacteriseError(f"{lib}: no typical corner for the Verilog path delays")
    i, j = SPECIFY_POINT
    for name in names:
        plan = plans[name]
        if not plan.arcs:
            continue
        specify = [(t.pin, t.output, t.delay["rise"][i][j], t.delay["fall"][i][j], t.when)
                   for t in tables[(name, typical.name)]]
        point = (f"{lib}__{typical.name}.lib at input slew {plan.slews[i]:g} ns and load {plan.loads[j]:g} pF "
                 f"(indices {i} and {j} from 0)")
        netlist_ports = subckt_ports(os.path.join(netlists, f"{name}.spice"), name)
        ports = [Port(p, "OUTPUT" if p in plan.outputs else "INPUT") for p in netlist_ports]
        write_verilog(os.path.join(out, "verilog", f"{name}.v"), name, ports, plan.function, specify, point)
        print(f"characterise: wrote {out}/verilog/{name}.v with path delays", flush=True)

    # Write the pass-input report of each cell with a rated load
    for name in names:
        if name in notes:
            path = os.path.join(out, "reports", f"{name.split('__')[1]}_{lib.replace('mt_', '')}.md")
            write_report(path, report_text(lib, name, found_corners, plans, results, tables, notes[name]))
            print(f"characterise: wrote {path}", flush=True)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime
    print(f"characterise: {lib} took {time.time() - started:.1f} s, {cpu:.1f} CPU-seconds in ngspice and extraction",
          flush=True)
    return {"results": results, "tables": tables, "plans": plans, "notes": notes, "cpu_s": cpu}
