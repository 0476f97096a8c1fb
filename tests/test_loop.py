import importlib.util
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kisa_gmid import loopgain, spice
from kisa_gmid.bridge import Bridge, source_capacitance
from test_benches import (NETLIST, NO_TRANSIENT_OP, NOISE, OP, OPTIONS, TT, at_corner, before_end_of_control, figure,
                          lines_starting, sizes)

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LOOP = BENCHES / "loop.sp"
CMLOOP = BENCHES / "cmloop.sp"
POST = BENCHES / "loop_post.py"
CASES = ROOT / "tests" / "cases"
OPEN_NETLIST = NETLIST.parent / "lna_open.spice"
# the ports of lna_open that each bench joins and those that it breaks
XLNA = {LOOP: "xlna vdd 0 inp inn outp outn iref gp gn ota_gp ota_gn cmc cmc lna_open",
        CMLOOP: "xlna vdd 0 inp inn outp outn iref gp gn gp gn cmc ota_cmc lna_open"}
# the OTA's pins on ports of their own, and the nets of lna that they break
BROKEN = {"ota_gp": "gp", "ota_gn": "gn", "ota_cmc": "cmc"}
PROBE_LINES = ("xlna ", "v_probe", "v_forward", "i_probe")


def load_post():
    spec = importlib.util.spec_from_file_location("loop_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


def run_post(*arguments, cwd=None):
    return subprocess.run([sys.executable, str(POST), *arguments], cwd=cwd, capture_output=True, text=True)


# deck text

@pytest.mark.parametrize("deck", [LOOP, CMLOOP])
def test_a_loop_bench_keeps_the_conventions_of_the_op_and_noise_benches(deck):
    text = deck.read_text()
    lines = text.splitlines()
    op = OP.read_text()
    assert lines_starting(text, ".lib ") == [".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    assert lines_starting(text, ".include ") == []
    for line in (f".option {OPTIONS}", ".option vntol=1e-4 itl1=1000 itl2=1000", ".param vdd=1.8",
                 ".param supply={vdd}", "v_supply vdd 0 dc {supply}", "c_load_p outp 0 1p", "c_load_n outn 0 1p",
                 "v_in vin 0 dc 0"):
        assert line in lines, line
    for start in ("i_reference ", "x_well_"):
        assert lines_starting(text, start) == lines_starting(op, start), start
    # the OTA's gates are ports of lna_open, so their nodesets name the bench's nets
    nodesets = [line.replace("xlna.gp", "gp").replace("xlna.gn", "gn") for line in lines_starting(op, ".nodeset ")]
    assert lines_starting(text, ".nodeset ") == nodesets
    assert len(lines_starting(text, "x_well_")) == 16
    bridge = [line for line in NOISE.read_text().splitlines()
              if line.startswith((".param source_capacitance=", "e_bridge_", "c_source_"))]
    assert len(bridge) == 5 and all(line in lines for line in bridge)
    assert f".param source_capacitance={source_capacitance(Bridge()) * 1e12:g}p" in lines
    assert lines_starting(text, "xlna ") == [XLNA[deck]]


@pytest.mark.parametrize("deck", [LOOP, CMLOOP])
def test_a_loop_bench_turns_off_the_transient_operating_point_and_writes_what_the_post_script_reads(deck):
    control = deck.read_text().split("\n.control\n")[1].splitlines()
    assert control[0] == "set num_threads=1"
    assert control.count(NO_TRANSIENT_OP) == 1
    analyses = [index for index, line in enumerate(control) if line.split()[:1] in (["op"], ["ac"])]
    assert len(analyses) == 2 and control.index(NO_TRANSIENT_OP) < analyses[0]
    assert control.index("set filetype=ascii") < analyses[0]
    assert control[analyses[0]] == control[analyses[1]]
    bench = deck.stem
    writes = [line.split() for line in control if line.startswith("write ")]
    assert [words[1] for words in writes] == list(post.raw_names(bench))
    needed = {name for names in post.BREAKS[bench].values() for name in names}
    if bench == "loop":
        needed |= set(post.OUTPUT)
    for words in writes:
        assert needed <= set(words[2:])


def subcircuit(text, name):
    """Ports and instances of one subcircuit, lower case, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    lowered = [line.lower().split() for line in lines]
    starts = [index for index, words in enumerate(lowered) if words[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise spice.SpiceError(f"{len(starts)} definitions of subcircuit {name}, not one")
    ends = [index for index in range(starts[0], len(lowered)) if lowered[index][:1] == [".ends"]]
    if not ends:
        raise spice.SpiceError(f"subcircuit {name} has no .ends")
    instances = {words[0]: words[1:] for words in lowered[starts[0] + 1:ends[0]]}
    return lowered[starts[0]][2:], instances


def differences(netlist_text, open_text, broken=BROKEN):
    """How the netlist of lna_open differs from that of lna once the broken nets are joined again."""
    ports, instances = subcircuit(netlist_text, "lna")
    open_ports, opened = subcircuit(open_text, "lna_open")
    found = []
    if open_ports != ports + ["gp", "gn", "ota_gp", "ota_gn", "cmc", "ota_cmc"]:
        found.append(f"ports {' '.join(open_ports)} are not those of lna followed by the broken nets")
    if sorted(opened) != sorted(instances):
        found.append(f"instances {' '.join(sorted(opened))} are not {' '.join(sorted(instances))}")
    for name in sorted(set(opened) & set(instances)):
        joined = [broken.get(word, word) for word in opened[name]]
        if joined != instances[name]:
            found.append(f"{name} {' '.join(opened[name])} is not {name} {' '.join(instances[name])}")
    users = sorted(name for name, words in opened.items() if set(words) & set(broken))
    if users != ["xota"]:
        found.append(f"the broken nets reach {users}, not the OTA alone")
    return found


def test_the_open_amplifier_is_the_lna_of_the_netlist_apart_from_the_broken_nets():
    for path in (NETLIST, OPEN_NETLIST):
        if not path.is_file():
            raise spice.SpiceError(f"no netlist at {path}")
    assert differences(NETLIST.read_text(), OPEN_NETLIST.read_text()) == []


@pytest.mark.parametrize("old, new, message", [
    ("XFB GP OUTN GN OUTP VPR VCM VSS lna_pseudores\nXCMFB", "XFB GP OUTP GN OUTN VPR VCM VSS lna_pseudores\nXCMFB", "xfb"),
    ("XVCM VDD VSS VCM lna_vcm\nXBIAS", "XVCM VDD VSS VCM lna_vcm\nXEXTRA VDD VSS VCM lna_vcm\nXBIAS", "instances"),
    (".subckt lna VDD VSS INP INN OUTP OUTN IREF\n", ".subckt lna VDD VSS INP INN OUTP OUTN IREF VCM\n", "ports"),
])
def test_a_netlist_that_drifts_from_the_open_amplifier_is_caught(old, new, message):
    text = NETLIST.read_text()
    lna = text[text.index(".subckt lna VDD"):]
    lna = lna[:lna.index(".ends") + len(".ends")]
    assert lna.count(old) == 1
    found = differences(text.replace(lna, lna.replace(old, new)), OPEN_NETLIST.read_text())
    assert len(found) == 1 and message in found[0], found


def test_an_unbroken_ota_in_the_open_amplifier_is_caught():
    unbroken = "XOTA VDD VSS GP GN OUTP OUTN VBP VBPC IREF VBNC CMC lna_ota"
    text = OPEN_NETLIST.read_text().replace("XOTA VDD VSS OTA_GP OTA_GN OUTP OUTN VBP VBPC IREF VBNC OTA_CMC lna_ota",
                                            unbroken)
    assert differences(NETLIST.read_text(), text) == ["the broken nets reach [], not the OTA alone"]


# probe arithmetic

FREQUENCY = np.logspace(0, 7, 351)


def loaded_break(forward_gain, return_admittance, forward_admittance):
    """Probe quantities of a unilateral loop: a return side with the open-circuit voltage
    -forward_gain times the applied one behind return_admittance, a forward side of forward_admittance."""
    applied = np.ones_like(forward_gain)
    returned = -(forward_gain + forward_admittance / return_admittance) * applied
    return_current = return_admittance * (1 + forward_gain)
    return returned, applied, return_current, forward_admittance


def test_middlebrook_gives_the_loop_gain_of_a_loaded_break():
    s = 2j * math.pi * FREQUENCY
    forward_gain = 1e4 / (1 + s / 10)
    return_admittance = 1e-6 + s * 1e-12
    forward_admittance = 1e-9 + s * 1e-10
    gain = loopgain.middlebrook(*loaded_break(forward_gain, return_admittance, forward_admittance))
    expected = forward_gain * return_admittance / (return_admittance + forward_admittance)
    assert np.allclose(gain, expected, rtol=1e-9, atol=0)


def test_an_integrator_has_90_degrees_at_its_own_crossing():
    gain = 2e3 / (1j * FREQUENCY)
    margin, crossing = loopgain.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(90, abs=1e-9)
    assert crossing == pytest.approx(2e3, rel=1e-9)


def test_an_integrator_with_a_pole_at_the_crossing_has_45_degrees():
    gain = math.sqrt(2) * 1e3 / (1j * FREQUENCY) / (1 + 1j * FREQUENCY / 1e3)
    margin, crossing = loopgain.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(45, abs=0.01)
    assert crossing == pytest.approx(1e3, rel=1e-4)


def test_the_phase_is_unwrapped_past_minus_180_degrees():
    # three poles at 1 kHz crossing where each gives 70 degrees
    ratio = math.tan(math.radians(70))
    gain = (1 + ratio ** 2) ** 1.5 / (1 + 1j * FREQUENCY / 1e3) ** 3
    margin, crossing = loopgain.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(-30, abs=0.01)
    assert crossing == pytest.approx(ratio * 1e3, rel=1e-4)


@pytest.mark.parametrize("level, where", [(2.0, "above"), (0.5, "below")])
def test_a_loop_gain_that_never_crosses_unity_fails(level, where):
    with pytest.raises(loopgain.LoopGainError, match=f"stays {where} unity"):
        loopgain.unity_crossing(FREQUENCY, np.full(len(FREQUENCY), level, dtype=complex))


@pytest.mark.parametrize("last, crosses", [(0.999, True), (1.0, False), (1.001, False)])
def test_a_crossing_at_the_last_point_counts_only_below_unity(last, crosses):
    frequency = np.array([1.0, 10.0])
    gain = np.array([2.0, last], dtype=complex)
    if crosses:
        assert loopgain.unity_crossing(frequency, gain) == pytest.approx(10 ** (math.log(2) / math.log(2 / last)))
    else:
        with pytest.raises(loopgain.LoopGainError, match="stays above unity"):
            loopgain.unity_crossing(frequency, gain)


FALLING = 10 ** (math.log(3) / math.log(6))
RISING = 10 ** (math.log(2) / math.log(6))


@pytest.mark.parametrize("magnitude, first, second", [([3.0, 0.5, 0.5, 3.0, 3.0], FALLING, 100 * RISING),
                                                      ([0.5, 3.0, 3.0, 0.5, 0.5], RISING, 100 * FALLING)])
def test_two_crossings_in_either_order_leave_the_crossing_undecided(magnitude, first, second):
    frequency = np.array([1.0, 10, 100, 1000, 10000])
    with pytest.raises(loopgain.LoopGainError, match="crosses unity 2 times .* undecided") as caught:
        loopgain.unity_crossing(frequency, np.array(magnitude, dtype=complex))
    assert f"({first:.4g} Hz, {second:.4g} Hz)" in str(caught.value)


def test_a_single_rising_crossing_fails():
    with pytest.raises(loopgain.LoopGainError, match="rises through unity"):
        loopgain.unity_crossing(np.array([1.0, 10.0]), np.array([0.5, 2.0], dtype=complex))


@pytest.mark.parametrize("before, after, share", [(4.0, 0.5, 2 / 3), (2.0, 0.25, 1 / 3)])
def test_the_crossing_is_log_log_between_unequal_points_in_either_order(before, after, share):
    crossing = loopgain.unity_crossing(np.array([1.0, 10.0]), np.array([before, after], dtype=complex))
    assert crossing == pytest.approx(10 ** share, rel=1e-12)


@pytest.mark.parametrize("step, passes", [(89.0, True), (91.0, False), (181.0, False)])
def test_a_phase_step_larger_than_the_limit_fails(step, passes):
    frequency = np.array([1.0, 2.0, 4.0])
    gain = np.exp(1j * np.radians([0.0, -step, -step]))
    if passes:
        assert np.allclose(loopgain.unwrapped_phase_deg(frequency, gain), [0, -step, -step])
    else:
        with pytest.raises(loopgain.LoopGainError, match="needs more points"):
            loopgain.unwrapped_phase_deg(frequency, gain)


@pytest.mark.parametrize("frequency, gain, message", [
    ([1.0, 1.0], [2.0, 0.5], "positive and rising"),
    ([0.0, 1.0], [2.0, 0.5], "positive and rising"),
    ([1.0, 2.0], [2.0], "one length"),
    ([1.0 + 1j, 2.0], [2.0, 0.5], "must be real"),
    ([1.0, 2.0], [2.0, 0.0], "finite and non-zero"),
    ([1.0, 2.0], [2.0, np.nan], "finite and non-zero"),
])
def test_a_garbled_sweep_fails(frequency, gain, message):
    with pytest.raises(loopgain.LoopGainError, match=message):
        loopgain.phase_margin(np.array(frequency), np.array(gain, dtype=complex))


# raw files and the post script

def write_complex_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [complex(vectors[name][point]) for name in names]
        lines.append(f" {point}\t{values[0].real:.15e},{values[0].imag:.15e}")
        lines += [f"\t{value.real:.15e},{value.imag:.15e}" for value in values[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


RETURN_CONDUCTANCE = 1e-6
FORWARD_CAPACITANCE = 1e-12


def probe_vectors(bench, forward_gain, frequency=FREQUENCY):
    """The two raw plots of a bench whose break carries forward_gain, loaded on both sides."""
    s = 2j * math.pi * frequency
    returned, applied, return_current, forward_current = loaded_break(forward_gain, RETURN_CONDUCTANCE,
                                                                      s * FORWARD_CAPACITANCE)
    quantities = {"returned": returned, "applied": applied, "return_current": return_current,
                  "forward_current": forward_current}
    voltage, current = {"frequency": frequency}, {"frequency": frequency}
    for key, names in post.BREAKS[bench].items():
        target = voltage if key in ("returned", "applied") else current
        if len(names) == 1:
            target[names[0]] = quantities[key]
        else:
            target[names[0]], target[names[1]] = quantities[key] / 2, -quantities[key] / 2
    if bench == "loop":
        # an OTA of gain 1e4 with its pole at 10 Hz crosses unity at 100 kHz
        ota = 1e4 / (1 + 1j * frequency / 10)
        voltage["v(outp)"], voltage["v(outn)"] = ota / 2, -ota / 2
    return voltage, current


def write_bench(folder, bench, forward_gain, frequency=FREQUENCY):
    voltage, current = probe_vectors(bench, forward_gain, frequency)
    voltage_name, current_name = post.raw_names(bench)
    write_complex_raw(Path(folder) / voltage_name, voltage)
    write_complex_raw(Path(folder) / current_name, current)
    return voltage, current


def integrator(frequency=FREQUENCY, unity=2e3):
    return unity / (1j * frequency)


@pytest.mark.parametrize("bench", ["loop", "cmloop"])
def test_the_post_script_prints_the_margin_of_a_loaded_integrator(tmp_path, bench):
    write_bench(tmp_path, bench, integrator())
    result = run_post(bench, str(tmp_path))
    assert result.returncode == 0, result.stderr
    # the forward side loads the return side with a pole at 159 kHz
    pole = RETURN_CONDUCTANCE / (2 * math.pi * FORWARD_CAPACITANCE)
    assert figure(result.stdout, "pm_deg") == pytest.approx(90 - math.degrees(math.atan(2e3 / pole)), abs=0.01)
    if bench == "loop":
        assert figure(result.stdout, "ota_ugbw_khz") == pytest.approx(100, rel=1e-4)
    else:
        assert "ota_ugbw_khz" not in result.stdout


def test_the_post_script_reads_the_folder_of_the_sign_off(tmp_path):
    write_bench(tmp_path, "loop", integrator())
    result = subprocess.run([sys.executable, str(POST), "loop"], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "pm_deg") > 85


def failed(result, message):
    return result.returncode != 0 and message in result.stderr and " = " not in result.stdout


def test_the_post_script_fails_on_a_missing_raw_file(tmp_path):
    assert failed(run_post("loop", str(tmp_path)), "no raw file")
    write_bench(tmp_path, "loop", integrator())
    (tmp_path / "loop_current.raw").unlink()
    assert failed(run_post("loop", str(tmp_path)), "no raw file at")


def test_the_post_script_fails_on_a_garbled_raw_file(tmp_path):
    write_bench(tmp_path, "loop", integrator())
    shutil.copy(CASES / "loop_raw_garbled.raw", tmp_path / "loop_voltage.raw")
    assert failed(run_post("loop", str(tmp_path)), "holds 8 numbers, not 9")


def test_the_post_script_fails_on_a_missing_vector(tmp_path):
    voltage, current = probe_vectors("loop", integrator())
    del current["i(v_forward_n)"]
    write_complex_raw(tmp_path / "loop_voltage.raw", voltage)
    write_complex_raw(tmp_path / "loop_current.raw", current)
    assert failed(run_post("loop", str(tmp_path)), "has no vector i(v_forward_n)")


def test_the_post_script_fails_when_the_two_runs_have_different_sweeps(tmp_path):
    write_bench(tmp_path, "cmloop", integrator())
    _, current = probe_vectors("cmloop", integrator(), FREQUENCY * 1.001)
    write_complex_raw(tmp_path / "cmloop_current.raw", current)
    assert failed(run_post("cmloop", str(tmp_path)), "do not share one frequency sweep")


def test_the_post_script_fails_on_a_loop_gain_that_never_crosses_unity(tmp_path):
    write_bench(tmp_path, "cmloop", integrator(unity=1e9))
    assert failed(run_post("cmloop", str(tmp_path)), "stays above unity")


def test_the_post_script_fails_on_a_real_plot(tmp_path):
    write_bench(tmp_path, "cmloop", integrator())
    shutil.copy(CASES / "noise_raw_garbled.raw", tmp_path / "cmloop_voltage.raw")
    assert failed(run_post("cmloop", str(tmp_path)), "is not a complex plot")


def test_the_post_script_needs_a_known_bench(tmp_path):
    result = run_post("nokit", str(tmp_path))
    assert result.returncode != 0 and "invalid choice" in result.stderr


@pytest.mark.parametrize("word", ["2.0e+00", "2.0e+00,1,0", "2.0e+00,x"])
def test_a_garbled_complex_value_fails(tmp_path, word):
    path = tmp_path / "garbled.raw"
    write_complex_raw(path, {"frequency": np.array([1.0, 10.0]), "v(outp)": np.array([1.0, 2.0])})
    path.write_text(path.read_text().replace("\t2.000000000000000e+00,0.000000000000000e+00", f"\t{word}"))
    with pytest.raises(spice.SpiceError, match="not a complex number|not a number"):
        spice.read_raw(path, flags="complex")


def test_a_real_plot_reads_as_before_and_a_complex_one_only_when_asked(tmp_path):
    real = tmp_path / "real.raw"
    real.write_text("Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                    "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\nValues:\n 0\t5\n\t1e-9\n 1\t6\n\t2e-9\n")
    vectors = spice.read_raw(real)
    assert vectors["onoise_spectrum"].tolist() == [1e-9, 2e-9] and vectors["frequency"].dtype == float
    with pytest.raises(spice.SpiceError, match="is not a complex plot"):
        spice.read_raw(real, flags="complex")
    plot = tmp_path / "complex.raw"
    write_complex_raw(plot, {"frequency": np.array([1.0, 10.0]), "v(outp)": np.array([1 - 2j, 0.5j])})
    with pytest.raises(spice.SpiceError, match="is not a real plot"):
        spice.read_raw(plot)
    vectors = spice.read_raw(plot, flags="complex")
    assert vectors["v(outp)"].tolist() == [1 - 2j, 0.5j] and vectors["frequency"].tolist() == [1, 10]


# ideal loops, probed by the benches' own lines

def probed_as_the_bench(deck, ideal):
    """An ideal amplifier in place of lna_open, with the bench's instance, probes and control section."""
    text = deck.read_text()
    netlist, control = text.split("\n.control\n")
    probes = [line for line in netlist.splitlines() if line.startswith(PROBE_LINES)]
    return ideal.read_text() + "\n" + "\n".join(probes) + "\n\n.control\n" + control


@pytest.fixture(scope="module")
def ideal_runs(tmp_path_factory):
    folders = {}
    for deck in (LOOP, CMLOOP):
        folder = tmp_path_factory.mktemp(f"ideal_{deck.stem}")
        spice.run(probed_as_the_bench(deck, CASES / f"{deck.stem}_ideal.sp"), folder, deck.stem)
        folders[deck.stem] = folder
    return folders


def test_the_ideal_differential_loop_has_the_margin_by_hand(ideal_runs):
    result = run_post("loop", str(ideal_runs["loop"]))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "pm_deg") == pytest.approx(45, abs=0.05)
    assert figure(result.stdout, "ota_ugbw_khz") == pytest.approx(math.sqrt(2), rel=1e-3)


def test_the_ideal_common_mode_loop_has_the_margin_by_hand(ideal_runs):
    result = run_post("cmloop", str(ideal_runs["cmloop"]))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "pm_deg") == pytest.approx(60, abs=0.05)


