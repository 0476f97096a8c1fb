import math

import numpy as np

# Between two points of the sweep the phase of a loop moves little; a step
# this large cannot be told from a wrap of 360 degrees, so np.unwrap would
# guess, and the sweep needs more points instead.
LARGEST_PHASE_STEP_DEG = 90.0


class LoopGainError(ValueError):
    pass


def middlebrook(returned, applied, return_current, forward_current):
    """Loop gain at one break from a voltage injection and a current injection.

    The voltage run gives the voltages on either side of the series source,
    returned on the side of the feedback network and applied on the side of
    the amplifier's input. The current run gives the currents from the
    injection node into either side. Middlebrook's double injection combines
    the two ratios so that the loading of the break drops out, and a loop with
    negative feedback has a positive loop gain at low frequency.
    """
    voltage_ratio = -np.asarray(returned) / np.asarray(applied)
    current_ratio = np.asarray(return_current) / np.asarray(forward_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def checked_sweep(frequency, gain):
    frequency = np.asarray(frequency)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or gain.shape != frequency.shape or len(frequency) < 2:
        raise LoopGainError("the frequency and gain vectors must have one length of two points or more")
    if np.iscomplexobj(frequency):
        if np.any(frequency.imag != 0):
            raise LoopGainError("the frequencies must be real")
        frequency = frequency.real
    frequency = frequency.astype(float)
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopGainError("the frequencies must be positive and rising")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise LoopGainError("the gain must be finite and non-zero at every frequency")
    return frequency, gain


def crossings(frequency, gain):
    """Every unity crossing of |gain|, as (frequency, falling), log-log between points."""
    frequency, gain = checked_sweep(frequency, gain)
    level = np.log(np.abs(gain))
    found = []
    for index in range(1, len(level)):
        before, after = level[index - 1], level[index]
        if (before >= 0) == (after >= 0):
            continue
        low, high = math.log(frequency[index - 1]), math.log(frequency[index])
        share = before / (before - after)
        found.append((math.exp(low + share * (high - low)), bool(after < 0)))
    return found


def unity_crossing(frequency, gain, what="loop gain"):
    """The one frequency at which |gain| falls through 1.

    No crossing, a rising one or more than one leave the figure undecided,
    and each fails.
    """
    frequency, gain = checked_sweep(frequency, gain)
    found = crossings(frequency, gain)
    if not found:
        where = "above" if abs(gain[0]) >= 1 else "below"
        raise LoopGainError(f"the {what} stays {where} unity from {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    if len(found) > 1:
        listed = ", ".join(f"{value:.4g} Hz" for value, _ in found)
        raise LoopGainError(f"the {what} crosses unity {len(found)} times ({listed}); the crossing is undecided")
    value, falling = found[0]
    if not falling:
        raise LoopGainError(f"the {what} rises through unity at {value:.4g} Hz; it must fall through it")
    return value


def unwrapped_phase_deg(frequency, gain):
    """Phase in degrees, continuous over the sweep and within (-180, 180] at its first point."""
    frequency, gain = checked_sweep(frequency, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    steps = np.abs(np.diff(phase))
    worst = int(np.argmax(steps))
    if steps[worst] > LARGEST_PHASE_STEP_DEG:
        raise LoopGainError(f"the phase moves {steps[worst]:.1f} degrees between {frequency[worst]:.4g} Hz and "
                            f"{frequency[worst + 1]:.4g} Hz; the sweep needs more points to unwrap it")
    return phase


def phase_margin(frequency, gain):
    """Phase margin in degrees and the unity crossing in Hz of a loop gain.

    The margin is 180 degrees plus the unwrapped phase at the crossing,
    linear in log frequency between points.
    """
    frequency, gain = checked_sweep(frequency, gain)
    crossing = unity_crossing(frequency, gain)
    phase = unwrapped_phase_deg(frequency, gain)
    return 180.0 + float(np.interp(math.log(crossing), np.log(frequency), phase)), crossing
