"""Write doc/input_range.md from the runs of `make input-range`, print the steady-light table, or tell a
sweep whether to go on.

Usage: python3 tools/input_range.py OUT.md NOISE.log... -- RUN.log...
       python3 tools/input_range.py --light RUN.log...   print the largest steady light per range
       python3 tools/input_range.py --go RUN.log    exit 0 to go on, 3 to stop (printing why), 1 on error
Each RUN log is build/inrange/OMAu_AVERAGEu.log: the command on its first line, then all that
`signoff run` printed, then its seconds and exit status; or a single 'stopped:' line for a run the
sweep skipped. The run's folder beside it holds signoff's report.json, from which every range at every
corner is read as received (its row passed) or not (its row failed). Nothing is judged here.
Each NOISE log is build/inrange/noise/CORNER.log, a sim of the sign-off configuration's noise bench."""
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "inrange" / "akela_rx_inrange.toml"
RANGES = ("high", "low")
NOMINAL_OMA = 40.0
NOMINAL_AVERAGE = 20.0
FIGURE = re.compile(r"([A-Za-z_]\w*)=(\S+)")
RECORD = re.compile(r"^record: (\S+) (\S+)\s*$")
RUN_NAME = re.compile(r"^([0-9.]+)u_([0-9.]+)u$")
STATUS = {"pass": "received", "fail": "missed"}
Q_FACTOR = 7                 # OMA = 2 Q sigma for a Gaussian noise sigma at the slicer's input
STOP = 3


class RangeError(Exception):
    pass


def config_rows(config=CONFIG):
    """(corners, {row: (range, corner)}) of the record configuration's link rows."""
    data = tomllib.loads(Path(config).read_text())
    corners = [corner["name"] for corner in data["corner"]]
    rows = {}
    for row in data["spec"]:
        match = re.fullmatch(r"link\.errors_(high|low)", row.get("figure", ""))
        if not match or len(row.get("corners", [])) != 1:
            raise RangeError(f"{config}: row {row['name']} is not one range's errors at one corner")
        rows[row["name"]] = (match[1], row["corners"][0])
    wanted = {(name, corner) for name in RANGES for corner in corners}
    if sorted(rows.values()) != sorted(wanted):
        raise RangeError(f"{config}: the rows do not hold each range at each corner exactly once")
    return corners, rows


def light_of(path):
    match = RUN_NAME.match(path.stem)
    if not match:
        raise RangeError(f"{path}: the file name is not OMAu_AVERAGEu")
    return float(match[1]), float(match[2])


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


def read_post(folder):
    """({range: reason}, {record: value}) from benches/link_each.py's log of one corner."""
    post = folder / "post.log"
    reasons, records = {}, {}
    if post.is_file():
        for line in post.read_text().splitlines():
            if match := re.match(r"^link_each\.py: (high|low) range: (.*)$", line):
                reasons[match[1]] = match[2]
            elif line.startswith("link_each.py: "):
                reasons.setdefault("both", line[len("link_each.py: "):])
            elif match := RECORD.match(line):
                try:
                    records[match[1]] = float(match[2])
                except ValueError:
                    raise RangeError(f"{post}: record {match[1]} = {match[2]} is not a number") from None
    return reasons, records


def core_view(folder):
    """'extracted' or 'schematic': how the TIA core entered the run, from signoff's cells.spice header."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        return ""
    head = cells.read_text()[:20000]
    if "tia_core, extracted" in head:
        return "extracted"
    return "schematic" if "tia_core" in head else ""


def deck_settings(folder):
    """'STEP, reltol R': the transient's largest step and the last reltol of the run's deck, or ''."""
    deck = folder / "run.sp"
    if not deck.is_file():
        return ""
    text = deck.read_text()
    steps = re.findall(r"^\s*tran\s+\S+\s+\S+\s+\S+\s+(\S+)", text, flags=re.M)
    reltols = re.findall(r"^\.option.*\breltol=(\S+)", text, flags=re.M | re.I)
    if not steps or not reltols:
        raise RangeError(f"{deck}: no tran line with a largest step, or no reltol")
    return f"{steps[-1]}, reltol {reltols[-1]}"


def read_report(path, rows):
    """{row: (status, text, value or None)} of the spec check in a run's report.json."""
    if not path.is_file():
        raise RangeError(f"{path}: no such file, so signoff wrote no report")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        figures = spec.get("figures", {})
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RangeError(f"{path}: no spec check with its items ({error})") from None
    found = {}
    for row in rows:
        if row not in items:
            raise RangeError(f"{path}: no item {row} in the spec check")
        status = items[row].get("status")
        if status not in STATUS:
            raise RangeError(f"{path}: item {row} is {status}, neither pass nor fail")
        value = figures.get(f"spec.{row}", {}).get("value")
        found[row] = (STATUS[status], items[row].get("text", ""), value)
    return found


