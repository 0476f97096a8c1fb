import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from kisa_gmid import netlist, sizes as sizes_file, spice

ROOT = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "lna.nominal.json"
AMPLIFIER = ROOT / "tests" / "cases" / "lna_sizes_provisional.json"


@pytest.fixture(scope="module")
def nominal():
    return sizes_file.load(NOMINAL)


@pytest.fixture(scope="module")
def netlisted(nominal, tmp_path_factory):
    out = tmp_path_factory.mktemp("nominal") / "netlist"
    netlist.netlist(nominal, out)
    return out


@pytest.fixture(scope="module")
def amplifier():
    return sizes_file.load(AMPLIFIER)


@pytest.fixture(scope="module")
def amplifier_netlisted(amplifier, tmp_path_factory):
    out = tmp_path_factory.mktemp("amplifier") / "netlist"
    netlist.netlist(amplifier, out)
    return out


def copy_netlists(source, target):
    target.mkdir(parents=True, exist_ok=True)
    for path in source.glob("*.spice"):
        (target / path.name).write_text(path.read_text())
    return target


def remove_device(path, name, subckt=None):
    """Drop one device line with its continuation lines, inside the named .subckt if given."""
    lines = path.read_text().splitlines(keepends=True)
    current, kept, dropping, found = None, [], False, False
    for line in lines:
        if line.lower().startswith(".subckt"):
            current = line.split()[1]
        if line.startswith("+") and dropping:
            continue
        dropping = line.startswith(name + " ") and subckt in (None, current)
        found = found or dropping
        if not dropping:
            kept.append(line)
    assert found, f"no {name} in {path}"
    path.write_text("".join(kept))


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
def test_schematics_take_sizes_from_the_sizes_file(amplifier, cell):
    text = (netlist.SCHEMATICS / f"{cell}.sch").read_text()
    instances = re.findall(r"^C \{sky130_fd_pr/[^}]+\} [^{]*\{(.*?)^\}", text, re.MULTILINE | re.DOTALL)
    expected = netlist.expected_devices(amplifier)[cell]
    assert len(instances) == sum(1 for want in expected.values() if want["model"].startswith("sky130_fd_pr__"))
    keys = set(netlist.schematic_sizes(amplifier))

    # an instance of a cell carries m as a size key, or 1 where the structure has one unit
    cells = re.findall(r"^C \{(lna\w*)\.sym\} [^{]*\{([^}]*)\}", text, re.MULTILINE)
    assert len(cells) == len(expected) - len(instances)
    for symbol, attributes in cells:
        multiplier = re.search(r"\bm=(\"[^\"]*\"|\S+)", attributes)
        if multiplier is None or multiplier.group(1) == "1":
            continue
        found = re.fullmatch(r'"tcleval\(\[lna_size ([\w.]+)\]\)"', multiplier.group(1))
        assert found and found.group(1) in keys, f"{cell}: m={multiplier.group(1)} is typed in, not read"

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
    assert sorted(path.stem for path in out.glob("*.spice")) == sorted(netlist.FIRST_CELLS)
    for cell in netlist.FIRST_CELLS:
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


