"""Shapes on the 5 nm grid."""
from __future__ import annotations

from dataclasses import dataclass, field

from magtrack.layers import gds_number

# kit grid; coordinates are integer nm
GRID_NM = 5


class GeometryError(ValueError):
    """A shape off the grid, empty, non-Manhattan, or on an unknown layer."""


def _on_grid(value, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise GeometryError(f"{what} = {value!r} is not an integer number of nanometres")
    if value % GRID_NM:
        raise GeometryError(f"{what} = {value} nm is off the {GRID_NM} nm grid")
    return value


@dataclass(frozen=True, order=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    purpose: str = "drawing"

    def __post_init__(self):
        gds_number(self.layer, self.purpose)
        for k in ("x0", "y0", "x1", "y1"):
            _on_grid(getattr(self, k), f"{self.layer} {k}")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise GeometryError(f"empty {self.layer} rectangle ({self.x0},{self.y0})-({self.x1},{self.y1})")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    def moved(self, dx: int, dy: int) -> "Rect":
        return Rect(self.layer, self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy, self.purpose)

    def overlaps(self, other: "Rect") -> bool:
        """True when the interiors overlap."""
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def touches(self, other: "Rect") -> bool:
        """True when the rectangles overlap or share part of an edge."""
        return self.x0 <= other.x1 and other.x0 <= self.x1 and self.y0 <= other.y1 and other.y0 <= self.y1 and (
            min(self.x1, other.x1) - max(self.x0, other.x0) > 0 or min(self.y1, other.y1) - max(self.y0, other.y0) > 0
        )


@dataclass(frozen=True)
class Path:
    """A Manhattan centre-line path of a given width, turned into rectangles."""
    layer: str
    points: tuple
    width: int
    purpose: str = "drawing"

    def rects(self) -> list[Rect]:
        gds_number(self.layer, self.purpose)
        _on_grid(self.width, f"{self.layer} path width")
        if len(self.points) < 2:
            raise GeometryError(f"{self.layer} path needs two or more points")
        if self.width <= 0:
            raise GeometryError(f"{self.layer} path width {self.width} nm is not positive")
        if self.width % (2 * GRID_NM):
            raise GeometryError(f"{self.layer} path width {self.width} nm puts its edges off the grid")
        half = self.width // 2
        out = []
        for (xa, ya), (xb, yb) in zip(self.points, self.points[1:]):
            for v, w in ((xa, "x"), (ya, "y"), (xb, "x"), (yb, "y")):
                _on_grid(v, f"{self.layer} path {w}")
            if xa != xb and ya != yb:
                raise GeometryError(f"{self.layer} path segment ({xa},{ya})-({xb},{yb}) is not Manhattan")
            if xa == xb and ya == yb:
                raise GeometryError(f"{self.layer} path has a zero-length segment at ({xa},{ya})")
            out.append(Rect(self.layer, min(xa, xb) - half, min(ya, yb) - half,
                            max(xa, xb) + half, max(ya, yb) + half, self.purpose))
        return out


@dataclass(frozen=True)
class Label:
    layer: str
    x: int
    y: int
    text: str

    def __post_init__(self):
        gds_number(self.layer, "label")
        _on_grid(self.x, f"{self.layer} label {self.text} x")
        _on_grid(self.y, f"{self.layer} label {self.text} y")
        if not isinstance(self.text, str) or not self.text or any(c.isspace() for c in self.text):
            raise GeometryError(f"{self.layer} label text {self.text!r} is empty, not a string or holds white space")


@dataclass(frozen=True)
class Port:
    name: str
    direction: str  # INPUT OUTPUT INOUT
    use: str = "SIGNAL"  # SIGNAL POWER GROUND


@dataclass
class Cell:
    name: str
    width: int
    height: int
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    site: str = ""

    def add(self, *items):
        for it in items:
            if isinstance(it, Rect):
                self.shapes.append(it)
            elif isinstance(it, Path):
                self.shapes.extend(it.rects())
            elif isinstance(it, Label):
                self.labels.append(it)
            elif isinstance(it, (list, tuple)):
                self.add(*it)
            else:
                raise GeometryError(f"cannot add {it!r} to cell {self.name}")
        return self

    def on(self, layer: str, purpose: str = "drawing") -> list[Rect]:
        return [s for s in self.shapes if s.layer == layer and s.purpose == purpose]
