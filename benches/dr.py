import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# The sign-off runs this script by its path, also in copies of the project,
# so the package and noise_post.py come from this project.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from kisa_gmid import corners, harmonics, spice  # noqa: E402
import noise_post  # noqa: E402
import thd_post  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NOISE = ROOT / "benches" / "noise.sp"
STAIRCASE = ROOT / "benches" / "dr_staircase.sp"
THD = ROOT / "benches" / "thd.sp"
NETLIST = ROOT / "build" / "netlist" / "lna.spice"
RAW = "dr_staircase.raw"

LIMIT = 0.01
# each step is analysed over its last two periods, after two or more that settle
ANALYSED = 2
SETTLING = 2
# the staircase deck's step ceiling is 1/200 of a period
POINTS = 200
SETTINGS = ("frequency", "step_time", "first_amplitude", "ratio", "steps")
# The run around the 1% point spans its centre times and over 1.4 in seven
# steps of 7 periods. With 5 periods, the steps near the 1% point at tt
# leaked 0.0011 to 0.0013 of their fundamental between the harmonics in 8 of
# 30 mismatch samples, over the 1e-3 that counts a step as settled.
SPAN = 1.4
FINE_STEPS = 7
FINE_PERIODS = 7
# The steady state of the slow nodes lowers the 1% point at tt and at the
# cold corners, at tt from 1.36 Vpp from the operating point to 1.29 Vpp by
# the thd bench. The thd bench's steady-state loop converges at tt and at
# ss_cold up to 1.60 Vpp, at tt in the last of its seven passes. The first
# steady state is taken at this share of the first run's output at 1% THD,
# below the point, and the run around the 1% point is centred between its
# input amplitude and the first run's estimate. Each further pass takes the
# steady state between the last one and the output at the 1% point that it
# gave.
STEADY_SHARE = 0.75
# nodes whose only DC paths are pseudo-resistor elements and junctions, and
# the CM servo's VT, which has no operating point off its rails while they
# are held, by their names in the thd bench's steady-state record
SLOW_NODES = {"gp": "xlna.gp", "gn": "xlna.gn", "fb_p1": "xlna.xfb.p1", "fb_n1": "xlna.xfb.n1",
              "outp": "outp", "outn": "outn", "cms": "xlna.xcmfb.cms", "sense_p1": "xlna.xcmfb.xsense.p1",
              "sense_n1": "xlna.xcmfb.xsense.n1", "inp": "inp", "in_p1": "xlna.xin.p1", "in_p2": "xlna.xin.p2",
              "in_p3": "xlna.xin.p3", "inn": "inn", "in_n1": "xlna.xin.n1", "in_n2": "xlna.xin.n2",
              "in_n3": "xlna.xin.n3", "vt": "xlna.xota.vt"}
# The noise deck integrates its spectrum by trapezoids and noise_post.py as
# a power law between points; at the five corners they agree within 0.1%.
AGREEMENT = 0.01


class DrError(RuntimeError):
    pass


@dataclass(frozen=True)
class Step:
    amplitude: float
    output: float
    thd: float
    leakage: float


def figure(log, name):
    found = [line.split("=", 1)[1] for line in log.splitlines() if line.split("=", 1)[0].strip() == name]
    if len(found) != 1:
        raise DrError(f"the log has {len(found)} lines '{name} = ...', not one")
    return spice.number(found[0].strip())


def with_header(text, header, netlist):
    """A bench deck with its one .lib line replaced by the header and the netlist."""
    lines = text.splitlines()
    libraries = [index for index, line in enumerate(lines) if line.startswith(".lib ")]
    includes = [line for line in lines if line.startswith(".include ")]
    if len(libraries) != 1 or includes:
        raise DrError(f"a bench needs one .lib line and no .include line, not {len(libraries)} and {len(includes)}")
    for what, path in (("header", header), ("netlist", netlist)):
        if not Path(path).is_file():
            raise DrError(f"no {what} at {path}")
    index = libraries[0]
    lines[index:index + 1] = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    return "\n".join(lines) + "\n"


def standalone_header(corner, folder):
    """Models and temperature of a corner, for a run outside the sign-off."""
    path = Path(folder) / "header.spice"
    path.write_text(f"* {corner['name']}\n.lib {spice.kit_library()} {corner['process']}\n"
                    f".temp {corner['temp']:g}\n")
    return path


def noise_rms(log, folder):
    """Noise referred to VIN over the band, by the integration of noise_post.py."""
    vectors = noise_post.read_raw(Path(folder) / noise_post.BAND)
    frequency = noise_post.vector(vectors, "frequency")
    density = noise_post.vector(vectors, "inoise_spectrum")
    value = math.sqrt(noise_post.integrate(frequency, density ** 2))
    deck = figure(log, "vn_uvrms") * 1e-6
    if not abs(value / deck - 1) <= AGREEMENT:
        raise DrError(f"the band integral, {value * 1e6:.4g} uVrms, is not the noise deck's {deck * 1e6:.4g} uVrms")
    return value


