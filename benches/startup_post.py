"""Figure of benches/startup.sp: start-up time from the supply ramp's start.

settle_ns is the last instant, from t = 0 (the ramp's start), at which any of these holds:
- a mirrored bias current is more than 5 % from its absolute target (iref = 50 uA times the
  mirror's width ratio at typical: the integrator's tail 1:1, the correction pair's tail 12:1 and the
  vref branch 2:1, bias.sch, ocl.sch, postamp.sch), never from the run's own end value;
- |outp - outn| > 10 mV;
- the output common mode is above vdd - 0.15 V (asleep or not started).
Fails, printing nothing, if the common mode never leaves vdd, if any condition still holds at the
end, or if less than 20 ns of the run follows the settling instant."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402
from wakeup import MeasureError as WakeError, last_exit  # noqa: E402

IREF = 50e-6
TARGETS = {"i_ota": 1 * IREF, "i_cor": 12 * IREF, "i_vref": 2 * IREF}
CURRENT_TOL = 0.05
DIFF_MAX = 10e-3
CM_HEADROOM = 0.15
HOLD = 20e-9


def settle_time(d):
    t = d["time"]
    vdd = float(d["supply"][-1])
    cm = (d["outp"] + d["outn"]) / 2
    if not np.any(cm < vdd - CM_HEADROOM):
        raise m.MeasureError("the output common mode never leaves vdd: the receiver did not start")
    excess = {"offset": np.abs(d["outp"] - d["outn"]) - DIFF_MAX,
              "common mode": cm - (vdd - CM_HEADROOM)}
    for name, target in TARGETS.items():
        excess[name] = np.abs(d[name] - target) - CURRENT_TOL * target
    exits = {}
    for name, e in excess.items():
        try:
            exits[name] = last_exit(t, e)
        except WakeError as err:
            raise m.MeasureError(f"{name}: {err}") from None
    worst = max((v for v in exits.values() if v is not None), default=0.0)
    if t[-1] - worst < HOLD:
        raise m.MeasureError(f"settled at {worst * 1e9:.1f} ns, too near the run's end to show it stays")
    return worst


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        d = m.read_table(os.path.join(run, "startup.txt"),
                         ["time", "supply", "outp", "outn"] + list(TARGETS))
        ts = settle_time(d)
    except m.MeasureError as err:
        m.fail(str(err))
    print(f"settle_ns = {ts * 1e9:.4g}")


if __name__ == "__main__":
    main()
