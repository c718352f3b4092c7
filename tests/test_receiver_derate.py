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


def _case(kind, sim_ps, table_ps, receiver, sta_ps=None):
    arc = rd.Arc(kind, receiver, "c1", f"{receiver}_y", "Y", "A", True)
    return rd.Case(kind, "a", "rise", arc, sim_ps, 0.1, 0.002, "fall", table_ps, sta_ps=sta_ps)


def test_worst_picks_the_greatest_ratio_in_either_order():
    # Give the two cases opposite orders on the two bases, so that each basis picks its own.
    small = _case("inv_2", 110.0, 50.0, "small", sta_ps=100.0)
    large = _case("inv_2", 150.0, 100.0, "large", sta_ps=60.0)
    for order in ([small, large], [large, small]):
        by_sta, by_slew = rd.worst(order, "sta"), rd.worst(order, "measured_slew")
        print(f"order {[c.arc.receiver for c in order]}: against OpenSTA {by_sta.arc.receiver} "
              f"({by_sta.sta_ratio:.2f}), at the measured slew {by_slew.arc.receiver} "
              f"({by_slew.measured_slew_ratio:.2f})")
        assert by_sta.arc.receiver == "large" and by_sta.sta_ratio == pytest.approx(2.5)
        assert by_slew.arc.receiver == "small" and by_slew.measured_slew_ratio == pytest.approx(2.2)


def test_each_kind_takes_its_own_worst_on_its_own_basis():
    found = [_case("inv_2", 120.0, 100.0, "a", 40.0), _case("inv_1", 300.0, 100.0, "b"),
             _case("inv_2", 130.0, 100.0, "c", 100.0), _case("inv_1", 200.0, 100.0, "d"),
             _case("fa_gdi_1_cin", 90.0, 100.0, "e", 30.0), _case("fa_gdi_1_cin", 95.0, 50.0, "f", 50.0)]
    for order in (found, found[::-1]):
        figures = rd.kind_figures(order)
        setting = {k: rd.setting_ratio(figures, k) for k in rd.KINDS}
        print({k: round(v, 3) for k, v in figures.items() if "ratio" in k}, "sets:", setting)
        assert figures["sta_ratio_inv_2"] == pytest.approx(3.00)
        assert figures["measured_slew_ratio_inv_2"] == pytest.approx(1.30)
        assert figures["sta_ratio_fa_gdi_1_cin"] == pytest.approx(3.00)
        assert figures["measured_slew_ratio_fa_gdi_1_cin"] == pytest.approx(1.90)
        assert figures["measured_slew_ratio_inv_1"] == pytest.approx(3.00)
        assert "sta_ratio_inv_1" not in figures
        assert setting == pytest.approx({"fa_gdi_1_cin": 3.00, "inv_1": 3.00, "inv_2": 3.00})


def test_a_reference_delay_not_above_zero_sets_no_ratio():
    # Such a case cannot be covered by a late derate, which makes a negative delay earlier still.
    negative = _case("inv_2", 50.0, -10.0, "negative", sta_ps=-2.0)
    plain = _case("inv_2", 110.0, 100.0, "plain", sta_ps=100.0)
    figures = rd.kind_figures([negative, plain])
    print({k: v for k, v in figures.items() if k.endswith("_inv_2")})
    assert rd.worst([negative, plain], "sta") is plain and rd.worst([negative, plain], "measured_slew") is plain
    assert figures["nonpositive_sta_cases_inv_2"] == 1 and figures["nonpositive_table_cases_inv_2"] == 1
    assert figures["nonpositive_sta_worst_excess_ps_inv_2"] == pytest.approx(52.0)
    assert figures["nonpositive_table_worst_excess_ps_inv_2"] == pytest.approx(60.0)


