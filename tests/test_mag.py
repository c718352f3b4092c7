"""Magic writer tests."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from magtrack.gds import write_gds
from magtrack.geometry import Cell, Label, Port, Rect
from magtrack.layers import LABEL, PIN, layer_name
from magtrack.library import CELLS, full_name
from magtrack.mag import LAMBDA_NM, LICON_NM, MAGSCALE, MCON_NM, UNIT_NM, VIA_BORDER_NM, VIA_NM, MagError, \
    mag_text, write_mag
from magtrack.rules import load_rules
from magtrack.tools import require, require_kit

LIB = "mt_dense"
RULES = load_rules()
TPL = RULES.template("dense")
CASES = Path(__file__).resolve().parent / "cases"
EXTRA = ["inv_2_plain", "via_1", "tap_1_stacked"]
UNKNOWN_TYPE = "mag_unknown_type"  # tests/cases/mag_unknown_type.mag: licon1 is a GDS name, not a Magic type

# Magic's lines about a cell it read and wrote without complaint
BENIGN = (
    re.compile(r"Cell \S+ read from .*"),
    re.compile(r'"\S+" has a zero timestamp; it should be written out'),
    re.compile(r"\s+to establish a correct timestamp\."),
    re.compile(r"\s+Generating output for cell \S+"),
    # Magic 8.3.629 prints this once per mask-hint rectangle, also for the kit's own
    # sky130_fd_sc_hd__tapvpwrvgnd_1.mag; the XOR below shows that every hint was read.
    re.compile(r"Mask-hint property number of values is not divisible by four\.  Truncated\."),
)


class MagicRefused(AssertionError):
    pass


def draw(cell: str) -> Cell:
    return CELLS[cell].draw(full_name(LIB, cell), RULES, TPL)


def plain_inverter() -> Cell:
    """inv_2 without areaid.standardc: its devices become nmos and pmoshvt, not the std-cell types."""
    base = draw("inv_2")
    shapes = [s for s in base.shapes if s.layer != "areaid.standardc"]
    return Cell("mt_test__inv_2_plain", base.width, base.height, shapes, list(base.labels), list(base.ports),
                base.site)


def via_cell() -> Cell:
    """A via between met1 and met2, and a second one stacked on an mcon: the via1 contact type."""
    cell = Cell("mt_test__via_1", 920, 2720)
    cell.add(Rect("prBoundary", 0, 0, 920, 2720), Rect("met1", 300, 1000, 620, 1500),
             Rect("via", 385, 1175, 535, 1325), Rect("met2", 330, 1120, 590, 1720),
             Rect("met2", 330, 1120, 590, 1720, "pin"), Label("met2", 460, 1420, "Z"),
             Rect("li1", 360, 1900, 560, 2200), Rect("mcon", 375, 1965, 545, 2135),
             Rect("met1", 300, 1800, 620, 2300), Rect("via", 385, 1975, 535, 2125),
             Rect("met2", 330, 1920, 590, 2180))
    cell.ports.append(Port("Z", "INOUT"))
    return cell


def stacked_tap() -> Cell:
    """tap_1 with an mcon and a met1 pad stacked on its substrate tap's licon1."""
    cell = draw("tap_1")
    cell.name = "mt_test__tap_1_stacked"
    cell.add(Rect("mcon", 375, 435, 545, 605), Rect("met1", 315, 405, 605, 635))
    return cell


def cases() -> dict[str, Cell]:
    out = {c: draw(c) for c in sorted(CELLS)}
    out["inv_2_plain"], out["via_1"], out["tap_1_stacked"] = plain_inverter(), via_cell(), stacked_tap()
    return out


def complaints(log: list[str]) -> list[str]:
    return [line for line in log if line.strip() and not any(p.fullmatch(line) for p in BENIGN)]