def test_amplifier_cells_netlist_and_match(amplifier_netlisted, amplifier):
    assert netlist.check(amplifier, amplifier_netlisted) == {
        "lna_input_pair": 2, "lna_cap_array": 4, "lna_pseudores": 4, "lna_input_res": 8,
        "lna_nstack": 8, "lna_pstack": 4, "lna_vcm": 5, "lna_prbias": 2, "lna_psbias": 2, "lna_bias": 15, "lna_ota": 27,
        "lna_cmfb": 8, "lna": 7, "lna_open": 7}

    top = amplifier_netlisted / "lna.spice"
    assert re.search(r"^\.subckt lna VDD VSS INP INN OUTP OUTN IREF$", top.read_text(), re.MULTILINE)
    assert set(netlist.read_netlist(top)) == set(netlist.CELLS) - {"lna_open"}
    assert device_line(top, "XFB") == "XFB GP OUTN GN OUTP VPR VCM VSS lna_pseudores"
    assert device_line(top, "XTAIL") == "XTAIL S VBP VDD VDD lna_pstack m=12"

    stack = amplifier_netlisted / "lna_nstack.spice"
    assert device_line(stack, "XM1").startswith("XM1 D G N1 B sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ")
    assert device_line(stack, "XM8").startswith("XM8 N7 G S B sky130_fd_pr__nfet_01v8 L=16 W=0.42 nf=1 ")
    stack = amplifier_netlisted / "lna_pstack.spice"
    assert device_line(stack, "XM1").startswith("XM1 P1 G S B sky130_fd_pr__pfet_01v8 L=16 W=0.42 nf=1 ")
    divider = amplifier_netlisted / "lna_vcm.spice"
    assert device_line(divider, "XM2").startswith("XM2 T1 T1 VCM VCM sky130_fd_pr__pfet_01v8 L=0.5 W=4.5 ")
    cmfb = amplifier_netlisted / "lna_cmfb.spice"
    assert device_line(cmfb, "XCSP") == "XCSP CMS OUTP sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1 m=1"
    assert device_line(cmfb, "XMA").endswith("mult=2 m=2")

    # the replicas diode-connected from VCM, the leak nfets off with both diffusions on VPR
    generator = amplifier_netlisted / "lna_prbias.spice"
    assert re.search(r"^\.subckt lna_prbias VDD VSS VCM VPR$", generator.read_text(), re.MULTILINE)
    line = device_line(generator, "XMR")
    assert line.startswith("XMR VPR VPR VCM VCM sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ")
    assert line.endswith("mult=4 m=4")
    line = device_line(generator, "XML")
    assert line.startswith("XML VPR VSS VPR VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ")
    assert line.endswith("mult=3 m=3")

    # the sense stacks' generator, one replica against eight leak nfets
    generator = amplifier_netlisted / "lna_psbias.spice"
    assert re.search(r"^\.subckt lna_psbias VDD VSS VCM VPS$", generator.read_text(), re.MULTILINE)
    line = device_line(generator, "XMR")
    assert line.startswith("XMR VPS VPS VCM VCM sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ")
    assert line.endswith("mult=1 m=1")
    line = device_line(generator, "XML")
    assert line.startswith("XML VPS VSS VPS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ")
    assert line.endswith("mult=8 m=8")

    bias = amplifier_netlisted / "lna_bias.spice"
    assert [device_line(bias, f"XSR{i}") for i in (1, 2, 3)] == [
        "XSR1 X VBNC X1 VSS lna_nstack m=1", "XSR2 X1 VBNC X2 VSS lna_nstack m=1",
        "XSR3 X2 VBNC VSS VSS lna_nstack m=1"]
    assert device_line(bias, "XPR1") == "XPR1 VBPC VBPC VDD VDD lna_pstack m=1"

    values = (amplifier_netlisted.parent / "sizes.tcl").read_text()
    for line in ("ota.tail_m 12", "nunit.L 16", "cmfb.pair.W 4.5", "prbias.replica.L 4", "prbias.replica.m 4",
                 "prbias.leak.W 0.42", "prbias.leak.m 3", "prbias.sense_leak.m 8", "prbias.sense_replica.m 1"):
        assert f"  {line}\n" in values


@pytest.mark.parametrize("top", ["lna", "lna_open"])
def test_lna_netlist_holds_every_cell_once(amplifier_netlisted, top):
    text = (amplifier_netlisted / f"{top}.spice").read_text()
    cells = [cell for cell in netlist.CELLS if cell == top or cell not in ("lna_open", "lna")]
    for cell in cells:
        assert len(re.findall(rf"^\.subckt {cell} ", text, re.MULTILINE)) == 1, cell
    assert text.count(".ends") == len(cells)


