import json
import math
import tomllib
from pathlib import Path

from kisa_gmid import corners as corner_list
from kisa_gmid.bridge import Bridge, source_capacitance
from kisa_gmid.layout.tech import DEVICES
from kisa_gmid.sizing import devices, equations
from kisa_gmid.tables import table as tables

VDD = 1.8
VCM_SHARE = 2 / 5
LOW, HIGH = 5.0, 200.0
# 0.8 Vpp differential, so each output swings 0.2 V about VCM
OUTPUT_PEAK = 0.2
LOAD = 1e-12
GAIN = 8.0

# drawn structure, mirrored by the schematic
UNIT_CURRENT = 2e-9
IREF = 1e-9
NUNIT_SERIES = 8
PUNIT_SERIES = 4
MIM_UNIT_FF = 50.0
CF_UNITS = 1
SENSE_UNITS = 1
# The sizing's estimate of the CM loop margin must clear the row's 55 degrees
# by 5 degrees; the estimate read 2 to 3 degrees over the cmloop bench.
CM_MARGIN = 60.0
# Most first: a larger steered share gives the CMFB more range and DC gain.
STEERED_CHOICES = (3, 2, 1)
CMFB_TAIL_UNITS = 2
# The common-mode servo integrates the steered sinks' gate voltage against
# VBN on an nfet gate capacitor to VSS and drives one sink unit a side, so
# that the steered units carry a fixed unit's current whatever the mismatch
# asks. Its tail of source units in series runs at about an eighth of a unit.
# A capacitor to VDD would carry the supply onto the sinks' gates.
SERVO_UNITS = 1
SERVO_ELEMENT_SERIES = 1
SERVO_TAIL_SERIES = 8
SERVO_PAIR_FINGERS = 8
# The capacitor puts the servo's zero under a fortieth of the CM crossover,
# where its lag costs the CM loop 1.4 degrees.
SERVO_ZERO_SHARE = 1 / 40
SERVO_CAP_LENGTH = 16.0
SERVO_CAP_FINGERS = tuple(range(1, 65))
LEAST_TAIL_UNITS = 4
SOURCE_UNITS = 1
# IREF, the VBP branch, and one half-unit branch each for VBNC and VBPC
BIAS_CURRENT = IREF + UNIT_CURRENT + UNIT_CURRENT / 2 + UNIT_CURRENT / 2
# share of the current limit that the sizing may spend
CURRENT_SHARE = 0.95

# the pseudo-resistor elements of the study, and the VPR generator of studies/prbias
ELEMENT = {"device": "pfet_01v8", "w": 0.42, "l": 4.0}
FEEDBACK_ELEMENTS = 2
INPUT_ELEMENTS = 4
GENERATOR_UNITS = 4
# The generators' replicas and leaking nfet drains, as drawn. Three drains to
# four replicas hold the feedback stacks weak enough that their exponential
# channels stay under a twentieth of the current of Cf at 100 C (DR-20). The
# sense stacks carry no signal of their own and take eight drains to one
# replica, so that CMS can sit tens of millivolts under VCM (DR-21) while the
# generator loads the divider with eight drains only.
GENERATOR_LEAK_UNITS = 3
SENSE_REPLICA_UNITS = 1
SENSE_LEAK_UNITS = 8
# the DC transfer from OTA output to input at which the generator holds the
# feedback stacks; the study's gate-biased paths are read at this transfer
FEEDBACK_TRANSFER = 0.25

# a unit is the longest tabled device, min width, in series
UNIT_WIDTH = 0.42
UNIT_LENGTH = 16.0
SINK_GM_ID = 8.0
PAIR_LENGTHS = (0.35, 0.5, 0.7, 1.0, 1.4)
# the common-centroid layout splits each device into four segments of even count
PAIR_FINGERS = tuple(range(8, 97, 8))
CASCODE_GM_ID = 22.0
CASCODE_LENGTH = 0.5
# The CMFB's error pair sets the offset of the output common mode. Four
# fingers a device hold it to about 3 mV (one sigma) by the kit's mismatch
# coefficient, where one finger gave 5.5 mV.
CMFB_PAIR_FINGERS = 4
DIVIDER_WIDTH = 4.5
DIVIDER_LENGTHS = (0.35, 0.5, 0.7, 1.0)
DIVIDER_LIMIT = 0.25e-9
SINK_REPLICA_CHOICES = (1, 2, 3, 4)
NCASCODE_WIDTHS = (1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0)
NCASCODE_LENGTHS = (0.5, 1.0, 2.0)
PCASCODE_CHOICES = (1, 2, 3, 4, 5, 6)
# margin of every current source over its 98% voltage, volts
HEADROOM = 0.02
# the tables' highest source-bulk voltage
VSB_LIMIT = 0.5


