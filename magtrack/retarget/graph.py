"""Constraint graph per axis."""
from __future__ import annotations

from magtrack.geometry import GRID_NM
from magtrack.retarget.compact import Arc, fixed_size
from magtrack.rules import RulesError

# layers the compactor moves, in node order
MOVED = ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1")

# layers place_template draws from the target template; the graph leaves them out
TEMPLATE = ("nwell", "pwell", "nsdm", "psdm", "hvtp", "npc", "areaid.standardc", "prBoundary")

# pin shapes follow their drawing shapes; the graph leaves them out
PINS = ("nwell.pin", "pwell.pin", "li1.pin", "met1.pin")

CUT_SIZE = {"licon1": "licon.1", "mcon": "mcon.1"}
WIDTH = {"diff": "diff/tap.1", "tap": "diff/tap.1", "poly": "poly.1a", "li1": "li.1", "met1": "met1.1"}
SPACING = {"diff": "diff/tap.3", "tap": "diff/tap.3", "poly": "poly.2", "licon1": "licon.2", "li1": "li.3",
           "mcon": "mcon.2", "met1": "met1.2"}

# (cut, enclosing layer) -> (all-sides rule, one-direction rule); None where the kit's enclosure is 0
# and the rule file holds no rule: the cut then only stays on its layer.
ENCLOSURE = {
    ("licon1", "diff"): ("licon.5a", "licon.5c"),
    ("licon1", "tap"): (None, "licon.7"),
    ("licon1", "poly"): ("licon.8", "licon.8a"),
    ("licon1", "li1"): (None, "li.5"),
    ("mcon", "li1"): (None, None),
    ("mcon", "met1"): ("met1.4", "met1.5"),
}

# the standard-cell context of rules with several contexts
CONTEXT = {"diff/tap.2": "standard cell transistor width", "licon.11": "standard cell gate"}

# rule IDs of arcs that no rule file row sets: kept touches, cell edges, rails
CONNECT = "connect"
OUTLINE = "outline"
RAIL = "rail"

ANCHORS = {"x": ("left", "right"), "y": ("bottom", "top")}


class GraphError(ValueError):
    """A layer the graph does not know, a rule the rule file lacks, or a shape it cannot place."""


def node(layer: str, index: int, axis: str, end: int) -> str:
    """The node of one edge: li1#3.y0 is the low y edge of extracted.layers["li1"][3]."""
    return f"{layer}#{index}.{axis}{end}"


def _where(r) -> str:
    return f"({r.x0},{r.y0})-({r.x1},{r.y1})"