@pytest.mark.parametrize("cell, old, new, message", [
    # a wrong W, in the cell and in its copy inside lna.spice
    ("lna_nstack", "XM3 N2 G N3 B sky130_fd_pr__nfet_01v8 L=16 W=0.42", "XM3 N2 G N3 B sky130_fd_pr__nfet_01v8 L=16 W=0.5",
     "lna_nstack: XM3 W=0.5 um, the sizes give 0.42 um"),
    ("lna", "XM3 N2 G N3 B sky130_fd_pr__nfet_01v8 L=16 W=0.42", "XM3 N2 G N3 B sky130_fd_pr__nfet_01v8 L=16 W=0.5",
     "lna: lna_nstack: XM3 W=0.5 um, the sizes give 0.42 um"),
    ("lna_ota", "sky130_fd_pr__nfet_01v8 L=0.5 W=4 ", "sky130_fd_pr__nfet_01v8 L=0.5 W=4.5 ",
     "lna_ota: XMNCP W=4.5 um, the sizes give 4 um"),
    ("lna_vcm", "XM4 T3 T3 T4 T4 sky130_fd_pr__pfet_01v8 L=0.5", "XM4 T3 T3 T4 T4 sky130_fd_pr__pfet_01v8 L=0.6",
     "lna_vcm: XM4 L=0.6 um, the sizes give 0.5 um"),
    # a wrong m on a stack instance
    ("lna_ota", "XTAIL S VBP VDD VDD lna_pstack m=12", "XTAIL S VBP VDD VDD lna_pstack m=11",
     "lna_ota: XTAIL m=11, the sizes give 12"),
    ("lna", "XSCN DN CMC VSS VSS lna_nstack m=2", "XSCN DN CMC VSS VSS lna_nstack m=3",
     "lna: lna_ota: XSCN m=3, the sizes give 2"),
    ("lna_cmfb", "XCT T VBP VDD VDD lna_pstack m=2", "XCT T VBP VDD VDD lna_pstack", "lna_cmfb: XCT m=1, the sizes give 2"),
    ("lna_bias", "XIR2 M1 IREF VSS VSS lna_nstack m=1", "XIR2 M1 IREF VSS VSS lna_nstack m=2",
     "lna_bias: XIR2 m=2, the sizes give 1"),
    ("lna_cmfb", "mult=2 m=2\nXMB", "mult=2 m=1\nXMB", "lna_cmfb: XMA m=1, the sizes give 2"),
    # a swapped net on an OTA device and on a stack instance
    ("lna_ota", "XMNCP OUTN VBNC DP VSS", "XMNCP OUTP VBNC DP VSS",
     "lna_ota: XMNCP connects OUTP VBNC DP VSS, not OUTN VBNC DP VSS"),
    ("lna_ota", "XMPCN OUTP VBPC EN VDD", "XMPCN OUTP VBNC EN VDD",
     "lna_ota: XMPCN connects OUTP VBNC EN VDD, not OUTP VBPC EN VDD"),
    ("lna", "XSFP DP IREF VSS VSS", "XSFP DN IREF VSS VSS", "lna: lna_ota: XSFP connects DN IREF VSS VSS"),
    ("lna_cmfb", "XMB CMC VCM T T", "XMB CMC CMS T T", "lna_cmfb: XMB connects CMC CMS T T, not CMC VCM T T"),
    ("lna_bias", "XPC2 VBNC VBP A1 VDD", "XPC2 VBNC VBP A1 A1", "lna_bias: XPC2 connects VBNC VBP A1 A1"),
    ("lna_pstack", "XM2 P2 G P1 B", "XM2 P1 G P2 B", "lna_pstack: XM2 connects P1 G P2 B, not P2 G P1 B"),
    # the top cell: port order and the nets of its instances
    ("lna", ".subckt lna VDD VSS INP INN OUTP OUTN IREF", ".subckt lna VDD VSS INP INN OUTN OUTP IREF",
     "lna: ports are VDD VSS INP INN OUTN OUTP IREF, not VDD VSS INP INN OUTP OUTN IREF"),
    ("lna", ".subckt lna VDD VSS INP INN OUTP OUTN IREF", ".subckt lna VDD VSS INP INN OUTP OUTN",
     "lna: ports are VDD VSS INP INN OUTP OUTN, not VDD VSS INP INN OUTP OUTN IREF"),
    ("lna", "XFB GP OUTN GN OUTP VPR VCM VSS", "XFB GP OUTP GN OUTN VPR VCM VSS",
     "lna: XFB connects GP OUTP GN OUTN VPR VCM VSS, not GP OUTN GN OUTP VPR VCM VSS"),
    ("lna", "XVCM VDD VSS VCM lna_vcm", "XVCM VDD VSS VCM lna_prbias", "lna_prbias needs 4 terminals, XVCM has 3"),
    ("lna", ".subckt lna_ota VDD VSS GP GN OUTP OUTN VBP VBPC IREF VBNC CMC",
     ".subckt lna_ota VDD VSS GN GP OUTP OUTN VBP VBPC IREF VBNC CMC", "lna: lna_ota: ports are VDD VSS GN GP"),
    ("lna_cmfb", "sky130_fd_pr__pfet_01v8 L=0.5 W=4.5", "sky130_fd_pr__nfet_01v8 L=0.5 W=4.5",
     "lna_cmfb: XMA is a sky130_fd_pr__nfet_01v8, not a sky130_fd_pr__pfet_01v8"),
    # the VPR generator: a wrong count, length or device, and swapped nets
    ("lna_prbias", "mult=3 m=3\n.ends", "mult=3 m=2\n.ends", "lna_prbias: XML m=2, the sizes give 3"),
    ("lna", "mult=3 m=3\n.ends", "mult=3 m=2\n.ends", "lna: lna_prbias: XML m=2, the sizes give 3"),
    ("lna_psbias", "mult=8 m=8\n.ends", "mult=8 m=4\n.ends", "lna_psbias: XML m=4, the sizes give 8"),
    ("lna_prbias", "XML VPR VSS VPR VSS sky130_fd_pr__nfet_01v8 L=4", "XML VPR VSS VPR VSS sky130_fd_pr__nfet_01v8 L=2",
     "lna_prbias: XML L=2 um, the sizes give 4 um"),
    ("lna_prbias", "XML VPR VSS VPR VSS", "XML VSS VPR VSS VPR",
     "lna_prbias: XML connects VSS VPR VSS VPR, not VPR VSS VPR VSS"),
    ("lna", "XML VPR VSS VPR VSS", "XML VSS VPR VSS VPR",
     "lna: lna_prbias: XML connects VSS VPR VSS VPR, not VPR VSS VPR VSS"),
    ("lna_prbias", "XML VPR VSS VPR VSS", "XML VPR VPR VPR VSS",
     "lna_prbias: XML connects VPR VPR VPR VSS, not VPR VSS VPR VSS"),
    ("lna_prbias", "XMR VPR VPR VCM VCM", "XMR VPR VPR VCM VPR",
     "lna_prbias: XMR connects VPR VPR VCM VPR, not VPR VPR VCM VCM"),
    ("lna_prbias", "XMR VPR VPR VCM VCM sky130_fd_pr__pfet_01v8", "XMR VPR VPR VCM VCM sky130_fd_pr__nfet_01v8",
     "lna_prbias: XMR is a sky130_fd_pr__nfet_01v8, not a sky130_fd_pr__pfet_01v8"),
    ("lna_prbias", ".subckt lna_prbias VDD VSS VCM VPR", ".subckt lna_prbias VDD VSS VPR VCM",
     "lna_prbias: ports are VDD VSS VPR VCM, not VDD VSS VCM VPR"),
    ("lna_bias", "XPRB VDD VSS VCM VPR lna_prbias", "XPRB VDD VSS VPR VCM lna_prbias",
     "lna_bias: XPRB connects VDD VSS VPR VCM, not VDD VSS VCM VPR"),
    # the VBNC replica's sink units in series
    ("lna_bias", "XSR2 X1 VBNC X2 VSS", "XSR2 X1 VBNC VSS VSS",
     "lna_bias: XSR2 connects X1 VBNC VSS VSS, not X1 VBNC X2 VSS"),
])
def test_guard_finds_drift_in_the_amplifier(amplifier_netlisted, amplifier, tmp_path, cell, old, new, message):
    out = copy_netlists(amplifier_netlisted, tmp_path)
    edit(out / f"{cell}.spice", old, new)
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.check(amplifier, out)


