"""Figure of benches/noise.sp: high-range input-referred noise current, rms, 1 MHz to 1.5 GHz.

Integrates ngspice's input-referred density itself and requires ngspice's own integral to agree
within 2 %. Where ngspice's integral on the density's linear grid is nan, its integral of the same
response on a log grid (noise_total_dec.txt) takes its place in that check, and the log says so. Fails,
printing nothing, unless fast is low and pwr_on high at the operating point in both receivers. The low range's figure, integrated the same way, is printed as a record. Its check
against ngspice's integral is made where that integral is finite. At tt ngspice gives the low
range's reference shifter PMOS (xmsr) a nan integral, and with it a nan total, while the density
it writes is finite; the post then says so in its log. Also
records the level shifters' share from ngspice's per-device integrated contributions: the signal
side (R_S and its PMOS source) and the reference side (7 R_S and its source)."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

SHIFTERS = {"signal": ["xrs.nr1", "xmss.nsg13_lv_pmos"], "reference": ["xrsr.nr1", "xmsr.nsg13_lv_pmos"]}


def ngspice_total(path):
    try:
        with open(path) as fh:
            head, first = fh.readline().split(), fh.readline().split()
        return float(first[head.index("irn")])
    except (OSError, ValueError, IndexError):
        raise m.MeasureError(f"{path}: no irn value") from None


def agree(own, total, what):
    if abs(own - total) > 0.02 * total:
        raise m.MeasureError(f"own integral {own:.4g} A and {what} {total:.4g} A differ by over 2 %")


def input_noise(run, suffix):
    """Input-referred rms current of one range from its density, and ngspice's own integral of it."""
    d = m.read_table(os.path.join(run, f"noise_density{suffix}.txt"), ["frequency", "inoise_spectrum"])
    own = m.integrated_rms(d["frequency"], d["inoise_spectrum"], 1e6, 1.5e9)
    total = ngspice_total(os.path.join(run, f"noise_total{suffix}.txt"))
    if math.isfinite(total):
        agree(own, total, "ngspice's")
    return own, total


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        op = m.read_table(os.path.join(run, "op_noise.txt"), ["supply", "fast_h", "pwr_h", "fast_l", "pwr_l"],
                          min_rows=1)
        m.check_state(op, ["h", "l"], "low")
        own, total = input_noise(run, "")
        if not math.isfinite(total):
            log_grid = ngspice_total(os.path.join(run, "noise_total_dec.txt"))
            if not math.isfinite(log_grid):
                raise m.MeasureError(f"ngspice's integrals of the high range are {total} and {log_grid}")
            agree(own, log_grid, "ngspice's on the log grid")
            print(f"noise_post: ngspice's integral of the high range is {total} on the linear grid; the check"
                  f" used its integral on the log grid, {log_grid:.4g} A", file=sys.stderr)
        low, low_total = input_noise(run, "_low")
        contrib = m.read_raw_point(os.path.join(run, "noise_contrib.raw"))
        share = {side: m.rss_of(contrib, [f"i(inoise_total_n.xh.xrx.xcore.xpa.{dev})" for dev in devs])
                 for side, devs in SHIFTERS.items()}
    except m.MeasureError as err:
        m.fail(str(err))
    print(f"irn_high_na = {own * 1e9:.4g}")
    print(f"record: irn_low_na {low * 1e9:.4g}")
    if not math.isfinite(low_total):
        print(f"noise_post: ngspice's own integral of the low range is {low_total}, so irn_low_na is not checked"
              " against it", file=sys.stderr)
    print(f"record: shifters_irn_na {math.hypot(*share.values()) * 1e9:.4g}")
    for side, value in share.items():
        print(f"record: shifter_{side}_irn_na {value * 1e9:.4g}")


if __name__ == "__main__":
    main()
