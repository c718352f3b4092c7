"""Geometry core tests."""
import os
import re

import pytest

from magtrack.geometry import GRID_NM, Cell, GeometryError, Label, Path, Rect
from magtrack.layers import PURPOSES, LayerError, gds_number, layer_name


# --- layers.py ---------------------------------------------------------------------------------

def test_every_gds_pair_names_one_layer_and_purpose():
    pairs = [(pair, name, purpose) for purpose, table in PURPOSES.items() for name, pair in table.items()]
    assert len({p for p, _, _ in pairs}) == len(pairs), "two layer names share a GDS layer/datatype"
    for pair, name, purpose in pairs:
        assert gds_number(name, purpose) == pair
        assert layer_name(*pair) == (name, purpose)


def _kit_lyp() -> dict:
    """name -> (layer, datatype) from the kit's KLayout layer properties file."""
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set; the kit's layer table cannot be read"
    lyp = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    with open(lyp, encoding="utf-8") as fh:  # a missing file fails the test
        found = re.findall(r"<name>\s*(\S+)\s+-\s+(\d+)/(\d+)\s*</name>", fh.read())
    assert found, f"{lyp}: no 'name - layer/datatype' entries parsed"
    return {name: (int(layer), int(dtype)) for name, layer, dtype in found}


def test_layer_numbers_match_the_kits_klayout_layer_file():
    kit = _kit_lyp()
    for purpose, table in PURPOSES.items():
        for name, pair in table.items():
            # the .lyp names a drawn layer name.drawing, the outline prBoundary.boundary, areaid bare
            keys = [f"{name}.{purpose}"] + ([name, f"{name}.boundary"] if purpose == "drawing" else [])
            kit_pair = next((kit[k] for k in keys if k in kit), None)
            assert kit_pair is not None, f"{name} {purpose}: not in sky130A.lyp under {keys}"
            assert kit_pair == pair, f"{name} {purpose}: layers.py {pair}, sky130A.lyp {kit_pair}"


def test_unknown_layer_purpose_and_pair_raise():
    with pytest.raises(LayerError, match="'met9'"):
        gds_number("met9")
    with pytest.raises(LayerError, match="'blockage'.*'li1'"):
        gds_number("li1", "blockage")
    with pytest.raises(LayerError, match="'diff'.*'label'"):  # diff has no label purpose in the table
        gds_number("diff", "label")
    with pytest.raises(LayerError, match="70/20"):
        layer_name(70, 20)


# --- Rect --------------------------------------------------------------------------------------

def test_rect_on_grid_and_its_measures():
    r = Rect("li1", -170, 0, 0, 340)
    assert (r.width, r.height) == (170, 340)
    assert r.moved(5, -5) == Rect("li1", -165, -5, 5, 335)
    assert Rect("met1", 0, 0, 480, 5, "pin").purpose == "pin"


@pytest.mark.parametrize("coords, what", [
    ((3, 0, 100, 100), "x0 = 3 nm is off the 5 nm grid"),
    ((0, 0, 100, 102), "y1 = 102 nm is off the 5 nm grid"),
    ((0, -7, 100, 100), "y0 = -7 nm is off the 5 nm grid"),
    ((0, 0, 100.0, 100), "x1 = 100.0 is not an integer"),
    ((0, 0, 100, 2.5), "y1 = 2.5 is not an integer"),
    ((True, 0, 100, 100), "x0 = True is not an integer"),
])
def test_rect_off_grid_or_not_integer_raises_naming_the_layer(coords, what):
    with pytest.raises(GeometryError, match=re.escape(f"li1 {what}")):
        Rect("li1", *coords)


def test_rect_unknown_layer_or_purpose_raises_naming_it():
    with pytest.raises(LayerError, match="'met9'"):
        Rect("met9", 0, 0, 100, 100)
    with pytest.raises(LayerError, match="'nokit'.*'li1'"):
        Rect("li1", 0, 0, 100, 100, "nokit")


@pytest.mark.parametrize("coords", [(0, 0, 0, 100), (0, 0, 100, 0), (100, 0, 0, 100), (0, 100, 100, 0)])
def test_empty_rect_raises_naming_the_layer(coords):
    with pytest.raises(GeometryError, match="empty poly rectangle"):
        Rect("poly", *coords)


def test_rect_one_grid_step_wide_is_accepted():
    assert Rect("poly", 0, 0, GRID_NM, GRID_NM).width == GRID_NM


