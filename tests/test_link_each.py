"""Known answers of benches/link_each.py, on the synthetic receivers of tests/test_link.py."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from test_link import data, figures, link, records, write  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "link_each.py")


def run(path):
    done = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def test_both_received(tmp_path):
    write(tmp_path / "link.dat", data(150e-12, 300e-12))
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 0, err
    assert figures(out) == {"errors_high": 0, "errors_low": 0}


@pytest.mark.parametrize("sign_hi,sign_lo,exp_hi,exp_lo", [(1, -1, 0, 127), (-1, 1, 127, 0)])
def test_unequal_errors_both_orders(tmp_path, sign_hi, sign_lo, exp_hi, exp_lo):
    write(tmp_path / "link.dat", data(150e-12, 300e-12, sign_hi=sign_hi, sign_lo=sign_lo))
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 0, err
    assert figures(out) == {"errors_high": exp_hi, "errors_low": exp_lo}


@pytest.mark.parametrize("centre_high,centre_low", [(40e-3, -40e-3), (-40e-3, 40e-3)])
def test_eyes_off_centre_both_signs(tmp_path, centre_high, centre_low):
    # 300 ps edges: the 0 V crossings of each preamble split by 240 ps, the mid-level ones do not
    common = {"swing": 100e-3, "rise": 300e-12}
    write(tmp_path / "link.dat", data(150e-12, 300e-12, high={"offset": centre_high}, low={"offset": centre_low},
                                      **common))
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 0, err
    assert figures(out) == {"errors_high": 0, "errors_low": 0}
    found = records(out)
    assert found["eye_centre_high_mv"] == pytest.approx(centre_high * 1e3, abs=0.5)
    assert found["eye_centre_low_mv"] == pytest.approx(centre_low * 1e3, abs=0.5)
    assert found["eye_height_high_mv"] == pytest.approx(100, abs=1)
    assert found["phase_low_ps"] == pytest.approx(300, abs=4)


@pytest.mark.parametrize("centre_high,centre_low,errors_high,errors_low", [(60e-3, 0.0, 63, 0), (0.0, -60e-3, 0, 64)])
def test_eye_beyond_its_swing_both_orders(tmp_path, centre_high, centre_low, errors_high, errors_low):
    # a 100 mV eye centred 60 mV off reads every bit as the one of that sign: 63 zeros or 64 ones wrong
    write(tmp_path / "link.dat", data(150e-12, 150e-12, swing=100e-3,
                                      high={"offset": centre_high}, low={"offset": centre_low}))
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 0, err
    assert figures(out) == {"errors_high": errors_high, "errors_low": errors_low}


@pytest.mark.parametrize("dead,alive", [(2, "high"), (1, "low")])
def test_one_dead_receiver_keeps_the_other_figure(tmp_path, dead, alive):
    a = data(150e-12, 150e-12)
    a[:, dead] = 0.3                 # stuck: no crossing in its preamble
    write(tmp_path / "link.dat", a)
    rc, out, err = run(tmp_path / "link.dat")
    other = "low" if alive == "high" else "high"
    assert rc == 0
    assert figures(out) == {f"errors_{alive}": 0}
    assert f"{other} range: only" in err and "crossings" in err


def test_one_ready_late(tmp_path):
    a = data(150e-12, 150e-12)
    a[a[:, 0] < link.T_DATA + 1e-9, 5] = 0.0          # ready of the low range after the data start
    write(tmp_path / "link.dat", a)
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 0 and figures(out) == {"errors_high": 0}
    assert "low range: ready" in err


def test_both_dead_fails(tmp_path):
    a = data(150e-12, 150e-12)
    a[:, 1] = 0.3
    a[:, 2] = -0.3
    write(tmp_path / "link.dat", a)
    rc, out, err = run(tmp_path / "link.dat")
    assert rc == 1 and out == ""


def test_missing_file_fails(tmp_path):
    rc, out, err = run(tmp_path / "none.dat")
    assert rc == 1 and out == "" and "missing" in err


def test_garbled_file_fails(tmp_path):
    write(tmp_path / "link.dat", data(150e-12, 150e-12))
    lines = (tmp_path / "link.dat").read_text().splitlines()
    lines[1000] = lines[1000][:25]
    (tmp_path / "link.dat").write_text("\n".join(lines) + "\n")
    rc, out, _ = run(tmp_path / "link.dat")
    assert rc == 1 and out == ""


def test_short_run_fails(tmp_path):
    a = data(150e-12, 150e-12)
    write(tmp_path / "link.dat", a[a[:, 0] < link.T_DATA + 100 * link.T_BIT])
    rc, out, _ = run(tmp_path / "link.dat")
    assert rc == 1 and out == ""
