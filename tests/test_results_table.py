"""tools/results_table.py and tools/datasheet_tables.py read each row's status from report.json.

tests/cases/results holds the report.json and spec/values.csv of a `signoff run --only spec` of the TIA
core's core_ac bench with seven rows, renamed after rows of the specification (the limits and figures in
the report's words are that run's): gain_high missed at three corners (worst ss_cold), bw_low missed at tt
and pending, noise_high met, power_high at tt only and missed, wakeup_mismatch with three samples,
bw_high_stretch a missed stretch row and eye_stretch a met one."""
import subprocess
import sys
import tomllib

import pytest

from case_helpers import ROOT, TOOLS, copy_case, edit_report, table_rows

CASE = ROOT / "tests" / "cases" / "results"
RESULTS = str(TOOLS / "results_table.py")
DATASHEET = str(TOOLS / "datasheet_tables.py")


def run(script, folder, *more):
    return subprocess.run([sys.executable, script, str(folder), "a test run", *more], capture_output=True, text=True)


def rows(stdout):
    return table_rows(stdout, "row")


def item(report, name):
    return next(i for i in report["checks"]["spec"]["items"] if i["name"] == name)


def test_statuses_and_marks():
    done = run(RESULTS, CASE)
    assert done.returncode == 0, done.stderr
    got = rows(done.stdout)
    # columns: row unit from core tt ss_cold ss_hot ff_cold status
    assert got["gain_high"][4:9] == ["0.55848", "-0.2772 x", "0.28974", "0.02637", "missed"]
    assert got["bw_low"][4] == "0.55848 x" and got["bw_low"][8] == "open"
    assert got["noise_high"][4:9] == ["0.55848", "-0.2772", "0.28974", "0.02637", "met"]
    assert got["power_high"][4:9] == ["0.55848 x", "", "", "", "missed"]
    assert got["wakeup_mismatch"][4].endswith("(worst of 3)") and got["wakeup_mismatch"][8] == "met"
    assert got["bw_high_stretch"][5] == "-0.2772 x" and got["bw_high_stretch"][8] == "stretch, missed"
    assert "x" not in " ".join(got["eye_stretch"][4:8]) and got["eye_stretch"][8] == "stretch, met"
    assert "- gain_high, missed: -0.2772 dB (at least 0.3) at ss_cold;" in done.stdout
    assert "(pending: missed at tt, mended in the next step)" in done.stdout


def test_report_decides_not_the_limit(tmp_path):
    """gain_high's figures lie far below its limit of 66 dBOhm: the report's word stands."""
    folder = copy_case("results", tmp_path)

    def change(report):
        item(report, "gain_high")["status"] = "pass"
        noise = item(report, "noise_high")
        noise["status"] = "fail"
        noise["text"] = "0.02637 dB (at most 0) at ff_cold; 4 values from -0.2772 to 0.55848, 3 outside"
    edit_report(folder, change)
    done = run(RESULTS, folder)
    assert done.returncode == 0, done.stderr
    got = rows(done.stdout)
    assert got["gain_high"][4:9] == ["0.55848", "-0.2772", "0.28974", "0.02637", "met"]
    assert got["noise_high"][4:9] == ["0.55848", "-0.2772", "0.28974", "0.02637 x", "missed"]


def test_stretch_note_with_netlist_words(tmp_path):
    """A whole run writes 'stretch row NAME, missed on the schematic: ...'; the netlist's words are not
    part of the status."""
    folder = copy_case("results", tmp_path)

    def change(report):
        notes = report["checks"]["spec"]["notes"]
        report["checks"]["spec"]["notes"] = [n.replace(", missed:", ", missed on the schematic:")
                                             .replace(", met:", ", met on the schematic:") for n in notes]
    edit_report(folder, change)
    done = run(RESULTS, folder)
    assert done.returncode == 0, done.stderr
    got = rows(done.stdout)
    assert got["bw_high_stretch"][5] == "-0.2772 x" and got["bw_high_stretch"][8] == "stretch, missed"
    assert got["eye_stretch"][8] == "stretch, met"


def test_not_measured_row_has_no_corner(tmp_path):
    folder = copy_case("results", tmp_path)

    def change(report):
        item(report, "noise_high").update(status="fail", text="not measured: 1 of 4 runs gave no value: at tt")
    edit_report(folder, change)
    done = run(RESULTS, folder)
    assert done.returncode == 0, done.stderr
    assert rows(done.stdout)["noise_high"][4:9] == ["0.55848", "-0.2772", "0.28974", "0.02637", "missed"]
    assert "- noise_high, missed: not measured" in done.stdout


def garble_text(folder):
    (folder / "report.json").write_text('{"checks": {"spec": ')


def drop_spec(folder):
    edit_report(folder, lambda report: report["checks"].pop("spec"))


def spec_not_run(folder):
    edit_report(folder, lambda report: report["checks"]["spec"].update(status="n/a"))


def odd_status(folder):
    edit_report(folder, lambda report: item(report, "noise_high").update(status="maybe"))


def lose_row(folder):
    edit_report(folder, lambda report: report["checks"]["spec"]["items"].remove(item(report, "noise_high")))


def no_report(folder):
    (folder / "report.json").unlink()


def no_values(folder):
    (folder / "spec" / "values.csv").unlink()


@pytest.mark.parametrize("spoil", [no_report, garble_text, drop_spec, spec_not_run, odd_status, lose_row, no_values])
@pytest.mark.parametrize("script", [RESULTS, DATASHEET])
def test_bad_report_fails(tmp_path, spoil, script):
    folder = copy_case("results", tmp_path)
    spoil(folder)
    done = run(script, folder)
    assert done.returncode != 0
    assert "|" not in done.stdout


def test_readme_block(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("top\n<!-- results -->\nstale table\n<!-- /results -->\nbottom\n")
    done = run(RESULTS, CASE, str(readme))
    assert done.returncode == 0, done.stderr
    text = readme.read_text()
    assert text.startswith("top\n<!-- results -->\nFigures of a test run.") and text.endswith("<!-- /results -->\nbottom\n")
    assert "stale table" not in text


def every_row(folder):
    """The case with a met item for each locked row that it lacks."""
    with open(ROOT / "signoff" / "akela_rx.limits.toml", "rb") as fh:
        names = [r["name"] for r in tomllib.load(fh)["spec"]]

    def change(report):
        have = {i["name"] for i in report["checks"]["spec"]["items"]}
        have |= {"bw_high_stretch", "eye_stretch"}
        for name in names:
            if name not in have:
                report["checks"]["spec"]["items"].append({"name": name, "status": "pass", "text": "held"})
    edit_report(folder, change)


def test_datasheet_needs_every_row():
    done = run(DATASHEET, CASE)
    assert done.returncode != 0 and "no status in the report" in done.stderr


def test_datasheet_marks(tmp_path):
    folder = copy_case("results", tmp_path)
    every_row(folder)
    done = run(DATASHEET, folder)
    assert done.returncode == 0, done.stderr
    got = rows(done.stdout)
    # columns: row limit unit from tt ss_cold ss_hot ff_cold status
    assert got["gain_high"][4:9] == ["0.55848", "-0.2772 x", "0.28974", "0.02637", "missed"]
    assert got["bw_low"][4] == "0.55848 x" and got["bw_low"][8] == "open"
    assert got["noise_high"][8] == "met" and "x" not in " ".join(got["noise_high"][4:8])
    assert got["seq_bench"][4:9] == ["", "", "", "", "met"]
