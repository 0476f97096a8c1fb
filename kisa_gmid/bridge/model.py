import math
from dataclasses import dataclass

from scipy.constants import g as STANDARD_GRAVITY


class BridgeError(ValueError):
    pass


def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BridgeError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise BridgeError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class Bridge:
    """The MEMS bridge of the plan, in SI units."""

    rest_capacitance: float = 100e-15
    capacitive_sensitivity: float = 90e-9
    resonance_frequency: float = 5e3
    bias_voltage: float = 23.3
    parasitic_capacitance: float = 0.3e-12

    def __post_init__(self):
        positive("rest capacitance", self.rest_capacitance)
        positive("capacitive sensitivity", self.capacitive_sensitivity)
        positive("resonance frequency", self.resonance_frequency)
        positive("bias voltage", self.bias_voltage)
        positive("parasitic capacitance", self.parasitic_capacitance)


def change(bridge, delta):
    """The capacitance change dC, refused unless both electrode capacitors stay positive."""
    if isinstance(delta, bool) or not isinstance(delta, (int, float)) or not math.isfinite(delta):
        raise BridgeError(f"the capacitance change must be a finite number, not {delta!r}")
    if abs(delta) >= bridge.rest_capacitance:
        raise BridgeError(f"the capacitance change {delta!r} F must be smaller than the rest "
                          f"capacitance {bridge.rest_capacitance!r} F")
    return float(delta)


def displacement_per_acceleration(bridge):
    """Equation (1): dx/da = 1/omega^2, in m per m/s^2."""
    return 1 / (2 * math.pi * bridge.resonance_frequency) ** 2


def capacitance_per_g(bridge):
    """Equation (5): dC/da = dC/dx dx/da, in F per g."""
    return bridge.capacitive_sensitivity * displacement_per_acceleration(bridge) * STANDARD_GRAVITY


def electrode_capacitances(bridge, delta):
    """C1 toward EL1 and C2 toward EL2 of the proof mass whose C1 grows by dC."""
    delta = change(bridge, delta)
    return bridge.rest_capacitance + delta, bridge.rest_capacitance - delta


def source_capacitance(bridge):
    """Cs = C1 + C2 + Cpar = 2 Cd + Cpar, the capacitance of one proof mass to AC ground."""
    return 2 * bridge.rest_capacitance + bridge.parasitic_capacitance


def signal_per_capacitance(bridge):
    """Equation (6) with Cpar counted per proof mass: dVIN/dC = 4 VB / (2 Cd + Cpar).

    The charge on each proof mass stays zero when VB comes on, so
    V (C1 + C2 + Cpar) = VB C1 - VB C2 = 2 VB dC, and the other proof mass,
    whose dC is opposite, gives the same voltage of the other sign.
    """
    return 4 * bridge.bias_voltage / source_capacitance(bridge)


def signal(bridge, delta):
    """VIN, the open-circuit voltage of the proof mass whose C1 grows by dC less that of the other."""
    return signal_per_capacitance(bridge) * change(bridge, delta)


def proof_mass_voltage(bridge, delta):
    """Open-circuit voltage of the proof mass whose C1 grows by dC, 2 VB dC / (2 Cd + Cpar)."""
    return signal(bridge, delta) / 2


def signal_per_g(bridge):
    """Equation (7), the product of (6) and (5): VIN per g."""
    return signal_per_capacitance(bridge) * capacitance_per_g(bridge)


@dataclass(frozen=True)
class Thevenin:
    """Each proof mass as VIN/2 behind Cs to ground, the other with the opposite source."""

    source: float
    capacitance: float

    def across(self, load):
        """Differential voltage with a load capacitor across the two proof masses."""
        if isinstance(load, bool) or not isinstance(load, (int, float)) or not math.isfinite(load) or load < 0:
            raise BridgeError(f"the load capacitance must be zero or positive and finite, not {load!r}")
        return 2 * self.source * self.capacitance / (self.capacitance + 2 * load)


def thevenin(bridge, delta):
    return Thevenin(source=signal(bridge, delta) / 2, capacitance=source_capacitance(bridge))
