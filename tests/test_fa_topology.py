"""FA topology study tests."""
import os

import pytest

from magtrack.spice import SpiceError
from magtrack.study import corners
from magtrack.study import fa_topology as study

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TT = next(c for c in corners() if c["process"] == "tt")


def _row(stage, margin_mv, port="SUM"):
    return {"figure": f"v{stage}", "m": 2, "experiment": "prop", "edge": 1, "settle_ns": 5.0,
            "stage": stage, "port": port, "expected": 1, "volts": 1.0, "margin_mv": margin_mv}


# ---- candidates

def test_every_candidate_loads():
    for path in study.candidate_paths():
        circuit = study.load_candidate(path)
        print(f"{circuit.name}: {len(circuit.devices)} transistors")
        assert circuit.ports == study.PORTS


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no such CDL"):
        study.load_candidate(str(tmp_path / "nokit.cdl"))


def test_garbled_cdl_fails(tmp_path):
    path = tmp_path / "garbled.cdl"
    path.write_text(".subckt garbled A B CIN SUM COUT VGND VNB VPB VPWR\nXMN0 SUM A\n")
    with pytest.raises(study.StudyError):
        study.load_candidate(str(path))


def test_wrong_ports_fail(tmp_path):
    path = tmp_path / "ports.cdl"
    path.write_text(".subckt ports A B CI S CO VGND VNB VPB VPWR\n.ends ports\n")
    with pytest.raises(study.StudyError, match="ports"):
        study.load_candidate(str(path))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no candidate"):
        study.candidate_paths(str(tmp_path))


# ---- logic and stimuli

def test_full_adder_truth_table():
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                assert study.full_add(a, b, c) == ((a + b + c) % 2, int(a + b + c >= 2))


def test_walk_takes_every_single_input_change_once():
    states = study.walk()
    steps = list(zip(states, states[1:]))
    assert len(steps) == 24 and len(set(steps)) == 24
    for before, after in steps:
        assert sum(x != y for x, y in zip(before, after)) == 1
    assert states[0] == states[-1] == (0, 0, 0)


def test_experiments_cover_each_stage():
    names = [e.name for e in study.experiments()]
    assert names[0] == "prop"
    assert sorted(names[1:]) == sorted([f"{k}{i}" for i in range(1, 7) for k in ("gen", "kill")])


def test_generate_moves_the_carry():
    gen3 = next(e for e in study.experiments() if e.name == "gen3")
    before = study.chain_logic(*gen3.state(0, 5))
    after = study.chain_logic(*gen3.state(1, 5))
    assert [s["COUT"] for s in before] == [0, 0, 0, 0, 0]
    assert [s["COUT"] for s in after] == [0, 0, 1, 1, 1]
    assert gen3.switching(1) == "A"


def test_kill_moves_the_carry():
    kill2 = next(e for e in study.experiments() if e.name == "kill2")
    after = study.chain_logic(*kill2.state(1, 4))
    assert [s["COUT"] for s in after] == [1, 0, 0, 0]
    assert kill2.switching(1) == "B"


# ---- judging

@pytest.mark.parametrize("order", ["first", "last"])
def test_minus_1mv_in_one_stage_fails(order):
    rows = [_row(stage, 1.0) for stage in range(1, 7)]
    bad = _row(1 if order == "first" else 6, -1.0)
    rows = [bad] + rows[1:] if order == "first" else rows[:-1] + [bad]
    assert not study.qualifies(rows)
    assert study.worst(rows)["margin_mv"] == -1.0
    assert study.worst(rows)["stage"] == bad["stage"]


def test_plus_1mv_everywhere_passes():
    assert study.qualifies([_row(stage, 1.0) for stage in range(1, 7)])


def test_guard_band_just_missed_fails():
    rows = [_row(1, 30.0), _row(2, 29.9)]
    assert not study.qualifies(rows, floor_mv=30.0)
    assert study.qualifies(list(reversed(rows)), floor_mv=29.9)


def test_margins_use_the_right_threshold():
    samples = [("low", 1, "prop", 1, 1.0, 1, "SUM", 0), ("high", 1, "prop", 1, 1.0, 1, "COUT", 1)]
    rows = study.margins(samples, {"low": 0.6, "high": 0.9}, vil=0.7, vih=0.88)
    assert [round(r["margin_mv"], 6) for r in rows] == [100.0, 20.0]


def test_missing_level_fails():
    with pytest.raises(study.StudyError):
        study.margins([("x", 1, "prop", 1, 1.0, 1, "SUM", 0)], {"x": None}, 0.7, 0.88)


def test_no_sample_fails():
    with pytest.raises(study.StudyError):
        study.worst([])


# ---- energy, against hand calculations

def test_energy_of_a_pass_driven_output_is_not_negative():
    # The input's driver charges 7 fF to 1.8 V; the supply gives nothing: internal energy 0, not -CV2.
    charge = 7e-15 * 1.8
    assert study.energy(0.0, [charge, 0, 0], [charge, 0], 0.0, 25e-9, 1.8) == 0.0


def test_energy_of_a_supply_driven_output():
    # The supply gives 20 fC, 12.6 fC of it into the load: 1.8 V x 7.4 fC = 13.32 fJ.
    assert study.energy(20e-15, [0, 0, 0], [12.6e-15, 0], 0.0, 25e-9, 1.8) == pytest.approx(13.32e-15)


def test_energy_less_leakage():
    # 1 nA for 25 ns is 25 fC of leakage; only 5 fC remain.
    assert study.energy(30e-15, [0], [0], 1e-9, 25e-9, 1.8) == pytest.approx(9e-15)


# ---- a run that cannot measure

def test_failed_measure_fails_the_study(tmp_path, monkeypatch):
    # Sample past the end of the run: ngspice cannot find the level, and the study must stop.
    monkeypatch.setattr(study, "SETTLE_NS", (100.0,))
    path = os.path.join(study.CANDIDATES, "tg_carry.cdl")
    with pytest.raises(SpiceError):
        study.run_candidate(path, TT, str(tmp_path), {"vil": 0.7, "vih": 0.88}, chains=[1], with_walk=False)


# ---- the chosen circuit

def test_fa_gdi_1_is_the_reported_choice():
    # Read the choice from the committed report, then compare device for device.
    import re

    from magtrack import circuits

    with open(os.path.join(ROOT, "reports", "fa_topology.md")) as fh:
        chosen = re.search(r"You get \*\*(\w+)\*\* as FA_GDI_1", fh.read()).group(1)
    cell = circuits.load("fa_gdi_1")
    candidate = study.load_candidate(os.path.join(study.CANDIDATES, f"{chosen}.cdl"))
    print(f"fa_gdi_1 against {chosen}: {len(cell.devices)} and {len(candidate.devices)} transistors")

    def devices(circuit):
        return sorted((d.nets, d.model, d.w_um, d.l_um) for d in circuit.devices)

    assert cell.ports == candidate.ports
    assert devices(cell) == devices(candidate)
