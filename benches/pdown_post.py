"""Figure of benches/pdown.sp: power-down supply current, averaged over eight clock periods."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

WINDOW = (20e-9, 100e-9)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        d = m.read_table(os.path.join(run, "pdown.txt"), ["time", "supply", "idd", "pwr", "iref_pin"])
        vdd = float(d["supply"][-1])
        if np.max(d["pwr"]) > 0.05 * vdd:
            raise m.MeasureError(f"pwr_on rose to {np.max(d['pwr']):.3f} V while en was low")
        idd = m.mean_over(d["time"], d["idd"], *WINDOW)
        iref_pin = m.mean_over(d["time"], d["iref_pin"], *WINDOW)
    except m.MeasureError as err:
        m.fail(str(err))
    print(f"idd_ua = {idd * 1e6:.4g}")
    print(f"record: iref_pin_ua {iref_pin * 1e6:.4g}")


if __name__ == "__main__":
    main()
