import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kisa_gmid import netlist, sizes as sizes_file

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "design" / "lna.nominal.json"


@pytest.fixture(scope="module")
def nominal():
    return sizes_file.load(NOMINAL)


@pytest.fixture(scope="module")
def netlisted(nominal, tmp_path_factory):
    out = tmp_path_factory.mktemp("nominal") / "netlist"
    netlist.netlist(nominal, out)
    return out


def copy_netlists(source, target):
    target.mkdir(parents=True, exist_ok=True)
    for cell in netlist.CELLS:
        (target / f"{cell}.spice").write_text((source / f"{cell}.spice").read_text())
    return target


def edit(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def edit_device(path, name, old, new):
    lines = path.read_text().splitlines(keepends=True)
    for i, line in enumerate(lines):
        if line.startswith(name + " "):
            assert old in line, f"{old!r} is not in the line of {name}"
            lines[i] = line.replace(old, new, 1)
            path.write_text("".join(lines))
            return
    raise AssertionError(f"no {name} in {path}")


def device_line(path, name):
    text = path.read_text().replace("\n+", " ")
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_all_cells_netlist_and_match(netlisted, nominal):
    assert netlist.check(nominal, netlisted) == {
        "lna_input_pair": 2, "lna_cap_array": 4, "lna_pseudores": 4, "lna_input_res": 8}

    pair = netlisted / "lna_input_pair.spice"
    assert re.search(r"^\.subckt lna_input_pair GP GN DP DN S VSS$", pair.read_text(), re.MULTILINE)
    line = device_line(pair, "XM1")
    assert line.startswith("XM1 DP GP S S sky130_fd_pr__pfet_01v8 L=0.5 W=4.5 nf=1 ")
    assert line.endswith("mult=40 m=40")

    caps = netlisted / "lna_cap_array.spice"
    assert device_line(caps, "XCin_p") == "XCin_p GP INP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=40 m=40"
    assert device_line(caps, "XCf_n") == "XCf_n GN OUTP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1"

    stack = netlisted / "lna_pseudores.spice"
    assert re.search(r"^\.subckt lna_pseudores PA PB NA NB G W VSS$", stack.read_text(), re.MULTILINE)
    assert device_line(stack, "XMP1").startswith("XMP1 P1 G PA W sky130_fd_pr__pfet_01v8 L=4 W=0.42 ")
    assert device_line(stack, "XMN2").startswith("XMN2 N1 G NB W sky130_fd_pr__pfet_01v8 L=4 W=0.42 ")

    inputs = netlisted / "lna_input_res.spice"
    assert re.search(r"^\.subckt lna_input_res PA PB NA NB VSS$", inputs.read_text(), re.MULTILINE)
    assert device_line(inputs, "XMP1").startswith("XMP1 P1 PA PA VSS sky130_fd_pr__pfet_01v8 L=4 W=0.42 ")
    assert device_line(inputs, "XMN3").startswith("XMN3 N2 N3 N3 VSS sky130_fd_pr__pfet_01v8 L=4 W=0.42 ")

    assert (netlisted.parent / "sizes.tcl").read_text().count("input_pair.m 40") == 1


@pytest.mark.parametrize("cell", netlist.CELLS)
def test_schematics_take_sizes_from_the_sizes_file(nominal, cell):
    text = (netlist.SCHEMATICS / f"{cell}.sch").read_text()
    instances = re.findall(r"^C \{sky130_fd_pr/[^}]+\} [^{]*\{(.*?)^\}", text, re.MULTILINE | re.DOTALL)
    assert len(instances) == len(netlist.expected_devices(nominal)[cell])
    keys = set(netlist.schematic_sizes(nominal))
    for body in instances:
        sized = re.findall(r"^(W|L|MF|mult)=(.*)$", body, re.MULTILINE)
        assert {name for name, _ in sized} >= {"W", "L"}
        for name, value in sized:
            if name == "mult" and value == "1":
                continue
            found = re.fullmatch(r'"tcleval\(\[lna_size ([\w.]+)\]\)"', value)
            assert found and found.group(1) in keys, f"{cell}: {name}={value} is typed in, not read"


def test_command_line_with_empty_home(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    out = tmp_path / "build" / "netlist"
    result = subprocess.run(
        [sys.executable, "-m", "kisa_gmid.netlist", "--sizes", str(NOMINAL), "--out", str(out)],
        cwd=ROOT, env=dict(os.environ, HOME=str(home)), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for cell in netlist.CELLS:
        assert (out / f"{cell}.spice").stat().st_size > 0
    assert (tmp_path / "build" / "sizes.tcl").is_file()
    assert list(home.iterdir()) == []


@pytest.mark.parametrize("cell, name, drawn, netlisted_width, fails", [
    ("lna_input_pair", "XM1", "W=4.5 ", "W=4.5006 ", True),
    ("lna_input_pair", "XM1", "W=4.5 ", "W=4.4994 ", True),
    ("lna_input_pair", "XM1", "W=4.5 ", "W=4.5004 ", False),
    ("lna_input_pair", "XM1", "W=4.5 ", "W=4.4996 ", False),
    ("lna_cap_array", "XCin_p", "W=4.85 ", "W=4.8506 ", True),
    ("lna_cap_array", "XCin_p", "W=4.85 ", "W=4.8494 ", True),
    ("lna_pseudores", "XMP2", "W=0.42 ", "W=0.4206 ", True),
    ("lna_pseudores", "XMP2", "W=0.42 ", "W=0.4194 ", True),
    ("lna_input_res", "XMN4", "W=0.42 ", "W=0.4206 ", True),
    ("lna_input_res", "XMN4", "W=0.42 ", "W=0.4194 ", True),
    ("lna_input_res", "XMN4", "W=0.42 ", "W=0.4204 ", False),
])
def test_width_tolerance(netlisted, nominal, tmp_path, cell, name, drawn, netlisted_width, fails):
    out = copy_netlists(netlisted, tmp_path)
    edit_device(out / f"{cell}.spice", name, drawn, netlisted_width)
    if fails:
        with pytest.raises(netlist.NetlistError, match=rf"{cell}: {name} W="):
            netlist.check(nominal, out)
    else:
        netlist.check(nominal, out)


@pytest.mark.parametrize("cell, old, new, message", [
    ("lna_input_pair", "mult=40 m=40\nXM2", "mult=40 m=39\nXM2", "XM1 m=39"),
    ("lna_input_pair", "mult=40 m=40\nXM2", "mult=39 m=40\nXM2", "mult=39 differs"),
    ("lna_input_pair", " L=0.5 W=4.5", " L=0.51 W=4.5", "XM1 L=0.51"),
    ("lna_input_pair", "XM1 DP GP S S", "XM1 DN GP S S", "XM1 connects DN GP S S"),
    ("lna_input_pair", "GP GN DP DN S VSS", "GN GP DP DN S VSS", "ports are GN GP"),
    ("lna_input_pair", "sky130_fd_pr__pfet_01v8 L=0.5", "sky130_fd_pr__nfet_01v8 L=0.5", "not a sky130_fd_pr__pfet_01v8"),
    ("lna_input_pair", " nf=1 ", " nf=2 ", "nf=2"),
    ("lna_cap_array", "MF=1 m=1\nXCf_n", "MF=1 m=1\nXCf_x GP OUTN sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1\nXCf_n",
     "5 devices"),
    ("lna_cap_array", "XCin_n GN INN", "*XCin_n GN INN", "XCin_n is missing"),
    ("lna_pseudores", "XMP2 P1 G PB W", "XMP2 PB G P1 W", "XMP2 connects PB G P1 W"),
    ("lna_pseudores", "XMP1 P1 G PA W", "XMP1 P1 G PA PA", "XMP1 connects P1 G PA PA, not P1 G PA W"),
    ("lna_pseudores", "XMN1 N1 G NA W", "XMN1 N1 NA NA W", "XMN1 connects N1 NA NA W, not N1 G NA W"),
    ("lna_pseudores", "PA PB NA NB G W VSS", "PA PB NA NB W G VSS", "ports are PA PB NA NB W G VSS"),
    ("lna_input_res", "XMP3 P2 P3 P3 VSS", "XMP3 P3 P2 P2 VSS", "XMP3 connects P3 P2 P2 VSS"),
    ("lna_input_res", "XMP1 P1 PA PA VSS", "XMP1 P1 PA PA PA", "XMP1 connects P1 PA PA PA, not P1 PA PA VSS"),
    ("lna_input_res", "XMN4 N3 NB NB VSS", "XMN4 N3 NB NB NB", "XMN4 connects N3 NB NB NB, not N3 NB NB VSS"),
    ("lna_input_res", "XMP1 P1 PA PA VSS sky130_fd_pr__pfet_01v8 L=4 W=0.42",
     "XMP1 P1 PA PA VSS sky130_fd_pr__pfet_01v8 L=4 W=0.84", "XMP1 W=0.84 um, the sizes give 0.42 um"),
    ("lna_input_res", "XMN2 N2 N1 N1 VSS sky130_fd_pr__pfet_01v8 L=4",
     "XMN2 N2 N1 N1 VSS sky130_fd_pr__pfet_01v8 L=1", "XMN2 L=1 um, the sizes give 4 um"),
])
def test_guard_finds_drift(netlisted, nominal, tmp_path, cell, old, new, message):
    out = copy_netlists(netlisted, tmp_path)
    edit(out / f"{cell}.spice", old, new)
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.check(nominal, out)


@pytest.mark.parametrize("old, new, message", [
    (" L=0.5 W=4.5 nf=1", " L=? W=4.5 nf=1", "L=? is not a plain number"),
    (" L=0.5 W=4.5 nf=1", " L=0.5 W= nf=1", "is incomplete"),
    (" L=0.5 W=4.5 nf=1", " L=0.5 W=4.5u nf=1", "W=4.5u is not a plain number"),
    ("ad='int((nf+1)/2) * W/nf * 0.29'", "ad='int((nf+1)/2) * W/nf * 0.29", "unbalanced quote"),
    ("XM1 DP GP S S", "XM1 DP GP S", "needs 4 terminals"),
    ("XM1 DP GP S S sky130_fd_pr__pfet_01v8", "XM1 DP GP S S pfet", "unknown device model"),
    (".ends", ".end", "unexpected line"),
    (".subckt lna_input_pair", "subckt lna_input_pair", "unexpected line"),
])
def test_garbled_netlist_fails(netlisted, nominal, tmp_path, old, new, message):
    out = copy_netlists(netlisted, tmp_path)
    edit(out / "lna_input_pair.spice", old, new)
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.check(nominal, out)


def test_missing_netlist_fails(netlisted, nominal, tmp_path):
    out = copy_netlists(netlisted, tmp_path)
    (out / "lna_cap_array.spice").unlink()
    with pytest.raises(netlist.NetlistError, match="lna_cap_array: no netlist at"):
        netlist.check(nominal, out)


def test_empty_netlist_fails(netlisted, nominal, tmp_path):
    out = copy_netlists(netlisted, tmp_path)
    (out / "lna_pseudores.spice").write_text("\n")
    with pytest.raises(netlist.NetlistError, match="lna_pseudores: .* is empty"):
        netlist.check(nominal, out)


def test_command_line_fails_on_missing_netlist(netlisted, tmp_path):
    out = copy_netlists(netlisted, tmp_path)
    (out / "lna_input_pair.spice").unlink()
    result = subprocess.run(
        [sys.executable, "-m", "kisa_gmid.netlist", "--sizes", str(NOMINAL), "--out", str(out), "--check-only"],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no netlist at" in result.stderr


def test_command_line_fails_on_garbled_sizes(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(NOMINAL.read_text().replace('"fingers": 40', '"fingers": 40,,'))
    result = subprocess.run(
        [sys.executable, "-m", "kisa_gmid.netlist", "--sizes", str(path), "--out", str(tmp_path / "netlist")],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "is not valid JSON" in result.stderr
    assert not (tmp_path / "netlist").exists()


def test_other_finger_count_changes_netlist(netlisted, nominal, tmp_path):
    changed = json.loads(NOMINAL.read_text())
    changed["input_pair"]["fingers"] = 36
    path = tmp_path / "fingers36.json"
    path.write_text(json.dumps(changed))
    sizes = sizes_file.load(path)

    out = tmp_path / "netlist"
    netlist.netlist(sizes, out, ["lna_input_pair"])
    netlist.check(sizes, out, ["lna_input_pair"])
    line = device_line(out / "lna_input_pair.spice", "XM2")
    assert line.startswith("XM2 DN GN S S sky130_fd_pr__pfet_01v8 L=0.5 W=5 nf=1 ")
    assert line.endswith("mult=36 m=36")

    with pytest.raises(netlist.NetlistError, match=r"XM1 W=4\.5 um, the sizes give 5 um"):
        netlist.check(sizes, netlisted, ["lna_input_pair"])


def test_missing_size_stops_xschem(tmp_path):
    tcl = tmp_path / "sizes.tcl"
    tcl.write_text("array unset lna_sizes\narray set lna_sizes {input_pair.W 4.5 input_pair.m 40}\n")
    with pytest.raises(netlist.NetlistError, match="lna_size: no value for input_pair.L"):
        netlist.run_xschem(["lna_input_pair"], tmp_path, tcl)
    assert not (tmp_path / "lna_input_pair.spice").exists()


def test_missing_symbol_stops_xschem(tmp_path, monkeypatch):
    schematics = tmp_path / "xschem"
    schematics.mkdir()
    text = (netlist.SCHEMATICS / "lna_input_pair.sch").read_text()
    (schematics / "lna_input_pair.sch").write_text(text.replace("pfet_01v8.sym", "pfet_01v9.sym"))
    tcl = tmp_path / "sizes.tcl"
    tcl.write_text(netlist.sizes_tcl(sizes_file.load(NOMINAL)))
    monkeypatch.setattr(netlist, "SCHEMATICS", schematics)
    with pytest.raises(netlist.NetlistError, match="Symbol not found"):
        netlist.run_xschem(["lna_input_pair"], tmp_path, tcl)


@pytest.mark.parametrize("block", ["pseudores", "input_res"])
def test_odd_stack_is_refused(nominal, block):
    changed = json.loads(json.dumps(nominal))
    changed[block]["elements"] = 3
    with pytest.raises(netlist.NetlistError, match=f"{block}.elements is 3; .* even count"):
        netlist.expected_devices(changed)


def test_other_element_count_changes_the_expected_devices(nominal, netlisted):
    changed = json.loads(json.dumps(nominal))
    changed["input_res"]["elements"] = 2
    expected = netlist.expected_devices(changed)["lna_input_res"]
    assert expected["XMP2"]["nodes"] == ["P1", "PB", "PB", "VSS"]
    with pytest.raises(netlist.NetlistError, match="lna_input_res: 8 devices, the sizes ask for 4"):
        netlist.check(changed, netlisted, ["lna_input_res"])