class SizingError(ValueError):
    pass


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no limits file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is not valid TOML: {error}") from None
    limits = {}
    for spec in data.get("spec", []):
        if spec.get("samples") or spec.get("stretch"):
            continue
        limits[spec.get("name")] = spec
    for name, key in (("iq", "max"), ("noise", "max")):
        value = limits.get(name, {}).get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizingError(f"{path} has no positive {key} for the {name} row")
    if data.get("kit") != "sky130":
        raise SizingError(f"{path} names kit {data.get('kit')!r}; the sizing knows only sky130")
    try:
        corners = corner_list.locked(path)
    except corner_list.CornerError as error:
        raise SizingError(str(error)) from None
    for corner in corners:
        if corner.get("process") not in ("tt", "ss", "ff"):
            raise SizingError(f"corner {corner['name']} has process {corner.get('process')!r}")
    return {"iq": limits["iq"]["max"] * 1e-9, "noise": limits["noise"]["max"] * 1e-6, "corners": corners}


class Design:
    """The sized LNA and the tables that it was sized from."""

    def __init__(self, limits, bridge, folder, pseudores):
        self.limits = limits
        self.bridge = bridge
        self.folder = folder
        self.pseudores = pseudores
        self.cs = source_capacitance(bridge)
        self.cf = CF_UNITS * MIM_UNIT_FF * 1e-15
        self.cin_units = round(equations.input_capacitance(self.cs, self.cf, GAIN) / (MIM_UNIT_FF * 1e-15))
        self.cin = self.cin_units * MIM_UNIT_FF * 1e-15
        self.vcm = VCM_SHARE * VDD

    def point(self, block, corner, current, vds, vsb=0.0):
        entry = self.entries[block]
        return devices.point(entry["device"], corner, width=entry["w"], length=entry["l"], current=current,
                             vds=vds, vsb=vsb, series=entry.get("series", 1), folder=self.folder)

    def saturation(self, block, corner, current, vsb=0.0):
        entry = self.entries[block]
        return devices.saturation_voltage(entry["device"], corner, width=entry["w"], length=entry["l"],
                                          current=current, vsb=vsb, series=entry.get("series", 1),
                                          folder=self.folder)


def budget(limits):
    """Currents of every branch; the tail takes what the limit leaves."""
    fixed = (2 * SOURCE_UNITS * UNIT_CURRENT + CMFB_TAIL_UNITS * UNIT_CURRENT + UNIT_CURRENT / SERVO_TAIL_SERIES
             + BIAS_CURRENT + DIVIDER_LIMIT)
    spend = CURRENT_SHARE * limits["iq"] - fixed
    tail_units = math.floor(spend / UNIT_CURRENT + 1e-9)
    if tail_units % 2:
        tail_units -= 1
    if tail_units < LEAST_TAIL_UNITS:
        raise SizingError(f"the current limit of {limits['iq'] * 1e9:g} nA leaves "
                          f"{max(spend, 0) * 1e9:.2f} nA for the input pair after the fixed "
                          f"{fixed * 1e9:.2f} nA of output branches, CMFB, servo, bias cell and divider; "
                          f"the LNA needs at least {LEAST_TAIL_UNITS * UNIT_CURRENT * 1e9:g} nA there")
    tail = tail_units * UNIT_CURRENT
    sink_units = round(equations.sink(tail, SOURCE_UNITS * UNIT_CURRENT) / UNIT_CURRENT)
    return {"tail_units": tail_units, "tail": tail, "sink_units": sink_units}


def junction_paths(pseudores):
    """VIN-referred 4kTG at each corner of the smallest diffusion on an OTA input and on a proof mass,
    and the feedback stacks' figures at the generator's transfer."""
    paths = {p["name"]: p for p in pseudores.get("paths", [])}
    length = f"l{ELEMENT['l']:g}"
    names = {"input": f"input-pfet-{length}-n{INPUT_ELEMENTS}-diode-fixed",
             "junction": f"feedback-pfet-{length}-n{FEEDBACK_ELEMENTS}-off-fixed"}
    found = {}
    for key, name in names.items():
        if name not in paths:
            raise SizingError(f"the pseudo-resistor table has no path {name}; run 'kisa-gmid pseudores'")
        found[key] = paths[name]
    biased = sorted((p for p in paths.values() if p["kind"] == "feedback" and p["connection"] == "biased"
                     and p["length"] == ELEMENT["l"] and p["depth"] == FEEDBACK_ELEMENTS
                     and p["tie"] == "fixed"), key=lambda p: p["bias"])
    if len(biased) < 2:
        raise SizingError("the pseudo-resistor table has fewer than two gate-biased feedback paths")
    found["biased"] = biased
    return found


