"""benches/ac_post.py on synthetic runs: one-pole responses with known figures in both ranges."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "ac_post.py")
OP_NAMES = ["supply", "fast_h", "pwr_h", "fast_l", "pwr_l", "cm_h", "cm_l", "tia_h", "tia_l", "vtia_h", "tail_h",
            "tail_l", "tail2_h", "tail2_l", "gate_sig_h", "gate_ref_h", "shift_h", "source_vds_h",
            "source_ref_vds_h", "itail1_h", "itail2_h", "itailc_h", "itailr_h"]


def one_pole(f, mid_db, pole_hz):
    return mid_db - 10 * np.log10(1 + (f / pole_hz) ** 2)


def make_run(folder, high_pole=3e9, low_pole=6e9, fast_h=0.0, drop=None):
    op = {name: 0.5 for name in OP_NAMES}
    op.update(supply=1.2, fast_h=fast_h, pwr_h=1.2, fast_l=0.0, pwr_l=1.2, itail1_h=5e-4, itail2_h=2.6e-3,
              itailc_h=6e-4, itailr_h=8e-4)
    (folder / "op_ac.txt").write_text(" " + " ".join(OP_NAMES) + "\n " + " ".join(f"{op[n]:.6e}" for n in OP_NAMES)
                                      + "\n")
    f = np.logspace(5, np.log10(3e10), 300)
    cols = {"zh": one_pole(f, 68.0, high_pole), "zl": one_pole(f, 58.0, low_pole), "pa_h": one_pole(f, 10.0, 8e9),
            "shifter_h": np.zeros_like(f), "stage1_h": np.full_like(f, 5.0), "stage2_h": np.full_like(f, 5.0)}
    names = [n for n in cols if n != drop]
    lines = [" frequency " + " ".join(names)]
    lines += [f" {x:.10e} " + " ".join(f"{cols[n][i]:.10e}" for n in names) for i, x in enumerate(f)]
    (folder / "ac_zt.txt").write_text("\n".join(lines) + "\n")
    return folder


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True, env=env)
    out = {}
    for line in done.stdout.splitlines():
        if line.startswith("record: "):
            name, value = line[len("record: "):].split()
        else:
            name, value = line.split(" = ")
        out[name] = float(value)
    return done, out


def test_known_poles(tmp_path):
    """One pole at 3 GHz: -3 dB at 3 GHz, -0.969 dB at 1.5 GHz; the low range's at 6 GHz, -0.263 dB."""
    done, got = run(make_run(tmp_path))
    assert done.returncode == 0, done.stderr
    assert got["zt_high_dbohm"] == pytest.approx(68.0, abs=0.01)
    assert got["step_db"] == pytest.approx(10.0, abs=0.01)
    assert got["bw_high_ghz"] == pytest.approx(3.0, rel=0.01)
    assert got["resp_1g5_high_db"] == pytest.approx(-10 * math.log10(1.25), abs=0.02)
    assert got["resp_1g5_low_db"] == pytest.approx(-10 * math.log10(1.0625), abs=0.02)


def test_ranges_not_swapped(tmp_path):
    done, got = run(make_run(tmp_path, high_pole=6e9, low_pole=3e9))
    assert got["resp_1g5_high_db"] == pytest.approx(-10 * math.log10(1.0625), abs=0.02)
    assert got["resp_1g5_low_db"] == pytest.approx(-10 * math.log10(1.25), abs=0.02)


@pytest.mark.parametrize("change", [{"drop": "zl"}, {"drop": "pa_h"}, {"fast_h": 1.2}])
def test_bad_run_fails(tmp_path, change):
    done, _ = run(make_run(tmp_path, **change))
    assert done.returncode != 0
    assert done.stdout == ""
