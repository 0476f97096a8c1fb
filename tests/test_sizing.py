import json
import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius

from kisa_gmid import sizes as sizes_file
from kisa_gmid import spice
from kisa_gmid.layout.mos_array import lone_finger_junctions
from kisa_gmid.sizing import devices, equations, lna, report
from kisa_gmid.tables import table as tables

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lna.limits.toml"
PSEUDORES = ROOT / "build" / "pseudores" / "pseudores.json"
TABLES = ROOT / "build" / "tables"
OUTPUTS = ("lna.sizes.json", "lna.sizes.partial", "report.md")

IQ_ROW = ('[[spec]]\nname = "iq"\nfigure = "op.iq_na"\nmax = 40\nunit = "nA"\n'
          'about = "quiescent current, VDD and IREF together"\n')
NOISE_ROW = ('[[spec]]\nname = "noise"\nfigure = "noise.vn_uvrms"\nmax = 12\nunit = "uVrms"\n'
             'about = "input-referred noise, 5 Hz to 200 Hz, referred to the bridge signal"\n')
SECTIONS = ("Sizes", "Current", "Headroom", "Devices", "Poles", "Noise", "Rows that a corner cannot meet")


def thermal_voltage(temp):
    return Boltzmann * (temp + zero_Celsius) / elementary_charge


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    out = tmp_path_factory.mktemp("sizing")
    kept = {"results": []}
    size, evaluate = lna.size, lna.evaluate

    def keep_design(*arguments):
        kept["design"] = size(*arguments)
        return kept["design"]

    def keep_result(design, corner):
        result = evaluate(design, corner)
        kept["results"].append(result)
        return result

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(lna, "size", keep_design)
        patch.setattr(lna, "evaluate", keep_result)
        code = report.main(["--limits", str(LIMITS), "--tables", str(TABLES), "--pseudores", str(PSEUDORES),
                            "--out", str(out)])
    assert code == 0
    return {"out": out, "design": kept["design"], "results": kept["results"],
            "sizes": json.loads((out / "lna.sizes.json").read_text()), "report": (out / "report.md").read_text()}


@pytest.fixture(scope="module")
def pseudores_table():
    return json.loads(PSEUDORES.read_text())


# missing and garbled inputs

def limits_with(folder, old, new):
    text = LIMITS.read_text()
    assert text.count(old) == 1, f"the locked limits no longer hold {old!r}"
    path = folder / "lna.limits.toml"
    path.write_text(text.replace(old, new))
    return path


def pseudores_without(folder, table, keep):
    trimmed = dict(table, paths=[path for path in table["paths"] if keep(path)])
    path = folder / "pseudores.json"
    path.write_text(json.dumps(trimmed))
    return path


