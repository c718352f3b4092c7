"""FA_GDI_1 Liberty test points."""
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from magtrack import spice
from magtrack.characterise import deck, report, run
from magtrack.characterise.plan import (CAPACITANCE_SLEW_NS, LOAD_MIN_PF, SLEW_HIGH, SLEW_LOW, PlanError, corners,
                                        level_value, plan_cell)
from magtrack.library import CELLS
from magtrack.liberty_read import read_liberty

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIXTURES = os.path.join(ROOT, "tests", "fixtures")
LIB = "mt_dense"
FA = f"{LIB}__fa_gdi_1"
LIBRARIES = ("mt_dense", "mt_12t")
TT = next(c for c in corners(os.path.join(ROOT, "signoff", f"{LIB}.limits.toml")) if c.name == "tt_025C_1v80")

# Test point: slew and load index (from 0) of FA_GDI_1's 5 x 5 grid.
DELAY_POINT = (2, 2)
DELAYS = ("delay_rise_ab01", "delay_fall_ab01", "delay_rise_ab10", "delay_fall_ab10")

# Tolerances, as shares.
DELAY_TOLERANCE = 0.02
CAPACITANCE_TOLERANCE = 0.02
RATED_TOLERANCE = 0.15
ENERGY_TOLERANCE = 0.03


def committed_lib(library: str, corner: str):
    return read_liberty(os.path.join(ROOT, "lib", f"{library}__{corner}.lib"), cells=[f"{library}__fa_gdi_1"])


def configured_levels(library: str) -> dict:
    with open(os.path.join(ROOT, "signoff", f"{library}.toml"), "rb") as fh:
        config = tomllib.load(fh)
    entry = next(c for c in config["cell"] if c["name"] == f"{library}__fa_gdi_1")
    return entry["levels"]


def stated_drive(path: str, cell: str, pin: str) -> tuple[float, float]:
    """The drive that a Liberty file's header states for a cell's pin."""
    with open(path) as fh:
        head = fh.read().split("*/", 1)[0]
    match = re.search(rf"^\s*\*\s+{re.escape(cell)} {pin}: ([\d.]+) to ([\d.]+) V", head, re.M)
    if not match:
        raise PlanError(f"{path}: the header states no drive of {cell} {pin}")
    return float(match.group(1)), float(match.group(2))


def signoff_ramp(path: str) -> tuple[set, list[float]]:
    """The 20 to 80 % slews in ns of the ramps in one of signoff's decks, and every load it sets, in pF."""
    if not os.path.isfile(path):
        raise PlanError(f"{path}: no such deck")
    with open(path) as fh:
        text = re.sub(r"\n\+", " ", fh.read())
    ramps = set()
    for match in re.finditer(r"pwl\(([^)]*)\)|= \[([^\]]*)\]", text):
        values = [float(v) for v in (match.group(1) or match.group(2)).split()]
        times = values[0::2]
        levels = values[1::2]
        for k in range(1, len(times)):
            if levels[k] != levels[k - 1] and times[k] - times[k - 1] < 1e-6:
                ramps.add(round((times[k] - times[k - 1]) * 1e9 * (SLEW_HIGH - SLEW_LOW), 6))
    loads = [float(v) * 1e12 for v in re.findall(r"^alter cload_\w+ = (\S+)", text, re.M)]
    if not ramps or not loads:
        raise PlanError(f"{path}: ramps {sorted(ramps)} ns and {len(loads)} loads; ramps and loads expected")
    return ramps, loads


# ---- the drive and the condition, against the configuration and signoff's own deck

@pytest.mark.parametrize("library", LIBRARIES)
def test_liberty_states_the_configured_drive_of_cin(library):
    levels = configured_levels(library)["CIN"]
    for corner in corners(os.path.join(ROOT, "signoff", f"{library}.limits.toml")):
        path = os.path.join(ROOT, "lib", f"{library}__{corner.name}.lib")
        low, high = stated_drive(path, f"{library}__fa_gdi_1", "CIN")
        want = (level_value(levels[0], corner.vdd), level_value(levels[1], corner.vdd))
        print(f"{library} at {corner.name}: Liberty drives CIN from {low} to {high} V; signoff/{library}.toml "
              f"states {want[0]:.4f} to {want[1]:.4f} V")
        assert (low, high) == (pytest.approx(want[0], abs=5e-5), pytest.approx(want[1], abs=5e-5))


def test_stated_drive_refuses_a_header_without_it(tmp_path):
    path = tmp_path / "nodrive.lib"
    path.write_text("/*\n * mt_dense at tt: no drive here\n */\nlibrary (x) {\n}\n")
    with pytest.raises(PlanError, match="no drive") as error:
        stated_drive(str(path), FA, "CIN")
    print(f"header without a drive: {error.value}")


