"""Contact pairs."""
from __future__ import annotations

import dataclasses
from dataclasses import dataclass, field

from magtrack.geometry import Rect
from magtrack.report_contacts import components, subtract

# cut layer -> (layers below it, layer above it)
CUTS = {"licon1": (("diff", "tap", "poly"), "li1"), "mcon": (("li1",), "met1")}
SIZE_RULE = {"licon1": "licon.1", "mcon": "mcon.1"}
SPACE_RULE = {"licon1": "licon.2", "mcon": "mcon.2"}

# kinds in the order the doubler tries them: small pads first, poly contacts last, as they need the most room
KINDS = ("tap licon", "diff licon", "mcon", "poly licon")

# kinds that pair along their first axis wherever it holds a pair, and along the next only where it cannot
FIRST_AXIS_ONLY = ("poly licon",)

# layers a pair may grow a patch on, and each one's enclosure of a cut: (all sides, one direction)
PATCHED = {"licon1": ("li1",), "mcon": ("li1", "met1")}
PATCH_ENCLOSURE = {("licon1", "li1"): (None, "li.5"), ("mcon", "li1"): (None, None), ("mcon", "met1"): ("met1.4", "met1.5")}


class ContactError(ValueError):
    """A cut that joins no conductor below or above it, or joins two kinds of conductor."""


@dataclass(frozen=True)
class Site:
    """Cuts of one layer joining the same two conductors: indices into the extraction's layer list."""

    kind: str
    layer: str
    indices: tuple
    cut: Rect          # the first cut, for places in reports


@dataclass(frozen=True)
class Choice:
    """How a cut is paired: the pair's axis, and whether li1 and met1 grow a patch around it.

    Without a patch the shapes that hold the cut grow whole; a patch is a new shape of the same
    net, held on them, that encloses the pair alone.
    """

    axis: str
    patched: bool = False

    def __str__(self) -> str:
        return f"along {self.axis}{' with a patch' if self.patched else ''}"


@dataclass(frozen=True)
class Miss:
    """A single cut that stays single, with the reason of each axis tried."""

    site: Site
    reason: str


@dataclass
class Doubled:
    """The doubler's result: (layer, index) -> Choice, the misses, every site and the trials run."""

    pairs: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)
    sites: list = field(default_factory=list)
    trials: int = 0
    fallbacks: dict = field(default_factory=dict)   # (layer, index) -> why a FIRST_AXIS_ONLY kind left its first axis
    widths: dict = field(default_factory=dict)      # (layer, index) -> (least width before, after) in nm

    @property
    def doubled(self) -> int:
        return sum(1 for s in self.sites if len(s.indices) > 1 or (s.layer, s.indices[0]) in self.pairs)

    @property
    def patched(self) -> int:
        return sum(1 for choice in self.pairs.values() if choice.patched)


def pair_length(rules, layer: str) -> int:
    """Length of two cuts at the kit's cut spacing: 170 + 170 + 170 nm for licon1, 170 + 190 + 170 for mcon."""
    return 2 * rules.kit(SIZE_RULE[layer]) + rules.kit(SPACE_RULE[layer])


def band_reason(tpl, rules) -> str:
    """"" when the template's npc band holds two poly cuts stacked in y, else why it does not.

    The pair needs licon.15 (the template's npc enclosure) below and above two cuts at the kit's
    licon.2, as every other pair.
    """
    need = 2 * tpl.npc_enclosure + pair_length(rules, "licon1")
    have = tpl.npc_top - tpl.npc_bottom
    if have >= need:
        return ""
    return (f"the npc band {tpl.npc_bottom}..{tpl.npc_top} nm is {have} nm high, under the {need} nm of a pair "
            f"in y (licon.15 {tpl.npc_enclosure} + 2 x licon.1 + licon.2 + licon.15 {tpl.npc_enclosure})")


def sizes(pairs: dict, rules) -> dict:
    """The graph's cut sizes: (layer, index, axis) -> length of the pair along its axis."""
    return {(layer, index, choice.axis): pair_length(rules, layer) for (layer, index), choice in pairs.items()}


