"""Contact doubler tests."""
from __future__ import annotations

from functools import partial

import pytest

from magtrack.gds import write_gds
from magtrack.geometry import Rect
from magtrack.library import CELLS, full_name
from magtrack.retarget.contacts import ContactError, find_sites, pair_length, split
from magtrack.extract import extract
from magtrack.retarget.run import SOURCE, retarget
from magtrack.rules import load_rules
from magtrack.template import new_cell

RULES = load_rules()
DENSE = RULES.template("dense")
CUT = 170


def retargeted(folder, wn: int):
    """inv_2 as the library draws it but with nfet W `wn`, written as the dense source and retargeted."""
    draw = partial(CELLS["inv_2"].draw, wn=wn)
    cell = draw(full_name(SOURCE, "inv_2"), RULES, DENSE)
    gds = folder / f"w{wn}" / "gds"
    write_gds(str(gds / f"{full_name(SOURCE, 'inv_2')}.gds"), cell, libname=SOURCE)
    print(f"retargeting inv_2 with nfet W {wn} nm from {gds}")
    return retarget("inv_2", RULES, str(gds))


def nfet_sites(result) -> list:
    """The diff licon sites of the nfet strip, left to right: the lowest row of diff contacts."""
    diff = [s for s in result.doubled.sites if s.kind == "diff licon"]
    lowest = min(s.cut.y0 for s in diff)
    return sorted((s for s in diff if s.cut.y0 == lowest), key=lambda s: s.cut.x0)


def outcome(result) -> dict:
    """Site index -> True where the doubler took a pair, else the reason it left the cut single."""
    doubled = result.doubled
    reasons = {m.site: m.reason for m in doubled.misses}
    out = {}
    for site in doubled.sites:
        key = (site.layer, site.indices[0])
        out[key] = True if key in doubled.pairs else reasons[site]
        print(f"  {site.kind} {key} at ({site.cut.x0},{site.cut.y0}): {out[key]}")
    return out


def nfet_cuts(result, wn: int) -> tuple:
    """The target cell's nfet diff, the one diff of height `wn`, and the licon1 cuts on it."""
    diff, = [d for d in result.cell.on("diff") if d.height == wn]
    return diff, sorted(c for c in result.cell.on("licon1") if c.overlaps(diff))


def test_strip_end_pairs_at_630_and_not_at_625(tmp_path):
    # Draw W 630 nm, then 625: an end column's cut has 40 nm of diff along x and more along W, so the
    # graph gives licon.5c (60) to W: 60 + 170 + 170 + 170 + 60 = 630 nm.
    fit = retargeted(tmp_path, 630)
    fit_outcome = outcome(fit)
    short = retargeted(tmp_path, 625)
    short_outcome = outcome(short)

    # check the two end columns of the nfet strip
    ends = [nfet_sites(fit)[0], nfet_sites(fit)[-1]]
    for site in ends:
        key = (site.layer, site.indices[0])
        print(f"end column {key}: W 630 -> {fit_outcome[key]}; W 625 -> {short_outcome[key]}")
        assert fit.doubled.pairs[key].axis == "y"
        assert key not in short.doubled.pairs
        assert "licon.5c" in short_outcome[key] and "+5 nm" in short_outcome[key]
    assert {m.site.indices[0] for m in short.doubled.misses} == {s.indices[0] for s in ends}

    # check the written pairs: kit spacing, licon.5c at both ends of W
    diff, cuts = nfet_cuts(fit, 630)
    for x0 in (min(c.x0 for c in cuts), max(c.x0 for c in cuts)):
        low, high = [c for c in cuts if c.x0 == x0]
        print(f"pair at x {x0}: enclosures {low.y0 - diff.y0} and {diff.y1 - high.y1} nm, gap {high.y0 - low.y1} nm")
        assert (low.y0 - diff.y0, high.y0 - low.y1, diff.y1 - high.y1) == (60, 170, 60)
    print(f"nfet cuts: {len(cuts)} at W 630, {len(nfet_cuts(short, 625)[1])} at W 625")
    assert len(cuts) == 6 and len(nfet_cuts(short, 625)[1]) == 4

    # check every other site keeps its outcome
    others = set(fit_outcome) - {(s.layer, s.indices[0]) for s in ends}
    assert all(fit_outcome[key] is True and short_outcome[key] is True for key in others)


