import math

import numpy as np
import pytest

from kisa_gmid import corners
from kisa_gmid.tables import table
from kisa_gmid.tables.sweep import grid
from kisa_gmid.tables.table import Table, TableError, lookup

WIDTH = 4.5
FREQUENCIES = np.array([2.0, 20.0, 200.0])

# id = I0 exp(SLOPE vgs) / L, log-linear along every axis, so that a log
# interpolation reads it exactly between grid points
I0 = 1e-18
SLOPE = 20.0


def meta(device="nfet_01v8", corner="tt"):
    return {"device": device, "corner": corner, "process": "tt", "temp": 27.0, "width": WIDTH}


def exponential_current(length, vsb, vds, vgs):
    return I0 * np.exp(SLOPE * vgs + 0.2 * vds - 0.5 * vsb) / length


def linear_capacitance(length, vsb, vds, vgs):
    return 1e-14 * (1 + 0.5 * vgs + 0.1 * vds - 0.2 * vsb + 0.05 * np.log(length))


def falling_gm_id(vgs):
    return 30 - 15 * vgs


def grid_table(device="nfet_01v8", corner="tt"):
    """The sweep's own axes with known quantities on them."""
    axes = grid()
    length, vsb, vds, vgs = np.meshgrid(axes["lengths"], axes["vsb"], axes["vds"], axes["vgs"],
                                        indexing="ij")
    current = exponential_current(length, vsb, vds, vgs)
    quantities = {
        "id": current,
        "gm": falling_gm_id(vgs) * current,
        "gds": 0.01 * current,
        "cgg": linear_capacitance(length, vsb, vds, vgs),
    }
    for frequency in FREQUENCIES:
        quantities[f"flicker_{frequency:g}hz"] = 1e-12 * current ** 2 / frequency
        quantities[f"thermal_{frequency:g}hz"] = 2e-19 * current
    return Table(meta(device, corner), axes, quantities)


def curve_table(gm_id, step=0.1):
    """One length, one vds and one vsb, with a given gm/ID along vgs."""
    gm_id = np.asarray(gm_id, dtype=float)
    axes = {
        "lengths": np.array([1.0]),
        "vsb": np.array([0.0]),
        "vds": np.array([0.4]),
        "vgs": np.round(np.arange(len(gm_id)) * step, 6),
        "frequencies": FREQUENCIES,
    }
    shape = (1, 1, 1, len(gm_id))
    current = np.full(shape, 1e-6)
    quantities = {
        "id": current,
        "gm": gm_id.reshape(shape) * current,
        "gds": np.full(shape, 1e-8),
        "cgg": np.full(shape, 1e-14),
    }
    return Table(meta(), axes, quantities)


def vgs_for(folder, gm_id):
    """Vgs that the lookup chooses, read back through a quantity equal to vgs."""
    return lookup("nfet_01v8", "vgs_probe", corner="tt", L=1.0, gm_id=gm_id, vds=0.4, folder=folder)


def save_curve(folder, gm_id):
    data = curve_table(gm_id)
    data.quantities["vgs_probe"] = np.broadcast_to(data.axes["vgs"], (1, 1, 1, len(gm_id))).copy()
    table.save(data, folder)
    return folder


def rewrite(path, name, values):
    with np.load(path, allow_pickle=False) as data:
        arrays = {key: data[key] for key in data.files}
    arrays[name] = values
    np.savez_compressed(path, **arrays)


@pytest.fixture
def grid_folder(tmp_path):
    table.save(grid_table(), tmp_path)
    return tmp_path


def test_missing_table_names_its_path(tmp_path):
    path = tmp_path / "nfet_01v8_tt.npz"
    with pytest.raises(TableError, match="is missing") as error:
        lookup("nfet_01v8", "id", corner="tt", L=1.0, vgs=0.5, vds=0.4, folder=tmp_path)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("junk", [b"not a table at all", b"PK\x03\x04 then nothing of a zip"])
def test_garbled_file_fails(tmp_path, junk):
    path = tmp_path / "nfet_01v8_tt.npz"
    path.write_bytes(junk)
    with pytest.raises(TableError, match="not a readable table") as error:
        table.load("nfet_01v8", "tt", tmp_path)
    assert str(path) in str(error.value)


def test_wrong_shape_fails(grid_folder):
    path = grid_folder / "nfet_01v8_tt.npz"
    rewrite(path, "q_gm", np.ones((15, 3, 6, 90)))
    with pytest.raises(TableError, match="gm has shape"):
        table.load("nfet_01v8", "tt", grid_folder)


def test_value_that_is_not_finite_fails(grid_folder):
    path = grid_folder / "nfet_01v8_tt.npz"
    values = grid_table().quantities["id"].copy()
    values[3, 1, 2, 40] = np.nan
    rewrite(path, "q_id", values)
    with pytest.raises(TableError, match="id holds a value that is not finite"):
        table.load("nfet_01v8", "tt", grid_folder)


