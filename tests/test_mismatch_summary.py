"""Known answers of tools/mismatch_summary.py, on the report and run folders in tests/cases/mismatch."""
import json
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import mismatch_summary as summary  # noqa: E402

SCRIPT = os.path.join(ROOT, "tools", "mismatch_summary.py")
CASE = os.path.join(ROOT, "tests", "cases", "mismatch")


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "mismatch"
    shutil.copytree(CASE, folder)
    return folder


def script(case):
    out = case.parent / "mismatch.md"
    done = subprocess.run([sys.executable, SCRIPT, str(out), str(case / "report.json"), str(case / "run.log")],
                          capture_output=True, text=True)
    return done, out


def edit_report(case, change):
    path = case / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def test_spread_known_answer():
    mean, sigma, worst = summary.spread([1.0, 2.0, 3.0, 4.0], summary.latest)
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944)
    assert worst == 4.0


def test_spread_needs_two():
    with pytest.raises(summary.SummaryError):
        summary.spread([3.0], summary.latest)


@pytest.mark.parametrize("values", [[90.0, 130.0, 110.0], [130.0, 110.0, 90.0], [110.0, 90.0, 130.0]])
def test_latest_in_any_order(values):
    assert summary.latest(values) == 130.0


@pytest.mark.parametrize("values", [[-5.0, 3.0], [3.0, -5.0]])
def test_largest_magnitude_in_both_orders(values):
    assert summary.largest_magnitude(values) == -5.0


def test_known_table(case):
    # the nominal runs (spec/wake/tt, spec/wake/ss_cold) are no samples and are left out
    done, out = script(case)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    rows = [line for line in text.splitlines() if line.startswith("| tt ") or line.startswith("| ss_cold ")]
    assert rows == [
        "| tt | 3 | 0 | 110.0 | 10.0 | 120.0 | -5.00 | -0.33 | 3.21 | -4.00 | met |",
        "| ss_cold | 3 | 1 | 155.0 | 77.8 | 210.0 | -2.50 | 1.50 | 0.71 | 2.00 | error |",
    ]
    assert "- ss_cold sample 2" in text
    assert "verdict was FAIL (exit 1)" in text


def test_verdict_is_the_report_s(case):
    # a verdict is copied, never worked out here: a missed row under 200 ns stays missed
    edit_report(case, lambda report: report["checks"]["spec"]["items"][0].update(status="fail"))
    done, out = script(case)
    assert done.returncode == 0, done.stderr
    assert "| 120.0 | -5.00 | -0.33 | 3.21 | -4.00 | missed |" in out.read_text()


def test_missing_report_fails(case):
    (case / "report.json").unlink()
    done, out = script(case)
    assert done.returncode == 1 and "no such file" in done.stderr and not out.exists()


def test_garbled_report_fails(case):
    (case / "report.json").write_text("{not json")
    done, out = script(case)
    assert done.returncode == 1 and "not a report" in done.stderr and not out.exists()


def test_unknown_status_fails(case):
    edit_report(case, lambda report: report["checks"]["spec"]["items"][0].update(status="skipped"))
    done, _ = script(case)
    assert done.returncode == 1 and "has status 'skipped'" in done.stderr


def test_garbled_figure_fails(case):
    log = case / "spec" / "wake" / "tt_sample_2" / "post.log"
    log.write_text(log.read_text().replace("wakeup_ns = 120.000", "wakeup_ns = 1.2.3"))
    done, out = script(case)
    assert done.returncode == 1 and "not a number" in done.stderr and not out.exists()


def test_missing_record_fails(case):
    log = case / "spec" / "wake" / "tt_sample_1" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "residual_offset_mv" not in line))
    done, _ = script(case)
    assert done.returncode == 1 and "no record residual_offset_mv" in done.stderr


def test_missing_samples_fail(case):
    shutil.rmtree(case / "spec" / "wake")
    done, _ = script(case)
    assert done.returncode == 1 and "no wake runs" in done.stderr


def test_missing_log_fails(case):
    (case / "run.log").unlink()
    done, _ = script(case)
    assert done.returncode == 1 and "run.log" in done.stderr
