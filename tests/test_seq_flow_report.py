"""Known answers of tools/seq_flow_report.py, on reports written here (tests/cases/seq_flow)."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "seq_flow")
SCRIPT = os.path.join(ROOT, "tools", "seq_flow_report.py")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import seq_flow_report as report  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


TIMING = case("timing.rpt")
ROUTE_LOG = case("route.log")
DRC = case("route_drc.rpt")


def section_text(text, name):
    """The header line and body of one section of a timing report."""
    start = text.index(f"==== {name}\n")
    end = text.find("\n==== ", start + 1)
    return text[start:] if end < 0 else text[start:end + 1]


def swap_paths(text, name):
    """The same report with the two paths of one section in the other order."""
    body = section_text(text, name)
    header, rest = body.split("\n", 1)
    first, second = rest.split("\nStartpoint:", 1)
    swapped = f"{header}\nStartpoint:{second.rstrip()}\n\n{first.rstrip()}\n\n"
    return text.replace(body, swapped)


def run(tmp_path, slow=TIMING, fast=TIMING, log=ROUTE_LOG, drc=DRC, leave_out=None):
    files = {"slow": slow, "fast": fast, "route.log": log, "drc.rpt": drc}
    for name, text in files.items():
        if name != leave_out:
            (tmp_path / name).write_text(text)
    return subprocess.run(
        [sys.executable, SCRIPT, "--route-log", str(tmp_path / "route.log"),
         "--drc", str(tmp_path / "drc.rpt"), "--slow", str(tmp_path / "slow"), "--fast", str(tmp_path / "fast")],
        capture_output=True, text=True)


# KNOWN ANSWERS

def test_known_answer():
    result = report.figures(ROUTE_LOG, DRC, TIMING, TIMING)
    assert result["route_violations"] == 2
    assert result["setup_slow_ns"] == pytest.approx(4.26)
    assert result["hold_slow_ns"] == pytest.approx(0.28)
    # late 2.1 / 2.0 ns and early 0.665 / 0.700 ns: 5 % each, never 10 or 2.5, never negative
    assert result["derate_pct"] == pytest.approx(5.0, abs=1e-6)


def test_printed_figures(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "route_violations = 2", "setup_slow_ns = 4.2600", "hold_slow_ns = 0.2800",
        "setup_fast_ns = 4.2600", "hold_fast_ns = 0.2800", "derate_pct = 5.00"]


def test_corners_kept_apart():
    fast = TIMING.replace("4.2600   slack (MET)", "1.2500   slack (MET)")
    result = report.figures(ROUTE_LOG, DRC, TIMING, fast)
    assert result["setup_slow_ns"] == pytest.approx(4.26)
    assert result["setup_fast_ns"] == pytest.approx(1.25)


# THE WORST IN EITHER ORDER

@pytest.mark.parametrize("section,figure,worst", [("setup", "setup", 4.26), ("hold", "hold", 0.28)])
def test_worst_in_either_order(section, figure, worst):
    swapped = swap_paths(TIMING, section)
    assert swapped != TIMING
    for text in (TIMING, swapped):
        assert report.corner_figures(text, "slow")[figure] == pytest.approx(worst)


def test_negative_slack_is_the_worst():
    text = TIMING.replace("9.5000   slack (MET)", "-0.0300   slack (VIOLATED)")
    assert report.corner_figures(text, "slow")["setup"] == pytest.approx(-0.03)
    assert report.corner_figures(swap_paths(text, "setup"), "slow")["setup"] == pytest.approx(-0.03)


def test_smaller_derate_wins():
    # early arrival 0.680 against 0.700 ns: 2.86 %, below the late 5 %
    text = TIMING.replace("0.285000    0.665000 v sync1", "0.300000    0.680000 v sync1")
    text = text.replace("               0.665000   data arrival time", "               0.680000   data arrival time")
    text = text.replace("              -0.665000   data arrival time", "              -0.680000   data arrival time")
    assert report.corner_figures(text, "slow")["derate"] == pytest.approx(100 * 0.02 / 0.7)
    assert report.figures(ROUTE_LOG, DRC, TIMING, text)["derate_pct"] == pytest.approx(100 * 0.02 / 0.7)
    assert report.figures(ROUTE_LOG, DRC, text, TIMING)["derate_pct"] == pytest.approx(100 * 0.02 / 0.7)


def test_last_violation_count_is_taken():
    log = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 0.\n"
    assert report.route_violations(log, "") == 0


# MISSING OR GARBLED INPUT FAILS

@pytest.mark.parametrize("name", report.TIMING_SECTIONS)
def test_missing_section_fails(tmp_path, name):
    text = TIMING.replace(section_text(TIMING, name), "")
    done = run(tmp_path, fast=text)
    assert done.returncode == 1
    assert done.stdout == ""
    assert name in done.stderr


@pytest.mark.parametrize("name", ["slow", "fast", "route.log", "drc.rpt"])
def test_missing_file_fails(tmp_path, name):
    done = run(tmp_path, leave_out=name)
    assert done.returncode == 1
    assert done.stdout == ""


def test_garbled_slack_line_fails(tmp_path):
    done = run(tmp_path, slow=TIMING.replace("4.2600   slack (MET)", "4.26OO   slack (MET)"))
    assert done.returncode == 1
    assert done.stdout == ""


def test_slack_sign_against_verdict_fails():
    with pytest.raises(report.ReportError):
        report.corner_figures(TIMING.replace("0.2800   slack (MET)", "-0.2800   slack (MET)"), "slow")


def test_garbled_drc_line_fails(tmp_path):
    done = run(tmp_path, drc=DRC.replace("violation type: Short", "violation tpye: Short"))
    assert done.returncode == 1
    assert done.stdout == ""


def test_drc_report_and_log_disagree_fails():
    with pytest.raises(report.ReportError):
        report.route_violations(ROUTE_LOG, DRC + DRC)


def test_no_violation_count_in_log_fails():
    with pytest.raises(report.ReportError):
        report.route_violations(ROUTE_LOG.replace("[INFO DRT-0199]", "[INFO DRT-0198]"), DRC)


def test_check_setup_finding_fails():
    text = TIMING.replace("check_setup done", "There are 3 unclocked register/latch pins.\ncheck_setup done")
    with pytest.raises(report.ReportError):
        report.corner_figures(text, "slow")


def test_check_setup_cut_short_fails():
    with pytest.raises(report.ReportError):
        report.corner_figures(TIMING.replace("check_setup done\n", ""), "slow")


def test_warning_anywhere_fails():
    text = "[WARNING STA-0366] set_false_path: cnt[1] not found.\n" + TIMING
    with pytest.raises(report.ReportError):
        report.corner_figures(text, "slow")


def test_derate_on_another_path_fails():
    text = TIMING.replace(section_text(TIMING, "early_underated"),
                          section_text(TIMING, "early_underated").replace("sync1$_DFF_PN0_ (rising", "sync0 (rising"))
    with pytest.raises(report.ReportError):
        report.corner_figures(text, "slow")


def test_derate_path_without_arrival_fails():
    body = section_text(TIMING, "late_derated")
    with pytest.raises(report.ReportError):
        report.corner_figures(TIMING.replace(body, body.replace("42.100000   data arrival time", "42.100000")), "slow")


def test_empty_section_fails():
    with pytest.raises(report.ReportError):
        report.corner_figures(TIMING.replace(section_text(TIMING, "hold"), "==== hold\n"), "slow")
