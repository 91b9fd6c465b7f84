"""Known-answer tests of benches/measure.py: bandwidth, peaking, loop margins and the table reader."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402

F = np.logspace(5, 10.5, 1201)  # 100 kHz to 31.6 GHz, as the ac bench sweeps
S = 2j * np.pi * F


def db(h):
    return 20 * np.log10(np.abs(h))


def one_pole(fp):
    return 1 / (1 + S / (2 * np.pi * fp))


def skirt(fh=1e6):
    """The offset loop's high-pass: 3 dB down at fh, tens of dB down at 100 kHz."""
    return (S / (2 * np.pi * fh)) / (1 + S / (2 * np.pi * fh))


def second_order(f0, q):
    w0 = 2 * np.pi * f0
    return w0 ** 2 / (S ** 2 + S * w0 / q + w0 ** 2)


# ---- bandwidth and peaking -------------------------------------------------------------------

def test_one_pole_bandwidth_and_no_peaking():
    mag = db(one_pole(1.5e9))
    assert m.bandwidth(F, mag) == pytest.approx(1.5e9, rel=0.01)
    assert m.peaking(F, mag) == pytest.approx(0.0, abs=0.01)


def test_skirt_is_not_peaking():
    """A 1 MHz high-pass below midband would read as ~20 dB of dip-to-peak rise if dips were
    searched from the sweep's start; the definition takes dips only from midband on."""
    mag = db(one_pole(1.5e9) * skirt(1e6))
    assert mag[0] < -15  # the skirt is really in the data
    assert m.peaking(F, mag) == pytest.approx(0.0, abs=0.02)
    assert m.bandwidth(F, mag) == pytest.approx(1.5e9, rel=0.01)


@pytest.mark.parametrize("with_skirt", [False, True])
def test_second_order_q1(with_skirt):
    """Q = 1: peak 1/sqrt(1 - 1/(4Q^2)) = 1.1547 (1.249 dB), -3 dB at 1.272 f0."""
    h = second_order(1e9, 1.0) * (skirt() if with_skirt else 1)
    mag = db(h)
    assert m.peaking(F, mag) == pytest.approx(1.249, abs=0.02)
    assert m.bandwidth(F, mag) == pytest.approx(1.272e9, rel=0.01)


def test_midband_value_and_sign():
    mag = db(1000 * one_pole(2e9))  # 60 dB
    assert m.value_at(F, mag, 50e6) == pytest.approx(60.0, abs=0.01)
    assert m.value_at(F, mag - 10, 50e6) == pytest.approx(50.0, abs=0.01)


def _piecewise(points):
    """Magnitude in dB through (frequency, dB) corners, linear in log frequency."""
    fx, mx = zip(*points)
    return np.interp(np.log10(F), np.log10(fx), mx)


def test_dip_then_rise_counts():
    """Never above midband, but a 1.5 dB rise from a dip (-2 dB) to a later point (-0.5 dB)."""
    mag = _piecewise([(1e5, 0), (5e7, 0), (3e8, -2), (1e9, -0.5), (5e9, -20), (3.2e10, -40)])
    assert m.peaking(F, mag) == pytest.approx(1.5, abs=0.02)
    bw = m.bandwidth(F, mag)
    assert 1e9 < bw < 5e9


@pytest.mark.parametrize("over,rise", [(1.0, 2.5), (2.5, 1.0)])
def test_peaking_takes_the_worse_of_overshoot_and_rise(over, rise):
    """Overshoot above midband and a later dip-to-point rise, unequal, in both orders."""
    dip = over - rise
    mag = _piecewise([(1e5, 0), (5e7, 0), (2e8, over), (5e8, dip), (1e9, dip + rise - 0.0),
                      (6e9, -20), (3.2e10, -40)])
    # the rise from the dip at 500 MHz reaches dip + rise = over again at 1 GHz
    assert m.peaking(F, mag) == pytest.approx(max(over, rise), abs=0.05)


def test_bandwidth_not_reached_fails():
    mag = db(one_pole(1e12))
    with pytest.raises(m.MeasureError):
        m.bandwidth(F, mag)
    with pytest.raises(m.MeasureError):
        m.peaking(F, mag)


