import copy

import klayout.db as db
import pytest

from kisa_gmid import netlist
from kisa_gmid.layout.cells import input_res, pseudores
from kisa_gmid.layout.pseudores_pair import pseudores_pair
from kisa_gmid.layout.tech import DBU, LABELS, LAYERS, LayoutError

NOMINAL = {"pseudores": {"device": "pfet_01v8", "w": 0.42, "l": 4.0, "elements": 2},
           "input_res": {"device": "pfet_01v8", "w": 0.42, "l": 4.0, "elements": 4}}
CELLS = {"lna_pseudores": (pseudores.build, "pseudores"), "lna_input_res": (input_res.build, "input_res")}
PORT_METALS = {
    "lna_pseudores": {"PA": "met2", "PB": "met2", "NA": "met2", "NB": "met2", "G": "met2", "W": "met2",
                      "VSS": "met1"},
    "lna_input_res": {"PA": "met2", "PB": "met2", "NA": "met2", "NB": "met2", "VSS": "met1"},
}
CHAIN = ["licon", "li", "mcon", "met1", "via1", "met2"]


def sizes_with(cell, **changes):
    result = copy.deepcopy(NOMINAL)
    result[CELLS[cell][1]].update(changes)
    return result


def write(cell, sizes, folder):
    layout = db.Layout()
    layout.dbu = DBU
    path = folder / f"{cell}.gds"
    try:
        CELLS[cell][0](layout, sizes)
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


