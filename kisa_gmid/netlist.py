import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from kisa_gmid import sizes as sizes_file
from kisa_gmid.layout.mim_array import unit_side
from kisa_gmid.layout.tech import DEVICES, LayoutError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "xschem"
RCFILE = SCHEMATICS / "xschemrc"

FIRST_CELLS = ("lna_input_pair", "lna_cap_array", "lna_pseudores", "lna_input_res")
AMPLIFIER_CELLS = ("lna_nstack", "lna_pstack", "lna_vcm", "lna_prbias", "lna_psbias", "lna_bias", "lna_ota",
                   "lna_cmfb", "lna", "lna_open")
CELLS = FIRST_CELLS + AMPLIFIER_CELLS
PORTS = {
    "lna_input_pair": ["GP", "GN", "DP", "DN", "S", "VSS"],
    "lna_cap_array": ["INP", "INN", "GP", "GN", "OUTP", "OUTN", "VSS"],
    "lna_pseudores": ["PA", "PB", "NA", "NB", "G", "W", "VSS"],
    "lna_input_res": ["PA", "PB", "NA", "NB", "VSS"],
    "lna_nstack": ["D", "G", "S", "B"],
    "lna_pstack": ["D", "G", "S", "B"],
    "lna_vcm": ["VDD", "VSS", "VCM"],
    "lna_prbias": ["VDD", "VSS", "VCM", "VPR"],
    "lna_psbias": ["VDD", "VSS", "VCM", "VPS"],
    "lna_bias": ["VDD", "VSS", "IREF", "VCM", "VBP", "VBPC", "VBNC", "VPR", "VPS"],
    "lna_ota": ["VDD", "VSS", "GP", "GN", "OUTP", "OUTN", "VBP", "VBPC", "IREF", "VBNC", "CMC"],
    "lna_cmfb": ["VDD", "VSS", "OUTP", "OUTN", "VCM", "CMC", "VBP", "VPS"],
    "lna": ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IREF"],
    "lna_open": ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "IREF", "GP", "GN", "OTA_GP", "OTA_GN", "CMC",
                 "OTA_CMC"],
}

# W and L are netlisted as plain micrometres with ten digits, so they may
# differ from the sizes file only by the printing of them.
TOLERANCE = 0.0005

TERMINALS = {"pfet_01v8": 4, "nfet_01v8": 4, "cap_mim_m3_1": 2}
TOKEN = re.compile(r"[A-Za-z_]\w*='[^']*'|\S+")
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class NetlistError(RuntimeError):
    pass


def cells_for(sizes):
    """The cells that a sizes file sizes: all of them, or the first four for a file without the amplifier."""
    return CELLS if sizes_file.has_amplifier(sizes) else FIRST_CELLS


def schematic_sizes(sizes):
    """Values that the schematics read through lna_size, by key."""
    pair = sizes["input_pair"]
    caps = sizes["cap_array"]
    stack = sizes["pseudores"]
    input_stack = sizes["input_res"]
    side = unit_side(caps["unit_ff"])
    values = {
        "input_pair.W": pair["w"] / pair["fingers"],
        "input_pair.L": pair["l"],
        "input_pair.m": int(pair["fingers"]),
        "cap_array.W": side,
        "cap_array.L": side,
        "cap_array.cin_m": int(caps["cin_units"]),
        "cap_array.cf_m": int(caps["cf_units"]),
        "pseudores.W": stack["w"],
        "pseudores.L": stack["l"],
        "input_res.W": input_stack["w"],
        "input_res.L": input_stack["l"],
    }
    if not sizes_file.has_amplifier(sizes):
        return values

    ota, cmfb, bias = sizes["ota"], sizes["cmfb"], sizes["bias"]
    for block in ("nunit", "punit", "vcm"):
        values[f"{block}.W"] = sizes[block]["w"]
        values[f"{block}.L"] = sizes[block]["l"]
    for name in ("tail", "source", "fixed", "steered"):
        values[f"ota.{name}_m"] = int(ota[f"{name}_units"])
    values["cmfb.tail_m"] = int(cmfb["tail_units"])
    values["cmfb.sense_m"] = int(cmfb["sense_units"])
    values["servo.element_m"] = int(sizes["servo"]["units"])
    for key, entry in (("ota.ncascode", ota["ncascode"]), ("ota.pcascode", ota["pcascode"]),
                       ("cmfb.pair", cmfb["pair"]), ("servo.pair", sizes["servo"]["pair"]),
                       ("servo.cap", sizes["servo"]["cap"]),
                       ("bias.ncascode_replica", bias["ncascode_replica"])):
        values[f"{key}.W"] = entry["w"]
        values[f"{key}.L"] = entry["l"]
        values[f"{key}.m"] = int(entry["m"])
    for name in ("replica", "leak", "sense_replica", "sense_leak"):
        entry = sizes["prbias"][name]
        values[f"prbias.{name}.W"] = entry["w"]
        values[f"prbias.{name}.L"] = entry["l"]
        values[f"prbias.{name}.m"] = int(entry["m"])
    return values