@pytest.mark.parametrize("corner", [200e3, 2e6])
def test_low_corner_of_a_high_pass(corner):
    """A first-order high-pass times a far low-pass: its corner, not twice or half of it."""
    s = 1j * F / corner
    mag = db(s / (1 + s) * one_pole(5e9))
    assert m.low_corner(F, mag) == pytest.approx(corner, rel=0.02)
    assert m.bandwidth(F, mag) == pytest.approx(5e9, rel=0.02)


def test_low_corner_not_reached_fails():
    with pytest.raises(m.MeasureError):
        m.low_corner(F, db(one_pole(5e9)))


def test_bad_sweeps_fail():
    mag = db(one_pole(1e9))
    with pytest.raises(m.MeasureError):
        m.bandwidth(F[::-1], mag[::-1])
    bad = mag.copy()
    bad[10] = np.nan
    with pytest.raises(m.MeasureError):
        m.bandwidth(F, bad)
    with pytest.raises(m.MeasureError):
        m.value_at(F[F > 1e8], mag[F > 1e8], 50e6)  # midband outside the sweep


# ---- loop margins ------------------------------------------------------------------------------

def test_integrator_with_pole_at_unity_gain():
    """T = wu/s / (1 + s/wu): |T| = 1 at x^2 = (sqrt(5)-1)/2, phase -90 - atan(0.786): PM 51.83 deg."""
    wu = 2 * np.pi * 1e8
    t = wu / S / (1 + S / wu)
    pm, gm = m.margins(F, t)
    assert pm == pytest.approx(51.83, abs=0.1)
    assert gm is None  # two poles never reach -180


def test_three_poles_gain_margin():
    """T = 4 / (1 + s/p)^3: phase -180 at sqrt(3) p, |T| = 4/8 there: GM 6.02 dB."""
    p = 2 * np.pi * 3e8
    t = 4 / (1 + S / p) ** 3
    pm, gm = m.margins(F, t)
    assert gm == pytest.approx(6.02, abs=0.05)
    # |T| = 1 where (1 + x^2)^1.5 = 4: x = sqrt(4^(2/3) - 1) = 1.233; PM = 180 - 3 atan(1.233)
    x = math.sqrt(4 ** (2 / 3) - 1)
    assert pm == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.2)


def test_inverted_loop_reads_no_margin():
    """The same loop with its sign swapped (positive feedback) reads a margin near 0 or 360, not 56."""
    wu = 2 * np.pi * 1e8
    t = wu / S / (1 + S / wu)
    pm_good, _ = m.margins(F, t)
    pm_bad, _ = m.margins(F, -t)
    assert abs(pm_bad - pm_good) > 100


def test_double_injection_recovers_loaded_loop_gain():
    """A forward input admittance Y and a return-side impedance Z load the break: the true loop gain
    is A/(1 + ZY), Tv = A + ZY, Ti = (1 + A)/(ZY)."""
    a = 30 / (1 + S / (2 * np.pi * 2e9)) / (1 + S / (2 * np.pi * 8e9))
    z = 200.0 + 0 * S                        # return side output resistance
    y = S * 100e-15 + 1 / 2000.0              # forward side: 100 fF || 2 kOhm
    tv = a + z * y
    ti = (1 + a) / (z * y)
    t = m.loop_gain(tv, ti)
    assert np.allclose(t, a / (1 + z * y), rtol=1e-9)
    # neither injection alone is the loop gain where the break is loaded
    assert np.max(np.abs(tv / t - 1)) > 0.1
    assert np.max(np.abs(ti / t - 1)) > 0.1


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_of_several_crossings(order):
    """|T| crosses 1 three times with unequal margins; the smallest is taken in either order."""
    lf = np.log10(F)
    mag = np.interp(lf, [5, 7, 8, 8.5, 9, 10.5], [20, 5, -1, 1, -10, -40])
    if order == "worst_first":
        ph = np.interp(lf, [5, 7, 8, 8.5, 9, 10.5], [-90, -150, -160, -100, -95, -95])
    else:
        ph = np.interp(lf, [5, 7, 8, 8.5, 9, 10.5], [-90, -95, -100, -150, -165, -170])
    t = 10 ** (mag / 20) * np.exp(1j * np.radians(ph))
    pm, _ = m.margins(F, t)
    crossings = []
    for i in range(len(F) - 1):
        if (mag[i] > 0) != (mag[i + 1] > 0):
            crossings.append(180 + ph[i])
    assert len(crossings) == 3
    assert pm == pytest.approx(min(crossings), abs=0.5)
    assert pm < max(crossings) - 20


