"""Full adder fa_gdi_1 generator."""
from __future__ import annotations

import itertools
from dataclasses import dataclass

from magtrack.draw.vertical import channel
from magtrack.geometry import Label, Port, Rect
from magtrack.template import new_cell

# Columns are (n net, p net); a gate sits between two columns. A column whose n and p nets are equal
# runs li1 through the channel; VGND/VPWR columns go to the rails.
BLOCKS = {
    "inv_a_b": [("AN", "AN"), "A", ("VGND", "VPWR"), "B", ("BN", "BN")],
    "xor": [("BN", "B"), "A", ("H", "H"), "AN", ("B", "BN")],
    "inv_h_cin": [("HN", "HN"), "H", ("VGND", "VPWR"), "CIN", ("CN", "CN")],
    "sum": [("CN", "CIN"), "H", ("SUM", "SUM"), "HN", ("CIN", "CN")],
    "cout": [("CIN", "A"), "H", ("COUT", "COUT"), "HN", ("A", "CIN")],
}
# Order and flips chosen among the 120 orders and 32 flips as the first that route() fits on five tracks.
ORDER = ("inv_a_b", "xor", "cout", "inv_h_cin", "sum")
FLIPS = (False, True, False, False, False)
RAILS = ("VGND", "VPWR")

# Keep 360 nm between a contact column and a gate, centre to centre: a gate's li1 riser and a column's
# li1 then keep li.3 (170 nm) at every height, and their mcons on one track keep mcon.2 (190 nm).
COLUMN_TO_GATE = 360
MET1_HALF = 115   # met1 around an mcon: met1.4 (30 nm) across the track, met1.5 (60 nm) along it


@dataclass(frozen=True)
class Terminal:
    net: str
    x: int
    kind: str     # n, p (a split column's contact), through (a column with one net), pad (a gate)


class RouteError(ValueError):
    pass


def place(rules, order=ORDER, flips=FLIPS):
    """Columns and gates along x: (x, n net, p net) for columns, (x, net) for gates, and block spans."""
    cut, enc = rules.kit("licon.1"), rules.kit("licon.5a")
    end = cut // 2 + enc                                  # column centre to diffusion end
    gap = rules.kit("diff/tap.3")
    x = rules.kit("diff/tap.3") // 2 + end
    columns, gates, spans = [], [], []
    for k, name in enumerate(order):
        items = BLOCKS[name][::-1] if flips and flips[k] else BLOCKS[name]
        start = x
        for item in items:
            if isinstance(item, tuple):
                columns.append((x, *item))
            else:
                x += COLUMN_TO_GATE
                gates.append((x, item))
                x += COLUMN_TO_GATE
        spans.append((start - end, x + end))
        x += 2 * end + gap
    return columns, gates, spans


def terminals(columns, gates) -> list[Terminal]:
    found = []
    for x, n_net, p_net in columns:
        if (n_net, p_net) == RAILS:
            continue
        if n_net == p_net:
            found.append(Terminal(n_net, x, "through"))
        else:
            found += [Terminal(n_net, x, "n"), Terminal(p_net, x, "p")]
    found += [Terminal(net, x, "pad") for x, net in gates]
    return found


