"""Known answers of benches/hi_ripple_post.py on made-up run folders."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "hi_ripple_post.py")
COLUMNS = ["out_h", "pin_h", "out_l", "pin_l", "supply"]


def sweep(start=5e5, stop=5e9):
    return np.unique(np.concatenate([np.logspace(np.log10(start), np.log10(stop), 401), [1e9, 2e9]]))


def band_pass(f, f0, db):
    """Second-order band-pass scaled to db at f0, its only maximum."""
    s = 2j * np.pi * f
    w0 = 2 * np.pi * f0
    return 10 ** (db / 20) * (s * w0 / 2) / (s ** 2 + s * w0 / 2 + w0 ** 2)


def make_run(folder, high=(-45.0, 2e9), low=(-48.0, 1e9), f=None, swap=False, fast_h=0.0, change=None):
    """The high range's pin follows the supply at 0.5 V/V, the low range's at 0.01 V/V, each with a
    delay; outp - outn is the pin's voltage times a band-pass peaking at the given dB and frequency."""
    f = sweep() if f is None else f
    pin_h = 0.5 * np.exp(-2j * np.pi * f * 50e-12)
    pin_l = 0.01j * np.exp(-2j * np.pi * f * 80e-12)
    data = {"out_h": pin_h * band_pass(f, high[1], high[0]), "pin_h": pin_h,
            "out_l": pin_l * band_pass(f, low[1], low[0]), "pin_l": pin_l,
            "supply": np.ones(f.shape, dtype=complex)}
    if swap:
        data["out_h"], data["pin_h"] = data["pin_h"], data["out_h"]
        data["out_l"], data["pin_l"] = data["pin_l"], data["out_l"]
    names = ["frequency"] + [f"{c}_{side}" for c in COLUMNS for side in ("re", "im")]
    rows = [[f"{x:.10e}" for x in [f[i]] + [v for c in COLUMNS for v in (data[c][i].real, data[c][i].imag)]]
            for i in range(f.size)]
    if change:
        change(names, rows)
    with open(folder / "hi_ripple.txt", "w") as fh:
        fh.write(" " + " ".join(names) + "\n")
        for row in rows:
            fh.write(" " + " ".join(row) + "\n")
    (folder / "op_hi_ripple.txt").write_text(f" vdd supply fast_h pwr_h fast_l pwr_l\n 1.2 1.2 {fast_h} 1.2 0.0 1.2\n")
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


def test_known_transfer(tmp_path):
    """Supply to output is the pin's transfer plus 20 log of 0.5 (high) or 0.01 (low)."""
    done = run(make_run(tmp_path))
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["ripple_high_db"] == pytest.approx(-45.0, abs=0.01)
    assert got["ripple_high_ghz"] == pytest.approx(2.0, abs=1e-3)
    assert got["ripple_low_db"] == pytest.approx(-48.0, abs=0.01)
    assert got["ripple_low_ghz"] == pytest.approx(1.0, abs=1e-3)
    assert got["ripple_supply_high_db"] == pytest.approx(-45.0 + 20 * math.log10(0.5), abs=0.01)
    assert got["ripple_supply_low_db"] == pytest.approx(-48.0 - 40.0, abs=0.01)


def test_ranges_not_swapped(tmp_path):
    got = figures(run(make_run(tmp_path, high=(-48.0, 1e9), low=(-45.0, 2e9))).stdout)
    assert got["ripple_high_db"] == pytest.approx(-48.0, abs=0.01)
    assert got["ripple_high_ghz"] == pytest.approx(1.0, abs=1e-3)
    assert got["ripple_low_db"] == pytest.approx(-45.0, abs=0.01)
    assert got["ripple_low_ghz"] == pytest.approx(2.0, abs=1e-3)


def test_pin_over_output_reads_otherwise(tmp_path):
    """Columns swapped, the post divides the pin by the output: a figure far from the right one."""
    done = run(make_run(tmp_path, swap=True))
    assert done.returncode == 0, done.stderr
    got = figures(done.stdout)
    assert got["ripple_high_db"] > 45.0
    assert got["ripple_low_db"] > 48.0


def test_peak_outside_the_band_is_not_read(tmp_path):
    got = figures(run(make_run(tmp_path, high=(-45.0, 4.5e9))).stdout)
    assert got["ripple_high_db"] < -46.0
    assert got["ripple_high_ghz"] == pytest.approx(3.0, rel=0.03)


def drop_column(name):
    def change(names, rows):
        k = names.index(name)
        del names[k]
        for row in rows:
            del row[k]
    return change


def set_value(name, frequency, text):
    def change(names, rows):
        k = names.index(name)
        i = int(np.argmin([abs(float(row[0]) - frequency) for row in rows]))
        rows[i][k] = text
    return change


@pytest.mark.parametrize("kwargs", [
    {"change": drop_column("pin_l_im")},
    {"change": drop_column("out_h_re")},
    {"change": set_value("out_h_re", 1e8, "1.0e-0x")},
    {"change": set_value("pin_h_im", 1e8, "nan")},
    {"change": set_value("out_l_re", 1e7, "inf")},
    {"change": lambda names, rows: rows[5].pop()},
    {"f": sweep(start=2e6)},
    {"f": sweep(stop=2.5e9)},
    {"fast_h": 1.2},
])
def test_bad_run_fails(tmp_path, kwargs):
    done = run(make_run(tmp_path, **kwargs))
    assert done.returncode != 0
    assert done.stdout == ""


def test_zero_pin_fails(tmp_path):
    def zero_pin(names, rows):
        set_value("pin_l_re", 1e8, "0.0")(names, rows)
        set_value("pin_l_im", 1e8, "0.0")(names, rows)
    done = run(make_run(tmp_path, change=zero_pin))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "zero" in done.stderr


@pytest.mark.parametrize("name", ["hi_ripple.txt", "op_hi_ripple.txt"])
def test_missing_file_fails(tmp_path, name):
    make_run(tmp_path)
    (tmp_path / name).unlink()
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
