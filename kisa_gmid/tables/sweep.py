import argparse
import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from kisa_gmid import corners as corner_list
from kisa_gmid import spice
from kisa_gmid.layout.mos_array import lone_finger_junctions
from kisa_gmid.tables import table

LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.0, 16.0)
VGS_STEP = 0.02
VGS_POINTS = 91
VDS = (0.05, 0.1, 0.2, 0.4, 0.9, 1.5)
VSB = (0.0, 0.25, 0.5)
FREQUENCIES = (2.0, 20.0, 200.0)

# one finger of the input pair, drawn with the outer diffusion of mos_array
# on both sides, as a lone laid-out finger has it
WIDTH = 4.5

# op, AC and noise tolerances of the plan's simulation settings
OPTIONS = "abstol=1e-17 gmin=1e-18 reltol=1e-4"

# ngspice instance parameters, in the order that each value line prints them.
# BSIM4 reports cgg, cgs, cgd and cdd without the overlap capacitances, which
# the instance gives apart as cgso, cgdo and cgbo, bias-dependent under capmod 2.
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat",
              "cgso", "cgdo", "cgbo", "capbd")
NOISE = {"thermal": "id", "flicker": "1overf"}


class SweepError(RuntimeError):
    pass


def grid():
    return {
        "lengths": np.array(LENGTHS),
        "vgs": np.round(np.arange(VGS_POINTS) * VGS_STEP, 6),
        "vds": np.array(VDS),
        "vsb": np.array(VSB),
        "frequencies": np.array(FREQUENCIES),
    }


def instance(device, index):
    return f"m.x{index}.msky130_fd_pr__{device}"


