# ORFS configuration of rangecmp6 on sky130hd with the sameheightsynth cells. The project's
# Makefile runs it (`make block`) with every run folder under build/block.
SAMEHEIGHT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SAMEHEIGHT_CELLS := sa_xor2_1 sa_xnor2_1 sa_eq2_1 sa_cmpgt_1

export DESIGN_NAME = rangecmp6
export PLATFORM    = sky130hd

export VERILOG_FILES = $(SAMEHEIGHT)/block/rangecmp6.v
export SDC_FILE      = $(SAMEHEIGHT)/block/constraint.sdc

# our views as just built; the tt Liberty is the platform's corner too
export ADDITIONAL_LEFS = $(foreach cell,$(SAMEHEIGHT_CELLS),$(SAMEHEIGHT)/build/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(SAMEHEIGHT)/build/lib/sameheightsynth__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(foreach cell,$(SAMEHEIGHT_CELLS),$(SAMEHEIGHT)/build/gds/$(cell).gds)

# The kit's XOR and XNOR cells may not stand in for ours. Its inverters and buffers stay usable,
# because ABC's mapper stops without an inverter (design review row 19).
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xor2_2 sky130_fd_sc_hd__xor2_4 \
    sky130_fd_sc_hd__xor3_1 sky130_fd_sc_hd__xor3_2 sky130_fd_sc_hd__xor3_4 \
    sky130_fd_sc_hd__xnor2_1 sky130_fd_sc_hd__xnor2_2 sky130_fd_sc_hd__xnor2_4 \
    sky130_fd_sc_hd__xnor3_1 sky130_fd_sc_hd__xnor3_2 sky130_fd_sc_hd__xnor3_4

# The flow's platform GDS holds older copies of three kit cells that Magic's DRC fails on
# licon.8a (poly overlap of a poly contact under 0.08 um), where the kit's GDS under PDK_ROOT
# passes: clkdlybuf4s15_1, clkdlybuf4s18_1 and buf_16, each read alone with the sky130A rc file
# (doc/block.md). The resizer placed a clkdlybuf4s15_1 in the block once the central cells were
# designed for sleep, so none of the three may be used.
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__buf_16

# The platform's power grid puts met4 and met5 straps 27.1 um apart from 13.6 um in, and it
# stops when the core holds fewer than two, which a core sized at 30% utilisation (26 um wide)
# does. So the core is 44.62 um (97 sites) by 43.52 um (16 rows), and the cells fill about an
# eighth of it (doc/block.md).
export DIE_AREA  = 0 0 50.14 48.96
export CORE_AREA = 2.76 2.72 47.38 46.24
export PLACE_DENSITY    = 0.60
export OR_SEED          = 1
