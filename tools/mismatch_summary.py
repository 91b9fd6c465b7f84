"""Write doc/mismatch.md from the report of `make mismatch`.

Usage: python3 tools/mismatch_summary.py OUT.md REPORT.json LOG
REPORT.json is the report of `signoff run signoff/mismatch/akela_rx_mismatch.toml --only spec`, whose
rows wakeup_mismatch_CORNER each hold one corner's samples. Each row's worst figure and verdict are taken
from it. Each sample's wakeup_ns and records are read from its run's post.log beside it (spec/wake/...).
LOG holds the command on its first line and its exit status on its last."""
import json
import math
import re
import statistics
import sys
from pathlib import Path

ROW = re.compile(r"wakeup_mismatch_(?P<corner>\w+)")
SAMPLE = re.compile(r"(?P<corner>.+)_sample_(?P<seed>\d+)")
WAKEUP = re.compile(r"^wakeup_ns\s*=\s*(\S+)\s*$", re.MULTILINE)
RECORD = re.compile(r"^record: (\S+) (\S+)$", re.MULTILINE)
RECORDS = ("residual_offset_mv", "excursion_after_change_mv")
VERDICTS = {"pass": "met", "fail": "missed", "error": "error"}  # signoff's item status


class SummaryError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SummaryError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SummaryError(f"{where}: {text} is not finite")
    return value


def spread(values, worst):
    """(mean, sigma, worst) of at least two numbers; sigma is the sample standard deviation."""
    if len(values) < 2:
        raise SummaryError(f"{len(values)} value(s): a sigma needs two")
    return statistics.fmean(values), statistics.stdev(values), worst(values)


def latest(values):
    return max(values)


def largest_magnitude(values):
    return max(values, key=abs)


def read_report(path):
    """{corner: (verdict, worst figure or None)} and signoff's verdict. A row with a failed run (a
    sample whose post prints no figure) has status error."""
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        figures = report["checks"]["spec"].get("figures", {})
        verdict = report["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise SummaryError(f"{path}: not a report with a spec section ({error})") from None
    rows = {}
    for item in items:
        match = ROW.fullmatch(str(item.get("name")))
        if not match:
            continue
        name = item["name"]
        if item.get("status") not in VERDICTS:
            raise SummaryError(f"{path}: row {name} has status {item.get('status')!r}: {item.get('text')}")
        figure = figures.get(f"spec.{name}")
        value = None if figure is None else number(figure.get("value"), f"{path}: row {name}")
        if item["status"] == "pass" and value is None:
            raise SummaryError(f"{path}: row {name} passed with no figure")
        rows[match["corner"]] = (VERDICTS[item["status"]], value)
    if not rows:
        raise SummaryError(f"{path}: no rows wakeup_mismatch_CORNER")
    return rows, verdict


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
        raise SummaryError(f"{log}: wakeup_ns printed {len(found)} times")
    figures = {"wakeup_ns": number(found[0], f"{log}: wakeup_ns")}
    records = dict(RECORD.findall(text))
    for name in RECORDS:
        if name not in records:
            raise SummaryError(f"{log}: no record {name}")
        figures[name] = number(records[name], f"{log}: {name}")
    return figures


def samples_of(runs, corner):
    """{seed: figures or None} of one corner's samples."""
    if not runs.is_dir():
        raise SummaryError(f"no wake runs (expected {runs})")
    found = {}
    for folder in sorted(runs.iterdir()):
        match = SAMPLE.fullmatch(folder.name)
        if match and folder.is_dir() and match["corner"] == corner:
            found[int(match["seed"])] = read_sample(folder)
    if not found:
        raise SummaryError(f"no mismatch samples of {corner} under {runs}")
    return found


def command_and_exit(log):
    log = Path(log)
    if not log.is_file():
        raise SummaryError(f"{log}: no such file (it holds the command of the run)")
    lines = log.read_text().strip().splitlines()
    if not lines or not lines[0].startswith("command: ") or not lines[-1].startswith("exit: "):
        raise SummaryError(f"{log}: the first line is not the command or the last not its exit")
    return lines[0][len("command: "):], lines[-1][len("exit: "):]


def report(out, report_path, log):
    rows, verdict = read_report(report_path)
    command, status = command_and_exit(log)
    runs = Path(report_path).parent / "spec" / "wake"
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
    lines += ["## Commands", "",
              f"This file is generated by tools/mismatch_summary.py (`make mismatch`) from the run's report.json,"
              f" so it is not edited by hand. signoff's verdict was {verdict} (exit {status}).", "",
              f"    {command}",
              f"    python3 tools/mismatch_summary.py {out} {report_path} {log}", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    try:
        text = report(argv[1], argv[2], argv[3])
    except SummaryError as error:
        sys.stderr.write(f"mismatch_summary.py: {error}\n")
        return 1
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
