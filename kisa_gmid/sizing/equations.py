import math

import sympy

# capacitors and gain
Cs, Cin, Cf, Cgs, Cload = sympy.symbols("C_s C_in C_f C_gs C_load", positive=True)
Cseries = Cs * Cin / (Cs + Cin)
gain = Cseries / Cf
cin_for_gain = sympy.solve(sympy.Eq(gain, sympy.Symbol("A", positive=True)), Cin)[0]
noise_gain = (Cseries + Cf + Cgs) / Cseries
feedback_factor = Cf / (Cf + Cseries + Cgs)

# currents
Itail, Isource, Icmfb, Iservo, Ibias, Idivider, Igenerator = sympy.symbols(
    "I_tail I_source I_cmfb I_servo I_bias I_divider I_generator", nonnegative=True)
supply_current = Itail + 2 * Isource + Icmfb + Iservo + Ibias + Idivider + Igenerator
sink_current = Itail / 2 + Isource

# noise of one half circuit, referred to the differential OTA input and then to VIN
gm_pair = sympy.Symbol("g_m", positive=True)
S_pair, S_sink, S_source = sympy.symbols("S_pair S_sink S_source", nonnegative=True)
ota_density = 2 * (S_pair + S_sink + S_source) / gm_pair ** 2
vin_density = ota_density * noise_gain ** 2

# a noise current at a high-impedance node, referred to VIN through the capacitor that carries the signal
f = sympy.Symbol("f", positive=True)
S_node, C_node = sympy.symbols("S_node C_node", positive=True)
node_density = S_node / (2 * sympy.pi * f * C_node) ** 2

# poles
gm_cascode, C_fold, C_out = sympy.symbols("g_mc C_fold C_out", positive=True)
folding_pole = gm_cascode / (2 * sympy.pi * C_fold)
effective_load = Cload + Cf * (1 - feedback_factor)
crossover = feedback_factor * gm_pair / (2 * sympy.pi * effective_load)
high_pass_corner = sympy.Symbol("G_fb", positive=True) / (2 * sympy.pi * Cf)

# common-mode loop: the sense capacitors share the output swing with the
# error device's gate on CMS, the error pair turns it into current in the
# CMC diode, and the steered sinks mirror it onto both outputs
gm_error, gm_unit, gm_diode, N_steered = sympy.symbols("g_me g_mu g_md N_st", positive=True)
C_sense, C_error, C_cmc = sympy.symbols("C_sense C_err C_cmc", positive=True)
sense_share = 2 * C_sense / (2 * C_sense + C_error)
cm_crossing = sense_share * gm_error / 2 * N_steered * gm_unit / gm_diode / (2 * sympy.pi * C_out)
cmc_node_pole = gm_diode / (2 * sympy.pi * C_cmc)

# common-mode servo: the steered units' gate voltage drives the servo pair,
# whose current charges the gates of the servo elements; under this zero the
# servo's path carries more of the loop than the steered units
gm_servo, gm_element, C_servo, N_servo = sympy.symbols("g_ms g_mse C_sv N_sv", positive=True)
servo_zero_frequency = gm_servo * N_servo * gm_element / (2 * sympy.pi * C_servo * N_steered * gm_unit)


def numeric(expression, *symbols):
    return sympy.lambdify(symbols, expression, "math")


cseries = numeric(Cseries, Cs, Cin)
closed_loop_gain = numeric(gain, Cs, Cin, Cf)
input_capacitance = numeric(cin_for_gain, Cs, Cf, sympy.Symbol("A", positive=True))
ota_noise_gain = numeric(noise_gain, Cs, Cin, Cf, Cgs)
beta = numeric(feedback_factor, Cs, Cin, Cf, Cgs)
total_current = numeric(supply_current, Itail, Isource, Icmfb, Iservo, Ibias, Idivider, Igenerator)
sink = numeric(sink_current, Itail, Isource)
vin_noise_density = numeric(vin_density, S_pair, S_sink, S_source, gm_pair, Cs, Cin, Cf, Cgs)
node_noise_density = numeric(node_density, S_node, C_node, f)
fold_pole = numeric(folding_pole, gm_cascode, C_fold)
loop_crossover = numeric(crossover, gm_pair, Cs, Cin, Cf, Cgs, Cload)
feedback_high_pass = numeric(high_pass_corner, sympy.Symbol("G_fb", positive=True), Cf)
cm_crossover = numeric(cm_crossing, C_sense, C_error, gm_error, N_steered, gm_unit, gm_diode, C_out)
cmc_pole = numeric(cmc_node_pole, gm_diode, C_cmc)
servo_zero = numeric(servo_zero_frequency, gm_servo, N_servo, gm_element, C_servo, N_steered, gm_unit)


def phase_margin(crossing, *poles, zero=None):
    """Degrees left at the crossing of a loop with one pole at the origin and these poles above.

    A zero under the crossing stands for a second pole at the origin, an
    integrator's, that the zero cancels above itself.
    """
    margin = 90.0 - sum(math.degrees(math.atan(crossing / pole)) for pole in poles)
    if zero is not None:
        margin -= math.degrees(math.atan(zero / crossing))
    return margin


def band_power(white, flicker_at, reference, exponent, low, high):
    """Integral over low to high of white + flicker_at (reference/f)^exponent."""
    if not low < high:
        raise ValueError(f"the band {low} to {high} Hz is empty")
    power = white * (high - low)
    if abs(exponent - 1) < 1e-9:
        power += flicker_at * reference * math.log(high / low)
    else:
        power += flicker_at * reference ** exponent * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return power
