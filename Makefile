# Stohold build and checks

CELLS := pfd cp_main cp_comp cp_amp comp_int ota lpf preset_buf vco_tail vco_ring phase_buf sampler_load divider divider_dummy prescaler bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
LOOP_RUN := build/signoff/stohold.sim.loop/spec/loop/tt

# The benches that signoff starts call python3, which must be the environment's.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlists lock lock-full test unit signoff pending clean comp-off crossings tuning phases-wide

all: netlists

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# Netlist one leaf as a subcircuit, keeping only its own .subckt
# Children (cp_amp inside cp_comp) come from their own netlists, so the loop deck holds each once.
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $*.full.spice $<
	awk -v top="$*" 'tolower($$1) == ".subckt" { keep = (tolower($$2) == top) } keep { print } tolower($$1) == ".ends" { keep = 0 }' \
	  $(@D)/$*.full.spice > $@
	@grep -qi '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# signoff sim prints a bench's output when the bench ends, so the bench's log is followed
# while it runs.
lock: venv netlists extract
	@rm -rf build/signoff/stohold.sim.loop; mkdir -p build; started=$$(date +%s); \
	signoff sim signoff/stohold.toml loop --corner tt > build/lock.log 2>&1 & sim=$$!; \
	while [ ! -f $(LOOP_RUN)/command.log ] && kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	[ -f $(LOOP_RUN)/command.log ] && tail -n +1 -f --pid=$$sim $(LOOP_RUN)/command.log; \
	status=0; wait $$sim || status=$$?; echo; cat build/lock.log; \
	echo "lock: signoff sim took $$(( $$(date +%s) - started )) s"; exit $$status
	$(PYTHON) bench/plot_lock.py $(LOOP_RUN) doc/plots/lock_tt.png

# The whole loop on transistors from the 0.5 ns step until it settles, at tt: about
# two hours of CPU, so it runs outside CI and its result is recorded in the README.
lock-full: venv netlists extract
	signoff sim bench/lock_full.toml full --corner tt

unit: venv
	$(PYTHON) -m pytest -q tests

# The drawn ring is signed off on its own first, then the whole PLL with the extracted ring.
# signoff starts the runs in the order of the specification's rows, which puts the six ring
# runs and the thirty phase samples ahead of the loop benches, the longest path, so it gets
# two slots a core. Every simulation then waits for one of the core tokens in build/tokens,
# so no more run at once than there are cores: with about two runs a core, every run's CPU
# time rose by half to four fifths.
CORES := $(shell nproc)
signoff: venv netlists extract
	@rm -rf build/tokens; status=0; \
	signoff run signoff/vco_ring.toml -j $(CORES) || status=$$?; \
	STOHOLD_TOKENS=$(CURDIR)/build/tokens STOHOLD_CORES=$(CORES) STOHOLD_JOBS=3 \
	  signoff run signoff/stohold.toml -j $$(( 2 * $(CORES) )) || status=$$?; exit $$status

