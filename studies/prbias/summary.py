import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius

from kisa_gmid import corners as corner_list
from kisa_gmid.pseudores import referral

GENERATORS = {"a": "lna_prbias", "b": "prbias_three", "c": "prbias_six", "d": "prbias_off"}
SETTLED = ("a", "d")
# VPR counts as settled once it stays within this of its operating point
BAND = 1e-3
# the switch of settle.sp lets VPR go at this time
RELEASE = 1e-6
TRANSFER_MINIMUM = 0.1
# replicas in lna_prbias, each carrying one element's channel and one drain diffusion
REPLICAS = 4


class SummaryError(RuntimeError):
    pass


def figures(log, where):
    """The 'figure <generator> <name> <value> ...' lines of a log, by generator and name."""
    if not re.search(r"^done\s*$", log, re.MULTILINE):
        raise SummaryError(f"{where} stopped before its last line")
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "figure":
            continue
        if len(words) < 4 or len(words) % 2:
            raise SummaryError(f"{where} has a garbled figure line: {line!r}")
        store = found.setdefault(words[1], {})
        for key, text in zip(words[2::2], words[3::2]):
            if key in store:
                raise SummaryError(f"{where} repeats {words[1]} {key}")
            try:
                value = float(text)
            except ValueError:
                raise SummaryError(f"{where}: {text!r} is not a number in {line!r}") from None
            if not math.isfinite(value):
                raise SummaryError(f"{where}: {text!r} is not finite in {line!r}")
            store[key] = value
    return found


def need(found, generator, key, where):
    try:
        return found[generator][key]
    except KeyError:
        raise SummaryError(f"{where} has no figure {key} for generator {generator}") from None


