"""Write doc/input_range.md from the logs of `make input-range`, or tell the sweep whether to go on.

Usage: python3 tools/input_range.py OUT.md NOISE.log... -- RUN.log...
       python3 tools/input_range.py --go RUN.log    exit 0 to go on, 3 to stop (printing why), 1 on error
Each RUN log is build/inrange/CORNER/OMA.log: the command on its first line, then all that the sim
printed, then its seconds and exit status; or a single 'stopped:' line for a run the sweep skipped.
Each NOISE log is build/inrange/noise/CORNER.log, a sim of the sign-off configuration's noise bench."""
import re
import sys
from pathlib import Path

RANGES = ("high", "low")
FIGURE = re.compile(r"([A-Za-z_]\w*)=(\S+)")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
ROW_NAME = {"func_high": "high", "func_low": "low"}
NO_VALUE = ("failed", "not measured")      # signoff's words for a row whose runs gave no figure
Q_FACTOR = 7                 # OMA = 2 Q sigma for a Gaussian noise sigma at the slicer's input
STOP = 3


class RangeError(Exception):
    pass


def oma_of(path):
    try:
        return float(path.stem)
    except ValueError:
        raise RangeError(f"{path}: the file name is not an OMA in uA") from None


def log_lines(path):
    path = Path(path)
    if not path.is_file():
        raise RangeError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise RangeError(f"{path}: empty")
    return path, lines


def finished(path, lines):
    """(command, seconds, exit, body lines) of a log that ran to its end."""
    if not lines[0].startswith("command: "):
        raise RangeError(f"{path}: the first line is neither the command nor 'stopped:'")
    if len(lines) < 3 or not lines[-1].startswith("exit: ") or not lines[-2].startswith("seconds: "):
        raise RangeError(f"{path}: no seconds and exit status at the end, so the run did not finish")
    try:
        seconds, status = int(lines[-2][len("seconds: "):]), int(lines[-1][len("exit: "):])
    except ValueError:
        raise RangeError(f"{path}: garbled seconds or exit status") from None
    return lines[0][len("command: "):], seconds, status, lines[1:-2]


def post_reasons(run_folder, corner):
    """{range: reason} of the ranges that benches/link_each.py could not measure, from its log."""
    post = run_folder / "spec" / "link" / corner / "post.log"
    reasons = {}
    if post.is_file():
        for line in post.read_text().splitlines():
            match = re.match(r"^link_each\.py: (high|low) range: (.*)$", line)
            if match:
                reasons[match[1]] = match[2]
            elif line.startswith("link_each.py: "):
                reasons.setdefault("both", line[len("link_each.py: "):])
    return reasons


def core_view(run_folder, corner):
    """'extracted' or 'schematic': how the TIA core entered the run, from signoff's cells.spice header."""
    cells = run_folder / "spec" / "link" / corner / "cells.spice"
    if not cells.is_file():
        return ""
    head = cells.read_text()[:20000]
    if "tia_core, extracted" in head:
        return "extracted"
    return "schematic" if "tia_core" in head else ""


def deck_settings(run_folder, corner):
    """'STEP, reltol R': the transient's largest step and the last reltol of the run's deck, or ''."""
    deck = run_folder / "spec" / "link" / corner / "run.sp"
    if not deck.is_file():
        return ""
    text = deck.read_text()
    steps = re.findall(r"^\s*tran\s+\S+\s+\S+\s+\S+\s+(\S+)", text, flags=re.M)
    reltols = re.findall(r"^\.option.*\breltol=(\S+)", text, flags=re.M | re.I)
    if not steps or not reltols:
        raise RangeError(f"{deck}: no tran line with a largest step, or no reltol")
    return f"{steps[-1]}, reltol {reltols[-1]}"


