import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kisa_gmid import corners, spice
from test_benches import NOISE, OP, at_corner, before_end_of_control, figure, lines_starting, sizes

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "powerup.sp"
POST = ROOT / "benches" / "powerup_post.py"
CASES = ROOT / "tests" / "cases"
HOT = corners.find("ff_hot", corners.locked())


def load_post():
    spec = importlib.util.spec_from_file_location("powerup_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


def control(text):
    return text.split("\n.control\n")[1].splitlines()


# deck text

def test_the_deck_drops_cleanly_to_one_kit_library_and_one_netlist():
    text = DECK.read_text()
    assert lines_starting(text, ".lib ") == [".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    assert lines_starting(text, ".include ") == []
    assert ".option abstol=1e-15 gmin=1e-18 reltol=1e-5" in text.splitlines()
    assert lines_starting(text, "xlna ") == ["xlna vdd 0 inp inn outp outn iref lna"]
    assert ".param supply={vdd}" in text.splitlines()


def test_the_supply_ramps_from_zero_and_every_node_starts_at_zero():
    text = DECK.read_text()
    assert lines_starting(text, "v_supply ") == ["v_supply vdd 0 dc {supply} pwl(0 0 {ramp} {supply})"]
    assert re.search(r"^\.param ramp=1m ", text, re.MULTILINE)
    runs = [line for line in control(text) if line.startswith("tran ")]
    assert runs == ["tran $&step $&stop 0 $&step uic"]
    assert lines_starting(text, ".nodeset") == [] and lines_starting(text, ".ic") == []


def test_the_deck_turns_off_the_transient_operating_point_before_its_run():
    lines = control(DECK.read_text())
    assert lines.index("optran 1 1 1 0 0 0") < next(index for index, line in enumerate(lines)
                                                    if line.startswith("tran "))


def test_the_run_is_bounded_by_a_count_of_points():
    text = DECK.read_text()
    found = re.search(r"^\.param ramp=\S+ stop=(\S+) points=(\d+)$", text, re.MULTILINE)
    assert found
    assert ".csparam step={stop/points}" in text.splitlines()
    bound = [int(line.split()[2]) for line in control(text) if line.startswith("stop after ")]
    assert len(bound) == 1 and bound[0] >= 2 * int(found.group(2))


def test_the_wells_the_bridge_and_the_loads_are_those_of_the_other_benches():
    text = DECK.read_text()
    assert lines_starting(text, "x_well_") == lines_starting(OP.read_text(), "x_well_")
    assert len(lines_starting(text, "x_well_")) == 16
    noise = NOISE.read_text()
    for start in ("c_load_", "e_bridge_", "c_source_", ".param source_capacitance="):
        assert lines_starting(text, start) == lines_starting(noise, start), start
    assert lines_starting(text, "v_in ") == ["v_in vin 0 dc 0"]


def reference_na(text):
    found = re.findall(r"^\.param reference=(\S+)n$", text, re.MULTILINE)
    if len(found) != 1:
        raise spice.SpiceError(f"the deck has {len(found)} lines '.param reference=...n', not one")
    return spice.number(found[0])


def test_the_reference_reaches_the_current_of_the_sizes_file():
    text = DECK.read_text()
    assert reference_na(text) == pytest.approx(sizes()["bias"]["iref_na"], rel=1e-9)
    assert lines_starting(text, "b_reference ") == [
        "b_reference vdd iref i={reference}*(1-exp(-max(v(vdd,iref),0)/(8.617333e-5*(temper+273.15))))"]
    assert reference_na(text.replace(".param reference=1n", ".param reference=1.01n")) != pytest.approx(
        sizes()["bias"]["iref_na"], rel=1e-3)
    with pytest.raises(spice.SpiceError, match="0 lines"):
        reference_na(text.replace(".param reference=1n", ".param reference=1p"))


def test_under_uic_a_nodeset_becomes_the_starting_voltage(tmp_path):
    """Why the deck holds no .nodeset: ngspice starts the node at it."""
    deck = ("nodeset under uic\nv_supply a 0 dc 1 pwl(0 0 1m 1)\nr_top a b 1meg\nr_bottom b 0 1meg\nc_hold b 0 1n\n"
            ".nodeset v(b)=0.5\n.control\ntran 10u 1m 0 10u uic\nlet first = v(b)[0]\necho \"first_v = $&first\"\n"
            ".endc\n.end\n")
    assert figure(spice.run(deck, tmp_path, "nodeset"), "first_v") == pytest.approx(0.5, abs=0.01)


# post script on synthetic waveforms

def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def transient(time, output, vcm=0.72, stop=None):
    """A power-up plot with both outputs on the given common mode and the other probes at rest."""
    time = np.asarray(time, dtype=float)
    flat = np.full_like(time, 0.5)
    vectors = {"time": time, "v(vdd)": np.full_like(time, 1.8), "v(xlna.vcm)": np.full_like(time, vcm),
               "v(outp)": np.asarray(output, dtype=float), "v(outn)": np.asarray(output, dtype=float),
               "v(xlna.gp)": flat, "v(xlna.gn)": flat, "v(xlna.vpr)": flat, "v(xlna.vbp)": flat,
               "v(xlna.vbnc)": flat, "v(xlna.vbpc)": flat, "v(xlna.cmc)": flat,
               "i(v_supply)": np.full_like(time, -36e-9),
               "planned_stop": np.full_like(time, time[-1] if stop is None else stop)}
    return vectors


def test_an_exponential_settles_at_its_time_constant_times_the_log_of_its_step_over_the_band():
    time = np.linspace(1e-5, 10, 20001)
    output = 0.72 - 0.1 * np.exp(-time / 0.5)
    assert post.figures(transient(time, output))["settle_ms"] == pytest.approx(500 * math.log(5), rel=1e-4)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_settling_is_read_on_the_edge_that_the_waveform_crosses(sign):
    time = np.linspace(0, 10, 11)
    output = 0.72 + sign * np.array([0.1, 0.05, 0.03, 0.02, 0.012, 0.008, 0.005, 0.003, 0.002, 0.001, 0.0])
    # 12 mV at 4 s and 8 mV at 5 s cross 10 mV at 4.5 s
    assert post.last_entry(time, output, 0.72, band=0.010) == pytest.approx(4.5, rel=1e-12)


def test_a_waveform_that_leaves_the_band_again_settles_at_its_last_entry():
    time = np.arange(11.0)
    first = np.array([0, 0.70, 0.72, 0.72, 0.74, 0.72, 0.72, 0.72, 0.72, 0.72, 0.72])
    second = np.array([0, 0.70, 0.72, 0.72, 0.72, 0.72, 0.69, 0.72, 0.72, 0.72, 0.72])
    assert post.last_entry(time, first, 0.72, band=0.010) == pytest.approx(4.5)
    # 0.69 V at 6 s to 0.72 V at 7 s crosses 0.71 V two thirds of the way
    assert post.last_entry(time, second, 0.72, band=0.010) == pytest.approx(6 + 2 / 3)
    # and the 20 mV band's lower edge of 0.70 V one third of the way
    longer = transient(np.append(time, 30.0), np.append(second, 0.72))
    assert post.figures(longer)["settle_ms"] == pytest.approx((6 + 1 / 3) * 1e3)


def test_a_waveform_that_never_enters_the_band_fails():
    time = np.linspace(0, 10, 11)
    with pytest.raises(post.PostError, match=r"ends -35.00 mV from 0.7200 V, outside the 10 mV band"):
        post.last_entry(time, np.full_like(time, 0.685), 0.72, band=0.010)


def test_an_end_just_past_the_band_fails_and_just_inside_passes():
    time = np.linspace(0, 10, 11)
    output = np.full_like(time, 0.72)
    output[0] = 0
    output[-1] = 0.72 + 0.0101
    with pytest.raises(post.PostError, match="outside"):
        post.last_entry(time, output, 0.72, band=0.010)
    output[-1] = 0.72 + 0.0099
    # from 0 V at 0 s to 0.72 V at 1 s, the lower edge of 0.71 V is crossed at 0.71 / 0.72 s
    assert post.last_entry(time, output, 0.72, band=0.010) == pytest.approx(0.71 / 0.72, rel=1e-9)


def test_an_entry_in_the_second_half_of_the_run_fails_and_in_the_first_half_passes():
    time = np.linspace(0, 100, 1001)
    entry = 48.9 + 0.1 * 0.20 / 0.22
    assert post.figures(transient(time, np.where(time < 49, 0.5, 0.72)))["settle_ms"] == pytest.approx(entry * 1e3)
    with pytest.raises(post.PostError, match="too late to show that it stays"):
        post.figures(transient(time, np.where(time < 51, 0.5, 0.72)))


def test_a_run_that_stops_short_of_its_plan_fails():
    time = np.linspace(0, 100, 101)
    output = np.where(time < 10, 0.5, 0.72)
    assert post.figures(transient(time, output, stop=100))["settle_ms"] == pytest.approx((9 + 0.20 / 0.22) * 1e3)
    with pytest.raises(post.PostError, match="stopped at 100 s, short of its 100.001 s"):
        post.figures(transient(time, output, stop=100.001))


def test_the_post_script_prints_the_figures_and_the_points(tmp_path):
    time = np.linspace(1e-5, 10, 20001)
    output = 0.72 - 0.1 * np.exp(-time / 0.5)
    write_raw(tmp_path / post.RAW, transient(time, output))
    result = subprocess.run([sys.executable, str(POST)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "settle_ms") == pytest.approx(500 * math.log(5), rel=1e-4)
    assert figure(result.stdout, "vcm_final_v") == pytest.approx(0.72)
    assert figure(result.stdout, "vout_cm_final_v") == pytest.approx(0.72 - 0.1 * math.exp(-20), abs=1e-9)
    assert len(lines_starting(result.stdout, "point ")) == 4


def test_the_post_script_reads_the_run_folder_and_prints_no_figure_when_the_output_never_settles(tmp_path):
    time = np.linspace(0, 10, 11)
    write_raw(tmp_path / post.RAW, transient(time, np.full_like(time, 0.685)))
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "outside the 20 mV band" in result.stderr
    assert "settle_ms" not in result.stdout


def test_a_missing_garbled_or_incomplete_raw_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(POST)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0 and "no raw file" in result.stderr and result.stdout == ""
    with pytest.raises(post.PostError, match="not a number"):
        post.read_raw(CASES / "powerup_raw_garbled.raw")
    time = np.linspace(0, 10, 11)
    vectors = transient(time, np.full_like(time, 0.72))
    del vectors["planned_stop"]
    with pytest.raises(post.PostError, match="no vector planned_stop"):
        post.figures(vectors)
    vectors = transient(time, np.full_like(time, 0.72))
    vectors["time"] = vectors["time"][::-1]
    with pytest.raises(post.PostError, match="must rise"):
        post.figures(vectors)


# the bench at ff_hot

@pytest.fixture(scope="module")
def hot_run(tmp_path_factory):
    """The bench at ff_hot, with ngspice's own last crossings of a band round the final output common mode,
    and the op bench beside it."""
    folder = tmp_path_factory.mktemp("powerup_hot")
    extra = ["let output = (v(outp) + v(outn)) / 2",
             "let last = length(time) - 1",
             "let upper = output[last] + 0.01",
             "let lower = output[last] - 0.01",
             "meas tran upper_entry when output=$&upper cross=LAST",
             "meas tran lower_entry when output=$&lower cross=LAST",
             'echo "upper_entry_s = $&upper_entry"',
             'echo "lower_entry_s = $&lower_entry"']
    log = spice.run(before_end_of_control(at_corner(DECK.read_text(), HOT), extra), folder, "powerup")
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    op_log = spice.run(at_corner(OP.read_text(), HOT), folder / "op", "op")
    return log, result, op_log, post.read_raw(folder / post.RAW)


def output_common_mode(vectors):
    return (vectors["v(outp)"] + vectors["v(outn)"]) / 2


def test_the_last_entry_is_the_last_crossing_that_ngspice_measures(hot_run):
    log, _, _, vectors = hot_run
    output = output_common_mode(vectors)
    entry = max(figure(log, "upper_entry_s"), figure(log, "lower_entry_s"))
    assert post.last_entry(vectors["time"], output, output[-1], band=0.01) == pytest.approx(entry, rel=1e-3)


def test_the_post_script_settles_the_bench_run_or_fails_it_as_its_end_says(hot_run):
    _, result, _, vectors = hot_run
    output = output_common_mode(vectors)
    vcm = vectors["v(xlna.vcm)"][-1]
    if abs(output[-1] - vcm) <= post.BAND_V:
        assert result.returncode == 0, result.stderr
        settle = post.last_entry(vectors["time"], output, vcm)
        assert figure(result.stdout, "settle_ms") == pytest.approx(settle * 1e3, rel=1e-5)
        assert figure(result.stdout, "vout_cm_final_v") == pytest.approx(output[-1], rel=1e-6)
    else:
        assert result.returncode != 0 and "outside the 20 mV band" in result.stderr
        assert "settle_ms" not in result.stdout


def test_the_run_ends_at_the_operating_point_of_the_op_bench(hot_run):
    _, _, op_log, vectors = hot_run
    assert vectors["v(xlna.vcm)"][-1] == pytest.approx(figure(op_log, "vcm_v"), abs=1e-3)
    assert output_common_mode(vectors)[-1] == pytest.approx(figure(op_log, "vout_cm_v"), abs=1e-3)


def test_the_run_starts_at_zero_and_the_bias_reaches_its_current_within_ten_milliseconds(hot_run):
    _, _, op_log, vectors = hot_run
    first = {name: values[0] for name, values in vectors.items() if name.startswith("v(")}
    assert vectors["time"][0] < 1e-4
    assert all(abs(value) <= first["v(vdd)"] for value in first.values()), first
    supply = -vectors["i(v_supply)"] * 1e9
    later = vectors["time"] >= 10e-3
    assert np.all(np.abs(supply[later] / figure(op_log, "iq_na") - 1) < 0.02)
