"""tools/margin_table.py reads each row's status from report.json and the post-amplifier's records from
the ac runs' post.log.

tests/cases/margins holds the report.json and spec/values.csv of a whole run of
signoff/akela_rx_margin.toml with that run's configuration, and the two record lines that the table reads from each corner's post.log:
bw_high missed at ss_cold_lg_m10 (1.314 GHz), every other row met."""
import subprocess
import sys

import pytest

from case_helpers import ROOT, TOOLS, copy_case, edit_report, table_rows

CASE = ROOT / "tests" / "cases" / "margins"
CONFIG = CASE / "akela_rx_margin.toml"  # the configuration of that run
SCRIPT = str(TOOLS / "margin_table.py")


def run(folder, tmp_path):
    out = tmp_path / "margins.md"
    done = subprocess.run([sys.executable, SCRIPT, str(folder), "a test run", str(out), str(CONFIG)],
                          capture_output=True, text=True)
    return done, (out.read_text() if out.exists() else "")


def test_known_run(tmp_path):
    done, text = run(CASE, tmp_path)
    assert done.returncode == 0, done.stderr
    rows = table_rows(text, "corner")
    assert rows["ss_cold_lg_m10"][4] == "1.314 x"
    assert rows["ss_cold_lg_p10"][4] == "1.804"
    assert rows["ss_cold_bcs"][2] == "67.2"
    assert rows["ss_cold_bcs"][8:10] == ["10.58", "3.24"]
    assert rows["status"][2:8] == ["met", "met", "missed", "met", "met", "met"]
    assert rows["ss_hot_lg_m10"][1] == "ss, 1.08 V, 100 C, wcs, L_G x 0.9"
    assert "- bw_high, missed: 1.314 GHz" in text


@pytest.mark.parametrize("check_status", ["fail", "open"])
def test_pending_row_reads_open(tmp_path, check_status):
    """A pending miss reads 'open', whether signoff ended the spec check 'fail' or, with only pending
    misses, 'open'."""
    folder = copy_case("margins", tmp_path)

    def change(report):
        report["checks"]["spec"]["status"] = check_status
        for item in report["checks"]["spec"]["items"]:
            if item["name"] == "bw_high":
                item["pending"] = "a reason"
    edit_report(folder, change)
    done, text = run(folder, tmp_path)
    assert done.returncode == 0, done.stderr
    assert table_rows(text, "corner")["status"][4] == "open"
    assert "(pending: a reason)" in text


def test_missing_report_fails(tmp_path):
    folder = copy_case("margins", tmp_path)
    (folder / "report.json").unlink()
    done, text = run(folder, tmp_path)
    assert done.returncode != 0 and "report.json" in done.stderr and text == ""


def test_row_missing_from_report_fails(tmp_path):
    folder = copy_case("margins", tmp_path)

    def change(report):
        report["checks"]["spec"]["items"] = [i for i in report["checks"]["spec"]["items"] if i["name"] != "peak_low"]
    edit_report(folder, change)
    done, _ = run(folder, tmp_path)
    assert done.returncode != 0 and "peak_low" in done.stderr


def test_garbled_record_fails(tmp_path):
    folder = copy_case("margins", tmp_path)
    log = folder / "spec" / "ac" / "ff_hot_1v08" / "post.log"
    log.write_text(log.read_text().replace("record: postamp_high_db 10.81", "record: postamp_high_db ten"))
    done, _ = run(folder, tmp_path)
    assert done.returncode != 0 and "not a number" in done.stderr


def test_missing_record_fails(tmp_path):
    folder = copy_case("margins", tmp_path)
    log = folder / "spec" / "ac" / "sf_cold_1v08" / "post.log"
    log.write_text("\n".join(l for l in log.read_text().splitlines() if "tail2_high_ma" not in l) + "\n")
    done, _ = run(folder, tmp_path)
    assert done.returncode != 0 and "no record tail2_high_ma" in done.stderr
