import math
import re
from pathlib import Path

import pytest
from scipy import constants

from kisa_gmid import spice

ROOT = Path(__file__).resolve().parent.parent
INJECTOR = ROOT / "benches" / "noise_injector.sp"
TEMPERATURE = 27.0
KT = constants.k * (TEMPERATURE + 273.15)
CAPACITANCE = 1e-12
CONDUCTANCE = 1e-12
POLE = CONDUCTANCE / (2 * math.pi * CAPACITANCE)
LOW = 1e-4
HIGH = 1e3
TOLERANCE = 0.03


def figure(log, name):
    found = re.findall(rf"^figure {re.escape(name)} (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise spice.SpiceError(f"the log has {len(found)} lines 'figure {name}', not one")
    return spice.number(found[0])


def band_fraction(low, high, pole):
    return 2 / math.pi * (math.atan(high / pole) - math.atan(low / pole))


def noise_deck(load, injector_g=None, altered_g=None):
    lines = ["noise of a capacitor in parallel with a conductance",
             f".include {INJECTOR}",
             f".temp {TEMPERATURE}",
             f"c_node node 0 {CAPACITANCE}",
             load,
             "i_probe 0 node dc 0 ac 1"]
    if injector_g is not None:
        lines.append(f"x_injector node 0 noise_injector g={injector_g}")
    lines += [".control",
              "set num_threads=1"]
    if altered_g is not None:
        # as benches/noise.sp sets each injector once the operating point is known
        lines += ["op", f"alter @r.x_injector.r_noise[resistance] = 1/{altered_g}"]
    lines += [f"noise v(node) i_probe dec 20 {LOW} {HIGH}",
              "setplot noise1",
              "let low_frequency = frequency[0]",
              "let low_density = onoise_spectrum[0]^2",
              'echo "figure low_frequency $&low_frequency"',
              'echo "figure low_density $&low_density"',
              "setplot noise2",
              "let total = onoise_total^2",
              'echo "figure total $&total"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


NOISELESS = f"r_load node 0 {1 / CONDUCTANCE} noisy=0"
NOISY = f"r_load node 0 {1 / CONDUCTANCE}"
CASES = {
    "injector": (NOISELESS, CONDUCTANCE, None),
    "injector_four_times": (NOISELESS, 4 * CONDUCTANCE, None),
    "injector_altered": (NOISELESS, CONDUCTANCE / 1000, CONDUCTANCE),
    "noiseless_alone": (NOISELESS, None, None),
    "noisy_resistor": (NOISY, None, None),
}


@pytest.fixture(scope="module")
def noise(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_injector")
    results = {}
    for name, (load, injector_g, altered_g) in CASES.items():
        log = spice.run(noise_deck(load, injector_g, altered_g), folder / name, name)
        results[name] = {key: figure(log, key) for key in ("low_frequency", "low_density", "total")}
    return results


def test_injector_gives_kt_over_c_in_the_band(noise):
    expected = KT / CAPACITANCE * band_fraction(LOW, HIGH, POLE)
    assert band_fraction(LOW, HIGH, POLE) > 0.99
    assert math.sqrt(KT / CAPACITANCE) == pytest.approx(64.3e-6, rel=0.01)
    assert noise["injector"]["total"] == pytest.approx(expected, rel=TOLERANCE)


def test_injector_density_at_low_frequency_is_4kt_g(noise):
    frequency = noise["injector"]["low_frequency"]
    assert frequency == pytest.approx(LOW, rel=1e-6)
    expected = 4 * KT * CONDUCTANCE / CONDUCTANCE ** 2 / (1 + (frequency / POLE) ** 2)
    assert noise["injector"]["low_density"] == pytest.approx(expected, rel=TOLERANCE)


def test_four_times_the_injector_gives_four_times_the_density(noise):
    ratio = noise["injector_four_times"]["low_density"] / noise["injector"]["low_density"]
    assert ratio == pytest.approx(4, rel=TOLERANCE)
    expected = 4 * KT / CAPACITANCE * band_fraction(LOW, HIGH, POLE)
    assert noise["injector_four_times"]["total"] == pytest.approx(expected, rel=TOLERANCE)


def test_an_injector_set_by_alter_after_the_operating_point_gives_kt_over_c(noise):
    expected = KT / CAPACITANCE * band_fraction(LOW, HIGH, POLE)
    assert noise["injector_altered"]["total"] == pytest.approx(expected, rel=TOLERANCE)
    for key in ("low_density", "total"):
        assert noise["injector_altered"][key] == pytest.approx(noise["injector"][key], rel=1e-3)


def test_noiseless_conductance_is_noiseless(noise):
    assert noise["noiseless_alone"]["total"] < 1e-6 * noise["injector"]["total"]
    assert noise["noiseless_alone"]["low_density"] < 1e-6 * noise["injector"]["low_density"]


def test_injector_matches_a_noisy_resistor(noise):
    for key in ("low_density", "total"):
        assert noise["injector"][key] == pytest.approx(noise["noisy_resistor"][key], rel=1e-3)


def dc_deck(load):
    return "\n".join([
        "DC current drawn by the injector with its node at 0.72 V",
        f".include {INJECTOR}",
        "v_node node 0 dc 0.72",
        load,
        ".control",
        "set num_threads=1",
        "op",
        "let at_bias = i(v_node)",
        'echo "figure current $&at_bias"',
        "dc v_node 0.62 0.82 0.2",
        "let slope = (i(v_node)[1] - i(v_node)[0]) / 0.2",
        'echo "figure conductance $&slope"',
        ".endc",
        ".end"]) + "\n"


def test_injector_draws_no_dc_current_and_adds_no_conductance(tmp_path):
    # a large g, so that a leak through the injector would stand out
    g = 1e-3
    log = spice.run(dc_deck(f"x_injector node 0 noise_injector g={g}"), tmp_path / "injector", "injector")
    assert abs(figure(log, "current")) < 1e-12 * g * 0.72
    assert abs(figure(log, "conductance")) < 1e-12 * g

    log = spice.run(dc_deck(f"r_plain node 0 {1 / g}"), tmp_path / "resistor", "resistor")
    assert abs(figure(log, "current")) == pytest.approx(g * 0.72, rel=1e-6)
    assert abs(figure(log, "conductance")) == pytest.approx(g, rel=1e-6)


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="0 lines"):
        figure("figure total 1e-9\n", "low_density")
    with pytest.raises(spice.SpiceError, match="not a number"):
        figure("figure total 1.2e-9x\n", "total")
    with pytest.raises(spice.SpiceError, match="2 lines"):
        figure("figure total 1e-9\nfigure total 2e-9\n", "total")
