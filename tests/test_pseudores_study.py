import json
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from kisa_gmid import corners, spice
from kisa_gmid.pseudores import referral, report, study

CORNERS = corners.locked()
TT = corners.find("tt", CORNERS)
SS_COLD = corners.find("ss_cold", CORNERS)
FF_HOT = corners.find("ff_hot", CORNERS)
GRID = [5.0 * 10 ** (k / 10) for k in range(17)]

FEEDBACK_FIXED = study.StackPath("feedback", "pfet_01v8", 4.0, 4, "diode", "fixed")
INPUT_ELEMENT = study.StackPath("input", "pfet_01v8", 4.0, 4, "diode", "element")
INPUT_NFET = study.StackPath("input", "nfet_01v8", 4.0, 4, "diode", "substrate")
FEEDBACK_ELEMENT = study.StackPath("feedback", "pfet_01v8", 4.0, 4, "diode", "element")
FEEDBACK_BIASED = study.StackPath("feedback", "pfet_01v8", 4.0, 4, "biased", "fixed", 0.25)
FEEDBACK_PICK = study.StackPath("feedback", "pfet_01v8", 4.0, 2, "biased", "fixed", 0.3)


# referral of a noise current to VIN

def test_thermal_vin_against_the_hand_figure():
    # 4kTG at 300.15 K for 63 TOhm, (1/5 - 1/200) per Hz, through 0.4 pF
    power = 4 * 1.380649e-23 * 300.15 / 63e12 * (1 / 5 - 1 / 200) / (4 * math.pi ** 2 * (0.4e-12) ** 2)
    assert math.sqrt(power) == pytest.approx(2.85e-6, rel=2e-3)
    assert referral.thermal_vin(1 / 63e12, 27.0, "feedback") == pytest.approx(math.sqrt(power), rel=1e-9)


def test_feedback_paths_use_cseries_and_input_paths_cs():
    assert referral.CSERIES == pytest.approx(0.4e-12)
    assert referral.capacitance("feedback") == pytest.approx(0.4e-12)
    assert referral.capacitance("input") == pytest.approx(0.5e-12)
    feedback = referral.thermal_vin(1e-14, 27.0, "feedback")
    on_input = referral.thermal_vin(1e-14, 27.0, "input")
    assert (feedback / on_input) ** 2 == pytest.approx((0.5 / 0.4) ** 2, rel=1e-12)


def test_unknown_kind_fails_and_lists_the_kinds():
    with pytest.raises(referral.ReferralError, match="feedback, input"):
        referral.capacitance("nokit")


def test_high_pass_corner_against_the_hand_figure():
    # 0.5 of 1/(10 TOhm) through 50 fF: 5e-14 S / (2 pi 50 fF) = 0.159 Hz
    assert referral.CF == pytest.approx(50e-15)
    assert referral.high_pass(1e-13, 0.5) == pytest.approx(0.159155, rel=1e-5)
    with pytest.raises(referral.ReferralError, match="positive"):
        referral.high_pass(0.0, 0.5)


def test_kit_referral_of_a_white_current_is_the_closed_form():
    current = referral.thermal_current(1 / 63e12, 27.0)
    for kind in referral.KINDS:
        assert referral.kit_vin(GRID, [current] * len(GRID), kind) == pytest.approx(
            referral.thermal_vin(1 / 63e12, 27.0, kind), rel=1e-9)


def test_integral_is_exact_for_power_laws():
    f = np.array(GRID)
    assert referral.integrate(f, 1 / f, 5, 200) == pytest.approx(math.log(40), rel=1e-12)
    assert referral.integrate(f, 3 / f ** 2, 5, 200) == pytest.approx(3 * (1 / 5 - 1 / 200), rel=1e-12)


