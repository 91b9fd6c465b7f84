#!/usr/bin/env python3
"""Bit errors of the two receivers in the link bench, from its waveforms.

Reads $SIGNOFF_DIR/link.dat (or the first argument), written by benches/link.sp with ngspice `wrdata`
(set wr_singlescale): columns time, outp - outn of the high-range receiver (hi = 1), outp - outn of the
low-range receiver (hi = 0), en, ready of the high-range receiver, ready of the low-range one; an
optional header line. Prints `errors_high = N` and `errors_low = N`.

Stimulus (the deck's, regenerated here: `python3 benches/link.py --pwl` prints the deck's light
source): from T_LIGHT the light is 1010... (bit j of it is 1 for even j), 0 <-> 40 uA with 40 ps edges
starting at each bit boundary, up to T_DATA; its last N_PRE = 16 bits are the measured preamble. From
T_DATA, one period (127 bits) of PRBS-7 (x^7 + x^6 + 1, seed all ones, see prbs7()) at 2.5 Gb/s.

Decision: the phase comes from the preamble's edges, each taken where it crosses the preamble's own
mid-level (its time average over the 16 bits, halfway between its levels for 1010), so that an eye
centred off 0 V moves no edge. Rising and falling crossings, each taken modulo the bit period T, give
one circular mean each, and the phase is the mean of the two. Bit k of the data is sampled at
T_DATA + k*T + phase + T/2 (linear interpolation between samples) and decided at the slicer's 0 V
threshold: light (a 1) gives outp - outn > 0. Assumption: the chain delays less than one bit (400 ps),
so the phase is the delay itself. errors = decisions that differ from the transmitted bits. The eye at
the sampling instants is recorded as `record: eye_height_RANGE_mv` (lowest 1 less highest 0, negative
when closed), `record: eye_centre_RANGE_mv` (their midpoint) and `record: phase_RANGE_ps`; no row
judges them.

Fails (reason on stderr, exit 1, no figure) on: a missing, garbled, short or non-finite file; data that
do not reach the last sample; a preamble with too few mid-level crossings (a dead or saturated receiver), with
rising or falling crossings spread over the bit, or with the two edges nearly half a bit apart (no
defined phase); ready of either receiver not risen before T_DATA.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wakeup import MeasureError, load  # noqa: E402  (the same wrdata reader and error)

T_BIT = 400e-12        # s, 2.5 Gb/s
N_PRE = 16             # measured preamble bits, just before T_DATA
T_DATA = 150e-9        # s, first data bit starts here
T_LIGHT = T_DATA - 362 * T_BIT   # s, 1010 light starts here (5.2 ns, just after en at 5 ns)
T_EDGE = 40e-12        # s, light edges
I_ON = 40e-6           # A, light of a 1 (0 for a 0): 20 uA average, 40 uA peak to peak
N_PRBS = 127
MIN_EDGES = N_PRE // 2 - 1   # rising and falling crossings each, of the 8 in the measured preamble
MIN_RESULTANT = 0.5    # length of an edge's mean unit phasor below which its phase is undefined
MAX_EDGE_SPLIT = 0.4   # bits between the rising and the falling edges' phases, beyond which no eye is between



def prbs7(n=N_PRBS):
    """PRBS-7, x^7 + x^6 + 1, Fibonacci register seeded all ones; each step shifts left and appends
    the new bit b = s[6] ^ s[5], which is also the output. One period is 127 bits (64 ones)."""
    s, out = 0x7F, []
    for _ in range(n):
        b = ((s >> 6) ^ (s >> 5)) & 1
        s = ((s << 1) | b) & 0x7F
        out.append(b)
    return np.array(out, dtype=int)


def light_bits():
    """(start time, bits) of the whole light pattern: 1010... from T_LIGHT, then PRBS-7 from T_DATA."""
    n_pre_total = int(round((T_DATA - T_LIGHT) / T_BIT))
    pre = np.array([1 - (j % 2) for j in range(n_pre_total)], dtype=int)
    return T_LIGHT, np.concatenate([pre, prbs7()])


def pwl_points(t0, bits, t_bit=T_BIT, t_edge=T_EDGE, on=I_ON):
    """PWL (time, current) points of a bit pattern: dark before t0 and after the last bit, each
    change ramps over t_edge from its bit boundary."""
    pts, level = [(0.0, 0.0)], 0.0
    for j, b in enumerate(bits):
        new = on * b
        if new != level:
            tb = t0 + j * t_bit
            pts += [(tb, level), (tb + t_edge, new)]
            level = new
    if level != 0.0:                      # dark again after the last bit
        tb = t0 + len(bits) * t_bit
        pts += [(tb, level), (tb + t_edge, 0.0)]
    return pts


def preamble(t, d, t0, t1):
    """Samples of d from t0 to t1 with its ends interpolated, and their time average."""
    inside = (t > t0) & (t < t1)
    if np.count_nonzero(inside) < 4 or t[0] > t0 or t[-1] < t1:
        raise MeasureError("too few samples in the preamble")
    tt = np.concatenate([[t0], t[inside], [t1]])
    dd = np.interp(tt, t, d)
    mid = float(np.sum(0.5 * (dd[1:] + dd[:-1]) * np.diff(tt)) / (t1 - t0))
    return tt, dd, mid


def circular_phase(times, t_ref, t_bit):
    """(phase in [0, t_bit), resultant length) of times taken modulo t_bit from t_ref."""
    z = np.mean(np.exp(2j * np.pi * ((times - t_ref) % t_bit) / t_bit))
    return (np.angle(z) % (2 * np.pi)) / (2 * np.pi) * t_bit, abs(z)


def edge_phases(t, d, t0=T_DATA - N_PRE * T_BIT, t1=T_DATA, t_bit=T_BIT):
    """{rising, falling, mid}: the phases, modulo t_bit and relative to t1, of d's crossings of its own
    mid-level in [t0, t1), each edge on its own, and that mid-level."""
    tt, dd, mid = preamble(t, d, t0, t1)
    above = dd > mid
    found = {}
    for name, sense in (("rising", True), ("falling", False)):
        k = np.nonzero((above[1:] == sense) & (above[:-1] != sense))[0]
        found[name] = tt[k] + (mid - dd[k]) * (tt[k + 1] - tt[k]) / (dd[k + 1] - dd[k])
    counts = {name: len(times) for name, times in found.items()}
    if min(counts.values()) < MIN_EDGES:
        raise MeasureError("only %d rising and %d falling mid-level crossings in the preamble"
                           % (counts["rising"], counts["falling"]))
    out = {"mid": mid}
    for name, times in found.items():
        out[name], length = circular_phase(times, t1, t_bit)
        if length < MIN_RESULTANT:
            raise MeasureError("the preamble's %s crossings are spread over the whole bit (|mean| = %.2f)"
                               % (name, length))
    return out


def crossing_phase(t, d, t0=T_DATA - N_PRE * T_BIT, t1=T_DATA, t_bit=T_BIT):
    """Mean of the rising and the falling edges' phases, modulo t_bit and relative to t1."""
    edges = edge_phases(t, d, t0, t1, t_bit)
    split = (edges["falling"] - edges["rising"] + t_bit / 2) % t_bit - t_bit / 2
    # edges half a bit apart have two midpoints, and nothing says which one is the eye
    if abs(split) > MAX_EDGE_SPLIT * t_bit:
        raise MeasureError("rising and falling edges cross %.0f and %.0f ps into the bit, %.0f ps apart"
                           % (edges["rising"] * 1e12, edges["falling"] * 1e12, abs(split) * 1e12))
    z = np.exp(2j * np.pi * edges["rising"] / t_bit) + np.exp(2j * np.pi * edges["falling"] / t_bit)
    return (np.angle(z) % (2 * np.pi)) / (2 * np.pi) * t_bit