def test_overlaps_and_touches_both_orders():
    a = Rect("met1", 0, 0, 100, 100)
    cases = [
        (Rect("met1", 50, 50, 150, 150), True, True),     # interiors overlap
        (Rect("met1", 100, 0, 200, 100), False, True),    # shared edge
        (Rect("met1", 100, 100, 200, 200), False, False),  # shared corner only
        (Rect("met1", 105, 0, 200, 100), False, False),   # one grid step apart
    ]
    for b, overlaps, touches in cases:
        assert a.overlaps(b) is overlaps and b.overlaps(a) is overlaps, b
        assert a.touches(b) is touches and b.touches(a) is touches, b


# --- Path --------------------------------------------------------------------------------------

def test_manhattan_path_becomes_rects_with_half_width_extensions():
    rects = Path("li1", ((0, 0), (1000, 0), (1000, 500)), 170).rects()
    assert rects == [Rect("li1", -85, -85, 1085, 85), Rect("li1", 915, -85, 1085, 585)]


def test_non_manhattan_path_raises_naming_the_layer():
    with pytest.raises(GeometryError, match=re.escape("met1 path segment (0,0)-(100,5) is not Manhattan")):
        Path("met1", ((0, 0), (100, 5)), 140).rects()


@pytest.mark.parametrize("width, message", [
    (145, "met1 path width 145 nm puts its edges off the grid"),  # on grid, half of it (72.5) is not
    (5, "met1 path width 5 nm puts its edges off the grid"),
    (143, "met1 path width = 143 nm is off the 5 nm grid"),
    (0, "met1 path width 0 nm is not positive"),
    (-140, "met1 path width -140 nm is not positive"),
])
def test_path_width_bad_raises_naming_the_layer(width, message):
    with pytest.raises(GeometryError, match=re.escape(message)):
        Path("met1", ((0, 0), (100, 0)), width).rects()


def test_path_width_just_past_the_limits_is_accepted():
    assert Path("met1", ((0, 0), (100, 0)), 10).rects() == [Rect("met1", -5, -5, 105, 5)]
    assert Path("met1", ((0, 0), (100, 0)), 150).rects()[0].height == 150


@pytest.mark.parametrize("points, message", [
    (((0, 0),), "met2 path needs two or more points"),
    (((0, 0), (0, 0)), "met2 path has a zero-length segment at (0,0)"),
    (((0, 0), (0, 103)), "met2 path y = 103 nm is off the 5 nm grid"),
])
def test_path_points_bad_raise_naming_the_layer(points, message):
    with pytest.raises(GeometryError, match=re.escape(message)):
        Path("met2", points, 140).rects()


def test_path_unknown_layer_raises():
    with pytest.raises(LayerError, match="'met9'"):
        Path("met9", ((0, 0), (100, 0)), 140).rects()


# --- Label and Cell ----------------------------------------------------------------------------

@pytest.mark.parametrize("args, message", [
    (("li1", 3, 0, "A"), "li1 label A x = 3 nm is off the 5 nm grid"),
    (("li1", 0, 2.0, "A"), "li1 label A y = 2.0 is not an integer"),
    (("li1", 0, 0, ""), "li1 label text '' is empty"),
    (("li1", 0, 0, "A B"), "li1 label text 'A B' is empty"),
])
def test_bad_label_raises_naming_the_layer(args, message):
    with pytest.raises(GeometryError, match=re.escape(message)):
        Label(*args)


def test_label_on_a_layer_without_label_purpose_raises():
    with pytest.raises(LayerError, match="'diff'"):
        Label("diff", 0, 0, "A")


def test_cell_add_and_on():
    c = Cell("inv_1", 1380, 2720)
    c.add(Rect("li1", 0, 0, 170, 170), [Path("met1", ((0, 0), (1380, 0)), 480)], Label("li1", 85, 85, "A"))
    c.add(Rect("li1", 0, 0, 170, 170, "pin"))
    assert c.on("li1") == [Rect("li1", 0, 0, 170, 170)]
    assert c.on("li1", "pin") == [Rect("li1", 0, 0, 170, 170, "pin")]
    assert c.on("met1") == [Rect("met1", -240, -240, 1620, 240)]
    assert c.labels == [Label("li1", 85, 85, "A")]
    with pytest.raises(GeometryError, match="cannot add 'A' to cell inv_1"):
        c.add("A")
