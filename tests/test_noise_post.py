"""Known answers of benches/noise_post.py on made-up run folders."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "noise_post.py")
SHIFTER_DEVICES = ["xrs.nr1", "xmss.nsg13_lv_pmos", "xrsr.nr1", "xmsr.nsg13_lv_pmos"]


def density(path, level):
    f = np.linspace(1e6, 1.5e9, 3000)
    with open(path, "w") as fh:
        fh.write(" frequency inoise_spectrum\n")
        for x in f:
            fh.write(f" {x:.10e} {level:.10e}\n")


def total(path, value):
    path.write_text(f" scale irn irn2\n 0.0 {value} {value}\n")


def contributions(path, value):
    names = [f"i(inoise_total_n.xh.xrx.xcore.xpa.{dev})" for dev in SHIFTER_DEVICES]
    lines = ["Title: noise", "Plotname: Integrated Noise", "Flags: real", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tcurrent" for index, name in enumerate(names)]
    lines += ["Values:"] + [f" 0\t{value:.6e}"] + [f"\t{value:.6e}" for _ in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def make_run(folder, high=10e-12, low=20e-12, high_total=None, low_total=None, fast_l=0.0, dec_total=None):
    """Flat densities: 10 pA/rtHz gives 387.2 nA over 1 MHz to 1.5 GHz, 20 pA/rtHz 774.4 nA."""
    band = math.sqrt(1.5e9 - 1e6)
    (folder / "op_noise.txt").write_text(f" supply fast_h pwr_h fast_l pwr_l\n 1.2 0.0 1.2 {fast_l} 1.2\n")
    density(folder / "noise_density.txt", high)
    density(folder / "noise_density_low.txt", low)
    total(folder / "noise_total.txt", high * band if high_total is None else high_total)
    total(folder / "noise_total_low.txt", low * band if low_total is None else low_total)
    total(folder / "noise_total_dec.txt", high * band if dec_total is None else dec_total)
    contributions(folder / "noise_contrib.raw", 1e-8)
    return folder


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if line.startswith("record: "):
            name, value = line[len("record: "):].split()
        else:
            name, value = line.split(" = ")
        out[name] = float(value)
    return out


def test_both_ranges(tmp_path):
    done = run(make_run(tmp_path))
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["irn_high_na"] == pytest.approx(387.2, rel=1e-3)
    assert got["irn_low_na"] == pytest.approx(774.4, rel=1e-3)
    assert got["shifters_irn_na"] == pytest.approx(20.0, rel=1e-3)


def test_ranges_not_swapped(tmp_path):
    done = run(make_run(tmp_path, high=20e-12, low=10e-12))
    got = figures(done.stdout)
    assert got["irn_high_na"] == pytest.approx(774.4, rel=1e-3)
    assert got["irn_low_na"] == pytest.approx(387.2, rel=1e-3)


def test_low_total_nan_is_said(tmp_path):
    done = run(make_run(tmp_path, low_total="-nan"))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["irn_low_na"] == pytest.approx(774.4, rel=1e-3)
    assert "not checked" in done.stderr


@pytest.mark.parametrize("change", [
    {"high_total": 2 * 387.2e-9},
    {"low_total": 0.5 * 774.4e-9},
    {"high_total": "nan", "dec_total": "nan"},
    {"high_total": "nan", "dec_total": 2 * 387.2e-9},
    {"fast_l": 1.2},
])
def test_bad_run_fails(tmp_path, change):
    done = run(make_run(tmp_path, **change))
    assert done.returncode != 0
    assert done.stdout == ""


@pytest.mark.parametrize("name", ["noise_density_low.txt", "noise_total_low.txt", "noise_contrib.raw"])
def test_missing_file_fails(tmp_path, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_high_total_nan_checked_on_the_log_grid(tmp_path):
    """ngspice's linear-grid integral is nan: the log grid's takes its place in the check, said in the log."""
    done = run(make_run(tmp_path, high_total="-nan", dec_total=386.9e-9))
    assert done.returncode == 0, done.stderr
    assert figures(done.stdout)["irn_high_na"] == pytest.approx(387.2, rel=1e-3)
    assert "log grid" in done.stderr


def test_high_total_nan_without_log_grid_fails(tmp_path):
    make_run(tmp_path, high_total="-nan")
    (tmp_path / "noise_total_dec.txt").unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_garbled_total_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "noise_total_low.txt").write_text(" scale irn irn2\n 0.0 abc abc\n")
    done = run(tmp_path)
    assert done.returncode != 0
