"""Known answers of benches/offset_post.py."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "offset_post.py")


def write(path, t, outp, outn):
    """The wake bench's eight columns; fast, ready and inn play no part here."""
    en = np.where(t > 5e-9, 1.2, 0.0)
    fast = np.where((t > 20e-9) & (t < 131e-9), 1.2, 0.0)
    ready = np.where(t > 131e-9, 1.2, 0.0)
    with open(path, "w") as fh:
        fh.write("time en_pin outp outn supply fast ready inn\n")
        for row in zip(t, en, outp, outn, np.full_like(t, 1.2), fast, ready, np.full_like(t, 0.78)):
            fh.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def test_mean_of_last_10ns(tmp_path):
    # 5 mV until 290 ns, then a ramp from -2 mV to +2 mV: the last 10 ns average 0 mV
    t = np.arange(0, 300e-9 + 1e-12, 20e-12)
    diff = np.where(t < 290e-9, 5e-3, -2e-3 + 4e-3 * (t - 290e-9) / 10e-9)
    write(tmp_path / "wake.dat", t, 0.7 + diff / 2, 0.7 - diff / 2)
    done = run(tmp_path / "wake.dat")
    assert done.returncode == 0, done.stderr
    value = float(done.stdout.split()[-1])
    assert done.stdout.startswith("record: residual_offset_mv ")
    assert value == pytest.approx(0.0, abs=0.01)


def test_sign_kept(tmp_path):
    t = np.arange(0, 300e-9 + 1e-12, 20e-12)
    write(tmp_path / "wake.dat", t, np.full_like(t, 0.697), np.full_like(t, 0.700))
    done = run(tmp_path / "wake.dat")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split()[-1]) == pytest.approx(-3.0, abs=1e-3)


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "wake.dat")
    assert done.returncode == 1 and done.stdout == ""


def test_five_columns_fail(tmp_path):
    # the wake bench's earlier layout, without fast, ready and inn
    t = np.arange(0, 300e-9 + 1e-12, 20e-12)
    with open(tmp_path / "wake.dat", "w") as fh:
        for value in t:
            fh.write(f"{value:.9e} 1.2 0.7 0.7 1.2\n")
    done = run(tmp_path / "wake.dat")
    assert done.returncode == 1 and done.stdout == "" and "columns" in done.stderr
