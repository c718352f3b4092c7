"""Contact pair count tests."""
import dataclasses

import pytest

from magtrack.geometry import Cell, Rect
from magtrack.library import CELLS, full_name
from magtrack.report_contacts import Counter, ContactError, bbox, count, gap, main, report
from magtrack.rules import load_rules
from magtrack.template import new_cell

RULES = load_rules()
DENSE, TARGET = RULES.template("dense"), RULES.template("12t")
CUT = 170


def counted(cell: Cell, layers=("licon1", "mcon")):
    return Counter(cell, RULES, DENSE, TARGET).sites(layers)


def diff_cell(width: int, w: int, cut_x0: int) -> Cell:
    """One diff region `width` x `w` nm with one licon1 at cut_x0, centred across W, and its li1."""
    cell = Cell("probe", width + 400, 2000)
    y0 = (w - CUT) // 2 // 5 * 5
    cell.add(Rect("diff", 200, 0, 200 + width, w), Rect("licon1", cut_x0, y0, cut_x0 + CUT, y0 + CUT),
             Rect("li1", cut_x0, y0 - 80, cut_x0 + CUT, y0 + CUT + 80))
    return cell


def test_inv_2_matches_its_shapes():
    # Read inv_2 shape by shape: 2 fingers, three diffusion columns with one licon1 in the n strip and one in
    # the p strip each (6), one poly licon1, and one mcon per site on each rail (3 sites, 6 mcons, 2 rails).
    print("reading inv_2's shapes")
    cell = CELLS["inv_2"].draw(full_name("mt_dense", "inv_2"), RULES, DENSE)
    diffs, polys = cell.on("diff"), cell.on("poly")
    on_diff = [c for c in cell.on("licon1") if any(c.overlaps(d) for d in diffs)]
    on_poly = [c for c in cell.on("licon1") if not any(c.overlaps(d) for d in diffs)
               and any(c.overlaps(p) for p in polys)]
    rail_mcons = {y: [m for m in cell.on("mcon") if m.y0 + m.y1 == 2 * y] for y in (0, DENSE.height)}
    columns = sorted({c.x0 for c in on_diff})
    assert len(columns) == 3 and len(on_diff) == 6 and len(on_poly) == 1
    assert [len(v) for v in rail_mcons.values()] == [3, 3] and cell.width == 3 * DENSE.site_width
    # W of each strip: 650 nm nfet, 1000 nm pfet, both over 630 nm, the pair's need at a strip's end
    heights = sorted({d.height for d in diffs})
    assert heights == [650, 1000]

    print("counting inv_2")
    sites = counted(cell)
    by_kind = {k: [s for s in sites if s.kind == k] for k in ("diff licon", "tap licon", "poly licon", "mcon")}
    assert [len(v) for v in by_kind.values()] == [6, 0, 1, 2]
    assert sorted(s.cuts[0] for s in by_kind["diff licon"]) == sorted(on_diff)
    assert [s.cuts for s in by_kind["poly licon"]] == [tuple(on_poly)]
    assert sorted(len(s.cuts) for s in by_kind["mcon"]) == [3, 3]
    assert all(s.rail for s in by_kind["mcon"])
    assert all(s.pair for s in by_kind["diff licon"] + by_kind["mcon"])
    # the gate contact pairs up the npc band
    poly = by_kind["poly licon"][0]
    assert poly.pair and poly.reason == ""
    assert sum(s.pair for s in sites) == 9


def test_gate_contact_band_one_step_short():
    # The band 1655..2360 nm is 705 nm high: 100 + 510 + 100 = 710 do not fit, so up and down fail on
    # licon.15 and the reason of each direction is listed.
    short = dataclasses.replace(TARGET, npc_top=TARGET.npc_top - 5)
    cell = CELLS["inv_2"].draw(full_name("mt_dense", "inv_2"), RULES, DENSE)
    for target, pairs in ((TARGET, True), (short, False)):
        print(f"inv_2's gate contact in the npc band {target.npc_bottom}..{target.npc_top} nm")
        sites = Counter(cell, RULES, DENSE, target).sites(("licon1",))
        poly, = [site for site in sites if site.kind == "poly licon"]
        assert poly.pair is pairs
    assert "up: licon.15: the npc band 1655..2360 nm does not enclose it by 100 nm" in poly.reason
    assert "down: licon.15" in poly.reason
    assert "left: poly.2 to the cell edge" in poly.reason and "right: li.3" in poly.reason


