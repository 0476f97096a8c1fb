import argparse
import os
import sys
from pathlib import Path

import numpy as np

# The sign-off runs this script by its path, also in copies of the project,
# so the package comes from this project and not from wherever it was installed.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kisa_gmid import spice  # noqa: E402

RAW = "powerup.raw"
# The sizing report's smallest headroom margin is 33 mV (the NMOS cascode at
# the low output peak at ss_hot), and the op bench puts the output common
# mode at most 3.0 mV from VCM at rest: a 20 mV band stays inside that
# margin and well wide of the resting offset.
BAND_V = 0.020
# A waveform that enters the band late in the run cannot show that it stays
# there; the settling must leave at least this share of the run in the band.
HOLD = 0.5
POINTS_S = (1e-3, 10e-3, 100e-3)
PROBES = (("vdd", "v(vdd)"), ("vcm", "v(xlna.vcm)"), ("vbp", "v(xlna.vbp)"), ("vbnc", "v(xlna.vbnc)"),
          ("vbpc", "v(xlna.vbpc)"), ("cmc", "v(xlna.cmc)"), ("vpr", "v(xlna.vpr)"), ("outp", "v(outp)"),
          ("outn", "v(outn)"))


class PostError(RuntimeError):
    pass


def read_raw(path):
    try:
        return spice.read_raw(path)
    except spice.SpiceError as error:
        raise PostError(str(error)) from None


def vector(vectors, name):
    if name not in vectors:
        raise PostError(f"the transient plot has no vector {name}")
    return np.asarray(vectors[name], dtype=float)


def checked_time(vectors):
    """The time vector, after checking that the run reached the end that the deck planned."""
    time = vector(vectors, "time")
    planned = vector(vectors, "planned_stop")
    if len(time) < 2:
        raise PostError(f"the transient plot holds {len(time)} points")
    if np.any(np.diff(time) <= 0):
        raise PostError("the time points must rise")
    if np.any(planned != planned[0]) or planned[0] <= 0:
        raise PostError("planned_stop must be one positive time")
    if time[-1] < planned[0] * (1 - 1e-9):
        raise PostError(f"the transient stopped at {time[-1]:g} s, short of its {planned[0]:g} s")
    return time


def last_entry(time, values, reference, band=BAND_V):
    """The time after which values stay within band of reference, linear between points.

    Fails when the last point lies outside the band.
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if len(time) != len(values) or len(time) < 2:
        raise PostError("the time and the waveform must have one length of two points or more")
    low, high = reference - band, reference + band
    outside = (values < low) | (values > high)
    if outside[-1]:
        raise PostError(f"the waveform ends {(values[-1] - reference) * 1e3:+.2f} mV from {reference:.4f} V, "
                        f"outside the {band * 1e3:g} mV band")
    if not outside.any():
        return time[0]
    index = int(np.nonzero(outside)[0][-1])
    edge = high if values[index] > high else low
    share = (edge - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def held(settle, time, what):
    if settle > time[0] + HOLD * (time[-1] - time[0]):
        raise PostError(f"{what} enters the band only at {settle:g} s of a {time[-1]:g} s run, "
                        f"too late to show that it stays")
    return settle


def figures(vectors):
    time = checked_time(vectors)
    vcm = vector(vectors, "v(xlna.vcm)")
    output = (vector(vectors, "v(outp)") + vector(vectors, "v(outn)")) / 2
    vcm_final = vcm[-1]
    settle = held(last_entry(time, output, vcm_final), time, "the output common mode")
    vcm_settle = held(last_entry(time, vcm, vcm_final), time, "VCM")
    inputs = (vector(vectors, "v(xlna.gp)") + vector(vectors, "v(xlna.gn)")) / 2
    return {"settle_ms": settle * 1e3, "vcm_final_v": vcm_final, "vout_cm_final_v": output[-1],
            "vcm_settle_ms": vcm_settle * 1e3, "input_cm_final_v": inputs[-1],
            "vpr_final_v": vector(vectors, "v(xlna.vpr)")[-1]}


def points(vectors):
    """Probe voltages and the supply current at the fixed times and at the end of the run."""
    time = checked_time(vectors)
    rows = []
    for moment in (*(moment for moment in POINTS_S if moment < time[-1]), time[-1]):
        row = {name: float(np.interp(moment, time, vector(vectors, probe))) for name, probe in PROBES}
        row["supply_na"] = -float(np.interp(moment, time, vector(vectors, "i(v_supply)"))) * 1e9
        rows.append((moment, row))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Settling of the LNA's output common mode from the power-up bench.")
    # the sign-off runs this from the project's root with the run's folder in SIGNOFF_DIR
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("raw", nargs="?", default=os.path.join(folder, RAW),
                        help=f"ASCII raw file of the power-up transient ({RAW})")
    args = parser.parse_args(argv)
    try:
        vectors = read_raw(args.raw)
        values = figures(vectors)
        rows = points(vectors)
    except PostError as error:
        print(f"powerup_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for moment, row in rows:
        print(f"point {moment:g} s " + " ".join(f"{name} {value:.4f}" for name, value in row.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
