#!/usr/bin/env python3
"""Copy the model bench's plots of one run into doc/img/ (committed, so generated: never edit them there).

    python3 tools/model_plots.py [RUN_FOLDER]

RUN_FOLDER is the model bench's folder at tt, by default that of
`signoff sim signoff/akela_rx.toml model --corner tt -j 1 --samples 0 --out build/q/model_tt`.
It copies eye_high.png, eye_low.png (2.5 Gb/s PRBS-7 eyes) and model_ac.png (the model's high-range
response against the chain deck's) as doc/img/model_eye_high.png, doc/img/model_eye_low.png and
doc/img/model_ac.png, and fails if one is missing."""
import os
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT = os.path.join(ROOT, "build/q/model_tt/spec/model/tt")
PLOTS = {"eye_high.png": "model_eye_high.png", "eye_low.png": "model_eye_low.png", "model_ac.png": "model_ac.png"}


def main(argv):
    run = argv[1] if len(argv) > 1 else DEFAULT
    missing = [name for name in PLOTS if not os.path.isfile(os.path.join(run, name))]
    if missing:
        print(f"model_plots: {run}: no {', '.join(missing)}", file=sys.stderr)
        return 1
    for name, target in PLOTS.items():
        shutil.copyfile(os.path.join(run, name), os.path.join(ROOT, "doc/img", target))
        print(f"doc/img/{target} from {os.path.join(run, name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
