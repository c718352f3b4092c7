"""Passed-one level tests."""
import os
from concurrent.futures import ThreadPoolExecutor

import pytest

from magtrack.spice import MODELS, corner_header, run
from magtrack.study import corners
from magtrack.study.passlevel import (charging_level, full_threshold, model_parameters, passed_one,
                                      passed_one_at, surface_potential, threshold)

CORNERS = {c["name"]: c for c in corners()}
TT, SS = "tt_025C_1v80", "ss_100C_1v60"
W_UM, L_UM = 0.65, 0.15
LOAD_FF = 6
SAMPLE_NS = 20
DC_NA = 1
TOLERANCE = 50e-3
VTH_TOLERANCE = 1e-3
TRANSISTOR = "m.xm1.msky130_fd_pr__nfet_01v8"


def deck(corner: dict) -> str:
    """nfet_01v8 passing a 1 into 6 fF from 0 V, and the same device drawing 1 nA."""
    return f"""* nfet_01v8 W {W_UM} L {L_UM} passing a 1 at {corner['name']}
{corner_header(corner['process'], corner['vdd'], corner['temp']).rstrip()}

* supply, ideal
vvdd vdd 0 {{vdd}}

* pass device: drain and gate at vdd, source into {LOAD_FF} fF from 0 V
XM1 out vdd vdd 0 sky130_fd_pr__nfet_01v8 w={W_UM} l={L_UM}
cload out 0 {LOAD_FF}f
.ic v(out)=0

* the same device drawing {DC_NA} nA, for the DC level
XM2 out_dc vdd vdd 0 sky130_fd_pr__nfet_01v8 w={W_UM} l={L_UM}
idc out_dc 0 {DC_NA}n

.save v(out) v(out_dc) @{TRANSISTOR}[vth] @{TRANSISTOR}[id]
.tran 10p {SAMPLE_NS}n
.meas tran level_sample find v(out) at={SAMPLE_NS}n
.meas tran vth_sample find @{TRANSISTOR}[vth] at={SAMPLE_NS}n
.meas tran id_sample find @{TRANSISTOR}[id] at={SAMPLE_NS}n

* Sweep the DC from .control: batch ngspice measures only the transient when the
* deck holds both, and quit keeps it from running the transient a second time.
.control
run
dc idc {DC_NA}n {2 * DC_NA}n {DC_NA}n
meas dc level_dc find v(out_dc) at={DC_NA}n
quit
.endc

.end
"""


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    # Run each corner once for the whole module, side by side: the models take 9 s to load.
    root = tmp_path_factory.mktemp("passlevel")
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(run, deck(corner), str(root / name), ["level_dc"])
                for name, corner in CORNERS.items()}
        results = {name: job.result() for name, job in jobs.items()}
    for name, r in results.items():
        print(f"{name}: out {r['level_sample']:.4f} V at {SAMPLE_NS} ns (model Vth {r['vth_sample']:.4f} V, "
              f"{r['id_sample'] * 1e9:.1f} nA), {r['level_dc']:.4f} V at {DC_NA} nA DC")
    return results


@pytest.fixture(scope="module")
def calculated():
    # Take each corner's bin and solve the level.
    found = {}
    for name, corner in CORNERS.items():
        params = model_parameters(corner["process"], W_UM, L_UM)
        level = passed_one(corner["vdd"], corner["temp"], params)
        found[name] = (params, level)
        print(f"{name}: {params['bin']} (L {params['lmin'] * 1e6:g}-{params['lmax'] * 1e6:g} um, "
              f"W {params['wmin'] * 1e6:g}-{params['wmax'] * 1e6:g} um), "
              f"Leff {params['leff'] * 1e6:.4f} um, Weff {params['weff'] * 1e6:.4f} um")
        print(f"  vth0 {params['vth0']:.4f} + delvto {params['delvto']:.4f} V, k1 {params['k1']:.4f}, "
              f"k2 {params['k2']:.4f}, ndep {params['ndep']:.3g}, phin {params['phin']:g}, "
              f"toxe {params['toxe']:.4g}, kt1 {params['kt1']:.4f}, kt2 {params['kt2']:.4f}, "
              f"tnom {params['tnom']:g} C, PHIs {surface_potential(params):.4f} V")
        print(f"  Vth(0) {threshold(0.0, corner['temp'], params):.4f} V, "
              f"Vth({level:.3f}) {threshold(level, corner['temp'], params):.4f} V, passed 1 {level:.4f} V")
    return found