def test_unknown_device_lists_the_devices(grid_folder):
    with pytest.raises(TableError, match="unknown device 'nokit'") as error:
        lookup("nokit", "id", corner="tt", L=1.0, vgs=0.5, vds=0.4, folder=grid_folder)
    for device in table.DEVICES:
        assert device in str(error.value)


def test_unknown_corner_lists_the_corners(grid_folder):
    with pytest.raises(TableError, match="unknown corner 'nocorner'") as error:
        lookup("nfet_01v8", "id", corner="nocorner", L=1.0, vgs=0.5, vds=0.4, folder=grid_folder)
    for corner in corners.table_corners():
        assert corner["name"] in str(error.value)


def test_unknown_quantity_fails(grid_folder):
    with pytest.raises(TableError, match="unknown quantity 'noise'"):
        lookup("nfet_01v8", "noise", corner="tt", L=1.0, vgs=0.5, vds=0.4, folder=grid_folder)


BIAS = {"L": 1.0, "vgs": 0.5, "vds": 0.4, "vsb": 0.0}


@pytest.mark.parametrize("name, outside, end", [
    ("L", 0.149, 0.15), ("L", 16.01, 16.0),
    ("vds", 0.049, 0.05), ("vds", 1.501, 1.5),
    ("vsb", -0.001, 0.0), ("vsb", 0.501, 0.5),
    ("vgs", -0.001, 0.0), ("vgs", 1.801, 1.8),
])
def test_lookup_outside_the_axes_fails(grid_folder, name, outside, end):
    assert lookup("nfet_01v8", "cgg", corner="tt", folder=grid_folder, **dict(BIAS, **{name: end})) > 0
    with pytest.raises(TableError, match=f"{name}={outside:g} is outside the table"):
        lookup("nfet_01v8", "cgg", corner="tt", folder=grid_folder, **dict(BIAS, **{name: outside}))


@pytest.mark.parametrize("outside, end", [(30.001, 30.0), (2.999, 3.0)])
def test_gm_id_outside_the_curve_fails(grid_folder, outside, end):
    bias = {key: value for key, value in BIAS.items() if key != "vgs"}
    assert lookup("nfet_01v8", "gm_id", corner="tt", gm_id=end, folder=grid_folder, **bias) == pytest.approx(end)
    with pytest.raises(TableError, match="outside the table"):
        lookup("nfet_01v8", "gm_id", corner="tt", gm_id=outside, folder=grid_folder, **bias)


@pytest.mark.parametrize("bias", [{}, {"gm_id": 20.0, "vgs": 0.5}])
def test_exactly_one_of_gm_id_and_vgs(grid_folder, bias):
    with pytest.raises(TableError, match="exactly one of gm_id and vgs"):
        lookup("nfet_01v8", "id", corner="tt", L=1.0, vds=0.4, folder=grid_folder, **bias)


def between(start, above, below, gm_id, step=0.1):
    """Vgs inside one step where gm/ID, interpolated in its logarithm with
    gm over a constant id, falls from above to below through gm_id."""
    return start + step * math.log(above / gm_id) / math.log(above / below)


# peak first, peak in the middle with the higher neighbour on either side,
# a curve symmetric about its peak, two equal values at the peak, and a
# shoulder that rises again above the peak, as pfet_01v8 has near 17 S/A
@pytest.mark.parametrize("curve, gm_id, vgs", [
    ([30, 28, 25, 20, 15, 10, 7, 5, 4, 3, 2], 22.5, between(0.2, 25, 20, 22.5)),
    ([30, 28, 25, 20, 15, 10, 7, 5, 4, 3, 2], 2.5, between(0.9, 3, 2, 2.5)),
    ([5, 12, 20, 28, 30, 26, 22, 16, 10, 6, 3], 20.0, between(0.6, 22, 16, 20)),
    ([5, 12, 20, 28, 30, 26, 22, 16, 10, 6, 3], 29.0, between(0.4, 30, 26, 29)),
    ([5, 12, 20, 25, 30, 29, 22, 16, 10, 6, 3], 27.0, between(0.5, 29, 22, 27)),
    ([5, 12, 20, 25, 30, 29, 22, 16, 10, 6, 3], 24.0, between(0.5, 29, 22, 24)),
    ([10, 20, 25, 30, 25, 20, 10, 8, 6, 4, 2], 20.0, 0.5),
    ([10, 20, 25, 30, 25, 20, 10, 8, 6, 4, 2], 25.0, 0.4),
    ([10, 20, 30, 30, 25, 20, 15, 10, 5, 4, 3], 20.0, 0.5),
    ([30, 28, 25, 20, 17, 17.5, 15, 10, 6, 4, 3], 10.0, 0.7),
    ([30, 28, 25, 20, 17, 17.5, 15, 10, 6, 4, 3], 18.5, between(0.3, 20, 17, 18.5)),
])
def test_gm_id_lookup_takes_the_branch_above_the_peak(tmp_path, curve, gm_id, vgs):
    assert vgs_for(save_curve(tmp_path, curve), gm_id) == pytest.approx(vgs, abs=1e-9)


