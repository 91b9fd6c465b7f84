#!/usr/bin/env python3
"""Bit errors of each receiver of the link bench on its own, for the input range record.

Reads link.dat as benches/link.py does and takes the same decisions, but judges each receiver alone:
its own ready, its own preamble phase, its own errors and eye records. A receiver that cannot be
measured (ready not risen before the data, no defined phase) gets no figure and its reason on stderr,
while the other's figure is still printed. Fails (exit 1, no figure) on a missing, garbled or short file, or when
neither receiver can be measured."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import link  # noqa: E402
from wakeup import MeasureError, load  # noqa: E402

COLUMNS = {"high": (1, 4), "low": (2, 5)}     # outp - outn, ready


def errors_each(a):
    """{range: result of link.judged or MeasureError} of both receivers."""
    t, en = a[:, 0], a[:, 3]
    level = 0.5 * float(np.max(en))
    if level < 0.25:
        raise MeasureError("en never rises")
    bits = link.prbs7()
    out = {}
    for name, (column, ready) in COLUMNS.items():
        try:
            rise = link.rise_time(t, a[:, ready], level)
            if rise is None or rise >= link.T_DATA:
                raise MeasureError(f"ready of the {name}-range receiver had not risen before the data start")
            out[name] = link.judged(link.decide(t, a[:, column], bits), bits)
        except MeasureError as error:
            out[name] = error
    return out


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "link.dat")
    try:
        found = errors_each(load(path, 6, min_rows=100))
    except MeasureError as error:
        sys.stderr.write(f"link_each.py: {error}\n")
        return 1
    for name, value in found.items():
        if isinstance(value, MeasureError):
            sys.stderr.write(f"link_each.py: {name} range: {value}\n")
        else:
            link.print_result(name, value)
    return 0 if any(not isinstance(value, MeasureError) for value in found.values()) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