# What the leakage compensation buys: the loop bench's settling run, the holdover and the
# spur bench at every corner with 1 uA of leakage, with comp_en and ota_en high and low, and
# at ss with compensation on at 0 and 2 uA. It runs outside CI, and bench/comp_table.py
# prints the datasheet's two tables from the runs' logs. signoff sim exits non-zero where a
# run misses a row, as the runs with compensation off do by design, so the target's status is
# comp_table.py's, which fails on a missing run, a log that it cannot read or a failed bench.
COMP_RUNS := build/comp_off
comp-off: venv netlists extract
	@rm -rf build/tokens $(COMP_RUNS); mkdir -p $(COMP_RUNS); status=0; pids=""; \
	export STOHOLD_TOKENS=$(CURDIR)/build/tokens STOHOLD_CORES=$(CORES); \
	for bench in settle spur holdover; do \
	  signoff sim bench/comp_off.toml $$bench --corner tt,ss,ff --at comp=1,0 -j 6 --out $(COMP_RUNS)/$$bench \
	    > $(COMP_RUNS)/$$bench.log 2>&1 & pids="$$pids $$!"; \
	  signoff sim bench/comp_off.toml $$bench --corner ss --at leak=0,2e-6 -j 2 --out $(COMP_RUNS)/$${bench}_leak \
	    > $(COMP_RUNS)/$${bench}_leak.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || true; done; \
	grep -h "^row .*missed" $(COMP_RUNS)/*.log || true; \
	$(PYTHON) bench/comp_table.py $(COMP_RUNS) || status=$$?; exit $$status

# Each block's shortest bench once at the crossings of the specification's ranges (ss cold,
# ff hot at 1.71 V, and the passives against the transistors), outside CI, one signoff sim a
# bench and corner so that every log holds signoff's verdict at that corner. Every result goes
# into doc/crossings_table.rst, misses and failed benches too, and the target fails on either.
CROSS_RUNS := build/crossings
CROSS_CORNERS := ss_cold ff_hot ff_rc_high ss_rc_low
CROSS_BENCHES := loop model ring spur holdover divider pfd
crossings: venv netlists extract
	@run="on commit $$(git rev-parse --short HEAD)"; git diff --quiet HEAD || run="$$run with changes not committed"; \
	rm -rf build/tokens $(CROSS_RUNS); pids=""; \
	export STOHOLD_TOKENS=$(CURDIR)/build/tokens STOHOLD_CORES=$(CORES); \
	for bench in $(CROSS_BENCHES); do \
	  mkdir -p $(CROSS_RUNS)/$$bench; \
	  for corner in $(CROSS_CORNERS); do \
	    signoff sim bench/crossings.toml $$bench --corner $$corner -j 2 --out $(CROSS_RUNS)/$$bench/$$corner \
	      > $(CROSS_RUNS)/$$bench/$$corner.log 2>&1 & pids="$$pids $$!"; \
	  done; \
	done; \
	for pid in $$pids; do wait $$pid || true; done; \
	$(PYTHON) bench/crossings_table.py $(CROSS_RUNS) doc/crossings_table.rst --run "$$run"

# Tuning curves of every band at 13 points of vctrl, at every corner at -40, 27 and 125 C,
# outside CI. The runs take core tokens like the sign-off's, and the plot names the commit.
TUNING_RUNS := build/tuning
tuning: venv netlists extract
	@run="make tuning on commit $$(git rev-parse --short HEAD)"; git diff --quiet HEAD || run="$$run with changes not committed"; \
	mkdir -p $(TUNING_RUNS); \
	export STOHOLD_TOKENS=$(CURDIR)/build/tokens STOHOLD_CORES=$(CORES); \
	signoff sim bench/tuning.toml tuning --corner tt,ss,ff --at temp=-40,27,125 -j 9 --out $(TUNING_RUNS) \
	  > $(TUNING_RUNS)/tuning.log 2>&1 || { tail -n 20 $(TUNING_RUNS)/tuning.log; exit 1; }; \
	$(PYTHON) bench/plot_tuning.py $(TUNING_RUNS) doc/plots/tuning.png --run "$$run"

# The specification's phase spacing on 90 more mismatch samples at tt, row phase_spacing_90
# of bench/phases_wide.toml. signoff's second draw (--seed 1, seeds 10001 to 10090) shares
# no part with the sign-off's 30 (seeds 1 to 30). It takes about three times the CPU of the
# sign-off's 30 samples at tt, more than CI's budget leaves, so it runs outside CI and its
# result is recorded in the datasheet. signoff sim exits non-zero on a missed row or a failed
# run, and so does the target.
WIDE_RUNS := build/phases_wide
phases-wide: venv netlists extract
	@run="make phases-wide on commit $$(git rev-parse --short HEAD)"; git diff --quiet HEAD || run="$$run with changes not committed"; \
	rm -rf build/tokens $(WIDE_RUNS); mkdir -p $(WIDE_RUNS); status=0; \
	export STOHOLD_TOKENS=$(CURDIR)/build/tokens STOHOLD_CORES=$(CORES); \
	signoff sim bench/phases_wide.toml phases --corner tt --seed 1 -j $$(( 2 * $(CORES) )) --out $(WIDE_RUNS)/sim \
	  > $(WIDE_RUNS)/phases.log 2>&1 || status=$$?; \
	grep -E "^(row|phases tt)" $(WIDE_RUNS)/phases.log || tail -n 20 $(WIDE_RUNS)/phases.log; \
	echo "phases-wide: $$run, exit $$status"; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The pending list is printed whatever the verdict, and the verdict is kept.
test: venv netlists
	$(MAKE) unit
	@status=0; $(MAKE) signoff || status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# The controller through the stock OpenROAD flow on one thread, into build/flow
FLOW_HOME ?= /opt/orfs/flow
.PHONY: flow
flow:
	FLOW_HOME=$(FLOW_HOME) flow/stohold_ctrl.sh

# The ring oscillator drawn with Magic's sky130 rules, into build/layout
# Magic exits with 0 after a script error, so success is read from the GDS it writes last.
.PHONY: layout layout-plot
layout:
	rm -f build/layout/vco_ring.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_ring.tcl
	test -s build/layout/vco_ring.gds

# The drawn ring extracted with coupling capacitance and its parallel fingers merged
.PHONY: extract
extract: layout build/netlist/vco_ring.spice
	rm -f build/layout/vco_ring_merged.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/vco_ring_extract.tcl
	test -s build/layout/extract/vco_ring.spice
	python3 layout/merge_fingers.py build/layout/extract/vco_ring.spice build/netlist/vco_ring.spice \
	  build/layout/vco_ring_merged.spice

layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot_layout.py build/layout/vco_ring.gds doc/plots/vco_ring_layout.png

clean:
	rm -rf build