def test_capacitance_condition_is_signoffs():
    """signoff's capacitance deck of fa_gdi_1 ramps its inputs with 10 ps and 50 ps slews, every output at
    0.5 fF; the characteriser takes the 50 ps and the same load."""
    slews, loads = signoff_ramp(os.path.join(FIXTURES, "signoff_capacitance_deck_fa_gdi_1_tt.sp"))
    print(f"signoff's capacitance deck: slews {sorted(x * 1e3 for x in slews)} ps (20 to 80 %), loads "
          f"{sorted(set(loads))} pF; the characteriser takes {CAPACITANCE_SLEW_NS * 1e3:g} ps and {LOAD_MIN_PF} pF")
    assert round(CAPACITANCE_SLEW_NS, 6) in slews and len(slews) <= 2
    assert all(load == pytest.approx(LOAD_MIN_PF) for load in loads)


@pytest.mark.parametrize("text", [None, "* a deck with no ramp\nalter cload_y = 5e-16\n",
                                  "* a ramp and no load\nva a 0 pwl(0 0 1e-10 0 2e-10 1.8)\n"])
def test_signoff_ramp_refuses_a_missing_or_garbled_deck(text, tmp_path):
    path = tmp_path / "deck.sp"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PlanError) as error:
        signoff_ramp(str(path))
    print(f"{'missing' if text is None else text.splitlines()[0]}: {error.value}")


# ---- the cell, built and extracted once, and the second decks

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("fa")

    # Build the cell
    command = [sys.executable, "-m", "magtrack.build", LIB, "--out", str(out), "--cells", "fa_gdi_1"]
    print("run: " + " ".join(command))
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(proc.stdout + proc.stderr)
    assert proc.returncode == 0, "magtrack.build failed"

    # Write a configuration of the one cell with absolute paths, and extract it with signoff
    with open(os.path.join(ROOT, "signoff", f"{LIB}.toml"), "rb") as fh:
        ports = next(c["ports"] for c in tomllib.load(fh)["cell"] if c["name"] == FA)
    config = out / "cells.toml"
    config.write_text("\n".join([
        f"include = {json.dumps(os.path.join(ROOT, 'signoff', f'{LIB}.limits.toml'))}", f'name = "{LIB}"',
        "[library]", f"cells = {json.dumps([FA])}", f"layout = {json.dumps(str(out / 'gds' / '{cell}.gds'))}",
        f"schematic = {json.dumps(str(out / 'cdl' / '{cell}.cdl'))}", "[[cell]]", f'name = "{FA}"',
        f'ports = "{ports}"']) + "\n")
    command = ["signoff", "extract", str(config), FA, "--out", str(out / "signoff"), "--to", str(out / "extracted")]
    print("run: " + " ".join(command))
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(proc.stdout + proc.stderr)
    assert proc.returncode == 0, "signoff extract failed"
    return out / "extracted" / f"{FA}.spice"


def second_deck(case: str, netlist, workdir, expect) -> dict:
    """Run a deck of tests/cases with the cell's netlist beside it."""
    os.makedirs(workdir, exist_ok=True)
    with open(netlist) as src, open(os.path.join(workdir, f"{FA}.spice"), "w") as dst:
        dst.write(src.read())
    with open(os.path.join(CASES, case)) as fh:
        return spice.run(os.path.expandvars(fh.read()), str(workdir), expect=expect)


def fa_plan(netlist, i: int, j: int):
    """FA_GDI_1's plan at one grid point, as the characteriser makes it for the library."""
    settings = run.cell_levels(LIB, FA)
    library = committed_lib(LIB, TT.name).cell(FA)
    loads = library.pin("COUT").groups("CIN")[0][1]["cell_rise"].index_2
    plan = plan_cell(FA, run.subckt_ports(str(netlist), FA), CELLS["fa_gdi_1"].function,
                     tuple(t for t in settings["levels"] if t[0] == "CIN"), settings["step_ns"], loads[-1])
    return plan, plan.slews[i], plan.loads[j]


