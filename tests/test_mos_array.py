import klayout.db as db
import pytest

from kisa_gmid.layout.guard_ring import guard_ring
from kisa_gmid.layout.mos_array import mos_array, region_nets
from kisa_gmid.layout.tech import LayoutError


def layout():
    result = db.Layout()
    result.dbu = 0.001
    return result


@pytest.mark.parametrize("pattern, nets", [
    ("AAAA", ["S", "DA", "S", "DA", "S"]),
    ("AABB", ["S", "DA", "S", "DB", "S"]),
    ("dAAd", ["S", "S", "DA", "S", "S"]),
    ("A", ["S", "DA"]),
    ("AAB", ["S", "DA", "S", "DB"]),
])
def test_region_nets(pattern, nets):
    assert region_nets(pattern) == nets


@pytest.mark.parametrize("pattern, message", [
    ("AAAB", "segment of 'A' at finger 0 has 3 fingers"),
    ("", "at least one finger"),
])
def test_region_nets_refuses(pattern, message):
    with pytest.raises(LayoutError, match=message):
        region_nets(pattern)


def test_dummy_inside_the_array_is_refused():
    with pytest.raises(LayoutError, match="ends of a MOS array"):
        mos_array(layout(), "row", "pfet_01v8", 1.0, 0.5, "AAdAA", {"A": "top"})


def test_all_dummy_array_is_refused():
    with pytest.raises(LayoutError, match="needs a real finger"):
        mos_array(layout(), "row", "pfet_01v8", 1.0, 0.5, "dd", {})


@pytest.mark.parametrize("width, length, message", [
    (0.419, 0.5, "below 0.42"),
    (1.0, 0.149, "below 0.15"),
    (0.0, 0.5, "must be positive"),
    (1.0, -0.5, "must be positive"),
])
def test_sizes_just_past_the_limits(width, length, message):
    with pytest.raises(LayoutError, match=message):
        mos_array(layout(), "row", "nfet_01v8", width, length, "AA", {"A": "top"})


def test_smallest_legal_device_draws():
    target = layout()
    cell, terminals = mos_array(target, "row", "nfet_01v8", 0.42, 0.15, "AA", {"A": "bottom"})
    assert [region["net"] for region in terminals["regions"]] == ["S", "DA", "S"]
    assert not cell.bbox().empty()


def test_unknown_device_and_gate_side():
    with pytest.raises(LayoutError, match="unknown device 'nokit'"):
        mos_array(layout(), "row", "nokit", 1.0, 0.5, "AA", {"A": "top"})
    with pytest.raises(LayoutError, match="no gate side for owner 'B'"):
        mos_array(layout(), "row", "pfet_01v8", 1.0, 0.5, "AABB", {"A": "top"})
    with pytest.raises(LayoutError, match="tap must be"):
        mos_array(layout(), "row", "pfet_01v8", 1.0, 0.5, "AA", {"A": "top"}, tap="left")


def test_pfet_tap_lies_inside_its_well():
    target = layout()
    cell, terminals = mos_array(target, "row", "pfet_01v8", 0.42, 4.0, "A", {"A": "top"}, tap="bottom")
    well = db.Region(cell.begin_shapes_rec(target.layer(64, 20))).merged()
    tap = db.Region(cell.begin_shapes_rec(target.layer(65, 44)))
    diff = db.Region(cell.begin_shapes_rec(target.layer(65, 20)))
    assert well.count() == 1
    assert (tap - well).is_empty()
    assert (diff - well).is_empty()


def test_guard_ring_is_closed_and_refuses_bad_input():
    target = layout()
    cell = target.create_cell("ring")
    guard_ring(cell, 0, 0, 10, 5, "p")
    tap = db.Region(cell.begin_shapes_rec(target.layer(65, 44))).merged()
    assert tap.count() == 1
    assert next(tap.each()).holes() == 1
    hole = db.Region(db.Box(100, 100, 9900, 4900))
    assert (hole & tap).is_empty()
    with pytest.raises(LayoutError, match="kind must be"):
        guard_ring(cell, 0, 0, 10, 5, "x")
    with pytest.raises(LayoutError, match="empty rectangle"):
        guard_ring(cell, 0, 0, 0, 5, "p")
