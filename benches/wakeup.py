#!/usr/bin/env python3
"""Wake-up time of the receiver, from the wake bench's waveforms.

Reads $SIGNOFF_DIR/wake.dat (or the file given as the first argument), written by benches/wake.sp with
ngspice `wrdata` (set wr_singlescale): columns time, en (at the pin), outp, outn, vdd, fast, ready and
inn (the post-amplifier's reference input); an optional header line of names. Prints `wakeup_ns = X`
and, as records, the instant ready rises, the offset then, the largest offset after the fast-to-normal
change and the step of inn across it.

Definition (architecture, "Definitions"): with dark input, en rises at t_en (en crossing vdd/2, read from
the data). Wake-up is the last instant at which |outp - outn| > 10 mV, or the output common mode
(outp + outn)/2 is more than 20 mV from its end value (its mean over the last 10 ns), or the common mode
is above vdd - 0.15 V; measured from t_en. Each condition's last exit is interpolated between the
samples around it; the latest of the three is the wake-up instant.

The change is fast falling through vdd/2 after en; ready is its first rise through vdd/2 after en. The
offset at ready is outp - outn interpolated there. The largest excursion after the change is the
signed outp - outn of largest magnitude from the change to the end. The step of inn is its value
INN_AFTER after the change less its value INN_BEFORE before it. The samples must lie at most
CHANGE_STEP apart for CHANGE_SPAN after the change, or its kick is not resolved.

Fails (reason on stderr, exit 1, no figure) on: a missing, garbled, short or non-finite file; en that
never rises; a common mode that never leaves vdd (a dead receiver: asleep, outp = outn = vdd, so the
difference alone would pass); a condition still violated at the end of the run (never settled); fast
that never ends or ready that never rises after en; coarse steps after the change.
"""
import os
import sys

import numpy as np

DIFF_MAX = 10e-3      # V, |outp - outn|
CM_TOL = 20e-3        # V, common mode from its end value
CM_HEADROOM = 0.15    # V, common mode must be below vdd - this
END_WINDOW = 10e-9    # s, the end value is the mean over this last window
INN_BEFORE = 0.5e-9   # s, inn read this long before the change
INN_AFTER = 2e-9      # s, and this long after it
CHANGE_SPAN = 1e-9    # s, after the change the samples must be at most
CHANGE_STEP = 25e-12  # s, this far apart
MIN_ROWS = 50
NCOLS = 8             # time, en, outp, outn, vdd, fast, ready, inn


class MeasureError(Exception):
    pass


def load(path, ncols, min_rows=MIN_ROWS):
    """Rows of ncols numbers (a scale column repeated before each vector is also accepted)."""
    if not os.path.isfile(path):
        raise MeasureError("missing data file %s" % path)
    rows = []
    with open(path) as f:
        for n, line in enumerate(f):
            tok = line.split()
            if not tok:
                continue
            try:
                vals = [float(t) for t in tok]
            except ValueError:
                if n == 0 and not rows:
                    continue          # header of vector names
                raise MeasureError("garbled line %d in %s" % (n + 1, path))
            rows.append(vals)
    if not rows:
        raise MeasureError("no data in %s" % path)
    widths = {len(r) for r in rows}
    if len(widths) != 1:
        raise MeasureError("ragged rows in %s" % path)
    a = np.array(rows, dtype=float)
    if a.shape[1] == 2 * (ncols - 1) and ncols > 2:
        # wrdata without wr_singlescale: time, vector, time, vector, ...
        if not np.array_equal(a[:, 0::2], np.repeat(a[:, [0]], ncols - 1, axis=1)):
            raise MeasureError("time columns disagree in %s" % path)
        a = np.column_stack([a[:, 0]] + [a[:, 2 * k + 1] for k in range(ncols - 1)])
    if a.shape[1] != ncols:
        raise MeasureError("%d columns in %s, expected %d" % (a.shape[1], path, ncols))
    if a.shape[0] < min_rows:
        raise MeasureError("only %d rows in %s" % (a.shape[0], path))
    if not np.all(np.isfinite(a)):
        raise MeasureError("non-finite values in %s" % path)
    if np.any(np.diff(a[:, 0]) < 0):
        raise MeasureError("time is not increasing in %s" % path)
    return a


def rising_cross(t, x, level):
    """First time x crosses level upwards (interpolated), or None."""
    above = x > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    return t[i] + (t[i + 1] - t[i]) * (level - x[i]) / (x[i + 1] - x[i])


def falling_cross(t, x, level):
    """First time x crosses level downwards (interpolated), or None."""
    return rising_cross(t, -x, -level)