def staircase(text, first_amplitude, ratio, steps, periods):
    """The staircase deck with its steps replaced."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(".param frequency=")]
    if len(found) != 1:
        raise DrError(f"the staircase deck has {len(found)} lines '.param frequency=...', not one")
    words = lines[found[0]].split()
    values = dict(word.split("=", 1) for word in words[1:])
    if sorted(values) != sorted(("frequency", "step_periods", "first_amplitude", "ratio", "steps")):
        raise DrError(f"{lines[found[0]]!r} does not set the staircase")
    values.update(first_amplitude=f"{first_amplitude:.9g}", ratio=f"{ratio:.9g}", steps=str(int(steps)),
                  step_periods=str(int(periods)))
    lines[found[0]] = ".param " + " ".join(f"{name}={value}" for name, value in values.items())
    return "\n".join(lines) + "\n"


def settings(log):
    """The staircase as the deck ran it, from its 'staircase name value' lines."""
    values = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] != ["staircase"]:
            continue
        if len(words) != 3 or words[1] not in SETTINGS or words[1] in values:
            raise DrError(f"garbled or repeated staircase line {line.strip()!r}")
        values[words[1]] = spice.number(words[2])
    missing = [name for name in SETTINGS if name not in values]
    if missing:
        raise DrError(f"the staircase log gives no {', '.join(missing)}")
    periods = values["step_time"] * values["frequency"]
    if abs(periods - round(periods)) > 1e-6 or round(periods) < ANALYSED + SETTLING:
        raise DrError(f"a step of {periods:g} periods is not {ANALYSED + SETTLING} whole periods or more")
    if values["steps"] != int(values["steps"]) or values["steps"] < 2:
        raise DrError(f"a staircase of {values['steps']:g} steps")
    if not (values["first_amplitude"] > 0 and values["ratio"] > 1):
        raise DrError("the staircase must start above zero and rise")
    return values


def vector(vectors, name):
    if name not in vectors:
        raise DrError(f"the staircase record has no vector {name}")
    return vectors[name]


def steps(vectors, values):
    """Input amplitude, output amplitude, THD and leakage of the last periods of every step."""
    time = vector(vectors, "time")
    tone = vector(vectors, "v(vin)")
    output = vector(vectors, "v(outp)") - vector(vectors, "v(outn)")
    count = int(values["steps"])
    stop = count * values["step_time"]
    if time[-1] < stop * (1 - 1e-9):
        raise DrError(f"the staircase record stops at {time[-1]:g} s, short of {stop:g} s")
    result = []
    for index in range(count):
        end = (index + 1) * values["step_time"]
        kept = time <= end * (1 + 1e-9)
        # every step is analysed, settled or not; the steps around the 1% point must be
        source = harmonics.spectrum(time[kept], tone[kept], values["frequency"], ANALYSED, points=POINTS,
                                    leakage=math.inf)
        spectrum = harmonics.spectrum(time[kept], output[kept], values["frequency"], ANALYSED, points=POINTS,
                                      leakage=math.inf)
        expected = values["first_amplitude"] * values["ratio"] ** index
        if abs(source.amplitudes[1] / expected - 1) > 1e-3:
            raise DrError(f"step {index + 1} of the record holds {source.amplitudes[1]:.6g} V at the input, "
                          f"not the {expected:.6g} V of the staircase")
        result.append(Step(amplitude=source.amplitudes[1], output=spectrum.amplitudes[1], thd=spectrum.thd(),
                           leakage=spectrum.leakage))
    return result


def crossing(amplitudes, thds, limit=LIMIT):
    """Index of the first step at or over the limit, and the amplitude of the limit.

    The amplitude is interpolated in log THD against log amplitude between
    that step and the one below. Steps above it do not count, whatever their
    THD: the input range ends where THD first reaches the limit.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    thds = np.asarray(thds, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.shape != thds.shape or len(amplitudes) < 2:
        raise DrError("the amplitudes and THDs must be two vectors of one length, two steps or more")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(thds))):
        raise DrError("an amplitude or THD is not a finite number")
    if np.any(amplitudes <= 0) or np.any(thds <= 0):
        raise DrError("the amplitudes and THDs must be positive")
    if np.any(np.diff(amplitudes) <= 0):
        raise DrError("the amplitudes must rise from step to step")
    over = np.flatnonzero(thds >= limit)
    if len(over) == 0:
        raise DrError(f"no step reaches {limit:.0%} THD; the largest, {amplitudes[-1] * 1e3:.4g} mV, gives "
                      f"{thds[-1]:.3%}")
    index = int(over[0])
    if index == 0:
        raise DrError(f"the smallest step, {amplitudes[0] * 1e3:.4g} mV, already gives {thds[0]:.3%} THD, at or "
                      f"over {limit:.0%}")
    share = math.log(limit / thds[index - 1]) / math.log(thds[index] / thds[index - 1])
    low, high = math.log(amplitudes[index - 1]), math.log(amplitudes[index])
    return index, math.exp(low + share * (high - low))


