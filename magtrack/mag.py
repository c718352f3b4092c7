"""Magic layout writer."""
from __future__ import annotations

import argparse
import os
import secrets
import sys
import time

import klayout.db as kdb

from magtrack.geometry import Cell, GeometryError, Label, Rect
from magtrack.extract import kdb_region
from magtrack.layers import LayerError

# One lambda is 10 nm (sky130A.tech cifoutput gdsii: scalefactor 10 nanometers); magscale 1 2 makes
# one .mag unit half a lambda, 5 nm.
LAMBDA_NM = 10
MAGSCALE = (1, 2)
UNIT_NM = LAMBDA_NM * MAGSCALE[0] // MAGSCALE[1]

# contact cuts of the gdsii style: CONT and MCON are squares-grid 0 170 ..., VIA1 is squares-grid 55 150 170
LICON_NM = 170
MCON_NM = 170
VIA_NM = 150
VIA_BORDER_NM = 55

# Magic types in the tech file's order, the order Magic writes its sections in
TYPE_ORDER = (
    "nwell", "pwell", "nmos", "scnmos", "scpmoshvt", "pmoshvt", "ndiff", "pdiff", "ndiffc", "pdiffc",
    "psubdiff", "nsubdiff", "psubdiffcont", "nsubdiffcont", "poly", "polycont", "locali", "viali",
    "metal1", "via1", "metal2",
)

# Magic regrows these drawn layers from the types (cifoutput layers NSDM, PSDM, HVTP, NPC, STDCELL) and
# ORs in the mask hints of the same name; the writer gives the drawn shapes as the hints, as the kit's
# own .mag files do where the regrowth alone falls short.
HINTS = {"nsdm": "NSDM", "psdm": "PSDM", "hvtp": "HVTP", "npc": "NPC", "areaid.standardc": "STDCELL"}

# drawn layers the types carry
TYPED = ("nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2")

# label and pin layers: Magic writes the text on LABEL and the port rectangle on PIN of layers.py
LABEL_TYPE = {"nwell": "nwell", "pwell": "pwell", "poly": "poly", "li1": "locali", "met1": "metal1",
              "met2": "metal2"}

# Magic reads a port class by its first letter, so "inout" would come back as input.
CLASSES = {"INPUT": "input", "OUTPUT": "output", "INOUT": "bidirectional"}
USES = {"SIGNAL": "signal", "POWER": "power", "GROUND": "ground"}

# label text height in .mag units, as the kit draws signal and supply labels
SIZE_SIGNAL, SIZE_SUPPLY = 340, 200


class MagError(ValueError):
    """A cell the writer cannot turn into Magic types, or a path it cannot write."""


def _units(value, what: str) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise MagError(f"{what} = {value!r} is not an integer number of nanometres")
    if value % UNIT_NM:
        raise MagError(f"{what} = {value} nm is not a whole number of {UNIT_NM} nm Magic units "
                       f"(magscale {MAGSCALE[0]} {MAGSCALE[1]})")
    return value // UNIT_NM


def _um(region: kdb.Region) -> str:
    box = region.bbox()
    return f"({box.left / 1000:g}, {box.bottom / 1000:g})-({box.right / 1000:g}, {box.top / 1000:g}) um"


def _strips(region: kdb.Region) -> list[tuple[int, int, int, int]]:
    """Maximal horizontal strips of a region, as Magic's tiles: (x0, y0, x1, y1) in nm."""
    if region.is_empty():
        return []
    ys = sorted({y for e in region.edges() for y in (e.p1.y, e.p2.y)})
    box = region.bbox()
    strips, open_ = [], {}
    for ya, yb in zip(ys, ys[1:]):
        band = region & kdb.Region(kdb.Box(box.left, ya, box.right, yb))
        still = {}
        for poly in band.each_merged():
            b = poly.bbox()
            # stack a band piece on the one below with the same x extent
            key = (b.left, b.right)
            if key in open_:
                still[key] = open_.pop(key)
            else:
                still[key] = [b.left, ya, b.right, yb]
            still[key][3] = yb
        strips += open_.values()
        open_ = still
    strips += open_.values()
    return sorted((tuple(s) for s in strips), key=lambda s: (-s[3], s[0]))


