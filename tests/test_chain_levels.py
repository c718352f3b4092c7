"""FA_GDI_1 chain levels bench tests."""
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from magtrack.spice import SpiceError
from magtrack.study import chain_levels as bench
from magtrack.study import corners

CORNERS = corners()
TT = next(c for c in CORNERS if c["process"] == "tt")
ROW_MIN_MV = 0.0          # fa_chain_margin_tt and fa_chain_cin: at least 0 mV

# Stand-in receivers: tanh transfer curves, whose unity-gain points lie at VM -/+ WIDTH * acosh(sqrt(vdd / 2 WIDTH)).
# inv_1 sits lower, so it sets VIL and inv_2 sets VIH: the bench must take the worse of the two.
WIDTH = 0.1
VM = {"inv_1": 0.85, "mt_dense__inv_2": 0.95}


def _unity(vm, vdd):
    reach = WIDTH * math.acosh(math.sqrt(vdd / (2 * WIDTH)))
    return vm - reach, vm + reach


VIL = _unity(VM["inv_1"], TT["vdd"])[0]
VIH = _unity(VM["mt_dense__inv_2"], TT["vdd"])[1]
DRIVE = bench.CIN_DRIVE_LOW1["mt_dense"][0] * TT["vdd"] + bench.CIN_DRIVE_LOW1["mt_dense"][1]


def _count(a, b, cin):
    return f"((v({a},VGND) > half) + (v({b},VGND) > half) + (v({cin},VGND) > half))"


def _adder(name, zero, one):
    # Draw an ideal full adder whose 0 and 1 sit at the given levels.
    n = _count("A", "B", "CIN")
    return [f".subckt {name} A B CIN SUM COUT VGND VNB VPB VPWR",
            f"bsum SUM VGND v = ({n} == 1 || {n} == 3) ? {one} : {zero}",
            f"bcout COUT VGND v = ({n} >= 2) ? {one} : {zero}",
            f".ends {name}"]


def _stand_in(tmp_path, zero=0.0, one=None):
    """Ideal cells in place of the chain: fa_gdi_1 at the rails, fa_weak at ZERO and ONE."""
    lines = ["* stand-in cells", ".param half = {vdd / 2}"]
    for cell, vm in VM.items():
        lines += [f".subckt {cell} A Y VGND VNB VPB VPWR",
                  f"b1 Y VGND v = v(VPWR,VGND) / 2 * (1 - tanh((v(A,VGND) - {vm}) / {WIDTH}))",
                  f".ends {cell}"]
    lines += _adder(bench.FA, "0", "v(VPWR,VGND)")
    lines += _adder("fa_weak", f"{zero:.6f}", f"{one:.6f}" if one is not None else "v(VPWR,VGND)")
    path = tmp_path / "stand_in.spice"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def _bench_on_stand_in(weak_stage=None, edit=None):
    # Take the bench's inv_1 out (the stand-in defines it), and weaken one stage's adder.
    text = re.sub(r"(?s)\.subckt inv_1 .*?\.ends inv_1\n", "", bench.read_bench())
    if weak_stage is not None:
        text = re.sub(rf"(?m)^(xfa{weak_stage} .*) {bench.FA}$", r"\1 fa_weak", text)
    if edit:
        old, new = edit
        assert old in text
        text = text.replace(old, new)
    return text


def _run_stand_in(tmp_path, weak_stage=None, zero=0.0, one=None, edit=None):
    netlist = _stand_in(tmp_path, zero, one)
    found = bench.levels(TT, str(tmp_path / "run"), bench=_bench_on_stand_in(weak_stage, edit), netlist=netlist,
                         models=False)
    print(f"stand-in, weak stage {weak_stage}: VIL {found['vil_v']:.5f} V, VIH {found['vih_v']:.5f} V, "
          f"margin_low_mv {found['margin_low_mv']:.3f}, margin_high_mv {found['margin_high_mv']:.3f}, "
          f"margin_mv {found['margin_mv']:.3f}, cin_drive_margin_mv {found['cin_drive_margin_mv']:.3f}")
    return found


