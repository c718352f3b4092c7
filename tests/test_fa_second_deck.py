"""Second decks for FA study figures."""
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from magtrack.spice import corner_header, run
from magtrack.study import corners
from magtrack.study import fa_topology as study

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CANDIDATE = os.path.join(ROOT, "circuits", "fa_candidates", "tg_carry.cdl")
INV_1 = os.path.join(ROOT, "circuits", "inv_1.cdl")
INV_2 = os.path.join(ROOT, "circuits", "inv_2.cdl")
TT = next(c for c in corners() if c["name"] == "tt_025C_1v80")
TOLERANCE = 0.10
APART = 0.20
RISE_NS, FALL_NS, STOP_NS = 5.0, 30.0, 56.0
WINDOW_NS = 24.9          # the study's window: from the edge to 0.1 ns before the next one
LEAK_BEFORE_NS = (2.0, 0.1)   # the study's leakage window: 2 ns to 0.1 ns before the edge
# Walk steps with A=0 B=1: 21 has CIN rising (the supply takes charge back, so its energy is 0);
# 20 has CIN falling, where CN charges SUM from the supply.
ENERGY_STEPS = {21: ((0, 1, 0), (0, 1, 1), RISE_NS), 20: ((0, 1, 1), (0, 1, 0), FALL_NS)}
SMALL_FJ, FLOOR_FJ = 5.0, 0.5
PIN_LOAD_FF = 0.5
PIN_FROM_NS, PIN_TO_NS = RISE_NS - 0.1, RISE_NS + WINDOW_NS - 0.1
CHARGES = ("supply", "leak", "a", "b", "cin", "sum", "cout")


def second_deck(corner: dict) -> str:
    vdd = corner["vdd"]
    half = vdd / 2
    lines = [f"* tg_carry second deck: CIN to COUT delay, charges of CIN rising, CIN pin capacitance, "
             f"A=0 B=1, at {corner['name']}",
             corner_header(corner["process"], vdd, corner["temp"]).rstrip(),
             f".include {CANDIDATE}",
             f".include {INV_1}",
             f".include {INV_2}",
             "",
             "* rated load: one INV_2 input, one tg_carry CIN with A=0 B=1, 2 fF of wire",
             ".subckt carry_load IN VGND VPWR",
             "xinv IN inv_y VGND VGND VPWR VPWR inv_2",
             "xfa VGND VPWR IN fa_sum fa_cout VGND VGND VPWR VPWR tg_carry",
             "xsum fa_sum sum_y VGND VGND VPWR VPWR inv_2",
             "csum fa_sum VGND 2f",
             "xcout fa_cout cout_y VGND VGND VPWR VPWR inv_2",
             "ccout fa_cout VGND 2f",
             "cwire IN VGND 2f",
             ".ends carry_load",
             "",
             "* supplies",
             "vsupply vpwr 0 {vdd}",
             "vdevice dut_src 0 {vdd}",
             "",
             "* Read the device's supply through an ammeter so that delivered charge counts positive,",
             "* unlike the study, which integrates its supply source and negates.",
             "vm_supply dut_src dut_vpwr 0",
             "",
             "* A held at 0 and B at 1: each source carries the inverted level into its INV_1",
             "va a_src 0 {vdd}",
             "xa a_src a_drv 0 0 vpwr vpwr inv_1",
             "vm_a a_drv a 0",
             "vb b_src 0 0",
             "xb b_src b_drv 0 0 vpwr vpwr inv_1",
             "vm_b b_drv b 0",
             "",
             "* CIN rises then falls: a 50 ps ideal ramp, inverted, into an INV_2",
             f"vcin cin_src 0 pwl(0 {vdd} {RISE_NS}n {vdd} {RISE_NS + 0.05}n 0 "
             f"{FALL_NS}n 0 {FALL_NS + 0.05}n {vdd})",
             "xcin cin_src cin_drv 0 0 vpwr vpwr inv_2",
             "vm_cin cin_drv cin 0",
             "",
             "* device under test, an ammeter into each rated load",
             "xdut a b cin sum cout 0 0 dut_vpwr dut_vpwr tg_carry",
             "vm_sum sum sum_load 0",
             "vm_cout cout cout_load 0",
             "xload_sum sum_load 0 vpwr carry_load",
             "xload_cout cout_load 0 vpwr carry_load",
             "",
             f"* pin capacitance: a 50 ps ideal ramp on CIN, A=0 B=1, {PIN_LOAD_FF} fF on each output",
             f"vramp ramp_src 0 pwl(0 0 {RISE_NS}n 0 {RISE_NS + 0.05}n {vdd})",
             "vm_ramp ramp_src pin_cin 0",
             "xpin 0 vpwr pin_cin pin_sum pin_cout 0 0 vpwr vpwr tg_carry",
             f"cpin_sum pin_sum 0 {PIN_LOAD_FF}f",
             f"cpin_cout pin_cout 0 {PIN_LOAD_FF}f",
             "",
             "* time with a 1 ps largest step",
             f".tran 1p {STOP_NS}n 0 1p",
             "",
             "* time CIN to COUT",
             f".meas tran d_rise trig v(cin) val={half:.4g} rise=1 td={RISE_NS - 0.5}n "
             f"targ v(cout) val={half:.4g} rise=1 td={RISE_NS - 0.5}n",
             f".meas tran d_fall trig v(cin) val={half:.4g} fall=1 td={FALL_NS - 0.5}n "
             f"targ v(cout) val={half:.4g} fall=1 td={FALL_NS - 0.5}n",
             "",
             "* count the charges of CIN rising and falling",
             *(f".meas tran i_leak_{step} avg i(vm_supply) from={edge - LEAK_BEFORE_NS[0]}n "
               f"to={edge - LEAK_BEFORE_NS[1]}n" for step, (_, _, edge) in ENERGY_STEPS.items()),
             *(f".meas tran q_{name}_{step} integ i(vm_{name}) from={edge}n to={edge + WINDOW_NS:.4g}n"
               for step, (_, _, edge) in ENERGY_STEPS.items()
               for name in ("supply", "a", "b", "cin", "sum", "cout")),
             "",
             "* count the ramp's charge over the edge and settling",
             f".meas tran q_pin integ i(vm_ramp) from={PIN_FROM_NS:.4g}n to={PIN_TO_NS:.4g}n",
             ".end"]
    return "\n".join(lines) + "\n"