def _cuts(name: str, region: kdb.Region, size: int, layer: str) -> None:
    """Refuse a cut that is not one square of the kit's size: squares-grid would cut it differently."""
    for poly in region.each_merged():
        b = poly.bbox()
        if not poly.is_box() or b.width() != size or b.height() != size:
            raise MagError(f"{name}: {layer} cut {_um(kdb.Region(poly))} is not one {size} nm square")


def _refuse(name: str, region: kdb.Region, what: str) -> None:
    if not region.is_empty():
        raise MagError(f"{name}: {what} at {_um(region)}")


def _check(cell: Cell, path: str) -> None:
    if not cell.name or not all(c.isalnum() or c in "_$" for c in cell.name):
        raise MagError(f"cell name {cell.name!r} holds characters a Magic cell name cannot")
    # Name the file after the cell: Magic takes the cell name from the file name.
    if os.path.basename(path) != f"{cell.name}.mag":
        raise MagError(f"{path}: the .mag of cell {cell.name} must be named {cell.name}.mag")
    for s in cell.shapes:
        if not isinstance(s, Rect):
            raise MagError(f"cell {cell.name}: {s!r} is not a Rect")
        for k in ("x0", "y0", "x1", "y1"):
            _units(getattr(s, k), f"cell {cell.name}: {s.layer} {s.purpose} {k}")
        try:
            Rect(s.layer, s.x0, s.y0, s.x1, s.y1, s.purpose)  # re-validates layer, purpose, emptiness
        except (GeometryError, LayerError) as exc:
            raise MagError(f"cell {cell.name}: {exc}") from exc
        if s.purpose == "drawing" and s.layer not in TYPED and s.layer not in HINTS and s.layer != "prBoundary":
            raise MagError(f"cell {cell.name}: no Magic type for drawn layer {s.layer}")
    for lab in cell.labels:
        if not isinstance(lab, Label):
            raise MagError(f"cell {cell.name}: {lab!r} is not a Label")
        _units(lab.x, f"cell {cell.name}: {lab.layer} label {lab.text} x")
        _units(lab.y, f"cell {cell.name}: {lab.layer} label {lab.text} y")
        try:
            Label(lab.layer, lab.x, lab.y, lab.text)
        except (GeometryError, LayerError) as exc:
            raise MagError(f"cell {cell.name}: {exc}") from exc
    for port in cell.ports:
        if port.direction not in CLASSES:
            raise MagError(f"cell {cell.name}: port {port.name} direction {port.direction!r} is not one of "
                           f"{sorted(CLASSES)}")
        if port.use not in USES:
            raise MagError(f"cell {cell.name}: port {port.name} use {port.use!r} is not one of {sorted(USES)}")
    names = [p.name for p in cell.ports]
    if len(set(names)) != len(names):
        raise MagError(f"cell {cell.name}: two ports share a name: {names}")


