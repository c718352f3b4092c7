"""Compactor tests."""

import random

import networkx as nx
import pytest

from magtrack.retarget.compact import (
    Arc,
    CompactError,
    compact,
    fixed_size,
    solve,
    solve_count,
)
from magtrack.rules import load_rules

RULES = load_rules()
SITE = RULES.template("12t").site_width  # 460 nm


def _arc(u, v, rule, context=None, fixed=False, note=""):
    """An arc at the rule file's kit and relaxed values."""
    kit = RULES.kit(rule, context)
    relaxed = kit if fixed else RULES.relaxed(rule, context)
    return Arc(u, v, kit, relaxed, rule, fixed=fixed, note=note)


def _nodes(arcs, *extra):
    return list(dict.fromkeys([*extra, *(a.u for a in arcs), *(a.v for a in arcs)]))


# --- solve -------------------------------------------------------------------------------------

def test_fixed_w_pair_solves_to_exactly_its_size():
    # build a 650 nm device W as a +650/-650 pair (R1)
    arcs = fixed_size("d0", "d1", 650, "diff/tap.2", note="nfet W")
    positions = solve(["d0", "d1"], arcs, [a.kit for a in arcs], "d0")
    print(f"W pair: d0 {positions['d0']} nm, d1 {positions['d1']} nm")
    assert positions == {"d0": 0, "d1": 650}


def test_planted_positive_cycle_names_both_rules():
    arcs = [Arc("u", "v", 10, 10, "li.3"), Arc("v", "u", -5, -5, "poly.2")]
    with pytest.raises(CompactError) as caught:
        solve(["u", "v"], arcs, [10, -5], "u")
    message = str(caught.value)
    print(f"positive cycle: {message}")
    assert "li.3" in message and "poly.2" in message
    assert sorted(caught.value.cycle) == [0, 1]
    assert sorted(arc.rule for arc in caught.value.arcs) == ["li.3", "poly.2"]


def test_longest_path_on_five_nodes():
    # L anchor; a -> b a fixed W pair; c -> b pulls b, and the -650 arc pulls a after it
    arcs = [
        Arc("L", "a", 170, 200, "li.3"),
        *fixed_size("a", "b", 650, "diff/tap.2"),
        Arc("L", "c", 330, 400, "poly.2"),
        Arc("c", "b", 900, 950, "diff/tap.3"),
        Arc("b", "R", 170, 200, "li.3"),
        Arc("c", "R", 700, 750, "met1.2"),
    ]
    positions = solve(["L", "a", "b", "c", "R"], arcs, [a.kit for a in arcs], "L")
    print(f"five nodes: {positions}")

    # c = 330; b = max(a + 650, c + 900) = 1230; a = max(170, b - 650) = 580
    # R = max(b + 170, c + 700) = max(1400, 1030) = 1400
    assert positions == {"L": 0, "a": 580, "b": 1230, "c": 330, "R": 1400}


def test_parallel_arcs_bind_on_the_heaviest():
    arcs = [Arc("L", "R", 170, 200, "li.3"), Arc("L", "R", 270, 330, "diff/tap.3")]
    positions = solve(["L", "R"], arcs, [170, 270], "L")
    print(f"parallel arcs: R at {positions['R']} nm")
    assert positions["R"] == 270


def test_unreachable_node_fails():
    arcs = [_arc("L", "a", "li.3"), _arc("a", "R", "li.3")]
    nodes = ["L", "a", "R", "z"]
    with pytest.raises(CompactError, match="unreachable.*'z'") as caught:
        solve(nodes, arcs, [a.kit for a in arcs], "L")
    print(f"unreachable: {caught.value}")
    with pytest.raises(CompactError, match="unreachable"):
        compact(nodes, arcs, "L", "R", SITE, ["li.3"])


def test_arc_on_unknown_node_fails():
    arcs = [_arc("L", "q", "li.3")]
    with pytest.raises(CompactError, match="not a node"):
        solve(["L", "R"], arcs, [170], "L")


# --- compact -----------------------------------------------------------------------------------

def _slack_case():
    """One li.3 arc off the critical path (slack) and one poly.2 arc on it (no slack)."""
    slack = _arc("L", "p", "li.3", note="slack")
    # An arc alone misses only if it needs more than the extra site: +500 nm on purpose.
    tight = Arc("q", "R", 500, 1000, "poly.2", note="no slack")
    frame = [
        *fixed_size("L", "q", 420, "diff/tap.2", note="nfet W"),
        Arc("p", "R", 0, 0, "template", fixed=True, note="right edge"),
    ]
    return slack, tight, frame