def test_integral_refuses_a_band_past_one_grid_step():
    f = np.array(GRID)
    step = 10 ** 0.1
    assert referral.integrate(f, np.ones_like(f), 5, f[-1] * step * 0.999) > 0
    with pytest.raises(referral.ReferralError, match="more than one step"):
        referral.integrate(f, np.ones_like(f), 5, f[-1] * step * 1.001)
    with pytest.raises(referral.ReferralError, match="more than one step"):
        referral.integrate(f, np.ones_like(f), f[0] / step / 1.001, 200)


def test_integral_refuses_bad_densities():
    f = np.array(GRID)
    with pytest.raises(referral.ReferralError, match="positive"):
        referral.integrate(f, np.zeros_like(f), 5, 200)
    with pytest.raises(referral.ReferralError, match="rising"):
        referral.integrate(f[::-1], np.ones_like(f), 5, 200)


def test_density_between_grid_points_follows_the_power_law():
    f = np.array(GRID)
    assert referral.density_at(f, 1 / f ** 2, 20.0) == pytest.approx(1 / 400, rel=1e-12)
    with pytest.raises(referral.ReferralError, match="outside the grid"):
        referral.density_at(f, 1 / f, 250.0)


# picks of worst, least and greatest

def entry(name, kind="feedback", device="pfet_01v8", tie="fixed", resistances=None, levels=None, transfers=None):
    resistances = resistances or {}
    levels = levels or {}
    transfers = transfers or {}
    results = {}
    for corner in ("tt", "ff_hot"):
        value = resistances.get(corner, 1e14)
        if value is None:
            results[corner] = {"status": "not solved", "log": ["Error: no convergence"]}
            continue
        level = levels.get(corner, study.VCM if kind == "feedback" else study.VSS)
        results[corner] = {"status": "solved", "level": level, "conductance": 1 / value, "resistance": value,
                           "vin_thermal": 1e-6, "transfer": transfers.get(corner, 0.5)}
    return {"name": name, "kind": kind, "device": device, "length": 4.0, "depth": 4, "connection": "diode",
            "tie": tie, "bias": 0.0, "corners": results}


def table_of(*paths):
    return {"format": study.FORMAT, "command": study.COMMAND,
            "corners": [{"name": "tt", "process": "tt", "temp": 27.0},
                        {"name": "ff_hot", "process": "ff", "temp": 100.0}],
            "paths": list(paths), "gmin_check": [], "runs": 1, "seconds": 1.0}


def test_worst_corner_is_the_least_resistance_in_both_orders():
    assert study.worst_corner(entry("a", resistances={"tt": 2e13, "ff_hot": 1e13}))[0] == "ff_hot"
    assert study.worst_corner(entry("a", resistances={"tt": 1e13, "ff_hot": 2e13}))[0] == "tt"


def test_worst_corner_names_the_corners_not_solved():
    corner, unsolved = study.worst_corner(entry("a", resistances={"tt": None, "ff_hot": 2e13}))
    assert corner == "ff_hot"
    assert unsolved == ["tt"]


def test_best_path_is_the_greatest_worst_corner_in_both_orders():
    low = entry("low", resistances={"tt": 9e13, "ff_hot": 1e10})
    high = entry("high", resistances={"tt": 5e13, "ff_hot": 2e10})
    for order in ((low, high), (high, low)):
        best = study.best_path(table_of(*order), "feedback")
        assert best["path"] == "high"
        assert best["corner"] == "ff_hot"
        assert best["resistance"] == 2e10


def test_best_path_keeps_to_the_ties_that_the_plan_allows():
    fixed = entry("fixed", resistances={"ff_hot": 1e10})
    element = entry("element", tie="element", resistances={"ff_hot": 5e10})
    nfet = entry("nfet", device="nfet_01v8", tie="substrate", resistances={"ff_hot": 2e10})
    table = table_of(fixed, element, nfet)
    assert study.best_path(table, "feedback")["path"] == "nfet"
    assert study.best_path(table, "feedback", allowed_only=False, tie="element")["path"] == "element"
    assert study.best_path(table, "input") is None


