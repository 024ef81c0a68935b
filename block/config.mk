# ORFS configuration of the arbiter_pipeline block
# Paths are absolute because the flow runs from $(FLOW_HOME).
KOCGEN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = arbiter_pipeline
export DESIGN_NICKNAME = arbiter_pipeline
export PLATFORM        = ihp-sg13g2
export WORK_HOME       = $(KOCGEN_ROOT)/build/block

export VERILOG_FILES = $(KOCGEN_ROOT)/block/arbiter_pipeline.v
export SDC_FILE      = $(KOCGEN_ROOT)/block/arbiter_pipeline.sdc

# kocgen cells: `[library] cells` of the sign-off configuration, read here because ORFS includes
# this file without the project's Makefile; then their abstracts, both corners and layouts
KOCGEN_CELLS := $(shell python3 $(KOCGEN_ROOT)/char/library.py $(KOCGEN_ROOT)/signoff/kocgen.toml)
ifeq ($(strip $(KOCGEN_CELLS)),)
$(error no [library] cells read from $(KOCGEN_ROOT)/signoff/kocgen.toml)
endif
export ADDITIONAL_LEFS      = $(foreach c,$(KOCGEN_CELLS),$(KOCGEN_ROOT)/views/lef/$(c).lef)
export ADDITIONAL_TYP_LIBS  = $(KOCGEN_ROOT)/build/lib/kocgen_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(KOCGEN_ROOT)/build/lib/kocgen_slow_1p08V_125C.lib
export ADDITIONAL_GDS       = $(foreach c,$(KOCGEN_CELLS),$(KOCGEN_ROOT)/build/gds/$(c).gds)

# Synthesis and repair must never map logic onto the handshake cells
export DONT_USE_CELLS += $(KOCGEN_CELLS)

# There is no clock, so ABC gets a period of its own
export ABC_CLOCK_PERIOD_IN_PS = 1000

# Floorplan: the kit's power ring needs a core of about 54 um or more, and the core's lower
# edge sits on the 3.78 um row grid and the 0.48 um site grid
export DIE_AREA  = 0 0 120 120
export CORE_AREA = 18.72 18.9 101.28 98.28
export PLACE_DENSITY = 0.35

export OR_SEED   = 17
export NUM_CORES = 2

export USE_FILL = 1
