"""Known answers of tools/mismatch_summary.py, on run folders made here."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import mismatch_summary as summary  # noqa: E402

SCRIPT = os.path.join(ROOT, "tools", "mismatch_summary.py")


def wake_dat(path, offset_v):
    """300 ns of columns time, en, outp, outn, vdd with outp - outn = offset_v throughout."""
    t = np.arange(0, 300e-9 + 1e-12, 20e-12)
    en = np.where(t > 5e-9, 1.2, 0.0)
    cm = np.full_like(t, 0.7)
    a = np.column_stack([t, en, cm + offset_v / 2, cm - offset_v / 2, np.full_like(t, 1.2)])
    with open(path, "w") as fh:
        fh.write("time en_pin outp outn supply\n")
        for row in a:
            fh.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_folder(base, corner, samples):
    """A `signoff sim --out` folder: samples is a list of (wakeup_ns, offset_mv), None for a failed run."""
    folder = base / corner
    for seed, figures in enumerate(samples, start=1):
        sample = folder / "spec" / "wake" / f"{corner}_sample_{seed}"
        sample.mkdir(parents=True)
        if figures is None:
            continue
        (sample / "post.log").write_text(f"wakeup_ns = {figures[0]:.3f}\n")
        wake_dat(sample / "wake.dat", figures[1] * 1e-3)
    (folder / "spec" / "wake" / corner).mkdir()
    (base / f"{corner}.log").write_text(f"command: signoff sim signoff/akela_rx.toml wake --corner {corner}"
                                        f" --samples {len(samples)} --out {folder}\n")
    return folder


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


def test_report_from_run_folder(tmp_path):
    folder = run_folder(tmp_path, "tt", [(100.0, 2.0), (120.0, -4.0), (110.0, 1.0)])
    out = tmp_path / "mismatch.md"
    assert summary.main(["x", str(out), str(folder)]) == 0
    row = [line for line in out.read_text().splitlines() if line.startswith("| tt |")]
    assert row == ["| tt | 3 | 0 | 110.0 | 10.0 | 120.0 (sample 2) | 0 | -0.33 | 3.21 | -4.00 |"]
    assert "--samples 3" in out.read_text()


def test_failed_sample_is_listed(tmp_path):
    folder = run_folder(tmp_path, "ff_cold", [(100.0, 2.0), None, (210.0, 1.0)])
    out = tmp_path / "mismatch.md"
    assert summary.main(["x", str(out), str(folder)]) == 0
    text = out.read_text()
    assert "| ff_cold | 3 | 1 | 155.0 |" in text
    assert "| 210.0 (sample 3) | 1 |" in text
    assert "- ff_cold sample 2" in text


def script(*args):
    return subprocess.run([sys.executable, SCRIPT, *map(str, args)], capture_output=True, text=True)


def test_missing_run_folder_fails(tmp_path):
    done = script(tmp_path / "mismatch.md", tmp_path / "tt")
    assert done.returncode == 1 and "no wake runs" in done.stderr
    assert not (tmp_path / "mismatch.md").exists()


def test_garbled_figure_fails(tmp_path):
    folder = run_folder(tmp_path, "tt", [(100.0, 2.0), (120.0, -4.0)])
    (folder / "spec" / "wake" / "tt_sample_2" / "post.log").write_text("wakeup_ns = 1.2.3\n")
    done = script(tmp_path / "mismatch.md", folder)
    assert done.returncode == 1 and "not a number" in done.stderr


def test_garbled_waveform_fails(tmp_path):
    folder = run_folder(tmp_path, "tt", [(100.0, 2.0), (120.0, -4.0)])
    data = folder / "spec" / "wake" / "tt_sample_1" / "wake.dat"
    lines = data.read_text().splitlines()
    lines[300] = "1e-9 0 garbage 0.7 1.2"
    data.write_text("\n".join(lines) + "\n")
    done = script(tmp_path / "mismatch.md", folder)
    assert done.returncode == 1 and "garbled" in done.stderr


def test_missing_waveform_fails(tmp_path):
    folder = run_folder(tmp_path, "tt", [(100.0, 2.0), (120.0, -4.0)])
    (folder / "spec" / "wake" / "tt_sample_1" / "wake.dat").unlink()
    done = script(tmp_path / "mismatch.md", folder)
    assert done.returncode == 1 and "missing" in done.stderr


def test_missing_command_log_fails(tmp_path):
    folder = run_folder(tmp_path, "tt", [(100.0, 2.0), (120.0, -4.0)])
    (tmp_path / "tt.log").unlink()
    done = script(tmp_path / "mismatch.md", folder)
    assert done.returncode == 1 and "tt.log" in done.stderr