def test_level_tolerance_just_past_its_limit():
    near = entry("near", resistances={"ff_hot": 1e10}, levels={"ff_hot": study.VCM - 0.049})
    far = entry("far", resistances={"ff_hot": 5e10}, levels={"ff_hot": study.VCM - 0.051})
    table = table_of(near, far)
    assert study.holds_level(near) and not study.holds_level(far)
    assert study.best_path(table, "feedback")["path"] == "far"
    assert study.best_path(table, "feedback", level_tolerance=study.LEVEL_TOLERANCE)["path"] == "near"


def test_transfer_minimum_just_past_its_limit():
    at = entry("at", transfers={"tt": 0.9, "ff_hot": 0.1})
    under = entry("under", transfers={"tt": 0.9, "ff_hot": 0.0999})
    assert study.holds_transfer(at) and not study.holds_transfer(under)
    assert study.transfer_corners(under) == ["tt"]
    unsolved = entry("unsolved", resistances={"tt": None}, transfers={"ff_hot": 0.2})
    assert study.holds_transfer(unsolved)


def test_carrying_pick_is_the_greatest_worst_corner_in_both_orders():
    low = entry("low", resistances={"tt": 9e13, "ff_hot": 1e10})
    high = entry("high", resistances={"tt": 5e13, "ff_hot": 2e10})
    for order in ((low, high), (high, low)):
        pick = study.carrying_pick(table_of(*order))
        assert pick["path"] == "high"
        assert pick["pick"]["corner"] == "ff_hot" and pick["pick"]["resistance"] == 2e10
        assert pick["partial"] is None


def test_carrying_pick_drops_each_rule_just_past_its_limit():
    keep = entry("keep", resistances={"ff_hot": 1e10}, levels={"ff_hot": study.VCM - 0.049},
                 transfers={"ff_hot": 0.1})
    no_transfer = entry("no_transfer", resistances={"ff_hot": 5e10}, transfers={"ff_hot": 0.0999})
    no_level = entry("no_level", resistances={"ff_hot": 5e10}, levels={"ff_hot": study.VCM + 0.051})
    well_on_input = entry("well_on_input", tie="element", resistances={"ff_hot": 5e10})
    for order in ((keep, no_transfer, no_level, well_on_input), (well_on_input, no_level, no_transfer, keep)):
        assert study.carrying_pick(table_of(*order))["path"] == "keep"


def test_carrying_pick_names_the_nearest_when_none_carries_everywhere():
    # "more" meets the transfer at both corners but its level fails; of the
    # rest, "two" meets it at one corner and "none" at no corner
    none = entry("none", resistances={"ff_hot": 9e10}, transfers={"tt": 0.01, "ff_hot": 0.01})
    one = entry("one", resistances={"ff_hot": 1e10}, transfers={"tt": 0.5, "ff_hot": 0.01})
    two = entry("two", resistances={"ff_hot": 2e10}, transfers={"tt": 0.5, "ff_hot": 0.01})
    more = entry("more", resistances={"ff_hot": 3e10}, levels={"tt": 0.5})
    for order in ((none, one, two, more), (more, two, one, none)):
        pick = study.carrying_pick(table_of(*order))
        assert pick["path"] is None and pick["pick"] is None
        partial = pick["partial"]
        assert partial["path"] == "two"
        assert partial["meets"] == ["tt"] and partial["misses"] == ["ff_hot"]
        assert partial["corner"] == "ff_hot" and partial["resistance"] == 2e10
    assert study.carrying_pick(table_of(more))["partial"] is None


