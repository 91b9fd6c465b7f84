#!/bin/bash
# The L_G sweep through signoff: lg_scale over LG_SCALES (of the drawn 20 nH) at the four locked corners,
# then its table in doc/design-equations.md and doc/img/lg_sweep.png. A failed run stops it before
# either is written.
set -euo pipefail
cd "$(dirname "$0")/.."
scales=${LG_SCALES:-0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1}
out=build/lg_sweep
command="signoff sim signoff/lg_sweep/lg_sweep.toml lg_sweep --at lg_scale=$scales -j ${LG_JOBS:-2} --out $out"
mkdir -p build
echo "$command"
start=$(date +%s)
if ! $command > build/lg_sweep.log 2>&1; then
  tail -n 20 build/lg_sweep.log >&2
  echo "lg_sweep: the sim failed, see build/lg_sweep.log" >&2
  exit 1
fi
seconds=$(( $(date +%s) - start ))
python3 tools/lg_sweep_table.py "$out" "$command" "$seconds" doc/design-equations.md
python3 tools/plot_lg_sweep.py "$out" doc/img/lg_sweep.png
echo "lg_sweep: $seconds s, table in doc/design-equations.md, plot in doc/img/lg_sweep.png"
