"""GDSII writer and reader tests."""
import dataclasses
import os
import struct
from fractions import Fraction

import gdstk
import klayout.db as kdb
import pytest

from magtrack.gds import GdsError, read_gds, real8, stream, write_gds
from magtrack.geometry import Cell, GeometryError, Label, Path, Rect
from magtrack.layers import LABEL, PURPOSES, LayerError, gds_number

UNITS_RECORD = bytes.fromhex("00140305")  # 20-byte UNITS record header: length, record 03, data type 05


def every_layer_cell(name: str = "every_layer") -> Cell:
    """One rectangle on every layer and purpose of layers.py, a Path, and a label on every label layer."""
    cell = Cell(name, 4600, 4080)
    k = 0
    for purpose, table in PURPOSES.items():
        if purpose == "label":
            continue
        for layer in table:
            if layer == "prBoundary":  # the one outline, added below
                continue
            x = 200 * k
            cell.add(Rect(layer, x, -100 - 5 * k, x + 170, 340 + 5 * k, purpose))
            k += 1
    cell.add(Rect("prBoundary", 0, 0, 4600, 4080))
    cell.add(Path("met1", ((0, 1000), (2000, 1000), (2000, 3000)), 140))
    for j, layer in enumerate(LABEL):
        cell.add(Label(layer, 115 + 460 * j, 2210, f"P{j}_{layer}"))
    return cell


def shape_set(cell: Cell):
    return {(*gds_number(s.layer, s.purpose), s.x0, s.y0, s.x1, s.y1) for s in cell.shapes}


def label_set(cell: Cell):
    return {(*gds_number(l.layer, "label"), l.text, l.x, l.y) for l in cell.labels}


def kl_write(path, dbu: float, build) -> str:
    """A GDS written by KLayout: build(layout, top) inserts the shapes."""
    layout = kdb.Layout()
    layout.dbu = dbu
    top = layout.create_cell("kl_top")
    build(layout, top)
    layout.write(str(path))
    return str(path)


# --- write, read back ----------------------------------------------------------------------------

def test_every_layer_round_trips(tmp_path):
    cell = every_layer_cell()
    assert {(s.layer, s.purpose) for s in cell.shapes} == {
        (n, p) for p, t in PURPOSES.items() if p != "label" for n in t}
    assert {l.layer for l in cell.labels} == set(LABEL)
    path = tmp_path / "every.gds"
    write_gds(str(path), cell)
    back = read_gds(str(path))
    assert back.name == "every_layer"
    assert set(back.shapes) == set(cell.shapes)
    assert set(back.labels) == set(cell.labels)
    assert (back.width, back.height) == (4600, 4080)  # from the one prBoundary


def test_klayout_reads_the_same_boxes_texts_and_unit(tmp_path):
    cell = every_layer_cell()
    path = tmp_path / "every.gds"
    write_gds(str(path), cell)
    layout = kdb.Layout()
    layout.read(str(path))
    assert abs(layout.dbu - 0.001) < 1e-12
    tops = list(layout.each_top_cell())
    assert [layout.cell(i).name for i in tops] == ["every_layer"]
    top = layout.cell(tops[0])
    boxes, texts = set(), set()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        for sh in top.shapes(li).each():
            if sh.is_text():
                t = sh.text
                texts.add((info.layer, info.datatype, t.string, t.trans.disp.x, t.trans.disp.y))
            elif sh.is_box() or (sh.is_polygon() and sh.polygon.is_box()):
                b = sh.bbox()
                boxes.add((info.layer, info.datatype, b.left, b.bottom, b.right, b.top))
            else:
                pytest.fail(f"KLayout reads a shape that is neither box nor text: {sh}")
    assert boxes == shape_set(cell)
    assert texts == label_set(cell)


def test_gdstk_reads_the_same_rectangles_texts_and_units(tmp_path):
    cell = every_layer_cell()
    path = tmp_path / "every.gds"
    write_gds(str(path), cell)
    assert gdstk.gds_units(str(path)) == (pytest.approx(1e-6, rel=1e-12), 1e-9)
    lib = gdstk.read_gds(str(path), unit=1e-9)
    assert [c.name for c in lib.top_level()] == ["every_layer"]
    top = lib.top_level()[0]
    rects = set()
    for poly in top.polygons:
        (x0, y0), (x1, y1) = poly.bounding_box()
        corners = {(x0, y0), (x1, y0), (x1, y1), (x0, y1)}
        assert {tuple(p) for p in poly.points} == corners and len(poly.points) == 4
        rects.add((poly.layer, poly.datatype, int(x0), int(y0), int(x1), int(y1)))
    assert rects == shape_set(cell)
    texts = {(l.layer, l.texttype, l.text, int(l.origin[0]), int(l.origin[1])) for l in top.labels}
    assert texts == label_set(cell)


