"""Characterisation test points."""
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from magtrack import spice
from magtrack.characterise import deck, liberty, run, tables
from magtrack.characterise.plan import PlanError, arcs_of, corners, evaluate, plan_cell
from magtrack.library import CELLS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
LIB = "mt_dense"
BUILT = ("inv_2", "clkbuf_8")
TT = next(c for c in corners(os.path.join(ROOT, "signoff", f"{LIB}.limits.toml")) if c.name == "tt_025C_1v80")
KIT = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/combined")
EPSILON_0 = 8.8541878e-12   # F/m

# Test points: slew and load index (from 0) of the product's grid.
DELAY_POINT = (3, 3)        # inv_2, the point of tests/cases/inv_2_delay_tt.sp and the capacitance point
ENERGY_POINT = (2, 2)       # clkbuf_8, the point of tests/cases/clkbuf_8_energy_tt.sp
STEP_SLEWS = (0, 3, 6)      # slews and loads of the step test, from the least to the greatest step;
STEP_LOADS = (0, 3, 5)      # load index 5 takes the 5 ps step and settles in a third of index 6's time

# Tolerances, as shares.
DELAY_TOLERANCE = 0.02
CAPACITANCE_TOLERANCE = 0.25
ENERGY_TOLERANCE = 0.03
LEAKAGE_TOLERANCE = 0.01
STEP_TOLERANCE = 0.005     # delay
STEP_SLEW_TOLERANCE = 0.01  # slew and energy
STEP_SLEW_FLOOR_NS = 1e-4   # 0.1 ps: the grid's fastest fall (4.8 ps) moves 0.07 ps between 1 and 0.2 ps steps
SETTLED_TOLERANCE = 0.02

# Least share of internal energy in the cycle, so that a factor of 2 in it moves the total by 30 % or more.
INTERNAL_SHARE = 0.6


def full(cell: str) -> str:
    return f"{LIB}__{cell}"


def ports_of(cell: str) -> str:
    """The ports of CELL as signoff's configuration of the library states them."""
    with open(os.path.join(ROOT, "signoff", f"{LIB}.toml"), "rb") as fh:
        config = tomllib.load(fh)
    return next(c["ports"] for c in config["cell"] if c["name"] == full(cell))


def plan_of(netlists, cell: str):
    path = os.path.join(netlists, f"{full(cell)}.spice")
    return plan_cell(full(cell), run.subckt_ports(path, full(cell)), CELLS[cell].function)


def at_point(plan, i: int, j: int):
    """PLAN with one slew and one load of its grid."""
    return dataclasses.replace(plan, slews=(plan.slews[i],), loads=(plan.loads[j],))


def sub_grid(plan):
    """PLAN on the slews and loads of the step test."""
    return dataclasses.replace(plan, slews=tuple(plan.slews[k] for k in STEP_SLEWS),
                               loads=tuple(plan.loads[k] for k in STEP_LOADS))


def deck_point(case: str) -> tuple[float, float]:
    """Slew in ns and load in pF stated by a second deck's .param line."""
    with open(os.path.join(CASES, case)) as fh:
        text = fh.read()
    slew = re.search(r"^\.param .*\bslew=([\d.]+)p\b", text, re.M)
    load = re.search(r"^\.param .*\bload=([\d.]+)f\b", text, re.M)
    assert slew and load, f"{case}: no slew or load on its .param line"
    return float(slew.group(1)) * 1e-3, float(load.group(1)) * 1e-3


def check_deck_point(case: str, plan, i: int, j: int) -> None:
    """A second deck's slew and load are PLAN's grid point (I, J)."""
    slew_ns, load_pf = deck_point(case)
    print(f"point: slew {slew_ns:g} ns, load {load_pf:g} pF; grid {plan.slews[i]:g} ns, {plan.loads[j]:g} pF")
    assert slew_ns == pytest.approx(plan.slews[i], rel=1e-6) and load_pf == pytest.approx(plan.loads[j], rel=1e-6)


# ---- the cells, built and extracted once

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    out = tmp_path_factory.mktemp("characterise")

    # Build the two cells
    command = [sys.executable, "-m", "magtrack.build", LIB, "--out", str(out), "--cells", *BUILT]
    print("run: " + " ".join(command))
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(proc.stdout + proc.stderr)
    assert proc.returncode == 0, "magtrack.build failed"

    # Write a signoff configuration of the two cells with absolute paths
    lines = [f"include = {json.dumps(os.path.join(ROOT, 'signoff', f'{LIB}.limits.toml'))}",
             f'name = "{LIB}"', "[library]", f"cells = {json.dumps([full(c) for c in BUILT])}",
             f"layout = {json.dumps(str(out / 'gds' / '{cell}.gds'))}",
             f"schematic = {json.dumps(str(out / 'cdl' / '{cell}.cdl'))}"]
    for cell in BUILT:
        lines += ["[[cell]]", f'name = "{full(cell)}"', f'ports = "{ports_of(cell)}"']
    config = out / "cells.toml"
    config.write_text("\n".join(lines) + "\n")

    # Extract with signoff
    command = ["signoff", "extract", str(config), *[full(c) for c in BUILT], "--out", str(out / "signoff"),
               "--to", str(out / "extracted")]
    print("run: " + " ".join(command))
    proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(proc.stdout + proc.stderr)
    assert proc.returncode == 0, "signoff extract failed"
    for cell in BUILT:
        assert (out / "extracted" / f"{full(cell)}.spice").is_file()
    return out / "extracted"


