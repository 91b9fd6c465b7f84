#!/bin/sh
# Runs the sequencer's self-checking bench in Icarus and prints its one line, `failures = N`.
# Usage (from the repository root): sh tb/run_seq_tb.sh [rtl|gl]
#   rtl (default): rtl/akela_seq.sv;  gl: the synthesised gate netlist build/seq/akela_seq_syn.v
# Exits non-zero only if the simulation cannot run (compile error, no result line).
set -u
mode=${1:-rtl}
KIT=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
# under signoff every corner has its own folder, so parallel runs share no files
out=${SIGNOFF_DIR:-build/seq_tb}
mkdir -p "$out"
case "$mode" in
    rtl) dut=rtl/akela_seq.sv ;;
    gl)  dut=build/seq/akela_seq_syn.v ;;
    *)   echo "run_seq_tb.sh: unknown mode $mode" >&2; exit 2 ;;
esac
[ -f "$dut" ] || { echo "run_seq_tb.sh: $dut is missing" >&2; exit 1; }
iverilog -g2012 -o "$out/seq_tb_$mode.vvp" -s seq_tb \
    tb/seq_tb.sv tb/seq_ref.sv "$dut" "$KIT/sg13g2_stdcell.v" "$KIT/sg13g2_udp.v" \
    >"$out/compile_$mode.log" 2>&1 || { cat "$out/compile_$mode.log" >&2; exit 1; }
vvp -n "$out/seq_tb_$mode.vvp" >"$out/run_$mode.log" 2>&1 || { cat "$out/run_$mode.log" >&2; exit 1; }
line=$(grep -E '^failures = [0-9]+$' "$out/run_$mode.log" | tail -n 1)
[ -n "$line" ] || { echo "run_seq_tb.sh: no result line" >&2; cat "$out/run_$mode.log" >&2; exit 1; }
echo "$line"
