"""Input thresholds of the receiving inverters."""
from __future__ import annotations

import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor

from magtrack import circuits
from magtrack.spice import SpiceError, corner_header, run
from magtrack.study import ROOT, corners

CELLS = ("inv_1", "inv_2")
PORTS = ("A", "Y", "VGND", "VNB", "VPB", "VPWR")
POINTS = ("vil", "vm", "vih")
STEP = 1e-3
OUT = os.path.join(ROOT, "build", "study", "thresholds")


def _corner(corner) -> dict:
    # Look up a corner given by name.
    if isinstance(corner, dict):
        return corner
    for found in corners():
        if found["name"] == corner:
            return found
    raise ValueError(f"no corner {corner!r} in the limits")


def schematics(cells, folder: str = circuits.CIRCUITS) -> list:
    """Each cell's schematic; refuse a pin order that the deck does not wire."""
    circs = []
    for cell in cells:
        circ = circuits.load(cell, folder)
        if circ.ports != PORTS:
            raise circuits.CircuitError(f"{cell}: pins {' '.join(circ.ports)}, expected {' '.join(PORTS)}")
        circs.append(circ)
    if not circs:
        raise ValueError("no cells to measure")
    return circs


def deck(corner: dict, circs, sweep=None, points=POINTS, extra: str = "") -> str:
    """A DC deck: every cell on one swept input, unloaded, with its gain and measures in .control."""
    start, stop, step = sweep or (0.0, corner["vdd"], STEP)
    lines = [f"* Input thresholds of {', '.join(c.name for c in circs)}",
             corner_header(corner["process"], corner["vdd"], corner["temp"]).rstrip("\n")]

    # Add the cells' schematics.
    lines += ["", "* cells"] + [c.text.rstrip("\n") for c in circs]

    # Add supplies, input and receivers.
    lines += ["", "* supplies", "vpwr vpwr 0 {vdd}", "vgnd vgnd 0 0",
              "", "* input, swept", "va a 0 0",
              "", "* receivers, unloaded"]
    lines += [f"x{c.name} a y_{c.name} vgnd vgnd vpwr vpwr {c.name}" for c in circs]
    if extra:
        lines += ["", extra.rstrip("\n")]

    # Sweep the input, then measure each curve.
    lines += ["", ".control", f"dc va {start:.6g} {stop:.6g} {step:.6g}"]
    for c in circs:
        n = c.name
        lines += [f"* measure {n}", f"let g_{n} = deriv(v(y_{n}))"]
        if "vil" in points:
            lines.append(f"meas dc vil_{n} when g_{n}=-1 cross=1")
        if "vm" in points:
            lines.append(f"meas dc vm_{n} when v(y_{n})=v(a)")
        if "vih" in points:
            lines.append(f"meas dc vih_{n} when g_{n}=-1 cross=2")

        # Count the unity-gain points: the edges of the region steeper than -1.
        lines += [f"let steep_{n} = g_{n} lt -1",
                  f"let last_{n} = length(steep_{n}) - 1",
                  f"let edges_{n} = abs(steep_{n}[1,last_{n}] - steep_{n}[0,last_{n}-1])",
                  f"let crossings_{n} = mean(edges_{n}) * length(edges_{n})",
                  f"print crossings_{n}"]
    lines += [".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def names(circs, points=POINTS) -> list[str]:
    """The figures a deck prints: each point of each cell, and each cell's unity-gain count."""
    return [f"{p}_{c.name}" for c in circs for p in points] + [f"crossings_{c.name}" for c in circs]


def judge(figures: dict, cells, vdd: float) -> dict:
    """Thresholds from a full sweep's figures; refuse a curve without exactly two unity-gain points."""
    result = {}
    for cell in cells:
        count = figures[f"crossings_{cell}"]
        if count != 2:
            raise SpiceError(f"{cell}: {count:g} unity-gain points on the transfer curve, expected 2")
        vil, vm, vih = (figures[f"{p}_{cell}"] for p in POINTS)
        if not 0 < vil < vm < vih < vdd:
            raise SpiceError(f"{cell}: VIL {vil:.4g}, VM {vm:.4g}, VIH {vih:.4g} V out of order in 0..{vdd} V")
        result[cell] = {"vil": vil, "vm": vm, "vih": vih}
    return result


def thresholds(corner, cells=CELLS, workdir: str | None = None, folder: str = circuits.CIRCUITS) -> dict:
    """{cell: {"vil", "vm", "vih"}} in volts at CORNER (a corner of the limits, or its name)."""
    corner = _corner(corner)
    circs = schematics(cells, folder)
    workdir = workdir or os.path.join(OUT, corner["name"])
    print(f"thresholds: {', '.join(cells)} at {corner['name']}, deck in {workdir}", flush=True)
    figures = run(deck(corner, circs), workdir, expect=names(circs))
    return judge(figures, [c.name for c in circs], corner["vdd"])


def worst(result: dict) -> dict:
    """The receivers' limits: the lowest VIL and the highest VIH, with the cell that sets each (the first if equal)."""
    if not result:
        raise ValueError("no cells to compare")
    low = min(result, key=lambda cell: result[cell]["vil"])
    high = max(result, key=lambda cell: result[cell]["vih"])
    return {"vil": result[low]["vil"], "vih": result[high]["vih"], "from": {"vil": low, "vih": high}}


def table(corner: dict, result: dict) -> str:
    """One corner's thresholds as a text table."""
    rows = [f"{corner['name']} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C)",
            f"  {'cell':<8} {'VIL':>7} {'VM':>7} {'VIH':>7}"]
    for cell, t in result.items():
        rows.append(f"  {cell:<8} {t['vil']:7.3f} {t['vm']:7.3f} {t['vih']:7.3f}")
    w = worst(result)

    # Name every cell at a limit: worst() names only the first of equal cells.
    low = " = ".join(cell for cell, t in result.items() if t["vil"] == w["vil"])
    high = " = ".join(cell for cell, t in result.items() if t["vih"] == w["vih"])
    rows.append(f"  {'worst':<8} {w['vil']:7.3f} {'':>7} {w['vih']:7.3f}   VIL from {low}, VIH from {high}")
    return "\n".join(rows)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m magtrack.study.thresholds",
                                     description="VIL, VM and VIH of the receiving inverters at each corner.")
    parser.add_argument("--out", default=OUT, help="folder of the decks; the figures go to OUT.json")
    args = parser.parse_args(argv)
    out = os.path.normpath(args.out)
    path = out + ".json"

    # Remove the old figures first: the FA study must never read a stale file after a failed run.
    if os.path.exists(path):
        os.remove(path)

    # Run the corners side by side, one ngspice process each.
    found = corners()
    try:
        with ProcessPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(thresholds, found, [CELLS] * len(found),
                                    [os.path.join(out, c["name"]) for c in found]))
    except (SpiceError, circuits.CircuitError, ValueError) as exc:
        print(f"thresholds: {exc}", file=sys.stderr)
        return 1

    # Print the tables.
    for corner, result in zip(found, results):
        print(table(corner, result))

    # Write the figures for the FA study.
    figures = {"receivers": list(CELLS), "corners": {}}
    for corner, result in zip(found, results):
        figures["corners"][corner["name"]] = {
            "process": corner["process"], "vdd": corner["vdd"], "temp": corner["temp"],
            "cells": result, "worst": worst(result)}
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as fh:
        json.dump(figures, fh, indent=2)
        fh.write("\n")
    print(f"thresholds: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
