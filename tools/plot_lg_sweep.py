#!/usr/bin/env python3
"""Plot the L_G sweep (tools/lg_sweep.sh): bandwidth and peaking of the TIA core alone against L_G,
four corners, both ranges, from the runs of one `signoff sim` of signoff/lg_sweep/lg_sweep.toml.
Usage: tools/plot_lg_sweep.py SIM_OUT out.png"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lg_sweep_table as sweep  # noqa: E402
import results_table as rt  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        got = sweep.runs(sys.argv[1])
    except sweep.SweepError as err:
        sys.exit(f"plot_lg_sweep: {err}")
    view = rt.core_view(os.path.join(sys.argv[1], "spec"), sweep.BENCH) or "core not read"
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for corner in sweep.CORNERS:
        runs = got[corner]
        lg = [r["lg_nh"] for r in runs]
        line, = ax[0].plot(lg, [r["bw_high_ghz"] for r in runs], "o-", label=corner + " high")
        ax[0].plot(lg, [r["bw_low_ghz"] for r in runs], "s--", color=line.get_color(), label=corner + " low")
        ax[1].plot(lg, [r["peak_high_db"] for r in runs], "o-", color=line.get_color())
        ax[1].plot(lg, [r["peak_low_db"] for r in runs], "s--", color=line.get_color())
    ax[0].set_xlabel("L_G (nH)")
    ax[0].set_ylabel("-3 dB bandwidth (GHz)")
    ax[1].set_xlabel("L_G (nH)")
    ax[1].set_ylabel("peaking (dB)")
    ax[0].legend(fontsize=6, ncol=2)
    fig.suptitle(f"TIA core alone ({view}, benches/lg_sweep.sp): solid high range, dashed low range", fontsize=8)
    fig.tight_layout()
    fig.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
