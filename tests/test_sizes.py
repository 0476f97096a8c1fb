import copy
import json

import pytest

from kisa_gmid import sizes
from kisa_gmid.layout import build

NOMINAL = "design/lna.nominal.json"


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
