"""Constraint graph tests."""
import re
import time

import pytest

from magtrack import build as library
from magtrack.geometry import Rect
from magtrack.retarget.compact import solve, solve_count
from magtrack.extract import Extracted, extract
from magtrack.retarget.graph import ANCHORS, GraphError, build, gate_edges, node
from magtrack.rules import DEFAULT_PATH, load_rules

RULES = load_rules()
LIB = "mt_dense"

# arcs per moved rectangle stay under this
ARCS_PER_RECT = 10


@pytest.fixture(scope="module")
def inv_2(tmp_path_factory):
    out = tmp_path_factory.mktemp("dense")
    name = library.build_cell(LIB, "inv_2", str(out), RULES)
    print(f"built {name}")
    return extract(str(out / "gds" / f"{name}.gds"))


def solved(extracted, axis: str) -> tuple:
    """Least positions at kit weights from the low anchor, with the graph."""
    nodes, arcs, anchors = build(extracted, RULES, axis)
    before, start = solve_count(), time.perf_counter()
    positions = solve(nodes, arcs, [arc.kit for arc in arcs], anchors[0])
    print(f"{extracted.name} {axis}: {len(nodes)} nodes, {len(arcs)} arcs, {solve_count() - before} solve "
          f"in {(time.perf_counter() - start) * 1000:.1f} ms")
    return positions, nodes, arcs, anchors


def index_of(extracted, layer: str, x0: int, y0: int) -> int:
    """The index of the shape of `layer` with low corner (x0, y0)."""
    found = [i for i, r in enumerate(extracted.layers[layer]) if (r.x0, r.y0) == (x0, y0)]
    assert len(found) == 1, f"{layer} at ({x0},{y0}): {len(found)} shapes"
    return found[0]


def tiny(*shapes, layers=None) -> Extracted:
    """A hand-made cell of li1 strips (Rect, net) in a 1200 x 1000 nm outline, no rails."""
    outline = Rect("prBoundary", 0, 0, 1200, 1000)
    drawn = {"li1": tuple(r for r, _ in shapes), "prBoundary": (outline,)}
    drawn.update(layers or {})
    return Extracted("tiny.gds", "tiny", outline, drawn, (), (), (), (), (), {r: net for r, net in shapes})


def strip_arcs(extracted, rule: str) -> list:
    """Arcs of `rule` between two shapes, as (low shape corner x, high shape corner x, kit, relaxed)."""
    _, arcs, anchors = build(extracted, RULES, "x")
    strips = extracted.layers["li1"]
    corner = {node("li1", i, "x", end): r.x0 for i, r in enumerate(strips) for end in (0, 1)}
    found = sorted((corner[a.u], corner[a.v], a.kit, a.relaxed) for a in arcs
                   if a.rule == rule and a.u not in anchors and a.v not in anchors)
    print(f"{rule} arcs between strips: {found}")
    return found


# inv_2 against longest paths

def test_inv_2_y_positions_match_longest_paths(inv_2):
    positions, _, _, _ = solved(inv_2, "y")
    diff = index_of(inv_2, "diff", 135, 235)
    licon_vgnd = index_of(inv_2, "licon1", 175, 475)
    licon_y = index_of(inv_2, "licon1", 595, 475)

    # nfet diff bottom: bottom -> poly.y0 half poly.2 (210 / 2 = 105) -> diff.y0 poly.8 (130) = 235,
    # above bottom -> diff.y0 half diff/tap.3 (270 / 2 = 135)
    diff_bottom = max(105 + 130, 135)

    # nfet diff top: diff/tap.2 fixed W 650
    diff_top = diff_bottom + 650

    # VGND licon over the nfet: diff.y0 -> licon.y0 licon.5c (60), the source's one-direction axis
    vgnd_bottom = diff_bottom + 60

    # Y licon over the nfet: bottom -> li1 rail top fixed (85) -> Y li1 bottom li.3 (170) -> licon.y0 li.5 (80)
    # = 335, above diff.y0 -> licon.y0 licon.5a (40) = 275
    y_bottom = max(85 + 170 + 80, diff_bottom + 40)

    wanted = {
        node("diff", diff, "y", 0): diff_bottom,
        node("diff", diff, "y", 1): diff_top,
        node("licon1", licon_vgnd, "y", 0): vgnd_bottom,
        node("licon1", licon_vgnd, "y", 1): vgnd_bottom + 170,
        node("licon1", licon_y, "y", 0): y_bottom,
    }
    got = {name: positions[name] for name in wanted}
    print(f"wanted {wanted}\ngot    {got}")
    assert (diff_bottom, diff_top, vgnd_bottom, y_bottom) == (235, 885, 295, 335)
    assert got == wanted


@pytest.mark.parametrize("axis", ["y", "x"])
def test_inv_2_keeps_device_w_and_l(inv_2, axis):
    positions, _, _, _ = solved(inv_2, axis)
    for d in inv_2.devices:
        low, high = gate_edges(inv_2, d, axis)
        size, name = (d.l, "L") if d.current == axis else (d.w, "W")
        print(f"{d.name} {name}: source {size}, solved {positions[high] - positions[low]} ({low} .. {high})")
        assert positions[high] - positions[low] == size


@pytest.mark.parametrize("axis", ["y", "x"])
def test_inv_2_arc_count_is_bounded(inv_2, axis):
    _, nodes, arcs, anchors = solved(inv_2, axis)
    rects = (len(nodes) - 2) // 2
    print(f"inv_2 {axis}: {len(arcs)} arcs for {rects} rectangles, bound {ARCS_PER_RECT * rects}; "
          f"anchors {anchors}")
    assert anchors[:2] == ANCHORS[axis]
    assert len(arcs) < ARCS_PER_RECT * rects


