"""Print 'midband_dbohm bandwidth_ghz peaking_db' of a |Z| sweep written by ngspice wrdata (two
columns: frequency, magnitude in dB; no header), with the project's tested definitions in
benches/measure.py. Used by tools/lg_sweep.sh. Exits 1, printing ERR, when a figure cannot be had."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure as m  # noqa: E402


def main(path):
    try:
        if not os.path.isfile(path):
            raise m.MeasureError(f"{path}: no such file")
        try:
            d = np.loadtxt(path, ndmin=2)
        except ValueError as err:
            raise m.MeasureError(f"{path}: {err}") from None
        if d.shape[1] != 2:
            raise m.MeasureError(f"{path}: {d.shape[1]} columns, not 2")
        f, z = d[:, 0], d[:, 1]
        zm = m.value_at(f, z, m.MIDBAND_HZ)
        print(f"{zm:.2f} {m.bandwidth(f, z) / 1e9:.3f} {m.peaking(f, z):.2f}")
    except m.MeasureError as err:
        print("ERR")
        print(f"zt_figures: {err}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "zt.txt")
