"""Plot a wake-up trace from a wake run's folder (generated plot, committed as doc/img/wake_tt.png).

Usage: python3 tools/plot_wake.py build/signoff/akela_rx/spec/wake/tt doc/img/wake_tt.png
Reads wake.dat (time, en at the pin, outp, outn, vdd, fast, ready, inn) and marks the wake-up instant that
benches/wakeup.py measures from the same file."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import wakeup as w  # noqa: E402


def main(folder, out):
    a = w.load(os.path.join(folder, "wake.dat"), w.NCOLS)
    t, en, outp, outn, vdd = (a[:, i] for i in range(5))
    t_en = w.rising_cross(t, en, 0.5 * vdd[0])
    wake = w.wakeup(a)
    ns = (t - t_en) * 1e9

    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    top.plot(ns, en, color="grey", lw=0.8, label="en")
    top.plot(ns, outp, color="tab:blue", lw=0.8, label="outp")
    top.plot(ns, outn, color="tab:red", lw=0.8, label="outn")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="lower right")

    bottom.plot(ns, (outp - outn) * 1e3, color="k", lw=0.8)
    for level in (-10, 10):
        bottom.axhline(level, color="grey", lw=0.6, ls="--")
    bottom.set_ylim(-60, 60)
    bottom.set_ylabel("outp - outn (mV)")
    bottom.set_xlabel("time from en (ns)")
    for ax in (top, bottom):
        ax.axvline(wake * 1e9, color="tab:green", lw=0.8)
        ax.grid(True, lw=0.3)
    top.set_title(f"Wake-up, dark input, high range: {wake * 1e9:.1f} ns ({os.path.basename(folder)})")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