# ---- the bench file

def test_bench_is_the_generators():
    assert bench.read_bench() == bench.deck(), "run python3 -m magtrack.study.chain_levels --write"


@pytest.mark.parametrize("library", bench.LIBRARIES)
def test_each_librarys_bench_is_the_generators(library):
    path = bench.bench_path(library)
    print(f"{library}: {os.path.relpath(path, bench.ROOT)}")
    assert bench.read_bench(path) == bench.deck(library=library), f"run {bench.write_command(library)}"


def test_mt_12t_bench_differs_in_cell_names_and_cin_drive_only():
    # Rename mt_12t's cells to mt_dense's: the two decks then differ only in the write command and CIN's drive.
    dense = bench.read_bench()
    twelve = bench.read_bench(bench.bench_path("mt_12t")).replace("mt_12t__", "mt_dense__")
    twelve = twelve.replace(bench.write_command("mt_12t"), bench.write_command())
    twelve = twelve.replace("signoff/mt_12t.toml", "signoff/mt_dense.toml")
    slope, offset = bench.CIN_DRIVE_LOW1["mt_12t"]
    dense_slope, dense_offset = bench.CIN_DRIVE_LOW1["mt_dense"]
    twelve = twelve.replace(f"{slope:g} * vdd", f"{dense_slope:g} * vdd")
    twelve = twelve.replace(f"- {-offset:g}", f"- {-dense_offset:g}")
    print(f"mt_12t bench: {len(twelve.splitlines())} lines")
    assert twelve == dense


def test_unknown_library_has_no_bench():
    with pytest.raises(bench.BenchError, match="no chain levels bench for mt_9t"):
        bench.bench_path("mt_9t")


def test_bench_keeps_inv_1_as_its_schematic():
    text = bench.read_bench()
    block = re.search(r"(?s)^\.subckt inv_1 .*?^\.ends inv_1$", text, re.M).group(0)
    with open(os.path.join(bench.ROOT, "circuits", "inv_1.cdl")) as fh:
        schematic = [line for line in fh.read().splitlines() if line and not line.startswith("*")]
    assert block.splitlines() == schematic


def test_bench_runs_the_carries_across_the_chain():
    text = bench.read_bench()
    for name in ("prop", "gen1", "kill1"):
        assert f"\n* {name}: " in text
    assert len(re.findall(r"(?m)^tran ", text)) == len(bench.EXPERIMENTS)


def test_study_levels_read_from_the_report():
    study = bench.study_levels()
    assert sorted(study) == sorted(c["name"] for c in CORNERS)
    ss = next(c["name"] for c in CORNERS if c["process"] == "ss")
    assert study[ss][(6, "COUT", 1)] == pytest.approx(1.126)
    assert study[ss][(6, "CIN", 1)] == pytest.approx(1.207)


# ---- the bench's arithmetic, on ideal cells

def test_stand_in_thresholds_and_full_swing(tmp_path):
    found = _run_stand_in(tmp_path)
    assert found["vil_v"] == pytest.approx(VIL, abs=1e-4)
    assert found["vih_v"] == pytest.approx(VIH, abs=1e-4)
    assert found["margin_low_mv"] == pytest.approx(1000 * VIL, abs=0.1)
    assert found["margin_high_mv"] == pytest.approx(1000 * (TT["vdd"] - VIH), abs=0.1)
    assert found["cin_drive_margin_mv"] == pytest.approx(1000 * (TT["vdd"] - DRIVE), abs=0.1)


@pytest.mark.parametrize("stage", [1, bench.M])
@pytest.mark.parametrize("side", ["low", "high"])
def test_one_stage_1mv_short_fails(tmp_path, stage, side):
    # Set one stage's 0 at VIL + 1 mV, or its 1 at VIH - 1 mV; first stage or last, either side must fail.
    if side == "low":
        found = _run_stand_in(tmp_path, stage, zero=VIL + 0.001)
    else:
        found = _run_stand_in(tmp_path, stage, one=VIH - 0.001)
    assert found[f"margin_{side}_mv"] == pytest.approx(-1.0, abs=0.1)
    assert found["margin_mv"] == pytest.approx(-1.0, abs=0.1)
    assert found["margin_mv"] < ROW_MIN_MV