def test_a_case_without_its_opensta_arc_fails():
    found = [_case("inv_2", 120.0, 100.0, "a", 40.0), _case("inv_2", 130.0, 100.0, "c")]
    with pytest.raises(rd.BenchError, match="no OpenSTA arc"):
        rd.kind_figures(found)
    with pytest.raises(rd.BenchError, match="sta_ratio_inv_2"):
        rd.setting_ratio({"measured_slew_ratio_inv_2": 1.2}, "inv_2")
    print("a kind with one case untimed, and a derate without its OpenSTA figure, both fail")


def test_stated_derate_rounds_up_and_never_under_one():
    for ratio, want in ((1.2301, 1.24), (1.23, 1.23), (0.80, 1.00), (18.2787, 18.28)):
        print(f"ratio {ratio} -> derate {rd.stated(ratio):.2f}")
        assert rd.stated(ratio) == pytest.approx(want)


def test_derates_file_reads_back(tmp_path):
    derates = {"tt_025C_1v80": {"fa_gdi_1_cin": 1.75, "inv_1": 1.26, "inv_2": 1.11},
               "ss_100C_1v60": {"fa_gdi_1_cin": 2.5, "inv_1": 1.4, "inv_2": 1.2}}
    made = {c: {k: f"case {k} at {c}" for k in rd.KINDS} for c in derates}
    path = tmp_path / "derates.tcl"
    path.write_text(rd.derates_text(LIBRARY, derates, {"command": "test", "date": "today", "commit": "none"}, made))
    print(path.read_text())
    assert rd.read_derates(str(path), LIBRARY) == derates
    assert path.read_text().count("# inv_1: measured-slew ratio against its schematic, not timed by OpenSTA") == 2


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

RULE = "-" * 87
FLIP = {"rise": "fall", "fall": "rise"}
ARROW = {"rise": "^", "fall": "v"}


def _path(marker, start, end, edge, stages, arrival_ns=None):
    """One report as OpenSTA writes it with -format full_clock_expanded -fields {slew cap input_pins}.
    STAGES: (instance, cell, input pin, output pin, inverting, delay in ns) in order."""
    lines = [marker, f"Startpoint: {start} (input port)", f"Endpoint: {end} (output port)",
             "Path Group: unconstrained", "Path Type: max", "",
             "        Cap        Slew       Delay        Time   Description", RULE,
             f"                           0.000000    0.000000 {ARROW[edge]} input external delay",
             f"   0.004639    0.050000    0.000000    0.000000 {ARROW[edge]} {start} (in)"]
    time = 0.0
    for instance, cell, into, out, inverting, delay in stages:
        lines.append(f"               0.050000    0.000000 {time:10.6f} {ARROW[edge]} {instance}/{into} ({cell})")
        edge = FLIP[edge] if inverting else edge
        time += delay
        lines.append(f"   0.010000    0.050000 {delay:10.6f} {time:10.6f} {ARROW[edge]} {instance}/{out} ({cell})")
    arrival_ns = time if arrival_ns is None else arrival_ns
    lines += [f"               0.050000    0.000000 {time:10.6f} {ARROW[edge]} {end} (out)",
              f"                                     {arrival_ns:10.6f}   data arrival time",
              RULE, "(Path is unconstrained)", "", ""]
    return lines


def _sta_log(garble=None):
    # Write every row's report, as the rows' script asks for them.
    lines, inv, fa = [], rd.inv_2_name(LIBRARY), rd.fa_name(LIBRARY)
    for phase in ("plain", "derated"):
        for cond in rd.CONDITIONS:
            for m in rd.CHAIN_STAGES:
                for edge in rd.EDGES:
                    stages = ([(f"r{m}_drv", inv, "A", "Y", True, 0.01)]
                              + [(f"r{m}_fa{k}", fa, "CIN", "COUT", False, 0.01) for k in range(1, m + 1)]
                              + [(f"r{m}_end", inv, "A", "Y", True, 0.01)])
                    lines += _path(f"receiver_derate path {phase} {cond.name} {m} {edge}", f"in{m}", f"out{m}", edge,
                                   stages, 0.1 * m)
    lines.append("receiver_derate end")
    text = "\n".join(lines) + "\n"
    return garble(text) if garble else text


