"""Write doc/wake_window.md from the report of `make wake-window`.

Usage: python3 tools/wake_window.py OUT.md REPORT.json LOG
REPORT.json is the report of `signoff run signoff/wake_window/akela_rx_wake_window.toml --only spec`,
whose rows wakeup_fcN_CORNER each hold one corner and one fast_cycles. Each row's figure and verdict are
taken from it, and the records of the change from its run's post.log beside it (spec/wake/...). LOG
holds the command on its first line and its exit status on its last."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spec_report import RecordError, commands, main, number, read_run  # noqa: E402

ROW = re.compile(r"wakeup_fc(?P<cycles>\d+)_(?P<corner>\w+)")
RECORD = re.compile(r"^record: (\S+) (\S+)$", re.MULTILINE)
RECORDS = ("change_ns", "offset_at_ready_mv", "excursion_after_change_mv")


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


def cell(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def report(out, report_path, log):
    rows, verdict, run, runs = read_run(report_path, log, ROW, "wakeup_fcN_CORNER", "wake")
    points = {(int(match["cycles"]), match["corner"]): (verdict_row, figure, text)
              for match, verdict_row, figure, text in rows}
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
    lines += [""] + commands("wake_window.py", "wake-window", verdict, run, (out, report_path, log))
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main(sys.argv, __doc__, report))