def test_report_names_the_pick_or_says_that_none_carries_everywhere():
    carries = entry("carries", resistances={"tt": 4e12, "ff_hot": 2e10}, transfers={"tt": 0.9, "ff_hot": 0.3})
    text = report.markdown(table_of(carries))
    assert "carries is the allowed feedback path" in text
    # 0.9 of 1/(4 TOhm) over 2 pi x 50 fF is 0.716 Hz
    assert "| tt | 4 TOhm | 0.9 | 0.720 | 1 | 0.716 |" in text
    assert any("feedback carrying DC: carries, worst ff_hot" in line for line in report.describe(table_of(carries)))
    short = entry("short", resistances={"tt": 4e12, "ff_hot": 2e10}, transfers={"tt": 0.9, "ff_hot": 0.05})
    text = report.markdown(table_of(short))
    assert "No allowed feedback path holds its level and a DC transfer of at least 0.1 at every solved corner. " \
           "short comes nearest, with the transfer met at tt and missed at ff_hot." in text
    assert "| ff_hot | 20 GOhm | 0.05 |" in text
    assert any("none at every corner; nearest short" in line for line in report.describe(table_of(short)))


def test_best_at_asks_the_transfer_at_its_own_corner():
    a = entry("a", resistances={"tt": 1e14, "ff_hot": 3e10}, transfers={"tt": 0.05, "ff_hot": 0.3})
    b = entry("b", resistances={"tt": 2e13, "ff_hot": 1e10}, transfers={"tt": 0.5, "ff_hot": 0.3})
    for order in ((a, b), (b, a)):
        table = table_of(*order)
        assert study.best_at(table, "feedback", "tt", transfer_minimum=0.1)["path"] == "b"
        assert study.best_at(table, "feedback", "ff_hot", transfer_minimum=0.1)["path"] == "a"
        assert study.best_at(table, "feedback", "tt")["path"] == "a"


def test_best_at_one_corner_in_both_orders():
    a = entry("a", resistances={"tt": 1e14, "ff_hot": 3e10})
    b = entry("b", resistances={"tt": 2e14, "ff_hot": 1e10})
    for order in ((a, b), (b, a)):
        table = table_of(*order)
        assert study.best_at(table, "feedback", "tt")["path"] == "b"
        assert study.best_at(table, "feedback", "ff_hot")["path"] == "a"
    with pytest.raises(study.StudyError, match="tt, ff_hot"):
        study.best_at(table, "feedback", "nokit")


def test_holding_56_tohm_just_past_the_limit():
    table = table_of(entry("under", resistances={"ff_hot": 55.9e12}), entry("at", resistances={"ff_hot": 56e12}))
    assert study.holding(table, "ff_hot") == ["at"]


def test_near_best_just_past_one_percent():
    table = table_of(entry("best", resistances={"ff_hot": 1.000e10}),
                     entry("inside", resistances={"ff_hot": 0.991e10}),
                     entry("outside", resistances={"ff_hot": 0.989e10}))
    assert study.near_best(table, "feedback") == ["best", "inside"]


def test_gmin_check_just_past_one_percent_both_ways():
    main = {"status": "solved", "conductance": 1e-14, "level": 0.72, "transfer": 0.5}
    for change, holds in ((0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)):
        low = {"status": "solved", "conductance": 1e-14 * (1 + change), "level": 0.72, "transfer": 0.5}
        result = study.compare_gmin("a", "tt", main, low)
        assert result["holds"] is holds
        assert result["change"] == pytest.approx(change)
    unsolved = study.compare_gmin("a", "tt", main, {"status": "not solved", "log": ["Error: x"]})
    assert unsolved["status"] == "not solved" and unsolved["log"] == ["Error: x"]


# the table file

def test_missing_table_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no pseudo-resistor table"):
        study.read_table(tmp_path)