def walk_steps() -> dict:
    # Find the walk steps with A=0 B=1 where CIN rises and where it falls.
    states = study.walk()
    steps = {}
    for j, (before, after) in enumerate(zip(states, states[1:])):
        if before[:2] == after[:2] == (0, 1) and before[2] != after[2]:
            steps["rise" if after[2] else "fall"] = j
    return steps


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    # Run the study's walk and the second deck once for the module, side by side.
    # Pass mid-rail thresholds: the walk's margins are not judged here.
    root = tmp_path_factory.mktemp("second_deck")
    thresholds = {"vil": TT["vdd"] / 2, "vih": TT["vdd"] / 2}
    print(f"run: study walk and 1 ps deck at {TT['name']}")
    with ThreadPoolExecutor(max_workers=2) as executor:
        walk_job = executor.submit(study.run_candidate, CANDIDATE, TT, str(root / "walk"), thresholds,
                                   chains=[], with_walk=True)
        deck_job = executor.submit(run, second_deck(TT), str(root / "deck"))
        return walk_job.result(), deck_job.result()


def test_walk_carry_delay_matches_a_1ps_deck(runs):
    walked, timed = runs
    steps = walk_steps()
    print(f"walk steps: rise {steps['rise']}, fall {steps['fall']}")
    assert set(steps) == {"rise", "fall"}

    # Pair each edge with its counterpart.
    study_delay = {sense: walked["figures"][f"w_d_cin_cout_{steps[sense]}"] for sense in ("rise", "fall")}
    deck_delay = {sense: timed[f"d_{sense}"] for sense in ("rise", "fall")}
    for sense in ("rise", "fall"):
        assert study_delay[sense] is not None, f"study: no {sense} delay"
        difference = (study_delay[sense] - deck_delay[sense]) / deck_delay[sense]
        print(f"CIN {sense} to COUT: study {study_delay[sense] * 1e12:.2f} ps, "
              f"deck {deck_delay[sense] * 1e12:.2f} ps, difference {difference * 100:+.1f} %")

    # Compare each edge within 10 %.
    for sense in ("rise", "fall"):
        assert abs(study_delay[sense] - deck_delay[sense]) <= TOLERANCE * deck_delay[sense], \
            f"CIN {sense} to COUT: study and deck differ by more than {TOLERANCE:.0%}"

    # Check the edges are not swapped: a swap must break the bound when the edges lie 20 % apart.
    apart = abs(deck_delay["rise"] - deck_delay["fall"]) / min(deck_delay.values())
    print(f"deck rise and fall lie {apart * 100:.1f} % apart")
    if apart > APART:
        for sense, other in (("rise", "fall"), ("fall", "rise")):
            assert abs(study_delay[other] - deck_delay[sense]) > TOLERANCE * deck_delay[sense], \
                f"study {other} matches deck {sense}: the edges are swapped"
    else:
        # Print only: rise and fall within 20 % of each other cannot be told apart by the 10 % bound.
        print("rise and fall within 20 %: a swap cannot be told apart by the 10 % bound")


