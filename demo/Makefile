DEMO_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(DEMO_DIR)/..)
BUILD := $(ROOT)/build
WORK := $(BUILD)/demo

FLOW_HOME ?= /opt/orfs/flow
NUM_CORES ?= 2

# The flow looks for its tools under $(FLOW_HOME)/../tools unless told.
OPENROAD_EXE ?= $(shell command -v openroad)
YOSYS_EXE ?= $(shell command -v yosys)

SPRIT_LEF ?= $(BUILD)/views/lef/sprit.lef
SPRIT_LIB ?= $(ROOT)/views/lib/sprit_typ_1p20V_25C.lib
SPRIT_CELLS := sprit_tdc_delay sprit_clkdrv_8 sprit_dco_stage sprit_dco_start sprit_dco_bias
SPRIT_GDS ?= $(foreach cell,$(SPRIT_CELLS),$(BUILD)/gds/$(cell).gds)

SOURCES := $(addprefix $(DEMO_DIR)/,sprit_demo.v config.mk constraint.sdc \
	dont_touch.tcl make_tracks.tcl pdn.tcl place.tcl place_taps.tcl place_dco.tcl cts_skip.tcl)
RESULTS := $(WORK)/results/ihp-sg13g2/sprit_demo/base

FLOW = $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(DEMO_DIR)/config.mk \
	WORK_HOME=$(WORK) FLOW_HOME=$(FLOW_HOME) NUM_CORES=$(NUM_CORES) \
	OPENROAD_EXE=$(OPENROAD_EXE) YOSYS_EXE=$(YOSYS_EXE) \
	SPRIT_LEF=$(SPRIT_LEF) SPRIT_LIB=$(SPRIT_LIB) SPRIT_GDS="$(SPRIT_GDS)"

.PHONY: demo clean

demo: $(WORK)/6_final.odb $(WORK)/6_final.gds

# Any changed input reruns the whole flow from the netlist.
$(WORK)/6_final.odb $(WORK)/6_final.gds &: $(SOURCES) $(SPRIT_LEF) $(SPRIT_GDS) $(SPRIT_LIB)
	rm -rf $(WORK)
	mkdir -p $(WORK)
	cd $(WORK) && $(FLOW) finish
	cp $(RESULTS)/6_final.odb $(RESULTS)/6_final.gds $(WORK)/

clean:
	rm -rf $(WORK)
