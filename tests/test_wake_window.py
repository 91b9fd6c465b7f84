"""Known answers of tools/wake_window.py, on the report and run folders in tests/cases/wake_window."""
import pytest

from case_helpers import copy_case, edit_report, run_record
import wake_window  # tools/ is on the path from case_helpers


@pytest.fixture
def case(tmp_path):
    return copy_case("wake_window", tmp_path)


def script(case):
    return run_record("wake_window.py", case, case.parent / "wake_window.md")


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


def drop_passed_records(case):
    (case / "spec" / "wake" / "tt_fast_cycles_6" / "post.log").unlink()


def garble_record(case):
    log = case / "spec" / "wake" / "ss_cold_fast_cycles_6" / "post.log"
    log.write_text(log.read_text().replace("4.931", "4.9.31"))


def skip_row(case):
    edit_report(case, lambda report: report["checks"]["spec"]["items"][2].update(status="skipped"))


def drop_passed_figure(case):
    edit_report(case, lambda report: report["checks"]["spec"]["figures"].pop("spec.wakeup_fc6_tt"))


@pytest.mark.parametrize("spoil, words", [(drop_passed_records, "no record"), (garble_record, "not a number"),
                                          (skip_row, "wakeup_fc6_tt has status 'skipped'"),
                                          (drop_passed_figure, "passed with no figure")])
def test_spoiled_run_fails(case, spoil, words):
    spoil(case)
    done, out = script(case)
    assert done.returncode == 1 and words in done.stderr and not out.exists()
