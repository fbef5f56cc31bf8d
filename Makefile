# sameheightsynth: `make library` builds every listed cell, `make check` runs the tests and sign-off.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS ?= sa_xor2_1 sa_xnor2_1 sa_eq2_1 sa_cmpgt_1
SIGNOFF ?= signoff
JOBS ?= 2
SOURCES := $(filter-out sameheightsynth/block.py sameheightsynth/pin_access.py sameheightsynth/lengths.py \
	sameheightsynth/sleep.py sameheightsynth/block_sleep.py,$(wildcard sameheightsynth/*.py)) rules/sky130.toml template/sky130_hd.toml

export PYTHONHASHSEED := 0

.PHONY: all library cells extract views check test signoff pending rules template clean bench-cells

all: library

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet --editable '.[test]'
	touch $@

library:
	$(MAKE) --no-print-directory -j$(JOBS) cells
	$(MAKE) --no-print-directory extract
	$(MAKE) --no-print-directory -j$(JOBS) lib-files
	$(MAKE) --no-print-directory verilog-files

cells: $(CELLS:%=build/gds/%.gds)

# every cell is rebuilt after a new strength ratio, because the sizer's widths follow it, and after a
# new gate capacitance, which the Elmore report takes
build/gds/%.gds: cells/%.cdl $(SOURCES) build/strength.json build/gate_capacitance.json | $(VENV)/installed
	$(PY) -m sameheightsynth.cli build $<

.PHONY: strength
strength: build/strength.json

build/strength.json: sameheightsynth/strength.py sameheightsynth/batch.py signoff/cells.toml | $(VENV)/installed
	$(PY) -m sameheightsynth.strength

# gate capacitance per um of width for the router's Elmore figures
.PHONY: gate-capacitance
gate-capacitance: build/gate_capacitance.json

build/gate_capacitance.json: sameheightsynth/gate_capacitance.py sameheightsynth/strength.py sameheightsynth/batch.py \
		signoff/cells.toml \
		| $(VENV)/installed
	$(PY) -m sameheightsynth.gate_capacitance

# off and on current per um at every gate length the sizer knows, at each corner of the limits
.PHONY: lengths
lengths: build/reports/lengths.csv

build/reports/lengths.csv: sameheightsynth/lengths.py sameheightsynth/strength.py sameheightsynth/batch.py \
		sameheightsynth/characterise.py signoff/cells.toml signoff/cells.limits.toml | $(VENV)/installed
	$(PY) -m sameheightsynth.lengths

extract: $(CELLS:%=build/extracted/%.spice)

# signoff extract rewrites every netlist that it is given, and a rewritten netlist sends the cell
# back through characterisation and the block, so a cell is extracted only when its GDS or the
# sign-off set-up that holds the extraction's settings is newer
build/extracted/%.spice: build/gds/%.gds signoff/cells.toml
	$(SIGNOFF) extract signoff/cells.toml $*

# Liberty at each corner: one ngspice process per cell, corner and output (make -j shares the
# cores), then one file per corner; the library name carries the corner's conditions
CORNERS := tt ss
LIBRARY_tt := sameheightsynth__tt_025C_1v80
LIBRARY_ss := sameheightsynth__ss_100C_1v60
LIBERTY := $(foreach corner,$(CORNERS),build/lib/$(LIBRARY_$(corner)).lib)
CHAR_SOURCES := sameheightsynth/characterise.py sameheightsynth/function.py sameheightsynth/strength.py \
	signoff/cells.toml
outputs = $(shell sed -n 's/^\*\.PININFO//p' cells/$(1).cdl | tr ' ' '\n' | sed -n 's/:O$$//p')

define characterise
build/char/$(2)/$(1)/%.json: build/extracted/$(1).spice cells/$(1).cdl $(CHAR_SOURCES) | $(VENV)/installed
	$(PY) -m sameheightsynth.characterise job $(1) $(2) $$*
build/char/$(2)/$(1).json: $(foreach output,$(call outputs,$(1)),build/char/$(2)/$(1)/$(output).json)
	$(PY) -m sameheightsynth.characterise merge $(1) $(2)
endef
$(foreach corner,$(CORNERS),$(foreach cell,$(CELLS),$(eval $(call characterise,$(cell),$(corner)))))

define liberty
build/lib/$(LIBRARY_$(1)).lib: $(foreach cell,$(CELLS),build/char/$(1)/$(cell).json build/lef/$(cell).lef) \
		sameheightsynth/liberty.py sameheightsynth/function.py
	$(PY) -m sameheightsynth.liberty --corner $(1) --out $$@ $(foreach cell,$(CELLS),build/char/$(1)/$(cell).json)
endef
$(foreach corner,$(CORNERS),$(eval $(call liberty,$(corner))))

# The two slowest cells start first at both corners, so that make -j ends with the short jobs
# (sa_eq2_1 takes 207 s a corner and sa_cmpgt_1 two jobs of about 100 s, doc/ci_budget.md).
LONGEST_FIRST := sa_eq2_1 sa_cmpgt_1
CHAR_ORDER := $(filter $(LONGEST_FIRST),$(CELLS)) $(filter-out $(LONGEST_FIRST),$(CELLS))

.PHONY: liberty verilog lib-files verilog-files char-files
liberty: extract
	$(MAKE) --no-print-directory -j$(JOBS) lib-files

char-files: $(foreach cell,$(CHAR_ORDER),$(foreach corner,ss tt,build/char/$(corner)/$(cell).json))

verilog: liberty
	$(MAKE) --no-print-directory verilog-files

lib-files: char-files $(LIBERTY)

verilog-files: $(CELLS:%=build/verilog/%.v)

# the specify delays come from the tt Liberty
build/verilog/%.v: cells/%.cdl build/lib/$(LIBRARY_tt).lib sameheightsynth/verilog.py sameheightsynth/function.py
	$(PY) -m sameheightsynth.verilog --liberty build/lib/$(LIBRARY_tt).lib --out-dir build/verilog $<

# The routed block: rangecmp6 on the central cells, synthesised by Yosys and placed and routed by
# ORFS on sky130hd, with every run folder and log under build/block (doc/block.md). Synthesis is
# checked before the rest of the flow runs. ABC hangs where TERM is unset and TMPDIR is long.
FLOW_HOME ?= /opt/orfs/flow
BLOCK := build/block
BLOCK_CELLS := sa_xor2_1 sa_xnor2_1 sa_eq2_1 sa_cmpgt_1
ORFS = env TMPDIR=/tmp TERM=xterm $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/block/config.mk FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(CURDIR)/$(BLOCK) \
	RESULTS_DIR=$(CURDIR)/$(BLOCK) LOG_DIR=$(CURDIR)/$(BLOCK)/logs \
	REPORTS_DIR=$(CURDIR)/$(BLOCK)/reports OBJECTS_DIR=$(CURDIR)/$(BLOCK)/objects NUM_CORES=$(JOBS)
BLOCK_INPUTS := block/rangecmp6.v block/config.mk block/constraint.sdc sameheightsynth/block.py \
	$(BLOCK_CELLS:%=build/lef/%.lef) $(BLOCK_CELLS:%=build/gds/%.gds) build/lib/$(LIBRARY_tt).lib

.PHONY: block block-sim block-sim-rtl block-sim-routed
block: $(BLOCK)/6_final.gds

$(BLOCK)/6_final.gds: $(BLOCK_INPUTS) | $(VENV)/installed
	rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	$(ORFS) synth
	$(PY) -m sameheightsynth.block synth $(BLOCK)/1_2_yosys.v $(BLOCK_CELLS)
	$(ORFS) finish
	$(PY) -m sameheightsynth.block router $(BLOCK) $(BLOCK_CELLS) --out $(BLOCK)/router_report.json

# The Icarus check of the block over all 64 addresses, on the RTL with our committed Verilog
# models, and on the routed netlist with ours and the kit's (ties, buffers, taps and fill). The
# kit's models are functional with unit delays; the bench waits 20 ns an address.
PDK_ROOT ?= /opt/pdk
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
BLOCK_SIM := build/block_sim
OUR_VERILOG := $(BLOCK_CELLS:%=verilog/%.v)
# a run passes only when vvp ends cleanly and the bench printed its PASS line
define run_bench
vvp -n $(BLOCK_SIM)/$(1).vvp > $(BLOCK_SIM)/$(1).txt; status=$$?; cat $(BLOCK_SIM)/$(1).txt; \
test $$status -eq 0 && grep -q '^PASS rangecmp6: all 5 outputs match the model at all 64 addresses$$' $(BLOCK_SIM)/$(1).txt
endef

block-sim: block-sim-rtl block-sim-routed

block-sim-rtl:
	mkdir -p $(BLOCK_SIM)
	iverilog -g2012 -o $(BLOCK_SIM)/rtl.vvp -s rangecmp6_tb block/rangecmp6_tb.v block/rangecmp6.v $(OUR_VERILOG)
	$(call run_bench,rtl)

block-sim-routed:
	mkdir -p $(BLOCK_SIM)
	test -s $(BLOCK)/6_final.v
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=\#1 -o $(BLOCK_SIM)/routed.vvp -s rangecmp6_tb \
		block/rangecmp6_tb.v $(BLOCK)/6_final.v $(OUR_VERILOG) $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	$(call run_bench,routed)

# The block in sleep (doc/block.md): the sleep states of every cell at address 0 over every stored
# value, the Liberty leakage of the instances at each of the 64 addresses with the kit's tt Liberty
# beside ours, and one ngspice operating point of the routed netlist at address 0. It fails when
# one of our instances leaves the band about its Liberty state. sleep-states-check holds the
# derived states against a table such as the leakage study's.
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
SLEEP_TABLE ?= study/sleep_states.toml
.PHONY: block-sleep sleep-states-check
block-sleep: $(BLOCK)/6_final.gds | $(VENV)/installed
	$(PY) -m sameheightsynth.block_sleep --netlist $(BLOCK)/6_final.v --def $(BLOCK)/6_final.def \
		--rtl block/rangecmp6.v --liberty lib/$(LIBRARY_tt).lib --kit-liberty $(KIT_LIBERTY) \
		--kit-spice $(KIT_SPICE) --extracted build/extracted --reports build/reports --run build/block_sleep

sleep-states-check: | $(VENV)/installed
	$(PY) -m sameheightsynth.sleep compare build/reports/sleep_states.toml $(SLEEP_TABLE)

# OpenROAD's pin access of every listed cell in each orientation, at the first PIN_ACCESS_PHASES of
# the 17 phases of the met1 x tracks against the sites (all 17 took 15 to 18 minutes of one core
# for the four central cells)
PIN_ACCESS_PHASES ?= 1
.PHONY: pin-access
pin-access: cells
	$(PY) -m sameheightsynth.pin_access --lef-dir build/lef --cdl-dir cells --flow-home $(FLOW_HOME) \
		--phases $(PIN_ACCESS_PHASES) --out build/reports/pin_access.json $(CELLS)

# copy the built views over the committed ones, before a commit that changes them
views:
	mkdir -p lef lib verilog
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(LIBERTY) lib/
	cp $(CELLS:%=build/verilog/%.v) verilog/

test: $(VENV)/installed
	$(PY) -m pytest -q

signoff:
	$(SIGNOFF) run signoff/cells.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# tests, the block's testbench and sign-off all run; the target fails when any failed
check: library
	@status=0; \
	$(MAKE) --no-print-directory block || status=1; \
	$(MAKE) --no-print-directory pin-access || status=1; \
	$(PY) -m pytest -q || status=1; \
	$(MAKE) --no-print-directory block-sim || status=1; \
	$(SIGNOFF) run signoff/cells.toml || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

rules: $(VENV)/installed
	$(PY) tools/read_rules.py

template: $(VENV)/installed
	$(PY) tools/measure_template.py

clean:
	rm -rf build

# each listed cell built alone on one core: build time and placements tried
bench-cells: build/strength.json build/gate_capacitance.json | $(VENV)/installed
	$(PY) tools/bench_cells.py $(CELLS) --json build/reports/bench_cells.json

# our listed cells beside the kit's xor2_1 and xnor2_1, each kit cell at its counterpart's reference load
KIT_CELLS ?= sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xnor2_1
KIT_LOADS := --load-of sky130_fd_sc_hd__xor2_1=sa_xor2_1 --load-of sky130_fd_sc_hd__xnor2_1=sa_xnor2_1
COMPARE := build/compare_c
.PHONY: versus-kit versus-kit-c
versus-kit: cells
	$(SIGNOFF) extract signoff/cells.toml $(CELLS) $(KIT_CELLS)
	$(PY) benches/versus_kit.py $(CELLS) $(KIT_CELLS) $(KIT_LOADS)

# the same with every cell extracted with capacitance only, the way signoff extract writes the
# kit's cells, in a copy of the sign-off set-up so that build/extracted keeps its rc netlists
versus-kit-c: cells
	rm -rf $(COMPARE) && mkdir -p $(COMPARE)/signoff $(COMPARE)/build
	cp -r cells $(COMPARE)/ && cp -r build/gds $(COMPARE)/build/
	cp signoff/cells.limits.toml $(COMPARE)/signoff/
	sed 's/^parasitics = "rc"$$/parasitics = "c"/' signoff/cells.toml > $(COMPARE)/signoff/cells.toml
	grep -q '^parasitics = "c"$$' $(COMPARE)/signoff/cells.toml
	cd $(COMPARE) && $(SIGNOFF) extract signoff/cells.toml $(CELLS) $(KIT_CELLS)
	$(PY) benches/versus_kit.py $(CELLS) $(KIT_CELLS) $(KIT_LOADS) --out build/versus_kit_c \
		$(foreach cell,$(CELLS) $(KIT_CELLS),--netlist $(cell)=$(COMPARE)/build/extracted/$(cell).spice)

# Leakage of every input state and the worst arc of our cells beside the kit's cells and the kit's
# compositions, at every corner of the limits, written to doc/leakage.md with its scratch in
# build/study (benches/leakage_study.py). It builds and extracts the candidates of study/candidates.toml.
.PHONY: leakage-study
leakage-study: extract block-sleep
	$(PY) benches/leakage_study.py --workers $(JOBS)