def feedback_at_transfer(biased, corner):
    """Resistance and VIN-referred noise of one feedback stack where its transfer is FEEDBACK_TRANSFER."""
    rows = []
    for path in biased:
        entry = path["corners"].get(corner)
        if not entry or entry.get("status") != "solved":
            continue
        rows.append((entry["transfer"], entry["resistance"], entry["vin_thermal"], path["bias"]))
    rows.sort()
    for (t0, r0, v0, b0), (t1, r1, v1, b1) in zip(rows, rows[1:]):
        if t0 <= FEEDBACK_TRANSFER <= t1 and t1 > t0:
            w = (math.log(FEEDBACK_TRANSFER) - math.log(t0)) / (math.log(t1) - math.log(t0))
            return {"resistance": math.exp((1 - w) * math.log(r0) + w * math.log(r1)),
                    "vin": math.exp((1 - w) * math.log(v0) + w * math.log(v1)),
                    "vsg": (1 - w) * b0 + w * b1}
    raise SizingError(f"no gate bias of the study gives a feedback transfer of {FEEDBACK_TRANSFER} at {corner}")


def node_floor(paths, corner):
    entry = {key: paths[key]["corners"].get(corner, {}) for key in ("input", "junction")}
    for key, value in entry.items():
        if value.get("status") != "solved":
            raise SizingError(f"the pseudo-resistor table has no solved {key} path at {corner}")
    return {"ota_input": entry["junction"]["vin_thermal"], "proof_mass": entry["input"]["vin_thermal"],
            "ota_input_resistance": entry["junction"]["resistance"],
            "proof_mass_resistance": entry["input"]["resistance"]}


def size(limits, bridge, folder, pseudores):
    design = Design(limits, bridge, folder, pseudores)
    currents = budget(limits)
    design.currents = currents
    paths = junction_paths(pseudores)
    design.paths = paths
    corners = limits["corners"]
    nominal = corners[0]["name"]

    unit_n = {"device": "nfet_01v8", "w": UNIT_WIDTH, "l": UNIT_LENGTH, "series": NUNIT_SERIES}
    unit_p = {"device": "pfet_01v8", "w": UNIT_WIDTH, "l": UNIT_LENGTH, "series": PUNIT_SERIES}
    design.entries = {"nunit": unit_n, "punit": unit_p}

    # cascodes in weak inversion at the unit current
    # the PMOS cascode in weak inversion at the unit current
    density = tables.lookup("pfet_01v8", "id_w", corner=nominal, L=CASCODE_LENGTH, gm_id=CASCODE_GM_ID,
                            vds=0.4, folder=folder)
    width = max(DEVICES["pfet_01v8"]["min_w"], round(UNIT_CURRENT / density, 2))
    design.entries["pcascode"] = {"device": "pfet_01v8", "w": width, "l": CASCODE_LENGTH, "m": 1}

    design.entries["cmfb_pair"] = {"device": "pfet_01v8", "w": devices.FINGER, "l": CASCODE_LENGTH,
                                   "m": CMFB_PAIR_FINGERS}
    design.entries["servo_pair"] = {"device": "pfet_01v8", "w": devices.FINGER, "l": CASCODE_LENGTH,
                                    "m": SERVO_PAIR_FINGERS}

    design.divider = divider(folder, corners)
    design.sink_replica_units = choose_ncascode(design, corners)
    design.pcascode_units = choose_pcascode(design, corners)
    design.pair = choose_pair(design, corners)
    design.entries["pair"] = design.pair
    design.steered_units = choose_steered(design, corners)
    return design