def test_middle_column_pairs_at_590_and_not_at_585(tmp_path):
    # Draw W 590 nm, then 585: the middle column's cut has more diff along x than along W, so W takes
    # licon.5a (40) at both ends: 40 + 170 + 170 + 170 + 40 = 590 nm. The end columns need 630 nm and
    # stay single at both widths.
    fit = retargeted(tmp_path, 590)
    fit_outcome = outcome(fit)
    short = retargeted(tmp_path, 585)
    short_outcome = outcome(short)

    # check the middle column
    middle = nfet_sites(fit)[1]
    key = (middle.layer, middle.indices[0])
    print(f"middle column {key}: W 590 -> {fit_outcome[key]}; W 585 -> {short_outcome[key]}")
    assert fit.doubled.pairs[key].axis == "y"
    assert key not in short.doubled.pairs
    assert "licon.5a" in short_outcome[key] and "+5 nm" in short_outcome[key]

    # check every other site keeps its outcome
    for other in set(fit_outcome) - {key}:
        assert (fit_outcome[other] is True) == (short_outcome[other] is True), other


def test_split_puts_cuts_at_both_ends_on_both_axes():
    for layer, space in (("licon1", 170), ("mcon", 190)):
        length = pair_length(RULES, layer)
        print(f"{layer}: pair length {length} nm")
        assert length == 2 * CUT + space

        # split a pair along y, then along x
        low, high = split(Rect(layer, 100, 200, 100 + CUT, 200 + length), "y", RULES)
        print(f"  along y: {low} {high}")
        assert low == Rect(layer, 100, 200, 100 + CUT, 200 + CUT)
        assert high == Rect(layer, 100, 200 + length - CUT, 100 + CUT, 200 + length)
        assert high.y0 - low.y1 == space
        left, right = split(Rect(layer, 100, 200, 100 + length, 200 + CUT), "x", RULES)
        print(f"  along x: {left} {right}")
        assert left == Rect(layer, 100, 200, 100 + CUT, 200 + CUT)
        assert right == Rect(layer, 100 + length - CUT, 200, 100 + length, 200 + CUT)
        assert right.x0 - left.x1 == space


def probe(tmp_path, *shapes):
    """A 3-site cell of the dense template holding `shapes`, written to GDS and extracted."""
    cell = new_cell("mt_dense__probe", 3, DENSE, RULES)
    cell.add(*shapes)
    path = tmp_path / "mt_dense__probe.gds"
    write_gds(str(path), cell, libname=SOURCE)
    return extract(path)


def test_sites_split_at_a_gate(tmp_path):
    # put two cuts on one diff piece and one li1 (one site) and a third beyond a gate (a second site)
    extracted = probe(tmp_path, Rect("diff", 100, 300, 1200, 800), Rect("poly", 800, 200, 950, 900),
                      Rect("licon1", 200, 400, 370, 570), Rect("licon1", 540, 400, 710, 570),
                      Rect("licon1", 1000, 400, 1170, 570), Rect("li1", 200, 320, 1170, 650))
    sites = [s for s in find_sites(extracted) if s.kind == "diff licon"]
    print("diff licon sites:", [(s.indices, s.cut.x0) for s in sites])
    assert sorted(len(s.indices) for s in sites) == [1, 2]


@pytest.mark.parametrize("shapes, message", [
    ((Rect("licon1", 300, 400, 470, 570), Rect("li1", 300, 320, 470, 650)), "joins no diff/tap/poly"),
    ((Rect("diff", 200, 300, 600, 800), Rect("licon1", 300, 400, 470, 570)), "joins no li1"),
    ((Rect("li1", 300, 1000, 470, 1400), Rect("mcon", 300, 1100, 470, 1270)), "joins no met1"),
])
def test_cut_on_no_conductor_fails(tmp_path, shapes, message):
    extracted = probe(tmp_path, *shapes)
    with pytest.raises(ContactError, match=message) as caught:
        find_sites(extracted)
    print(f"raised: {caught.value}")


