"""GDSII writer and reader."""
from __future__ import annotations

import os
import secrets
import struct

from magtrack.geometry import Cell, GeometryError, Label, Rect
from magtrack.layers import LayerError, gds_number, layer_name

# record type and data type, packed as one 16-bit word
HEADER, BGNLIB, LIBNAME, UNITS, ENDLIB = 0x0002, 0x0102, 0x0206, 0x0305, 0x0400
BGNSTR, STRNAME, ENDSTR = 0x0502, 0x0606, 0x0700
BOUNDARY, TEXT, LAYER, DATATYPE, XY, ENDEL = 0x0800, 0x0C00, 0x0D02, 0x0E02, 0x1003, 0x1100
TEXTTYPE, PRESENTATION, STRING = 0x1602, 0x1701, 0x1906

# a fixed time stamp keeps the written bytes a function of the shapes alone
STAMP = (2026, 1, 1, 0, 0, 0)

# XY holds signed 32-bit integers
XY_MIN, XY_MAX = -(1 << 31), (1 << 31) - 1


class GdsError(ValueError):
    """A GDS file that cannot be written or read as a one-top-cell Manhattan layout."""


def real8(value: float) -> bytes:
    """GDSII 8-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa."""
    if value == 0:
        return bytes(8)
    sign = 0x80 if value < 0 else 0
    value = abs(value)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    mantissa = int(round(value * (1 << 56)))
    if mantissa >= 1 << 56:  # rounding carried into a new hex digit
        mantissa >>= 4
        exponent += 1
    return bytes([sign | exponent]) + mantissa.to_bytes(7, "big")


def _record(kind: int, payload: bytes = b"") -> bytes:
    if len(payload) % 2:
        payload += b"\0"
    if len(payload) + 4 > 0xFFFF:
        raise GdsError("record too long")
    return struct.pack(">HH", len(payload) + 4, kind) + payload


def _ascii(text: str) -> bytes:
    try:
        return text.encode("ascii")
    except UnicodeEncodeError as exc:
        raise GdsError(f"name {text!r} is not ASCII") from exc


def _check(cell: Cell) -> None:
    if not cell.name or not all(c.isalnum() or c in "_$" for c in cell.name):
        raise GdsError(f"cell name {cell.name!r} holds characters GDSII names cannot")
    for s in cell.shapes:
        if not isinstance(s, Rect):
            raise GdsError(f"cell {cell.name}: {s!r} is not a Rect")
        Rect(s.layer, s.x0, s.y0, s.x1, s.y1, s.purpose)  # re-validates grid, layer, emptiness
        if not all(XY_MIN <= v <= XY_MAX for v in (s.x0, s.y0, s.x1, s.y1)):
            raise GdsError(f"cell {cell.name}: {s.layer} rectangle {s!r} lies outside the 32-bit GDS range")
    for lab in cell.labels:
        if not isinstance(lab, Label):
            raise GdsError(f"cell {cell.name}: {lab!r} is not a Label")
        Label(lab.layer, lab.x, lab.y, lab.text)
        if not all(XY_MIN <= v <= XY_MAX for v in (lab.x, lab.y)):
            raise GdsError(f"cell {cell.name}: {lab.layer} label {lab.text} lies outside the 32-bit GDS range")


def stream(cells: list[Cell], libname: str = "magtrack") -> bytes:
    """The GDSII bytes of a library holding these cells (1 nm database unit)."""
    if not cells:
        raise GdsError("no cell to write")
    names = [c.name for c in cells]
    if len(set(names)) != len(names):
        raise GdsError(f"two cells share a name: {names}")
    for c in cells:
        _check(c)
    date = struct.pack(">6h", *STAMP) * 2
    # set 1 nm database unit, 1 um user unit
    out = [_record(HEADER, struct.pack(">h", 600)), _record(BGNLIB, date),
           _record(LIBNAME, _ascii(libname)), _record(UNITS, real8(1e-3) + real8(1e-9))]
    for c in cells:
        out += [_record(BGNSTR, date), _record(STRNAME, _ascii(c.name))]
        # write rectangles as BOUNDARY and labels as TEXT, no other element
        for s in sorted(c.shapes):
            layer, dtype = gds_number(s.layer, s.purpose)
            pts = [(s.x0, s.y0), (s.x1, s.y0), (s.x1, s.y1), (s.x0, s.y1), (s.x0, s.y0)]
            out += [_record(BOUNDARY), _record(LAYER, struct.pack(">h", layer)),
                    _record(DATATYPE, struct.pack(">h", dtype)),
                    _record(XY, b"".join(struct.pack(">ii", x, y) for x, y in pts)), _record(ENDEL)]
        for lab in sorted(c.labels, key=lambda l: (l.layer, l.text, l.x, l.y)):
            layer, ttype = gds_number(lab.layer, "label")
            out += [_record(TEXT), _record(LAYER, struct.pack(">h", layer)),
                    _record(TEXTTYPE, struct.pack(">h", ttype)),
                    _record(PRESENTATION, struct.pack(">H", 0x0005)),  # middle, centre
                    _record(XY, struct.pack(">ii", lab.x, lab.y)),
                    _record(STRING, _ascii(lab.text)), _record(ENDEL)]
        out.append(_record(ENDSTR))
    out.append(_record(ENDLIB))
    return b"".join(out)


