import math
import re
from pathlib import Path

from kisa_gmid import spice
from kisa_gmid.bridge.model import BridgeError, change

DECK = Path(__file__).resolve().parents[2] / "benches" / "bridge.sp"
FIGURES = ("vpm", "vin", "vin_loaded")


def deck(bridge, delta, load, text=None):
    """The behavioural deck with its parameters set from the bridge, dC and the load across the proof masses."""
    if text is None:
        text = DECK.read_text()
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not math.isfinite(load) or load <= 0:
        raise BridgeError(f"the load capacitance of the deck must be positive and finite, not {load!r}")
    values = {"rest": bridge.rest_capacitance,
              "delta": change(bridge, delta),
              "parasitic": bridge.parasitic_capacitance,
              "bias": bridge.bias_voltage,
              "load": float(load)}
    for name, value in values.items():
        pattern = re.compile(rf"^\.param {name}=\S+$", re.MULTILINE)
        found = len(pattern.findall(text))
        if found != 1:
            raise BridgeError(f"the deck has {found} lines '.param {name}=...', not one")
        text = pattern.sub(f".param {name}={value!r}", text)
    return text


def figure(log, name):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise spice.SpiceError(f"the log has {len(found)} lines '{name} = ...', not one")
    return spice.number(found[0])


def simulate(bridge, delta, load, folder):
    """Run the behavioural deck once and return vpm, vin and vin_loaded in volts."""
    log = spice.run(deck(bridge, delta, load), folder, "bridge")
    return {name: figure(log, name) for name in FIGURES}
