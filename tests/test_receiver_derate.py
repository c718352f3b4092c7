"""Receiver derate bench tests."""
import os
import re
import shutil
import subprocess
import sys

import pytest

from magtrack.liberty_read import Table, read_liberty
from magtrack.spice import MODELS, SpiceError, parse_figures
from magtrack.study import ROOT, corners
from magtrack.study import receiver_derate as rd

LIBRARY = "mt_dense"
TT = next(c for c in corners() if c["process"] == "tt")


def _case(kind, sim_ps, table_ps, receiver):
    arc = rd.Arc(kind, receiver, "c1", f"{receiver}_y", "Y", "A", True)
    return rd.Case(kind, "a", "rise", arc, sim_ps, 0.1, 0.002, "fall", table_ps)


# ---------------------------------------------------------------- ratios and derates

def test_worst_picks_the_greatest_ratio_in_either_order():
    small, large = _case("inv_2", 110.0, 100.0, "small"), _case("inv_2", 150.0, 100.0, "large")
    for order in ([small, large], [large, small]):
        chosen = rd.worst(order)
        print(f"order {[c.arc.receiver for c in order]}: worst {chosen.arc.receiver}, ratio {chosen.ratio:.2f}")
        assert chosen.arc.receiver == "large"


def test_each_kind_takes_its_own_worst():
    found = [_case("inv_2", 120.0, 100.0, "a"), _case("inv_1", 300.0, 100.0, "b"),
             _case("inv_2", 130.0, 100.0, "c"), _case("inv_1", 200.0, 100.0, "d"),
             _case("fa_gdi_1_cin", 90.0, 100.0, "e"), _case("fa_gdi_1_cin", 95.0, 100.0, "f")]
    for order in (found, found[::-1]):
        figures = rd.kind_figures(order)
        print({k: round(v, 3) for k, v in figures.items() if k.startswith("ratio")})
        assert figures["ratio_inv_2"] == pytest.approx(1.30)
        assert figures["ratio_inv_1"] == pytest.approx(3.00)
        assert figures["ratio_fa_gdi_1_cin"] == pytest.approx(0.95)


def test_a_table_delay_not_above_zero_sets_no_ratio():
    # Such a case cannot be covered by a late derate, which makes a negative delay earlier still.
    negative, plain = _case("inv_2", 50.0, -10.0, "negative"), _case("inv_2", 110.0, 100.0, "plain")
    figures = rd.kind_figures([negative, plain])
    print(f"ratio {figures['ratio_inv_2']:.2f}, cases with a table delay not above zero "
          f"{figures['nonpositive_table_cases_inv_2']}, worst excess {figures['nonpositive_table_worst_excess_ps_inv_2']} ps")
    assert rd.worst([negative, plain]) is plain
    assert figures["nonpositive_table_cases_inv_2"] == 1
    assert figures["nonpositive_table_worst_excess_ps_inv_2"] == pytest.approx(60.0)


def test_stated_derate_rounds_up_and_never_under_one():
    for ratio, want in ((1.2301, 1.24), (1.23, 1.23), (0.80, 1.00), (18.2787, 18.28)):
        print(f"ratio {ratio} -> derate {rd.stated(ratio):.2f}")
        assert rd.stated(ratio) == pytest.approx(want)


def test_derates_file_reads_back(tmp_path):
    derates = {"tt_025C_1v80": {"fa_gdi_1_cin": 1.75, "inv_1": 1.26, "inv_2": 1.11},
               "ss_100C_1v60": {"fa_gdi_1_cin": 2.5, "inv_1": 1.4, "inv_2": 1.2}}
    path = tmp_path / "derates.tcl"
    path.write_text(rd.derates_text(LIBRARY, derates, {"command": "test", "date": "today", "commit": "none"}))
    print(path.read_text())
    assert rd.read_derates(str(path), LIBRARY) == derates


