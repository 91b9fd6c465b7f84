#!/bin/sh
# Runs the sequencer's reset test in Icarus on the RTL and on the synthesised gate netlist, and
# prints one line, `unknown_outputs = N`, the sum of both.
# Exits non-zero if a simulation cannot run (synthesis or compile error, no result line).
set -u
KIT=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
out=build/seq_reset
mkdir -p "$out"

# the gate netlist comes with build/netlist/seq.spice; its converter prints a figure, kept out of ours
make -s seq >"$out/synth.log" 2>&1 || { cat "$out/synth.log" >&2; exit 1; }

total=0
for mode in rtl gl; do
    case "$mode" in
        rtl) dut=rtl/akela_seq.sv; defines= ;;
        gl)  dut=build/seq/akela_seq_syn.v; defines=-DGATE_LEVEL ;;
    esac
    [ -f "$dut" ] || { echo "run_seq_reset.sh: $dut is missing" >&2; exit 1; }
    iverilog -g2012 $defines -o "$out/seq_reset_$mode.vvp" -s seq_reset_tb \
        tb/seq_reset_tb.sv "$dut" "$KIT/sg13g2_stdcell.v" "$KIT/sg13g2_udp.v" \
        >"$out/compile_$mode.log" 2>&1 || { cat "$out/compile_$mode.log" >&2; exit 1; }
    vvp -n "$out/seq_reset_$mode.vvp" >"$out/run_$mode.log" 2>&1 || { cat "$out/run_$mode.log" >&2; exit 1; }
    count=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$out/run_$mode.log" | tail -n 1)
    [ -n "$count" ] || { echo "run_seq_reset.sh: no result line ($mode)" >&2; cat "$out/run_$mode.log" >&2; exit 1; }
    total=$((total + count))
done
echo "unknown_outputs = $total"