@pytest.mark.parametrize("order", [["li.3", "poly.2"], ["poly.2", "li.3"]])
@pytest.mark.parametrize("flip", [False, True])
def test_slack_arc_pushed_and_tight_arc_missed(order, flip):
    slack, tight, frame = _slack_case()
    arcs = [tight, slack, *frame] if flip else [slack, tight, *frame]
    before = solve_count()
    result = compact(_nodes(arcs, "L"), arcs, "L", "R", SITE, order)
    print(
        f"order {order}, flipped {flip}: {result.kit_sites} -> {result.sites} sites, "
        f"pushed {[a.rule for a in result.pushed]}, misses {[(m.rule, m.reason) for m in result.misses]}, "
        f"{result.solves} solves"
    )

    # kit: R = 420 + 500 = 920 nm, two sites; poly.2 relaxed gives 1420 nm, past three sites
    assert result.kit_sites == 2 and result.sites == 2
    assert result.pushed == [slack]
    assert [m.arc for m in result.misses] == [tight]
    assert result.misses[0].rule == "poly.2"
    assert result.misses[0].reason == "no slack: moves the right edge past 3 sites"
    assert result.fixed_count == 3 and result.free_count == 2 and result.share == 0.5

    # count solves: kit, two rules pushed, one back-off, one retry of the missed arc
    assert result.solves == 1 + 2 + 1 + 1
    assert solve_count() - before == result.solves


def test_retry_raises_an_arc_backed_off_too_early():
    # two li.3 arcs in series between edges 40 nm apart: both raised close a cycle, the first is backed off by
    # insertion order, the second still closes one and is backed off too; alone the first fits
    first = Arc("L", "x", 10, 20, "li.3", note="first")
    second = Arc("x", "R", 10, 40, "li.3", note="second")
    frame = fixed_size("L", "R", 40, "template", "fixed width")
    for arcs in ([first, second, *frame], [second, first, *frame]):
        result = compact(["L", "x", "R"], arcs, "L", "R", SITE, ["li.3"])
        raised = [a.note for a, w in zip(arcs, result.weights) if not a.fixed and w == a.relaxed]
        print(f"order {[a.note for a in arcs[:2]]}: raised {raised}, {result.solves} solves")
        assert raised == ["first"]
        assert [m.arc for m in result.misses] == [second]


def test_fixed_arc_in_order_is_never_pushed():
    fixed = Arc("L", "a", 170, 200, "li.3", fixed=True, note="template anchor")
    free = _arc("a", "R", "met1.2")
    result = compact(["L", "a", "R"], [fixed, free], "L", "R", SITE, ["li.3", "met1.2"])
    print(f"fixed li.3: weights {result.weights}, pushed {[a.rule for a in result.pushed]}")
    assert result.weights == [170, 170]
    assert result.pushed == [free]
    assert result.misses == []
    assert result.fixed_count == 1 and result.free_count == 1 and result.share == 1.0

    # count solves: li.3 has nothing to push, so only met1.2 re-solves
    assert result.solves == 2


def test_width_grows_one_site_at_most():
    # chain of 30 li.3 arcs then 10 met1.2 arcs in series
    li, met = 30, 10
    names = ["L"] + [f"n{i}" for i in range(li + met - 1)] + ["R"]
    rules = ["li.3"] * li + ["met1.2"] * met
    arcs = [_arc(u, v, rule) for u, v, rule in zip(names, names[1:], rules)]

    # kit 30*170 + 10*140 = 6500 nm: 15 sites (6900), limit 16 sites (7360)
    # all relaxed: 30*200 + 10*170 = 7700 nm: 17 sites, two more than the kit's
    # li.3 pushes (+900 -> 7400) past 7360: one back-off leaves 7370, a second 7340
    # met1.2 at +30 each: none fits under 7360 from 7340, ten back-offs
    result = compact(names, arcs, "L", "R", SITE, ["li.3", "met1.2"])
    backed = sum(m.reason.startswith("no slack") for m in result.misses)
    print(
        f"chain: kit {result.kit_sites} sites, now {result.sites}; R at {result.positions['R']} nm; "
        f"{len(result.pushed)} pushed, {backed} backed off; {result.solves} solves "
        f"(1 + 2 rules + {backed} back-offs)"
    )
    assert result.kit_sites == 15
    assert result.sites == 16 and result.width == 15 * SITE + SITE
    assert result.positions["R"] == 7340
    assert [a.rule for a in result.pushed] == ["li.3"] * 28
    assert [m.rule for m in result.misses] == ["li.3"] * 2 + ["met1.2"] * 10
    assert all(m.reason == "no slack: moves the right edge past 16 sites" for m in result.misses)

    # back off the arcs nearest the right edge first
    assert [m.arc for m in result.misses[:2]] == arcs[28:30]
    assert result.backoffs == backed and result.retries == 12
    assert result.solves == 1 + 2 + backed + result.retries == 27