def test_garbled_or_missing_derates_file_fails(tmp_path):
    with pytest.raises(rd.BenchError, match="no derates file"):
        rd.read_derates(str(tmp_path / "none.tcl"), LIBRARY)
    text = rd.derates_text(LIBRARY, {"tt_025C_1v80": {"fa_gdi_1_cin": 1.75, "inv_1": 1.26, "inv_2": 1.11}},
                           {"command": "test", "date": "today", "commit": "none"})
    path = tmp_path / "garbled.tcl"
    path.write_text("\n".join(line for line in text.splitlines() if "$inv_1]" not in line))
    with pytest.raises(rd.BenchError, match="not"):
        rd.read_derates(str(path), LIBRARY)
    print("a missing file and a corner without INV_1's derate both fail")


# ---------------------------------------------------------------- tables

def test_interpolation_against_a_hand_calculation():
    # Take INV_2's cell_rise at slew index 1, halfway between load indices 0 and 1 of the committed Liberty:
    # 0.0238999 and 0.02784152 ns there, so 0.02587071 ns.
    cell = read_liberty(os.path.join(ROOT, "lib", f"{LIBRARY}__tt_025C_1v80.lib"), [rd.inv_2_name(LIBRARY)])
    table = cell.cell(rd.inv_2_name(LIBRARY)).pin("Y").table("A", "cell_rise")
    load = (table.index_2[0] + table.index_2[1]) / 2
    value, off_grid = rd.table_value(table, table.index_1[1], load)
    print(f"cell_rise at {table.index_1[1]} ns, {load * 1e3:.4f} fF: {value:.8f} ns (hand: 0.02587071 ns)")
    assert value == pytest.approx(0.02587071, abs=1e-8)
    assert not off_grid


def test_interpolation_inside_and_past_the_grid():
    table = Table("cell_rise", (0.1, 0.3), (0.001, 0.005), ((0.10, 0.20), (0.30, 0.50)), "hand")

    # Weigh the four corners at a quarter along each axis: 0.5625 * 0.1 + 0.1875 * (0.3 + 0.2) + 0.0625 * 0.5
    inside, off = rd.table_value(table, 0.15, 0.002)
    print(f"inside: {inside:.5f} ns (hand 0.18125)")
    assert inside == pytest.approx(0.18125) and not off

    # Extend the end segment past the grid, as OpenSTA does: at slew 0.5, twice the segment: 0.1 + 2 * 0.2
    past, off = rd.table_value(table, 0.5, 0.001)
    print(f"past the grid: {past:.5f} ns (hand 0.5)")
    assert past == pytest.approx(0.5) and off


def test_propagate_picks_the_group_whose_when_holds():
    assert rd.when_holds("!A&B|A&!B", {"A": 0, "B": 1})
    assert not rd.when_holds("!A&!B|A&B", {"A": 0, "B": 1})
    with pytest.raises(rd.BenchError):
        rd.when_holds("CIN&A", {"A": 0, "B": 1})
    print("the condition of propagate (A=0, B=1) holds; its complement does not; an unknown pin fails")


# ---------------------------------------------------------------- reports that cannot be read

def _report(phase, cond, m, edge, arrival_ns, stages=None):
    arrow = "^" if edge == "rise" else "v"
    stages = stages or (["drv"] + [f"fa{k}" for k in range(1, m + 1)] + ["end"])
    lines = [f"receiver_derate path {phase} {cond} {m} {edge}", f"Startpoint: in{m} (input port)",
             f"Endpoint: out{m} (output port)", "", f"   0.000000    0.000000 {arrow} in{m} (in)"]
    lines += [f"   0.010000    0.010000 v r{m}_{s}/Y (cell)" for s in stages]
    lines += [f"               {arrival_ns:.6f}   data arrival time", ""]
    return lines


def _sta_log(garble=None):
    lines = []
    for phase in ("plain", "derated"):
        for cond in rd.CONDITIONS:
            for m in rd.CHAIN_STAGES:
                for edge in rd.EDGES:
                    lines += _report(phase, cond.name, m, edge, 0.1 * m)
    lines.append("receiver_derate end")
    text = "\n".join(lines) + "\n"
    return garble(text) if garble else text


