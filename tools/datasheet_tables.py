"""Write the datasheet's tables per range from a signoff run's spec/values.csv.

Usage: python3 tools/datasheet_tables.py VALUES_CSV "RUN" [doc/datasheet.md]
With the datasheet, each block between <!-- table KEY --> and <!-- /table KEY --> (KEY: high, low,
shared) is replaced (`make datasheet RUN="..."`); those blocks are generated: do not edit them by hand.
Every row of signoff/akela_rx.limits.toml is placed in exactly one table; a row with no figure in the
run is shown with an empty cell per corner."""
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import results_table as rt  # noqa: E402

HIGH = ["gain_high", "bw_high", "peak_high", "noise_high", "func_tt_high", "func_high", "power_high",
        "stab_tia_pm_high", "stab_tia_gm_high", "wakeup", "wakeup_mismatch", "model_bw",
        "bw_high_stretch", "eye_stretch"]
LOW = ["gain_step", "bw_low", "peak_low", "func_tt_low", "func_low", "power_low",
       "stab_tia_pm_low", "stab_tia_gm_low"]
SHARED = ["pdown", "startup", "stab_replica_pm", "stab_ocl_pm_fast", "stab_ocl_pm_slow", "stab_int_pm",
          "seq_bench", "seq_reset", "seq_routed", "seq_setup_slow", "seq_hold_slow", "seq_setup_fast",
          "seq_hold_fast", "seq_derate"]
SOURCE = {"model": "model", "seq_tb": "RTL, Icarus", "seq_reset": "RTL and gates, Icarus",
          "seq_flow": "stock flow, OpenSTA"}


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        text = f"{lo:g} to {hi:g}"
    elif lo is not None:
        text = f">= {lo:g}"
    else:
        text = f"<= {hi:g}"
    return text + (" (stretch)" if spec.get("stretch") else "")


def source(spec, spec_dir):
    bench = spec["figure"].split(".")[0]
    if bench in SOURCE:
        return SOURCE[bench]
    view = rt.core_view(spec_dir, bench)
    return "TIA core extracted" if view == "extracted" else (view or "not run")


def rows_of(path):
    """{row: {corner: [values]}} from values.csv."""
    out = {}
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SystemExit(f"{path}: not a signoff values.csv")
        for r in reader:
            corner = r["where"].split("/")[0].split(" ")[0]
            if r["value"] not in ("", "nan"):
                out.setdefault(r["row"], {}).setdefault(corner, []).append(r["value"])
    return out


def cell(spec, vals):
    if not vals:
        return ""
    if len(vals) == 1:
        return rt.mark(spec, vals[0])
    return rt.mark(spec, f"{rt.worst(spec, vals):.4g}") + f" (worst of {len(vals)})"


TABLES = {"high": HIGH, "low": LOW, "shared": SHARED}


def tables(path, run):
    """{key: markdown} for the three tables."""
    lim = rt.limits()
    placed = HIGH + LOW + SHARED
    missing = [name for name in lim if name not in placed]
    if missing:
        raise SystemExit("datasheet_tables: rows in no table: " + ", ".join(missing))
    spec_dir = os.path.dirname(os.path.abspath(path))
    got = rows_of(path)
    out = {}
    for key, names in TABLES.items():
        lines = [f"Figures of {run}.", "",
                 "| row | limit | unit | from | " + " | ".join(rt.CORNERS) + " |",
                 "|---|---|---|---|" + "---|" * len(rt.CORNERS)]
        for name in names:
            spec = lim[name]
            values = got.get(name, {})
            cells = [cell(spec, values.get(c)) for c in rt.CORNERS]
            lines.append(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | {source(spec, spec_dir)} | "
                         + " | ".join(cells) + " |")
        out[key] = "\n".join(lines) + "\n"
    return out


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    made = tables(argv[1], argv[2])
    if len(argv) == 3:
        for key, text in made.items():
            print(f"{key}:\n{text}")
        return
    text = open(argv[3]).read()
    for key, table in made.items():
        a, b = f"<!-- table {key} -->", f"<!-- /table {key} -->"
        if a not in text or b not in text:
            sys.exit(f"{argv[3]}: no {a} ... {b} block")
        head, rest = text.split(a, 1)
        text = head + a + "\n" + table + b + rest.split(b, 1)[1]
    with open(argv[3], "w") as fh:
        fh.write(text)


if __name__ == "__main__":
    main(sys.argv)
