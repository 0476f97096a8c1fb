import math

import numpy as np
from scipy.constants import Boltzmann, zero_Celsius

# bridge and input capacitors of the plan, per side
CS = 0.5e-12
CIN = 2e-12
CSERIES = CS * CIN / (CS + CIN)
CF = 50e-15

# the band of the noise row
LOW = 5.0
HIGH = 200.0

KINDS = ("feedback", "input")


class ReferralError(ValueError):
    pass


def capacitance(kind):
    """Capacitance through which a noise current at the path's high-impedance node reaches VIN.

    A feedback path sits on the OTA input and is referred through Cseries, an
    input path sits on the proof mass and is referred through Cs.
    """
    if kind == "feedback":
        return CSERIES
    if kind == "input":
        return CS
    raise ReferralError(f"unknown path kind {kind!r}; the kinds are {', '.join(KINDS)}")


def high_pass(conductance, transfer, cf=CF):
    """High-pass corner in Hz of the LNA whose feedback path has this node conductance and DC transfer.

    With the OTA input a virtual ground, the feedback current per volt of
    output is the path's transfer conductance, which is the DC transfer times
    the node's own conductance.
    """
    if not conductance > 0:
        raise ReferralError(f"conductance must be positive, not {conductance!r}")
    return transfer * conductance / (2 * math.pi * cf)


def thermal_current(conductance, temp):
    """4kTG in A^2/Hz at a temperature in degrees Celsius."""
    if not conductance > 0:
        raise ReferralError(f"conductance must be positive, not {conductance!r}")
    return 4 * Boltzmann * (temp + zero_Celsius) * conductance


def thermal_vin(conductance, temp, kind, low=LOW, high=HIGH):
    """VIN-referred rms noise of 4kTG at one node, in volts, over low to high."""
    capacitor = capacitance(kind)
    power = thermal_current(conductance, temp) * (1 / low - 1 / high) / (4 * math.pi ** 2 * capacitor ** 2)
    return math.sqrt(power)


def integrate(frequencies, density, low, high):
    """Integral of a positive density over low to high, power law between grid points.

    Exact for any density that is a power of frequency on each interval. The
    ends may lie up to one grid step beyond the grid, where the end interval's
    power law is carried on.
    """
    f = np.asarray(frequencies, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != s.shape or len(f) < 2:
        raise ReferralError("frequencies and density must be two equal rows of at least two points")
    if not np.all(np.diff(f) > 0) or f[0] <= 0:
        raise ReferralError("frequencies must be positive and rising")
    if not np.all(np.isfinite(s)) or not np.all(s > 0):
        raise ReferralError("the density must be finite and positive at every point")
    if not low < high:
        raise ReferralError(f"the band {low} to {high} Hz is empty")
    step_low = f[1] / f[0]
    step_high = f[-1] / f[-2]
    if low < f[0] / step_low * (1 - 1e-9) or high > f[-1] * step_high * (1 + 1e-9):
        raise ReferralError(f"the band {low:g} to {high:g} Hz lies more than one step past "
                            f"the grid {f[0]:g} to {f[-1]:g} Hz")

    slopes = np.diff(np.log(s)) / np.diff(np.log(f))
    total = 0.0
    for index in range(len(f) - 1):
        start = f[index] if index > 0 else low
        stop = f[index + 1] if index < len(f) - 2 else high
        start = max(start, low)
        stop = min(stop, high)
        if stop <= start:
            continue
        slope = slopes[index]
        scale = s[index] / f[index] ** slope
        if abs(slope + 1) < 1e-12:
            total += scale * math.log(stop / start)
        else:
            total += scale * (stop ** (slope + 1) - start ** (slope + 1)) / (slope + 1)
    return total


def density_at(frequencies, density, frequency):
    """A positive density at one frequency, power law between grid points."""
    grid = np.asarray(frequencies, dtype=float)
    values = np.asarray(density, dtype=float)
    if not grid[0] * (1 - 1e-9) <= frequency <= grid[-1] * (1 + 1e-9):
        raise ReferralError(f"{frequency:g} Hz lies outside the grid {grid[0]:g} to {grid[-1]:g} Hz")
    if not np.all(values > 0):
        raise ReferralError("the density must be positive at every point")
    return float(np.exp(np.interp(math.log(frequency), np.log(grid), np.log(values))))


def kit_vin(frequencies, current_density, kind, low=LOW, high=HIGH):
    """VIN-referred rms noise of a noise current density S_i(f) at one node, in volts."""
    capacitor = capacitance(kind)
    grid = np.asarray(frequencies, dtype=float)
    referred = np.asarray(current_density, dtype=float) / (2 * math.pi * grid * capacitor) ** 2
    return math.sqrt(integrate(grid, referred, low, high))