def test_command_prints_each_single_cut_with_its_reason(tmp_path, capsys):
    # draw W 625 nm so the end columns stay single, then run the command on it
    from magtrack.retarget.run import main

    draw = partial(CELLS["inv_2"].draw, wn=625)
    out = tmp_path / "build"
    write_gds(str(out / "gds" / f"{full_name(SOURCE, 'inv_2')}.gds"), draw(full_name(SOURCE, "inv_2"), RULES, DENSE),
              libname=SOURCE)
    assert main(["mt_dense", "mt_12t", "inv_2", "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    singles = [line.strip() for line in printed.splitlines() if line.strip().startswith("single ")]
    print("\n".join(singles))
    assert len(singles) == 2
    assert all("diff licon" in line and "licon.5c" in line for line in singles)
    assert "contact sites doubled 5 of 7" in printed


@pytest.mark.parametrize("flip", [False, True])
def test_cheapest_pair_taken_first_in_both_orders(monkeypatch, flip):
    # two single cuts that each widen the cell, 50 and 20 nm, and do not fit together: the cheaper one wins
    from magtrack.retarget import contacts

    first = contacts.Site("mcon", "mcon", (0,), Rect("mcon", 0, 0, 170, 170))
    second = contacts.Site("mcon", "mcon", (1,), Rect("mcon", 1000, 0, 1170, 170))
    sites = [second, first] if flip else [first, second]
    cost = {0: 50, 1: 20}
    monkeypatch.setattr(contacts, "find_sites", lambda extracted: sites)
    monkeypatch.setattr(contacts, "choices", lambda extracted, site: (contacts.Choice("x"),))

    def fits(pairs):
        if len(pairs) > 1:
            return "past the limit", None
        return "", 100 + sum(cost[index] for _, index in pairs)

    result = contacts.double(None, fits)
    print(f"sites in order {[s.indices[0] for s in sites]}: pairs {result.pairs}, misses "
          f"{[(m.site.indices[0], m.reason) for m in result.misses]}")
    assert list(result.pairs) == [("mcon", 1)]
    assert [m.site.indices[0] for m in result.misses] == [0]
    assert result.misses[0].reason == "along x: past the limit"


def short_band_rules(tmp_path):
    """The rule file with the 12-track npc band one grid step short of a gate contact pair in y."""
    text = (RULES.path).read_text()
    line = "npc_top_nm = 2365"
    assert text.count(line) == 1
    path = tmp_path / "short_band.toml"
    path.write_text(text.replace(line, "npc_top_nm = 2360"))
    return load_rules(path)


def test_band_holds_a_pair_at_710_and_not_at_705(tmp_path):
    # 100 + 170 + 170 + 170 + 100 = 710 nm: licon.15, two cuts at the kit's licon.2, licon.15
    from magtrack.retarget.contacts import band_reason

    target = RULES.template("12t")
    print(f"band {target.npc_bottom}..{target.npc_top} nm: {band_reason(target, RULES)!r}")
    assert target.npc_top - target.npc_bottom == 710 and band_reason(target, RULES) == ""
    short = short_band_rules(tmp_path).template("12t")
    reason = band_reason(short, RULES)
    print(f"band {short.npc_bottom}..{short.npc_top} nm: {reason!r}")
    assert reason.startswith("the npc band 1655..2360 nm is 705 nm high, under the 710 nm of a pair in y")


def poly_site(index: int, x0: int) -> object:
    from magtrack.retarget import contacts

    return contacts.Site("poly licon", "licon1", (index,), Rect("licon1", x0, 1075, x0 + CUT, 1245))


@pytest.mark.parametrize("y_widens", [False, True])
def test_gate_contact_tries_x_only_where_y_fails(monkeypatch, y_widens):
    # A gate contact whose y pair fits takes it, even where it widens the cell and x would not: x is
    # never tried. One whose y pair fails pairs along x and keeps y's reason.
    from magtrack.retarget import contacts

    held, failed = poly_site(0, 0), poly_site(1, 1000)
    monkeypatch.setattr(contacts, "find_sites", lambda extracted: [held, failed])
    tried = []

    def fits(pairs):
        axes = {index: choice.axis for (_, index), choice in pairs.items()}
        tried.append(dict(axes))
        if axes.get(1) == "y":
            return "licon.15 to npc_top", None
        return "", 1000 + (200 if y_widens and axes.get(0) == "y" else 0)

    result = contacts.double(None, fits)
    print(f"pairs {result.pairs}, fallbacks {result.fallbacks}, widths {result.widths}")
    assert result.pairs[("licon1", 0)].axis == "y"
    assert not any(axes.get(0) == "x" for axes in tried)
    assert result.pairs[("licon1", 1)].axis == "x"
    assert result.fallbacks[("licon1", 1)] == ("along y: licon.15 to npc_top; along y with a patch: licon.15 to "
                                               "npc_top")
    assert result.widths == ({("licon1", 0): (1000, 1200)} if y_widens else {})


def test_band_one_step_short_leaves_a_gate_contact_single(tmp_path, monkeypatch):
    # The retargeter's trial refuses a y pair in a short band with the band's reason; where x has no room
    # either, the cut stays single and its miss gives both reasons.
    from magtrack.retarget import contacts

    short = short_band_rules(tmp_path).template("12t")
    band = contacts.band_reason(short, RULES)
    site = poly_site(0, 0)
    monkeypatch.setattr(contacts, "find_sites", lambda extracted: [site])

    def fits(pairs):
        if any(choice.axis == "y" for choice in pairs.values()):
            return band, None
        return ("the right edge at kit weights lies at 1900 nm, past 4 sites", None) if pairs else ("", 1800)

    result = contacts.double(None, fits)
    miss, = result.misses
    print(miss.reason)
    assert not result.pairs
    assert miss.reason.startswith("along y: the npc band 1655..2360 nm is 705 nm high")
    assert "along x: the right edge at kit weights lies at 1900 nm, past 4 sites" in miss.reason


def test_inv_2_gate_contact_pairs_along_y_in_the_band_and_along_x_in_a_short_one(tmp_path):
    # Retarget inv_2 with the rule file's band, then with one 5 nm short: y, then x with the band's reason.
    cell = CELLS["inv_2"].draw(full_name(SOURCE, "inv_2"), RULES, DENSE)
    gds = tmp_path / "gds"
    write_gds(str(gds / f"{full_name(SOURCE, 'inv_2')}.gds"), cell, libname=SOURCE)
    for rules, axis in ((RULES, "y"), (short_band_rules(tmp_path), "x")):
        target = rules.template("12t")
        print(f"retargeting inv_2 with the npc band {target.npc_bottom}..{target.npc_top} nm")
        result = retarget("inv_2", rules, str(gds))
        gate, = [site for site in result.doubled.sites if site.kind == "poly licon"]
        key = (gate.layer, gate.indices[0])
        print(f"  gate contact {result.doubled.pairs[key]}; {result.doubled.fallbacks.get(key, '')}")
        assert result.doubled.pairs[key].axis == axis
        assert (key in result.doubled.fallbacks) is (axis == "x")
        polys = result.cell.on("poly")
        cuts = sorted((c.y0, c.y1) for c in result.cell.on("licon1") if any(p.x0 <= c.x0 and c.x1 <= p.x1
                      and p.y0 <= c.y0 and c.y1 <= p.y1 for p in polys))
        print(f"  poly cuts at y {cuts}")
        assert cuts == ([(1755, 1925), (2095, 2265)] if axis == "y" else [(1755, 1925), (1755, 1925)])
    assert "the npc band 1655..2360 nm is 705 nm high" in result.doubled.fallbacks[key]