def _arcs_log(changed=None, garble=None):
    # Write every derate-chain report; CHANGED (port, instance) reads another delay on that path alone.
    lines, inv, fa = [], rd.inv_2_name(LIBRARY), rd.fa_name(LIBRARY)
    for cond in rd.CONDITIONS:
        for edge in rd.EDGES:
            for arc in [a for a in rd.arcs() if a.kind == "inv_2"]:
                port, net, k = f"{arc.input_net}_y", arc.input_net, int(arc.input_net[1:])
                last = k if net.startswith("c") else k - 1
                stages = ([("drv", inv, "A", "Y", True, 0.01)]
                          + [(f"fa{j}", fa, "CIN", "COUT", False, 0.001 * j) for j in range(1, last + 1)]
                          + ([] if net.startswith("c") else [(f"fa{k}", fa, "CIN", "SUM", True, 0.002 * k)])
                          + [(arc.receiver, inv, "A", "Y", True, 0.03)])
                stages = [(*s[:5], 0.5) if changed == (port, s[0]) else s for s in stages]
                lines += _path(f"receiver_derate arc {cond.name} {edge} {port}", "d_in", port, edge, stages)
    lines.append("receiver_derate end")
    text = "\n".join(lines) + "\n"
    return garble(text) if garble else text


def _drop(marker):
    # Cut one report, from its marker to the next.
    def cut(text):
        head, rest = text.split(marker + "\n", 1)
        return head + rest[rest.index("receiver_derate "):]
    return cut


def _twice(marker):
    # Copy one report to the end of the log.
    def copy(text):
        block = text.split(marker + "\n", 1)[1]
        block = block[:block.index("receiver_derate ")]
        return text.replace("receiver_derate end", f"{marker}\n{block}receiver_derate end")
    return copy


def test_sta_reports_read():
    warned = _sta_log(lambda t: t.replace("receiver_derate path derated",
                                          "Warning 469: chains.tcl line 21, derating factor greater than 2.0.\n"
                                          "receiver_derate path derated", 1))
    found = rd.parse_sta(warned)
    print(f"{len(found)} path reports read past OpenSTA's warning of a derate above 2.0; derated a m=3 rise: "
          f"{found[('derated', 'a', 3, 'rise')]:.1f} ps")
    assert found[("derated", "a", 3, "rise")] == pytest.approx(300.0)


def test_sta_arcs_read():
    found = rd.parse_arcs(_arcs_log())
    fa3, sum3 = found[("a", "rise", "fa3", "COUT")], found[("b", "fall", "fa3", "SUM")]
    print(f"{len(found)} arcs read; fa3 CIN->COUT {fa3.delay_ps:.1f} ps {fa3.out_direction}, "
          f"CIN->SUM {sum3.delay_ps:.1f} ps {sum3.out_direction} at slew {sum3.slew_ns} ns, load {sum3.load_pf} pF")
    assert fa3.delay_ps == pytest.approx(3.0) and fa3.related_pin == "CIN" and fa3.out_direction == "fall"
    assert sum3.delay_ps == pytest.approx(6.0) and sum3.out_direction == "fall"
    assert (sum3.slew_ns, sum3.load_pf) == (0.05, 0.01)
    # Count per condition and edge: the driver, each stage's COUT and SUM, an INV_2 on each of them
    assert len(found) == len(rd.CONDITIONS) * len(rd.EDGES) * (1 + 2 * rd.DRIVING_STAGES + 2 * rd.DRIVING_STAGES)


