"""Cell extraction."""
from __future__ import annotations

import argparse
import sys
from collections import Counter
from dataclasses import dataclass

import klayout.db as kdb

from magtrack.gds import GdsError, read_gds
from magtrack.geometry import Rect
from magtrack.layers import DRAWING, PIN

# conducting layers; diff takes part as its source/drain pieces, cut apart by the gates.
# Wells join no other layer: a tap's tie to its well is left to sign-off's extraction.
CONDUCTORS = ("diff", "tap", "poly", "li1", "met1", "met2", "nwell", "pwell")

# cut -> (layers below, layers above)
CUTS = {
    "licon1": (("diff", "tap", "poly"), ("li1",)),
    "mcon": (("li1",), ("met1",)),
    "via": (("met1",), ("met2",)),
}

RAIL_LAYERS = ("met1", "li1")
SUPPLIES = ("VGND", "VPWR")
MODEL_PREFIX = "sky130_fd_pr__"


class ExtractError(ValueError):
    """A source GDS that cannot be read as one dense cell."""


@dataclass(frozen=True)
class Net:
    name: str
    labels: tuple     # label texts on the net, sorted
    shapes: tuple     # Rects of the conducting layers, sorted

    @property
    def layers(self) -> tuple:
        return tuple(sorted({s.layer for s in self.shapes}))


@dataclass(frozen=True)
class Device:
    name: str
    kind: str              # nfet_01v8, pfet_01v8_hvt, pfet_01v8
    gate: Rect             # poly over diff, on layer poly
    w: int                 # the gate's extent across the current
    l: int                 # the gate's extent along the current
    current: str           # "x" or "y": the axis the current flows along
    gate_net: str
    source_drain: tuple    # two tuples of diff Rects, the lesser coordinate first
    source_drain_nets: tuple

    @property
    def model(self) -> str:
        return MODEL_PREFIX + self.kind


@dataclass(frozen=True)
class Rail:
    name: str       # the rail's net name
    layer: str      # met1 or li1
    y: int          # 0 or the cell height
    shape: Rect
    net: str


@dataclass(frozen=True)
class Pin:
    name: str       # label text
    layer: str
    shape: Rect     # the pin shape holding the label
    net: str
    shapes: tuple   # every pin shape of this layer on the net


@dataclass(frozen=True)
class Extracted:
    path: str
    name: str
    outline: Rect
    layers: dict    # "li1" -> drawing Rects, "li1.pin" -> pin Rects
    labels: tuple
    nets: tuple
    devices: tuple
    rails: tuple
    pins: tuple
    net_of: dict    # conducting Rect -> net name

    @property
    def width(self) -> int:
        return self.outline.width

    @property
    def height(self) -> int:
        return self.outline.height

    @property
    def ports(self) -> dict:
        """Port name -> net name, one per pin label."""
        return {p.name: p.net for p in sorted(self.pins, key=lambda p: p.name)}

    def net(self, name: str) -> Net:
        for n in self.nets:
            if n.name == name:
                return n
        raise KeyError(f"{self.name}: no net {name!r}")


def _layer_key(layer: str, purpose: str) -> str:
    return layer if purpose == "drawing" else f"{layer}.{purpose}"


def kdb_box(r: Rect) -> kdb.Box:
    """A Rect as a KLayout box."""
    return kdb.Box(r.x0, r.y0, r.x1, r.y1)


def kdb_region(rects) -> kdb.Region:
    """Rects as one KLayout region, not merged."""
    region = kdb.Region()
    for r in rects:
        region.insert(kdb_box(r))
    return region


def _holds(r: Rect, x: int, y: int) -> bool:
    return r.x0 <= x <= r.x1 and r.y0 <= y <= r.y1


def _where(r: Rect) -> str:
    return f"({r.x0},{r.y0})-({r.x1},{r.y1})"


class _UnionFind:
    def __init__(self, size: int):
        self.parent = list(range(size))

    def find(self, i: int) -> int:
        while self.parent[i] != i:
            self.parent[i] = self.parent[self.parent[i]]
            i = self.parent[i]
        return i

    def join(self, a: int, b: int) -> None:
        a, b = self.find(a), self.find(b)
        if a != b:
            self.parent[max(a, b)] = min(a, b)