def divider(folder, corners):
    """The shortest divider diode whose string current stays under DIVIDER_LIMIT at every corner."""
    tap = VDD / 5
    for length in DIVIDER_LENGTHS:
        worst = max(devices.current_at("pfet_01v8", c["name"], width=DIVIDER_WIDTH, length=length,
                                       vgs=tap, vds=tap, folder=folder) for c in corners)
        if worst <= DIVIDER_LIMIT:
            return {"device": "pfet_01v8", "w": DIVIDER_WIDTH, "l": length, "worst": worst}
    raise SizingError(f"no divider length of {DIVIDER_LENGTHS} keeps the string under {DIVIDER_LIMIT * 1e9:g} nA")


def fold_voltage(design, corner, units):
    """Sink drain voltage that the VBNC replica sets: the cascode replica on `units` sink units in series,
    whose gates are all at VBNC, carrying half a unit current."""
    replica = design.entries["ncascode_replica"]
    cascode = design.entries["ncascode"]
    unit = design.entries["nunit"]
    branch = UNIT_CURRENT / 2
    folder = design.folder

    def bottom_error(vx, vbnc):
        return math.log(devices.current_at("nfet_01v8", corner, width=unit["w"], length=unit["l"], vgs=vbnc,
                                           vds=max(vx, 0.05), series=unit["series"] * units,
                                           folder=folder) / branch)

    def top_vgs(vx):
        return devices.density_bias("nfet_01v8", corner, replica["l"], branch / replica["w"],
                                    vds=0.4, vsb=vx, folder=folder)

    def error(vx):
        vbnc = vx + top_vgs(vx)
        return bottom_error(vx, vbnc)

    vx = devices.solve(error, 0.05, 0.5, f"the VBNC replica at {corner}")
    vbnc = vx + top_vgs(vx)
    fold = devices.solve(lambda v: vbnc - v - devices.density_bias(
        "nfet_01v8", corner, cascode["l"], UNIT_CURRENT / cascode["w"], vds=0.3, vsb=v, folder=folder),
        0.0, min(vbnc, VSB_LIMIT), f"the folding node at {corner}")
    return {"vbnc": vbnc, "fold": fold}


def choose_ncascode(design, corners):
    """The narrowest NMOS cascode, and the sink units under its replica, that keep the sinks and the
    cascodes saturated at every corner with the outputs at their low peak.

    The replica is the cascode at half its width and half its current, so it
    sits at the cascode's density, and its source follows the sink drains. Its
    source sits on sink units whose gates are on VBNC, in triode, and their
    aspect ratio against the replica's sets the sinks' drain voltage.
    """
    low_output = design.vcm - OUTPUT_PEAK
    for length, width, units in ((l, w, u) for l in NCASCODE_LENGTHS for w in NCASCODE_WIDTHS
                                 for u in SINK_REPLICA_CHOICES):
        design.entries["ncascode"] = {"device": "nfet_01v8", "w": width, "l": length, "m": 1}
        design.entries["ncascode_replica"] = {"device": "nfet_01v8", "w": width / 2, "l": length, "m": 1}
        ok = True
        for c in corners:
            try:
                fold = fold_voltage(design, c["name"], units)["fold"]
            except devices.DeviceError:
                ok = False
                break
            need = design.saturation("nunit", c["name"], UNIT_CURRENT)
            cascode_need = design.saturation("ncascode", c["name"], UNIT_CURRENT, vsb=max(fold, 0.0))
            if fold < need + HEADROOM or low_output - fold < cascode_need + HEADROOM:
                ok = False
                break
        if ok:
            return units
    raise SizingError("no NMOS cascode of the search and no VBNC replica of 1 to 4 sink units keeps both "
                      "the sinks and the NMOS cascodes saturated at every corner")


def top_voltages(design, corner, units):
    """VBPC from `units` source units in series carrying half a unit current, and the source drain node."""
    unit = design.entries["punit"]
    cascode = design.entries["pcascode"]
    folder = design.folder
    vsg = devices.density_bias("pfet_01v8", corner, unit["l"], UNIT_CURRENT / 2 * unit["series"] * units / unit["w"],
                               vds=0.9, vsb=0.0, folder=folder)
    vbpc = VDD - vsg
    node = devices.solve(lambda v: v - vbpc - devices.density_bias(
        "pfet_01v8", corner, cascode["l"], UNIT_CURRENT / cascode["w"], vds=0.3, vsb=VDD - v, folder=folder),
        max(vbpc, VDD - VSB_LIMIT), VDD, f"the PMOS cascode source at {corner}")
    return {"vbpc": vbpc, "source_drain": node}