# --- real8 ---------------------------------------------------------------------------------------

def real8_by_definition(value: float) -> bytes:
    """GDSII real: byte 0 = sign bit + excess-64 exponent of 16, bytes 1-7 = mantissa M with
    value = M / 2**56 * 16**(exponent - 64) and 1/16 <= M / 2**56 < 1; rounded to nearest from the
    exact value of the IEEE double (which KLayout and gdstk also write)."""
    if value == 0:
        return bytes(8)
    frac = abs(Fraction(value))
    exponent = 64
    while frac >= 1:
        frac /= 16
        exponent += 1
    while frac < Fraction(1, 16):
        frac *= 16
        exponent -= 1
    mantissa = round(frac * 2**56)
    assert 2**52 <= mantissa < 2**56
    return bytes([(0x80 if value < 0 else 0) | exponent]) + mantissa.to_bytes(7, "big")


def real8_decode(data: bytes) -> Fraction:
    sign = -1 if data[0] & 0x80 else 1
    return sign * Fraction(int.from_bytes(data[1:], "big"), 2**56) * Fraction(16) ** ((data[0] & 0x7F) - 64)


@pytest.mark.parametrize("value", [1e-3, 1e-9, 1.0, 0.5, -1e-3, 0.0])
def test_real8_encodes_by_the_format_definition(value):
    assert real8(value) == real8_by_definition(value)
    assert real8_decode(real8(value)) == Fraction(value)  # a double fits the 56-bit mantissa exactly


def test_real8_of_the_units_is_the_standard_bytes_and_matches_klayout(tmp_path):
    assert real8(1e-3).hex() == real8_by_definition(1e-3).hex() == "3e4189374bc6a7f0"
    assert real8(1e-9).hex() == real8_by_definition(1e-9).hex() == "3944b82fa09b5a54"
    ours = stream([every_layer_cell()])
    at = ours.index(UNITS_RECORD)
    assert ours[at + 4:at + 20] == real8(1e-3) + real8(1e-9)
    kl = open(kl_write(tmp_path / "kl.gds", 0.001, lambda layout, top: None), "rb").read()
    at_kl = kl.index(UNITS_RECORD)
    assert kl[at_kl:at_kl + 20] == ours[at:at + 20]


# --- a bad shape is never written --------------------------------------------------------------

def _bypass(shape, **fields):
    """A copy of a Rect or Label with fields changed past __post_init__'s checks."""
    bad = object.__new__(type(shape))
    for f in dataclasses.fields(shape):
        object.__setattr__(bad, f.name, fields.get(f.name, getattr(shape, f.name)))
    return bad


GOOD = Rect("li1", 0, 0, 170, 170)


@pytest.mark.parametrize("shape, error, message", [
    (_bypass(GOOD, x1=173), GeometryError, "li1 x1 = 173 nm is off the 5 nm grid"),
    (_bypass(GOOD, y0=2.5), GeometryError, "li1 y0 = 2.5 is not an integer"),
    (_bypass(GOOD, layer="met9"), LayerError, "'met9'"),
    (_bypass(GOOD, purpose="nokit"), LayerError, "'nokit' for layer 'li1'"),
    (_bypass(GOOD, x1=0), GeometryError, "empty li1 rectangle"),
    (Path("met1", ((0, 0), (100, 5)), 140), GdsError, "is not a Rect"),
    (_bypass(GOOD, x1=2147483650), GdsError, "li1 rectangle .* outside the 32-bit GDS range"),
])
def test_write_of_a_bad_shape_raises_and_leaves_no_file(tmp_path, shape, error, message):
    cell = every_layer_cell()
    cell.shapes.append(shape)  # the list mutated after construction
    out = tmp_path / "out"
    with pytest.raises(error, match=message):
        write_gds(str(out / "bad.gds"), cell)
    assert not out.exists() or os.listdir(out) == []


