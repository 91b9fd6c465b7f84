# RECORDS OUTSIDE CI
# No target here gates anything. Each writes its document in doc/ from the runs that it made.

MISMATCH_CONFIG ?= signoff/mismatch/akela_rx_mismatch.toml
MISMATCH_DOC    ?= doc/mismatch.md
MISMATCH_JOBS   ?= 2

WAKE_WINDOW_CONFIG ?= signoff/wake_window/akela_rx_wake_window.toml
WAKE_WINDOW_JOBS   ?= 2

.PHONY: margins mismatch wake-window

# MARGINS
# The margin configuration runs in CI; this writes its document from the last such run (RUN names it).
margins:
	$(PYTHON) tools/margin_table.py build/signoff/akela_rx_margin "$(RUN)" doc/margins.md

# MISMATCH AND THE FAST WINDOW
# signoff judges the rows; a missed row ends signoff run with exit 1 and is still recorded, so the
# document is written from report.json whatever the exit. A run that leaves no report fails there.
mismatch: netlist seq layout
	@mkdir -p build
	command="signoff run $(MISMATCH_CONFIG) --only spec -j $(MISMATCH_JOBS) --out build/mismatch"; \
	echo "command: $$command    # on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells netlist benches || echo ' with uncommitted changes')" > build/mismatch.log; \
	$$command >> build/mismatch.log 2>&1; echo "exit: $$?" >> build/mismatch.log
	$(PYTHON) tools/mismatch_summary.py $(MISMATCH_DOC) build/mismatch/report.json build/mismatch.log

wake-window: netlist seq layout
	@mkdir -p build
	command="signoff run $(WAKE_WINDOW_CONFIG) --only spec -j $(WAKE_WINDOW_JOBS) --out build/wake_window"; \
	echo "command: $$command    # on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells netlist benches || echo ' with uncommitted changes')" > build/wake_window.log; \
	$$command >> build/wake_window.log 2>&1; echo "exit: $$?" >> build/wake_window.log
	$(PYTHON) tools/wake_window.py doc/wake_window.md build/wake_window/report.json build/wake_window.log

# INPUT RANGE
# The link bench through signoff/inrange, one `signoff run --only spec` a light, both corners at once.
# Each run is named OMAu_AVERAGEu. The OMA sweep scales the light by factors of two from 40 uA, down
# and up, with its average at OMA/2. The steady-light sweep keeps the nominal 40 uA OMA and doubles
# the average from 20 uA. Both start from the nominal run 40u_20u. A run waits for the one before it
# in its direction and is skipped once no range received at any corner there, as read from that
# run's report.json. The floor and the ceiling are the ends of these lists. Each log is written aside
# and moved in place when its run ends, so an interrupted run is made again.
INRANGE_CONFIG  := signoff/inrange/akela_rx_inrange.toml
INRANGE_CORNERS ?= tt ss_cold
INRANGE_DOWN    ?= 40 20 10 5 2.5 1.25 0.625
INRANGE_UP      ?= 40 80 160 320 640 1280 2560
LIGHT_OMA       := 40
LIGHT_AVERAGES  ?= 20 40 80 160 320 640 1280 2560
# signoff runs at once (the three directions apart), and sims at once in each run (one a corner)
INRANGE_JOBS    ?= 1
INRANGE_CORES   ?= 2
INRANGE_BUILT   := $(NETLIST) build/netlist/seq.spice build/layout/tia_core.gds

# OMA -> the run of the OMA sweep, OMAu_(OMA/2)u
oma_run = $(1)u_$(shell awk 'BEGIN { printf "%g", $(1) / 2 }')u
INRANGE_DOWN_RUNS = $(foreach oma,$(INRANGE_DOWN),$(call oma_run,$(oma)))
INRANGE_UP_RUNS   = $(foreach oma,$(INRANGE_UP),$(call oma_run,$(oma)))
LIGHT_RUNS        = $(LIGHT_AVERAGES:%=$(LIGHT_OMA)u_%u)
INRANGE_RUNS      = $(sort $(INRANGE_DOWN_RUNS) $(INRANGE_UP_RUNS) $(LIGHT_RUNS))
INRANGE_LOGS      = $(INRANGE_RUNS:%=build/inrange/%.log)
LIGHT_LOGS        = $(LIGHT_RUNS:%=build/inrange/%.log)
INRANGE_NOISE     = $(INRANGE_CORNERS:%=build/inrange/noise/%.log)

# "b:a c:b ...": each run of a list with the one before it
inrange_pairs = $(filter-out :%,$(join $(wordlist 2,$(words $(1)),$(1)),$(addprefix :,$(1))))

.PHONY: input-range input-range-runs light-range light-range-runs

input-range: netlist seq
	@test -f build/layout/tia_core.gds || { echo "input-range: no build/layout/tia_core.gds, run make layout" >&2; exit 1; }
	$(MAKE) --no-print-directory -j $(INRANGE_JOBS) input-range-runs
	$(PYTHON) tools/input_range.py doc/input_range.md $(INRANGE_NOISE) -- $(INRANGE_LOGS)

input-range-runs: $(INRANGE_LOGS) $(INRANGE_NOISE)

# the steady-light sweep alone, its table printed; make input-range writes it into doc/input_range.md
light-range: netlist seq
	@test -f build/layout/tia_core.gds || { echo "light-range: no build/layout/tia_core.gds, run make layout" >&2; exit 1; }
	$(MAKE) --no-print-directory -j $(INRANGE_JOBS) light-range-runs
	$(PYTHON) tools/input_range.py --light $(LIGHT_LOGS)

light-range-runs: $(LIGHT_LOGS)

$(foreach run,$(INRANGE_RUNS),$(eval build/inrange/$(run).log: build/inrange/decks/link_$(run).sp))
$(foreach pair,$(call inrange_pairs,$(INRANGE_DOWN_RUNS)) $(call inrange_pairs,$(INRANGE_UP_RUNS)) $(call inrange_pairs,$(LIGHT_RUNS)),\
  $(eval build/inrange/$(word 1,$(subst :, ,$(pair))).log: build/inrange/$(word 2,$(subst :, ,$(pair))).log))

build/inrange/decks/link_%.sp: tools/inrange_deck.py benches/link.sp benches/link.py
	$(PYTHON) tools/inrange_deck.py $(subst u_, ,$(patsubst %u,%,$*)) $@

# The one prerequisite log, if any, is the run before this one in its direction. The check exits 3
# to stop the direction and prints why, which becomes this run's log. signoff run exits 1 when a
# row misses, which is a result here and is read from report.json.
build/inrange/%.log: $(INRANGE_CONFIG) benches/link_each.py benches/link.py $(INRANGE_BUILT)
	@mkdir -p $(@D)
	@previous="$(filter build/inrange/%.log,$^)"; \
	if [ -n "$$previous" ]; then \
	  $(PYTHON) tools/input_range.py --go $$previous > $@.part; go=$$?; \
	  if [ $$go = 3 ]; then mv $@.part $@; echo "input-range: $* $$(cat $@)"; exit 0; fi; \
	  [ $$go = 0 ] || { rm -f $@.part; exit 1; }; \
	fi; \
	light="$(subst u_, ,$(patsubst %u,%,$*))"; set -- $$light; \
	command="signoff run $(INRANGE_CONFIG) --only spec -D oma=$$1 -D average=$$2 -j $(INRANGE_CORES) --out build/inrange/$*"; \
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
