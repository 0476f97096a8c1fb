import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# The sign-off runs this script by its path, also in copies of the project,
# so the package comes from this project and not from wherever it was installed.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kisa_gmid import spice  # noqa: E402

GAIN = "ac_gain.raw"
# half power: a single high-pass pole gives exactly 1/(2 pi R C) here
EDGE = 1 / math.sqrt(2)


class PostError(RuntimeError):
    pass


def read_raw(path):
    try:
        return spice.read_raw(path)
    except spice.SpiceError as error:
        raise PostError(str(error)) from None


def vector(vectors, name):
    if name not in vectors:
        raise PostError(f"the gain plot has no vector {name}")
    return vectors[name]


def passband(frequency, gain):
    """Index of the greatest gain of the sweep, which must lie inside it."""
    frequency, gain = (np.asarray(values, dtype=float) for values in (frequency, gain))
    if len(frequency) != len(gain) or len(frequency) < 3:
        raise PostError("the frequency and gain vectors must have one length of three points or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise PostError("the frequencies must be positive and rising")
    if np.any(gain <= 0):
        raise PostError("the gain must be positive at every frequency")
    index = int(np.argmax(gain))
    if index == 0:
        raise PostError(f"the gain is greatest at the lowest frequency, {frequency[0]:g} Hz; "
                        "the passband lies below the sweep")
    if index == len(gain) - 1:
        raise PostError(f"the gain is greatest at the highest frequency, {frequency[-1]:g} Hz; "
                        "the passband lies above the sweep")
    return index


def high_pass_corner(frequency, gain):
    """The highest frequency below the passband where the gain rises through 1/sqrt(2) of its greatest value.

    The two points around the crossing are joined as a straight line on
    log-log axes, as a pole's skirt is.
    """
    frequency, gain = (np.asarray(values, dtype=float) for values in (frequency, gain))
    top = passband(frequency, gain)
    edge = gain[top] * EDGE
    below = [index for index in range(top) if gain[index] < edge]
    if not below:
        raise PostError(f"the gain at {frequency[0]:g} Hz is within 3 dB of its greatest value; "
                        "the high-pass corner lies below the sweep")
    index = below[-1]
    low, high = math.log(frequency[index]), math.log(frequency[index + 1])
    share = math.log(edge / gain[index]) / math.log(gain[index + 1] / gain[index])
    return math.exp(low + share * (high - low))


def main(argv=None):
    parser = argparse.ArgumentParser(description="High-pass corner of the LNA from the ac bench's raw file.")
    # the sign-off runs this from the project's root with the run's folder in SIGNOFF_DIR
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("raw", nargs="?", default=os.path.join(folder, GAIN),
                        help=f"ASCII raw file of the differential gain from VIN ({GAIN})")
    args = parser.parse_args(argv)
    try:
        vectors = read_raw(args.raw)
        frequency = vector(vectors, "frequency")
        gain = vector(vectors, "gain")
        corner = high_pass_corner(frequency, gain)
        top = passband(frequency, gain)
    except PostError as error:
        print(f"ac_post: {error}", file=sys.stderr)
        return 1
    print(f"hp_corner_hz = {corner:.6g}")
    print(f"passband_gain = {gain[top]:.6g}")
    print(f"passband_hz = {frequency[top]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