def test_gain_margin_at_sweep_end_when_phase_never_reaches_180():
    """Two poles never reach -180 deg: the margin is -|T| at the sweep's end. T = 100/(1 + s/p)^2 with
    p = 1 MHz gives |T| = 100/(1 + (f/p)^2) at the end."""
    p = 2 * np.pi * 1e6
    t = 100 / (1 + S / p) ** 2
    gm, where = m.gain_margin_or_end(F, t)
    assert where == "sweep end"
    f_end = F[-1]
    assert gm == pytest.approx(-20 * math.log10(100 / (1 + (f_end / 1e6) ** 2)), abs=0.01)
    assert gm > 60


def test_gain_margin_from_crossing_before_sweep_end():
    """Three poles cross -180 inside the sweep: the crossing's 6.02 dB, not the end's figure."""
    p = 2 * np.pi * 3e8
    t = 4 / (1 + S / p) ** 3
    gm, where = m.gain_margin_or_end(F, t)
    assert where == "crossing"
    assert gm == pytest.approx(6.02, abs=0.05)


def test_gain_margin_at_end_reads_sign_of_gain():
    """A loop still above unity at the sweep's end reads a negative margin, not its magnitude."""
    t = 0.5 * np.ones_like(S)
    t[0:5] = 3.0
    gm, where = m.gain_margin_or_end(F, t)
    assert where == "sweep end"
    assert gm == pytest.approx(6.02, abs=0.05)
    t[-1] = 2.0
    gm, _ = m.gain_margin_or_end(F, t)
    assert gm == pytest.approx(-6.02, abs=0.05)


def test_no_unity_crossing_fails():
    with pytest.raises(m.MeasureError):
        m.margins(F, 0.5 / (1 + S / 1e9))


# ---- the table reader --------------------------------------------------------------------------

def _write(tmp_path, text):
    p = tmp_path / "t.txt"
    p.write_text(text)
    return str(p)


def test_reader_reads_named_columns(tmp_path):
    p = _write(tmp_path, " frequency zh zl\n 1e6 60 50\n 1e7 61 51\n")
    d = m.read_table(p, ["frequency", "zl"])
    assert list(d["zl"]) == [50, 51]


@pytest.mark.parametrize("text", [
    "",                                        # empty
    " frequency zh\n 1e6 60\n",                # one row
    " frequency zh\n 1e6 60\n 1e7 6x1\n",      # garbled value
    " frequency zh\n 1e6 60\n 1e7\n",          # short line
    " frequency zh\n 1e6 60\n 1e7 nan\n",      # not finite
    " frequency zq\n 1e6 60\n 1e7 61\n",       # wrong column
])
def test_reader_fails_on_bad_input(tmp_path, text):
    with pytest.raises(m.MeasureError):
        m.read_table(_write(tmp_path, text), ["frequency", "zh"])


def test_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_table(str(tmp_path / "absent.txt"), ["frequency"])


# ---- the sequencer's state at an operating point -----------------------------------------------

def _op(fast_h, pwr_h, fast_l=0.0, pwr_l=1.2):
    return {"supply": [1.2], "fast_h": [fast_h], "pwr_h": [pwr_h], "fast_l": [fast_l], "pwr_l": [pwr_l]}


def test_state_normal_mode_passes():
    m.check_state(_op(0.01, 1.19), ["h", "l"], "low")


def test_state_fast_mode_passes():
    m.check_state(_op(1.18, 1.2, 1.19, 1.2), ["h", "l"], "high")