def decide(t, d, bits, t_data=T_DATA, t_bit=T_BIT):
    """{decisions, phase, eye_height, eye_centre}: bits sampled half a bit after the preamble's phase,
    decided at 0 V, and the eye at those instants."""
    phase = crossing_phase(t, d, t_data - N_PRE * t_bit, t_data, t_bit)
    ts = t_data + np.arange(len(bits)) * t_bit + phase + t_bit / 2
    if ts[-1] > t[-1]:
        raise MeasureError("data end at %.3f ns, before the last decision at %.3f ns" % (t[-1] * 1e9, ts[-1] * 1e9))
    sampled = np.interp(ts, t, d)
    if bits.min() == bits.max():
        raise MeasureError("the data hold no 1 or no 0")
    lowest_one, highest_zero = sampled[bits == 1].min(), sampled[bits == 0].max()
    return {"decisions": (sampled > 0).astype(int), "phase": phase,
            "eye_height": float(lowest_one - highest_zero), "eye_centre": float(0.5 * (lowest_one + highest_zero))}


def rise_time(t, x, level):
    above = x > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return None if len(idx) == 0 else t[idx[0] + 1]


def errors(a):
    t, dhi, dlo, en, rdy_hi, rdy_lo = a.T
    level = 0.5 * float(np.max(en))
    if level < 0.25:
        raise MeasureError("en never rises")
    for name, r in (("high", rdy_hi), ("low", rdy_lo)):
        tr = rise_time(t, r, level)
        if tr is None or tr >= T_DATA:
            raise MeasureError("ready of the %s-range receiver had not risen before the data start" % name)
    bits = prbs7()
    out = {}
    for name, d in (("high", dhi), ("low", dlo)):
        out[name] = judged(decide(t, d, bits), bits)
    return out


