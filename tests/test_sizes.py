import copy
import re
import json

import pytest

from kisa_gmid import sizes
from kisa_gmid.layout import build

NOMINAL = "tests/cases/lna.nominal.json"


@pytest.fixture
def nominal():
    return sizes.load(NOMINAL)


def test_nominal_sizes_load(nominal):
    assert nominal["input_pair"]["fingers"] == 40
    assert nominal["cap_array"]["cin_units"] == 40
    assert nominal["pseudores"]["elements"] == 2
    assert nominal["input_res"] == {"device": "pfet_01v8", "w": 0.42, "l": 4.0, "elements": 4}


@pytest.mark.parametrize("block", ["input_pair", "pseudores", "input_res"])
def test_unknown_device_is_refused_with_the_known_names(nominal, block):
    bad = copy.deepcopy(nominal)
    bad[block]["device"] = "nokit"
    with pytest.raises(sizes.SizesError, match=f"{block}.device 'nokit'.*known: nfet_01v8, pfet_01v8"):
        sizes.check(bad)


@pytest.mark.parametrize("block, field, value", [
    ("input_pair", "w", 0.0),
    ("input_pair", "l", -0.5),
    ("cap_array", "unit_ff", 0),
    ("cap_array", "cin_units", -40),
    ("pseudores", "elements", 0),
    ("pseudores", "w", -0.42),
    ("input_res", "elements", 0),
    ("input_res", "l", 0.0),
])
def test_zero_or_negative_size_is_refused(nominal, block, field, value):
    bad = copy.deepcopy(nominal)
    bad[block][field] = value
    with pytest.raises(sizes.SizesError, match="must be positive"):
        sizes.check(bad)


@pytest.mark.parametrize("block", ["pseudores", "input_res"])
def test_finger_width_just_below_the_minimum(nominal, block):
    bad = copy.deepcopy(nominal)
    bad[block]["w"] = 0.419
    with pytest.raises(sizes.SizesError, match=f"{block} finger width 0.419 um is below 0.42"):
        sizes.check(bad)
    good = copy.deepcopy(nominal)
    good[block]["w"] = 0.42
    sizes.check(good)


def test_length_just_below_the_minimum(nominal):
    bad = copy.deepcopy(nominal)
    bad["input_pair"]["l"] = 0.149
    with pytest.raises(sizes.SizesError, match="below 0.15"):
        sizes.check(bad)


def test_fractional_count_and_text_are_refused(nominal):
    bad = copy.deepcopy(nominal)
    bad["input_pair"]["fingers"] = 40.5
    with pytest.raises(sizes.SizesError, match="whole number"):
        sizes.check(bad)
    bad = copy.deepcopy(nominal)
    bad["input_pair"]["w"] = "180"
    with pytest.raises(sizes.SizesError, match="must be a number"):
        sizes.check(bad)


