"""Figures of benches/power.sp: active power of each range, supply current averaged 180 to 220 ns."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

WINDOW = (180e-9, 220e-9)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    try:
        d = m.read_table(os.path.join(run, "power.txt"), ["time", "supply", "ih", "il", "ready_h", "ready_l"])
        vdd = float(d["supply"][-1])
        out = {}
        for rx, name in (("h", "active_high_mw"), ("l", "active_low_mw")):
            t_ready = m.first_rise(d["time"], d[f"ready_{rx}"], vdd / 2)
            if t_ready > WINDOW[0]:
                raise m.MeasureError(f"receiver {rx}: ready rose at {t_ready * 1e9:.1f} ns, after the window")
            out[name] = 1e3 * vdd * m.mean_over(d["time"], d[f"i{rx}"], *WINDOW)
    except m.MeasureError as err:
        m.fail(str(err))
    for k, v in out.items():
        print(f"{k} = {v:.4g}")


if __name__ == "__main__":
    main()
