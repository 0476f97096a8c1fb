import argparse
import os
import sys
from pathlib import Path

# The sign-off runs this script by its path, also in copies of the project,
# so the package comes from this project and not from wherever it was installed.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kisa_gmid import harmonics, spice  # noqa: E402

WAVEFORM = "thd.raw"
STATE = "thd_state.raw"
OUTPUT = "v(outp)"
REFERENCE = "v(outn)"
# the fundamental may miss the stated output amplitude by this share
AMPLITUDE_TOLERANCE = 0.01
# mean currents of the measured run, per slow node
CURRENTS = ("gp", "gn", "fb_p1", "fb_n1", "cms", "sense_p1", "sense_n1",
            "inp", "in_p1", "in_p2", "in_p3", "inn", "in_n1", "in_n2", "in_n3")
SCALARS = ("passes", "converged", "tolerance_a", "ac_gain_v_per_v", "sine_amplitude_v", "frequency_hz",
           "periods_analysed", "points", "output_peak_v", "op_gp_v", "op_outp_v", "op_outn_v", "op_cms_v",
           "mean_gp_v", "mean_outp_v", "mean_outn_v", "mean_cms_v")


class PostError(RuntimeError):
    pass


def read_state(path):
    """The one-point vectors of the deck's steady-state record, by name."""
    try:
        vectors = spice.read_raw(path, "steady-state record")
    except spice.SpiceError as error:
        raise PostError(str(error)) from None
    names = SCALARS + tuple(f"current_{node}_a" for node in CURRENTS)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise PostError(f"{path} has no vector {', '.join(missing)}")
    if any(len(vectors[name]) != 1 for name in names):
        raise PostError(f"{path} holds more than one point")
    return {name: float(vectors[name][0]) for name in names}


def steady_state(state):
    """The largest mean current into a slow node over the measured run's last period.

    Fails when the deck's loop stopped at its limit without meeting its
    tolerance, or when the measured run itself misses it.
    """
    if state["converged"] != 1:
        raise PostError(f"the steady state was not reached in {state['passes']:g} passes")
    tolerance = state["tolerance_a"]
    if not tolerance > 0:
        raise PostError(f"the tolerance of the mean currents is {tolerance:g} A, not positive")
    currents = {node: state[f"current_{node}_a"] for node in CURRENTS}
    node = max(currents, key=lambda name: abs(currents[name]))
    if abs(currents[node]) > tolerance:
        raise PostError(f"the mean current into {node} over the measured run's last period is "
                        f"{currents[node]:.3g} A, more than the {tolerance:.3g} A of the steady state")
    return abs(currents[node])


def spectrum(path, state):
    if state["periods_analysed"] != int(state["periods_analysed"]) or state["points"] != int(state["points"]):
        raise PostError("the record's periods and points per period are not whole numbers")
    try:
        return harmonics.from_raw(path, OUTPUT, state["frequency_hz"], int(state["periods_analysed"]),
                                  reference=REFERENCE, points=int(state["points"]))
    except harmonics.HarmonicsError as error:
        raise PostError(str(error)) from None


def figures(result, state):
    """THD and the record's figures, with the amplitude checked against the stated one."""
    amplitudes = result.amplitudes
    target = state["output_peak_v"]
    if abs(amplitudes[1] / target - 1) > AMPLITUDE_TOLERANCE:
        raise PostError(f"the fundamental is {amplitudes[1]:.4f} V peak, not the {target:g} V of the bench "
                        f"within {AMPLITUDE_TOLERANCE:.0%}")
    values = {"thd_pct": result.thd() * 100, "vout_pp_v": 2 * amplitudes[1]}
    for order in range(2, harmonics.HIGHEST + 1):
        values[f"h{order}_pct"] = amplitudes[order] / amplitudes[1] * 100
    output_mode = (state["mean_outp_v"] + state["mean_outn_v"]) / 2
    values["shift_gp_mv"] = (state["mean_gp_v"] - state["op_gp_v"]) * 1e3
    values["shift_out_cm_mv"] = (output_mode - (state["op_outp_v"] + state["op_outn_v"]) / 2) * 1e3
    values["shift_cms_mv"] = (state["mean_cms_v"] - state["op_cms_v"]) * 1e3
    values["vout_dc_mv"] = (state["mean_outp_v"] - state["mean_outn_v"]) * 1e3
    values["steady_passes"] = state["passes"]
    values["sine_amplitude_mv"] = state["sine_amplitude_v"] * 1e3
    values["ac_gain"] = state["ac_gain_v_per_v"]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of the LNA from the thd bench's raw files.")
    # the sign-off runs this from the project's root with the run's folder in SIGNOFF_DIR
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("waveform", nargs="?", default=os.path.join(folder, WAVEFORM),
                        help=f"ASCII raw file of the measured run ({WAVEFORM})")
    parser.add_argument("state", nargs="?", default=os.path.join(folder, STATE),
                        help=f"ASCII raw file of the steady-state record ({STATE})")
    args = parser.parse_args(argv)
    try:
        state = read_state(args.state)
        largest = steady_state(state)
        values = figures(spectrum(args.waveform, state), state)
    except PostError as error:
        print(f"thd_post: {error}", file=sys.stderr)
        return 1
    values["steady_current_fa"] = largest * 1e15
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