def test_garbled_table_fails(tmp_path):
    target = tmp_path / study.TABLE
    target.write_text("{not json")
    with pytest.raises(study.StudyError, match="not a valid table"):
        study.read_table(tmp_path)
    table = table_of(entry("a"))
    del table["paths"][0]["corners"]["tt"]["resistance"]
    target.write_text(json.dumps(table))
    with pytest.raises(study.StudyError, match="garbled"):
        study.read_table(tmp_path)
    table = table_of(entry("a"))
    del table["paths"][0]["corners"]["ff_hot"]["transfer"]
    target.write_text(json.dumps(table))
    with pytest.raises(study.StudyError, match="transfer"):
        study.read_table(tmp_path)
    target.write_text(json.dumps({"format": 99}))
    with pytest.raises(study.StudyError, match="format"):
        study.read_table(tmp_path)


def test_unknown_path_or_corner_fails_and_lists_what_exists(tmp_path):
    (tmp_path / study.TABLE).write_text(json.dumps(table_of(entry("feedback-a"), entry("feedback-b"))))
    table = study.read_table(tmp_path)
    with pytest.raises(study.StudyError, match="feedback-a, feedback-b"):
        study.lookup(table, "nokit", "tt")
    with pytest.raises(study.StudyError, match="tt, ff_hot"):
        study.lookup(table, "feedback-a", "nokit")


def test_not_solved_stays_visible(tmp_path):
    (tmp_path / study.TABLE).write_text(json.dumps(table_of(entry("a", resistances={"tt": None}))))
    table = study.read_table(tmp_path)
    assert study.not_solved(table) == [("a", "tt", ["Error: no convergence"])]
    assert "| a | not solved |" in report.markdown(table)
    assert any("not solved: a at tt" in line for line in report.describe(table))


# runs split on failure

def failing_attempt(paths, corner, folder, name, gmin=study.GMIN, noise=True):
    if any(path.depth == 6 for path in paths):
        return False, ["Error: the operating point could not be simulated"]
    return True, [{"status": "solved", "level": 0.0, "conductance": 1e-14, "resistance": 1e14,
                   "vin_thermal": 1e-6} for _ in paths]


def test_a_failing_path_is_split_out_and_not_solved(tmp_path):
    paths = study.candidates(kinds=("input",), devices=("nfet_01v8",), lengths=(4.0,))
    results, runs = study.solve(paths, [TT], tmp_path, jobs=1, runner=failing_attempt)
    for path, result in zip(paths, results["tt"]):
        if path.depth == 6:
            assert result == {"status": "not solved",
                              "log": ["Error: the operating point could not be simulated"]}
        else:
            assert result["status"] == "solved"
    assert runs == 7


def test_parse_fails_on_missing_repeated_or_cut_logs():
    whole = ("level 0 0.1\nconductance 0 1e-14\nlevel 1 0.1\nconductance 1 1e-14\n"
             "transfer 0 0.5\ntransfer 1 2e-10\ndone\n")
    assert [result["transfer"] for result in study.parse(whole, 2)] == [0.5, 2e-10]
    with pytest.raises(study.StudyError, match="transfer is missing for paths \\[1\\]"):
        study.parse(whole.replace("transfer 1 2e-10\n", ""), 2)
    with pytest.raises(study.StudyError, match="stopped before"):
        study.parse(whole.replace("done\n", ""), 2)
    with pytest.raises(study.StudyError, match="repeats"):
        study.parse("level 0 0.1\n" + whole, 2)
    with pytest.raises(study.StudyError, match="missing for paths \\[1\\]"):
        study.parse(whole.replace("conductance 1 1e-14\n", ""), 2)