def test_sta_reports_read():
    found = rd.parse_sta(_sta_log())
    print(f"{len(found)} path reports read; derated a m=3 rise: {found[('derated', 'a', 3, 'rise')]:.1f} ps")
    assert found[("derated", "a", 3, "rise")] == pytest.approx(300.0)


@pytest.mark.parametrize("what, garble", [
    ("no arrival time", lambda t: t.replace("data arrival time", "data arrival", 1)),
    ("no last line", lambda t: t.replace("receiver_derate end", "")),
    ("an error", lambda t: "Error: cannot read liberty\n" + t),
    ("a report missing", lambda t: t.replace("receiver_derate path plain a 2 rise", "stray", 1)),
    ("a path off the chain", lambda t: t.replace("r4_fa3/Y", "r4_sum3/Y", 1)),
    ("the wrong edge", lambda t: t.replace("^ in1 (in)", "v in1 (in)", 1)),
])
def test_garbled_sta_report_fails(what, garble):
    with pytest.raises(rd.BenchError) as caught:
        rd.parse_sta(_sta_log(garble))
    print(f"{what}: {caught.value}")


def test_missing_or_garbled_ngspice_figure_fails():
    with pytest.raises(rd.BenchError, match="no figure"):
        rd._get({}, "a_c1_r_t50")
    with pytest.raises(SpiceError):
        parse_figures("a_c1_r_t50 = failed\n", ["a_c1_r_t50"])
    with pytest.raises(rd.BenchError, match="no figure"):
        rd.chain_figures({}, {})
    print("a missing figure, a failed measure and a chain without its figures all fail")


