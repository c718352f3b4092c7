"""Receiver threshold study tests."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from magtrack.circuits import CircuitError
from magtrack.spice import SpiceError, run
from magtrack.study import corners
from magtrack.study.thresholds import CELLS, deck, judge, names, schematics, thresholds, worst

CORNERS = {c["name"]: c for c in corners()}
TT, SS = "tt_025C_1v80", "ss_100C_1v60"

# INV_2 as measured while planning: VIL, VM, VIH in volts
PLANNED = {TT: (0.696, 0.797, 0.876), SS: (0.654, 0.733, 0.798)}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    # Run each corner once for the whole module, side by side: the models take 9 s to load.
    root = tmp_path_factory.mktemp("thresholds")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(thresholds, corner, CELLS, str(root / name)) for name, corner in CORNERS.items()}
        results = {name: job.result() for name, job in jobs.items()}
    for name, result in results.items():
        for cell, t in result.items():
            print(f"{name} {cell}: VIL {t['vil']:.4f}  VM {t['vm']:.4f}  VIH {t['vih']:.4f} V")
    return results


def test_vil_agrees_with_a_finer_sweep(measured, tmp_path):
    # Sweep 0.1 mV steps over 40 mV around the first VIL of inv_1.
    corner, cell = CORNERS[TT], "inv_1"
    first = measured[TT][cell]["vil"]
    fine = deck(corner, schematics([cell]), sweep=(first - 0.02, first + 0.02, 1e-4), points=("vil",))
    second = run(fine, str(tmp_path), expect=[f"vil_{cell}"])[f"vil_{cell}"]
    print(f"{cell} VIL at {TT}: 1 mV sweep {first:.5f} V, 0.1 mV sweep {second:.5f} V")
    assert abs(second - first) <= 2e-3


@pytest.mark.parametrize("name", [TT, SS])
def test_inv_2_matches_the_planning_figures(measured, name):
    got = tuple(measured[name]["inv_2"][p] for p in ("vil", "vm", "vih"))
    print(f"inv_2 at {name}: VIL/VM/VIH {'/'.join(f'{v:.3f}' for v in got)} V, "
          f"planned {'/'.join(f'{v:.3f}' for v in PLANNED[name])} V")
    for value, planned in zip(got, PLANNED[name]):
        assert abs(value - planned) <= 10e-3


@pytest.mark.parametrize("name", [TT, SS])
def test_thresholds_in_order(measured, name):
    for cell, t in measured[name].items():
        assert 0 < t["vil"] < t["vm"] < t["vih"] < CORNERS[name]["vdd"], cell


@pytest.mark.parametrize("order", [("inv_1", "inv_2"), ("inv_2", "inv_1")])
def test_worst_takes_lowest_vil_and_highest_vih(order):
    # Give inv_1 the lower VIL and inv_2 the higher VIH, listed in either order.
    given = {"inv_1": {"vil": 0.650, "vm": 0.740, "vih": 0.820},
             "inv_2": {"vil": 0.690, "vm": 0.790, "vih": 0.880}}
    result = {cell: given[cell] for cell in order}
    assert worst(result) == {"vil": 0.650, "vih": 0.880, "from": {"vil": "inv_1", "vih": "inv_2"}}

    # Swap the roles: inv_2 sets both.
    given = {"inv_1": {"vil": 0.690, "vm": 0.790, "vih": 0.820},
             "inv_2": {"vil": 0.650, "vm": 0.740, "vih": 0.880}}
    result = {cell: given[cell] for cell in order}
    assert worst(result) == {"vil": 0.650, "vih": 0.880, "from": {"vil": "inv_2", "vih": "inv_2"}}


def test_worst_of_the_measured_cells(measured):
    for name, result in measured.items():
        w = worst(result)
        assert w["vil"] == min(t["vil"] for t in result.values())
        assert w["vih"] == max(t["vih"] for t in result.values())
        print(f"{name} worst: VIL {w['vil']:.4f} V ({w['from']['vil']}), VIH {w['vih']:.4f} V ({w['from']['vih']})")


def test_missing_cdl_fails(tmp_path):
    with pytest.raises(CircuitError, match="no schematic"):
        thresholds(CORNERS[TT], ("inv_1", "inv_9"), str(tmp_path))


@pytest.mark.parametrize("text, error", [
    ("* inv_1: cut short\n.subckt inv_1 A Y VGND VNB VPB VPWR\n"
     "XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n", "no .ends"),
    ("* inv_1: garbled\n.subckt inv_1 A Y VGND VNB VPB VPWR\nXMN0 Y A VGND \x00\x7f\n.ends inv_1\n", "a device needs"),
    ("* inv_1: pins reordered\n.subckt inv_1 Y A VGND VNB VPB VPWR\n.ends inv_1\n", "pins"),
    ("", "no .subckt"),
])
def test_garbled_cdl_fails(tmp_path, text, error):
    (tmp_path / "inv_1.cdl").write_text(text)
    with pytest.raises(CircuitError, match=error):
        thresholds(CORNERS[TT], ("inv_1",), str(tmp_path / "run"), folder=str(tmp_path))


def test_flat_curve_fails_its_measure(tmp_path):
    # Tie the output to VGND through 1 Ohm: the gain never reaches -1.
    circs = schematics(["inv_2"])
    flat = deck(CORNERS[TT], circs, extra="* output tied flat\nrflat y_inv_2 vgnd 1")
    print("flat inv_2: expecting the gain measures to fail")
    with pytest.raises(SpiceError, match="measure|no figure"):
        run(flat, str(tmp_path), expect=names(circs))


@pytest.mark.parametrize("count", [0, 1, 3, 4])
def test_other_than_two_unity_gain_points_fails(count):
    figures = {"vil_inv_1": 0.70, "vm_inv_1": 0.80, "vih_inv_1": 0.88, "crossings_inv_1": float(count)}
    with pytest.raises(SpiceError, match="unity-gain points"):
        judge(figures, ["inv_1"], 1.8)


def test_thresholds_out_of_order_fail():
    figures = {"vil_inv_1": 0.88, "vm_inv_1": 0.80, "vih_inv_1": 0.70, "crossings_inv_1": 2.0}
    with pytest.raises(SpiceError, match="out of order"):
        judge(figures, ["inv_1"], 1.8)
