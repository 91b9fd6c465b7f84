"""Figures of bench seq_flow from the stock flow's route log and DRC report and from the timing
reports that flow/seq_timing.tcl writes, one corner each.

Usage: python3 tools/seq_flow_report.py --route-log LOG --drc RPT --slow RPT --fast RPT
Prints route_violations, setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns and derate_pct,
or nothing and exits 1 when a file, a section or a line cannot be read."""
import argparse
import re
import sys
from pathlib import Path

SECTION = re.compile(r"^==== (\w+)\s*$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
DRC_ENTRY = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(r"^\s+(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+|comment: .*)$")
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CLOCK_EDGE = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+clock \S+ \((rise|fall) edge\)\s*$")
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$")
TIMING_SECTIONS = ("check_setup", "setup", "hold",
                   "late_derated", "early_derated", "late_underated", "early_underated")
CHECK_SETUP_DONE = "check_setup done"
WARNING = re.compile(r"^(\[WARNING|\[ERROR|Warning|Error)")


class ReportError(Exception):
    """A figure cannot be read from the files given."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    return path.read_text()


def route_violations(log_text, drc_text):
    """The last violation count of detailed routing, which the DRC report must agree with."""
    counts = [int(m.group(1)) for m in map(VIOLATIONS.match, log_text.splitlines()) if m]
    if not counts:
        raise ReportError("route log: no 'Number of violations' line from detailed routing")
    entries = 0
    for line in drc_text.splitlines():
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            entries += 1
        elif not DRC_DETAIL.match(line):
            raise ReportError(f"DRC report: unread line {line!r}")
    if entries != counts[-1]:
        raise ReportError(f"DRC report lists {entries} violations, the route log {counts[-1]}")
    return entries


def sections(text, name):
    """{section: [lines]} of one timing report; every section that the figures need must be there,
    and a warning or an error anywhere fails the report."""
    found = {}
    current = None
    for line in text.splitlines():
        if WARNING.match(line):
            raise ReportError(f"{name}: {line}")
        header = SECTION.match(line)
        if header:
            current = header.group(1)
            if current in found:
                raise ReportError(f"{name}: section {current} twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    missing = [s for s in TIMING_SECTIONS if s not in found]
    if missing:
        raise ReportError(f"{name}: no section {', '.join(missing)}")
    return found


def check_setup_clean(lines, name):
    """check_setup -verbose prints nothing on a constrained design; any line is a finding."""
    body = [line for line in lines if line.strip()]
    if body != [CHECK_SETUP_DONE]:
        shown = next((line for line in body if line != CHECK_SETUP_DONE), "no end line")
        raise ReportError(f"{name}: check_setup is not clean: {shown}")


def paths(lines, name):
    """Split a report_checks listing into paths, each from its Startpoint line."""
    blocks = []
    for line in lines:
        if line.startswith("Startpoint:"):
            blocks.append([])
        if blocks:
            blocks[-1].append(line)
        elif line.strip():
            raise ReportError(f"{name}: unread line {line!r} before the first path")
    if not blocks:
        raise ReportError(f"{name}: no path")
    return blocks


def slack(block, name):
    found = [SLACK.match(line) for line in block]
    found = [m for m in found if m]
    if len(found) != 1:
        raise ReportError(f"{name}: {len(found)} slack lines in the path from {block[0]!r}")
    value, verdict = float(found[0].group(1)), found[0].group(2)
    if (verdict == "MET") != (value >= 0):
        raise ReportError(f"{name}: slack {value} marked {verdict}")
    return value


def worst_slack(lines, name):
    """The least slack over every path of a report_checks listing (one path a group)."""
    return min(slack(block, name) for block in paths(lines, name))


def path_delay(lines, name):
    """(startpoint, endpoint, arrival less the launching clock edge) of a single-path report."""
    blocks = paths(lines, name)
    if len(blocks) != 1:
        raise ReportError(f"{name}: {len(blocks)} paths where one was asked for")
    block = blocks[0]
    ends = [line for line in block if line.startswith(("Startpoint:", "Endpoint:"))]
    edges = [m for m in map(CLOCK_EDGE.match, block) if m]
    arrivals = [float(m.group(1)) for m in map(ARRIVAL.match, block) if m]
    # the arrival closes the launching half and comes again, negated, in the slack's sum
    if len(ends) != 2 or not edges or len(arrivals) != 2 or arrivals[1] != -arrivals[0]:
        raise ReportError(f"{name}: the path has no launching edge or no single arrival")
    delay = arrivals[0] - float(edges[0].group(2))
    if delay <= 0:
        raise ReportError(f"{name}: the path takes {delay} ns")
    return ends[0], ends[1], delay


def derate_pct(found, name):
    """Late and early derates in per cent, from one path of each kind timed with and without them."""
    result = {}
    for kind, sign in (("late", 1), ("early", -1)):
        start, end, derated = path_delay(found[f"{kind}_derated"], f"{name} {kind}_derated")
        start_0, end_0, underated = path_delay(found[f"{kind}_underated"], f"{name} {kind}_underated")
        if (start, end) != (start_0, end_0):
            raise ReportError(f"{name}: the {kind} path differs with and without the derate")
        result[kind] = sign * (derated / underated - 1) * 100
    return result


def corner_figures(text, name):
    found = sections(text, name)
    check_setup_clean(found["check_setup"], name)
    derates = derate_pct(found, name)
    return {"setup": worst_slack(found["setup"], f"{name} setup"),
            "hold": worst_slack(found["hold"], f"{name} hold"),
            "derate": min(derates.values())}


def figures(route_log, drc, slow, fast):
    result = {"route_violations": route_violations(route_log, drc)}
    corners = {"slow": corner_figures(slow, "slow"), "fast": corner_figures(fast, "fast")}
    for corner in ("slow", "fast"):
        result[f"setup_{corner}_ns"] = corners[corner]["setup"]
        result[f"hold_{corner}_ns"] = corners[corner]["hold"]
    result["derate_pct"] = min(c["derate"] for c in corners.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    for option in ("--route-log", "--drc", "--slow", "--fast"):
        parser.add_argument(option, required=True)
    args = parser.parse_args(argv)
    try:
        result = figures(read(args.route_log), read(args.drc), read(args.slow), read(args.fast))
    except ReportError as error:
        print(f"seq_flow_report.py: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    for corner in ("slow", "fast"):
        print(f"setup_{corner}_ns = {result[f'setup_{corner}_ns']:.4f}")
        print(f"hold_{corner}_ns = {result[f'hold_{corner}_ns']:.4f}")
    print(f"derate_pct = {result['derate_pct']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
