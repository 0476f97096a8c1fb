from kisa_gmid.bridge.model import (Bridge, BridgeError, Thevenin, capacitance_per_g, change,
                                    displacement_per_acceleration, electrode_capacitances,
                                    proof_mass_voltage, signal, signal_per_capacitance, signal_per_g,
                                    source_capacitance, thevenin)
from kisa_gmid.bridge.bench import DECK, deck, figure, simulate
