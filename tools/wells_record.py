"""Write doc/wells.md from the run of `make wells`.

Usage: python3 tools/wells_record.py OUT.md REPORT.json LOG
REPORT.json is the report of `signoff run signoff/wells/akela_rx_wells.toml --only spec`; each row's figure
and verdict are taken from it. LOG holds the command on its first line, the layout script's well lines
and the junctions added, and the run's exit status on its last."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spec_report import RecordError, commands, main, read_run  # noqa: E402
from well_junctions import WellError, read_wells  # noqa: E402

ROW = re.compile(r"(bw_high|peak_high|bw_low)")
UNITS = {"bw_high": "GHz", "peak_high": "dB", "bw_low": "GHz"}


def report(out, report_path, log):
    rows, verdict, run, _ = read_run(report_path, log, ROW, "bw_high, peak_high or bw_low", "ac")
    try:
        wells = read_wells(Path(log).read_text().splitlines())
    except WellError as error:
        raise RecordError(f"{log}: {error}") from None
    lines = ["# The drawn n-wells at ss_cold", "",
             "The self-bulk PMOS switches of the TIA core sit in n-wells on signal nodes. The kit's extraction",
             "rules leave the junction of such a well to the substrate out, so the receiver's rows run without",
             "it. This record adds each well as the kit's n-well-to-substrate junction (ddnwpsub, from the",
             "drawn area and perimeter that layout/tia_core.py prints) to the ac bench at ss_cold, on the",
             "extracted core, and gives the rows' figures with them. That model is the outer junction of the",
             "kit's isolation box, so the figures are an estimate of a plain n-well's junction.", "",
             "| node | well area (um2) | perimeter (um) |", "|---|---|---|"]
    for node, (area, perimeter) in sorted(wells.items()):
        lines.append(f"| {node} | {area:g} | {perimeter:g} |")
    lines += ["", "| row | figure | unit | status |", "|---|---|---|---|"]
    for match, status, value, _ in rows:
        name = match.group(1)
        figure = "" if value is None else f"{value:.4g}"
        lines.append(f"| {name} | {figure} | {UNITS[name]} | {status} |")
    lines.append("")
    return "\n".join(lines + commands("wells_record.py", "wells", verdict, run, [out, report_path, log]))


if __name__ == "__main__":
    sys.exit(main(sys.argv, __doc__, report))