def deck(device, corner, library, points=None, options=OPTIONS):
    """ngspice deck that sweeps every length of the grid side by side.

    All devices share their terminals, so one operating point serves all
    lengths; the noise of each is read from its own contribution. The drain
    current flows through vd, and hout turns it into a voltage at one volt
    per ampere, so each noise density reads in A/rtHz.
    """
    sweep = grid()
    sign = 1 if device == "nfet_01v8" else -1
    count = VGS_POINTS if points is None else points
    geometry = " ".join(f"{key}={value}" for key, value in lone_finger_junctions(WIDTH).items())
    lines = [
        f"gm/ID table of {device} at {corner['name']}",
        f".lib {library} {corner['process']}",
        f".temp {corner['temp']:g}",
        f".option {options}",
        "vd d 0 dc 0",
        "vg g 0 dc 0 ac 1",
        "vb b 0 dc 0",
        "hout out 0 vd 1",
    ]
    for index, length in enumerate(LENGTHS):
        lines.append(f"x{index} d g 0 b sky130_fd_pr__{device} w={WIDTH} l={length} {geometry}")

    lines += [".control", "set num_threads=1"]
    frequencies = sweep["frequencies"]
    decade = 10 ** (math.log10(frequencies[-1] / frequencies[0]) / (len(frequencies) - 1))
    if abs(decade - 10) > 1e-9:
        raise SweepError("the noise frequencies must be one decade apart")
    noise = f"noise v(out) vg dec 1 {frequencies[0]:g} {frequencies[-1]:g} 1"
    for body_index, vsb in enumerate(VSB):
        lines.append(f"alter vb dc = {-sign * vsb:g}")
        for drain_index, vds in enumerate(VDS):
            lines += [
                f"alter vd dc = {sign * vds:g}",
                "let k = 0",
                f"while k < {count}",
                f"let vgs = {sign * VGS_STEP:g} * k",
                "alter vg dc = $&vgs",
                noise,
                "setplot previous",
                f"echo point {body_index} {drain_index} $&k $curplot",
            ]
            for index in range(len(LENGTHS)):
                name = instance(device, index)
                values = [f"$&@{name}[{parameter}]" for parameter in PARAMETERS]
                for source in NOISE.values():
                    lines.append(f'let n{index}_{source} = "onoise.{name}.{source}"')
                    values.append(f"$&n{index}_{source}")
                lines.append(f"echo value {body_index} {drain_index} $&k {index} " + " ".join(values))
            lines += ["setplot const", "destroy all", "let k = k + 1", "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log, device, points=None):
    """Arrays of one run's log, shaped (length, vsb, vds, vgs).

    Every point must have run its noise analysis, and every value line must
    be whole, once, and finite; anything else fails.
    """
    count = VGS_POINTS if points is None else points
    shape = (len(LENGTHS), len(VSB), len(VDS), count)
    values = {name: np.full(shape, np.nan) for name in PARAMETERS}
    for kind in NOISE:
        values[kind] = np.full(shape + (len(FREQUENCIES),), np.nan)
    seen_points = set()
    seen_values = set()
    width = len(PARAMETERS) + len(NOISE) * len(FREQUENCIES)
    for number, line in enumerate(log.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("point", "value"):
            continue
        try:
            indices = tuple(int(float(word)) for word in words[1:4])
        except ValueError:
            raise SweepError(f"log line {number} has no point indices: {line!r}") from None
        body, drain, step = indices
        if not (0 <= body < len(VSB) and 0 <= drain < len(VDS) and 0 <= step < count):
            raise SweepError(f"log line {number} names a point outside the grid: {line!r}")
        if words[0] == "point":
            if len(words) != 5 or not words[4].startswith("noise"):
                raise SweepError(f"the noise analysis at vsb={VSB[body]}, vds={VDS[drain]}, "
                                 f"vgs={step * VGS_STEP:.2f} did not run (log line {number})")
            seen_points.add(indices)
            continue
        if indices not in seen_points:
            raise SweepError(f"log line {number} has values before its point ran: {line!r}")
        try:
            length = int(words[4])
        except (IndexError, ValueError):
            raise SweepError(f"log line {number} has no length index: {line!r}") from None
        if not 0 <= length < len(LENGTHS) or len(words) != 5 + width:
            raise SweepError(f"log line {number} is not a whole value line: {line!r}")
        key = (length,) + indices
        if key in seen_values:
            raise SweepError(f"log line {number} repeats a point: {line!r}")
        seen_values.add(key)
        try:
            numbers = [spice.number(word) for word in words[5:]]
        except spice.SpiceError as error:
            raise SweepError(f"log line {number}: {error}") from None
        where = (length, body, drain, step)
        for name, value in zip(PARAMETERS, numbers):
            values[name][where] = value
        rest = numbers[len(PARAMETERS):]
        for offset, kind in enumerate(NOISE):
            amplitude = np.array(rest[offset * len(FREQUENCIES):(offset + 1) * len(FREQUENCIES)])
            values[kind][where] = amplitude ** 2
    missing = math.prod(shape) - len(seen_values)
    if missing:
        raise SweepError(f"{missing} of {math.prod(shape)} points of {device} are missing from the log")
    return values


def to_table(raw, device, corner, points=None):
    """Magnitudes in the sense of the device, so that pfet and nfet read alike."""
    sweep = grid()
    if points is not None:
        sweep["vgs"] = sweep["vgs"][:points]
    quantities = {
        "id": np.abs(raw["id"]),
        "gm": np.abs(raw["gm"]),
        "gds": np.abs(raw["gds"]),
        "gmb": np.abs(raw["gmbs"]),
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": -raw["cgs"] + raw["cgso"],
        "cgd": -raw["cgd"] + raw["cgdo"],
        "cdd": raw["cdd"] + raw["cgdo"] + raw["capbd"],
        "vth": np.abs(raw["vth"]),
        "vdsat": np.abs(raw["vdsat"]),
    }
    for index, frequency in enumerate(sweep["frequencies"]):
        for kind in NOISE:
            quantities[f"{kind}_{frequency:g}hz"] = raw[kind][..., index]
    meta = {"device": device, "corner": corner["name"], "process": corner["process"],
            "temp": corner["temp"], "width": WIDTH, **lone_finger_junctions(WIDTH)}
    return table.Table(meta, sweep, quantities)


def sweep_one(device, corner, folder, points=None, options=OPTIONS):
    library = spice.kit_library()
    name = f"{device}_{corner['name']}"
    log = spice.run(deck(device, corner, library, points, options), Path(folder) / name, name)
    return to_table(parse(log, device, points), device, corner, points)


def build(out, jobs=None, devices=table.DEVICES, corners=None, points=None, runs=None, options=OPTIONS):
    """Sweep every device at every corner, one ngspice run per worker."""
    corners = corner_list.table_corners() if corners is None else corners
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    runs = Path(runs) if runs else out / "runs"
    jobs = jobs or len(os.sched_getaffinity(0))
    work = [(device, corner) for corner in corners for device in devices]
    start = time.monotonic()
    written = []
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sweep_one, device, corner, runs, points, options): (device, corner)
                   for device, corner in work}
        for done, future in enumerate(as_completed(futures), 1):
            device, corner = futures[future]
            try:
                result = future.result()
            except (spice.SpiceError, SweepError) as error:
                for other in futures:
                    other.cancel()
                raise SweepError(f"{device} at {corner['name']}: {error}") from None
            path = table.save(result, out)
            written.append(path)
            print(f"tables: {done}/{len(work)} {path.name} after {time.monotonic() - start:.0f} s",
                  flush=True)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="kisa-gmid tables",
        description="Sweep nfet_01v8 and pfet_01v8 at every corner into gm/ID tables, then plot them.")
    parser.add_argument("--out", default="build/tables", help="folder for the tables")
    parser.add_argument("--plots", default="build/plots", help="folder for the PNG plots")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: all cores)")
    parser.add_argument("--no-plots", action="store_true", help="build the tables only")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        build(args.out, jobs=args.jobs)
        if not args.no_plots:
            from kisa_gmid.tables import plots
            for path in plots.write(args.out, args.plots):
                print(f"tables: plot {path}")
    except (SweepError, table.TableError, corner_list.CornerError, spice.SpiceError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: built in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
