import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kisa_gmid import corners, harmonics, spice
from kisa_gmid.bridge import Bridge, source_capacitance
from kisa_gmid import sizes as sizes_file

ROOT = Path(__file__).resolve().parent.parent
DR = ROOT / "benches" / "dr.py"
STAIRCASE = ROOT / "benches" / "dr_staircase.sp"
OP = ROOT / "benches" / "op.sp"
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "lna.sizes.json"
PROVISIONAL = CASES / "lna_sizes_provisional.json"


def load_dr():
    spec = importlib.util.spec_from_file_location("dr", DR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dr = load_dr()


def lines_starting(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


# the staircase deck

def test_the_staircase_deck_drops_cleanly_to_one_kit_library_and_one_netlist():
    text = STAIRCASE.read_text()
    assert lines_starting(text, ".lib ") == [".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    assert lines_starting(text, ".include ") == []
    assert ".option abstol=1e-15 gmin=1e-18 reltol=1e-5" in text.splitlines()
    assert ".option vntol=1e-4 itl1=1000 itl2=1000" in text.splitlines()
    assert lines_starting(text, "xlna ") == ["xlna vdd 0 inp inn outp outn iref lna"]
    assert "i_reference vdd iref dc 1n" in text.splitlines()


def test_the_staircase_deck_carries_the_wells_nodesets_bridge_and_loads_of_the_op_bench():
    text = STAIRCASE.read_text().splitlines()
    op = OP.read_text().splitlines()
    for line in op:
        if line.startswith(("x_well_", ".nodeset", "v_supply ", ".param supply")):
            assert text.count(line) == 1, line
    assert len([line for line in text if line.startswith("x_well_")]) == 16
    assert f".param source_capacitance={source_capacitance(Bridge()) * 1e12:g}p" in text
    assert "c_load_p outp 0 1p" in text and "c_load_n outn 0 1p" in text
    assert "e_bridge_p bridge_p 0 vin 0 0.5" in text and "e_bridge_n bridge_n 0 vin 0 -0.5" in text


def test_the_staircase_deck_turns_off_the_transient_operating_point_before_its_transient():
    control = STAIRCASE.read_text().split("\n.control\n")[1].splitlines()
    assert control[0] == "set num_threads=1"
    first = next(index for index, line in enumerate(control) if line.split()[:1] in (["op"], ["tran"]))
    assert control.index("optran 1 1 1 0 0 0") < first


def test_the_step_ceiling_is_the_resampling_grid():
    tran = [line for line in STAIRCASE.read_text().splitlines() if line.startswith("tran ")]
    assert len(tran) == 1
    ceiling = spice.number(tran[0].split()[4].removesuffix("u")) * 1e-6
    assert ceiling == pytest.approx(1 / (100 * dr.POINTS), rel=1e-9)


def test_the_first_staircase_spans_the_hot_corners_to_past_clipping_at_tt():
    text = STAIRCASE.read_text()
    values = dict(word.split("=") for word in lines_starting(text, ".param frequency=")[0].split()[1:])
    first = spice.number(values["first_amplitude"].removesuffix("m")) * 1e-3
    top = first * float(values["ratio"]) ** (int(values["steps"]) - 1)
    # 1% THD lies at 12 mV to 14 mV peak at the hot corners and near 0.1 V at tt
    assert first <= 5e-3 and top >= 0.3
    assert int(values["step_periods"]) >= dr.ANALYSED + dr.SETTLING


def test_the_driver_replaces_the_staircase_and_keeps_the_rest():
    text = STAIRCASE.read_text()
    changed = dr.staircase(text, 0.05, 1.1, 7, 5)
    assert lines_starting(changed, ".param frequency=") == [
        ".param frequency=100 step_periods=5 first_amplitude=0.05 ratio=1.1 steps=7"]
    assert [line for line in changed.splitlines() if not line.startswith(".param frequency=")] == \
        [line for line in text.splitlines() if not line.startswith(".param frequency=")]
    with pytest.raises(dr.DrError, match="0 lines"):
        dr.staircase(text.replace(".param frequency=", ".param tone="), 0.05, 1.1, 7, 5)
    with pytest.raises(dr.DrError, match="does not set the staircase"):
        dr.staircase(text.replace(" ratio=1.6", ""), 0.05, 1.1, 7, 5)


def test_the_run_around_the_estimate_spans_it_both_ways():
    first, ratio = dr.fine(0.1)
    top = first * ratio ** (dr.FINE_STEPS - 1)
    assert first == pytest.approx(0.1 / dr.SPAN) and top == pytest.approx(0.1 * dr.SPAN)
    assert math.sqrt(first * top) == pytest.approx(0.1)


# the steady state of the thd bench

def test_one_parameter_of_a_deck_is_replaced_on_its_own_line():
    text = ".param output_peak=0.4 feedback_capacitance=50f\n.param other=1\n"
    assert dr.with_parameter(text, "output_peak", "0.12") == ".param output_peak=0.12 feedback_capacitance=50f\n" \
        ".param other=1\n"
    with pytest.raises(dr.DrError, match="on 0 .param lines"):
        dr.with_parameter(text, "peak", "0.12")
    with pytest.raises(dr.DrError, match="on 2 .param lines"):
        dr.with_parameter(text + ".param output_peak=0.3\n", "output_peak", "0.12")


def test_the_thd_bench_sets_its_output_peak_on_one_line():
    assert "output_peak=0.123" in dr.with_parameter(dr.THD.read_text(), "output_peak", "0.123")


def test_the_slow_nodes_get_initial_voltages_before_the_control_section():
    voltages = {node: 0.5 + index / 100 for index, node in enumerate(dr.SLOW_NODES)}
    text = dr.with_initial_voltages(STAIRCASE.read_text(), voltages)
    lines = text.splitlines()
    ic = [line for line in lines if line.startswith(".ic ")]
    assert ic[0] == ".ic v(xlna.gp)=0.5" and ".ic v(outn)=0.55" in ic and ".ic v(xlna.xin.n3)=0.66" in ic
    assert ic[-1] == ".ic v(xlna.xota.vt)=0.67"
    assert len(ic) == 18 and lines.index(ic[-1]) < lines.index(".control")
    with pytest.raises(dr.DrError, match="one .control line"):
        dr.with_initial_voltages(text.replace("\n.control\n", "\n"), voltages)


def write_state(path, converged=1.0, amplitude=0.05, leave_out=None):
    values = {name: 1.0 for name in dr.thd_post.SCALARS}
    values.update(converged=converged, passes=2.0, tolerance_a=1e-15, sine_amplitude_v=amplitude)
    values.update({f"current_{node}_a": 1e-17 for node in dr.thd_post.CURRENTS})
    values.update({f"mean_{node}_v": 0.7 + index / 1000 for index, node in enumerate(dr.SLOW_NODES)})
    values.pop(leave_out, None)
    names = list(values)
    lines = ["Title: test", "Plotname: steady state", "Flags: real", f"No. Variables: {len(names) + 1}",
             "No. Points: 1", "Variables:", "\t0\tpoint\tnotype"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names, 1)]
    lines += ["Values:", " 0\t0"] + [f"\t{values[name]:.15e}" for name in names]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_steady_state_gives_its_input_amplitude_and_the_mean_of_every_slow_node(tmp_path):
    amplitude, voltages = dr.steady_voltages(write_state(tmp_path / "state.raw"))
    assert amplitude == 0.05
    assert list(voltages) == list(dr.SLOW_NODES)
    assert voltages["gp"] == pytest.approx(0.7) and voltages["in_n3"] == pytest.approx(0.716)


def test_a_steady_state_that_did_not_converge_or_lacks_a_node_fails(tmp_path):
    with pytest.raises(dr.thd_post.PostError, match="not reached in 2 passes"):
        dr.steady_voltages(write_state(tmp_path / "open.raw", converged=0.0))
    with pytest.raises(dr.DrError, match="no vector mean_fb_p1_v"):
        dr.steady_voltages(write_state(tmp_path / "short.raw", leave_out="mean_fb_p1_v"))
    with pytest.raises(dr.DrError, match="input amplitude is 0 V"):
        dr.steady_voltages(write_state(tmp_path / "zero.raw", amplitude=0.0))
    with pytest.raises(dr.thd_post.PostError, match="no steady-state record"):
        dr.steady_voltages(tmp_path / "missing.raw")


# header and netlist

def test_the_header_and_netlist_replace_the_kit_line(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "lna.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    text = dr.with_header(STAIRCASE.read_text(), header, netlist)
    assert lines_starting(text, ".lib ") == []
    assert lines_starting(text, ".include ") == [f".include {header}", f".include {netlist}"]
    assert text.splitlines()[1] == f".include {header}"


def test_a_deck_with_two_kit_lines_an_include_or_a_missing_file_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    text = STAIRCASE.read_text()
    with pytest.raises(dr.DrError, match="one .lib line"):
        dr.with_header(text + ".lib other ss\n", header, header)
    with pytest.raises(dr.DrError, match="one .lib line"):
        dr.with_header(text + ".include cells.spice\n", header, header)
    with pytest.raises(dr.DrError, match="no netlist at"):
        dr.with_header(text, header, tmp_path / "missing.spice")
    with pytest.raises(dr.DrError, match="no header at"):
        dr.with_header(text, tmp_path / "missing.spice", header)


def test_a_standalone_header_holds_the_corner(tmp_path):
    corner = corners.find("ss_hot", corners.locked())
    text = dr.standalone_header(corner, tmp_path).read_text()
    assert f".lib {spice.kit_library()} ss" in text.splitlines()
    assert ".temp 100" in text.splitlines()


def test_the_sign_off_locations_come_from_its_variables(tmp_path):
    parser_args = type("Args", (), {"corner": "tt", "folder": None, "netlist": str(dr.NETLIST)})()
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}
    folder, header, netlist = dr.locations(parser_args, environment)
    assert folder == tmp_path.resolve()
    assert header.is_absolute() and header.name == "header.spice"
    assert netlist.is_absolute() and netlist.name == "cells.spice"
    del environment["SIGNOFF_NETLIST"]
    with pytest.raises(dr.DrError, match="SIGNOFF_HEADER set without SIGNOFF_NETLIST"):
        dr.locations(parser_args, environment)


def test_an_unknown_corner_fails(tmp_path):
    parser_args = type("Args", (), {"corner": "nokit", "folder": str(tmp_path), "netlist": str(dr.NETLIST)})()
    with pytest.raises(dr.DrError, match="unknown corner 'nokit'"):
        dr.locations(parser_args, {})


# staircase settings from the log

LOG = """staircase frequency 100
staircase step_time 0.04
staircase first_amplitude 0.002
staircase ratio 1.6
staircase steps 12
"""


def test_the_staircase_settings_are_read_back_from_the_log():
    assert dr.settings(LOG) == {"frequency": 100, "step_time": 0.04, "first_amplitude": 0.002, "ratio": 1.6,
                                "steps": 12}


def test_a_garbled_or_repeated_settings_line_fails():
    with pytest.raises(dr.DrError, match="garbled or repeated"):
        dr.settings((CASES / "dr_staircase_garbled.txt").read_text())
    with pytest.raises(dr.DrError, match="garbled or repeated"):
        dr.settings(LOG + "staircase steps 12\n")
    with pytest.raises(spice.SpiceError, match="not a number"):
        dr.settings(LOG.replace("0.04", "40m"))
    with pytest.raises(dr.DrError, match="gives no ratio"):
        dr.settings(LOG.replace("staircase ratio 1.6\n", ""))


def test_a_step_too_short_to_settle_or_a_staircase_that_falls_fails():
    with pytest.raises(dr.DrError, match="not 4 whole periods"):
        dr.settings(LOG.replace("0.04", "0.03"))
    with pytest.raises(dr.DrError, match="not 4 whole periods"):
        dr.settings(LOG.replace("0.04", "0.045"))
    with pytest.raises(dr.DrError, match="must start above zero and rise"):
        dr.settings(LOG.replace("ratio 1.6", "ratio 0.9"))
    with pytest.raises(dr.DrError, match="1.5 steps"):
        dr.settings(LOG.replace("steps 12", "steps 1.5"))


# the 1% point

def test_a_power_law_gives_its_own_one_percent_point():
    amplitudes = 0.002 * 1.6 ** np.arange(12)
    thds = 0.01 * (amplitudes / 0.0731) ** 2
    index, amplitude = dr.crossing(amplitudes, thds)
    assert amplitudes[index - 1] < 0.0731 <= amplitudes[index]
    assert amplitude == pytest.approx(0.0731, rel=1e-12)


def test_a_step_just_past_one_percent_is_the_crossing():
    amplitudes = [0.01, 0.02, 0.04]
    index, amplitude = dr.crossing(amplitudes, [0.001, 0.0100001, 0.05])
    assert index == 1 and amplitude == pytest.approx(0.02, rel=1e-5) and amplitude < 0.02
    index, amplitude = dr.crossing(amplitudes, [0.001, 0.0099999, 0.05])
    assert index == 2 and amplitude == pytest.approx(0.02, rel=1e-5) and amplitude > 0.02
    assert dr.crossing(amplitudes, [0.001, 0.01, 0.05]) == (1, pytest.approx(0.02, rel=1e-12))


def test_unequal_neighbours_pull_the_point_toward_the_nearer_one_in_both_orders():
    amplitudes = [0.01, 0.02]
    # lower neighbour far below, upper just over: near the upper step
    _, near_upper = dr.crossing(amplitudes, [0.0001, 0.011])
    # lower neighbour just under, upper far over: near the lower step
    _, near_lower = dr.crossing(amplitudes, [0.009, 0.9])
    assert near_upper == pytest.approx(0.02 * (1 / 1.1) ** (1 / math.log2(110)), rel=1e-12)
    assert near_lower == pytest.approx(0.01 * (1 / 0.9) ** (1 / math.log2(100)), rel=1e-12)
    assert 0.019 < near_upper < 0.02 and 0.01 < near_lower < 0.0102


def test_the_first_crossing_counts_when_thd_is_not_monotonic():
    amplitudes = 0.01 * 2.0 ** np.arange(6)
    # a dip below the crossing does not matter
    index, amplitude = dr.crossing(amplitudes, [0.005, 0.002, 0.005, 0.02, 0.05, 0.1])
    assert index == 3 and amplitude == pytest.approx(0.04 * 2 ** 0.5)
    # THD that falls back under 1% above the crossing does not extend the range
    index, amplitude = dr.crossing(amplitudes, [0.001, 0.005, 0.02, 0.008, 0.005, 0.03])
    assert index == 2 and amplitude == pytest.approx(0.02 * 2 ** 0.5)


def test_no_step_at_one_percent_fails():
    with pytest.raises(dr.DrError, match="no step reaches 1% THD; the largest, 40 mV, gives 0.999%"):
        dr.crossing([0.01, 0.02, 0.04], [0.001, 0.005, 0.00999])


def test_a_smallest_step_at_or_over_one_percent_fails():
    with pytest.raises(dr.DrError, match="the smallest step, 10 mV, already gives 1.000% THD"):
        dr.crossing([0.01, 0.02], [0.01, 0.05])
    with pytest.raises(dr.DrError, match="the smallest step"):
        dr.crossing([0.01, 0.02], [0.02, 0.005])


@pytest.mark.parametrize("amplitudes, thds, message", [
    ([0.01, 0.02], [0.001], "one length"),
    ([0.01], [0.001], "two steps or more"),
    ([0.01, float("nan")], [0.001, 0.02], "not a finite number"),
    ([0.01, 0.02], [0.0, 0.02], "positive"),
    ([0.01, -0.02], [0.001, 0.02], "positive"),
    ([0.02, 0.01], [0.001, 0.02], "rise"),
    ([0.01, 0.01], [0.001, 0.02], "rise"),
])
def test_garbled_steps_fail(amplitudes, thds, message):
    with pytest.raises(dr.DrError, match=message):
        dr.crossing(amplitudes, thds)


def test_the_output_at_the_point_is_taken_log_log_between_the_same_steps():
    assert dr.between([0.01, 0.04], [0.08, 0.2], 0.02, 1) == pytest.approx(math.sqrt(0.08 * 0.2))


def test_the_steps_around_the_point_must_be_settled():
    rows = [dr.Step(0.01, 0.08, 0.005, 1e-5), dr.Step(0.02, 0.16, 0.02, 2e-3), dr.Step(0.04, 0.3, 0.1, 1e-5)]
    with pytest.raises(dr.DrError, match="the step at 20 mV is not settled"):
        dr.settled(rows, 1)
    with pytest.raises(dr.DrError, match="the step at 20 mV is not settled"):
        dr.settled(rows, 2)
    rows[1] = dr.Step(0.02, 0.16, 0.02, 0.999e-3)
    dr.settled(rows, 1)
    dr.settled(rows, 2)


# a synthetic staircase record through the harmonics

GAIN = 8.0
TOP = 0.1
# out = GAIN vin + CUBE vin^3 gives H3 = CUBE A^3 / 4 and H1 = GAIN A + 3 CUBE A^3 / 4,
# so THD is 1% where CUBE A^2 (1 - 0.03) / 4 = 0.01 GAIN
CUBE = 0.04 * GAIN / (0.97 * TOP ** 2)


def record(values, stop=None, cube=CUBE, ceiling=None):
    step_time = values["step_time"]
    count = int(values["steps"])
    ceiling = ceiling or 1 / (values["frequency"] * dr.POINTS)
    points = int(round(count * step_time / ceiling))
    time = np.linspace(0, count * step_time, points + 1)
    amplitude = values["first_amplitude"] * values["ratio"] ** np.minimum(np.floor(time / step_time + 1e-6),
                                                                          count - 1)
    tone = amplitude * np.sin(2 * np.pi * values["frequency"] * time)
    output = GAIN * tone + cube * tone ** 3
    kept = time <= (stop if stop is not None else time[-1])
    return {"time": time[kept], "v(vin)": tone[kept], "v(outp)": output[kept] / 2, "v(outn)": -output[kept] / 2}


def test_a_cubic_record_gives_its_one_percent_point_by_hand():
    values = dr.settings(LOG)
    rows = dr.steps(record(values), values)
    assert len(rows) == 12
    for index, row in enumerate(rows):
        amplitude = 0.002 * 1.6 ** index
        first = GAIN * amplitude + 3 * CUBE * amplitude ** 3 / 4
        assert row.amplitude == pytest.approx(amplitude, rel=1e-6)
        assert row.output == pytest.approx(first, rel=1e-5)
        assert row.thd == pytest.approx(CUBE * amplitude ** 3 / 4 / first, rel=1e-4)
        assert row.leakage < 1e-6
    index, amplitude = dr.crossing([row.amplitude for row in rows], [row.thd for row in rows])
    # THD is not quite a power law of the amplitude, so the log-log step leaves a little
    assert amplitude == pytest.approx(TOP, rel=0.005)


def test_a_record_that_stops_short_fails():
    values = dr.settings(LOG)
    with pytest.raises(dr.DrError, match="stops at 0.47"):
        dr.steps(record(values, stop=0.47), values)


def test_a_record_without_the_output_fails():
    values = dr.settings(LOG)
    vectors = record(values)
    del vectors["v(outn)"]
    with pytest.raises(dr.DrError, match="no vector v\\(outn\\)"):
        dr.steps(vectors, values)


def test_a_record_that_is_not_the_stated_staircase_fails():
    values = dr.settings(LOG)
    vectors = record(values)
    with pytest.raises(dr.DrError, match="step 2 of the record holds 0.0032 V at the input, not the 0.00336 V"):
        dr.steps(vectors, dict(values, ratio=1.68))


def test_a_record_coarser_than_the_grid_fails():
    values = dr.settings(LOG)
    with pytest.raises(harmonics.HarmonicsError, match="longer than"):
        dr.steps(record(values, ceiling=2 / (values["frequency"] * dr.POINTS)), values)


# noise from the noise bench's band run

def write_band(path, frequency, density):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real", "No. Variables: 3",
             f"No. Points: {len(frequency)}", "Variables:", "\t0\tfrequency\tfrequency",
             "\t1\tinoise_spectrum\tvoltage-density", "\t2\tonoise_spectrum\tvoltage-density", "Values:"]
    for point, (f, value) in enumerate(zip(frequency, density)):
        lines += [f" {point}\t{f:.15e}", f"\t{value:.15e}", f"\t{8 * value:.15e}"]
    Path(path, dr.noise_post.BAND).write_text("\n".join(lines) + "\n")


def test_the_band_integral_of_one_over_f_is_its_log(tmp_path):
    frequency = np.logspace(math.log10(5), math.log10(200), 65)
    write_band(tmp_path, frequency, 1e-6 / np.sqrt(frequency))
    expected = 1e-6 * math.sqrt(math.log(40))
    assert dr.noise_rms(f"vn_uvrms = {expected * 1e6 * 1.009:.6g}\n", tmp_path) == pytest.approx(expected, rel=1e-9)


def test_a_band_integral_off_the_noise_deck_figure_or_a_missing_band_fails(tmp_path):
    frequency = np.logspace(math.log10(5), math.log10(200), 65)
    write_band(tmp_path, frequency, 1e-6 / np.sqrt(frequency))
    expected = 1e-6 * math.sqrt(math.log(40))
    with pytest.raises(dr.DrError, match="is not the noise deck's"):
        dr.noise_rms(f"vn_uvrms = {expected * 1e6 * 1.011:.6g}\n", tmp_path)
    with pytest.raises(dr.DrError, match="0 lines 'vn_uvrms"):
        dr.noise_rms("vn = 1\n", tmp_path)
    with pytest.raises(dr.noise_post.PostError, match="no raw file"):
        dr.noise_rms("vn_uvrms = 1\n", tmp_path / "missing")


# the whole bench

def run(environment, *args):
    return subprocess.run([sys.executable, str(DR), *args], cwd=ROOT, env=environment, capture_output=True,
                          text=True)


def test_no_pass_at_all_is_refused():
    result = run(dict(os.environ), "--passes", "0")
    assert result.returncode == 2 and "--passes must be 1 or more" in result.stderr


def test_a_wider_first_staircase_changes_only_its_number_of_steps():
    text = STAIRCASE.read_text()
    assert dr.coarse(text, None) == text
    wider = dr.coarse(text, 13)
    assert len(wider.splitlines()) == len(text.splitlines())
    changed = [(before, after) for before, after in zip(text.splitlines(), wider.splitlines()) if before != after]
    assert changed == [(".param frequency=100 step_periods=4 first_amplitude=3m ratio=1.6 steps=11",
                        ".param frequency=100 step_periods=4 first_amplitude=3m ratio=1.6 steps=13")]


def test_a_first_staircase_of_one_step_is_refused():
    result = run(dict(os.environ), "--coarse-steps", "1")
    assert result.returncode == 2 and "--coarse-steps must be 2 or more" in result.stderr


def test_a_simulation_that_fails_fails_the_bench(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /nokit/sky130.lib.spice tt\n.temp 27\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(dr.NETLIST))
    result = run(environment)
    assert result.returncode != 0
    assert "dr: ngspice failed" in result.stderr
    assert "dr_db" not in result.stdout


figure = dr.figure


def sizes():
    return sizes_file.load(SIZES if SIZES.is_file() else PROVISIONAL)


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dr")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = run(environment, "--corner", "tt", "--folder", str(folder))
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_the_bench_prints_dr_as_the_input_at_one_percent_over_the_noise(tt_run):
    vin = figure(tt_run, "vin_max_mvrms") * 1e-3
    noise = figure(tt_run, "vn_uvrms") * 1e-6
    assert figure(tt_run, "dr_db") == pytest.approx(20 * math.log10(vin / noise), abs=0.01)


def test_the_output_at_one_percent_is_the_input_times_cseries_over_cf(tt_run):
    caps = sizes()["cap_array"]
    unit = caps["unit_ff"] * 1e-15
    cs = source_capacitance(Bridge())
    cin = caps["cin_units"] * unit
    gain = cs * cin / (cs + cin) / (caps["cf_units"] * unit)
    peak = figure(tt_run, "vin_max_mvrms") * 1e-3 * math.sqrt(2)
    assert figure(tt_run, "vout_max_vpp") / 2 == pytest.approx(gain * peak, rel=0.05)


def test_at_tt_the_steady_state_lowers_the_point_below_the_first_run_from_the_operating_point(tt_run):
    # DR-20: under the tone the CMFB sense stacks pull the output common mode down
    assert figure(tt_run, "vin_max_mvrms") < figure(tt_run, "vin_coarse_mvrms")
    steady = [line.split() for line in tt_run.splitlines() if line.startswith("pass 1 vin_steady_mvrms ")]
    assert len(steady) == 1
    assert float(steady[0][3]) < figure(tt_run, "vin_max_mvrms")


# the study of the input range, studies/dr_range/run.py

def load_range_study():
    spec = importlib.util.spec_from_file_location("dr_range_run", ROOT / "studies" / "dr_range" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CAP_ARRAY = """.subckt lna_cap_array INP INN GP GN OUTP OUTN VSS
XCin_p GP INP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=40 m=40
XCin_n GN INN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=40 m=40
XCf_p GP OUTN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
XCf_n GN OUTP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1
.ends
"""


def test_the_range_study_sets_cf_and_cin_in_units_and_nothing_else():
    study = load_range_study()
    assert study.with_units(CAP_ARRAY, 1, 40) == CAP_ARRAY
    copy = study.with_units(CAP_ARRAY, 8, 20).splitlines()
    assert copy[1].endswith("INP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=20 m=20")
    assert copy[4].endswith("OUTP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=8 m=8")
    assert [copy[0], copy[5]] == [CAP_ARRAY.splitlines()[0], ".ends"]
    with pytest.raises(study.StudyError, match="1 lines 'XCf_"):
        study.with_units(CAP_ARRAY.replace("XCf_n", "XC_n"), 2, 40)


def test_the_range_study_gain_by_hand_is_cseries_over_cf():
    study = load_range_study()
    assert study.gain_by_hand(1, 40) == pytest.approx(8)
    assert study.gain_by_hand(8, 40) == pytest.approx(1)
    assert study.gain_by_hand(1, 20) == pytest.approx(20 / 3)


def test_the_range_study_thd_deck_takes_the_output_peak_and_cf(tmp_path):
    study = load_range_study()
    lines = study.thd_deck(tmp_path / "cf4_cin40.spice", "ff_hot", 4, 0.65).splitlines()
    assert ".param output_peak=0.65 feedback_capacitance=200f periods=2 points_per_period=500" in lines
    assert [".temp 100", f".include {tmp_path / 'cf4_cin40.spice'}"] == lines[2:4]
    assert lines[1] == f".lib {spice.kit_library()} ff"


@pytest.mark.parametrize("job, message", [("1:40:tt:steady:1", "a job is"), ("1:40:tt:hot:1:13", "a start is"),
                                          ("0:40:tt:steady:1:13", "1 or more"), ("1:40:tt:steady:1:wide", "whole"),
                                          ("thd:1:40:tt:2.0", "within the supply"), ("thd:1:40:tt", "a thd job")])
def test_a_garbled_range_study_job_fails(job, message):
    study = load_range_study()
    with pytest.raises(study.StudyError, match=message):
        study.parse(job)