def second_deck(case: str, cell: str, netlists, workdir, expect=()) -> dict:
    """Run a deck of tests/cases with CELL's extracted netlist beside it."""
    os.makedirs(workdir, exist_ok=True)
    shutil.copy(os.path.join(netlists, f"{full(cell)}.spice"), workdir)
    with open(os.path.join(CASES, case)) as fh:
        return spice.run(fh.read(), str(workdir), expect=expect)


def reduced_job(plan, corner, text: str, runs, printed, workdir) -> dict:
    """One characterisation deck already written, run and reduced as characterise_job does."""
    return deck.reduce(plan, corner, runs, spice.run(text, str(workdir), expect=printed))


# ---- every ngspice run, one process each, started together

@pytest.fixture(scope="module")
def simulated(netlists, tmp_path_factory):
    work = tmp_path_factory.mktemp("runs")
    inv = plan_of(netlists, "inv_2")
    clkbuf = plan_of(netlists, "clkbuf_8")
    inv_net = str(netlists / f"{full('inv_2')}.spice")
    clkbuf_net = str(netlists / f"{full('clkbuf_8')}.spice")

    # Write the step test's decks: each cell on a 3 x 3 grid, at its own steps and at a fifth of them
    steps = {}
    for cell, plan, net in (("inv_2", inv, inv_net), ("clkbuf_8", clkbuf, clkbuf_net)):
        grid = sub_grid(plan)
        steps[cell] = (grid, deck.deck_text(grid, TT, os.path.abspath(net)),
                       deck.deck_text(grid, TT, os.path.abspath(net), scale=0.2))

    # Start each run on its own worker
    pool = ThreadPoolExecutor(max_workers=os.cpu_count() or 1)
    jobs = {
        "inv_2 point": pool.submit(run.characterise_job, at_point(inv, *DELAY_POINT), TT, inv_net, work / "inv_2_point"),
        "inv_2 steps": pool.submit(reduced_job, steps["inv_2"][0], TT, *steps["inv_2"][1], work / "inv_2_steps"),
        "inv_2 steps fine": pool.submit(reduced_job, steps["inv_2"][0], TT, *steps["inv_2"][2],
                                        work / "inv_2_steps_fine"),
        "clkbuf_8 steps": pool.submit(reduced_job, steps["clkbuf_8"][0], TT, *steps["clkbuf_8"][1],
                                      work / "clkbuf_8_steps"),
        "clkbuf_8 steps fine": pool.submit(reduced_job, steps["clkbuf_8"][0], TT, *steps["clkbuf_8"][2],
                                           work / "clkbuf_8_steps_fine"),
        "clkbuf_8 point": pool.submit(run.characterise_job, at_point(clkbuf, *ENERGY_POINT), TT, clkbuf_net,
                                      work / "clkbuf_8_point"),
        "inv_2 delay deck": pool.submit(second_deck, "inv_2_delay_tt.sp", "inv_2", netlists, work / "inv_2_delay"),
        "inv_2 leakage deck": pool.submit(second_deck, "inv_2_leakage_tt.sp", "inv_2", netlists, work / "inv_2_leakage",
                                          ("leak_a0_w", "leak_a1_w")),
        "clkbuf_8 energy deck": pool.submit(second_deck, "clkbuf_8_energy_tt.sp", "clkbuf_8", netlists,
                                            work / "clkbuf_8_energy"),
    }
    print(f"run: {len(jobs)} ngspice processes in {work}")
    yield {"plans": {"inv_2": inv, "clkbuf_8": clkbuf}, "jobs": jobs, "work": work}
    pool.shutdown(wait=True, cancel_futures=True)


# ---- test points against a second deck or a hand calculation

def test_delay_and_slew_against_second_deck(simulated):
    inv = simulated["plans"]["inv_2"]
    i, j = DELAY_POINT

    # Check the deck states the same point
    check_deck_point("inv_2_delay_tt.sp", inv, i, j)

    # Compare each table with the deck, by the output's edge
    [arc] = tables.arc_tables(at_point(inv, i, j), simulated["jobs"]["inv_2 point"].result()["runs"])
    second = simulated["jobs"]["inv_2 delay deck"].result()
    for kind, table in (("delay", arc.delay), ("slew", arc.slew)):
        for edge in ("rise", "fall"):
            ours, theirs = table[edge][0][0] * 1e3, second[f"{kind}_{edge}"] * 1e12
            print(f"inv_2 {kind} {edge} at tt: table {ours:.2f} ps, second deck {theirs:.2f} ps, "
                  f"{100 * (ours / theirs - 1):+.2f} % (tolerance {100 * DELAY_TOLERANCE:g} %)")
            assert ours == pytest.approx(theirs, rel=DELAY_TOLERANCE)

        # Rise and fall must differ by more than twice the tolerance, so that a swapped edge fails
        rise, fall = table["rise"][0][0], table["fall"][0][0]
        apart = abs(rise - fall) / min(rise, fall)
        print(f"inv_2 {kind}: rise and fall {100 * apart:.0f} % apart")
        assert apart > 2 * DELAY_TOLERANCE