def choose_pcascode(design, corners):
    for units in PCASCODE_CHOICES:
        ok = True
        for c in corners:
            try:
                top = top_voltages(design, c["name"], units)
            except devices.DeviceError:
                ok = False
                break
            need = design.saturation("punit", c["name"], UNIT_CURRENT)
            high_output = design.vcm + OUTPUT_PEAK
            cascode_need = design.saturation("pcascode", c["name"], UNIT_CURRENT, vsb=VDD - top["source_drain"])
            if VDD - top["source_drain"] < need + HEADROOM or top["source_drain"] - high_output < cascode_need + HEADROOM:
                ok = False
        if ok:
            return units
    raise SizingError("no VBPC diode of 1 to 6 source units keeps both the PMOS sources and cascodes saturated")


def pair_noise(design, corner, pair, fold):
    """VIN-referred noise power of the OTA's own devices, A^2 referred, and its parts."""
    temp = corner_list.find(corner, corner_list.table_corners())["temp"]
    tail = design.currents["tail"]
    half = tail / 2
    vs = design.vcm + devices.density_bias("pfet_01v8", corner, pair["l"], half / pair["w"], vds=0.9, vsb=0.0,
                                           folder=design.folder)
    p = devices.point("pfet_01v8", corner, width=pair["w"], length=pair["l"], current=half, vds=vs - fold,
                      folder=design.folder)
    sink_units = design.currents["sink_units"]
    unit = design.point("nunit", corner, UNIT_CURRENT, vds=fold)
    nunit = design.entries["nunit"]
    element = devices.point("nfet_01v8", corner, width=nunit["w"], length=nunit["l"], current=UNIT_CURRENT,
                            vds=fold, series=nunit["series"] * SERVO_ELEMENT_SERIES, folder=design.folder)
    top = top_voltages(design, corner, design.pcascode_units)
    source = design.point("punit", corner, UNIT_CURRENT, vds=VDD - top["source_drain"])
    ng = equations.ota_noise_gain(design.cs, design.cin, design.cf, p.cgg)

    def band(point_, count=1):
        return count * devices.flicker_band(point_, LOW, HIGH)

    def refer(power):
        return equations.vin_noise_density(power, 0.0, 0.0, p.gm, design.cs, design.cin, design.cf, p.cgg)

    parts = {
        "input pair, thermal": refer(p.thermal * (HIGH - LOW)),
        "input pair, flicker": refer(band(p) - p.thermal * (HIGH - LOW)),
        "folding sinks": float(refer(band(unit, sink_units - SERVO_UNITS) + band(element, SERVO_UNITS))),
        "output sources": refer(band(source, SOURCE_UNITS)),
    }
    return {"parts": parts, "pair": p, "unit": unit, "source": source, "noise_gain": ng, "vs": vs,
            "temp": temp}


def total_noise(design, corner, pair, fold):
    ota = pair_noise(design, corner, pair, fold)
    floor = node_floor(design.paths, corner)
    feedback = feedback_at_transfer(design.paths["biased"], corner)
    parts = dict(ota["parts"])
    parts["junctions, two OTA inputs"] = 2 * floor["ota_input"] ** 2
    parts["junctions, two proof masses"] = 2 * floor["proof_mass"] ** 2
    # the study's gate-biased stack figure holds its own junctions, counted above
    channel = max(feedback["vin"] ** 2 - floor["ota_input"] ** 2, 0.0)
    parts["feedback stack channels"] = 2 * channel
    return {"total": math.sqrt(sum(parts.values())), "parts": parts, "ota": ota, "floor": floor,
            "feedback": feedback}


def choose_pair(design, corners):
    """The input pair that gives the least noise at the worst of tt and the cold corners.

    The hot corners cannot meet the noise row (their junction floor alone is
    over it), so they do not steer the choice.
    """
    steering = [c["name"] for c in corners if c["temp"] < 50]
    folds = {c: fold_voltage(design, c, design.sink_replica_units)["fold"] for c in steering}
    best = None
    for length in PAIR_LENGTHS:
        for fingers in PAIR_FINGERS:
            pair = {"device": "pfet_01v8", "w": fingers * devices.FINGER, "l": length, "fingers": fingers}
            try:
                worst = max(total_noise(design, c, pair, folds[c])["total"] for c in steering)
            except devices.DeviceError:
                continue
            if best is None or worst < best[0] - 1e-12:
                best = (worst, pair)
    if best is None:
        raise SizingError("no input pair of the search carries the tail current at every corner")
    return best[1]


