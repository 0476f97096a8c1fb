import argparse
import json
import shlex
import sys
import time
from pathlib import Path

from kisa_gmid import corners as corner_list
from kisa_gmid.sizing import devices, lna
from kisa_gmid.tables import table as tables


def engineering(value, unit):
    return f"{value:.3g} {unit}"


def markdown(design, results, command):
    limits = design.limits
    lines = ["# LNA sizing report", "",
             f"Written by `{command}` from the specification's current limit of "
             f"{limits['iq'] * 1e9:g} nA and noise limit of {limits['noise'] * 1e6:g} uVrms, the device tables "
             "and the pseudo-resistor table. Every figure is the sizing's prediction from the tables; the "
             "op and noise benches measure the schematic.", ""]

    lines += ["## Sizes", "", "| Block | Device | W (um) | L (um) | Count |", "|---|---|---|---|---|"]
    sizes = lna.sizes(design)
    pair = sizes["input_pair"]
    lines.append(f"| input pair, each | {pair['device']} | {pair['w']:g} | {pair['l']:g} | {pair['fingers']} fingers |")
    for name in ("nunit", "punit"):
        entry = sizes[name]
        lines.append(f"| {name} | {entry['device']} | {entry['w']:g} | {entry['l']:g} | {entry['series']} in series |")
    ota = sizes["ota"]
    for name in ("ncascode", "pcascode"):
        entry = ota[name]
        lines.append(f"| {name} | {entry['device']} | {entry['w']:g} | {entry['l']:g} | {entry['m']} |")
    entry = sizes["cmfb"]["pair"]
    lines.append(f"| CMFB pair, each | {entry['device']} | {entry['w']:g} | {entry['l']:g} | {entry['m']} |")
    entry = sizes["servo"]["pair"]
    lines.append(f"| CM servo pair, each | {entry['device']} | {entry['w']:g} | {entry['l']:g} | {entry['m']} |")
    entry = sizes["servo"]["cap"]
    lines.append(f"| CM servo capacitor | {entry['device']} | {entry['w']:g} | {entry['l']:g} | {entry['m']} fingers |")
    entry = sizes["bias"]["ncascode_replica"]
    lines.append(f"| VBNC replica | {entry['device']} | {entry['w']:g} | {entry['l']:g} | {entry['m']} |")
    entry = sizes["vcm"]
    lines.append(f"| VCM divider diode | {entry['device']} | {entry['w']:g} | {entry['l']:g} | 5 |")
    lines += ["",
              f"The tail is {ota['tail_units']} source units, each folding sink {ota['fixed_units']} fixed and "
              f"{ota['steered_units']} steered and {sizes['servo']['units']} servo sink units, each output source "
              f"{ota['source_units']} unit. The CM servo's tail is {sizes['servo']['tail_series']} source units in "
              "series. "
              f"The VBNC replica sits on {sizes['bias']['sink_replica_units']} sink units and VBPC comes from "
              f"{sizes['bias']['pcascode_units']} source units in series. Cin is "
              f"{sizes['cap_array']['cin_units']} and Cf {sizes['cap_array']['cf_units']} units of "
              f"{sizes['cap_array']['unit_ff']:g} fF, for a gain of "
              f"{lna.equations.closed_loop_gain(design.cs, design.cin, design.cf):.3g} from VIN.", ""]

    lines += ["## Current", "", "| Branch | " + " | ".join(r["corner"]["name"] for r in results) + " |",
              "|---|" + "---|" * len(results)]
    for branch in results[0]["currents"]:
        lines.append(f"| {branch} | " + " | ".join(f"{r['currents'][branch] * 1e9:.3g}" for r in results) + " |")
    lines.append("| total (nA) | " + " | ".join(f"{r['iq'] * 1e9:.3g}" for r in results) + " |")
    lines += ["", f"The limit is {limits['iq'] * 1e9:g} nA.", ""]

    lines += ["## Headroom", "",
              "Each current source's VDS against the VDS at which it carries 98% of its saturated current, "
              f"with the outputs at their peaks of VCM plus and minus {lna.OUTPUT_PEAK:g} V.", "",
              "| Source | " + " | ".join(r["corner"]["name"] for r in results) + " |",
              "|---|" + "---|" * len(results)]
    for index, (name, _, _) in enumerate(results[0]["headroom"]):
        cells = []
        for r in results:
            _, vds, need = r["headroom"][index]
            mark = "" if vds >= need else " short"
            cells.append(f"{vds:.3f} / {need:.3f}{mark}")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines.append("")

    lines += ["## Devices", "", "| Corner | Device | ID (nA) | gm/ID (S/A) | gm (nS) | gds (pS) | VDS (V) |",
              "|---|---|---|---|---|---|---|"]
    for r in results:
        for name, point, vds in r["rows"]:
            lines.append(f"| {r['corner']['name']} | {name} | {point.current * 1e9:.3g} | {point.gm_id:.3g} | "
                         f"{point.gm * 1e9:.3g} | {point.gds * 1e12:.3g} | {vds:.3f} |")
    lines.append("")

    lines += ["## Poles", "", "| Pole (Hz) | " + " | ".join(r["corner"]["name"] for r in results) + " |",
              "|---|" + "---|" * len(results)]
    for name in results[0]["poles"]:
        lines.append(f"| {name} | " + " | ".join(f"{r['poles'][name]:.3g}" for r in results) + " |")
    lines.append("| CM loop margin by hand (deg) | " + " | ".join(f"{r['cm_margin']:.1f}" for r in results) + " |")
    lines.append("")
    units = ota["steered_units"] + ota["fixed_units"] + sizes["servo"]["units"]
    lines.append(f"The CMFB steers {ota['steered_units']} of the {units} "
                 "sink units of each side, the most that leave the "
                 f"common-mode loop {lna.CM_MARGIN:g} degrees by hand at every corner, with the CMC node and the "
                 "folding node as its poles above the crossover. The CM servo's capacitor has the fewest fingers "
                 f"that put its zero under {lna.SERVO_ZERO_SHARE:.3g} of the crossover at every corner.")
    lines.append("")

    lines += ["## Noise", "",
              f"Referred to VIN over {lna.LOW:g} Hz to {lna.HIGH:g} Hz, in uVrms. The OTA's devices are "
              "referred through the noise gain (Cseries + Cf + Cgg) / Cseries, with Cgg the whole gate capacitance of one pair device; the junctions of the OTA inputs "
              "and the feedback channels through Cseries, and the junctions of the proof masses through Cs. "
              f"The feedback channels are read from the pseudo-resistor table at a DC transfer of "
              f"{lna.FEEDBACK_TRANSFER:g}, where the VPR generator holds them. Cascode noise is left out.", "",
              "| Source | " + " | ".join(r["corner"]["name"] for r in results) + " |",
              "|---|" + "---|" * len(results)]
    for name in results[0]["noise"]["parts"]:
        lines.append(f"| {name} | " + " | ".join(f"{r['noise']['parts'][name] ** 0.5 * 1e6:.3g}" for r in results) + " |")
    lines.append("| total | " + " | ".join(f"{r['noise']['total'] * 1e6:.3g}" for r in results) + " |")
    lines.append("| noise gain | " + " | ".join(f"{r['noise']['ota']['noise_gain']:.3g}" for r in results) + " |")
    lines.append("")

    short = [(r["corner"]["name"], r["noise"]["total"]) for r in results if r["noise"]["total"] > limits["noise"]]
    lines += ["## Rows that a corner cannot meet", ""]
    if not short:
        lines.append("Every corner meets the current and noise limits in this prediction.")
    for name, total in short:
        r = next(x for x in results if x["corner"]["name"] == name)
        parts = r["noise"]["parts"]
        floor = (parts["junctions, two OTA inputs"] + parts["junctions, two proof masses"]) ** 0.5
        largest = max(parts, key=parts.get)
        if floor > limits["noise"]:
            cause = "so no OTA sizing meets the row there"
        else:
            cause = f"and the largest line is {largest} at {parts[largest] ** 0.5 * 1e6:.3g} uVrms"
        lines.append(f"- noise at {name}: {total * 1e6:.3g} uVrms against {limits['noise'] * 1e6:g} uVrms. "
                     f"The junction floor of the four high-impedance nodes is {floor * 1e6:.3g} uVrms, {cause}.")
    for r in results:
        if r["iq"] > limits["iq"]:
            lines.append(f"- current at {r['corner']['name']}: {r['iq'] * 1e9:.3g} nA against {limits['iq'] * 1e9:g} nA.")
        for name, vds, need in r["headroom"]:
            if vds < need:
                lines.append(f"- headroom at {r['corner']['name']}: {name} has {vds:.3f} V of the {need:.3f} V it needs.")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kisa-gmid size",
                                     description="Size the LNA from the specification and the device tables.")
    parser.add_argument("--limits", default="signoff/lna.limits.toml", help="the locked specification")
    parser.add_argument("--tables", default=str(tables.FOLDER), help="folder of the device tables")
    parser.add_argument("--pseudores", default="build/pseudores/pseudores.json", help="pseudo-resistor table")
    parser.add_argument("--out", default="build/sizing", help="folder for lna.sizes.json and report.md")
    args = parser.parse_args(argv)
    command = "kisa-gmid size " + " ".join(shlex.quote(a) for a in (argv if argv is not None else sys.argv[1:]))

    start = time.monotonic()
    out = Path(args.out)
    # a failed run leaves no older output behind to be taken for its own
    for name in ("lna.sizes.json", "report.md"):
        (out / name).unlink(missing_ok=True)
    try:
        limits = lna.read_limits(args.limits)
        pseudores = lna.load_pseudores(args.pseudores)
        design = lna.size(limits, lna.default_bridge(), Path(args.tables), pseudores)
        results = [lna.evaluate(design, corner) for corner in limits["corners"]]
        text = markdown(design, results, command.strip())
        sizes = lna.sizes(design)
        sizes["command"] = command.strip()
    except (lna.SizingError, devices.DeviceError, tables.TableError, corner_list.CornerError) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    path = out / "lna.sizes.json"
    temporary = path.with_suffix(".partial")
    temporary.write_text(json.dumps(sizes, indent=2) + "\n")
    temporary.replace(path)
    (out / "report.md").write_text(text)
    for r in results:
        print(f"{r['corner']['name']}: {r['iq'] * 1e9:.3g} nA, {r['noise']['total'] * 1e6:.3g} uVrms")
    print(f"size: wrote {path} and {out / 'report.md'} in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