def model_bin(device: str, w_um: float, l_um: float) -> dict:
    """Parameters of the kit's model bin of DEVICE at W and L, with the tt oxide."""
    with open(os.path.join(KIT, "continuous", "models_fet.spice")) as fh:
        text = fh.read()
    start = text.index(f".subckt  sky130_fd_pr__{device} ")
    body = text[start:text.index(".ends", start)]

    # Find the one bin whose ranges hold W and L (the cards give metres)
    found = []
    for match in re.finditer(r"^\.model\s+(\S+)\s+\w+\n((?:\+.*\n)+)", body, re.M):
        card = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match.group(2).replace("\n+", " ")))
        lmin, lmax, wmin, wmax = (float(card[k]) for k in ("lmin", "lmax", "wmin", "wmax"))
        if lmin <= l_um * 1e-6 < lmax and wmin <= w_um * 1e-6 < wmax:
            found.append((match.group(1), card))
    assert len(found) == 1, f"{device} W={w_um} L={l_um}: {len(found)} bins"
    name, card = found[0]

    # Read each figure: a number, or a number over the oxide ratio, which is 1 at tt (the nominal oxide)
    with open(os.path.join(KIT, "continuous", "parameters_fet_tt.spice")) as fh:
        corner = float(re.search(rf"sw_tox_lv_corner\s*=\s*\{{\s*({spice.NUMBER})", fh.read()).group(1))
    with open(os.path.join(KIT, "continuous", "models_global.spice")) as fh:
        nominal = float(re.search(rf"sw_tox_lv_nom\s*=\s*({spice.NUMBER})", fh.read()).group(1))
    values = {"bin": name}
    for key in ("toxe", "epsrox", "dlc", "dwc", "cgso", "cgdo", "cgsl", "cgdl", "cf"):
        form = re.fullmatch(rf"\{{?\s*({spice.NUMBER})\s*(/\s*sw_func_tox_lv_ratio)?\s*\}}?", card[key])
        assert form, f"{name}: {key} = {card[key]} is not a form the hand calculation reads"
        values[key] = float(form.group(1)) / (corner / nominal if form.group(2) else 1.0)
    return values


def test_pin_capacitance_against_hand_calculation(simulated, netlists):
    """C(A) = sum over the gates on A of [eps0 * EPSROX / TOXE * (W - 2 DWC) * (L - 2 DLC)
    + W * (CGSO + CGSL + CGDO + CGDL + 2 CF)] + every extracted wire capacitor on A.

    The channel term takes the whole oxide of each gate over the swing. Left out: the threshold, below
    which a channel holds no charge, and Y's opposite swing, which doubles the charge on the gate-drain
    overlaps and on the A to Y wire; they pull opposite ways, so the figure is first order and the
    tolerance is 25 %, which a factor of 2 either way exceeds."""
    inv = simulated["plans"]["inv_2"]
    i, j = DELAY_POINT

    # Read the characterised figure through the product's reduction: its capacitance runs at the point's load
    runs = simulated["jobs"]["inv_2 point"].result()["runs"]
    measured = tables.pin_capacitance(at_point(inv, i, j), runs)["A"]

    # Sum the gates on A and the wire on A from the extracted netlist
    with open(netlists / f"{full('inv_2')}.spice") as fh:
        text = fh.read()
    channel = overlap = wire = 0.0
    for line in text.splitlines():
        words = line.split()
        if line.startswith("X") and words[2] == "A":
            device = words[5].replace("sky130_fd_pr__", "")
            size = dict(re.findall(rf"(\w+)=({spice.NUMBER})", line))
            w, l = float(size["w"]), float(size["l"])
            kit = model_bin(device, w, l)
            oxide = EPSILON_0 * kit["epsrox"] / kit["toxe"]
            channel += oxide * (w * 1e-6 - 2 * kit["dwc"]) * (l * 1e-6 - 2 * kit["dlc"])
            overlap += w * 1e-6 * (kit["cgso"] + kit["cgsl"] + kit["cgdo"] + kit["cgdl"] + 2 * kit["cf"])
            print(f"gate {words[0]}: {device} W {w} L {l} um, {kit['bin']}, Cox {oxide * 1e3:.3f} fF/um2")
        elif line.startswith("C") and "A" in words[1:3]:
            wire += float(words[3])
    hand = channel + overlap + wire
    print(f"hand: channel {channel * 1e15:.3f} + overlap {overlap * 1e15:.3f} + wire {wire * 1e15:.3f} "
          f"= {hand * 1e15:.3f} fF")

    # Compare each edge's charge over swing
    for edge in ("rise", "fall"):
        print(f"C(A) {edge} at tt: characterised {measured[edge] * 1e3:.3f} fF, hand {hand * 1e15:.3f} fF, "
              f"ratio {measured[edge] * 1e-12 / hand:.3f} (tolerance {100 * CAPACITANCE_TOLERANCE:g} %)")
        assert measured[edge] * 1e-12 == pytest.approx(hand, rel=CAPACITANCE_TOLERANCE)


