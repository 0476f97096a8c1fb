import json
import math
import os
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import asdict, dataclass
from functools import lru_cache
from pathlib import Path

import klayout.db as db
import numpy as np

from kisa_gmid import corners as corner_list
from kisa_gmid import spice
from kisa_gmid.layout.mos_array import lone_finger_junctions
from kisa_gmid.layout.pseudores_pair import element_cell
from kisa_gmid.pseudores import referral

FORMAT = 2
TABLE = "pseudores.json"
COMMAND = "python3 -m kisa_gmid.pseudores --out build/pseudores"

WIDTH = 0.42
LENGTHS = (1.0, 4.0, 10.0)
DEPTHS = (2, 4, 6, 8)
DEVICES = ("pfet_01v8", "nfet_01v8")
CONNECTIONS = ("diode", "off")
# Gate-biased stacks: pfet gates a fixed vsg below VCM, wells on VCM, at the
# drawn length. In the LNA the bias cell would drive that gate from a
# replica; here it is a fixed voltage at each corner.
BIASED_KIND = "feedback"
BIASED_DEPTHS = (2, 4, 8)
BIASES = (0.15, 0.2, 0.25, 0.3, 0.35)
TIES = ("element", "fixed")
KINDS = referral.KINDS

VDD = 1.8
VCM = 0.72
VSS = 0.0
CREF = 1e-12

# far below every pole of the stacks, so that Re(I/V) is the DC conductance
# even with a 10 fF well on an internal node of a 10 POhm stack
DC_FREQUENCY = 1e-6
NOISE_POINTS = 10
NOISE_LOW = referral.LOW
NOISE_HIGH = referral.HIGH
REPORT_FREQUENCIES = (5.0, 20.0, 100.0)

# reltol is ngspice's default, which the benches keep because signoff/lna.toml
# sets none. With the default vntol of 1 uV a deck of 24
# feedback nfet paths at ff_cold did not converge though each path alone
# did, since a deck converges only when every node passes in one iteration;
# 0.1 mV lets it, and the DC levels are given to 1 mV. itl1 counts the
# Newton iterations before gmin stepping.
OPTIONS = "abstol=1e-17 gmin={gmin:g} reltol=1e-3 vntol=1e-4 itl1=1000"
GMIN = 1e-18
GMIN_CHECK = 1e-21
# tt and ff_hot as DR-14 asks, and ss_cold, where the conductances come closest to gmin
GMIN_CORNERS = ("tt", "ss_cold", "ff_hot")
GMIN_TOLERANCE = 0.01

# the drawn LNA cell, lna_pseudores, with the plan's well ties
DRAWN = {"device": "pfet_01v8", "length": 4.0, "depth": 4, "connection": "diode", "tie": "fixed"}

HOLD = 56e12
# a feedback path must keep the OTA input near VCM, an input path the proof mass near VSS
LEVEL_TOLERANCE = 0.05
# a 5 mV 3-sigma OTA input offset then reaches the output as at most 50 mV
TRANSFER_MINIMUM = 0.1
# the fixed node that each family's nodes sit closest to, when it is not the path's end
GROUND = {("feedback", "nfet_01v8", "substrate"): VSS}
# Families whose nodes float far from every source get decks of their own.
# Most of them do not converge at the cold corners, and finding which ones
# costs a run each; the full lengths would not build in 3 minutes on two
# cores, so these keep the drawn length.
HARD = {("feedback", "pfet_01v8", "element")}
HARD_LENGTHS = (4.0,)
WELL_DIODE = "sky130_fd_pr__model__parasitic__diode_pd2nw"
RAW = "noise.raw"
JOBS = len(os.sched_getaffinity(0))


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class StackPath:
    kind: str
    device: str
    length: float
    depth: int
    connection: str
    tie: str
    bias: float = 0.0

    @property
    def name(self):
        connection = self.connection
        if connection == "biased":
            connection = f"{'vsg' if self.device == 'pfet_01v8' else 'vgs'}{self.bias:g}"
        return (f"{self.kind}-{self.device.split('_')[0]}-l{self.length:g}-n{self.depth}-"
                f"{connection}-{self.tie}")

    @property
    def end_voltage(self):
        return VCM if self.kind == "feedback" else VSS

    @property
    def gate_voltage(self):
        if self.connection == "biased":
            return self.end_voltage - self.bias if self.device == "pfet_01v8" else self.end_voltage + self.bias
        return VDD if self.device == "pfet_01v8" else VSS

    @property
    def family(self):
        return (self.kind, self.device, self.tie)


