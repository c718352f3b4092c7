"""Receiver derate bench."""
from __future__ import annotations

import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field

from magtrack import circuits, spice
from magtrack.liberty_read import LibertyReadError, read_liberty
from magtrack.study import ROOT, corners
from magtrack.study.fa_topology import PROPAGATE

LIBRARIES = ("mt_dense", "mt_12t")
KINDS = ("fa_gdi_1_cin", "inv_1", "inv_2")
EDGES = ("rise", "fall")                  # the chain input's edge
RUN = os.path.join(ROOT, "build", "derate")
COMMAND = "python3 -m magtrack.study.receiver_derate"

# Chain of the derate runs: an INV_2 drives stage 1's CIN; FA_GDI_1 stages 2 to 7 each receive the
# previous COUT on CIN, and every SUM and COUT carries an INV_2 and an INV_1 receiver and some wire.
DRIVING_STAGES = 7
# Chains of the rows: m stages, an INV_2 on COUT of stage m, each SUM restored by an INV_2.
CHAIN_STAGES = (1, 2, 3, 4, 5, 6)
# Set every derate on the derate chain's runs alone (conditions a and b, both edges, its own input slew);
# the rows' chains, end loads and input slew set none, so each row holds the derates at points of its own.
# FA_GDI_1's CIN and INV_2 are derated against OpenSTA's own arc of the same instance on the derate chain,
# at the slew and load that OpenSTA propagates to it (review R11). INV_1 is in no netlist OpenSTA can time:
# its derate stays its ratio to its schematic on a straight ramp of the measured slew, and no row holds it.
STA_KINDS = ("fa_gdi_1_cin", "inv_2")


@dataclass(frozen=True)
class Condition:
    name: str
    wire_ff: float        # on each SUM and COUT of the derate chain
    receiver_ff: float    # on each INV_1 and INV_2 receiver's output
    end_ff: float         # on the last INV_2 of each chain of the rows


# The rows run at end loads that no receiver of the derate runs carries (magtrack architecture, section 8).
CONDITIONS = (Condition("a", 1.0, 2.0, 5.0), Condition("b", 5.0, 20.0, 40.0))
DERATE_SLEW_NS = 0.05     # 20 to 80 % of the ramp into the derate chain's INV_2
CHAIN_SLEW_NS = 0.1       # the rows' input slew, set_input_transition in OpenSTA
LEAD_NS = 0.5
# Hold each edge until every net settles within 2 % of its rail: with 2 fF of wire the extracted chain of 7
# settles its rising COUT in 8.4 ns at tt and 12.5 ns at ss, its falling one in 3.3 and 5.6 ns; 5 fF of wire
# (condition b) left stage 6 36 mV short of the rail after 11 ns at tt (build/derate runs). Each run checks it.
WINDOWS_NS = {"tt": (5.0, 13.0), "ss": (8.0, 20.0)}
SETTLE_SHARE = 0.02
# Let ngspice choose its steps under a largest step of a thousandth of the run: at five times as many steps
# the receivers' delays moved by 0.5 ps at most, the INV_1 references by 0.6 ps and the chains by 1.6 ps
# (mt_dense at tt, build/derate/stepcheck).
STEPS_PER_RUN = 1000
# Reference runs of INV_1: ramps from 0.5 ns, each edge followed by 2 ns to settle.
REF_SETTLE_NS = 2.0
# INV_1's pin capacitance: charge over swing at slew index 3 (0.122474 ns) and load index 3 of a drive-1 grid
# (0.5 fF to 165.716 fF), the greater of both edges. The characteriser now takes 50 ps and 0.5 fF; inv_2's
# C(A) moved by 0.01 % between the two.
CAP_SLEW_NS = 0.122474
CAP_LOAD_FF = 9.102526
CAP_RISE_NS, CAP_FALL_NS = 0.5, 2.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
ROUND = 100               # derates rounded up to 0.01


class BenchError(RuntimeError):
    pass


BASES = ("sta", "measured_slew")


# ---------------------------------------------------------------- names

def fa_name(library: str) -> str:
    return f"{library}__fa_gdi_1"


def inv_2_name(library: str) -> str:
    return f"{library}__inv_2"


def sense(net: str, edge: str) -> str:
    """Direction of a derate-chain net on the chain input's EDGE: COUT (c) inverts it, SUM (s) follows it."""
    if net.startswith("c"):
        return "fall" if edge == "rise" else "rise"
    return edge


def flip(direction: str) -> str:
    return "fall" if direction == "rise" else "rise"


@dataclass(frozen=True)
class Arc:
    kind: str
    receiver: str         # instance in the derate chain
    input_net: str        # c1 .. c7, s1 .. s7
    output_net: str       # a net of the chain or a receiver's output
    output_pin: str       # Y, COUT or SUM
    related_pin: str      # A or CIN
    inverting: bool


def arcs() -> list[Arc]:
    """Every receiver arc of the derate chain."""
    found = []
    nets = [f"{p}{k}" for k in range(1, DRIVING_STAGES + 1) for p in ("c", "s")]

    # Take INV_2 and INV_1 on every SUM and COUT
    for net in nets:
        found.append(Arc("inv_2", f"{net}_i2", net, f"{net}_i2", "Y", "A", True))
        found.append(Arc("inv_1", f"{net}_i1", net, f"{net}_i1", "Y", "A", True))

    # Take each stage that receives the previous COUT on CIN, at both of its outputs
    for k in range(2, DRIVING_STAGES + 1):
        found.append(Arc("fa_gdi_1_cin", f"fa{k}", f"c{k - 1}", f"c{k}", "COUT", "CIN", False))
        found.append(Arc("fa_gdi_1_cin", f"fa{k}", f"c{k - 1}", f"s{k}", "SUM", "CIN", True))
    return found


def chain_nets() -> list[str]:
    return [f"c{k}" for k in range(0, DRIVING_STAGES + 1)] + [f"s{k}" for k in range(1, DRIVING_STAGES + 1)]


def windows(process: str) -> tuple[float, float]:
    if process not in WINDOWS_NS:
        raise BenchError(f"no settling windows for process {process}; processes: {', '.join(WINDOWS_NS)}")
    return WINDOWS_NS[process]


def edge_times(process: str) -> dict:
    """Start and end of each edge's window, ns."""
    first, second = windows(process)
    t1 = LEAD_NS
    t2 = t1 + first
    return {"rise": (t1, t2), "fall": (t2, t2 + second)}


def measure(prefix: str, edge: str, what: str) -> str:
    return f"{prefix}_{edge[0]}_{what}"


# ---------------------------------------------------------------- deck

def _inv_1_text() -> list[str]:
    # Copy the schematic's cards, less its comments.
    circ = circuits.load("inv_1")
    return [line for line in circ.text.splitlines() if line.strip() and not line.startswith("*")]


def _ramp(process: str, slew_ns: float) -> str:
    # Rise at the first window, fall at the second.
    times = edge_times(process)
    ramp = slew_ns / (SLEW_HIGH - SLEW_LOW)
    t1, t2 = times["rise"][0], times["fall"][0]
    return f"pwl(0 0 {t1:g}n 0 {t1 + ramp:.6g}n {{vdd}} {t2:g}n {{vdd}} {t2 + ramp:.6g}n 0)"


def _operands(prefix: str) -> list[str]:
    # Hold A and B in propagate through INV_1, as the chain level bench does.
    a_in = "vpwr" if PROPAGATE[0] == 0 else "0"
    b_in = "vpwr" if PROPAGATE[1] == 0 else "0"
    return [f"x{prefix}_a {a_in} {prefix}_a 0 0 vpwr vpwr inv_1",
            f"x{prefix}_b {b_in} {prefix}_b 0 0 vpwr vpwr inv_1"]


def inv_1_references() -> list[tuple[str, str]]:
    """(condition, net) of each INV_1 receiver, which a straight-ramp INV_1 stands beside."""
    return [(c.name, a.input_net) for c in CONDITIONS for a in arcs() if a.kind == "inv_1"]


@dataclass
class Deck:
    text: str
    references: str       # the second circuit, sourced by the first from the run folder
    expect: list = field(default_factory=list)


REFERENCES = "references.cir"


