"""Known answers of tools/mismatch_summary.py, on the report and run folders in tests/cases/mismatch."""
import shutil

import pytest

from case_helpers import copy_case, edit_report, run_record
import mismatch_summary as summary  # tools/ is on the path from case_helpers


@pytest.fixture
def case(tmp_path):
    return copy_case("mismatch", tmp_path)


def script(case):
    return run_record("mismatch_summary.py", case, case.parent / "mismatch.md")


def test_spread_known_answer():
    mean, sigma, worst = summary.spread([1.0, 2.0, 3.0, 4.0], summary.latest)
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944)
    assert worst == 4.0


def test_spread_needs_two():
    with pytest.raises(summary.RecordError):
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


def garble_figure(case):
    log = case / "spec" / "wake" / "tt_sample_2" / "post.log"
    log.write_text(log.read_text().replace("wakeup_ns = 120.000", "wakeup_ns = 1.2.3"))


def drop_record(case):
    log = case / "spec" / "wake" / "tt_sample_1" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "residual_offset_mv" not in line))


def drop_samples(case):
    shutil.rmtree(case / "spec" / "wake")


@pytest.mark.parametrize("spoil, words", [(garble_figure, "not a number"), (drop_samples, "no wake runs"),
                                          (drop_record, "no record residual_offset_mv")])
def test_spoiled_run_fails(case, spoil, words):
    spoil(case)
    done, out = script(case)
    assert done.returncode == 1 and words in done.stderr and not out.exists()
