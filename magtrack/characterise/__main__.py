"""Characterisation command."""
from __future__ import annotations

import argparse
import os
import sys

from magtrack.characterise.deck import DeckError
from magtrack.characterise.liberty import LibertyError
from magtrack.characterise.plan import PlanError
from magtrack.characterise.run import CharacteriseError, characterise
from magtrack.characterise.tables import TableError
from magtrack.spice import SpiceError
from magtrack.tools import MissingTool, require, require_kit


# python3 -m magtrack.characterise mt_dense --cells inv_2 clkbuf_8 --out build
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Liberty and Verilog path delays from ngspice runs.")
    parser.add_argument("library", choices=["mt_dense", "mt_12t"])
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--out", default="build")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    # Check the tools and the kit
    try:
        require("signoff", "ngspice")
        require_kit()
        characterise(args.library, args.cells, args.out, args.jobs)
    except (MissingTool, CharacteriseError, DeckError, LibertyError, PlanError, SpiceError, TableError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
