"""Known answers of tools/wake_window.py, on the report and run folders in tests/cases/wake_window."""
import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import wake_window  # noqa: E402

SCRIPT = os.path.join(ROOT, "tools", "wake_window.py")
CASE = os.path.join(ROOT, "tests", "cases", "wake_window")


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "wake_window"
    shutil.copytree(CASE, folder)
    return folder


def script(case, out=None):
    out = out or case.parent / "wake_window.md"
    done = subprocess.run([sys.executable, SCRIPT, str(out), str(case / "report.json"), str(case / "run.log")],
                          capture_output=True, text=True)
    return done, out


def edit_report(case, change):
    path = case / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def test_known_table(case):
    done, out = script(case)
    assert done.returncode == 0, done.stderr
    rows = [line for line in out.read_text().splitlines() if line.startswith("| 4 ") or line.startswith("| 6 ")]
    assert rows == [
        "| 4 | ss_cold | 66.2 | -12.50 | -13.25 | 231.5 | missed |",
        "| 4 | tt | 65.9 | -17.72 | -17.88 | none | error |",
        "| 6 | ss_cold | 86.2 | 4.93 | 6.41 | 82.7 | met |",
        "| 6 | tt | 85.9 | -5.40 | -5.65 | 75.4 | met |",
    ]
    text = out.read_text()
    assert "fast_cycles = 6." in text
    assert "- wakeup_fc4_tt: 1 of 1 runs gave no value: at tt fast_cycles=4" in text
    assert "verdict was FAIL (exit 1)" in text
    assert "--out build/wake_window" in text


def test_missed_row_without_records(case):
    (case / "spec" / "wake" / "tt_fast_cycles_4" / "post.log").unlink()
    done, out = script(case)
    assert done.returncode == 0, done.stderr
    assert "| 4 | tt |  |  |  | none | error |" in out.read_text()


def points(verdicts):
    return {key: (verdict, 1.0) for key, verdict in verdicts.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_shortest_met_needs_every_corner_in_both_orders(order):
    verdicts = [((4, "tt"), "met"), ((4, "ss_cold"), "missed"), ((6, "tt"), "missed"), ((6, "ss_cold"), "met"),
                ((8, "tt"), "met"), ((8, "ss_cold"), "met"), ((10, "tt"), "met"), ((10, "ss_cold"), "met")]
    assert wake_window.shortest_met(points(dict(verdicts[::order]))) == 8


def test_shortest_met_none():
    assert wake_window.shortest_met(points({(4, "tt"): "met", (4, "ss_cold"): "missed"})) is None


def test_passed_row_without_records_fails(case):
    (case / "spec" / "wake" / "tt_fast_cycles_6" / "post.log").unlink()
    done, out = script(case)
    assert done.returncode == 1 and "no record" in done.stderr and not out.exists()


def test_garbled_record_fails(case):
    log = case / "spec" / "wake" / "ss_cold_fast_cycles_6" / "post.log"
    log.write_text(log.read_text().replace("4.931", "4.9.31"))
    done, out = script(case)
    assert done.returncode == 1 and "not a number" in done.stderr and not out.exists()


def test_missing_report_fails(case):
    (case / "report.json").unlink()
    done, out = script(case)
    assert done.returncode == 1 and "no such file" in done.stderr and not out.exists()


def test_garbled_report_fails(case):
    (case / "report.json").write_text('{"verdict": "FAIL", "checks": {')
    done, out = script(case)
    assert done.returncode == 1 and "not a report" in done.stderr and not out.exists()


def test_report_without_spec_fails(case):
    edit_report(case, lambda report: report["checks"].pop("spec"))
    done, _ = script(case)
    assert done.returncode == 1 and "spec section" in done.stderr


def test_unknown_status_fails(case):
    edit_report(case, lambda report: report["checks"]["spec"]["items"][2].update(status="skipped"))
    done, _ = script(case)
    assert done.returncode == 1 and "wakeup_fc6_tt has status 'skipped'" in done.stderr


def test_verdict_is_the_report_s(case):
    # a verdict is copied, never worked out here: a met row over 200 ns stays met
    edit_report(case, lambda report: report["checks"]["spec"]["items"][1].update(status="pass"))
    done, out = script(case)
    assert done.returncode == 0, done.stderr
    assert "| 4 | ss_cold | 66.2 | -12.50 | -13.25 | 231.5 | met |" in out.read_text()


def test_passed_row_without_figure_fails(case):
    edit_report(case, lambda report: report["checks"]["spec"]["figures"].pop("spec.wakeup_fc6_tt"))
    done, _ = script(case)
    assert done.returncode == 1 and "passed with no figure" in done.stderr


def test_missing_log_fails(case):
    (case / "run.log").unlink()
    done, _ = script(case)
    assert done.returncode == 1 and "run.log" in done.stderr