def patched(extracted, pairs: dict, rules) -> tuple:
    """The extraction with a patch for each patched pair, and the graph's holders for those cuts.

    A patch starts as the cut grown by its enclosures, the one-direction rule along the pair's
    axis, and joins the net of the shape it lies on; patches follow the layer's other shapes, so
    no index moves. Returns (extraction, {(cut layer, index, layer): patch}, set of patches).
    """
    layers = {key: list(shapes) for key, shapes in extracted.layers.items()}
    net_of = dict(extracted.net_of)
    holders, patches = {}, set()
    for (layer, index), choice in sorted(pairs.items()):
        if not choice.patched:
            continue
        cut = extracted.layers[layer][index]
        for grown in PATCHED[layer]:
            all_sides, one_way = PATCH_ENCLOSURE[(layer, grown)]
            across = rules.kit(all_sides) if all_sides else 0
            along = rules.kit(one_way) if one_way else 0
            dx, dy = (along, across) if choice.axis == "x" else (across, along)
            patch = Rect(grown, cut.x0 - dx, cut.y0 - dy, cut.x1 + dx, cut.y1 + dy)

            # join the net of the shape under the cut
            on = [r for r in layers.get(grown, ()) if r not in patches and r.x0 <= cut.x0 and r.y0 <= cut.y0
                  and cut.x1 <= r.x1 and cut.y1 <= r.y1]
            if not on or patch in layers[grown]:
                raise ContactError(f"{extracted.name}: {layer} {_where(cut)} has no {grown} shape to patch")
            net_of[patch] = net_of.get(on[0])
            layers[grown].append(patch)
            holders[(layer, index, grown)] = patch
            patches.add(patch)
    out = dataclasses.replace(extracted, layers={key: tuple(v) for key, v in layers.items()}, net_of=net_of)
    return out, holders, patches


def split(box: Rect, axis: str, rules) -> list[Rect]:
    """The two cuts of a pair at the ends of its solved box."""
    cut = rules.kit(SIZE_RULE[box.layer])
    if axis == "y":
        return [Rect(box.layer, box.x0, box.y0, box.x1, box.y0 + cut), Rect(box.layer, box.x0, box.y1 - cut, box.x1, box.y1)]
    return [Rect(box.layer, box.x0, box.y0, box.x0 + cut, box.y1), Rect(box.layer, box.x1 - cut, box.y0, box.x1, box.y1)]


def _where(r: Rect) -> str:
    return f"({r.x0},{r.y0})-({r.x1},{r.y1})"


def find_sites(extracted) -> list[Site]:
    """Contact sites of an extraction, in the order the doubler tries them.

    A gate splits diff into two conductors; other layers join where their shapes touch.
    """
    layers = extracted.layers
    poly = list(layers.get("poly", ()))

    # label conductors: diff pieces between gates, touching shapes of the other layers
    conductors = {"diff": [p for r in layers.get("diff", ()) for p in subtract(r, poly)]}
    for layer in ("tap", "poly", "li1", "met1"):
        conductors[layer] = list(layers.get(layer, ()))
    labels = {layer: components(shapes) for layer, shapes in conductors.items()}

    def joined(cut, names) -> set:
        return {(name, labels[name][k]) for name in names for k, r in enumerate(conductors[name]) if r.overlaps(cut)}

    # group cuts by the two conductors they join
    groups: dict = {}
    for layer, (below, above) in CUTS.items():
        for index, cut in enumerate(layers.get(layer, ())):
            lower, upper = joined(cut, below), joined(cut, (above,))
            kinds = {name for name, _ in lower}
            if not lower or not upper:
                raise ContactError(f"{extracted.name}: {layer} {_where(cut)} joins no "
                                   f"{'/'.join(below) if not lower else above}")
            if len(kinds) > 1:
                raise ContactError(f"{extracted.name}: {layer} {_where(cut)} sits on {' and '.join(sorted(kinds))}")
            kind = "mcon" if layer == "mcon" else f"{kinds.pop()} licon"
            groups.setdefault((kind, layer, frozenset(lower), frozenset(upper)), []).append(index)

    # order by kind, then place
    sites = [Site(kind, layer, tuple(indices), layers[layer][indices[0]])
             for (kind, layer, _, _), indices in groups.items()]
    return sorted(sites, key=lambda s: (KINDS.index(s.kind), s.cut.x0, s.cut.y0))


