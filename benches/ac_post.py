"""Figures of benches/ac.sp: midband transimpedance, range step, bandwidth and peaking in both ranges.

Reads op_ac.txt and ac_zt.txt from $SIGNOFF_DIR. Fails, printing no figure, unless the operating point
has pwr_on high and fast low in both receivers (each within 5 % of its rail): the normal-mode loop is
what this bench measures. Also prints, for the record (design review R1, R4): the output common mode,
the post-amplifier tail's drain voltage and |ZT| at 10 MHz in the high range."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        op = m.read_table(os.path.join(run, "op_ac.txt"),
                          ["supply", "fast_h", "pwr_h", "fast_l", "pwr_l", "cm_h", "cm_l", "tail_h"], min_rows=1)
        m.check_state(op, ["h", "l"], "low")
        ac = m.read_table(os.path.join(run, "ac_zt.txt"), ["frequency", "zh", "zl"])
        f = ac["frequency"]
        figs = {}
        figs["zt_high_dbohm"] = m.value_at(f, ac["zh"], m.MIDBAND_HZ)
        figs["zt_low_dbohm"] = m.value_at(f, ac["zl"], m.MIDBAND_HZ)
        figs["step_db"] = figs["zt_high_dbohm"] - figs["zt_low_dbohm"]
        figs["bw_high_ghz"] = m.bandwidth(f, ac["zh"]) / 1e9
        figs["bw_low_ghz"] = m.bandwidth(f, ac["zl"]) / 1e9
        figs["peak_high_db"] = m.peaking(f, ac["zh"])
        figs["peak_low_db"] = m.peaking(f, ac["zl"])
        extra = {
            "zt_high_10mhz_dbohm": m.value_at(f, ac["zh"], 10e6),
            "out_cm_high_v": float(op["cm_h"][0]),
            "tail_vds_high_mv": 1e3 * float(op["tail_h"][0]),
        }
    except m.MeasureError as err:
        m.fail(str(err))
    for k, v in figs.items():
        print(f"{k} = {v:.4g}")
    for k, v in extra.items():
        print(f"record: {k} {v:.4g}")


if __name__ == "__main__":
    main()
