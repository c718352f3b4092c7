"""Vertical plan of a logic cell."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Channel:
    pc_y0: int
    pc_y1: int
    n_y0: int
    n_y1: int
    p_y0: int
    p_y1: int
    n_c0: int  # bottom of the nfet strip's licons
    p_c0: int  # bottom of the pfet strip's licons


def _snap_down(v: int, grid: int = 5) -> int:
    return v // grid * grid


def channel(rules, tpl, wn: int, wp: int) -> Channel:
    cut = rules.kit("licon.1")
    # centre the poly licons in npc
    pc_y0 = _snap_down((tpl.npc_bottom + tpl.npc_top - cut) // 2)
    pc_y1 = pc_y0 + cut
    # put the nfet strip's top at the lowest bound
    n_y1 = min(tpl.nsdm_top - rules.kit("nsd.5a"), tpl.nwell_bottom - rules.kit("diff/tap.9"),
               pc_y0 - rules.kit("licon.14"))
    n_y0 = n_y1 - wn
    # put the pfet strip's bottom at the highest bound
    p_y0 = max(tpl.nwell_bottom + rules.kit("diff/tap.8"), tpl.psdm_bottom + rules.kit("psd.5a"),
               pc_y1 + rules.kit("licon.9 + psdm.5a"))
    p_y1 = p_y0 + wp
    ext, gap = rules.kit("poly.8"), rules.kit("poly.2")
    if n_y0 - ext < gap // 2 or p_y1 + ext > tpl.height - gap // 2:
        raise ValueError(f"wn {wn} nm and wp {wp} nm do not fit the {tpl.height} nm template: gates would "
                         f"reach {n_y0 - ext} and {p_y1 + ext} nm, within poly.2/2 of the cell edge")
    # centre one licon in each strip
    return Channel(pc_y0, pc_y1, n_y0, n_y1, p_y0, p_y1,
                   _snap_down((n_y0 + n_y1 - cut) // 2), _snap_down((p_y0 + p_y1 - cut) // 2))
