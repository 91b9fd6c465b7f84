"""Figure of benches/noise.sp: high-range input-referred noise current, rms, 1 MHz to 1.5 GHz.

Integrates ngspice's input-referred density itself and requires ngspice's own integral to agree
within 2 %; fails, printing nothing, unless fast is low and pwr_on high at the operating point.
Also records the level shifters' share from ngspice's per-device integrated contributions: the
signal side (R_S and its PMOS source) and the reference side (7 R_S and its source)."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

SHIFTERS = {"signal": ["xrs.nr1", "xmss.nsg13_lv_pmos"], "reference": ["xrsr.nr1", "xmsr.nsg13_lv_pmos"]}


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        op = m.read_table(os.path.join(run, "op_noise.txt"), ["supply", "fast_h", "pwr_h"], min_rows=1)
        m.check_state(op, ["h"], "low")
        d = m.read_table(os.path.join(run, "noise_density.txt"), ["frequency", "inoise_spectrum"])
        own = m.integrated_rms(d["frequency"], d["inoise_spectrum"], 1e6, 1.5e9)
        tot = float(m.read_table(os.path.join(run, "noise_total.txt"), ["irn", "irn2"], min_rows=1)["irn"][0])
        if abs(own - tot) > 0.02 * tot:
            raise m.MeasureError(f"own integral {own:.4g} A and ngspice's {tot:.4g} A differ by over 2 %")
        contrib = m.read_raw_point(os.path.join(run, "noise_contrib.raw"))
        share = {side: m.rss_of(contrib, [f"i(inoise_total_n.xh.xrx.xcore.xpa.{dev})" for dev in devs])
                 for side, devs in SHIFTERS.items()}
    except m.MeasureError as err:
        m.fail(str(err))
    print(f"irn_high_na = {own * 1e9:.4g}")
    print(f"record: shifters_irn_na {math.hypot(*share.values()) * 1e9:.4g}")
    for side, value in share.items():
        print(f"record: shifter_{side}_irn_na {value * 1e9:.4g}")


if __name__ == "__main__":
    main()
