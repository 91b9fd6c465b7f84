"""Known-answer tests of benches/link.py (synthetic receivers made here)."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import link  # noqa: E402

T = link.T_BIT
DT = 4e-12
T_STOP = link.T_DATA + (link.N_PRBS + 2) * T
VDD = 1.2


def prbs_reference():
    """PRBS-7 written out independently: x^7 + x^6 + 1 from all ones, as a list of 0/1."""
    reg = [1] * 7          # reg[0] is the newest bit
    out = []
    for _ in range(127):
        b = reg[6] ^ reg[5]
        reg = [b] + reg[:6]
        out.append(b)
    return out


def delayed(t, delay):
    t0, bits = link.light_bits()
    j = np.floor((t - delay - t0) / T).astype(int)
    return np.where((j >= 0) & (j < len(bits)), bits[np.clip(j, 0, len(bits) - 1)], 0)


def receiver(t, delay, swing=40e-3, sign=1, offset=0.0, rise=60e-12, fall_delay=None):
    """outp - outn of an ideal receiver: the light pattern delayed (its falling edges by fall_delay
    when given), edges smoothed over `rise`."""
    level = delayed(t, delay)
    if fall_delay is not None:
        # a 1 lasts from its rising edge's delay to its falling edge's
        late = delayed(t, fall_delay)
        level = level | late if fall_delay > delay else level & late
    # smooth: a running mean over `rise`
    n = max(1, int(round(rise / DT)))
    y = np.convolve(level.astype(float), np.ones(n) / n, mode="same")
    return sign * swing * (y - 0.5) + offset


def data(delay_hi, delay_lo, sign_hi=1, sign_lo=1, t_ready=131e-9, high=None, low=None, **kw):
    """The columns of link.dat; high and low add keyword arguments of one receiver alone."""
    t = np.arange(0, T_STOP, DT)
    en = np.where(t > 5e-9, VDD, 0.0)
    rdy = np.where(t > t_ready, VDD, 0.0)
    return np.column_stack([t, receiver(t, delay_hi, sign=sign_hi, **kw, **(high or {})),
                            receiver(t, delay_lo, sign=sign_lo, **kw, **(low or {})), en, rdy, rdy])


def write(path, a):
    np.savetxt(path, a, fmt="%.9e")


def run(path):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "link.py"), str(path)],
                       capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def figures(out):
    """The judged figures, `name = N`; record lines are left to records()."""
    f = {}
    for line in out.splitlines():
        if not line.startswith("record: "):
            k, v = line.split(" = ")
            f[k] = int(v)
    return f


def records(out):
    return {line.split()[1]: float(line.split()[2]) for line in out.splitlines() if line.startswith("record: ")}


def test_prbs7_matches_independent_generator():
    p = link.prbs7()
    assert list(p) == prbs_reference()
    assert len(p) == 127 and p.sum() == 64
    # maximal length: the 7-bit windows of one period (cyclic) are all distinct and never all zero
    w = {tuple(np.roll(p, -k)[:7]) for k in range(127)}
    assert len(w) == 127 and (0,) * 7 not in w


def test_light_pattern():
    t0, bits = link.light_bits()
    n_pre = int(round((link.T_DATA - t0) / T))
    assert t0 == pytest.approx(5.2e-9)
    assert list(bits[n_pre - 16:n_pre]) == [1, 0] * 8          # the measured preamble
    assert list(bits[n_pre:]) == list(link.prbs7())
    pts = link.pwl_points(t0, bits)
    times = [p[0] for p in pts]
    assert all(b > a for a, b in zip(times[1:], times[2:]))     # strictly increasing after t = 0
    assert max(p[1] for p in pts) == pytest.approx(40e-6)


@pytest.mark.parametrize("delay", [150e-12, 300e-12])
def test_known_delay_no_errors(tmp_path, delay):
    write(tmp_path / "link.dat", data(delay, delay))
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 0, err
    assert figures(out) == {"errors_high": 0, "errors_low": 0}


def test_phase_follows_the_crossing():
    # the crossing phase equals the delay (+ the smoothing's half-width, centred here: 0)
    for delay in (50e-12, 150e-12, 300e-12, 390e-12):
        t = np.arange(0, T_STOP, DT)
        ph = link.crossing_phase(t, receiver(t, delay))
        err = (ph - delay + T / 2) % T - T / 2
        assert abs(err) < 6e-12, (delay, ph)


def test_decision_on_transitions_is_not_the_method(tmp_path):
    # 200 ps delay: sampling at T_DATA + k T + T/2, as if there were no delay, would sit on every
    # transition; the method follows the crossing and samples mid-eye
    delay = 200e-12
    a = data(delay, delay, rise=150e-12)
    t, d = a[:, 0], a[:, 1]
    bits = link.prbs7()
    naive = (np.interp(link.T_DATA + np.arange(127) * T + T / 2, t, d) > 0).astype(int)
    assert np.count_nonzero(naive != bits) > 20       # the naive rule fails here
    write(tmp_path / "link.dat", a)
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 0, err
    assert figures(out) == {"errors_high": 0, "errors_low": 0}


def test_swapped_polarity_all_errors(tmp_path):
    write(tmp_path / "link.dat", data(150e-12, 150e-12, sign_hi=-1, sign_lo=-1))
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 0, err
    assert figures(out) == {"errors_high": 127, "errors_low": 127}


@pytest.mark.parametrize("sign_hi,sign_lo,exp_hi,exp_lo", [(1, -1, 0, 127), (-1, 1, 127, 0)])
def test_two_receivers_unequal_both_orders(tmp_path, sign_hi, sign_lo, exp_hi, exp_lo):
    write(tmp_path / "link.dat", data(150e-12, 300e-12, sign_hi=sign_hi, sign_lo=sign_lo))
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 0, err
    assert figures(out) == {"errors_high": exp_hi, "errors_low": exp_lo}


def test_offset_within_swing_no_errors(tmp_path):
    # a 15 mV offset on a 40 mV swing shifts the crossings of rising and falling edges apart;
    # their circular mean stays mid-edge and the decisions stay right
    write(tmp_path / "link.dat", data(150e-12, 150e-12, offset=15e-3))
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 0, err
    assert figures(out) == {"errors_high": 0, "errors_low": 0}


def test_offset_with_slow_edges_splits_crossings(tmp_path):
    # slow edges (280 ps) and a 12 mV offset on a 40 mV swing: rising and falling edges cross about
    # 170 ps apart (the ss_cold case); the circular mean is their midpoint and the decisions are right
    a = data(150e-12, 300e-12, offset=12e-3, rise=280e-12)
    t = a[:, 0]
    sel = (t >= link.T_DATA - 16 * T) & (t < link.T_DATA)
    pos = a[sel, 1] > 0
    k = np.nonzero(pos[:-1] != pos[1:])[0]
    ph = (t[sel][k] - link.T_DATA) % T
    assert np.ptp(ph[0::2]) < 10e-12 and abs(ph[0] - ph[1]) > 120e-12   # two clusters, far apart
    write(tmp_path / "link.dat", a)
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 0, err
    assert figures(out) == {"errors_high": 0, "errors_low": 0}


def zero_volt_phase(t, d):
    """The former rule, kept here as a reference: circular mean of every 0 V crossing of the preamble."""
    sel = (t >= link.T_DATA - 16 * T) & (t < link.T_DATA)
    tt, dd = t[sel], d[sel]
    k = np.nonzero((dd[:-1] > 0) != (dd[1:] > 0))[0]
    tc = tt[k] - dd[k] * (tt[k + 1] - tt[k]) / (dd[k + 1] - dd[k])
    z = np.mean(np.exp(2j * np.pi * ((tc - link.T_DATA) % T) / T))
    return (np.angle(z) % (2 * np.pi)) / (2 * np.pi) * T


def phase_error(phase, delay):
    return (phase - delay + T / 2) % T - T / 2


@pytest.mark.parametrize("centre", [40e-3, -40e-3])
def test_eye_off_centre_known_answer(tmp_path, centre):
    # a 100 mV eye centred 40 mV off 0 V, with 300 ps edges: its rising and falling edges cross 0 V
    # 240 ps apart, so the mean of the 0 V crossings lands half a bit off and samples on the edges
    delay = 150e-12
    kw = {"swing": 100e-3, "offset": centre, "rise": 300e-12}
    t = np.arange(0, T_STOP, DT)
    d = receiver(t, delay, **kw)
    assert abs(abs(phase_error(zero_volt_phase(t, d), delay)) - T / 2) < 10e-12
    assert abs(phase_error(link.crossing_phase(t, d), delay)) < 4e-12

    write(tmp_path / "link.dat", data(delay, delay, **kw))
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 0, err
    assert figures(out) == {"errors_high": 0, "errors_low": 0}
    found = records(out)
    for name in ("high", "low"):
        assert found[f"eye_height_{name}_mv"] == pytest.approx(100, abs=1)
        assert found[f"eye_centre_{name}_mv"] == pytest.approx(centre * 1e3, abs=0.5)
        assert found[f"phase_{name}_ps"] == pytest.approx(150, abs=4)


@pytest.mark.parametrize("centre", [40e-3, -40e-3])
@pytest.mark.parametrize("delay", [50e-12, 150e-12, 300e-12, 390e-12])
def test_known_delay_off_centre(centre, delay):
    t = np.arange(0, T_STOP, DT)
    d = receiver(t, delay, swing=100e-3, offset=centre, rise=300e-12)
    edges = link.edge_phases(t, d)
    assert edges["mid"] == pytest.approx(centre, abs=0.5e-3)
    for name in ("rising", "falling"):
        assert abs(phase_error(edges[name], delay)) < 4e-12
    assert abs(phase_error(link.crossing_phase(t, d), delay)) < 4e-12


@pytest.mark.parametrize("rise_delay,fall_delay", [(100e-12, 200e-12), (200e-12, 100e-12)])
def test_unequal_edges_give_their_mean(rise_delay, fall_delay):
    # rising edges 100 ps later than falling ones, or earlier: the phase lies halfway between them,
    # which neither edge alone gives
    t = np.arange(0, T_STOP, DT)
    d = receiver(t, rise_delay, fall_delay=fall_delay)
    edges = link.edge_phases(t, d)
    assert abs(phase_error(edges["rising"], rise_delay)) < 10e-12
    assert abs(phase_error(edges["falling"], fall_delay)) < 10e-12
    assert abs(phase_error(link.crossing_phase(t, d), 150e-12)) < 4e-12
    result = link.judged(link.decide(t, d, link.prbs7()), link.prbs7())
    assert result["errors"] == 0


def test_edges_half_a_bit_apart_fail():
    t = np.arange(0, T_STOP, DT)
    d = receiver(t, 0.0, fall_delay=200e-12)
    with pytest.raises(link.MeasureError, match="apart"):
        link.crossing_phase(t, d)


@pytest.mark.parametrize("sign,height", [(1, 40), (-1, -40)])
def test_eye_records(tmp_path, sign, height):
    # a centred 40 mV eye, upright or inverted (every bit wrong, so the eye is -40 mV high)
    write(tmp_path / "link.dat", data(150e-12, 300e-12, sign_hi=sign, sign_lo=-sign))
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 0, err
    found = records(out)
    assert found["eye_height_high_mv"] == pytest.approx(height, abs=0.5)
    assert found["eye_height_low_mv"] == pytest.approx(-height, abs=0.5)
    assert found["eye_centre_high_mv"] == pytest.approx(0, abs=0.5)
    assert found["phase_high_ps"] == pytest.approx(150, abs=4)
    assert found["phase_low_ps"] == pytest.approx(300, abs=4)


def test_eye_beyond_its_swing_counts_errors(tmp_path):
    # centred 60 mV off with a 100 mV eye: every 0 is read as a 1 at the 0 V threshold, and the
    # phase still comes from the mid-level, so the errors are counted and not lost
    write(tmp_path / "link.dat", data(150e-12, 150e-12, swing=100e-3, offset=60e-3))
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 0, err
    zeros = int(np.count_nonzero(link.prbs7() == 0))
    assert figures(out) == {"errors_high": zeros, "errors_low": zeros}


def test_crossings_with_no_phase_fail():
    # crossings spread evenly over the bit: the phase is undefined and the measure refuses it
    t = np.arange(0, link.T_DATA + 1e-9, 1e-12)
    d = np.sin(2 * np.pi * t / (T * 16 / 15.5))       # 15.5 periods over 16 bits: phases walk round
    with pytest.raises(link.MeasureError):
        link.crossing_phase(t, d)


def test_dead_receiver_fails(tmp_path):
    a = data(150e-12, 150e-12)
    a[:, 2] = 0.3              # low receiver's difference stuck: no crossing in the preamble
    write(tmp_path / "link.dat", a)
    rc, out, err = run(tmp_path / "link.dat")
    assert rc != 0 and out == "" and "crossings" in err


def test_ready_late_fails(tmp_path):
    write(tmp_path / "link.dat", data(150e-12, 150e-12, t_ready=link.T_DATA + 1e-9))
    rc, out, err = run(tmp_path / "link.dat")
    assert rc != 0 and out == "" and "ready" in err


def test_ready_never_fails(tmp_path):
    a = data(150e-12, 150e-12)
    a[:, 5] = 0.0
    write(tmp_path / "link.dat", a)
    rc, out, err = run(tmp_path / "link.dat")
    assert rc != 0 and out == "" and "ready" in err


def test_short_run_fails(tmp_path):
    a = data(150e-12, 150e-12)
    a = a[a[:, 0] < link.T_DATA + 100 * T]
    write(tmp_path / "link.dat", a)
    rc, out, err = run(tmp_path / "link.dat")
    assert rc != 0 and out == ""


def test_missing_file_fails(tmp_path):
    rc, out, err = run(tmp_path / "none.dat")
    assert rc != 0 and out == "" and "missing" in err


def test_garbled_file_fails(tmp_path):
    write(tmp_path / "link.dat", data(150e-12, 150e-12))
    lines = open(tmp_path / "link.dat").read().splitlines()
    lines[1000] = lines[1000][:25]
    open(tmp_path / "link.dat", "w").write("\n".join(lines) + "\n")
    rc, out, _ = run(tmp_path / "link.dat")
    assert rc != 0 and out == ""


def test_nan_fails(tmp_path):
    a = data(150e-12, 150e-12)
    a[40000, 1] = np.nan
    write(tmp_path / "link.dat", a)
    rc, out, _ = run(tmp_path / "link.dat")
    assert rc != 0 and out == ""


def test_pwl_mode_prints_the_source():
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "link.py"), "--pwl"],
                       capture_output=True, text=True)
    assert p.returncode == 0 and "Ipre_h 0 lh PULSE(" in p.stdout and "Idat_l 0 ll PWL(" in p.stdout


def eval_stimulus(lines, t):
    """Evaluate the deck's PULSE + PWL light (as printed by link.py --pwl) at times t."""
    pulse = [l for l in lines if l.startswith("Ipre_")][0]
    args = pulse[pulse.index("(") + 1:pulse.index(")")].split()
    unit = {"u": 1e-6, "n": 1e-9, "p": 1e-12}

    def num(s):
        return float(s[:-1]) * unit[s[-1]] if s[-1] in unit else float(s)
    v1, v2, td, tr, tf, pw, per = (num(x) for x in args[:7])
    npulse = int(args[7])
    k = np.floor((t - td) / per)
    x = t - td - k * per
    y = np.where(x < tr, v1 + (v2 - v1) * x / tr,
                 np.where(x < tr + pw, v2, np.where(x < tr + pw + tf, v2 - (v2 - v1) * (x - tr - pw) / tf, v1)))
    y = np.where((t < td) | (k >= npulse), v1, y)
    i0 = [i for i, l in enumerate(lines) if l.startswith("Idat_")][0]
    pts = [l.replace(")", "").split()[1:] for l in lines[i0 + 1:] if l.startswith("+")]
    tp = np.array([num(a) for a, _ in pts])
    ip = np.array([num(b) for _, b in pts])
    return y + np.interp(t, tp, ip)


def test_deck_stimulus_equals_the_bits():
    lines = link.stimulus("h", "lh")
    t0, bits = link.light_bits()
    centres = t0 + (np.arange(len(bits)) + 0.5) * T
    i = eval_stimulus(lines, centres)
    assert np.allclose(i, bits * 40e-6, atol=1e-9)
    # mid-edge: half the light at 20 ps after each boundary where the bit changes
    ch = np.nonzero(np.diff(bits))[0] + 1
    i = eval_stimulus(lines, t0 + ch * T + 20e-12)
    assert np.allclose(i, 20e-6, atol=0.5e-6)
    # dark before the light and after the data
    assert np.allclose(eval_stimulus(lines, np.array([1e-9, 5.19e-9, T_STOP])), 0, atol=1e-12)


def test_deck_holds_the_printed_stimulus():
    deck = open(os.path.join(ROOT, "benches", "link.sp")).read()
    for s, n in (("h", "lh"), ("l", "ll")):
        assert "\n".join(link.stimulus(s, n)) in deck