def test_the_voltage_injection_alone_misreads_the_ideal_loop(ideal_runs):
    """The break is loaded on both sides, so one injection is not the loop gain."""
    voltage = post.read_raw(ideal_runs["loop"] / "loop_voltage.raw")
    names = post.BREAKS["loop"]
    ratio = -post.quantity(voltage, names["returned"], "") / post.quantity(voltage, names["applied"], "")
    with pytest.raises(loopgain.LoopGainError, match="crosses unity 2 times"):
        loopgain.phase_margin(voltage["frequency"], ratio)


# the benches at tt

def kit_values(log, names):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "kit" and words[1] in names:
            found[words[1]] = spice.number(words[2])
    if sorted(found) != sorted(names):
        raise spice.SpiceError(f"the log gives kit values for {sorted(found)}, not {sorted(names)}")
    return found


def echo_kit(values):
    lines = ["op"]
    for name, vector in values.items():
        lines += [f"let {name} = {vector}", f'echo "kit {name} $&{name}"']
    return lines


PAIR = "@m.xlna.xota.xpair.xm1.msky130_fd_pr__pfet_01v8"
CMFB_PAIR = "@m.xlna.xcmfb.xma.msky130_fd_pr__pfet_01v8"
MIRROR_DIODE = "@m.xlna.xcmfb.xdb.xm1.msky130_fd_pr__nfet_01v8"