def test_bench_without_signoff_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    proc = subprocess.run([sys.executable, "-m", "magtrack.study.receiver_derate", "--bench"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    print(proc.stderr.strip())
    assert proc.returncode != 0 and "SIGNOFF_CORNER" in proc.stderr
    assert " = " not in proc.stdout


def test_rows_without_fa_gdi_1_liberty_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(rd, "liberty_paths", lambda library, corner: {"inv_2": "lib.lib"})
    with pytest.raises(rd.BenchError, match="neither"):
        rd.run_sta(LIBRARY, TT["name"], str(tmp_path / "derates.tcl"), str(tmp_path))
    print("no path is timed without FA_GDI_1's Liberty")


# ---------------------------------------------------------------- OpenSTA

WHEN_LIB = """library (nokit_when) {
  delay_model : table_lookup;
  time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  lu_table_template ("t2") { variable_1 : "input_net_transition"; variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); }
  cell (mux_when) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) { direction : output; function : "A&B | !A&!B";
%s
    }
  }
}
"""
WHEN_GROUP = """      timing () { related_pin : "%s"; timing_sense : "%s"; %s
        cell_rise ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("%s, %s", "%s, %s"); }
        cell_fall ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("%s, %s", "%s, %s"); }
        rise_transition ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.1, 0.1", "0.1, 0.1"); }
        fall_transition ("t2") { index_1 ("0.01, 1"); index_2 ("0.001, 0.1"); values ("0.1, 0.1", "0.1, 0.1"); }
      }"""


def _sta(tmp_path, script):
    if shutil.which("sta") is None:
        pytest.fail("missing tool: sta (OpenSTA)")
    path = tmp_path / "run.tcl"
    path.write_text(script)
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], cwd=tmp_path, capture_output=True,
                          text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return proc.stdout + proc.stderr


def test_opensta_honours_when_under_case_analysis(tmp_path):
    # Give A to Y two groups: 1 ns when B, 5 ns when !B; B to Y one group.
    groups = [WHEN_GROUP % (("A", "positive_unate", 'when : "B";') + ("1.0",) * 8),
              WHEN_GROUP % (("A", "negative_unate", 'when : "!B";') + ("5.0",) * 8),
              WHEN_GROUP % (("B", "non_unate", "") + ("1.0",) * 8)]
    (tmp_path / "when.lib").write_text(WHEN_LIB % "\n".join(groups))
    (tmp_path / "when.v").write_text("module top (a, b, y);\n  input a, b;\n  output y;\n"
                                     "  mux_when u1 (.A(a), .B(b), .Y(y));\nendmodule\n")
    log = _sta(tmp_path, "read_liberty when.lib\nread_verilog when.v\nlink_design top\n"
               "set_input_transition 0.1 [get_ports {a b}]\n"
               "puts \"case none\"\nreport_checks -unconstrained -from [get_ports a] -digits 3\n"
               "set_case_analysis 1 [get_pins u1/B]\n"
               "puts \"case B=1\"\nreport_checks -unconstrained -from [get_ports a] -digits 3\n")
    arrivals = [float(x) for x in re.findall(r"([\d.]+)\s+data arrival time", log)]
    print(f"A to Y: {arrivals[0]} ns with no case analysis, {arrivals[1]} ns with B held at 1")
    assert arrivals == [5.0, 1.0]


def test_opensta_derates_instances_through_the_proc(tmp_path):
    # Hold two INV_2 in a row; derate the second by 2 through the derates file's proc, INV_1's list empty.
    lib = os.path.join(ROOT, "lib", f"{LIBRARY}__tt_025C_1v80.lib")
    inv = rd.inv_2_name(LIBRARY)
    (tmp_path / "two.v").write_text(f"module two (in, out);\n  input in;\n  output out;\n  wire n;\n"
                                    f"  {inv} u1 (.A(in), .Y(n));\n  {inv} u2 (.A(n), .Y(out));\nendmodule\n")
    derates = {"tt_025C_1v80": {"fa_gdi_1_cin": 3.0, "inv_1": 3.0, "inv_2": 2.0}}
    (tmp_path / "d.tcl").write_text(rd.derates_text(LIBRARY, derates, {"command": "t", "date": "t", "commit": "t"}))
    report = "report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] -digits 6\n"
    log = _sta(tmp_path, f"read_liberty {lib}\nread_verilog two.v\nlink_design two\n"
               f"set_input_transition 0.1 [get_ports in]\nset_load 0.005 [get_ports out]\n{report}"
               f"source d.tcl\n{rd.proc_name(LIBRARY)} tt_025C_1v80 {{}} {{}} {{u2}}\n{report}")
    u1 = [float(x) for x in re.findall(r"([\d.]+)\s+[\d.]+ v u1/Y", log)]
    u2 = [float(x) for x in re.findall(r"([\d.]+)\s+[\d.]+ \^ u2/Y", log)]
    print(f"u1 {u1} ns, u2 {u2} ns, plain then derated")
    assert u1[0] == pytest.approx(u1[1])
    assert u2[1] == pytest.approx(2 * u2[0], rel=1e-4)


# ---------------------------------------------------------------- the rows

SS = next(c for c in corners() if c["process"] == "ss")


class _Limited:
    """Run the bench on fewer conditions and chains, to keep the tests short."""

    def __init__(self, conditions, stages):
        self.conditions, self.stages = conditions, stages

    def __enter__(self):
        self.saved = rd.CONDITIONS, rd.CHAIN_STAGES
        rd.CONDITIONS, rd.CHAIN_STAGES = self.conditions, self.stages

    def __exit__(self, *exc):
        rd.CONDITIONS, rd.CHAIN_STAGES = self.saved


def _header(corner, folder):
    # Expand the kit's .lib section into its includes, as signoff's $SIGNOFF_HEADER does: ngspice loads
    # that in 0.4 s, where .lib takes 9 s.
    models = os.path.expandvars(MODELS)
    lines, inside = [], False
    for line in open(models):
        words = line.split()
        if words[:2] == [".lib", corner["process"]]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            break
        elif inside and words[:1] == [".include"]:
            lines.append(f".include {os.path.join(os.path.dirname(models), words[1])}")
        elif inside and words[:1] == [".param"]:
            lines.append(line.strip())
    assert lines, f"{models}: no section {corner['process']}"
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as fh:
        fh.write("\n".join([f"* {corner['name']}", *lines, f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]) + "\n")
    return path


def _run(corner, tmp_path_factory, limits):
    # Run ngspice once at CORNER under LIMITS; each test then times the rows with its own derates.
    paths = rd.liberty_paths(LIBRARY, corner["name"])
    if "fa_gdi_1" not in paths:
        pytest.fail(f"{rd.fa_name(LIBRARY)} is in neither lib/ nor build/lib at {corner['name']}: "
                    f"run python3 -m magtrack.characterise {LIBRARY} first")
    work = str(tmp_path_factory.mktemp(f"receiver_derate_{corner['process']}"))
    with limits:
        folder = rd.extract(LIBRARY, work)
        netlists = [os.path.join(folder, f"{rd.fa_name(LIBRARY)}.spice"),
                    os.path.join(folder, f"{rd.inv_2_name(LIBRARY)}.spice")]
        result = rd.corner_job(LIBRARY, corner, netlists, os.path.join(work, "spice"), _header(corner, work))
        figures = rd.kind_figures(result["cases"])
    print({k: round(v, 3) for k, v in figures.items() if k.startswith("ratio")})
    return {"corner": corner, "work": work, "result": result, "limits": limits,
            "ratios": {k: figures[f"ratio_{k}"] for k in rd.KINDS}}


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    """The bench at tt on condition a alone and the chain of 4, the shortest that misses at tt."""
    return _run(TT, tmp_path_factory, _Limited(rd.CONDITIONS[:1], (4,)))


@pytest.fixture(scope="module")
def ss_run(tmp_path_factory):
    """The bench at ss on both conditions, which set INV_2's ratio, and the chains of 1 and 2: the chain of 1
    has the least margin at ss, the chain of 2 the first receiving FA_GDI_1."""
    return _run(SS, tmp_path_factory, _Limited(rd.CONDITIONS, (1, 2)))


def _rows(run, derates, name):
    corner = run["corner"]["name"]
    with run["limits"]:
        path = os.path.join(run["work"], f"{name}.tcl")
        with open(path, "w") as fh:
            fh.write(rd.derates_text(LIBRARY, {corner: derates}, {"command": name, "date": "-", "commit": "-"}))
        sta = rd.run_sta(LIBRARY, corner, path, os.path.join(run["work"], name))
        rows = rd.chain_figures(run["result"]["figures"], sta)
        margins = {m: rows[f"chain_m{m}_margin_ps"] for m in rd.CHAIN_STAGES}
    print(f"{name} at {corner}: derates {derates}; least margin per m, ps: "
          + ", ".join(f"{m}: {v:.1f}" for m, v in margins.items()))
    return margins


def _just_under(run):
    return {k: max(1.0, run["ratios"][k] - 0.01) for k in rd.KINDS}


def test_rows_fail_without_derates(tt_run):
    margins = _rows(tt_run, {k: 1.0 for k in rd.KINDS}, "derate_one")
    assert min(margins.values()) < 0


def test_rows_fail_just_under_the_measured_ratios(tt_run):
    margins = _rows(tt_run, _just_under(tt_run), "just_under")
    assert min(margins.values()) < 0


@pytest.mark.xfail(strict=True, reason="at tt the stated derates leave OpenSTA under ngspice on the chains of 4 to 6 "
                   "stages of mt_dense with the input rising (COUT falling): OpenSTA looks each receiver up at the slew that "
                   "the tables propagate, where the measured input slews reach 1.3 ns, so a ratio taken at the "
                   "measured slew is too small (pending row magtrack:case:fa_receiver_derate)")
def test_rows_hold_at_the_stated_derates(tt_run):
    margins = _rows(tt_run, {k: rd.stated(tt_run["ratios"][k]) for k in rd.KINDS}, "stated")
    assert min(margins.values()) >= 0


@pytest.mark.xfail(strict=True, reason="at ss derates 0.01 under the measured ratios still hold OpenSTA above "
                   "ngspice: the chain of 1 by 5 ps, and FA_GDI_1's ratio (18.28 on mt_dense) comes from a table "
                   "delay of 28 ps at a slew past the grid, so its derate is far above what the chains need "
                   "(pending row magtrack:case:fa_receiver_derate)")
def test_rows_fail_just_under_the_measured_ratios_at_ss(ss_run):
    margins = _rows(ss_run, _just_under(ss_run), "just_under")
    assert min(margins.values()) < 0