def _read(path: str):
    try:
        return read_gds(path)
    except GdsError as exc:
        raise ExtractError(str(exc)) from exc


def _outline(path: str, cell) -> Rect:
    bounds = [s for s in cell.shapes if s.layer == "prBoundary"]
    if len(bounds) != 1:
        raise ExtractError(f"{path}: {len(bounds)} prBoundary shapes; one cell outline expected")
    return bounds[0]


def _source_drain(diff: list, poly: list) -> list:
    """Diff less poly, one list of Rects per connected piece."""
    pieces = []
    for polygon in (kdb_region(diff) - kdb_region(poly)).merged().each():
        parts = []
        # split each piece into rectangles; a Manhattan trapezoid is a box
        for part in polygon.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            box = part.bbox()
            parts.append(Rect("diff", box.left, box.bottom, box.right, box.top))
        pieces.append(sorted(parts))
    return sorted(pieces)


def _gates(path: str, diff: list, poly: list) -> list:
    gates = []
    for polygon in (kdb_region(diff) & kdb_region(poly)).merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            raise ExtractError(f"{path}: poly over diff near ({box.left},{box.bottom})-({box.right},{box.top}) "
                               f"is not one rectangle; a gate must be")
        gates.append(Rect("poly", box.left, box.bottom, box.right, box.top))
    return sorted(gates, key=lambda g: (g.x0, g.y0))


def _kind(path: str, gate: Rect, layers: dict) -> str:
    region = kdb_region([gate])

    def covered(layer: str) -> bool:
        return (region - kdb_region(layers.get(layer, ()))).is_empty()

    def touched(layer: str) -> bool:
        return not (region & kdb_region(layers.get(layer, ()))).is_empty()

    # name the device by implant, well and threshold layers
    if covered("nsdm") and not touched("psdm") and not touched("nwell"):
        return "nfet_01v8"
    if covered("psdm") and not touched("nsdm") and covered("nwell"):
        return "pfet_01v8_hvt" if covered("hvtp") else "pfet_01v8"
    found = [layer for layer in ("nsdm", "psdm", "nwell", "hvtp") if touched(layer)]
    raise ExtractError(f"{path}: gate {_where(gate)} lies under {', '.join(found) or 'no implant'}; "
                       f"an nfet_01v8 needs nsdm outside nwell, a pfet psdm inside nwell")


def extract(path: str) -> Extracted:
    """Shapes, nets, devices, rails and pins of the one top cell of a source GDS."""
    path = str(path)
    return extract_cell(_read(path), path)