def read_run(path):
    """{corner, oma, stopped, command, seconds, exit, core, high: result, low: result}, where a result
    is {errors: int or None, status: received, errors or failed, text}."""
    path, lines = log_lines(path)
    corner, oma = path.parent.name, oma_of(path)
    run = {"corner": corner, "oma": oma, "path": str(path)}
    if lines[0].startswith("stopped: "):
        if len(lines) != 1:
            raise RangeError(f"{path}: a stopped run's log has one line")
        return run | {"stopped": lines[0][len("stopped: "):]}
    command, seconds, status, body = finished(path, lines)
    run |= {"stopped": "", "command": command, "seconds": seconds, "exit": status}

    figures, fault, rows, other = {}, "", {}, []
    label = f"link {corner}: "
    for line in body:
        row = ROW.match(line)
        if line.startswith(label):
            summary = line[len(label):]
            pairs = [part.strip() for part in summary.split(", ")]
            matched = [FIGURE.fullmatch(part) for part in pairs]
            if all(matched):
                figures.update(match.groups() for match in matched)
            else:
                fault = summary
        elif row:
            if row[1] not in ROW_NAME:
                raise RangeError(f"{path}: unexpected row {row[1]}")
            rows[ROW_NAME[row[1]]] = (row[2], row[3])
        elif line.strip() and not line.startswith("Not a sign-off."):
            other.append(line.strip())

    run_folder = path.with_suffix("")
    reasons = post_reasons(run_folder, corner)
    run["core"] = core_view(run_folder, corner)
    run["settings"] = deck_settings(run_folder, corner)
    if not rows:
        text = fault or "; ".join(other) or f"the sim printed no row (exit {status})"
        for name in RANGES:
            run[name] = {"errors": None, "status": "failed", "text": reasons.get(name, text)}
        return run
    for name in RANGES:
        if name not in rows:
            raise RangeError(f"{path}: no row func_{name} though the other range has one")
        verdict, text = rows[name]
        value = figures.get(f"errors_{name}")
        if value is None:
            if not verdict.startswith(NO_VALUE):
                raise RangeError(f"{path}: row func_{name} is {verdict} with no figure")
            run[name] = {"errors": None, "status": "failed",
                         "text": reasons.get(name) or reasons.get("both") or fault or text}
            continue
        try:
            errors = int(float(value))
        except ValueError:
            raise RangeError(f"{path}: errors_{name} = {value} is not a number") from None
        if errors < 0 or float(value) != errors:
            raise RangeError(f"{path}: errors_{name} = {value} is not a count")
        if verdict.startswith("met") != (errors == 0) or not verdict.startswith(("met", "missed")):
            raise RangeError(f"{path}: row func_{name} is {verdict} with {errors} errors")
        run[name] = {"errors": errors, "status": "received" if errors == 0 else "errors", "text": ""}
    return run


def received(run, name):
    return not run["stopped"] and run[name]["status"] == "received"


def go_on(path):
    """(True, '') to run the next OMA of this direction, or (False, why) once both ranges failed here."""
    run = read_run(path)
    if run["stopped"]:
        return False, f"the run at {run['oma']:g} uA was skipped too"
    if not any(received(run, name) for name in RANGES):
        return False, f"neither range received at {run['oma']:g} uA"
    return True, ""


def span(runs, corner, name, nominal=40.0):
    """(smallest, largest) OMA received with no error such that every swept OMA between it and the
    nominal was received too, each with the nearest failure beyond it (None where the sweep ends);
    None when the nominal itself was not received. Also the OMAs received outside that span."""
    at = {run["oma"]: run for run in runs if run["corner"] == corner}
    if nominal not in at:
        raise RangeError(f"no run at the nominal {nominal:g} uA at {corner}")
    ran = sorted(oma for oma, run in at.items() if not run["stopped"])
    outside = []
    if not received(at[nominal], name):
        return None, [oma for oma in ran if received(at[oma], name)]
    index = ran.index(nominal)
    low = index
    while low > 0 and received(at[ran[low - 1]], name):
        low -= 1
    high = index
    while high < len(ran) - 1 and received(at[ran[high + 1]], name):
        high += 1
    outside = [oma for oma in ran[:low] + ran[high + 1:] if received(at[oma], name)]
    below = ran[low - 1] if low > 0 else None
    above = ran[high + 1] if high < len(ran) - 1 else None
    return (ran[low], below, ran[high], above), outside