@pytest.mark.parametrize("op,rail", [
    (_op(1.2, 1.2), "low"),           # fast high where normal mode is named
    (_op(0.0, 1.2), "high"),          # fast low where fast mode is named
    (_op(0.6, 1.2), "low"),           # fast mid-rail (a metastable latch)
    (_op(0.0, 0.9), "low"),           # pwr_on not high
    (_op(0.0, 1.2, 0.3, 1.2), "low"),  # the second receiver off its rail
])
def test_state_off_rail_fails(op, rail):
    with pytest.raises(m.MeasureError):
        m.check_state(op, ["h", "l"], rail)


# ---- noise integral, time averages, edges ------------------------------------------------------

def test_integrated_rms_of_a_resistor():
    """1 kOhm at 300.15 K: 4.07 pA/rtHz, over 1 MHz to 1.5 GHz: 157.6 nA rms."""
    f = np.logspace(6, np.log10(1.5e9), 300)
    dens = np.full_like(f, math.sqrt(4 * 1.380649e-23 * 300.15 / 1e3))
    assert m.integrated_rms(f, dens, 1e6, 1.5e9) == pytest.approx(157.6e-9, rel=0.005)
    # a density that doubles above 100 MHz: sqrt(0.099e9 + 4 * 1.4e9) / sqrt(1.499e9) of the above
    dens2 = np.where(f > 1e8, 2 * dens, dens)
    want = 157.6e-9 * math.sqrt((0.099e9 + 4 * 1.4e9) / 1.499e9)
    assert m.integrated_rms(f, dens2, 1e6, 1.5e9) == pytest.approx(want, rel=0.02)


def test_integrated_rms_needs_the_whole_band():
    f = np.logspace(6, 9, 100)
    with pytest.raises(m.MeasureError):
        m.integrated_rms(f, np.ones_like(f), 1e6, 1.5e9)
    with pytest.raises(m.MeasureError):
        m.integrated_rms(f, -np.ones_like(f), 1e6, 1e9)


def test_mean_over_a_clocked_current():
    """A 10 ns period: 5 uA for 2 ns, 1 uA for 8 ns; mean 1.8 uA over whole periods, uneven steps."""
    t = np.sort(np.concatenate([np.arange(0, 100e-9, 0.5e-9), np.arange(0, 100e-9, 0.013e-9)]))
    t = np.unique(np.append(t, 100e-9))
    y = np.where((t % 10e-9) < 2e-9, 5e-6, 1e-6)
    assert m.mean_over(t, y, 20e-9, 100e-9) == pytest.approx(1.8e-6, rel=0.01)
    assert m.mean_over(t, 3 * y, 20e-9, 100e-9) == pytest.approx(5.4e-6, rel=0.01)


def test_mean_over_outside_the_run_fails():
    t = np.linspace(0, 50e-9, 100)
    with pytest.raises(m.MeasureError):
        m.mean_over(t, np.ones_like(t), 20e-9, 100e-9)


def test_first_rise_and_its_direction():
    t = np.linspace(0, 10e-9, 1001)
    up = np.clip((t - 3e-9) / 1e-9, 0, 1) * 1.2          # rises through 0.6 V at 3.5 ns
    assert m.first_rise(t, up, 0.6) == pytest.approx(3.5e-9, abs=1e-12)
    with pytest.raises(m.MeasureError):
        m.first_rise(t, 1.2 - up, 0.6)                    # a falling edge is not a rise


def test_sharp_resonance_needs_a_finer_sweep():
    """A pole pair of Q = 50 in the loop: sampled at 10 points a decade the phase jumps by more than
    the limit and the margin is refused; at 2000 points a decade it is measured (PM > 0 here)."""
    def loop(f):
        s = 2j * np.pi * f
        w0 = 2 * np.pi * 1e7
        return 30 * w0 ** 2 / (s ** 2 + s * w0 / 50 + w0 ** 2) / (1 + s / (2 * np.pi * 1e5))
    coarse = np.logspace(4, 9, 51)
    with pytest.raises(m.MeasureError):
        m.margins(coarse, loop(coarse))
    fine = np.logspace(4, 9, 10001)
    pm, _ = m.margins(fine, loop(fine))
    assert -180 < pm < 180


