import copy
import json
from pathlib import Path

import klayout.db as db
import pytest

from kisa_gmid import sizes as sizes_module
from kisa_gmid.layout import centroid_pair
from kisa_gmid.layout.cells import input_pair
from kisa_gmid.layout.tech import LABELS, LAYERS, LayoutError

NOMINAL = Path(__file__).resolve().parents[1] / "tests" / "cases" / "lna.nominal.json"
GRID = 0.005
CHAIN = ["poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3"]


def nominal():
    return json.loads(NOMINAL.read_text())


def with_pair(**fields):
    sizes = nominal()
    sizes["input_pair"].update(fields)
    return sizes


def write(sizes, path):
    layout = db.Layout()
    layout.dbu = 0.001
    try:
        input_pair.build(layout, sizes)
    except LayoutError:
        assert layout.cells() == 0, "build drew cells before it refused the sizes"
        raise
    layout.write(str(path))
    return path


def gates_by_net(path):
    """Gate areas (poly over diffusion) of each labelled net, traced through the metal stack."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    top.flatten(True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name) for name in CHAIN + ["diff"]}
    gate = layers["poly"] & layers["diff"]
    extractor.register(gate, "gate")
    extractor.connect(gate)
    extractor.connect(gate, layers["poly"])
    for name in CHAIN:
        extractor.connect(layers[name])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        extractor.connect(layers[lower], layers[upper])
    for metal, label in LABELS.items():
        if metal in layers:
            text = extractor.make_text_layer(layout.layer(*label), f"{metal}_label")
            extractor.connect(layers[metal], text)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    scale = layout.dbu
    found = {}
    for net in circuit.each_net():
        shapes = extractor.shapes_of_net(net, gate, True).merged()
        if shapes.is_empty():
            continue
        for polygon in shapes.each():
            centre = polygon.bbox().center()
            found.setdefault(net.name or "", []).append(
                (centre.x * scale, centre.y * scale, polygon.area() * scale * scale))
    return found


def centroid(gates):
    area = sum(a for _, _, a in gates)
    return (sum(x * a for x, _, a in gates) / area, sum(y * a for _, y, a in gates) / area)


@pytest.fixture(scope="module")
def nominal_gds(tmp_path_factory):
    return write(nominal(), tmp_path_factory.mktemp("pair") / "lna_input_pair.gds")


def test_gates_belong_to_the_two_devices_and_the_dummies(nominal_gds):
    gates = gates_by_net(nominal_gds)
    assert sorted(gates) == ["GN", "GP", "S"]
    assert len(gates["GP"]) == 40
    assert len(gates["GN"]) == 40
    assert len(gates["S"]) == 4


def test_gate_centroids_coincide(nominal_gds):
    gates = gates_by_net(nominal_gds)
    a = centroid(gates["GP"])
    b = centroid(gates["GN"])
    assert abs(a[0] - b[0]) <= GRID
    assert abs(a[1] - b[1]) <= GRID


def test_finger_width_and_length_read_back(nominal_gds):
    gates = gates_by_net(nominal_gds)
    for net in ("GP", "GN"):
        for _, _, area in gates[net]:
            assert area == pytest.approx(4.5 * 0.5, abs=1e-6)


def test_top_cell_and_ports(nominal_gds):
    layout = db.Layout()
    layout.read(str(nominal_gds))
    top = layout.top_cell()
    assert top.name == "lna_input_pair"
    names = set()
    for label in LABELS.values():
        for shape in top.shapes(layout.layer(*label)).each():
            if shape.is_text():
                names.add(shape.text_string)
    assert names == {"GP", "GN", "DP", "DN", "S", "VSS"}


def test_broken_centroid_is_seen(tmp_path, monkeypatch):
    draw = centroid_pair.mos_array

    def side_by_side(layout, name, device_name, width, length, pattern, gate_sides, tap=None):
        if name.endswith("_row2"):
            half = (len(pattern) - 2) // 2
            pattern = "d" + "B" * half + "A" * half + "d"
        return draw(layout, name, device_name, width, length, pattern, gate_sides, tap)

    monkeypatch.setattr(centroid_pair, "mos_array", side_by_side)
    gates = gates_by_net(write(nominal(), tmp_path / "broken.gds"))
    assert len(gates["GP"]) == len(gates["GN"]) == 40
    a = centroid(gates["GP"])
    b = centroid(gates["GN"])
    assert abs(a[0] - b[0]) > GRID


@pytest.mark.parametrize("fields", [
    {"fingers": 8, "w": 36.0},
    {"fingers": 48.0, "w": 216.0},
    {"w": 66.0},
    {"w": 106.4},
    {"w": 106.8},
    {"w": 106.6},
    {"l": 0.15},
    {"l": 0.185},
])
def test_sizes_at_the_limits_build(tmp_path, fields):
    path = write(with_pair(**fields), tmp_path / "pair.gds")
    fingers = int(fields.get("fingers", 40))
    gates = gates_by_net(path)
    assert len(gates["GP"]) == len(gates["GN"]) == fingers


@pytest.mark.parametrize("fields, message", [
    ({"fingers": 44}, "multiple of 8"),
    ({"fingers": 36}, "multiple of 8"),
    ({"fingers": 4, "w": 18.0}, "multiple of 8"),
    ({"fingers": 0}, "positive"),
    ({"fingers": -8}, "positive"),
    ({"fingers": 40.5}, "whole number"),
    ({"fingers": "40"}, "whole number"),
    ({"w": 0}, "w must be positive"),
    ({"w": -180.0}, "w must be positive"),
    ({"w": 65.8}, "finger width"),
    ({"l": 0}, "l must be positive"),
    ({"l": -0.5}, "l must be positive"),
    ({"l": 0.145}, "below 0.15"),
    ({"l": 0.5025}, "grid"),
    ({"device": "nokit"}, "unknown device 'nokit'"),
    ({"device": "nfet_01v8"}, "needs a pfet"),
    ({"w": "180"}, "w must be a number"),
    ({"w": float("nan")}, "w must be a number"),
    ({"fingers": float("inf")}, "whole number"),
])
def test_build_refuses_bad_sizes(tmp_path, fields, message):
    path = tmp_path / "pair.gds"
    with pytest.raises(LayoutError, match=message):
        write(with_pair(**fields), path)
    assert not path.exists()
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("change", ["no block", "no field", "device not a name"])
def test_build_refuses_missing_or_garbled_sizes(tmp_path, change):
    sizes = nominal()
    if change == "no block":
        del sizes["input_pair"]
    elif change == "no field":
        del sizes["input_pair"]["fingers"]
    else:
        sizes["input_pair"]["device"] = 7
    path = tmp_path / "pair.gds"
    with pytest.raises(LayoutError, match="input_pair"):
        write(sizes, path)
    assert not path.exists()


@pytest.mark.parametrize("fields, message", [
    ({"device": "nokit"}, "nokit"),
    ({"w": 0}, "positive"),
    ({"w": -180.0}, "positive"),
    ({"l": 0}, "positive"),
    ({"l": -0.5}, "positive"),
    ({"l": 0.145}, "below 0.15"),
    ({"w": 16.6}, "below 0.42"),
    ({"fingers": 0}, "positive"),
    ({"fingers": -40}, "positive"),
])
def test_sizes_check_refuses_bad_pair(fields, message):
    with pytest.raises(sizes_module.SizesError, match=message):
        sizes_module.check(with_pair(**fields))


@pytest.mark.parametrize("fields", [{"l": 0.15}, {"w": 16.8}, {"fingers": 8}])
def test_sizes_check_accepts_the_limits(fields):
    sizes = with_pair(**fields)
    assert sizes_module.check(copy.deepcopy(sizes)) == sizes