@pytest.fixture(scope="module")
def loop_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_tt")
    extra = echo_kit({"gm": f"{PAIR}[gm]", "cgg": f"{PAIR}[cgg]", "vcm": "v(xlna.vcm)",
                      "vout": "(v(outp) + v(outn)) / 2"})
    log = spice.run(before_end_of_control(at_corner(LOOP.read_text(), TT, OPEN_NETLIST), extra), folder, "loop")
    result = run_post("loop", str(folder))
    assert result.returncode == 0, result.stderr
    return log, folder, result.stdout


def capacitances():
    values = sizes()
    unit = values["cap_array"]["unit_ff"] * 1e-15
    cs = source_capacitance(Bridge())
    cin = values["cap_array"]["cin_units"] * unit
    return {"load": 1e-12, "cf": values["cap_array"]["cf_units"] * unit, "series": cs * cin / (cs + cin),
            "sense": values["cmfb"]["sense_units"] * unit}


def test_the_loop_bench_runs_at_the_operating_point_of_the_op_bench(loop_run):
    log, _, _ = loop_run
    kit = kit_values(log, ["vcm", "vout"])
    assert abs(kit["vcm"] - 0.4 * 1.8) <= 0.010
    assert abs(kit["vout"] - kit["vcm"]) <= 0.020


