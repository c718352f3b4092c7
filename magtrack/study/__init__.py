"""Schematic-level studies."""
from __future__ import annotations

import os
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LIMITS = os.path.join(ROOT, "signoff", "mt_dense.limits.toml")


def corners(path: str = LIMITS) -> list[dict]:
    # Take the specification's corners from the locked limits.
    with open(path, "rb") as fh:
        found = tomllib.load(fh).get("corner", [])
    if not found:
        raise ValueError(f"{path}: no [[corner]]")
    return found
