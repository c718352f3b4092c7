"""Longest-path compactor."""

from __future__ import annotations

import math
import time
from dataclasses import dataclass

import networkx as nx

# solves since import, over every caller
_solve_total = 0


class CompactError(ValueError):
    """A positive cycle, a node unreachable from the anchor, or an arc on an unknown node.

    `cycle` holds the indices (into the solved arc list) of the arcs of a positive cycle and `arcs`
    those arcs; both are empty for the other errors.
    """

    def __init__(self, message: str, cycle=(), arcs=()):
        super().__init__(message)
        self.cycle = tuple(cycle)
        self.arcs = list(arcs)


@dataclass(frozen=True)
class Arc:
    """An arc u -> v of weight w: pos[v] >= pos[u] + w, weights in integer nm.

    `kit` is the weight at the kit's minimum, `relaxed` the yield weight, `rule` the rule ID as the
    tech file prints it (li.3, diff/tap.2). A `fixed` arc always keeps its `kit` weight.
    """

    u: object
    v: object
    kit: int
    relaxed: int
    rule: str
    fixed: bool = False
    note: str = ""


@dataclass(frozen=True)
class Miss:
    """A non-fixed arc left under its relaxed weight."""

    arc: Arc
    rule: str
    reason: str


@dataclass
class Compaction:
    """The result of one compact() run; lengths in nm, time in seconds.

    `positions` are least positions with the anchor at 0. The cell outline runs from 0 to `width`
    (a whole number of sites, at least positions[right]). `share` is the share of non-fixed arcs
    at or above relaxed; fixed arcs are counted apart in `fixed_count`.
    """

    positions: dict
    weights: list[int]
    width: int
    sites: int
    kit_sites: int
    solves: int
    seconds: float
    pushed: list[Arc]
    misses: list[Miss]
    relaxed_count: int
    free_count: int
    fixed_count: int
    backoffs: int = 0     # solves after a push that left an arc to back off
    retries: int = 0      # solves of the last pass, one per arc then under relaxed

    @property
    def share(self) -> float:
        return self.relaxed_count / self.free_count if self.free_count else 1.0

    @property
    def added_sites(self) -> int:
        return self.sites - self.kit_sites


def fixed_size(u, v, size: int, rule: str, note: str = "") -> list[Arc]:
    """A size that never changes (device W or L, cut, rail, anchor): +size u -> v, -size v -> u."""
    return [
        Arc(u, v, size, size, rule, fixed=True, note=note),
        Arc(v, u, -size, -size, rule, fixed=True, note=note),
    ]


def solve_count() -> int:
    """Solves since import, over every caller."""
    return _solve_total


