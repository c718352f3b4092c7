"""Inverter family generator."""
from __future__ import annotations

from magtrack.draw.mos import device_row
from magtrack.draw.vertical import channel
from magtrack.geometry import Label, Port, Rect
from magtrack.template import new_cell, track_in


def draw_inverter(name: str, rules, tpl, fingers: int, wn: int, wp: int):
    if fingers not in (1, 2):
        raise NotImplementedError(f"{name}: {fingers} fingers give several drain columns, which need a "
                                  "strap that is not drawn yet; 1 or 2 fingers are drawn")
    half_diff = rules.kit("diff/tap.3") // 2
    row = device_row(rules, half_diff, fingers)
    site = tpl.site_width
    sites = -(-(row.diff_x1 + half_diff) // site)
    cell = new_cell(name, sites, tpl, rules)
    ch = channel(rules, tpl, wn, wp)
    cut = rules.kit("licon.1")
    li_enc = rules.kit("li.5")
    ext = rules.kit("poly.8")

    # draw nfet_01v8 diff below, pfet_01v8_hvt diff above
    # Keep wn and wp at least 0.59 um: a licon pair then fits each contacted region after retargeting.
    cell.add(Rect("diff", row.diff_x0, ch.n_y0, row.diff_x1, ch.n_y1),
             Rect("diff", row.diff_x0, ch.p_y0, row.diff_x1, ch.p_y1))
    # gates run from below the nfet to above the pfet; a poly bar in the channel joins them
    for gx0, gx1 in row.gates:
        cell.add(Rect("poly", gx0, ch.n_y0 - ext, gx1, ch.p_y1 + ext))
    # input contact left of the first gate, in the channel under npc
    g0 = row.gates[0]
    pc_x0 = g0[0] - rules.kit("licon.11", "standard cell gate") - cut  # same column as the first source
    pc_x0 = max(pc_x0, rules.kit("poly.2") // 2 + rules.kit("licon.8"))
    enc_pc = rules.kit("licon.8")
    cell.add(Rect("poly", pc_x0 - enc_pc, ch.pc_y0 - rules.kit("licon.8a"), row.gates[-1][1],
                  ch.pc_y1 + rules.kit("licon.8a")))
    cell.add(Rect("licon1", pc_x0, ch.pc_y0, pc_x0 + cut, ch.pc_y1))
    a_li = Rect("li1", pc_x0, ch.pc_y0 - li_enc, pc_x0 + cut, ch.pc_y1 + li_enc)
    cell.add(a_li, Rect("li1", a_li.x0, a_li.y0, a_li.x1, a_li.y1, "pin"))

    h = tpl.height
    y_li = []
    # tie the outer and every second column to VGND/VPWR; those between are Y
    for k, (cx0, cx1) in enumerate(row.contacts):
        # Draw one licon per source/drain region: the library is dense, and the retargeter doubles the cuts.
        for (y0, y1) in ((ch.n_c0, ch.n_c0 + cut), (ch.p_c0, ch.p_c0 + cut)):
            cell.add(Rect("licon1", cx0, y0, cx1, y1))
        if k % 2 == 0:  # source: li1 strip to the rail
            cell.add(Rect("li1", cx0, 0, cx1, ch.n_c0 + cut + li_enc),
                     Rect("li1", cx0, ch.p_c0 - li_enc, cx1, h))
        else:
            y_li.append(Rect("li1", cx0, ch.n_c0 - li_enc, cx1, ch.p_c0 + cut + li_enc))
    # the one drain column is the output Y
    (yr,) = y_li
    cell.add(yr, Rect("li1", yr.x0, yr.y0, yr.x1, yr.y1, "pin"))
    cell.add(Label("li1", track_in(tpl, yr.x0, yr.x1, "x"), track_in(tpl, yr.y0, yr.y1, "y"), "Y"),
             Label("li1", track_in(tpl, a_li.x0, a_li.x1, "x"), track_in(tpl, a_li.y0, a_li.y1, "y"), "A"))
    cell.ports[:0] = [Port("A", "INPUT"), Port("Y", "OUTPUT")]
    return cell

