"""Figures of benches/ac.sp: midband transimpedance, range step, bandwidth and peaking in both ranges.

Reads op_ac.txt and ac_zt.txt from $SIGNOFF_DIR. Fails, printing no figure, unless the operating point
has pwr_on high and fast low in both receivers (each within 5 % of its rail): the normal-mode loop is
what this bench measures. Also prints, as records of the high range: the output common mode, |ZT| at
10 MHz, the post-amplifier's operating point (every tail's current, both tails' Vds, the pair's two gate voltages, the level
shift and its PMOS sources' Vds), each stage's midband gain from node voltages, the post-amplifier's
own response at 1.5 GHz against midband, and the output offset that the loop has to remove (the pair's
input difference at the operating point times the post-amplifier's midband gain)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        op = m.read_table(os.path.join(run, "op_ac.txt"),
                          ["supply", "fast_h", "pwr_h", "fast_l", "pwr_l", "cm_h", "cm_l", "tail_h", "tail2_h",
                           "gate_sig_h", "gate_ref_h", "shift_h", "source_vds_h", "source_ref_vds_h",
                           "itail1_h", "itail2_h", "itailc_h", "itailr_h"], min_rows=1)
        m.check_state(op, ["h", "l"], "low")
        ac = m.read_table(os.path.join(run, "ac_zt.txt"),
                          ["frequency", "zh", "zl", "pa_h", "shifter_h", "stage1_h", "stage2_h"])
        f = ac["frequency"]
        figs = {}
        figs["zt_high_dbohm"] = m.value_at(f, ac["zh"], m.MIDBAND_HZ)
        figs["zt_low_dbohm"] = m.value_at(f, ac["zl"], m.MIDBAND_HZ)
        figs["step_db"] = figs["zt_high_dbohm"] - figs["zt_low_dbohm"]
        figs["bw_high_ghz"] = m.bandwidth(f, ac["zh"]) / 1e9
        figs["bw_low_ghz"] = m.bandwidth(f, ac["zl"]) / 1e9
        figs["peak_high_db"] = m.peaking(f, ac["zh"])
        figs["peak_low_db"] = m.peaking(f, ac["zl"])
        pa_mid = m.value_at(f, ac["pa_h"], m.MIDBAND_HZ)
        input_offset = float(op["gate_sig_h"][0] - op["gate_ref_h"][0])
        extra = {
            "zt_high_10mhz_dbohm": m.value_at(f, ac["zh"], 10e6),
            "out_cm_high_v": float(op["cm_h"][0]),
            "tail1_vds_high_mv": 1e3 * float(op["tail_h"][0]),
            "tail2_vds_high_mv": 1e3 * float(op["tail2_h"][0]),
            "tail1_high_ma": 1e3 * float(op["itail1_h"][0]),
            "tail2_high_ma": 1e3 * float(op["itail2_h"][0]),
            "tail_correction_high_ma": 1e3 * float(op["itailc_h"][0]),
            "tail_servo_replica_high_ma": 1e3 * float(op["itailr_h"][0]),
            "gate_sig_high_v": float(op["gate_sig_h"][0]),
            "gate_ref_high_v": float(op["gate_ref_h"][0]),
            "shift_high_mv": 1e3 * float(op["shift_h"][0]),
            "shift_source_vds_high_mv": 1e3 * float(op["source_vds_h"][0]),
            "shift_ref_source_vds_high_mv": 1e3 * float(op["source_ref_vds_h"][0]),
            "shifter_high_db": m.value_at(f, ac["shifter_h"], m.MIDBAND_HZ),
            "stage1_high_db": m.value_at(f, ac["stage1_h"], m.MIDBAND_HZ),
            "stage2_high_db": m.value_at(f, ac["stage2_h"], m.MIDBAND_HZ),
            "postamp_high_db": pa_mid,
            "postamp_1g5_rel_db": m.value_at(f, ac["pa_h"], 1.5e9) - pa_mid,
            "resp_1g5_high_db": m.value_at(f, ac["zh"], 1.5e9) - figs["zt_high_dbohm"],
            "resp_1g5_low_db": m.value_at(f, ac["zl"], 1.5e9) - figs["zt_low_dbohm"],
            "offset_before_loop_mv": 1e3 * input_offset * 10 ** (pa_mid / 20),
        }
    except m.MeasureError as err:
        m.fail(str(err))
    m.print_figures(figs, extra)


if __name__ == "__main__":
    main()