def axes(extracted, site: Site) -> tuple:
    """Axes a pair may run along: diff contacts along W, poly contacts along y in the npc band, then x."""
    if site.kind == "poly licon":
        return ("y", "x")
    if site.kind == "diff licon":
        currents = {d.current for d in extracted.devices for piece in d.source_drain for r in piece
                    if r.overlaps(site.cut)}
        if len(currents) == 1:
            return ("y",) if currents.pop() == "x" else ("x",)
    return ("y", "x")


def choices(extracted, site: Site) -> tuple:
    """Each axis with the holding shapes grown whole, then with a patch."""
    return tuple(Choice(axis, patch) for axis in axes(extracted, site) for patch in (False, True))


def double(extracted, fits) -> Doubled:
    """Pair single cuts where `fits` finds room, cheapest first.

    `fits(pairs)` takes (layer, index) -> Choice for every pair so far plus the one tried and
    returns (reason, width): reason "" and the cell's least width in nm when the cell still
    compacts with all of them, else the reason it does not. First each site in order takes the
    first choice (see `choices`) that leaves the least width as it is; then, while any pair still fits, the one
    that widens the cell least is taken (ties by site order). A kind in FIRST_AXIS_ONLY tries its
    next axis only where no choice along its first axis fits. A pair once taken stays; a site it
    blocks stays single with its reason.
    """
    result = Doubled(sites=find_sites(extracted))
    singles = [s for s in result.sites if len(s.indices) == 1]
    reasons = {}

    def trial(site, choice):
        result.trials += 1
        reason, new = fits({**result.pairs, (site.layer, site.indices[0]): choice})
        if reason:
            reasons[(site, choice)] = reason
        return reason, new

    def tried(site, fitted) -> bool:
        """True when the site's next choice waits: its kind keeps to the first axis, which fits."""
        return site.kind in FIRST_AXIS_ONLY and fitted

    def take(site, choice, before, after):
        key = (site.layer, site.indices[0])
        result.pairs[key] = choice
        first = choices(extracted, site)[0].axis
        if site.kind in FIRST_AXIS_ONLY and choice.axis != first:
            result.fallbacks[key] = "; ".join(f"{c}: {reasons[(site, c)]}" for c in choices(extracted, site)
                                              if c.axis == first)
        if after > before:
            result.widths[key] = (before, after)

    # take pairs that cost no width
    _, width = fits(dict(result.pairs))
    waiting = []
    for site in singles:
        fitted = False
        for choice in choices(extracted, site):
            if choice.axis != choices(extracted, site)[0].axis and tried(site, fitted):
                waiting.append(site)
                break
            reason, new = trial(site, choice)
            fitted |= not reason
            if not reason and new <= width:
                take(site, choice, width, new)
                break
        else:
            waiting.append(site)

    # take the pair that widens the cell least, until none fits
    while waiting:
        best = None
        for rank, site in enumerate(waiting):
            fitted = False
            for choice in choices(extracted, site):
                if choice.axis != choices(extracted, site)[0].axis and tried(site, fitted):
                    break
                reason, new = trial(site, choice)
                if not reason:
                    fitted = True
                    if best is None or new < best[0]:
                        best = (new, rank, site, choice)
        if best is None:
            break
        new, _, site, choice = best
        take(site, choice, width, new)
        width = max(width, new)
        waiting.remove(site)

    # list the sites left single
    for site in waiting:
        text = "; ".join(f"{choice}: {reasons[(site, choice)]}" for choice in choices(extracted, site)
                         if (site, choice) in reasons)
        result.misses.append(Miss(site, text))
    return result