def test_590_holds_a_pair_and_585_does_not():
    # A cut 200 nm from both diff ends along x: licon.5a (40) at both ends of W, 40 + 170 + 170 + 170 + 40 = 590.
    for w, expected in ((590, True), (585, False)):
        print(f"diff {w} nm across W, cut clear of its ends along x")
        site, = counted(diff_cell(570, w, 400))
        assert site.kind == "diff licon" and site.pair is expected
    assert "W 585 nm < 2 x licon.5a + 2 x licon.1 + licon.2 = 590 nm" in site.reason


def test_strip_end_needs_licon_5c():
    # A cut 40 nm from a diff end along x: licon.5c (60) at both ends of W, 60 + 170 + 170 + 170 + 60 = 630.
    for w, expected in ((590, False), (625, False), (630, True)):
        print(f"diff {w} nm across W, cut 40 nm from its left end")
        site, = counted(diff_cell(570, w, 240))
        assert site.pair is expected, (w, site.reason)


def test_nearer_diff_end_decides_in_both_orders():
    # the cut 40 nm from the left end and 360 from the right, then 360 and 40: both need 630 nm
    for cut_x0 in (240, 560):
        print(f"cut at {cut_x0} nm in a 570 nm diff")
        site, = counted(diff_cell(570, 600, cut_x0))
        assert not site.pair and "licon.5c" in site.reason


def test_gap_takes_the_larger_of_x_and_y_in_both_orders():
    a = Rect("li1", 0, 0, 100, 100)
    assert gap(a, Rect("li1", 150, 120, 250, 220)) == 50      # y gap 20, x gap 50
    assert gap(a, Rect("li1", 120, 150, 220, 250)) == 50      # x gap 20, y gap 50
    assert gap(Rect("li1", 150, 120, 250, 220), a) == 50


def test_bbox_in_both_orders():
    a, b = Rect("mcon", 0, 0, 170, 170), Rect("mcon", 360, 0, 530, 170)
    assert bbox([a, b], "li1") == bbox([b, a], "li1") == Rect("li1", 0, 0, 530, 170)


def test_tap_1_pairs_every_site():
    # each tap: 410 nm + 680 nm of the 12-track template >= 120 + 170 + 170 + 170 + 120 = 750 nm;
    # each rail holds two mcons, one per site
    print("counting tap_1")
    sites = count("mt_dense", ["tap_1"], RULES)["tap_1"]
    assert sorted((s.kind, len(s.cuts), s.pair) for s in sites) == [
        ("mcon", 2, True), ("mcon", 2, True), ("tap licon", 1, True), ("tap licon", 1, True)]


def test_one_site_rail_cannot_pair():
    # two mcons in one 460 nm track need 170 + 190 + 170 = 530 nm
    print("counting a one-site cell's rails")
    cell = new_cell("one_site", 1, DENSE, RULES, implants=False, hvtp=False, npc=False)
    sites = counted(cell, ("mcon",))
    assert len(sites) == 2 and all(s.rail and not s.pair and "mcon.2" in s.reason for s in sites)


def test_missing_cell_fails():
    with pytest.raises(ContactError, match="no cell 'nocell_1'"):
        count("mt_dense", ["nocell_1"], RULES)


def test_unknown_cut_layer_fails():
    with pytest.raises(ContactError, match="unknown cut layer 'via'"):
        counted(diff_cell(570, 650, 400), ("via",))


def test_licon_on_nothing_fails():
    cell = Cell("loose", 1000, 2000)
    cell.add(Rect("licon1", 100, 100, 270, 270), Rect("li1", 100, 20, 270, 350))
    with pytest.raises(ContactError, match="joins no diff/tap/poly"):
        counted(cell)


def test_report_lists_each_cell_and_the_library(tmp_path):
    print("writing the report for every cell")
    out = tmp_path / "contacts.md"
    assert main(["mt_dense", "--out", str(out)]) == 0
    text = out.read_text()
    for c in CELLS:
        assert f"| {full_name('mt_dense', c)} |" in text
    assert "| library |" in text and "90 % target" in text
    assert text == report("mt_dense", count("mt_dense", list(CELLS), RULES), RULES)
