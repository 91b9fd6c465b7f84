"""Known answers of benches/lg_sweep_post.py on made-up run folders."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "lg_sweep_post.py")


def one_pole(f, level_db, pole_hz):
    return level_db + 20 * np.log10(np.abs(1 / (1 + 1j * f / pole_hz)))


def second_order(f, level_db, w0_hz, q):
    s = 1j * f / w0_hz
    return level_db + 20 * np.log10(np.abs(1 / (s ** 2 + s / q + 1)))


def make_run(folder, high, low, tia=(0.6, 0.6), lg=(14.0, 14.0)):
    f = np.logspace(7, np.log10(2e10), 1000)
    (folder / "op_lg.txt").write_text(f" vdd tia_h tia_l lg_scale lg_nh_h lg_nh_l\n 1.2 {tia[0]} {tia[1]} 0.7 {lg[0]} {lg[1]}\n")
    with open(folder / "zt_lg.txt", "w") as fh:
        fh.write(" frequency zh zl\n")
        for row in zip(f, high(f), low(f)):
            fh.write(" ".join(f"{value:.10e}" for value in row) + "\n")
    return folder


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)


def figures(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


def test_known_answers(tmp_path):
    # high: one pole at 1.5 GHz, 60 dB; low: Q = 1 at 3 GHz, 50 dB, peaking 20 log(1/sqrt(0.75)) = 1.249 dB
    make_run(tmp_path, lambda f: one_pole(f, 60, 1.5e9), lambda f: second_order(f, 50, 3e9, 1.0))
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["lg_nh"] == pytest.approx(14.0)
    assert got["zt_high_dbohm"] == pytest.approx(60.0, abs=0.01)
    assert got["bw_high_ghz"] == pytest.approx(1.5, rel=0.01)
    assert got["peak_high_db"] < 0.01
    assert got["resp_1g5_high_db"] == pytest.approx(-3.01, abs=0.02)
    assert got["zt_low_dbohm"] == pytest.approx(50.0, abs=0.01)
    assert got["peak_low_db"] == pytest.approx(1.249, abs=0.02)
    # |H| falls 3 dB where (1 - x^2)^2 + x^2 = 2 with x = f/f0, so x^2 = (1 + sqrt(5))/2 and x = 1.272
    assert got["bw_low_ghz"] == pytest.approx(3 * 1.272, rel=0.01)
    assert got["step_db"] == pytest.approx(10.0, abs=0.02)


def test_ranges_not_swapped(tmp_path):
    make_run(tmp_path, lambda f: one_pole(f, 50, 3e9), lambda f: one_pole(f, 60, 1.5e9))
    got = figures(run(tmp_path).stdout)
    assert got["bw_high_ghz"] == pytest.approx(3.0, rel=0.01)
    assert got["bw_low_ghz"] == pytest.approx(1.5, rel=0.01)
    assert got["step_db"] == pytest.approx(-10.0, abs=0.02)


@pytest.mark.parametrize("tia", [(0.1, 0.6), (0.6, 0.1)])
def test_failed_operating_point(tmp_path, tia):
    make_run(tmp_path, lambda f: one_pole(f, 60, 1.5e9), lambda f: one_pole(f, 50, 3e9), tia=tia)
    done = run(tmp_path)
    assert done.returncode != 0 and done.stdout == ""


@pytest.mark.parametrize("lg", [(14.0, 6.0), (0.0, 0.0)])
def test_lg_cells_disagree(tmp_path, lg):
    make_run(tmp_path, lambda f: one_pole(f, 60, 1.5e9), lambda f: one_pole(f, 50, 3e9), lg=lg)
    done = run(tmp_path)
    assert done.returncode != 0 and done.stdout == ""


def test_missing_or_garbled(tmp_path):
    make_run(tmp_path, lambda f: one_pole(f, 60, 1.5e9), lambda f: one_pole(f, 50, 3e9))
    (tmp_path / "zt_lg.txt").write_text(" frequency zh zl\n 1e7 60 50\n 2e7 sixty 50\n")
    assert run(tmp_path).returncode != 0
    (tmp_path / "zt_lg.txt").unlink()
    done = run(tmp_path)
    assert done.returncode != 0 and done.stdout == ""
