import dataclasses
import math

import pytest

from kisa_gmid import spice
from kisa_gmid.bridge import (Bridge, BridgeError, Thevenin, capacitance_per_g, deck,
                              displacement_per_acceleration, electrode_capacitances, figure,
                              proof_mass_voltage, signal, signal_per_capacitance, signal_per_g,
                              simulate, source_capacitance, thevenin)

TOLERANCE = 0.005
DELTA = 2e-15
LOAD = 1e-12


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return simulate(Bridge(), DELTA, LOAD, tmp_path_factory.mktemp("bridge"))


def test_proof_mass_voltage_matches_the_deck(measured):
    bridge = Bridge()
    assert measured["vpm"] == pytest.approx(proof_mass_voltage(bridge, DELTA), rel=TOLERANCE)
    assert measured["vin"] == pytest.approx(signal(bridge, DELTA), rel=TOLERANCE)
    assert measured["vin"] > 0


def test_the_comparison_rejects_the_review_factor_and_a_swapped_sign(measured):
    # equation (6) read literally, with Cpar as the whole parasitic, is 3.2 times smaller (DR-9)
    bridge = Bridge()
    literal = bridge.bias_voltage * DELTA / (bridge.rest_capacitance + bridge.parasitic_capacitance)
    assert signal(bridge, DELTA) / literal == pytest.approx(3.2, rel=1e-9)
    assert measured["vin"] != pytest.approx(literal, rel=TOLERANCE)
    assert measured["vin"] != pytest.approx(-signal(bridge, DELTA), rel=TOLERANCE)
    assert measured["vpm"] != pytest.approx(-proof_mass_voltage(bridge, DELTA), rel=TOLERANCE)


def test_thevenin_form_with_a_load_across_the_proof_masses_matches_the_deck(measured):
    source = thevenin(Bridge(), DELTA)
    assert source.capacitance == pytest.approx(0.5e-12, rel=1e-12)
    assert 2 * source.source == pytest.approx(measured["vin"], rel=TOLERANCE)
    # Cs = 0.5 pF and 1 pF across: each side sees 2 pF, so a fifth of VIN remains
    assert source.across(LOAD) == pytest.approx(signal(Bridge(), DELTA) / 5, rel=1e-12)
    assert measured["vin_loaded"] == pytest.approx(source.across(LOAD), rel=TOLERANCE)
    assert measured["vin_loaded"] != pytest.approx(source.across(LOAD / 2), rel=TOLERANCE)
    assert measured["vin_loaded"] != pytest.approx(source.across(2 * LOAD), rel=TOLERANCE)


def test_hand_calculation_of_the_plan_table():
    # omega = 2 pi 5 kHz = 31415.9 rad/s, dx/da = 1/omega^2 = 1.01321e-9 s^2
    # dC per g = 90 nF/m x 1.01321e-9 s^2 x 9.80665 m/s^2 = 0.894 fF
    # VIN per g = 4 x 23.3 V x 0.894 fF / 0.5 pF = 166.7 mV
    bridge = Bridge()
    assert displacement_per_acceleration(bridge) == pytest.approx(1.01321e-9, rel=1e-5)
    assert capacitance_per_g(bridge) == pytest.approx(0.8943e-15, rel=1e-4)
    assert source_capacitance(bridge) == pytest.approx(0.5e-12, rel=1e-12)
    assert signal_per_capacitance(bridge) == pytest.approx(1.864e14, rel=1e-12)
    assert signal_per_g(bridge) == pytest.approx(0.1667, rel=1e-3)
    assert signal_per_g(bridge) == pytest.approx(0.167, rel=TOLERANCE)
    assert signal_per_g(bridge) == pytest.approx(signal(bridge, capacitance_per_g(bridge)), rel=1e-12)


def test_plan_table_defaults():
    bridge = Bridge()
    assert (bridge.rest_capacitance, bridge.capacitive_sensitivity, bridge.resonance_frequency,
            bridge.bias_voltage, bridge.parasitic_capacitance) == (100e-15, 90e-9, 5e3, 23.3, 0.3e-12)
    with pytest.raises(dataclasses.FrozenInstanceError):
        bridge.bias_voltage = 10.0


def test_parasitic_capacitance_lowers_the_signal():
    assert signal(Bridge(parasitic_capacitance=0.1e-12), DELTA) == pytest.approx(4 * 23.3 * DELTA / 0.3e-12)
    assert signal(Bridge(parasitic_capacitance=1e-12), DELTA) == pytest.approx(4 * 23.3 * DELTA / 1.2e-12)


def test_opposite_change_gives_opposite_signal():
    bridge = Bridge()
    assert signal(bridge, -DELTA) == -signal(bridge, DELTA)
    assert signal(bridge, 0.0) == 0.0
    assert electrode_capacitances(bridge, DELTA) == pytest.approx((102e-15, 98e-15))


@pytest.mark.parametrize("field", ["rest_capacitance", "capacitive_sensitivity", "resonance_frequency",
                                   "bias_voltage", "parasitic_capacitance"])
@pytest.mark.parametrize("value", [0.0, -1e-15, math.nan, math.inf, "0.3p", None, True])
def test_bad_bridge_values_raise(field, value):
    with pytest.raises(ValueError, match=field.replace("_", " ")):
        Bridge(**{field: value})


def test_change_not_smaller_than_the_rest_capacitance_raises():
    bridge = Bridge()
    assert signal(bridge, 0.999e-13) > 0
    assert signal(bridge, -0.999e-13) < 0
    for delta in (1e-13, -1e-13, 1.001e-13, math.nan, "2f", None):
        with pytest.raises(BridgeError):
            signal(bridge, delta)
        with pytest.raises(BridgeError):
            electrode_capacitances(bridge, delta)
    with pytest.raises(BridgeError):
        deck(bridge, 1e-13, LOAD)


def test_bad_loads_raise():
    source = Thevenin(source=0.1, capacitance=0.5e-12)
    assert source.across(0.0) == pytest.approx(0.2)
    for load in (-1e-15, math.nan, math.inf, "1p"):
        with pytest.raises(BridgeError, match="load"):
            source.across(load)
    for load in (0.0, -1e-12, math.inf):
        with pytest.raises(BridgeError, match="load"):
            deck(Bridge(), DELTA, load)


def test_deck_takes_every_parameter_once():
    text = deck(Bridge(parasitic_capacitance=1e-12, bias_voltage=10.0), -DELTA, 2e-12)
    for line in (".param rest=1e-13", ".param delta=-2e-15", ".param parasitic=1e-12",
                 ".param bias=10.0", ".param load=2e-12"):
        assert line in text.splitlines()
    assert text.splitlines()[0].startswith("capacitive bridge")

    plain = deck(Bridge(), DELTA, LOAD)
    with pytest.raises(BridgeError, match="0 lines '.param parasitic"):
        deck(Bridge(), DELTA, LOAD, plain.replace(".param parasitic=", ".param par="))
    with pytest.raises(BridgeError, match="2 lines '.param bias"):
        deck(Bridge(), DELTA, LOAD, plain + ".param bias=1\n")


def test_a_missing_or_garbled_figure_fails():
    assert figure("vin = 0.166642\n", "vin") == 0.166642
    with pytest.raises(spice.SpiceError, match="0 lines 'vpm"):
        figure("vin = 0.166642\n", "vpm")
    with pytest.raises(spice.SpiceError, match="not a number"):
        figure("vin = 0.1666x\n", "vin")
    with pytest.raises(spice.SpiceError, match="2 lines 'vin"):
        figure("vin = 0.1\nvin = 0.2\n", "vin")
