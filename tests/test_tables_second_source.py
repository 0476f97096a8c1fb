import math

import numpy as np
import pytest
from scipy import constants

from kisa_gmid import corners, spice
from kisa_gmid.tables import table

FOLDER = table.FOLDER
DEVICES = ("nfet_01v8", "pfet_01v8")
SUPPLY = 1.8

# the drawn finger of the tables as the plan states it, written out here
# so that a change of geometry in the sweep shows as a failing test
WIDTH = 4.5
OUTER = 0.29

# L, vgs and vds of each check, all on the grid of the tables
WEAK_INVERSION = {"L": 1.0, "vds": 0.4}
TRANSIT = {"nfet_01v8": (0.5, 0.8, 0.9), "pfet_01v8": (0.5, 1.12, 0.9)}
NOISE = {"nfet_01v8": (1.0, 0.66, 0.4), "pfet_01v8": (1.0, 0.9, 0.4)}
SIMULATED_CORNERS = ("tt", "ss_cold", "ff_hot")

# At 200 MHz the flicker noise of these biases has fallen to about 2% of
# the channel's white noise. A decade higher the noise of the drain and
# body resistances reaches the drain through the junction capacitances and
# adds 10% for the pfet.
NOISE_SWEEP = (2.0, 20.0, 200.0, 2e3, 2e4, 2e5, 2e6, 2e7, 2e8)
WHITE = 2e8

KINDS = ("current", "transit", "gate", "frequency", "density")

CURRENT_TOLERANCE = 0.01
CAPACITANCE_TOLERANCE = 0.03
SLOPE_TOLERANCE = 0.02
TRANSIT_TOLERANCE = 0.15
NOISE_TOLERANCE = 0.05


def table_for(device, corner):
    path = table.path_for(FOLDER, device, corner)
    if not path.is_file():
        pytest.fail(f"no table at {path}; build the tables with 'kisa-gmid tables' before the tests")
    return table.load(device, corner, FOLDER)


def lookup(device, quantity, corner, length, vgs, vds):
    table_for(device, corner)
    return table.lookup(device, quantity, corner=corner, L=length, vgs=vgs, vds=vds, vsb=0.0,
                        folder=FOLDER)


def thermal_voltage(corner):
    temperature = corners.find(corner, corners.table_corners())["temp"] + 273.15
    return constants.k * temperature / constants.e


def terminals(device, vgs, vds):
    """Gate and drain source values, source and bulk nodes of one device.

    The pfet sits with its source and bulk on the supply, as in a circuit,
    not mirrored about ground as the sweep drives it.
    """
    if device == "nfet_01v8":
        return vgs, vds, "0", "0"
    return SUPPLY - vgs, SUPPLY - vds, "vdd", "vdd"