def test_the_ota_crosses_unity_near_gm_over_2_pi_c(loop_run):
    """gm of one input device over the output's load: 1 pF, the sense capacitor on CMS, which
    holds still for a differential signal, and Cf in series with the OTA's input node."""
    log, _, printed = loop_run
    kit = kit_values(log, ["gm", "cgg"])
    capacitors = capacitances()
    node = capacitors["series"] + kit["cgg"]
    load = capacitors["load"] + capacitors["sense"] + capacitors["cf"] * node / (capacitors["cf"] + node)
    assert figure(printed, "ota_ugbw_khz") * 1e3 == pytest.approx(kit["gm"] / (2 * math.pi * load), rel=0.25)


def loop_gain(bench, folder):
    names = post.BREAKS[bench]
    voltage_path, current_path = (Path(folder) / name for name in post.raw_names(bench))
    voltage, current = post.read_raw(voltage_path), post.read_raw(current_path)
    gain = loopgain.middlebrook(post.quantity(voltage, names["returned"], voltage_path),
                                post.quantity(voltage, names["applied"], voltage_path),
                                post.quantity(current, names["return_current"], current_path),
                                post.quantity(current, names["forward_current"], current_path))
    return voltage, current, gain


def test_the_loop_crosses_near_the_ota_crossing_times_the_feedback_factor(loop_run):
    log, folder, printed = loop_run
    capacitors = capacitances()
    factor = capacitors["cf"] / (capacitors["cf"] + capacitors["series"] + kit_values(log, ["cgg"])["cgg"])
    voltage, _, gain = loop_gain("loop", folder)
    _, crossing = loopgain.phase_margin(voltage["frequency"], gain)
    assert crossing == pytest.approx(figure(printed, "ota_ugbw_khz") * 1e3 * factor, rel=0.25)