def read_run(path, config=CONFIG):
    """{oma, average, stopped, command, seconds, exit, core, settings, results}; results maps
    (range, corner) to {status: received or missed, errors: int or None, text, centre, height}."""
    corners, rows = config_rows(config)
    path, lines = log_lines(path)
    oma, average = light_of(path)
    run = {"oma": oma, "average": average, "path": str(path), "corners": corners}
    if lines[0].startswith("stopped: "):
        if len(lines) != 1:
            raise RangeError(f"{path}: a stopped run's log has one line")
        return run | {"stopped": lines[0][len("stopped: "):]}
    command, seconds, status, _ = finished(path, lines)
    run |= {"stopped": "", "command": command, "seconds": seconds, "exit": status}

    folder = path.with_suffix("")
    report = read_report(folder / "report.json", rows)
    run["results"], views = {}, set()
    for row, (name, corner) in rows.items():
        verdict, text, value = report[row]
        corner_folder = folder / "spec" / "link" / corner
        reasons, records = read_post(corner_folder)
        views.add(core_view(corner_folder))
        if value is not None and (value < 0 or value != int(value)):
            raise RangeError(f"{path}: row {row} reads {value}, not a count of bits")
        run["results"][(name, corner)] = {
            "status": verdict, "errors": None if value is None else int(value),
            "text": "" if value is not None else reasons.get(name) or reasons.get("both") or text,
            "centre": records.get(f"eye_centre_{name}_mv"), "height": records.get(f"eye_height_{name}_mv")}
    run["core"] = ", ".join(sorted(view for view in views if view))
    run["settings"] = deck_settings(folder / "spec" / "link" / corners[0])
    return run


def received(run, name, corner):
    return not run["stopped"] and run["results"][(name, corner)]["status"] == "received"


def go_on(path):
    """(True, '') to run the next light of this direction, or (False, why) once nothing was received here."""
    run = read_run(path)
    light = f"{run['oma']:g} uA on {run['average']:g} uA"
    if run["stopped"]:
        return False, f"the run at {light} was skipped too"
    if not any(received(run, name, corner) for name in RANGES for corner in run["corners"]):
        return False, f"no range received at any corner at {light}"
    return True, ""


def oma_sweep(runs):
    """{OMA: run} of the runs whose average is half their OMA."""
    return {run["oma"]: run for run in runs if run["average"] == run["oma"] / 2}


def light_sweep(runs):
    """{average: run} of the runs at the nominal OMA."""
    return {run["average"]: run for run in runs if run["oma"] == NOMINAL_OMA}


def span(runs, corner, name, nominal=NOMINAL_OMA):
    """(smallest, largest) OMA received with no error such that every swept OMA between it and the
    nominal was received too, each with the nearest failure beyond it (None where the sweep ends);
    None when the nominal itself was not received. Also the OMAs received outside that span."""
    at = oma_sweep(runs)
    if nominal not in at:
        raise RangeError(f"no run at the nominal {nominal:g} uA")
    ran = sorted(oma for oma, run in at.items() if not run["stopped"])
    if not received(at[nominal], name, corner):
        return None, [oma for oma in ran if received(at[oma], name, corner)]
    index = ran.index(nominal)
    low = index
    while low > 0 and received(at[ran[low - 1]], name, corner):
        low -= 1
    high = index
    while high < len(ran) - 1 and received(at[ran[high + 1]], name, corner):
        high += 1
    outside = [oma for oma in ran[:low] + ran[high + 1:] if received(at[oma], name, corner)]
    below = ran[low - 1] if low > 0 else None
    above = ran[high + 1] if high < len(ran) - 1 else None
    return (ran[low], below, ran[high], above), outside


