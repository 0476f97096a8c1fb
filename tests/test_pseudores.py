import copy

import klayout.db as db
import pytest

from kisa_gmid.layout.cells import pseudores
from kisa_gmid.layout.tech import DBU, LABELS, LAYERS, LayoutError

NOMINAL = {"pseudores": {"device": "pfet_01v8", "w": 0.42, "l": 4.0, "elements": 4}}


def sizes_with(**changes):
    result = copy.deepcopy(NOMINAL)
    result["pseudores"].update(changes)
    return result


def write(sizes, folder):
    layout = db.Layout()
    layout.dbu = DBU
    path = folder / "lna_pseudores.gds"
    try:
        pseudores.build(layout, sizes)
    except LayoutError:
        assert layout.cells() == 0, "cells were drawn before the error"
        raise
    layout.write(str(path))
    return path


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    return layout, top, region


def gates_and_wells(path):
    layout, top, region = read(path)
    wells = list(region("nwell").each())
    gates = region("poly") & region("diff")
    return layout, top, wells, list(gates.merged().each())


def labels(layout, top):
    found = {}
    for metal, (number, datatype) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = metal
    return found


def test_one_well_and_one_gate_per_element(tmp_path):
    path = write(NOMINAL, tmp_path)
    layout, top, wells, gates = gates_and_wells(path)
    assert len(wells) == 8
    assert len(gates) == 8
    for well in wells:
        inside = [gate for gate in gates if gate.bbox().inside(well.bbox())]
        assert len(inside) == 1


def test_wells_keep_their_spacing(tmp_path):
    path = write(NOMINAL, tmp_path)
    _, _, region = read(path)
    wells = region("nwell")
    assert wells.space_check(round(1.27 / DBU)).is_empty()
    assert wells.width_check(round(0.84 / DBU)).is_empty()


def test_stacks_match(tmp_path):
    path = write(NOMINAL, tmp_path)
    _, _, wells, gates = gates_and_wells(path)
    boxes = [gate.bbox() for gate in gates]
    lengths = {round(b.width() * DBU, 3) for b in boxes}
    widths = {round(b.height() * DBU, 3) for b in boxes}
    assert lengths == {4.0}
    assert widths == {0.42}

    # the N stack is the P stack mirrored about the vertical centre line
    centre = sum(b.center().x for b in boxes) / len(boxes)
    left = sorted((round(centre - b.center().x), b.center().y) for b in boxes if b.center().x < centre)
    right = sorted((round(b.center().x - centre), b.center().y) for b in boxes if b.center().x > centre)
    assert len(left) == len(right) == 4
    assert left == right
    areas = {round(well.area() * DBU * DBU, 4) for well in wells}
    perimeters = {round(well.perimeter() * DBU, 3) for well in wells}
    assert len(areas) == 1 and len(perimeters) == 1


def test_ports_and_guard_ring(tmp_path):
    path = write(NOMINAL, tmp_path)
    layout, top, region = read(path)
    assert labels(layout, top) == {"PA": "met2", "PB": "met2", "NA": "met2", "NB": "met2", "VSS": "met1"}
    ring = region("tap") - region("nwell")
    rings = list(ring.each())
    assert len(rings) == 1 and rings[0].holes() == 1
    hole = db.Polygon(list(rings[0].each_point_hole(0)))
    for well in region("nwell").each():
        assert well.bbox().inside(hole.bbox())


@pytest.mark.parametrize("elements", [2, 8])
def test_element_count_at_the_limits(tmp_path, elements):
    path = write(sizes_with(elements=elements), tmp_path)
    _, _, wells, gates = gates_and_wells(path)
    assert len(wells) == len(gates) == 2 * elements


@pytest.mark.parametrize("changes", [{"w": 0.42}, {"l": 0.15}])
def test_smallest_element_builds(tmp_path, changes):
    path = write(sizes_with(**changes), tmp_path)
    _, _, wells, gates = gates_and_wells(path)
    assert len(wells) == len(gates) == 8


@pytest.mark.parametrize("changes, message", [
    ({"elements": 1}, "2 to 8 elements, not 1"),
    ({"elements": 9}, "2 to 8 elements, not 9"),
    ({"elements": 10}, "2 to 8 elements, not 10"),
    ({"elements": 3}, "even element count, not 3"),
    ({"elements": 0}, "2 to 8 elements, not 0"),
    ({"elements": 4.5}, "whole number"),
    ({"w": 0}, "width must be positive"),
    ({"w": -0.42}, "width must be positive"),
    ({"l": 0}, "length must be positive"),
    ({"l": -4}, "length must be positive"),
    ({"w": 0.41}, "width 0.41 um is below 0.42 um"),
    ({"l": 0.145}, "length 0.145 um is below 0.15 um"),
    ({"w": "0.42um"}, "width must be a number"),
    ({"device": "nokit"}, "unknown device 'nokit'"),
    ({"device": "nfet_01v8"}, "needs its own n-well"),
])
def test_bad_sizes_raise_and_write_nothing(tmp_path, changes, message):
    with pytest.raises(LayoutError, match=message):
        write(sizes_with(**changes), tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("sizes, message", [
    ({}, "no 'pseudores' block"),
    ({"pseudores": {"device": "pfet_01v8", "w": 0.42, "l": 4.0}}, "missing elements"),
    ({"pseudores": "0.42/4"}, "no 'pseudores' block"),
])
def test_missing_block_or_field_raises(tmp_path, sizes, message):
    with pytest.raises(LayoutError, match=message):
        write(sizes, tmp_path)
    assert list(tmp_path.iterdir()) == []