def check_magic(run: dict, name: str) -> str:
    """Magic's GDS of a cell; a Magic message or a missing file raises MagicRefused with Magic's words."""
    said = complaints(run["logs"].get(name, ["(no output: Magic stopped before the cell)"]))
    if said:
        raise MagicRefused(f"Magic refused {name}.mag:\n" + "\n".join(said))
    gds = run["dir"] / "magic_gds" / f"{name}.gds"
    if not gds.is_file():
        raise MagicRefused(f"Magic wrote no GDS for {name}.mag")
    return str(gds)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Write the core GDS and the .mag of every case; one Magic process reads each .mag and writes GDS."""
    require("magic")
    root = require_kit()
    top = tmp_path_factory.mktemp("mag")
    mag, core, out, save = (top / d for d in ("mag", "core_gds", "magic_gds", "magic_save"))
    for d in (mag, core, out, save):
        d.mkdir()
    cells = {}
    for key, cell in cases().items():
        write_gds(str(core / f"{cell.name}.gds"), cell)
        write_mag(str(mag / f"{cell.name}.mag"), cell)
        cells[key] = cell
        print(f"wrote {cell.name}.gds and {cell.name}.mag")
    shutil.copy(CASES / f"{UNKNOWN_TYPE}.mag", mag)
    names = [c.name for c in cells.values()] + [UNKNOWN_TYPE]

    # Mark each cell's output, so a message lands with the cell that caused it.
    script = mag / "roundtrip.tcl"
    script.write_text(
        f"foreach name {{{' '.join(names)}}} {{\n"
        '  puts "== begin $name"; flush stdout\n'
        '  if {[catch {load $name} msg]} {puts "tcl error: $msg"}\n'
        f'  if {{[catch {{gds write {out}/$name.gds}} msg]}} {{puts "tcl error: $msg"}}\n'
        f'  if {{[catch {{save {save}/$name}} msg]}} {{puts "tcl error: $msg"}}\n'
        '  puts "== end $name"; flush stdout\n'
        "}\nquit -noprompt\n")
    rc = os.path.join(root, "sky130A/libs.tech/magic/sky130A.magicrc")
    print(f"magic: reading {len(names)} .mag files")
    proc = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(script)], cwd=mag,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    logs, current = {}, None
    for line in proc.stdout.splitlines():
        if line.startswith("== begin "):
            current = logs.setdefault(line[len("== begin "):], [])
        elif line.startswith("== end "):
            current = None
        elif current is not None:
            current.append(line)
    print(f"magic: exit {proc.returncode}, {len(logs)} cells logged")
    return {"dir": top, "cells": cells, "logs": logs, "mag": mag, "core": core, "save": save}


def nm_layout(path: str) -> kdb.Layout:
    layout = kdb.Layout()
    layout.read(path)
    assert abs(layout.dbu - 0.001) < 1e-12, f"{path}: database unit {layout.dbu} um, 1 nm expected"
    return layout


def shapes_of(layout: kdb.Layout) -> dict:
    top = layout.top_cell()
    out = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        # take boxes, polygons and paths; the texts are compared on their own
        shapes = top.begin_shapes_rec(index)
        shapes.shape_flags = kdb.Shapes.SBoxes | kdb.Shapes.SPolygons | kdb.Shapes.SPaths
        region = kdb.Region(shapes)
        if not region.is_empty():
            out[(info.layer, info.datatype)] = region
    return out


def texts_of(layout: kdb.Layout) -> set:
    top = layout.top_cell()
    out = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for it in top.begin_shapes_rec(index):
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                out.add((info.layer, info.datatype, t.string, t.x, t.y))
    return out


# --- Magic reads every cell and writes the core's GDS back ----------------------------------------

@pytest.mark.parametrize("key", sorted(CELLS) + EXTRA)
def test_magic_gds_matches_core_gds(run, key):
    cell = run["cells"][key]
    print(f"{cell.name}: checking Magic's log")
    gds = check_magic(run, cell.name)

    # XOR every layer of both files: the drawn layers, the pin shapes, and any layer Magic adds.
    # Nothing drawn is left out. nsdm, psdm, hvtp, npc and areaid.standardc come back as Magic's
    # regrowth from the types ORed with the mask hints (the drawn shapes), so their XOR is the
    # regrowth that sticks out of the drawn layer, plus any hint Magic dropped.
    # Left out here: Magic's extra texts at the centre of pin rectangles, checked in the text step.
    core, magic = nm_layout(str(run["core"] / f"{cell.name}.gds")), nm_layout(gds)
    assert magic.top_cell().name == cell.name
    ours, theirs = shapes_of(core), shapes_of(magic)
    bad = []
    for pair in sorted(set(ours) | set(theirs)):
        a, b = ours.get(pair, kdb.Region()), theirs.get(pair, kdb.Region())
        xor = a ^ b
        layer = "/".join(layer_name(*pair)) if pair in ours else f"{pair[0]}/{pair[1]}"
        print(f"{cell.name}: {layer:24s} core {a.area() / 1e6:8.4f} um2  magic {b.area() / 1e6:8.4f} um2  "
              f"xor {xor.area() / 1e6:.4f} um2")
        if not xor.is_empty():
            bad.append(f"{layer}: core-only {(a - b).area()} nm2, Magic-only {(b - a).area()} nm2 at {xor.bbox()}")
    assert not bad, f"{cell.name}: Magic's GDS differs from the core's:\n" + "\n".join(bad)
    assert {layer_name(*p)[0] for p in ours} >= {s.layer for s in cell.shapes}

    # check each port label comes back on its layer at its place
    want, got = texts_of(core), texts_of(magic)
    assert want == {(*LABEL[l.layer], l.text, l.x, l.y) for l in cell.labels}
    assert want <= got, f"{cell.name}: labels Magic lost: {sorted(want - got)}"
    # Magic writes one more text at the centre of each pin rectangle that is not a label's own,
    # rounded down to the nanometre where the centre falls on a half
    pins = [s for s in cell.shapes if s.purpose == "pin"]
    for layer, dtype, text, x, y in sorted(got - want):
        name = layer_name(layer, dtype)[0]
        assert any(s.layer == name and (s.x0 + s.x1) // 2 == x and (s.y0 + s.y1) // 2 == y for s in pins), \
            f"{cell.name}: Magic text {text} at ({x}, {y}) on {name} is at no pin centre"
        assert text in {l.text for l in cell.labels if l.layer == name}
    print(f"{cell.name}: {len(want)} labels back in place, {len(got - want)} pin-centre texts")


def rescale(line: str, factor: int) -> str:
    """A .mag line with its coordinates (and label size) multiplied by factor; the header gains magscale."""
    words = line.split()
    if line == "tech sky130A":
        return f"{line}\nmagscale 1 {factor}"
    if words[:1] == ["rect"]:
        spans = [range(1, 5)]
    elif words[:1] in (["flabel"], ["rlabel"]):
        spans = [range(3, 7)] + ([range(9, 10)] if words[0] == "flabel" else [])
    elif words[:2] in (["string", "FIXED_BBOX"],) or line.startswith("string MASKHINTS_"):
        spans = [range(2, len(words))]
    else:
        return line
    for span in spans:
        for k in span:
            words[k] = str(int(words[k]) * factor)
    return " ".join(words)


@pytest.mark.parametrize("key", sorted(CELLS) + EXTRA)
def test_magic_saves_the_same_mag(run, key):
    cell = run["cells"][key]
    check_magic(run, cell.name)
    ours = (run["mag"] / f"{cell.name}.mag").read_text().splitlines()
    theirs = (run["save"] / f"{cell.name}.mag").read_text().splitlines()
    # Magic drops magscale 1 2 when every coordinate is a whole lambda; bring its numbers back to ours
    if "magscale 1 2" not in theirs:
        theirs = "\n".join(rescale(line, 2) for line in theirs).splitlines()

    # compare section by section: the paint as regions, since Magic orders a section's rectangles by
    # its tiles and splits them around stacked contacts; the rest line by line
    def sections(lines):
        out, head = {}, "header"
        for line in lines:
            if line.startswith("<< "):
                head = line
            elif not line.startswith("timestamp "):
                out.setdefault(head, []).append(line)
        return out

    def paint(rects):
        region = kdb.Region()
        for line in rects:
            region.insert(kdb.Box(*(int(v) for v in line.split()[1:5])))
        return region.merged()

    a, b = sections(ours), sections(theirs)
    assert list(a) == list(b), f"{cell.name}: sections {list(a)} vs Magic's {list(b)}"
    for head in a:
        if head in ("header", "<< labels >>", "<< properties >>"):
            assert a[head] == b[head], f"{cell.name}: {head} differs"
        else:
            xor = paint(a[head]) ^ paint(b[head])
            assert xor.is_empty(), f"{cell.name}: {head} differs at {xor.bbox()} (.mag units)"
    print(f"{cell.name}: Magic saves the same {len(a)} sections")


def test_port_lines_follow_cell_ports(run):
    for key, cell in run["cells"].items():
        text = (run["mag"] / f"{cell.name}.mag").read_text().splitlines()
        seen = {}
        for label, port in zip(text, text[1:]):
            if port.startswith("port "):
                seen.setdefault(label.split()[-1], set()).add(tuple(port.split()[1:]))
        classes = {"INPUT": "input", "OUTPUT": "output", "INOUT": "bidirectional"}
        want = {p.name: {(str(k + 1), "nsew", p.use.lower(), classes[p.direction])}
                for k, p in enumerate(cell.ports)}
        assert seen == want, f"{cell.name}: port lines {seen}"
        order = [label.split()[-1] for label, port in zip(text, text[1:]) if port.startswith("port ")]
        assert list(dict.fromkeys(order)) == [p.name for p in cell.ports]
        print(f"{cell.name}: {len(want)} ports in the order of cell.ports")


def test_magic_refusal_fails_with_its_message(run):
    with pytest.raises(MagicRefused, match=r'Unrecognized layer \(type\) name "licon1"') as info:
        check_magic(run, UNKNOWN_TYPE)
    print(f"{UNKNOWN_TYPE}: {info.value}")


# --- the writer alone --------------------------------------------------------------------------------

def test_header_and_bytes_are_stable(tmp_path):
    for c in sorted(CELLS):
        cell = draw(c)
        path = tmp_path / f"{cell.name}.mag"
        write_mag(str(path), cell)
        first = path.read_bytes()
        write_mag(str(path), draw(c))
        assert path.read_bytes() == first
        lines = first.decode().splitlines()
        assert lines[:4] == ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"] and lines[-1] == "<< end >>"
        assert f"string FIXED_BBOX 0 0 {cell.width // 5} {cell.height // 5}" in lines
        print(f"{cell.name}: {len(first)} bytes, stable")


def test_units_and_cuts_match_the_tech_file():
    tech = Path(require_kit(), "sky130A/libs.tech/magic/sky130A.tech").read_text().splitlines()
    start = tech.index("style gdsii")
    scale = next(line.split() for line in tech[start:] if line.split()[:1] == ["scalefactor"])
    assert scale[1:] == [str(LAMBDA_NM), "nanometers"]
    assert UNIT_NM == LAMBDA_NM * MAGSCALE[0] // MAGSCALE[1] == 5

    def squares(head):
        k = next(i for i in range(start, len(tech)) if re.fullmatch(head, tech[i].strip()))
        return next(line.split()[1:4] for line in tech[k:] if line.split()[:1] == ["squares-grid"])

    assert squares(r"layer CONT allcont") == ["0", str(LICON_NM), "170"]
    assert squares(r"layer MCON mcon") == ["0", str(MCON_NM), "190"]
    assert squares(r"layer VIA1\s+via1") == [str(VIA_BORDER_NM), str(VIA_NM), "170"]
    print(f"one .mag unit is {UNIT_NM} nm; cuts licon1 {LICON_NM}, mcon {MCON_NM}, via {VIA_NM} + {VIA_BORDER_NM}")


def forged(cls, **fields):
    """An instance that skips the class's own checks, as a caller bypassing geometry.py could make."""
    item = object.__new__(cls)
    for k, v in fields.items():
        object.__setattr__(item, k, v)
    return item


