import argparse
import os
import sys
from pathlib import Path

import numpy as np

# The sign-off runs this script by its path, also in copies of the project,
# so the package comes from this project and not from wherever it was installed.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kisa_gmid import loopgain, spice  # noqa: E402

# Each break as the bench names its vectors: the return side of the series
# source, the forward side, the current into the return side and the current
# into the forward side. A pair is the differential quantity, first minus second.
BREAKS = {
    "loop": {
        "returned": ("v(gp)", "v(gn)"),
        "applied": ("v(ota_gp)", "v(ota_gn)"),
        "return_current": ("i(v_probe_p)", "i(v_probe_n)"),
        "forward_current": ("i(v_forward_p)", "i(v_forward_n)"),
    },
    "cmloop": {
        "returned": ("v(cmc)",),
        "applied": ("v(ota_cmc)",),
        "return_current": ("i(v_probe)",),
        "forward_current": ("i(v_forward)",),
    },
}
OUTPUT = ("v(outp)", "v(outn)")


class PostError(RuntimeError):
    pass


def raw_names(bench):
    return f"{bench}_voltage.raw", f"{bench}_current.raw"


def read_raw(path):
    try:
        return spice.read_raw(path, flags="complex")
    except spice.SpiceError as error:
        raise PostError(str(error)) from None


def quantity(vectors, names, path):
    for name in names:
        if name not in vectors:
            raise PostError(f"{path} has no vector {name}")
    if len(names) == 1:
        return vectors[names[0]]
    return vectors[names[0]] - vectors[names[1]]


def frequency(vectors, path):
    if "frequency" not in vectors:
        raise PostError(f"{path} has no vector frequency")
    return vectors["frequency"]


def figures(bench, folder):
    """The bench's figures from its voltage-injection and current-injection raw files."""
    if bench not in BREAKS:
        raise PostError(f"unknown bench {bench!r}; the benches are {', '.join(BREAKS)}")
    names = BREAKS[bench]
    voltage_path, current_path = (Path(folder) / name for name in raw_names(bench))
    voltage = read_raw(voltage_path)
    current = read_raw(current_path)
    sweep = frequency(voltage, voltage_path)
    if not np.array_equal(sweep, frequency(current, current_path)):
        raise PostError(f"{voltage_path} and {current_path} do not share one frequency sweep")

    applied = quantity(voltage, names["applied"], voltage_path)
    gain = loopgain.middlebrook(quantity(voltage, names["returned"], voltage_path), applied,
                                quantity(current, names["return_current"], current_path),
                                quantity(current, names["forward_current"], current_path))
    try:
        margin, _ = loopgain.phase_margin(sweep, gain)
        result = {"pm_deg": margin}
        if bench == "loop":
            ota = quantity(voltage, OUTPUT, voltage_path) / applied
            result["ota_ugbw_khz"] = loopgain.unity_crossing(sweep, ota, "OTA gain") / 1e3
    except loopgain.LoopGainError as error:
        raise PostError(str(error)) from None
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of a loop bench from its two probe runs.")
    parser.add_argument("bench", choices=sorted(BREAKS), help="the bench whose raw files to read")
    # the sign-off runs this from the project's root with the run's folder in SIGNOFF_DIR
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder of the bench's raw files (SIGNOFF_DIR, else the current folder)")
    args = parser.parse_args(argv)
    try:
        result = figures(args.bench, args.folder)
    except PostError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