def test_deep_notch_past_crossover_is_passed():
    """A zero pair near the jw axis at 3.5 GHz, 50 dB below unity, after the loop's crossover: a
    coarse sweep jumps across it, and the margin still equals the fine sweep's."""
    def loop(f):
        s = 2j * np.pi * f
        wz = 2 * np.pi * 3.5e9
        notch = (s ** 2 + s * wz / 200 + wz ** 2) / wz ** 2
        return 20 * notch / (1 + s / (2 * np.pi * 5e7)) / (1 + s / (2 * np.pi * 2e9)) / (1 + s / (2 * np.pi * 2e10))
    coarse = np.logspace(6, 11, 501)
    fine = np.logspace(6, 11, 50001)
    pm_c, gm_c = m.margins(coarse, loop(coarse))
    pm_f, gm_f = m.margins(fine, loop(fine))
    assert pm_c == pytest.approx(pm_f, abs=0.5)
    assert (gm_c is None) == (gm_f is None)


# ---- one-point raw file and root sum of squares ----

RAW_TEXT = """Title: * two-device integrated noise
Date: Sun Dec 20 04:17:06  2026
Command: ngspice-45
Plotname: Integrated Noise
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\ti(inoise_total)\tcurrent
\t1\ti(inoise_total_n.xa.nr1)\tcurrent
\t2\ti(inoise_total_n.xb.nsg13_lv_pmos)\tcurrent
Values:
 0\t5.000000000000000e-07
\t3.000000000000000e-08
\t4.000000000000000e-08
"""


@pytest.fixture
def RAW(tmp_path):
    path = tmp_path / "noise_point.raw"
    path.write_text(RAW_TEXT)
    return str(path)


def test_raw_point_known_values(RAW):
    v = m.read_raw_point(RAW)
    assert v["i(inoise_total)"] == pytest.approx(500e-9)
    assert v["i(inoise_total_n.xb.nsg13_lv_pmos)"] == pytest.approx(40e-9)


def test_rss_known_answer_either_order(RAW):
    v = m.read_raw_point(RAW)
    a, b = "i(inoise_total_n.xa.nr1)", "i(inoise_total_n.xb.nsg13_lv_pmos)"
    assert m.rss_of(v, [a, b]) == pytest.approx(50e-9)
    assert m.rss_of(v, [b, a]) == pytest.approx(50e-9)


def test_rss_missing_entry_fails(RAW):
    with pytest.raises(m.MeasureError):
        m.rss_of(m.read_raw_point(RAW), ["i(inoise_total_n.xc.nr1)"])


