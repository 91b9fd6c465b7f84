"""Write the datasheet's tables per range from one whole signoff run: the figures from its
spec/values.csv and each row's status from its report.json.

Usage: python3 tools/datasheet_tables.py RUN_DIR "RUN" [doc/datasheet.md]
RUN_DIR is the run's folder (build/signoff/akela_rx). With the datasheet, each block between
<!-- table KEY --> and <!-- /table KEY --> (KEY: high, low, shared) is replaced (`make datasheet
RUN="..."`); those blocks are generated: do not edit them by hand. Every row of
signoff/akela_rx.limits.toml is placed in exactly one table, and every one must have a status in the
report; a row with no figure in the run is shown with an empty cell per corner. The status and the
corner marked x are the report's, as in tools/results_table.py."""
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


TABLES = {"high": HIGH, "low": LOW, "shared": SHARED}


def tables(run_dir, run):
    """{key: markdown} for the three tables."""
    lim = rt.limits()
    placed = HIGH + LOW + SHARED
    missing = [name for name in lim if name not in placed]
    if missing:
        raise rt.ReportError("rows in no table: " + ", ".join(missing))
    state = rt.statuses(run_dir)
    got = rt.values(run_dir)
    rt.ordered_rows(got, state)
    lost = [name for name in placed if name not in state]
    if lost:
        raise rt.ReportError("rows with no status in the report: " + ", ".join(lost))
    spec_dir = os.path.join(run_dir, "spec")
    out = {}
    for key, names in TABLES.items():
        lines = [f"Figures of {run}; x marks the corner that signoff's report names for a row not met.", "",
                 "| row | limit | unit | from | " + " | ".join(rt.CORNERS) + " | status |",
                 "|---|---|---|---|" + "---|" * len(rt.CORNERS) + "---|"]
        for name in names:
            spec = lim[name]
            at = got.get(name, {}).get("at", {})
            cells = rt.corner_cells(spec, state[name], at)
            lines.append(f"| {name} | {limit_text(spec)} | {spec.get('unit', '')} | {source(spec, spec_dir)} | "
                         + " | ".join(cells) + f" | {rt.status_word(state[name])} |")
        out[key] = "\n".join(lines) + "\n"
    return out


def main(argv):
    if len(argv) not in (3, 4):
        sys.exit(__doc__)
    try:
        made = tables(argv[1], argv[2])
    except rt.ReportError as err:
        sys.exit(f"datasheet_tables: {err}")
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
