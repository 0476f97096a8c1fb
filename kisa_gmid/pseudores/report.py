import argparse
import sys
import time
from pathlib import Path

from kisa_gmid import corners as corner_list
from kisa_gmid import spice
from kisa_gmid.pseudores import referral, study

PREFIXES = ((1e15, "P"), (1e12, "T"), (1e9, "G"), (1e6, "M"), (1.0, ""))


def ohms(value):
    for scale, prefix in PREFIXES:
        if value >= scale:
            return f"{value / scale:.3g} {prefix}Ohm"
    return f"{value:.3g} Ohm"


def volts(value, digits=3):
    # rounded first, so that a node a few microvolts below 0 V reads 0.000 and not -0.000
    return f"{round(value, digits) + 0.0:.{digits}f}"


def microvolts(value):
    return f"{value * 1e6:.3g}"


def hertz(value):
    return f"{value:.3g}"


def summary(table):
    """The answers that the study gives: best paths, the 56 TOhm question and the gmin check."""
    corners = study.corner_names(table)
    answer = {"hold": {}, "best_at": {}, "best": {}, "drawn": {}, "near_best": {}}
    for corner in corners:
        answer["hold"][corner] = study.holding(table, corner)
        answer["best_at"][corner] = {kind: study.best_at(table, kind, corner) for kind in study.KINDS}
    for kind in study.KINDS:
        answer["best"][kind] = {
            "plan": study.best_path(table, kind, allowed_only=True),
            "plan_level": study.best_path(table, kind, allowed_only=True,
                                          level_tolerance=study.LEVEL_TOLERANCE),
            "element": study.best_path(table, kind, allowed_only=False, tie="element"),
        }
        answer["near_best"][kind] = study.near_best(table, kind)
    answer["carrying"] = study.carrying_pick(table)
    answer["carrying_at"] = {corner: study.best_at(table, "feedback", corner, allowed_only=True,
                                                   level_tolerance=study.LEVEL_TOLERANCE,
                                                   transfer_minimum=study.TRANSFER_MINIMUM)
                             for corner in corners}
    answer["not_solved"] = study.not_solved(table)
    answer["gmin"] = table["gmin_check"]
    return answer


def path_rows(table, kind, corner):
    rows = []
    for path in table["paths"]:
        if path["kind"] != kind:
            continue
        result = path["corners"][corner]
        if result["status"] != "solved":
            blank = "| " * (7 if kind == "feedback" else 6)
            rows.append(f"| {path['name']} | not solved {blank}| {result['log'][0]} |")
            continue
        ratio = result.get("ratio", {})
        cells = [ohms(result["resistance"]), volts(result["level"])]
        if kind == "feedback":
            cells.append(f"{result['transfer']:.3g}")
        cells += [f"{ratio[f'{f:g}']:.2e}" if ratio else "" for f in study.REPORT_FREQUENCIES]
        cells += [microvolts(result["vin_kit"]) if "vin_kit" in result else "", microvolts(result["vin_thermal"])]
        rows.append(f"| {path['name']} | " + " | ".join(cells) + " | |")
    return rows


def markdown(table):
    """The study's tables as Markdown, each naming the command that made it."""
    command = table["command"]
    lines = []
    for kind in study.KINDS:
        through = "Cseries = 0.4 pF" if kind == "feedback" else "Cs = 0.5 pF"
        for corner in table["corners"]:
            name = corner["name"]
            transfer = " DC transfer |" if kind == "feedback" else ""
            lines += [
                f"### {kind.capitalize()} paths at {name} ({corner['process']}, {corner['temp']:g} C)",
                "",
                f"Made by `{command}`. Noise referred to VIN through {through} over 5 Hz to 200 Hz.",
                "",
                f"| Path | R | DC level (V) |{transfer} kit/4kTG 5 Hz | kit/4kTG 20 Hz | kit/4kTG 100 Hz "
                "| VIN kit (uVrms) | VIN 4kTG (uVrms) | Note |",
                "|---|---|---|" + ("---|" if transfer else "") + "---|---|---|---|---|---|",
            ]
            lines += path_rows(table, kind, name)
            lines.append("")
    lines += pick_rows(table)
    lines += gmin_rows(table)
    return "\n".join(lines) + "\n"


