# Drawn checks of the mixed-length test cells, run by hand from the project's root:
#   .venv/bin/python -m sameheightsynth.cli build tests/cases/lengths/*.cdl --out build/length_cells
#   signoff run tests/cases/lengths/lengths.toml --only drc,lvs,abutment
# (build/length_cells needs strength.json and gate_capacitance.json copied from build/ first)
kind = "cells"
kit = "sky130"

[library]
cells = ["len_nand2_1", "len_inv2_1"]
layout = "build/length_cells/gds/{cell}.gds"
schematic = "tests/cases/lengths/{cell}.cdl"
lef = ["build/length_cells/lef/{cell}.lef"]