@pytest.mark.parametrize("cell, name, subckt, messages", [
    ("lna_nstack", "XM8", None, ["lna_nstack: draws 7 elements in series, nunit.series is 8",
                                 "lna_nstack: XM8 is missing"]),
    ("lna", "XM4", "lna_pstack", ["lna: lna_pstack: draws 3 elements in series, punit.series is 4"]),
    ("lna_bias", "XPR1", None, ["lna_bias: draws 0 pfet cascode bias units, bias.pcascode_units is 1",
                                "lna_bias: XPR1 is missing"]),
    ("lna_bias", "XSR3", None, ["lna_bias: draws 2 sink replica units, bias.sink_replica_units is 3",
                                "lna_bias: XSR3 is missing"]),
    ("lna_prbias", "XML", None, ["lna_prbias: 1 devices, the sizes ask for 2", "lna_prbias: XML is missing"]),
    ("lna", "XML", "lna_prbias", ["lna: lna_prbias: 1 devices, the sizes ask for 2",
                                  "lna: lna_prbias: XML is missing"]),
    ("lna_bias", "XPRB", None, ["lna_bias: XPRB is missing"]),
    ("lna_ota", "XSCN", None, ["lna_ota: 26 devices, the sizes ask for 27", "lna_ota: XSCN is missing"]),
    ("lna_ota", "XSVN1", None, ["lna_ota: draws 0 servo element units in series on DN, servo.element_series is 1",
                                "lna_ota: XSVN1 is missing"]),
    ("lna_ota", "XST8", None, ["lna_ota: draws 7 servo tail units in series, servo.tail_series is 8",
                               "lna_ota: XST8 is missing"]),
    ("lna_ota", "XMSC", None, ["lna_ota: XMSC is missing"]),
    ("lna", "XCMFB", "lna", ["lna: XCMFB is missing"]),
])
def test_guard_finds_a_missing_device(amplifier_netlisted, amplifier, tmp_path, cell, name, subckt, messages):
    out = copy_netlists(amplifier_netlisted, tmp_path)
    remove_device(out / f"{cell}.spice", name, subckt)
    with pytest.raises(netlist.NetlistError) as failure:
        netlist.check(amplifier, out)
    for message in messages:
        assert message in str(failure.value)


