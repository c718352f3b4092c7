"""Clock buffer clkbuf_8 tests."""
import dataclasses
import os
import re
from collections import Counter

import klayout.db as kdb
import pytest

from magtrack import circuits
from magtrack.draw.buffer import buffer_rows
from magtrack.draw.inverter import draw_inverter
from magtrack.gds import write_gds
from magtrack.library import CELLS, full_name
from magtrack.rules import load_rules
from magtrack.spice import corner_header, measure_names, run
from magtrack.views.lef import lef_text, pin_shapes
from test_cells import MIN_CONTACTED_W, check_contacted_w, contacted_widths, devices

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "clkbuf_8_balance.sp")
LIB, CELL = "mt_dense", "clkbuf_8"
NAME = full_name(LIB, CELL)
SITE_W, HEIGHT = 460, 2720
SITES = 13
TT = {"name": "tt_025C_1v80", "process": "tt", "vdd": 1.8, "temp": 25}
# the specification's bound on the balance, at tt
BALANCE_MAX_PCT = 10.0

RULES = load_rules()
TPL = RULES.template("dense")


@pytest.fixture(scope="module")
def cell():
    return CELLS[CELL].draw(NAME, RULES, TPL)


def balance_holds(figures: dict) -> bool:
    """The row clkbuf_8_balance: balance_pct at most BALANCE_MAX_PCT."""
    return figures["balance_pct"] <= BALANCE_MAX_PCT


# ---------------------------------------------------------------- devices


def test_devices_match_schematic(cell):
    circ = circuits.load(CELL)
    drawn = Counter((model, w, length) for model, w, length, _, _ in devices(cell))
    wanted = Counter((d.model, round(d.w_um * 1000), round(d.l_um * 1000)) for d in circ.devices)
    print(f"{NAME}: drawn {dict(drawn)}")
    assert drawn == wanted
    assert sum(drawn.values()) == len(circ.devices) == 24


def test_schematic_stages():
    # four fingers from A to N1, eight from N1 to X, each an nfet and a pfet
    circ = circuits.load(CELL)
    assert circ.ports == ("A", "X", "VGND", "VNB", "VPB", "VPWR")
    stages = Counter((d.nets[1], d.nets[0], d.model) for d in circ.devices)
    assert stages == {("A", "N1", "sky130_fd_pr__nfet_01v8"): 4, ("A", "N1", "sky130_fd_pr__pfet_01v8_hvt"): 4,
                      ("N1", "X", "sky130_fd_pr__nfet_01v8"): 8, ("N1", "X", "sky130_fd_pr__pfet_01v8_hvt"): 8}
    for d in circ.devices:
        assert d.l_um == pytest.approx(0.15)
        if d.model.endswith("nfet_01v8"):
            assert d.w_um >= 0.42


def test_contacted_diffusion_wide_enough(cell):
    widths = contacted_widths(cell)
    print(f"{NAME}: {len(widths)} contacted regions, narrowest {min(w for _, w in widths)} nm")
    # thirteen columns on each strip
    assert len(widths) == 26
    assert min(w for _, w in widths) >= MIN_CONTACTED_W
    check_contacted_w(cell)


# ---------------------------------------------------------------- outline and pins


def test_outline_and_area(cell):
    assert (cell.width, cell.height) == (SITES * SITE_W, HEIGHT)
    area = cell.width * cell.height / 1e6
    print(f"{NAME}: {cell.width // SITE_W} sites, {area:.4f} um2 (kit clkbuf_8: 13.76 um2)")
    assert area == pytest.approx(16.2656, abs=1e-9)


@pytest.mark.parametrize("port", ["A", "X"])
def test_pin_on_li1_at_track_crossing(cell, port):
    (label,) = [lab for lab in cell.labels if lab.text == port]
    assert label.layer == "li1"
    assert (label.x - TPL.x_track_offset) % TPL.x_track_pitch == 0
    assert (label.y - TPL.y_track_offset) % TPL.y_track_pitch == 0
    rects = pin_shapes(cell)[port]
    assert {r.layer for r in rects} == {"li1"}


