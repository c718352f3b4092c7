"""sky130A layer numbers."""

# name -> (GDS layer, datatype) for drawn shapes
DRAWING = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "areaid.standardc": (81, 4),
    "prBoundary": (235, 4),
}

# name -> (GDS layer, datatype) for text labels
LABEL = {
    "nwell": (64, 5),
    "pwell": (64, 59),
    "poly": (66, 5),
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
}

# name -> (GDS layer, datatype) for pin shapes
PIN = {
    "nwell": (64, 16),
    "pwell": (122, 16),
    "poly": (66, 16),
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
}

PURPOSES = {"drawing": DRAWING, "label": LABEL, "pin": PIN}


class LayerError(ValueError):
    """An unknown layer name or purpose."""


def gds_number(name: str, purpose: str = "drawing") -> tuple[int, int]:
    """GDS (layer, datatype) of a kit layer name and purpose; an unknown one raises LayerError."""
    table = PURPOSES.get(purpose)
    if table is None:
        raise LayerError(f"unknown purpose {purpose!r} for layer {name!r}; known: {sorted(PURPOSES)}")
    if name not in table:
        raise LayerError(f"unknown layer {name!r} for purpose {purpose!r}; known: {sorted(table)}")
    return table[name]


def layer_name(layer: int, datatype: int) -> tuple[str, str]:
    """(name, purpose) of a GDS layer and datatype; an unknown pair raises LayerError."""
    for purpose, table in PURPOSES.items():
        for name, pair in table.items():
            if pair == (layer, datatype):
                return name, purpose
    raise LayerError(f"unknown GDS layer {layer}/{datatype}")
