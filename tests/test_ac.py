import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy import optimize

from kisa_gmid import spice
from kisa_gmid.bridge import Bridge, source_capacitance
from test_benches import (BENCHES, CASES, NO_TRANSIENT_OP, OP, OPTIONS, TT, at_corner, figure, lines_starting,
                          sizes)

AC = BENCHES / "ac.sp"
OFFSET = BENCHES / "offset.sp"
POST = BENCHES / "ac_post.py"
DEVICE = "msky130_fd_pr__pfet_01v8"
# the kit's tt section with its mismatch switch on
MISMATCH = {"name": "tt_mm", "process": "tt_mm", "temp": 27.0}


def load_post():
    spec = importlib.util.spec_from_file_location("ac_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


def control_of(text):
    return text.split("\n.control\n")[1].splitlines()


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise spice.SpiceError(f"the deck holds {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new)


def echoed(log, name):
    found = [line.split()[1:] for line in log.splitlines() if line.split()[:1] == [name]]
    if len(found) != 1 or len(found[0]) != 1:
        raise spice.SpiceError(f"the log has {len(found)} lines '{name} <value>', not one")
    return spice.number(found[0][0])


def capacitances():
    caps = sizes()["cap_array"]
    unit = caps["unit_ff"] * 1e-15
    return source_capacitance(Bridge()), caps["cin_units"] * unit, caps["cf_units"] * unit


def series(first, second):
    return first * second / (first + second)


# deck text

@pytest.mark.parametrize("deck", [AC, OFFSET])
def test_the_decks_drop_cleanly_to_one_kit_library_and_one_netlist(deck):
    text = deck.read_text()
    assert lines_starting(text, ".lib ") == [".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    assert lines_starting(text, ".include ") == []
    assert f".option {OPTIONS}" in text.splitlines()
    assert lines_starting(text, "xlna ") == ["xlna vdd 0 inp inn outp outn iref lna"]
    assert ".param supply={vdd}" in text.splitlines()
    assert lines_starting(text, "i_reference ") == ["i_reference vdd iref dc 1n"]


@pytest.mark.parametrize("deck", [AC, OFFSET])
def test_the_decks_turn_off_the_transient_operating_point_before_their_first_analysis(deck):
    control = control_of(deck.read_text())
    assert control[0] == "set num_threads=1"
    assert control.count(NO_TRANSIENT_OP) == 1
    first = next(index for index, line in enumerate(control) if line.split()[:1] in (["op"], ["ac"]))
    assert control.index(NO_TRANSIENT_OP) < first
    assert control[first] == "op"


@pytest.mark.parametrize("deck", [AC, OFFSET])
def test_the_decks_leave_mismatch_to_the_sign_off(deck):
    text = deck.read_text().lower()
    for word in ("mc_mm_switch", "mismatch_factor", "agauss", "seed", "tt_mm"):
        assert word not in text, word


@pytest.mark.parametrize("deck", [AC, OFFSET])
def test_the_decks_carry_the_wells_nodesets_and_loads_of_the_op_bench(deck):
    text = deck.read_text().splitlines()
    reference = OP.read_text().splitlines()
    for start in ("x_well_", ".nodeset "):
        assert [line for line in text if line.startswith(start)] == \
               [line for line in reference if line.startswith(start)], start
    assert "c_load_p outp 0 1p" in text and "c_load_n outn 0 1p" in text
    assert f".param source_capacitance={source_capacitance(Bridge()) * 1e12:g}p" in text


def test_the_ac_deck_drives_the_bridge_differentially_and_in_common_mode():
    text = AC.read_text().splitlines()
    for line in ("v_supply vdd 0 dc {supply} ac 0", "v_in vin 0 dc 0 ac 1", "v_common common 0 dc 0 ac 0",
                 "e_bridge_p bridge_p common vin 0 0.5", "e_bridge_n bridge_n common vin 0 -0.5",
                 "c_source_p bridge_p inp {source_capacitance}", "c_source_n bridge_n inn {source_capacitance}"):
        assert line in text, line


# psrr and cmrr arithmetic of the deck, on a circuit of controlled sources

def toy_deck(supply, common):
    """The ac deck's control block on outputs that take 8 VIN, plus the given shares of VDD and the common mode."""
    return "\n".join([
        "outputs of controlled sources",
        "v_supply vdd 0 dc 1.8 ac 0",
        "v_in vin 0 dc 0 ac 1",
        "v_common common 0 dc 0 ac 0",
        "e_bridge_p bridge_p common vin 0 0.5",
        "e_bridge_n bridge_n common vin 0 -0.5",
        f"b_outp outp 0 v = 8 * v(bridge_p) + {supply} * v(vdd) + {common} * v(common)",
        "e_outn outn 0 bridge_n 0 8",
        "r_load_p outp 0 1k",
        "r_load_n outn 0 1k",
        ".control", *control_of(AC.read_text())])


def test_the_deck_divides_the_differential_gain_by_each_response(tmp_path):
    log = spice.run(toy_deck(0.01, 0.002), tmp_path, "toy")
    assert figure(log, "gain_db") == pytest.approx(20 * math.log10(8), abs=1e-4)
    assert figure(log, "psrr_db") == pytest.approx(20 * math.log10(8 / 0.01), abs=1e-4)
    assert figure(log, "cmrr_db") == pytest.approx(20 * math.log10(8 / 0.002), abs=1e-4)


def test_a_supply_response_of_exactly_zero_stops_the_deck(tmp_path):
    with pytest.raises(spice.SpiceError, match="divide"):
        spice.run(toy_deck(0, 0.002), tmp_path, "toy")


# high-pass corner of the post script

def high_pass(frequency, corner, gain=8.0, low_pass=1e4):
    return gain * frequency / np.sqrt(frequency ** 2 + corner ** 2) / np.sqrt(1 + (frequency / low_pass) ** 2)


def exact_corner(corner, low_pass=1e4):
    """Where the band-pass falls 3 dB under its peak, which lies at the geometric mean of its poles."""
    peak = math.sqrt(corner * low_pass)
    edge = high_pass(np.array(peak), corner, low_pass=low_pass) / math.sqrt(2)
    return optimize.brentq(lambda frequency: high_pass(np.array(frequency), corner, low_pass=low_pass) - edge,
                           corner / 10, peak, xtol=1e-14, rtol=1e-13)


def test_the_corner_of_one_pole_at_twenty_points_a_decade():
    frequency = np.logspace(-3, 6, 181)
    # a pole's skirt bends between points, which costs up to 0.3%
    for corner in (0.033, 0.1, 35.0):
        assert post.high_pass_corner(frequency, high_pass(frequency, corner)) == pytest.approx(exact_corner(corner),
                                                                                               rel=3e-3)
    # with the low-pass a decade and a half above, as at 100 C, the peak sags and the corner with it
    assert exact_corner(35.0) == pytest.approx(35.0 * (1 - 0.006), rel=1e-3)


EDGE = 1 / math.sqrt(2)


def test_the_lowest_point_just_under_the_edge_gives_a_corner_and_just_over_it_fails():
    frequency = np.array([1.0, 2, 4, 8])
    assert post.high_pass_corner(frequency, [EDGE * (1 - 1e-9), 0.9, 1.0, 0.5]) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(post.PostError, match="corner lies below the sweep"):
        post.high_pass_corner(frequency, [EDGE * (1 + 1e-9), 0.9, 1.0, 0.5])


def test_a_point_exactly_on_the_edge_is_the_corner():
    frequency = np.array([1.0, 2, 4, 8])
    assert post.high_pass_corner(frequency, [0.5, EDGE, 1.0, 0.5]) == pytest.approx(2.0, rel=1e-12)
    assert post.high_pass_corner(frequency, [0.5, EDGE * (1 - 1e-12), 1.0, 0.5]) == pytest.approx(2.0, rel=1e-9)


def test_the_crossing_is_joined_straight_on_log_log_axes():
    frequency = np.array([1.0, 4, 16, 32])
    gain = [0.25, 1.0, 0.9, 0.5]
    # from 0.25 to 1 over two octaves the gain rises as f, so 1/sqrt(2) lies at 4/sqrt(2) Hz
    assert post.high_pass_corner(frequency, gain) == pytest.approx(4 / math.sqrt(2), rel=1e-12)


def test_the_passband_at_either_end_of_the_sweep_fails_and_one_point_inside_passes():
    frequency = np.array([1.0, 2, 4, 8])
    with pytest.raises(post.PostError, match="passband lies below the sweep"):
        post.high_pass_corner(frequency, [1.0, 0.9, 0.5, 0.4])
    with pytest.raises(post.PostError, match="passband lies above the sweep"):
        post.high_pass_corner(frequency, [0.1, 0.5, 0.9, 1.0])
    assert post.high_pass_corner(frequency, [0.1, 0.5, 1.0, 0.9]) > 2
    assert post.high_pass_corner(frequency, [0.5, 1.0, 0.9, 0.8]) > 1


def test_unequal_peaks_in_both_orders_take_the_greater_and_its_nearest_crossing():
    frequency = np.array([1.0, 2, 4, 8, 16, 32, 64])
    higher_first = [0.1, 0.5, 1.0, 0.2, 0.9, 0.3, 0.1]
    higher_last = [0.1, 0.5, 0.9, 0.2, 1.0, 0.3, 0.1]
    share = math.log(EDGE / 0.5) / math.log(1.0 / 0.5)
    assert post.high_pass_corner(frequency, higher_first) == pytest.approx(2 * 2 ** share, rel=1e-12)
    share = math.log(EDGE / 0.2) / math.log(1.0 / 0.2)
    assert post.high_pass_corner(frequency, higher_last) == pytest.approx(8 * 2 ** share, rel=1e-12)
    assert post.passband(frequency, higher_first) == 2 and post.passband(frequency, higher_last) == 4


@pytest.mark.parametrize("frequency, gain, message", [
    ([1.0, 2, 4], [0.5, 1.0], "one length"),
    ([1.0, 2], [0.5, 1.0], "three points"),
    ([1.0, 4, 2, 8], [0.1, 1.0, 0.9, 0.5], "rising"),
    ([0.0, 2, 4, 8], [0.1, 1.0, 0.9, 0.5], "positive and rising"),
    ([1.0, 2, 4, 8], [0.0, 1.0, 0.9, 0.5], "gain must be positive"),
])
def test_vectors_that_cannot_hold_a_corner_fail(frequency, gain, message):
    with pytest.raises(post.PostError, match=message):
        post.high_pass_corner(frequency, gain)


def write_gain(path, frequency, gain, names=("frequency", "gain"), flags="real"):
    lines = ["Title: test", "Plotname: unknown", f"Flags: {flags}", "No. Variables: 2",
             f"No. Points: {len(frequency)}", "Variables:", f"\t0\t{names[0]}\tfrequency", f"\t1\t{names[1]}\tnotype",
             "Values:"]
    for point, (value, magnitude) in enumerate(zip(frequency, gain)):
        lines += [f" {point}\t{value:.15e}", f"\t{magnitude:.15e}"]
    path.write_text("\n".join(lines) + "\n")


def run_post(*arguments, folder=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST), *map(str, arguments)], capture_output=True, text=True,
                          env=environment)


def test_the_post_script_reads_the_run_folder_and_prints_the_corner(tmp_path):
    frequency = np.logspace(-3, 6, 181)
    write_gain(tmp_path / post.GAIN, frequency, high_pass(frequency, 0.05))
    result = run_post(folder=tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "hp_corner_hz") == pytest.approx(0.05, rel=2e-3)
    assert figure(result.stdout, "passband_gain") == pytest.approx(8, rel=1e-3)


def test_the_post_script_fails_on_a_missing_file(tmp_path):
    result = run_post(folder=tmp_path)
    assert result.returncode != 0
    assert "no raw file" in result.stderr
    assert "hp_corner_hz" not in result.stdout


def test_the_post_script_fails_on_a_missing_vector(tmp_path):
    frequency = np.logspace(-3, 6, 19)
    write_gain(tmp_path / post.GAIN, frequency, high_pass(frequency, 0.05), names=("frequency", "v(gain)"))
    result = run_post(folder=tmp_path)
    assert result.returncode != 0
    assert "no vector gain" in result.stderr
    assert "hp_corner_hz" not in result.stdout


def test_the_post_script_fails_on_a_garbled_or_complex_file(tmp_path):
    result = run_post(CASES / "ac_gain_garbled.raw")
    assert result.returncode != 0 and "holds 11 numbers, not 12" in result.stderr
    assert "hp_corner_hz" not in result.stdout
    write_gain(tmp_path / "complex.raw", [1.0, 2, 4], [0.5, 1.0, 0.9], flags="complex")
    with pytest.raises(post.PostError, match="not a real plot"):
        post.read_raw(tmp_path / "complex.raw")


# the ac bench at tt, with a replica of one feedback stack beside it

# The replica's terminals are set to the amplifier's operating point after
# the first op; its AC drive on the output end reaches nothing else.
REPLICA = f"""
v_stack_input stack_input 0 dc 0.7 ac 0
v_stack_output stack_output 0 dc 0.7 ac 1
v_stack_gate stack_gate 0 dc 0.5
v_stack_well stack_well 0 dc 0.7
x_stack_1 stack_inner stack_gate stack_input stack_well sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 \
as=0.1218 pd=1.42 ps=1.42
x_stack_2 stack_inner stack_gate stack_output stack_well sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 \
as=0.1218 pd=1.42 ps=1.42
"""
ELEMENT_PARAMETERS = [(name, f"@m.xlna.xfb.{device}.{DEVICE}[{parameter}]")
                      for name, device, parameter in (("g1", "xmp1", "gds"), ("g2", "xmp2", "gds"),
                                                      ("gbd1", "xmp1", "gbd"), ("gbd2", "xmp2", "gbd"),
                                                      ("gbs1", "xmp1", "gbs"))]
ELEMENT_PARAMETERS.append(("cf", "@c.xlna.xcap.xcf_p.c1[capacitance]"))


def with_replica(text):
    text = replace_once(text, "\n.control\n", REPLICA + "\n.control\n")
    after_op = [line for name, value in ELEMENT_PARAMETERS for line in (f"let {name} = {value}",
                                                                        f'echo "{name} $&{name}"')]
    after_op += ["alter v_stack_input = v(xlna.gp)", "alter v_stack_output = v(outn)",
                 "alter v_stack_gate = v(xlna.vpr)", "alter v_stack_well = v(xlna.vcm)"]
    text = replace_once(text, f"\n{NO_TRANSIENT_OP}\nop\n", f"\n{NO_TRANSIENT_OP}\nop\n" + "\n".join(after_op) + "\n")
    return replace_once(text, "\n.endc\n", "\nac lin 1 0.03 0.03\nlet stack = mag(i(v_stack_input))\n"
                                           'echo "stack $&stack"\n.endc\n')


@pytest.fixture(scope="module")
def ac_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac_tt")
    log = spice.run(with_replica(at_corner(AC.read_text(), TT)), folder, "ac")
    result = subprocess.run([sys.executable, str(POST), str(folder / post.GAIN)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return log, figure(result.stdout, "hp_corner_hz")


def test_the_high_pass_corner_is_the_feedback_stack_over_cf_by_hand(ac_run):
    """The OTA holds GP still, so the corner is the stack's transfer conductance over Cf.

    The inner node's two junctions to the well divide the channel current;
    without them the corner would come out 45% high.
    """
    log, corner = ac_run
    g1, g2, gbd1, gbd2, _, cf = (echoed(log, name) for name, _ in ELEMENT_PARAMETERS)
    transfer = g1 * g2 / (g1 + g2 + gbd1 + gbd2)
    assert cf == pytest.approx(capacitances()[2], rel=1e-6)
    assert corner == pytest.approx(transfer / (2 * math.pi * cf), rel=0.10)


def test_the_high_pass_corner_is_a_replica_stack_over_cf(ac_run):
    """The replica adds the elements' gm and gmbs, which the hand value leaves out, and meets the bench to 2%."""
    log, corner = ac_run
    assert corner == pytest.approx(echoed(log, "stack") / (2 * math.pi * echoed(log, "cf")), rel=0.02)


def test_the_midband_gain_is_cseries_over_cf(ac_run):
    log, _ = ac_run
    cs, cin, cf = capacitances()
    assert figure(log, "gain_db") == pytest.approx(20 * math.log10(series(cs, cin) / cf), abs=0.1)


def test_without_mismatch_the_supply_and_common_mode_reach_the_output_only_as_rounding(ac_run):
    log, _ = ac_run
    assert figure(log, "psrr_db") > 60 and figure(log, "cmrr_db") > 60


# deliberately unbalanced copies at tt

def with_input_swing(text):
    """Echo the OTA inputs' response to the supply and to the common mode."""
    for response in ("supply", "common"):
        line = f"let {response} = mag(v(outp) - v(outn))\n"
        text = replace_once(text, line, line + f"let {response}_gp = mag(v(xlna.gp))\n"
                                               f'echo "{response}_gp $&{response}_gp"\n')
    return text


@pytest.fixture(scope="module")
def supply_coupled_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac_supply_coupled")
    text = replace_once(AC.read_text(), "c_load_n outn 0 1p\n", "c_load_n outn 0 1p\nc_coupling vdd xlna.gp 1f\n")
    return spice.run(with_input_swing(at_corner(text, TT)), folder, "ac")


def test_one_femtofarad_from_vdd_to_one_ota_input_gives_the_psrr_by_hand(supply_coupled_run):
    """The OTA input is a virtual ground, so VDD reaches the output as 1 fF over Cf."""
    log = supply_coupled_run
    _, _, cf = capacitances()
    assert echoed(log, "supply_gp") < 0.05
    hand = figure(log, "gain_db") - 20 * math.log10(1e-15 / cf)
    assert figure(log, "psrr_db") == pytest.approx(hand, abs=0.5)


@pytest.fixture(scope="module")
def source_unbalanced_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac_source_unbalanced")
    text = replace_once(AC.read_text(), "c_source_p bridge_p inp {source_capacitance}",
                        "c_source_p bridge_p inp {1.2*source_capacitance}")
    return spice.run(with_input_swing(at_corner(text, TT)), folder, "ac")


def test_a_larger_source_capacitance_on_one_side_gives_the_cmrr_by_hand(source_unbalanced_run):
    """The common mode reaches the outputs as the difference of the two Cseries over Cf.

    The OTA inputs follow the common mode by about 0.87 (read from the run),
    so only the rest of it drives Cseries.
    """
    log = source_unbalanced_run
    cs, cin, cf = capacitances()
    wider, nominal = series(1.2 * cs, cin), series(cs, cin)
    differential = (wider + nominal) / 2 / cf
    common = (wider - nominal) * (1 - echoed(log, "common_gp")) / cf
    assert figure(log, "gain_db") == pytest.approx(20 * math.log10(differential), abs=0.2)
    assert figure(log, "cmrr_db") == pytest.approx(20 * math.log10(differential / common), abs=0.5)


# offset bench

@pytest.fixture(scope="module")
def offset_run(tmp_path_factory):
    """A pair device with its threshold 2 mV nearer zero on the GP side, at tt without mismatch."""
    folder = tmp_path_factory.mktemp("offset_shifted")
    text = replace_once(at_corner(OFFSET.read_text(), TT), f"\n{NO_TRANSIENT_OP}\nop\n",
                        f"\n{NO_TRANSIENT_OP}\nalter @m.xlna.xota.xpair.xm1.{DEVICE}[delvto] = 2e-3\nop\n")
    extra = [line for name, value in ELEMENT_PARAMETERS[:-1] for line in (f"let {name} = {value}",
                                                                          f'echo "{name} $&{name}"')]
    return spice.run(replace_once(text, "\n.endc\n", "\n" + "\n".join(extra) + "\n.endc\n"), folder, "offset")


def test_a_threshold_step_on_one_pair_device_is_the_offset_at_the_ota_inputs(offset_run):
    """The loop raises the gate of the device that conducts more by its threshold step."""
    assert figure(offset_run, "offset_mv") == pytest.approx(2.0, rel=0.05)


def test_the_outputs_split_by_the_offset_over_the_dc_transfer_of_the_stacks(offset_run):
    """GP follows OUTN through the stack, loaded by its own junction to the well on VCM."""
    g1, g2, gbd1, gbd2, gbs1 = (echoed(offset_run, name) for name, _ in ELEMENT_PARAMETERS[:-1])
    transfer = g1 * g2 / ((g1 + gbs1) * (g1 + g2 + gbd1 + gbd2) - g1 ** 2)
    # the pseudo-resistor study asks at least 0.1 of the chosen feedback path (DR-19)
    assert 0.1 < transfer < 0.35
    expected = -figure(offset_run, "offset_mv") / transfer
    assert figure(offset_run, "vout_dm_mv") == pytest.approx(expected, rel=0.05)


def test_the_offset_deck_reads_the_kits_mismatch_when_it_is_switched_on(tmp_path):
    """Without mismatch the offset is rounding residue under 1e-4 mV at the five corners."""
    text = at_corner(OFFSET.read_text(), MISMATCH)
    log = spice.run(replace_once(text, "\n.temp ", "\n.option seed=15\n.temp "), tmp_path, "offset")
    assert 1e-3 < abs(figure(log, "offset_mv")) < 20