class _Axis:
    """One axis graph on negated weights, kept across solves; parallel arcs bind on the heaviest."""

    def __init__(self, nodes, arcs, weights):
        self.arcs = list(arcs)
        self.weights = list(weights)
        if len(self.weights) != len(self.arcs):
            raise CompactError(f"{len(self.weights)} weights for {len(self.arcs)} arcs")

        # group parallel arcs
        known = set(nodes)
        self.groups: dict = {}
        for index, arc in enumerate(self.arcs):
            if arc.u not in known or arc.v not in known:
                raise CompactError(f"{arc.rule} arc {arc.u!r} -> {arc.v!r}: an end is not a node")
            self.groups.setdefault((arc.u, arc.v), []).append(index)

        # build the graph
        self.graph = nx.DiGraph()
        self.graph.add_nodes_from(nodes)
        for (u, v), indices in self.groups.items():
            index = max(indices, key=self.weights.__getitem__)
            self.graph.add_edge(u, v, weight=-self.weights[index], arc=index)

    def set(self, index: int, weight: int) -> None:
        """Reweigh one arc."""
        self.weights[index] = weight
        arc = self.arcs[index]
        best = max(self.groups[(arc.u, arc.v)], key=self.weights.__getitem__)
        edge = self.graph[arc.u][arc.v]
        edge["weight"] = -self.weights[best]
        edge["arc"] = best

    def solve(self, anchor) -> dict:
        """Least positions from `anchor` at 0."""
        global _solve_total
        _solve_total += 1
        if anchor not in self.graph:
            raise CompactError(f"anchor {anchor!r} is not a node")

        # Solve with Goldberg-Radzik, networkx's Bellman-Ford variant that scans in topological
        # order: same answer and negative-cycle check, about ten times faster on these graphs.
        try:
            _, distance = nx.goldberg_radzik(self.graph, anchor, weight="weight")
        except nx.NetworkXUnbounded:
            raise self._cycle_error(anchor) from None

        # reject unreachable nodes
        unreachable = [node for node in self.graph if node not in distance]
        if unreachable:
            shown = ", ".join(repr(node) for node in unreachable[:8])
            more = f" and {len(unreachable) - 8} more" if len(unreachable) > 8 else ""
            raise CompactError(
                f"{len(unreachable)} node(s) unreachable from anchor {anchor!r}: {shown}{more}"
            )
        return {node: -distance[node] for node in self.graph}

    def _cycle_error(self, anchor) -> CompactError:
        # networkx 3.6 sometimes detects a negative cycle that find_negative_cycle cannot trace
        # ("detected but not found"); trace it with a plain Bellman-Ford then.
        # It may also return a cycle of zero weight; the plain trace stands in for both.
        try:
            nodes = nx.find_negative_cycle(self.graph, anchor, weight="weight")
        except nx.NetworkXError:
            nodes = self._trace_cycle(anchor)
        if sum(self.graph[a][b]["weight"] for a, b in zip(nodes, nodes[1:])) >= 0:
            nodes = self._trace_cycle(anchor)
        indices = [self.graph[a][b]["arc"] for a, b in zip(nodes, nodes[1:])]
        arcs, weights = self.arcs, self.weights
        parts = [f"{arcs[i].rule} ({arcs[i].u} -> {arcs[i].v} {weights[i]:+d})" for i in indices]
        total = sum(weights[i] for i in indices)
        rules = ", ".join(dict.fromkeys(arcs[i].rule for i in indices))
        return CompactError(
            f"positive cycle of {total:+d} nm through {rules}: " + ", ".join(parts), cycle=indices,
            arcs=[arcs[i] for i in indices]
        )


    def _trace_cycle(self, anchor) -> list:
        """A negative cycle on negated weights, first node repeated at the end, by Bellman-Ford's predecessors."""
        names = list(self.graph)
        index = {name: k for k, name in enumerate(names)}
        edges = [(index[u], index[v], data["weight"]) for u, v, data in self.graph.edges(data=True)]
        distance = [math.inf] * len(names)
        before = [None] * len(names)
        distance[index[anchor]] = 0
        changed = None
        for _ in range(len(names)):
            changed = None
            for u, v, w in edges:
                if distance[u] + w < distance[v]:
                    distance[v], before[v], changed = distance[u] + w, u, v
            if changed is None:
                raise CompactError("a positive cycle was detected but Bellman-Ford finds none")

        # step back into the cycle, then walk it once
        node = changed
        for _ in range(len(names)):
            if before[node] is None:
                raise CompactError("a positive cycle was detected but its trace reaches the anchor")
            node = before[node]
        cycle = [node]
        step = before[node]
        while step != node:
            cycle.append(step)
            step = before[step]
        cycle.append(node)
        return [names[k] for k in reversed(cycle)]


def solve(nodes, arcs, weights, anchor) -> dict:
    """Least positions: longest paths from `anchor` at 0, arc i weighing weights[i].

    Solved as shortest paths on negated weights with a Bellman-Ford method, since fixed sizes
    make zero-weight cycles. A positive cycle raises CompactError naming the rule of each arc in
    it (its `cycle` holds their indices); so does a node unreachable from the anchor.
    """
    return _Axis(nodes, arcs, weights).solve(anchor)


def _sites(length: int, pitch: int) -> int:
    return math.ceil(length / pitch)


def _critical(arcs, weights, positions, right, raised: set[int]) -> int:
    """The raised arc on a longest path to `right` nearest the right edge; ties by arc index.

    An arc is tight when pos[v] == pos[u] + w. Walking tight arcs back from the right edge, level
    by level, meets only arcs on some longest path to it.
    """
    # index tight arcs by head
    tight_into: dict = {}
    for index, arc in enumerate(arcs):
        if positions[arc.v] == positions[arc.u] + weights[index]:
            tight_into.setdefault(arc.v, []).append(index)

    # walk back from the right edge
    frontier = [right]
    seen = {right}
    while frontier:
        found = []
        following = []
        for node in frontier:
            for index in tight_into.get(node, ()):
                if index in raised:
                    found.append(index)
                tail = arcs[index].u
                if tail not in seen:
                    seen.add(tail)
                    following.append(tail)
        if found:
            return min(found)
        frontier = following

    # fall back to insertion order; a longest path past the limit always holds a raised arc
    return min(raised)