def cmfb_pair_point(design, corner):
    """One device of the CMFB error pair at its unit current, with its common source and drain."""
    entry = design.entries["cmfb_pair"]
    source = design.vcm + devices.density_bias("pfet_01v8", corner, entry["l"],
                                               UNIT_CURRENT / (entry["w"] * entry["m"]),
                                               vds=0.5, vsb=0.0, folder=design.folder)
    # the error pair's drains sit on sink-unit diodes
    drain = design.point("nunit", corner, UNIT_CURRENT, vds=0.6).vgs
    device = devices.point("pfet_01v8", corner, width=entry["w"] * entry["m"], length=entry["l"],
                           current=UNIT_CURRENT, vds=source - drain, folder=design.folder)
    return {"source": source, "drain": drain, "device": device}


def fold_pole(design, corner, pair, unit, fold):
    cascode = design.point("ncascode", corner, UNIT_CURRENT, vds=design.vcm - OUTPUT_PEAK - fold, vsb=fold)
    capacitance = pair.cdd + design.currents["sink_units"] * unit.cdd + cascode.cgs
    return {"cascode": cascode, "pole": equations.fold_pole(cascode.gm, capacitance)}


def servo_point(design, corner, fold):
    """The common-mode servo: its tail, one pair device, one element and the capacitance that it integrates on."""
    unit = design.entries["punit"]
    vsg = design.point("punit", corner, UNIT_CURRENT, vds=devices.SATURATED).vgs
    tail = devices.current_at("pfet_01v8", corner, width=unit["w"], length=unit["l"], vgs=vsg,
                              vds=devices.SATURATED, series=unit["series"] * SERVO_TAIL_SERIES, folder=design.folder)
    entry = design.entries["servo_pair"]
    # both gates sit at about VBN, the gate voltage of a sink unit
    gate = design.point("nunit", corner, UNIT_CURRENT, vds=0.6).vgs
    source = gate + devices.density_bias("pfet_01v8", corner, entry["l"], tail / 2 / (entry["w"] * entry["m"]),
                                         vds=0.3, vsb=0.0, folder=design.folder)
    pair = devices.point("pfet_01v8", corner, width=entry["w"] * entry["m"], length=entry["l"], current=tail / 2,
                         vds=source - gate, folder=design.folder)
    nunit = design.entries["nunit"]
    element = devices.point("nfet_01v8", corner, width=nunit["w"], length=nunit["l"], current=UNIT_CURRENT,
                            vds=fold, series=nunit["series"] * SERVO_ELEMENT_SERIES, folder=design.folder)
    # the capacitor's gate sits on VT, a sink unit's gate voltage, over VSS
    cap = design.entries["servo_cap"]
    table = tables.load(cap["device"], corner, design.folder)
    gate_capacitance = tables.value_at(table, "cgg", cap["l"], float(table.axes["vds"][0]), 0.0, element.vgs)
    capacitor = gate_capacitance * cap["w"] / devices.FINGER * cap["m"]
    capacitance = 2 * SERVO_UNITS * element.cgg + pair.cdd + capacitor
    return {"tail": tail, "gate": gate, "source": source, "pair": pair, "element": element,
            "capacitor": capacitor, "capacitance": capacitance}


def cm_loop(design, corner, steered):
    """Crossing, poles, servo zero and margin of the common-mode loop by hand, with this many steered units a side."""
    fold = fold_voltage(design, corner, design.sink_replica_units)["fold"]
    ota = pair_noise(design, corner, design.pair, fold)
    unit = ota["unit"]
    error = cmfb_pair_point(design, corner)
    diode = design.point("nunit", corner, UNIT_CURRENT, vds=error["drain"])
    servo = servo_point(design, corner, fold)
    sense = SENSE_UNITS * MIM_UNIT_FF * 1e-15
    share = 2 * sense / (2 * sense + error["device"].cgg)
    output = LOAD + design.cf + sense * (1 - share)
    crossing = equations.cm_crossover(sense, error["device"].cgg, error["device"].gm, steered, unit.gm, diode.gm,
                                      output)
    cmc = equations.cmc_pole(diode.gm, (1 + 2 * steered) * diode.cgg + error["device"].cdd + servo["pair"].cgg)
    folding = fold_pole(design, corner, ota["pair"], unit, fold)["pole"]
    zero = equations.servo_zero(servo["pair"].gm, SERVO_UNITS, servo["element"].gm, servo["capacitance"], steered,
                                unit.gm)
    return {"crossing": crossing, "cmc": cmc, "fold": folding, "servo": zero,
            "margin": equations.phase_margin(crossing, cmc, folding, zero=zero)}


