"""Known-answer tests of benches/startup_post.py (start-up time from the supply ramp)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure as m  # noqa: E402
import startup_post as sp  # noqa: E402

T = np.linspace(0, 350e-9, 3501)   # 0.1 ns steps


def ramp_to(t0, t1, v0, v1):
    return np.interp(T, [0, t0, t1, T[-1]], [v0, v0, v1, v1])


def healthy(cur_at=150e-9, diff_at=200e-9, cm_at=130e-9):
    """Currents reach their targets at cur_at, the offset falls from 50 mV to 0 at diff_at, the common
    mode falls from vdd to 0.9 V at cm_at."""
    d = {"time": T, "supply": np.interp(T, [0, 100e-9, 350e-9], [0, 1.2, 1.2])}
    cm = ramp_to(cm_at - 20e-9, cm_at, 1.2, 0.9)
    diff = ramp_to(diff_at - 50e-9, diff_at, 50e-3, 0.0)
    d["outp"], d["outn"] = cm + diff / 2, cm - diff / 2
    for name, target in sp.TARGETS.items():
        d[name] = ramp_to(cur_at - 50e-9, cur_at, 0.0, target)
    return d


def test_offset_last():
    # |diff| falls from 50 mV at 150 ns to 0 at 200 ns: through 10 mV at 190 ns
    assert sp.settle_time(healthy(150e-9, 200e-9)) == pytest.approx(190e-9, abs=0.2e-9)


def test_currents_last():
    # each current passes 95 % of its target at 150 - 0.05 * 50 ns = 147.5 ns; offset done by 100 ns
    assert sp.settle_time(healthy(150e-9, 100e-9)) == pytest.approx(147.5e-9, abs=0.2e-9)


def test_one_current_short_of_its_target_fails():
    d = healthy()
    d["i_cor"] = d["i_cor"] * 0.9            # settles 10 % low: never within 5 % of 600 uA
    with pytest.raises(m.MeasureError):
        sp.settle_time(d)


def test_target_is_absolute_not_the_end_value():
    """A current that settles on a wrong value (double) fails, although it is steady at the end."""
    d = healthy()
    d["i_ota"] = d["i_ota"] * 2
    with pytest.raises(m.MeasureError):
        sp.settle_time(d)


def test_dead_receiver_fails():
    d = healthy()
    d["outp"] = d["supply"].copy()
    d["outn"] = d["supply"].copy()           # outputs at vdd: no offset, but not started
    with pytest.raises(m.MeasureError):
        sp.settle_time(d)


def test_settling_at_the_end_fails():
    with pytest.raises(m.MeasureError):
        sp.settle_time(healthy(340e-9, 200e-9))


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as ex:
        sp.main()
    assert ex.value.code != 0
    assert "settle_ns" not in capsys.readouterr().out
