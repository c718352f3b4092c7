"""FA carry delay cross-check."""
import os
from concurrent.futures import ThreadPoolExecutor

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
RISE_NS, FALL_NS, STOP_NS = 5.0, 25.0, 45.0


def carry_deck(corner: dict) -> str:
    vdd = corner["vdd"]
    half = vdd / 2
    lines = [f"* tg_carry CIN to COUT delay, A=0 B=1, at {corner['name']}",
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
             "vdevice dut_vpwr 0 {vdd}",
             "",
             "* A held at 0 and B at 1: each source carries the inverted level into its INV_1",
             "va a_src 0 {vdd}",
             "xa a_src a 0 0 vpwr vpwr inv_1",
             "vb b_src 0 0",
             "xb b_src b 0 0 vpwr vpwr inv_1",
             "",
             "* CIN rises then falls: a 50 ps ideal ramp, inverted, into an INV_2",
             f"vcin cin_src 0 pwl(0 {vdd} {RISE_NS}n {vdd} {RISE_NS + 0.05}n 0 "
             f"{FALL_NS}n 0 {FALL_NS + 0.05}n {vdd})",
             "xcin cin_src cin 0 0 vpwr vpwr inv_2",
             "",
             "* device under test, both outputs on a rated load",
             "xdut a b cin sum cout 0 0 dut_vpwr dut_vpwr tg_carry",
             "xload_sum sum 0 vpwr carry_load",
             "xload_cout cout 0 vpwr carry_load",
             "",
             "* time with a 1 ps largest step",
             f".tran 1p {STOP_NS}n 0 1p",
             f".meas tran d_rise trig v(cin) val={half:.4g} rise=1 td={RISE_NS - 0.5}n "
             f"targ v(cout) val={half:.4g} rise=1 td={RISE_NS - 0.5}n",
             f".meas tran d_fall trig v(cin) val={half:.4g} fall=1 td={FALL_NS - 0.5}n "
             f"targ v(cout) val={half:.4g} fall=1 td={FALL_NS - 0.5}n",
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


def test_walk_carry_delay_matches_a_1ps_deck(tmp_path):
    steps = walk_steps()
    print(f"walk steps: rise {steps['rise']}, fall {steps['fall']}")
    assert set(steps) == {"rise", "fall"}

    # Run the study's walk and the own deck side by side.
    # Pass mid-rail thresholds: the walk's margins are not judged here.
    thresholds = {"vil": TT["vdd"] / 2, "vih": TT["vdd"] / 2}
    print(f"run: study walk and 1 ps deck at {TT['name']}")
    with ThreadPoolExecutor(max_workers=2) as executor:
        walk_job = executor.submit(study.run_candidate, CANDIDATE, TT, str(tmp_path / "walk"), thresholds,
                                   chains=[], with_walk=True)
        deck_job = executor.submit(run, carry_deck(TT), str(tmp_path / "deck"))
        walked, timed = walk_job.result(), deck_job.result()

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
