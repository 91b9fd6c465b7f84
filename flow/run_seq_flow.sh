#!/bin/sh
# Runs the stock OpenROAD flow on the sequencer in build/seq_flow, then times the routed block at
# the slow and the fast corner, one corner a session, and prints the figures of bench seq_flow.
# Exits non-zero if a step fails or a report lacks a section.
set -u
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(pwd)
work=$root/build/seq_flow
results=$work/results/ihp-sg13g2/akela_seq/base
lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
# at most two cores: the machine is shared with other runs
cores=$(nproc)
[ "$cores" -gt 2 ] && cores=2

rm -rf "$work"
mkdir -p "$work"

# FLOW
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$cores" finish >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "run_seq_flow.sh: the flow failed (build/seq_flow/flow.log)" >&2
    exit 1
fi
echo "run_seq_flow.sh: flow done in $(( $(date +%s) - start )) s on $cores cores" >&2

# TIMING, ONE CORNER A SESSION
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    if ! SEQ_RESULTS="$results" SEQ_LIBERTY="$liberty" SEQ_SDC="$root/flow/akela_seq.sdc" \
            openroad -exit -no_init -threads 1 "$root/flow/seq_timing.tcl" >"$work/timing_$corner.rpt" 2>&1; then
        tail -n 30 "$work/timing_$corner.rpt" >&2
        echo "run_seq_flow.sh: timing at $corner failed (build/seq_flow/timing_$corner.rpt)" >&2
        exit 1
    fi
done

# FIGURES
exec python3 "$root/tools/seq_flow_report.py" \
    --route-log "$work/logs/ihp-sg13g2/akela_seq/base/5_2_route.log" \
    --drc "$work/reports/ihp-sg13g2/akela_seq/base/5_route_drc.rpt" \
    --slow "$work/timing_slow.rpt" --fast "$work/timing_fast.rpt"
