# RECORDS OUTSIDE CI
# Neither target gates anything. Each writes its document in doc/ from the runs that it made.

CROSSED_CONFIG  := signoff/crossed/akela_rx_crossed.toml
CROSSED_CORNERS ?= ss_cold_bcs ff_hot_1v08 ff_cold_wcs fs_cold_1v08 sf_cold_1v08
CROSSED_BENCHES ?= ac stab startup pdown wake
CROSSED_JOBS    ?= 4
CROSSED_RUNS     = $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),build/crossed/$(corner)/$(bench).log))

MISMATCH_CORNER  ?= ss_cold
MISMATCH_CORNERS ?= tt $(MISMATCH_CORNER)
MISMATCH_SAMPLES ?= 100
MISMATCH_JOBS    ?= 4

.PHONY: crossed crossed-runs mismatch FORCE

# CROSSED CORNERS
# Every sim gets its own --out. By default a sim of one bench empties and locks one folder whatever
# the corner, so a second sim would stop on the lock or erase the first one's runs. A failed row or
# run is recorded, not fatal.
crossed: netlist seq
	$(MAKE) --no-print-directory -j $(CROSSED_JOBS) crossed-runs
	$(PYTHON) tools/crossed_table.py doc/crossed_corners.md $(CROSSED_RUNS)

crossed-runs: $(CROSSED_RUNS)

build/crossed/%.log: FORCE
	@mkdir -p $(@D)
	@command="signoff sim $(CROSSED_CONFIG) $(*F) --corner $(*D) -j 1 --out build/crossed/$*"; \
	echo "command: $$command" > $@; \
	$$command >> $@ 2>&1; echo "exit: $$?" >> $@; \
	echo "crossed: $* $$(tail -n 1 $@)"

FORCE:

# MISMATCH
# One corner at a time, its samples MISMATCH_JOBS at once.
mismatch: netlist seq
	@mkdir -p build/mismatch
	@for corner in $(MISMATCH_CORNERS); do \
	  command="signoff sim signoff/akela_rx.toml wake --corner $$corner --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch/$$corner"; \
	  echo "$$command"; \
	  echo "command: $$command" > build/mismatch/$$corner.log; \
	  $$command >> build/mismatch/$$corner.log 2>&1; echo "exit: $$?" >> build/mismatch/$$corner.log; \
	done
	$(PYTHON) tools/mismatch_summary.py doc/mismatch.md $(MISMATCH_CORNERS:%=build/mismatch/%)
