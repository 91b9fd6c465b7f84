"""Figures of benches/lg_sweep.sp: the L_G that the lg cells received, and midband |Z|, -3 dB bandwidth,
peaking and the response at 1.5 GHz against midband of each range, and the step between the ranges.

Fails, printing nothing, unless both copies' tia_o sits above 0.3 V at the operating point and both
lg cells received one L_G."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

TIA_MIN_V = 0.3


def figures(run):
    op = m.read_table(os.path.join(run, "op_lg.txt"), ["tia_h", "tia_l", "lg_nh_h", "lg_nh_l"], min_rows=1)
    for name in ("tia_h", "tia_l"):
        if not float(op[name][0]) > TIA_MIN_V:
            raise m.MeasureError(f"{name} = {float(op[name][0]):.3f} V at the operating point, below {TIA_MIN_V} V")
    lg_h, lg_l = float(op["lg_nh_h"][0]), float(op["lg_nh_l"][0])
    if not lg_h > 0 or abs(lg_h - lg_l) > 1e-6 * lg_h:
        raise m.MeasureError(f"the two lg cells received {lg_h:g} and {lg_l:g} nH")
    d = m.read_table(os.path.join(run, "zt_lg.txt"), ["frequency", "zh", "zl"])
    out = {"lg_nh": lg_h}
    for rng, column in (("high", "zh"), ("low", "zl")):
        out[f"zt_{rng}_dbohm"] = m.value_at(d["frequency"], d[column], m.MIDBAND_HZ)
        out[f"bw_{rng}_ghz"] = m.bandwidth(d["frequency"], d[column]) / 1e9
        out[f"peak_{rng}_db"] = m.peaking(d["frequency"], d[column])
        out[f"resp_1g5_{rng}_db"] = m.value_at(d["frequency"], d[column], 1.5e9) - out[f"zt_{rng}_dbohm"]
    out["step_db"] = out["zt_high_dbohm"] - out["zt_low_dbohm"]
    return out


def main():
    try:
        out = figures(os.environ.get("SIGNOFF_DIR", "."))
    except m.MeasureError as err:
        m.fail(str(err))
    for name, value in out.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
