import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted" / "lna_cap_array.spice"
NOMINAL = json.loads((ROOT / "tests" / "cases" / "lna.nominal.json").read_text())
MIM = "sky130_fd_pr__cap_mim_m3_1"
TOLERANCE = 0.05
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class NetlistError(ValueError):
    pass


def kit_parameters():
    """Area capacitance in fF/um2 and width offset in um, from the kit at tt."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set; the kit's MIM parameters are needed")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"
    if not path.is_file():
        raise NetlistError(f"no kit capacitor parameters at {path}")
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([0-9.]+(?:[eE][+-]?[0-9]+)?)", path.read_text(), re.M)
        if not found:
            raise NetlistError(f"{path} has no nominal value for {name}")
        values[name] = float(found.group(1))
    return values["sw_cap_mim_ca"] * 1e15, values["sw_cap_mim_dw"] * 1e6


def number(text):
    try:
        return float(text)
    except ValueError:
        pass
    found = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnumk])", text.lower())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    return float(found.group(1)) * SUFFIXES[found.group(2)]


def read_netlist(path):
    """MIM instances and capacitors of a flat extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no extracted netlist at {path}")
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with no line before it")
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)

    mims, capacitors = [], []
    for line in lines:
        fields = line.split()
        kind = fields[0][0].upper()
        if fields[0].startswith("."):
            continue
        if kind == "X":
            names = [f for f in fields[1:] if "=" not in f]
            if len(names) != 3 or names[2] != MIM:
                raise NetlistError(f"{path}: not a {MIM} instance: {line}")
            params = dict(f.lower().split("=", 1) for f in fields[1:] if "=" in f)
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{path}: {fields[0]} has no w or l: {line}")
            mult = number(params.get("m", params.get("mult", "1")))
            mims.append((names[0], names[1], number(params["w"]), number(params["l"]), mult))
        elif kind == "C":
            if len(fields) != 4:
                raise NetlistError(f"{path}: capacitor needs two nodes and a value: {line}")
            capacitors.append((fields[1], fields[2], number(fields[3])))
        elif kind == "R":
            if len(fields) != 4:
                raise NetlistError(f"{path}: resistor needs two nodes and a value: {line}")
            number(fields[3])
        else:
            raise NetlistError(f"{path}: unexpected element {fields[0]}")
    return {"mims": mims, "capacitors": capacitors}


def between(netlist, first, second, area, offset):
    """Capacitance in fF between two nets: MIMs by the kit's formula, plus wiring."""
    nets = {first, second}
    total = 0.0
    for top, bottom, width, length, mult in netlist["mims"]:
        if {top, bottom} == nets:
            total += mult * area * (width + offset) * (length + offset)
    for a, b, farads in netlist["capacitors"]:
        if {a, b} == nets:
            total += farads * 1e15
    return total


def by_hand(units, unit_ff, area, offset):
    """units times area and perimeter capacitance of one square unit.

    The perimeter capacitance per um is area * offset / 2, the first-order
    part of the kit's (w + dw)(l + dw).
    """
    side = round(math.sqrt(unit_ff / area) - offset, 2)
    return units * (area * side * side + area * offset / 2 * 4 * side)


def within(measured, expected, tolerance=TOLERANCE):
    return abs(measured - expected) <= tolerance * abs(expected)


def extracted_netlist(path=EXTRACTED):
    if not Path(path).is_file():
        pytest.fail(f"no extracted netlist at {path}; run `make extract` first")
    return read_netlist(path)


def hand_values():
    area, offset = kit_parameters()
    entry = NOMINAL["cap_array"]
    return {
        "cin": by_hand(entry["cin_units"], entry["unit_ff"], area, offset),
        "cf": by_hand(entry["cf_units"], entry["unit_ff"], area, offset),
    }


@pytest.mark.parametrize("bottom, top", [("INP", "GP"), ("INN", "GN")])
def test_cin_against_hand(bottom, top):
    area, offset = kit_parameters()
    measured = between(extracted_netlist(), bottom, top, area, offset)
    expected = hand_values()["cin"]
    assert within(measured, expected), f"C({bottom}-{top}) {measured:.1f} fF, by hand {expected:.1f} fF"