def test_coordinate_at_the_32_bit_limit_is_written(tmp_path):
    cell = Cell("far", 0, 0, shapes=[Rect("li1", 0, 0, 2147483645, 5)])  # largest 5 nm step under 2**31
    write_gds(str(tmp_path / "far.gds"), cell)
    assert read_gds(str(tmp_path / "far.gds")).shapes == cell.shapes


@pytest.mark.parametrize("label, error, message", [
    (_bypass(Label("li1", 0, 0, "A"), x=3), GeometryError, "li1 label A x = 3 nm is off the 5 nm grid"),
    (_bypass(Label("li1", 0, 0, "A"), layer="diff"), LayerError, "'diff'"),
    ("A", GdsError, "'A' is not a Label"),
    (Label("li1", 0, 0, "caf\u00e9"), GdsError, "is not ASCII"),
])
def test_write_of_a_bad_label_raises_and_leaves_no_file(tmp_path, label, error, message):
    cell = every_layer_cell()
    cell.labels.append(label)
    with pytest.raises(error, match=message):
        write_gds(str(tmp_path / "bad.gds"), cell)
    assert os.listdir(tmp_path) == []


def test_a_failed_write_keeps_the_old_file(tmp_path):
    path = tmp_path / "cell.gds"
    write_gds(str(path), every_layer_cell())
    before = path.read_bytes()
    cell = every_layer_cell()
    cell.shapes.append(_bypass(GOOD, x0=3))
    with pytest.raises(GeometryError):
        write_gds(str(path), cell)
    assert path.read_bytes() == before
    assert os.listdir(tmp_path) == ["cell.gds"]


def test_a_write_that_fails_at_the_rename_leaves_no_part_file(tmp_path):
    target = tmp_path / "is_a_folder.gds"
    target.mkdir()
    with pytest.raises(OSError):
        write_gds(str(target), every_layer_cell())
    assert os.listdir(tmp_path) == ["is_a_folder.gds"] and os.listdir(target) == []


def test_written_file_mode_follows_the_umask(tmp_path):
    old = os.umask(0o022)
    try:
        write_gds(str(tmp_path / "m.gds"), every_layer_cell())
    finally:
        os.umask(old)
    assert os.stat(tmp_path / "m.gds").st_mode & 0o777 == 0o644


@pytest.mark.parametrize("cells, message", [
    ([], "no cell to write"),
    ([Cell("a", 0, 0), Cell("a", 0, 0)], "two cells share a name"),
    ([Cell("inv 1", 0, 0)], "cell name 'inv 1'"),
    ([Cell("", 0, 0)], "cell name ''"),
])
def test_stream_rejects_bad_cell_lists(cells, message):
    with pytest.raises(GdsError, match=message):
        stream(cells)


def test_writing_is_deterministic_and_independent_of_shape_order(tmp_path):
    a, b = every_layer_cell(), every_layer_cell()
    b.shapes.reverse()
    b.labels.reverse()
    assert stream([a]) == stream([a]) == stream([b])
    write_gds(str(tmp_path / "1.gds"), a)
    write_gds(str(tmp_path / "2.gds"), a)
    assert (tmp_path / "1.gds").read_bytes() == (tmp_path / "2.gds").read_bytes() == stream([a])


# --- bad files are never read ------------------------------------------------------------------

@pytest.fixture
def written(tmp_path) -> bytes:
    write_gds(str(tmp_path / "good.gds"), every_layer_cell())
    return (tmp_path / "good.gds").read_bytes()