def magic_types(cell: Cell) -> dict[str, kdb.Region]:
    """The cell's drawn layers as Magic types: type name -> region in nm."""
    name = cell.name
    drawn = {layer: kdb_region(cell.on(layer)).merged() for layer in TYPED + tuple(HINTS)}
    nwell, diff, tap, poly = drawn["nwell"], drawn["diff"], drawn["tap"], drawn["poly"]
    licon, li, mcon, met1 = drawn["licon1"], drawn["li1"], drawn["mcon"], drawn["met1"]
    via, met2 = drawn["via"], drawn["met2"]
    nsdm, psdm, hvtp, stdcell = drawn["nsdm"], drawn["psdm"], drawn["hvtp"], drawn["areaid.standardc"]

    # check the active layers do not overlap where Magic has no type
    _refuse(name, diff & tap, "diff overlaps tap")
    _refuse(name, poly & tap, "poly overlaps tap")

    # split diff under poly into devices
    # Take nfet_01v8 under nsdm outside the n-well and pfet_01v8_hvt under psdm and hvtp inside it; the
    # std-cell types (scnmos, scpmoshvt) inside areaid.standardc, as the kit's cells use them.
    gate = diff & poly
    _refuse(name, gate - nsdm - psdm, "a gate lies under neither nsdm nor psdm")
    _refuse(name, gate & nsdm & psdm, "a gate lies under both nsdm and psdm")
    nfet, pfet = gate & nsdm, gate & psdm
    _refuse(name, nfet & nwell, "an nfet lies in the n-well")
    _refuse(name, nfet & hvtp, "an nfet lies under hvtp (no such nfet_01v8 device)")
    _refuse(name, pfet - nwell, "a pfet lies outside the n-well")
    _refuse(name, pfet - hvtp, "a pfet lies outside hvtp (pfet_01v8 is not written; pfet_01v8_hvt is)")
    _refuse(name, gate & licon, "licon1 lies on a gate")

    # split the rest of diff into ndiff and pdiff by implant
    sd = diff - poly
    _refuse(name, sd - nsdm - psdm, "diff lies under neither nsdm nor psdm")
    _refuse(name, sd & nsdm & psdm, "diff lies under both nsdm and psdm")
    ndiff, pdiff = sd & nsdm, sd & psdm
    _refuse(name, ndiff & nwell, "n diffusion lies in the n-well")
    _refuse(name, pdiff - nwell, "p diffusion lies outside the n-well")

    # split tap by the n-well
    ntap, ptap = tap & nwell, tap - nwell
    _refuse(name, ntap - nsdm, "an n-well tap lies outside nsdm")
    _refuse(name, ptap - psdm, "a substrate tap lies outside psdm")
    _refuse(name, (ntap & psdm) + (ptap & nsdm), "a tap lies under the implant of the other kind")
    field_poly = poly - diff

    # check each licon1 cut lands whole on one of the contact bases
    _cuts(name, licon, LICON_NM, "licon1")
    _cuts(name, mcon, MCON_NM, "mcon")
    _cuts(name, via, VIA_NM, "via")
    bases = {"ndiffc": ndiff, "pdiffc": pdiff, "nsubdiffcont": ntap, "psubdiffcont": ptap,
             "polycont": field_poly}
    contacts = {t: kdb.Region() for t in bases}
    for cut in licon.each_merged():
        piece = kdb.Region(cut)
        homes = [t for t, base in bases.items() if (piece - base).is_empty()]
        if len(homes) != 1:
            raise MagError(f"{name}: licon1 cut {_um(piece)} does not lie whole on one diffusion, tap or "
                           "poly region")
        contacts[homes[0]].insert(cut)
    # Check li1 covers each licon1 and li1 and met1 each mcon: the contact types carry both layers.
    _refuse(name, licon - li, "licon1 lies outside li1")
    _refuse(name, mcon - li, "mcon lies outside li1")
    _refuse(name, mcon - met1, "mcon lies outside met1")
    # Draw via1 as the cut grown by the squares-grid border, the area VIA1 cuts one square from.
    via1 = via.sized(VIA_BORDER_NM)
    _refuse(name, via1 - met1, f"met1 encloses a via by less than {VIA_BORDER_NM} nm")
    _refuse(name, via1 - met2, f"met2 encloses a via by less than {VIA_BORDER_NM} nm")

    sc = stdcell
    types = {
        "nwell": nwell,
        "nmos": nfet - sc, "scnmos": nfet & sc, "scpmoshvt": pfet & sc, "pmoshvt": pfet - sc,
        # leave the cut areas to the contact types, as Magic writes its tiles
        "ndiff": ndiff - licon, "pdiff": pdiff - licon,
        "psubdiff": ptap - licon, "nsubdiff": ntap - licon,
        "poly": field_poly - licon,
        "locali": li - licon - mcon, "viali": mcon,
        "metal1": met1 - mcon - via1, "via1": via1, "metal2": met2 - via1,
    }
    types.update(contacts)
    return {t: r for t, r in types.items() if not r.is_empty()}