@pytest.mark.parametrize("block, field, value, message", [
    ("nunit", "series", 6, "lna_nstack: draws 8 elements in series, nunit.series is 6"),
    ("punit", "series", 5, "lna_pstack: draws 4 elements in series, punit.series is 5"),
    ("bias", "pcascode_units", 2, "lna_bias: draws 1 pfet cascode bias units, bias.pcascode_units is 2"),
    ("bias", "sink_replica_units", 2, "lna_bias: draws 3 sink replica units, bias.sink_replica_units is 2"),
    ("bias", "sink_replica_units", 4, "lna_bias: draws 3 sink replica units, bias.sink_replica_units is 4"),
    ("servo", "tail_series", 7, "lna_ota: draws 8 servo tail units in series, servo.tail_series is 7"),
    ("servo", "tail_series", 9, "lna_ota: draws 8 servo tail units in series, servo.tail_series is 9"),
    ("servo", "element_series", 2, "lna_ota: draws 1 servo element units in series on DP, servo.element_series is 2"),
])
def test_guard_compares_drawn_counts_with_the_sizes(amplifier_netlisted, amplifier, block, field, value, message):
    changed = json.loads(json.dumps(amplifier))
    changed[block][field] = value
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.check(changed, amplifier_netlisted)


def test_guard_follows_other_sizes(amplifier_netlisted, amplifier):
    changed = json.loads(json.dumps(amplifier))
    changed["ota"]["tail_units"] = 14
    changed["ota"]["pcascode"]["w"] = 6.0
    with pytest.raises(netlist.NetlistError) as failure:
        netlist.check(changed, amplifier_netlisted, ["lna_ota", "lna"])
    report = str(failure.value)
    for message in ("lna_ota: XTAIL m=12, the sizes give 14", "lna_ota: XMPCP W=8 um, the sizes give 6 um",
                    "lna: lna_ota: XTAIL m=12, the sizes give 14"):
        assert message in report


def test_lna_must_define_the_cells_it_uses(amplifier_netlisted, amplifier, tmp_path):
    out = copy_netlists(amplifier_netlisted, tmp_path)
    path = out / "lna.spice"
    text = path.read_text()
    start = text.index(".subckt lna_vcm ")
    path.write_text(text[:start] + text[text.index(".ends", start) + len(".ends"):])
    with pytest.raises(netlist.NetlistError, match="lna: XVCM instantiates lna_vcm, which lna.spice does not define"):
        netlist.check(amplifier, out)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends\n", "", 1), ".subckt inside .subckt lna"),
    (lambda text: text + ".ends\n", ".ends with no .subckt open"),
    (lambda text: text + ".subckt lna_vcm VDD VSS VCM\n.ends\n", ".subckt lna_vcm is defined twice"),
    (lambda text: text + ".subckt lna_extra A\n", ".subckt lna_extra has no .ends"),
    (lambda text: text + "XLOOSE VDD VSS VCM lna_vcm\n", "device outside a .subckt"),
    (lambda text: text.replace("XVCM VDD VSS VCM lna_vcm", "XVCM VDD VSS VCM lna_divider"),
     "unknown device model 'lna_divider'"),
    (lambda text: text + ".subckt lna_extra A\n.ends\n", "lna: .subckt lna_extra is not a cell that these sizes describe"),
    (lambda text: "* lna\n", "has no .subckt"),
])
def test_garbled_lna_netlist_fails(amplifier_netlisted, amplifier, tmp_path, change, message):
    out = copy_netlists(amplifier_netlisted, tmp_path)
    path = out / "lna.spice"
    path.write_text(change(path.read_text()))
    with pytest.raises(netlist.NetlistError, match=re.escape(message)):
        netlist.check(amplifier, out, ["lna"])