def choose_servo_cap(design, corners, steered):
    """The fewest capacitor fingers that put the servo's zero under SERVO_ZERO_SHARE of the CM crossover."""
    for fingers in SERVO_CAP_FINGERS:
        design.entries["servo_cap"] = {"device": "nfet_01v8", "w": devices.FINGER, "l": SERVO_CAP_LENGTH,
                                       "m": fingers}
        loops = [cm_loop(design, c["name"], steered) for c in corners]
        if all(loop["servo"] <= SERVO_ZERO_SHARE * loop["crossing"] for loop in loops):
            return fingers
    raise SizingError(f"no servo capacitor of up to {SERVO_CAP_FINGERS[-1]} fingers puts the servo's zero under "
                      f"{SERVO_ZERO_SHARE:.3g} of the common-mode crossover at every corner")


def choose_steered(design, corners):
    """The most steered sink units a side that leave the CM loop CM_MARGIN at every corner by hand.

    CMS carries no capacitor but the sense capacitors. Any other capacitance
    there takes charge from the sense capacitors at power-up, which leaves
    the outputs off VCM until the sense stacks restore it, an hour at 0 C.
    """
    for steered in STEERED_CHOICES:
        if steered + SERVO_UNITS >= design.currents["sink_units"]:
            continue
        choose_servo_cap(design, corners, steered)
        if all(cm_loop(design, c["name"], steered)["margin"] >= CM_MARGIN for c in corners):
            return steered
    raise SizingError(f"no steered share of {STEERED_CHOICES} sink units gives the common-mode loop "
                      f"{CM_MARGIN:g} degrees at every corner by hand")


def sizes(design):
    e = design.entries
    return {
        "generator": "kisa_gmid.sizing; written by 'kisa-gmid size', do not edit",
        "input_pair": {"device": "pfet_01v8", "w": round(design.pair["w"], 4), "l": design.pair["l"],
                       "fingers": design.pair["fingers"]},
        "cap_array": {"unit": "cap_mim_m3_1", "unit_ff": MIM_UNIT_FF, "cin_units": design.cin_units,
                      "cf_units": CF_UNITS},
        "pseudores": dict(ELEMENT, elements=FEEDBACK_ELEMENTS),
        "input_res": dict(ELEMENT, elements=INPUT_ELEMENTS),
        "nunit": dict(e["nunit"]),
        "punit": dict(e["punit"]),
        "ota": {"tail_units": design.currents["tail_units"], "source_units": SOURCE_UNITS,
                "fixed_units": design.currents["sink_units"] - design.steered_units - SERVO_UNITS,
                "steered_units": design.steered_units,
                "ncascode": dict(e["ncascode"]), "pcascode": dict(e["pcascode"])},
        "cmfb": {"tail_units": CMFB_TAIL_UNITS, "sense_units": SENSE_UNITS,
                 "pair": dict(e["cmfb_pair"])},
        "servo": {"units": SERVO_UNITS, "element_series": SERVO_ELEMENT_SERIES, "tail_series": SERVO_TAIL_SERIES,
                  "pair": dict(e["servo_pair"]), "cap": dict(e["servo_cap"])},
        "bias": {"iref_na": IREF * 1e9, "ncascode_replica": dict(e["ncascode_replica"]),
                 "sink_replica_units": design.sink_replica_units, "pcascode_units": design.pcascode_units},
        "vcm": {"device": "pfet_01v8", "w": design.divider["w"], "l": design.divider["l"]},
        "prbias": {"replica": dict(ELEMENT, m=GENERATOR_UNITS),
                   "leak": {"device": "nfet_01v8", "w": ELEMENT["w"], "l": ELEMENT["l"], "m": GENERATOR_LEAK_UNITS},
                   "sense_replica": dict(ELEMENT, m=SENSE_REPLICA_UNITS),
                   "sense_leak": {"device": "nfet_01v8", "w": ELEMENT["w"], "l": ELEMENT["l"],
                                  "m": SENSE_LEAK_UNITS}},
    }


