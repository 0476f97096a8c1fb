import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kisa_gmid import corners, sizes, spice  # noqa: E402
from kisa_gmid.bridge import Bridge, source_capacitance  # noqa: E402

DR = ROOT / "benches" / "dr.py"
THD = ROOT / "benches" / "thd.sp"
POST = ROOT / "benches" / "thd_post.py"
NETLIST = ROOT / "build" / "netlist" / "lna.spice"
SIZES = ROOT / "design" / "lna.sizes.json"
STARTS = ("steady", "quiescent")
FIGURES = ("vin_coarse_mvrms", "vn_uvrms", "vin_max_mvrms", "vout_max_vpp", "dr_db")
UNITS = re.compile(r" MF=(\d+) m=(\d+)$")
MEASURED = ".param output_peak=0.4 feedback_capacitance=50f "


class StudyError(RuntimeError):
    pass


def with_units(text, cf_units, cin_units):
    """The netlist with Cf and Cin of the cap array at these numbers of MIM units, MF and m alike."""
    for prefix, units in (("XCf_", cf_units), ("XCin_", cin_units)):
        lines = [line for line in text.splitlines() if line.startswith(prefix)]
        if len(lines) != 2 or not all(UNITS.search(line) for line in lines):
            raise StudyError(f"the netlist has {len(lines)} lines '{prefix}... MF=.. m=..', not two")
        for line in lines:
            text = text.replace(line + "\n", UNITS.sub(f" MF={units} m={units}", line) + "\n")
    return text


def parse(job):
    """cf:cin:corner:start:passes:steps, with steps 'deck' for the staircase deck's own, or
    thd:cf:cin:corner:output_peak."""
    words = job.split(":")
    if words[0] == "thd":
        if len(words) != 5 or not (words[1].isdigit() and words[2].isdigit()):
            raise StudyError(f"a thd job is thd:cf:cin:corner:output_peak, not {job!r}")
        corners.find(words[3], corners.locked())
        if not (int(words[1]) >= 1 and int(words[2]) >= 1 and 0 < float(words[4]) < 1.8):
            raise StudyError(f"units of {job!r} must be 1 or more and its output peak within the supply")
        return "thd", int(words[1]), int(words[2]), words[3], float(words[4])
    if len(words) != 6:
        raise StudyError(f"a job is cf:cin:corner:start:passes:steps, not {job!r}")
    cf_units, cin_units, corner, start, passes, steps = words
    corners.find(corner, corners.locked())
    if start not in STARTS:
        raise StudyError(f"a start is {' or '.join(STARTS)}, not {start!r}")
    if not (cf_units.isdigit() and cin_units.isdigit() and passes.isdigit() and (steps.isdigit() or steps == "deck")):
        raise StudyError(f"units, passes and steps of {job!r} must be whole numbers")
    if min(int(cf_units), int(cin_units), int(passes)) < 1:
        raise StudyError(f"units and passes of {job!r} must be 1 or more")
    return int(cf_units), int(cin_units), corner, start, int(passes), steps


def gain_by_hand(cf_units, cin_units):
    """VIN to the differential output, Cs Cin / (Cs + Cin) / Cf."""
    unit = sizes.load(SIZES)["cap_array"]["unit_ff"] * 1e-15
    cs = source_capacitance(Bridge())
    cin = cin_units * unit
    return cs * cin / (cs + cin) / (cf_units * unit)


def thd_deck(netlist, corner, cf_units, output_peak):
    """benches/thd.sp at the output peak and Cf, with the kit at the corner and the netlist, as
    tests/test_benches.py runs a bench."""
    text = THD.read_text()
    libraries = [line for line in text.splitlines() if line.startswith(".lib ")]
    if len(libraries) != 1 or text.count(MEASURED) != 1:
        raise StudyError(f"{THD} needs one .lib line and one line starting '{MEASURED}'")
    unit = sizes.load(SIZES)["cap_array"]["unit_ff"]
    text = text.replace(MEASURED, f".param output_peak={output_peak:g} feedback_capacitance={cf_units * unit:g}f ")
    setting = corners.find(corner, corners.locked())
    return text.replace(libraries[0], f".lib {spice.kit_library()} {setting['process']}\n"
                                      f".temp {setting['temp']:g}\n.include {netlist}")


