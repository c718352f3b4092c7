"""Tool and kit check."""
from __future__ import annotations

import os
import shutil
import sys

# Files of the kit that the build, the rule check and the benches read.
KIT_FILES = (
    "sky130A/libs.tech/magic/sky130A.tech",
    "sky130A/libs.tech/combined/sky130.lib.spice",
    "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
)


class MissingTool(RuntimeError):
    pass


def require(*names: str) -> None:
    missing = [n for n in names if shutil.which(n) is None]
    if missing:
        raise MissingTool(f"missing tool: {', '.join(missing)} (not on PATH); the build stops here")


def require_kit(environ=None) -> str:
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT", "")

    # Name the variable itself when it is unset, not a path that starts with "$PDK_ROOT".
    if not root:
        raise MissingTool("missing kit: PDK_ROOT is unset; set it to the folder that holds sky130A")
    missing = [f for f in KIT_FILES if not os.path.isfile(os.path.join(root, f))]
    if missing:
        raise MissingTool(f"missing kit: PDK_ROOT={root} lacks {', '.join(missing)}")
    return root


# python3 -m magtrack.tools [--kit] signoff magic netgen ngspice
def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else list(argv)
    kit = "--kit" in args
    names = [a for a in args if a != "--kit"]
    if not names and not kit:
        print("tools: name the programs to look for", file=sys.stderr)
        return 2

    # Check the kit first, then the programs.
    try:
        if kit:
            root = require_kit()
            print(f"tools: found the sky130A kit under PDK_ROOT={root}")
        if names:
            require(*names)
            print(f"tools: found {' '.join(names)}")
    except MissingTool as exc:
        print(f"tools: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