def deck(library: str, corner: dict, netlists: list[str], header: str = "") -> Deck:
    """One deck for one corner: both conditions' runs and the INV_1 reference run."""
    fa, inv_2 = fa_name(library), inv_2_name(library)
    process, vdd = corner["process"], float(corner["vdd"])
    times = edge_times(process)
    stop_ns = times["fall"][1]
    expect = []
    text = [
        f"* receiver_derate: {library} receivers of FA_GDI_1's SUM and COUT, and chains of 1 to 6 stages",
        f"* Corner: {corner['name']} ({process}, {vdd:g} V, {float(corner['temp']):g} C).",
        f"* Written by {COMMAND}: edit magtrack/study/receiver_derate.py, not this file.",
        "*",
        f"* Derate chain (d_): an {inv_2} drives stage 1's CIN; stages 2 to {DRIVING_STAGES} each receive the",
        "* previous COUT on CIN; every SUM and COUT carries wire, an INV_2 and an INV_1, each loaded by a",
        "* capacitor. A and B of every stage come through inv_1, held in propagate.",
        f"* Rows (r1_ to r6_): chains of m stages from an {inv_2}, each SUM restored by an {inv_2}, an",
        f"* {inv_2} after stage m into the end load.",
        "* Runs: conditions a and b (wire, receiver load, end load), each with the chain input rising",
        f"* then falling; then the reference run of {REFERENCES}, where each INV_1 receiver's straight-ramp",
        "* twin sees a ramp of the slew measured on its input, and INV_1's pin capacitance is measured.",
        "* Delay points: 50 % of vdd. Slew: 20 to 80 % of a net's own swing, from its start to its final value.",
        "",
    ]

    # Take signoff's header or the project's corner header
    models = [f".include {header}"] if header else [spice.corner_header(process, vdd, float(corner["temp"])).rstrip()]
    models += [".option seed=1", ""]
    inv_1 = ["* inv_1 is not drawn yet, so its schematic (circuits/inv_1.cdl) stands in.", *_inv_1_text(), ""]
    text += models + [f".include {path}" for path in netlists] + [""] + inv_1
    text += [".param wire=1f rx=1f cend=1f", "vpwr vpwr 0 {vdd}", ""]

    # Draw the derate chain
    text += ["* derate chain", f"vd_in d_in 0 {_ramp(process, DERATE_SLEW_NS)}",
             f"xd_drv d_in d_c0 0 0 vpwr vpwr {inv_2}"]
    for k in range(1, DRIVING_STAGES + 1):
        text += [f"* stage {k}", *_operands(f"d{k}"),
                 f"xd_fa{k} d{k}_a d{k}_b d_c{k - 1} d_s{k} d_c{k} 0 0 vpwr vpwr {fa}"]
        for net in (f"s{k}", f"c{k}"):
            text += [f"cd_{net} d_{net} 0 {{wire}}",
                     f"xd_{net}_i2 d_{net} d_{net}_i2 0 0 vpwr vpwr {inv_2}",
                     f"cd_{net}_i2 d_{net}_i2 0 {{rx}}",
                     f"xd_{net}_i1 d_{net} d_{net}_i1 0 0 vpwr vpwr inv_1",
                     f"cd_{net}_i1 d_{net}_i1 0 {{rx}}"]

    # Draw the rows' chains
    for m in CHAIN_STAGES:
        p = f"r{m}"
        text += ["", f"* chain of {m}", f"v{p}_in {p}_in 0 {_ramp(process, CHAIN_SLEW_NS)}",
                 f"x{p}_drv {p}_in {p}_c0 0 0 vpwr vpwr {inv_2}", *_operands(p)]
        for k in range(1, m + 1):
            text += [f"x{p}_fa{k} {p}_a {p}_b {p}_c{k - 1} {p}_s{k} {p}_c{k} 0 0 vpwr vpwr {fa}",
                     f"x{p}_sum{k} {p}_s{k} {p}_s{k}_y 0 0 vpwr vpwr {inv_2}"]
        text += [f"x{p}_end {p}_c{m} {p}_out 0 0 vpwr vpwr {inv_2}", f"c{p}_end {p}_out 0 {{cend}}"]

    # Draw the INV_1 references and the capacitance twin in a circuit of their own: the reference run
    # then evaluates some 60 devices, not the chains' 800
    refs = inv_1_references()
    ref_text = [f"* receiver_derate references: INV_1 on straight ramps, {corner['name']}", *models, *inv_1,
                ".param tfall=10n " + " ".join(f"ru_{c}_{n}=1n rd_{c}_{n}=1n" for c, n in refs),
                "vpwr vpwr 0 {vdd}"]
    for c, n in refs:
        cond = next(x for x in CONDITIONS if x.name == c)
        q = f"ref_{c}_{n}"
        ref_text += [f"v{q} {q}_in 0 pwl(0 0 {LEAD_NS:g}n 0 {{{LEAD_NS:g}n+ru_{c}_{n}}} {{vdd}} "
                     f"{{tfall}} {{vdd}} {{tfall+rd_{c}_{n}}} 0)",
                     f"x{q} {q}_in {q}_y 0 0 vpwr vpwr inv_1", f"c{q} {q}_y 0 {cond.receiver_ff:g}f"]
    cap_ramp = CAP_SLEW_NS / (SLEW_HIGH - SLEW_LOW)
    ref_text += [f"vcap cap_in 0 pwl(0 0 {CAP_RISE_NS:g}n 0 {CAP_RISE_NS + cap_ramp:.6g}n {{vdd}} "
                 f"{CAP_FALL_NS:g}n {{vdd}} {CAP_FALL_NS + cap_ramp:.6g}n 0)",
                 "xcap cap_in cap_y 0 0 vpwr vpwr inv_1", f"ccap cap_y 0 {CAP_LOAD_FF:g}f", ".end"]

    # Start every vector that a later plot sets in the constants plot
    control = [".control", "let vdd_v = @vpwr[dc]", "let half_v = vdd_v / 2", "let up_max = 0", "let down_max = 0",
               "let t_fall_ref = 0", "let t_stop_ref = 0", "let t_step_ref = 0"]
    control += [f"let x_ru_{c}_{n} = 0" for c, n in refs] + [f"let x_rd_{c}_{n} = 0" for c, n in refs]

    # Run each condition
    tmax_ps = stop_ns * 1e3 / STEPS_PER_RUN
    for cond in CONDITIONS:
        control += ["", f"* condition {cond.name}: wire {cond.wire_ff:g} fF, receivers {cond.receiver_ff:g} fF, "
                    f"end {cond.end_ff:g} fF",
                    f"alterparam wire={cond.wire_ff:g}f", f"alterparam rx={cond.receiver_ff:g}f",
                    f"alterparam cend={cond.end_ff:g}f", "reset", f"tran 1p {stop_ns:g}n 0 {tmax_ps:.4g}p"]
        for edge in EDGES:
            start, end = times[edge]
            window = f"from={start:g}n to={end:g}n"

            # Measure each chain net: start, final value, 20, 50 and 80 % points
            for net in chain_nets():
                pre, way = f"{cond.name}_{net}", sense(net, edge)
                names = {w: measure(pre, edge, w) for w in ("v0", "v1", "lo", "hi", "t20", "t50", "t80")}
                control += [f"meas tran {names['v0']} find v(d_{net}) at={start:g}n",
                            f"meas tran {names['v1']} find v(d_{net}) at={end:g}n",
                            f"let {names['lo']} = {names['v0']} + {SLEW_LOW} * ({names['v1']} - {names['v0']})",
                            f"let {names['hi']} = {names['v0']} + {SLEW_HIGH} * ({names['v1']} - {names['v0']})",
                            f"meas tran {names['t20']} when v(d_{net})=$&{names['lo']} {way}=1 {window}",
                            f"meas tran {names['t80']} when v(d_{net})=$&{names['hi']} {way}=1 {window}",
                            f"meas tran {names['t50']} when v(d_{net})=$&half_v {way}=1 {window}"]
                expect += [names[w] for w in ("v0", "v1", "t20", "t50", "t80")]

            # Measure each INV receiver's output
            for arc in arcs():
                if arc.kind == "fa_gdi_1_cin":
                    continue
                pre, way = f"{cond.name}_{arc.output_net}", flip(sense(arc.input_net, edge))
                names = {w: measure(pre, edge, w) for w in ("v0", "v1", "t50")}
                control += [f"meas tran {names['v0']} find v(d_{arc.output_net}) at={start:g}n",
                            f"meas tran {names['v1']} find v(d_{arc.output_net}) at={end:g}n",
                            f"meas tran {names['t50']} when v(d_{arc.output_net})=$&half_v {way}=1 {window}"]
                expect += list(names.values())

            # Measure each row's chain: input and output 50 % points, output start and end
            for m in CHAIN_STAGES:
                pre = f"{cond.name}_m{m}"
                names = {w: measure(pre, edge, w) for w in ("tin", "tout", "v0", "v1")}
                control += [f"meas tran {names['tin']} when v(r{m}_in)=$&half_v {edge}=1 {window}",
                            f"meas tran {names['tout']} when v(r{m}_out)=$&half_v {edge}=1 {window}",
                            f"meas tran {names['v0']} find v(r{m}_out) at={start:g}n",
                            f"meas tran {names['v1']} find v(r{m}_out) at={end:g}n"]
                expect += list(names.values())

        # Keep each INV_1 receiver's input slews for its reference, as full ramps
        for c, n in refs:
            if c != cond.name:
                continue
            for edge in EDGES:
                way = "ru" if sense(n, edge) == "rise" else "rd"
                t20, t80 = measure(f"{c}_{n}", edge, "t20"), measure(f"{c}_{n}", edge, "t80")
                control.append(f"let x_{way}_{c}_{n} = ({t80} - {t20}) / {SLEW_HIGH - SLEW_LOW}")

    # Time the reference run from the longest ramps
    control += ["", "* reference run: the INV_1 twins on straight ramps, in their own circuit"]
    for c, n in refs:
        for way, top in (("ru", "up_max"), ("rd", "down_max")):
            control += [f"if x_{way}_{c}_{n} > {top}", f"  let {top} = x_{way}_{c}_{n}", "end"]
    control += [f"let t_fall_ref = {LEAD_NS:g}e-9 + up_max + {REF_SETTLE_NS:g}e-9",
                f"if t_fall_ref < {CAP_FALL_NS + REF_SETTLE_NS:g}e-9",
                f"  let t_fall_ref = {CAP_FALL_NS + REF_SETTLE_NS:g}e-9", "end",
                f"let t_stop_ref = t_fall_ref + down_max + {REF_SETTLE_NS:g}e-9",
                f"let t_step_ref = t_stop_ref / {STEPS_PER_RUN}"]
    control.append(f"source {REFERENCES}")
    for c, n in refs:
        control += [f"alterparam ru_{c}_{n}=$&x_ru_{c}_{n}", f"alterparam rd_{c}_{n}=$&x_rd_{c}_{n}"]
    control += ["alterparam tfall=$&t_fall_ref", "reset", "tran 1p $&t_stop_ref 0 $&t_step_ref"]
    for c, n in refs:
        q = f"ref_{c}_{n}"
        for way in ("rise", "fall"):
            names = {w: f"{q}_{way[0]}_{w}" for w in ("tin", "tout")}
            control += [f"meas tran {names['tin']} when v({q}_in)=$&half_v {way}=1",
                        f"meas tran {names['tout']} when v({q}_y)=$&half_v {flip(way)}=1"]
            expect += list(names.values())
        control += [f"meas tran {q}_v1 find v({q}_y) at=$&t_stop_ref"]
        expect.append(f"{q}_v1")

    # Measure INV_1's pin capacitance: the charge its ramp source delivers on each edge
    control += [f"meas tran cap_q_r integ i(vcap) from={CAP_RISE_NS:g}n to={CAP_FALL_NS:g}n",
                f"meas tran cap_q_f integ i(vcap) from={CAP_FALL_NS:g}n to=$&t_fall_ref",
                "print vdd_v", ".endc", ".end"]
    expect += ["cap_q_r", "cap_q_f", "vdd_v"]
    return Deck("\n".join(text + control) + "\n", "\n".join(ref_text) + "\n", [e.lower() for e in expect])


