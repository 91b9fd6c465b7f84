"""Known-answer tests of benches/wakeup.py (synthetic traces made here)."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import wakeup  # noqa: E402

VDD = 1.2
T_EN = 5e-9
T_FAST = 15e-9      # fast rises
T_CHANGE = 131e-9   # fast falls and ready rises
DT = 20e-12
T_END = 300e-9
INN = 0.78


def edge(t, at, vdd=VDD):
    """0 before at, vdd after, with a 50 ps edge centred on at."""
    return np.clip((t - at) / 50e-12 + 0.5, 0, 1) * vdd


def trace(diff_fn, cm_fn, vdd=VDD, t_en=T_EN, t_change=T_CHANGE, inn_fn=None):
    """Columns time, en, outp, outn, vdd, fast, ready, inn; en rises at t_en, fast is high from
    T_FAST after en's rise to t_change, and ready rises at t_change."""
    t = np.arange(0, T_END + DT / 2, DT)
    en = edge(t, t_en, vdd)
    fast = edge(t, t_en + T_FAST, vdd) - edge(t, t_change, vdd)
    ready = edge(t, t_change, vdd)
    inn = inn_fn(t) if inn_fn else np.full_like(t, INN)
    d, cm = diff_fn(t), cm_fn(t)
    return np.column_stack([t, en, cm + d / 2, cm - d / 2, np.full_like(t, vdd), fast, ready, inn])


def asleep_then(cm_awake, tau, t_en=T_EN):
    """Common mode at vdd while asleep, then settling exponentially to cm_awake."""
    def cm(t):
        x = np.clip(t - t_en, 0, None)
        return np.where(t < t_en, VDD, cm_awake + (VDD - cm_awake) * np.exp(-x / tau))
    return cm


def write(path, a, header=True):
    with open(path, "w") as f:
        if header:
            f.write("time v(en) v(outp) v(outn) v(vdd)\n")
        for row in a:
            f.write(" ".join("%.9e" % v for v in row) + "\n")


def run(path):
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "wakeup.py"), str(path)],
                       capture_output=True, text=True)
    return p.returncode, p.stdout, p.stderr


def figure(out):
    lines = [l for l in out.splitlines() if l.startswith("wakeup_ns = ")]
    assert len(lines) == 1, out
    return float(lines[0].split("=")[1])


def records(out):
    found = {}
    for line in out.splitlines():
        if line.startswith("record: "):
            _, name, value = line.split()
            assert name not in found, out
            found[name] = float(value)
    return found


def test_dead_trace_fails(tmp_path):
    # asleep for ever: outp = outn = vdd; the difference alone would pass
    a = trace(lambda t: 0 * t, lambda t: np.full_like(t, VDD))
    write(tmp_path / "wake.dat", a)
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc != 0 and "wakeup_ns" not in out and "never leaves vdd" in err


def test_cm_stuck_just_below_vdd_fails(tmp_path):
    # common mode only 0.1 V below vdd: still counts as not woken
    a = trace(lambda t: 0 * t, asleep_then(VDD - 0.10, 5e-9))
    write(tmp_path / "wake.dat", a)
    rc, out, _ = run(tmp_path / "wake.dat")
    assert rc != 0 and "wakeup_ns" not in out


def test_quiet_healthy_trace_reads_cm_settling(tmp_path):
    # no differential offset at all; cm settles from 1.2 V to 0.8 V with tau = 10 ns:
    # |cm - end| = 0.4 exp(-x/tau) = 20 mV at x = tau ln 20 = 29.957 ns
    tau = 10e-9
    a = trace(lambda t: 0 * t, asleep_then(0.8, tau))
    write(tmp_path / "wake.dat", a)
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc == 0, err
    assert figure(out) == pytest.approx(tau * np.log(20) * 1e9, abs=0.1)


def test_last_exit_at_180ns(tmp_path):
    # cm settles fast; the differential leaves 10 mV for the last time at 180 ns after en
    t_exit = 180e-9
    def diff(t):
        x = t - T_EN
        return np.where(x < t_exit, 30e-3, 0.0) + np.where(x < t_exit, 0, 2e-3)
    a = trace(diff, asleep_then(0.75, 2e-9))
    write(tmp_path / "wake.dat", a)
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc == 0, err
    assert figure(out) == pytest.approx(180.0, abs=0.5)


def step_diff(t_exit, level=25e-3):
    return lambda t: np.where(t - T_EN < t_exit, level, 1e-3)


def step_cm(t_exit, end=0.7, off=0.05):
    return lambda t: np.where(t < T_EN, VDD, np.where(t - T_EN < t_exit, end + off, end))


