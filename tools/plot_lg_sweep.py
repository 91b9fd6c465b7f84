#!/usr/bin/env python3
"""Plot the table printed by tools/lg_sweep.sh: bandwidth and peaking of the TIA alone against L_G,
four corners, both ranges. Usage: tools/lg_sweep.sh > t.txt; tools/plot_lg_sweep.py t.txt out.png"""
import sys
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

def read(fn):
    rows = {}
    for line in open(fn):
        p = line.replace("|", " ").split()
        if len(p) != 9 or p[0] == "corner":
            continue
        c, l = p[0], float(p[1])
        vals = [float("nan") if v == "ERR" else float(v) for v in p[2:]]
        rows.setdefault(c, []).append((l, *vals))
    if not rows:
        sys.exit("plot_lg_sweep: no rows in " + fn)
    return rows

def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    rows = read(sys.argv[1])
    fig, ax = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for c, r in rows.items():
        r.sort()
        l = [x[0] for x in r]
        ln, = ax[0].plot(l, [x[2] for x in r], "o-", label=c + " high")
        ax[0].plot(l, [x[5] for x in r], "s--", color=ln.get_color(), label=c + " low")
        ax[1].plot(l, [x[3] for x in r], "o-", color=ln.get_color())
        ax[1].plot(l, [x[6] for x in r], "s--", color=ln.get_color())
    ax[0].axhline(2.3, color="k", lw=0.8)
    ax[1].axhline(1.0, color="k", lw=0.8)
    ax[0].set_xlabel("L_G (nH)"); ax[0].set_ylabel("-3 dB bandwidth (GHz)")
    ax[1].set_xlabel("L_G (nH)"); ax[1].set_ylabel("peaking (dB)")
    ax[0].legend(fontsize=6, ncol=2)
    fig.suptitle("TIA alone (schematic, benches/lg_sweep.sp): solid high range, dashed low range", fontsize=8)
    fig.tight_layout()
    fig.savefig(sys.argv[2])

if __name__ == "__main__":
    main()