def test_inv_2_arcs_carry_rule_weights(inv_2):
    _, arcs, _ = build(inv_2, RULES, "x")

    # take kit weights from the rule file, whatever the source distance
    spaced = [a for a in arcs if a.rule == "li.3" and a.note == ""]
    print(f"li.3 arcs: {len(spaced)}; licon.11 arcs: {sum(a.rule == 'licon.11' for a in arcs)}")
    assert spaced and all((a.kit, a.relaxed) == (170, 200) for a in spaced)
    gate = [a for a in arcs if a.rule == "licon.11"]
    assert gate and all((a.kit, a.relaxed) == (RULES.kit("licon.11", "standard cell gate"),
                                               RULES.relaxed("licon.11", "standard cell gate")) for a in gate)

    # hold cut sizes and L at the source's size; poly.1a also holds field poly's width, unfixed
    fixed = [a for a in arcs if a.rule in ("licon.1", "mcon.1") or a.note.endswith(" L")]
    print(f"fixed cut and L arcs: {len(fixed)}")
    assert all(a.fixed and a.kit == a.relaxed and abs(a.kit) in (150, 170) for a in fixed)
    assert any(a.rule == "poly.1a" and not a.fixed and a.kit == 150 for a in arcs)


# hand-made cells

@pytest.mark.parametrize("order", ["A first", "B first"])
def test_two_strips_give_one_spacing_arc(order):
    a = (Rect("li1", 100, 100, 270, 900), "A")
    b = (Rect("li1", 470, 100, 640, 900), "B")
    cell = tiny(a, b) if order == "A first" else tiny(b, a)
    print(f"{order}: strips 200 nm apart")
    assert strip_arcs(cell, "li.3") == [(100, 470, 170, RULES.relaxed("li.3"))]


def test_middle_strip_hides_outer_pair():
    outer_low = (Rect("li1", 100, 100, 270, 900), "A")
    middle = (Rect("li1", 470, 100, 640, 900), "C")
    outer_high = (Rect("li1", 840, 100, 1010, 900), "B")
    arcs = strip_arcs(tiny(outer_low, outer_high, middle), "li.3")
    assert [(u, v) for u, v, _, _ in arcs] == [(100, 470), (470, 840)]


def test_short_middle_strip_leaves_outer_pair_visible():
    outer_low = (Rect("li1", 100, 100, 270, 900), "A")
    middle = (Rect("li1", 470, 100, 640, 500), "C")
    outer_high = (Rect("li1", 840, 100, 1010, 900), "B")
    arcs = strip_arcs(tiny(outer_low, outer_high, middle), "li.3")
    assert [(u, v) for u, v, _, _ in arcs] == [(100, 470), (100, 840), (470, 840)]


def test_touching_strips_keep_touching():
    low = (Rect("li1", 100, 100, 270, 900), "A")
    high = (Rect("li1", 200, 100, 370, 900), "A")
    assert strip_arcs(tiny(low, high), "li.3") == []
    kept = strip_arcs(tiny(low, high), "connect")
    assert kept == [(100, 200, 70, 70), (200, 100, 70, 70)]


@pytest.mark.parametrize("order", ["tab first", "column first"])
def test_cut_enclosure_goes_to_the_column_not_the_tab(order):
    # A licon1 under an li1 column (95 nm past it in y, 0 in x) and an li1 tab that only reaches it
    # (5 nm below, 25 above, 0 on its right): both enclose it by 0 on x, so the larger enclosure on the
    # other axis decides, and li.5 holds the column, in either order of the shapes.
    cut = Rect("licon1", 300, 400, 470, 570)
    column = (Rect("li1", 300, 305, 470, 665), "A")
    tab = (Rect("li1", 90, 395, 470, 595), "A")
    shapes = (tab, column) if order == "tab first" else (column, tab)
    cell = tiny(*shapes, layers={"licon1": (cut,), "poly": (Rect("poly", 220, 320, 550, 650),)})
    _, arcs, _ = build(cell, RULES, "y")
    held = sorted((a.u, a.v, a.kit) for a in arcs if a.rule == "li.5")
    column_index = [r for r, _ in shapes].index(column[0])
    print(f"{order}: li.5 arcs {held}")
    assert held == [(node("li1", column_index, "y", 0), node("licon1", 0, "y", 0), 80),
                    (node("licon1", 0, "y", 1), node("li1", column_index, "y", 1), 80)]


# errors

def test_unknown_layer_fails():
    cell = tiny((Rect("li1", 100, 100, 270, 900), "A"), layers={"met2": (Rect("met2", 0, 0, 500, 500),)})
    with pytest.raises(GraphError, match="met2") as caught:
        build(cell, RULES, "x")
    print(f"unknown layer: {caught.value}")


def test_missing_rule_fails(tmp_path):
    # write the rule file without its li.3 row
    text = DEFAULT_PATH.read_text()
    block = re.search(r'\[\[rule\]\]\nid = "li\.3"\n.*?(?=\[\[rule\]\])', text, re.S)
    assert block
    path = tmp_path / "no_li3.toml"
    path.write_text(text.replace(block.group(0), ""))
    rules = load_rules(path)

    cell = tiny((Rect("li1", 100, 100, 270, 900), "A"), (Rect("li1", 470, 100, 640, 900), "B"))
    with pytest.raises(GraphError, match=re.escape("'li.3'")) as caught:
        build(cell, rules, "x")
    print(f"missing rule: {caught.value}")


def test_unknown_axis_fails():
    with pytest.raises(GraphError, match="'z'") as caught:
        build(tiny(), RULES, "z")
    print(f"unknown axis: {caught.value}")