def test_the_loop_margin_is_that_of_one_dominant_pole(loop_run):
    """The folding and cascode poles lie ten times above the crossing or more, which takes at most
    atan(0.1), 5.7 degrees, from the 90 degrees of the dominant pole."""
    _, _, printed = loop_run
    assert 84 <= figure(printed, "pm_deg") <= 90


@pytest.fixture(scope="module")
def cmloop_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmloop_tt")
    extra = echo_kit({"gm_cmfb": f"{CMFB_PAIR}[gm]", "cgg_cmfb": f"{CMFB_PAIR}[cgg]",
                      "gm_diode": f"{MIRROR_DIODE}[gm]"})
    log = spice.run(before_end_of_control(at_corner(CMLOOP.read_text(), TT, OPEN_NETLIST), extra), folder, "cmloop")
    result = run_post("cmloop", str(folder))
    assert result.returncode == 0, result.stderr
    return log, folder, result.stdout


def forward_capacitance(folder, frequency):
    """Capacitance of the OTA's CMC pin as the current injection sees it."""
    current = post.read_raw(Path(folder) / post.raw_names("cmloop")[1])
    sweep = current["frequency"].real
    admittance = current["i(v_forward)"] / current["v(ota_cmc)"]
    index = int(np.argmin(np.abs(np.log(sweep / frequency))))
    return admittance[index].imag / (2 * math.pi * sweep[index])


