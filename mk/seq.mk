# Make rules of the wake-up sequencer; included from the Makefile, run from the repository root.
#   make seq         synthesise rtl/akela_seq.sv (Yosys, syn/seq.ys) and write build/netlist/seq.spice
#   make seq_tb      Icarus self-checking bench on the RTL; prints one line, `failures = N`
#   make seq_tb_gl   the same bench on the synthesised gate netlist
#   make seq_reset   Icarus reset test on the RTL and the gate netlist; prints `unknown_outputs = N`
#   make seq_flow    the stock OpenROAD flow in build/seq_flow, then timing at the slow and fast
#                    corners; prints the routing violations, the slacks and the derate
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME

.PHONY: seq seq_tb seq_tb_gl seq_reset seq_flow

seq: build/netlist/seq.spice

build/netlist/seq.spice: rtl/akela_seq.sv syn/seq.ys tools/seq2spice.py
	@mkdir -p build/seq build/netlist
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log -c syn/seq.ys
	python3 tools/seq2spice.py build/seq/akela_seq_syn.json $@

seq_tb:
	@sh tb/run_seq_tb.sh rtl

seq_tb_gl: build/netlist/seq.spice
	@sh tb/run_seq_tb.sh gl

seq_reset:
	@sh tb/run_seq_reset.sh

seq_flow:
	@sh flow/run_seq_flow.sh