def run_thd(job, out):
    _, cf_units, cin_units, corner, output_peak = parse(job)
    name = f"thd_cf{cf_units}_cin{cin_units}_{corner}_{output_peak:g}"
    folder = out / name
    netlist = out / "netlists" / f"cf{cf_units}_cin{cin_units}.spice"
    begun = time.monotonic()
    try:
        spice.run(thd_deck(netlist, corner, cf_units, output_peak), folder, "thd")
    except spice.SpiceError as error:
        return f"{name} wall_s {time.monotonic() - begun:.1f} failed: {error}"
    wall = time.monotonic() - begun
    post = subprocess.run([sys.executable, str(POST), str(folder / "thd.raw"), str(folder / "thd_state.raw")],
                          capture_output=True, text=True)
    lines = [f"{name} wall_s {wall:.1f} post exit {post.returncode}"]
    lines += [f"{name} {line}" for line in (post.stdout + post.stderr).splitlines() if line.strip()]
    return "\n".join(lines)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            found[name] = float(value)
    return found


def run(job, out):
    if job.startswith("thd:"):
        return run_thd(job, out)
    cf_units, cin_units, corner, start, passes, steps = parse(job)
    name = f"cf{cf_units}_cin{cin_units}_{corner}_{start}_{passes}_{steps}"
    netlist = out / "netlists" / f"cf{cf_units}_cin{cin_units}.spice"
    command = [sys.executable, str(DR), "--corner", corner, "--folder", str(out / name), "--netlist", str(netlist),
               "--start", start, "--passes", str(passes)]
    if steps != "deck":
        command += ["--coarse-steps", steps]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}

    begun = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    wall = time.monotonic() - begun
    (out / f"{name}.out").write_text(result.stdout + result.stderr)

    lines = [f"{name} wall_s {wall:.1f} exit {result.returncode}"]
    lines += [f"{name} {line}" for line in result.stdout.splitlines()
              if re.match(r"pass \d+ vin_steady_mvrms ", line) or line.partition(" = ")[0] in FIGURES]
    lines += [f"{name} {line}" for line in result.stderr.splitlines() if line.strip()]
    found = figures(result.stdout)
    if "vin_max_mvrms" in found and "vout_max_vpp" in found:
        gain = found["vout_max_vpp"] / 2 / (found["vin_max_mvrms"] * 1e-3 * math.sqrt(2))
        lines.append(f"{name} gain_at_one_percent {gain:.4g} gain_by_hand {gain_by_hand(cf_units, cin_units):.4g}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The dr bench in its long form and on copies of the netlist with "
                                                 "other Cf and Cin, two runs at once.")
    parser.add_argument("jobs", nargs="+", help="cf:cin:corner:start:passes:steps, Cf and Cin in MIM units, "
                                                "steps 'deck' for the staircase deck's own, or "
                                                "thd:cf:cin:corner:output_peak for the thd bench")
    parser.add_argument("--out", required=True, type=Path, help="folder for the netlist copies and the runs")
    args = parser.parse_args(argv)
    out = args.out.resolve()
    try:
        jobs = [parse(job) for job in args.jobs]
        text = NETLIST.read_text()
        caps = sizes.load(SIZES)["cap_array"]
        if with_units(text, caps["cf_units"], caps["cin_units"]) != text:
            raise StudyError(f"{NETLIST} does not hold the Cf and Cin of {SIZES}")
        (out / "netlists").mkdir(parents=True, exist_ok=True)
        for cf_units, cin_units in sorted({job[1:3] if job[0] == "thd" else job[:2] for job in jobs}):
            copy = with_units(text, cf_units, cin_units)
            (out / "netlists" / f"cf{cf_units}_cin{cin_units}.spice").write_text(copy)
    except (StudyError, corners.CornerError, OSError, ValueError) as error:
        print(f"dr_range: {error}", file=sys.stderr)
        return 1

    commit = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h", "--", str(SIZES)],
                            capture_output=True, text=True).stdout.strip()
    print(f"netlist {NETLIST} md5 {hashlib.md5(text.encode()).hexdigest()} sizes commit {commit or 'unknown'}",
          flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        for report in pool.map(lambda job: run(job, out), args.jobs):
            print(report, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
