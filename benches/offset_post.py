"""Residual differential offset at the end of the wake bench, from its wake.dat."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wakeup import END_WINDOW, NCOLS, MeasureError, load  # noqa: E402


def residual_offset_mv(a):
    """Mean of outp - outn over the wake bench's last END_WINDOW, in mV."""
    t, outp, outn = a[:, 0], a[:, 2], a[:, 3]
    end = t >= t[-1] - END_WINDOW
    if np.count_nonzero(end) < 3:
        raise MeasureError("too few samples in the last 10 ns")
    return 1e3 * float(np.mean(outp[end] - outn[end]))


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "wake.dat")
    try:
        offset = residual_offset_mv(load(path, NCOLS))
    except MeasureError as error:
        sys.stderr.write(f"offset_post.py: {error}\n")
        return 1
    print(f"record: residual_offset_mv {offset:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
