"""Write doc/wake_window.md from the report of `make wake-window`.

Usage: python3 tools/wake_window.py OUT.md REPORT.json LOG
REPORT.json is the report of `signoff run signoff/wake_window/akela_rx_wake_window.toml --only spec`,
whose rows wakeup_fcN_CORNER each hold one corner and one fast_cycles. Each row's figure and verdict are
taken from it, and the records of the change from its run's post.log beside it (spec/wake/...). LOG
holds the command on its first line and its exit status on its last."""
import json
import math
import re
import sys
from pathlib import Path

ROW = re.compile(r"wakeup_fc(?P<cycles>\d+)_(?P<corner>\w+)")
RECORD = re.compile(r"^record: (\S+) (\S+)$", re.MULTILINE)
RECORDS = ("change_ns", "offset_at_ready_mv", "excursion_after_change_mv")
VERDICTS = {"pass": "met", "fail": "missed", "error": "error"}  # signoff's item status


class RecordError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text} is not finite")
    return value


def read_report(path):
    """{(fast_cycles, corner): (verdict, figure or None, signoff's text)} and signoff's verdict. A row
    whose run failed (a receiver that never settles, whose post prints no figure) has status error."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
        figures = report["checks"]["spec"].get("figures", {})
        verdict = report["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: not a report with a spec section ({error})") from None
    points = {}
    for item in items:
        match = ROW.fullmatch(str(item.get("name")))
        if not match:
            continue
        name = item["name"]
        if item.get("status") not in VERDICTS:
            raise RecordError(f"{path}: row {name} has status {item.get('status')!r}: {item.get('text')}")
        figure = figures.get(f"spec.{name}")
        value = None if figure is None else number(figure.get("value"), f"{path}: row {name}")
        if item["status"] == "pass" and value is None:
            raise RecordError(f"{path}: row {name} passed with no figure")
        points[(int(match["cycles"]), match["corner"])] = (VERDICTS[item["status"]], value, item.get("text", ""))
    if not points:
        raise RecordError(f"{path}: no rows wakeup_fcN_CORNER")
    return points, verdict


def read_records(folder, verdict):
    """The change's records of one run, or None for a missed row whose run printed none."""
    log = Path(folder) / "post.log"
    found = dict(RECORD.findall(log.read_text())) if log.is_file() else {}
    if not found and verdict != "met":
        return None
    missing = [name for name in RECORDS if name not in found]
    if missing:
        raise RecordError(f"{log}: no record {', '.join(missing)}")
    return {name: number(found[name], f"{log}: {name}") for name in RECORDS}


def shortest_met(points):
    """The least fast_cycles whose rows are met at every corner swept, or None."""
    corners = {corner for _, corner in points}
    cycles = sorted({cycles for cycles, _ in points})
    for value in cycles:
        if all(points.get((value, corner), ("missing",))[0] == "met" for corner in corners):
            return value
    return None


def command_and_exit(log):
    log = Path(log)
    if not log.is_file():
        raise RecordError(f"{log}: no such file (it holds the command of the run)")
    lines = log.read_text().strip().splitlines()
    if not lines or not lines[0].startswith("command: ") or not lines[-1].startswith("exit: "):
        raise RecordError(f"{log}: the first line is not the command or the last not its exit")
    return lines[0][len("command: "):], lines[-1][len("exit: "):]


def cell(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def report(out, report_path, log):
    points, verdict = read_report(report_path)
    command, status = command_and_exit(log)
    runs = Path(report_path).parent / "spec" / "wake"
    lines = ["# Wake-up against the fast window", "",
             "The sequencer holds the offset loop in fast mode for a window set by fast_cycles. In the wake"
             " bench, fast ends at the sequencer's (fast_cycles + 3)th clock edge, and ready rises with it."
             " We ran the wake bench at tt and ss_cold with nominal devices for each fast_cycles below."
             " signoff judged the locked wakeup row (at most 200 ns) at each point, and the last column is"
             " its verdict. The records come from benches/wakeup.py. The offset at ready is outp - outn when"
             " ready rises, and the largest excursion is the signed outp - outn of largest magnitude after"
             " fast ends.", "",
             "| fast_cycles | corner | fast ends (ns after en) | offset at ready (mV) | largest after the change (mV)"
             " | wake-up (ns) | wakeup row |",
             "|---|---|---|---|---|---|---|"]
    errors = []
    for (cycles, corner), (verdict_row, figure, text) in sorted(points.items()):
        if verdict_row == "error":
            errors.append(f"- wakeup_fc{cycles}_{corner}: {text}")
        records = read_records(runs / f"{corner}_fast_cycles_{cycles}", verdict_row)
        change, offset, excursion = (None, None, None) if records is None else (records[name] for name in RECORDS)
        lines.append(f"| {cycles} | {corner} | {cell(change, 1)} | {cell(offset, 2)} | {cell(excursion, 2)}"
                     f" | {cell(figure, 1) or 'none'} | {verdict_row} |")
    lines.append("")
    shortest = shortest_met(points)
    if shortest is None:
        lines.append("No fast_cycles swept here meets the row at every corner.")
    else:
        lines.append(f"The shortest window swept here that meets the row at every corner is fast_cycles = {shortest}.")
    lines.append("Each point is one run with nominal devices, so a window chosen from this table must still be"
                 " run over mismatch (make mismatch).")
    if errors:
        lines += ["", "signoff gave these rows no figure, because their runs failed:", ""] + errors
    lines += ["",
              "## Commands", "",
              f"This file is generated by tools/wake_window.py (`make wake-window`) from the run's report.json,"
              f" so it is not edited by hand. signoff's verdict was {verdict} (exit {status}).", "",
              f"    {command}",
              f"    python3 tools/wake_window.py {out} {report_path} {log}", ""]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        sys.exit(__doc__)
    try:
        text = report(argv[1], argv[2], argv[3])
    except RecordError as error:
        sys.stderr.write(f"wake_window.py: {error}\n")
        return 1
    Path(argv[1]).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