def extract_cell(cell, path: str) -> Extracted:
    """Shapes, nets, devices, rails and pins of a cell read or drawn; `path` names it in messages."""
    outline = _outline(path, cell)

    # sort shapes per layer
    layers: dict = {}
    for s in sorted(cell.shapes):
        layers.setdefault(_layer_key(s.layer, s.purpose), []).append(s)
    diff, poly = layers.get("diff", []), layers.get("poly", [])

    # list conducting items: diff as source/drain pieces, the rest as drawn
    items: list = []
    owner: list = []  # item -> source/drain piece index, or None
    pieces = _source_drain(diff, poly)
    for k, piece in enumerate(pieces):
        for r in piece:
            items.append(r)
            owner.append(k)
    for layer in CONDUCTORS:
        if layer == "diff":
            continue
        for purpose in ("drawing", "pin"):
            for r in layers.get(_layer_key(layer, purpose), []):
                items.append(r)
                owner.append(None)
    union = _UnionFind(len(items))

    # join pieces of one source/drain region
    first = {}
    for i, k in enumerate(owner):
        if k is not None:
            union.join(first.setdefault(k, i), i)

    # join touching shapes of one layer
    by_layer: dict = {}
    for i, r in enumerate(items):
        by_layer.setdefault(r.layer, []).append(i)
    for indices in by_layer.values():
        for a, i in enumerate(indices):
            for j in indices[a + 1:]:
                if items[i].touches(items[j]):
                    union.join(i, j)

    # join through the cuts
    for cut, (below, above) in CUTS.items():
        for c in layers.get(cut, []):
            linked = [i for layer in below + above for i in by_layer.get(layer, []) if c.overlaps(items[i])]
            for i in linked[1:]:
                union.join(linked[0], i)

    # place each label on the shapes of its layer
    label_nets: dict = {}
    for label in cell.labels:
        holders = [i for i in by_layer.get(label.layer, []) if _holds(items[i], label.x, label.y)]
        if not holders:
            raise ExtractError(f"{path}: {label.layer} label {label.text} at ({label.x},{label.y}) lies on no "
                               f"{label.layer} shape")
        roots = {union.find(i) for i in holders}
        if len(roots) > 1:
            raise ExtractError(f"{path}: {label.layer} label {label.text} at ({label.x},{label.y}) lies where "
                               f"{len(roots)} {label.layer} nets meet")
        label_nets.setdefault(roots.pop(), set()).add(label.text)

    # name nets by their labels, the rest $1, $2 in order of their lowest shape
    groups: dict = {}
    for i in range(len(items)):
        groups.setdefault(union.find(i), []).append(i)
    rank = {layer: k for k, layer in enumerate(CONDUCTORS)}
    order = sorted(groups, key=lambda root: min((rank[items[i].layer], items[i].y0, items[i].x0, items[i].x1,
                                                 items[i].y1) for i in groups[root]))
    names, nets, unnamed = {}, [], 0
    for root in order:
        labels = tuple(sorted(label_nets.get(root, ())))
        if labels:
            name = "/".join(labels)
        else:
            unnamed += 1
            name = f"${unnamed}"
        names[root] = name
        nets.append(Net(name, labels, tuple(sorted(items[i] for i in groups[root]))))
    net_of = {items[i]: names[union.find(i)] for i in range(len(items))}
    piece_net = {owner[i]: names[union.find(i)] for i in range(len(items)) if owner[i] is not None}

    # find devices where poly crosses diff
    devices = []
    for gate in _gates(path, diff, poly):
        kind = _kind(path, gate, layers)

        # sort the diff pieces beside the gate by side
        sides = {"x": [], "y": []}
        for k, piece in enumerate(pieces):
            for r in piece:
                if r.touches(gate):
                    # a piece beside the gate's left or right edge carries current along x
                    axis = "x" if r.x1 == gate.x0 or r.x0 == gate.x1 else "y"
                    low = r.x1 == gate.x0 if axis == "x" else r.y1 == gate.y0
                    sides[axis].append((not low, k))
        if bool(sides["x"]) == bool(sides["y"]):
            raise ExtractError(f"{path}: gate {_where(gate)} has diff on "
                               f"{'all sides' if sides['x'] else 'no side'}; poly must cross the diff")

        # take the current's axis from where the source and drain lie
        current = "x" if sides["x"] else "y"
        found = sorted(set(sides[current]))
        if [high for high, _ in found] != [False, True]:
            raise ExtractError(f"{path}: gate {_where(gate)} needs one diff region on each side, "
                               f"found {len(found)}")
        sd = tuple(k for _, k in found)
        if sd[0] == sd[1]:
            raise ExtractError(f"{path}: gate {_where(gate)} does not split its diff; source and drain are one")

        # take W across the current and L along it
        w, l = (gate.height, gate.width) if current == "x" else (gate.width, gate.height)

        # take the gate's net from its poly
        gate_nets = {net_of[p] for p in poly if p.overlaps(gate)}
        if len(gate_nets) != 1:
            raise ExtractError(f"{path}: gate {_where(gate)} lies on {len(gate_nets)} poly nets")
        devices.append((kind, gate, w, l, current, gate_nets.pop(),
                        tuple(tuple(pieces[k]) for k in sd), tuple(piece_net[k] for k in sd)))

    # name devices MN0, MP0 in order of x then y
    named, count = [], Counter()
    for kind, gate, w, l, current, gate_net, sd, sd_nets in devices:
        prefix = "MN" if kind.startswith("n") else "MP"
        named.append(Device(f"{prefix}{count[prefix]}", kind, gate, w, l, current, gate_net, sd, sd_nets))
        count[prefix] += 1

    # find rails spanning the cell on y = bottom and y = top
    rails = []
    for layer in RAIL_LAYERS:
        for y in (outline.y0, outline.y1):
            for r in layers.get(layer, []):
                if r.x0 <= outline.x0 and r.x1 >= outline.x1 and r.y0 < y < r.y1:
                    rails.append(Rail(net_of[r], layer, y, r, net_of[r]))
    rail_shapes = [r.shape for r in rails if r.layer == "met1"]
    for supply in SUPPLIES:
        on_rail = [label for label in cell.labels if label.layer == "met1" and label.text == supply
                   and any(_holds(r, label.x, label.y) for r in rail_shapes)]
        if not on_rail:
            raise ExtractError(f"{path}: no met1 label {supply} on a met1 rail at y = {outline.y0} or "
                               f"y = {outline.y1}; a cell needs both VGND and VPWR rails")

    # take pins from labels on pin shapes
    pins = []
    for label in sorted(cell.labels, key=lambda item: (item.text, item.layer, item.x, item.y)):
        holders = [r for r in layers.get(_layer_key(label.layer, "pin"), []) if _holds(r, label.x, label.y)]
        if holders:
            net = net_of[holders[0]]
            same = tuple(r for r in layers[_layer_key(label.layer, "pin")] if net_of[r] == net)
            pins.append(Pin(label.text, label.layer, holders[0], net, same))

    return Extracted(path, cell.name, outline, {k: tuple(v) for k, v in layers.items()},
                     tuple(cell.labels), tuple(nets), tuple(named), tuple(rails), tuple(pins), net_of)