@pytest.fixture(scope="module")
def simulated(netlist, tmp_path_factory):
    work = tmp_path_factory.mktemp("fa_runs")

    # Plan the energy point: CIN to COUT's capacitance runs, with every output at the least load
    plan, _, _ = fa_plan(netlist, 0, 0)
    arc = next(a for a, each in enumerate(plan.arcs) if each.pin == "CIN" and each.output == "COUT")
    runs = [r for r in deck.capacitance_runs(plan, TT) if r.arc == arc and r.key[4] == 0]

    pool = ThreadPoolExecutor(max_workers=3)
    jobs = {
        "delay deck": pool.submit(second_deck, "fa_gdi_1_cin_cout_tt.sp", netlist, work / "delay", DELAYS),
        "charge deck": pool.submit(second_deck, "fa_gdi_1_cin_charge_tt.sp", netlist, work / "charge",
                                   ("cin_low", "cin_high")),
        "energy point": pool.submit(run.characterise_job, plan, TT, str(netlist), work / "energy", runs),
    }
    print(f"run: {len(jobs)} ngspice processes in {work}")
    yield {"jobs": jobs, "work": work, "plan": plan, "arc": arc}
    pool.shutdown(wait=True, cancel_futures=True)


# ---- test points against a second deck or a hand calculation

def test_cin_to_cout_delay_against_a_second_deck_with_a_1_ps_step(simulated):
    second = simulated["jobs"]["delay deck"].result()
    cell = committed_lib(LIB, TT.name).cell(FA)
    [(attributes, tables)] = cell.pin("COUT").groups("CIN")
    assert attributes["when"].strip('"') == "!A&B|A&!B"
    i, j = DELAY_POINT
    table = tables["cell_rise"]
    print(f"point: slew {table.index_1[i]:g} ns, load {table.index_2[j]:g} pF")
    assert table.index_1[i] == pytest.approx(0.122474) and table.index_2[j] == pytest.approx(0.003521363)

    # Compare each edge with the slower side state of the deck
    found = {}
    for edge in ("rise", "fall"):
        ours = tables[f"cell_{edge}"].values[i][j] * 1e3
        states = {state: second[f"delay_{edge}_{state}"] * 1e12 for state in ("ab01", "ab10")}
        theirs = max(states.values())
        found[edge] = ours
        print(f"CIN to COUT {edge} at tt: table {ours:.2f} ps; second deck {states} ps, slower {theirs:.2f} ps, "
              f"{100 * (ours / theirs - 1):+.2f} % (tolerance {100 * DELAY_TOLERANCE:g} %)")
        assert ours == pytest.approx(theirs, rel=DELAY_TOLERANCE)

    # Rise and fall must differ by more than twice the tolerance, so that a swapped edge fails
    apart = abs(found["rise"] - found["fall"]) / min(found.values())
    print(f"rise and fall {100 * apart:.0f} % apart")
    assert apart > 2 * DELAY_TOLERANCE


def trapezoid(values, time) -> float:
    return float(np.sum((values[1:] + values[:-1]) * np.diff(time)) / 2)