@pytest.mark.parametrize("name", [
    pytest.param(TT, marks=pytest.mark.xfail(strict=True, reason=(
        "out at 20 ns is 106 mV above VDD - Vth(Vsb) at tt_025C_1v80 (101 mV at ss_100C_1v60): "
        "the long-channel level leaves out the subthreshold charging (about 10 nA into 6 fF at 20 ns) "
        "and the short- and narrow-channel terms of Vth; passed_one_at takes in both"))),
    pytest.param(SS, marks=pytest.mark.xfail(strict=True, reason=(
        "out at 20 ns is 101 mV above VDD - Vth(Vsb) at ss_100C_1v60: the device still conducts "
        "below threshold (about 13 nA into 6 fF), and the long-channel Vth leaves out the pocket "
        "and narrow-width terms"))),
])
def test_calculated_level_matches_the_measured_level(measured, calculated, name):
    corner, (params, level) = CORNERS[name], calculated[name]
    sample, dc = measured[name]["level_sample"], measured[name]["level_dc"]
    print(f"{name}: VDD - Vth(Vsb) {level:.4f} V, out at {SAMPLE_NS} ns {sample:.4f} V "
          f"({(sample - level) * 1e3:+.1f} mV), DC at {DC_NA} nA {dc:.4f} V ({(dc - level) * 1e3:+.1f} mV)")
    print(f"  at Vsb {sample:.4f} V: long-channel Vth {threshold(sample, corner['temp'], params):.4f} V, "
          f"model Vth {measured[name]['vth_sample']:.4f} V")
    assert abs(sample - level) <= TOLERANCE


@pytest.mark.parametrize("name", [TT, SS])
def test_the_sample_is_still_below_the_1na_level(measured, name):
    # Check the 20 ns sample still charges: the device carries more than 1 nA then.
    assert measured[name]["level_sample"] < measured[name]["level_dc"]


@pytest.mark.parametrize("name", [TT, SS])
def test_solver_returns_a_fixed_point(calculated, name):
    corner = CORNERS[name]
    params, level = calculated[name]
    again = corner["vdd"] - threshold(level, corner["temp"], params)
    print(f"{name}: Vout {level:.6f} V, VDD - Vth(Vout) {again:.6f} V")
    assert abs(again - level) <= 1e-3


# ---------------------------------------------------------------- charging level

def within(calculated: float, measured: float, tolerance: float = TOLERANCE) -> bool:
    """True when two levels in volts differ by no more than TOLERANCE."""
    return abs(calculated - measured) <= tolerance


@pytest.fixture(scope="module")
def charged():
    # Solve each corner's level at 20 ns from its bin's parameters, the time and the load alone.
    found = {}
    for name, corner in CORNERS.items():
        params = model_parameters(corner["process"], W_UM, L_UM)
        time, load, vdd = SAMPLE_NS * 1e-9, LOAD_FF * 1e-15, corner["vdd"]
        level = passed_one_at(time, load, vdd, corner["temp"], params)
        parts = charging_level(level, time, load, vdd, corner["temp"], params)
        terms = full_threshold(level, vdd - level, corner["temp"], params)
        found[name] = (params, level)
        print(f"{name}: {params['bin']}, Leff {params['leff'] * 1e6:.4f} um, "
              f"Weff {params['weff'] * 1e6:.4f} um")
        print("  " + ", ".join(f"{key} {params[key]:.4g}" for key in (
            "vth0", "delvto", "k1", "k2", "lpe0", "lpeb", "k3", "k3b", "w0", "dvt0", "dvt0w", "dvt1w",
            "dvt2w", "eta0", "etab", "dsub", "kt1", "kt2", "nfactor", "cdscd", "voff", "voffl", "u0", "ua",
            "ub", "uc", "ute", "vsat", "at", "a0", "keta", "a2", "pclm", "pdiblc1", "pdiblc2", "pdiblcb",
            "drout")))
        print("  Vth " + ", ".join(f"{key} {terms[key]:+.4f}" for key in (
            "vth0", "body", "pocket", "short", "narrow_short", "narrow", "temperature", "dibl"))
              + f" = {terms['vth']:.4f} V at Vsb {level:.4f} V, Vds {vdd - level:.4f} V")
        print(f"  n {parts['n']:.4f}, vT {parts['vtm'] * 1e3:.3f} mV, VOFF' {parts['voff']:.4f} V, "
              f"ueff {parts['ueff'] * 1e4:.1f} cm^2/Vs, Coxeff {parts['coxeff'] * 1e3:.3f} fF/um^2, "
              f"Abulk {parts['abulk']:.4f}, Vdsat {parts['vdsat'] * 1e3:.2f} mV, "
              f"Vdseff {parts['vdseff'] * 1e3:.2f} mV")
        print(f"  output factors DIBL {parts['dibl']:.4f}, CLM {parts['clm']:.4f}, SCBE {parts['scbe']:.4f}; "
              f"I_T {parts['prefactor'] * 1e6:.3f} uA, m {parts['slope']:.4f}, "
              f"Vgs - Vth {parts['vgst']:+.4f} V, level {level:.4f} V")
    return found


@pytest.mark.parametrize("name", [TT, SS])
def test_charging_level_matches_the_measured_level(measured, charged, name):
    level, sample = charged[name][1], measured[name]["level_sample"]
    print(f"{name}: calculated {level:.4f} V, out at {SAMPLE_NS} ns {sample:.4f} V "
          f"({(level - sample) * 1e3:+.1f} mV, bound {TOLERANCE * 1e3:.0f} mV)")
    assert within(level, sample)


