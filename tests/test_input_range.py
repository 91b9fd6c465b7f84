"""Known answers of tools/input_range.py, on the runs in tests/cases/input_range."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "input_range"
SCRIPT = ROOT / "tools" / "input_range.py"
sys.path.insert(0, str(ROOT / "tools"))
import input_range  # noqa: E402

RUNS = ["40u_20u", "20u_10u", "10u_5u", "5u_2.5u", "2.5u_1.25u", "1.25u_0.625u", "80u_40u", "160u_80u",
        "320u_160u", "40u_40u", "40u_80u", "40u_160u", "40u_320u", "40u_640u"]


def logs(base=CASES):
    return [base / f"{run}.log" for run in RUNS]


def noise(base=CASES):
    return [base / "noise" / "tt.log", base / "noise" / "ss_cold.log"]


def script(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def copy(tmp_path):
    shutil.copytree(CASES, tmp_path / "cases")
    return tmp_path / "cases"


def read_all(base=CASES):
    return [input_range.read_run(path) for path in logs(base)]


def test_config_rows():
    corners, rows = input_range.config_rows()
    assert corners == ["tt", "ss_cold"]
    assert rows == {"func_high_tt": ("high", "tt"), "func_high_ss_cold": ("high", "ss_cold"),
                    "func_low_tt": ("low", "tt"), "func_low_ss_cold": ("low", "ss_cold")}


def test_reads_a_run():
    run = input_range.read_run(CASES / "5u_2.5u.log")
    assert (run["oma"], run["average"], run["seconds"], run["exit"]) == (5.0, 2.5, 621, 1)
    assert run["core"] == "extracted" and run["settings"] == "20p, reltol 1e-3"
    assert run["results"][("high", "tt")] == {"status": "received", "errors": 0, "text": "",
                                              "centre": 0.38, "height": 46.0}
    assert run["results"][("low", "tt")]["status"] == "missed" and run["results"][("low", "tt")]["errors"] == 9
    missed = run["results"][("high", "ss_cold")]
    assert missed["status"] == "missed" and missed["errors"] is None
    assert missed["text"] == "only 3 rising and 2 falling mid-level crossings in the preamble"


def test_failed_sim_is_not_received():
    run = input_range.read_run(CASES / "320u_160u.log")
    for result in run["results"].values():
        assert result["status"] == "missed" and result["errors"] is None
        assert "Timestep too small" in result["text"]
    assert input_range.go_on(CASES / "320u_160u.log") == (False, "no range received at any corner at 320 uA on 160 uA")


def test_status_comes_from_the_report_not_the_figure(tmp_path):
    # the record reads signoff's status: a row that passed with a figure of 3 stays received
    base = copy(tmp_path)
    path = base / "40u_20u" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["figures"]["spec.func_low_tt"]["value"] = 3.0
    path.write_text(json.dumps(report))
    run = input_range.read_run(base / "40u_20u.log")
    assert run["results"][("low", "tt")]["status"] == "received" and run["results"][("low", "tt")]["errors"] == 3


def test_known_oma_spans():
    runs = read_all()
    assert input_range.span(runs, "tt", "high") == ((5.0, 2.5, 80.0, 160.0), [])
    assert input_range.span(runs, "ss_cold", "high") == ((10.0, 5.0, 80.0, 160.0), [])
    assert input_range.span(runs, "tt", "low") == ((10.0, 5.0, 160.0, 320.0), [])
    assert input_range.span(runs, "ss_cold", "low") == ((20.0, 10.0, 40.0, 80.0), [160.0])


def test_known_steady_light():
    runs = read_all()
    assert input_range.steady_span(runs, "tt", "high") == ((80.0, 160.0), [])
    assert input_range.steady_span(runs, "ss_cold", "high") == ((40.0, 80.0), [])
    assert input_range.steady_span(runs, "tt", "low") == ((160.0, 320.0), [])
    assert input_range.steady_span(runs, "ss_cold", "low") == ((160.0, 320.0), [])


def test_spans_do_not_depend_on_the_order_of_the_runs():
    forward = read_all()
    backward = forward[::-1]
    for corner in ("tt", "ss_cold"):
        for name in ("high", "low"):
            assert input_range.span(forward, corner, name) == input_range.span(backward, corner, name)
            assert input_range.steady_span(forward, corner, name) == input_range.steady_span(backward, corner, name)


def test_steady_light_ending_on_a_pass(tmp_path):
    base = copy(tmp_path)
    for run in ("40u_160u", "40u_320u"):
        (base / f"{run}.log").unlink()
    runs = [input_range.read_run(path) for path in logs(base) if path.exists() and "640" not in path.name]
    assert input_range.steady_span(runs, "tt", "high") == ((80.0, None), [])
    assert input_range.steady_span(runs, "ss_cold", "high") == ((40.0, 80.0), [])


def test_go_on():
    assert input_range.go_on(CASES / "5u_2.5u.log") == (True, "")            # the high range at tt receives
    assert input_range.go_on(CASES / "40u_160u.log") == (True, "")           # the low range receives
    assert input_range.go_on(CASES / "2.5u_1.25u.log") == (False, "no range received at any corner at 2.5 uA on 1.25 uA")
    assert input_range.go_on(CASES / "1.25u_0.625u.log")[0] is False
    done = script("--go", CASES / "40u_320u.log")
    assert done.returncode == 3 and done.stdout == "stopped: no range received at any corner at 40 uA on 320 uA\n"
    assert script("--go", CASES / "40u_20u.log").returncode == 0


def test_light_table():
    done = script("--light", *[path for path in logs() if path.stem.startswith("40u_")])
    assert done.returncode == 0, done.stderr
    assert "| high | tt | 80 | 160 |" in done.stdout and "| high | ss_cold | 40 | 80 |" in done.stdout
    assert "| low | tt | 160 | 320 |" in done.stdout


def test_report(tmp_path):
    out = tmp_path / "input_range.md"
    done = script(out, *noise(), "--", *logs())
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "| high | tt | 80 | 160 |" in text and "| high | ss_cold | 40 | 80 |" in text
    assert "| low | tt | 160 | 320 |" in text and "| low | ss_cold | 160 | 320 |" in text
    assert "doubles the average from 20 uA to 640 uA" in text
    assert "| high | tt | 5 | 2.5 | 80 | 160 |" in text
    assert "| high | ss_cold | 10 | 5 | 80 | 160 |" in text
    assert "| low | tt | 10 | 5 | 160 | 320 |" in text
    assert "| low | ss_cold | 20 | 10 | 40 | 80 |" in text
    assert "The low range at ss_cold was also received at 160 uA, beyond a failure." in text
    assert "floor is 1.25 uA and its ceiling 320 uA" in text
    assert "| high | tt | 332.5 | 4.66 | 5 |" in text and "| high | ss_cold | 350.6 | 4.91 | 10 |" in text
    assert ("| 5 | 2.5 | pass, 0 errors, eye 46.0 mV at +0.4 mV | miss, no figure (only 3 rising and 2 falling"
            " mid-level crossings in the preamble) | miss, 9 errors, eye 41.5 mV at +0.1 mV |") in text
    assert "| 1.25 | 0.625 | not run | not run | not run | not run |  |  |  |" in text
    assert "| 320 | 160 | miss, no figure (1 of 1 runs gave no value: at tt, ngspice: Timestep too small" in text
    assert "- 40 uA on 640 uA: no range received at any corner at 40 uA on 320 uA" in text
    assert "12 link runs of 2 corners each and 2 noise runs took" in text
    assert "generated by tools/input_range.py" in text


def test_missing_log_fails(tmp_path):
    base = copy(tmp_path)
    (base / "20u_10u.log").unlink()
    done = script(tmp_path / "out.md", *noise(base), "--", *logs(base))
    assert done.returncode == 1 and "no such file" in done.stderr
    assert not (tmp_path / "out.md").exists()
    assert script("--go", base / "20u_10u.log").returncode == 1


def test_missing_report_fails(tmp_path):
    base = copy(tmp_path)
    (base / "80u_40u" / "report.json").unlink()
    done = script(tmp_path / "out.md", *noise(base), "--", *logs(base))
    assert done.returncode == 1 and "report" in done.stderr
    assert script("--go", base / "80u_40u.log").returncode == 1


def test_unfinished_log_fails(tmp_path):
    base = copy(tmp_path)
    path = base / "20u_10u.log"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-2]))
    done = script(tmp_path / "out.md", *noise(base), "--", *logs(base))
    assert done.returncode == 1 and "did not finish" in done.stderr
    assert script("--go", path).returncode == 1


@pytest.mark.parametrize("change", [
    lambda report: report["checks"].pop("spec"),                                           # no spec check
    lambda report: report["checks"]["spec"]["items"].pop(2),                               # one row lost
    lambda report: report["checks"]["spec"]["items"][0].update(status="pending"),          # neither pass nor fail
    lambda report: report["checks"]["spec"]["figures"]["spec.func_high_tt"].update(value=-1.0),
    lambda report: report["checks"]["spec"]["figures"]["spec.func_high_tt"].update(value=0.5),
])
def test_garbled_report_fails(tmp_path, change):
    base = copy(tmp_path)
    path = base / "40u_40u" / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))
    with pytest.raises(input_range.RangeError):
        input_range.read_run(base / "40u_40u.log")
    assert script("--go", base / "40u_40u.log").returncode == 1


def test_unparsed_report_fails(tmp_path):
    base = copy(tmp_path)
    (base / "40u_40u" / "report.json").write_text('{"checks": {"spec": ')
    with pytest.raises(input_range.RangeError):
        input_range.read_run(base / "40u_40u.log")


def test_badly_named_run_fails(tmp_path):
    base = copy(tmp_path)
    shutil.copy(base / "40u_40u.log", base / "40.log")
    with pytest.raises(input_range.RangeError, match="OMAu_AVERAGEu"):
        input_range.read_run(base / "40.log")


def test_no_nominal_run_fails():
    runs = [run for run in read_all() if (run["oma"], run["average"]) != (40.0, 20.0)]
    with pytest.raises(input_range.RangeError):
        input_range.steady_span(runs, "tt", "high")
    with pytest.raises(input_range.RangeError):
        input_range.span(runs, "tt", "high")