def devices(path):
    """Every pfet with the net on each terminal, traced from diffusion to metal2 and named by the port labels."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name)
              for name in ["nwell", "diff", "tap", "poly"] + CHAIN}
    pdiff = layers["diff"] & layers["nwell"]
    gate = layers["poly"] & pdiff
    regions = {"gate": gate, "sd": pdiff - gate, "ntap": layers["tap"] & layers["nwell"],
               "ptap": layers["tap"] - layers["nwell"]}
    for name, region in regions.items():
        extractor.register(region, name)
    extractor.extract_devices(db.DeviceExtractorMOS4Transistor("PMOS"),
                              {"SD": regions["sd"], "G": gate, "P": layers["poly"], "W": layers["nwell"]})

    conductors = [regions["sd"], regions["ntap"], regions["ptap"], layers["poly"], layers["nwell"]]
    for region in conductors + [layers[name] for name in CHAIN]:
        extractor.connect(region)
    for region in (regions["sd"], regions["ntap"], regions["ptap"], layers["poly"]):
        extractor.connect(region, layers["licon"])
    extractor.connect(layers["nwell"], regions["ntap"])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        extractor.connect(layers[lower], layers[upper])
    for metal, label in LABELS.items():
        if metal in layers:
            extractor.connect(layers[metal], extractor.make_text_layer(layout.layer(*label), f"{metal}_label"))
    extractor.extract_netlist()

    found = []
    for device in extractor.netlist().circuit_by_name(top.name).each_device():
        kind = device.device_class()
        nets = {}
        for terminal in ("S", "G", "D", "B"):
            net = device.net_for_terminal(kind.terminal_id(terminal))
            nets[terminal] = net.expanded_name() if net is not None else None
        found.append({**nets, "W": device.parameter("W"), "L": device.parameter("L")})
    return found


def stack(found, start, end):
    """The elements of one stack in order from its A end, each with the node on its A and B side."""
    left = list(found)
    chain = []
    node = start
    while node != end:
        touching = [device for device in left if node in (device["S"], device["D"])]
        assert len(touching) == 1, f"{len(touching)} elements continue the stack at {node}"
        device = touching[0]
        left.remove(device)
        other = device["D"] if device["S"] == node else device["S"]
        chain.append((node, device, other))
        node = other
    return chain


@pytest.mark.parametrize("cell", CELLS)
def test_one_well_and_one_gate_per_element(tmp_path, cell):
    path = write(cell, NOMINAL, tmp_path)
    _, _, wells, gates = gates_and_wells(path)
    count = 2 * NOMINAL[CELLS[cell][1]]["elements"]
    assert len(wells) == count
    assert len(gates) == count
    for well in wells:
        inside = [gate for gate in gates if gate.bbox().inside(well.bbox())]
        assert len(inside) == 1


@pytest.mark.parametrize("cell", CELLS)
def test_wells_keep_their_spacing(tmp_path, cell):
    path = write(cell, NOMINAL, tmp_path)
    _, _, region = read(path)
    wells = region("nwell")
    assert wells.space_check(round(1.27 / DBU)).is_empty()
    assert wells.width_check(round(0.84 / DBU)).is_empty()


@pytest.mark.parametrize("cell", CELLS)
def test_stacks_match(tmp_path, cell):
    path = write(cell, NOMINAL, tmp_path)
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
    assert len(left) == len(right) == NOMINAL[CELLS[cell][1]]["elements"]
    assert left == right
    areas = {round(well.area() * DBU * DBU, 4) for well in wells}
    perimeters = {round(well.perimeter() * DBU, 3) for well in wells}
    assert len(areas) == 1 and len(perimeters) == 1


@pytest.mark.parametrize("cell", CELLS)
def test_ports_and_guard_ring(tmp_path, cell):
    path = write(cell, NOMINAL, tmp_path)
    layout, top, region = read(path)
    found = labels(layout, top)
    assert found == PORT_METALS[cell]
    assert set(found) == set(netlist.PORTS[cell])
    ring = region("tap") - region("nwell")
    rings = list(ring.each())
    assert len(rings) == 1 and rings[0].holes() == 1
    hole = db.Polygon(list(rings[0].each_point_hole(0)))
    for well in region("nwell").each():
        assert well.bbox().inside(hole.bbox())


@pytest.mark.parametrize("elements", [2, 4, 8])
def test_feedback_pair_gates_on_g_and_wells_on_w(tmp_path, elements):
    path = write("lna_pseudores", sizes_with("lna_pseudores", elements=elements), tmp_path)
    found = devices(path)
    assert len(found) == 2 * elements
    for device in found:
        assert (device["G"], device["B"]) == ("G", "W")
        assert (round(device["W"], 3), round(device["L"], 3)) == (0.42, 4.0)
    for start, end in (("PA", "PB"), ("NA", "NB")):
        assert len(stack(found, start, end)) == elements


@pytest.mark.parametrize("elements", [2, 4, 8])
def test_input_pair_diodes_face_their_ends_and_wells_on_vss(tmp_path, elements):
    path = write("lna_input_res", sizes_with("lna_input_res", elements=elements), tmp_path)
    found = devices(path)
    assert len(found) == 2 * elements
    for device in found:
        assert device["B"] == "VSS"
        assert (round(device["W"], 3), round(device["L"], 3)) == (0.42, 4.0)
    for start, end in (("PA", "PB"), ("NA", "NB")):
        chain = stack(found, start, end)
        assert len(chain) == elements
        for number, (a_side, device, b_side) in enumerate(chain, 1):
            assert device["G"] == (a_side if number <= elements // 2 else b_side), f"element {number}"
            assert "VSS" not in (a_side, b_side)


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("elements", [2, 8])
def test_element_count_at_the_limits(tmp_path, cell, elements):
    path = write(cell, sizes_with(cell, elements=elements), tmp_path)
    _, _, wells, gates = gates_and_wells(path)
    assert len(wells) == len(gates) == 2 * elements


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("changes", [{"w": 0.42}, {"l": 0.15}])
def test_smallest_element_builds(tmp_path, cell, changes):
    path = write(cell, sizes_with(cell, **changes), tmp_path)
    _, _, wells, gates = gates_and_wells(path)
    assert len(wells) == len(gates) == 2 * NOMINAL[CELLS[cell][1]]["elements"]


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("changes, message", [
    ({"elements": 1}, "2 to 8 elements, not 1"),
    ({"elements": 9}, "2 to 8 elements, not 9"),
    ({"elements": 10}, "2 to 8 elements, not 10"),
    ({"elements": 3}, "even element count, not 3"),
    ({"elements": 5}, "even element count, not 5"),
    ({"elements": 0}, "2 to 8 elements, not 0"),
    ({"elements": 4.5}, "whole number"),
    ({"w": 0}, "width must be positive"),
    ({"w": -0.42}, "width must be positive"),
    ({"l": 0}, "length must be positive"),
    ({"l": -4}, "length must be positive"),
    ({"w": 0.41}, "width 0.41 um is below 0.42 um"),
    ({"w": 0.415}, "width 0.415 um is below 0.42 um"),
    ({"l": 0.145}, "length 0.145 um is below 0.15 um"),
    ({"w": "0.42um"}, "width must be a number"),
    ({"device": "nokit"}, "unknown device 'nokit'"),
    ({"device": "nfet_01v8"}, "needs its own n-well"),
])
def test_bad_sizes_raise_and_write_nothing(tmp_path, cell, changes, message):
    with pytest.raises(LayoutError, match=message):
        write(cell, sizes_with(cell, **changes), tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("cell", CELLS)
def test_missing_block_or_field_raises(tmp_path, cell):
    name = CELLS[cell][1]
    entry = {"device": "pfet_01v8", "w": 0.42, "l": 4.0}
    for sizes, message in (({}, f"no '{name}' block"), ({name: entry}, "missing elements"),
                           ({name: "0.42/4"}, f"no '{name}' block")):
        with pytest.raises(LayoutError, match=message):
            write(cell, sizes, tmp_path)
        assert list(tmp_path.iterdir()) == []


def test_unknown_connection_is_refused():
    layout = db.Layout()
    with pytest.raises(LayoutError, match="connection must be one of diode, gate, not 'nokit'"):
        pseudores_pair(layout, "pair", "pfet_01v8", 0.42, 4.0, 2, "nokit")
    assert layout.cells() == 0