def test_energy_against_second_deck(simulated):
    clkbuf = simulated["plans"]["clkbuf_8"]
    i, j = ENERGY_POINT

    # Check the deck states the same point, and that X settled at each level
    check_deck_point("clkbuf_8_energy_tt.sp", clkbuf, i, j)
    second = simulated["jobs"]["clkbuf_8 energy deck"].result()
    print(f"second deck: X {second['x_high']:.4f} V after the rise, {second['x_low']:.2e} V after the fall")
    assert abs(second["x_high"] - TT.vdd) < SETTLED_TOLERANCE * TT.vdd and abs(second["x_low"]) < SETTLED_TOLERANCE * TT.vdd

    # Add the load's C V^2 to the characterised rise and fall internal energy
    result = simulated["jobs"]["clkbuf_8 point"].result()
    [arc] = tables.arc_tables(at_point(clkbuf, i, j), result["runs"])
    rise, fall = arc.energy["rise"][0][0] * 1e3, arc.energy["fall"][0][0] * 1e3
    load = clkbuf.loads[j] * 1e-12 * TT.vdd ** 2 * 1e15
    hand = load + rise + fall
    print(f"clkbuf_8 energy at tt: C V2 {load:.3f} fJ + rise {rise:.3f} fJ + fall {fall:.3f} fJ = {hand:.3f} fJ; "
          f"second deck {second['energy_fj']:.3f} fJ, {100 * (hand / second['energy_fj'] - 1):+.2f} % "
          f"(tolerance {100 * ENERGY_TOLERANCE:g} %)")

    # Bound the leakage of the deck's cycle, which neither side adds
    with open(os.path.join(CASES, "clkbuf_8_energy_tt.sp")) as fh:
        stop_ns = float(re.search(r"q_vpwr integ i\(vpwr\) from=0 to=([\d.]+)n", fh.read()).group(1))
    leaked = max(state["supplies"] for state in result["leakage"]) * stop_ns * 1e-9 * 1e15
    print(f"leakage over the deck's {stop_ns} ns: at most {leaked:.2e} fJ")
    assert leaked < 1e-4 * second["energy_fj"]

    # Hold the internal share, then the sum
    share = (rise + fall) / hand
    print(f"internal energy {100 * share:.0f} % of the cycle")
    assert share > INTERNAL_SHARE
    assert hand == pytest.approx(second["energy_fj"], rel=ENERGY_TOLERANCE)


def test_leakage_against_second_deck(simulated):
    inv = simulated["plans"]["inv_2"]
    figures = tables.leakage(inv, simulated["jobs"]["inv_2 point"].result()["leakage"])
    second = simulated["jobs"]["inv_2 leakage deck"].result()
    assert [when for when, _ in figures] == ["!A", "A"]
    for (when, ours), name in zip(figures, ("leak_a0_w", "leak_a1_w")):
        theirs = second[name] * 1e9
        print(f"inv_2 leakage {when} at tt: characterised {ours * 1e3:.4f} pW, second deck {theirs * 1e3:.4f} pW "
              f"(tolerance {100 * LEAKAGE_TOLERANCE:g} %)")
        assert ours == pytest.approx(theirs, rel=LEAKAGE_TOLERANCE)


@pytest.mark.parametrize("cell", ["inv_2", "clkbuf_8"])
def test_steps_against_a_fifth_of_them(simulated, cell):
    grid = sub_grid(simulated["plans"][cell])
    product = simulated["jobs"][f"{cell} steps"].result()["runs"]
    fine = simulated["jobs"][f"{cell} steps fine"].result()["runs"]

    # Read each deck's steps from its tran lines
    steps = {}
    for name in (f"{cell}_steps", f"{cell}_steps_fine"):
        with open(simulated["work"] / name / "deck.sp") as fh:
            steps[name] = sorted({round(float(line.split()[4]) * 1e12, 6) for line in fh if line.startswith("tran ")})
    print(f"{cell} largest steps: product {steps[f'{cell}_steps']} ps, fine {steps[f'{cell}_steps_fine']} ps")
    assert steps[f"{cell}_steps"][0] == deck.MIN_STEP_PS and steps[f"{cell}_steps"][-1] == deck.MAX_STEP_PS

    # Compare each edge's delay, slew and energy at every point
    [ours] = tables.arc_tables(grid, product)
    [theirs] = tables.arc_tables(grid, fine)
    for edge in ("rise", "fall"):
        for i, slew in enumerate(grid.slews):
            for j, load in enumerate(grid.loads):
                pairs = {"delay": (ours.delay[edge][i][j], theirs.delay[edge][i][j]),
                         "slew": (ours.slew[edge][i][j], theirs.slew[edge][i][j]),
                         "energy": (ours.energy[edge][i][j], theirs.energy[edge][i][j])}
                print(f"{cell} {edge} at slew {slew:g} ns, load {load:g} pF: " + ", ".join(
                    f"{k} {a:.6g} against {b:.6g} ({100 * (a / b - 1):+.2f} %)" for k, (a, b) in pairs.items()))
                assert pairs["delay"][0] == pytest.approx(pairs["delay"][1], rel=STEP_TOLERANCE)
                assert pairs["slew"][0] == pytest.approx(pairs["slew"][1], rel=STEP_SLEW_TOLERANCE,
                                                         abs=STEP_SLEW_FLOOR_NS)
                assert pairs["energy"][0] == pytest.approx(pairs["energy"][1], rel=STEP_SLEW_TOLERANCE)


