import math
import os
import sys
import types

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import compare, eye, offset, postamp, spice, tia  # noqa: E402

SPB = 8


def nrz(bits, one=1.0, zero=0.0):
    return np.repeat(np.where(np.asarray(bits) == 1, one, zero), SPB).astype(float)


# ---- eye opening -----------------------------------------------------------------------------

def test_clean_eye_is_fully_open():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    opening, swing, _ = eye.eye_opening(nrz(bits, 0.05, -0.05), bits, SPB)
    assert opening == pytest.approx(0.1)
    assert swing == pytest.approx(0.1)
    assert eye.eye_percent(nrz(bits, 0.05, -0.05), bits, SPB)[0] == pytest.approx(100.0)


@pytest.mark.parametrize("first", [True, False])
def test_worst_one_and_worst_zero_set_the_opening(first):
    """One low 1 (0.7) and one high 0 (0.2) among levels 1 and 0: opening 0.5, wherever they sit."""
    bits = [1, 0, 1, 0, 1, 1, 0, 0, 1, 0]
    levels = np.where(np.array(bits) == 1, 1.0, 0.0)
    ones, zeros = np.nonzero(levels == 1)[0], np.nonzero(levels == 0)[0]
    levels[ones[0] if first else ones[-1]] = 0.7
    levels[zeros[-1] if first else zeros[0]] = 0.2
    v = np.repeat(levels, SPB)
    opening, swing, _ = eye.eye_opening(v, bits, SPB)
    assert opening == pytest.approx(0.5)
    assert swing == pytest.approx((4 + 0.7) / 5 - 0.2 / 5)
    assert eye.eye_percent(v, bits, SPB)[0] == pytest.approx(100 * 0.5 / swing)


def test_latency_is_found():
    bits = [1, 1, 0, 1, 0, 0, 0, 1, 0, 1, 1, 0]
    v = np.roll(nrz(bits, 1.0, -1.0), 13)
    opening, _, instant = eye.eye_opening(v, bits, SPB)
    assert opening == pytest.approx(2.0)
    assert 13 <= instant < 13 + SPB


def test_inverted_eye_is_closed():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    v = -nrz(bits, 1.0, -1.0)
    opening, _, _ = eye.eye_opening(v, bits, SPB, search=SPB)
    assert opening == pytest.approx(-2.0)
    with pytest.raises(eye.EyeError):
        eye.eye_percent(v, bits, SPB, search=SPB)


@pytest.mark.parametrize("case", ["short", "nan", "all ones", "not bits"])
def test_bad_records_fail(case):
    bits = [1, 0, 1, 0]
    v = nrz(bits)
    if case == "short":
        v = v[:-1]
    elif case == "nan":
        v[3] = np.nan
    elif case == "all ones":
        bits = [1, 1, 1, 1]
    else:
        bits = [1, 0, 2, 0]
    with pytest.raises(eye.EyeError):
        eye.eye_opening(v, bits, SPB)


def test_light_levels_and_edges():
    x = eye.light([0, 1, 1, 0], 10, 4, 40e-6)
    assert x[10] == pytest.approx(0.0)      # the edge starts at the bit boundary
    assert x[12] == pytest.approx(20e-6)     # half way up the 4-sample ramp
    assert x[15] == pytest.approx(40e-6)
    assert x[22] == pytest.approx(40e-6)     # no edge between two ones
    assert x[32] == pytest.approx(20e-6)     # half way down
    assert np.mean(x) == pytest.approx(20e-6)


def test_flat_transfer_returns_the_input_less_its_mean():
    x = eye.light([0, 1, 1, 0, 1, 0, 0], 8, 0, 2.0)
    y = eye.periodic_response(x, lambda f: 3.0 * np.ones(len(f)), 1e-12)
    assert np.allclose(y, 3.0 * (x - x.mean()))


