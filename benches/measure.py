"""Frequency-domain measurements of the Akela-RX benches (product code, tested in tests/test_measure.py).

Definitions (the architecture's "Definitions"):
- midband is 50 MHz;
- bandwidth is the first frequency above midband at which the response is 3 dB below midband;
- peaking is the larger of the highest point above the midband value at any frequency above midband,
  and the largest rise from a dip to a later point, with dips taken only between midband and the
  bandwidth (so the offset loop's high-pass skirt below midband is never counted);
- loop margins come from a Middlebrook double injection at a break point: Tv from the voltage
  injection, Ti from the current injection, T = (Tv*Ti - 1) / (Tv + Ti + 2).

Every function raises MeasureError when its input cannot give the figure; callers print no figure then.
"""
import math
import os
import sys

import numpy as np

MIDBAND_HZ = 50e6
MAX_PHASE_STEP = 60.0  # deg between adjacent sweep points, beyond which the unwrapped phase is a guess
NOTCH_DB = -20.0       # such a guess is allowed only past the last unity crossing and with |T| below this


class MeasureError(Exception):
    """A figure cannot be measured from the data given."""


def read_table(path, columns, min_rows=2):
    """Read an ngspice `wrdata` file written with wr_vecnames and wr_singlescale.

    Returns a dict of numpy arrays for the named columns; fails on a missing file, a missing column,
    a line that does not parse, a non-finite value, or fewer than min_rows rows (1 for an operating
    point or a total)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    head = lines[0]
    missing = [c for c in columns if c not in head]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(head)})")
    rows = []
    for n, parts in enumerate(lines[1:], start=2):
        if len(parts) != len(head):
            raise MeasureError(f"{path}:{n}: {len(parts)} fields, header has {len(head)}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError:
            raise MeasureError(f"{path}:{n}: unparsed line: {' '.join(parts)}") from None
    data = np.array(rows)
    if data.shape[0] < max(1, min_rows):
        raise MeasureError(f"{path}: fewer than {max(1, min_rows)} rows")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {c: data[:, head.index(c)] for c in columns}


def _check_sweep(freq, mag):
    freq = np.asarray(freq, dtype=float)
    mag = np.asarray(mag, dtype=float)
    if freq.shape != mag.shape or freq.size < 3:
        raise MeasureError("frequency and magnitude differ in length, or fewer than three points")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies do not rise")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(mag))):
        raise MeasureError("a value is not finite")
    return freq, mag


def value_at(freq, mag_db, f0):
    """Magnitude in dB at f0, interpolated in log frequency; f0 must lie inside the sweep."""
    freq, mag_db = _check_sweep(freq, mag_db)
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasureError(f"{f0:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(math.log10(f0), np.log10(freq), mag_db))


def _fall_3db(freq, mag_db, mid_hz, indices, where):
    """First point along indices, walking away from midband, 3 dB under midband; log-interpolated."""
    freq, mag_db = _check_sweep(freq, mag_db)
    ref = value_at(freq, mag_db, mid_hz)
    lf = np.log10(freq)
    prev_f, prev_m = math.log10(mid_hz), ref
    for i in indices(freq):
        if mag_db[i] <= ref - 3.0:
            # interpolate the crossing between the previous point and this one
            frac = (ref - 3.0 - prev_m) / (mag_db[i] - prev_m)
            return 10 ** (prev_f + frac * (lf[i] - prev_f))
        prev_f, prev_m = lf[i], mag_db[i]
    raise MeasureError(f"the response never falls 3 dB below midband {where} within the sweep")


def bandwidth(freq, mag_db, mid_hz=MIDBAND_HZ):
    """First frequency above midband at which the response falls 3 dB below its midband value."""
    return _fall_3db(freq, mag_db, mid_hz, lambda f: np.nonzero(f > mid_hz)[0], "above it")


def low_corner(freq, mag_db, mid_hz=MIDBAND_HZ):
    """Highest frequency below midband at which the response is 3 dB under its midband value."""
    return _fall_3db(freq, mag_db, mid_hz, lambda f: np.nonzero(f < mid_hz)[0][::-1], "below it")


def peaking(freq, mag_db, mid_hz=MIDBAND_HZ):
    """Peaking in dB, >= 0, as defined above; needs the bandwidth inside the sweep."""
    freq, mag_db = _check_sweep(freq, mag_db)
    ref = value_at(freq, mag_db, mid_hz)
    f3 = bandwidth(freq, mag_db, mid_hz)
    above = freq > mid_hz
    over = float(np.max(mag_db[above]) - ref) if np.any(above) else 0.0
    rise = 0.0
    idx = np.nonzero((freq >= mid_hz) & (freq <= f3))[0]
    for i in idx:
        later = mag_db[i + 1:]
        if later.size:
            rise = max(rise, float(np.max(later) - mag_db[i]))
    return max(0.0, over, rise)


def loop_gain(tv, ti):
    """Loop gain from Middlebrook's two injections (complex arrays)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    den = tv + ti + 2.0
    if np.any(np.abs(den) == 0):
        raise MeasureError("the two injections give a singular combination")
    return (tv * ti - 1.0) / den