@pytest.mark.parametrize("bad", [
    forged(Rect, layer="met1", x0=7, y0=0, x1=500, y1=480, purpose="drawing"),
    forged(Rect, layer="li1", x0=0, y0=0, x1=502, y1=170, purpose="drawing"),
    forged(Rect, layer="met1", x0=0, y0=0, x1=497.5, y1=480, purpose="drawing"),
    forged(Label, layer="li1", x=232, y=1190, text="A"),
], ids=["rect_x0_7nm", "rect_x1_502nm", "rect_float", "label_x_232nm"])
def test_off_grid_shape_is_refused_before_writing(tmp_path, bad):
    cell = draw("inv_2")
    (cell.labels if isinstance(bad, Label) else cell.shapes).append(bad)
    path = tmp_path / f"{cell.name}.mag"
    with pytest.raises(MagError, match=r"Magic units|not an integer number") as info:
        write_mag(str(path), cell)
    assert list(tmp_path.iterdir()) == []
    print(f"refused: {info.value}")


def without(cell: Cell, layer: str) -> Cell:
    cell.shapes = [s for s in cell.shapes if s.layer != layer]
    return cell


def with_rect(cell: Cell, rect: Rect) -> Cell:
    cell.shapes.append(rect)
    return cell


@pytest.mark.parametrize("make, message", [
    (lambda: without(draw("inv_2"), "hvtp"), r"pfet_01v8 is not written"),
    (lambda: without(draw("inv_2"), "nsdm"), r"gate lies under neither nsdm nor psdm"),
    (lambda: with_rect(draw("inv_2"), Rect("licon1", 395, 475, 565, 645)), r"licon1 lies on a gate"),
    (lambda: with_rect(draw("inv_2"), Rect("licon1", 595, 645, 765, 815)), r"is not one 170 nm square"),
    (lambda: with_rect(draw("tap_1"), Rect("via", 370, -75, 520, 75)), r"met2 encloses a via by less than"),
], ids=["pfet_without_hvtp", "nfet_without_nsdm", "licon_on_gate", "licon_170x340", "via_without_met2"])
def test_unsupported_layout_is_refused(tmp_path, make, message):
    cell = make()
    with pytest.raises(MagError, match=message) as info:
        write_mag(str(tmp_path / f"{cell.name}.mag"), cell)
    assert list(tmp_path.iterdir()) == []
    print(f"refused: {info.value}")


def test_file_must_carry_the_cell_name(tmp_path):
    with pytest.raises(MagError, match=r"must be named mt_dense__inv_2\.mag"):
        write_mag(str(tmp_path / "inv.mag"), draw("inv_2"))
    assert mag_text(draw("inv_2")).startswith("magic\n")
