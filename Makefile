# Stohold build and checks

CELLS := pfd cp_main cp_comp cp_amp comp_int ota lpf vco_tail vco_ring phase_buf sampler_load divider divider_dummy bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
LOOP_RUN := build/signoff/stohold.sim.loop/spec/loop/tt

# The benches that signoff starts call python3, which must be the environment's.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv netlists lock lock-full test unit signoff pending clean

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

lock: venv netlists extract
	signoff sim signoff/stohold.toml loop --corner tt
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