def pick_rows(table):
    """The feedback path that carries DC, or the one that comes nearest, at every corner."""
    pick = study.carrying_pick(table)
    name = pick["path"] or (pick["partial"] or {}).get("path")
    lines = ["### Feedback pick", "", f"Made by `{table['command']}`. "]
    if pick["path"]:
        lines[-1] += (f"{name} is the allowed feedback path that holds its level within "
                      f"{study.LEVEL_TOLERANCE * 1e3:g} mV and a DC transfer of at least "
                      f"{study.TRANSFER_MINIMUM:g} at every solved corner, with the greatest worst-corner resistance.")
    elif name:
        partial = pick["partial"]
        lines[-1] += (f"No allowed feedback path holds its level and a DC transfer of at least "
                      f"{study.TRANSFER_MINIMUM:g} at every solved corner. {name} comes nearest, with the "
                      f"transfer met at {', '.join(partial['meets']) or 'no corner'} and missed at "
                      f"{', '.join(partial['misses'])}.")
    else:
        lines[-1] += "No allowed feedback path holds its level at every solved corner."
        return lines + [""]
    lines[-1] += (f" The high-pass corner is DC transfer x G / (2 pi Cf) with Cf = "
                  f"{referral.CF * 1e15:g} fF.")
    lines += ["", "| Corner | R | DC transfer | DC level (V) | VIN 4kTG (uVrms) | High-pass corner (Hz) |",
              "|---|---|---|---|---|---|"]
    path = study.find_path(table, name)
    for corner, result in path["corners"].items():
        if result["status"] != "solved":
            lines.append(f"| {corner} | not solved | | | | {result['log'][0]} |")
            continue
        corner_hz = referral.high_pass(result["conductance"], result["transfer"])
        lines.append(f"| {corner} | {ohms(result['resistance'])} | {result['transfer']:.3g} | "
                     f"{volts(result['level'])} | {microvolts(result['vin_thermal'])} | {hertz(corner_hz)} |")
    lines += ["", "The allowed feedback path with the greatest resistance at each corner that holds its level at "
              f"every solved corner and a DC transfer of at least {study.TRANSFER_MINIMUM:g} at that corner alone:",
              "", "| Corner | Path | R | DC transfer | VIN 4kTG (uVrms) |", "|---|---|---|---|---|"]
    for corner in study.corner_names(table):
        best = study.best_at(table, "feedback", corner, allowed_only=True, level_tolerance=study.LEVEL_TOLERANCE,
                             transfer_minimum=study.TRANSFER_MINIMUM)
        if best is None:
            lines.append(f"| {corner} | none | | | |")
            continue
        result = study.lookup(table, best["path"], corner)
        lines.append(f"| {corner} | {best['path']} | {ohms(result['resistance'])} | {result['transfer']:.3g} | "
                     f"{microvolts(result['vin_thermal'])} |")
    return lines + [""]


def gmin_rows(table):
    lines = [
        "### gmin check",
        "",
        f"Made by `{table['command']}`, which reruns the chosen paths at gmin 1e-21 S.",
        "",
        "| Path | Corner | R at gmin 1e-18 S | R at gmin 1e-21 S | Change of G | DC level at 1e-18 S / 1e-21 S (V) "
        "| DC transfer at 1e-18 S / 1e-21 S |",
        "|---|---|---|---|---|---|---|",
    ]
    for entry in table["gmin_check"]:
        if entry["status"] != "solved":
            lines.append(f"| {entry['path']} | {entry['corner']} | not solved | | | | {entry['log'][0]} |")
            continue
        lines.append(f"| {entry['path']} | {entry['corner']} | {ohms(1 / entry['conductance'])} | "
                     f"{ohms(1 / entry['conductance_low'])} | {entry['change']:+.3%} | "
                     f"{volts(entry['level'], 4)} / {volts(entry['level_low'], 4)} | "
                     f"{entry['transfer']:.3g} / {entry['transfer_low']:.3g} |")
    return lines + [""]