def test_the_common_mode_crossing_is_near_the_hand_estimate(cmloop_run):
    """Half the error pair's gm, times the sense divider and the steered units of one side against
    the mirror diode, over the output's load, then slowed by the CMC node: the mirror diode's gm
    against the gates of the steered sinks and its own."""
    log, folder, _ = cmloop_run
    kit = kit_values(log, ["gm_cmfb", "cgg_cmfb", "gm_diode"])
    capacitors = capacitances()
    divider = 2 * capacitors["sense"] / (2 * capacitors["sense"] + kit["cgg_cmfb"])
    side = sizes()["ota"]["steered_units"]
    unity = divider * kit["gm_cmfb"] / 2 * side / (2 * math.pi * (capacitors["load"] + capacitors["cf"]))
    steered = 2 * side
    pole = kit["gm_diode"] / (2 * math.pi * forward_capacitance(folder, 1e3) * (steered + 1) / steered)
    # |T| = unity / f / sqrt(1 + (f / pole)^2) = 1
    square = pole ** 2 * (math.sqrt(1 + 4 * unity ** 2 / pole ** 2) - 1) / 2
    voltage, _, gain = loop_gain("cmloop", folder)
    _, crossing = loopgain.phase_margin(voltage["frequency"], gain)
    assert crossing == pytest.approx(math.sqrt(square), rel=0.25)