def test_cin_1mv_under_its_drive_fails(tmp_path):
    # Set stage 5's 1 at the stated drive less 1 mV: stage 6's CIN reads it.
    found = _run_stand_in(tmp_path, bench.M - 1, one=DRIVE - 0.001)
    assert found["cin_lowest_v"] == pytest.approx(DRIVE - 0.001, abs=1e-6)
    assert found["cin_drive_margin_mv"] == pytest.approx(-1.0, abs=0.01)
    assert found["cin_drive_margin_mv"] < ROW_MIN_MV


@pytest.mark.parametrize("edit", [
    ("x_prop_1 when v(c0)=$&half_v cross=1", "x_prop_1 when v(c0)=$&half_v cross=9"),   # never crosses
    ("let t_at = x_kill6_2 + 7e-9", "let t_at = x_kill6_2 + 50e-9"),                   # past the run's end
], ids=["crossing", "sample"])
def test_failed_measure_fails_the_run(tmp_path, edit):
    with pytest.raises(SpiceError):
        _run_stand_in(tmp_path, edit=edit)


# ---- the schematic chain against the study

def test_schematic_levels_agree_with_the_study(tmp_path):
    study = bench.study_levels()

    # Run both corners side by side, one ngspice process each.
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        results = list(pool.map(lambda c: bench.levels(c, str(tmp_path / c["name"]),
                                                        bench=bench.deck(settle_ns=bench.STUDY_SETTLE_NS)),
                                CORNERS))
    for corner, found in zip(CORNERS, results):
        rows = bench.comparison(found, study[corner["name"]])
        bench.print_comparison(corner["name"], rows)
        print(f"  margin_mv {found['margin_mv']:.1f}, cin_drive_margin_mv {found['cin_drive_margin_mv']:.3f}, "
              f"one run {found['seconds']:.1f} s")
        assert max(abs(row["apart_mv"]) for row in rows) <= bench.AGREE_MV


def test_levels_are_the_reports_and_the_benchs():
    # Hold SUM and COUT to the study's report, CIN's drive to this bench's constant.
    import tomllib

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    report = open(os.path.join(root, "reports", "fa_topology.md")).read()
    line = re.search(r"^levels = (.*)$", report, re.M).group(1)
    with open(os.path.join(root, "signoff", "mt_dense.toml"), "rb") as fh:
        config = tomllib.load(fh)
    cell = next(c for c in config["cell"] if c["name"] == "mt_dense__fa_gdi_1")
    stated = tomllib.loads(f"levels = {line}")["levels"]
    print("report:", stated, "configuration:", cell["levels"])
    assert cell["levels"]["SUM"] == stated["SUM"] and cell["levels"]["COUT"] == stated["COUT"]
    slope, offset = bench.CIN_DRIVE_LOW1["mt_dense"]
    assert cell["levels"]["CIN"][1] == f"{slope:.3f} * vdd - {-offset:.3f}"
    assert cell["step_ns"] == bench.SETTLE_NS


def test_mt_12t_states_its_own_cin_drive():
    import tomllib

    # check the retargeted library's CIN 1 against its own chain's drive
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(root, "signoff", "mt_12t.toml"), "rb") as fh:
        config = tomllib.load(fh)
    cell = next(c for c in config["cell"] if c["name"] == "mt_12t__fa_gdi_1")
    slope, offset = bench.CIN_DRIVE_LOW1["mt_12t"]
    print("mt_12t CIN levels:", cell["levels"]["CIN"])
    assert cell["levels"]["CIN"][1] == f"{slope:.3f} * vdd - {-offset:.3f}"
    assert f"{slope:g} * vdd - {-offset:g}" in bench.deck(library="mt_12t")