def test_rule_absent_from_order_is_listed():
    arcs = [_arc("L", "a", "li.3"), _arc("a", "R", "poly.2")]
    result = compact(["L", "a", "R"], arcs, "L", "R", SITE, ["li.3"])
    print(f"absent rule: misses {[(m.rule, m.reason) for m in result.misses]}")
    assert [a.rule for a in result.pushed] == ["li.3"]
    assert [(m.rule, m.reason) for m in result.misses] == [
        ("poly.2", "not pushed: poly.2 is not in the rule order")
    ]
    assert result.solves == 2


def test_push_that_closes_a_cycle_is_backed_off():
    # two licon pairs across a fixed W of 650 nm (R1): 60 + 170 + 170 + 170 + 60 = 630, 20 nm slack
    arcs = [
        *fixed_size("d0", "d1", 650, "diff/tap.2", note="nfet W"),
        _arc("d0", "c0", "licon.5c"),
        *fixed_size("c0", "c1", 170, "licon.1"),
        _arc("c1", "c2", "licon.2"),
        *fixed_size("c2", "c3", 170, "licon.1"),
        _arc("c3", "d1", "licon.5c"),
    ]
    result = compact(_nodes(arcs), arcs, "d0", "d1", SITE, ["licon.2", "licon.5c"])
    print(
        f"W pair with licon: d1 at {result.positions['d1']} nm; pushed {[a.rule for a in result.pushed]}; "
        f"misses {[(m.rule, m.reason) for m in result.misses]}; {result.solves} solves"
    )

    # W stays 650; licon.2 (+30) and both licon.5c (+30) close the cycle, one licon.5c (+15) fits
    assert result.positions["d1"] == 650
    assert [a.rule for a in result.pushed] == ["licon.5c"]
    assert result.pushed[0].u == "c3"
    assert [m.rule for m in result.misses] == ["licon.5c", "licon.2"]
    assert all(m.reason.startswith("no slack: closes a positive cycle") for m in result.misses)
    assert all("diff/tap.2" in m.reason for m in result.misses)
    assert result.solves == 1 + 2 + 2 + 2


def test_cycle_at_kit_fails_compact():
    arcs = [*fixed_size("d0", "d1", 500, "diff/tap.2"), _arc("d0", "d1", "nwell.1")]
    with pytest.raises(CompactError, match="nwell.1"):
        compact(["d0", "d1"], arcs, "d0", "d1", SITE, ["nwell.1"])


# --- time --------------------------------------------------------------------------------------

WIDTHS = ["li.1", "poly.1a", "met1.1", "diff/tap.1", "npc.1"]
SPACINGS = ["li.3", "poly.2", "met1.2", "diff/tap.3", "licon.2", "mcon.2", "npc.2", "met2.2"]
CROSSINGS = ["licon.5c", "licon.8a", "licon.14", "li.5", "met1.5", "poly.4", "licon.8", "via.2"]