def test_ports_and_lef(cell):
    assert [p.name for p in cell.ports] == ["A", "X", "VGND", "VNB", "VPB", "VPWR"]
    text = lef_text(cell, CELLS[CELL].lef_class)
    assert f"SIZE {SITES * SITE_W / 1000:.3f} BY 2.720 ;" in text
    assert "  PIN X\n    DIRECTION OUTPUT ;" in text


# ---------------------------------------------------------------- connectivity from the GDS


def _read_back(cell, tmp_path):
    """The cell written to GDS and read back by KLayout: merged li1 polygons, licon1 cuts on diff and on
    poly, and the labels."""
    path = tmp_path / f"{cell.name}.gds"
    write_gds(str(path), cell, libname=LIB)
    layout = kdb.Layout()
    layout.read(str(path))
    layout.dbu = 0.001
    top = layout.top_cell()

    def layer(gds_layer, datatype):
        index = layout.find_layer(gds_layer, datatype)
        return kdb.Region(top.begin_shapes_rec(index)) if index is not None else kdb.Region()

    # sky130 GDS numbers: li1 67/20, licon1 66/44, diff 65/20, poly 66/20, li1 label 67/5
    li1 = layer(67, 20).merged()
    licon, diff, poly = layer(66, 44), layer(65, 20), layer(66, 20)
    labels = {}
    index = layout.find_layer(67, 5)
    for shape in top.shapes(index).each():
        if shape.is_text():
            labels[shape.text.string] = kdb.Point(shape.text.x, shape.text.y)
    return li1, licon & diff, licon & poly, labels


def _net(li1, point):
    (polygon,) = [p for p in li1.each() if p.inside(point) or p.touches(kdb.Box(point, point))]
    return kdb.Region(polygon)


def _columns(cuts):
    return sorted({c.bbox().left for c in cuts.each()})


def _rails(cell):
    return kdb.Region([kdb.Box(0, -85, cell.width, 85), kdb.Box(0, HEIGHT - 85, cell.width, HEIGHT + 85)])


def _check_drain_net(cell, li1, diff_cuts, label_point, columns):
    net = _net(li1, label_point)
    on_net = diff_cuts.interacting(net)
    assert _columns(on_net) == columns, f"{cell.name}: drain columns {columns}, joined {_columns(on_net)}"
    assert on_net.count() == 2 * len(columns), "each drain column joins its nfet and pfet licon1"
    assert net.interacting(_rails(cell)).is_empty(), f"{cell.name}: the drain net touches a rail"
    return net