def evaluate(design, corner):
    """Everything the report gives at one corner."""
    name = corner["name"]
    fold = fold_voltage(design, name, design.sink_replica_units)
    top = top_voltages(design, name, design.pcascode_units)
    noise = total_noise(design, name, design.pair, fold["fold"])
    ota = noise["ota"]
    pair = ota["pair"]
    low_output, high_output = design.vcm - OUTPUT_PEAK, design.vcm + OUTPUT_PEAK
    tail_vsd = VDD - ota["vs"]
    error = cmfb_pair_point(design, name)
    servo = servo_point(design, name, fold["fold"])
    servo_tail = design.entries["punit"]
    headroom = [
        ("tail", tail_vsd, design.saturation("punit", name, UNIT_CURRENT)),
        ("folding sink", fold["fold"], design.saturation("nunit", name, UNIT_CURRENT)),
        ("NMOS cascode at the low peak", low_output - fold["fold"],
         design.saturation("ncascode", name, UNIT_CURRENT, vsb=fold["fold"])),
        ("PMOS cascode at the high peak", top["source_drain"] - high_output,
         design.saturation("pcascode", name, UNIT_CURRENT, vsb=VDD - top["source_drain"])),
        ("output source", VDD - top["source_drain"], design.saturation("punit", name, UNIT_CURRENT)),
        ("CMFB tail", VDD - error["source"], design.saturation("punit", name, UNIT_CURRENT)),
        ("CM servo tail", VDD - servo["source"],
         devices.saturation_voltage("pfet_01v8", name, width=servo_tail["w"], length=servo_tail["l"],
                                    current=servo["tail"], series=servo_tail["series"] * SERVO_TAIL_SERIES,
                                    folder=design.folder)),
    ]
    unit = ota["unit"]
    folding = fold_pole(design, name, pair, unit, fold["fold"])
    cascode = folding["cascode"]
    cm = cm_loop(design, name, design.steered_units)
    currents = {
        "input pair tail": design.currents["tail"],
        "output branches": 2 * SOURCE_UNITS * UNIT_CURRENT,
        "CMFB": CMFB_TAIL_UNITS * UNIT_CURRENT,
        "CM servo": servo["tail"],
        "bias cell with IREF": BIAS_CURRENT,
        "VCM divider": devices.current_at("pfet_01v8", name, width=design.divider["w"], length=design.divider["l"],
                                          vgs=VDD / 5, vds=VDD / 5, folder=design.folder),
    }
    poles = {
        "loop crossover": equations.loop_crossover(pair.gm, design.cs, design.cin, design.cf, pair.cgg, LOAD),
        "folding node": folding["pole"],
        "high-pass corner": equations.feedback_high_pass(
            noise["feedback"]["resistance"] ** -1 * FEEDBACK_TRANSFER, design.cf),
        "CM loop crossover": cm["crossing"],
        "CMC node": cm["cmc"],
        "CM servo zero": cm["servo"],
    }
    pcascode = design.point("pcascode", name, UNIT_CURRENT, vds=top["source_drain"] - design.vcm,
                            vsb=VDD - top["source_drain"])
    tail_unit = design.point("punit", name, UNIT_CURRENT, vds=tail_vsd)
    replica = design.point("ncascode_replica", name, UNIT_CURRENT / 2, vds=fold["vbnc"] - fold["fold"],
                           vsb=fold["fold"])
    rows = [
        ("input pair, each", pair, ota["vs"] - fold["fold"]),
        ("tail unit", tail_unit, tail_vsd),
        ("folding sink unit", unit, fold["fold"]),
        ("NMOS cascode", cascode, low_output - fold["fold"]),
        ("PMOS cascode", pcascode, top["source_drain"] - design.vcm),
        ("output source unit", ota["source"], VDD - top["source_drain"]),
        ("CMFB pair, each", error["device"], error["source"] - error["drain"]),
        ("VBNC replica", replica, fold["vbnc"] - fold["fold"]),
        ("CM servo pair, each", servo["pair"], servo["source"] - servo["gate"]),
        ("CM servo unit", servo["element"], fold["fold"]),
    ]
    return {"corner": corner, "fold": fold, "top": top, "noise": noise, "headroom": headroom,
            "currents": currents, "iq": sum(currents.values()), "poles": poles, "cm_margin": cm["margin"],
            "rows": rows}


def load_pseudores(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no pseudo-resistor table at {path}; run 'kisa-gmid pseudores'")
    try:
        table = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(table, dict) or not isinstance(table.get("paths"), list) or \
            not all(isinstance(p, dict) and isinstance(p.get("corners"), dict) for p in table["paths"]):
        raise SizingError(f"{path} is not a pseudo-resistor table: it needs a list of paths with their corners")
    return table


def default_bridge():
    return Bridge()