def compact(nodes, arcs, anchor, right, pitch: int, order, most_sites: int | None = None) -> Compaction:
    """Compact one axis: kit weights first, then push rules to relaxed in `order`.

    The width W0 is the right edge at kit weights rounded up to whole sites of `pitch`; relaxed
    arcs may grow it by one site at most. Each rule of `order` is pushed at once (all its
    non-fixed arcs to relaxed) and solved once. While the right edge lies past W0 + pitch, its
    arcs are backed off one at a time, each followed by a solve: first the raised arc on a longest
    path to the right edge nearest that edge, ties by insertion order. A push that closes a
    positive cycle backs off the raised arc of the cycle first in insertion order the same way.
    Rules absent from `order` and fixed arcs are never pushed. A positive cycle at kit weights
    raises CompactError. `most_sites` replaces W0 + pitch as the limit (the retargeter passes the
    limit of the cell before its contacts were paired); kit weights past it raise CompactError.

    Last, each arc still under relaxed is raised alone once more, in rule order, and kept where
    it fits: a back-off after its own may have freed room.

    Solves: 1 + rules pushed + back-offs + retries, where a rule is pushed when it has at least
    one non-fixed arc whose relaxed weight exceeds its kit weight.
    """
    start = time.perf_counter()

    # check inputs
    arcs = list(arcs)
    if pitch <= 0:
        raise CompactError(f"pitch {pitch} nm: the site width must be positive")
    if right not in set(nodes):
        raise CompactError(f"right edge {right!r} is not a node")

    # solve at kit
    axis = _Axis(nodes, arcs, [arc.kit for arc in arcs])
    weights = axis.weights
    solves = 1
    positions = axis.solve(anchor)
    kit_sites = _sites(positions[right], pitch)
    limit_sites = kit_sites + 1 if most_sites is None else most_sites
    limit = limit_sites * pitch
    if positions[right] > limit:
        raise CompactError(f"the right edge at kit weights lies at {positions[right]} nm, past {limit_sites} sites")

    # group pushable arcs by rule
    by_rule: dict[str, list[int]] = {}
    for index, arc in enumerate(arcs):
        if not arc.fixed and arc.relaxed > arc.kit:
            by_rule.setdefault(arc.rule, []).append(index)

    # push rule by rule
    reasons: dict[int, str] = {}
    backoffs = retries = 0
    for rule in dict.fromkeys(order):
        indices = by_rule.get(rule)
        if not indices:
            continue
        # push all arcs of the rule
        raised = set(indices)
        for index in indices:
            axis.set(index, arcs[index].relaxed)
        while True:
            solves += 1
            try:
                trial = axis.solve(anchor)
            except CompactError as error:
                # pick a cycle arc
                closing = [index for index in error.cycle if index in raised]
                if not closing:
                    raise
                index = min(closing)
                others = ", ".join(dict.fromkeys(arcs[i].rule for i in error.cycle))
                reasons[index] = f"no slack: closes a positive cycle through {others}"
            else:
                # pick a critical arc past the width
                if trial[right] <= limit:
                    positions = trial
                    break
                index = _critical(arcs, weights, trial, right, raised)
                reasons[index] = f"no slack: moves the right edge past {limit_sites} sites"

            # back off one arc
            axis.set(index, arcs[index].kit)
            raised.discard(index)
            backoffs += 1

    # retry each arc left under relaxed alone, in rule order: later back-offs may have freed room
    for rule in dict.fromkeys(order):
        for index in by_rule.get(rule, ()):
            if weights[index] >= arcs[index].relaxed:
                continue
            axis.set(index, arcs[index].relaxed)
            solves += 1
            retries += 1
            try:
                trial = axis.solve(anchor)
            except CompactError:
                trial = None
            if trial is not None and trial[right] <= limit:
                positions = trial
                reasons.pop(index, None)
            else:
                axis.set(index, arcs[index].kit)

    # list pushes and misses
    pushed = []
    misses = []
    relaxed_count = 0
    free_count = 0
    fixed_count = 0
    for index, arc in enumerate(arcs):
        if arc.fixed:
            fixed_count += 1
            continue
        free_count += 1
        if weights[index] >= arc.relaxed:
            relaxed_count += 1
            if arc.relaxed > arc.kit:
                pushed.append(arc)
            continue
        reason = reasons.get(index, f"not pushed: {arc.rule} is not in the rule order")
        misses.append(Miss(arc, arc.rule, reason))

    sites = _sites(positions[right], pitch)
    return Compaction(
        positions=positions,
        weights=list(weights),
        width=sites * pitch,
        sites=sites,
        kit_sites=kit_sites,
        solves=solves,
        seconds=time.perf_counter() - start,
        pushed=pushed,
        misses=misses,
        relaxed_count=relaxed_count,
        free_count=free_count,
        fixed_count=fixed_count,
        backoffs=backoffs,
        retries=retries,
    )