def sizes_tcl(sizes):
    lines = ["array unset lna_sizes", "array set lna_sizes {"]
    for key, value in schematic_sizes(sizes).items():
        lines.append(f"  {key} {value:.10g}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def model_of(name):
    return DEVICES[name]["model"]


def chain(first, last, inner, count):
    """Nodes of count devices in series from first to last, the inner ones numbered from first."""
    return [first] + [f"{inner}{i}" for i in range(1, count)] + [last]


def expected_devices(sizes):
    """The devices of each cell as the sizes file asks for them, by instance name."""
    values = schematic_sizes(sizes)
    pair_model = model_of(sizes["input_pair"]["device"])
    cap_model = "sky130_fd_pr__" + sizes["cap_array"]["unit"]

    def mos(model, nodes, block, m):
        return {"model": model, "nodes": nodes, "W": values[f"{block}.W"],
                "L": values[f"{block}.L"], "m": m, "nf": 1}

    def cap(top, bottom, m):
        return {"model": cap_model, "nodes": [top, bottom], "W": values["cap_array.W"],
                "L": values["cap_array.L"], "m": m}

    def instance(cell, nodes, m=1):
        if len(nodes) != len(PORTS[cell]):
            raise NetlistError(f"{cell} has {len(PORTS[cell])} ports, not {len(nodes)}")
        return {"model": cell, "nodes": nodes, "m": m}

    fingers = values["input_pair.m"]
    input_pair = {
        "XM1": mos(pair_model, ["DP", "GP", "S", "S"], "input_pair", fingers),
        "XM2": mos(pair_model, ["DN", "GN", "S", "S"], "input_pair", fingers),
    }

    cin = values["cap_array.cin_m"]
    cf = values["cap_array.cf_m"]
    cap_array = {
        "XCin_p": cap("GP", "INP", cin),
        "XCin_n": cap("GN", "INN", cin),
        "XCf_p": cap("GP", "OUTN", cf),
        "XCf_n": cap("GN", "OUTP", cf),
    }

    def stacks(block, gate, well):
        """Both stacks of a pseudo-resistor cell; a gate of None ties each gate to its element's source."""
        elements = int(sizes[block]["elements"])
        if elements % 2:
            raise NetlistError(f"{block}.elements is {elements}; a mirror-symmetric stack needs an even count")
        model = model_of(sizes[block]["device"])
        devices = {}
        for stack, first, last in (("P", "PA", "PB"), ("N", "NA", "NB")):
            nodes = [first] + [f"{stack}{i}" for i in range(1, elements)] + [last]
            for i in range(1, elements + 1):
                left, right = nodes[i - 1], nodes[i]
                # the first half of a stack has its source on the A side, the rest on the B side
                drain, source = (right, left) if i <= elements // 2 else (left, right)
                terminals = [drain, gate or source, source, well]
                devices[f"XM{stack}{i}"] = mos(model, terminals, block, 1)
        return devices

    cells = {"lna_input_pair": input_pair, "lna_cap_array": cap_array,
             "lna_pseudores": stacks("pseudores", "G", "W"), "lna_input_res": stacks("input_res", None, "VSS")}
    if not sizes_file.has_amplifier(sizes):
        return cells

    # nstack elements run from D down to S, pstack elements from S down to D
    nodes = chain("D", "S", "N", int(sizes["nunit"]["series"]))
    cells["lna_nstack"] = {
        f"XM{i}": mos(model_of(sizes["nunit"]["device"]), [nodes[i - 1], "G", nodes[i], "B"], "nunit", 1)
        for i in range(1, len(nodes))}
    nodes = chain("S", "D", "P", int(sizes["punit"]["series"]))
    cells["lna_pstack"] = {
        f"XM{i}": mos(model_of(sizes["punit"]["device"]), [nodes[i], "G", nodes[i - 1], "B"], "punit", 1)
        for i in range(1, len(nodes))}

    # diodes with gate and drain on the lower node, source and well on the upper
    def diode_string(nodes, model, block):
        return {f"XM{i}": mos(model, [nodes[i - 1], nodes[i - 1], nodes[i], nodes[i]], block, 1)
                for i in range(1, len(nodes))}

    cells["lna_vcm"] = diode_string(["VSS", "T1", "VCM", "T3", "T4", "VDD"],
                                    model_of(sizes["vcm"]["device"]), "vcm")
    # replicas of the feedback element held against the leakage of nfet drain diffusions
    prbias = sizes["prbias"]
    cells["lna_prbias"] = {
        "XMR": mos(model_of(prbias["replica"]["device"]), ["VPR", "VPR", "VCM", "VCM"], "prbias.replica",
                   int(prbias["replica"]["m"])),
        "XML": mos(model_of(prbias["leak"]["device"]), ["VPR", "VSS", "VPR", "VSS"], "prbias.leak",
                   int(prbias["leak"]["m"])),
    }
    cells["lna_psbias"] = {
        "XMR": mos(model_of(prbias["sense_replica"]["device"]), ["VPS", "VPS", "VCM", "VCM"], "prbias.sense_replica",
                   int(prbias["sense_replica"]["m"])),
        "XML": mos(model_of(prbias["sense_leak"]["device"]), ["VPS", "VSS", "VPS", "VSS"], "prbias.sense_leak",
                   int(prbias["sense_leak"]["m"])),
    }

    bias = sizes["bias"]
    replica = bias["ncascode_replica"]
    lna_bias = {
        "XIR1": instance("lna_nstack", ["IREF", "IREF", "M1", "VSS"]),
        "XIR2": instance("lna_nstack", ["M1", "IREF", "VSS", "VSS"]),
        "XBN": instance("lna_nstack", ["VBP", "IREF", "VSS", "VSS"]),
        "XBP": instance("lna_pstack", ["VBP", "VBP", "VDD", "VDD"]),
        "XPC1": instance("lna_pstack", ["A1", "VBP", "VDD", "VDD"]),
        "XPC2": instance("lna_pstack", ["VBNC", "VBP", "A1", "VDD"]),
        "XMCR": mos(model_of(replica["device"]), ["VBNC", "VBNC", "X", "VSS"], "bias.ncascode_replica",
                    values["bias.ncascode_replica.m"]),
    }
    nodes = chain("X", "VSS", "X", int(bias["sink_replica_units"]))
    for i in range(1, len(nodes)):
        lna_bias[f"XSR{i}"] = instance("lna_nstack", [nodes[i - 1], "VBNC", nodes[i], "VSS"])
    lna_bias["XNC1"] = instance("lna_nstack", ["VBPC", "IREF", "B1", "VSS"])
    lna_bias["XNC2"] = instance("lna_nstack", ["B1", "IREF", "VSS", "VSS"])
    nodes = chain("VDD", "VBPC", "C", int(bias["pcascode_units"]))
    for i in range(1, len(nodes)):
        lna_bias[f"XPR{i}"] = instance("lna_pstack", [nodes[i], "VBPC", nodes[i - 1], "VDD"])
    lna_bias["XPRB"] = instance("lna_prbias", ["VDD", "VSS", "VCM", "VPR"])
    lna_bias["XPSB"] = instance("lna_psbias", ["VDD", "VSS", "VCM", "VPS"])
    cells["lna_bias"] = lna_bias

    ncascode = model_of(sizes["ota"]["ncascode"]["device"])
    pcascode = model_of(sizes["ota"]["pcascode"]["device"])
    lna_ota = {
        "XTAIL": instance("lna_pstack", ["S", "VBP", "VDD", "VDD"], values["ota.tail_m"]),
        "XPAIR": instance("lna_input_pair", ["GP", "GN", "DP", "DN", "S", "VSS"]),
    }
    # DP folds into the OUTN branch and DN into the OUTP branch
    for side, drain, output in (("P", "DP", "OUTN"), ("N", "DN", "OUTP")):
        lna_ota[f"XSF{side}"] = instance("lna_nstack", [drain, "IREF", "VSS", "VSS"], values["ota.fixed_m"])
        lna_ota[f"XSC{side}"] = instance("lna_nstack", [drain, "CMC", "VSS", "VSS"], values["ota.steered_m"])
        lna_ota[f"XMNC{side}"] = mos(ncascode, [output, "VBNC", drain, "VSS"], "ota.ncascode",
                                     values["ota.ncascode.m"])
        lna_ota[f"XMPC{side}"] = mos(pcascode, [output, "VBPC", f"E{side}", "VDD"], "ota.pcascode",
                                     values["ota.pcascode.m"])
        lna_ota[f"XPS{side}"] = instance("lna_pstack", [f"E{side}", "VBP", "VDD", "VDD"], values["ota.source_m"])
        nodes = chain(drain, "VSS", f"V{side}", int(sizes["servo"]["element_series"]))
        for i in range(1, len(nodes)):
            lna_ota[f"XSV{side}{i}"] = instance("lna_nstack", [nodes[i - 1], "VT", nodes[i], "VSS"],
                                                values["servo.element_m"])
    # the common-mode servo: a tail of source units in series, a pfet pair on CMC against VBN and a
    # mirror of sink units, whose output VT charges an nfet gate capacitor and the servo units' gates
    nodes = chain("VDD", "TS", "ST", int(sizes["servo"]["tail_series"]))
    for i in range(1, len(nodes)):
        lna_ota[f"XST{i}"] = instance("lna_pstack", [nodes[i], "VBP", nodes[i - 1], "VDD"])
    servo_pair = model_of(sizes["servo"]["pair"]["device"])
    lna_ota["XMSA"] = mos(servo_pair, ["SD", "CMC", "TS", "TS"], "servo.pair", values["servo.pair.m"])
    lna_ota["XMSB"] = mos(servo_pair, ["VT", "IREF", "TS", "TS"], "servo.pair", values["servo.pair.m"])
    lna_ota["XMSC"] = mos(model_of(sizes["servo"]["cap"]["device"]), ["VSS", "VT", "VSS", "VSS"], "servo.cap",
                          values["servo.cap.m"])
    lna_ota["XSD"] = instance("lna_nstack", ["SD", "SD", "VSS", "VSS"])
    lna_ota["XSM"] = instance("lna_nstack", ["VT", "SD", "VSS", "VSS"])
    cells["lna_ota"] = lna_ota

    pair = model_of(sizes["cmfb"]["pair"]["device"])
    sense = values["cmfb.sense_m"]
    cells["lna_cmfb"] = {
        # top plates on the sense node, bottom plates and their parasitics on the outputs
        "XCSP": cap("CMS", "OUTP", sense),
        "XCSN": cap("CMS", "OUTN", sense),
        "XSENSE": instance("lna_pseudores", ["OUTP", "CMS", "OUTN", "CMS", "VPS", "VCM", "VSS"]),
        "XCT": instance("lna_pstack", ["T", "VBP", "VDD", "VDD"], values["cmfb.tail_m"]),
        "XMA": mos(pair, ["DA", "CMS", "T", "T"], "cmfb.pair", values["cmfb.pair.m"]),
        "XMB": mos(pair, ["CMC", "VCM", "T", "T"], "cmfb.pair", values["cmfb.pair.m"]),
        "XDA": instance("lna_nstack", ["DA", "DA", "VSS", "VSS"]),
        "XDB": instance("lna_nstack", ["CMC", "CMC", "VSS", "VSS"]),
    }

    cells["lna"] = {
        "XVCM": instance("lna_vcm", ["VDD", "VSS", "VCM"]),
        "XBIAS": instance("lna_bias", ["VDD", "VSS", "IREF", "VCM", "VBP", "VBPC", "VBNC", "VPR", "VPS"]),
        "XOTA": instance("lna_ota", ["VDD", "VSS", "GP", "GN", "OUTP", "OUTN", "VBP", "VBPC", "IREF",
                                     "VBNC", "CMC"]),
        "XCMFB": instance("lna_cmfb", ["VDD", "VSS", "OUTP", "OUTN", "VCM", "CMC", "VBP", "VPS"]),
        "XCAP": instance("lna_cap_array", ["INP", "INN", "GP", "GN", "OUTP", "OUTN", "VSS"]),
        "XFB": instance("lna_pseudores", ["GP", "OUTN", "GN", "OUTP", "VPR", "VCM", "VSS"]),
        "XIN": instance("lna_input_res", ["INP", "VSS", "INN", "VSS", "VSS"]),
    }
    # the loop benches' view: lna with the OTA's gates and its CMC pin on ports of their own
    cells["lna_open"] = dict(cells["lna"])
    cells["lna_open"]["XOTA"] = instance("lna_ota", ["VDD", "VSS", "OTA_GP", "OTA_GN", "OUTP", "OUTN", "VBP", "VBPC",
                                                     "IREF", "VBNC", "OTA_CMC"])
    return cells


def drawn_counts(sizes):
    """Counts that are drawn structure: (cell, what, sizes key, value, instance names)."""
    if not sizes_file.has_amplifier(sizes):
        return []
    return [
        ("lna_nstack", "elements in series", "nunit.series", int(sizes["nunit"]["series"]), r"XM\d+"),
        ("lna_pstack", "elements in series", "punit.series", int(sizes["punit"]["series"]), r"XM\d+"),
        ("lna_bias", "sink replica units", "bias.sink_replica_units",
         int(sizes["bias"]["sink_replica_units"]), r"XSR\d+"),
        ("lna_bias", "pfet cascode bias units", "bias.pcascode_units",
         int(sizes["bias"]["pcascode_units"]), r"XPR\d+"),
        ("lna_ota", "servo tail units in series", "servo.tail_series", int(sizes["servo"]["tail_series"]), r"XST\d+"),
        ("lna_ota", "servo element units in series on DP", "servo.element_series",
         int(sizes["servo"]["element_series"]), r"XSVP\d+"),
        ("lna_ota", "servo element units in series on DN", "servo.element_series",
         int(sizes["servo"]["element_series"]), r"XSVN\d+"),
    ]


def tcl_quote(text):
    return '"' + re.sub(r'([\\"$\[\]])', r"\\\1", text) + '"'


def run_xschem(cells, out_dir, tcl_file):
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    pdk_root = os.environ.get("PDK_ROOT", "")
    kit_rc = Path(pdk_root) / "sky130A/libs.tech/xschem/xschemrc"
    if not pdk_root or not kit_rc.is_file():
        raise NetlistError(f"PDK_ROOT must name the kit; no xschemrc at {kit_rc}")

    settings = "; ".join([
        "set top_is_subckt 1",
        "set undo_type memory",
        "set bespice_listen_port {}",
        f"source {tcl_quote(str(tcl_file))}",
    ])

    # A home of its own keeps a user's ~/.xschem out of the netlist and gives
    # xschem the ~/.xschem folder that it needs, also where HOME is empty.
    with tempfile.TemporaryDirectory(prefix="xschem_home_") as home:
        Path(home, ".xschem").mkdir()
        environment = dict(os.environ, HOME=home)
        for cell in cells:
            schematic = SCHEMATICS / f"{cell}.sch"
            if not schematic.is_file():
                raise NetlistError(f"no schematic at {schematic}")
            target = out_dir / f"{cell}.spice"
            target.unlink(missing_ok=True)
            command = ["xschem", "-n", "-s", "-q", "-x", "-r", "--rcfile", str(RCFILE),
                       "--tcl", settings, "-o", str(out_dir), "-N", target.name, str(schematic)]
            result = subprocess.run(command, env=environment, cwd=ROOT, capture_output=True,
                                    text=True, stdin=subprocess.DEVNULL)
            complaints = [line for line in (result.stdout + result.stderr).splitlines()
                          if re.search(r"error|lna_size:|not found|cannot|can't", line, re.IGNORECASE)]
            if result.returncode != 0 or complaints:
                target.unlink(missing_ok=True)
                detail = "\n".join(complaints or (result.stdout + result.stderr).splitlines()[-10:])
                raise NetlistError(f"xschem failed on {schematic.name} (exit {result.returncode})\n{detail}")
            if not target.is_file() or target.stat().st_size == 0:
                raise NetlistError(f"xschem wrote no netlist for {cell} at {target}")
            text = target.read_text()
            if not re.search(rf"^\.subckt\s+{cell}\s", text, re.IGNORECASE | re.MULTILINE):
                raise NetlistError(f"{target} has no .subckt {cell} line")
            if "IS MISSING" in text:
                raise NetlistError(f"{target} names a symbol that xschem did not find")


def netlist(sizes, out_dir, cells=None):
    cells = cells_for(sizes) if cells is None else cells
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl_file = out_dir.parent / "sizes.tcl"
    tcl_file.write_text(sizes_tcl(sizes))
    run_xschem(cells, out_dir, tcl_file)
    return tcl_file


def statements(path):
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    text = path.read_text()
    if not text.strip():
        raise NetlistError(f"{path} is empty")
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            joined[-1][1] += " " + line[1:].strip()
            continue
        joined.append([number, line])
    return joined


def parse_device(path, number, line):
    where = f"{path}:{number}"
    if line.count("'") % 2:
        raise NetlistError(f"{where}: unbalanced quote in {line.split()[0]}")
    tokens = TOKEN.findall(line)
    positional, parameters = [], {}
    for token in tokens:
        if "=" not in token:
            if parameters:
                raise NetlistError(f"{where}: {token!r} follows the parameters")
            positional.append(token)
            continue
        key, value = token.split("=", 1)
        if not key or not value:
            raise NetlistError(f"{where}: parameter {token!r} is incomplete")
        if value.startswith("'") != value.endswith("'") or value == "'":
            raise NetlistError(f"{where}: parameter {token!r} has an unbalanced quote")
        if key.lower() in parameters:
            raise NetlistError(f"{where}: parameter {key} is given twice")
        parameters[key.lower()] = value
    if len(positional) < 3:
        raise NetlistError(f"{where}: {line!r} is not a device line")
    model = positional[-1]
    kind = model.removeprefix("sky130_fd_pr__")
    if kind in TERMINALS and kind != model:
        terminals = TERMINALS[kind]
    elif model in PORTS:
        terminals = len(PORTS[model])
    else:
        raise NetlistError(f"{where}: unknown device model {model!r}")
    nodes = positional[1:-1]
    if len(nodes) != terminals:
        raise NetlistError(f"{where}: {model} needs {terminals} terminals, {positional[0]} has {len(nodes)}")
    return {"name": positional[0], "model": model, "nodes": nodes, "parameters": parameters, "line": number}


def read_netlist(path):
    """The subcircuits of a netlist by name, in the order of the file."""
    path = Path(path)
    subcircuits, current = {}, None
    for number, line in statements(path):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{path}:{number}: .subckt inside .subckt {current['name']}")
            header = line.split()[1:]
            if not header:
                raise NetlistError(f"{path}:{number}: .subckt has no name")
            if header[0] in subcircuits:
                raise NetlistError(f"{path}:{number}: .subckt {header[0]} is defined twice")
            current = {"name": header[0], "ports": header[1:], "devices": [], "line": number}
            subcircuits[header[0]] = current
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{path}:{number}: .ends with no .subckt open")
            current = None
        elif word.startswith("x"):
            if current is None:
                raise NetlistError(f"{path}:{number}: device outside a .subckt")
            current["devices"].append(parse_device(path, number, line))
        else:
            raise NetlistError(f"{path}:{number}: unexpected line {line!r}")
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current['name']} has no .ends")
    if not subcircuits:
        raise NetlistError(f"{path} has no .subckt")
    return subcircuits