def write_gds(path: str, cells, libname: str = "magtrack") -> None:
    """Write cells to path; on any error no file (and no partial file) is left."""
    if isinstance(cells, Cell):
        cells = [cells]
    # Check every shape before any file opens: stream() raises on the first bad one.
    data = stream(list(cells), libname)
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    # Write through a temporary file, so a failed write leaves no partial GDS behind.
    # os.open with mode 0o666 keeps the user's umask (mkstemp would leave the GDS at mode 0600)
    tmp = os.path.join(folder, f".{os.path.basename(path)}.{secrets.token_hex(8)}.part")
    fd = os.open(tmp, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    try:
        with os.fdopen(fd, "wb") as fh:
            fh.write(data)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def _check_stream(path: str) -> None:
    """Walk the record structure: a truncated or garbled file raises GdsError."""
    with open(path, "rb") as fh:
        data = fh.read()
    pos, last = 0, None
    while pos < len(data):
        if pos + 4 > len(data):
            raise GdsError(f"{path}: truncated record header at byte {pos}")
        size, kind = struct.unpack(">HH", data[pos:pos + 4])
        if size < 4 or size % 2 or pos + size > len(data):
            raise GdsError(f"{path}: record at byte {pos} of size {size} runs past the end or is garbled")
        last = kind
        pos += size
        if kind == ENDLIB:
            break
    if last != ENDLIB:
        raise GdsError(f"{path}: no ENDLIB record; the file is truncated")


def _whole_nm(path: str, layer: str, value: float) -> int:
    """A coordinate in nm that must be whole: a finer database unit never rounds silently."""
    whole = int(round(value))
    if abs(value - whole) > 1e-6:
        raise GdsError(f"{path}: {layer} coordinate {value} nm is not a whole number of nanometres")
    return whole


def read_gds(path: str) -> Cell:
    """Read a GDS of one top cell, flattened, as a Cell; parsed by gdstk."""
    import gdstk

    if not os.path.isfile(path):
        raise GdsError(f"{path}: no such file")
    _check_stream(path)
    try:
        lib = gdstk.read_gds(path, unit=1e-9)
    except Exception as exc:  # gdstk raises several kinds on a garbled stream
        raise GdsError(f"{path}: gdstk cannot parse it: {exc}") from exc
    tops = lib.top_level()
    if len(tops) != 1:
        raise GdsError(f"{path}: {len(tops)} top cells ({', '.join(sorted(c.name for c in tops))}); one expected")
    top = tops[0].copy(tops[0].name).flatten()
    cell = Cell(top.name, 0, 0)
    polygons = list(top.polygons)
    for fp in top.paths:  # PATH elements: each must outline a rectangle, like a BOUNDARY
        polygons += fp.to_polygons()
    for poly in polygons:
        try:
            name, purpose = layer_name(poly.layer, poly.datatype)
        except LayerError as exc:
            raise GdsError(f"{path}: {exc}") from exc
        pts = [(_whole_nm(path, name, x), _whole_nm(path, name, y)) for x, y in poly.points]
        xs, ys = sorted({p[0] for p in pts}), sorted({p[1] for p in pts})
        # four distinct corners joined by horizontal and vertical edges only
        manhattan = all((a[0] == b[0]) != (a[1] == b[1]) for a, b in zip(pts, pts[1:] + pts[:1]))
        if len(pts) != 4 or len(xs) != 2 or len(ys) != 2 or not manhattan:
            raise GdsError(f"{path}: a {name} {purpose} polygon of {len(pts)} points {pts} is not a rectangle")
        try:
            cell.shapes.append(Rect(name, xs[0], ys[0], xs[1], ys[1], purpose))
        except (GeometryError, LayerError) as exc:
            raise GdsError(f"{path}: {exc}") from exc
    for lab in top.labels:
        try:
            name, purpose = layer_name(lab.layer, lab.texttype)
            if purpose != "label":
                raise LayerError(f"text on {lab.layer}/{lab.texttype}, which is not a label purpose")
            x, y = (_whole_nm(path, name, v) for v in lab.origin)
            cell.labels.append(Label(name, x, y, lab.text))
        except (GeometryError, LayerError) as exc:
            raise GdsError(f"{path}: {exc}") from exc
    bound = [s for s in cell.shapes if s.layer == "prBoundary"]
    if len(bound) == 1:
        cell.width, cell.height = bound[0].width, bound[0].height
    return cell
