# Akela-RX: build the netlists, run the benches and the tests.
#   make netlist   xschem leaf cells -> build/netlist/*.spice
#   make seq       the sequencer: Yosys to kit cells -> build/netlist/seq.spice
#   make seq_tb    the sequencer's self-checking Icarus bench (prints failures = N)
#   make seq_reset the sequencer's reset test, RTL and gate netlist (prints unknown_outputs = N)
#   make seq_flow  the sequencer through the stock OpenROAD flow, timed at slow and fast (build/seq_flow)
#   make sim       the whole receiver at typical: every bench once, figures printed
#   make test      the measurement code's tests and the sequencer's bench (fails unless failures = 0)
#   make signoff   signoff run, whole (only SIGNOFF PASS is signed off)
#   make lg-sweep  the L_G sweep over the four corners and both ranges (recorded in doc/)
#   make layout    the TIA core's GDS (build/layout/) and its picture, doc/img/tia_core_layout.png,
#                  which is generated from that GDS and committed
#   make wells     the ac rows at ss_cold with the drawn n-wells' junctions added (doc/wells.md)
#   make margins   doc/margins.md from the last run of signoff/akela_rx_margin.toml (crossed corners,
#                  L_G at -10 % and +10 %; RUN names that run)
#   make mismatch  wake-up with 100 fixed-seed samples at tt and ss_cold (doc/mismatch.md)
#   make wake-window  wake-up against fast_cycles at tt and ss_cold (doc/wake_window.md)
#   make input-range  the link bench with its light swept by factors of two, tt and ss_cold
#                  (doc/input_range.md)
#   make results, make datasheet, make plots
#                  the README's table, the datasheet's tables and the committed plots, from the last
#                  whole run in build/signoff/akela_rx (RUN names that run)
SHELL   := /bin/bash
PYTHON  ?= python3
CELLS   := lg tia_core bias postamp ocl
NETLIST := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BENCHES := ac noise stab wake link power pdown startup model
CORNER  ?= tt

.PHONY: all netlist sim test signoff lg-sweep results datasheet plots clean layout
all: netlist seq

netlist: $(NETLIST)

# xschem needs $HOME/.xschem, and parallel runs need an in-memory undo buffer (tool notes)
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) "$$HOME/.xschem"
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/netlist $(CURDIR)/$<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist: $@ has no .subckt $*" >&2; rm -f $@; exit 1; }

include mk/seq.mk
include mk/records.mk

sim: netlist seq layout
	@for b in $(BENCHES); do signoff sim signoff/akela_rx.toml $$b --corner $(CORNER) || exit 1; done

# the bench exits 0 whatever it counts, so its line is checked here
test: seq
	$(PYTHON) -m pytest -q tests
	@result="$$($(MAKE) -s --no-print-directory seq_tb)" || exit 1; echo "$$result"; \
	[ "$$result" = "failures = 0" ] || { echo "test: the sequencer's bench did not print failures = 0" >&2; exit 1; }

signoff: netlist seq layout
	signoff run signoff/akela_rx.toml

# the PNG is written after the GDS, from it
layout: build/netlist/tia_core.spice
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/tia_core.py

lg-sweep: netlist layout
	bash tools/lg_sweep.sh

clean:
	rm -rf build

# the README's table of results from the last whole run (RUN names that run)
results:
	python3 tools/results_table.py build/signoff/akela_rx "$(RUN)" README.md

# the datasheet's tables per range from the same run
datasheet:
	python3 tools/datasheet_tables.py build/signoff/akela_rx "$(RUN)" doc/datasheet.md

# the committed plots, from the last whole run's folders (CI's own outputs)
SPEC_RUN ?= build/signoff/akela_rx/spec
plots:
	python3 tools/plot_ac.py $(SPEC_RUN)/ac doc/img/ac_response.png
	python3 tools/plot_wake.py $(SPEC_RUN)/wake/tt doc/img/wake_tt.png
	python3 tools/model_plots.py $(SPEC_RUN)/model/tt