def margins(freq, t):
    """Phase margin (deg) and gain margin (dB) of a loop gain T(f), worst over all crossings.

    Phase is unwrapped from the lowest frequency, where a negative-feedback loop starts near 0 deg
    (or near -90 deg for an integrating loop, +90 deg for a loop that is zero at DC). The phase margin
    is 180 + phase at each crossing of |T| = 1, up or down, the smallest of them. The gain margin is
    -|T| in dB at each crossing of the phase through -180 (mod 360), the smallest; None when the
    phase never gets there inside the sweep. Raises when |T| never crosses 1, and when the phase
    moves more than MAX_PHASE_STEP between two adjacent points (a resonance too sharp for the sweep,
    where unwrapping would have to guess which way it turned) below the last unity crossing or where
    |T| is above NOTCH_DB. A deep notch past the last crossing is passed: either way round it moves
    the phase by a multiple of 360 deg, and a -180 crossing inside it is counted (|T| < NOTCH_DB there,
    so the gain margin it gives is at least 20 dB and no better than the truth)."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.size < 3 or freq.shape != t.shape or np.any(np.diff(freq) <= 0):
        raise MeasureError("bad loop-gain sweep")
    if not np.all(np.isfinite(t)):
        raise MeasureError("a loop-gain value is not finite")
    mag = 20 * np.log10(np.abs(t))
    raw = np.degrees(np.angle(t))
    step = np.abs((np.diff(raw) + 180.0) % 360.0 - 180.0)
    cross = np.nonzero((mag[:-1] > 0) != (mag[1:] > 0))[0]
    last_cross = freq[cross[-1] + 1] if cross.size else freq[-1]
    for k in np.nonzero(step > MAX_PHASE_STEP)[0]:
        # a jump that the unwrap must guess matters where it comes before a unity crossing (the
        # phase margin depends on it) or where |T| is large enough for a gain margin to sit there;
        # a notch far below unity past the last crossing shifts the phase by 360 deg either way
        if freq[k] < last_cross or max(mag[k], mag[k + 1]) > NOTCH_DB:
            raise MeasureError(f"the phase moves {step[k]:.0f} deg between {freq[k]:.4g} and {freq[k + 1]:.4g} Hz: "
                               "the sweep is too coarse to tell which way it turned")
    ph = np.degrees(np.unwrap(np.angle(t)))
    pms = []
    for i in range(len(freq) - 1):
        if (mag[i] > 0) != (mag[i + 1] > 0):
            frac = (0 - mag[i]) / (mag[i + 1] - mag[i])
            p = ph[i] + frac * (ph[i + 1] - ph[i])
            pms.append(180.0 + p)
    if not pms:
        raise MeasureError("|T| never crosses 1 within the sweep")
    pm = min(pms)
    gms = []
    for i in range(len(freq) - 1):
        a, b = ph[i] + 180.0, ph[i + 1] + 180.0
        ka, kb = math.floor(a / 360.0), math.floor(b / 360.0)
        if ka != kb:  # crossed -180 + 360*k
            edge = 360.0 * max(ka, kb)
            frac = (edge - a) / (b - a)
            gms.append(-(mag[i] + frac * (mag[i + 1] - mag[i])))
    gm = min(gms) if gms else None
    return pm, gm


def gain_margin_or_end(freq, t):
    """Gain margin (dB) and where it was read: ("crossing", -|T| at the worst -180 deg crossing), or
    ("sweep end", -|T| at the last frequency) where the phase never reaches -180 deg inside the sweep.
    The sweep must end where the models still hold; the end figure is a bound, not a crossing."""
    _, gm = margins(freq, t)
    if gm is not None:
        return gm, "crossing"
    return -20 * math.log10(abs(np.asarray(t, dtype=complex)[-1])), "sweep end"


def integrated_rms(freq, density, f_lo, f_hi):
    """sqrt of the integral of density^2 from f_lo to f_hi (trapezoids in linear frequency);
    density in units/sqrt(Hz), the sweep must span f_lo to f_hi."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.size < 3 or freq.shape != density.shape or np.any(np.diff(freq) <= 0):
        raise MeasureError("bad noise sweep")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise MeasureError("a noise density is negative or not finite")
    if freq[0] > f_lo * (1 + 1e-6) or freq[-1] < f_hi * (1 - 1e-6):
        raise MeasureError(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz does not span {f_lo:g} to {f_hi:g} Hz")
    keep = (freq >= f_lo * (1 - 1e-6)) & (freq <= f_hi * (1 + 1e-6))
    f, s2 = freq[keep], density[keep] ** 2
    return float(np.sqrt(np.sum(0.5 * (s2[1:] + s2[:-1]) * np.diff(f))))


def largest_transfer(freq, out, source, f_lo, f_hi):
    """Largest |out / source| in dB between f_lo and f_hi, and the sweep frequency where it sits.
    out and source are complex responses to one AC source; the sweep must span f_lo to f_hi, and
    the source must be non-zero at every point inside the band."""
    freq = np.asarray(freq, dtype=float)
    out = np.asarray(out, dtype=complex)
    source = np.asarray(source, dtype=complex)
    if freq.size < 3 or freq.shape != out.shape or freq.shape != source.shape or np.any(np.diff(freq) <= 0):
        raise MeasureError("bad transfer sweep")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(out)) and np.all(np.isfinite(source))):
        raise MeasureError("a value is not finite")
    if freq[0] > f_lo * (1 + 1e-6) or freq[-1] < f_hi * (1 - 1e-6):
        raise MeasureError(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz does not span {f_lo:g} to {f_hi:g} Hz")
    keep = (freq >= f_lo * (1 - 1e-6)) & (freq <= f_hi * (1 + 1e-6))
    f, out, source = freq[keep], out[keep], source[keep]
    zero = np.nonzero(source == 0)[0]
    if zero.size:
        raise MeasureError(f"the source is zero at {f[zero[0]]:g} Hz")
    with np.errstate(divide="ignore"):
        mag = 20 * np.log10(np.abs(out / source))
    if not np.all(np.isfinite(mag)):
        raise MeasureError("the transfer is zero or not finite inside the band")
    i = int(np.argmax(mag))
    return float(mag[i]), float(f[i])


def read_raw_point(path):
    """Every vector of a one-point ngspice ascii raw file (`set filetype=ascii`, `write`), such as the
    integrated-noise plot, as a dict from the vector's name (with its i() or v()) to its value. Fails on a
    missing file, a header that is not ngspice's, a count that does not match, or a value that does not
    parse. A nan or inf that ngspice wrote is kept as such: rss_of fails on one that it is asked for."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as fh:
        lines = fh.read().splitlines()
    try:
        nvar = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npts = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        top = lines.index("Variables:")
        bottom = lines.index("Values:")
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ngspice ascii raw file") from None
    if npts != 1 or bottom - top - 1 != nvar:
        raise MeasureError(f"{path}: {npts} points and {bottom - top - 1} names for {nvar} variables")
    names = []
    for ln in lines[top + 1:bottom]:
        parts = ln.split("\t")
        if len(parts) < 3:
            raise MeasureError(f"{path}: unparsed variable line: {ln.strip()}")
        names.append(parts[2])
    values = []
    for ln in lines[bottom + 1:]:
        parts = ln.split()
        if not parts:
            continue
        try:
            values.append(float(parts[-1].rstrip(",")))
        except ValueError:
            raise MeasureError(f"{path}: unparsed value: {ln.strip()}") from None
    if len(values) != nvar:
        raise MeasureError(f"{path}: {len(values)} values for {nvar} variables")
    return dict(zip(names, values))


def rss_of(values, names):
    """Root sum of squares of the named entries; fails if one is missing or not finite."""
    missing = [n for n in names if n not in values]
    if missing:
        raise MeasureError(f"no entry {', '.join(missing)}")
    bad = [n for n in names if not math.isfinite(values[n])]
    if bad:
        raise MeasureError(f"entry {', '.join(bad)} is not finite")
    return math.sqrt(sum(values[n] ** 2 for n in names))


def mean_over(t, y, t0, t1):
    """Time average of y(t) from t0 to t1 (trapezoids on the simulator's own, uneven, steps)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.size < 3 or t.shape != y.shape or np.any(np.diff(t) < 0):
        raise MeasureError("bad transient: times do not rise or arrays differ")
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"the window {t0:g} to {t1:g} s lies outside the run {t[0]:g} to {t[-1]:g} s")
    grid = np.union1d(t[(t > t0) & (t < t1)], [t0, t1])
    yy = np.interp(grid, t, y)
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(grid)) / (t1 - t0))


