"""FA topology report tests."""
import pytest

from magtrack.study import fa_report as rep
from magtrack.study.fa_topology import M_MAX, SETTLE_NS, StudyError

CORNERS = [{"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25},
           {"name": "ss_100C_1v60", "process": "ss", "vdd": 1.6, "temp": 100}]
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
# The shape that magtrack.study.thresholds writes under "corners".
THRESHOLDS = {TT: {"process": "tt", "vdd": 1.8, "temp": 25,
                   "cells": {"inv_2": {"vil": 0.696, "vm": 0.797, "vih": 0.876}},
                   "worst": {"vil": 0.696, "vih": 0.876, "from": {"vil": "inv_2", "vih": "inv_2"}}},
              SS: {"process": "ss", "vdd": 1.6, "temp": 100,
                   "cells": {"inv_2": {"vil": 0.654, "vm": 0.733, "vih": 0.798}},
                   "worst": {"vil": 0.654, "vih": 0.798, "from": {"vil": "inv_2", "vih": "inv_2"}}}}


def _rows(margin, vdd, cin_low=0.0):
    """Chain and walk rows whose margin is MARGIN(m, settle) in mV."""
    rows = []
    for m in range(1, M_MAX + 1):
        for settle in SETTLE_NS:
            for stage in range(1, m + 1):
                for port, expected in (("CIN", 1), ("SUM", 0), ("COUT", 1), ("CIN", 0)):
                    volts = vdd - 0.05 if expected else (cin_low if port == "CIN" else 0.02)
                    rows.append({"figure": "f", "m": m, "experiment": "prop", "edge": 1, "settle_ns": settle,
                                 "stage": stage, "port": port, "expected": expected, "volts": volts,
                                 "margin_mv": margin(m, settle)})
    for settle in SETTLE_NS:
        for port, expected in (("SUM", 0), ("COUT", 1)):
            rows.append({"figure": "w", "m": 0, "experiment": "walk0", "edge": 0, "settle_ns": settle,
                         "stage": 1, "port": port, "expected": expected, "volts": vdd - 0.05 if expected else 0.02,
                         "margin_mv": 100.0})
    return rows


def _result(name, corner, margin, transistors=20, energy=10.0):
    vdd = 1.8 if corner == TT else 1.6
    return {"candidate": name, "corner": corner, "transistors": transistors, "rows": _rows(margin, vdd),
            "seconds": 1.0, "seed": None, "chain_delays": {},
            "walk": {"energy_fj_mean": energy, "energy_fj_max": energy, "cap_a_ff": 3.0, "cap_cin_ff": 2.0,
                     "delays": {"cin_cout": [1e-10], "a_sum": [2e-10]}}}


def _sample(offset, moving=0.0):
    """A sample with a rail-level margin and a margin that moves by MOVING."""
    rows = []
    for s in SETTLE_NS:
        for figure, margin in (("rail", 300.0 + offset), ("moving", 500.0 + moving)):
            rows.append({"figure": figure, "m": 6, "experiment": "prop", "edge": 1, "settle_ns": s, "stage": 6,
                         "port": "COUT", "expected": 1, "volts": 1.0, "margin_mv": margin})
    return {"rows": rows}


# ---- levels as expressions in vdd

@pytest.mark.parametrize("side", ["below", "above"])
def test_linear_bound_strict_at_both_corners(side):
    points = {TT: (1.8, 0.6959), SS: (1.6, 0.6545)}
    expression = rep.linear_bound(points, side)
    print(side, expression)
    for vdd, volts in points.values():
        value = rep.evaluate(expression, vdd)
        assert (value <= volts) if side == "below" else (value >= volts)
        assert abs(value - volts) < 0.002


def test_linear_bound_order_of_corners_does_not_matter():
    one = rep.linear_bound({TT: (1.8, 0.8757), SS: (1.6, 0.7975)}, "above")
    two = rep.linear_bound({SS: (1.6, 0.7975), TT: (1.8, 0.8757)}, "above")
    assert one == two


def test_linear_bound_needs_two_supplies():
    with pytest.raises(StudyError):
        rep.linear_bound({TT: (1.8, 0.7), SS: (1.8, 0.6)}, "below")


# ---- largest m and the choice

def test_largest_m_stops_at_the_first_failing_chain():
    by_corner = {TT: _result("x", TT, lambda m, s: 10.0),
                 SS: _result("x", SS, lambda m, s: -1.0 if m == 3 else 10.0)}
    assert rep.largest_m(by_corner, 5.0, {TT: 0.0, SS: 0.0}) == 2
    swapped = {SS: by_corner[SS], TT: by_corner[TT]}
    assert rep.largest_m(swapped, 5.0, {TT: 0.0, SS: 0.0}) == 2


def test_largest_m_with_guard_band_just_missed():
    by_corner = {SS: _result("x", SS, lambda m, s: 29.9 if m == 6 else 40.0)}
    assert rep.largest_m(by_corner, 5.0, {SS: 30.0}) == 5
    assert rep.largest_m(by_corner, 5.0, {SS: 29.9}) == 6


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_choose_takes_the_least_settling_time(order):
    made = {"fast": lambda m, s: 10.0 if s >= 2.0 else -5.0, "slow": lambda m, s: 10.0 if s >= 5.0 else -5.0}
    nominal = {name: {TT: _result(name, TT, made[name], transistors=30 if name == "fast" else 10),
                      SS: _result(name, SS, made[name])} for name in order}
    assert rep.choose(nominal, TT, SS) == ("fast", 2.0)


@pytest.mark.parametrize("order", [("big", "small"), ("small", "big")])
def test_choose_breaks_ties_on_transistors(order):
    nominal = {name: {TT: _result(name, TT, lambda m, s: 10.0, transistors=20 if name == "big" else 18),
                      SS: _result(name, SS, lambda m, s: 10.0)} for name in order}
    assert rep.choose(nominal, TT, SS)[0] == "small"


def test_choose_with_no_candidate_fails():
    nominal = {"bad": {TT: _result("bad", TT, lambda m, s: -1.0), SS: _result("bad", SS, lambda m, s: -1.0)}}
    with pytest.raises(StudyError, match="no candidate"):
        rep.choose(nominal, TT, SS)


def test_sigma_needs_two_samples():
    with pytest.raises(StudyError):
        rep.sigma_by_settle([_sample(0)])


def test_sigma_of_worst_margins():
    sigma = rep.sigma_by_settle([_sample(0), _sample(10)])
    assert sigma[5.0]["sigma_mv"] == pytest.approx(7.0711, rel=1e-3)
    assert sigma[5.0]["least_mv"] == 300.0


@pytest.mark.parametrize("order", [(0, 40), (40, 0)])
def test_sigma_takes_the_margin_that_spreads_most(order):
    # The worst margin sits on a rail and never moves; the guard band must come from the moving one.
    samples = [_sample(0, moving=x) for x in order]
    sigma = rep.sigma_by_settle(samples)
    assert sigma[5.0]["sigma_mv"] == pytest.approx(28.284, rel=1e-3)
    assert sigma[5.0]["where"]["figure"] == "moving"
    assert sigma[5.0]["least_mv"] == 300.0


def test_sigma_needs_every_margin_in_every_sample():
    samples = [_sample(0), _sample(5)]
    samples[1]["rows"] = [r for r in samples[1]["rows"] if r["figure"] != "moving"]
    with pytest.raises(StudyError, match="samples"):
        rep.sigma_by_settle(samples)


# ---- slew thresholds

@pytest.mark.parametrize("high0, low1, pair", [(0.1, 1.7, (20, 80)), (0.3, 1.5, (30, 70)),
                                               (0.55, 1.2, (40, 60))])
def test_slew_thresholds(high0, low1, pair):
    floors = {TT: {"highest_0": high0, "lowest_1": low1, "vdd": 1.8}}
    assert rep.slew_thresholds(floors) == pair


def test_slew_thresholds_take_the_worse_corner():
    floors = {TT: {"highest_0": 0.05, "lowest_1": 1.75, "vdd": 1.8},
              SS: {"highest_0": 0.30, "lowest_1": 1.55, "vdd": 1.6}}
    assert rep.slew_thresholds(floors) == (30, 70)


def test_no_slew_thresholds_fit():
    with pytest.raises(StudyError):
        rep.slew_thresholds({TT: {"highest_0": 0.8, "lowest_1": 1.0, "vdd": 1.8}})


# ---- whole analysis

def test_analysis_and_report():
    nominal = {name: {TT: _result(name, TT, lambda m, s: 100.0, transistors=n),
                      SS: _result(name, SS, lambda m, s: 100.0 if s >= 2.0 else 10.0, transistors=n)}
               for name, n in (("tg_carry", 20), ("gdi_paper", 10))}
    nominal["gdi_paper"][SS] = _result("gdi_paper", SS, lambda m, s: -200.0, transistors=10)
    samples = [_sample(x) for x in (0, 5, 10)]
    analysis = rep.analyse(nominal, samples, THRESHOLDS, CORNERS)
    assert analysis["chosen"] == "tg_carry"
    assert analysis["settle_ns"] == 2.0
    assert analysis["guard_band_mv"] == pytest.approx(15.0)
    text = rep.report(analysis, "python3 -m magtrack.study.fa_topology", "abc123",
                      {"tg_carry": "transmission gates", "gdi_paper": "the paper's cell"})
    print(text)
    assert "**tg_carry**" in text and "gdi_paper" in text
    assert rep.evaluate(analysis["levels"]["output_0"], 1.6) <= 0.654
    assert rep.evaluate(analysis["levels"]["output_1"], 1.8) >= 0.876