def test_raw_point_missing_file_fails(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_raw_point(str(tmp_path / "none.raw"))


def test_raw_point_garbled_fails(tmp_path):
    text = RAW_TEXT
    bad = tmp_path / "bad.raw"
    bad.write_text(text.replace("4.000000000000000e-08", "4.0e-0x"))
    with pytest.raises(m.MeasureError):
        m.read_raw_point(str(bad))
    short = tmp_path / "short.raw"
    short.write_text(text.replace("No. Variables: 3", "No. Variables: 4"))
    with pytest.raises(m.MeasureError):
        m.read_raw_point(str(short))


def test_raw_point_keeps_nan_and_rss_refuses_it(tmp_path):
    """ngspice writes -nan for a device whose integral it could not take: the reader keeps it, the other
    entries stay usable, and a sum that asks for it fails."""
    nan_raw = tmp_path / "nan.raw"
    nan_raw.write_text(RAW_TEXT.replace("3.000000000000000e-08", "-nan"))
    v = m.read_raw_point(str(nan_raw))
    assert math.isnan(v["i(inoise_total_n.xa.nr1)"])
    assert m.rss_of(v, ["i(inoise_total_n.xb.nsg13_lv_pmos)"]) == pytest.approx(40e-9)
    with pytest.raises(m.MeasureError):
        m.rss_of(v, ["i(inoise_total_n.xa.nr1)", "i(inoise_total_n.xb.nsg13_lv_pmos)"])


# ---- largest transfer in a band ----------------------------------------------------------------

BAND_F = np.unique(np.concatenate([np.logspace(np.log10(5e5), np.log10(5e9), 401), [50e6, 2e9]]))


def band_pass(f0, q=2.0):
    """Second-order band-pass: exactly 1 at f0, and less everywhere else."""
    s = 2j * np.pi * BAND_F
    w0 = 2 * np.pi * f0
    return (s * w0 / q) / (s ** 2 + s * w0 / q + w0 ** 2)


def test_largest_transfer_known_peak():
    """-46 dB at 2 GHz from a source of 0.5 V with a delay: 0.5 V or 10 log would read elsewhere."""
    source = 0.5 * np.exp(-2j * np.pi * BAND_F * 100e-12)
    out = source * 10 ** (-46 / 20) * band_pass(2e9)
    db, hz = m.largest_transfer(BAND_F, out, source, 1e6, 3e9)
    assert db == pytest.approx(-46.0, abs=1e-9)
    assert hz == pytest.approx(2e9)


@pytest.mark.parametrize("low,high", [(-50.0, -44.0), (-44.0, -50.0)])
def test_largest_transfer_takes_the_higher_peak(low, high):
    gain = np.maximum(10 ** (low / 20) * np.abs(band_pass(50e6)), 10 ** (high / 20) * np.abs(band_pass(2e9)))
    db, hz = m.largest_transfer(BAND_F, gain * 0.3j, np.full(BAND_F.shape, 0.3j), 1e6, 3e9)
    assert db == pytest.approx(max(low, high), abs=1e-9)
    assert hz == pytest.approx(50e6 if low > high else 2e9)


def test_largest_transfer_ignores_peaks_outside_the_band():
    gain = np.maximum(1e-2 * np.abs(band_pass(4e9, q=20)), 10 ** (-60 / 20) * np.abs(band_pass(50e6)))
    db, hz = m.largest_transfer(BAND_F, gain, np.ones(BAND_F.shape), 1e6, 3e9)
    assert db == pytest.approx(-60.0, abs=1e-9)
    assert hz == pytest.approx(50e6)


def test_largest_transfer_divides_output_by_source():
    source = np.full(BAND_F.shape, 0.5 + 0j)
    out = source * 10 ** (-46 / 20) * band_pass(2e9)
    right, _ = m.largest_transfer(BAND_F, out, source, 1e6, 3e9)
    swapped, _ = m.largest_transfer(BAND_F, source, out, 1e6, 3e9)
    assert right == pytest.approx(-46.0, abs=1e-9)
    assert swapped > 46.0


@pytest.mark.parametrize("f_lo,f_hi", [(1e5, 3e9), (1e6, 1e10)])
def test_largest_transfer_needs_the_whole_band(f_lo, f_hi):
    with pytest.raises(m.MeasureError):
        m.largest_transfer(BAND_F, np.ones(BAND_F.shape), np.ones(BAND_F.shape), f_lo, f_hi)


def test_largest_transfer_zero_source_or_output_fails():
    ones = np.ones(BAND_F.shape, dtype=complex)
    gap = ones.copy()
    gap[np.searchsorted(BAND_F, 50e6)] = 0
    with pytest.raises(m.MeasureError):
        m.largest_transfer(BAND_F, ones, gap, 1e6, 3e9)
    with pytest.raises(m.MeasureError):
        m.largest_transfer(BAND_F, gap, ones, 1e6, 3e9)
    outside = ones.copy()
    outside[0] = 0
    assert m.largest_transfer(BAND_F, ones, outside, 1e6, 3e9)[0] == pytest.approx(0.0)


def test_largest_transfer_not_finite_fails():
    ones = np.ones(BAND_F.shape, dtype=complex)
    bad = ones.copy()
    bad[10] = np.nan
    with pytest.raises(m.MeasureError):
        m.largest_transfer(BAND_F, bad, ones, 1e6, 3e9)
    with pytest.raises(m.MeasureError):
        m.largest_transfer(BAND_F[:-1], ones, ones, 1e6, 3e9)
