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
THRESHOLD = {"nfet_01v8": (1.0, 0.6, 0.05), "pfet_01v8": (1.0, 1.0, 0.05)}
SATURATION = {"nfet_01v8": (4.0, 0.86, 0.4), "pfet_01v8": (4.0, 1.3, 0.4)}
WEAK_SATURATION = {"nfet_01v8": (1.0, 0.3, 0.4), "pfet_01v8": (1.0, 0.5, 0.4)}

# cgd, cgs and cdd at about half the saturation voltage, where the channel's
# own cgd and cgs are both large and unequal, so that a swapped sign or edge
# of either shows. In saturation the channel's cgd all but vanishes.
CAPACITANCE = {"nfet_01v8": (0.5, 1.0, 0.2), "pfet_01v8": (0.5, 1.4, 0.2)}

SIMULATED_CORNERS = ("tt", "ss_cold", "ff_hot")

# At 200 MHz the flicker noise of these biases has fallen to about 2% of
# the channel's white noise. A decade higher the noise of the drain and
# body resistances reaches the drain through the junction capacitances and
# adds 10% for the pfet.
NOISE_SWEEP = (2.0, 20.0, 200.0, 2e3, 2e4, 2e5, 2e6, 2e7, 2e8)
WHITE = 2e8

# gds and gmb at the fT bias, gmb at a reverse bias of the body and again
# with the body forward by as much
STEP = 0.005
BODY = 0.25

# constant-current threshold of 100 nA W/L, at vsb 0 and 0.5 V
CRITERION = 100e-9
THRESHOLD_BODY = 0.5
GATE_SWEEP = (0.3, 1.3)
GATE_STEP = 0.01

# drain step about zero for the channel conductance
LINEAR_STEP = 0.001

# The kit's ss corner raises vth0 of nfet_01v8 by 15 mV and the magnitude
# of vth0 of pfet_01v8 by 10 mV, and ff lowers them by as much; the delvto
# line of each subcircuit scales the step with the geometry.
CORNER_SHIFT = {"nfet_01v8": {"ss": 0.015, "ff": -0.015}, "pfet_01v8": {"ss": 0.01, "ff": -0.01}}
CORNER_LENGTH = 4.0

SCALARS = ("current", "transit", "gate", "reverse", "saturation", "gate_drain", "drain", "gate_source")
SWEEPS = ("output", "body", "forward", "threshold", "body_threshold", "linear")
KINDS = SCALARS + SWEEPS + ("frequency", "density")

CURRENT_TOLERANCE = 0.01
CAPACITANCE_TOLERANCE = 0.03
SLOPE_TOLERANCE = 0.02
TRANSIT_TOLERANCE = 0.15
NOISE_TOLERANCE = 0.05
THRESHOLD_TOLERANCE = 0.05
BODY_EFFECT_TOLERANCE = 0.1
CORNER_TOLERANCE = 0.05
SATURATION_TOLERANCE = 0.1


def table_for(device, corner):
    path = table.path_for(FOLDER, device, corner)
    if not path.is_file():
        pytest.fail(f"no table at {path}; build the tables with 'kisa-gmid tables' before the tests")
    return table.load(device, corner, FOLDER)