def test_colored_noise_power_is_the_density_integral():
    n, dt = 2 ** 16, 12.5e-12
    density = 4e-18                     # V^2/Hz, white to 1/(2 dt) = 40 GHz
    v = eye.colored_noise(lambda f: density * np.ones(len(f)), n, dt, np.random.default_rng(3))
    assert np.std(v) == pytest.approx(math.sqrt(density / (2 * dt)), rel=0.03)


# ---- comparison ------------------------------------------------------------------------------

@pytest.mark.parametrize("model, reference", [(2.2, 2.0), (1.8, 2.0)])
def test_error_both_ways(model, reference):
    assert compare.error_pct(model, reference) == pytest.approx(10.0)


@pytest.mark.parametrize("model, reference", [(float("nan"), 2.0), (2.0, float("inf")), (None, 2.0), (2.0, 0.0),
                                              (2.0, -1.0)])
def test_error_needs_finite_figures(model, reference):
    with pytest.raises(compare.CompareError):
        compare.error_pct(model, reference)


# ---- post-amplifier fit ----------------------------------------------------------------------

F = np.logspace(7, 10.3, 200)
S = 2j * np.pi * F


def test_fit_recovers_poles_and_zeros():
    w = lambda f: 2 * np.pi * f  # noqa: E731
    h = -2.9 * (1 + S / w(0.23e9)) * (1 - S / w(26e9)) / ((1 + S / w(0.22e9)) * (1 + S / w(4.2e9)) * (1 + S / w(13e9)))
    span = (F >= 5e7) & (F <= 12e9)
    n, d = postamp.fit_rational(F[span], h[span])
    assert n[0] == pytest.approx(-2.9, rel=1e-4)
    poles = sorted(-postamp.roots_hz(d).real)
    assert poles == pytest.approx([0.22e9, 4.2e9, 13e9], rel=0.01)
    fitted = postamp.evaluate(n, F[span]) / postamp.evaluate(d, F[span])
    assert np.max(np.abs(20 * np.log10(np.abs(fitted / h[span])))) < 0.01


def test_fit_refuses_a_growing_response():
    h = 1 / (1 - S / (2 * np.pi * 1e9))
    with pytest.raises(postamp.ModelError):
        postamp.fit_rational(F, h, zeros=0, poles=1)


def test_low_corner_of_a_high_pass():
    f = np.logspace(4, 10, 241)
    s = 2j * np.pi * f
    mag = 20 * np.log10(np.abs(s / (s + 2 * np.pi * 180e3)))
    assert postamp.low_corner(f, mag) == pytest.approx(180e3, rel=0.01)


def test_low_corner_missing_fails():
    f = np.logspace(6, 10, 161)
    with pytest.raises(postamp.ModelError):
        postamp.low_corner(f, np.zeros(len(f)))


# ---- S to Y, raw files, tables ---------------------------------------------------------------

def test_one_port_resistor():
    r, z0 = 120.0, 50.0
    y = spice.s_to_y([[(r - z0) / (r + z0)]], z0)
    assert y[0, 0].real == pytest.approx(1 / r)


def test_two_port_series_resistor():
    """A series R between two ports of z0: S11 = R/(R + 2 z0), S21 = 2 z0/(R + 2 z0)."""
    r, z0 = 300.0, 50.0
    s11, s21 = r / (r + 2 * z0), 2 * z0 / (r + 2 * z0)
    y = spice.s_to_y([[s11, s21], [s21, s11]], z0)
    assert np.allclose(y, [[1 / r, -1 / r], [-1 / r, 1 / r]])


RAW = """Title: * raw test
Date: today
Plotname: SP Analysis
Flags: complex
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\ts_1_1\ts-param
\t2\ts_2_1\ts-param
Values:
 0\t1.0e+09,0.0e+00
\t5.0e-01,-1.0e-01
\t2.0e-01,3.0e-01
 1\t2.0e+09,0.0e+00
\t4.0e-01,-2.0e-01
\t1.0e-01,2.0e-01
"""