class _Builder:
    def __init__(self, extracted, rules, axis: str, sizes=None, holders=None):
        self.ex = extracted
        self.sizes = sizes or {}
        self.holders = holders or {}
        self.rules = rules
        self.axis = axis
        self.low_anchor, self.high_anchor = ANCHORS[axis]
        self.arcs: dict = {}
        self.fixed_edges: set = set()
        self.shapes = {layer: list(extracted.layers.get(layer, ())) for layer in MOVED}
        self.where = {(layer, r): i for layer in MOVED for i, r in enumerate(self.shapes[layer])}

        # reject a shape drawn twice: its two copies would share nodes
        for layer in MOVED:
            if len(set(self.shapes[layer])) != len(self.shapes[layer]):
                raise GraphError(f"{extracted.name}: a {layer} shape is drawn twice; each shape needs its own nodes")

    # measure along and across the axis
    def lo(self, r) -> int:
        return r.y0 if self.axis == "y" else r.x0

    def hi(self, r) -> int:
        return r.y1 if self.axis == "y" else r.x1

    def across(self, r) -> tuple:
        return (r.x0, r.x1) if self.axis == "y" else (r.y0, r.y1)

    def edge(self, layer: str, r, end: int) -> str:
        return node(layer, self.where[(layer, r)], self.axis, end)

    def weights(self, rule_id: str) -> tuple:
        """Kit and relaxed weights of one rule; an exact size has relaxed = kit."""
        try:
            rule = self.rules.rule(rule_id, CONTEXT.get(rule_id))
        except RulesError as exc:
            raise GraphError(f"{self.ex.name}: the {self.axis} graph needs rule {rule_id!r}: {exc}") from None
        return rule.kit, rule.kit if rule.relaxed is None else rule.relaxed

    def add(self, u, v, kit: int, relaxed: int, rule: str, fixed: bool = False, note: str = "") -> None:
        self.arcs.setdefault((u, v, kit, relaxed, rule, fixed), Arc(u, v, kit, relaxed, rule, fixed, note))

    def add_rule(self, u, v, rule: str, note: str = "") -> None:
        kit, relaxed = self.weights(rule)
        self.add(u, v, kit, relaxed, rule, note=note)

    def add_fixed(self, u, v, size: int, rule: str, note: str = "") -> None:
        for arc in fixed_size(u, v, size, rule, note):
            self.add(arc.u, arc.v, arc.kit, arc.relaxed, arc.rule, True, arc.note)
        self.fixed_edges.add((u, v))

    def check_layers(self) -> None:
        """Reject layers the graph does not know."""
        known = set(MOVED) | set(TEMPLATE) | set(PINS)
        unknown = sorted(set(self.ex.layers) - known)
        if unknown:
            raise GraphError(f"{self.ex.name}: layer(s) {', '.join(unknown)} unknown to the graph; it moves "
                             f"{', '.join(MOVED)} and leaves out {', '.join(TEMPLATE + PINS)}")

    def rails(self) -> list:
        """Fix rail edges to the anchors; return the rail edge nodes."""
        edges = []
        outline = self.ex.outline
        for rail in self.ex.rails:
            r = rail.shape
            low, high = self.edge(rail.layer, r, 0), self.edge(rail.layer, r, 1)
            if self.axis == "y":
                anchor, base = ("bottom", outline.y0) if rail.y == outline.y0 else ("top", outline.y1)
                self.add_fixed(anchor, low, r.y0 - base, RAIL, f"{rail.name} {rail.layer} rail")
                self.add_fixed(anchor, high, r.y1 - base, RAIL, f"{rail.name} {rail.layer} rail")
            else:
                # stretch the rail with the cell: its ends stay on the cell edges
                self.add_fixed("left", low, r.x0 - outline.x0, RAIL, f"{rail.name} {rail.layer} rail")
                self.add_fixed("right", high, r.x1 - outline.x1, RAIL, f"{rail.name} {rail.layer} rail")
            self.fixed_edges.add((low, high))
            edges += [low, high]
        return list(dict.fromkeys(edges))

    def gate_edges(self, device) -> tuple:
        """The two edge nodes that bound a gate along the axis: diff edges across the current, poly along it."""
        return gate_edges(self.ex, device, self.axis)

    def devices(self) -> None:
        """Fix W and L; hold poly past diff and diff past the gate."""
        for d in self.ex.devices:
            gate = d.gate
            low, high = self.gate_edges(d)
            if d.current == self.axis:
                # fix L along the current
                self.weights("poly.1a")
                self.add_fixed(low, high, d.l, "poly.1a", f"{d.name} L")

                # hold diff past the gate
                diffs = [r for r in self.shapes["diff"] if r.overlaps(gate)]
                first = min(diffs, key=self.lo)
                last = max(diffs, key=self.hi)
                self.add_rule(self.edge("diff", first, 0), low, "poly.7", f"{d.name} source/drain")
                self.add_rule(high, self.edge("diff", last, 1), "poly.7", f"{d.name} source/drain")
            else:
                # fix W across the current
                self.weights("diff/tap.2")
                self.add_fixed(low, high, d.w, "diff/tap.2", f"{d.name} W")

                # hold poly past diff
                polys = [r for r in self.shapes["poly"] if r.overlaps(gate)]
                first = min(polys, key=self.lo)
                last = max(polys, key=self.hi)
                self.add_rule(self.edge("poly", first, 0), low, "poly.8", f"{d.name} endcap")
                self.add_rule(high, self.edge("poly", last, 1), "poly.8", f"{d.name} endcap")

    def widths(self) -> None:
        """Hold widths; fix cut sizes."""
        for layer in MOVED:
            for r in self.shapes[layer]:
                low, high = self.edge(layer, r, 0), self.edge(layer, r, 1)
                if layer in CUT_SIZE:
                    self.weights(CUT_SIZE[layer])
                    size = self.sizes.get((layer, self.where[(layer, r)], self.axis))
                    if size is None:
                        self.add_fixed(low, high, self.hi(r) - self.lo(r), CUT_SIZE[layer], f"{layer} cut")
                    else:
                        self.add_fixed(low, high, size, CUT_SIZE[layer], f"{layer} pair")
                elif (low, high) not in self.fixed_edges:
                    self.add_rule(low, high, WIDTH[layer])

    def outline(self) -> None:
        """Keep shapes inside the cell at half their spacing from its edges.

        Half the spacing keeps the full spacing to an abutting cell. Along y, a shape on the net of the
        rail at that edge may touch the edge (it joins the rail), and a shape that crosses an edge is
        held only at its source offset; both arcs are fixed at 0 or less.
        """
        outline = self.ex.outline
        low_base, high_base = (outline.y0, outline.y1) if self.axis == "y" else (outline.x0, outline.x1)
        rail_shapes = {(rail.layer, rail.shape) for rail in self.ex.rails}
        rail_nets = {"bottom": set(), "top": set()}
        for rail in self.ex.rails:
            rail_nets["bottom" if rail.y == outline.y0 else "top"].add(rail.net)
        for layer in MOVED:
            if layer in CUT_SIZE:
                continue
            kit, relaxed = self.weights(SPACING[layer])
            half_kit, half_relaxed = _half(kit), _half(relaxed)
            for r in self.shapes[layer]:
                if (layer, r) in rail_shapes:
                    continue
                net = self.ex.net_of.get(r)
                low, high = self.edge(layer, r, 0), self.edge(layer, r, 1)

                # hold the low edge
                offset = self.lo(r) - low_base
                if offset < 0 or (self.axis == "y" and net in rail_nets["bottom"]):
                    weight = min(offset, 0)
                    self.add(self.low_anchor, low, weight, weight, OUTLINE, True, "touches the cell edge")
                else:
                    self.add(self.low_anchor, low, half_kit, half_relaxed, SPACING[layer],
                             note="half spacing to the cell edge")

                # hold the high edge
                offset = high_base - self.hi(r)
                if offset < 0 or (self.axis == "y" and net in rail_nets["top"]):
                    weight = min(offset, 0)
                    self.add(high, self.high_anchor, weight, weight, OUTLINE, True, "touches the cell edge")
                else:
                    self.add(high, self.high_anchor, half_kit, half_relaxed, SPACING[layer],
                             note="half spacing to the cell edge")

    def visible(self, firsts: list, seconds: list) -> list:
        """Pairs (a, b), b after a along the axis and apart from it, projections across overlapping.

        b is hidden from a when another shape of b's list lies wholly between them along the axis and
        covers their common projection across the axis. Visibility is judged in the source layout.
        """
        pairs = []
        for a in firsts:
            a0, a1 = self.across(a)
            after = []
            for b in seconds:
                b0, b1 = self.across(b)
                if b is not a and self.lo(b) > self.hi(a) and min(a1, b1) > max(a0, b0):
                    after.append(b)
            for b in after:
                b0, b1 = self.across(b)
                window = (max(a0, b0), min(a1, b1))
                hidden = any(c is not b and self.hi(c) <= self.lo(b) and self.across(c)[0] <= window[0]
                             and self.across(c)[1] >= window[1] for c in after)
                if not hidden:
                    pairs.append((a, b))
        return pairs

    def spacings(self) -> None:
        """Space visible neighbours of one layer; keep touching shapes touching."""
        for layer in MOVED:
            shapes = self.shapes[layer]
            rule = SPACING[layer]
            self.weights(rule)

            # space visible neighbours
            for a, b in self.visible(shapes, shapes):
                self.add_rule(self.edge(layer, a, 1), self.edge(layer, b, 0), rule)

            # keep touches: each shape's span reaches into the other's by the source overlap, at most a width
            if layer in CUT_SIZE:
                continue
            width = self.weights(WIDTH[layer])[0]
            for i, a in enumerate(shapes):
                for b in shapes[i + 1:]:
                    if not a.touches(b):
                        continue
                    overlap = min(self.hi(a), self.hi(b)) - max(self.lo(a), self.lo(b))
                    weight = min(max(overlap, 0), width)
                    note = f"keeps {layer}#{i} on {layer}#{self.where[(layer, b)]}"
                    self.add(self.edge(layer, a, 0), self.edge(layer, b, 1), weight, weight, CONNECT, True, note)
                    self.add(self.edge(layer, b, 0), self.edge(layer, a, 1), weight, weight, CONNECT, True, note)

    def enclosures(self) -> None:
        """Hold each cut inside its enclosing shapes."""
        for (cut, layer), (all_sides, one_direction) in ENCLOSURE.items():
            for c in self.shapes[cut]:
                holders = [r for r in self.shapes[layer] if _contains(r, c)]
                if not holders:
                    continue

                # Take the cut's own patch, else the holder with the widest source enclosure; on a tie the
                # larger enclosure on the other axis decides, so a tab that only touches the cut never
                # stands for the column that holds it.
                holder = self.holders.get((cut, self.where[(cut, c)], layer))
                if holder is None:
                    holder = max(holders, key=lambda r: sorted((_enclosure(r, c, "x"), _enclosure(r, c, "y"))))

                # give the one-direction rule to the axis of the larger source enclosure, y on a tie
                wide = "x" if _enclosure(holder, c, "x") > _enclosure(holder, c, "y") else "y"
                rule = one_direction if wide == self.axis else all_sides
                low_in = (self.edge(layer, holder, 0), self.edge(cut, c, 0))
                high_in = (self.edge(cut, c, 1), self.edge(layer, holder, 1))
                if rule is None:
                    for u, v in (low_in, high_in):
                        self.add(u, v, 0, 0, CONNECT, True, f"{cut} stays on {layer}")
                else:
                    for u, v in (low_in, high_in):
                        self.add_rule(u, v, rule, f"{cut} in {layer}")

        # reject cuts that lie on nothing
        for cut, layers in (("licon1", ("diff", "tap", "poly")), ("licon1", ("li1",)), ("mcon", ("li1",)),
                            ("mcon", ("met1",))):
            for c in self.shapes[cut]:
                if not any(_contains(r, c) for layer in layers for r in self.shapes[layer]):
                    raise GraphError(f"{self.ex.name}: {cut} {_where(c)} lies inside no {' or '.join(layers)} "
                                     f"shape; each cut must lie inside one shape of each layer it joins")

    def cross_spacings(self) -> None:
        """Space contacts from gates and poly from diff."""
        gates = [d for d in self.ex.devices if d.current == self.axis]
        gate_polys = [r for r in self.shapes["poly"] if any(r.overlaps(d.gate) for d in gates)]
        p_diffs = {r for r in self.shapes["diff"] for d in self.ex.devices
                   if d.kind.startswith("p") and r.overlaps(d.gate)}
        on_diff = [c for c in self.shapes["licon1"] if any(_contains(r, c) for r in self.shapes["diff"])]
        on_poly = [c for c in self.shapes["licon1"] if any(_contains(r, c) for r in self.shapes["poly"])]
        field_poly = [r for r in self.shapes["poly"] if not any(r.overlaps(d) for d in self.shapes["diff"])]

        # space diff contacts from gates
        for first, second in ((on_diff, gate_polys), (gate_polys, on_diff)):
            for a, b in self.visible(first, second):
                self.add_rule(self.edge(a.layer, a, 1), self.edge(b.layer, b, 0), "licon.11", "contact to gate")

        # space poly contacts from diff
        for first, second in ((on_poly, self.shapes["diff"]), (self.shapes["diff"], on_poly)):
            for a, b in self.visible(first, second):
                diff = a if a.layer == "diff" else b
                rule = "licon.9 + psdm.5a" if diff in p_diffs else "licon.14"
                self.add_rule(self.edge(a.layer, a, 1), self.edge(b.layer, b, 0), rule, "poly contact to diff")

        # space field poly from diff
        for first, second in ((field_poly, self.shapes["diff"]), (self.shapes["diff"], field_poly)):
            for a, b in self.visible(first, second):
                self.add_rule(self.edge(a.layer, a, 1), self.edge(b.layer, b, 0), "poly.4", "field poly to diff")


