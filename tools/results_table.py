"""Write the README's table of results from a signoff run's spec/values.csv.

Usage: python3 tools/results_table.py VALUES_CSV "RUN" [README.md]
VALUES_CSV is a signoff run's spec/values.csv; RUN names the run that made the figures. With README.md
the block between the markers <!-- results --> and <!-- /results --> is replaced by the table (`make
results RUN="..."`); that block is generated: do not edit it by hand. Each figure is marked with the
limit it misses (x) where it misses one; the limits come from signoff/akela_rx.limits.toml."""
import csv
import io
import os
import sys
import tomllib
from contextlib import redirect_stdout

LIMITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "signoff", "akela_rx.limits.toml")

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def limits():
    with open(LIMITS, "rb") as fh:
        return {r["name"]: r for r in tomllib.load(fh)["spec"]}


def mark(spec, value):
    """The value, with ' x' where it misses its row's limit."""
    v = float(value)
    bad = ("min" in spec and v < spec["min"]) or ("max" in spec and v > spec["max"])
    return f"{value} x" if bad else value


def worst(spec, vals):
    nums = [float(v) for v in vals]
    return min(nums) if "min" in spec else max(nums)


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


def table(path, run):
    lim = limits()
    spec_dir = os.path.dirname(os.path.abspath(path))
    rows = {}
    order = []
    with open(path, newline="") as fh:
        for r in csv.DictReader(fh):
            key = r["row"]
            if key not in rows:
                rows[key] = {"unit": r["unit"], "netlist": set(), "at": {}}
                order.append(key)
            where = r["where"]
            corner = where.split("/")[0].split(" ")[0]
            rows[key]["netlist"].add(r["netlist"])
            cell = rows[key]["at"].setdefault(corner, [])
            cell.append(r["value"])
    print(f"Figures of {run}. The column 'from' is signoff's word for what each row simulated"
          " ('configured': a command bench of the project's that simulates no receiver netlist, here"
          " the sequencer's Icarus benches and its stock flow; 'schematic': netlists, with the blocks"
          " that have no layout from their schematics). The column 'TIA core' says how the drawn core"
          " entered that row's runs, read from each run's netlist: 'extracted' is its layout's"
          " extraction. 'model' marks the rows of the Python model (bench model, model_bw and eye_stretch),"
          " whose parameters its block decks measure at the same corner on the same netlists. Where a row has mismatch samples,"
          " the cell shows the worst and the count; x marks a figure that misses its limit.")
    print()
    print("| row | unit | from | TIA core | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|---|" + "---|" * len(CORNERS))
    for key in order:
        r = rows[key]
        cells = []
        for c in CORNERS:
            vals = r["at"].get(c)
            spec = lim.get(key, {})
            vals = [v for v in (vals or []) if v not in ("", "nan")]
            if not vals:
                cells.append("")
            elif len(vals) == 1:
                cells.append(mark(spec, vals[0]))
            else:
                cells.append(mark(spec, f"{worst(spec, vals):.4g}") + f" (worst of {len(vals)})")
        bench = lim.get(key, {}).get("figure", ".").split(".")[0]
        view = core_view(spec_dir, bench)
        source = "model" if bench == "model" else ", ".join(sorted(r["netlist"]))
        print(f"| {key} | {r['unit']} | {source} | {view} | " + " | ".join(cells) + " |")


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    buf = io.StringIO()
    with redirect_stdout(buf):
        table(argv[1], argv[2])
    if len(argv) == 3:
        print(buf.getvalue(), end="")
        return
    text = open(argv[3]).read()
    a, b = "<!-- results -->", "<!-- /results -->"
    if a not in text or b not in text:
        sys.exit(f"{argv[3]}: no {a} ... {b} block")
    head, rest = text.split(a, 1)
    tail = rest.split(b, 1)[1]
    with open(argv[3], "w") as fh:
        fh.write(head + a + "\n" + buf.getvalue() + b + tail)


if __name__ == "__main__":
    main(sys.argv)