# ---------------------------------------------------------------- reading a run

@dataclass
class Case:
    kind: str
    condition: str
    edge: str             # the chain input's edge
    arc: Arc
    sim_ps: float
    slew_ns: float
    load_pf: float
    out_direction: str
    table_ps: float | None = None     # the table (INV_1: its schematic) at the measured slew and load
    extrapolated: bool = False
    sta_ps: float | None = None       # OpenSTA's arc of the same instance, no derate
    sta_slew_ns: float | None = None  # the slew OpenSTA propagates to the instance's input
    sta_load_pf: float | None = None  # the load OpenSTA sums on the instance's output

    @property
    def measured_slew_ratio(self) -> float | None:
        """Simulated over table delay at the measured slew; None where the table's delay is not above zero."""
        if self.table_ps is None or self.table_ps <= 0:
            return None
        return self.sim_ps / self.table_ps

    @property
    def sta_ratio(self) -> float | None:
        """Simulated over OpenSTA's arc delay; None where OpenSTA's delay is not above zero."""
        if self.sta_ps is None or self.sta_ps <= 0:
            return None
        return self.sim_ps / self.sta_ps

    def ratio(self, basis: str) -> float | None:
        """The ratio of BASIS: sta or measured_slew."""
        if basis not in BASES:
            raise BenchError(f"no ratio basis {basis}; bases: {', '.join(BASES)}")
        return self.sta_ratio if basis == "sta" else self.measured_slew_ratio

    def label(self) -> str:
        return (f"{self.arc.receiver} {self.arc.related_pin}->{self.arc.output_pin} on {self.arc.input_net}, "
                f"condition {self.condition}, chain input {self.edge}")


def _get(figures: dict, name: str) -> float:
    value = figures.get(name.lower())
    if value is None:
        raise BenchError(f"ngspice printed no figure {name}")
    return value


def check_settled(figures: dict, vdd: float) -> None:
    """Every measured net starts and ends within 2 % of vdd of its rails."""
    bound, late = SETTLE_SHARE * vdd, []
    for cond in CONDITIONS:
        for edge in EDGES:
            probes = [(f"{cond.name}_{n}", sense(n, edge)) for n in chain_nets()]
            probes += [(f"{cond.name}_{a.output_net}", flip(sense(a.input_net, edge)))
                       for a in arcs() if a.kind != "fa_gdi_1_cin"]
            probes += [(f"{cond.name}_m{m}", edge) for m in CHAIN_STAGES]
            for pre, way in probes:
                start, end = (0.0, vdd) if way == "rise" else (vdd, 0.0)
                v0, v1 = _get(figures, measure(pre, edge, "v0")), _get(figures, measure(pre, edge, "v1"))
                if abs(v0 - start) > bound or abs(v1 - end) > bound:
                    late.append(f"{pre} ({edge}): {v0:.3f} to {v1:.3f} V")
    if late:
        raise BenchError(f"{len(late)} nets not within {SETTLE_SHARE:.0%} of their rails at the window ends "
                         f"(first: {'; '.join(late[:3])}); lengthen WINDOWS_NS")


def inv_1_capacitance_pf(figures: dict, vdd: float) -> float:
    """Charge over swing of INV_1's input, the greater of both edges."""
    return max(abs(_get(figures, "cap_q_r")), abs(_get(figures, "cap_q_f"))) / vdd * 1e12


def cases(figures: dict, loads: dict) -> list[Case]:
    """Each receiver arc's simulated delay, input slew and load from a run's figures.
    LOADS maps an output net (c2, s2, ...) of a receiving stage and condition to its load in pF."""
    found = []
    for cond in CONDITIONS:
        for edge in EDGES:
            for arc in arcs():
                pre_in = f"{cond.name}_{arc.input_net}"
                t_in = _get(figures, measure(pre_in, edge, "t50"))
                t_out = _get(figures, measure(f"{cond.name}_{arc.output_net}", edge, "t50"))
                slew = _get(figures, measure(pre_in, edge, "t80")) - _get(figures, measure(pre_in, edge, "t20"))
                if slew <= 0:
                    raise BenchError(f"{pre_in} ({edge}): 80 % point before the 20 % point")
                way = sense(arc.input_net, edge)
                out = flip(way) if arc.inverting else way
                load = cond.receiver_ff * 1e-3 if arc.kind != "fa_gdi_1_cin" else loads[(cond.name, arc.output_net)]
                found.append(Case(arc.kind, cond.name, edge, arc, (t_out - t_in) * 1e12, slew * 1e9, load, out))
    return found


def reference_delays(figures: dict, vdd: float) -> dict:
    """(condition, net, input direction) -> INV_1 delay on its straight ramp, ps."""
    out = {}
    for c, n in inv_1_references():
        # Check that the twin's output came back to its rail
        end = _get(figures, f"ref_{c}_{n}_v1")
        if abs(end - vdd) > SETTLE_SHARE * vdd:
            raise BenchError(f"ref_{c}_{n}: INV_1 twin ends at {end:.3f} V, not within {SETTLE_SHARE:.0%} of vdd")
        for way in ("rise", "fall"):
            q = f"ref_{c}_{n}_{way[0]}"
            out[(c, n, way)] = (_get(figures, f"{q}_tout") - _get(figures, f"{q}_tin")) * 1e12
    return out


# ---------------------------------------------------------------- tables

def _where(index: tuple, x: float) -> tuple[int, float]:
    # Find the segment as OpenSTA does: the end segments reach past the grid.
    if x <= index[0]:
        k = 0
    elif x >= index[-1]:
        k = len(index) - 2
    else:
        k = max(i for i in range(len(index) - 1) if index[i] <= x)
    return k, (x - index[k]) / (index[k + 1] - index[k])


def table_value(table, slew_ns: float, load_pf: float) -> tuple[float, bool]:
    """Bilinear interpolation in the table's own indices, and whether the point lies off the grid.
    Off the grid the end segments extend, as OpenSTA extends them."""
    inside = table.index_1[0] <= slew_ns <= table.index_1[-1] and table.index_2[0] <= load_pf <= table.index_2[-1]
    if inside:
        return table.at(slew_ns, load_pf), False
    i, t = _where(table.index_1, slew_ns)
    j, u = _where(table.index_2, load_pf)
    v = table.values
    return ((1 - t) * (1 - u) * v[i][j] + t * (1 - u) * v[i + 1][j]
            + (1 - t) * u * v[i][j + 1] + t * u * v[i + 1][j + 1]), True


def when_holds(when: str, levels: dict) -> bool:
    """Value of a Liberty condition (! & | and pin names) at LEVELS."""
    if not re.fullmatch(r"[\w\s!&|()]*", when):
        raise BenchError(f"cannot read the condition {when!r}")
    text = re.sub(r"[A-Za-z_]\w*", lambda m: str(levels[m.group()]) if m.group() in levels else "?", when)
    if "?" in text:
        raise BenchError(f"the condition {when!r} names a pin other than {sorted(levels)}")
    text = text.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return bool(eval(text, {"__builtins__": {}}, {}))  # noqa: S307 - text holds only 0, 1, not, and, or, ( )


def propagate_table(pin, related: str, kind: str, sense_wanted: str):
    """The table of KIND in the one timing group related to RELATED whose when holds in propagate."""
    levels = {"A": PROPAGATE[0], "B": PROPAGATE[1]}
    chosen = [tables[kind] for attributes, tables in pin.groups(related)
              if kind in tables and attributes.get("timing_sense", sense_wanted) == sense_wanted
              and when_holds(attributes.get("when", "1"), levels)]
    if len(chosen) != 1:
        raise BenchError(f"{pin.where}: {len(chosen)} {sense_wanted} timing groups related to {related} hold "
                         f"{kind} in propagate (A={levels['A']}, B={levels['B']}); one expected")
    return chosen[0]


def liberty_paths(library: str, corner: str) -> dict:
    """Where each cell's Liberty lies: the committed lib/ file, and FA_GDI_1 from build/lib until it lands there."""
    committed = os.path.join(ROOT, "lib", f"{library}__{corner}.lib")
    built = os.path.join(ROOT, "build", "lib", f"{library}__{corner}.lib")
    if not os.path.isfile(committed):
        raise BenchError(f"{committed}: no such Liberty (the committed library)")
    paths = {"inv_2": committed}
    for path in (committed, built):
        if os.path.isfile(path) and re.search(rf'cell\s*\(\s*"?{fa_name(library)}"?\s*\)', open(path).read()):
            paths["fa_gdi_1"] = path
            break
    return paths