def last_exit(t, excess):
    """Last instant at which excess > 0, interpolated to where it returns to <= 0.
    None if it is never positive; raises if it is still positive at the end."""
    bad = excess > 0
    if not np.any(bad):
        return None
    i = np.nonzero(bad)[0][-1]
    if i == len(t) - 1:
        raise MeasureError("still violated at the end of the run")
    e0, e1 = excess[i], excess[i + 1]
    return t[i] + (t[i + 1] - t[i]) * e0 / (e0 - e1)


def enable_time(a):
    """en's rise through vdd/2, in seconds, from columns time, en, outp, outn, vdd, ..."""
    t, en, vdd = a[:, 0], a[:, 1], a[:, 4]
    vdd_level = float(np.median(vdd))
    if vdd_level <= 0.5:
        raise MeasureError("vdd column reads %.3g V" % vdd_level)
    if en[0] > vdd_level / 2:
        raise MeasureError("en is already high at the start")
    t_en = rising_cross(t, en, vdd_level / 2)
    if t_en is None:
        raise MeasureError("en never rises")
    return t_en


def change_records(a):
    """Records of the fast-to-normal change from the eight columns of NCOLS: ready_ns (from en),
    offset_at_ready_mv, excursion_after_change_mv, change_ns (fast's fall, from en) and inn_step_mv."""
    t, outp, outn, vdd, fast, ready, inn = a[:, 0], a[:, 2], a[:, 3], a[:, 4], a[:, 5], a[:, 6], a[:, 7]
    level = float(np.median(vdd)) / 2
    t_en = enable_time(a)
    after = t >= t_en
    t_rise = rising_cross(t[after], fast[after], level)
    if t_rise is None:
        raise MeasureError("fast never rises after en")
    later = t >= t_rise
    t_change = falling_cross(t[later], fast[later], level)
    if t_change is None:
        raise MeasureError("fast never ends")
    t_ready = rising_cross(t[after], ready[after], level)
    if t_ready is None:
        raise MeasureError("ready never rises after en")
    if t_change - INN_BEFORE < t[0] or t_change + INN_AFTER > t[-1]:
        raise MeasureError("the run does not hold the change with its margins")
    span = t[(t >= t_change) & (t <= t_change + CHANGE_SPAN)]
    if len(span) < 2 or np.max(np.diff(span)) > CHANGE_STEP:
        raise MeasureError("steps of more than %.0f ps in the %.0f ns after the change"
                           % (CHANGE_STEP * 1e12, CHANGE_SPAN * 1e9))
    diff = outp - outn
    tail = t >= t_change
    worst = diff[tail][np.argmax(np.abs(diff[tail]))]
    return {
        "ready_ns": 1e9 * (t_ready - t_en),
        "offset_at_ready_mv": 1e3 * float(np.interp(t_ready, t, diff)),
        "change_ns": 1e9 * (t_change - t_en),
        "excursion_after_change_mv": 1e3 * float(worst),
        "inn_step_mv": 1e3 * float(np.interp(t_change + INN_AFTER, t, inn) - np.interp(t_change - INN_BEFORE, t, inn)),
    }


def wakeup(a):
    """Wake-up time in seconds from columns time, en, outp, outn, vdd (more columns are ignored)."""
    t, en, outp, outn, vdd = a[:, :5].T
    t_en = enable_time(a)
    if t[-1] - t_en < 2 * END_WINDOW:
        raise MeasureError("the run ends too soon after en")

    after = t >= t_en
    ta, d, cm, vd = t[after], (outp - outn)[after], ((outp + outn) / 2)[after], vdd[after]
    if not np.any(cm < vd - CM_HEADROOM):
        raise MeasureError("output common mode never leaves vdd: the receiver did not wake")
    end = ta >= ta[-1] - END_WINDOW
    if np.count_nonzero(end) < 3:
        raise MeasureError("too few samples in the last 10 ns")
    cm_end = float(np.mean(cm[end]))

    exits = {
        "differential": last_exit(ta, np.abs(d) - DIFF_MAX),
        "common mode from end value": last_exit(ta, np.abs(cm - cm_end) - CM_TOL),
        "common mode near vdd": last_exit(ta, cm - (vd - CM_HEADROOM)),
    }
    times = [x for x in exits.values() if x is not None]
    t_wake = max(times) if times else ta[0]
    return t_wake - t_en


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.dat")
    try:
        a = load(path, NCOLS)
        records = change_records(a)
    except MeasureError as e:
        sys.stderr.write("wakeup.py: %s\n" % e)
        return 1
    for name, value in records.items():
        print("record: %s %.3f" % (name, value))
    # the records stand even when the receiver never settles, to show how far it was
    try:
        w = wakeup(a)
    except MeasureError as e:
        sys.stderr.write("wakeup.py: %s\n" % e)
        return 1
    print("wakeup_ns = %.3f" % (w * 1e9))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
