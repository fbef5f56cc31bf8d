# sameheightsynth: `make library` builds every listed cell, `make check` runs the tests and sign-off.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS ?= sa_xor2_1 sa_xnor2_1 sa_eq2_1 sa_cmpgt_1
SIGNOFF ?= signoff
JOBS ?= 2
SOURCES := $(wildcard sameheightsynth/*.py) rules/sky130.toml template/sky130_hd.toml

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

# every cell is rebuilt after a new strength ratio, because the sizer's widths follow it
build/gds/%.gds: cells/%.cdl $(SOURCES) build/strength.json | $(VENV)/installed
	$(PY) -m sameheightsynth.cli build $<

.PHONY: strength
strength: build/strength.json

build/strength.json: sameheightsynth/strength.py signoff/cells.toml | $(VENV)/installed
	$(PY) -m sameheightsynth.strength

extract: cells
	$(SIGNOFF) extract signoff/cells.toml $(CELLS)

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

# tests and sign-off both run; the target fails when either failed
check: library
	@status=0; \
	$(PY) -m pytest -q || status=1; \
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
bench-cells: build/strength.json | $(VENV)/installed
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