def summary(extracted: Extracted) -> str:
    """A short text report of an extraction."""
    lines = [f"{extracted.name}: {extracted.width} x {extracted.height} nm, from {extracted.path}", "shapes per layer:"]

    # list layers in the kit's order, drawing before pin
    order = [_layer_key(layer, "drawing") for layer in DRAWING] + [_layer_key(layer, "pin") for layer in PIN]
    for key in sorted(extracted.layers, key=lambda k: order.index(k) if k in order else len(order)):
        lines.append(f"  {key:18s} {len(extracted.layers[key])}")
    lines.append(f"  {'labels':18s} {len(extracted.labels)}")

    lines.append(f"nets: {len(extracted.nets)}")
    for n in extracted.nets:
        counts = Counter(s.layer for s in n.shapes)
        spread = " ".join(f"{layer} {counts[layer]}" for layer in CONDUCTORS if counts[layer])
        lines.append(f"  {n.name:10s} labels {','.join(n.labels) or '-':10s} shapes: {spread}")

    lines.append(f"devices: {len(extracted.devices)}")
    for d in extracted.devices:
        lines.append(f"  {d.name:5s} {d.kind:14s} W {d.w} L {d.l} current {d.current} gate {d.gate_net} "
                     f"sd {' '.join(d.source_drain_nets)} at {_where(d.gate)}")

    lines.append(f"rails: {len(extracted.rails)}")
    for r in extracted.rails:
        lines.append(f"  {r.name:10s} {r.layer:5s} y {r.y} {_where(r.shape)}")

    lines.append(f"pins: {len(extracted.pins)}")
    for p in extracted.pins:
        lines.append(f"  {p.name:10s} {p.layer:6s} {_where(p.shape)} net {p.net} ({len(p.shapes)} pin shapes)")
    return "\n".join(lines)


# python3 -m magtrack.extract build/gds/mt_dense__inv_2.gds
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    reports = []
    for path in args.gds:
        try:
            reports.append(summary(extract(path)))
        except ExtractError as exc:
            print(f"extract: {exc}", file=sys.stderr)
            return 1
    print("\n\n".join(reports))
    return 0


if __name__ == "__main__":
    sys.exit(main())