def geometry(length):
    area = round(OUTER * WIDTH, 6)
    perimeter = round(2 * (WIDTH + OUTER), 6)
    return f"w={WIDTH:g} l={length:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def second_source_deck(corner, library):
    lines = [
        f"Second source for the device tables at {corner['name']}",
        f".lib {library} {corner['process']}",
        f".temp {corner['temp']:g}",
        ".option abstol=1e-17 gmin=1e-18 reltol=1e-4",
        f"vdd vdd 0 dc {SUPPLY:g}",
    ]
    for device in DEVICES:
        for check, (length, vgs, vds) in (("transit", TRANSIT[device]), ("noise", NOISE[device])):
            gate, drain, source, bulk = terminals(device, vgs, vds)
            name = f"{check}_{device}"
            lines += [
                f"vd_{name} d_{name} 0 dc {drain:g}",
                f"vg_{name} g_{name} 0 dc {gate:g} ac 1",
                f"x_{name} d_{name} g_{name} {source} {bulk} sky130_fd_pr__{device} {geometry(length)}",
            ]
        lines.append(f"h_{device} out_{device} 0 vd_noise_{device} 1")

    lines += [".control", "set num_threads=1", "op"]
    for device in DEVICES:
        lines += [f"let current_{device} = abs(i(vd_noise_{device}))",
                  f"echo current {device} $&current_{device}"]

    lines.append("ac dec 40 1e6 1e11")
    for device in DEVICES:
        lines += [
            f"let gain_{device} = mag(i(vd_transit_{device})) / mag(i(vg_transit_{device}))",
            f"meas ac ft_{device} when gain_{device}=1 fall=1",
            f"echo transit {device} $&ft_{device}",
            f"let capacitance_{device} = abs(imag(i(vg_transit_{device}))) / (2 * pi * real(frequency))",
            f"let gate_{device} = capacitance_{device}[0]",
            f"echo gate {device} $&gate_{device}",
        ]

    for device in DEVICES:
        lines += [
            f"noise v(out_{device}) vg_noise_{device} dec 1 {NOISE_SWEEP[0]:g} {NOISE_SWEEP[-1]:g}",
            "setplot previous",
            f"echo frequency {device} $&frequency",
            f"echo density {device} $&onoise_spectrum",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    """Figures of one run by kind and device. Every one must be there."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) < 3 or words[0] not in KINDS:
            continue
        if words[1] not in DEVICES:
            continue
        key = (words[0], words[1])
        if key in found:
            raise spice.SpiceError(f"the second-source run printed {key} twice")
        found[key] = np.array([spice.number(word) for word in words[2:]])
    for kind in KINDS:
        for device in DEVICES:
            if (kind, device) not in found:
                raise spice.SpiceError(f"the second-source run printed no {kind} for {device}")
    for device in DEVICES:
        frequency = found[("frequency", device)]
        if len(frequency) != len(NOISE_SWEEP) or not np.allclose(frequency, NOISE_SWEEP, rtol=1e-4):
            raise spice.SpiceError(f"the noise run of {device} gave frequencies {frequency}, "
                                   f"not {NOISE_SWEEP}")
    return {key: (values if key[0] in ("frequency", "density") else values[0])
            for key, values in found.items()}


@pytest.fixture(scope="module")
def second_source(tmp_path_factory):
    runs = {}

    def run(name):
        if name not in runs:
            corner = corners.find(name, corners.table_corners())
            folder = tmp_path_factory.mktemp(f"second_source_{name}")
            log = spice.run(second_source_deck(corner, spice.kit_library()), folder, "second_source")
            runs[name] = parse(log)
        return runs[name]

    return run


def noise_density(figures, device, frequency):
    index = NOISE_SWEEP.index(frequency)
    return float(figures[("density", device)][index]) ** 2


def table_noise(device, corner, length, vgs, vds, frequency):
    return (lookup(device, f"flicker_{frequency:g}hz", corner, length, vgs, vds)
            + lookup(device, f"thermal_{frequency:g}hz", corner, length, vgs, vds))


@pytest.mark.parametrize("device", DEVICES)
def test_table_geometry_is_the_drawn_finger(device):
    meta = table_for(device, "tt").meta
    assert meta["width"] == pytest.approx(WIDTH)
    for key in ("ad", "as"):
        assert meta[key] == pytest.approx(OUTER * WIDTH)
    for key in ("pd", "ps"):
        assert meta[key] == pytest.approx(2 * (WIDTH + OUTER))


@pytest.mark.parametrize("corner", [corner["name"] for corner in corners.table_corners()])
@pytest.mark.parametrize("device", DEVICES)
def test_weak_inversion_gm_id_is_one_over_n_ut(device, corner):
    data = table_for(device, corner)
    length, vds = WEAK_INVERSION["L"], WEAK_INVERSION["vds"]
    vgs = data.axes["vgs"]
    current = data.curve("id", length, vds, 0.0)
    gm_id = data.curve("gm_id", length, vds, 0.0)

    # last grid point still within 3% of the gm/ID peak, above the peak
    peak = int(np.argmax(gm_id))
    index = peak
    while index + 1 < len(vgs) and gm_id[index + 1] >= 0.97 * gm_id[peak]:
        index += 1
    assert 0 < index < len(vgs) - 1, f"no weak-inversion point with neighbours at {device} {corner}"
    assert index > peak and current[index] > 10 * current[peak]

    # slope factor from the table's own current
    slope = (math.log(current[index + 1]) - math.log(current[index - 1])) / (vgs[index + 1] - vgs[index - 1])
    n = 1 / (slope * thermal_voltage(corner))

    assert 1.1 < n < 2.0, f"n={n:.3f} of {device} at {corner} is not that of bulk CMOS"
    ratio = gm_id[index] * n * thermal_voltage(corner)
    assert abs(ratio - 1) < SLOPE_TOLERANCE, (
        f"{device} at {corner}, vgs={vgs[index]:.2f}: table gm/ID {gm_id[index]:.3f} S/A, "
        f"1/(n UT) {1 / (n * thermal_voltage(corner)):.3f} S/A with n={n:.3f}")


@pytest.mark.parametrize("corner", SIMULATED_CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_drain_current_against_an_operating_point(device, corner, second_source):
    figures = second_source(corner)
    length, vgs, vds = NOISE[device]
    expected = figures[("current", device)]
    value = lookup(device, "id", corner, length, vgs, vds)
    assert value / expected == pytest.approx(1, abs=CURRENT_TOLERANCE), (
        f"{device} at {corner}: table id {value:.4g} A, operating point {expected:.4g} A")


@pytest.mark.parametrize("corner", SIMULATED_CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_ft_against_unity_current_gain(device, corner, second_source):
    figures = second_source(corner)
    length, vgs, vds = TRANSIT[device]
    expected = figures[("transit", device)]
    value = lookup(device, "ft", corner, length, vgs, vds)
    assert value / expected == pytest.approx(1, abs=TRANSIT_TOLERANCE), (
        f"{device} at {corner}: table fT {value:.4g} Hz, AC run {expected:.4g} Hz")


# The BSIM4 instance's cgg holds the intrinsic charge only, and the overlap
# and fringe capacitances (cgso, cgdo and cf) are about 2.2 fF on the nfet
# finger and 0.6 fF on the pfet finger, so a table without them reads 15%
# and 5% below the AC run.
@pytest.mark.parametrize("corner", SIMULATED_CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_cgg_against_the_gate_current(device, corner, second_source):
    figures = second_source(corner)
    length, vgs, vds = TRANSIT[device]
    expected = figures[("gate", device)]
    value = lookup(device, "cgg", corner, length, vgs, vds)
    assert value / expected == pytest.approx(1, abs=CAPACITANCE_TOLERANCE), (
        f"{device} at {corner}: table cgg {value:.4g} F, AC run at 1 MHz {expected:.4g} F")


@pytest.mark.parametrize("frequency", (2.0, 20.0, 200.0))
@pytest.mark.parametrize("corner", SIMULATED_CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_flicker_against_a_noise_run(device, corner, frequency, second_source):
    figures = second_source(corner)
    length, vgs, vds = NOISE[device]
    expected = noise_density(figures, device, frequency)
    flicker = lookup(device, f"flicker_{frequency:g}hz", corner, length, vgs, vds)
    value = table_noise(device, corner, length, vgs, vds, frequency)

    # the noise run's total holds the channel's white noise as well
    assert flicker > 0.9 * value, f"{device} at {corner}: flicker is not most of the noise at this bias"
    assert value / expected == pytest.approx(1, abs=NOISE_TOLERANCE), (
        f"{device} at {corner}, {frequency:g} Hz: table {value:.4g} A2/Hz, noise run {expected:.4g} A2/Hz")

    # the same check fails on the neighbouring lengths and on the other device
    other = DEVICES[1 - DEVICES.index(device)]
    lengths = list(table_for(device, corner).axes["lengths"])
    index = lengths.index(length)
    neighbours = (float(lengths[index - 1]), float(lengths[index + 1]))
    wrong = [table_noise(device, corner, neighbour, vgs, vds, frequency) for neighbour in neighbours]
    wrong.append(table_noise(other, corner, length, vgs, vds, frequency))
    for misread in wrong:
        assert abs(misread / expected - 1) > NOISE_TOLERANCE


@pytest.mark.parametrize("corner", SIMULATED_CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_thermal_against_a_noise_run(device, corner, second_source):
    figures = second_source(corner)
    length, vgs, vds = NOISE[device]
    expected = noise_density(figures, device, WHITE)
    value = lookup(device, "thermal_20hz", corner, length, vgs, vds)
    assert value / expected == pytest.approx(1, abs=NOISE_TOLERANCE), (
        f"{device} at {corner}: table thermal {value:.4g} A2/Hz, noise run at {WHITE:g} Hz {expected:.4g} A2/Hz")


@pytest.mark.parametrize("device", DEVICES)
def test_thermal_in_strong_inversion_is_4kt_gamma_gm(device):
    data = table_for(device, "tt")
    length, vds = 1.0, 1.5
    gm_id = data.curve("gm_id", length, vds, 0.0)
    index = int(np.argmin(np.abs(gm_id - 5.0)))
    vgs = float(data.axes["vgs"][index])
    thermal = lookup(device, "thermal_20hz", "tt", length, vgs, vds)
    gm = lookup(device, "gm", "tt", length, vgs, vds)
    energy = constants.k * (corners.find("tt", corners.table_corners())["temp"] + 273.15)

    # a sense check only: the kit's nfet reads near 2.1 and its pfet near 1.1
    gamma = thermal / (4 * energy * gm)
    assert 0.5 < gamma < 3.0, f"{device}: gamma {gamma:.3f} at vgs={vgs:.2f}"
