"""Write the README's table of results from one whole signoff run: the figures from its spec/values.csv
and each row's status from its report.json.

Usage: python3 tools/results_table.py RUN_DIR "RUN" [README.md]
RUN_DIR is the run's folder (build/signoff/akela_rx, written by `signoff run`); RUN names the run. With
README.md the block between the markers <!-- results --> and <!-- /results --> is replaced by the table
(`make results RUN="..."`); that block is generated: do not edit it by hand. A row's status and the
corner marked x are the report's; this script compares no figure with a limit."""
import csv
import io
import json
import os
import re
import sys
import tomllib
from contextlib import redirect_stdout

LIMITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "signoff", "akela_rx.limits.toml")

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]

WORDS = {"pass": "met", "fail": "missed"}


class ReportError(Exception):
    """The run's report or values cannot give the table."""


def limits():
    with open(LIMITS, "rb") as fh:
        return {r["name"]: r for r in tomllib.load(fh)["spec"]}


def statuses(run_dir):
    """{row: {"status": met, missed or open, "stretch": bool, "text": the report's words, "pending": reason}}
    from the spec check of RUN_DIR/report.json. Stretch rows stand in the check's notes, the others in
    its items."""
    path = os.path.join(run_dir, "report.json")
    try:
        with open(path) as fh:
            report = json.load(fh)
    except OSError:
        raise ReportError(f"{path}: no such file") from None
    except ValueError as err:
        raise ReportError(f"{path}: not JSON ({err})") from None
    try:
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
    except (KeyError, TypeError):
        raise ReportError(f"{path}: no spec check with items and notes") from None
    if spec.get("status") not in ("pass", "fail", "open") or "spec" in report.get("not_run", []):
        raise ReportError(f"{path}: the spec check did not run (status {spec.get('status')})")
    out = {}
    for item in items:
        try:
            name, status, text = item["name"], item["status"], item["text"]
        except (KeyError, TypeError):
            raise ReportError(f"{path}: a spec item without name, status and text: {item}") from None
        if status not in WORDS:
            raise ReportError(f"{path}: spec item {name} has the status {status!r}")
        word = "open" if status == "fail" and item.get("pending") else WORDS[status]
        out[name] = {"status": word, "stretch": False, "text": text, "pending": item.get("pending", "")}
    for note in notes:
        found = re.match(r"stretch row (\S+), (met|missed)(?: on [^:]*)?: (.*)$", note)
        if found:
            out[found[1]] = {"status": found[2], "stretch": True, "text": found[3], "pending": ""}
    return out


def named_corner(text):
    """The corner that a row's text names as its worst ('... (at least 66) at ss_cold; ...'), or ''."""
    found = re.search(r"\) at ([a-z0-9_]+)", text)
    return found[1] if found else ""


def status_word(state):
    return ("stretch, " if state["stretch"] else "") + state["status"]


def worst(spec, vals):
    """The worst of a corner's mismatch samples, in the direction of the row's limit."""
    nums = [float(v) for v in vals]
    return min(nums) if "min" in spec else max(nums)


def values(run_dir):
    """{row: {"unit", "netlist": set, "at": {corner: [values]}}} in the order of values.csv."""
    path = os.path.join(run_dir, "spec", "values.csv")
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such file")
    rows = {}
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        if not reader.fieldnames or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise ReportError(f"{path}: not a signoff values.csv")
        for r in reader:
            row = rows.setdefault(r["row"], {"unit": r["unit"], "netlist": set(), "at": {}})
            corner = r["where"].split("/")[0].split(" ")[0]
            row["netlist"].add(r["netlist"])
            if r["value"] not in ("", "nan"):
                row["at"].setdefault(corner, []).append(r["value"])
    return rows


def corner_cells(spec, state, at):
    """A row's cells, one a corner: the value (the worst and the count where there are samples), with x
    at the corner that the report names for a missed row."""
    marked = named_corner(state["text"]) if state["status"] in ("missed", "open") else ""
    cells = []
    for corner in CORNERS:
        vals = at.get(corner, [])
        if not vals:
            text = ""
        elif len(vals) == 1:
            text = vals[0]
        else:
            text = f"{worst(spec, vals):.4g} (worst of {len(vals)})"
        if corner == marked:
            text = (text + " x").strip()
        cells.append(text)
    return cells