@pytest.mark.parametrize("step", sorted(ENERGY_STEPS))
def test_walk_energy_matches_the_deck(runs, step):
    walked, measured = runs
    vdd, window = TT["vdd"], WINDOW_NS * 1e-9
    states = study.walk()
    print(f"walk step {step}: {states[step]} to {states[step + 1]}")
    assert tuple(states[step:step + 2]) == ENERGY_STEPS[step][:2]

    # Take the study's charges as walk_figures does: its supply source reads delivered charge negative.
    figures = walked["figures"]
    study_charge = {"supply": -figures[f"w_q_vdd_{step}"], "leak": -figures[f"w_leak_{step}"] * window}
    study_charge.update({p: figures[f"w_q_{p}_{step}"] for p in ("a", "b", "cin", "sum", "cout")})

    # Take the deck's charges as read: every ammeter counts delivered charge positive.
    deck_charge = {"leak": measured[f"i_leak_{step}"] * window}
    deck_charge.update({p: measured[f"q_{p}_{step}"] for p in ("supply", "a", "b", "cin", "sum", "cout")})

    # Apply the study's energy to both sets of charges.
    energies = {}
    for source, charge in (("study", study_charge), ("deck", deck_charge)):
        energies[source] = study.energy(charge["supply"], [charge[p] for p in ("a", "b", "cin")],
                                        [charge[p] for p in ("sum", "cout")], charge["leak"] / window,
                                        window, vdd)

    # Print each charge and both energies.
    for name in CHARGES:
        print(f"charge {name}: study {study_charge[name] * 1e15:+.4f} fC, "
              f"deck {deck_charge[name] * 1e15:+.4f} fC, "
              f"difference {(study_charge[name] - deck_charge[name]) * 1e15:+.4f} fC")
    print(f"energy of step {step}: study {energies['study'] * 1e15:.4f} fJ, "
          f"deck {energies['deck'] * 1e15:.4f} fJ, "
          f"difference {(energies['study'] - energies['deck']) * 1e15:+.4f} fJ")
    if deck_charge["supply"] <= deck_charge["leak"]:
        print("the supply takes charge back in this step: the energy clamps it to 0 fJ")

    # Compare each charge within 10 %, or within the charge that moves 0.5 fJ at VDD.
    # Compare the charges as well as the energy: the energy clamps a negative supply charge
    # to zero, so a sign error or a factor of 2 there would not show in the energy alone.
    floor = FLOOR_FJ * 1e-15 / vdd
    for name in CHARGES:
        bound = max(TOLERANCE * abs(deck_charge[name]), floor)
        assert abs(study_charge[name] - deck_charge[name]) <= bound, \
            f"charge {name}: study and deck differ by more than {bound * 1e15:.3f} fC"

    # Compare within 10 %, or within 0.5 fJ under 5 fJ.
    bound = FLOOR_FJ * 1e-15 if energies["deck"] < SMALL_FJ * 1e-15 else TOLERANCE * energies["deck"]
    assert abs(energies["study"] - energies["deck"]) <= bound, \
        f"energy of step {step}: study and deck differ by more than {bound * 1e15:.3f} fJ"


def test_cin_pin_capacitance_matches_the_deck(runs):
    walked, measured = runs
    vdd = TT["vdd"]

    # Negate the study's figure: it integrates its ramp source, whose delivered charge reads negative.
    study_cap = -walked["figures"]["k_q_cin_01_rise"] / vdd
    deck_cap = measured["q_pin"] / vdd
    print(f"CIN capacitance, A=0 B=1, rising: study {study_cap * 1e15:.4f} fF, deck {deck_cap * 1e15:.4f} fF, "
          f"difference {(study_cap - deck_cap) / deck_cap * 100:+.1f} %")

    # Compare within 10 %.
    assert abs(study_cap - deck_cap) <= TOLERANCE * deck_cap, \
        f"CIN capacitance: study and deck differ by more than {TOLERANCE:.0%}"