def test_missing_block_and_field(nominal):
    bad = copy.deepcopy(nominal)
    del bad["pseudores"]
    with pytest.raises(sizes.SizesError, match="no 'pseudores' block"):
        sizes.check(bad)
    bad = copy.deepcopy(nominal)
    del bad["cap_array"]["cf_units"]
    with pytest.raises(sizes.SizesError, match="cap_array.cf_units is missing"):
        sizes.check(bad)
    bad = copy.deepcopy(nominal)
    del bad["input_res"]
    with pytest.raises(sizes.SizesError, match="no 'input_res' block"):
        sizes.check(bad)
    bad = copy.deepcopy(nominal)
    bad["input_res"]["fingers"] = 2
    with pytest.raises(sizes.SizesError, match="input_res has unknown fields fingers"):
        sizes.check(bad)


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(sizes.SizesError, match="no sizes file"):
        sizes.load(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"input_pair": {"device": "pfet_01v8", ')
    with pytest.raises(sizes.SizesError, match="not valid JSON"):
        sizes.load(garbled)


@pytest.mark.parametrize("change", [
    ("input_pair", "device", "nokit"),
    ("input_pair", "w", -180.0),
    ("cap_array", "unit_ff", 0.0),
    ("input_res", "elements", 3),
    ("pseudores", "elements", 5),
])
def test_layout_build_writes_nothing_on_bad_sizes(nominal, tmp_path, change, capsys):
    block, field, value = change
    bad = copy.deepcopy(nominal)
    bad[block][field] = value
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(bad))
    out = tmp_path / "gds"
    assert build.main(["--sizes", str(path), "--out", str(out)]) == 2
    assert "error:" in capsys.readouterr().err
    assert not out.exists()


AMPLIFIER = "tests/cases/lna_sizes_provisional.json"
DESIGN = "design/lna.sizes.json"


@pytest.fixture
def amplifier():
    return sizes.load(AMPLIFIER)


def test_amplifier_sizes_load(amplifier, nominal):
    assert amplifier["nunit"]["series"] == 8
    assert amplifier["ota"]["ncascode"] == {"device": "nfet_01v8", "w": 4.0, "l": 0.5, "m": 1}
    assert amplifier["prbias"] == {"replica": {"device": "pfet_01v8", "w": 0.42, "l": 4.0, "m": 4},
                                   "leak": {"device": "nfet_01v8", "w": 0.42, "l": 4.0, "m": 3},
                                   "sense_replica": {"device": "pfet_01v8", "w": 0.42, "l": 4.0, "m": 1},
                                   "sense_leak": {"device": "nfet_01v8", "w": 0.42, "l": 4.0, "m": 8}}
    assert not sizes.has_amplifier(nominal)
    assert sizes.has_amplifier(amplifier)


def test_sizing_output_loads_with_the_same_generator(amplifier):
    design = sizes.load(DESIGN)
    assert design["prbias"] == amplifier["prbias"]
    assert (design["bias"]["sink_replica_units"], design["bias"]["pcascode_units"]) == \
        (amplifier["bias"]["sink_replica_units"], amplifier["bias"]["pcascode_units"])


@pytest.mark.parametrize("path", ["nunit", "punit", "vcm", "ota.ncascode", "ota.pcascode", "cmfb.pair",
                                  "servo.pair", "servo.cap", "bias.ncascode_replica", "prbias.replica",
                                  "prbias.leak"])
def test_unknown_amplifier_device_is_refused(amplifier, path):
    bad = copy.deepcopy(amplifier)
    entry = bad
    for key in path.split("."):
        entry = entry[key]
    entry["device"] = "nokit"
    with pytest.raises(sizes.SizesError, match=f"{path}.device 'nokit' is not a device of this kit; "
                                               "known: nfet_01v8, pfet_01v8"):
        sizes.check(bad)


def changed(amplifier, path, value):
    result = copy.deepcopy(amplifier)
    *parents, field = path.split(".")
    entry = result
    for key in parents:
        entry = entry[key]
    entry[field] = value
    return result


@pytest.mark.parametrize("path, value, message", [
    ("nunit.series", 7.5, "nunit.series must be a whole number, not 7.5"),
    ("nunit.series", 0, "nunit.series must be positive, not 0"),
    ("punit.series", -4, "punit.series must be positive, not -4"),
    ("ota.tail_units", 12.5, "ota.tail_units must be a whole number, not 12.5"),
    ("ota.source_units", 0, "ota.source_units must be positive, not 0"),
    ("ota.fixed_units", True, "ota.fixed_units must be a number, not True"),
    ("ota.steered_units", "2", "ota.steered_units must be a number, not '2'"),
    ("ota.ncascode.m", 1.5, "ota.ncascode.m must be a whole number, not 1.5"),
    ("cmfb.tail_units", -2, "cmfb.tail_units must be positive, not -2"),
    ("cmfb.sense_units", 0, "cmfb.sense_units must be positive, not 0"),
    ("cmfb.pair.m", 0, "cmfb.pair.m must be positive, not 0"),
    ("servo.units", 0, "servo.units must be positive, not 0"),
    ("servo.element_series", 1.5, "servo.element_series must be a whole number, not 1.5"),
    ("servo.cap.m", 0, "servo.cap.m must be positive, not 0"),
    ("servo.tail_series", "8", "servo.tail_series must be a number, not '8'"),
    ("servo.pair.m", 0, "servo.pair.m must be positive, not 0"),
    ("bias.sink_replica_units", 0.5, "bias.sink_replica_units must be a whole number, not 0.5"),
    ("bias.pcascode_units", None, "bias.pcascode_units must be a number, not None"),
    ("bias.iref_na", 0.0, "bias.iref_na must be positive, not 0.0"),
    ("vcm.w", "4.5", "vcm.w must be a number, not '4.5'"),
    ("prbias.replica.m", 1.5, "prbias.replica.m must be a whole number, not 1.5"),
    ("prbias.replica.m", 0, "prbias.replica.m must be positive, not 0"),
    ("prbias.leak.m", 1.5, "prbias.leak.m must be a whole number, not 1.5"),
    ("prbias.leak.m", 0, "prbias.leak.m must be positive, not 0"),
    ("prbias.leak.w", "0.42", "prbias.leak.w must be a number, not '0.42'"),
])
def test_bad_amplifier_number_is_refused(amplifier, path, value, message):
    with pytest.raises(sizes.SizesError, match=re.escape(message)):
        sizes.check(changed(amplifier, path, value))


@pytest.mark.parametrize("path", ["nunit.series", "ota.tail_units", "cmfb.pair.m", "bias.pcascode_units",
                                  "prbias.replica.m", "prbias.leak.m"])
def test_smallest_count_is_one(amplifier, path):
    sizes.check(changed(amplifier, path, 1))
    with pytest.raises(sizes.SizesError, match="must be positive, not 0"):
        sizes.check(changed(amplifier, path, 0))


@pytest.mark.parametrize("path", ["nunit", "punit", "vcm", "ota.ncascode", "ota.pcascode", "cmfb.pair",
                                  "servo.pair", "servo.cap", "bias.ncascode_replica", "prbias.replica",
                                  "prbias.leak"])
def test_amplifier_width_and_length_at_the_minimum(amplifier, path):
    sizes.check(changed(amplifier, f"{path}.w", 0.42))
    with pytest.raises(sizes.SizesError, match=re.escape(f"{path} finger width 0.419 um is below 0.42 um")):
        sizes.check(changed(amplifier, f"{path}.w", 0.419))
    sizes.check(changed(amplifier, f"{path}.l", 0.15))
    with pytest.raises(sizes.SizesError, match=re.escape(f"{path}.l 0.149 um is below 0.15 um")):
        sizes.check(changed(amplifier, f"{path}.l", 0.149))


@pytest.mark.parametrize("path, value, message", [
    ("ota.ncascode", "4.0", "ota.ncascode must be an object, not '4.0'"),
    ("nunit", [0.42, 16.0], "nunit must be an object, not [0.42, 16.0]"),
    ("cmfb.pair.device", 7, "cmfb.pair.device must be a name, not 7"),
    ("bias.ncascode_replica.fingers", 2, "bias.ncascode_replica has unknown fields fingers"),
    ("ota.tail", 12, "ota has unknown fields tail"),
    ("prbias.leak", 4, "prbias.leak must be an object, not 4"),
    ("prbias.replica.device", 7, "prbias.replica.device must be a name, not 7"),
    ("prbias.replica.gate", "VCM", "prbias.replica has unknown fields gate"),
    ("prbias.leak.fingers", 2, "prbias.leak has unknown fields fingers"),
])
def test_garbled_amplifier_block_is_refused(amplifier, path, value, message):
    with pytest.raises(sizes.SizesError, match=re.escape(message)):
        sizes.check(changed(amplifier, path, value))


@pytest.mark.parametrize("path, message", [
    ("vcm", "sizes have no 'vcm' block; the amplifier needs all of nunit, punit, ota, cmfb, servo, bias, vcm, "
            "prbias"),
    ("prbias", "sizes have no 'prbias' block; the amplifier needs all of nunit, punit, ota, cmfb, servo, bias, "
               "vcm, prbias"),
    ("prbias.replica", "prbias.replica is missing"),
    ("prbias.leak", "prbias.leak is missing"),
    ("prbias.leak.m", "prbias.leak.m is missing"),
    ("prbias.replica.l", "prbias.replica.l is missing"),
    ("ota.pcascode", "ota.pcascode is missing"),
    ("servo", "sizes have no 'servo' block; the amplifier needs all of nunit, punit, ota, cmfb, servo, bias, vcm, "
              "prbias"),
    ("servo.tail_series", "servo.tail_series is missing"),
    ("ota.ncascode.m", "ota.ncascode.m is missing"),
    ("bias.iref_na", "bias.iref_na is missing"),
    ("punit.series", "punit.series is missing"),
])
def test_missing_amplifier_field_is_refused(amplifier, path, message):
    bad = copy.deepcopy(amplifier)
    *parents, field = path.split(".")
    entry = bad
    for key in parents:
        entry = entry[key]
    del entry[field]
    with pytest.raises(sizes.SizesError, match=re.escape(message)):
        sizes.check(bad)


def test_all_amplifier_blocks_missing_but_one(amplifier):
    bad = {key: value for key, value in amplifier.items() if key not in sizes.AMPLIFIER_BLOCKS or key == "cmfb"}
    with pytest.raises(sizes.SizesError, match=re.escape(
            "sizes have no 'nunit', 'punit', 'ota', 'servo', 'bias', 'vcm', 'prbias' blocks; "
            "the amplifier needs all of nunit, punit, ota, cmfb, servo, bias, vcm, prbias")):
        sizes.check(bad)


# the generator as first sketched, before it had its two device entries
SKETCH = {"replica": {"device": "pfet_01v8", "w": 0.42, "l": 4.0, "m": 4},
          "junction": {"device": "nfet_01v8", "w": 0.42, "l": 4.0, "m": 4}, "leak_units": 2}


@pytest.mark.parametrize("path, value, message", [
    ("prbias", copy.deepcopy(SKETCH), "prbias.leak is missing"),
    ("prbias.junction", copy.deepcopy(SKETCH["junction"]), "prbias has unknown fields junction"),
    ("prbias.leak_units", 2, "prbias has unknown fields leak_units"),
    ("prbias.vsg", 0.3, "prbias has unknown fields vsg"),
])
def test_prbias_takes_no_other_fields(amplifier, path, value, message):
    with pytest.raises(sizes.SizesError, match=re.escape(message)):
        sizes.check(changed(amplifier, path, value))


def test_prbias_that_is_not_an_object_is_refused(amplifier):
    bad = copy.deepcopy(amplifier)
    bad["prbias"] = 3
    with pytest.raises(sizes.SizesError, match="prbias must be an object, not 3"):
        sizes.check(bad)
    bad["prbias"] = {"device": "pfet_01v8", "w": 0.42, "l": 4.0}
    with pytest.raises(sizes.SizesError, match="prbias.replica is missing"):
        sizes.check(bad)