def between(amplitudes, values, amplitude, index):
    """A value at an amplitude, log-log between steps index - 1 and index."""
    low, high = math.log(amplitudes[index - 1]), math.log(amplitudes[index])
    share = (math.log(amplitude) - low) / (high - low)
    return math.exp(math.log(values[index - 1]) + share * (math.log(values[index]) - math.log(values[index - 1])))


def settled(rows, index, limit=harmonics.LEAKAGE):
    """The two steps around the 1% point must hold a settled tone."""
    for row in (rows[index - 1], rows[index]):
        if not row.leakage <= limit:
            raise DrError(f"the step at {row.amplitude * 1e3:.4g} mV is not settled: {row.leakage:.3g} of its "
                          f"fundamental lies outside the harmonic bins, more than {limit:g}")


def with_parameter(text, name, value):
    """A deck with one .param value replaced, on the one line that sets it."""
    lines = text.splitlines()
    found = [(index, position) for index, line in enumerate(lines) if line.startswith(".param ")
             for position, word in enumerate(line.split()) if word.startswith(f"{name}=")]
    if len(found) != 1:
        raise DrError(f"the deck sets {name} on {len(found)} .param lines, not one")
    index, position = found[0]
    words = lines[index].split()
    words[position] = f"{name}={value}"
    lines[index] = " ".join(words)
    return "\n".join(lines) + "\n"


def with_initial_voltages(text, voltages):
    """A deck with .ic lines for the slow nodes before its control section."""
    if text.count("\n.control\n") != 1:
        raise DrError("the deck needs one .control line")
    lines = [f".ic v({SLOW_NODES[node]})={voltages[node]:.9g}" for node in SLOW_NODES]
    return text.replace("\n.control\n", "\n" + "\n".join(lines) + "\n\n.control\n")


def steady_voltages(path):
    """Input amplitude and mean voltages of the slow nodes in the thd bench's steady state, which must have
    converged."""
    state = thd_post.read_state(path)
    thd_post.steady_state(state)
    try:
        vectors = spice.read_raw(path, "steady-state record")
    except spice.SpiceError as error:
        raise DrError(str(error)) from None
    missing = [f"mean_{node}_v" for node in SLOW_NODES if f"mean_{node}_v" not in vectors]
    if missing:
        raise DrError(f"{path} has no vector {', '.join(missing)}")
    if not state["sine_amplitude_v"] > 0:
        raise DrError(f"the steady state's input amplitude is {state['sine_amplitude_v']:g} V, not positive")
    return state["sine_amplitude_v"], {node: float(vectors[f"mean_{node}_v"][0]) for node in SLOW_NODES}


def steady_state(folder, header, netlist, output_peak):
    """Input amplitude and slow-node voltages under a tone of this output peak, from the thd bench's
    steady-state loop."""
    text = with_parameter(THD.read_text(), "output_peak", f"{output_peak:.6g}")
    spice.run(with_header(text, header, netlist), folder, "thd")
    return steady_voltages(Path(folder) / thd_post.STATE)


def coarse(text, steps):
    """The staircase deck as it stands, or with this many steps at its own first amplitude and ratio."""
    return text if steps is None else with_parameter(text, "steps", str(int(steps)))


def fine(centre):
    """First amplitude and ratio of the run around the 1% point."""
    return centre / SPAN, SPAN ** (2 / (FINE_STEPS - 1))


def one_percent(folder, header, netlist, text, name, settling):
    """Input and output amplitude at 1% THD from a staircase deck.

    Only a run whose steps around the 1% point hold a settled tone gives a
    figure; the first, coarse run only finds where to look.
    """
    log = spice.run(with_header(text, header, netlist), folder, name)
    values = settings(log)
    try:
        vectors = spice.read_raw(Path(folder) / RAW)
    except spice.SpiceError as error:
        raise DrError(str(error)) from None
    rows = steps(vectors, values)
    for number, row in enumerate(rows, 1):
        print(f"{name} step {number} vin_mvpk {row.amplitude * 1e3:.5g} vout_vpp {2 * row.output:.5g} "
              f"thd_pct {row.thd * 100:.5g} leakage {row.leakage:.3g}")
    amplitudes = [row.amplitude for row in rows]
    index, amplitude = crossing(amplitudes, [row.thd for row in rows])
    if settling:
        settled(rows, index)
    output = between(amplitudes, [row.output for row in rows], amplitude, index)
    return amplitude, output