def columns(path, count):
    """The value columns of a wrdata file of count vectors, with the first scale."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"no data file at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SummaryError(f"{path} is not a wrdata table: {error}") from None
    if data.shape[1] != 2 * count or len(data) < 2:
        raise SummaryError(f"{path} has {data.shape[1]} columns and {len(data)} rows, "
                           f"not {2 * count} columns of a sweep")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def sign_changes(current):
    """How often a swept current changes sign; exact zeros carry the previous sign."""
    signs = [value > 0 for value in current if value != 0]
    return sum(1 for first, second in zip(signs, signs[1:]) if first != second)


def settling_time(time, voltage, final, band=BAND, release=RELEASE):
    """Time from release until the voltage stays within band of final, or None if it never does."""
    outside = np.nonzero(np.abs(np.asarray(voltage) - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        return None
    return max(float(time[last + 1]) - release, 0.0)


def job_name(deck, corner, seconds=None):
    name = f"{deck}_{corner['process']}_{corner['temp']:g}"
    return name if seconds is None else f"{name}_{seconds}"


def find_job(out, deck, corner):
    """The one log of a deck at a corner; settle logs carry their length in the name."""
    pattern = f"{job_name(deck, corner)}.log" if deck in ("operating", "wells", "elements") \
        else f"{job_name(deck, corner)}_*.log"
    found = sorted(Path(out).glob(pattern))
    if len(found) != 1:
        raise SummaryError(f"{len(found)} logs match {pattern} in {out}, not one")
    return found[0]


def two_element_model(channel, junction):
    """Input conductance and DC transfer of two elements of channel conductance each.

    The middle node carries two diffusions and the input one, each of the
    junction conductance, all into wells on VCM, with the output end held.
    """
    if not channel > 0 or not junction > 0:
        raise SummaryError(f"conductances {channel}, {junction} must be positive")
    ratio = channel / junction
    conductance = junction * (1 + ratio * (ratio + 2) / (2 * ratio + 2))
    transfer = ratio ** 2 / (ratio ** 2 + 4 * ratio + 2)
    return conductance, transfer


def hand_check(row, element, temp):
    """The chosen generator's stack figures from its VSS current and one diffusion's junction."""
    thermal = Boltzmann * (temp + zero_Celsius) / elementary_charge
    channel = (row["vss_current"] / REPLICAS - element["p_reverse"]) / thermal
    return two_element_model(channel, element["p_conductance"])


def corner_figures(out, corner):
    operating = find_job(out, "operating", corner)
    found = figures(operating.read_text(), operating.name)
    temp = corner["temp"]
    rows = {}
    _, currents = columns(operating.with_suffix(".forced.txt"), len(GENERATORS))
    for index, (key, name) in enumerate(GENERATORS.items()):
        conductance = need(found, key, "conductance", operating.name)
        if not conductance > 0:
            raise SummaryError(f"{operating.name}: conductance {conductance} of {name} is not positive")
        single = referral.thermal_vin(conductance, temp, "feedback")
        rows[key] = {
            "generator": name,
            "vsg": need(found, key, "vsg", operating.name),
            "resistance": 1 / conductance,
            "transfer": need(found, key, "transfer", operating.name),
            "level": need(found, key, "level", operating.name),
            "vin_one": single,
            "vin_two": math.sqrt(2) * single,
            "vdd_current": need(found, key, "vdd_current", operating.name),
            "vcm_current": need(found, key, "vcm_current", operating.name),
            "vss_current": need(found, key, "vss_current", operating.name),
            "vpr_conductance": need(found, key, "vpr_conductance", operating.name),
            "vpr_capacitance": need(found, key, "vpr_capacitance", operating.name),
            "crossings": sign_changes(currents[index]),
            "deck": operating.name.replace(".log", ".sp"),
        }

    elements = find_job(out, "elements", corner)
    found = figures(elements.read_text(), elements.name)
    element = {key: need(found, "element", key, elements.name) for key in ("p_conductance", "p_reverse", "n_reverse")}
    conductance, transfer = hand_check(rows["a"], element, temp)
    rows["a"].update({"hand_resistance": 1 / conductance, "hand_transfer": transfer, "element": element,
                      "elements_deck": elements.name.replace(".log", ".sp")})

    wells = find_job(out, "wells", corner)
    well_current = need(figures(wells.read_text(), wells.name), "well", "well_current", wells.name)

    settle = find_job(out, "settle", corner)
    end = need(figures(settle.read_text(), settle.name), "settle", "end_time", settle.name)
    stop = float(settle.stem.rsplit("_", 1)[1])
    if end < stop * (1 - 1e-9):
        raise SummaryError(f"{settle.name} stopped at {end} s, short of {stop} s")
    time, traces = columns(settle.with_suffix(".settle.txt"), 4)
    for number, key in enumerate(SETTLED):
        final = -rows[key]["vsg"]
        high, low = traces[2 * number], traces[2 * number + 1]
        rows[key].update({
            "settle_from_vcm": settling_time(time, high, final),
            "settle_from_vss": settling_time(time, low, final),
            "end_from_vcm": float(high[-1]) - final,
            "end_from_vss": float(low[-1]) - final,
            "settle_deck": settle.name.replace(".log", ".sp"),
            "settle_stop": stop,
        })
    fine = sorted(Path(out).glob(f"{job_name('settle_fine', corner)}_*.log"))
    if len(fine) > 1:
        raise SummaryError(f"{len(fine)} settle_fine logs at {corner['name']}, not one or none")
    if fine:
        fine = fine[0]
        end = need(figures(fine.read_text(), fine.name), "settle", "end_time", fine.name)
        stop = float(fine.stem.rsplit("_", 1)[1])
        if end < stop * (1 - 1e-9):
            raise SummaryError(f"{fine.name} stopped at {end} s, short of {stop} s")
        time, traces = columns(fine.with_suffix(".settle.txt"), 4)
        final = -rows["a"]["vsg"]
        rows["a"]["fine"] = {"from_vcm": settling_time(time, traces[0], final),
                             "from_vss": settling_time(time, traces[1], final),
                             "end_from_vcm": float(traces[0][-1]) - final,
                             "end_from_vss": float(traces[1][-1]) - final,
                             "deck": fine.name.replace(".log", ".sp"), "stop": stop}
    return rows, well_current


def engineering(value, unit):
    prefixes = ((1e15, "P"), (1e12, "T"), (1e9, "G"), (1e6, "M"), (1, ""), (1e-3, "m"), (1e-6, "u"),
                (1e-9, "n"), (1e-12, "p"), (1e-15, "f"), (1e-18, "a"))
    if value == 0:
        return f"0 {unit}"
    for scale, prefix in prefixes:
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def seconds(value, stop):
    return f"not within {stop:g} s" if value is None else engineering(value, "s")


def tables(out):
    corners = corner_list.table_corners()
    results = {corner["name"]: corner_figures(out, corner) for corner in corners}
    lines = []
    for key, name in GENERATORS.items():
        lines += [f"### {name}", "",
                  "| Corner | vsg (V) | R of the stack | DC transfer | VIN one stack (uVrms) | VIN two stacks (uVrms) "
                  "| VDD current | VCM current | VSS current | Zero crossings | Deck |",
                  "|---|---|---|---|---|---|---|---|---|---|---|"]
        for corner in corners:
            row = results[corner["name"]][0][key]
            flag = "" if row["transfer"] >= TRANSFER_MINIMUM else " (below 0.1)"
            lines.append(f"| {corner['name']} | {row['vsg']:.4f} | {engineering(row['resistance'], 'Ohm')} "
                         f"| {row['transfer']:.3f}{flag} | {row['vin_one'] * 1e6:.3g} | {row['vin_two'] * 1e6:.3g} "
                         f"| {engineering(row['vdd_current'], 'A')} | {engineering(row['vcm_current'], 'A')} "
                         f"| {engineering(row['vss_current'], 'A')} | {row['crossings']} | {row['deck']} |")
        lines.append("")
    lines += ["### Settling of VPR and the node that it drives", "",
              "| Corner | Generator | From VCM | From VSS | End offset from VCM start (mV) "
              "| End offset from VSS start (mV) | VPR conductance | VPR capacitance | C/G | Deck |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for key in SETTLED:
            row = results[corner["name"]][0][key]
            lines.append(f"| {corner['name']} | {row['generator']} | {seconds(row['settle_from_vcm'], row['settle_stop'])} "
                         f"| {seconds(row['settle_from_vss'], row['settle_stop'])} | {row['end_from_vcm'] * 1e3:.3f} "
                         f"| {row['end_from_vss'] * 1e3:.3f} | {engineering(row['vpr_conductance'], 'S')} "
                         f"| {engineering(row['vpr_capacitance'], 'F')} "
                         f"| {engineering(row['vpr_capacitance'] / row['vpr_conductance'], 's')} | {row['settle_deck']} |")
    lines += ["", "### Second simulation of the settling of lna_prbias, abstol 1e-17 and half the step ceiling", "",
              "| Corner | From VCM | From VSS | End offset from VCM start (mV) | End offset from VSS start (mV) | Deck |",
              "|---|---|---|---|---|---|"]
    for corner in corners:
        fine = results[corner["name"]][0]["a"].get("fine")
        if fine:
            lines.append(f"| {corner['name']} | {seconds(fine['from_vcm'], fine['stop'])} "
                         f"| {seconds(fine['from_vss'], fine['stop'])} | {fine['end_from_vcm'] * 1e3:.3f} "
                         f"| {fine['end_from_vss'] * 1e3:.3f} | {fine['deck']} |")
    lines += ["", "### lna_prbias against the two-conductance model", "",
              "| Corner | One diffusion at zero bias | p+ diffusion at 0.2 V reverse | n+ diffusion at 0.5 V reverse "
              "| n+ over p+ | R by the model | R simulated | Transfer by the model | Transfer simulated | Deck |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        row = results[corner["name"]][0]["a"]
        element = row["element"]
        lines.append(f"| {corner['name']} | {engineering(1 / element['p_conductance'], 'Ohm')} "
                     f"| {engineering(element['p_reverse'], 'A')} | {engineering(element['n_reverse'], 'A')} "
                     f"| {element['n_reverse'] / element['p_reverse']:.3f} | {engineering(row['hand_resistance'], 'Ohm')} "
                     f"| {engineering(row['resistance'], 'Ohm')} | {row['hand_transfer']:.3f} | {row['transfer']:.3f} "
                     f"| {row['elements_deck']} |")
    lines += ["", "### One replica well on VCM", "", "| Corner | Well current | Deck |", "|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner['name']} | {engineering(results[corner['name']][1], 'A')} "
                     f"| {job_name('wells', corner)}.sp |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: summary.py OUT")
    text = tables(argv[1])
    (Path(argv[1]) / "tables.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv)