def plain_number(device, key, problems):
    value = device["parameters"].get(key.lower())
    if value is None:
        problems.append(f"{device['name']} has no {key}")
        return None
    if not NUMBER.fullmatch(value):
        problems.append(f"{device['name']} {key}={value} is not a plain number")
        return None
    return float(value)


def compare(cell, netlisted, expected):
    """Every difference between a parsed netlist and the devices that the sizes file asks for."""
    problems = []
    if netlisted["ports"] != PORTS[cell]:
        problems.append(f"ports are {' '.join(netlisted['ports'])}, not {' '.join(PORTS[cell])}")

    found = {}
    for device in netlisted["devices"]:
        if device["name"] in found:
            problems.append(f"{device['name']} appears twice")
        found[device["name"]] = device
    if len(netlisted["devices"]) != len(expected):
        problems.append(f"{len(netlisted['devices'])} devices, the sizes ask for {len(expected)}")
    for name in sorted(set(expected) - set(found)):
        problems.append(f"{name} is missing")
    for name in sorted(set(found) - set(expected)):
        problems.append(f"{name} is not in the sizes")

    for name, want in expected.items():
        device = found.get(name)
        if device is None:
            continue
        if device["model"] != want["model"]:
            problems.append(f"{name} is a {device['model']}, not a {want['model']}")
        if device["nodes"] != want["nodes"]:
            problems.append(f"{name} connects {' '.join(device['nodes'])}, not {' '.join(want['nodes'])}")
        for key in ("W", "L"):
            if key not in want:
                continue
            value = plain_number(device, key, problems)
            if value is not None and abs(value - want[key]) > TOLERANCE:
                problems.append(f"{name} {key}={value:g} um, the sizes give {want[key]:g} um")
        # an instance of a cell whose symbol prints no m is a single one
        if device["model"] in PORTS and "m" not in device["parameters"]:
            multiplier = 1.0
        else:
            multiplier = plain_number(device, "m", problems)
        if multiplier is not None and multiplier != want["m"]:
            problems.append(f"{name} m={multiplier:g}, the sizes give {want['m']}")
        for alias in ("mult", "MF"):
            if alias.lower() in device["parameters"]:
                value = plain_number(device, alias, problems)
                if value is not None and multiplier is not None and value != multiplier:
                    problems.append(f"{name} {alias}={value:g} differs from m={multiplier:g}")
        if "nf" in want:
            fingers = plain_number(device, "nf", problems)
            if fingers is not None and fingers != want["nf"]:
                problems.append(f"{name} nf={fingers:g}; each finger is its own device here, so nf is 1")
    return problems


