"""Write doc/mismatch.md from the report of `make mismatch`.

Usage: python3 tools/mismatch_summary.py OUT.md REPORT.json LOG
REPORT.json is the report of `signoff run signoff/mismatch/akela_rx_mismatch.toml --only spec`, whose
rows wakeup_mismatch_CORNER each hold one corner's samples. Each row's worst figure and verdict are taken
from it. Each sample's wakeup_ns and records are read from its run's post.log beside it (spec/wake/...).
LOG holds the command on its first line and its exit status on its last."""
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spec_report import RecordError, commands, main, number, read_run  # noqa: E402

ROW = re.compile(r"wakeup_mismatch_(?P<corner>\w+)")
SAMPLE = re.compile(r"(?P<corner>.+)_sample_(?P<seed>\d+)")
WAKEUP = re.compile(r"^wakeup_ns\s*=\s*(\S+)\s*$", re.MULTILINE)
RECORD = re.compile(r"^record: (\S+) (\S+)$", re.MULTILINE)
RECORDS = ("residual_offset_mv", "excursion_after_change_mv")


def spread(values, worst):
    """(mean, sigma, worst) of at least two numbers; sigma is the sample standard deviation."""
    if len(values) < 2:
        raise RecordError(f"{len(values)} value(s): a sigma needs two")
    return statistics.fmean(values), statistics.stdev(values), worst(values)


def latest(values):
    return max(values)


def largest_magnitude(values):
    return max(values, key=abs)


def read_sample(folder):
    """{wakeup_ns and the records}, or None where the run printed no wake-up time."""
    log = folder / "post.log"
    if not log.is_file():
        return None
    text = log.read_text()
    found = WAKEUP.findall(text)
    if not found:
        return None
    if len(found) > 1:
        raise RecordError(f"{log}: wakeup_ns printed {len(found)} times")
    figures = {"wakeup_ns": number(found[0], f"{log}: wakeup_ns")}
    records = dict(RECORD.findall(text))
    for name in RECORDS:
        if name not in records:
            raise RecordError(f"{log}: no record {name}")
        figures[name] = number(records[name], f"{log}: {name}")
    return figures


def samples_of(runs, corner):
    """{seed: figures or None} of one corner's samples."""
    if not runs.is_dir():
        raise RecordError(f"no wake runs (expected {runs})")
    found = {}
    for folder in sorted(runs.iterdir()):
        match = SAMPLE.fullmatch(folder.name)
        if match and folder.is_dir() and match["corner"] == corner:
            found[int(match["seed"])] = read_sample(folder)
    if not found:
        raise RecordError(f"no mismatch samples of {corner} under {runs}")
    return found


def report(out, report_path, log):
    found, verdict, run, runs = read_run(report_path, log, ROW, "wakeup_mismatch_CORNER", "wake")
    rows = {match["corner"]: (verdict_row, worst) for match, verdict_row, worst, _ in found}
    lines = ["# Wake-up under mismatch", "",
             "The receiver is woken from power-down with a dark input, as in the wake bench, once for each"
             " mismatch sample. Every sample draws the kit's mismatch models with a fixed seed (its sample"
             " number). signoff judged the wakeup_mismatch row at each corner over all its samples, and the"
             " worst wake-up and the verdict are its own. From each sample's run we also read:", "",
             "- wakeup_ns, the wake bench's figure (benches/wakeup.py), for the mean and sigma;",
             "- the largest excursion of outp - outn after the fast-to-normal change (a record of"
             " benches/wakeup.py);",
             "- the residual offset, the mean of outp - outn over the last 10 ns of the 300 ns run"
             " (benches/offset_post.py).", "",
             "Sigma is the sample standard deviation. A worst excursion or offset is the one of largest"
             " magnitude, with its sign.", "",
             "| corner | samples | no figure | wake-up mean (ns) | sigma (ns) | worst (ns) | largest after the change"
             " (mV) | offset mean (mV) | sigma (mV) | worst (mV) | row |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    failures = []
    for corner, (verdict_row, worst) in rows.items():
        samples = samples_of(runs, corner)
        good = [figures for figures in samples.values() if figures]
        failures += [f"{corner} sample {seed}" for seed, figures in samples.items() if not figures]
        wake_mean, wake_sigma, _ = spread([figures["wakeup_ns"] for figures in good], latest)
        excursion = largest_magnitude([figures["excursion_after_change_mv"] for figures in good])
        offset_mean, offset_sigma, offset_worst = spread([figures["residual_offset_mv"] for figures in good],
                                                         largest_magnitude)
        worst_cell = "none" if worst is None else f"{worst:.1f}"
        lines.append(f"| {corner} | {len(samples)} | {len(samples) - len(good)} | {wake_mean:.1f} | {wake_sigma:.1f}"
                     f" | {worst_cell} | {excursion:.2f} | {offset_mean:.2f} | {offset_sigma:.2f}"
                     f" | {offset_worst:.2f} | {verdict_row} |")
    lines.append("")
    if failures:
        lines += ["These samples printed no wake-up time. Their runs failed, and each counts against the row:", ""]
        lines += [f"- {name}" for name in failures] + [""]
    lines += commands("mismatch_summary.py", "mismatch", verdict, run, (out, report_path, log))
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main(sys.argv, __doc__, report))
