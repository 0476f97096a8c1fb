import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius
from scipy.special import iv

from kisa_gmid import corners, harmonics, spice
from kisa_gmid.bridge import Bridge, source_capacitance
from test_benches import OP, NOISE, at_corner, lines_starting, sizes, stated_reference_na

ROOT = Path(__file__).resolve().parent.parent
SHORT = ROOT / "benches" / "thd.sp"
LONG = ROOT / "benches" / "thd_long.sp"
POST = ROOT / "benches" / "thd_post.py"
CASES = ROOT / "tests" / "cases"
FREQUENCY = 100.0
FF_HOT = corners.find("ff_hot", corners.locked())


def load_post():
    spec = importlib.util.spec_from_file_location("thd_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


def tone(time, amplitudes, phases=None, frequency=FREQUENCY):
    """A mean and harmonics 1.. of the given peak amplitudes, each a sine with its phase."""
    phases = phases or [0.0] * len(amplitudes)
    value = np.full_like(time, amplitudes[0])
    for order in range(1, len(amplitudes)):
        value = value + amplitudes[order] * np.sin(2 * np.pi * order * frequency * time + phases[order])
    return value


def simulator_time(stop, step, seed=1):
    """Rising time points no further apart than step, as a simulator's accepted points fall."""
    random = np.random.default_rng(seed)
    steps = random.uniform(0.2, 1.0, int(2 * stop / step)) * step
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


# harmonics

def test_a_tone_with_a_one_percent_third_harmonic_gives_one_percent():
    time = np.arange(3001) / 3000 * 0.03
    result = harmonics.spectrum(time, tone(time, [0, 0.4, 0, 0.004]), FREQUENCY, 2)
    assert result.thd() * 100 == pytest.approx(1.0, rel=1e-9)
    # on the simulator's own uneven points, resampled linearly
    time = simulator_time(0.03, 1e-5)
    result = harmonics.spectrum(time, tone(time, [0, 0.4, 0, 0.004]), FREQUENCY, 2)
    assert result.thd() * 100 == pytest.approx(1.0, rel=1e-4)


def test_each_harmonic_lands_in_its_own_bin():
    time = np.arange(4001) / 4000 * 0.04
    amplitudes = [0.1, 0.4, 0.002, 0.004, 0.0008, 0.0012]
    phases = [0, 0.3, 1.1, -0.7, 2.0, -2.5]
    result = harmonics.spectrum(time, tone(time, amplitudes, phases), FREQUENCY, 3)
    assert result.amplitudes == pytest.approx(amplitudes, rel=1e-9, abs=1e-12)
    assert result.thd() == pytest.approx(math.hypot(0.002, 0.004, 0.0008, 0.0012) / 0.4, rel=1e-9)


def test_a_dc_offset_is_the_mean_and_leaves_the_thd_alone():
    time = np.arange(3001) / 3000 * 0.03
    plain = harmonics.spectrum(time, tone(time, [0, 0.4, 0.001, 0.004]), FREQUENCY, 2)
    offset = harmonics.spectrum(time, tone(time, [0.57, 0.4, 0.001, 0.004]), FREQUENCY, 2)
    assert offset.amplitudes[0] == pytest.approx(0.57, rel=1e-12)
    assert offset.thd() == pytest.approx(plain.thd(), rel=1e-12)


def test_a_linear_drift_is_removed_and_reported():
    time = np.arange(4001) / 4000 * 0.04
    drifting = tone(time, [0, 0.4, 0, 0.004]) + 0.05 * time
    result = harmonics.spectrum(time, drifting, FREQUENCY, 3)
    assert result.drift == pytest.approx(0.05 / FREQUENCY, rel=1e-9)
    assert result.thd() * 100 == pytest.approx(1.0, rel=1e-9)


def test_the_window_is_the_last_whole_periods_of_the_record():
    time = np.arange(5001) / 5000 * 0.05
    value = np.where(time < 0.025, 0.0, tone(time, [0, 0.4, 0, 0.004]))
    result = harmonics.spectrum(time, value, FREQUENCY, 2)
    assert result.start == pytest.approx(0.03) and result.stop == 0.05
    assert result.thd() * 100 == pytest.approx(1.0, rel=1e-9)


def test_a_tone_off_the_stated_frequency_is_not_coherent_and_fails():
    time = np.arange(3001) / 3000 * 0.03
    with pytest.raises(harmonics.HarmonicsError, match="not 2 whole periods"):
        harmonics.spectrum(time, tone(time, [0, 0.4], frequency=101.0), FREQUENCY, 2)


@pytest.mark.parametrize("share, fails", [(1.01e-3, True), (0.99e-3, False)])
def test_power_between_the_harmonics_just_past_the_limit_fails(share, fails):
    time = np.arange(3001) / 3000 * 0.03
    # 150 Hz falls between the harmonics of a two-period window; as a cosine
    # it has the same mean in both periods and so no drift
    value = tone(time, [0, 0.4]) + share * 0.4 * np.cos(2 * np.pi * 150 * time)
    if fails:
        with pytest.raises(harmonics.HarmonicsError, match="outside the harmonic bins"):
            harmonics.spectrum(time, value, FREQUENCY, 2)
    else:
        assert harmonics.spectrum(time, value, FREQUENCY, 2).leakage == pytest.approx(share, rel=1e-5)


def test_a_record_shorter_than_the_window_fails():
    time = np.arange(1991) / 1000 * 0.01
    with pytest.raises(harmonics.HarmonicsError, match="fewer than the 2 asked"):
        harmonics.spectrum(time, tone(time, [0, 0.4]), FREQUENCY, 2)


@pytest.mark.parametrize("periods", [1, 2.5, 0])
def test_fewer_than_two_or_broken_periods_fail(periods):
    time = np.arange(3001) / 3000 * 0.03
    with pytest.raises(harmonics.HarmonicsError, match="two whole periods"):
        harmonics.spectrum(time, tone(time, [0, 0.4]), FREQUENCY, periods)


def test_a_time_that_does_not_rise_fails():
    time = np.arange(3001) / 3000 * 0.03
    time[2000] = time[1999]
    with pytest.raises(harmonics.HarmonicsError, match="does not rise at point 2000"):
        harmonics.spectrum(time, tone(time, [0, 0.4]), FREQUENCY, 2)


def test_steps_coarser_than_the_grid_fail():
    time = np.arange(1501) / 1500 * 0.03
    with pytest.raises(harmonics.HarmonicsError, match="longer than"):
        harmonics.spectrum(time, tone(time, [0, 0.4]), FREQUENCY, 2, points=1000)
    assert harmonics.spectrum(time, tone(time, [0, 0.4]), FREQUENCY, 2, points=500).amplitudes[1] == \
        pytest.approx(0.4, rel=1e-4)


def test_a_nan_fails():
    time = np.arange(3001) / 3000 * 0.03
    value = tone(time, [0, 0.4])
    value[2500] = np.nan
    with pytest.raises(harmonics.HarmonicsError, match="not a finite number"):
        harmonics.spectrum(time, value, FREQUENCY, 2)


def test_a_zero_fundamental_fails():
    time = np.arange(3001) / 3000 * 0.03
    with pytest.raises(harmonics.HarmonicsError, match="fundamental is zero"):
        harmonics.spectrum(time, np.full_like(time, 0.7), FREQUENCY, 2)
    with pytest.raises(harmonics.HarmonicsError, match="fundamental is zero"):
        harmonics.thd([0.7, 0, 0.01, 0, 0, 0])
    with pytest.raises(harmonics.HarmonicsError, match="needs 6 amplitudes"):
        harmonics.thd([0.7, 0.4, 0.01])


# raw files

def write_raw(path, vectors, plot="Transient Analysis"):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def test_a_raw_file_gives_the_spectrum_of_one_output_against_the_other(tmp_path):
    time = np.arange(1501) / 1500 * 0.03
    differential = tone(time, [0, 0.4, 0, 0.004])
    write_raw(tmp_path / "thd.raw", {"time": time, "v(outp)": 0.57 + differential / 2,
                                     "v(outn)": 0.57 - differential / 2})
    result = harmonics.from_raw(tmp_path / "thd.raw", "v(outp)", FREQUENCY, 2, reference="v(outn)", points=500)
    assert result.thd() * 100 == pytest.approx(1.0, rel=1e-9)
    assert result.amplitudes[0] == pytest.approx(0, abs=1e-12)


def test_a_missing_garbled_or_incomplete_raw_file_fails(tmp_path):
    with pytest.raises(harmonics.HarmonicsError, match="no raw file"):
        harmonics.from_raw(tmp_path / "thd.raw", "v(outp)", FREQUENCY, 2)
    with pytest.raises(harmonics.HarmonicsError, match="holds 8 numbers, not 9"):
        harmonics.from_raw(CASES / "thd_raw_garbled.raw", "v(outp)", FREQUENCY, 2)
    time = np.arange(1501) / 1500 * 0.03
    write_raw(tmp_path / "thd.raw", {"time": time, "v(outp)": tone(time, [0, 0.4])})
    with pytest.raises(harmonics.HarmonicsError, match="no vector v\\(outn\\)"):
        harmonics.from_raw(tmp_path / "thd.raw", "v(outp)", FREQUENCY, 2, reference="v(outn)")


# post script

def state_vectors(**changes):
    values = {name: 0.0 for name in post.SCALARS}
    values.update(passes=2, converged=1, tolerance_a=6.283e-15, ac_gain_v_per_v=7.3, sine_amplitude_v=0.0513,
                  frequency_hz=FREQUENCY, periods_analysed=2, points=500, output_peak_v=0.4,
                  op_gp_v=0.717, op_outp_v=0.721, op_outn_v=0.721, op_cms_v=0.717,
                  mean_gp_v=0.716, mean_outp_v=0.579, mean_outn_v=0.578, mean_cms_v=0.7169)
    values.update({f"current_{node}_a": 1e-16 for node in post.CURRENTS})
    values.update(changes)
    return {"point": np.zeros(1), **{name: np.array([value]) for name, value in values.items()}}


def write_run(folder, amplitude=0.4, **changes):
    time = np.arange(1501) / 1500 * 0.03
    differential = tone(time, [0, amplitude, 0, amplitude / 100])
    write_raw(folder / post.WAVEFORM, {"time": time, "v(outp)": 0.579 + differential / 2,
                                        "v(outn)": 0.578 - differential / 2})
    write_raw(folder / post.STATE, state_vectors(**changes), plot="unknown")


def run_post(folder):
    return subprocess.run([sys.executable, str(POST)], cwd=folder, capture_output=True, text=True)


def figure(text, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    assert len(found) == 1, f"{name} appears {len(found)} times"
    return float(found[0])


def test_the_post_script_prints_the_thd_the_amplitude_and_the_shifts(tmp_path):
    write_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "thd_pct") == pytest.approx(1.0, rel=1e-9)
    assert figure(result.stdout, "h3_pct") == pytest.approx(1.0, rel=1e-9)
    assert figure(result.stdout, "vout_pp_v") == pytest.approx(0.8, rel=1e-9)
    assert figure(result.stdout, "shift_gp_mv") == pytest.approx(-1.0, rel=1e-6)
    assert figure(result.stdout, "shift_out_cm_mv") == pytest.approx(-142.5, rel=1e-6)
    assert figure(result.stdout, "vout_dc_mv") == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("missing", [post.WAVEFORM, post.STATE])
def test_the_post_script_fails_on_a_missing_file(tmp_path, missing):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "no raw file" in result.stderr or "no steady-state record" in result.stderr
    assert "thd_pct" not in result.stdout


def test_the_post_script_fails_on_a_garbled_waveform(tmp_path):
    write_run(tmp_path)
    (tmp_path / post.WAVEFORM).write_text((CASES / "thd_raw_garbled.raw").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0 and "holds 8 numbers, not 9" in result.stderr


def test_a_record_without_a_vector_fails(tmp_path):
    write_run(tmp_path)
    vectors = state_vectors()
    del vectors["current_cms_a"]
    write_raw(tmp_path / post.STATE, vectors, plot="unknown")
    with pytest.raises(post.PostError, match="no vector current_cms_a"):
        post.read_state(tmp_path / post.STATE)


def test_a_loop_that_did_not_settle_fails(tmp_path):
    write_run(tmp_path, converged=0, passes=8)
    result = run_post(tmp_path)
    assert result.returncode != 0 and "not reached in 8 passes" in result.stderr


@pytest.mark.parametrize("share, fails", [(1.001, True), (0.999, False)])
def test_a_mean_current_just_past_the_tolerance_fails(tmp_path, share, fails):
    write_run(tmp_path, current_fb_p1_a=-6.283e-15 * share)
    result = run_post(tmp_path)
    assert (result.returncode != 0) == fails, result.stderr
    if fails:
        assert "into fb_p1" in result.stderr


@pytest.mark.parametrize("first, second", [("gp", "in_n3"), ("in_n3", "gp")])
def test_the_largest_mean_current_is_the_one_reported(first, second):
    state = {name: float(value[0]) for name, value in state_vectors().items()}
    state[f"current_{first}_a"] = 3e-15
    state[f"current_{second}_a"] = -2e-15
    assert post.steady_state(state) == pytest.approx(3e-15)
    state[f"current_{first}_a"] = 7e-15
    with pytest.raises(post.PostError, match=f"into {first} "):
        post.steady_state(state)


@pytest.mark.parametrize("amplitude, fails", [(0.4 * 1.0101, True), (0.4 * 1.0099, False),
                                              (0.4 * 0.9899, True), (0.4 * 0.9901, False)])
def test_an_output_amplitude_just_off_0p8_vpp_fails(tmp_path, amplitude, fails):
    write_run(tmp_path, amplitude=amplitude)
    result = run_post(tmp_path)
    assert (result.returncode != 0) == fails, result.stderr


# deck text

def circuit(path):
    """The lines of a deck before its control section, without comments and blank lines."""
    text = path.read_text().split("\n.control\n")[0]
    return [line for line in text.splitlines()[1:] if line and not line.startswith("*")]


@pytest.mark.parametrize("deck", [SHORT, LONG])
def test_a_thd_deck_is_a_bench_of_the_usual_form(deck):
    text = deck.read_text()
    assert lines_starting(text, ".lib ") == [".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    assert lines_starting(text, ".include ") == []
    lines = text.splitlines()
    assert ".option abstol=1e-15 gmin=1e-18 reltol=1e-5" in lines
    assert ".option vntol=1e-4 itl1=1000 itl2=1000" in lines
    assert lines_starting(text, "xlna ") == ["xlna vdd 0 inp inn outp outn iref lna"]
    assert "v_supply vdd 0 dc {supply}" in lines and ".param supply={vdd}" in lines
    assert stated_reference_na(text) == pytest.approx(sizes()["bias"]["iref_na"], rel=1e-9)
    assert "c_load_p outp 0 1p" in lines and "c_load_n outn 0 1p" in lines
    assert f".param source_capacitance={source_capacitance(Bridge()) * 1e12:g}p" in lines
    assert "e_bridge_p bridge_p 0 vin 0 0.5" in lines and "e_bridge_n bridge_n 0 vin 0 -0.5" in lines
    assert "v_in vin 0 dc 0 ac 1 sin(0 {amplitude} {frequency})" in lines
    control = text.split("\n.control\n")[1].splitlines()
    assert control.count("optran 1 1 1 0 0 0") == 1
    first = next(index for index, line in enumerate(control) if line.split()[:1] in (["op"], ["ac"], ["tran"]))
    assert control.index("optran 1 1 1 0 0 0") < first
    assert "set num_threads=1" in control


@pytest.mark.parametrize("deck", [SHORT, LONG])
def test_the_thd_decks_carry_the_well_diodes_and_nodesets_of_the_op_bench(deck):
    wanted = [line for line in OP.read_text().splitlines() if line.startswith(("x_well_", ".nodeset "))]
    assert len([line for line in wanted if line.startswith("x_well_")]) == 16
    assert [line for line in deck.read_text().splitlines() if line.startswith(("x_well_", ".nodeset "))] == wanted


def test_the_replica_is_the_one_of_the_noise_bench():
    def replica(text):
        lines = text.splitlines()
        start = lines.index(".subckt element_replica d g s b")
        return lines[start:lines.index(".ends element_replica") + 1]
    assert replica(SHORT.read_text()) == replica(NOISE.read_text())


def test_the_tone_and_the_feedback_capacitor_are_those_of_the_spec_and_the_sizes():
    lines = SHORT.read_text().splitlines()
    assert ".param frequency=100 amplitude=50m" in lines
    parameters = next(line for line in lines if line.startswith(".param output_peak="))
    caps = sizes()["cap_array"]
    assert f"feedback_capacitance={caps['cf_units'] * caps['unit_ff']:g}f" in parameters.split()
    assert "output_peak=0.4" in parameters.split()


def test_the_long_form_shares_the_circuit_of_the_short_form():
    short, long = circuit(SHORT), circuit(LONG)
    extra = [line for line in long if line not in short]
    assert extra == [".param settle_time=0.5 checkpoints=10", ".csparam settle_time={settle_time}",
                     ".csparam checkpoints={checkpoints}"]
    assert [line for line in long if line in short] == short


def test_each_shifted_replica_is_its_element_replica_with_one_node_moved():
    lines = SHORT.read_text().splitlines()
    replicas = {line.split()[0].removeprefix("x_replica_"): line.split()[1:] for line in lines
                if line.startswith("x_replica_")}
    copies = {line.split()[1]: line.split()[3] for line in lines if line.startswith("e_shifted_")}
    shifted = [line.split() for line in lines if line.startswith("x_shifted_")]
    assert len(shifted) == 16
    for words in shifted:
        element = next(name for name in replicas if words[0].startswith(f"x_shifted_{name}_"))
        node = words[0].removeprefix(f"x_shifted_{element}_")
        moved = [position for position, (own, copy) in enumerate(zip(replicas[element], words[1:]))
                 if own != copy]
        assert moved, words[0]
        for position in moved:
            assert words[1 + position] == f"shifted_{node}", words[0]
            assert copies[f"shifted_{node}"] == replicas[element][position], words[0]


def test_the_loop_reads_the_current_of_every_pseudo_resistor_element():
    netlist = (ROOT / "build" / "netlist" / "lna.spice").read_text()
    cells = {"xfb": "lna_pseudores", "xcmfb.xsense": "lna_pseudores", "xin": "lna_input_res"}
    expected = set()
    for instance, cell in cells.items():
        body = netlist.split(f".subckt {cell} ")[1].split(".ends")[0]
        expected |= {f"xlna.{instance}.{line.split()[0].lower()}" for line in body.splitlines()
                     if line.startswith("XM")}
    text = SHORT.read_text()
    for parameter in ("id", "ibd", "ibs"):
        read = set(re.findall(rf"@m\.(xlna\.[a-z0-9_.]+)\.msky130_fd_pr__pfet_01v8\[{parameter}\]", text))
        assert read == expected, parameter


# hand calculations and second simulations on the schematic at ff_hot

def thermal_voltage(corner):
    return Boltzmann * (corner["temp"] + zero_Celsius) / elementary_charge


@pytest.fixture(scope="module")
def short_run(tmp_path_factory):
    """The short form at ff_hot, with the elements' currents of the measured run written beside the
    waveform and ngspice's own Fourier analysis of it."""
    folder = tmp_path_factory.mktemp("thd")
    text = SHORT.read_text()
    written = "write thd.raw v(outp) v(outn) v(xlna.gp) v(xlna.gn) v(xlna.xcmfb.cms) v(xlna.vcm)"
    assert text.count(written) == 1
    text = text.replace(written, f"{written}\nwrite thd_elements.raw\nset nfreqs=6\n"
                                 "fourier 100 v(outp,outn)")
    log = spice.run(at_corner(text, FF_HOT), folder, "thd")
    result = subprocess.run([sys.executable, str(POST), str(folder / post.WAVEFORM), str(folder / post.STATE)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return log, folder, result.stdout


def stack_current(vectors):
    """The differential current that the feedback stacks deliver into the OTA inputs."""
    def device(path, parameter):
        name = f"@m.xlna.xfb.{path}.msky130_fd_pr__pfet_01v8[{parameter}]"
        return vectors[name] if name in vectors else vectors[f"i({name})"]

    def into_input(path, input_node, middle):
        forward = np.where(vectors[input_node] > vectors[middle], 1.0, -1.0)
        return -forward * device(path, "id") - device(path, "ibs")

    return (into_input("xmp1", "v(xlna.gp)", "v(xlna.xfb.p1)")
            - into_input("xmn1", "v(xlna.gn)", "v(xlna.xfb.n1)"))


@pytest.mark.xfail(strict=True, reason="listed miss: with the weaker feedback generator the stacks' current "
                   "predicts 0.376% of the 0.423% at ff_hot, and the rest is not traced")
def test_at_ff_hot_the_feedback_stacks_give_the_thd(short_run):
    """The stacks' differential current flows through Cf: its harmonic k over k w Cf is the output's."""
    _, folder, printed = short_run
    vectors = spice.read_raw(folder / "thd_elements.raw")
    current = harmonics.spectrum(vectors["time"], stack_current(vectors), FREQUENCY, 2, points=500, leakage=1)
    omega = 2 * math.pi * FREQUENCY
    unit = sizes()["cap_array"]["unit_ff"] * 1e-15
    output = figure(printed, "vout_pp_v") / 2
    predicted = math.hypot(*(current.amplitudes[order] / (order * omega * unit) for order in range(2, 6))) / output
    assert figure(printed, "thd_pct") == pytest.approx(predicted * 100, rel=0.02)
    # an exponential channel under a still OTA input: I3/I1 = I3(a)/I1(a) with a = 0.2 V / UT
    ratio = 0.2 / thermal_voltage(FF_HOT)
    assert current.amplitudes[3] / current.amplitudes[1] == pytest.approx(iv(3, ratio) / iv(1, ratio), rel=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: with the stronger sense generator the output common mode "
                   "falls 111.6 mV at ff_hot against 141.8 mV by the rectified level of one element")
def test_at_ff_hot_the_output_common_mode_falls_by_the_rectified_level(short_run):
    """UT ln I0(A/UT) below CMS, which the CMFB holds where it was."""
    _, _, printed = short_run
    ut = thermal_voltage(FF_HOT)
    assert figure(printed, "shift_out_cm_mv") == pytest.approx(-ut * math.log(iv(0, 0.2 / ut)) * 1e3, rel=0.03)
    assert abs(figure(printed, "shift_cms_mv")) < 2


@pytest.mark.xfail(strict=True, reason="listed miss: at 0.42% THD ngspice's fourier reads 0.413%, 2.5% under "
                   "the bench, where the case held 1% at 2.25%")
def test_at_ff_hot_the_thd_agrees_with_the_fourier_analysis_of_ngspice(short_run):
    log, _, printed = short_run
    table = log.split("Fourier analysis for v(outp,outn)")[1].splitlines()
    rows = {int(words[0]): float(words[4]) for words in (line.split() for line in table[:12])
            if len(words) == 6 and words[0].isdigit()}
    assert sorted(rows) == [0, 1, 2, 3, 4, 5]
    fourier = math.sqrt(sum(rows[order] ** 2 for order in range(2, 6)))
    # ngspice takes one period, the last, and the post script two
    assert figure(printed, "thd_pct") == pytest.approx(fourier * 100, rel=0.01)


def test_at_ff_hot_the_loop_settles_within_its_passes(short_run):
    log, _, printed = short_run
    assert 1 <= figure(printed, "steady_passes") <= 6
    assert figure(printed, "steady_current_fa") < 6.3
    assert "thd steady settled 1" in log


@pytest.mark.xfail(strict=True, reason="listed miss: the test's long form leaves 8 fA of mean current in the "
                   "proof mass INN at ff_hot, over the 6.28 fA of the steady state")
def test_at_ff_hot_the_long_form_from_the_operating_point_gives_the_same_thd(short_run, tmp_path):
    """A second simulation of the steady state: 0.1 s of the tone from the operating point."""
    _, _, printed = short_run
    text = LONG.read_text().replace(".param settle_time=0.5 checkpoints=10", ".param settle_time=0.1 checkpoints=5")
    spice.run(at_corner(text, FF_HOT), tmp_path, "thd_long")
    result = subprocess.run([sys.executable, str(POST), str(tmp_path / post.WAVEFORM),
                             str(tmp_path / post.STATE)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "thd_pct") == pytest.approx(figure(printed, "thd_pct"), rel=0.01)
    assert figure(result.stdout, "shift_out_cm_mv") == pytest.approx(figure(printed, "shift_out_cm_mv"), abs=1)


# the study's scripts

def load_study(name):
    spec = importlib.util.spec_from_file_location(f"thd_long_{name}", ROOT / "studies" / "thd_long" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(ROOT / "studies" / "thd_long"))
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(ROOT / "studies" / "thd_long"))
    return module


def test_the_study_makes_each_deck_at_its_corner_with_its_lengths():
    study = load_study("run")
    text = study.deck("long:ss_hot:0.5:25")
    assert ".param settle_time=0.5 checkpoints=25" in text.splitlines() and ".temp 100" in text.splitlines()
    assert "points_per_period=2000" in study.deck("short:ff_hot:2000")
    assert study.deck("short:tt") == at_corner(SHORT.read_text(), corners.find("tt", corners.locked()))


@pytest.mark.parametrize("job, message", [("long:tt:20", "a job is"), ("middle:tt", "a job is"),
                                          ("short:tt:500:1", "a job is"), ("short:hot", "unknown corner")])
def test_a_garbled_study_job_fails(job, message):
    study = load_study("run")
    with pytest.raises((spice.SpiceError, corners.CornerError), match=message):
        study.deck(job)


def test_the_cause_deck_writes_the_output_branch_and_every_saved_vector():
    cause = load_study("cause")
    text = cause.deck(FF_HOT)
    lines = text.splitlines()
    assert lines.index("write thd_cause.raw") == lines.index(cause.WRITTEN) + 1
    assert lines.index(cause.MEASURED) == next(index for index, line in enumerate(lines)
                                               if line.startswith(f"save {cause.CASCODE}[vds]")) + 1



def test_a_pass_whose_currents_hold_only_rescales_the_tone(tmp_path):
    """Mismatch sample 11 with the kit's mismatch section at 0.5578 V peak, where the dr bench asks
    its steady state: the currents hold after the first pass while the tone is 0.4% short, and a
    Newton step from there lost the steady state."""
    text = SHORT.read_text()
    assert text.count(".param output_peak=0.4 ") == 1
    text = text.replace(".param output_peak=0.4 ", ".param output_peak=0.557801 ")
    text = at_corner(text, {"process": "tt_mm", "temp": 27.0}).replace("\n.temp ", "\n.option seed=11\n.temp ", 1)
    log = spice.run(text, tmp_path, "thd")
    assert "thd steady settled 1" in log
    result = subprocess.run([sys.executable, str(POST), str(tmp_path / post.WAVEFORM), str(tmp_path / post.STATE)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