def compare_file(cell, path, subcircuits, expected, counts=()):
    """Every difference between a netlist file of a cell, with the cells inside it, and the sizes."""
    problems = []
    first = next(iter(subcircuits))
    if first != cell:
        problems.append(f".subckt is named {first}, not {cell}")
    if cell not in subcircuits:
        return problems
    for name, subcircuit in subcircuits.items():
        prefix = "" if name == cell else f"{name}: "
        if name not in expected:
            problems.append(f".subckt {name} is not a cell that these sizes describe")
            continue
        problems += [prefix + problem for problem in compare(name, subcircuit, expected[name])]
        for owner, what, key, value, pattern in counts:
            if owner == name:
                drawn = sum(1 for device in subcircuit["devices"] if re.fullmatch(pattern, device["name"]))
                if drawn != value:
                    problems.append(f"{prefix}draws {drawn} {what}, {key} is {value}")
        for device in subcircuit["devices"]:
            if device["model"] in PORTS and device["model"] not in subcircuits:
                problems.append(f"{prefix}{device['name']} instantiates {device['model']}, "
                                f"which {Path(path).name} does not define")
    return problems


def check(sizes, out_dir, cells=None):
    cells = cells_for(sizes) if cells is None else cells
    expected = expected_devices(sizes)
    counts = drawn_counts(sizes)
    failures = []
    for cell in cells:
        if cell not in expected:
            failures.append(f"{cell}: the sizes file has no blocks for it")
            continue
        path = Path(out_dir) / f"{cell}.spice"
        try:
            problems = compare_file(cell, path, read_netlist(path), expected, counts)
        except NetlistError as error:
            problems = [str(error)]
        failures += [f"{cell}: {problem}" for problem in problems]
    if failures:
        raise NetlistError("netlists differ from the sizes file\n" + "\n".join(failures))
    return {cell: len(expected[cell]) for cell in cells}


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m kisa_gmid.netlist",
        description="Netlist the LNA cell schematics with xschem and compare every device with the sizes file.")
    parser.add_argument("--sizes", default="design/lna.sizes.json", help="sizes file (JSON)")
    parser.add_argument("--out", default="build/netlist", help="folder for <cell>.spice; sizes.tcl goes beside it")
    parser.add_argument("--cells", nargs="+", choices=CELLS,
                        help="cells to netlist; by default every cell that the sizes file sizes")
    parser.add_argument("--check-only", action="store_true", help="compare the netlists already in --out")
    args = parser.parse_args(argv)

    try:
        sizes = sizes_file.load(args.sizes)
        if not args.check_only:
            netlist(sizes, args.out, args.cells)
        counts = check(sizes, args.out, args.cells)
    except (NetlistError, LayoutError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    for cell, count in counts.items():
        print(f"{Path(args.out) / (cell + '.spice')}: {count} devices as in {args.sizes}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