def integrated(path: str, low: float, high: float) -> dict:
    """CIN's rise (before 4 ns) and fall (after) from a second deck's wrdata of v(cin) and i(vcin), by the
    trapezoid rule: charge over swing in fF, and the energy that the source gives in fJ. The source gives
    charge on a rise, so its current is negative there."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3:
        raise ValueError(f"{path}: {data.shape} numbers, not columns of time, v(cin) and i(vcin)")
    time, voltage, current = data[:, 0], data[:, 1], data[:, 2]
    found = {}
    for edge, part in (("rise", time < 4e-9), ("fall", time >= 4e-9)):
        charge = trapezoid(current[part], time[part])
        found[edge] = {"capacitance": (-charge if edge == "rise" else charge) / (high - low) * 1e15,
                       "energy": -trapezoid(voltage[part] * current[part], time[part]) * 1e15}
    return found


def test_cin_capacitance_against_the_charge_integrated_from_a_second_deck(simulated):
    figures = simulated["jobs"]["charge deck"].result()
    low, high = figures["cin_low"], figures["cin_high"]
    hand = {}
    for state in ("ab00", "ab01", "ab11", "ab10"):
        found = integrated(str(simulated["work"] / "charge" / f"charge_{state}.txt"), low, high)
        hand[state] = (found["rise"]["capacitance"], found["fall"]["capacitance"])
        print(f"C(CIN) integrated from the second deck, state {state}: rise {hand[state][0]:.3f} fF, fall {hand[state][1]:.3f} fF")
    greatest = max(max(pair) for pair in hand.values())
    ours = committed_lib(LIB, TT.name).cell(FA).pin("CIN").number("capacitance") * 1e3
    print(f"C(CIN) at tt: Liberty {ours:.3f} fF, greatest integrated {greatest:.3f} fF, "
          f"{100 * (ours / greatest - 1):+.2f} % (tolerance {100 * CAPACITANCE_TOLERANCE:g} %)")
    assert ours == pytest.approx(greatest, rel=CAPACITANCE_TOLERANCE)


@pytest.mark.parametrize("text", ["0 1e-6\nnot a number\n", "0 1e-6\n1e-12 2e-6\n"])
def test_integrated_refuses_a_garbled_file(text, tmp_path):
    path = tmp_path / "charge.txt"
    path.write_text(text)
    with pytest.raises(ValueError) as error:
        integrated(str(path), 0.0, 1.8)
    print(f"garbled wrdata: {error.value}")


def test_cin_driver_energy_against_a_second_deck(simulated):
    """The energy that CIN's source gives on each edge of CIN to COUT (the report's driver column), against
    the same figure integrated by the trapezoid rule from the charge deck's v(cin) and i(vcin) in the
    same condition: 50 ps, 0.5 fF on SUM and COUT. The rise gives energy and the fall takes some back, so
    a swapped edge fails."""
    result = simulated["jobs"]["energy point"].result()
    figures = simulated["jobs"]["charge deck"].result()
    arc = simulated["plan"].arcs[simulated["arc"]]
    for s, side in enumerate(arc.side_states):
        state = "ab" + "".join(str(v) for _, v in side)
        hand = integrated(str(simulated["work"] / "charge" / f"charge_{state}.txt"), figures["cin_low"],
                          figures["cin_high"])
        for edge in ("rise", "fall"):
            ours = result["runs"][(simulated["arc"], s, edge, "c", 0)]["input_energy"] * 1e15
            theirs = hand[edge]["energy"]
            print(f"CIN {edge}, state {dict(side)}: characterised {ours:.3f} fJ, second deck {theirs:.3f} fJ, "
                  f"{100 * (ours / theirs - 1):+.2f} % (tolerance {100 * ENERGY_TOLERANCE:g} %)")
            assert ours == pytest.approx(theirs, rel=ENERGY_TOLERANCE)


@pytest.mark.parametrize("library", LIBRARIES)
def test_rated_load_against_a_hand_sum(library):
    """The rated load is one INV_2 input, one FA_GDI_1 CIN in propagate whose outputs each carry an INV_2
    input and 2 fF, and 2 fF of wire: C(INV_2 A) + C(CIN at INV_2 + 2 fF on its outputs) + 2 fF, the CIN
    figure read from the committed report's capacitance against the load, between its columns by the load."""
    tag = library.replace("mt_", "")
    with open(os.path.join(ROOT, "reports", f"fa_gdi_1_{tag}.md")) as fh:
        text = fh.read()
    lib = read_liberty(os.path.join(ROOT, "lib", f"{library}__tt_025C_1v80.lib"))
    inv = lib.cell(f"{library}__inv_2").pin("A").number("capacitance") * 1e3
    cell = lib.cell(f"{library}__fa_gdi_1")
    rated = cell.pin("COUT").number("max_capacitance") * 1e3

    # Read CIN's row at tt and the loads of the columns
    header = re.search(r"^\| corner \| pin \| (.*) \|$", text, re.M).group(1)
    loads = [float(x.split()[0]) for x in header.split(" | ")]
    row = re.search(r"^\| tt_025C_1v80 \| CIN \| (.*) \|$", text, re.M).group(1)
    values = [float(x) for x in row.split(" | ")]
    on_outputs = inv + 2.0
    cin = float(np.interp(np.log(on_outputs), np.log(loads), values))
    hand = inv + cin + 2.0
    print(f"{library}: C(INV_2 A) {inv:.2f} fF + C(CIN) {cin:.2f} fF at {on_outputs:.2f} fF on SUM and COUT + 2 fF = "
          f"{hand:.2f} fF; max_capacitance {rated:.2f} fF, {100 * (rated / hand - 1):+.1f} % "
          f"(tolerance {100 * RATED_TOLERANCE:g} %)")
    assert rated >= hand * (1 - RATED_TOLERANCE) and rated == pytest.approx(hand, rel=RATED_TOLERANCE)


def test_report_names_every_input(tmp_path):
    # Check the report's middle point on a small plan
    plan = plan_cell(FA, ["A", "B", "CIN", "SUM", "COUT", "VGND", "VNB", "VPB", "VPWR"], CELLS["fa_gdi_1"].function,
                     (("CIN", "0.0008", "1.6546"),), 7.0, 0.0248)
    print(f"grid {plan.slews} ns by {plan.loads} pF; middle {report.middle(plan)}")
    assert report.middle(plan) == (2, 2) and len(plan.slews) == len(plan.loads) == 5
    assert plan.loads[-1] == pytest.approx(0.0248)