def candidates(kinds=KINDS, devices=DEVICES, lengths=LENGTHS, depths=DEPTHS, hard_lengths=HARD_LENGTHS,
               biases=BIASES):
    paths = []
    for kind in kinds:
        for device in devices:
            ties = TIES if device == "pfet_01v8" else ("substrate",)
            for length in lengths:
                for depth in depths:
                    for connection in CONNECTIONS:
                        for tie in ties:
                            path = StackPath(kind, device, float(length), int(depth), connection, tie)
                            if path.family not in HARD or length in hard_lengths:
                                paths.append(path)
    if BIASED_KIND in kinds and "pfet_01v8" in devices:
        for depth in BIASED_DEPTHS:
            for bias in biases:
                paths.append(StackPath(BIASED_KIND, "pfet_01v8", 4.0, depth, "biased", "fixed", float(bias)))
    return paths


@lru_cache(maxsize=None)
def well_geometry(length):
    """Drawn n-well area (um2) and perimeter (um) of one pfet element."""
    _, terminals = element_cell(db.Layout(), "element", "pfet_01v8", WIDTH, length)
    left, bottom, right, top = terminals["well"]
    width = right - left
    height = top - bottom
    return round(width * height, 6), round(2 * (width + height), 6)


def junctions():
    return " ".join(f"{key}={value:g}" for key, value in lone_finger_junctions(WIDTH).items())


def ground(path):
    """The absolute voltage that a path's deck takes as its ground."""
    return GROUND.get((path.kind, path.device, path.tie), path.end_voltage)


def elements(path):
    """Drain, gate, source and body node of each element, with its number.

    Element k lies between nodes k-1 and k, node 0 being the fixed end. The
    first half has its source on the left node, the second half on the right.
    """
    depth = path.depth
    nodes = ["end"] + [f"n{k}" for k in range(1, depth)] + ["node"]
    result = []
    for k in range(1, depth + 1):
        left, right = nodes[k - 1], nodes[k]
        source, drain = (left, right) if k <= depth // 2 else (right, left)
        gate = source if path.connection == "diode" else "gate"
        if path.device == "nfet_01v8":
            body = "sub"
        elif path.tie == "element":
            body = source
        else:
            body = "well"
        result.append((k, drain, gate, source, body))
    return result


def wells(path):
    """Elements whose well diode is in the deck.

    A well on the fixed end or on the fixed well node sits between two
    sources and changes no figure of the study; with it in, the operating
    point of some decks at ss_cold did not converge, so it is left out.
    """
    if path.device != "pfet_01v8":
        return []
    return [k for k, _, _, _, body in elements(path) if body not in ("end", "well")]


def subcircuit(path, name):
    """One path between the ports end and node, each other fixed node held by its own source.

    The deck's ground is the fixed node that the path's high-impedance nodes
    sit closest to. Near 0.72 V a double holds a voltage to 1.6e-16 V, which
    across a 50 Ohm body resistor of the kit's BSIM4 is attoamperes of error
    in the sums that a 1e-18 S node must balance; near 0 V it is not. The
    deck drives the end through a source of its own, so that the end can
    swing in AC while the wells of fixed ties stay on their node.
    """
    zero = ground(path)
    fixed = {"sub": VSS}
    if path.device == "pfet_01v8" and path.tie == "fixed":
        fixed["well"] = path.end_voltage
    if path.connection != "diode":
        fixed["gate"] = path.gate_voltage
    rename = {node: "0" for node, value in fixed.items() if value == zero}
    lines = [f".subckt {name} node end"]
    for node, value in fixed.items():
        if node not in rename:
            lines.append(f"v{node} {node} 0 dc {value - zero:g}")

    def place(node):
        return rename.get(node, node)

    geometry = junctions()
    with_well = wells(path)
    for k, drain, gate, source, body in elements(path):
        lines.append(f"x{k} {place(drain)} {place(gate)} {place(source)} {place(body)} "
                     f"sky130_fd_pr__{path.device} w={WIDTH:g} l={path.length:g} {geometry}")
        if k in with_well:
            area, perimeter = well_geometry(path.length)
            lines.append(f"xw{k} {place('sub')} {place(body)} {WELL_DIODE} area={area:g} perim={perimeter:g}")
    lines.append(f".ends {name}")
    return lines, [f"n{k}" for k in range(1, path.depth)]