def written(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


FAILURES = {
    "missing limits": (lambda folder, table: {"limits": folder / "none.toml"}, "no limits file at"),
    "limits not toml": (lambda folder, table: {"limits": written(folder, "lna.limits.toml", 'kit = "sky1\n[[spec]')},
                        "is not valid TOML"),
    "no iq row": (lambda folder, table: {"limits": limits_with(folder, IQ_ROW, "")},
                  "no positive max for the iq row"),
    "no noise row": (lambda folder, table: {"limits": limits_with(folder, NOISE_ROW, "")},
                     "no positive max for the noise row"),
    "other kit": (lambda folder, table: {"limits": limits_with(folder, 'kit = "sky130"', 'kit = "nokit"')},
                  "names kit 'nokit'; the sizing knows only sky130"),
    "5 nA": (lambda folder, table: {"limits": limits_with(folder, IQ_ROW, IQ_ROW.replace("max = 40", "max = 5"))},
             "the current limit of 5 nA leaves 0.00 nA for the input pair"),
    "missing pseudores": (lambda folder, table: {"pseudores": folder / "none.json"}, "no pseudo-resistor table at"),
    "pseudores not json": (lambda folder, table: {"pseudores": written(folder, "pseudores.json", '{"paths": [')},
                           "is not valid JSON"),
    "no input path": (lambda folder, table: {"pseudores": pseudores_without(
        folder, table, lambda path: path["name"] != "input-pfet-l4-n4-diode-fixed")},
        "has no path input-pfet-l4-n4-diode-fixed"),
    "no junction path": (lambda folder, table: {"pseudores": pseudores_without(
        folder, table, lambda path: path["name"] != "feedback-pfet-l4-n2-off-fixed")},
        "has no path feedback-pfet-l4-n2-off-fixed"),
    "one gate-biased path": (lambda folder, table: {"pseudores": pseudores_without(
        folder, table, lambda path: path["connection"] != "biased" or path["bias"] == 0.25)},
        "fewer than two gate-biased feedback paths"),
    "missing tables": (lambda folder, table: {"tables": folder / "tables"}, "no table for"),
}


def run_size(folder, **paths):
    arguments = {"limits": LIMITS, "tables": TABLES, "pseudores": PSEUDORES, **paths}
    out = folder / "out"
    argv = [item for name, value in arguments.items() for item in (f"--{name}", str(value))]
    return report.main(argv + ["--out", str(out)]), out


@pytest.mark.parametrize("case", FAILURES)
def test_bad_input_fails_clearly_and_writes_nothing(case, tmp_path, pseudores_table, capsys):
    build, message = FAILURES[case]
    code, out = run_size(tmp_path, **build(tmp_path, pseudores_table))
    assert code == 1
    assert message in capsys.readouterr().err
    assert not [name for name in OUTPUTS if (out / name).exists()]


def test_pseudores_that_is_not_a_table_fails_clearly(tmp_path, capsys):
    code, out = run_size(tmp_path, pseudores=written(tmp_path, "pseudores.json", "[]"))
    assert code == 1
    assert "pseudo-resistor table" in capsys.readouterr().err
    assert not [name for name in OUTPUTS if (out / name).exists()]


def test_limits_errors_are_sizing_errors(tmp_path):
    with pytest.raises(lna.SizingError, match="no limits file"):
        lna.read_limits(tmp_path / "none.toml")
    with pytest.raises(lna.SizingError, match="names kit 'nokit'"):
        lna.read_limits(limits_with(tmp_path, 'kit = "sky130"', 'kit = "nokit"'))


@pytest.mark.parametrize("device, corner, message", [
    ("nokit", "tt", "unknown device 'nokit'"),
    ("nfet_01v8", "nokit", "unknown corner 'nokit'"),
])
def test_unknown_device_or_corner_fails(device, corner, message):
    with pytest.raises(tables.TableError, match=message):
        devices.point(device, corner, width=4.5, length=1.0, current=1e-9, vds=0.9)


def test_zero_width_fails():
    with pytest.raises(devices.DeviceError, match="must be positive"):
        devices.point("nfet_01v8", "tt", width=0.0, length=1.0, current=1e-9, vds=0.9)


# current limit

def current_limit(nanoamperes):
    return {"iq": nanoamperes * 1e-9, "noise": 12e-6, "corners": []}


def test_five_nanoamperes_is_refused():
    with pytest.raises(lna.SizingError, match="the LNA needs at least 8 nA there"):
        lna.budget(current_limit(5))


def test_current_limit_just_past_the_least_that_sizes():
    # 95% of the limit must hold 2 x 2 nA of output branches, 4 nA of CMFB, 0.25 nA of servo, 5 nA of
    # bias cell, 0.25 nA of divider and a tail of 4 units: 21.5 nA / 0.95 = 22.632 nA
    with pytest.raises(lna.SizingError, match="leaves 7.99 nA"):
        lna.budget(current_limit(22.62))
    least = lna.budget(current_limit(22.64))
    assert least["tail_units"] == 4
    assert least["tail"] == pytest.approx(8e-9)
    assert least["sink_units"] == 3


def test_tail_takes_an_even_count_of_units():
    assert lna.budget(current_limit(40))["tail_units"] == 12
    # 0.95 x 41.9 - 13.5 = 26.31 nA, 13 units, one dropped so that the halves match
    assert lna.budget(current_limit(41.9))["tail_units"] == 12
    assert lna.budget(current_limit(44))["tail_units"] == 14


# worst, least and greatest picks

@pytest.mark.parametrize("first, second", [(0.2501e-9, 0.1e-9), (0.1e-9, 0.2501e-9)])
def test_divider_takes_the_worst_corner(monkeypatch, first, second):
    currents = {("a", 0.35): first, ("b", 0.35): second, ("a", 0.5): 0.25e-9, ("b", 0.5): 0.2e-9,
                ("a", 0.7): 0.1e-9, ("b", 0.7): 0.1e-9}

    def current_at(device, corner, *, width, length, vgs, vds, folder):
        assert vgs == vds == pytest.approx(0.36)
        return currents[(corner, length)]

    monkeypatch.setattr(devices, "current_at", current_at)
    monkeypatch.setattr(lna, "DIVIDER_LENGTHS", (0.35, 0.5, 0.7))
    chosen = lna.divider(TABLES, [{"name": "a"}, {"name": "b"}])
    assert chosen["l"] == 0.5
    assert chosen["worst"] == 0.25e-9


def test_divider_over_the_limit_everywhere_is_refused(monkeypatch):
    monkeypatch.setattr(devices, "current_at", lambda *arguments, **keywords: 0.3e-9)
    with pytest.raises(lna.SizingError, match="keeps the string under 0.25 nA"):
        lna.divider(TABLES, [{"name": "a"}])


def biased_path(bias, transfer, resistance, vin, status="solved"):
    return {"bias": bias, "corners": {"tt": {"status": status, "transfer": transfer, "resistance": resistance,
                                             "vin_thermal": vin}}}


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("reverse", [False, True])
def test_feedback_at_transfer_brackets_the_generator_point(rising, reverse):
    low, high = (0.2, 0.3) if rising else (0.3, 0.2)
    paths = [biased_path(low, 0.1, 1e12, 2e-6), biased_path(high, 0.4, 1e11, 5e-6),
             biased_path(0.35, 0.9, 1e10, 9e-6), biased_path(0.25, 0.3, 1e9, 1e-3, status="failed")]
    if reverse:
        paths.reverse()
    found = lna.feedback_at_transfer(paths, "tt")
    # weight ln(0.25/0.1) / ln(0.4/0.1) = 0.661 toward the 0.4 row, in logarithms
    assert found["resistance"] == pytest.approx(2.1829e11, rel=1e-4)
    assert found["vin"] == pytest.approx(3.6648e-6, rel=1e-4)
    assert found["vsg"] == pytest.approx(0.26610 if rising else 0.23390, abs=1e-5)


def test_feedback_transfer_out_of_reach_is_refused():
    paths = [biased_path(0.2, 0.01, 1e12, 2e-6), biased_path(0.3, 0.2, 1e11, 5e-6)]
    with pytest.raises(lna.SizingError, match="no gate bias of the study gives a feedback transfer of 0.25 at tt"):
        lna.feedback_at_transfer(paths, "tt")


class FakeTable:
    axes = {"vds": np.array([0.05, 0.1, 0.2, 0.4, 0.9, 1.5])}


def fake_curve(monkeypatch, current):
    monkeypatch.setattr(tables, "load", lambda device, corner, folder: FakeTable)
    monkeypatch.setattr(devices, "density_bias", lambda *arguments: 0.3)
    monkeypatch.setattr(tables, "value_at", lambda table, name, length, vds, vsb, vgs: current(vds))


def saturation():
    return devices.saturation_voltage("nfet_01v8", "tt", width=1.0, length=1.0, current=1e-9, folder=TABLES)


@pytest.mark.parametrize("thermal, expected", [(0.02585, 0.10113), (0.06, 0.23472), (0.01, 0.05)])
def test_saturation_voltage_of_an_exponential_shortfall(monkeypatch, thermal, expected):
    fake_curve(monkeypatch, lambda v: 1e-9 * (1 - math.exp(-v / thermal)) * (1 + 0.1 * v))
    # ln(50) UT, or the first table point when that is already saturated
    assert saturation() == pytest.approx(expected, abs=2e-5)


@pytest.mark.parametrize("points, expected", [
    ({0.05: 0.5, 0.1: 0.97, 0.2: 0.99, 0.4: 1.0}, 0.136907),
    ({0.05: 0.5, 0.1: 0.8, 0.2: 0.95, 0.4: 1.01}, 0.3),
])
def test_saturation_voltage_takes_the_crossing_where_it_lies(monkeypatch, points, expected):
    currents = {**points, 0.9: 1.0, 1.5: 1.0}
    fake_curve(monkeypatch, lambda v: currents[v])
    assert saturation() == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_saturation_voltage_of_a_weak_inversion_device(device):
    point = devices.point(device, "tt", width=4.5, length=16.0, current=0.1e-9, vds=0.9)
    assert point.gm_id > 22
    found = devices.saturation_voltage(device, "tt", width=4.5, length=16.0, current=0.1e-9)
    # 2% shortfall of 1 - exp(-VDS/UT) at ln(50) UT = 3.91 UT
    assert found == pytest.approx(math.log(50) * thermal_voltage(27.0), rel=0.25)


class HeadroomDesign:
    vcm = 0.72

    def __init__(self, needs):
        self.needs = needs
        self.entries = {}

    def saturation(self, block, corner, current, vsb=0.0):
        need = self.needs[block]
        return need(self.entries) if callable(need) else need


CORNERS = [{"name": "a", "temp": 27.0}, {"name": "b", "temp": 0.0}]


# sinks need 0.13 V and cascodes 0.22 V, so the fold must lie within 0.15 V to 0.28 V
@pytest.mark.parametrize("folds, expected", [
    ({1: (0.149, 0.2), 2: (0.151, 0.2)}, 2),
    ({1: (0.2, 0.149), 2: (0.2, 0.151)}, 2),
    ({1: (0.281, 0.2), 2: (0.279, 0.2)}, 2),
    ({1: (0.2, 0.281), 2: (0.2, 0.279)}, 2),
    ({1: (0.151, 0.279), 2: (0.2, 0.2)}, 1),
])
def test_ncascode_takes_the_first_replica_with_headroom(monkeypatch, folds, expected):
    monkeypatch.setattr(lna, "NCASCODE_WIDTHS", (1.0,))
    monkeypatch.setattr(lna, "SINK_REPLICA_CHOICES", (1, 2))
    monkeypatch.setattr(lna, "fold_voltage", lambda design, corner, units: {"fold": folds[units]["ab".index(corner)]})
    design = HeadroomDesign({"nunit": 0.13, "ncascode": 0.22})
    assert lna.choose_ncascode(design, CORNERS) == expected


def test_ncascode_takes_the_narrowest_width_with_headroom(monkeypatch):
    monkeypatch.setattr(lna, "NCASCODE_WIDTHS", (1.0, 2.0, 4.0))
    monkeypatch.setattr(lna, "SINK_REPLICA_CHOICES", (1,))
    monkeypatch.setattr(lna, "fold_voltage", lambda design, corner, units: {"fold": 0.2})
    design = HeadroomDesign({"nunit": 0.13, "ncascode": lambda entries: 0.35 / entries["ncascode"]["w"]})
    assert lna.choose_ncascode(design, CORNERS) == 1
    assert design.entries["ncascode"]["w"] == 2.0
    assert design.entries["ncascode_replica"]["w"] == 1.0


@pytest.mark.parametrize("scale, length, width", [(0.35, 1.0, 2.0), (0.7, 2.0, 2.0)])
def test_ncascode_takes_a_longer_cascode_where_the_shorter_ones_lack_headroom(monkeypatch, scale, length, width):
    monkeypatch.setattr(lna, "NCASCODE_WIDTHS", (1.0, 2.0))
    monkeypatch.setattr(lna, "SINK_REPLICA_CHOICES", (1,))
    monkeypatch.setattr(lna, "fold_voltage", lambda design, corner, units: {"fold": 0.2})
    need = lambda entries: scale / (entries["ncascode"]["w"] * entries["ncascode"]["l"])
    design = HeadroomDesign({"nunit": 0.13, "ncascode": need})
    assert lna.choose_ncascode(design, CORNERS) == 1
    assert (design.entries["ncascode"]["l"], design.entries["ncascode"]["w"]) == (length, width)
    assert (design.entries["ncascode_replica"]["l"], design.entries["ncascode_replica"]["w"]) == (length, width / 2)


# the cascodes that have headroom, as (length, width)
@pytest.mark.parametrize("fits, expected", [
    ({(0.5, 2.0), (1.0, 1.0)}, (0.5, 2.0)),
    ({(1.0, 2.0), (2.0, 1.0)}, (1.0, 2.0)),
])
def test_ncascode_takes_the_shortest_length_before_the_narrowest_width(monkeypatch, fits, expected):
    monkeypatch.setattr(lna, "NCASCODE_WIDTHS", (1.0, 2.0))
    monkeypatch.setattr(lna, "SINK_REPLICA_CHOICES", (1,))
    monkeypatch.setattr(lna, "fold_voltage", lambda design, corner, units: {"fold": 0.2})
    need = lambda entries: 0.2 if (entries["ncascode"]["l"], entries["ncascode"]["w"]) in fits else 0.5
    design = HeadroomDesign({"nunit": 0.13, "ncascode": need})
    lna.choose_ncascode(design, CORNERS)
    assert (design.entries["ncascode"]["l"], design.entries["ncascode"]["w"]) == expected


def test_ncascode_search_tries_every_length(monkeypatch):
    monkeypatch.setattr(lna, "NCASCODE_WIDTHS", (1.0,))
    monkeypatch.setattr(lna, "SINK_REPLICA_CHOICES", (1,))
    monkeypatch.setattr(lna, "fold_voltage", lambda design, corner, units: {"fold": 0.2})
    tried = []

    def need(entries):
        tried.append(entries["ncascode"]["l"])
        return 0.5

    with pytest.raises(lna.SizingError, match="no NMOS cascode of the search"):
        lna.choose_ncascode(HeadroomDesign({"nunit": 0.13, "ncascode": need}), CORNERS)
    assert tried == [0.5, 1.0, 2.0]


def test_ncascode_without_headroom_is_refused(monkeypatch):
    monkeypatch.setattr(lna, "NCASCODE_WIDTHS", (1.0,))

    def fold_voltage(design, corner, units):
        if units < 4:
            raise devices.DeviceError("no solution")
        return {"fold": 0.149}

    monkeypatch.setattr(lna, "fold_voltage", fold_voltage)
    with pytest.raises(lna.SizingError, match="keeps both the sinks and the NMOS cascodes saturated"):
        lna.choose_ncascode(HeadroomDesign({"nunit": 0.13, "ncascode": 0.22}), CORNERS)


# sources need 0.155 V and cascodes 0.2 V, so the source drains must lie within 1.14 V to 1.625 V
@pytest.mark.parametrize("drains, expected", [
    ({1: (1.626, 1.4), 2: (1.624, 1.4)}, 2),
    ({1: (1.4, 1.626), 2: (1.4, 1.624)}, 2),
    ({1: (1.139, 1.4), 2: (1.141, 1.4)}, 2),
    ({1: (1.4, 1.139), 2: (1.4, 1.141)}, 2),
    ({1: (1.624, 1.141), 2: (1.4, 1.4)}, 1),
])
def test_pcascode_takes_the_first_diode_with_headroom(monkeypatch, drains, expected):
    monkeypatch.setattr(lna, "PCASCODE_CHOICES", (1, 2))
    monkeypatch.setattr(lna, "top_voltages",
                        lambda design, corner, units: {"source_drain": drains[units]["ab".index(corner)]})
    design = HeadroomDesign({"punit": 0.155, "pcascode": 0.2})
    assert lna.choose_pcascode(design, CORNERS) == expected


def test_pcascode_without_headroom_is_refused(monkeypatch):
    monkeypatch.setattr(lna, "top_voltages", lambda design, corner, units: {"source_drain": 1.7})
    with pytest.raises(lna.SizingError, match="keeps both the PMOS sources and cascodes saturated"):
        lna.choose_pcascode(HeadroomDesign({"punit": 0.155, "pcascode": 0.2}), CORNERS)


STEERING = [{"name": "tt", "temp": 27.0}, {"name": "ss_cold", "temp": 0.0}, {"name": "ss_hot", "temp": 100.0}]


@pytest.mark.parametrize("noise, expected", [
    ({8: (5, 10, 1), 12: (8, 7, 100)}, 12),
    ({8: (10, 5, 1), 12: (7, 8, 100)}, 12),
    ({8: (8, 7, 100), 12: (5, 10, 1)}, 8),
    ({8: (7, 8, 100), 12: (10, 5, 1)}, 8),
])
@pytest.mark.parametrize("fingers", [(8, 12), (12, 8)])
def test_pair_takes_the_least_worst_noise_of_the_cold_corners(monkeypatch, noise, expected, fingers):
    names = [corner["name"] for corner in STEERING]
    monkeypatch.setattr(lna, "PAIR_LENGTHS", (0.5,))
    monkeypatch.setattr(lna, "PAIR_FINGERS", fingers)
    monkeypatch.setattr(lna, "fold_voltage", lambda design, corner, units: {"fold": 0.2})
    monkeypatch.setattr(lna, "total_noise", lambda design, corner, pair, fold: {
        "total": noise[pair["fingers"]][names.index(corner)] * 1e-6})
    design = HeadroomDesign({})
    design.sink_replica_units = 1
    assert lna.choose_pair(design, STEERING)["fingers"] == expected


def test_pair_skips_a_pair_that_cannot_carry_the_tail(monkeypatch):
    monkeypatch.setattr(lna, "PAIR_LENGTHS", (0.5,))
    monkeypatch.setattr(lna, "PAIR_FINGERS", (8, 12))
    monkeypatch.setattr(lna, "fold_voltage", lambda design, corner, units: {"fold": 0.2})

    def total_noise(design, corner, pair, fold):
        if pair["fingers"] == 8:
            raise devices.DeviceError("cannot carry")
        return {"total": 20e-6}

    monkeypatch.setattr(lna, "total_noise", total_noise)
    design = HeadroomDesign({})
    design.sink_replica_units = 1
    assert lna.choose_pair(design, STEERING)["fingers"] == 12
    monkeypatch.setattr(lna, "PAIR_FINGERS", (8,))
    with pytest.raises(lna.SizingError, match="no input pair of the search carries the tail current"):
        lna.choose_pair(design, STEERING)


# equations against hand calculations

def test_capacitor_equations():
    assert equations.cseries(0.5e-12, 2e-12) == pytest.approx(0.4e-12, rel=1e-12)
    assert equations.closed_loop_gain(0.5e-12, 2e-12, 50e-15) == pytest.approx(8.0, rel=1e-12)
    assert equations.input_capacitance(0.5e-12, 50e-15, 8.0) == pytest.approx(2e-12, rel=1e-12)
    # (400 + 50 + 180) / 400 and 50 / 630
    assert equations.ota_noise_gain(0.5e-12, 2e-12, 50e-15, 180e-15) == pytest.approx(1.575, rel=1e-12)
    assert equations.beta(0.5e-12, 2e-12, 50e-15, 180e-15) == pytest.approx(0.0793651, rel=1e-6)


def test_band_power_of_flicker_exponent_one():
    # 2e-16 x 195 Hz + 3e-14 x 20 Hz x ln(40)
    assert equations.band_power(2e-16, 3e-14, 20.0, 1.0, 5.0, 200.0) == pytest.approx(2.252328e-12, rel=1e-6)


@pytest.mark.parametrize("exponent", [0.8, 1.15])
def test_band_power_against_a_numerical_integral(exponent):
    expected, _ = integrate.quad(lambda f: 2e-16 + 3e-14 * (20.0 / f) ** exponent, 5.0, 200.0)
    assert equations.band_power(2e-16, 3e-14, 20.0, exponent, 5.0, 200.0) == pytest.approx(expected, rel=1e-8)


def test_band_power_of_an_empty_band_fails():
    with pytest.raises(ValueError, match="is empty"):
        equations.band_power(1e-16, 1e-14, 20.0, 1.0, 200.0, 5.0)


def test_poles():
    # beta 1/12.6, load 1 pF + 50 fF x (1 - beta)
    assert equations.loop_crossover(300e-9, 0.5e-12, 2e-12, 50e-15, 180e-15, 1e-12) == pytest.approx(3622.65, rel=1e-5)
    assert equations.fold_pole(50e-9, 150e-15) == pytest.approx(53051.6, rel=1e-5)
    assert equations.feedback_high_pass(1 / 175e9, 50e-15) == pytest.approx(18.189, rel=1e-4)


def test_cm_loop_by_hand():
    # sense share 2 x 50 / (2 x 50 + 5) = 0.9524, crossing 0.9524 x 50 nS / 2 / (2 pi 1.05 pF)
    crossing = equations.cm_crossover(50e-15, 5e-15, 50e-9, 1, 40e-9, 40e-9, 1.05e-12)
    assert crossing == pytest.approx(3609.1, rel=1e-4)
    assert equations.cm_crossover(50e-15, 5e-15, 50e-9, 2, 40e-9, 40e-9, 1.05e-12) == pytest.approx(2 * crossing)
    assert equations.cmc_pole(40e-9, 0.8e-12) == pytest.approx(7957.7, rel=1e-4)
    assert equations.phase_margin(1000.0) == pytest.approx(90.0)
    assert equations.phase_margin(1000.0, 1000.0) == pytest.approx(45.0)
    assert equations.phase_margin(1000.0, 1000.0, 1e9) == pytest.approx(45.0, abs=1e-4)


def test_servo_zero_by_hand():
    # 2 nS x 30 nS / (2 pi x 2.5 pF x 38 nS) = 100.5 Hz, then the integrator's lag at a tenfold crossing
    zero = equations.servo_zero(2e-9, 1, 30e-9, 2.5e-12, 1, 38e-9)
    assert zero == pytest.approx(100.51, rel=1e-4)
    assert equations.servo_zero(2e-9, 1, 30e-9, 2.5e-12, 2, 38e-9) == pytest.approx(zero / 2)
    assert equations.phase_margin(1000.0, zero=100.0) == pytest.approx(84.289, abs=1e-3)
    assert equations.phase_margin(1000.0, 1000.0, zero=100.0) == pytest.approx(39.289, abs=1e-3)


class SteeredDesign:
    currents = {"sink_units": 7}

    def __init__(self):
        self.entries = {}


@pytest.mark.parametrize("margins, expected", [
    ({2: (59.99, 70.0), 1: (60.0, 70.0)}, 1),
    ({2: (70.0, 59.99), 1: (70.0, 60.0)}, 1),
    ({2: (60.0, 60.01), 1: (80.0, 80.0)}, 2),
])
def test_steered_share_is_the_most_with_the_margin(monkeypatch, margins, expected):
    monkeypatch.setattr(lna, "STEERED_CHOICES", (2, 1))
    monkeypatch.setattr(lna, "choose_servo_cap", lambda design, corners, steered: 1)
    monkeypatch.setattr(lna, "cm_loop",
                        lambda design, corner, steered: {"margin": margins[steered]["ab".index(corner)]})
    assert lna.choose_steered(SteeredDesign(), CORNERS) == expected


def test_steered_share_without_the_margin_is_refused(monkeypatch):
    monkeypatch.setattr(lna, "choose_servo_cap", lambda design, corners, steered: 1)
    monkeypatch.setattr(lna, "cm_loop", lambda design, corner, steered: {"margin": 59.9})
    with pytest.raises(lna.SizingError, match="common-mode loop 60 degrees at every corner"):
        lna.choose_steered(SteeredDesign(), CORNERS)


def servo_loops(zeros):
    """cm_loop with a crossing of 4 kHz and the servo's zero from `zeros`, by fingers and corner."""
    def cm_loop(design, corner, steered):
        fingers = design.entries["servo_cap"]["m"]
        return {"crossing": 4000.0, "servo": zeros[fingers]["ab".index(corner)], "margin": 70.0}
    return cm_loop


@pytest.mark.parametrize("zeros, expected", [
    ({1: (100.01, 50.0), 2: (100.0, 50.0)}, 2),
    ({1: (50.0, 100.01), 2: (50.0, 100.0)}, 2),
    ({1: (100.0, 100.0), 2: (50.0, 50.0)}, 1),
])
def test_servo_capacitor_is_the_fewest_fingers_that_hold_the_zero(monkeypatch, zeros, expected):
    # a fortieth of 4 kHz is 100 Hz
    monkeypatch.setattr(lna, "SERVO_CAP_FINGERS", (1, 2))
    monkeypatch.setattr(lna, "cm_loop", servo_loops(zeros))
    design = SteeredDesign()
    assert lna.choose_servo_cap(design, CORNERS, 1) == expected
    assert design.entries["servo_cap"]["m"] == expected


def test_servo_capacitor_without_a_low_enough_zero_is_refused(monkeypatch):
    monkeypatch.setattr(lna, "SERVO_CAP_FINGERS", (1, 2))
    monkeypatch.setattr(lna, "cm_loop", servo_loops({1: (100.01, 100.01), 2: (100.01, 100.01)}))
    with pytest.raises(lna.SizingError, match="no servo capacitor of up to 2 fingers puts the servo's zero under"):
        lna.choose_servo_cap(SteeredDesign(), CORNERS, 1)


def test_currents():
    assert equations.total_current(24e-9, 2e-9, 4e-9, 0.25e-9, 5e-9, 0.2e-9, 0.1e-9) == \
        pytest.approx(37.55e-9, rel=1e-12)
    assert equations.sink(24e-9, 2e-9) == pytest.approx(14e-9, rel=1e-12)


def test_noise_densities():
    # 2 x (1 + 2 + 1)e-28 / (300 nS)^2 x 1.575^2
    assert equations.vin_noise_density(1e-28, 2e-28, 1e-28, 300e-9, 0.5e-12, 2e-12, 50e-15, 180e-15) == \
        pytest.approx(2.2050e-14, rel=1e-6)
    assert equations.node_noise_density(1e-30, 0.4e-12, 10.0) == pytest.approx(1.583143e-9, rel=1e-6)


# series stacks

@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_two_device_stack_against_one_device_of_twice_the_length(device):
    long = devices.point(device, "tt", width=4.5, length=16.0, current=10e-9, vds=0.9)
    stack = devices.point(device, "tt", width=4.5, length=8.0, current=10e-9, vds=0.9, series=2)
    assert stack.gm_id == pytest.approx(long.gm_id, rel=0.1)
    assert stack.gm == pytest.approx(long.gm, rel=0.1)
    assert stack.cgg == pytest.approx(long.cgg, rel=0.1)
    assert stack.thermal == pytest.approx(long.thermal, rel=0.1)
    assert stack.flicker_20hz == pytest.approx(long.flicker_20hz, rel=0.25)


# second simulation at tt of the input pair at the sized bias, the folding sink unit stack at its
# gate voltage and the folding node, and a real two-device stack at the stack rule's gate voltage
ECHOED = ("pair_current", "pair_gm", "gate_capacitance", "unit_current", "unit_gm", "unit_gds", "stack_current",
          "stack_gm", "stack_gds")


def nfet_stack(name, drain, gate, count, width, length):
    nodes = [drain] + [f"{name}{index}" for index in range(1, count)] + ["0"]
    geometry = " ".join(f"{key}={value}" for key, value in lone_finger_junctions(width).items())
    return [f"x{name}{index} {nodes[index]} {gate} {nodes[index + 1]} 0 sky130_fd_pr__nfet_01v8 "
            f"w={width} l={length} {geometry}" for index in range(count)]


def echo(name, expression):
    return [f"let {name} = {expression}", f"echo {name} $&{name}"]


@pytest.fixture(scope="module")
def second_simulation(sized, tmp_path_factory):
    design, tt = sized["design"], sized["results"][0]
    assert tt["corner"]["name"] == "tt"
    ota, fold = tt["noise"]["ota"], tt["fold"]["fold"]
    unit = design.entries["nunit"]
    stack = devices.point("nfet_01v8", "tt", width=4.5, length=8.0, current=10e-9, vds=0.9, series=2)
    geometry = " ".join(f"{key}={value}" for key, value in lone_finger_junctions(devices.FINGER).items())
    lines = [
        "input pair, sink unit stack and two-device stack at tt",
        f".lib {spice.kit_library()} tt",
        ".temp 27",
        ".option abstol=1e-17 gmin=1e-18 reltol=1e-4",
        f"vs s 0 dc {ota['vs']:.6f}",
        f"vg g 0 dc {design.vcm:.6f} ac 1",
        f"vd d 0 dc {fold:.6f}",
        f"xpair d g s s sky130_fd_pr__pfet_01v8 w={devices.FINGER} l={design.pair['l']} "
        f"m={design.pair['fingers']} {geometry}",
        f"vu u 0 dc {fold:.6f}",
        f"vgu gu 0 dc {ota['unit'].vgs:.6f} ac 1",
        *nfet_stack("unit", "u", "gu", unit["series"], unit["w"], unit["l"]),
        "vt t 0 dc 0.9",
        f"vgt gt 0 dc {stack.vgs:.6f} ac 1",
        *nfet_stack("stack", "t", "gt", 2, 4.5, 8.0),
        ".control",
        "set num_threads=1",
        "op",
        *echo("pair_current", "abs(i(vs))"),
        *echo("unit_current", "abs(i(vu))"),
        *echo("stack_current", "abs(i(vt))"),
        "ac lin 1 100 100",
        *echo("pair_gm", "abs(real(i(vd)))"),
        *echo("gate_capacitance", "abs(imag(i(vg))) / (2 * pi * 100)"),
        *echo("unit_gm", "abs(real(i(vu)))"),
        *echo("stack_gm", "abs(real(i(vt)))"),
        "alter vg ac = 0",
        "alter vgu ac = 0",
        "alter vgt ac = 0",
        "alter vu ac = 1",
        "alter vt ac = 1",
        "ac lin 1 100 100",
        *echo("unit_gds", "abs(real(i(vu)))"),
        *echo("stack_gds", "abs(real(i(vt)))"),
        "dc vu 0.05 1.5 0.01",
        "wrdata unit_sweep i(vu)",
        ".endc",
        ".end",
    ]
    folder = tmp_path_factory.mktemp("second_simulation")
    log = spice.run("\n".join(lines) + "\n", folder, "second")
    found = {}
    for name in ECHOED:
        values = re.findall(rf"^{name} (\S+)\s*$", log, re.MULTILINE)
        assert len(values) == 1, f"{name} printed {len(values)} times"
        found[name] = spice.number(values[0])
    sweep = np.loadtxt(folder / "unit_sweep")
    found["unit_sweep"] = (sweep[:, 0], np.abs(sweep[:, 1]))
    return {"found": found, "design": design, "tt": tt, "stack": stack}


def test_pair_current_and_gm_against_a_second_simulation(second_simulation):
    found, pair = second_simulation["found"], second_simulation["tt"]["noise"]["ota"]["pair"]
    assert found["pair_current"] == pytest.approx(pair.current, rel=0.1)
    assert found["pair_gm"] == pytest.approx(pair.gm, rel=0.1)


def test_pair_gate_capacitance_is_the_tables_cgg(second_simulation):
    pair = second_simulation["tt"]["noise"]["ota"]["pair"]
    assert second_simulation["found"]["gate_capacitance"] == pytest.approx(pair.cgg, rel=0.1)


def test_noise_gain_counts_the_whole_gate_capacitance(second_simulation):
    design, tt = second_simulation["design"], second_simulation["tt"]
    cseries = equations.cseries(design.cs, design.cin)
    expected = (cseries + design.cf + second_simulation["found"]["gate_capacitance"]) / cseries
    assert tt["noise"]["ota"]["noise_gain"] == pytest.approx(expected, rel=0.05)


def test_loop_crossover_counts_the_whole_gate_capacitance(second_simulation):
    design, tt = second_simulation["design"], second_simulation["tt"]
    pair = tt["noise"]["ota"]["pair"]
    cseries = design.cs * design.cin / (design.cs + design.cin)
    beta = design.cf / (design.cf + cseries + second_simulation["found"]["gate_capacitance"])
    hand = beta * pair.gm / (2 * math.pi * (lna.LOAD + design.cf * (1 - beta)))
    assert tt["poles"]["loop crossover"] == pytest.approx(hand, rel=0.05)


def test_sink_unit_current_and_saturation_against_a_second_simulation(second_simulation):
    found, design = second_simulation["found"], second_simulation["design"]
    assert found["unit_current"] == pytest.approx(lna.UNIT_CURRENT, rel=0.1)
    vds, current = found["unit_sweep"]
    slope = (np.interp(1.5, vds, current) - np.interp(0.9, vds, current)) / 0.6
    shortfall = 1 - current / (np.interp(0.9, vds, current) + slope * (vds - 0.9))
    crossing = int(np.argmax(shortfall < 0.02))
    assert crossing > 0
    measured = np.interp(0.02, [shortfall[crossing], shortfall[crossing - 1]], [vds[crossing], vds[crossing - 1]])
    assert design.saturation("nunit", "tt", lna.UNIT_CURRENT) == pytest.approx(measured, rel=0.15)


@pytest.mark.xfail(strict=True, reason=(
    "the 8-device 0.42/16 um sink unit stack reads gm/ID 18.9 from the tables at tt, ngspice gives 16.1: "
    "the 4.5 um tables are scaled to 0.42 um (one 0.42/16 device alone reads 5% high in gm/ID) and the "
    "stack rule reads 9% high in moderate inversion at 4.5 um"))
def test_sink_unit_gm_against_a_second_simulation(second_simulation):
    found, unit = second_simulation["found"], second_simulation["tt"]["noise"]["ota"]["unit"]
    assert found["unit_gm"] / found["unit_current"] == pytest.approx(unit.gm_id, rel=0.1)


@pytest.mark.xfail(strict=True, reason=(
    "the sink unit stack's gds at the tt folding node (0.177 V, 41 mV over its 98% point) reads 58 pS from "
    "the tables and 189 pS in ngspice; the report's Devices table carries the 58 pS"))
def test_sink_unit_gds_against_a_second_simulation(second_simulation):
    found, unit = second_simulation["found"], second_simulation["tt"]["noise"]["ota"]["unit"]
    assert 0.5 < found["unit_gds"] / unit.gds < 2


def test_two_device_stack_against_a_second_simulation(second_simulation):
    found, stack = second_simulation["found"], second_simulation["stack"]
    assert found["stack_current"] == pytest.approx(10e-9, rel=0.1)
    assert found["stack_gm"] == pytest.approx(stack.gm, rel=0.1)
    assert found["stack_gds"] == pytest.approx(stack.gds, rel=0.25)


# the written sizes and the report

def test_sizes_carry_the_generator_and_the_command(sized):
    assert sized["sizes"]["generator"].startswith("kisa_gmid.sizing")
    assert sized["sizes"]["command"].startswith("kisa-gmid size ")
    assert f"--out {sized['out']}" in sized["sizes"]["command"]
    sizes_file.load(sized["out"] / "lna.sizes.json")


def test_every_device_is_at_least_the_smallest_drawable(sized):
    entries = [entry for block, value in sized["sizes"].items()
               for entry in sizes_file.device_entries(block, value)]
    assert len(entries) >= 12
    for path, entry in entries:
        assert entry["w"] / entry.get("fingers", 1) >= 0.42, path
        assert entry["l"] >= 0.15, path


def test_report_has_its_sections_in_order(sized):
    headings = re.findall(r"^## (.+)$", sized["report"], re.MULTILINE)
    assert headings == list(SECTIONS)


def junction_floor(result):
    parts = result["noise"]["parts"]
    return (parts["junctions, two OTA inputs"] + parts["junctions, two proof masses"]) ** 0.5


def test_report_names_the_hot_corners_noise_with_the_junction_floor(sized):
    limit = sized["design"].limits["noise"]
    text = sized["report"].split("## Rows that a corner cannot meet")[1]
    over = {r["corner"]["name"]: r for r in sized["results"] if r["noise"]["total"] > limit}
    lines = {name: line for name, line in re.findall(r"^- noise at (\w+): (.*)$", text, re.MULTILINE)}
    assert {"ss_hot", "ff_hot"} <= set(over)
    assert set(lines) == set(over)

    # the figures only; the wording of the line is free
    for name, result in over.items():
        figures = re.findall(r"(\S+) uVrms", lines[name])
        assert f"{result['noise']['total'] * 1e6:.3g}" in figures, name
        assert f"{junction_floor(result) * 1e6:.3g}" in figures, name
    for name in ("ss_hot", "ff_hot"):
        assert junction_floor(over[name]) > limit, name


def test_junction_floor_against_a_hand_calculation(sized):
    design = sized["design"]
    tt = sized["results"][0]
    parts = tt["noise"]["parts"]
    band = 1 / lna.LOW - 1 / lna.HIGH
    four_kt = 4 * Boltzmann * (27.0 + zero_Celsius)
    for key, part, capacitance in (("junction", "junctions, two OTA inputs", 0.4e-12),
                                   ("input", "junctions, two proof masses", 0.5e-12)):
        resistance = design.paths[key]["corners"]["tt"]["resistance"]
        hand = 2 * four_kt / resistance * band / (2 * math.pi * capacitance) ** 2
        assert parts[part] == pytest.approx(hand, rel=0.02), part


def test_pair_thermal_noise_against_shot_noise(sized):
    tt = sized["results"][0]
    ota = tt["noise"]["ota"]
    pair = ota["pair"]
    # weak inversion: 2qI of each device, referred through gm and the noise gain
    hand = 2 * 2 * elementary_charge * pair.current * (lna.HIGH - lna.LOW) / pair.gm ** 2 * ota["noise_gain"] ** 2
    assert tt["noise"]["parts"]["input pair, thermal"] == pytest.approx(hand, rel=0.15)


def test_supply_current_is_the_sum_of_its_branches(sized):
    limit = sized["design"].limits["iq"]
    for r in sized["results"]:
        c = r["currents"]
        total = equations.total_current(c["input pair tail"], lna.SOURCE_UNITS * lna.UNIT_CURRENT, c["CMFB"],
                                        c["CM servo"], c["bias cell with IREF"], c["VCM divider"], 0.0)
        assert r["iq"] == pytest.approx(total, rel=1e-12)
        assert r["iq"] <= limit
    assert sized["results"][0]["iq"] == pytest.approx(37.25e-9, abs=0.01e-9)


def test_every_chosen_source_keeps_its_headroom(sized):
    chosen = ("folding sink", "NMOS cascode at the low peak", "PMOS cascode at the high peak", "output source")
    for r in sized["results"]:
        for name, vds, need in r["headroom"]:
            margin = lna.HEADROOM if name in chosen else 0.0
            assert vds >= need + margin - 1e-9, (r["corner"]["name"], name)


def report_with(sized, index, **changes):
    results = list(sized["results"])
    results[index] = dict(results[index], **changes)
    return report.markdown(sized["design"], results, "kisa-gmid size").split("## Rows that a corner cannot meet")[1]


@pytest.mark.parametrize("share, listed", [(0.99, False), (1.01, True)])
def test_report_lists_a_noise_total_just_past_the_limit(sized, share, listed):
    tt = sized["results"][0]
    total = share * sized["design"].limits["noise"]
    text = report_with(sized, 0, noise=dict(tt["noise"], total=total))
    assert ("- noise at tt:" in text) == listed


@pytest.mark.parametrize("step, listed", [(-0.001, True), (0.001, False)])
def test_report_lists_a_headroom_just_short(sized, step, listed):
    tt = sized["results"][0]
    headroom = [(name, need + step, need) if name == "folding sink" else (name, vds, need)
                for name, vds, need in tt["headroom"]]
    text = report_with(sized, 0, headroom=headroom)
    assert ("- headroom at tt: folding sink" in text) == listed


def test_report_blames_the_floor_only_where_it_is_over_the_limit(sized):
    tt = sized["results"][0]
    text = report_with(sized, 0, noise=dict(tt["noise"], total=1.01 * sized["design"].limits["noise"]))
    line = next(line for line in text.splitlines() if line.startswith("- noise at tt:"))
    assert junction_floor(tt) < sized["design"].limits["noise"]
    assert "no OTA sizing meets the row" not in line

    # under the limit the floor is not the cause, so the line names the largest part
    parts = tt["noise"]["parts"]
    largest = max(parts, key=parts.get)
    assert largest in line
    assert f"{parts[largest] ** 0.5 * 1e6:.3g} uVrms" in line
    assert f"{junction_floor(tt) * 1e6:.3g} uVrms" in line