@pytest.mark.parametrize("what, garble", [
    ("no arrival time", lambda t: t.replace("data arrival time", "data arrival", 1)),
    ("no last line", lambda t: t.replace("receiver_derate end", "")),
    ("an error", lambda t: "Error: cannot read liberty\n" + t),
    ("another warning", lambda t: t.replace("Path Type: max", "Path Type: max\nWarning 1: chains.tcl line 3, odd.", 1)),
    ("a stray line", lambda t: t.replace("receiver_derate path plain a 2 rise", "stray", 1)),
    ("a report missing", _drop("receiver_derate path plain a 2 rise")),
    ("a report twice", _twice("receiver_derate path plain a 1 fall")),
    ("no path found", lambda t: t.replace("receiver_derate path plain b 3 fall\n",
                                          "receiver_derate path plain b 3 fall\nNo paths found.\n", 1)),
    ("a path off the chain", lambda t: t.replace("r4_fa3/", "r4_sum3/")),
    ("the wrong edge", lambda t: t.replace("^ input external delay", "v input external delay", 1)
     .replace("^ in1 (in)", "v in1 (in)", 1)),
    ("a load missing", lambda t: t.replace("   0.010000    0.050000", "               0.050000", 1)),
])
def test_garbled_sta_report_fails(what, garble):
    with pytest.raises(rd.BenchError) as caught:
        rd.parse_sta(_sta_log(garble))
    print(f"{what}: {caught.value}")


@pytest.mark.parametrize("what, log", [
    ("an arc that reads otherwise on another path", lambda: _arcs_log(changed=("c4_y", "fa2"))),
    ("a report missing", lambda: _arcs_log(garble=_drop("receiver_derate arc b fall s5_y"))),
    ("a path to another port", lambda: _arcs_log(garble=lambda t: t.replace("Endpoint: s5_y", "Endpoint: s6_y", 1))),
    ("a pin of no receiver", lambda: _arcs_log(garble=lambda t: t.replace("fa3/SUM", "fa3/X", 1))),
    ("a row's report among them", lambda: _arcs_log(garble=lambda t: t.replace("receiver_derate arc a rise c1_y",
                                                                                "receiver_derate path a rise c1_y"))),
])
def test_garbled_arc_report_fails(what, log):
    with pytest.raises(rd.BenchError) as caught:
        rd.parse_arcs(log())
    print(f"{what}: {caught.value}")


def test_each_case_takes_its_own_opensta_arc():
    arc = rd.Arc("inv_2", "c3_i2", "c3", "c3_i2", "Y", "A", True)
    case = rd.Case("inv_2", "a", "rise", arc, 100.0, 1.0, 0.002, "rise")
    good = rd.StaArc("c3_i2", "A", "Y", "rise", 40.0, 0.12, 0.002)
    rd.attach_sta([case], {("a", "rise", "c3_i2", "Y"): good})
    print(f"c3_i2: ngspice {case.sim_ps} ps, OpenSTA {case.sta_ps} ps at {case.sta_slew_ns} ns, ratio {case.sta_ratio}")
    assert case.sta_ratio == pytest.approx(2.5)
    key = ("a", "rise", "c3_i2", "Y")
    other_edge = rd.StaArc("c3_i2", "A", "Y", "fall", 40.0, 0.12, 0.002)
    other_load = rd.StaArc("c3_i2", "A", "Y", "rise", 40.0, 0.12, 0.0025)
    for what, arcs, words in (("no arc", {}, "no arc"), ("the other edge", {key: other_edge}, "is not"),
                              ("another load", {key: other_load}, "load")):
        with pytest.raises(rd.BenchError, match=words) as caught:
            rd.attach_sta([rd.Case("inv_2", "a", "rise", arc, 100.0, 1.0, 0.002, "rise")], arcs)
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