def lookup(device, quantity, corner, length, vgs, vds, vsb=0.0):
    table_for(device, corner)
    return table.lookup(device, quantity, corner=corner, L=length, vgs=vgs, vds=vds, vsb=vsb,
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


def source_voltage(device):
    return 0.0 if device == "nfet_01v8" else SUPPLY


def body_voltage(device, vsb):
    """The body of a device with its source at source_voltage, vsb of reverse bias."""
    return 0.0 - vsb if device == "nfet_01v8" else SUPPLY + vsb


def geometry(length):
    area = round(OUTER * WIDTH, 6)
    perimeter = round(2 * (WIDTH + OUTER), 6)
    return f"w={WIDTH:g} l={length:g} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def instance(device, name, length, gate, drain, source, bulk, drain_ac=False):
    return [
        f"vd_{name} d_{name} 0 dc {drain:g}" + (" ac 1" if drain_ac else ""),
        f"vg_{name} g_{name} 0 dc {gate:g}",
        f"x_{name} d_{name} g_{name} {source} {bulk} sky130_fd_pr__{device} {geometry(length)}",
    ]


def sweep(kind, device, name, terminal, centre, step):
    """A DC sweep of the drain or body source of one instance over three
    points, printed as the change of the terminal's voltage and of the
    current into the drain from the middle point.

    echo prints six digits, so the currents themselves would give the slope
    of a 40 uA drain current over 10 mV to 0.3% only. Their changes keep all
    six digits.
    """
    return [
        f"dc v{terminal}_{name} {centre - step:.6g} {centre + step:.6g} {step:.6g}",
        f"let voltage_{name} = v({terminal}_{name}) - v({terminal}_{name})[1]",
        f"let current_{name} = i(vd_{name})[1] - i(vd_{name})",
        f"echo {kind} {device} $&voltage_{name} $&current_{name}",
    ]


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

        # drain swept, then body at a reverse bias and forward by as much
        length, vgs, vds = TRANSIT[device]
        gate, drain, source, bulk = terminals(device, vgs, vds)
        lines += instance(device, f"output_{device}", length, gate, drain, source, bulk)
        for check, vsb in (("body", BODY), ("forward", -BODY)):
            name = f"{check}_{device}"
            lines += instance(device, name, length, gate, drain, source, f"b_{name}")
            lines.append(f"vb_{name} b_{name} 0 dc {body_voltage(device, vsb):g}")

        # drain driven, then source driven with the bulk held apart
        length, vgs, vds = CAPACITANCE[device]
        gate, drain, source, bulk = terminals(device, vgs, vds)
        lines += instance(device, f"drain_{device}", length, gate, drain, source, bulk, drain_ac=True)
        name = f"source_{device}"
        lines += instance(device, name, length, gate, drain, f"s_{name}", bulk)
        lines.append(f"vs_{name} s_{name} 0 dc {source_voltage(device):g} ac 1")

        length, vgs, vds = THRESHOLD[device]
        gate, drain, source, bulk = terminals(device, vgs, vds)
        for check, vsb in (("threshold", 0.0), ("body_threshold", THRESHOLD_BODY)):
            name = f"{check}_{device}"
            lines += instance(device, name, length, gate, drain, source, f"b_{name}")
            lines.append(f"vb_{name} b_{name} 0 dc {body_voltage(device, vsb):g}")

        length, vgs, vds = SATURATION[device]
        gate, drain, source, bulk = terminals(device, vgs, vds)
        lines += instance(device, f"saturation_{device}", length, gate, drain, source, bulk)

    lines += [".control", "set num_threads=1", "op"]
    for device in DEVICES:
        lines += [f"let current_{device} = abs(i(vd_noise_{device}))",
                  f"echo current {device} $&current_{device}"]
        for kind, name in (("reverse", f"body_{device}"), ("saturation", f"saturation_{device}")):
            lines += [f"let {kind}_{device} = abs(i(vd_{name}))",
                      f"echo {kind} {device} $&{kind}_{device}"]

    for device in DEVICES:
        length, vgs, vds = TRANSIT[device]
        gate, drain, source, bulk = terminals(device, vgs, vds)
        lines += sweep("output", device, f"output_{device}", "d", drain, STEP)
        for check, vsb in (("body", BODY), ("forward", -BODY)):
            lines += sweep(check, device, f"{check}_{device}", "b", body_voltage(device, vsb), STEP)
        low, high = sorted(terminals(device, value, 0.0)[0] for value in GATE_SWEEP)
        for check in ("threshold", "body_threshold"):
            name = f"{check}_{device}"
            lines += [
                f"dc vg_{name} {low:.6g} {high:.6g} {GATE_STEP:g}",
                f"let voltage_{name} = v(g_{name})",
                f"let current_{name} = abs(i(vd_{name}))",
                f"echo {check} {device} $&voltage_{name} $&current_{name}",
            ]
        lines += sweep("linear", device, f"saturation_{device}", "d", source_voltage(device), LINEAR_STEP)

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

        # A source's current flows in at its positive node, so i(vg) is minus
        # the current into the gate: cgd = -dQg/dVd = imag(i(vg)) / (2 pi f)
        # per volt on the drain, and cdd = -imag(i(vd)) / (2 pi f).
        for kind, current in (("gate_drain", f"i(vg_drain_{device})"),
                              ("drain", f"-i(vd_drain_{device})"),
                              ("gate_source", f"i(vg_source_{device})")):
            lines += [
                f"let {kind}_{device} = imag({current}) / (2 * pi * real(frequency))",
                f"let {kind}_{device} = {kind}_{device}[0]",
                f"echo {kind} {device} $&{kind}_{device}",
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
    figures = {}
    for (kind, device), values in found.items():
        if kind in SCALARS:
            if len(values) != 1:
                raise spice.SpiceError(f"the second-source run printed {len(values)} values of {kind} "
                                       f"for {device}, not one")
            figures[(kind, device)] = float(values[0])
        elif kind in SWEEPS:
            if len(values) % 2 or len(values) < 6:
                raise spice.SpiceError(f"the {kind} sweep of {device} printed {len(values)} values, "
                                       "not voltages and currents of three points or more")
            half = len(values) // 2
            figures[(kind, device)] = (values[:half], values[half:])
        else:
            figures[(kind, device)] = values
    return figures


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


def slope(figures, kind, device, step):
    """Slope of the drain current over a three-point sweep of one terminal."""
    voltage, current = figures[(kind, device)]
    if len(voltage) != 3 or not np.allclose(voltage, (-step, 0.0, step), rtol=0, atol=1e-3 * step):
        raise spice.SpiceError(f"the {kind} sweep of {device} ran at {voltage} V from its bias, "
                               f"not -{step:g}, 0 and {step:g} V")
    return float(np.polyfit(voltage, current, 1)[0])


def threshold_voltage(figures, kind, device, current):
    """Gate-source voltage at which a gate sweep's drain current first reaches
    a current, interpolated in the logarithm of the current."""
    gate, drain = figures[(kind, device)]
    points = round((GATE_SWEEP[1] - GATE_SWEEP[0]) / GATE_STEP) + 1
    if len(gate) != points:
        raise spice.SpiceError(f"the {kind} sweep of {device} has {len(gate)} points, not {points}")
    vgs = np.abs(gate - source_voltage(device))
    order = np.argsort(vgs)
    vgs, drain = vgs[order], drain[order]
    above = np.nonzero(drain >= current)[0]
    if len(above) == 0 or above[0] == 0:
        raise spice.SpiceError(f"the {kind} sweep of {device} does not cross {current:.3g} A")
    upper = above[0]
    lower = upper - 1
    weight = math.log(current / drain[lower]) / math.log(drain[upper] / drain[lower])
    return float(vgs[lower] + weight * (vgs[upper] - vgs[lower]))


def corner_shift(device, length):
    """vth of the ss corner above that of ff at the same temperature, from
    the delvto line of the kit's subcircuit of each device."""
    shift = CORNER_SHIFT[device]["ss"] - CORNER_SHIFT[device]["ff"]
    if device == "nfet_01v8":
        return shift * ((0.008 * 8 / length + 0.992) * (0.035 * 7 / WIDTH + 0.965)
                        * (0.001 * 56 / (WIDTH * length) + 0.999))
    return shift * ((0.0230 * 8 / length + 0.9770) * (0.028 * 7 / WIDTH + 0.972)
                    * (0.0005 * 56 / (WIDTH * length) + 0.9995))


def printed_log(**changes):
    """A log with every figure of a second-source run, some lines changed."""
    lines = []
    for device in DEVICES:
        for kind in KINDS:
            if kind in SCALARS:
                values = "1e-06"
            elif kind == "frequency":
                values = " ".join(f"{frequency:g}" for frequency in NOISE_SWEEP)
            elif kind == "density":
                values = " ".join("1e-12" for _ in NOISE_SWEEP)
            else:
                values = "-0.005 0 0.005 -1e-09 0 1e-09"
            lines.append(f"{kind} {device} {changes.get(kind, values)}")
    return "\n".join(lines) + "\n"


def test_a_whole_log_parses():
    figures = parse(printed_log())
    assert figures[("reverse", "pfet_01v8")] == pytest.approx(1e-6)
    assert slope(figures, "body", "nfet_01v8", STEP) == pytest.approx(2e-7)


@pytest.mark.parametrize("changes, reason", [
    ({"output": "-0.005 0 0.005 -1e-09 0"}, "printed 5 values"),
    ({"gate_drain": "1e-15 2e-15"}, "2 values of gate_drain"),
    ({"forward": "-0.005 0 nan -1e-09 0 1e-09"}, "not a finite number"),
])
def test_a_garbled_log_fails(changes, reason):
    with pytest.raises(spice.SpiceError, match=reason):
        parse(printed_log(**changes))


def test_a_missing_figure_fails():
    log = "\n".join(line for line in printed_log().splitlines() if not line.startswith("linear pfet"))
    with pytest.raises(spice.SpiceError, match="no linear for pfet_01v8"):
        parse(log)


def test_a_sweep_at_other_steps_fails():
    figures = {("output", "nfet_01v8"): (np.array([-0.01, 0.0, 0.01]), np.array([-1e-9, 0.0, 1e-9]))}
    with pytest.raises(spice.SpiceError, match="not -0.005, 0 and 0.005 V"):
        slope(figures, "output", "nfet_01v8", STEP)


@pytest.mark.parametrize("device", DEVICES)
def test_threshold_voltage_of_an_exponential_current(device):
    # the pfet's gate sweep runs up while its vgs runs down
    vgs = np.linspace(GATE_SWEEP[0], GATE_SWEEP[1], round((GATE_SWEEP[1] - GATE_SWEEP[0]) / GATE_STEP) + 1)
    gate = np.array([terminals(device, value, 0.0)[0] for value in vgs])
    order = np.argsort(gate)
    current = 1e-9 * np.exp((vgs - 0.5) / 0.04)
    figures = {("threshold", device): (gate[order], current[order])}
    expected = 0.5 + 0.04 * math.log(450e-9 / 1e-9)
    assert threshold_voltage(figures, "threshold", device, 450e-9) == pytest.approx(expected, abs=1e-9)

    for criterion in (1e-15, 1.0):
        with pytest.raises(spice.SpiceError, match="does not cross"):
            threshold_voltage(figures, "threshold", device, criterion)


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


# The table holds the conductances of the channel between its inner nodes,
# and the sweep sees them through the source resistance of the kit's
# subcircuit (rsh nrs, 14 ohm for the nfet finger and 49 ohm for the pfet
# finger), which lowers them by (gm + gmb) Rs, 0.2% to 1% at this bias.
@pytest.mark.parametrize("corner", SIMULATED_CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_gds_against_a_drain_sweep(device, corner, second_source):
    figures = second_source(corner)
    length, vgs, vds = TRANSIT[device]
    expected = slope(figures, "output", device, STEP)
    value = lookup(device, "gds", corner, length, vgs, vds)
    assert value / expected == pytest.approx(1, abs=SLOPE_TOLERANCE), (
        f"{device} at {corner}: table gds {value:.4g} S, drain sweep {expected:.4g} S")


@pytest.mark.parametrize("corner", SIMULATED_CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_gmb_against_a_body_sweep(device, corner, second_source):
    figures = second_source(corner)
    length, vgs, vds = TRANSIT[device]

    # the table's vsb is a reverse bias of the body
    current = lookup(device, "id", corner, length, vgs, vds, vsb=BODY)
    reverse = figures[("reverse", device)]
    assert current / reverse == pytest.approx(1, abs=CURRENT_TOLERANCE), (
        f"{device} at {corner}: table id {current:.4g} A at vsb={BODY:g}, operating point {reverse:.4g} A")

    expected = slope(figures, "body", device, STEP)
    assert expected > 0, f"{device} at {corner}: the body sweep gives gmb of {expected:.4g} S, not a positive one"
    value = lookup(device, "gmb", corner, length, vgs, vds, vsb=BODY)
    assert value / expected == pytest.approx(1, abs=SLOPE_TOLERANCE), (
        f"{device} at {corner}: table gmb {value:.4g} S at vsb={BODY:g}, body sweep {expected:.4g} S")

    # the same check fails with the body driven forward by as much
    forward = slope(figures, "forward", device, STEP)
    assert abs(value / forward - 1) > SLOPE_TOLERANCE


# The AC run sees the capacitances through the same source and drain
# resistances, which move them by up to 1% at this bias.
@pytest.mark.parametrize("corner", SIMULATED_CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_cgd_against_the_gate_current_of_a_driven_drain(device, corner, second_source):
    figures = second_source(corner)
    length, vgs, vds = CAPACITANCE[device]
    expected = figures[("gate_drain", device)]
    value = lookup(device, "cgd", corner, length, vgs, vds)
    assert value / expected == pytest.approx(1, abs=CAPACITANCE_TOLERANCE), (
        f"{device} at {corner}: table cgd {value:.4g} F, AC run at 1 MHz {expected:.4g} F")

    # the same check fails on the other edge
    other = lookup(device, "cgs", corner, length, vgs, vds)
    assert abs(other / expected - 1) > CAPACITANCE_TOLERANCE


@pytest.mark.parametrize("corner", SIMULATED_CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_cgs_against_the_gate_current_of_a_driven_source(device, corner, second_source):
    figures = second_source(corner)
    length, vgs, vds = CAPACITANCE[device]
    expected = figures[("gate_source", device)]
    value = lookup(device, "cgs", corner, length, vgs, vds)
    assert value / expected == pytest.approx(1, abs=CAPACITANCE_TOLERANCE), (
        f"{device} at {corner}: table cgs {value:.4g} F, AC run at 1 MHz {expected:.4g} F")

    other = lookup(device, "cgd", corner, length, vgs, vds)
    assert abs(other / expected - 1) > CAPACITANCE_TOLERANCE


@pytest.mark.parametrize("corner", SIMULATED_CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_cdd_against_the_drain_current_of_a_driven_drain(device, corner, second_source):
    figures = second_source(corner)
    length, vgs, vds = CAPACITANCE[device]
    expected = figures[("drain", device)]
    value = lookup(device, "cdd", corner, length, vgs, vds)
    assert value / expected == pytest.approx(1, abs=CAPACITANCE_TOLERANCE), (
        f"{device} at {corner}: table cdd {value:.4g} F, AC run at 1 MHz {expected:.4g} F")

    # the gate-drain edge alone falls far short of it
    other = lookup(device, "cgd", corner, length, vgs, vds)
    assert abs(other / expected - 1) > CAPACITANCE_TOLERANCE


# The model's vth is not defined by a current. At 100 nA W/L and 50 mV on
# the drain the kit's devices cross 1 mV to 40 mV below it.
@pytest.mark.parametrize("corner", SIMULATED_CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_vth_near_a_constant_current_threshold(device, corner, second_source):
    figures = second_source(corner)
    length, vgs, vds = THRESHOLD[device]
    expected = threshold_voltage(figures, "threshold", device, CRITERION * WIDTH / length)
    value = lookup(device, "vth", corner, length, vgs, vds)
    assert abs(value - expected) < THRESHOLD_TOLERANCE, (
        f"{device} at {corner}: table vth {value:.4f} V, gate sweep at {CRITERION * WIDTH / length:.3g} A "
        f"{expected:.4f} V")


# At a constant current the slope factor moves with vsb as well, so the
# crossing moves up to 6% more or less than vth.
@pytest.mark.parametrize("corner", SIMULATED_CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_body_effect_of_vth_against_a_constant_current_shift(device, corner, second_source):
    figures = second_source(corner)
    length, vgs, vds = THRESHOLD[device]
    criterion = CRITERION * WIDTH / length
    expected = (threshold_voltage(figures, "body_threshold", device, criterion)
                - threshold_voltage(figures, "threshold", device, criterion))
    value = (lookup(device, "vth", corner, length, vgs, vds, vsb=THRESHOLD_BODY)
             - lookup(device, "vth", corner, length, vgs, vds))
    assert value > 0, f"{device} at {corner}: vth falls by {-value:.4f} V under {THRESHOLD_BODY:g} V of reverse bias"
    assert value / expected == pytest.approx(1, abs=BODY_EFFECT_TOLERANCE), (
        f"{device} at {corner}: table vth rises {value:.4f} V from vsb 0 to {THRESHOLD_BODY:g} V, "
        f"gate sweeps {expected:.4f} V")


# At L = 4 um the poly and active widths that the corners also move shift
# vth by under 3% of the delvto step; at 0.5 um they add up to 17%.
@pytest.mark.parametrize("temperature", ("cold", "hot"))
@pytest.mark.parametrize("device", DEVICES)
def test_vth_of_ss_above_ff_by_the_kit_shift(device, temperature):
    vgs, vds = THRESHOLD[device][1:]
    slow = lookup(device, "vth", f"ss_{temperature}", CORNER_LENGTH, vgs, vds)
    fast = lookup(device, "vth", f"ff_{temperature}", CORNER_LENGTH, vgs, vds)
    expected = corner_shift(device, CORNER_LENGTH)
    assert slow > fast, f"{device}: vth at ss_{temperature} {slow:.4f} V is not above ff_{temperature} {fast:.4f} V"
    assert (slow - fast) / expected == pytest.approx(1, abs=CORNER_TOLERANCE), (
        f"{device} at {temperature}: ss above ff by {slow - fast:.4f} V, kit delvto {expected:.4f} V")


# As the gate drive vanishes BSIM4 takes vdsat to 2 UT / Abulk, and Abulk of
# a bulk device lies between 1 and 1.6.
@pytest.mark.parametrize("corner", [corner["name"] for corner in corners.table_corners()])
@pytest.mark.parametrize("device", DEVICES)
def test_vdsat_in_weak_inversion_is_two_ut_over_abulk(device, corner):
    length, vgs, vds = WEAK_SATURATION[device]
    data = table_for(device, corner)
    gm_id = lookup(device, "gm_id", corner, length, vgs, vds)
    peak = float(np.max(data.curve("gm_id", length, vds, 0.0)))
    assert gm_id > 0.9 * peak, f"{device} at {corner}: vgs={vgs:g} is not in weak inversion"

    value = lookup(device, "vdsat", corner, length, vgs, vds) / thermal_voltage(corner)
    assert 2 / 1.6 < value < 2 / 1.0, f"{device} at {corner}: table vdsat {value:.3f} UT"


# In the square law the channel conductance at zero drain voltage is
# beta Vov and the saturated current beta Vov^2 / (2 n), so vdsat = Vov / n
# = 2 Idsat / gds0 without vth or n. The current at 0.4 V holds some
# channel-length modulation and BSIM4 adds 2 UT to the gate drive, and the
# table reads 2% to 7% below.
@pytest.mark.parametrize("corner", SIMULATED_CORNERS)
@pytest.mark.parametrize("device", DEVICES)
def test_vdsat_in_strong_inversion_against_the_channel_conductance(device, corner, second_source):
    figures = second_source(corner)
    length, vgs, vds = SATURATION[device]
    conductance = slope(figures, "linear", device, LINEAR_STEP)
    expected = 2 * figures[("saturation", device)] / conductance
    value = lookup(device, "vdsat", corner, length, vgs, vds)
    assert value < vds, f"{device} at {corner}: vdsat {value:.4f} V, not saturated at vds={vds:g} V"
    assert value / expected == pytest.approx(1, abs=SATURATION_TOLERANCE), (
        f"{device} at {corner}: table vdsat {value:.4f} V, 2 Idsat / gds0 {expected:.4f} V")

    # the same check fails on vth
    threshold = lookup(device, "vth", corner, length, vgs, vds)
    assert abs(threshold / expected - 1) > SATURATION_TOLERANCE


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