@pytest.mark.parametrize("name", [TT, SS])
def test_full_threshold_matches_the_model_vth(measured, charged, name):
    # Take BSIM4's threshold at the sample's own bias and compare it with the model's.
    corner, params = CORNERS[name], charged[name][0]
    sample = measured[name]["level_sample"]
    calculated = full_threshold(sample, corner["vdd"] - sample, corner["temp"], params)["vth"]
    model = measured[name]["vth_sample"]
    print(f"{name}: at Vsb {sample:.4f} V full Vth {calculated:.5f} V, model Vth {model:.5f} V "
          f"({(calculated - model) * 1e3:+.2f} mV)")
    assert within(calculated, model, VTH_TOLERANCE)


@pytest.mark.parametrize("name", [TT, SS])
def test_charging_solver_returns_a_fixed_point(charged, name):
    corner = CORNERS[name]
    params, level = charged[name]
    again = charging_level(level, SAMPLE_NS * 1e-9, LOAD_FF * 1e-15, corner["vdd"], corner["temp"],
                           params)["level"]
    print(f"{name}: V {level:.9f} V, level(V) {again:.9f} V")
    assert abs(again - level) <= 1e-6


def test_within_takes_49_9_mv_and_refuses_50_1_mv():
    # Check the bound at 0.1 mV either side of 50 mV, both signs.
    for difference, expected in ((49.9e-3, True), (50.1e-3, False)):
        for sign in (1, -1):
            found = within(1.0 + sign * difference, 1.0)
            print(f"difference {sign * difference * 1e3:+.1f} mV: within {found}")
            assert found is expected


def test_level_before_subthreshold_fails(charged):
    # Ask for the level at 1 ps, before the source has come near VDD - Vth.
    corner, params = CORNERS[TT], charged[TT][0]
    with pytest.raises(ValueError, match="not in subthreshold") as exc:
        passed_one_at(1e-12, LOAD_FF * 1e-15, corner["vdd"], corner["temp"], params)
    print(exc.value)


def test_card_with_dits_fails(charged):
    # Set PDITS, which the calculation leaves out.
    corner, params = CORNERS[TT], dict(charged[TT][0], pdits=0.1)
    with pytest.raises(ValueError, match="DITS") as exc:
        passed_one_at(SAMPLE_NS * 1e-9, LOAD_FF * 1e-15, corner["vdd"], corner["temp"], params)
    print(exc.value)


def test_card_missing_a_full_parameter_fails(charged):
    # Drop DSUB from the bin's parameters.
    corner = CORNERS[TT]
    params = {key: value for key, value in charged[TT][0].items() if key != "dsub"}
    with pytest.raises(ValueError, match="gives no dsub") as exc:
        passed_one_at(SAMPLE_NS * 1e-9, LOAD_FF * 1e-15, corner["vdd"], corner["temp"], params)
    print(exc.value)


def test_w_below_the_smallest_bin_fails():
    with pytest.raises(ValueError, match="0 bins") as exc:
        model_parameters("tt", 0.30, 0.15)
    print(exc.value)


def test_l_below_the_smallest_bin_fails():
    with pytest.raises(ValueError, match="0 bins") as exc:
        model_parameters("tt", 0.65, 0.10)
    print(exc.value)


def test_missing_model_file_fails(tmp_path):
    # Point a corner section at a model file that is not there.
    library = tmp_path / "sky130.lib.spice"
    library.write_text(".lib tt\n.include continuous/parameters_fet_tt.spice\n"
                       ".include continuous/models_global.spice\n.include continuous/models_fet.spice\n.endl tt\n")
    with pytest.raises(ValueError, match="no such model file") as exc:
        model_parameters("tt", W_UM, L_UM, library=str(library))
    print(exc.value)


def test_missing_library_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ValueError, match="no such model file") as exc:
        model_parameters("tt", W_UM, L_UM)
    print(exc.value)


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="no section .lib nosuch") as exc:
        model_parameters("nosuch", W_UM, L_UM)
    print(exc.value)


def test_expression_that_cannot_be_evaluated_fails(tmp_path):
    # Give the corner's nfet_01v8 offset a name that nothing defines.
    folder = os.path.join(os.path.dirname(os.path.expandvars(MODELS)), "continuous")
    (tmp_path / "parameters_fet_tt.spice").write_text(
        ".param corner_factor=1\n.param sw_vth0_sky130_fd_pr__nfet_01v8 = {nosuch_offset*2}\n")
    library = tmp_path / "sky130.lib.spice"
    library.write_text(f".lib tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param mismatch_factor=1\n"
                       f".include {tmp_path}/parameters_fet_tt.spice\n"
                       f".include {folder}/models_global.spice\n.include {folder}/models_fet.spice\n.endl tt\n")
    with pytest.raises(ValueError, match="no parameter nosuch_offset") as exc:
        model_parameters("tt", W_UM, L_UM, library=str(library))
    print(exc.value)