def _inside(rect: tuple, region: kdb.Region) -> bool:
    """True when the rectangle (a point when degenerate) lies in the region, edges included."""
    x0, y0, x1, y1 = rect
    if x0 == x1 or y0 == y1:
        return any(p.inside(kdb.Point(x0, y0)) for p in region.each_merged())
    return (kdb.Region(kdb.Box(x0, y0, x1, y1)) - region).is_empty()


def _labels(cell: Cell) -> list[tuple[str, str, tuple, bool]]:
    """(text, layer, rect in nm, is the label's own line) per .mag label line, in port order."""
    name = cell.name
    pins = sorted(s for s in cell.shapes if s.purpose == "pin")
    for item in pins + list(cell.labels):
        if item.layer not in LABEL_TYPE:
            raise MagError(f"{name}: no Magic label type for {item.layer} label or pin")

    # name each pin rectangle by the one label inside its connected pin region
    owner = {}
    for layer in sorted({s.layer for s in pins}):
        for poly in kdb_region([s for s in pins if s.layer == layer]).merged().each_merged():
            area = kdb.Region(poly)
            texts = sorted({l.text for l in cell.labels if l.layer == layer and _inside((l.x, l.y, l.x, l.y), area)})
            if len(texts) != 1:
                raise MagError(f"{name}: {layer} pin {_um(area)} holds the labels {texts}; one expected")
            for s in pins:
                if s.layer == layer and _inside((s.x0, s.y0, s.x1, s.y1), area):
                    owner[s] = texts[0]

    # give each label the pin rectangle centred on it, else a point; the other pin rectangles follow
    index = {p.name: k for k, p in enumerate(cell.ports)}
    out, used = [], set()
    for lab in sorted(cell.labels, key=lambda l: (index.get(l.text, len(index)), l.text, l.layer, l.x, l.y)):
        rect = (lab.x, lab.y, lab.x, lab.y)
        for s in pins:
            if (s not in used and s.layer == lab.layer and owner[s] == lab.text
                    and 2 * lab.x == s.x0 + s.x1 and 2 * lab.y == s.y0 + s.y1):
                rect = (s.x0, s.y0, s.x1, s.y1)
                used.add(s)
                break
        out.append((lab.text, lab.layer, rect, True))
    rest = [s for s in pins if s not in used]
    for s in sorted(rest, key=lambda s: (index.get(owner[s], len(index)), owner[s], s)):
        if owner[s] not in index:
            raise MagError(f"{name}: {s.layer} pin of {owner[s]} is not a port")
        out.append((owner[s], s.layer, (s.x0, s.y0, s.x1, s.y1), False))
    return out


