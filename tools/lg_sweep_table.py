"""Write the L_G sweep's table into doc/design-equations.md from the runs of one `signoff sim` of
signoff/lg_sweep/lg_sweep.toml (tools/lg_sweep.sh).

Usage: python3 tools/lg_sweep_table.py SIM_OUT COMMAND SECONDS [DOC]
SIM_OUT is the sim's --out folder; COMMAND and SECONDS name the sim and its run time. With DOC the block
between <!-- lg_sweep --> and <!-- /lg_sweep --> is replaced; that block is generated: do not edit it by
hand. The figures are the bench's own, read from each run's post.log. Every corner must hold the same
L_G values, and every run all the figures, or nothing is written."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import results_table as rt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = "lg_sweep"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]
FIGURES = ["lg_nh", "zt_high_dbohm", "bw_high_ghz", "peak_high_db", "resp_1g5_high_db",
           "zt_low_dbohm", "bw_low_ghz", "peak_low_db", "resp_1g5_low_db", "step_db"]
COLUMNS = [("L_G nH", "lg_nh", "{:.1f}"),
           ("high dBOhm", "zt_high_dbohm", "{:.2f}"), ("high BW GHz", "bw_high_ghz", "{:.3f}"),
           ("high pk dB", "peak_high_db", "{:.2f}"), ("high at 1.5 GHz dB", "resp_1g5_high_db", "{:.2f}"),
           ("low dBOhm", "zt_low_dbohm", "{:.2f}"), ("low BW GHz", "bw_low_ghz", "{:.3f}"),
           ("low pk dB", "peak_low_db", "{:.2f}"), ("low at 1.5 GHz dB", "resp_1g5_low_db", "{:.2f}"),
           ("step dB", "step_db", "{:.2f}")]


class SweepError(Exception):
    """The sim's folder cannot give the table."""


def printed(path):
    """{name: value} of the `name = number` lines of a post.log."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no such file")
    out = {}
    with open(path) as fh:
        for line in fh:
            found = re.match(r"^(\w+) = (\S+)$", line.strip())
            if found:
                try:
                    out[found[1]] = float(found[2])
                except ValueError:
                    raise SweepError(f"{path}: unparsed value in {line.strip()}") from None
    missing = [name for name in FIGURES if name not in out]
    if missing:
        raise SweepError(f"{path}: no {', '.join(missing)}")
    return out


def corner_of(folder):
    """The corner of a run folder named CORNER_lg_scale_VALUE."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder.startswith(corner + "_lg_scale_"):
            return corner
    raise SweepError(f"run folder {folder}: not CORNER_lg_scale_VALUE of a known corner")


def runs(sim_out):
    """{corner: [figures, sorted by L_G]} of every run of the bench."""
    folder = os.path.join(sim_out, "spec", BENCH)
    if not os.path.isdir(folder):
        raise SweepError(f"{folder}: no such folder")
    out = {}
    for name in sorted(os.listdir(folder)):
        out.setdefault(corner_of(name), []).append(printed(os.path.join(folder, name, "post.log")))
    if sorted(out) != sorted(CORNERS):
        raise SweepError(f"{folder}: runs at {', '.join(sorted(out)) or 'no corner'}, not at {', '.join(CORNERS)}")
    values = None
    for corner in CORNERS:
        out[corner].sort(key=lambda r: r["lg_nh"])
        these = [round(r["lg_nh"], 6) for r in out[corner]]
        if values is not None and these != values:
            raise SweepError(f"{corner} holds L_G {these} nH, another corner {values} nH")
        values = these
    return out


def commit():
    """The commit that the sweep ran on, with a word if tracked files differed from it."""
    def git(*args):
        done = subprocess.run(["git", "-C", ROOT, *args], capture_output=True, text=True)
        if done.returncode != 0:
            raise SweepError(f"git {' '.join(args)}: {done.stderr.strip()}")
        return done.stdout.strip()
    head = git("rev-parse", "--short", "HEAD")
    return head + (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def table(sim_out, command, seconds, ran_on):
    got = runs(sim_out)
    view = rt.core_view(os.path.join(sim_out, "spec"), BENCH) or "not read"
    count = sum(len(r) for r in got.values())
    lines = [f"Made by `make lg-sweep` on commit {ran_on}: `{command}`, {count} runs in {seconds} s."
             f" TIA core: {view}. Midband is 50 MHz; 'at 1.5 GHz' is the response there against midband.", "",
             "| corner | " + " | ".join(title for title, _, _ in COLUMNS) + " |",
             "|---|" + "---|" * len(COLUMNS)]
    for corner in CORNERS:
        for r in got[corner]:
            lines.append(f"| {corner} | " + " | ".join(form.format(r[key]) for _, key, form in COLUMNS) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit(__doc__)
    try:
        text = table(argv[1], argv[2], argv[3], commit())
    except SweepError as err:
        sys.exit(f"lg_sweep_table: {err}")
    if len(argv) == 4:
        print(text, end="")
        return
    doc = open(argv[4]).read()
    a, b = "<!-- lg_sweep -->", "<!-- /lg_sweep -->"
    if a not in doc or b not in doc:
        sys.exit(f"{argv[4]}: no {a} ... {b} block")
    head, rest = doc.split(a, 1)
    with open(argv[4], "w") as fh:
        fh.write(head + a + "\n" + text + b + rest.split(b, 1)[1])


if __name__ == "__main__":
    main(sys.argv)
