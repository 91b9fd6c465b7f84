import json
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ROOT / "tools"
sys.path.insert(0, str(TOOLS))


def copy_case(name, tmp_path):
    """A copy of tests/cases/NAME under tmp_path, free to spoil."""
    folder = tmp_path / name
    shutil.copytree(ROOT / "tests" / "cases" / name, folder)
    return folder


def run_record(script, case, out):
    """`python3 tools/SCRIPT OUT report.json run.log` on a case folder: the finished process and OUT."""
    done = subprocess.run([sys.executable, str(TOOLS / script), str(out), str(case / "report.json"),
                           str(case / "run.log")], capture_output=True, text=True)
    return done, out


def edit_report(case, change):
    path = case / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def table_rows(text, header):
    """{first cell: cells} of the table lines in TEXT, less the header line whose first cell is HEADER."""
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] != header:
            rows[cells[0]] = cells
    return rows
