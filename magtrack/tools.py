"""Stop early, naming the tool, when a program the build needs is not on PATH.

    python3 -m magtrack.tools signoff magic netgen ngspice
"""
from __future__ import annotations

import shutil
import sys


class MissingTool(RuntimeError):
    pass


def require(*names: str) -> None:
    missing = [n for n in names if shutil.which(n) is None]
    if missing:
        raise MissingTool(f"missing tool: {', '.join(missing)} (not on PATH); the build stops here")


def main(argv=None) -> int:
    names = sys.argv[1:] if argv is None else argv
    if not names:
        print("tools: name the programs to look for", file=sys.stderr)
        return 2
    try:
        require(*names)
    except MissingTool as exc:
        print(f"tools: {exc}", file=sys.stderr)
        return 1
    print(f"tools: found {' '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