def test_first_sizes_do_not_size_the_amplifier(nominal, amplifier_netlisted):
    assert netlist.cells_for(nominal) == netlist.FIRST_CELLS
    with pytest.raises(netlist.NetlistError, match="lna_ota: the sizes file has no blocks for it"):
        netlist.check(nominal, amplifier_netlisted, ["lna_ota"])


def test_guard_follows_the_prbias_sizes(amplifier, amplifier_netlisted):
    changed = json.loads(json.dumps(amplifier))
    changed["prbias"]["leak"]["m"] = 2
    changed["prbias"]["replica"]["l"] = 8.0
    sizes_file.check(changed)
    values = netlist.schematic_sizes(changed)
    assert (values["prbias.leak.m"], values["prbias.replica.L"]) == (2, 8.0)
    with pytest.raises(netlist.NetlistError) as failure:
        netlist.check(changed, amplifier_netlisted)
    report = str(failure.value)
    for prefix in ("lna_prbias: ", "lna_bias: lna_prbias: ", "lna: lna_prbias: "):
        assert prefix + "XML m=3, the sizes give 2" in report
        assert prefix + "XMR L=4 um, the sizes give 8 um" in report
    assert "lna_ota" not in report
    assert "XML L=" not in report and "XMR m=" not in report


@pytest.mark.parametrize("sizes", [None, AMPLIFIER], ids=["default", "provisional"])
def test_command_line_netlists_the_amplifier(tmp_path, sizes):
    out = tmp_path / "build" / "netlist"
    chosen = [] if sizes is None else ["--sizes", str(sizes)]
    result = subprocess.run(
        [sys.executable, "-m", "kisa_gmid.netlist", *chosen, "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    named = "design/lna.sizes.json" if sizes is None else str(sizes)
    assert f"{out / 'lna.spice'}: 7 devices as in {named}\n" in result.stdout
    assert f"{out / 'lna_prbias.spice'}: 2 devices as in {named}\n" in result.stdout
    assert sorted(path.stem for path in out.glob("*.spice")) == sorted(netlist.CELLS)


def test_lna_operating_point_at_tt(amplifier_netlisted, tmp_path):
    """lna.spice alone in the bench of the plan, compared with the current budget by hand."""
    deck = "\n".join([
        "lna operating point at tt 27 C",
        f".lib {spice.kit_library()} tt",
        f".include {amplifier_netlisted / 'lna.spice'}",
        ".temp 27",
        ".option abstol=1e-17 gmin=1e-18 reltol=1e-5",
        "vdd vdd 0 1.8",
        "vss vss 0 0",
        "iref vdd iref 1n",
        "xlna vdd vss inp inn outp outn iref lna",
        "coutp outp 0 1p",
        "coutn outn 0 1p",
        ".nodeset v(xlna.xvcm.t1)=0.36 v(xlna.vcm)=0.72 v(xlna.xvcm.t3)=1.08 v(xlna.xvcm.t4)=1.44",
        ".nodeset v(xlna.gp)=0.72 v(xlna.gn)=0.72 v(outp)=0.72 v(outn)=0.72",
        ".nodeset v(xlna.xota.vt)=0.6",
        ".control",
        "set num_threads=1",
        "op",
        "let supply = -i(vdd)",
        "let tail = @m.xlna.xota.xtail.xm1.msky130_fd_pr__pfet_01v8[id]",
        "echo figures vcm=$&v(xlna.vcm) outp=$&v(outp) outn=$&v(outn) gp=$&v(xlna.gp) supply=$&supply tail=$&tail",
        ".endc",
        ".end",
        ""])
    log = spice.run(deck, tmp_path, "op")
    line = next(line for line in log.splitlines() if line.startswith("figures"))
    values = {key: spice.number(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}

    # 0.4 VDD from five equal diodes; the CMFB and the feedback hold outputs and inputs near it
    assert values["vcm"] == pytest.approx(0.72, abs=0.005)
    for node in ("outp", "outn", "gp"):
        assert values[node] == pytest.approx(values["vcm"], abs=0.02)
    assert values["outp"] == pytest.approx(values["outn"], abs=0.001)

    # 12 tail units at twice IREF each, since the IREF diode is two units long
    assert values["tail"] == pytest.approx(24e-9, rel=0.1)
    # IREF, VBP, VBNC and VBPC branches (1 + 2 + 1 + 1), tail 24, sources 2 x 2, CMFB tail 4
    assert values["supply"] == pytest.approx(37e-9, rel=0.1)