def route(terms, tracks, separation):
    """Give each net one track, or an n-side and a p-side track joined at a pad or a through column.

    tracks: {"n": [...], "mid": y, "p": [...]} in nm. A net with one terminal needs no track. Returns
    {net: {track y: [terminal, ...]}} with the connector listed on both of its tracks.
    """
    nets = {}
    for t in terms:
        nets.setdefault(t.net, []).append(t)
    routed_nets = {n: ts for n, ts in nets.items() if len(ts) > 1}
    n_side, p_side, mid = tracks["n"], tracks["p"], tracks["mid"]
    middle = [] if mid is None else [mid]

    # List each net's choices: one track its terminals all reach, or a pair with a connector.
    choices = {}
    for net, ts in routed_nets.items():
        options = []
        for y in n_side + middle + p_side:
            if all(_reaches(t, y, n_side, mid, p_side) for t in ts):
                options.append({y: ts})
        flexible = [t for t in ts if t.kind in ("pad", "through")]
        for yn, yp in itertools.product(n_side + middle, middle + p_side):
            if yn >= yp:
                continue
            for connector in flexible:
                low = [t for t in ts if t.kind == "n"]
                high = [t for t in ts if t.kind == "p"]
                if not all(_reaches(t, yn, n_side, mid, p_side) for t in low):
                    continue
                if not all(_reaches(t, yp, n_side, mid, p_side) for t in high):
                    continue
                rest = [t for t in flexible if t is not connector]
                for sides in itertools.product((0, 1), repeat=len(rest)):
                    on_n = low + [connector] + [t for t, s in zip(rest, sides) if s == 0]
                    on_p = high + [connector] + [t for t, s in zip(rest, sides) if s == 1]
                    options.append({yn: on_n, yp: on_p})
        if not options:
            raise RouteError(f"net {net}: no track reaches all of its terminals")
        options.sort(key=lambda o: (len(o), sum(_span(ts) for ts in o.values())))
        choices[net] = options

    # Search in a fixed order: most constrained nets first.
    order = sorted(choices, key=lambda n: (len(choices[n]), n))
    taken: dict[int, list] = {}
    chosen = {}

    def fits(option, net):
        for y, ts in option.items():
            lo, hi = min(t.x for t in ts), max(t.x for t in ts)
            for other_lo, other_hi, _ in taken.get(y, []):
                if lo < other_hi + separation and other_lo < hi + separation:
                    return False
        return _risers_fit(option, chosen, mid)

    def search(k):
        if k == len(order):
            return True
        net = order[k]
        for option in choices[net]:
            if not fits(option, net):
                continue
            chosen[net] = option
            for y, ts in option.items():
                taken.setdefault(y, []).append((min(t.x for t in ts), max(t.x for t in ts), net))
            if search(k + 1):
                return True
            del chosen[net]
            for y in option:
                taken[y].pop()
        return False

    if not search(0):
        raise RouteError("no track assignment fits")
    return chosen


def _span(ts):
    return max(t.x for t in ts) - min(t.x for t in ts)


def _reaches(t, y, n_side, mid, p_side) -> bool:
    if t.kind == "n":
        return y in n_side or (mid is not None and y == mid)
    if t.kind == "p":
        return y in p_side or (mid is not None and y == mid)
    return True


def _risers_fit(option, chosen, mid) -> bool:
    # Refuse a split column whose n and p contacts would both rise to the middle track.
    at_mid = {t.x for ts in [option.get(mid, [])] for t in ts if t.kind in ("n", "p")}
    for other in chosen.values():
        for t in other.get(mid, []):
            if t.kind in ("n", "p") and t.x in at_mid:
                return False
    return True


