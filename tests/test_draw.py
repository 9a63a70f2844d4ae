"""Drawing primitives"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "layout"))
import draw  # noqa: E402


def on_grid(value):
    return abs(value / 0.005 - round(value / 0.005)) < 1e-6


def test_snap_rounds_to_grid():
    assert draw.snap(0.1234) == 0.125
    assert draw.snap(-0.1226) == -0.125
    assert draw.snap(11.03) == 11.03
    assert on_grid(draw.snap(3.14159))


@pytest.mark.parametrize("start, stop", [(0.0, 2.0), (0.3, 0.8), (-1.0, 10.0)])
def test_contacts_along_fit_and_centre(start, stop):
    cuts = draw.contacts_along(start, stop, 0.17, 0.34, 0.06)
    assert cuts
    assert all(on_grid(c) for c in cuts)
    assert all(b - a == pytest.approx(0.34) for a, b in zip(cuts, cuts[1:]))
    if len(cuts) > 1:
        assert cuts[0] - 0.085 >= start + 0.06 - 1e-9
        assert cuts[-1] + 0.085 <= stop - 0.06 + 1e-9
    centre = (cuts[0] + cuts[-1]) / 2
    assert centre == pytest.approx((start + stop) / 2, abs=0.005)


def test_contacts_along_keeps_one_cut_in_a_short_span():
    assert len(draw.contacts_along(0.0, 0.2, 0.17, 0.34, 0.06)) == 1


def test_rect_snaps_and_orders_corners():
    d = draw.Drawing("cell")
    d.rect(draw.MET1, 1.0013, 2.0, 0.0, -0.0021)
    (polygon,) = d.cell.polygons
    assert (polygon.layer, polygon.datatype) == draw.MET1
    xs = sorted({p[0] for p in polygon.points})
    ys = sorted({p[1] for p in polygon.points})
    assert xs == [0.0, 1.0] and ys == [0.0, 2.0]


def test_finger_plan_interdigitates_a_matched_pair():
    devices = [("XA", "plvt", "DA", "GA", "S", 8, 1, 4), ("XB", "plvt", "DB", "GB", "S", 8, 1, 4)]
    d = draw.Drawing("cell", devices, {"pair": (["XA", "XB"], "ABBA")})
    strips, gates, length, width = draw.finger_plan(d, "pair")
    assert strips == ["S", "DA", "S", "DB", "S", "DB", "S", "DA", "S"]
    assert gates == ["GA", "GA", "GB", "GB", "GB", "GB", "GA", "GA"]
    assert (length, width) == (1, 2.0)
    assert draw.row_width(d, ["pair"]) == pytest.approx(9 * draw.SD + 8 * 1)


def test_finger_plan_refuses_a_wrong_finger_count():
    devices = [("XA", "n", "DA", "G", "S", 8, 1, 2), ("XB", "n", "DB", "G", "S", 8, 1, 4)]
    d = draw.Drawing("cell", devices, {"pair": (["XA", "XB"], "ABBA")})
    with pytest.raises(AssertionError):
        draw.finger_plan(d, "pair")


def test_single_device_alternates_source_and_drain():
    d = draw.Drawing("cell", [("XM", "n", "D", "G", "S", 6, 0.5, 3)])
    strips, gates, length, width = draw.finger_plan(d, "XM")
    assert strips == ["S", "D", "S", "D"]
    assert gates == ["G"] * 3 and width == 2.0