def test_opensta_arc_against_a_hand_reading_of_the_table(tmp_path):
    # Drive one INV_2 from a port at 0.07 ns into 7 fF, both inside the grid; read its arc as the bench
    # reads the derate chain's.
    lib = os.path.join(ROOT, "lib", f"{LIBRARY}__tt_025C_1v80.lib")
    inv = rd.inv_2_name(LIBRARY)
    (tmp_path / "one.v").write_text(f"module one (in, out);\n  input in;\n  output out;\n"
                                    f"  {inv} u1 (.A(in), .Y(out));\nendmodule\n")
    log = _sta(tmp_path, f"read_liberty {lib}\nread_verilog one.v\nlink_design one\n"
               "set_input_transition 0.07 [get_ports in]\nset_load 0.007 [get_ports out]\n"
               'puts "receiver_derate arc hand"\n'
               f"report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] {rd.REPORT}\n"
               'puts "receiver_derate end"\n')
    (arc,) = rd.path_arcs(rd.parse_reports(log)[("arc", "hand")], "hand")
    assert (arc.instance, arc.out_direction, arc.slew_ns, arc.load_pf) == ("u1", "fall", 0.07, 0.007)

    # Weigh the four table points around the reported slew and load
    table = read_liberty(lib, [inv]).cell(inv).pin("Y").table("A", "cell_fall")
    i = max(k for k in range(len(table.index_1) - 1) if table.index_1[k] <= arc.slew_ns)
    j = max(k for k in range(len(table.index_2) - 1) if table.index_2[k] <= arc.load_pf)
    t = (arc.slew_ns - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i])
    u = (arc.load_pf - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j])
    v = table.values
    hand = (1 - t) * (1 - u) * v[i][j] + t * (1 - u) * v[i + 1][j] + (1 - t) * u * v[i][j + 1] + t * u * v[i + 1][j + 1]
    print(f"cell_fall between slews {table.index_1[i]} and {table.index_1[i + 1]} ns (t = {t:.4f}), loads "
          f"{table.index_2[j]} and {table.index_2[j + 1]} pF (u = {u:.4f}): {v[i][j]}, {v[i][j + 1]}, {v[i + 1][j]}, "
          f"{v[i + 1][j + 1]} ns; interpolated here {hand * 1e3:.3f} ps, OpenSTA {arc.delay_ps:.3f} ps")
    assert 0 < t < 1 and 0 < u < 1
    assert arc.delay_ps == pytest.approx(hand * 1e3, abs=1e-3)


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
    print({k: round(v, 3) for k, v in figures.items() if "ratio" in k})
    return {"corner": corner, "work": work, "result": result, "limits": limits,
            "ratios": {k: rd.setting_ratio(figures, k) for k in rd.KINDS}}


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    """The bench at tt on condition a alone and the chain of 4, the shortest that missed at tt with the
    derates taken at the measured slew."""
    return _run(TT, tmp_path_factory, _Limited(rd.CONDITIONS[:1], (4,)))


@pytest.fixture(scope="module")
def ss_run(tmp_path_factory):
    """The bench at ss on both conditions and the chains of 1 and 2: the chain of 1 has the least margin
    at ss, the chain of 2 the first receiving FA_GDI_1."""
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


def _stated(run):
    return {k: rd.stated(run["ratios"][k]) for k in rd.KINDS}


def _just_under(run):
    return {k: max(1.0, v - 0.01) for k, v in _stated(run).items()}


RUNS = ["tt_run", "ss_run"]
JUST_UNDER = ("0.01 under the stated derates, OpenSTA stays above ngspice: by 502 ps on the chain of 4 at tt and "
              "254 ps on the chain of 1 at ss (mt_dense, these tests' runs). Each derate is set by its worst "
              "receiving instance and holds every other instance of a chain with room to spare")


@pytest.mark.parametrize("run", RUNS)
def test_rows_fail_without_derates(run, request):
    margins = _rows(request.getfixturevalue(run), {k: 1.0 for k in rd.KINDS}, "derate_one")
    assert min(margins.values()) < 0


@pytest.mark.parametrize("run", RUNS)
def test_rows_hold_at_the_stated_derates(run, request):
    run = request.getfixturevalue(run)
    margins = _rows(run, _stated(run), "stated")
    assert min(margins.values()) >= 0


@pytest.mark.parametrize("run", RUNS)
@pytest.mark.xfail(strict=True, reason=JUST_UNDER)
def test_rows_fail_just_under_the_stated_derates(run, request):
    run = request.getfixturevalue(run)
    margins = _rows(run, _just_under(run), "just_under")
    assert min(margins.values()) < 0