def steady_span(runs, corner, name):
    """(largest average received at the nominal OMA with every swept average from the nominal up to it
    received too, the next swept average, which was not, or None where the sweep ends), or None when the
    nominal was not received; and the averages received beyond a failure."""
    at = light_sweep(runs)
    if NOMINAL_AVERAGE not in at:
        raise RangeError(f"no run at the nominal {NOMINAL_OMA:g} uA on {NOMINAL_AVERAGE:g} uA")
    ran = sorted(average for average, run in at.items() if not run["stopped"] and average >= NOMINAL_AVERAGE)
    if not received(at[NOMINAL_AVERAGE], name, corner):
        return None, [average for average in ran if received(at[average], name, corner)]
    high = 0
    while high < len(ran) - 1 and received(at[ran[high + 1]], name, corner):
        high += 1
    outside = [average for average in ran[high + 1:] if received(at[average], name, corner)]
    return (ran[high], ran[high + 1] if high < len(ran) - 1 else None), outside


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


def fmt(value):
    return f"{value:g}"


def result_text(run, name, corner):
    if run["stopped"]:
        return "not run"
    result = run["results"][(name, corner)]
    word = "pass" if result["status"] == "received" else "miss"
    if result["errors"] is None:
        return f"{word}, no figure ({result['text']})"
    text = f"{word}, {result['errors']} error" + ("" if result["errors"] == 1 else "s")
    if result["height"] is not None and result["centre"] is not None:
        text += f", eye {result['height']:.1f} mV at {result['centre']:+.1f} mV"
    return text


def light_table(runs, corners):
    lines = ["| range | corner | largest average received (uA) | next above, not received (uA) |",
             "|---|---|---|---|"]
    notes = []
    for name in RANGES:
        for corner in corners:
            found, outside = steady_span(runs, corner, name)
            if found is None:
                lines.append(f"| {name} | {corner} | not received at {NOMINAL_AVERAGE:g} uA | |")
            else:
                lines.append(f"| {name} | {corner} | {fmt(found[0])} | {fmt(found[1]) if found[1] else 'end of sweep'} |")
            if outside:
                notes.append(f"The {name} range at {corner} was also received on "
                             + ", ".join(fmt(average) for average in outside) + " uA, beyond a failure.")
    return lines, notes


