"""tools/spec_report.py on the report of tests/cases/wake_window, whole and spoiled, and the two record scripts
that use it on spoiled copies of their cases."""
import re

import pytest

from case_helpers import copy_case, edit_report, run_record
import spec_report  # tools/ is on the path from case_helpers

ROW = re.compile(r"wakeup_fc(?P<cycles>\d+)_(?P<corner>\w+)")


@pytest.fixture
def case(tmp_path):
    return copy_case("wake_window", tmp_path)


def read(case, row=ROW):
    return spec_report.read_rows(case / "report.json", row, "wakeup_fcN_CORNER")


def test_number_known_answer():
    assert spec_report.number("-12.5", "here") == -12.5
    assert spec_report.number(82.68, "here") == 82.68


@pytest.mark.parametrize("text, words", [("4.9.31", "not a number"), (None, "not a number"), ("", "not a number"),
                                         ("nan", "not finite"), ("-inf", "not finite")])
def test_number_refuses(text, words):
    with pytest.raises(spec_report.RecordError, match=f"here: .*{words}"):
        spec_report.number(text, "here")


def test_rows_known_answer(case):
    rows, verdict = read(case)
    assert verdict == "FAIL"
    got = {match[0]: (verdict_row, figure) for match, verdict_row, figure, _ in rows}
    assert got == {"wakeup_fc4_tt": ("error", None), "wakeup_fc4_ss_cold": ("missed", 231.5),
                   "wakeup_fc6_tt": ("met", 75.4), "wakeup_fc6_ss_cold": ("met", 82.68)}
    assert rows[0][3].startswith("1 of 1 runs gave no value")
    assert rows[1][0]["corner"] == "ss_cold" and rows[1][0]["cycles"] == "4"


def test_rows_of_another_name_are_left_out(case):
    rows, _ = read(case, re.compile(r"wakeup_fc6_(?P<corner>\w+)"))
    assert [match[0] for match, _, _, _ in rows] == ["wakeup_fc6_tt", "wakeup_fc6_ss_cold"]


def test_missing_report_fails(case):
    (case / "report.json").unlink()
    with pytest.raises(spec_report.RecordError, match="no such file"):
        read(case)


@pytest.mark.parametrize("text", ['{"verdict": "FAIL", "checks": {', "[1, 2]", '{"checks": {"spec": {"items": []}}}',
                                  '{"verdict": "PASS", "checks": {}}', '{"verdict": "PASS", "checks": {"spec": 3}}'])
def test_garbled_or_incomplete_report_fails(case, text):
    (case / "report.json").write_text(text)
    with pytest.raises(spec_report.RecordError, match="not a report with a spec section"):
        read(case)


@pytest.mark.parametrize("status", ["skipped", None, "PASS"])
def test_unknown_status_fails(case, status):
    edit_report(case, lambda report: report["checks"]["spec"]["items"][3].update(status=status))
    with pytest.raises(spec_report.RecordError, match=f"wakeup_fc6_ss_cold has status {status!r}"):
        read(case)


def test_passed_row_without_figure_fails(case):
    edit_report(case, lambda report: report["checks"]["spec"].pop("figures"))
    with pytest.raises(spec_report.RecordError, match="wakeup_fc6_tt passed with no figure"):
        read(case)


def test_garbled_figure_fails(case):
    edit_report(case, lambda report: report["checks"]["spec"]["figures"]["spec.wakeup_fc4_ss_cold"].update(value="x"))
    with pytest.raises(spec_report.RecordError, match="row wakeup_fc4_ss_cold: 'x' is not a number"):
        read(case)


def test_no_rows_fails(case):
    with pytest.raises(spec_report.RecordError, match="no rows wakeup_fcN_CORNER"):
        read(case, re.compile(r"wakeup_mismatch_(?P<corner>\w+)"))


def test_command_and_raisedknown_answer(case):
    command, status = spec_report.command_and_exit(case / "run.log")
    assert command.startswith("signoff run signoff/wake_window/") and command.endswith("--out build/wake_window")
    assert status == "1"


@pytest.mark.parametrize("text", ["", "\n", "signoff 1.6c\nexit: 1\n", "command: signoff run x\nSIGNOFF FAIL\n"])
def test_garbled_log_fails(case, text):
    (case / "run.log").write_text(text)
    with pytest.raises(spec_report.RecordError, match="the first line is not the command"):
        spec_report.command_and_exit(case / "run.log")