def test_the_common_mode_margin_matches_an_open_loop_run_loaded_by_the_forward_side(cmloop_run, tmp_path):
    """A second simulation of the same loop: the break closed for DC by a large inductor, the
    OTA's CMC pin driven through a large capacitor, and the CMFB's side loaded by the
    capacitance that the probe measured on the OTA's side."""
    _, folder, printed = cmloop_run
    netlist = CMLOOP.read_text().split("\n.control\n")[0]
    lines = [line for line in netlist.splitlines() if not line.startswith(PROBE_LINES[1:])]
    lines += ["l_break cmc ota_cmc 1e9", "c_drive drive ota_cmc 1", "v_drive drive 0 dc 0 ac 1",
              f"c_replica cmc 0 {forward_capacitance(folder, 4e3):.6g}",
              ".control", "set num_threads=1", NO_TRANSIENT_OP, "set filetype=ascii", "ac dec 50 1 10meg",
              "write open.raw v(cmc) v(ota_cmc)", ".endc", ".end"]
    spice.run(at_corner("\n".join(lines) + "\n", TT, OPEN_NETLIST), tmp_path, "open")
    vectors = spice.read_raw(tmp_path / "open.raw", flags="complex")
    margin, _ = loopgain.phase_margin(vectors["frequency"], -vectors["v(cmc)"] / vectors["v(ota_cmc)"])
    assert figure(printed, "pm_deg") == pytest.approx(margin, abs=3)