def _half(value: int) -> int:
    """Half a spacing, rounded up to the grid."""
    return -(-value // (2 * GRID_NM)) * GRID_NM


def _contains(outer, inner) -> bool:
    return outer.x0 <= inner.x0 and outer.y0 <= inner.y0 and outer.x1 >= inner.x1 and outer.y1 >= inner.y1


def _enclosure(outer, inner, axis: str) -> int:
    """The lesser of the two enclosures along an axis."""
    if axis == "y":
        return min(inner.y0 - outer.y0, outer.y1 - inner.y1)
    return min(inner.x0 - outer.x0, outer.x1 - inner.x1)


def gate_edges(extracted, device, axis: str) -> tuple:
    """The low and high edge nodes of a device's gate along `axis`.

    Along the current the gate's edges are poly edges (L); across it they are diff edges (W).
    """
    layer = "poly" if device.current == axis else "diff"
    shapes = extracted.layers.get(layer, ())
    gate = device.gate
    lo = (lambda r: r.y0) if axis == "y" else (lambda r: r.x0)
    hi = (lambda r: r.y1) if axis == "y" else (lambda r: r.x1)
    low = [i for i, r in enumerate(shapes) if r.overlaps(gate) and lo(r) == lo(gate)]
    high = [i for i, r in enumerate(shapes) if r.overlaps(gate) and hi(r) == hi(gate)]
    if not low or not high:
        raise GraphError(f"{extracted.name}: {device.name} gate {_where(gate)} has no {layer} edge on its "
                         f"{axis} {'low' if not low else 'high'} side")
    return node(layer, low[0], axis, 0), node(layer, high[0], axis, 1)


def build(extracted, rules, axis: str, sizes=None, holders=None) -> tuple:
    """The constraint graph of one axis: (nodes, arcs, anchors).

    Nodes are the anchors and two edges of each shape on a moved layer (see `node`). Arcs are
    compact.Arc: widths, fixed cut sizes and device W and L, spacings between visible neighbours,
    kept touches, enclosures, extensions and contact spacings, each with its rule ID and kit and
    relaxed weights. Anchors are the cell edges (left, right or bottom, top) and then the rail
    edges fixed to them. The high cell edge is free: the caller fixes it where the template does.
    `sizes` maps (cut layer, index, axis) to a cut's length along that axis where it stands for a
    pair (magtrack.retarget.contacts); other cuts keep their source size. `holders` maps (cut layer,
    index, enclosing layer) to the shape that must enclose that cut, a pair's own patch.
    """
    if axis not in ANCHORS:
        raise GraphError(f"axis {axis!r}: the graph is built along 'x' or 'y'")
    builder = _Builder(extracted, rules, axis, sizes, holders)
    builder.check_layers()

    # add arcs, fixed sizes first
    rail_edges = builder.rails()
    builder.devices()
    builder.widths()
    builder.outline()
    builder.spacings()
    builder.enclosures()
    builder.cross_spacings()

    # list nodes
    low, high = ANCHORS[axis]
    nodes = [low, high]
    for layer in MOVED:
        for index in range(len(builder.shapes[layer])):
            nodes += [node(layer, index, axis, 0), node(layer, index, axis, 1)]
    return nodes, list(builder.arcs.values()), (low, high, *rail_edges)
