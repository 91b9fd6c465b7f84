"""Figures of benches/stab.sp: phase and gain margins of every feedback loop of the receiver.

Reads op_stab.txt and stab_<loop>_v.txt, stab_<loop>_i.txt from $SIGNOFF_DIR, for the loops named on the
command line (every loop when none is named). The operating point
must have pwr_on high in all three receivers, fast low in a and b (normal mode) and fast high in c (fast-settle mode), each
within 5 % of its rail, or the run fails with no figure. A gain margin is printed only where the
loop's phase reaches -180 deg inside the sweep, and otherwise as -|T| at the sweep's end (30 GHz, as far as
the device models and the lumped L_G hold), with a line that says so. A loop that cannot be measured prints
no figure (its row then fails as not measured, with the reason in post.log) and leaves the other loops'
figures."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

# loop -> (phase-margin figure, gain-margin figure or None)
LOOPS = {
    "tiah": ("tia_pm_high_deg", "tia_gm_high_db"),
    "tial": ("tia_pm_low_deg", "tia_gm_low_db"),
    "rep": ("rep_pm_deg", None),
    "oclf": ("ocl_pm_fast_deg", None),
    "ocls": ("ocl_pm_slow_deg", None),
    "int": ("int_pm_deg", None),
    "srv": ("servo_pm_deg", None),
}


def loop_figures(run, loop):
    """Margins of one loop from its voltage-injection and current-injection files."""
    v = m.read_table(os.path.join(run, f"stab_{loop}_v.txt"), ["frequency", "tv_re", "tv_im"])
    i = m.read_table(os.path.join(run, f"stab_{loop}_i.txt"), ["frequency", "ti_re", "ti_im"])
    if v["frequency"].shape != i["frequency"].shape or not (v["frequency"] == i["frequency"]).all():
        raise m.MeasureError(f"{loop}: the two injections were swept at different frequencies")
    t = m.loop_gain(v["tv_re"] + 1j * v["tv_im"], i["ti_re"] + 1j * i["ti_im"])
    pm, _ = m.margins(v["frequency"], t)
    gm, where = m.gain_margin_or_end(v["frequency"], t)
    return pm, gm, where, v["frequency"][-1]


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    failed = []
    try:
        op = m.read_table(os.path.join(run, "op_stab.txt"),
                          ["supply", "fast_a", "pwr_a", "fast_b", "pwr_b", "fast_c", "pwr_c"], min_rows=1)
        m.check_state(op, ["a", "b"], "low")
        m.check_state(op, ["c"], "high")
    except m.MeasureError as err:
        m.fail(str(err))
    chosen = sys.argv[1:] or list(LOOPS)
    unknown = [loop for loop in chosen if loop not in LOOPS]
    if unknown:
        m.fail(f"unknown loops {unknown}; known: {list(LOOPS)}")
    for loop in chosen:
        pm_name, gm_name = LOOPS[loop]
        try:
            pm, gm, where, f_end = loop_figures(run, loop)
        except m.MeasureError as err:
            failed.append(f"{loop}: {err}")
            continue
        print(f"{pm_name} = {pm:.4g}")
        if gm_name:
            print(f"{gm_name} = {gm:.4g}")
            if where == "sweep end":
                print(f"note: {gm_name} is -|T| at the sweep's end, {f_end / 1e9:.3g} GHz: "
                      "the phase never reaches -180 deg inside the sweep", file=sys.stderr)
    for reason in failed:
        # the figure is not printed, so its row fails as not measured; the other loops still count
        print(f"measure: {reason}", file=sys.stderr)


if __name__ == "__main__":
    main()
