"""tools/lg_sweep_table.py on made-up sim folders."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "lg_sweep_table.py")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def post(folder, lg_nh, bw_high):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench lg_sweep\n* tia_core, extracted by Magic\n"
                                        ".subckt tia_core in g\n.ends\n")
    (folder / "post.log").write_text(
        f"lg_nh = {lg_nh}\nzt_high_dbohm = 58.38\nbw_high_ghz = {bw_high}\npeak_high_db = 1.2\n"
        "resp_1g5_high_db = -0.5\nzt_low_dbohm = 47.51\nbw_low_ghz = 2.9\npeak_low_db = 0.02\n"
        "resp_1g5_low_db = -0.28\nstep_db = 10.87\n")


def make_sim(tmp_path, scales=(("0.3", 6.0), ("1.0", 20.0))):
    """Runs of every corner; the high range's bandwidth tells corner and L_G apart: index + L/100."""
    for index, corner in enumerate(CORNERS):
        for scale, lg in scales:
            post(tmp_path / "spec" / "lg_sweep" / f"{corner}_lg_scale_{scale}", lg, index + lg / 100)
    return tmp_path


def run(folder, *more):
    return subprocess.run([sys.executable, SCRIPT, str(folder), "signoff sim ...", "42", *more],
                          capture_output=True, text=True)


def table_rows(stdout):
    return [[c.strip() for c in line.strip("|").split("|")] for line in stdout.splitlines()
            if line.startswith("| ") and not line.startswith("| corner")]


def test_table(tmp_path):
    done = run(make_sim(tmp_path))
    assert done.returncode == 0, done.stderr
    rows = table_rows(done.stdout)
    assert [(r[0], r[1], r[3]) for r in rows] == [
        ("tt", "6.0", "0.060"), ("tt", "20.0", "0.200"), ("ss_cold", "6.0", "1.060"), ("ss_cold", "20.0", "1.200"),
        ("ss_hot", "6.0", "2.060"), ("ss_hot", "20.0", "2.200"), ("ff_cold", "6.0", "3.060"), ("ff_cold", "20.0", "3.200")]
    assert rows[0][2:] == ["58.38", "0.060", "1.20", "-0.50", "47.51", "2.900", "0.02", "-0.28", "10.87"]
    assert "8 runs in 42 s" in done.stdout and "TIA core: extracted" in done.stdout
    assert "on commit " in done.stdout


def test_doc_block(tmp_path):
    doc = tmp_path / "doc.md"
    doc.write_text("text\n<!-- lg_sweep -->\nstale table\n<!-- /lg_sweep -->\nmore\n")
    done = run(make_sim(tmp_path / "sim"), str(doc))
    assert done.returncode == 0, done.stderr
    text = doc.read_text()
    assert "stale table" not in text and text.endswith("<!-- /lg_sweep -->\nmore\n") and "| ff_cold | 20.0 |" in text


def test_corner_missing(tmp_path):
    make_sim(tmp_path)
    for name in ("ff_cold_lg_scale_0.3", "ff_cold_lg_scale_1.0"):
        for path in (tmp_path / "spec" / "lg_sweep" / name).iterdir():
            path.unlink()
        (tmp_path / "spec" / "lg_sweep" / name).rmdir()
    done = run(tmp_path)
    assert done.returncode != 0 and "|" not in done.stdout


def test_value_missing_at_one_corner(tmp_path):
    make_sim(tmp_path)
    post(tmp_path / "spec" / "lg_sweep" / "tt_lg_scale_0.5", 10.0, 0.1)
    done = run(tmp_path)
    assert done.returncode != 0 and "another corner" in done.stderr


@pytest.mark.parametrize("text", ["", "lg_nh = 6\n", "lg_nh = six\nzt_high_dbohm = 58\n"])
def test_bad_post_log(tmp_path, text):
    make_sim(tmp_path)
    (tmp_path / "spec" / "lg_sweep" / "ss_hot_lg_scale_1.0" / "post.log").write_text(text)
    done = run(tmp_path)
    assert done.returncode != 0 and "|" not in done.stdout


def test_no_runs(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