def noise_vectors(path, index):
    names = [f"onoise.m.xpath{index}.x{k}.msky130_fd_pr__{path.device}" for k in range(1, path.depth + 1)]
    names += [f"onoise_d.xpath{index}.xw{k}.d{WELL_DIODE}" for k in wells(path)]
    return names


def deck(paths, corner, library, gmin=GMIN, noise=True):
    """All paths of one corner side by side, each with its own sources.

    The noise output is the sum of every path's high-impedance node, taken
    through unity VCVS elements. The paths share no node, so each device's
    contribution reaches only its own path's node, and one analysis gives
    every path's own density. A last AC analysis drives every end with the
    node's current source at zero and gives each path's DC transfer.
    """
    lines = [
        f"pseudo-resistor paths at {corner['name']}",
        f".lib {library} {corner['process']}",
        f".temp {corner['temp']:g}",
        f".option {OPTIONS.format(gmin=gmin)}",
    ]
    nodesets = []
    for index, path in enumerate(paths):
        body, internal = subcircuit(path, f"path{index}")
        lines += body
        previous = "0" if index == 0 else f"sum{index - 1}"
        lines += [
            f"xpath{index} node{index} end{index} path{index}",
            f"vend{index} end{index} 0 dc {path.end_voltage - ground(path):g} ac 0",
            f"cref{index} node{index} 0 {CREF:g}",
            f"iac{index} 0 node{index} dc 0 ac 1",
            f"esum{index} sum{index} {previous} node{index} 0 1",
        ]
        level = f"{path.end_voltage - ground(path):g}"
        nodesets.append(f"v(node{index})={level}")
        nodesets += [f"v(xpath{index}.{node})={level}" for node in internal]
    for start in range(0, len(nodesets), 8):
        lines.append(".nodeset " + " ".join(nodesets[start:start + 8]))

    low = NOISE_LOW
    high = NOISE_HIGH
    # No transient operating point: a deck whose op fails stops at once, so
    # that splitting it costs one op and not four.
    lines += [".control", "set num_threads=1", "optran 1 1 1 0 0 0", "let solved = 0", "op",
              "let const.solved = length(v(node0))", "if const.solved = 0", "echo op not solved",
              "quit", "end"]
    lines += [f"echo level {index} $&v(node{index})" for index in range(len(paths))]
    lines.append(f"ac lin 1 {DC_FREQUENCY:g} {DC_FREQUENCY:g}")
    for index in range(len(paths)):
        lines += [f"let g{index} = real(1/v(node{index}))", f"echo conductance {index} $&g{index}"]
    if noise:
        # The noise sweep keeps its step and stops short of 200 Hz, while the AC
        # sweep fits its step to its end; ended a hair past the last noise point,
        # it lands on the noise grid.
        steps = math.floor(NOISE_POINTS * math.log10(high / low) + 1e-9)
        top = low * 10 ** (steps / NOISE_POINTS) * (1 + 1e-7)
        lines.append(f"ac dec {NOISE_POINTS} {low:g} {top:.10g}")
        lines.append("echo acfrequency $&frequency")
        for index in range(len(paths)):
            lines += [f"let y{index} = 1/v(node{index})",
                      f"let yr{index} = real(y{index})", f"let yi{index} = imag(y{index})",
                      f"echo admittance {index} real $&yr{index}",
                      f"echo admittance {index} imag $&yi{index}"]
        # Reading the per-device vectors with let takes longer than the whole
        # analysis, so the noise plot goes to an ASCII raw file instead.
        lines += [f"noise v(sum{len(paths) - 1}) iac0 dec {NOISE_POINTS} {low:g} {high:g} 1",
                  "setplot previous", "set filetype=ascii", f"write {RAW}"]

    # dc transfer from each end
    for index in range(len(paths)):
        lines += [f"alter iac{index} acmag = 0", f"alter vend{index} acmag = 1"]
    lines.append(f"ac lin 1 {DC_FREQUENCY:g} {DC_FREQUENCY:g}")
    for index in range(len(paths)):
        lines += [f"let b{index} = real(v(node{index}) / v(end{index}))", f"echo transfer {index} $&b{index}"]
    lines += ["echo done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def numbers(words, where):
    try:
        return [spice.number(word) for word in words]
    except spice.SpiceError as error:
        raise StudyError(f"{where}: {error}") from None


def read_raw(path):
    try:
        return spice.read_raw(path, "noise raw file")
    except spice.SpiceError as error:
        raise StudyError(str(error)) from None


def parse(log, count, noise=None):
    """Figures of every path from one run's log and noise plot; a missing or repeated figure fails.

    noise is the noise plot's vectors by name, with the list of noise
    vectors of each path, or None for a run without noise.
    """
    level, conductance, transfer = {}, {}, {}
    admittance = {"real": {}, "imag": {}}
    acfrequency = None
    done = False
    for number, line in enumerate(log.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        head = words[0]
        where = f"log line {number}"
        if head == "done" and len(words) == 1:
            done = True
            continue
        if head == "acfrequency":
            acfrequency = numbers(words[1:], where)
            continue
        if head not in ("level", "conductance", "transfer", "admittance"):
            continue
        try:
            index = int(words[1])
        except (IndexError, ValueError):
            raise StudyError(f"{where} has no path index: {line!r}") from None
        if not 0 <= index < count:
            raise StudyError(f"{where} names path {index} of {count}: {line!r}")
        if head == "admittance":
            if len(words) < 4 or words[2] not in admittance:
                raise StudyError(f"{where} is not a whole admittance line: {line!r}")
            store, values = admittance[words[2]], numbers(words[3:], where)
        else:
            store = {"level": level, "conductance": conductance, "transfer": transfer}[head]
            values = numbers(words[2:], where)
            if len(values) != 1:
                raise StudyError(f"{where} is not a single figure: {line!r}")
            values = values[0]
        if index in store:
            raise StudyError(f"{where} repeats path {index}: {line!r}")
        store[index] = values

    if not done:
        raise StudyError("the run stopped before its last line")
    wanted = [("level", level), ("conductance", conductance), ("transfer", transfer)]
    if noise is not None:
        wanted += [("admittance real", admittance["real"]), ("admittance imag", admittance["imag"])]
    for label, store in wanted:
        missing = sorted(set(range(count)) - set(store))
        if missing:
            raise StudyError(f"{label} is missing for paths {missing}")
    results = [{"level": level[index], "conductance": conductance[index], "transfer": transfer[index]}
               for index in range(count)]
    if noise is None:
        return results

    vectors, names = noise
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise StudyError("the noise plot has no frequency or onoise_spectrum")
    frequency = vectors["frequency"]
    if acfrequency is None or len(acfrequency) != len(frequency) \
            or not np.allclose(acfrequency, frequency, rtol=1e-5):
        raise StudyError("the AC and noise grids differ")
    for index, result in enumerate(results):
        missing = [name for name in names[index] if name not in vectors]
        if missing:
            raise StudyError(f"the noise plot has no {missing[0]}")
        for part in ("real", "imag"):
            if len(admittance[part][index]) != len(frequency):
                raise StudyError(f"the admittance of path {index} has {len(admittance[part][index])} points, "
                                 f"not {len(frequency)}")
        result["frequency"] = frequency.tolist()
        result["density"] = np.sum([vectors[name] ** 2 for name in names[index]], axis=0).tolist()
        result["admittance"] = [complex(a, b) for a, b in zip(admittance["real"][index], admittance["imag"][index])]
    summed = np.sum([result["density"] for result in results], axis=0)
    expected = vectors["onoise_spectrum"] ** 2
    if not np.allclose(summed, expected, rtol=1e-6, atol=0):
        worst = float(np.max(np.abs(summed / expected - 1)))
        raise StudyError(f"the paths' own densities miss {worst:.2%} of the total output noise; "
                         "a device's contribution was not read")
    return results


def figures(path, corner, raw):
    """The table's figures of one solved path from its raw run values."""
    conductance = raw["conductance"]
    if not conductance > 0:
        raise StudyError(f"conductance {conductance:g} S is not positive")
    temp = corner["temp"]
    result = {"status": "solved", "level": ground(path) + raw["level"], "conductance": conductance,
              "resistance": 1 / conductance, "transfer": raw["transfer"],
              "vin_thermal": referral.thermal_vin(conductance, temp, path.kind)}
    if "density" not in raw:
        return result
    frequency = np.asarray(raw["frequency"])
    density = np.asarray(raw["density"])
    admittance = np.asarray(raw["admittance"])
    if not np.all(density > 0):
        raise StudyError("the kit gives no noise at some frequency")
    # The node's own admittance, measured on the noise grid, turns the kit's
    # voltage density back into a current density whatever sits on the node;
    # cap_error is how far |G + j 2 pi f Cref|^2 alone would be from it.
    thermal = referral.thermal_current(conductance, temp)
    current = density * np.abs(admittance) ** 2
    reference = np.abs(conductance + 2j * math.pi * frequency * CREF) ** 2
    result.update({
        "frequency": frequency.tolist(),
        "density": density.tolist(),
        "admittance_real": admittance.real.tolist(),
        "admittance_imag": admittance.imag.tolist(),
        "ratio": {f"{f:g}": referral.density_at(frequency, current, f) / thermal for f in REPORT_FREQUENCIES},
        "vin_kit": referral.kit_vin(frequency, current, path.kind),
        "cap_error": float(np.max(np.abs(np.abs(admittance) ** 2 / reference - 1))),
    })
    return result


def failure_lines(error):
    lines = [line for line in str(error).splitlines() if line.strip()]
    return lines[1:4] or lines[:1]


def attempt(paths, corner, folder, name, gmin=GMIN, noise=True):
    """One deck of paths at one corner: (True, figures of each path) or (False, the log lines that failed it)."""
    folder = Path(folder) / name
    raw = folder / RAW
    raw.unlink(missing_ok=True)
    try:
        log = spice.run(deck(paths, corner, spice.kit_library(), gmin, noise), folder, name)
        vectors = None
        if noise:
            vectors = (read_raw(raw), [noise_vectors(path, index) for index, path in enumerate(paths)])
        raws = parse(log, len(paths), vectors)
    except (spice.SpiceError, StudyError) as error:
        return False, failure_lines(error)
    results = []
    for path, values in zip(paths, raws):
        try:
            results.append(figures(path, corner, values))
        except (StudyError, referral.ReferralError) as error:
            results.append({"status": "not solved", "log": [str(error)]})
    return True, results


def groups(paths):
    """Indices of the first decks: the hard families on their own, all other paths together."""
    easy = [index for index, path in enumerate(paths) if path.family not in HARD]
    hard = [index for index, path in enumerate(paths) if path.family in HARD]
    return [group for group in (easy, hard) if group]


def solve(paths, corners, runs, gmin=GMIN, noise=True, jobs=JOBS, runner=attempt):
    """Figures of every path at every corner, at most jobs ngspice runs at once.

    A deck that fails is split in two until each failing path stands alone,
    and such a path is entered as not solved with the log lines that failed it.
    Returns the figures by corner name and the count of ngspice runs.
    """
    results = {corner["name"]: [None] * len(paths) for corner in corners}
    count = 0
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        pending = {}

        def submit(corner, indices, name):
            future = pool.submit(runner, [paths[index] for index in indices], corner,
                                 Path(runs) / corner["name"], name, gmin, noise)
            pending[future] = (corner, indices, name)

        for corner in corners:
            for number, indices in enumerate(groups(paths)):
                submit(corner, indices, f"deck{number}")
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                corner, indices, name = pending.pop(future)
                count += 1
                solved, outcome = future.result()
                if solved:
                    for index, result in zip(indices, outcome):
                        results[corner["name"]][index] = result
                elif len(indices) == 1:
                    results[corner["name"]][indices[0]] = {"status": "not solved", "log": outcome}
                else:
                    half = len(indices) // 2
                    submit(corner, indices[:half], f"{name}a")
                    submit(corner, indices[half:], f"{name}b")
    return results, count


def build(out, paths=None, corners=None, jobs=JOBS, runs=None):
    """Run every path at every corner, check gmin on the chosen paths and write the table."""
    paths = candidates() if paths is None else paths
    corners = corner_list.locked() if corners is None else corners
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    runs = Path(runs) if runs else out / "runs"
    start = time.monotonic()

    results, count = solve(paths, corners, runs, jobs=jobs)
    table = {
        "format": FORMAT,
        "command": COMMAND,
        "corners": corners,
        "settings": {"options": OPTIONS.format(gmin=GMIN), "cref": CREF, "dc_frequency": DC_FREQUENCY,
                     "vcm": VCM, "vdd": VDD, "width": WIDTH, "cs": referral.CS, "cin": referral.CIN,
                     "cseries": referral.CSERIES},
        "paths": [],
    }
    for index, path in enumerate(paths):
        entry = asdict(path)
        entry["name"] = path.name
        if path.device == "pfet_01v8":
            entry["well_area"], entry["well_perimeter"] = well_geometry(path.length)
        entry["corners"] = {corner["name"]: results[corner["name"]][index] for corner in corners}
        table["paths"].append(entry)

    table["gmin_check"], extra = gmin_check(table, paths, corners, runs, jobs)
    table["runs"] = count + extra
    table["seconds"] = round(time.monotonic() - start, 1)
    target = out / TABLE
    target.write_text(json.dumps(table, indent=1) + "\n")
    return target


def gmin_paths(table, paths):
    """The paths chosen for the LNA and the drawn cell's geometry, in each kind."""
    names = set()
    for kind in KINDS:
        for level in (None, LEVEL_TOLERANCE):
            best = best_path(table, kind, allowed_only=True, level_tolerance=level)
            if best is not None:
                names.add(best["path"])
    pick = carrying_pick(table)
    if pick["path"] is not None:
        names.add(pick["path"])
    for path in paths:
        if all(getattr(path, key) == value for key, value in DRAWN.items()):
            names.add(path.name)
    return [path for path in paths if path.name in names]


def gmin_check(table, paths, corners, runs, jobs=JOBS):
    """Conductance of the chosen paths at gmin 1e-18 S against 1e-21 S, at the gmin corners."""
    chosen = gmin_paths(table, paths)
    checked = [corner for corner in corners if corner["name"] in GMIN_CORNERS]
    if not chosen or not checked:
        return [], 0
    low, count = solve(chosen, checked, Path(runs) / "gmin", gmin=GMIN_CHECK, noise=False, jobs=jobs)
    entries = []
    for corner in checked:
        for path, result in zip(chosen, low[corner["name"]]):
            entries.append(compare_gmin(path.name, corner["name"], lookup(table, path.name, corner["name"]), result))
    return entries, count


def compare_gmin(name, corner, main, low, tolerance=GMIN_TOLERANCE):
    """One gmin check entry: the conductance at GMIN against the one at GMIN_CHECK."""
    entry = {"path": name, "corner": corner, "gmin": GMIN, "gmin_low": GMIN_CHECK}
    if main["status"] != "solved" or low["status"] != "solved":
        entry.update({"status": "not solved", "log": main.get("log", []) + low.get("log", [])})
        return entry
    change = low["conductance"] / main["conductance"] - 1
    entry.update({"status": "solved", "conductance": main["conductance"], "conductance_low": low["conductance"],
                  "level": main["level"], "level_low": low["level"], "change": change,
                  "transfer": main["transfer"], "transfer_low": low["transfer"],
                  "holds": abs(change) <= tolerance})
    return entry


def read_table(location):
    """The study's table from its folder or file; fails on a missing or garbled file."""
    location = Path(location)
    target = location / TABLE if location.is_dir() else location
    if not target.is_file():
        raise StudyError(f"no pseudo-resistor table at {target}; run `{COMMAND}`")
    try:
        table = json.loads(target.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StudyError(f"{target} is not a valid table: {error}") from None
    if not isinstance(table, dict) or table.get("format") != FORMAT:
        raise StudyError(f"{target} is not a format {FORMAT} pseudo-resistor table")
    try:
        corners = [corner["name"] for corner in table["corners"]]
        for path in table["paths"]:
            for key in ("name", "kind", "device", "length", "depth", "connection", "tie", "bias"):
                path[key]
            for corner in corners:
                result = path["corners"][corner]
                if result["status"] == "solved":
                    for key in ("level", "conductance", "resistance", "vin_thermal", "transfer"):
                        if not math.isfinite(float(result[key])):
                            raise ValueError(key)
                elif result["status"] == "not solved":
                    if not result["log"]:
                        raise ValueError("log")
                else:
                    raise ValueError("status")
        table["gmin_check"]
    except (KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{target} is garbled: missing or bad entry {error}") from None
    return table


def corner_names(table):
    return [corner["name"] for corner in table["corners"]]


def find_path(table, name):
    for path in table["paths"]:
        if path["name"] == name:
            return path
    known = ", ".join(path["name"] for path in table["paths"])
    raise StudyError(f"unknown path {name!r}; the paths are {known}")


def lookup(table, path_name, corner):
    path = find_path(table, path_name)
    if corner not in path["corners"]:
        known = ", ".join(path["corners"])
        raise StudyError(f"unknown corner {corner!r}; the corners are {known}")
    return path["corners"][corner]


def allowed(path):
    """The plan puts no n-well on a proof-mass node or an OTA input."""
    return path["device"] == "nfet_01v8" or path["tie"] == "fixed"


def end_voltage(path):
    return VCM if path["kind"] == "feedback" else VSS


def holds_level(path, tolerance=LEVEL_TOLERANCE):
    """Whether the path keeps its high-impedance node within tolerance of its fixed end at every solved corner."""
    return all(abs(result["level"] - end_voltage(path)) <= tolerance
               for result in path["corners"].values() if result["status"] == "solved")


def holds_transfer(path, minimum=TRANSFER_MINIMUM):
    """Whether the path carries at least the given DC transfer from its end to its node at every solved corner."""
    return all(result["transfer"] >= minimum for result in path["corners"].values() if result["status"] == "solved")


def transfer_corners(path, minimum=TRANSFER_MINIMUM):
    """The solved corners at which the path carries at least the given DC transfer."""
    return [name for name, result in path["corners"].items()
            if result["status"] == "solved" and result["transfer"] >= minimum]


def worst_corner(path):
    """The solved corner of least resistance, and the corners not solved."""
    worst = None
    unsolved = []
    for name, result in path["corners"].items():
        if result["status"] != "solved":
            unsolved.append(name)
        elif worst is None or result["resistance"] < path["corners"][worst]["resistance"]:
            worst = name
    return worst, unsolved


def kept(table, kind, allowed_only, tie, level_tolerance):
    """Paths of one kind that pass the plan's ties, a given tie and the level rule, each if asked."""
    for path in table["paths"]:
        if path["kind"] != kind or (allowed_only and not allowed(path)):
            continue
        if tie is not None and path["tie"] != tie:
            continue
        if level_tolerance is not None and not holds_level(path, level_tolerance):
            continue
        yield path


def best_path(table, kind, allowed_only=True, tie=None, level_tolerance=None, transfer_minimum=None):
    """The path of one kind whose worst-corner resistance is greatest."""
    best = None
    for path in kept(table, kind, allowed_only, tie, level_tolerance):
        if transfer_minimum is not None and not holds_transfer(path, transfer_minimum):
            continue
        corner, unsolved = worst_corner(path)
        if corner is None:
            continue
        resistance = path["corners"][corner]["resistance"]
        if best is None or resistance > best["resistance"]:
            best = {"path": path["name"], "corner": corner, "resistance": resistance, "not_solved": unsolved}
    return best


def carrying_pick(table, level_tolerance=LEVEL_TOLERANCE, minimum=TRANSFER_MINIMUM):
    """The feedback path for the LNA: allowed ties, its level held and DC carried at every solved corner.

    Among those, the greatest worst-corner resistance. When no path carries
    DC at every solved corner, "path" is None and "partial" is the allowed,
    level-holding path that carries it at the most corners, ties going to
    the greater worst-corner resistance.
    """
    best = best_path(table, "feedback", allowed_only=True, level_tolerance=level_tolerance,
                     transfer_minimum=minimum)
    if best is not None:
        return {"path": best["path"], "pick": best, "partial": None}
    partial = None
    for path in table["paths"]:
        if path["kind"] != "feedback" or not allowed(path) or not holds_level(path, level_tolerance):
            continue
        corner, unsolved = worst_corner(path)
        if corner is None:
            continue
        meets = transfer_corners(path, minimum)
        resistance = path["corners"][corner]["resistance"]
        if partial is None or (len(meets), resistance) > (len(partial["meets"]), partial["resistance"]):
            misses = [name for name, result in path["corners"].items()
                      if result["status"] == "solved" and name not in meets]
            partial = {"path": path["name"], "corner": corner, "resistance": resistance, "meets": meets,
                       "misses": misses, "not_solved": unsolved}
    return {"path": None, "pick": None, "partial": partial}


def best_at(table, kind, corner, allowed_only=False, tie=None, level_tolerance=None, transfer_minimum=None):
    """The path of one kind with the greatest resistance at one corner.

    transfer_minimum asks for that DC transfer at this corner only, as a
    gate bias set anew at each corner would give.
    """
    if corner not in corner_names(table):
        raise StudyError(f"unknown corner {corner!r}; the corners are {', '.join(corner_names(table))}")
    best = None
    for path in kept(table, kind, allowed_only, tie, level_tolerance):
        result = path["corners"][corner]
        if result["status"] != "solved":
            continue
        if transfer_minimum is not None and result["transfer"] < transfer_minimum:
            continue
        if best is None or result["resistance"] > best["resistance"]:
            best = {"path": path["name"], "corner": corner, "resistance": result["resistance"]}
    return best


def near_best(table, kind, fraction=0.01, allowed_only=True, level_tolerance=LEVEL_TOLERANCE):
    """Paths of one kind whose worst-corner resistance is within a fraction of the best one's."""
    best = best_path(table, kind, allowed_only, level_tolerance=level_tolerance)
    if best is None:
        return []
    names = []
    for path in table["paths"]:
        if path["kind"] != kind or (allowed_only and not allowed(path)):
            continue
        if level_tolerance is not None and not holds_level(path, level_tolerance):
            continue
        corner, _ = worst_corner(path)
        if corner is not None and path["corners"][corner]["resistance"] >= (1 - fraction) * best["resistance"]:
            names.append(path["name"])
    return names


def holding(table, corner, resistance=HOLD):
    """Names of the paths whose resistance at one corner reaches the given figure."""
    if corner not in corner_names(table):
        raise StudyError(f"unknown corner {corner!r}; the corners are {', '.join(corner_names(table))}")
    return [path["name"] for path in table["paths"]
            if path["corners"][corner]["status"] == "solved"
            and path["corners"][corner]["resistance"] >= resistance]


def not_solved(table):
    return [(path["name"], corner, result["log"]) for path in table["paths"]
            for corner, result in path["corners"].items() if result["status"] != "solved"]