def report(noises, runs):
    corners = runs[0]["corners"]
    keys = [(run["oma"], run["average"]) for run in runs]
    if len(set(keys)) != len(keys):
        raise RangeError("two logs of the same light")
    omas = sorted(oma_sweep(runs))
    averages = sorted(light_sweep(runs))
    made = [run for run in runs if not run["stopped"]]
    seconds = sum(run["seconds"] for run in made) + sum(noise["seconds"] for noise in noises)
    views = sorted({run["core"] or "unknown" for run in made})

    lines = ["# Input range", "",
             "We ran the link bench (benches/link.sp, two receivers, the high range and the low range) with its"
             " light changed in two ways. The OMA sweep scales the nominal 0 <-> 40 uA light to 0 <-> OMA, so"
             " its average is OMA/2. The steady-light sweep keeps the 40 uA OMA and raises the average, so the"
             " light runs from the average less 20 uA to the average plus 20 uA. Its steady part comes on with"
             " the burst's first edge and stays to the end of the run. In both, the wake-up preamble and the"
             " PRBS-7 data of both receivers change together and nothing else in the deck changes.", "",
             "Each light is one `signoff run --only spec` of signoff/inrange/akela_rx_inrange.toml, whose rows"
             " hold each range at tt and at ss_cold on its own. A range is received at a corner when its row"
             " passed in that run's report.json, that is, when its 127 PRBS-7 bits came out of the slicer with no"
             " error. benches/link_each.py judges each receiver alone, and takes its sampling phase from the"
             " preamble's edges at their own mid-level, so an eye that sits off 0 V still gets its errors counted"
             " at 0 V. A sweep stops once no range is received at any corner.", "",
             f"The TIA core entered these runs as: {', '.join(views)} (the sign-off configuration's layout and"
             " parasitics, read from each run's netlist). Every other block is simulated from its schematic, and the"
             " sequencer from its gate netlist.", "",
             "This file is generated by tools/input_range.py (`make input-range`) from the runs' reports, so it is"
             " not edited by hand.", "",
             "## Largest steady light", "",
             f"The largest average photocurrent received at the nominal {NOMINAL_OMA:g} uA OMA such that every swept"
             f" average from {NOMINAL_AVERAGE:g} uA up to it was received too. The true limit lies between it and"
             f" the next average swept, which was not received. The sweep doubles the average from"
             f" {fmt(averages[0])} uA to {fmt(averages[-1])} uA.", ""]
    table, notes = light_table(runs, corners)
    lines += table
    if notes:
        lines += [""] + notes

    lines += ["", "## Input range per range and corner", "",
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
              " is set by the residual offset and the eye's own shape, not by noise. A noise-limited estimate"
              f" comes from the noise row: for Q = {Q_FACTOR} the OMA must be {2 * Q_FACTOR} times the"
              " input-referred noise current (rms, integrated to 1.5 GHz). The low end that binds is the larger of"
              " the two.", "",
              "| range | corner | input-referred noise (nA) | OMA for Q = 7 (uA) | smallest received, no noise (uA) |",
              "|---|---|---|---|---|"]
    for noise in noises:
        if noise["corner"] in corners:
            found = span(runs, noise["corner"], "high")[0]
            smallest = fmt(found[0]) if found else "none"
        else:
            smallest = "not run"
        lines.append(f"| high | {noise['corner']} | {noise['irn_na']:g} | {2 * Q_FACTOR * noise['irn_na'] / 1000:.3g}"
                     f" | {smallest} |")
    noise_views = sorted({noise["core"] for noise in noises})
    lines += ["", "The noise bench (benches/noise.sp) has the high range alone, so the low range's noise was not"
              " run and its noise-limited low end is not given here. The noise runs used the sign-off"
              f" configuration, and the TIA core entered them as: {', '.join(noise_views) or 'none run'}.", ""]

    lines += ["## Runs", "",
              "Every light of both sweeps, with each range's row at each corner as report.json gives it, its bit"
              " errors, and the eye at the sampling instants (its height, then its centre, from the post's"
              " records). A row with no figure could not be measured (no defined phase in its preamble, ready"
              " late, or a failed simulation) and counts as not received. 'not run' marks a light that the sweep"
              " skipped. The largest step and reltol are read from the run's deck.", "",
              "| OMA (uA) | average (uA) | " + " | ".join(f"{name}, {corner}" for name in RANGES for corner in corners)
              + " | TIA core | largest step, reltol | seconds |",
              "|---|---|" + "---|" * (len(RANGES) * len(corners)) + "---|---|---|"]
    ordered = sorted(runs, key=lambda run: (run["oma"], run["average"]))
    for run in ordered:
        cells = [result_text(run, name, corner) for name in RANGES for corner in corners]
        lines.append(f"| {fmt(run['oma'])} | {fmt(run['average'])} | " + " | ".join(cells)
                     + f" | {run.get('core', '')} | {run.get('settings', '')} | {run.get('seconds', '')} |")
    lines += ["", f"{len(made)} link runs of {len(corners)} corners each and {len(noises)} noise runs took {seconds} s"
              " of wall time in all.", ""]

    lines += ["## Commands", "", "Each run has its own folder, and its exit status is in its log. signoff run exits 1"
              " when a row misses.", ""]
    lines += [f"    {noise['command']}    # exit {noise['exit']}" for noise in noises]
    lines += [f"    {run['command']}    # exit {run['exit']}" for run in ordered if not run["stopped"]]
    skipped = [run for run in ordered if run["stopped"]]
    if skipped:
        lines += ["", "Skipped by the sweeps:", ""]
        lines += [f"- {fmt(run['oma'])} uA on {fmt(run['average'])} uA: {run['stopped']}" for run in skipped]
    lines += ["", "The decks were written by `python3 tools/inrange_deck.py OMA AVERAGE"
              " build/inrange/decks/link_OMAu_AVERAGEu.sp`.", ""]
    return "\n".join(lines)


def main(argv):
    try:
        if len(argv) == 3 and argv[1] == "--go":
            go, why = go_on(argv[2])
            if not go:
                print(f"stopped: {why}")
                return STOP
            return 0
        if len(argv) >= 3 and argv[1] == "--light":
            runs = [read_run(path) for path in argv[2:]]
            table, notes = light_table(runs, runs[0]["corners"])
            print("\n".join(table + notes))
            return 0
        if len(argv) < 4 or "--" not in argv[2:]:
            sys.exit(__doc__)
        split = argv.index("--", 2)
        noises = [read_noise(path) for path in argv[2:split]]
        runs = [read_run(path) for path in argv[split + 1:]]
        if not runs:
            raise RangeError("no run log given")
        text = report(noises, runs)
    except RangeError as error:
        sys.stderr.write(f"input_range.py: {error}\n")
        return 1
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
