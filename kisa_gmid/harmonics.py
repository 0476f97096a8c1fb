import math
from dataclasses import dataclass

import numpy as np

from kisa_gmid import spice

# Points per period of the uniform grid. The waveform is resampled onto it by
# linear interpolation between the simulator's own time points, so every step
# of the record inside the window must be no longer than one grid spacing.
POINTS = 1000
HIGHEST = 5
# Amplitude between the harmonic bins, relative to the fundamental, above
# which the window is taken as not coherent with the stated frequency: a
# tone 1% off frequency leaves 3% of its amplitude there over two periods.
LEAKAGE = 1e-3


class HarmonicsError(ValueError):
    pass


@dataclass(frozen=True)
class Spectrum:
    """Harmonic amplitudes of the last whole periods of a record.

    amplitudes[0] is the mean and amplitudes[k] the peak amplitude of
    harmonic k, phases[k] its phase in radians against a cosine that starts
    with the window, drift the change of the mean per period, and leakage the
    peak amplitude of everything between the harmonic bins, taken together,
    over the fundamental's.
    """
    frequency: float
    periods: int
    start: float
    stop: float
    amplitudes: tuple
    phases: tuple
    drift: float
    leakage: float

    def thd(self):
        return thd(self.amplitudes)


def thd(amplitudes, highest=HIGHEST):
    """sqrt(H2^2 + ... + Hhighest^2) / H1 from amplitudes indexed by harmonic."""
    values = np.asarray(amplitudes, dtype=float)
    if len(values) <= highest:
        raise HarmonicsError(f"THD to harmonic {highest} needs {highest + 1} amplitudes, not {len(values)}")
    if not np.all(np.isfinite(values)):
        raise HarmonicsError("an amplitude is not a finite number")
    if values[1] <= 0:
        raise HarmonicsError("the fundamental is zero")
    return math.sqrt(float(np.sum(values[2:highest + 1] ** 2))) / values[1]


def window(time, value, frequency, periods):
    """The part of a record that covers its last whole periods, with one point on each side."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise HarmonicsError(f"time and value must be two vectors of one length, not {time.shape} and {value.shape}")
    if not (frequency > 0 and math.isfinite(frequency)):
        raise HarmonicsError(f"the frequency must be positive, not {frequency}")
    if int(periods) != periods or periods < 2:
        raise HarmonicsError(f"the window needs two whole periods or more, not {periods}")
    if len(time) < 2 or not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise HarmonicsError("the record has fewer than two points, or a time or value that is not a finite number")
    if np.any(np.diff(time) <= 0):
        where = int(np.argmax(np.diff(time) <= 0))
        raise HarmonicsError(f"the time does not rise at point {where + 1} ({time[where + 1]:g} s)")
    stop = time[-1]
    start = stop - periods / frequency
    # a record that starts a rounding error late still holds the window
    if start < time[0] - 1e-9 / frequency:
        raise HarmonicsError(f"the record holds {(stop - time[0]) * frequency:.3f} periods of {frequency:g} Hz, "
                             f"fewer than the {periods} asked")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    return time[first:], value[first:], max(start, time[0]), stop


def spectrum(time, value, frequency, periods, points=POINTS, highest=HIGHEST, leakage=LEAKAGE):
    """Amplitudes of the mean and harmonics 1..highest over the last `periods` whole periods.

    The window ends with the record. The waveform is resampled by linear
    interpolation onto `points` uniform points per period, a linear drift
    taken from the means of the first and last periods is removed, and the
    FFT of the window gives harmonic k in bin k * periods. A record whose
    steps inside the window are longer than one grid spacing, whose time does
    not rise, which is too short, holds a NaN, has a zero fundamental, or
    whose amplitude between the harmonic bins exceeds `leakage` of the
    fundamental fails.
    """
    if int(points) != points or points < 4 * (highest + 1):
        raise HarmonicsError(f"{points} points per period cannot resolve harmonic {highest}")
    time, value, start, stop = window(time, value, frequency, periods)
    spacing = 1 / (frequency * points)
    longest = float(np.max(np.diff(time)))
    if longest > spacing * (1 + 1e-6):
        raise HarmonicsError(f"the record steps {longest:.3g} s inside the window, longer than the "
                             f"{spacing:.3g} s of {points} points per period")
    count = periods * points
    grid = start + np.arange(count) * spacing
    samples = np.interp(grid, time, value)

    # drift from the first and last periods, which a periodic waveform leaves alone
    means = samples.reshape(periods, points).mean(axis=1)
    drift = (means[-1] - means[0]) / (periods - 1)
    samples = samples - drift * (np.arange(count) / points - (periods - 1) / 2)

    bins = np.fft.rfft(samples) / count
    harmonic_bins = periods * np.arange(highest + 1)
    if harmonic_bins[-1] >= len(bins):
        raise HarmonicsError(f"{points} points per period cannot resolve harmonic {highest}")
    amplitudes = np.abs(bins[harmonic_bins]) * 2
    amplitudes[0] /= 2
    phases = np.angle(bins[harmonic_bins])
    if not np.all(np.isfinite(amplitudes)):
        raise HarmonicsError("the spectrum holds a value that is not a finite number")
    if amplitudes[1] <= 0 or amplitudes[1] <= 1e-12 * max(np.max(np.abs(samples)), 1e-300):
        raise HarmonicsError("the fundamental is zero")
    # every bin between harmonics, of any order
    others = np.arange(len(bins)) % periods != 0
    outside = 2 * math.sqrt(float(np.sum(np.abs(bins[others]) ** 2))) / amplitudes[1]
    if outside > leakage:
        raise HarmonicsError(f"{outside:.3g} of the fundamental lies outside the harmonic bins, more than "
                             f"{leakage:g}: the record is not {periods} whole periods of a settled "
                             f"{frequency:g} Hz tone")
    return Spectrum(frequency=float(frequency), periods=int(periods), start=float(start), stop=float(stop),
                    amplitudes=tuple(float(value) for value in amplitudes),
                    phases=tuple(float(value) for value in phases), drift=float(drift),
                    leakage=float(outside))


def from_raw(path, vector, frequency, periods, reference=None, **options):
    """The spectrum of one vector, or of one vector less another, of an ASCII transient raw file."""
    try:
        vectors = spice.read_raw(path)
    except spice.SpiceError as error:
        raise HarmonicsError(str(error)) from None
    for name in ("time", vector) + ((reference,) if reference else ()):
        if name not in vectors:
            raise HarmonicsError(f"{path} has no vector {name}")
    value = vectors[vector] - vectors[reference] if reference else vectors[vector]
    return spectrum(vectors["time"], value, frequency, periods, **options)