def read_noise(path):
    """(corner, irn_high in nA, command, seconds, exit) of a noise bench log."""
    path, lines = log_lines(path)
    command, seconds, status, body = finished(path, lines)
    corner = path.stem
    value = None
    for line in body:
        if line.startswith(f"noise {corner}: "):
            for part in line.split(": ", 1)[1].split(", "):
                match = FIGURE.fullmatch(part.strip())
                if match and match[1] == "irn_high_na":
                    value = match[2]
    if value is None:
        raise RangeError(f"{path}: no irn_high_na figure")
    try:
        irn = float(value)
    except ValueError:
        raise RangeError(f"{path}: irn_high_na = {value} is not a number") from None
    if not irn > 0:
        raise RangeError(f"{path}: irn_high_na = {value} is not positive")
    cells = path.with_suffix("") / "spec" / "noise" / corner / "cells.spice"
    head = cells.read_text()[:20000] if cells.is_file() else ""
    core = "extracted" if "tia_core, extracted" in head else "schematic" if "tia_core" in head else "unknown"
    return {"corner": corner, "irn_na": irn, "command": command, "seconds": seconds, "exit": status, "core": core}


def result_text(run, name):
    if run["stopped"]:
        return "not run"
    result = run[name]
    if result["status"] == "failed":
        return f"no figure ({result['text']})"
    return f"{result['errors']} error" + ("" if result["errors"] == 1 else "s")


def fmt(oma):
    return f"{oma:g}"