def test_drain_strap_joins_every_drain_column(cell, tmp_path):
    li1, diff_cuts, poly_cuts, labels = _read_back(cell, tmp_path)
    first, second, pc_x0 = buffer_rows(RULES, RULES.kit("diff/tap.3") // 2, (4, 8))
    contacts = first.contacts + second.contacts[1:]
    drains = [contacts[k][0] for k in range(1, len(contacts), 2)]
    print(f"{NAME}: drain columns at x {drains} nm")

    # X: the second stage's four drain columns, one li1 net
    x_net = _check_drain_net(cell, li1, diff_cuts, labels["X"], drains[2:])

    # N1: the first stage's two drain columns and the second stage's gate contact
    (pc2,) = [c for c in poly_cuts.each() if c.bbox().left == pc_x0]
    n1_net = _check_drain_net(cell, li1, diff_cuts, pc2.bbox().center(), drains[:2])
    assert poly_cuts.interacting(n1_net).count() == 1

    # A: the first stage's gate contact alone
    a_net = _net(li1, labels["A"])
    assert diff_cuts.interacting(a_net).is_empty() and poly_cuts.interacting(a_net).count() == 1

    # the three nets are apart by li.3 or more
    gap = RULES.kit("li.3")
    for one, other in ((a_net, n1_net), (n1_net, x_net), (a_net, x_net)):
        assert one.separation_check(other, gap).is_empty()

    # every other diffusion licon1 is a source on a rail
    sources = diff_cuts - diff_cuts.interacting(x_net) - diff_cuts.interacting(n1_net)
    assert sources.count() == 14
    for cut in sources.each():
        assert not _net(li1, cut.bbox().center()).interacting(_rails(cell)).is_empty()


def test_drain_check_catches_a_cut_strap(cell, tmp_path):
    # Cut the X strap over the source column between its second and third drain columns.
    first, second, _ = buffer_rows(RULES, RULES.kit("diff/tap.3") // 2, (4, 8))
    source_x0, source_x1 = second.contacts[4]
    (strap,) = [r for r in cell.on("li1") if r.x0 < source_x0 and source_x1 < r.x1 and r.x0 > first.contacts[-1][1]]
    halves = [dataclasses.replace(strap, x1=source_x0), dataclasses.replace(strap, x0=source_x1)]
    broken = dataclasses.replace(cell, shapes=[r for r in cell.shapes if r != strap] + halves)
    li1, diff_cuts, _, labels = _read_back(broken, tmp_path)
    drains = [c[0] for c in second.contacts[1::2]]
    with pytest.raises(AssertionError, match="drain columns"):
        _check_drain_net(broken, li1, diff_cuts, labels["X"], drains)


# ---------------------------------------------------------------- inverters of more than two fingers


@pytest.mark.parametrize("fingers", [3, 4])
def test_inverter_of_several_fingers_draws(fingers, tmp_path):
    name = f"{LIB}__inv_test_{fingers}"
    inv = draw_inverter(name, RULES, TPL, fingers, wn=650, wp=1000)
    found = devices(inv)
    print(f"{name}: {inv.width // SITE_W} sites, {len(found)} devices")
    assert Counter(model for model, *_ in found) == {"sky130_fd_pr__nfet_01v8": fingers,
                                                      "sky130_fd_pr__pfet_01v8_hvt": fingers}
    check_contacted_w(inv)
    li1, diff_cuts, _, labels = _read_back(inv, tmp_path)
    row_drains = _columns(diff_cuts)[1::2]
    _check_drain_net(inv, li1, diff_cuts, labels["Y"], row_drains)
    assert len(row_drains) == (fingers + 1) // 2


def test_odd_first_stage_is_refused():
    with pytest.raises(NotImplementedError, match="even number"):
        buffer_rows(RULES, 135, (3, 6))


# ---------------------------------------------------------------- balance bench


def _deck(netlist: str, corner: dict) -> str:
    # Compose as signoff does: title, corner, the cell, then the bench's own lines.
    title, body = open(BENCH).read().split("\n", 1)
    body = body.replace(".include ../circuits/", f".include {ROOT}/circuits/")
    return title + "\n" + corner_header(corner["process"], corner["vdd"], corner["temp"]) + \
        f".include {netlist}\n" + body


def test_bench_prints_its_figures():
    names = measure_names(open(BENCH).read())
    assert {"delay_rise_ps", "delay_fall_ps", "balance_pct", "cin_ff"} <= set(names)
    text = open(BENCH).read()
    assert re.search(r"^xdut a x vgnd vgnd vpwr vpwr mt_dense__clkbuf_8$", text, re.M)
    assert re.search(r"^\* Corner: tt_025C_1v80", text, re.M)


def test_balance_on_schematic_at_tt(tmp_path):
    netlist = tmp_path / f"{NAME}.cdl"
    netlist.write_text(circuits.prefixed(circuits.load(CELL), LIB))
    figures = run(_deck(str(netlist), TT), str(tmp_path / TT["name"]))
    print(f"{NAME} schematic at {TT['name']}: rise {figures['delay_rise_ps']:.1f} ps, fall "
          f"{figures['delay_fall_ps']:.1f} ps, balance {figures['balance_pct']:.2f} %, C(A) {figures['cin_ff']:.2f} fF")
    assert figures["balance_pct"] == pytest.approx(
        100 * abs(figures["delay_rise_ps"] - figures["delay_fall_ps"])
        / ((figures["delay_rise_ps"] + figures["delay_fall_ps"]) / 2), rel=1e-3)
    assert 0 < figures["balance_pct"] < BALANCE_MAX_PCT
    assert balance_holds(figures)


@pytest.mark.parametrize("pct, holds", [(10.1, False), (9.9, True), (10.0, True)])
def test_row_bound(pct, holds):
    assert balance_holds({"balance_pct": pct}) is holds