def test_gm_id_only_below_a_peak_at_the_end_fails(tmp_path):
    folder = save_curve(tmp_path, [3, 6, 10, 15, 20, 24, 27, 29, 30, 31, 32])
    peak = lookup("nfet_01v8", "gm_id", corner="tt", L=1.0, vgs=1.0, vds=0.4, folder=folder)
    assert vgs_for(folder, peak) == pytest.approx(1.0)
    with pytest.raises(TableError, match="outside the table"):
        vgs_for(folder, 20.0)


# The table holds gm and id, and gm/ID comes back from their logarithmic
# interpolation a few rounding steps below 32, so that the peak as written
# lies just outside the curve unless the lookup allows for it.
@pytest.mark.parametrize("curve, gm_id, vgs", [
    ([3, 6, 10, 15, 20, 24, 27, 29, 30, 31, 32], 32.0, 1.0),
    ([10, 20, 25, 30, 25, 20, 10, 8, 6, 4, 2], 30.0, 0.3),
])
def test_gm_id_lookup_at_the_peak_as_written(tmp_path, curve, gm_id, vgs):
    assert vgs_for(save_curve(tmp_path, curve), gm_id) == pytest.approx(vgs, abs=1e-9)


OFF_GRID = {"L": 0.6, "vsb": 0.1, "vds": 0.3, "vgs": 0.71}


def test_exponential_current_reads_back_between_grid_points(grid_folder):
    value = lookup("nfet_01v8", "id", corner="tt", folder=grid_folder, **OFF_GRID)
    expected = exponential_current(OFF_GRID["L"], OFF_GRID["vsb"], OFF_GRID["vds"], OFF_GRID["vgs"])
    assert value / expected == pytest.approx(1, abs=0.005)


def test_linear_quantity_reads_back_exactly(grid_folder):
    value = lookup("nfet_01v8", "cgg", corner="tt", folder=grid_folder, **OFF_GRID)
    expected = linear_capacitance(OFF_GRID["L"], OFF_GRID["vsb"], OFF_GRID["vds"], OFF_GRID["vgs"])
    assert value == pytest.approx(expected, rel=1e-12)


def test_gm_id_lookup_returns_the_gm_id_asked(grid_folder):
    bias = {key: value for key, value in OFF_GRID.items() if key != "vgs"}
    assert lookup("nfet_01v8", "gm_id", corner="tt", gm_id=17.3, folder=grid_folder, **bias) == pytest.approx(17.3)
    current = lookup("nfet_01v8", "id", corner="tt", gm_id=17.3, folder=grid_folder, **bias)
    expected = exponential_current(bias["L"], bias["vsb"], bias["vds"], (30 - 17.3) / 15)
    assert current / expected == pytest.approx(1, abs=0.005)


# Interpolated linearly in Vgs, a derived quantity would read 2% above the
# quantities that it is made of halfway between two 20 mV steps where id
# rises like gm/ID 20 S/A, and 4% at 28 S/A.
@pytest.mark.parametrize("quantity", ["id_w", "ft"])
def test_derived_quantities_read_back_between_grid_points(grid_folder, quantity):
    def read(name):
        return lookup("nfet_01v8", name, corner="tt", folder=grid_folder, **OFF_GRID)

    expected = read("id") / WIDTH if quantity == "id_w" else read("gm") / (2 * math.pi * read("cgg"))
    assert read(quantity) / expected == pytest.approx(1, abs=0.005)


def built_table(device, corner):
    path = table.path_for(table.FOLDER, device, corner)
    if not path.is_file():
        pytest.fail(f"no table at {path}; build the tables with 'kisa-gmid tables' before the tests")
    return table.load(device, corner)


# At tt, vds = 0.4 V the pfet_01v8 gm/ID curve rises again by a few
# hundredths on a shoulder near 14 to 17 S/A at most lengths, and its two
# first values tie at the peak at L = 8 um.
@pytest.mark.parametrize("device", table.DEVICES)
def test_built_tables_reach_gm_id_8_at_every_length(device):
    data = built_table(device, "tt")
    failed = []
    for length in data.axes["lengths"]:
        for vds in (0.4, 0.9):
            try:
                value = lookup(device, "gm_id", corner="tt", L=float(length), gm_id=8.0, vds=vds)
            except TableError as error:
                failed.append(f"L={length:g} vds={vds:g}: {error}")
                continue
            assert value == pytest.approx(8.0)
    assert not failed, "\n".join(failed)