def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "noise.raw"
    with pytest.raises(study.StudyError, match="no noise raw file"):
        study.read_raw(raw)
    raw.write_text("Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                   "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\nValues:\n 0\t5\n\t1e-9\n 1\t6\n")
    with pytest.raises(study.StudyError, match="holds 5 numbers"):
        study.read_raw(raw)


# decks

def test_elements_carry_their_junctions_and_drawn_wells():
    lines, internal = study.subcircuit(INPUT_ELEMENT, "path0")
    text = "\n".join(lines)
    assert "ad=0.1218 as=0.1218 pd=1.42 ps=1.42" in text
    # drawn well of the 0.42/4 um element, (4.76 + 0.18) x (1.48 + 0.73) um;
    # the first element's well sits on the fixed end and is left out
    assert text.count("area=10.9174 perim=14.3") == 3
    assert internal == ["n1", "n2", "n3"]
    lines, _ = study.subcircuit(FEEDBACK_FIXED, "path0")
    assert "parasitic__diode" not in "\n".join(lines)
    assert "vsub sub 0 dc -0.72" in lines


def test_the_end_is_a_port_apart_from_the_wells():
    # the deck ground is VCM, so the wells of a fixed tie sit on 0 and the end on its own port
    lines, _ = study.subcircuit(FEEDBACK_FIXED, "path0")
    assert lines[0] == ".subckt path0 node end"
    assert lines[2].startswith("x1 n1 end end 0 ")
    deck = study.deck([FEEDBACK_FIXED], TT, "nokit")
    assert "xpath0 node0 end0 path0" in deck
    assert "vend0 end0 0 dc 0 ac 0" in deck
    assert "alter iac0 acmag = 0" in deck and "alter vend0 acmag = 1" in deck
    element, _ = study.subcircuit(FEEDBACK_ELEMENT, "path0")
    assert element[2].startswith("x1 n1 end end end ")


def test_gate_biased_paths_hold_their_gate_below_vcm():
    assert FEEDBACK_BIASED.name == "feedback-pfet-l4-n4-vsg0.25-fixed"
    assert FEEDBACK_BIASED.gate_voltage == pytest.approx(0.47)
    lines, _ = study.subcircuit(FEEDBACK_BIASED, "path0")
    assert "vgate gate 0 dc -0.25" in lines
    assert all(" gate " in line for line in lines if line.startswith("x"))
    biased = [path for path in study.candidates() if path.connection == "biased"]
    assert len(biased) == len(study.BIASED_DEPTHS) * len(study.BIASES)
    assert {(path.kind, path.device, path.length, path.tie) for path in biased} == \
        {("feedback", "pfet_01v8", 4.0, "fixed")}
    assert study.candidates(biases=()) == [path for path in study.candidates() if path.connection != "biased"]


# against ngspice at tt

@pytest.fixture(scope="module")
def at_tt(tmp_path_factory):
    paths = [FEEDBACK_FIXED, INPUT_ELEMENT, INPUT_NFET, FEEDBACK_ELEMENT, FEEDBACK_BIASED]
    solved, results = study.attempt(paths, TT, tmp_path_factory.mktemp("study"), "tt")
    assert solved, results
    return dict(zip((path.name for path in paths), results))


def probe_deck(paths, corner, control):
    lines = [f"second source at {corner['name']}", f".lib {spice.kit_library()} {corner['process']}",
             f".temp {corner['temp']:g}", ".option abstol=1e-17 gmin=1e-18 reltol=1e-3"]
    for index, path in enumerate(paths):
        body, internal = study.subcircuit(path, f"path{index}")
        level = path.end_voltage - study.ground(path)
        lines += body + [f"xpath{index} node{index} end{index} path{index}", f"vend{index} end{index} 0 dc {level:g}",
                         ".nodeset " + " ".join(f"v(xpath{index}.{node})={level:g}" for node in internal)]
    return "\n".join(lines + [".control", "set num_threads=1"] + control + [".endc", ".end"]) + "\n"


def test_conductance_against_a_dc_sweep(at_tt, tmp_path):
    path = FEEDBACK_FIXED
    level = at_tt[path.name]["level"] - study.ground(path)
    control = [f"dc vprobe0 {level - 0.005:.6f} {level + 0.005:.6f} 0.005",
               "let slope = -(i(vprobe0)[2] - i(vprobe0)[0]) / 0.01", "echo slope $&slope"]
    deck = probe_deck([path], TT, control).replace(".control", f"vprobe0 node0 0 dc {level:.6f}\n.control")
    log = spice.run(deck, tmp_path, "sweep")
    slope = [spice.number(line.split()[1]) for line in log.splitlines() if line.startswith("slope")]
    assert len(slope) == 1
    assert slope[0] > 0
    assert slope[0] == pytest.approx(at_tt[path.name]["conductance"], rel=0.03)


def test_summed_output_against_a_single_path_noise_run(at_tt, tmp_path):
    path = INPUT_ELEMENT
    control = [f"noise v(node0) iac0 dec {study.NOISE_POINTS} 5 200", "setplot previous",
               "echo frequency $&frequency", "echo total $&onoise_spectrum"]
    deck = probe_deck([path], TT, control).replace(
        ".control", f"cref0 node0 0 {study.CREF:g}\niac0 0 node0 dc 0 ac 1\n.control")
    log = spice.run(deck, tmp_path, "single")
    rows = {line.split()[0]: [spice.number(word) for word in line.split()[1:]]
            for line in log.splitlines() if line.startswith(("frequency", "total"))}
    summed = at_tt[path.name]
    assert rows["frequency"][6] == pytest.approx(summed["frequency"][6], rel=1e-5)
    assert rows["total"][6] ** 2 == pytest.approx(summed["density"][6], rel=0.01)


def two_point_transfer(paths, corner, results, folder):
    """Transfer and current per volt of end of each path from two operating points, the end 5 mV each way.

    Each path is in twice: its node floating for the transfer, and its node
    held at the study's level for the current that reaches it.
    """
    lines = ["dc transfer by two operating points", f".lib {spice.kit_library()} {corner['process']}",
             f".temp {corner['temp']:g}", ".option abstol=1e-17 gmin=1e-18 reltol=1e-4 vntol=1e-8 itl1=1000"]
    control = [".control", "set num_threads=1", "optran 1 1 1 0 0 0"]
    for index, path in enumerate(paths):
        body, internal = study.subcircuit(path, f"path{index}")
        end = path.end_voltage - study.ground(path)
        level = results[path.name]["level"] - study.ground(path)
        lines += body + [f"xfloat{index} float{index} end{index} path{index}", f"vend{index} end{index} 0 dc {end:g}",
                         f"xheld{index} held{index} end{index} path{index}",
                         f"vheld{index} held{index} 0 dc {level:.9f}",
                         ".nodeset " + " ".join([f"v(float{index})={end:g}"] +
                                                [f"v(x{copy}{index}.{node})={end:g}" for copy in ("float", "held")
                                                 for node in internal])]
    for step, sign in (("low", -1), ("high", 1)):
        for index, path in enumerate(paths):
            control.append(f"alter vend{index} dc = {path.end_voltage - study.ground(path) + sign * 0.005:.6f}")
        control.append("op")
        control += [f"echo point {step} {index} $&v(float{index}) $&i(vheld{index})" for index in range(len(paths))]
    log = spice.run("\n".join(lines + control + [".endc", ".end"]) + "\n", folder, "transfer")
    points = {}
    for line in log.splitlines():
        if line.startswith("point"):
            words = line.split()
            points[words[1], int(words[2])] = [spice.number(word) for word in words[3:]]
    assert len(points) == 2 * len(paths)
    return [((points["high", index][0] - points["low", index][0]) / 0.01,
             (points["high", index][1] - points["low", index][1]) / 0.01) for index in range(len(paths))]


def test_transfer_against_two_operating_points(at_tt, tmp_path):
    paths = [FEEDBACK_ELEMENT, FEEDBACK_BIASED, FEEDBACK_FIXED]
    for path, (transfer, current) in zip(paths, two_point_transfer(paths, TT, at_tt, tmp_path)):
        result = at_tt[path.name]
        # Through four channels that are off, the 5 mV steps are not small
        # against kT/q and move the differences by about 3%.
        tolerance = 0.03 if result["transfer"] > 0.1 else 0.05
        assert transfer == pytest.approx(result["transfer"], rel=tolerance)
        # the transfer times the node conductance is the current per volt of end
        assert current == pytest.approx(result["transfer"] * result["conductance"], rel=tolerance)
    # as first drawn the end reaches the input, with the wells on VCM it does not
    assert at_tt[FEEDBACK_ELEMENT.name]["transfer"] == pytest.approx(1.0, abs=0.02)
    assert at_tt[FEEDBACK_FIXED.name]["transfer"] < 1e-6


def ladder(element, junction, depth):
    """Node conductance and DC transfer of a stack of equal channels whose nodes each leak to a fixed well.

    Every internal node carries two diffusions, the high-impedance node one.
    """
    shunt = np.array([2 * junction] * (depth - 1) + [junction])
    matrix = np.diag(shunt + 2 * element) - element * (np.eye(depth, k=1) + np.eye(depth, k=-1))
    matrix[-1, -1] -= element
    drive = np.zeros(depth)
    drive[0] = element
    transfer = np.linalg.solve(matrix, drive)[-1]
    probe = np.zeros(depth)
    probe[-1] = 1.0
    conductance = 1 / np.linalg.solve(matrix, probe)[-1]
    return conductance, transfer


def test_transfer_of_a_gate_biased_stack_against_a_ladder_by_hand(at_tt):
    # The channel conductance is fitted to the study's G, with the junction
    # taken from the drawn path, whose node has the same one diffusion; the
    # transfer is then the ladder's own.
    junction = at_tt[FEEDBACK_FIXED.name]["conductance"]
    result = at_tt[FEEDBACK_BIASED.name]
    element = 10 ** brentq(lambda x: ladder(10 ** x, junction, 4)[0] - result["conductance"], -18, -9, xtol=1e-12)
    assert ladder(element, junction, 4)[1] == pytest.approx(result["transfer"], rel=0.02)
    assert ladder(1e-13, 1e-14, 1) == pytest.approx((1.1e-13, 1e-13 / 1.1e-13))


def test_transfer_of_the_pick_at_ff_hot(tmp_path):
    solved, results = study.attempt([FEEDBACK_PICK], FF_HOT, tmp_path, "ff_hot", noise=False)
    assert solved, results
    result = results[0]
    [(transfer, current)] = two_point_transfer([FEEDBACK_PICK], FF_HOT, {FEEDBACK_PICK.name: result}, tmp_path)
    assert 0.1 < result["transfer"] < 0.9
    assert transfer == pytest.approx(result["transfer"], rel=0.03)
    assert current == pytest.approx(result["transfer"] * result["conductance"], rel=0.03)


def test_ratio_and_levels_against_hand_figures(at_tt):
    fixed = at_tt[FEEDBACK_FIXED.name]
    # all wells and the fixed end on VCM: no current flows, the node rests at VCM
    assert fixed["level"] == pytest.approx(0.72, abs=1e-3)
    # the node's one p+ diffusion, 0.1218 um2 and 1.42 um, is about 63 TOhm at 27 C in the plan
    assert fixed["resistance"] == pytest.approx(63e12, rel=0.05)
    element = at_tt[INPUT_ELEMENT.name]
    admittance = complex(element["admittance_real"][0], element["admittance_imag"][0])
    thermal = 4 * 1.380649e-23 * 300.15 * element["conductance"]
    assert element["ratio"]["5"] == pytest.approx(element["density"][0] * abs(admittance) ** 2 / thermal, rel=1e-9)
    assert element["vin_thermal"] == pytest.approx(referral.thermal_vin(element["conductance"], 27.0, "input"))


def test_an_unconverged_path_gives_no_figure(tmp_path):
    path = study.StackPath("feedback", "pfet_01v8", 4.0, 8, "off", "element")
    solved, lines = study.attempt([path], SS_COLD, tmp_path, "cold")
    assert not solved
    assert any("operating point" in line for line in lines)
