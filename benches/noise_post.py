import argparse
import os
import math
import sys
from pathlib import Path

import numpy as np

# The sign-off runs this script by its path, also in copies of the project,
# so the package comes from this project and not from wherever it was installed.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kisa_gmid import spice  # noqa: E402

WIDE = "noise_wide.raw"
BAND = "noise_band.raw"
DEVICES = "onoise.m.xlna."
FLICKER = "1overf"
# channel thermal noise and the thermal noise of the kit's series and body
# resistances; the gate-current shot noise (igs, igd, igb) is zero in the kit
THERMAL = ("id", "rd", "rs", "rg", "rbpb", "rbpd", "rbps", "rbdb", "rbsb")
GROUPS = (
    ("pair", ("onoise.m.xlna.xota.xpair.",)),
    ("sinks", ("onoise.m.xlna.xota.xsf", "onoise.m.xlna.xota.xsc", "onoise.m.xlna.xota.xsv")),
    ("CM servo", ("onoise.m.xlna.xota.xst", "onoise.m.xlna.xota.xms", "onoise.m.xlna.xota.xsd",
                  "onoise.m.xlna.xota.xsm")),
    ("cascodes", ("onoise.m.xlna.xota.xmnc", "onoise.m.xlna.xota.xmpc")),
    ("sources", ("onoise.m.xlna.xota.xps", "onoise.m.xlna.xota.xtail.")),
    ("pseudo-resistors, kit", ("onoise.m.xlna.xfb.", "onoise.m.xlna.xin.", "onoise.m.xlna.xcmfb.xsense.")),
    ("other devices", ("onoise.m.xlna.",)),
    ("junction injectors", ("onoise_r.x_source_", "onoise_r.x_drain_")),
    ("channel injectors", ("onoise_r.x_channel_",)),
    ("well injectors", ("onoise_r.x_well_noise_",)),
    ("well diodes, kit", ("onoise_d.x_well_",)),
    ("replicas", ("onoise.m.x_replica_",)),
)


class PostError(RuntimeError):
    pass


def read_raw(path):
    try:
        return spice.read_raw(path)
    except spice.SpiceError as error:
        raise PostError(str(error)) from None


def vector(vectors, name):
    if name not in vectors:
        raise PostError(f"the noise plot has no vector {name}")
    return vectors[name]


def device_names(vectors, prefix=DEVICES):
    """The MOS devices under a prefix, each named by its total noise vector."""
    names = sorted(name for name in vectors
                   if name.startswith(prefix) and name.split(".")[-1].startswith(("msky130_fd_pr__",)))
    if not names:
        raise PostError(f"the noise plot has no MOS device under {prefix}")
    return names


# The pseudo-resistor elements are left out of the corner: their noise is
# the injectors', and the kit's own share of it would count as thermal.
PSEUDO_RESISTORS = dict(GROUPS)["pseudo-resistors, kit"]


def flicker_and_thermal(vectors):
    """Summed flicker and thermal output power densities of the amplifier's MOS devices."""
    flicker = 0
    thermal = 0
    for device in device_names(vectors):
        if device.startswith(PSEUDO_RESISTORS):
            continue
        flicker = flicker + vector(vectors, f"{device}.{FLICKER}") ** 2
        thermal = thermal + sum(vector(vectors, f"{device}.{part}") ** 2 for part in THERMAL)
    return flicker, thermal


def corner(frequency, flicker, thermal):
    """The highest frequency at which flicker falls through thermal, log-log between points.

    Both are output densities of the same devices at the same frequency, so
    their ratio is the same referred to VIN.
    """
    frequency, flicker, thermal = (np.asarray(values, dtype=float) for values in (frequency, flicker, thermal))
    if not (len(frequency) == len(flicker) == len(thermal)) or len(frequency) < 2:
        raise PostError("the frequency, flicker and thermal vectors must have one length of two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise PostError("the frequencies must be positive and rising")
    if np.any(flicker <= 0) or np.any(thermal <= 0):
        raise PostError("the flicker and thermal densities must be positive")
    ratio = np.log(flicker / thermal)
    crossings = [index for index in range(1, len(ratio)) if ratio[index - 1] >= 0 > ratio[index]]
    if not crossings:
        where = "below" if ratio[0] < 0 else "above"
        raise PostError(f"flicker stays {where} thermal from {frequency[0]:g} Hz to {frequency[-1]:g} Hz; "
                        "the corner lies outside the sweep")
    index = crossings[-1]
    low, high = math.log(frequency[index - 1]), math.log(frequency[index])
    share = ratio[index - 1] / (ratio[index - 1] - ratio[index])
    return math.exp(low + share * (high - low))


def integrate(frequency, density):
    """Integral of a power density, taken as a power law between points as ngspice does."""
    total = 0.0
    for index in range(1, len(frequency)):
        f1, f2 = frequency[index - 1], frequency[index]
        s1, s2 = density[index - 1], density[index]
        if s1 <= 0 or s2 <= 0:
            total += (s1 + s2) / 2 * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-10:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def device_totals(vectors):
    """Names of the per-device total noise vectors, without their parts."""
    names = {name for name in vectors if name.startswith(("onoise.", "onoise_"))} - {"onoise_spectrum"}
    totals = []
    for name in names:
        cuts = [position for position, character in enumerate(name) if character in "._"]
        if not any(name[:position] in names for position in cuts):
            totals.append(name)
    return sorted(totals)


def breakdown(vectors):
    """Noise of each group in uVrms referred to VIN over the band of the plot, and the plot's total."""
    frequency = vector(vectors, "frequency")
    gain = (vector(vectors, "onoise_spectrum") / vector(vectors, "inoise_spectrum")) ** 2
    powers = {label: np.zeros_like(frequency) for label, _ in GROUPS}
    for name in device_totals(vectors):
        label = next((label for label, prefixes in GROUPS if name.startswith(prefixes)), None)
        if label is None:
            raise PostError(f"noise vector {name} belongs to no group")
        powers[label] = powers[label] + vectors[name] ** 2
    summed = sum(powers.values())
    expected = vector(vectors, "onoise_spectrum") ** 2
    if not np.allclose(summed, expected, rtol=1e-6, atol=0):
        worst = float(np.max(np.abs(summed / expected - 1)))
        raise PostError(f"the groups miss {worst:.2%} of the output noise")
    result = {label: math.sqrt(integrate(frequency, power / gain)) * 1e6 for label, power in powers.items()}
    result["total"] = math.sqrt(integrate(frequency, vector(vectors, "inoise_spectrum") ** 2)) * 1e6
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Flicker corner of the LNA from the noise bench's raw file.")
    # the sign-off runs this from the project's root with the run's folder in SIGNOFF_DIR
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("raw", nargs="?", default=os.path.join(folder, WIDE),
                        help=f"ASCII raw file of the wide noise run ({WIDE})")
    parser.add_argument("--breakdown", metavar="RAW",
                        help=f"also print the noise of each device group from the band run ({BAND})")
    args = parser.parse_args(argv)
    try:
        vectors = read_raw(args.raw)
        flicker, thermal = flicker_and_thermal(vectors)
        value = corner(vector(vectors, "frequency"), flicker, thermal)
        groups = breakdown(read_raw(args.breakdown)) if args.breakdown else {}
    except PostError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1
    print(f"flicker_corner_hz = {value:.6g}")
    for label, microvolts in groups.items():
        print(f"group {label.replace(' ', '_').replace(',', '')} {microvolts:.4g} uVrms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