def read_tables(library: str, corner: str) -> dict:
    """INV_2's cell, and FA_GDI_1's where a Liberty holds it (else None)."""
    paths = liberty_paths(library, corner)
    try:
        inv_2 = read_liberty(paths["inv_2"], [inv_2_name(library)]).cell(inv_2_name(library))
        fa = (read_liberty(paths["fa_gdi_1"], [fa_name(library)]).cell(fa_name(library))
              if "fa_gdi_1" in paths else None)
    except LibertyReadError as error:
        raise BenchError(str(error)) from None
    return {"inv_2": inv_2, "fa_gdi_1": fa, "paths": paths}


def table_of(case: Case, cells: dict, references: dict) -> tuple[float, bool]:
    """The receiver's table delay at the case's input slew and load, ps."""
    kind = "cell_rise" if case.out_direction == "rise" else "cell_fall"
    if case.kind == "inv_1":
        way = sense(case.arc.input_net, case.edge)
        return references[(case.condition, case.arc.input_net, way)], False
    if case.kind == "inv_2":
        table = cells["inv_2"].pin("Y").table("A", kind)
    else:
        pin = cells["fa_gdi_1"].pin(case.arc.output_pin)
        table = propagate_table(pin, "CIN", kind, "negative_unate" if case.arc.inverting else "positive_unate")
    value, off_grid = table_value(table, case.slew_ns, case.load_pf)
    return value * 1e3, off_grid


def stage_loads(cells: dict, c_inv_1_pf: float) -> dict:
    """Load in pF on each output of a receiving FA_GDI_1 of the derate chain, by condition, as timing
    analysis sums it: wire, INV_2's and INV_1's pins, and the next stage's CIN."""
    c_inv_2 = cells["inv_2"].pin("A").number("capacitance")
    c_cin = cells["fa_gdi_1"].pin("CIN").number("capacitance")
    loads = {}
    for cond in CONDITIONS:
        for k in range(2, DRIVING_STAGES + 1):
            base = cond.wire_ff * 1e-3 + c_inv_2 + c_inv_1_pf
            loads[(cond.name, f"s{k}")] = base
            loads[(cond.name, f"c{k}")] = base + (c_cin if k < DRIVING_STAGES else 0.0)
    return loads


def basis_of(kind: str) -> str:
    """The ratio that sets KIND's derate."""
    return "sta" if kind in STA_KINDS else "measured_slew"


def worst(found: list[Case], basis: str) -> Case | None:
    """The case of the greatest ratio of BASIS; None when no case has one."""
    best = None
    for case in found:
        value = case.ratio(basis)
        if value is not None and (best is None or value > best.ratio(basis)):
            best = case
    return best


def stated(ratio: float) -> float:
    """A late derate from a worst ratio: rounded up to 0.01, and never under 1."""
    return max(1.0, math.ceil(ratio * ROUND - 1e-9) / ROUND)


# ---------------------------------------------------------------- derates file

def derates_path(library: str) -> str:
    return os.path.join(ROOT, "lib", f"{library}__receiver_derates.tcl")


def written_path(library: str, workdir: str) -> str:
    return os.path.join(workdir, f"{library}__receiver_derates.tcl")


def proc_name(library: str) -> str:
    return f"{library}_receiver_derates"


def derates_text(library: str, derates: dict, origin: dict, made: dict | None = None) -> str:
    """The sourced file: one set_timing_derate line per receiver kind per corner, and with MADE (corner ->
    kind -> the case that set it) a comment on each."""
    # Keep each number beside its unit across the wrap
    chain = "; ".join(f"condition {c.name}: wire {c.wire_ff:g}~fF, receivers' loads {c.receiver_ff:g}~fF"
                      for c in CONDITIONS)
    rows = " and ".join(f"{c.end_ff:g}" for c in CONDITIONS)
    runs = textwrap.wrap(f"Set by the derate runs alone: an INV_2 driving a chain of {DRIVING_STAGES} FA_GDI_1 in "
                         f"propagate, input slew {DERATE_SLEW_NS:g}~ns, each SUM and COUT carrying wire, an INV_2 and "
                         f"an INV_1 ({chain}), both edges. The rows that hold them (chains of {CHAIN_STAGES[0]} to "
                         f"{CHAIN_STAGES[-1]} stages, input slew {CHAIN_SLEW_NS:g}~ns, end loads {rows}~fF, both "
                         "edges) set none of them.", 98)
    runs = [line.replace("~", " ") for line in runs]
    lines = [
        f"# {library} receiver derates",
        "#",
        f"# Late cell-delay derates for the receivers of {fa_name(library)}'s SUM and COUT (magtrack",
        "# architecture, section 8; design review R11), per corner, rounded up to 0.01 and never under 1.",
        "# FA_GDI_1 on CIN and INV_2: the worst ratio of ngspice's delay of a receiving instance (its input's",
        "# 50 % of vdd to its output's) to OpenSTA's delay of that instance's arc with no derate, on the same",
        "# netlist, input slew and loads. OpenSTA looks each receiver up at the slew that its tables propagate,",
        "# so this is the receiver's slowdown as your OpenSTA sees it.",
        "# INV_1 (marked below): not drawn, so in no netlist that OpenSTA can time. Its derate is its worst ratio",
        "# of simulated delay to its schematic (circuits/inv_1.cdl) on a straight ramp of the measured input",
        "# slew into the same load; no chain row holds it.",
        "#",
        *[f"# {line}" for line in runs],
        f"# Written by `{origin['command']}` on {origin['date']} at commit {origin['commit']};",
        "# the run is build/derate/ (magtrack/study/receiver_derate.py).",
        f"# Corners: {', '.join(sorted(derates))}, each in its own block below. OpenSTA warns of a derate",
        "# above 2.0 and applies it.",
        "#",
        "# Use, after link_design, at the corner whose Liberty you read:",
        f"#   source lib/{library}__receiver_derates.tcl",
        f"#   {proc_name(library)} tt_025C_1v80 $fa_cin $inv_1 $inv_2",
        "# where each list names the instances that receive a SUM or COUT on that pin: FA_GDI_1 on CIN,",
        "# INV_1 and INV_2 on A. The derate applies to every arc of those instances.",
        "",
        f"proc {proc_name(library)} {{corner fa_gdi_1_cin inv_1 inv_2}} {{",
        "    switch -- $corner {",
    ]
    for corner in sorted(derates):
        lines.append(f"        {corner} {{")
        for kind in KINDS:
            if kind not in STA_KINDS:
                lines.append(f"            # {kind}: measured-slew ratio against its schematic, not timed by OpenSTA")
            if made and kind in made.get(corner, {}):
                lines += [f"            # {line}" for line in textwrap.wrap(f"{kind} from {made[corner][kind]}", 94,
                                                                         subsequent_indent="  ")]
            lines.append(f"            set_timing_derate -late -cell_delay {derates[corner][kind]:.2f} "
                         f"[get_cells ${kind}]")
        lines.append("        }")
    lines += ["        default {",
              f"            error \"{proc_name(library)}: no derates at corner $corner\"",
              "        }", "    }", "}"]
    return "\n".join(lines) + "\n"


def read_derates(path: str, library: str) -> dict:
    """corner -> kind -> derate, from a derates file; a missing or garbled file raises."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no derates file (write it with {COMMAND} {library} --write)")
    text = open(path).read()
    if not re.search(rf"^proc {re.escape(proc_name(library))} ", text, re.M):
        raise BenchError(f"{path}: no proc {proc_name(library)}")
    found = {}
    for block in re.finditer(r"^\s{8}(\w+) \{\n(.*?)^\s{8}\}", text, re.M | re.S):
        corner = block.group(1)
        if corner == "default":
            continue
        values = dict((k, float(v)) for v, k in re.findall(
            r"set_timing_derate -late -cell_delay ([0-9.]+) \[get_cells \$(\w+)\]", block.group(2)))
        if sorted(values) != sorted(KINDS):
            raise BenchError(f"{path}: corner {corner} gives derates for {sorted(values)}, not {list(KINDS)}")
        found[corner] = values
    if not found:
        raise BenchError(f"{path}: no corner's derates found")
    return found


def origin(library: str) -> dict:
    """The run's command, date and commit; the commit says so where lib/ or the bench differ from it."""
    def git(*words):
        try:
            return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.rstrip()
        except FileNotFoundError:
            return ""
    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = git("status", "--porcelain", "lib", "magtrack/study/receiver_derate.py")
    if changed:
        commit += " (" + ", ".join(line[3:] for line in changed.splitlines()) + " as in the working tree)"
    return {"command": f"{COMMAND} {library} --write", "date": datetime.date.today().isoformat(), "commit": commit}


# ---------------------------------------------------------------- OpenSTA

