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
from magtrack.characterise.deck import deck_text, reduce, runs_of
from magtrack.characterise.liberty import lef_area, library_text
from magtrack.characterise.plan import CellPlan, Corner, corners, plan_cell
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


def characterise_job(plan: CellPlan, corner: Corner, netlist: str, workdir: str) -> dict:
    """One ngspice process: every leakage state and transient of one cell at one corner."""
    deck, runs, printed = deck_text(plan, corner, os.path.abspath(netlist))
    figures = spice.run(deck, workdir, expect=printed)
    return reduce(plan, corner, runs, figures)


def characterise(lib: str, cells: list[str], out: str, jobs: int, limits: str | None = None) -> dict:
    """Liberty at each corner and Verilog with path delays for CELLS of LIB, into OUT/lib and OUT/verilog."""
    started = time.time()
    found_corners = corners(limits or f"signoff/{lib}.limits.toml")
    names = [full_name(lib, c) for c in cells]
    netlists = os.path.join(out, "extracted", lib)
    extract(lib, names, netlists, os.path.join(out, "characterise", lib, "extract"), jobs)

    # Plan each cell from its netlist's ports and its function
    plans = {}
    for cell, name in zip(cells, names):
        plans[name] = plan_cell(name, subckt_ports(os.path.join(netlists, f"{name}.spice"), name),
                                CELLS[cell].function)

    # Run one process per cell and corner on a pool
    tasks = [(name, corner) for name in names for corner in found_corners]
    planned = sum(len(runs_of(plans[n], c)) for n, c in tasks)
    print(f"characterise: {lib}, {len(names)} cells at {len(found_corners)} corners, {len(tasks)} ngspice "
          f"processes, {planned} transients planned on {jobs} workers", flush=True)
    results, done = {}, 0
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(characterise_job, plans[n], c, os.path.join(netlists, f"{n}.spice"),
                               os.path.join(out, "characterise", lib, n, c.name)): (n, c) for n, c in tasks}
        for future in as_completed(futures):
            name, corner = futures[future]
            try:
                results[(name, corner.name)] = future.result()
            except Exception as error:
                for other in futures:
                    other.cancel()
                raise CharacteriseError(f"{name} at {corner.name}: {error}") from error
            done += len(results[(name, corner.name)]["runs"])
            print(f"characterise: {name} at {corner.name} done, {done} of {planned} transients", flush=True)

    # Write each corner's Liberty
    os.makedirs(os.path.join(out, "lib"), exist_ok=True)
    tables = {}
    for corner in found_corners:
        entries = []
        for name in names:
            plan, result = plans[name], results[(name, corner.name)]
            arcs = arc_tables(plan, result["runs"]) if plan.arcs else []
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
        specify = [(t.pin, t.output, t.delay["rise"][i][j], t.delay["fall"][i][j]) for t in tables[(name, typical.name)]]
        point = (f"{lib}__{typical.name}.lib at input slew {plan.slews[i]:g} ns and load {plan.loads[j]:g} pF "
                 f"(indices {i} and {j} from 0)")
        netlist_ports = subckt_ports(os.path.join(netlists, f"{name}.spice"), name)
        ports = [Port(p, "OUTPUT" if p in plan.outputs else "INPUT") for p in netlist_ports]
        write_verilog(os.path.join(out, "verilog", f"{name}.v"), name, ports, plan.function, specify, point)
        print(f"characterise: wrote {out}/verilog/{name}.v with path delays", flush=True)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime
    print(f"characterise: {lib} took {time.time() - started:.1f} s, {cpu:.1f} CPU-seconds in ngspice and extraction",
          flush=True)
    return {"results": results, "tables": tables, "plans": plans, "cpu_s": cpu}