@pytest.mark.parametrize("t_diff,t_cm", [(150e-9, 90e-9), (90e-9, 150e-9)])
def test_latest_of_diff_and_cm_both_orders(tmp_path, t_diff, t_cm):
    a = trace(step_diff(t_diff), step_cm(t_cm))
    write(tmp_path / "wake.dat", a)
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc == 0, err
    assert figure(out) == pytest.approx(max(t_diff, t_cm) * 1e9, abs=0.05)


def test_negative_differential_counts(tmp_path):
    # a swapped sign must count the same: |outp - outn|
    a = trace(step_diff(120e-9, level=-25e-3), step_cm(40e-9))
    write(tmp_path / "wake.dat", a)
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc == 0, err
    assert figure(out) == pytest.approx(120.0, abs=0.05)


def test_cm_near_vdd_is_a_violation(tmp_path):
    # cm held 0.1 V below vdd (within 0.15 V) until 100 ns after en, then at its end value 0.9 V
    def cm(t):
        return np.where(t < T_EN, VDD, np.where(t - T_EN < 100e-9, VDD - 0.10, 0.9))
    a = trace(lambda t: 0 * t, cm)
    write(tmp_path / "wake.dat", a)
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc == 0, err
    assert figure(out) == pytest.approx(100.0, abs=0.05)


def test_vdd_headroom_alone(tmp_path):
    # end value itself within 20 mV all along after 10 ns, but above vdd - 0.15 until 60 ns:
    # only the headroom condition can give 60
    def cm(t):
        x = t - T_EN
        return np.where(t < T_EN, VDD, np.where(x < 10e-9, 0.5, np.where(x < 60e-9, 1.06, 1.04)))
    a = trace(lambda t: 0 * t, cm)
    write(tmp_path / "wake.dat", a)
    # end value 1.04: |1.06 - 1.04| = 20 mV is not > 20 mV; 1.06 > 1.05 is a headroom violation
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc == 0, err
    assert figure(out) == pytest.approx(60.0, abs=0.05)


def test_never_settles_fails(tmp_path):
    # the records still show how far it was
    a = trace(lambda t: np.full_like(t, 15e-3), asleep_then(0.8, 2e-9))
    write(tmp_path / "wake.dat", a)
    rc, out, _ = run(tmp_path / "wake.dat")
    assert rc != 0 and "wakeup_ns" not in out
    assert records(out)["offset_at_ready_mv"] == pytest.approx(15.0, abs=0.01)


def test_t_en_read_from_data(tmp_path):
    # en at 40 ns instead of 5 ns: the figure is taken from en, so it reads the same
    t_en = 40e-9
    def diff(t):
        return np.where(t - t_en < 70e-9, 25e-3, 0.0)
    def cm(t):
        return np.where(t < t_en, VDD, 0.7)
    a = trace(diff, cm, t_en=t_en)
    write(tmp_path / "wake.dat", a)
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc == 0, err
    assert figure(out) == pytest.approx(70.0, abs=0.05)


def test_interleaved_columns_accepted(tmp_path):
    # wrdata without wr_singlescale writes time before each vector
    a = trace(step_diff(50e-9), step_cm(30e-9))
    t = a[:, [0]]
    inter = np.hstack([np.hstack([t, a[:, [k]]]) for k in range(1, a.shape[1])])
    write(tmp_path / "wake.dat", inter, header=False)
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc == 0, err
    assert figure(out) == pytest.approx(50.0, abs=0.05)


def test_missing_file_fails(tmp_path):
    rc, out, err = run(tmp_path / "nothing.dat")
    assert rc != 0 and out == "" and "missing" in err


def test_garbled_file_fails(tmp_path):
    a = trace(step_diff(50e-9), step_cm(30e-9))
    write(tmp_path / "wake.dat", a)
    lines = open(tmp_path / "wake.dat").read().splitlines()
    lines[500] = "1.0e-8 0.0 garbage 0.1 1.2"
    open(tmp_path / "wake.dat", "w").write("\n".join(lines) + "\n")
    rc, out, _ = run(tmp_path / "wake.dat")
    assert rc != 0 and out == ""


def test_nan_fails(tmp_path):
    a = trace(step_diff(50e-9), step_cm(30e-9))
    a[700, 2] = np.nan
    write(tmp_path / "wake.dat", a)
    rc, out, _ = run(tmp_path / "wake.dat")
    assert rc != 0 and out == ""


def test_short_file_fails(tmp_path):
    a = trace(step_diff(50e-9), step_cm(30e-9))[:20]
    write(tmp_path / "wake.dat", a)
    rc, out, _ = run(tmp_path / "wake.dat")
    assert rc != 0 and out == ""


