"""Figures of benches/hi_ripple.sp: the largest transfer from the hi pin's AC voltage to outp - outn
between 1 MHz and 3 GHz in each range, in dB, and the frequency where it sits.

Reads op_hi_ripple.txt and hi_ripple.txt from $SIGNOFF_DIR. Fails, printing no figure, unless the
operating point has pwr_on high and fast low in both receivers (each within 5 % of its rail). Also
prints, as records, the largest transfer from the hi buffer's supply to outp - outn."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

BAND_HZ = (1e6, 3e9)
RANGES = {"h": "high", "l": "low"}


def complex_column(table, name):
    return table[f"{name}_re"] + 1j * table[f"{name}_im"]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    parts = ["supply"] + [f"{node}_{rx}" for rx in RANGES for node in ("out", "pin")]
    try:
        op = m.read_table(os.path.join(run, "op_hi_ripple.txt"),
                          ["supply", "fast_h", "pwr_h", "fast_l", "pwr_l"], min_rows=1)
        m.check_state(op, list(RANGES), "low")
        ac = m.read_table(os.path.join(run, "hi_ripple.txt"),
                          ["frequency"] + [f"{p}_{side}" for p in parts for side in ("re", "im")])
        f = ac["frequency"]
        supply = complex_column(ac, "supply")
        figs = {}
        extra = {}
        for rx, name in RANGES.items():
            out = complex_column(ac, f"out_{rx}")
            db, hz = m.largest_transfer(f, out, complex_column(ac, f"pin_{rx}"), *BAND_HZ)
            figs[f"ripple_{name}_db"] = db
            figs[f"ripple_{name}_ghz"] = hz / 1e9
            extra[f"ripple_supply_{name}_db"], _ = m.largest_transfer(f, out, supply, *BAND_HZ)
    except m.MeasureError as err:
        m.fail(str(err))
    m.print_figures(figs, extra)


if __name__ == "__main__":
    main()