def mag_text(cell: Cell, path: str | None = None) -> str:
    """The .mag text of a cell; any shape the writer cannot carry raises MagError."""
    _check(cell, path if path is not None else f"{cell.name}.mag")
    name = cell.name
    types = magic_types(cell)

    # check the outline: FIXED_BBOX carries the one prBoundary
    bound = cell.on("prBoundary")
    if len(bound) != 1:
        raise MagError(f"{name}: {len(bound)} prBoundary rectangles; FIXED_BBOX needs one")
    b = bound[0]

    # check every port has a label and every label lies on its layer
    labels = _labels(cell)
    ports = {p.name: (k + 1, p) for k, p in enumerate(cell.ports)}
    missing = sorted(set(ports) - {text for text, *_ in labels})
    if missing:
        raise MagError(f"{name}: ports {missing} have no label")
    nwell = types.get("nwell", kdb.Region())
    for text, layer, rect, _ in labels:
        where = f"{layer} label or pin {text} at {tuple(rect)} nm"
        if layer != "pwell":
            if not _inside(rect, kdb_region(cell.on(layer)).merged()):
                raise MagError(f"{name}: {where} lies off {layer}")
            continue
        # Paint pwell under a substrate pin, as the kit does: pwell writes no GDS of its own, but the
        # tech file cuts NWELL by pwell, so it must stay clear of the n-well.
        box = kdb.Region(kdb.Box(*rect))
        if (rect[0] == rect[2] and _inside(rect, nwell)) or not (box & nwell).is_empty():
            raise MagError(f"{name}: {where} lies in the n-well")
        if not box.is_empty():
            types["pwell"] = types.get("pwell", kdb.Region()) + box

    lines = ["magic", "tech sky130A", f"magscale {MAGSCALE[0]} {MAGSCALE[1]}", "timestamp 0"]

    # write paint in Magic's section order
    for t in TYPE_ORDER:
        if t not in types:
            continue
        lines.append(f"<< {t} >>")
        for x0, y0, x1, y1 in _strips(types[t]):
            lines.append(f"rect {x0 // UNIT_NM} {y0 // UNIT_NM} {x1 // UNIT_NM} {y1 // UNIT_NM}")

    # write labels, each port label followed by its port line
    if labels:
        lines.append("<< labels >>")
    for text, layer, rect, own in labels:
        x0, y0, x1, y1 = (v // UNIT_NM for v in rect)
        port = ports.get(text)
        size = SIZE_SUPPLY if port is not None and port[1].use != "SIGNAL" else SIZE_SIGNAL
        if own:
            lines.append(f"flabel {LABEL_TYPE[layer]} s {x0} {y0} {x1} {y1} 0 FreeSans {size} 0 0 0 {text}")
        else:
            lines.append(f"rlabel {LABEL_TYPE[layer]} s {x0} {y0} {x1} {y1} 0 {text}")
        if port is not None:
            index, p = port
            lines.append(f"port {index} nsew {USES[p.use]} {CLASSES[p.direction]}")

    # write properties sorted by key, as Magic does
    props = {"FIXED_BBOX": " ".join(str(v // UNIT_NM) for v in (b.x0, b.y0, b.x1, b.y1)),
             "GENERATOR": "magtrack.mag from the drawn cell; do not edit"}
    if cell.site:
        props["LEFsite"] = cell.site
    for layer, hint in HINTS.items():
        strips = _strips(kdb_region(cell.on(layer)).merged())
        if strips:
            props[f"MASKHINTS_{hint}"] = " ".join(str(v // UNIT_NM) for s in strips for v in s)
    lines.append("<< properties >>")
    lines += [f"string {k} {v}" for k, v in sorted(props.items())]
    lines.append("<< end >>")
    return "\n".join(lines) + "\n"


def write_mag(path: str, cell: Cell) -> None:
    """Write cell to path as a Magic .mag; on any error no file (and no partial file) is left."""
    # Build the whole text before any file opens: mag_text() raises on the first bad shape.
    text = mag_text(cell, path)
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    tmp = os.path.join(folder, f".{os.path.basename(path)}.{secrets.token_hex(8)}.part")
    fd = os.open(tmp, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o666)
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


# python3 -m magtrack.mag mt_dense --out build/mag [--cells inv_2 conb_1]
def main(argv=None) -> int:
    from magtrack.library import CELLS, LIBRARIES, full_name
    from magtrack.rules import load_rules

    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("library", choices=sorted(LIBRARIES))
    ap.add_argument("--out", default="build/mag")
    ap.add_argument("--cells", nargs="*", default=None)
    args = ap.parse_args(argv)
    rules = load_rules()
    tpl = rules.template(LIBRARIES[args.library])
    cells = args.cells if args.cells else sorted(CELLS)
    t0 = time.time()
    for c in cells:
        if c not in CELLS:
            print(f"mag: unknown cell {c!r}; known: {', '.join(sorted(CELLS))}", file=sys.stderr)
            return 1
        name = full_name(args.library, c)
        try:
            write_mag(os.path.join(args.out, f"{name}.mag"), CELLS[c].draw(name, rules, tpl))
        except ValueError as exc:
            print(f"mag: {exc}", file=sys.stderr)
            return 1
        print(f"wrote {name}.mag")
    print(f"wrote {len(cells)} .mag files of {args.library} in {time.time() - t0:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