# ---- units: no ngspice

def inv_plan(slews=1, loads=1):
    plan = plan_cell(full("inv_2"), ports_of("inv_2").split(), CELLS["inv_2"].function)
    return dataclasses.replace(plan, slews=plan.slews[:slews], loads=plan.loads[:loads])


@pytest.mark.parametrize("values, picked", [([1.0, 2.0], 1), ([2.0, 1.0], 0), ([3.0, 1.0, 2.0], 0),
                                             ([1.0, 3.0, 2.0], 1)])
def test_worst_picks_the_slowest(values, picked):
    print(f"worst({values}) = {tables.worst(values)}")
    assert tables.worst(values) == picked


@pytest.mark.parametrize("values", [[math.nan, 1.0], [1.0, math.nan], []])
def test_worst_refuses_a_missing_figure(values):
    with pytest.raises(tables.TableError) as error:
        tables.worst(values)
    print(f"worst({values}): {error.value}")


def test_arc_tables_takes_the_slowest_side_state():
    # A & (B | C): A's arc holds for three side states of B and C
    plan = plan_cell("example__ao_1", ["A", "B", "C", "X", "VGND", "VNB", "VPB", "VPWR"], {"X": "A & (B | C)"})
    plan = dataclasses.replace(plan, slews=(0.1,), loads=(0.01,), drive=1)
    arc = next(a for a, arc in enumerate(plan.arcs) if arc.pin == "A")
    print(f"side states of A: {plan.arcs[arc].side_states}")
    assert len(plan.arcs[arc].side_states) == 3
    for delays, picked in (((1e-10, 3e-10, 2e-10), 1), ((3e-10, 1e-10, 2e-10), 0)):
        runs = {(a, s, edge, 0, 0): {"delay": 1e-10, "slew": 1e-11, "energy": 1e-15, "capacitance": 1e-15}
                for a, each in enumerate(plan.arcs) for s in range(len(each.side_states)) for edge in ("rise", "fall")}
        for s, delay in enumerate(delays):
            runs[(arc, s, "rise", 0, 0)] = {"delay": delay, "slew": (s + 1) * 1e-11, "energy": 0.0, "capacitance": 0.0}
        table = tables.arc_tables(plan, runs)[arc]
        print(f"delays {delays}: state {table.state['rise'][0][0]}, delay {table.delay['rise'][0][0]} ns, "
              f"slew {table.slew['rise'][0][0]} ns")
        assert table.state["rise"][0][0] == picked
        assert table.delay["rise"][0][0] == pytest.approx(delays[picked] * 1e9)
        assert table.slew["rise"][0][0] == pytest.approx((picked + 1) * 1e-2)


def test_arc_tables_refuses_a_missing_run():
    plan = inv_plan(slews=2, loads=2)
    runs = {(0, 0, edge, i, j): {"delay": 1e-10, "slew": 1e-11, "energy": 1e-15, "capacitance": 1e-15}
            for edge in ("rise", "fall") for i in range(2) for j in range(2)}
    assert len(tables.arc_tables(plan, runs)[0].delay["rise"]) == 2
    del runs[(0, 0, "fall", 1, 0)]
    with pytest.raises(tables.TableError, match="no run") as error:
        tables.arc_tables(plan, runs)
    print(f"missing run: {error.value}")


def reduce_figures(plan, off: float, which: int) -> tuple:
    """Figures of every run of PLAN at tt; run WHICH ends OFF of the swing short of its rail."""
    runs = deck.runs_of(plan, TT)
    figures = {"leak_all_0": 1e-11, "leak_sup_0": 1e-11, "leak_all_1": 2e-11, "leak_sup_1": 2e-11}
    for n, each in enumerate(runs):
        gap = off * TT.vdd if n == which else 0.0
        end = TT.vdd - gap if each.final else gap
        figures.update({f"delay_{n}": 5e-11, f"slew_{n}": 4e-11, f"qpwr_{n}": -2e-14, f"qpb_{n}": 0.0,
                        f"qin_{n}": -5e-15 if each.edge == "rise" else 5e-15, f"ein_{n}": 9e-15,
                        f"vstart_{n}": TT.vdd - end, f"vend_{n}": end})
    return runs, figures


