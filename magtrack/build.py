"""Library build from the generators."""
from __future__ import annotations

import argparse
import os
import sys
import time

from magtrack import circuits
from magtrack.gds import write_gds
from magtrack.library import CELLS, LIBRARIES, full_name
from magtrack.rules import load_rules
from magtrack.views.lef import write_lef
from magtrack.views.verilog import write_verilog


class BuildError(RuntimeError):
    pass


def build_cell(lib: str, cell: str, out: str, rules) -> str:
    if cell not in CELLS:
        raise BuildError(f"unknown cell {cell!r}; known: {', '.join(sorted(CELLS))}")
    spec = CELLS[cell]
    tpl = rules.template(LIBRARIES[lib])
    circ = circuits.load(cell)
    name = full_name(lib, cell)
    layout = spec.draw(name, rules, tpl)
    # stop on layout ports that differ from the schematic's
    drawn = sorted(p.name for p in layout.ports)
    if drawn != sorted(circ.ports):
        raise BuildError(f"{name}: layout ports {drawn} differ from schematic ports {sorted(circ.ports)}")
    write_gds(os.path.join(out, "gds", f"{name}.gds"), layout, libname=lib)
    write_lef(layout, os.path.join(out, "lef", f"{name}.lef"), spec.lef_class)
    write_verilog(os.path.join(out, "verilog", f"{name}.v"), name, layout.ports, spec.function)
    cdl = os.path.join(out, "cdl", f"{name}.cdl")
    os.makedirs(os.path.dirname(cdl), exist_ok=True)
    with open(cdl, "w") as fh:
        fh.write(circuits.prefixed(circ, lib))
    return name


# python3 -m magtrack.build mt_dense --out build [--cells inv_2 conb_1]
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("library", choices=sorted(LIBRARIES))
    ap.add_argument("--out", default="build")
    ap.add_argument("--cells", nargs="*", default=None)
    args = ap.parse_args(argv)
    rules = load_rules()
    cells = args.cells if args.cells else sorted(CELLS)
    t0 = time.time()
    for cell in cells:
        try:
            name = build_cell(args.library, cell, args.out, rules)
        except (BuildError, circuits.CircuitError, ValueError) as exc:
            print(f"build: {exc}", file=sys.stderr)
            return 1
        print(f"built {name}")
    print(f"built {len(cells)} cells of {args.library} in {time.time() - t0:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
