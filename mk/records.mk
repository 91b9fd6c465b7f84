# RECORDS OUTSIDE CI
# No target here gates anything. Each writes its document in doc/ from the runs that it made.

CROSSED_CONFIG  := signoff/crossed/akela_rx_crossed.toml
CROSSED_CORNERS ?= ss_cold_bcs ff_hot_1v08 ff_cold_wcs fs_cold_1v08 sf_cold_1v08
CROSSED_BENCHES ?= ac stab startup pdown wake
CROSSED_JOBS    ?= 4
CROSSED_RUNS     = $(foreach corner,$(CROSSED_CORNERS),$(foreach bench,$(CROSSED_BENCHES),build/crossed/$(corner)/$(bench).log))

MISMATCH_CONFIG ?= signoff/mismatch/akela_rx_mismatch.toml
MISMATCH_DOC    ?= doc/mismatch.md
MISMATCH_JOBS   ?= 2

WAKE_WINDOW_CONFIG ?= signoff/wake_window/akela_rx_wake_window.toml
WAKE_WINDOW_JOBS   ?= 2

.PHONY: crossed crossed-runs mismatch wake-window FORCE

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

# MISMATCH AND THE FAST WINDOW
# signoff judges the rows; a missed row ends signoff run with exit 1 and is still recorded, so the
# document is written from report.json whatever the exit. A run that leaves no report fails there.
mismatch: netlist seq layout
	@mkdir -p build
	command="signoff run $(MISMATCH_CONFIG) --only spec -j $(MISMATCH_JOBS) --out build/mismatch"; \
	echo "command: $$command" > build/mismatch.log; \
	$$command >> build/mismatch.log 2>&1; echo "exit: $$?" >> build/mismatch.log
	$(PYTHON) tools/mismatch_summary.py $(MISMATCH_DOC) build/mismatch/report.json build/mismatch.log

wake-window: netlist seq layout
	@mkdir -p build
	command="signoff run $(WAKE_WINDOW_CONFIG) --only spec -j $(WAKE_WINDOW_JOBS) --out build/wake_window"; \
	echo "command: $$command" > build/wake_window.log; \
	$$command >> build/wake_window.log 2>&1; echo "exit: $$?" >> build/wake_window.log
	$(PYTHON) tools/wake_window.py doc/wake_window.md build/wake_window/report.json build/wake_window.log

# INPUT RANGE
# The link bench with its light scaled by factors of two from 40 uA, down and up, at each corner. A
# run waits for the one before it in its direction and is skipped once both ranges have failed there.
# The floor and the ceiling are the ends of these lists. Each log is written aside and moved in place
# when its sim ends, so an interrupted run is made again.
INRANGE_CONFIG  := signoff/inrange/akela_rx_inrange.toml
INRANGE_CORNERS ?= tt ss_cold
INRANGE_DOWN    ?= 40 20 10 5 2.5 1.25 0.625
INRANGE_UP      ?= 40 80 160 320 640 1280 2560
INRANGE_JOBS    ?= 3
INRANGE_OMAS     = $(sort $(INRANGE_DOWN) $(INRANGE_UP))
INRANGE_RUNS     = $(foreach corner,$(INRANGE_CORNERS),$(INRANGE_OMAS:%=build/inrange/$(corner)/%.log))
INRANGE_NOISE    = $(INRANGE_CORNERS:%=build/inrange/noise/%.log)
INRANGE_BUILT   := $(NETLIST) build/netlist/seq.spice build/layout/tia_core.gds

# "20:40 10:20 ...": each OMA of a list with the one before it
inrange_pairs = $(filter-out :%,$(join $(wordlist 2,$(words $(1)),$(1)),$(addprefix :,$(1))))

.PHONY: input-range input-range-runs

input-range: netlist seq
	@test -f build/layout/tia_core.gds || { echo "input-range: no build/layout/tia_core.gds, run make layout" >&2; exit 1; }
	$(MAKE) --no-print-directory -j $(INRANGE_JOBS) input-range-runs
	$(PYTHON) tools/input_range.py doc/input_range.md $(INRANGE_NOISE) -- $(INRANGE_RUNS)

input-range-runs: $(INRANGE_RUNS) $(INRANGE_NOISE)

$(foreach corner,$(INRANGE_CORNERS),\
  $(foreach oma,$(INRANGE_OMAS),$(eval build/inrange/$(corner)/$(oma).log: build/inrange/decks/link_$(oma)u.sp))\
  $(foreach pair,$(call inrange_pairs,$(INRANGE_DOWN)) $(call inrange_pairs,$(INRANGE_UP)),\
    $(eval build/inrange/$(corner)/$(word 1,$(subst :, ,$(pair))).log: build/inrange/$(corner)/$(word 2,$(subst :, ,$(pair))).log)))

build/inrange/decks/link_%u.sp: tools/inrange_deck.py benches/link.sp benches/link.py
	$(PYTHON) tools/inrange_deck.py $* $@

# The one prerequisite log, if any, is the run before this one in its direction. The check exits 3
# to stop the direction and prints why, which becomes this run's log.
build/inrange/%.log: $(INRANGE_CONFIG) benches/link_each.py benches/link.py $(INRANGE_BUILT)
	@mkdir -p $(@D)
	@previous="$(filter build/inrange/%.log,$^)"; \
	if [ -n "$$previous" ]; then \
	  $(PYTHON) tools/input_range.py --go $$previous > $@.part; go=$$?; \
	  if [ $$go = 3 ]; then mv $@.part $@; echo "input-range: $* $$(cat $@)"; exit 0; fi; \
	  [ $$go = 0 ] || { rm -f $@.part; exit 1; }; \
	fi; \
	command="signoff sim $(INRANGE_CONFIG) link --corner $(*D) -D oma=$(*F) -j 1 --out build/inrange/$*"; \
	echo "command: $$command" > $@.part; start=$$(date +%s); \
	$$command >> $@.part 2>&1; status=$$?; \
	echo "seconds: $$(( $$(date +%s) - start ))" >> $@.part; echo "exit: $$status" >> $@.part; \
	mv $@.part $@; echo "input-range: $* $$(tail -n 1 $@)"

build/inrange/noise/%.log: benches/noise.sp benches/noise_post.py $(INRANGE_BUILT)
	@mkdir -p $(@D)
	@command="signoff sim signoff/akela_rx.toml noise --corner $* -j 1 --out build/inrange/noise/$*"; \
	echo "command: $$command" > $@.part; start=$$(date +%s); \
	$$command >> $@.part 2>&1; status=$$?; \
	echo "seconds: $$(( $$(date +%s) - start ))" >> $@.part; echo "exit: $$status" >> $@.part; \
	mv $@.part $@; echo "input-range: noise $* $$(tail -n 1 $@)"
