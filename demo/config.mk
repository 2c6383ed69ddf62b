export DESIGN_NAME = sprit_demo
export PLATFORM = ihp-sg13g2

DEMO_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SPRIT_BUILD ?= $(abspath $(DEMO_DIR)/../build)
SPRIT_LEF ?= $(SPRIT_BUILD)/views/lef/sprit.lef
SPRIT_LIB ?= $(abspath $(DEMO_DIR)/../views/lib/sprit_typ_1p20V_25C.lib)
SPRIT_CELLS := sprit_tdc_delay sprit_clkdrv_8 sprit_dco_stage sprit_dco_start sprit_dco_bias
SPRIT_GDS ?= $(foreach cell,$(SPRIT_CELLS),$(SPRIT_BUILD)/gds/$(cell).gds)

# INPUTS
export SYNTH_NETLIST_FILES = $(DEMO_DIR)/sprit_demo.v
export SDC_FILE = $(DEMO_DIR)/constraint.sdc
export ADDITIONAL_LEFS = $(SPRIT_LEF)
export ADDITIONAL_TYP_LIBS = $(SPRIT_LIB)
export ADDITIONAL_GDS = $(SPRIT_GDS)

# KEEP THE NETLIST AS DRAWN
export DONT_USE_CELLS += $(SPRIT_CELLS)
export PRE_FLOORPLAN_TCL = $(DEMO_DIR)/dont_touch.tcl
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 0
export GPL_TIMING_DRIVEN = 0
export SKIP_REPAIR_TIE_FANOUT = 1

# FLOORPLAN
# The power ring needs 20 um outside a core of 100 um or more; both corners
# sit on the site and row grid, which is also the 0.48 um by 0.42 um track grid.
export DIE_AREA = 0 0 500.16 144.90
export CORE_AREA = 20.16 22.68 480.00 124.74
export MAKE_TRACKS = $(DEMO_DIR)/make_tracks.tcl

# POWER
export PDN_TCL = $(DEMO_DIR)/pdn.tcl

# PLACE
export PRE_GLOBAL_PLACE_SKIP_IO_TCL = $(DEMO_DIR)/place.tcl

# CLOCK
export PRE_CTS_TCL = $(DEMO_DIR)/cts_skip.tcl

# ROUTE
# Decap cells break rule M1.b on this kit, so fill with fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
