"""Well tap tap_1."""
from __future__ import annotations

from magtrack.geometry import Rect
from magtrack.template import new_cell

SITES = 2


# Place tap_1 within the kit's latch-up distance of every cell: row cells carry no taps.
def draw_tap(name: str, rules, tpl):
    # leave out the template's implants: this cell draws its own around each tap
    cell = new_cell(name, SITES, tpl, rules, implants=False, npc=False)
    w, h = cell.width, tpl.height
    cut, tap_enc, imp_enc = rules.kit("licon.1"), rules.kit("licon.7"), rules.kit("nsd.5a")
    half_diff = rules.kit("diff/tap.3") // 2
    li_enc = rules.kit("li.5")
    outer = tpl.implant_outer
    # implants: the bottom and top edges keep the template's kind so flipped rows merge
    # Hold the ptap's psdm and the ntap's nsdm psdm.1 / nsdm.1 (0.38 um) clear of a neighbour's implant
    # of the same kind across the band.
    p_top = tpl.psdm_bottom - rules.kit("psdm.1")      # clear of a neighbour's psdm
    n_bot = tpl.nsdm_top + rules.kit("nsdm.1")         # clear of a neighbour's nsdm
    cell.add(Rect("nsdm", 0, -outer, w, outer), Rect("psdm", 0, outer, w, p_top),
             Rect("nsdm", 0, n_bot, w, h - outer), Rect("psdm", 0, h - outer, w, h + outer))
    xc = w // 2
    tap_x0 = max(half_diff, xc - cut // 2 - rules.kit("licon.5a") - 45)
    tap_x1 = w - tap_x0
    # ptap: inside psdm by nsd.5a (implant enclosure), clear of the n-well by diff/tap.11
    p_y0 = outer + imp_enc
    p_y1 = p_y0 + 2 * tap_enc + cut
    if p_y1 > min(p_top - imp_enc, tpl.nwell_bottom - rules.kit("diff/tap.11")):
        raise ValueError(f"{name}: the ptap does not fit under the n-well")
    # ntap: inside nsdm, inside the n-well by diff/tap.10
    n_y1 = h - outer - imp_enc
    n_y0 = n_y1 - 2 * tap_enc - cut
    if n_y0 < max(n_bot + imp_enc, tpl.nwell_bottom + rules.kit("diff/tap.10")):
        raise ValueError(f"{name}: the ntap does not fit in the n-well")
    # tie the ptap to VGND and the ntap to VPWR
    lx0 = xc - cut // 2
    cell.add(Rect("tap", tap_x0, p_y0, tap_x1, p_y1), Rect("tap", tap_x0, n_y0, tap_x1, n_y1),
             Rect("licon1", lx0, p_y0 + tap_enc, lx0 + cut, p_y0 + tap_enc + cut),
             Rect("licon1", lx0, n_y0 + tap_enc, lx0 + cut, n_y0 + tap_enc + cut),
             Rect("li1", lx0, 0, lx0 + cut, p_y0 + tap_enc + cut + li_enc),
             Rect("li1", lx0, n_y0 + tap_enc - li_enc, lx0 + cut, h))
    return cell