def core_view(spec_dir, bench):
    """How the TIA core entered a bench's runs: read from the header that signoff writes into each run's
    cells.spice ('extracted', 'schematic', 'mixed'), or '' for a command bench with no run folders."""
    folder = os.path.join(spec_dir, bench)
    if not os.path.isdir(folder):
        return ""
    seen = set()
    for run in sorted(os.listdir(folder)):
        cells = os.path.join(folder, run, "cells.spice")
        if not os.path.isfile(cells):
            continue
        with open(cells) as fh:
            text = fh.read(200000)
        if "tia_core" in text:
            seen.add("extracted" if "tia_core, extracted" in text else "schematic")
    if not seen:
        return ""
    return seen.pop() if len(seen) == 1 else "mixed"


def ordered_rows(got, state):
    """Rows of values.csv in its order, then those that the report names and values.csv lacks. A row with
    figures and no status in the report means the two files are not of one run."""
    lost = [name for name in got if name not in state]
    if lost:
        raise ReportError("rows with figures and no status in the report: " + ", ".join(lost))
    return list(got) + [name for name in state if name not in got and name != "corners"]


def table(run_dir, run):
    lim = limits()
    state = statuses(run_dir)
    got = values(run_dir)
    spec_dir = os.path.join(run_dir, "spec")
    print(f"Figures of {run}. The column 'from' is signoff's word for what each row simulated"
          " ('configured': a command bench of the project's that simulates no receiver netlist, here"
          " the sequencer's Icarus benches and its stock flow; 'schematic': netlists, with the blocks"
          " that have no layout from their schematics). The column 'TIA core' says how the drawn core"
          " entered that row's runs, read from each run's netlist: 'extracted' is its layout's"
          " extraction. 'model' marks the rows of the Python model (bench model, model_bw and eye_stretch),"
          " whose parameters its block decks measure at the same corner on the same netlists. Where a row has mismatch samples,"
          " the cell shows the worst and the count. The status is signoff's, from the run's report.json"
          " ('open': missed and on the pending list). For a row not met, x marks the corner that the report"
          " names as its worst; the report does not name the other corners outside, and the list under the"
          " table gives its words.")
    print()
    print("| row | unit | from | TIA core | " + " | ".join(CORNERS) + " | status |")
    print("|---|---|---|---|" + "---|" * len(CORNERS) + "---|")
    unmet = []
    for key in ordered_rows(got, state):
        spec = lim.get(key, {})
        row = got.get(key, {"unit": spec.get("unit", ""), "netlist": set(), "at": {}})
        cells = corner_cells(spec, state[key], row["at"])
        bench = spec.get("figure", ".").split(".")[0]
        view = core_view(spec_dir, bench)
        source = "model" if bench == "model" else ", ".join(sorted(row["netlist"]))
        print(f"| {key} | {row['unit']} | {source} | {view} | " + " | ".join(cells)
              + f" | {status_word(state[key])} |")
        if state[key]["status"] != "met":
            pending = f" (pending: {state[key]['pending']})" if state[key]["pending"] else ""
            unmet.append(f"- {key}, {status_word(state[key])}: {state[key]['text']}{pending}")
    if unmet:
        print()
        print("\n".join(unmet))


def printed(script, printer, run_dir, run, *more):
    """What printer(RUN_DIR, RUN, *MORE) prints. A ReportError ends SCRIPT with its message and nothing
    printed."""
    buf = io.StringIO()
    try:
        with redirect_stdout(buf):
            printer(run_dir, run, *more)
    except ReportError as err:
        sys.exit(f"{script}: {err}")
    return buf.getvalue()


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    made = printed("results_table", table, argv[1], argv[2])
    if len(argv) == 3:
        print(made, end="")
        return
    text = open(argv[3]).read()
    a, b = "<!-- results -->", "<!-- /results -->"
    if a not in text or b not in text:
        sys.exit(f"{argv[3]}: no {a} ... {b} block")
    head, rest = text.split(a, 1)
    tail = rest.split(b, 1)[1]
    with open(argv[3], "w") as fh:
        fh.write(head + a + "\n" + made + b + tail)


if __name__ == "__main__":
    main(sys.argv)
