"""Rated load of FA_GDI_1's outputs."""
from __future__ import annotations

import os

from magtrack import spice
from magtrack.characterise.plan import Corner, PlanError, level_value
from magtrack.spice import corner_header

# The rated load of the FA topology study (report "FA_GDI_1 topology study", section "Chains"): one INV_2
# input, one FA_GDI_1 CIN in propagate whose SUM and COUT each carry an INV_2 input and 2 fF, and 2 fF of wire.
WIRE_FF = 2.0
RAMP_NS = 0.1
STOP_NS = 6.0
STEP_PS = 5.0

# Round the figure up to this many pF.
RESOLUTION_PF = 0.0001


def rated_load_deck(library: str, corner: Corner, netlists: str, levels: tuple) -> str:
    """A deck that drives the rated load between LEVELS (low, high expressions of vdd) and prints the charge
    over swing of each edge."""
    fa, inv = f"{library}__fa_gdi_1", f"{library}__inv_2"
    low, high = (level_value(x, corner.vdd) for x in levels)
    if not 0 <= low < high <= corner.vdd:
        raise PlanError(f"rated load at {corner.name}: drive {low:.4g} to {high:.4g} V is not within the rails")
    vdd = corner.vdd
    half = STOP_NS / 2
    lines = [f"* rated load of {fa} at {corner.name}", corner_header(corner.process, vdd, corner.temp).rstrip(),
             f".include {os.path.abspath(os.path.join(netlists, fa + '.spice'))}",
             f".include {os.path.abspath(os.path.join(netlists, inv + '.spice'))}", "",
             "* Drive the load between the levels; the FA input is held in propagate (A = 0, B = 1)",
             f"vin in 0 pwl(0 {low:.6g} 0.1n {low:.6g} {0.1 + RAMP_NS:g}n {high:.6g} {half:g}n {high:.6g} "
             f"{half + RAMP_NS:g}n {low:.6g})",
             f"vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0",
             f"xinv in inv_out vgnd vgnd vpwr vpwr {inv}",
             f"xfa vgnd vpwr in fa_sum fa_cout vgnd vgnd vpwr vpwr {fa}",
             f"xsum fa_sum sum_out vgnd vgnd vpwr vpwr {inv}", f"csum fa_sum 0 {WIRE_FF:g}f",
             f"xcout fa_cout cout_out vgnd vgnd vpwr vpwr {inv}", f"ccout fa_cout 0 {WIRE_FF:g}f",
             f"cwire in 0 {WIRE_FF:g}f", "",
             ".option method=gear seed=1", ".control", "set noaskquit",
             f"tran 1p {STOP_NS:g}n 0 {STEP_PS:g}p",
             f"meas tran q_rise integ i(vin) from=0 to={half:g}n",
             f"meas tran q_fall integ i(vin) from={half:g}n to={STOP_NS:g}n",
             f"let c_rise = -q_rise / {high - low:.6g}",
             f"let c_fall = q_fall / {high - low:.6g}",
             "print c_rise c_fall", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def rated_load_pf(library: str, corners: list, netlists: str, levels: tuple, workdir: str) -> tuple[float, dict]:
    """The greatest charge over swing of the rated load over edges and corners, rounded up, in pF; and each
    corner's figures."""
    found = {}
    for corner in corners:
        figures = spice.run(rated_load_deck(library, corner, netlists, levels),
                            os.path.join(workdir, corner.name), expect=("c_rise", "c_fall"))
        found[corner.name] = (figures["c_rise"] * 1e12, figures["c_fall"] * 1e12)
        print(f"characterise: rated load of {library}__fa_gdi_1 at {corner.name}: rise {figures['c_rise'] * 1e15:.3f} fF, "
              f"fall {figures['c_fall'] * 1e15:.3f} fF", flush=True)
    greatest = max(max(pair) for pair in found.values())
    if not greatest > 0:
        raise PlanError(f"rated load of {library}__fa_gdi_1: no charge ({found})")
    steps = -(-greatest // RESOLUTION_PF)
    return round(steps * RESOLUTION_PF, 7), found