def judged(decision, bits):
    """The decision of one receiver with its error count."""
    return decision | {"errors": int(np.count_nonzero(decision["decisions"] != bits))}


def print_result(name, result):
    print("errors_%s = %d" % (name, result["errors"]))
    print("record: eye_height_%s_mv %.2f" % (name, result["eye_height"] * 1e3))
    print("record: eye_centre_%s_mv %.2f" % (name, result["eye_centre"] * 1e3))
    print("record: phase_%s_ps %.1f" % (name, result["phase"] * 1e12))


def stimulus(suffix, node):
    """The deck's light source for one receiver, as SPICE lines: the 1010 light as a PULSE train of
    exactly its pulses (ngspice's NP), the PRBS-7 as a PWL, both flowing INTO node."""
    n_pre = int(round((T_DATA - T_LIGHT) / T_BIT))
    if n_pre % 2:
        raise ValueError("the 1010 light must hold whole periods")
    lines = ["* light of receiver %s: 1010 from %.1f ns (%d bits, the last %d the measured preamble),"
             % (suffix, T_LIGHT * 1e9, n_pre, N_PRE),
             "* PRBS-7 from %.1f ns; 0 <-> %.0f uA, %.0f ps edges (written by benches/link.py --pwl)"
             % (T_DATA * 1e9, I_ON * 1e6, T_EDGE * 1e12),
             "Ipre_%s 0 %s PULSE(0 %.6gu %.6gn %.6gp %.6gp %.6gp %.6gp %d)"
             % (suffix, node, I_ON * 1e6, T_LIGHT * 1e9, T_EDGE * 1e12, T_EDGE * 1e12,
                (T_BIT - T_EDGE) * 1e12, 2 * T_BIT * 1e12, n_pre // 2),
             "Idat_%s 0 %s PWL(" % (suffix, node)]
    pts = pwl_points(T_DATA, prbs7())
    lines += ["+ %.6gn %.6gu" % (tp * 1e9, ip * 1e6) for tp, ip in pts]
    lines[-1] += " )"
    return lines


def main(argv):
    if len(argv) > 1 and argv[1] == "--pwl":
        for suffix, node in (("h", "lh"), ("l", "ll")):
            print("\n".join(stimulus(suffix, node)))
        return 0
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "link.dat")
    try:
        e = errors(load(path, 6, min_rows=100))
    except MeasureError as ex:
        sys.stderr.write("link.py: %s\n" % ex)
        return 1
    for name in ("high", "low"):
        print_result(name, e[name])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