def locations(args, environment):
    """Working folder, header and netlist, from the sign-off or built for a corner."""
    given = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if environment.get(name)]
    if given:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environment.get(name)]
        if missing:
            raise DrError(f"{' and '.join(given)} set without {' and '.join(missing)}")
        folder = Path(environment["SIGNOFF_DIR"]).resolve()
        return folder, Path(environment["SIGNOFF_HEADER"]).resolve(), Path(environment["SIGNOFF_NETLIST"]).resolve()
    try:
        corner = corners.find(args.corner, corners.locked())
    except corners.CornerError as error:
        raise DrError(str(error)) from None
    folder = Path(args.folder or environment.get("SIGNOFF_DIR") or ROOT / "build" / "dr" / corner["name"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder, standalone_header(corner, folder), Path(args.netlist).resolve()


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(description="Dynamic range of the LNA: the input at 1% THD over the noise.")
    parser.add_argument("--corner", default="tt", help="locked corner of a run outside the sign-off")
    parser.add_argument("--folder", help="working folder of a run outside the sign-off")
    parser.add_argument("--netlist", default=str(NETLIST), help="LNA netlist of a run outside the sign-off")
    parser.add_argument("--start", choices=("steady", "quiescent"), default="steady",
                        help="start the run around the 1%% point from the steady state of the slow nodes under "
                             "the tone (DR-12), or from the operating point for a comparison")
    parser.add_argument("--passes", type=int, default=1,
                        help="steady states taken in turn nearer the 1%% point; one in the short form")
    parser.add_argument("--coarse-steps", type=int,
                        help="steps of the first staircase, for a gain too low to reach 1%% THD in the deck's own")
    args = parser.parse_args(argv)
    if args.passes < 1:
        parser.error("--passes must be 1 or more")
    if args.coarse_steps is not None and args.coarse_steps < 2:
        parser.error("--coarse-steps must be 2 or more")
    environment = os.environ if environment is None else environment
    try:
        folder, header, netlist = locations(args, environment)
        log = spice.run(with_header(NOISE.read_text(), header, netlist), folder / "noise", "noise")
        noise = noise_rms(log, folder / "noise")
        text = STAIRCASE.read_text()
        estimate, estimate_output = one_percent(folder / "coarse", header, netlist, coarse(text, args.coarse_steps),
                                                "coarse", False)
        passes = []
        if args.start == "quiescent":
            # from the operating point the slow nodes drift through every
            # step, so this run is a comparison and is not held to the settling check
            deck = staircase(text, *fine(estimate), FINE_STEPS, FINE_PERIODS)
            amplitude, output = one_percent(folder / "fine", header, netlist, deck, "fine", False)
        else:
            target = STEADY_SHARE * estimate_output
            amplitude = estimate
            for number in range(1, args.passes + 1):
                steady, voltages = steady_state(folder / f"steady_{number}", header, netlist, target)
                centre = math.sqrt(steady * amplitude)
                deck = with_initial_voltages(staircase(text, *fine(centre), FINE_STEPS, FINE_PERIODS), voltages)
                amplitude, output = one_percent(folder / f"fine_{number}", header, netlist, deck, f"fine_{number}",
                                                True)
                passes.append((steady, amplitude, output, voltages))
                target = math.sqrt(target * output)
    except (DrError, spice.SpiceError, harmonics.HarmonicsError, noise_post.PostError, thd_post.PostError) as error:
        print(f"dr: {error}", file=sys.stderr)
        return 1
    for number, (steady, one, swing, voltages) in enumerate(passes, 1):
        print(f"pass {number} vin_steady_mvrms {steady / math.sqrt(2) * 1e3:.5g} vin_max_mvrms "
              f"{one / math.sqrt(2) * 1e3:.5g} vout_max_vpp {2 * swing:.5g}")
        print(f"pass {number} steady " + " ".join(f"{node} {voltage:.6g}" for node, voltage in voltages.items()))
    print(f"vin_coarse_mvrms = {estimate / math.sqrt(2) * 1e3:.5g}")
    print(f"vn_uvrms = {noise * 1e6:.5g}")
    print(f"vin_max_mvrms = {amplitude / math.sqrt(2) * 1e3:.5g}")
    print(f"vout_max_vpp = {2 * output:.5g}")
    print(f"dr_db = {20 * math.log10(amplitude / math.sqrt(2) / noise):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
