"""Pin track tests."""
import pytest

from magtrack.rules import load_rules
from magtrack.template import track_in

TPL = load_rules().template("dense")  # x tracks 230 + k 460, y tracks 170 + k 340


def test_nearest_the_middle_either_side():
    assert track_in(TPL, 395, 1075, "y") == 850    # middle 735: 850 is 115 away, 510 is 225
    assert track_in(TPL, 245, 925, "y") == 510     # middle 585: 510 is 75 away, 850 is 265
    assert track_in(TPL, 175, 345, "x") == 230


def test_track_on_an_edge_counts():
    assert track_in(TPL, 690, 800, "x") == 690
    assert track_in(TPL, 500, 690, "x") == 690


def test_no_track_inside_fails():
    with pytest.raises(ValueError, match="no x track inside 235..685"):
        track_in(TPL, 235, 685, "x")
    with pytest.raises(ValueError, match="no y track inside 175..505"):
        track_in(TPL, 175, 505, "y")