def _large_case(seed=7, margin=30, bands=12, shapes=149, total=1500):
    """A layout-like x axis: 149 shapes in 12 bands (300 nodes), 1,500 arcs, clean at kit.

    Each band is a row of shapes at kit width and spacing plus a random margin of up to
    `margin` grid steps (1: drawn at kit, the hardest case). Arcs across bands
    join edges in their source order only where the source gap already meets the rule's kit, so
    the source positions satisfy every arc and the kit solve has no positive cycle.
    """
    rng = random.Random(seed)
    source = {"L": 0}
    band_of = {}
    arcs = []

    # draw bands of shapes
    counts = [shapes // bands + (b < shapes % bands) for b in range(bands)]
    for band, count in enumerate(counts):
        x = rng.choice([0, 85, 130])
        previous = "L"
        for k in range(count):
            left, right = f"b{band}s{k}x0", f"b{band}s{k}x1"

            # place the shape after its neighbour
            if previous == "L":
                arcs.append(Arc("L", left, x, x, "template", fixed=True, note="band start"))
            else:
                rule = rng.choice(SPACINGS)
                x += RULES.kit(rule) + 5 * rng.randrange(0, margin)
                arcs.append(_arc(previous, left, rule))
            source[left] = x

            # size the shape: a fixed device W one time in five
            if rng.random() < 0.2:
                size = rng.choice([420, 650, 1000])
                arcs += fixed_size(left, right, size, "diff/tap.2", note="device W")
            else:
                rule = rng.choice(WIDTHS)
                size = RULES.kit(rule) + 5 * rng.randrange(0, margin)
                arcs.append(_arc(left, right, rule))
            x += size
            source[right] = x
            band_of[left] = band_of[right] = band
            previous = right
        arcs.append(Arc(previous, "R", 0, 0, "template", fixed=True, note="band end"))
    source["R"] = max(source.values())

    # join near edges across bands in source order
    edges = [name for name in source if name not in ("L", "R")]
    while len(arcs) < total:
        u, v = rng.sample(edges, 2)
        if source[u] > source[v]:
            u, v = v, u
        rule = rng.choice(CROSSINGS)
        near = abs(band_of[u] - band_of[v]) <= 2 and source[v] - source[u] <= 1000
        if near and band_of[u] != band_of[v] and RULES.kit(rule) <= source[v] - source[u]:
            arcs.append(_arc(u, v, rule))
    order = SPACINGS + WIDTHS + CROSSINGS
    return list(source), arcs, order


@pytest.mark.parametrize("margin", [30, 1])
@pytest.mark.parametrize("seed", [7, 8])
def test_large_graph_compacts_in_few_solves(seed, margin):
    names, arcs, ids = _large_case(seed, margin)
    assert len(names) == 300 and len(arcs) == 1500
    assert solve(names, arcs, [a.kit for a in arcs], "L")["R"] <= 20 * SITE
    times = []
    for _ in range(3):
        result = compact(names, arcs, "L", "R", SITE, ids)
        times.append(result.seconds)
    backed = sum(m.reason.startswith("no slack") for m in result.misses)
    print(
        f"seed {seed}, margin {margin}: 300 nodes, 1500 arcs: {min(times) * 1e3:.0f} to {max(times) * 1e3:.0f} ms per compact, "
        f"{result.solves} solves ({len(ids)} rules, {backed} back-offs), "
        f"{result.kit_sites} -> {result.sites} sites, share {result.share:.1%}, "
        f"{result.fixed_count} fixed arcs apart"
    )
    assert result.sites <= result.kit_sites + 1
    assert backed <= result.backoffs and result.retries <= result.backoffs
    assert result.solves == 1 + len(ids) + result.backoffs + result.retries

    # Bound the work by its solve count, not by seconds: the time is printed for the budget of review R10.
    assert result.solves <= 1 + len(ids) + 2 * (len(arcs) // 10)


def test_same_input_same_result():
    names, arcs, ids = _large_case(seed=11)
    first = compact(names, arcs, "L", "R", SITE, ids)
    second = compact(names, arcs, "L", "R", SITE, ids)
    print(f"repeat: {first.solves} solves, {len(first.misses)} misses both times")
    assert first.positions == second.positions and first.misses == second.misses


def test_cycle_traced_where_networkx_cannot(monkeypatch):
    # networkx 3.6 may detect a negative cycle that find_negative_cycle then fails to trace, or trace a
    # zero-weight one; both routes must still name the positive cycle's rules
    loop = [Arc("a", "b", 30, 30, "li.3"), Arc("b", "c", 40, 40, "met1.2"), Arc("c", "a", -60, -60, "template")]
    zero = fixed_size("a", "d", 10, "diff/tap.2")
    arcs = [*zero, *loop]
    nodes = ["a", "b", "c", "d"]

    def cannot(*args, **kwargs):
        raise nx.NetworkXError("Negative cycle is detected but not found")

    def zero_cycle(*args, **kwargs):
        return ["a", "d", "a"]

    for fake in (cannot, zero_cycle):
        monkeypatch.setattr(nx, "find_negative_cycle", fake)
        with pytest.raises(CompactError) as caught:
            solve(nodes, arcs, [arc.kit for arc in arcs], "a")
        print(f"{fake.__name__}: {caught.value}")
        assert sorted(caught.value.cycle) == [2, 3, 4]
        assert str(caught.value).startswith("positive cycle of +10 nm through")