def describe(table):
    """Plain-text lines with the study's answers, for the terminal."""
    answer = summary(table)
    lines = [f"pseudores: {len(table['paths'])} paths at {len(table['corners'])} corners, "
             f"{table['runs']} ngspice runs, {table['seconds']:.0f} s"]
    for corner, names in answer["hold"].items():
        best = answer["best_at"][corner]
        text = ", ".join(f"{kind} {best[kind]['path']} {ohms(best[kind]['resistance'])}"
                         for kind in study.KINDS if best[kind])
        lines.append(f"pseudores: {corner}: {len(names)} paths hold {ohms(study.HOLD)}; best {text}")
    for kind, picks in answer["best"].items():
        for label, pick in picks.items():
            if pick:
                unsolved = f", not solved at {', '.join(pick['not_solved'])}" if pick["not_solved"] else ""
                lines.append(f"pseudores: {kind} {label}: {pick['path']}, worst {pick['corner']} "
                             f"{ohms(pick['resistance'])}{unsolved}")
    carrying = answer["carrying"]
    if carrying["path"]:
        pick = carrying["pick"]
        lines.append(f"pseudores: feedback carrying DC: {pick['path']}, worst {pick['corner']} "
                     f"{ohms(pick['resistance'])}")
    elif carrying["partial"]:
        partial = carrying["partial"]
        lines.append(f"pseudores: feedback carrying DC: none at every corner; nearest {partial['path']}, "
                     f"transfer met at {', '.join(partial['meets']) or 'no corner'}")
    else:
        lines.append("pseudores: feedback carrying DC: none")
    for corner, best in answer["carrying_at"].items():
        text = f"{best['path']} {ohms(best['resistance'])}" if best else "none"
        lines.append(f"pseudores: feedback carrying DC at {corner} alone: {text}")
    for kind, names in answer["near_best"].items():
        lines.append(f"pseudores: {kind}: {len(names)} allowed paths that hold their level lie within 1% "
                     f"of the best: {', '.join(names)}")
    for entry in answer["gmin"]:
        if entry["status"] == "solved":
            lines.append(f"pseudores: gmin {entry['path']} at {entry['corner']}: G moves {entry['change']:+.3%}"
                         f"{'' if entry['holds'] else ' (more than 1%)'}")
        else:
            lines.append(f"pseudores: gmin {entry['path']} at {entry['corner']}: not solved")
    for name, corner, log in answer["not_solved"]:
        lines.append(f"pseudores: not solved: {name} at {corner}: {log[0]}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m kisa_gmid.pseudores",
        description="Tabulate candidate pseudo-resistor paths at every locked corner.")
    parser.add_argument("--out", default="build/pseudores", help="folder for the table and the runs")
    parser.add_argument("--jobs", type=int, default=study.JOBS, help="ngspice runs at once (default: all cores)")
    parser.add_argument("--report-only", action="store_true", help="read the table and print, without running")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if not args.report_only:
            study.build(args.out, jobs=args.jobs)
        table = study.read_table(args.out)
        (Path(args.out) / "tables.md").write_text(markdown(table))
    except (study.StudyError, referral.ReferralError, corner_list.CornerError, spice.SpiceError) as error:
        print(f"pseudores: {error}", file=sys.stderr)
        return 1
    for line in describe(table):
        print(line)
    print(f"pseudores: done in {time.monotonic() - start:.0f} s")
    return 0