def first_rise(t, v, level):
    """First time at which v rises through level (linear interpolation); raises if it never does."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    idx = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if idx.size == 0:
        raise MeasureError(f"the signal never rises through {level:g}")
    i = idx[0]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def check_state(op, receivers, fast_rail):
    """Sequencer state at an operating point: in each receiver pwr_on within 5 % of vdd and fast
    within 5 % of the named rail ("low": normal mode, "high": fast-settle mode). op holds one-row
    columns supply, pwr_<rx> and fast_<rx>."""
    vdd = float(op["supply"][0])
    want = {"low": 0.0, "high": vdd}[fast_rail]
    for rx in receivers:
        p, f = float(op[f"pwr_{rx}"][0]), float(op[f"fast_{rx}"][0])
        if abs(p - vdd) > 0.05 * vdd:
            raise MeasureError(f"receiver {rx}: pwr_on = {p:.3f} V at the operating point, not high")
        if abs(f - want) > 0.05 * vdd:
            raise MeasureError(f"receiver {rx}: fast = {f:.3f} V at the operating point, not {fast_rail}")


def print_figures(figures, records):
    """A post's figures as `name = value` lines, then its records as `record: name value` lines."""
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for name, value in records.items():
        print(f"record: {name} {value:.4g}")


def fail(msg):
    """Report why a figure cannot be printed and stop with a non-zero exit."""
    print(f"measure: {msg}", file=sys.stderr)
    sys.exit(1)