def test_the_sizing_predicts_the_common_mode_margin_within_five_degrees(cmloop_run):
    """The sizing report's common-mode margin by hand at tt against the cmloop bench. The hand
    model takes the sense path as capacitive, with one pole at the origin and two above."""
    _, _, printed = cmloop_run
    report = ROOT / "build" / "sizing" / "report.md"
    if not report.is_file():
        raise spice.SpiceError(f"no sizing report at {report}; run `make size`")
    rows = [line for line in report.read_text().splitlines() if line.startswith("| CM loop margin by hand (deg) |")]
    header = [line for line in report.read_text().splitlines() if line.startswith("| Pole (Hz) |")]
    assert len(rows) == 1 and len(header) == 1
    corners = [cell.strip() for cell in header[0].strip("|").split("|")][1:]
    margins = [float(cell) for cell in rows[0].strip("|").split("|")[1:]]
    predicted = dict(zip(corners, margins))["tt"]
    assert figure(printed, "pm_deg") == pytest.approx(predicted, abs=5)


SENSED = {"XSCP DP CMC ": ("XSCP DP_STEERED CMC ", "v_sense_steered dp dp_steered 0"),
          "XSVP1 DP VT ": ("XSVP1 DP_SERVO VT ", "v_sense_servo dp dp_servo 0")}


def report_row(name, corner="tt"):
    report = ROOT / "build" / "sizing" / "report.md"
    if not report.is_file():
        raise spice.SpiceError(f"no sizing report at {report}; run `make size`")
    lines = report.read_text().splitlines()
    rows = [line for line in lines if line.startswith(f"| {name} |")]
    header = [line for line in lines if line.startswith("| Pole (Hz) |")]
    assert len(rows) == 1 and len(header) == 1
    corners = [cell.strip() for cell in header[0].strip("|").split("|")][1:]
    return dict(zip(corners, (float(cell) for cell in rows[0].strip("|").split("|")[1:])))[corner]


def sensed_netlist(text):
    """lna_open with a zero-volt source in the drain of one steered unit and of the first unit of one servo element."""
    for old, (new, source) in SENSED.items():
        if text.count(old) != 1:
            raise spice.SpiceError(f"the netlist holds {text.count(old)} lines that start {old.strip()!r}, not one")
        text = text.replace(old, source.upper() + "\n" + new)
    return text


def test_the_sizing_predicts_the_servo_zero_within_a_third(tmp_path):
    """A second simulation of the servo's zero: the cmloop bench's voltage injection on a copy of the
    netlist that senses the drain current of one steered unit and of one servo element. Under the zero
    the element's current falls as 1/f against the steered unit's, so f times their ratio is the zero.
    The servo's output resistance bends the integrator under about 10 Hz, so the ratio is read from
    40 Hz to 60 Hz."""
    netlist = tmp_path / "lna_open_sensed.spice"
    netlist.write_text(sensed_netlist(OPEN_NETLIST.read_text()))
    deck = CMLOOP.read_text().split("\n.control\n")[0]
    control = [".control", "set num_threads=1", NO_TRANSIENT_OP, "alter @i_probe[acmag] = 0", "ac lin 3 40 60",
               "let ratio = mag(v.xlna.xota.v_sense_servo#branch / v.xlna.xota.v_sense_steered#branch)",
               "let zero = ratio[1] * real(frequency[1])", "let slope = ratio[0] / ratio[2]",
               'echo "servo_zero_hz = $&zero"', 'echo "ratio_of_40_to_60_hz = $&slope"', ".endc", ".end"]
    log = spice.run(at_corner(deck + "\n" + "\n".join(control) + "\n", TT, netlist), tmp_path, "servo")
    # an integrator's ratio falls as 1/f: 60/40 between its ends
    assert figure(log, "ratio_of_40_to_60_hz") == pytest.approx(1.5, rel=0.1)
    assert figure(log, "servo_zero_hz") == pytest.approx(report_row("CM servo zero"), rel=1 / 3)


def test_a_netlist_without_the_sensed_lines_is_refused():
    with pytest.raises(spice.SpiceError, match="0 lines that start 'XSVP1 DP VT', not one"):
        sensed_netlist(OPEN_NETLIST.read_text().replace("XSVP1 DP VT ", "XSVP1 DP VX "))