def report(out, noises, runs):
    corners = list(dict.fromkeys(run["corner"] for run in runs))
    omas = sorted({run["oma"] for run in runs})
    keys = [(run["corner"], run["oma"]) for run in runs]
    if len(set(keys)) != len(keys):
        raise RangeError("two logs of the same corner and OMA")
    made = [run for run in runs if not run["stopped"]]
    seconds = sum(run["seconds"] for run in made) + sum(noise["seconds"] for noise in noises)
    views = sorted({run["core"] or "unknown" for run in made})

    lines = ["# Input range", "",
             "We ran the link bench (benches/link.sp, two receivers, the high range and the low range) with"
             " its light scaled from the nominal 0 <-> 40 uA to 0 <-> OMA, so its average is OMA/2. The wake-up"
             " preamble and the PRBS-7 data of both receivers scale together and nothing else in the deck"
             " changes. The OMA is swept by factors of two from 40 uA, down and up, at tt and ss_cold, and a"
             " direction stops once neither range receives. Each receiver is judged alone by"
             " benches/link_each.py, with the decisions of benches/link.py. A range is received at an OMA when"
             " its 127 PRBS-7 bits come out with no error.", "",
             f"The TIA core entered these runs as: {', '.join(views)} (the sign-off configuration's layout and"
             " parasitics, read from each run's netlist). Every other block is simulated from its schematic, and the"
             " sequencer from its gate netlist.", "",
             f"This file is generated by tools/input_range.py (`make input-range`) from its logs, so it is not"
             " edited by hand.", "",
             "## Input range per range and corner", "",
             "The smallest and the largest OMA received with no error, such that every swept OMA between it and"
             " 40 uA was received too. The true limit lies between that OMA and the next one swept, which was not"
             f" received. The sweep's floor is {fmt(omas[0])} uA and its ceiling {fmt(omas[-1])} uA, and where it"
             " ended first, the range reaches at least that far.", "",
             "| range | corner | smallest received (uA) | next below, not received (uA) | largest received (uA)"
             " | next above, not received (uA) |",
             "|---|---|---|---|---|---|"]
    notes = []
    for name in RANGES:
        for corner in corners:
            found, outside = span(runs, corner, name)
            if found is None:
                lines.append(f"| {name} | {corner} | not received at 40 uA | | | |")
            else:
                smallest, below, largest, above = found
                lines.append(f"| {name} | {corner} | {fmt(smallest)} | {fmt(below) if below else 'end of sweep'}"
                             f" | {fmt(largest)} | {fmt(above) if above else 'end of sweep'} |")
            if outside:
                notes.append(f"The {name} range at {corner} was also received at "
                             + ", ".join(fmt(oma) for oma in outside) + " uA, beyond a failure.")
    if notes:
        lines += [""] + notes

    lines += ["", "## The low end and noise", "",
              "Devices are silent in ngspice's transient analysis, so these runs have no noise and their low end"
              " is set by the residual offset and the preamble's phase, not by noise. A noise-limited estimate"
              f" comes from the noise row: for Q = {Q_FACTOR} the OMA must be {2 * Q_FACTOR} times the"
              " input-referred noise current (rms, integrated to 1.5 GHz). The low end that binds is the larger of"
              " the two.", "",
              "| range | corner | input-referred noise (nA) | OMA for Q = 7 (uA) | smallest received, no noise (uA) |",
              "|---|---|---|---|---|"]
    for noise in noises:
        found = span(runs, noise["corner"], "high")[0] if noise["corner"] in corners else None
        smallest = fmt(found[0]) if found else "not run" if noise["corner"] not in corners else "none"
        lines.append(f"| high | {noise['corner']} | {noise['irn_na']:g} | {2 * Q_FACTOR * noise['irn_na'] / 1000:.3g}"
                     f" | {smallest} |")
    noise_views = sorted({noise["core"] for noise in noises})
    lines += ["", "The noise bench (benches/noise.sp) has the high range alone, so the low range's noise was not"
              " run and its noise-limited low end is not given here. The noise runs used the sign-off"
              f" configuration, and the TIA core entered them as: {', '.join(noise_views) or 'none run'}.", ""]

    lines += ["## Runs", "",
              "Every run of the sweep, with its bit errors per range. A range with no figure could not be"
              " measured (no defined phase in its preamble, or ready late) and counts as not received. 'not"
              " run' marks an OMA that the sweep skipped after both ranges failed. The largest step and reltol"
              " are read from each run's deck.", "",
              "| corner | OMA (uA) | average (uA) | high range | low range | TIA core | largest step, reltol"
              " | seconds |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        for oma in omas:
            for run in runs:
                if run["corner"] == corner and run["oma"] == oma:
                    lines.append(f"| {corner} | {fmt(oma)} | {fmt(oma / 2)} | {result_text(run, 'high')}"
                                 f" | {result_text(run, 'low')} | {run.get('core', '') if not run['stopped'] else ''}"
                                 f" | {run.get('settings', '')} | {run.get('seconds', '')} |")
    lines += ["", f"{len(made)} link runs and {len(noises)} noise runs took {seconds} s in all, each on one core"
              f" ({seconds / 60:.0f} core-minutes).", ""]

    lines += ["## Commands", "", "Each sim has its own run folder, and its exit status is in its log:", ""]
    lines += [f"    {noise['command']}    # exit {noise['exit']}" for noise in noises]
    ordered = sorted(made, key=lambda run: (corners.index(run["corner"]), run["oma"]))
    lines += [f"    {run['command']}    # exit {run['exit']}" for run in ordered]
    skipped = [run for run in runs if run["stopped"]]
    if skipped:
        lines += ["", "Skipped by the sweep:", ""]
        lines += [f"- {run['corner']}, {fmt(run['oma'])} uA: {run['stopped']}" for run in skipped]
    lines += ["", "The decks were written by `python3 tools/inrange_deck.py OMA build/inrange/decks/link_OMAu.sp`.", ""]
    return "\n".join(lines)


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--go":
            go, why = go_on(argv[2])
            if not go:
                print(f"stopped: {why}")
                return STOP
            return 0
        if len(argv) < 4 or "--" not in argv[2:]:
            sys.exit(__doc__)
        split = argv.index("--", 2)
        noises = [read_noise(path) for path in argv[2:split]]
        runs = [read_run(path) for path in argv[split + 1:]]
        if not runs:
            raise RangeError("no run log given")
        text = report(argv[1], noises, runs)
    except RangeError as error:
        sys.stderr.write(f"input_range.py: {error}\n")
        return 1
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
