"""Plot the receiver's transimpedance, both ranges, at the four corners, from a signoff run's ac data.

Usage: python3 tools/plot_ac.py build/signoff/akela_rx/spec/ac doc/img/ac_response.png
Reads CORNER/ac_zt.txt (frequency, zh, zl in dBOhm, written by benches/ac.sp) for each corner found.
Generated plot; the run it shows is named in the README's table of results."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure as m  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def main(folder, out):
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    found = 0
    for c, color in zip(CORNERS, ["k", "tab:blue", "tab:red", "tab:green"]):
        path = os.path.join(folder, c, "ac_zt.txt")
        if not os.path.isfile(path):
            continue
        d = m.read_table(path, ["frequency", "zh", "zl"])
        ax.semilogx(d["frequency"], d["zh"], color=color, label=f"{c} high")
        ax.semilogx(d["frequency"], d["zl"], color=color, ls="--", label=f"{c} low")
        found += 1
    if not found:
        sys.exit(f"plot_ac: no CORNER/ac_zt.txt under {folder}")
    ax.axhline(66, color="grey", lw=0.8)
    ax.set_xlim(1e6, 2e10)
    ax.set_ylim(30, 80)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|ZT| to outp - outn (dBOhm)")
    ax.set_title("Akela-RX transimpedance, TIA core extracted (solid: high range, dashed: low)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2, loc="lower left")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
