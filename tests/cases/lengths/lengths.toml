# Drawn checks of the mixed-length test cells, run by hand from the project's root:
#   .venv/bin/python -m sameheightsynth.cli build tests/cases/lengths/*.cdl --out build/lengths
#   signoff run tests/cases/lengths/lengths.toml --only drc,lvs,abutment
# (build/lengths needs strength.json and gate_capacitance.json copied from build/ first)
kind = "cells"
kit = "sky130"

[library]
cells = ["len_nand2_1", "len_inv2_1"]
layout = "build/lengths/gds/{cell}.gds"
schematic = "tests/cases/lengths/{cell}.cdl"
lef = ["build/lengths/lef/{cell}.lef"]
