import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kisa_gmid import corners, sizes as sizes_file, spice
from kisa_gmid.bridge import Bridge, source_capacitance
from kisa_gmid.layout.mos_array import lone_finger_junctions
from kisa_gmid.pseudores import referral, study

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OP = BENCHES / "op.sp"
NOISE = BENCHES / "noise.sp"
POST = BENCHES / "noise_post.py"
INJECTOR = BENCHES / "noise_injector.sp"
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "lna.spice"
# the sizing writes design/lna.sizes.json; until then the provisional sizes stand in
SIZES = ROOT / "design" / "lna.sizes.json"
PROVISIONAL = CASES / "lna_sizes_provisional.json"

OPTIONS = "abstol=1e-17 gmin=1e-18 reltol=1e-5"
NO_TRANSIENT_OP = "optran 1 1 1 0 0 0"
WELL = "sky130_fd_pr__model__parasitic__diode_pd2nw"
VDD = 1.8
TT = corners.find("tt", corners.locked())


def load_post():
    spec = importlib.util.spec_from_file_location("noise_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


def sizes():
    return sizes_file.load(SIZES if SIZES.is_file() else PROVISIONAL)


def figure(log, name):
    found = re.findall(rf"^{re.escape(name)} =(.*)$", log, re.MULTILINE)
    if len(found) != 1:
        raise spice.SpiceError(f"the log has {len(found)} lines '{name} = ...', not one")
    return spice.number(found[0].strip())


def lines_starting(text, start):
    return [line for line in text.splitlines() if line.startswith(start)]


def at_corner(text, corner, netlist=NETLIST):
    """A bench deck as it runs on its own, with the kit at the corner and the netlist by absolute path.

    The decks name no netlist: the sign-off supplies the cells, and a deck
    that included lna.spice itself would define its inner cells twice.
    """
    libraries = lines_starting(text, ".lib ")
    includes = lines_starting(text, ".include ")
    if len(libraries) != 1 or includes:
        raise spice.SpiceError(f"a bench needs one .lib line and no .include line, not {len(libraries)} and "
                               f"{len(includes)}")
    if not Path(netlist).is_file():
        raise spice.SpiceError(f"no LNA netlist at {netlist}; run `python3 -m kisa_gmid.netlist --sizes ... "
                               "--out build/netlist`")
    return text.replace(libraries[0], f".lib {spice.kit_library()} {corner['process']}\n.temp {corner['temp']:g}"
                        f"\n.include {netlist}")


def before_end_of_control(text, lines):
    if text.count("\n.endc\n") != 1:
        raise spice.SpiceError("the deck needs one .endc line")
    return text.replace("\n.endc\n", "\n" + "\n".join(lines) + "\n.endc\n")


# deck text

@pytest.mark.parametrize("deck", [OP, NOISE])
def test_a_bench_drops_cleanly_to_one_kit_library_and_one_netlist(deck):
    text = deck.read_text()
    assert lines_starting(text, ".lib ") == [".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"]
    assert lines_starting(text, ".include ") == []
    assert f".option {OPTIONS}" in text.splitlines()
    assert lines_starting(text, "xlna ") == ["xlna vdd 0 inp inn outp outn iref lna"]
    assert "v_supply vdd 0 dc {supply}" in text.splitlines()
    assert ".param supply={vdd}" in text.splitlines()


@pytest.mark.parametrize("deck", [OP, NOISE])
def test_a_bench_turns_off_the_transient_operating_point_before_its_first_analysis(deck):
    control = deck.read_text().split("\n.control\n")[1].splitlines()
    assert control.count(NO_TRANSIENT_OP) == 1
    first = next(index for index, line in enumerate(control) if line.split()[:1] in (["op"], ["noise"]))
    assert control.index(NO_TRANSIENT_OP) < first


def stated_reference_na(text):
    found = lines_starting(text, "i_reference ")
    if len(found) != 1:
        raise spice.SpiceError(f"the deck has {len(found)} lines 'i_reference ...', not one")
    words = found[0].split()
    if words[1:4] != ["vdd", "iref", "dc"] or len(words) != 5 or not words[4].endswith("n"):
        raise spice.SpiceError(f"{found[0]!r} is not a current from VDD into IREF in nA")
    return spice.number(words[4].removesuffix("n"))


@pytest.mark.parametrize("deck", [OP, NOISE])
def test_a_bench_states_the_reference_current_of_the_sizes_file(deck):
    assert stated_reference_na(deck.read_text()) == pytest.approx(sizes()["bias"]["iref_na"], rel=1e-9)


def test_a_reference_current_just_off_the_sizes_file_or_garbled_is_caught():
    text = OP.read_text().replace("i_reference vdd iref dc 1n", "i_reference vdd iref dc 1.01n")
    assert stated_reference_na(text) != pytest.approx(sizes()["bias"]["iref_na"], rel=1e-3)
    with pytest.raises(spice.SpiceError, match="not a current"):
        stated_reference_na(OP.read_text().replace("i_reference vdd iref dc 1n", "i_reference iref vdd dc 1n"))
    with pytest.raises(spice.SpiceError, match="0 lines"):
        stated_reference_na(OP.read_text().replace("i_reference vdd iref dc 1n", ""))


@pytest.mark.parametrize("deck", [OP, NOISE])
def test_a_bench_puts_nodesets_on_the_divider_taps_and_the_amplifier_nodes(deck):
    text = deck.read_text()
    for node, share in (("xlna.xvcm.t1", 0.2), ("xlna.vcm", 0.4), ("xlna.xvcm.t3", 0.6), ("xlna.xvcm.t4", 0.8),
                        ("xlna.gp", 0.4), ("xlna.gn", 0.4), ("outp", 0.4), ("outn", 0.4), ("xlna.xota.vt", 0.33)):
        assert text.count(f"v({node})={{{share}*supply}}") == 1, node


def element_count(block):
    elements = int(sizes()[block]["elements"])
    assert elements % 2 == 0
    return 2 * elements


@pytest.mark.parametrize("deck", [OP, NOISE])
def test_every_pseudo_resistor_well_has_its_drawn_diode(deck):
    values = sizes()
    area, perimeter = study.well_geometry(values["pseudores"]["l"])
    wells = [line.split() for line in lines_starting(deck.read_text(), "x_well_") if WELL in line]
    on_vcm = [words for words in wells if words[1:3] == ["0", "xlna.vcm"]]
    on_vss = [words for words in wells if words[1:3] == ["0", "0"]]
    assert len(on_vcm) == 2 * element_count("pseudores")
    assert len(on_vss) == element_count("input_res")
    assert len(wells) == len(on_vcm) + len(on_vss)
    for words in wells:
        assert words[4:] == [f"area={area:g}", f"perim={perimeter:g}"]
    assert values["input_res"]["l"] == values["pseudores"]["l"]


def test_the_replica_is_the_drawn_element():
    values = sizes()
    element = values["pseudores"]
    for key in ("device", "w", "l"):
        assert values["input_res"][key] == element[key], "the input stacks need a replica of their own"
    junctions = " ".join(f"{key}={value:g}" for key, value in lone_finger_junctions(element["w"]).items())
    device = f"x_device rd rg rs rb sky130_fd_pr__{element['device']} w={element['w']:g} l={element['l']:g} " \
             f"nf=1 {junctions}"
    assert lines_starting(NOISE.read_text(), "x_device ") == [device]


def injectors(text):
    return [line.split()[0] for line in text.splitlines()
            if line.startswith("x_") and line.split()[-1] == "noise_injector"]


def test_every_element_has_a_replica_and_every_injector_is_set_once():
    text = NOISE.read_text()
    replicas = lines_starting(text, "x_replica_")
    assert len(replicas) == 2 * element_count("pseudores") + element_count("input_res")
    names = injectors(text)
    assert len(names) == len(set(names))
    # per element a drain and a channel injector and, unless the source sits on the well, a source one
    shorted = [line for line in replicas if line.split()[3] == line.split()[4]]
    wells_on_vcm = 2 * element_count("pseudores")
    assert len(names) == 3 * len(replicas) - len(shorted) + wells_on_vcm
    for name in names:
        assert text.count(f"alter @r.{name}.r_noise[resistance] = 1/@") == 1, name
        assert text.count(f'echo "injector {name} $&g"') == 1, name


def test_the_deck_carries_the_injector_that_the_kt_over_c_test_checks():
    tested = [line for line in INJECTOR.read_text().splitlines() if line and not line.startswith("*")]
    text = NOISE.read_text().splitlines()
    start = text.index(tested[0])
    assert text[start:start + len(tested)] == tested


def test_the_bridge_and_the_loads_are_those_of_the_plan():
    text = NOISE.read_text().splitlines()
    assert f".param source_capacitance={source_capacitance(Bridge()) * 1e12:g}p" in text
    assert "c_load_p outp 0 1p" in text and "c_load_n outn 0 1p" in text
    assert "v_in vin 0 dc 0 ac 1" in text
    assert "e_bridge_p bridge_p 0 vin 0 0.5" in text and "e_bridge_n bridge_n 0 vin 0 -0.5" in text


# figure lines

def test_a_missing_garbled_or_repeated_figure_line_fails():
    with pytest.raises(spice.SpiceError, match="0 lines"):
        figure("iq_na = 36.4\n", "vcm_v")
    with pytest.raises(spice.SpiceError, match="not a number"):
        figure("iq_na = \n", "iq_na")
    with pytest.raises(spice.SpiceError, match="not a number"):
        figure("iq_na = 3.6E-08x\n", "iq_na")
    with pytest.raises(spice.SpiceError, match="2 lines"):
        figure("iq_na = 1\niq_na = 2\n", "iq_na")
    assert figure("vcm_v = 0.719929\n", "vcm_v") == 0.719929


# operating point against DR-18

def divider_deck(corner, options, optran, with_nodeset):
    """The VCM divider with four wells on its tap, beside a copy without nodesets."""
    values = sizes()
    device = values["vcm"]
    junctions = " ".join(f"{key}={value:g}" for key, value in lone_finger_junctions(device["w"]).items())
    area, perimeter = study.well_geometry(values["pseudores"]["l"])
    lines = ["divider with four wells on VCM", f".lib {spice.kit_library()} {corner['process']}",
             f".temp {corner['temp']:g}", *options, f"v_supply vdd 0 dc {VDD}"]
    copies = ("held", "free") if with_nodeset else ("free",)
    for copy in copies:
        nodes = ["0", f"{copy}1", f"{copy}_vcm", f"{copy}3", f"{copy}4", "vdd"]
        for index in range(5):
            lower, upper = nodes[index], nodes[index + 1]
            lines.append(f"x_{copy}{index + 1} {lower} {lower} {upper} {upper} sky130_fd_pr__{device['device']} "
                         f"w={device['w']:g} l={device['l']:g} nf=1 {junctions}")
        lines += [f"x_{copy}_well{index} 0 {copy}_vcm {WELL} area={area:g} perim={perimeter:g}"
                  for index in range(1, 5)]
    if with_nodeset:
        lines.append(".nodeset " + " ".join(f"v({node})={share * VDD:g}" for node, share in
                                            (("held1", 0.2), ("held_vcm", 0.4), ("held3", 0.6), ("held4", 0.8))))
    lines += [".control", "set num_threads=1", *optran, "op"]
    lines += [f'echo "{copy}_vcm_v = $&v({copy}_vcm)"' for copy in copies]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def op_settings():
    text = OP.read_text()
    control = text.split("\n.control\n")[1].splitlines()
    return lines_starting(text, ".option "), [line for line in control if line.startswith("optran")]


def test_the_review_divider_case_holds_vcm_through_the_op_settings(tmp_path):
    """ss at 27 C, reltol 1e-5: VCM within 10 mV of 0.4 VDD, or no answer at all."""
    options, optran = op_settings()
    assert f".option {OPTIONS}" in options and optran == [NO_TRANSIENT_OP]
    corner = {"name": "ss_27", "process": "ss", "temp": 27.0}
    try:
        log = spice.run(divider_deck(corner, options, optran, True), tmp_path, "divider")
    except spice.SpiceError:
        return
    for copy in ("held", "free"):
        assert abs(figure(log, f"{copy}_vcm_v") - 0.4 * VDD) <= 0.010


@pytest.fixture(scope="module")
def fallback(tmp_path_factory):
    """ss at 0 C with reltol 1e-6 and ngspice's vntol and iteration counts, a case where op
    fails every stepping method, run with and without the op bench's optran line."""
    folder = tmp_path_factory.mktemp("fallback")
    options = [".option abstol=1e-17 gmin=1e-18 reltol=1e-6"]
    corner = {"name": "ss_0", "process": "ss", "temp": 0.0}
    results = {}
    for name, optran in (("default", []), ("bench", op_settings()[1])):
        try:
            spice.run(divider_deck(corner, options, optran, False), folder / name, name)
            results[name] = ("passed", (folder / name / f"{name}.log").read_text())
        except spice.SpiceError as error:
            results[name] = (str(error), (folder / name / f"{name}.log").read_text())
    return results


def test_without_the_optran_line_ngspice_takes_a_wrong_transient_op_and_exits_0(fallback):
    message, log = fallback["default"]
    assert "(exit 0)" in message and "transient op" in message.lower()
    assert "Transient op finished successfully" in log
    assert abs(figure(log, "free_vcm_v") - 0.4 * VDD) > 0.1


def test_with_the_op_bench_optran_line_the_same_case_fails(fallback):
    message, log = fallback["bench"]
    assert "(exit 1)" in message
    assert "Transient op" not in log
    assert "operating point could not be simulated" in log
    with pytest.raises(spice.SpiceError, match="not a number"):
        figure(log, "free_vcm_v")


# op bench at tt

BRANCHES = ("reference", "divider", "bias", "tail", "sources", "cmfb", "servo")


@pytest.fixture(scope="module")
def op_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("op")
    return spice.run(at_corner(OP.read_text(), TT), folder, "op")


def test_quiescent_current_is_the_sum_of_the_branches_from_vdd(op_log):
    branches = {name: figure(op_log, f"branch_{name}_na") for name in BRANCHES}
    assert all(value > 0 for value in branches.values()), branches
    assert branches["reference"] == pytest.approx(sizes()["bias"]["iref_na"], rel=1e-9)
    assert figure(op_log, "iq_na") == pytest.approx(sum(branches.values()), rel=0.01)


def test_vcm_and_the_output_common_mode_sit_at_two_fifths_of_vdd(op_log):
    vcm = figure(op_log, "vcm_v")
    assert abs(vcm - 0.4 * VDD) <= 0.010
    assert abs(figure(op_log, "vout_cm_v") - vcm) <= 0.020


# noise bench at tt

BAND_POINTS = 40
BAND_SWEEP = f"noise v(outp,outn) v_in dec {BAND_POINTS} 5 200 1"


@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    """The noise bench at tt, with an AC run on the band's grid and the amplifier's own junctions read after it."""
    folder = tmp_path_factory.mktemp("noise")
    text = NOISE.read_text()
    assert BAND_SWEEP in text.splitlines()
    # the AC sweep fits its step to its end, the noise sweep keeps its step;
    # ended a hair past the last noise point, the AC sweep lands on the noise grid
    steps = math.floor(BAND_POINTS * math.log10(200 / 5) + 1e-9)
    top = 5 * 10 ** (steps / BAND_POINTS) * (1 + 1e-7)
    extra = [f"ac dec {BAND_POINTS} 5 {top:.10g}",
             "let gain = mag(v(outp) - v(outn))",
             "let ac_frequency = real(frequency)",
             "echo acgain $&gain",
             "echo acfrequency $&ac_frequency"]
    for name, device, parameter in (("x_source_fb_p1", "xfb.xmp1", "gbs"), ("x_drain_fb_p1", "xfb.xmp1", "gbd"),
                                    ("x_channel_fb_p1", "xfb.xmp1", "gds"), ("x_source_in_n1", "xin.xmn1", "gbs"),
                                    ("x_channel_in_n1", "xin.xmn1", "gds")):
        extra += [f"let own = @m.xlna.{device}.msky130_fd_pr__pfet_01v8[{parameter}]",
                  f'echo "own {name} $&own"']
    text = before_end_of_control(at_corner(text, TT), extra)
    log = spice.run(text, folder, "noise")
    return log, folder


def numbers_after(log, head):
    found = [line.split()[1:] for line in log.splitlines() if line.split()[:1] == [head]]
    if len(found) != 1:
        raise spice.SpiceError(f"the log has {len(found)} lines '{head} ...', not one")
    return np.array([spice.number(word) for word in found[0]])


def test_noise_is_the_output_noise_over_the_ac_gain_from_vin(noise_run):
    log, folder = noise_run
    vectors = post.read_raw(folder / post.BAND)
    frequency = vectors["frequency"]
    assert np.allclose(numbers_after(log, "acfrequency"), frequency, rtol=1e-5)
    gain = numbers_after(log, "acgain")
    second = math.sqrt(post.integrate(frequency, vectors["onoise_spectrum"] ** 2 / gain ** 2)) * 1e6
    assert figure(log, "vn_uvrms") == pytest.approx(second, rel=0.01)


def test_the_gain_from_vin_is_cseries_over_cf(noise_run):
    log, _ = noise_run
    caps = sizes()["cap_array"]
    unit = caps["unit_ff"] * 1e-15
    cs = source_capacitance(Bridge())
    cin = caps["cin_units"] * unit
    cseries = cs * cin / (cs + cin)
    frequency = numbers_after(log, "acfrequency")
    middle = int(np.argmin(np.abs(np.log(frequency / 100))))
    assert numbers_after(log, "acgain")[middle] == pytest.approx(cseries / (caps["cf_units"] * unit), rel=0.10)


def held_conductances(log):
    return {words[1]: spice.number(words[2]) for words in (line.split() for line in log.splitlines())
            if words[:1] == ["injector"]}


def test_the_injectors_hold_the_conductances_of_the_amplifier_devices(noise_run):
    log, _ = noise_run
    held = held_conductances(log)
    assert sorted(held) == sorted(injectors(NOISE.read_text()))
    assert all(0 < value < 1e-9 and value != 1e-12 for value in held.values()), held
    for name in ("x_source_fb_p1", "x_drain_fb_p1", "x_channel_fb_p1", "x_source_in_n1", "x_channel_in_n1"):
        own = spice.number(next(words[2] for words in (line.split() for line in log.splitlines())
                                if words[:2] == ["own", name]))
        assert held[name] == pytest.approx(own, rel=1e-3), name


FLOOR_NODES = (("x_source_fb_p1", "feedback"), ("x_source_fb_n1", "feedback"),
               ("x_source_in_p1", "input"), ("x_source_in_n1", "input"))


def junction_powers(folder):
    """Power of each floor node's junction injector over the band, referred to VIN."""
    vectors = post.read_raw(folder / post.BAND)
    frequency = vectors["frequency"]
    gain = (vectors["onoise_spectrum"] / vectors["inoise_spectrum"]) ** 2
    return {name: post.integrate(frequency, vectors[f"onoise_r.{name}.r_noise"] ** 2 / gain)
            for name, _ in FLOOR_NODES}


def test_the_junction_of_each_high_impedance_node_reaches_vin_as_the_hand_referral_gives(noise_run):
    """OTA inputs through Cseries, proof masses through Cs, as the DR-17 floor takes them."""
    log, folder = noise_run
    held = held_conductances(log)
    powers = junction_powers(folder)
    for name, kind in FLOOR_NODES:
        bench = math.sqrt(powers[name])
        assert bench == pytest.approx(referral.thermal_vin(held[name], TT["temp"], kind), rel=0.02), name


def test_the_flicker_corner_is_where_a_second_noise_run_crosses(noise_run):
    _, folder = noise_run
    result = subprocess.run([sys.executable, str(POST), str(folder / post.WIDE)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    value = figure(result.stdout, "flicker_corner_hz")
    band = post.read_raw(folder / post.BAND)
    assert 5 < value < 200, "the corner lies outside the band run that checks it"
    flicker, thermal = post.flicker_and_thermal(band)
    ratio = np.interp(math.log(value), np.log(band["frequency"]), np.log(flicker / thermal))
    assert abs(ratio) < math.log(1.1)


def test_the_device_groups_add_up_to_the_bench_figure(noise_run):
    log, folder = noise_run
    groups = post.breakdown(post.read_raw(folder / post.BAND))
    assert groups["total"] == pytest.approx(figure(log, "vn_uvrms"), rel=0.005)
    assert groups["replicas"] == 0


# post script

def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
    Path(path).write_text("\n".join(lines) + "\n")


def device_vectors(frequency, flicker, thermal, device="onoise.m.xlna.xota.xpair.xm1.msky130_fd_pr__pfet_01v8"):
    vectors = {f"{device}.{post.FLICKER}": np.sqrt(flicker), f"{device}.id": np.sqrt(thermal)}
    vectors.update({f"{device}.{part}": np.zeros_like(frequency) for part in post.THERMAL if part != "id"})
    vectors[device] = np.sqrt(flicker + thermal)
    return vectors


def test_the_corner_of_one_over_f_on_a_flat_floor():
    frequency = np.logspace(-1, 5, 61)
    assert post.corner(frequency, 30 / frequency, np.ones_like(frequency)) == pytest.approx(30, rel=1e-9)


def test_the_pseudo_resistor_elements_stay_out_of_the_flicker_corner():
    def device(name, flicker, thermal):
        vectors = {name: np.ones(2), f"{name}.{post.FLICKER}": np.full(2, flicker)}
        vectors.update({f"{name}.{part}": np.zeros(2) for part in post.THERMAL})
        vectors[f"{name}.id"] = np.full(2, thermal)
        return vectors

    amplifier = device("onoise.m.xlna.xota.xpair.xm1.msky130_fd_pr__pfet_01v8", 3.0, 4.0)
    element = device("onoise.m.xlna.xfb.xmp1.msky130_fd_pr__pfet_01v8", 12.0, 5.0)
    flicker, thermal = post.flicker_and_thermal({**amplifier, **element})
    assert np.allclose(flicker, 9.0) and np.allclose(thermal, 16.0)


def test_a_spectrum_with_crossings_in_both_orders_gives_the_greater():
    frequency = np.array([1.0, 2, 4, 8, 16, 32, 64])
    high_first = np.array([4.0, 0.25, 0.25, 4, 4, 0.25, 0.25])
    low_first = np.array([4.0, 4, 4, 0.25, 0.25, 4, 0.25])
    thermal = np.ones_like(frequency)
    assert post.corner(frequency, high_first, thermal) == pytest.approx(math.sqrt(16 * 32))
    assert post.corner(frequency, low_first, thermal) == pytest.approx(math.sqrt(32 * 64))


@pytest.mark.parametrize("flicker, where", [(0.5, "below"), (2.0, "above")])
def test_a_corner_outside_the_sweep_fails(flicker, where):
    frequency = np.logspace(-1, 5, 61)
    with pytest.raises(post.PostError, match=where):
        post.corner(frequency, np.full_like(frequency, flicker), np.ones_like(frequency))


def test_the_post_script_reads_a_raw_file_and_prints_the_corner(tmp_path):
    frequency = np.logspace(-1, 5, 61)
    vectors = {"frequency": frequency}
    vectors.update(device_vectors(frequency, 20 / frequency, np.ones_like(frequency)))
    write_raw(tmp_path / post.WIDE, vectors)
    result = subprocess.run([sys.executable, str(POST)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "flicker_corner_hz") == pytest.approx(20, rel=1e-5)


def test_the_post_script_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(POST)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no raw file" in result.stderr
    assert "flicker_corner_hz" not in result.stdout


def test_the_post_script_fails_on_a_missing_vector(tmp_path):
    frequency = np.logspace(-1, 5, 61)
    vectors = {"frequency": frequency}
    vectors.update(device_vectors(frequency, 20 / frequency, np.ones_like(frequency)))
    del vectors["onoise.m.xlna.xota.xpair.xm1.msky130_fd_pr__pfet_01v8.1overf"]
    write_raw(tmp_path / post.WIDE, vectors)
    result = subprocess.run([sys.executable, str(POST)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no vector onoise.m.xlna.xota.xpair.xm1.msky130_fd_pr__pfet_01v8.1overf" in result.stderr


def test_the_post_script_fails_on_a_plot_without_amplifier_devices(tmp_path):
    frequency = np.logspace(-1, 5, 61)
    vectors = {"frequency": frequency}
    vectors.update(device_vectors(frequency, 20 / frequency, np.ones_like(frequency),
                                  device="onoise.m.x_replica_fb_p1.x_device.msky130_fd_pr__pfet_01v8"))
    write_raw(tmp_path / post.WIDE, vectors)
    with pytest.raises(post.PostError, match="no MOS device under onoise.m.xlna."):
        post.flicker_and_thermal(post.read_raw(tmp_path / post.WIDE))


def test_a_garbled_raw_file_fails():
    with pytest.raises(post.PostError, match="holds 8 numbers, not 9"):
        post.read_raw(CASES / "noise_raw_garbled.raw")


def test_a_noise_vector_outside_every_group_fails(tmp_path):
    frequency = np.logspace(0, 2, 5)
    vectors = {"frequency": frequency, "inoise_spectrum": np.ones_like(frequency),
               "onoise_spectrum": np.full_like(frequency, 2.0), "onoise_q.x_unknown": np.full_like(frequency, 2.0)}
    with pytest.raises(post.PostError, match="belongs to no group"):
        post.breakdown(vectors)


def test_groups_that_miss_part_of_the_output_noise_fail():
    frequency = np.logspace(0, 2, 5)
    vectors = {"frequency": frequency, "inoise_spectrum": np.ones_like(frequency),
               "onoise_spectrum": np.full_like(frequency, 2.0),
               "onoise_r.x_channel_fb_p1.r_noise": np.full_like(frequency, 1.0),
               "onoise_r.x_channel_fb_p1.r_noise_thermal": np.full_like(frequency, 1.0)}
    with pytest.raises(post.PostError, match="miss 75.00%"):
        post.breakdown(vectors)


def test_the_breakdown_refers_each_group_to_vin_over_the_band():
    frequency = np.logspace(math.log10(5), math.log10(200), 33)
    gain = 8.0
    # a flat 1 uV/sqrt(Hz) at the input from one channel injector
    vectors = {"frequency": frequency, "inoise_spectrum": np.full_like(frequency, 1e-6),
               "onoise_spectrum": np.full_like(frequency, gain * 1e-6),
               "onoise_r.x_channel_fb_p1.r_noise": np.full_like(frequency, gain * 1e-6),
               "onoise_r.x_channel_fb_p1.r_noise_thermal": np.full_like(frequency, gain * 1e-6)}
    groups = post.breakdown(vectors)
    assert groups["channel injectors"] == pytest.approx(math.sqrt(195) * 1e-6 * 1e6, rel=1e-9)
    assert groups["total"] == pytest.approx(groups["channel injectors"], rel=1e-9)
    assert groups["pair"] == 0


def test_power_law_integration_is_exact_for_one_over_f():
    frequency = np.array([5.0, 20, 200])
    assert post.integrate(frequency, 1 / frequency) == pytest.approx(math.log(40), rel=1e-12)
    assert post.integrate(frequency, frequency ** -2) == pytest.approx(1 / 5 - 1 / 200, rel=1e-12)


# noise bench at 100 C against the junction floor by hand (DR-17)

HOT = corners.find("ff_hot", corners.locked())


@pytest.fixture(scope="module")
def hot_noise_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_hot")
    log = spice.run(at_corner(NOISE.read_text(), HOT), folder, "noise")
    return log, folder


def hand_floor(held, temp):
    return math.sqrt(sum(referral.thermal_vin(held[name], temp, kind) ** 2 for name, kind in FLOOR_NODES))


def test_the_junction_injectors_at_100_c_give_the_floor_by_hand(hot_noise_run):
    log, folder = hot_noise_run
    held = held_conductances(log)
    bench = math.sqrt(sum(junction_powers(folder).values()))
    assert bench == pytest.approx(hand_floor(held, HOT["temp"]), rel=0.20)


def test_the_noise_figure_at_100_c_is_the_junction_floor_by_hand(hot_noise_run):
    log, _ = hot_noise_run
    floor = hand_floor(held_conductances(log), HOT["temp"])
    assert figure(log, "vn_uvrms") * 1e-6 == pytest.approx(floor, rel=0.20)


# the sizing's prediction against the benches at tt

def predicted(path=ROOT / "build" / "sizing" / "report.md"):
    if not path.is_file():
        raise spice.SpiceError(f"no sizing report at {path}; run 'kisa-gmid size'")
    text = path.read_text()
    current = re.search(r"^\| total \(nA\) \| ([0-9.eE+-]+) \|", text, re.MULTILINE)
    noise = re.search(r"^\| total \| ([0-9.eE+-]+) \|", text, re.MULTILINE)
    if not current or not noise:
        raise spice.SpiceError(f"{path} has no total current or noise row")
    return spice.number(current.group(1)), spice.number(noise.group(1))


def test_the_sizing_predicts_the_current_of_the_op_bench_at_tt(op_log):
    current, _ = predicted()
    assert figure(op_log, "iq_na") == pytest.approx(current, rel=0.05)


def test_the_sizing_predicts_the_noise_of_the_noise_bench_at_tt(noise_run):
    log, _ = noise_run
    _, noise = predicted()
    assert figure(log, "vn_uvrms") == pytest.approx(noise, rel=0.20)


def test_a_report_without_totals_fails(tmp_path):
    path = tmp_path / "report.md"
    path.write_text("# LNA sizing report\n\n| total | n/a |\n")
    with pytest.raises(spice.SpiceError, match="no total"):
        predicted(path)
    with pytest.raises(spice.SpiceError, match="no sizing report"):
        predicted(tmp_path / "missing.md")