@pytest.mark.parametrize("bottom, top", [("OUTN", "GP"), ("OUTP", "GN")])
def test_cf_against_hand(bottom, top):
    area, offset = kit_parameters()
    measured = between(extracted_netlist(), bottom, top, area, offset)
    expected = hand_values()["cf"]
    assert within(measured, expected), f"C({bottom}-{top}) {measured:.2f} fF, by hand {expected:.2f} fF"


def test_sides_match():
    area, offset = kit_parameters()
    netlist = extracted_netlist()
    assert between(netlist, "INP", "GP", area, offset) == pytest.approx(
        between(netlist, "INN", "GN", area, offset), rel=1e-3)
    assert between(netlist, "OUTN", "GP", area, offset) == pytest.approx(
        between(netlist, "OUTP", "GN", area, offset), rel=1e-3)


def test_ac_current_against_hand(tmp_path):
    """ngspice drives INP, then OUTN, with every other port grounded, and reads the GP current."""
    netlist_path = EXTRACTED
    netlist = extracted_netlist(netlist_path)
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"no kit model library at {library}")
    deck = (CASES / "cap_ac.spice").read_text()
    deck = deck.replace("@LIB@", str(library)).replace("@NETLIST@", str(netlist_path))
    (tmp_path / "cap_ac.spice").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "cap_ac.spice"], cwd=tmp_path,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    measured = {}
    for name in ("input_gp", "feedback_gp"):
        found = re.search(rf"^{name}\s*=\s*([0-9.eE+-]+)", run.stdout, re.M)
        assert found, f"ngspice printed no {name}:\n{run.stdout[-2000:]}"
        measured[name] = float(found.group(1)) * 1e15

    hand = hand_values()
    area, offset = kit_parameters()
    assert within(measured["input_gp"], hand["cin"]), f"C(INP-GP) {measured['input_gp']:.1f} fF"
    assert within(measured["feedback_gp"], hand["cf"]), f"C(OUTN-GP) {measured['feedback_gp']:.2f} fF"
    assert measured["input_gp"] == pytest.approx(between(netlist, "INP", "GP", area, offset), rel=2e-3)
    assert measured["feedback_gp"] == pytest.approx(between(netlist, "OUTN", "GP", area, offset), rel=2e-3)


def test_kit_formula_gives_the_unit():
    area, offset = kit_parameters()
    assert area == pytest.approx(2.0)
    assert offset == pytest.approx(0.15)
    assert area * (4.85 + offset) ** 2 == pytest.approx(50.0)


def test_parser_on_small_case():
    netlist = read_netlist(CASES / "cap_extracted_small.spice")
    unit = 2.0 * (4.85 + 0.15) ** 2
    assert between(netlist, "INP", "GP", 2.0, 0.15) == pytest.approx(2 * unit + 2.0)
    assert between(netlist, "OUTN", "GP", 2.0, 0.15) == pytest.approx(2 * unit + 1.5)
    assert between(netlist, "INP", "GN", 2.0, 0.15) == pytest.approx(1.0)
    assert between(netlist, "INN", "GN", 2.0, 0.15) == 0.0


def test_parser_rejects_garbled_case():
    with pytest.raises(NetlistError, match="not a number"):
        read_netlist(CASES / "cap_extracted_garbled.spice")


@pytest.mark.parametrize("line, message", [
    ("X0 GP INP sky130_fd_pr__cap_mim_m3_1 l=4.85", "no w or l"),
    ("X0 GP INP sky130_fd_pr__cap_mim_m3_2 l=4.85 w=4.85", "not a"),
    ("X0 GP sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85", "not a"),
    ("Cw0 INP GP", "two nodes"),
    ("Cw0 INP GP 1e-15 extra", "two nodes"),
    ("Q1 INP GP VSS npn", "unexpected element"),
    ("+ l=4.85 w=4.85", "continuation"),
])
def test_parser_rejects_garbled_line(tmp_path, line, message):
    path = tmp_path / "garbled.spice"
    path.write_text(f"* garbled\n{line}\n")
    with pytest.raises(NetlistError, match=message):
        read_netlist(path)


def test_parser_rejects_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="no extracted netlist"):
        read_netlist(tmp_path / "absent.spice")


def test_missing_extraction_fails_with_advice(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="make extract"):
        extracted_netlist(tmp_path / "absent.spice")


@pytest.mark.parametrize("measured, passes", [
    (104.9, True), (105.1, False), (95.1, True), (94.9, False),
])
def test_tolerance_either_side(measured, passes):
    assert within(measured, 100.0) is passes
