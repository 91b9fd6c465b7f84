"""tools/wells_record.py: the wells' table and the rows' figures and verdicts from a run's report."""
import json
import subprocess
import sys

from case_helpers import TOOLS

SCRIPT = str(TOOLS / "wells_record.py")
WELLS = ["well nd: area = 105.5 um2, perimeter = 45.7 um", "well nl: area = 66.2 um2, perimeter = 33.5 um"]


def make_run(tmp_path, bw_status="pass", wells=WELLS):
    items = [{"name": "bw_high", "status": bw_status, "text": "bw_high at ss_cold"},
             {"name": "peak_high", "status": "pass", "text": "peak_high"},
             {"name": "bw_low", "status": "pass", "text": "bw_low"}]
    figures = {"spec.bw_high": {"value": 1.874}, "spec.peak_high": {"value": 0.01}, "spec.bw_low": {"value": 1.95}}
    report = {"verdict": "PASS" if bw_status == "pass" else "FAIL",
              "checks": {"spec": {"items": items, "figures": figures}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    log = ["command: signoff run signoff/wells/akela_rx_wells.toml --only spec    # on commit abc1234"] + wells
    log += ["exit: 0" if bw_status == "pass" else "exit: 1"]
    (tmp_path / "wells.log").write_text("\n".join(log) + "\n")
    out = tmp_path / "wells.md"
    done = subprocess.run([sys.executable, SCRIPT, str(out), str(tmp_path / "report.json"), str(tmp_path / "wells.log")],
                          capture_output=True, text=True)
    return done, (out.read_text() if out.exists() else "")


def test_known_run(tmp_path):
    done, text = make_run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "| nd | 105.5 | 45.7 |" in text
    assert "| bw_high | 1.874 | GHz | met |" in text
    assert "on commit abc1234" in text


def test_missed_row_is_written_as_missed(tmp_path):
    done, text = make_run(tmp_path, bw_status="fail")
    assert done.returncode == 0, done.stderr
    assert "| bw_high | 1.874 | GHz | missed |" in text


def test_log_without_wells_fails(tmp_path):
    done, text = make_run(tmp_path, wells=[])
    assert done.returncode != 0
    assert text == ""


def test_garbled_well_line_fails(tmp_path):
    done, _ = make_run(tmp_path, wells=["well nd: area = 105.5 um2"])
    assert done.returncode != 0
