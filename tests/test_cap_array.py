import copy
import json
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from kisa_gmid.layout import mim_array
from kisa_gmid.layout.cells import cap_array
from kisa_gmid.layout.tech import LABELS, LAYERS, LayoutError

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = json.loads((ROOT / "tests" / "cases" / "lna.nominal.json").read_text())

# plate nets of each group: top (capm), bottom (met3)
PLATES = {
    ("GP", "INP"): "cin_p",
    ("GN", "INN"): "cin_n",
    ("GP", "OUTN"): "cf_p",
    ("GN", "OUTP"): "cf_n",
    ("VSS", "VSS"): "dummy",
}
# drawing grid, the tolerance on a centroid
GRID = 0.005


def sizes_with(**changes):
    sizes = copy.deepcopy(NOMINAL)
    sizes["cap_array"].update(changes)
    return sizes


def write_gds(sizes, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cap_array.build(layout, sizes)
    layout.write(str(path))
    return path


def plate_nets(path):
    """Top and bottom net of every capm in the GDS, from its own connectivity."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cap_array.NAME)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(name):
        return extractor.make_layer(layout.layer(*LAYERS[name]), name)

    capm = drawn("capm")
    metals = {name: drawn(name) for name in ("met1", "met2", "met3", "met4")}
    via1, via2, via3 = drawn("via1"), drawn("via2"), drawn("via3")
    via3_top = via3 & capm
    via3_bottom = via3 - capm
    extractor.register(via3_top, "via3_top")
    extractor.register(via3_bottom, "via3_bottom")

    for metal in metals.values():
        extractor.connect(metal)
    extractor.connect(capm)
    extractor.connect(metals["met1"], via1)
    extractor.connect(via1, metals["met2"])
    extractor.connect(metals["met2"], via2)
    extractor.connect(via2, metals["met3"])
    extractor.connect(metals["met3"], via3_bottom)
    extractor.connect(via3_bottom, metals["met4"])
    extractor.connect(capm, via3_top)
    extractor.connect(via3_top, metals["met4"])
    for name, metal in metals.items():
        labels = extractor.make_text_layer(layout.layer(*LABELS[name]), name + "_label")
        extractor.connect(metal, labels)
    extractor.extract_netlist()

    plates = []
    shapes = top.begin_shapes_rec(layout.layer(*LAYERS["capm"]))
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        centre = box.center()
        upper = extractor.probe_net(capm, centre)
        lower = extractor.probe_net(metals["met3"], centre)
        plates.append({
            "box": box,
            "top": upper.expanded_name() if upper else None,
            "bottom": lower.expanded_name() if lower else None,
        })
        shapes.next()
    return plates


def centroid(points):
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    path = write_gds(NOMINAL, tmp_path_factory.mktemp("cap") / "lna_cap_array.gds")
    plates = plate_nets(path)
    groups = {}
    for plate in plates:
        group = PLATES.get((plate["top"], plate["bottom"]))
        assert group, f"capm at {plate['box']} joins {plate['top']} and {plate['bottom']}"
        groups.setdefault(group, []).append((plate["box"].center().x, plate["box"].center().y))
    outline = db.DBox()
    for plate in plates:
        outline += plate["box"]
    return {"plates": plates, "groups": groups, "centre": (outline.center().x, outline.center().y)}


def test_unit_count_per_group(nominal):
    entry = NOMINAL["cap_array"]
    counts = Counter({group: len(points) for group, points in nominal["groups"].items()})
    assert counts["cin_p"] == entry["cin_units"]
    assert counts["cin_n"] == entry["cin_units"]
    assert counts["cf_p"] == entry["cf_units"]
    assert counts["cf_n"] == entry["cf_units"]


def test_total_and_dummy_count(nominal):
    rows, columns = mim_array.grid(NOMINAL["cap_array"]["cin_units"], NOMINAL["cap_array"]["cf_units"])
    assert len(nominal["plates"]) == (rows + 2) * (columns + 2)
    assert len(nominal["groups"]["dummy"]) == 2 * (rows + 2) + 2 * columns + 2


def test_unit_size(nominal):
    side = mim_array.unit_side(NOMINAL["cap_array"]["unit_ff"])
    assert side == pytest.approx(4.85)
    for plate in nominal["plates"]:
        assert plate["box"].width() == pytest.approx(side, abs=1e-6)
        assert plate["box"].height() == pytest.approx(side, abs=1e-6)


def test_input_centroids_on_array_centre(nominal):
    cx, cy = nominal["centre"]
    for group in ("cin_p", "cin_n"):
        x, y = centroid(nominal["groups"][group])
        assert abs(x - cx) <= GRID and abs(y - cy) <= GRID, f"{group} centroid at {x:.4f}, {y:.4f}"


def test_feedback_units_symmetric_next_to_centre(nominal):
    cx, cy = nominal["centre"]
    (px, py), = nominal["groups"]["cf_p"]
    (nx, ny), = nominal["groups"]["cf_n"]
    assert abs((px + nx) / 2 - cx) <= GRID and abs((py + ny) / 2 - cy) <= GRID
    pitch_x, pitch_y = cap_array.placement(NOMINAL)["pitch"]
    assert abs(px - cx) == pytest.approx(pitch_x / 2, abs=GRID)
    assert abs(py - cy) == pytest.approx(pitch_y / 2, abs=GRID)


def test_placement_report_matches_gds(nominal):
    reported = {}
    for unit in cap_array.placement(NOMINAL)["units"]:
        reported.setdefault(unit["group"], set()).add((round(unit["x"], 3), round(unit["y"], 3)))
    drawn = {group: {(round(x, 3), round(y, 3)) for x, y in points}
             for group, points in nominal["groups"].items()}
    assert drawn == reported


def test_centroid_check_sees_a_swap(nominal):
    """Exchanging one Cin_p unit with a neighbouring Cin_n unit moves both centroids."""
    cin_p = list(nominal["groups"]["cin_p"])
    cin_n = list(nominal["groups"]["cin_n"])
    corner = min(cin_p)
    neighbour = min(cin_n, key=lambda point: (point[0] - corner[0]) ** 2 + (point[1] - corner[1]) ** 2)
    cin_p[cin_p.index(corner)] = neighbour
    cin_n[cin_n.index(neighbour)] = corner
    cx, cy = nominal["centre"]
    for points in (cin_p, cin_n):
        x, y = centroid(points)
        assert abs(x - cx) > GRID or abs(y - cy) > GRID


def test_ports_labelled_in_top_cell(tmp_path):
    path = write_gds(NOMINAL, tmp_path / "lna_cap_array.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cap_array.NAME)
    names = set()
    for purpose in LABELS.values():
        for shape in top.shapes(layout.layer(*purpose)).each():
            if shape.is_text():
                names.add(shape.text_string)
    assert names == set(cap_array.PORTS)


@pytest.mark.parametrize("cin_units", [2, 40, 42])
def test_even_counts_build(tmp_path, cin_units):
    path = write_gds(sizes_with(cin_units=cin_units), tmp_path / "lna_cap_array.gds")
    groups = Counter(PLATES[(plate["top"], plate["bottom"])] for plate in plate_nets(path))
    assert groups["cin_p"] == groups["cin_n"] == cin_units


def test_grid_takes_squarest_shape():
    assert mim_array.grid(40, 1) == (6, 14)
    assert mim_array.grid(10, 1) == (4, 6)
    assert mim_array.grid(4, 1) == (2, 6)


@pytest.mark.parametrize("unit_ff", [mim_array.unit_capacitance(1.0, 1.0),
                                     mim_array.unit_capacitance(40.0, 40.0)])
def test_unit_at_each_size_limit_builds(tmp_path, unit_ff):
    path = write_gds(sizes_with(unit_ff=unit_ff, cin_units=2), tmp_path / "lna_cap_array.gds")
    assert path.is_file()


BAD = [
    pytest.param({"cin_units": 41}, "odd", id="odd cin_units"),
    pytest.param({"cin_units": 39}, "odd", id="odd cin_units below"),
    pytest.param({"cin_units": 1}, "odd", id="one cin unit"),
    pytest.param({"cin_units": 0}, "positive", id="zero cin_units"),
    pytest.param({"cin_units": 40.5}, "whole", id="fractional cin_units"),
    pytest.param({"cf_units": 2}, "cf_units", id="two cf units"),
    pytest.param({"cf_units": 0}, "positive", id="zero cf_units"),
    pytest.param({"unit_ff": 0.0}, "positive", id="zero unit"),
    pytest.param({"unit_ff": -50.0}, "positive", id="negative unit"),
    pytest.param({"unit_ff": mim_array.unit_capacitance(0.99, 0.99)}, "below the capm width",
                 id="unit just under capm width"),
    pytest.param({"unit_ff": mim_array.unit_capacitance(40.01, 40.01)}, "largest capm",
                 id="unit just over largest capm"),
    pytest.param({"unit_ff": "50"}, "number", id="unit as text"),
    pytest.param({"unit": "nokit"}, "nokit", id="unknown unit"),
]


@pytest.mark.parametrize("changes, message", BAD)
def test_bad_sizes_draw_and_write_nothing(tmp_path, changes, message):
    layout = db.Layout()
    path = tmp_path / "lna_cap_array.gds"
    with pytest.raises(LayoutError, match=message):
        cap_array.build(layout, sizes_with(**changes))
        layout.write(str(path))
    assert layout.cells() == 0
    assert not path.exists()


def test_missing_field_fails():
    sizes = copy.deepcopy(NOMINAL)
    del sizes["cap_array"]["cf_units"]
    layout = db.Layout()
    with pytest.raises(LayoutError, match="cf_units is missing"):
        cap_array.build(layout, sizes)
    assert layout.cells() == 0


def test_second_build_in_one_layout_fails():
    layout = db.Layout()
    cap_array.build(layout, NOMINAL)
    cells = layout.cells()
    with pytest.raises(LayoutError, match="already"):
        cap_array.build(layout, NOMINAL)
    assert layout.cells() == cells