def test_raw_reader(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text(RAW)
    raw = spice.read_raw(str(path))
    assert raw["s_2_1"][1] == pytest.approx(0.1 + 0.2j)
    assert raw["frequency"][0].real == pytest.approx(1e9)


@pytest.mark.parametrize("damage", ["drop a value", "bad number", "no header", "missing"])
def test_raw_reader_fails_on_damage(tmp_path, damage):
    text = RAW
    if damage == "drop a value":
        text = text.rsplit("\n", 2)[0] + "\n"
    elif damage == "bad number":
        text = text.replace("2.0e-01,3.0e-01", "2.0e-01,x")
    elif damage == "no header":
        text = text.replace("No. Points: 2\n", "")
    path = tmp_path / "a.raw"
    if damage != "missing":
        path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_raw(str(path))


def test_complex_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency pa pa yin yin\n 1e6 -2 0.5 1e-5 2e-4\n 1e7 -1.5 1 2e-5 3e-3\n")
    freq, data = spice.read_complex_table(str(path), ["pa", "yin"])
    assert freq[1] == pytest.approx(1e7)
    assert data["pa"][0] == pytest.approx(-2 + 0.5j)
    assert data["yin"][1] == pytest.approx(2e-5 + 3e-3j)


@pytest.mark.parametrize("text", [" frequency pa yin\n 1e6 1 2\n 1e7 1 2\n",
                                  " frequency pa pa\n 1e6 1\n 1e7 1 2\n",
                                  " frequency pa pa\n 1e6 1 nan\n 1e7 1 2\n"])
def test_complex_table_fails_on_damage(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(spice.SpiceError):
        spice.read_complex_table(str(path), ["pa"])


# ---- offset ----------------------------------------------------------------------------------

def test_offset_of_the_pair_alone():
    """Only the pair's threshold: sqrt(2) 3.9 mV / sqrt(20 um x 2 um) = 0.872 mV."""
    op = {"pair_gm": 3e-4, "pair_id": 25e-6, "pair_w": 20e-6, "pair_l": 2e-6, "pair_m": 1,
          "load_gm": 2e-4, "load_id": 25e-6, "load_w": 24e-6, "load_l": 1e-6, "load_m": 1}
    pelgrom = {"nmos_vt": 3.9e-3, "nmos_beta": 0.0, "pmos_vt": 0.0, "pmos_beta": 0.0}
    assert offset.integrator_offset_sigma(op, pelgrom) == pytest.approx(0.8721e-3, rel=1e-3)
    pelgrom["pmos_vt"] = 2.2e-3   # loads add sqrt(2) 2.2 mV / sqrt(24) * 2/3
    expected = math.sqrt(2) * math.hypot(3.9e-3 / math.sqrt(40), 2.2e-3 / math.sqrt(24) * 2 / 3)
    assert offset.integrator_offset_sigma(op, pelgrom) == pytest.approx(expected, rel=1e-6)


def test_kit_coefficients(tmp_path):
    lib = tmp_path / "mm.lib"
    lib.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_nmos_factuo_mm  = 0.005\n"
                   ".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n.param sg13g2_lv_pmos_factuo_mm  = 0.0033\n")
    assert offset.kit_pelgrom(str(lib)) == {"nmos_vt": 0.0039, "nmos_beta": 0.005, "pmos_vt": 0.0022,
                                           "pmos_beta": 0.0033}
    lib.write_text(".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n")
    with pytest.raises(spice.SpiceError):
        offset.kit_pelgrom(str(lib))


# ---- the L_G loop ----------------------------------------------------------------------------

def ideal_loop(gm, r_f):
    """A loop of an ideal inverter (gm, no gds or capacitance) and R_F only, with a tiny L_G."""
    g = np.zeros((9, 9))
    g[2, 1] = gm                                  # tia_o current from g
    g[2, 2] = 1e-9
    g[0, 0] += 1 / r_f
    g[2, 2] += 1 / r_f
    g[0, 2] -= 1 / r_f
    g[2, 0] -= 1 / r_f
    for k in range(3, 9):
        g[k, k] = 1.0                             # the other nets tied down
    lumped = lambda y: types.SimpleNamespace(g=np.atleast_2d(y), c=np.zeros_like(np.atleast_2d(y)))  # noqa: E731
    return types.SimpleNamespace(core=lumped(g), bias=lumped(0.0), driver=lumped(0.0), postamp_input=lumped(0.0),
                                 r_q=0.0, l_g=1e-15, c_pad_side=0.0, c_gate_side=0.0)


def test_loop_gain_is_inverting_r_f():
    """With gm R_F >> 1 the transimpedance is -(R_F - 1/gm)."""
    z = tia.transimpedance(ideal_loop(1.0, 1000.0), [1e3])
    assert z[0].real == pytest.approx(-999.0, rel=1e-4)


def test_transfers_agree_with_the_solve():
    parts = ideal_loop(0.05, 900.0)
    x = tia.transfers_to_output(parts, [1e6, 1e9])
    assert np.allclose(x[:, tia.LIGHT], tia.transimpedance(parts, [1e6, 1e9]))


def noise_parts(r_f, r_fl, r_tg):
    g = np.zeros((9, 9))
    for (a, b), r in (((0, 2), r_f), ((0, 3), r_fl), ((3, 2), r_tg)):
        g[a, a] += 1 / r
        g[b, b] += 1 / r
        g[a, b] -= 1 / r
        g[b, a] -= 1 / r
    core = types.SimpleNamespace(g=g, c=np.zeros_like(g))
    parts = types.SimpleNamespace(core=core)
    parts.branch = lambda pair: tia.LoopParts.branch(parts, pair)
    return parts


def test_feedback_noise_leaves_the_inverter_channel():
    """A short that reads 20 pA/rtHz over R_F = 800 Ohm at 27 C keeps sqrt(20p^2 - 4kT/800) of its own;
    the low range takes R_FL and the TG in series as well."""
    from model import noise
    freq = np.array([1e6, 1e9])
    four_kt = 4 * noise.BOLTZMANN * 300.15
    densities = types.SimpleNamespace(channel_freq=freq, channel=np.full(2, 20e-12))
    high = noise_parts(800.0, 300.0, 1e12)
    got = noise.inverter_channel(high, densities, 27.0, freq)
    assert got == pytest.approx(np.sqrt(400e-24 - four_kt / 800.0), rel=1e-6)
    low = noise_parts(800.0, 300.0, 100.0)
    got_low = noise.inverter_channel(low, densities, 27.0, freq)
    assert got_low == pytest.approx(np.sqrt(400e-24 - four_kt * (1 / 800.0 + 1 / 400.0)), rel=1e-6)
    assert np.all(got_low < got)


def test_feedback_noise_above_the_short_fails():
    """A short quieter than R_F alone means the deck or the matrix is wrong."""
    from model import noise
    freq = np.array([1e6, 1e9])
    densities = types.SimpleNamespace(channel_freq=freq, channel=np.full(2, 1e-12))
    with pytest.raises(spice.SpiceError):
        noise.inverter_channel(noise_parts(800.0, 300.0, 1e12), densities, 27.0, freq)


# ---- the bench ---------------------------------------------------------------------------------

def test_bench_fails_without_its_run_folder(monkeypatch, capsys):
    from model import bench
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_fails_when_a_deck_wrote_nothing(monkeypatch, tmp_path, capsys):
    from model import bench
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(spice, "write_bench_cells", lambda: None)
    monkeypatch.setattr(spice, "run_deck", lambda name: None)
    assert bench.main() == 1
    out = capsys.readouterr()
    assert "no such file" in out.err and "bw_err_pct" not in out.out