@pytest.mark.parametrize("cut", ["half", "3 bytes"])
def test_truncated_file_raises(tmp_path, written, cut):
    data = written[:len(written) // 2] if cut == "half" else written[:-3]
    path = tmp_path / "cut.gds"
    path.write_bytes(data)
    with pytest.raises(GdsError, match="truncated|runs past the end"):
        read_gds(str(path))


def test_untruncated_copy_reads(tmp_path, written):
    (tmp_path / "copy.gds").write_bytes(written)
    assert set(read_gds(str(tmp_path / "copy.gds")).shapes) == set(every_layer_cell().shapes)


@pytest.mark.parametrize("content", [b"", b"not a GDS file\n", struct.pack(">HH", 2, 0x0002)])
def test_empty_or_garbled_file_raises(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(GdsError, match="garbled|truncated|runs past"):
        read_gds(str(path))


def test_missing_file_raises(tmp_path):
    with pytest.raises(GdsError, match="no such file"):
        read_gds(str(tmp_path / "absent.gds"))


def test_two_top_cells_raise_naming_both(tmp_path):
    path = tmp_path / "two.gds"
    write_gds(str(path), [every_layer_cell("inv_1"), every_layer_cell("buf_2")])
    with pytest.raises(GdsError, match=r"2 top cells \(buf_2, inv_1\)"):
        read_gds(str(path))


def test_hierarchy_is_flattened_under_one_top(tmp_path):
    def build(layout, top):
        child = layout.create_cell("kl_child")
        child.shapes(layout.layer(67, 20)).insert(kdb.Box(0, 0, 170, 170))
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(kdb.Point(460, 0))))
    cell = read_gds(kl_write(tmp_path / "h.gds", 0.001, build))
    assert cell.name == "kl_top" and cell.shapes == [Rect("li1", 460, 0, 630, 170)]


def test_layer_not_in_the_table_raises(tmp_path):
    path = kl_write(tmp_path / "l.gds", 0.001,
                    lambda layout, top: top.shapes(layout.layer(70, 20)).insert(kdb.Box(0, 0, 300, 300)))
    with pytest.raises(GdsError, match="unknown GDS layer 70/20"):
        read_gds(path)


def test_text_on_a_drawing_datatype_raises(tmp_path):
    path = kl_write(tmp_path / "t.gds", 0.001,
                    lambda layout, top: top.shapes(layout.layer(67, 20)).insert(kdb.Text("A", 0, 0)))
    with pytest.raises(GdsError, match="not a label purpose"):
        read_gds(path)


@pytest.mark.parametrize("points", [
    [(0, 0), (0, 340), (170, 340), (170, 170), (340, 170), (340, 0)],  # an L
    [(0, 0), (0, 340), (340, 0), (340, 340)],  # a bow tie on two xs and two ys
])
def test_non_rectangular_polygon_raises(tmp_path, points):
    poly = kdb.Polygon([kdb.Point(x, y) for x, y in points], raw=True)
    path = kl_write(tmp_path / "p.gds", 0.001, lambda layout, top: top.shapes(layout.layer(67, 20)).insert(poly))
    with pytest.raises(GdsError, match="li1 drawing polygon of .* is not a rectangle"):
        read_gds(path)


def test_off_grid_box_in_a_file_raises_naming_the_layer(tmp_path):
    path = kl_write(tmp_path / "g.gds", 0.001,
                    lambda layout, top: top.shapes(layout.layer(68, 20)).insert(kdb.Box(0, 0, 483, 300)))
    with pytest.raises(GdsError, match="met1 x1 = 483 nm is off the 5 nm grid"):
        read_gds(path)


def test_finer_database_unit_reads_whole_nanometres_and_rejects_half_ones(tmp_path):
    # dbu 0.0005 um: 10 units are 5 nm, 1 unit is 0.5 nm
    good = kl_write(tmp_path / "fine.gds", 0.0005,
                    lambda layout, top: top.shapes(layout.layer(67, 20)).insert(kdb.Box(0, 0, 340, 10)))
    assert read_gds(good).shapes == [Rect("li1", 0, 0, 170, 5)]
    bad = kl_write(tmp_path / "half.gds", 0.0005,
                   lambda layout, top: top.shapes(layout.layer(67, 20)).insert(kdb.Box(0, 0, 341, 10)))
    with pytest.raises(GdsError, match="li1 coordinate 170.5 nm is not a whole number"):
        read_gds(bad)


def test_path_elements_read_as_rectangles_or_raise(tmp_path):
    straight = kdb.Path([kdb.Point(0, 0), kdb.Point(1000, 0)], 140)
    bent = kdb.Path([kdb.Point(0, 0), kdb.Point(1000, 0), kdb.Point(1000, 1000)], 140)
    path = kl_write(tmp_path / "s.gds", 0.001, lambda layout, top: top.shapes(layout.layer(68, 20)).insert(straight))
    assert read_gds(path).shapes == [Rect("met1", 0, -70, 1000, 70)]
    path = kl_write(tmp_path / "b.gds", 0.001, lambda layout, top: top.shapes(layout.layer(68, 20)).insert(bent))
    with pytest.raises(GdsError, match="met1 drawing polygon of 6 points"):
        read_gds(path)
