import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kisa_gmid import corners, spice  # noqa: E402

SHORT = ROOT / "benches" / "thd.sp"
LONG = ROOT / "benches" / "thd_long.sp"
POST = ROOT / "benches" / "thd_post.py"
NETLIST = ROOT / "build" / "netlist" / "lna.spice"
LONG_PARAMETERS = ".param settle_time=0.5 checkpoints=10"
MEASURED = ".param output_peak=0.4 feedback_capacitance=50f periods=2 points_per_period=500"


def at_corner(text, corner):
    """The deck with the kit at the corner and the netlist included, as tests/test_benches.py runs a bench."""
    libraries = [line for line in text.splitlines() if line.startswith(".lib ")]
    if len(libraries) != 1:
        raise spice.SpiceError(f"a bench needs one .lib line, not {len(libraries)}")
    if not NETLIST.is_file():
        raise spice.SpiceError(f"no LNA netlist at {NETLIST}")
    return text.replace(libraries[0], f".lib {spice.kit_library()} {corner['process']}\n.temp {corner['temp']:g}"
                        f"\n.include {NETLIST}")


def deck(job):
    """benches/thd.sp for 'short:corner', with 'short:corner:points' its measured run at that many
    points per period, and benches/thd_long.sp for 'long:corner:seconds:checkpoints'."""
    words = job.split(":")
    corner = corners.find(words[1], corners.locked())
    if words[0] == "short" and len(words) in (2, 3):
        text = SHORT.read_text()
        if len(words) == 3:
            if text.count(MEASURED) != 1:
                raise spice.SpiceError(f"{SHORT} has no line '{MEASURED}'")
            measured = MEASURED.replace("points_per_period=500", f"points_per_period={int(words[2])}")
            text = text.replace(MEASURED, measured)
        return at_corner(text, corner)
    if words[0] == "long" and len(words) == 4:
        text = LONG.read_text()
        if text.count(LONG_PARAMETERS) != 1:
            raise spice.SpiceError(f"{LONG} has no line '{LONG_PARAMETERS}'")
        seconds, checkpoints = float(words[2]), int(words[3])
        text = text.replace(LONG_PARAMETERS, f".param settle_time={seconds:g} checkpoints={checkpoints}")
        return at_corner(text, corner)
    raise spice.SpiceError(f"a job is short:corner[:points] or long:corner:seconds:checkpoints, not {job!r}")


def run(job, out):
    name = job.replace(":", "_")
    folder = out / name
    start = time.monotonic()
    log = spice.run(deck(job), folder, name)
    wall = time.monotonic() - start
    post = subprocess.run([sys.executable, str(POST), str(folder / "thd.raw"), str(folder / "thd_state.raw")],
                          capture_output=True, text=True)
    lines = [f"{name} wall_s {wall:.1f}"]
    lines += [f"{name} {line}" for line in log.splitlines()
              if re.match(r"thd (long|steady) ", line) or line.startswith("Transient timepoints")]
    if post.returncode != 0:
        lines.append(f"{name} post failed: {post.stderr.strip()}")
    lines += [f"{name} {line}" for line in post.stdout.splitlines()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Short and long THD benches at the locked corners, two at once.")
    parser.add_argument("jobs", nargs="+", help="short:corner[:points] or long:corner:seconds:checkpoints")
    parser.add_argument("--out", required=True, type=Path, help="folder for the runs")
    args = parser.parse_args(argv)
    for job in args.jobs:
        deck(job)
    with ThreadPoolExecutor(max_workers=2) as pool:
        for report in pool.map(lambda job: run(job, args.out), args.jobs):
            print(report, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