@pytest.mark.parametrize("which", [0, 1])
def test_reduce_refuses_an_output_past_the_settling_limit(which):
    plan = inv_plan()
    runs, figures = reduce_figures(plan, deck.SETTLED + 0.001, which)
    with pytest.raises(deck.DeckError, match="not settled") as error:
        deck.reduce(plan, TT, runs, figures)
    print(f"run {which} ({runs[which].out_edge}) {100 * (deck.SETTLED + 0.001):.1f} % short: {error.value}")


@pytest.mark.parametrize("which", [0, 1])
def test_reduce_takes_an_output_within_the_settling_limit(which):
    plan = inv_plan()
    runs, figures = reduce_figures(plan, deck.SETTLED - 0.001, which)
    result = deck.reduce(plan, TT, runs, figures)
    print(f"run {which} ({runs[which].out_edge}) {100 * (deck.SETTLED - 0.001):.1f} % short: {result['runs']}")
    assert len(result["runs"]) == 2


@pytest.mark.parametrize("log, names, text", [
    ("delay_0 = 1.0e-11\nslew_0 = 2.0e-1x\n", ["delay_0", "slew_0"], "the measure failed"),
    ("delay_0 = 1.0e-11\n", ["delay_0", "slew_0"], "no figure slew_0"),
    ("\x00\x17 ngspice log cut here", ["delay_0"], "no figure delay_0"),
    ("Error: measure  slew_0  trig : out of interval\ndelay_0 = 1e-11\nslew_0 = 1e-11\n", ["delay_0", "slew_0"],
     "slew_0"),
    ("delay_0 = failed\n", ["delay_0"], "the measure failed"),
])
def test_parse_figures_refuses_a_garbled_log(log, names, text):
    with pytest.raises(spice.SpiceError, match=text) as error:
        spice.parse_figures(log, names)
    print(f"{log[:30]!r}: {error.value}")


@pytest.mark.parametrize("case, expect", [("rc_meas_fails.sp", ()), ("rc_meas_fails_control.sp", ("t_half", "t_never"))])
def test_ngspice_run_with_a_failed_measure_fails(case, expect, tmp_path):
    with open(os.path.join(CASES, case)) as fh:
        text = fh.read()
    with pytest.raises(spice.SpiceError, match="t_never") as error:
        spice.run(text, str(tmp_path), expect=expect)
    print(f"{case}: {error.value}")


