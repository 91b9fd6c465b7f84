"""Write the README's table of results from a signoff run's spec/values.csv.

Usage: python3 tools/results_table.py build/signoff/akela_rx/spec/values.csv "RUN" > build/results.md
RUN names the run that made the figures (for example "signoff run, CI of commit abc1234, 2026-12-19").
The README's block between the markers <!-- results --> and <!-- /results --> is this script's output,
pasted by `make results` (generated: do not edit it by hand)."""
import csv
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def main(path, run):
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
    print(f"Figures of {run}. Source: " + ", ".join(sorted({n for v in rows.values() for n in v['netlist']}))
          + " (no row here comes from the model or an extracted layout yet). Where a row has mismatch"
          " samples, the cell shows the worst and the count.")
    print()
    print("| row | unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for key in order:
        r = rows[key]
        cells = []
        for c in CORNERS:
            vals = r["at"].get(c)
            if not vals:
                cells.append("")
            elif len(vals) == 1:
                cells.append(vals[0])
            else:
                nums = [float(v) for v in vals if v not in ("", "nan")]
                cells.append(f"{max(nums):.4g} worst of {len(vals)}" if nums else "not measured")
        print(f"| {key} | {r['unit']} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