def draw_fa(name: str, rules, tpl, wn: int, wp: int):
    ch = channel(rules, tpl, wn, wp)
    cut, li_enc = rules.kit("licon.1"), rules.kit("li.5")
    ext, enc_pc, enc_pc_y = rules.kit("poly.8"), rules.kit("licon.8"), rules.kit("licon.8a")
    via = rules.kit("mcon.1")
    h = tpl.height

    # Place the tracks: two over the nfets, one through the gate contacts, two over the pfets.
    pitch = 2 * MET1_HALF + rules.kit("met1.2")
    first = tpl.rail_met1_width // 2 + rules.kit("met1.2") + MET1_HALF
    ys = [first + k * pitch for k in range(5)]
    tracks = {"n": ys[:2], "mid": ys[2], "p": ys[3:]}
    if not ch.pc_y0 - li_enc + via // 2 <= ys[2] <= ch.pc_y1 + li_enc - via // 2:
        raise RouteError(f"{name}: the middle track at {ys[2]} nm misses the gate contacts' li1")
    if ys[-1] + MET1_HALF + rules.kit("met1.2") > h - tpl.rail_met1_width // 2:
        raise RouteError(f"{name}: the top track at {ys[-1]} nm meets the VPWR rail")

    columns, gates, spans = place(rules)
    terms = terminals(columns, gates)
    # Keep two nets' met1 on one track met1.2 apart; each runs 60 nm past its end mcons (met1.5).
    separation = 2 * (via // 2 + 60) + rules.kit("met1.2")
    routes = route(terms, tracks, separation)

    right = spans[-1][1] + rules.kit("diff/tap.3") // 2
    sites = -(-right // tpl.site_width)
    cell = new_cell(name, sites, tpl, rules)

    # Draw the diffusion strips of each block.
    for x0, x1 in spans:
        cell.add(Rect("diff", x0, ch.n_y0, x1, ch.n_y1), Rect("diff", x0, ch.p_y0, x1, ch.p_y1))

    # Draw each gate with its poly contact in the channel.
    half_gate = rules.kit("poly.1a") // 2
    for x, _ in gates:
        cell.add(Rect("poly", x - half_gate, ch.n_y0 - ext, x + half_gate, ch.p_y1 + ext),
                 Rect("poly", x - cut // 2 - enc_pc, ch.pc_y0 - enc_pc_y, x + cut // 2 + enc_pc,
                      ch.pc_y1 + enc_pc_y),
                 Rect("licon1", x - cut // 2, ch.pc_y0, x + cut // 2, ch.pc_y1))

    # Draw one licon per contact in each column.
    for x, n_net, p_net in columns:
        cell.add(Rect("licon1", x - cut // 2, ch.n_c0, x + cut // 2, ch.n_c0 + cut),
                 Rect("licon1", x - cut // 2, ch.p_c0, x + cut // 2, ch.p_c0 + cut))

    # Span each terminal's li1 from its contact to every track it meets.
    n_lo, n_hi = ch.n_c0 - li_enc, ch.n_c0 + cut + li_enc
    p_lo, p_hi = ch.p_c0 - li_enc, ch.p_c0 + cut + li_enc
    pad_lo, pad_hi = ch.pc_y0 - li_enc, ch.pc_y1 + li_enc
    reach = {}
    for net, option in routes.items():
        for y, ts in option.items():
            for t in ts:
                reach.setdefault(t, []).append(y)
    li1 = {}
    for x, n_net, p_net in columns:
        if (n_net, p_net) == RAILS:
            li1[(x, "n")] = (0, n_hi, "VGND")
            li1[(x, "p")] = (p_lo, h, "VPWR")
    for t in terms:
        ys = reach.get(t, [])
        lo = min([y - via // 2 for y in ys], default=None)
        hi = max([y + via // 2 for y in ys], default=None)
        base = {"n": (n_lo, n_hi), "p": (p_lo, p_hi), "through": (n_lo, p_hi), "pad": (pad_lo, pad_hi)}[t.kind]
        y0 = base[0] if lo is None else min(base[0], lo)
        y1 = base[1] if hi is None else max(base[1], hi)
        li1[(t.x, t.kind)] = (y0, y1, t.net)
    for (x, kind), (y0, y1, net) in li1.items():
        cell.add(Rect("li1", x - cut // 2, y0, x + cut // 2, y1))

    # Run met1 along each track between a net's terminals, with an mcon on each.
    for net, option in routes.items():
        for y, ts in option.items():
            xs = [t.x for t in ts]
            cell.add(Rect("met1", min(xs) - via // 2 - 60, y - MET1_HALF, max(xs) + via // 2 + 60, y + MET1_HALF))
            for x in xs:
                cell.add(Rect("mcon", x - via // 2, y - via // 2, x + via // 2, y + via // 2))

    # Label the pins: SUM and COUT on their through columns, A, B and CIN on a gate contact.
    pins = {}
    for t in terms:
        if t.net in ("SUM", "COUT") and t.kind == "through":
            pins[t.net] = t
        if t.net in ("A", "B", "CIN") and t.kind == "pad" and t.net not in pins:
            pins[t.net] = t
    for port in ("A", "B", "CIN", "SUM", "COUT"):
        t = pins[port]
        y0, y1, _ = li1[(t.x, t.kind)]
        cell.add(Rect("li1", t.x - cut // 2, y0, t.x + cut // 2, y1, "pin"),
                 Label("li1", t.x, _snap((y0 + y1) // 2) if t.kind == "through" else (ch.pc_y0 + ch.pc_y1) // 2, port))
    cell.ports[:0] = [Port("A", "INPUT"), Port("B", "INPUT"), Port("CIN", "INPUT"),
                      Port("SUM", "OUTPUT"), Port("COUT", "OUTPUT")]
    return cell


def _snap(v: int, grid: int = 5) -> int:
    return v // grid * grid