def test_evaluate_reads_verilog_bits():
    table = {(a, b): evaluate("~A & B | A & ~B", {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)}
    print(f"~A & B | A & ~B: {table}")
    assert table == {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}
    assert evaluate("1'b1", {}) == 1 and evaluate("1'b0", {}) == 0


@pytest.mark.parametrize("expression", ["A & C", "A and B", "A + B", "A && B", "A B", "2 & A", "A & (B",
                                        "__import__('os')", "()", "~(A & B)"])
def test_evaluate_refuses_unknown_names_and_other_text(expression):
    with pytest.raises(PlanError) as error:
        evaluate(expression, {"A": 1, "B": 0})
    print(f"{expression!r}: {error.value}")


@pytest.mark.parametrize("function, sense", [({"Y": "~A"}, "negative_unate"), ({"X": "A"}, "positive_unate")])
def test_arcs_of_gives_the_sense(function, sense):
    arcs = arcs_of(["A"], function)
    print(f"{function}: {arcs}")
    assert [(a.pin, a.sense, a.side_states) for a in arcs] == [("A", sense, ((),))]


def test_arcs_of_splits_a_function_not_unate_by_sense():
    arcs = arcs_of(["A", "B"], {"Y": "A ^ B"})
    print(f"A ^ B: {arcs}")
    assert [(a.pin, a.sense, a.when) for a in arcs] == [
        ("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
        ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]


def test_arcs_of_gives_the_full_adder_its_conditions():
    arcs = arcs_of(["A", "B", "CIN"], CELLS["fa_gdi_1"].function)
    for arc in arcs:
        print(f"{arc.pin} -> {arc.output} {arc.sense} when {arc.when}: {arc.side_states}")

    # Check every side state of a pin appears once over its arcs to SUM, and twice of four to COUT
    for pin in ("A", "B", "CIN"):
        to_sum = [s for a in arcs if a.pin == pin and a.output == "SUM" for s in a.side_states]
        to_cout = [a for a in arcs if a.pin == pin and a.output == "COUT"]
        assert len(to_sum) == len(set(to_sum)) == 4
        assert len(to_cout) == 1 and to_cout[0].sense == "positive_unate" and len(to_cout[0].side_states) == 2
    cin_cout = next(a for a in arcs if a.pin == "CIN" and a.output == "COUT")
    assert cin_cout.when == "!A&B|A&!B"


def test_lef_area_reads_size():
    area = liberty.lef_area(os.path.join(ROOT, "lef", f"{full('inv_2')}.lef"))
    print(f"inv_2 area {area} um2")
    assert area == pytest.approx(3 * 0.46 * 2.72)


@pytest.mark.parametrize("name, text", [("missing.lef", "no such LEF"), ("mt_dense__inv_2_no_size.lef", "no SIZE")])
def test_lef_area_refuses_a_missing_or_sizeless_lef(name, text, tmp_path):
    path = os.path.join(CASES, name) if name != "missing.lef" else str(tmp_path / name)
    with pytest.raises(liberty.LibertyError, match=text) as error:
        liberty.lef_area(path)
    print(f"{os.path.basename(path)}: {error.value}")


def test_library_text_refuses_no_cell():
    with pytest.raises(liberty.LibertyError, match="no cell") as error:
        liberty.library_text(LIB, TT, "nowhere", [])
    print(f"no cell: {error.value}")


@pytest.mark.parametrize("watts, written", [(2.3e-17, 0.0), (-2.3e-17, 0.0), (4.15e-13, 0.000415),
                                            (5.42e-12, 0.00542)])
def test_leakage_is_written_to_one_femtowatt(watts, written):
    states = [{"all": watts, "supplies": watts}, {"all": 5.42e-12, "supplies": 5.42e-12}]
    figures = tables.leakage(inv_plan(), states)
    print(f"{watts:g} W written as {figures[0][1]:g} nW")
    assert figures[0] == ("!A", pytest.approx(written, abs=1e-12))
    assert figures[1][0] == "A"


@pytest.mark.parametrize("order", ["first", "second"])
def test_leakage_refuses_a_state_below_zero(order):
    # 1.5 fW below zero is past the 1 fW resolution; either state's figure fails
    states = [{"all": -1.5e-15, "supplies": -1.5e-15}, {"all": 5.42e-12, "supplies": 5.42e-12}]
    if order == "second":
        states.reverse()
    with pytest.raises(tables.TableError, match="below zero"):
        tables.leakage(inv_plan(), states)


def test_leakage_refuses_a_missing_state():
    with pytest.raises(PlanError, match="1 leakage figures for 2 states"):
        tables.leakage(inv_plan(), [{"all": 5.42e-12, "supplies": 5.42e-12}])


# ---- conditional arcs, levels, shares and the settling time: no ngspice

def fa_plan_small(settle_limit_ns=7.0):
    return plan_cell("mt_dense__fa_gdi_1", ["A", "B", "CIN", "SUM", "COUT", "VGND", "VNB", "VPB", "VPWR"],
                     CELLS["fa_gdi_1"].function, (("CIN", "-0.084 * vdd + 0.152", "2.527 * vdd - 2.894"),),
                     settle_limit_ns, 0.0248)


def share_runs(loads, charges):
    """Rising-output runs of inv_2 that differ only in load, with the supplies' charge of each, in that order."""
    plan = dataclasses.replace(inv_plan(), loads=tuple(loads))
    runs = [r for r in deck.runs_of(plan, TT) if r.out_edge == "rise"]
    figures = {}
    for n, (run_, charge) in enumerate(zip(runs, charges)):
        figures.update({f"qpwr_{n}": -charge, f"qpb_{n}": 0.0, f"vstart_{n}": 0.0, f"vend_{n}": TT.vdd})
    return plan, runs, figures


@pytest.mark.parametrize("order", ["least first", "greatest first"])
def test_supply_share_is_the_slope_of_the_supplies_charge(order):
    # 10 fF more load, of which the supplies deliver 30 % of the charge
    loads, charges = [0.001, 0.011], [5e-15, 5e-15 + 0.3 * 10e-15 * TT.vdd]
    if order == "greatest first":
        loads.reverse()
        charges.reverse()
    plan, runs, figures = share_runs(loads, charges)
    shares = deck.supply_shares(plan, TT, runs, figures)
    print(f"{order}: loads {loads} pF, supplies' charge {charges} C: shares {shares}")
    assert all(share == pytest.approx(0.3) for share in shares.values())


@pytest.mark.parametrize("slope, share", [(-0.2, 0.0), (1.4, 1.0)])
def test_supply_share_is_held_between_0_and_1(slope, share):
    plan, runs, figures = share_runs([0.001, 0.011], [5e-15, 5e-15 + slope * 10e-15 * TT.vdd])
    shares = deck.supply_shares(plan, TT, runs, figures)
    print(f"slope {slope}: shares {shares}")
    assert set(shares.values()) == {share}


def test_supply_share_of_one_load_is_the_whole_charge():
    plan, runs, figures = share_runs([0.001], [5e-15])
    assert set(deck.supply_shares(plan, TT, runs, figures).values()) == {1.0}


def test_fa_plan_drives_cin_at_its_levels_and_others_at_the_rails():
    plan = fa_plan_small()
    drives = {pin: deck.drive_of_pin(plan, pin, TT) for pin in plan.inputs}
    print(f"drives at tt: {drives}; grid {plan.slews} ns by {plan.loads} pF")
    assert drives["A"] == drives["B"] == (0.0, TT.vdd)
    assert drives["CIN"] == (pytest.approx(0.0008), pytest.approx(1.6546))
    assert len(plan.slews) == len(plan.loads) == 5 and plan.loads[-1] == pytest.approx(0.0248)


@pytest.mark.parametrize("levels", [(("CIN", "0.5", "0.2"),), (("CIN", "0", "vdd + 0.1"),), (("CIN", "0", "vdd ** 2"),),
                                    (("CIN", "0", "__import__('os')"),)])
def test_levels_out_of_the_rails_or_unreadable_fail(levels):
    plan = dataclasses.replace(fa_plan_small(), levels=levels)
    with pytest.raises(PlanError) as error:
        deck.drive_of_pin(plan, "CIN", TT)
    print(f"{levels}: {error.value}")


def test_levels_on_an_output_fail():
    with pytest.raises(PlanError, match="no input"):
        plan_cell("mt_dense__fa_gdi_1", ["A", "B", "CIN", "SUM", "COUT", "VGND", "VNB", "VPB", "VPWR"],
                  CELLS["fa_gdi_1"].function, (("SUM", "0", "vdd"),), 7.0, 0.0248)


def test_deck_ramps_cin_between_its_levels_and_times_from_its_middle():
    plan = fa_plan_small()
    arc = next(a for a, each in enumerate(plan.arcs) if each.pin == "CIN" and each.output == "COUT")
    runs = [r for r in deck.runs_of(plan, TT) if r.arc == arc and r.key[3:] == (0, 0)]
    text, _, _ = deck.deck_text(plan, TT, "fa.spice", runs=runs)
    print("\n".join(line for line in text.splitlines() if "vcin" in line or "delay_0" in line or "trtol" in line))
    assert "alter @vcin[pwl] = [ 0 0.0008 5e-11 0.0008 6.66667e-11 1.6546 1 1.6546 ]" in text
    assert "trig v(cin) val=0.8277 rise=1 targ v(cout) val=0.9 rise=LAST" in text
    assert deck.LTE_OPTIONS in text and all(r.step_ps == deck.LTE_STEP_PS for r in runs)


@pytest.mark.parametrize("end, settled", [(1.6546 - 0.021 * 1.8, False), (1.6546 - 0.019 * 1.8, True)])
def test_reduce_takes_a_passed_level_as_settled(end, settled):
    plan = fa_plan_small()
    arc = next(a for a, each in enumerate(plan.arcs) if each.pin == "CIN" and each.output == "COUT")
    runs = [r for r in deck.runs_of(plan, TT) if r.arc == arc and r.key[2:] == ("rise", 0, 0)]
    figures = {f"leak_{kind}_{k}": 1e-11 for kind in ("all", "sup") for k in range(8)}
    for n, _ in enumerate(runs):
        figures.update({f"delay_{n}": 5e-11, f"slew_{n}": 4e-11, f"qpwr_{n}": -1e-15, f"qpb_{n}": 0.0,
                        f"qin_{n}": -2e-14, f"ein_{n}": 3e-14, f"vstart_{n}": 0.0008, f"vend_{n}": end})
    if settled:
        result = deck.reduce(plan, TT, runs, figures)
        print(f"COUT at {end:.4f} V: settled, capacitance {[r['capacitance'] for r in result['runs'].values()]}")
        assert all(r["capacitance"] == pytest.approx(2e-14 / (1.6546 - 0.0008)) for r in result["runs"].values())
    else:
        with pytest.raises(deck.DeckError, match="not settled") as error:
            deck.reduce(plan, TT, runs, figures)
        print(f"COUT at {end:.4f} V: {error.value}")


@pytest.mark.parametrize("longest, fails", [(7.001, True), (6.999, False)])
def test_a_delay_past_the_settling_time_fails(longest, fails):
    plan = fa_plan_small()
    table = tables.ArcTables("CIN", "COUT", "positive_unate", "!A&B|A&!B",
                             {"rise": [[0.1] * 5] * 4 + [[0.1] * 4 + [longest]], "fall": [[0.1] * 5] * 5}, {}, {}, {})
    if fails:
        with pytest.raises(run.CharacteriseError, match="settling time") as error:
            run.check_settling(plan, TT, [table])
        print(f"{longest} ns: {error.value}")
    else:
        run.check_settling(plan, TT, [table])
        print(f"{longest} ns: within the settling time")


def test_liberty_writes_each_condition():
    plan = fa_plan_small()
    arcs = []
    for arc in plan.arcs:
        rows = [[0.1] * 5 for _ in range(5)]
        arcs.append(tables.ArcTables(arc.pin, arc.output, arc.sense, arc.when, {"rise": rows, "fall": rows},
                                     {"rise": rows, "fall": rows}, {"rise": rows, "fall": rows}, {}))
    capacitance = {pin: {"rise": 0.01, "fall": 0.01} for pin in plan.inputs}
    text = "\n".join(liberty.cell_text(plan, 27.5, [("!A", 0.01)], capacitance, arcs))
    whens = re.findall(r'^\s*when : "([^"]+)";', text, re.M)
    print(f"conditions written: {sorted(set(whens))}")
    assert sorted(set(whens)) == sorted({arc.when for arc in plan.arcs} | {"!A"})
    assert text.count("sdf_cond") == len(plan.arcs) and "delay_5x5" in text and "max_capacitance : 0.0248" in text