def test_missing_log_fails(case):
    (case / "run.log").unlink()
    with pytest.raises(spec_report.RecordError, match="run.log: no such file"):
        spec_report.command_and_exit(case / "run.log")


def test_read_run_known_answer(case):
    rows, verdict, run, runs = spec_report.read_run(case / "report.json", case / "run.log", ROW, "x", "wake")
    assert len(rows) == 4 and verdict == "FAIL" and run[1] == "1" and runs == case / "spec" / "wake"


def test_read_run_names_the_report_first(case):
    (case / "report.json").write_text("{not json")
    (case / "run.log").unlink()
    with pytest.raises(spec_report.RecordError, match="report.json: not a report"):
        spec_report.read_run(case / "report.json", case / "run.log", ROW, "x", "wake")


def test_commands_known_answer():
    lines = spec_report.commands("wake_window.py", "wake-window", "FAIL", ("signoff run c.toml", "1"),
                                 ("out.md", "build/report.json", "build/run.log"))
    assert lines[0] == "## Commands"
    assert "tools/wake_window.py (`make wake-window`)" in lines[2] and "was FAIL (exit 1)." in lines[2]
    assert lines[-3:] == ["    signoff run c.toml",
                          "    python3 tools/wake_window.py out.md build/report.json build/run.log", ""]


def test_main_writes_the_text(tmp_path):
    out = tmp_path / "out.md"
    assert spec_report.main(["x.py", str(out), "r", "l"], "usage", lambda *arguments: " ".join(arguments)) == 0
    assert out.read_text() == f"{out} r l"


def test_main_error_writes_nothing(tmp_path, capsys):
    def spoiled(*arguments):
        raise spec_report.RecordError("a reason")
    out = tmp_path / "out.md"
    assert spec_report.main(["tools/x.py", str(out), "r", "l"], "usage", spoiled) == 1
    assert capsys.readouterr().err == "x.py: a reason\n" and not out.exists()


def test_main_other_error_is_not_caught(tmp_path):
    def crashed(*arguments):
        raise KeyError("a")
    with pytest.raises(KeyError):
        spec_report.main(["x.py", str(tmp_path / "out.md"), "r", "l"], "usage", crashed)


@pytest.mark.parametrize("argv", [["x.py"], ["x.py", "a", "b"], ["x.py", "a", "b", "c", "d"]])
def test_main_usage(argv):
    with pytest.raises(SystemExit) as raised:
        spec_report.main(argv, "usage", lambda *arguments: "")
    assert raised.value.code == "usage"


# BOTH RECORD SCRIPTS

# a verdict is copied, never worked out here
@pytest.mark.parametrize("script, name, index, status, row", [
    # a met row over 200 ns stays met
    ("wake_window.py", "wake_window", 1, "pass", "| 4 | ss_cold | 66.2 | -12.50 | -13.25 | 231.5 | met |"),
    # a missed row under 200 ns stays missed
    ("mismatch_summary.py", "mismatch", 0, "fail", "| 120.0 | -5.00 | -0.33 | 3.21 | -4.00 | missed |")])
def test_verdict_is_the_report_s(tmp_path, script, name, index, status, row):
    case = copy_case(name, tmp_path)
    edit_report(case, lambda report: report["checks"]["spec"]["items"][index].update(status=status))
    done, out = run_record(script, case, tmp_path / "out.md")
    assert done.returncode == 0, done.stderr
    assert row in out.read_text()


def no_report(case):
    (case / "report.json").unlink()


def cut_report(case):
    (case / "report.json").write_text('{"verdict": "FAIL", "checks": {')


def garble_report(case):
    (case / "report.json").write_text("{not json")


def drop_spec(case):
    edit_report(case, lambda report: report["checks"].pop("spec"))


def skip_first_row(case):
    edit_report(case, lambda report: report["checks"]["spec"]["items"][0].update(status="skipped"))


def no_log(case):
    (case / "run.log").unlink()


@pytest.mark.parametrize("spoil, words", [(no_report, "no such file"), (cut_report, "not a report"),
                                          (garble_report, "not a report"), (drop_spec, "spec section"),
                                          (skip_first_row, "has status 'skipped'"), (no_log, "run.log")])
@pytest.mark.parametrize("script, name", [("wake_window.py", "wake_window"), ("mismatch_summary.py", "mismatch")])
def test_script_fails_and_writes_nothing(tmp_path, script, name, spoil, words):
    case = copy_case(name, tmp_path)
    spoil(case)
    done, out = run_record(script, case, tmp_path / "out.md")
    assert done.returncode == 1 and words in done.stderr and not out.exists()