def test_wrong_column_count_fails(tmp_path):
    a = trace(step_diff(50e-9), step_cm(30e-9))[:, :5]
    write(tmp_path / "wake.dat", a, header=False)
    rc, out, _ = run(tmp_path / "wake.dat")
    assert rc != 0 and out == ""


def test_signoff_dir_default(tmp_path):
    a = trace(step_diff(50e-9), step_cm(30e-9))
    write(tmp_path / "wake.dat", a)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    p = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "wakeup.py")],
                       capture_output=True, text=True, env=env)
    assert p.returncode == 0 and figure(p.stdout) == pytest.approx(50.0, abs=0.05)


# THE FAST-TO-NORMAL CHANGE

def spikes(before, after):
    """1 mV of offset, with a pulse of `before` 20 ns before the change and `after` 1 ns after it."""
    def diff(t):
        x = t - T_CHANGE
        return (1e-3 + np.where((x > -20e-9) & (x < -19e-9), before, 0.0)
                + np.where((x > 1e-9) & (x < 1.5e-9), after, 0.0))
    return diff


def test_change_records_known_answers(tmp_path):
    # offset 1 mV at ready; -8 mV pulse after the change; inn steps by -0.4 mV at the change
    def inn(t):
        return INN + np.where(t > T_CHANGE + 0.1e-9, -0.4e-3, 0.0)
    a = trace(spikes(0.0, -9e-3), step_cm(30e-9), inn_fn=inn)
    write(tmp_path / "wake.dat", a)
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc == 0, err
    found = records(out)
    assert found["ready_ns"] == pytest.approx((T_CHANGE - T_EN) * 1e9, abs=0.01)
    assert found["change_ns"] == pytest.approx((T_CHANGE - T_EN) * 1e9, abs=0.01)
    assert found["offset_at_ready_mv"] == pytest.approx(1.0, abs=0.01)
    assert found["excursion_after_change_mv"] == pytest.approx(-8.0, abs=0.01)
    assert found["inn_step_mv"] == pytest.approx(-0.4, abs=0.001)


@pytest.mark.parametrize("first,second,worst", [(6e-3, -9e-3, -8.0), (-6e-3, 9e-3, 10.0)])
def test_excursion_is_signed_largest_in_both_orders(tmp_path, first, second, worst):
    # two pulses after the change, of either sign and order; 1 mV offset underneath
    def diff(t):
        x = t - T_CHANGE
        return (1e-3 + np.where((x > 1e-9) & (x < 1.5e-9), first, 0.0)
                + np.where((x > 3e-9) & (x < 3.5e-9), second, 0.0))
    a = trace(diff, step_cm(30e-9))
    write(tmp_path / "wake.dat", a)
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc == 0, err
    assert records(out)["excursion_after_change_mv"] == pytest.approx(worst, abs=0.01)


def test_excursion_before_change_is_not_counted(tmp_path):
    # a 30 mV pulse in the fast window counts for wake-up but not as an excursion after the change
    a = trace(spikes(29e-3, 2e-3), step_cm(30e-9))
    write(tmp_path / "wake.dat", a)
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc == 0, err
    assert records(out)["excursion_after_change_mv"] == pytest.approx(3.0, abs=0.01)
    assert figure(out) == pytest.approx((T_CHANGE - 19e-9 - T_EN) * 1e9, abs=0.05)


def test_ready_read_from_data(tmp_path):
    # the change at 71 ns instead of 131 ns
    a = trace(spikes(0.0, 0.0), step_cm(30e-9), t_change=71e-9)
    write(tmp_path / "wake.dat", a)
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc == 0, err
    assert records(out)["ready_ns"] == pytest.approx(66.0, abs=0.01)


def test_fast_that_never_ends_fails(tmp_path):
    a = trace(step_diff(50e-9), step_cm(30e-9))
    a[:, 5] = np.where(a[:, 0] > T_EN + T_FAST, VDD, 0.0)
    write(tmp_path / "wake.dat", a)
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc != 0 and out == "" and "fast never ends" in err


def test_ready_that_never_rises_fails(tmp_path):
    a = trace(step_diff(50e-9), step_cm(30e-9))
    a[:, 6] = 0.0
    write(tmp_path / "wake.dat", a)
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc != 0 and out == "" and "ready never rises" in err


def test_coarse_steps_at_the_change_fail(tmp_path):
    # 100 ps between samples around the change: its kick is not resolved
    a = trace(step_diff(50e-9), step_cm(30e-9))
    keep = (np.abs(a[:, 0] - T_CHANGE) > 2e-9) | (np.arange(len(a)) % 5 == 0)
    write(tmp_path / "wake.dat", a[keep])
    rc, out, err = run(tmp_path / "wake.dat")
    assert rc != 0 and out == "" and "after the change" in err