def chain_verilog(library: str) -> str:
    """The rows' chains as one module: ports in<m> and out<m>, A and B of every stage on ports a and b."""
    fa, inv_2 = fa_name(library), inv_2_name(library)
    ports = ["a", "b"] + [f"in{m}" for m in CHAIN_STAGES] + [f"out{m}" for m in CHAIN_STAGES]
    lines = ["// receiver_derate chains: written by magtrack/study/receiver_derate.py",
             f"module receiver_derate_chains ({', '.join(ports)});",
             "  input a, b;", "  input " + ", ".join(f"in{m}" for m in CHAIN_STAGES) + ";",
             "  output " + ", ".join(f"out{m}" for m in CHAIN_STAGES) + ";"]
    for m in CHAIN_STAGES:
        nets = [f"r{m}_c{k}" for k in range(m + 1)] + [f"r{m}_s{k}" for k in range(1, m + 1)]
        lines.append("  wire " + ", ".join(nets) + ";")
        lines.append(f"  {inv_2} r{m}_drv (.A(in{m}), .Y(r{m}_c0));")
        for k in range(1, m + 1):
            lines.append(f"  {fa} r{m}_fa{k} (.A(a), .B(b), .CIN(r{m}_c{k - 1}), .SUM(r{m}_s{k}), .COUT(r{m}_c{k}));")
            lines.append(f"  {inv_2} r{m}_sum{k} (.A(r{m}_s{k}), .Y());")
        lines.append(f"  {inv_2} r{m}_end (.A(r{m}_c{m}), .Y(out{m}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def receivers_of_rows() -> dict:
    """Instances of the rows' chains that receive a SUM or COUT, by kind."""
    fa_cin = [f"r{m}_fa{k}" for m in CHAIN_STAGES for k in range(2, m + 1)]
    inv_2 = [f"r{m}_end" for m in CHAIN_STAGES] + [f"r{m}_sum{k}" for m in CHAIN_STAGES for k in range(1, m + 1)]
    return {"fa_gdi_1_cin": fa_cin, "inv_1": [], "inv_2": inv_2}


def fa_only_liberty(path: str, library: str, out: str) -> str:
    """A copy of PATH holding FA_GDI_1 alone, under its own library name, so that INV_2 comes from lib/."""
    text = open(path).read()
    match = re.search(rf'^\s*cell\s*\(\s*"?{fa_name(library)}"?\s*\)\s*\{{', text, re.M)
    first = re.search(r'^\s*cell\s*\(', text, re.M)
    if not match or not first:
        raise BenchError(f"{path}: no cell {fa_name(library)}")

    # Close the cell's group by counting braces outside strings
    depth, pos = 0, match.end() - 1
    for token in re.finditer(r'"(?:[^"\\\n]|\\.)*"|[{}]', text[pos:]):
        if token.group() == "{":
            depth += 1
        elif token.group() == "}":
            depth -= 1
            if depth == 0:
                end = pos + token.end()
                break
    else:
        raise BenchError(f"{path}: cell {fa_name(library)} is not closed")
    header = re.sub(r'library\s*\(\s*"?([\w.]+)"?\s*\)', r'library ("\1__fa_gdi_1")', text[:first.start()], count=1)
    with open(out, "w") as fh:
        fh.write(header + text[match.start():end] + "\n}\n")
    return out


def derate_chain_verilog(library: str) -> str:
    """The derate chain as one module, instances named as arcs() names them: each INV_2 receiver's output on a
    port <net>_y. The INV_1 receivers are no cells here: OpenSTA cannot time INV_1, so their pins become load
    on their nets (derate_sta_script)."""
    fa, inv_2 = fa_name(library), inv_2_name(library)
    receivers = [a for a in arcs() if a.kind == "inv_2"]
    ports = [f"{a.input_net}_y" for a in receivers]
    lines = ["// receiver_derate derate chain: written by magtrack/study/receiver_derate.py",
             f"module receiver_derate_chain (a, b, d_in, {', '.join(ports)});", "  input a, b, d_in;",
             f"  output {', '.join(ports)};", "  wire " + ", ".join(chain_nets()) + ";",
             f"  {inv_2} drv (.A(d_in), .Y(c0));"]
    for k in range(1, DRIVING_STAGES + 1):
        lines.append(f"  {fa} fa{k} (.A(a), .B(b), .CIN(c{k - 1}), .SUM(s{k}), .COUT(c{k}));")
    for a in receivers:
        lines.append(f"  {inv_2} {a.receiver} (.A({a.input_net}), .Y({a.input_net}_y));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# Report every path with its slews, loads and input pins, so that each arc's delay stands beside the slew
# and load it was looked up at.
REPORT = "-format full_clock_expanded -fields {slew cap input_pins} -digits 6"


def _case_analysis(instances: list[str]) -> list[str]:
    # Hold every stage in propagate: OpenSTA then drops timing groups whose when is false.
    return ["# Hold every stage in propagate", f"foreach fa {{{' '.join(instances)}}} {{",
            f"    set_case_analysis {PROPAGATE[0]} [get_pins $fa/A]",
            f"    set_case_analysis {PROPAGATE[1]} [get_pins $fa/B]", "}"]


def derate_sta_script(libraries: list[str], verilog: str, c_inv_1_pf: float) -> str:
    """The derate chain's runs in OpenSTA with no derate: every INV_2 receiver's path at both edges and both
    conditions, at the deck's input slew and loads."""
    receivers = [a for a in arcs() if a.kind == "inv_2"]
    ports = " ".join(f"{a.input_net}_y" for a in receivers)
    nets = " ".join(f"{p}{k}" for k in range(1, DRIVING_STAGES + 1) for p in ("c", "s"))
    lines = ["# receiver_derate: the derate chain in OpenSTA, no derate"]
    lines += [f"read_liberty {path}" for path in libraries]
    lines += [f"read_verilog {verilog}", "link_design receiver_derate_chain",
              *_case_analysis([f"fa{k}" for k in range(1, DRIVING_STAGES + 1)]),
              f"set_input_transition {DERATE_SLEW_NS:g} [get_ports d_in]"]
    for cond in CONDITIONS:
        lines += [f"# condition {cond.name}: INV_1's pin capacitance on each SUM and COUT, beside the wire",
                  f"set_load {cond.receiver_ff * 1e-3:g} [get_ports {{{ports}}}]",
                  f"set_load {cond.wire_ff * 1e-3 + c_inv_1_pf:.9g} [get_nets {{{nets}}}]"]
        for edge in EDGES:
            for a in receivers:
                lines += [f'puts "receiver_derate arc {cond.name} {edge} {a.input_net}_y"',
                          f"report_checks -unconstrained -{edge}_from [get_ports d_in] -to [get_ports {a.input_net}_y] "
                          f"{REPORT}"]
    lines.append('puts "receiver_derate end"')
    return "\n".join(lines) + "\n"


def sta_script(library: str, corner: str, libraries: list[str], verilog: str, derates: str) -> str:
    """Every row's path, at both edges and both end loads, first plain, then with the derates applied."""
    receivers = receivers_of_rows()
    lines = ["# receiver_derate: the rows' chains in OpenSTA"]
    lines += [f"read_liberty {path}" for path in libraries]
    lines += [f"read_verilog {verilog}", "link_design receiver_derate_chains",
              *_case_analysis([f"r{m}_fa{k}" for m in CHAIN_STAGES for k in range(1, m + 1)]),
              f"set_input_transition {CHAIN_SLEW_NS:g} [get_ports {{{' '.join(f'in{m}' for m in CHAIN_STAGES)}}}]"]

    # Report each path plain, then derated as a user applies the derates
    for phase in ("plain", "derated"):
        if phase == "derated":
            lines += [f"source {derates}",
                      f"{proc_name(library)} {corner} {{{' '.join(receivers['fa_gdi_1_cin'])}}} "
                      f"{{{' '.join(receivers['inv_1'])}}} {{{' '.join(receivers['inv_2'])}}}"]
        for cond in CONDITIONS:
            lines.append(f"set_load {cond.end_ff * 1e-3:g} [get_ports {{{' '.join(f'out{m}' for m in CHAIN_STAGES)}}}]")
            for m in CHAIN_STAGES:
                for edge in EDGES:
                    lines += [f'puts "receiver_derate path {phase} {cond.name} {m} {edge}"',
                              f"report_checks -unconstrained -{edge}_from [get_ports in{m}] -to [get_ports out{m}] "
                              f"{REPORT}"]
    lines.append('puts "receiver_derate end"')
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- reading OpenSTA

INPUT_PINS = ("A", "B", "CIN")
OUTPUT_PINS = ("Y", "SUM", "COUT")
_NUMBER = r"-?\d+\.\d+"
_EXTERNAL = re.compile(rf"({_NUMBER})\s+({_NUMBER}) ([v^]) input external delay")
_STEP = re.compile(rf"((?:{_NUMBER}\s+){{2,3}}{_NUMBER}) ([v^]) (\S+) \(([\w.]+)\)")
_ARRIVAL = re.compile(rf"({_NUMBER})\s+data arrival time")
# OpenSTA warns of every derate above 2.0 and applies it; that warning is the one line it may add.
_DERATE_WARNING = re.compile(r"Warning \d+: \S+ line \d+, derating factor greater than 2\.0\.")
# Expect a report's lines in this order, before its steps and after them.
_HEAD = (re.compile(r"Startpoint: (\S+) \(input port\)"), re.compile(r"Endpoint: (\S+) \(output port\)"),
         re.compile(r"Path Group: unconstrained"), re.compile(r"Path Type: max"),
         re.compile(r"Cap\s+Slew\s+Delay\s+Time\s+Description"), re.compile(r"-{20,}"))
_TAIL = (re.compile(r"-{20,}"), re.compile(r"\(Path is unconstrained\)"))


@dataclass
class Step:
    kind: str             # in_port, in_pin, out_pin or out_port
    name: str             # a port, or instance/pin
    cell: str
    edge: str             # rise or fall
    cap_pf: float | None  # on driving pins and the input port
    slew_ns: float
    delay_ns: float
    time_ns: float


@dataclass
class Path:
    start: str = ""
    end: str = ""
    edge: str = ""        # the startpoint's edge
    steps: list = field(default_factory=list)
    arrival_ns: float | None = None


@dataclass(frozen=True)
class StaArc:
    instance: str
    related_pin: str
    output_pin: str
    out_direction: str
    delay_ps: float
    slew_ns: float        # at the instance's input pin
    load_pf: float        # on the instance's output pin


def _step(match: re.Match, where: str) -> Step:
    # Tell the step's kind from its pin, then check that it carries that kind's columns.
    numbers = [float(x) for x in match.group(1).split()]
    edge = "rise" if match.group(2) == "^" else "fall"
    name, cell = match.group(3), match.group(4)
    if cell in ("in", "out"):
        kind = "in_port" if cell == "in" else "out_port"
    else:
        pin = name.rsplit("/", 1)[-1]
        if "/" not in name or pin not in INPUT_PINS + OUTPUT_PINS:
            raise BenchError(f"{where}: cannot read the pin {name!r}")
        kind = "in_pin" if pin in INPUT_PINS else "out_pin"
    wanted = 4 if kind in ("in_port", "out_pin") else 3
    if len(numbers) != wanted:
        raise BenchError(f"{where}: {len(numbers)} numbers on the {kind} line of {name}, not {wanted}")
    cap = numbers.pop(0) if wanted == 4 else None
    return Step(kind, name, cell, edge, cap, *numbers)


def parse_reports(text: str) -> dict:
    """Every report of an OpenSTA log that this module wrote: (marker words) -> Path. Each line must be a
    marker, a line of a report in its place, a blank, or OpenSTA's warning of a derate above 2.0; any other
    line raises, as does a log without its last marker."""
    reports, path, state = {}, None, "outside"
    for number, line in enumerate(text.splitlines(), 1):
        where, words = f"OpenSTA log line {number}", line.strip()
        if not words or _DERATE_WARNING.fullmatch(words):
            continue

        # Take the markers that the scripts print
        if state == "ended":
            raise BenchError(f"{where}: {words!r} after the last report")
        if words == "receiver_derate end":
            if state not in ("outside", "done"):
                raise BenchError(f"{where}: the last report is not finished")
            state = "ended"
            continue
        marker = re.fullmatch(r"receiver_derate (path|arc)((?: \w+)+)", words)
        if marker:
            if state not in ("outside", "done"):
                raise BenchError(f"{where}: the report before {words!r} is not finished")
            key = (marker.group(1), *marker.group(2).split())
            if key in reports:
                raise BenchError(f"{where}: a second report {' '.join(key)}")
            path = reports[key] = Path()
            state = 0
            continue

        # Read the report's head, its steps, then its tail
        if isinstance(state, int) and state < len(_HEAD):
            found = _HEAD[state].fullmatch(words)
            if not found:
                raise BenchError(f"{where}: cannot read {words!r}")
            if state == 0:
                path.start = found.group(1)
            elif state == 1:
                path.end = found.group(1)
            state = state + 1 if state + 1 < len(_HEAD) else "external"
        elif state == "external":
            found = _EXTERNAL.fullmatch(words)
            if not found:
                raise BenchError(f"{where}: cannot read {words!r}")
            path.edge = "rise" if found.group(3) == "^" else "fall"
            state = "steps"
        elif state == "steps":
            arrival, step = _ARRIVAL.fullmatch(words), _STEP.fullmatch(words)
            if arrival:
                path.arrival_ns = float(arrival.group(1))
                state = "tail0"
            elif step:
                path.steps.append(_step(step, where))
            else:
                raise BenchError(f"{where}: cannot read {words!r}")
        elif state in ("tail0", "tail1"):
            if not _TAIL[int(state[-1])].fullmatch(words):
                raise BenchError(f"{where}: cannot read {words!r}")
            state = "tail1" if state == "tail0" else "done"
        else:
            raise BenchError(f"{where}: cannot read {words!r}")
    if state != "ended":
        raise BenchError("OpenSTA stopped before its last report")
    return reports


def path_arcs(path: Path, where: str) -> list[StaArc]:
    """The cell arcs of a path, in order: its input port, then an input and an output pin of each instance,
    then its output port."""
    steps = path.steps
    kinds = [s.kind for s in steps]
    if len(steps) < 4 or kinds[0] != "in_port" or kinds[-1] != "out_port" or len(steps) % 2:
        raise BenchError(f"{where}: the path's steps are {kinds}")
    if steps[0].name != path.start or steps[-1].name != path.end or steps[0].edge != path.edge:
        raise BenchError(f"{where}: the path's steps do not run from {path.start} to {path.end}")
    found = []
    for into, out in zip(steps[1:-1:2], steps[2:-1:2]):
        instance, related = into.name.rsplit("/", 1)
        if into.kind != "in_pin" or out.kind != "out_pin" or not out.name.startswith(f"{instance}/"):
            raise BenchError(f"{where}: {into.name} and {out.name} are not one instance's input and output")
        found.append(StaArc(instance, related, out.name.rsplit("/", 1)[1], out.edge, out.delay_ns * 1e3,
                            into.slew_ns, out.cap_pf))
    return found


def parse_sta(text: str) -> dict:
    """(phase, condition, m, edge) -> path delay in ps, from the rows' reports; a report that cannot be read
    raises."""
    found = {}
    for key, path in parse_reports(text).items():
        where = f"OpenSTA report {' '.join(key)}"
        if key[0] != "path" or len(key) != 5 or not key[3].isdigit():
            raise BenchError(f"{where}: not a report of the rows")
        phase, cond, m, edge = key[1], key[2], int(key[3]), key[4]

        # Check the path: its ends, the input's edge and every stage of the chain
        if path.start != f"in{m}" or path.end != f"out{m}":
            raise BenchError(f"{where}: not the path from in{m} to out{m}")
        if path.edge != edge:
            raise BenchError(f"{where}: the input does not {edge}")
        stages = [a.instance for a in path_arcs(path, where)]
        wanted = [f"r{m}_drv"] + [f"r{m}_fa{k}" for k in range(1, m + 1)] + [f"r{m}_end"]
        if stages != wanted:
            raise BenchError(f"{where}: the path runs through {stages}, not {wanted}")
        found[(phase, cond, m, edge)] = path.arrival_ns * 1e3
    wanted = {(p, c.name, m, e) for p in ("plain", "derated") for c in CONDITIONS for m in CHAIN_STAGES for e in EDGES}
    if set(found) != wanted:
        raise BenchError(f"OpenSTA gave {len(set(found) & wanted)} of {len(wanted)} path reports"
                         f"{' and others' if set(found) - wanted else ''}")
    return found


def parse_arcs(text: str) -> dict:
    """(condition, edge, instance, output pin) -> StaArc, from the derate chain's reports. An arc reported on
    several paths must read the same on each; a report that cannot be read raises."""
    found, reports = {}, parse_reports(text)
    ports = [f"{a.input_net}_y" for a in arcs() if a.kind == "inv_2"]
    wanted = {("arc", c.name, e, p) for c in CONDITIONS for e in EDGES for p in ports}
    if set(reports) != wanted:
        raise BenchError(f"OpenSTA gave {len(set(reports) & wanted)} of {len(wanted)} arc reports"
                         f"{' and others' if set(reports) - wanted else ''}")
    for key, path in reports.items():
        where = f"OpenSTA report {' '.join(key)}"
        _, cond, edge, port = key
        if path.start != "d_in" or path.end != port or path.edge != edge:
            raise BenchError(f"{where}: not the path from d_in ({edge}) to {port}")
        for arc in path_arcs(path, where):
            name = (cond, edge, arc.instance, arc.output_pin)
            if name in found and found[name] != arc:
                raise BenchError(f"{where}: {arc.instance} {arc.related_pin}->{arc.output_pin} reads {arc}, "
                                 f"elsewhere {found[name]}")
            found[name] = arc
    return found


# The load that OpenSTA sums on a receiver's output may differ from the deck's by the Liberty's rise and
# fall capacitances against its capacitance; more than this share means that the netlists differ.
LOAD_SHARE = 0.01


def attach_sta(found: list[Case], sta_arcs: dict) -> None:
    """Set each case's OpenSTA arc: the same instance, arc, condition and edge, at the deck's load."""
    for case in found:
        if case.kind not in STA_KINDS:
            continue
        key = (case.condition, case.edge, case.arc.receiver, case.arc.output_pin)
        arc = sta_arcs.get(key)
        if arc is None:
            raise BenchError(f"OpenSTA reported no arc {case.label()}")
        if arc.related_pin != case.arc.related_pin or arc.out_direction != case.out_direction:
            raise BenchError(f"OpenSTA's arc {arc.related_pin}->{arc.output_pin} {arc.out_direction} is not "
                             f"{case.label()} with its output {case.out_direction}")
        if abs(arc.load_pf - case.load_pf) > LOAD_SHARE * case.load_pf:
            raise BenchError(f"{case.label()}: OpenSTA's load {arc.load_pf * 1e3:.3f} fF is not the deck's "
                             f"{case.load_pf * 1e3:.3f} fF")
        case.sta_ps, case.sta_slew_ns, case.sta_load_pf = arc.delay_ps, arc.slew_ns, arc.load_pf


# ---------------------------------------------------------------- running OpenSTA

def sta_libraries(library: str, corner: str, workdir: str) -> list[str]:
    """The Liberty files that OpenSTA reads: INV_2's, and FA_GDI_1's alone where it is not in lib/ yet."""
    paths = liberty_paths(library, corner)
    if "fa_gdi_1" not in paths:
        raise BenchError(f"{fa_name(library)} is in neither lib/{library}__{corner}.lib nor "
                         f"build/lib/{library}__{corner}.lib; no path of the rows can be timed")
    libraries = [paths["inv_2"]]
    if paths["fa_gdi_1"] != paths["inv_2"]:
        libraries.append(fa_only_liberty(paths["fa_gdi_1"], library, os.path.join(workdir, "fa_gdi_1_only.lib")))
    return [os.path.abspath(p) for p in libraries]


def _sta(script_text: str, name: str, workdir: str) -> str:
    # Run one script; keep it and its log in WORKDIR.
    script = os.path.join(workdir, f"{name}.tcl")
    with open(script, "w") as fh:
        fh.write(script_text)
    proc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", script], cwd=workdir, capture_output=True,
                          text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as fh:
        fh.write(log)
    if proc.returncode != 0:
        raise BenchError(f"sta exited {proc.returncode}; log in {workdir}/{name}.log")
    return log


def _prepare_sta(library: str, corner: str, workdir: str, name: str, verilog_text: str) -> tuple[list, str]:
    # Check the tool, write the netlist, and pick the Liberty files
    if shutil.which("sta") is None:
        raise BenchError("missing tool: sta (OpenSTA, not on PATH)")
    os.makedirs(workdir, exist_ok=True)
    libraries = sta_libraries(library, corner, workdir)
    verilog = os.path.join(workdir, f"{name}.v")
    with open(verilog, "w") as fh:
        fh.write(verilog_text)
    return libraries, os.path.abspath(verilog)


def run_sta(library: str, corner: str, derates: str, workdir: str) -> dict:
    """OpenSTA's path delays of the rows' chains, plain and derated, ps."""
    libraries, verilog = _prepare_sta(library, corner, workdir, "chains", chain_verilog(library))
    text = sta_script(library, corner, libraries, verilog, os.path.abspath(derates))
    return parse_sta(_sta(text, "chains", workdir))


def run_derate_sta(library: str, corner: str, c_inv_1_pf: float, workdir: str) -> dict:
    """OpenSTA's arcs of every receiving instance of the derate chain, no derate."""
    libraries, verilog = _prepare_sta(library, corner, workdir, "derate_chain", derate_chain_verilog(library))
    return parse_arcs(_sta(derate_sta_script(libraries, verilog, c_inv_1_pf), "derate_chain", workdir))


def chain_figures(spice_figures: dict, sta: dict) -> dict:
    """Each row's ngspice delay, OpenSTA's plain and derated delays, and derated less ngspice, ps."""
    out = {}
    for cond in CONDITIONS:
        for m in CHAIN_STAGES:
            for edge in EDGES:
                pre = f"{cond.name}_m{m}"
                sim = (_get(spice_figures, measure(pre, edge, "tout")) - _get(spice_figures, measure(pre, edge, "tin")))
                name = f"chain_m{m}_{edge}_{cond.name}"
                out[f"{name}_spice_ps"] = sim * 1e12
                out[f"{name}_sta_plain_ps"] = sta[("plain", cond.name, m, edge)]
                out[f"{name}_sta_ps"] = sta[("derated", cond.name, m, edge)]
                out[f"{name}_margin_ps"] = sta[("derated", cond.name, m, edge)] - sim * 1e12
    for m in CHAIN_STAGES:
        out[f"chain_m{m}_margin_ps"] = min(v for k, v in out.items()
                                           if k.startswith(f"chain_m{m}_") and k.endswith("_margin_ps"))
    return out


# ---------------------------------------------------------------- one corner

def extract(library: str, workdir: str) -> str:
    """Netlists of FA_GDI_1 and INV_2 by signoff extract, the ones that signoff's checks simulate."""
    folder = os.path.join(workdir, "extracted", library)
    cells = [fa_name(library), inv_2_name(library)]
    command = ["signoff", "extract", f"signoff/{library}.toml", *cells, "--out",
               os.path.join(workdir, "extract_log", library), "--to", folder]
    print("receiver_derate: " + " ".join(command), flush=True)
    try:
        proc = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("missing tool: signoff (not on PATH)") from None
    if proc.returncode != 0:
        raise BenchError(f"signoff extract exited {proc.returncode}: {(proc.stdout + proc.stderr)[-2000:]}")
    for cell in cells:
        if not os.path.isfile(os.path.join(folder, f"{cell}.spice")):
            raise BenchError(f"signoff extract wrote no {folder}/{cell}.spice")
    return folder


def simulate(library: str, corner: dict, netlists: list[str], workdir: str, header: str = "") -> dict:
    """One ngspice process for one corner: the figures of every run."""
    text = deck(library, corner, netlists, header)
    started = time.time()
    os.makedirs(workdir, exist_ok=True)
    with open(os.path.join(workdir, REFERENCES), "w") as fh:
        fh.write(text.references)
    try:
        figures = spice.run(text.text, workdir, expect=text.expect)
    except spice.SpiceError as error:
        raise BenchError(f"{corner['name']}: {error}") from None
    print(f"receiver_derate: {corner['name']} ngspice took {time.time() - started:.1f} s", flush=True)
    return figures


def evaluate(library: str, corner: dict, figures: dict) -> dict:
    """Ratios per receiver kind from a run's figures, with each case; FA_GDI_1's need its Liberty."""
    vdd = float(corner["vdd"])
    check_settled(figures, vdd)
    cells = read_tables(library, corner["name"])
    c_inv_1 = inv_1_capacitance_pf(figures, vdd)
    missing = []
    if cells["fa_gdi_1"] is None:
        missing.append(f"{fa_name(library)} is in neither lib/ nor build/lib at {corner['name']}")
        loads = {(c.name, f"{p}{k}"): 0.0 for c in CONDITIONS for p in "cs" for k in range(2, DRIVING_STAGES + 1)}
    else:
        loads = stage_loads(cells, c_inv_1)
    references = reference_delays(figures, vdd)
    found = cases(figures, loads)
    for case in found:
        if case.kind == "fa_gdi_1_cin" and cells["fa_gdi_1"] is None:
            continue
        case.table_ps, case.extrapolated = table_of(case, cells, references)
    return {"cases": found, "c_inv_1_pf": c_inv_1, "missing": missing, "paths": cells["paths"]}


def _basis_figures(cases: list[Case], kind: str, basis: str, reference: str, label: str) -> dict:
    """The worst ratio of KIND on BASIS, and the cases whose REFERENCE delay is not above 0, named by LABEL."""
    top = worst(cases, basis)
    if top is None:
        raise BenchError(f"{kind}: no case with a {label} delay above zero")
    out = {f"{basis}_ratio_{kind}": getattr(top, f"{basis}_ratio")}
    others = [c for c in cases if getattr(c, reference) <= 0]
    out[f"nonpositive_{label}_cases_{kind}"] = len(others)
    if others:
        out[f"nonpositive_{label}_worst_excess_ps_{kind}"] = max(c.sim_ps - getattr(c, reference) for c in others)
    return out


def kind_figures(found: list[Case]) -> dict:
    """Worst ratios per kind on both bases, and the cases no multiplicative derate can cover (a reference
    delay not above 0). The measured-slew ratios are figures; the ratio of basis_of(kind) sets the derate."""
    out = {}
    for kind in KINDS:
        mine = [c for c in found if c.kind == kind]

        # Take each kind's ratio to its table at the measured slew
        tabled = [c for c in mine if c.table_ps is not None]
        if tabled:
            out.update(_basis_figures(tabled, kind, "measured_slew", "table_ps", "table"))
            out[f"off_grid_cases_{kind}"] = sum(c.extrapolated for c in tabled)

        # Take the ratio to OpenSTA's arc where OpenSTA timed the derate chain
        timed = [c for c in mine if c.sta_ps is not None]
        if kind not in STA_KINDS or not timed:
            continue
        if len(timed) != len(mine):
            raise BenchError(f"{kind}: {len(mine) - len(timed)} of {len(mine)} cases have no OpenSTA arc")
        out.update(_basis_figures(timed, kind, "sta", "sta_ps", "sta"))
    return out


def setting_ratio(figures: dict, kind: str) -> float:
    """The worst ratio that sets KIND's derate."""
    name = f"{basis_of(kind)}_ratio_{kind}"
    if name not in figures:
        raise BenchError(f"no figure {name}, which sets the derate of {kind}")
    return figures[name]


def write_cases(found: list[Case], path: str) -> None:
    """Every case of a run, one line each, for the study's tables."""
    def text(value, form):
        return "" if value is None else format(value, form)

    with open(path, "w") as fh:
        fh.write("kind,receiver,input,output,condition,chain_input,output_edge,sim_ps,table_ps,measured_slew_ratio,"
                 "slew_ns,load_ff,off_grid,sta_ps,sta_ratio,sta_slew_ns,sta_load_ff\n")
        for c in found:
            sta_load = None if c.sta_load_pf is None else c.sta_load_pf * 1e3
            fh.write(f"{c.kind},{c.arc.receiver},{c.arc.input_net},{c.arc.output_net},{c.condition},{c.edge},"
                     f"{c.out_direction},{c.sim_ps:.2f},{text(c.table_ps, '.2f')},{text(c.measured_slew_ratio, '.4f')},"
                     f"{c.slew_ns:.4f},{c.load_pf * 1e3:.3f},{int(c.extrapolated)},{text(c.sta_ps, '.2f')},"
                     f"{text(c.sta_ratio, '.4f')},{text(c.sta_slew_ns, '.4f')},{text(sta_load, '.3f')}\n")


def source(case: Case, basis: str) -> str:
    """The worst case of BASIS in one line: where, and both delays."""
    if basis == "sta":
        return (f"{case.label()}: ngspice {case.sim_ps:.1f} ps, OpenSTA {case.sta_ps:.1f} ps at slew "
                f"{case.sta_slew_ns:.4g} ns and load {case.sta_load_pf * 1e3:.3g} fF")
    table = "its schematic on a straight ramp" if case.kind == "inv_1" else "table"
    past = ", off the grid" if case.extrapolated else ""
    return (f"{case.label()}: ngspice {case.sim_ps:.1f} ps, {table} {case.table_ps:.1f} ps at the measured slew "
            f"{case.slew_ns:.4g} ns and load {case.load_pf * 1e3:.3g} fF{past}")


def sources(found: list[Case]) -> dict:
    """kind -> the case that sets its derate, in one line."""
    out = {}
    for kind in KINDS:
        top = worst([c for c in found if c.kind == kind], basis_of(kind))
        if top is not None:
            out[kind] = source(top, basis_of(kind))
    return out


def describe(found: list[Case]) -> list[str]:
    """Progress lines per kind: the worst case of each basis and its numbers."""
    lines = []
    for kind in KINDS:
        for basis in BASES:
            top = worst([c for c in found if c.kind == kind], basis)
            if top is None:
                continue
            role = "sets the derate" if basis == basis_of(kind) else "a figure"
            against = "OpenSTA's arc" if basis == "sta" else "the measured slew"
            lines.append(f"receiver_derate: worst {kind} against {against} ({role}): {source(top, basis)}")
    lines.append("receiver_derate: INV_1 is not drawn and has no Liberty; its table is its schematic "
                 "(circuits/inv_1.cdl) on a straight ramp of the measured slew into the same load, and its "
                 "derate is that ratio, which no chain row holds")
    return lines


def corner_job(library: str, corner: dict, netlists: list[str], workdir: str, header: str = "") -> dict:
    """One corner's derate runs: ngspice in WORKDIR, then OpenSTA on the derate chain in a folder beside it."""
    figures = simulate(library, corner, netlists, workdir, header)
    result = evaluate(library, corner, figures)
    result["figures"] = figures

    # Time the derate chain where FA_GDI_1 has a Liberty
    if not result["missing"]:
        folder = os.path.join(os.path.dirname(os.path.abspath(workdir)), "sta_derate")
        attach_sta(result["cases"], run_derate_sta(library, corner["name"], result["c_inv_1_pf"], folder))
    write_cases(result["cases"], os.path.join(workdir, "cases.csv"))
    return result


def print_figures(figures: dict) -> None:
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


# ---------------------------------------------------------------- commands

def bench(args) -> int:
    """signoff's bench: one corner from the environment; prints figures, exits non-zero when a check cannot run."""
    env = os.environ
    missing = [k for k in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP") if not env.get(k)]
    if missing:
        print(f"receiver_derate: --bench needs {', '.join(missing)} (signoff sets them)", file=sys.stderr)
        return 1
    corner = {"name": env["SIGNOFF_CORNER"], "process": env["SIGNOFF_PROCESS"], "vdd": float(env["SIGNOFF_VDD"]),
              "temp": float(env["SIGNOFF_TEMP"])}
    workdir = os.path.abspath(env.get("SIGNOFF_DIR") or os.path.join(RUN, "bench", corner["name"]))
    netlist = env.get("SIGNOFF_NETLIST", "")
    header = env.get("SIGNOFF_HEADER", "")
    try:
        # Take the library from signoff's netlist of the bench's cell
        library = args.library
        if not library:
            match = re.search(r"^\.subckt\s+(\w+)__fa_gdi_1\s", open(netlist).read() if os.path.isfile(netlist) else "",
                              re.M | re.I)
            if not match:
                raise BenchError(f"{netlist or 'no SIGNOFF_NETLIST'}: no .subckt LIB__fa_gdi_1; give --library")
            library = match.group(1)
        if library not in LIBRARIES:
            raise BenchError(f"no library {library}; libraries: {', '.join(LIBRARIES)}")
        if header and not os.path.isfile(header):
            raise BenchError(f"{header}: no such header (SIGNOFF_HEADER)")

        # Extract INV_2; FA_GDI_1 is signoff's own netlist where it holds the cell
        folder = extract(library, workdir)
        fa_netlist = netlist if netlist and re.search(rf"^\.subckt\s+{fa_name(library)}\s", open(netlist).read(),
                                                      re.M | re.I) else os.path.join(folder, f"{fa_name(library)}.spice")
        netlists = [fa_netlist, os.path.join(folder, f"{inv_2_name(library)}.spice")]
        print(f"receiver_derate: {library} at {corner['name']}, FA_GDI_1 from {fa_netlist}", flush=True)

        # Simulate, then judge the ratios against the stated derates
        result = corner_job(library, corner, netlists, os.path.join(workdir, "spice"), header)
        for line in describe(result["cases"]):
            print(line, flush=True)
        figures = kind_figures(result["cases"])
        print_figures(figures)
        if result["missing"]:
            raise BenchError("; ".join(result["missing"]))
        path = args.derates or derates_path(library)
        derates = read_derates(path, library)
        if corner["name"] not in derates:
            raise BenchError(f"{path}: no derates at {corner['name']}")
        print_figures({f"derate_margin_{kind}": derates[corner["name"]][kind] - setting_ratio(figures, kind)
                       for kind in KINDS})

        # Time the rows' chains with the derates applied
        sta = run_sta(library, corner["name"], args.derates or derates_path(library), os.path.join(workdir, "sta"))
        print_figures(chain_figures(result["figures"], sta))
    except (BenchError, OSError) as error:
        print(f"receiver_derate: cannot run: {error}", file=sys.stderr)
        return 1
    return 0


def study(args) -> int:
    """Both corners of a library: ratios, and with --write the derates file; then the rows with its derates."""
    library = args.library
    if library not in LIBRARIES:
        print(f"receiver_derate: no library {library}; libraries: {', '.join(LIBRARIES)}", file=sys.stderr)
        return 2
    workdir = os.path.abspath(args.workdir or RUN)
    started = time.time()
    try:
        found_corners = corners(os.path.join(ROOT, "signoff", f"{library}.limits.toml"))
        if args.corner:
            found_corners = [c for c in found_corners if c["name"] in args.corner]
            if not found_corners:
                raise BenchError(f"no corner {args.corner} in signoff/{library}.limits.toml")
        folder = extract(library, workdir)
        netlists = [os.path.join(folder, f"{fa_name(library)}.spice"), os.path.join(folder, f"{inv_2_name(library)}.spice")]

        # Run one ngspice process per corner
        print(f"receiver_derate: {library}, {len(found_corners)} corners, one ngspice process each", flush=True)
        with ProcessPoolExecutor(max_workers=max(1, min(args.jobs, len(found_corners)))) as pool:
            futures = {c["name"]: pool.submit(corner_job, library, c, netlists,
                                              os.path.join(workdir, library, c["name"], "spice"))
                       for c in found_corners}
            results = {name: future.result() for name, future in futures.items()}

        # Print each corner's ratios and what is missing
        derates, made, missing = {}, {}, []
        for name, result in results.items():
            print(f"receiver_derate: {name}", flush=True)
            for line in describe(result["cases"]):
                print(line, flush=True)
            figures = kind_figures(result["cases"])
            print_figures({f"{k}_{name}": v for k, v in figures.items()})
            missing += result["missing"]
            if not result["missing"]:
                derates[name] = {kind: stated(setting_ratio(figures, kind)) for kind in KINDS}
                made[name] = sources(result["cases"])

        # Write the derates file from this run, into the run folder; the user's copy is lib/'s
        path = args.derates or (written_path(library, workdir) if args.write else derates_path(library))
        if args.write:
            if missing:
                raise BenchError("no derates written: " + "; ".join(missing))
            with open(path, "w") as fh:
                fh.write(derates_text(library, derates, origin(library), made))
            print(f"receiver_derate: wrote {path}; copy it to {os.path.relpath(derates_path(library), ROOT)}",
                  flush=True)
        if missing:
            raise BenchError("; ".join(missing))

        # Time the rows' chains with the derates file
        for name, result in results.items():
            sta = run_sta(library, name, path, os.path.join(workdir, library, name, "sta"))
            print_figures({f"{k}_{name}": v for k, v in chain_figures(result["figures"], sta).items()})
    except (BenchError, OSError) as error:
        print(f"receiver_derate: cannot run: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"receiver_derate: took {time.time() - started:.1f} s", flush=True)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog=COMMAND, description="Late derates of the receivers of FA_GDI_1's SUM "
                                     "and COUT, and OpenSTA against ngspice on chains of 1 to 6 stages.")
    parser.add_argument("library", nargs="?", help="mt_dense or mt_12t (with --bench: from SIGNOFF_NETLIST)")
    parser.add_argument("--bench", action="store_true", help="signoff's bench: one corner from SIGNOFF_*")
    parser.add_argument("--write", action="store_true", help="write the derates file from this run, by default "
                        "into the run folder as LIB__receiver_derates.tcl, and time the rows with it")
    parser.add_argument("--derates", help="the derates file (default lib/LIB__receiver_derates.tcl, and with "
                        "--write the run folder's)")
    parser.add_argument("--corner", nargs="*", help="only these corners (not with --write)")
    parser.add_argument("--workdir", help=f"run folder (default {os.path.relpath(RUN, ROOT)})")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    args = parser.parse_args(argv)
    args.library = args.library or None
    if args.bench:
        return bench(args)
    if not args.library:
        parser.error("give a library, or --bench")
    if args.write and args.corner:
        parser.error("--write takes every corner")
    return study(args)


if __name__ == "__main__":
    sys.exit(main())
