# OpenROAD-flow-scripts platform for the SAPIX row library (5.04 um rows, 0.48 um site) on
# IHP SG13G2. Use: PLATFORM = sapix and PLATFORM_DIR = <this folder> in a design's config.mk
# (flow/orfs/designs/*.mk), then `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=...`, or from the
# repository `make orfs DESIGN=<name>` (flow/orfs/run.sh). Every file named here is either in
# this repository (LEF, Liberty), built by its make (cell GDS and CDL) or in the kit under
# $PDK_ROOT (technology LEF, OpenRCX rules, KLayout technology); nothing of ORFS is copied.
export PROCESS = ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
SAPIX_KIT := $(PDK_ROOT)/ihp-sg13g2
# the repository: four levels above this folder (flow/orfs/platform/sapix)
export SAPIX_HOME ?= $(abspath $(PLATFORM_DIR)/../../../..)
# where make built the row cells (make: build/row; make test: build/test/row)
export SAPIX_ROWDIR ?= $(SAPIX_HOME)/build/row

#-----------------------------------------------------
# Tech/Libs
#-----------------------------------------------------
export TECH_LEF = $(SAPIX_KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF = $(SAPIX_HOME)/lib/lef/sapix_row.lef
# the cells of the library: every MACRO of the row LEF
export SAPIX_CELLS := $(shell sed -n 's/^MACRO //p' $(SC_LEF))
# corners: tt (1.20 V 25 C) and ss (1.08 V 125 C); OpenROAD reads both (CORNERS: every
# repair and report of the flow sees both), Yosys maps at SYNTH_CORNER.
# The flow reads the row Liberty with the hit latch's group completed (synthlib.tcl: enable
# and data_in, which Yosys's read_liberty wants and without which OpenSTA's report_power,
# called by every ORFS stage, crashes), written under build/orfs when make reads this file;
# the sign-off timing (flow/orfs/run.sh) reads the committed Liberty itself.
export SAPIX_LIBDIR ?= $(SAPIX_HOME)/build/orfs/lib
sapix_lib = $(if $(1),$(shell tclsh $(PLATFORM_DIR)/synthlib.tcl $(SAPIX_HOME)/lib/liberty/sapix_$(1).lib $(SAPIX_LIBDIR)/sapix_$(1).lib))
export TT_LIB_FILES = $(call sapix_lib,tt) $(ADDITIONAL_TT_LIBS)
export SS_LIB_FILES = $(call sapix_lib,ss) $(ADDITIONAL_SS_LIBS)
export CORNERS ?= tt ss
export SYNTH_CORNER ?= tt
export LIB_FILES ?= $(call sapix_lib,$(SYNTH_CORNER)) $(ADDITIONAL_LIBS)
export GDS_FILES ?= $(foreach c,$(SAPIX_CELLS),$(SAPIX_ROWDIR)/$(c)/$(c).gds) $(ADDITIONAL_GDS)
# the cells' CDL (M/Q/R form, for the kit's KLayout LVS: flow/lvs.tcl)
export SAPIX_CDL_FILES = $(foreach c,$(SAPIX_CELLS),$(SAPIX_ROWDIR)/$(c)/$(c).cdl)

# fill cells are physical only; the tap cell is placed by tapcell
export DONT_USE_CELLS += sapix_fill_1 sapix_fill_2 sapix_fill_4 sapix_tap
# filler cells alone (no decap cell in the library)
export FILL_CELLS ?= sapix_fill_4 sapix_fill_2 sapix_fill_1
export TAP_CELL_NAME = sapix_tap

#-----------------------------------------------------
# Yosys
#-----------------------------------------------------
export TIEHI_CELL_AND_PORT = sapix_tiehi L_HI
export TIELO_CELL_AND_PORT = sapix_tielo L_LO
export MIN_BUF_CELL_AND_PORTS = sapix_buf_1 A X
# no plain D latch and no clock gate in the library (sapix_hlatr_1 is a set/clear hit
# latch): no LATCH_MAP_FILE and no CLKGATE_MAP_FILE, so RTL must not infer latches
export ABC_DRIVER_CELL = sapix_buf_4
export ABC_LOAD_IN_FF = 6.0
ifeq ($(origin ABC_CLOCK_PERIOD_IN_PS), undefined)
  ifneq ($(wildcard $(SDC_FILE)),)
    export ABC_CLOCK_PERIOD_IN_PS ?= $(shell sed -nE "s/^set clk_period (.+)|.* -period ([0-9.]+).*/\1\2/p" $(SDC_FILE) | head -1 | awk '{print $$1*1000}')
  endif
endif

#-----------------------------------------------------
# Floorplan, taps, power
#-----------------------------------------------------
export PLACE_SITE = sapix_site
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export PLACE_PINS_ARGS ?= -min_distance 0.96
# the Metal4/Metal5 grid (no TopMetal ring: that wants a core of 100 um or more)
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export CORE_MARGIN ?= 4.8
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 10 10

#-----------------------------------------------------
# Place, CTS
#-----------------------------------------------------
export PLACE_DENSITY ?= 0.60
# clock tree from our buffers
export CTS_BUF_LIST ?= sapix_buf_1 sapix_buf_2 sapix_buf_4 sapix_buf_8
export CTS_BUF_CELL ?= sapix_buf_4
# ORFS's CTS arguments (scripts/cts.tcl) without the dummy loads CTS adds for balance: an
# inverter whose output is left open, which the CDL writer of the sign-off
# (flow/pnr/v2cdl.tcl) refuses as an unconnected pin
export CTS_ARGS ?= -sink_clustering_enable -repair_clock_nets -buf_list {$(CTS_BUF_LIST)} -dont_use_dummy_load

#-----------------------------------------------------
# Route
#-----------------------------------------------------
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(PLATFORM_DIR)/fastroute.tcl
# no antenna diode cell in the library yet (no CLASS CORE ANTENNACELL): no antenna repair;
# check_antennas still reports (reports/.../drt_antennas.log)
export SKIP_ANTENNA_REPAIR ?= 1
export SKIP_ANTENNA_REPAIR_POST_DRT ?= 1
export SKIP_ANTENNA_REPAIR_PRE_GRT ?= 1

# OpenRCX rules of the kit
export RCX_RULES = $(SAPIX_KIT)/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
# KLayout technology of the kit for ORFS's own GDS merge (`make gds`): its layer map named by
# its full path (ORFS looks for a map only in its own platform folders), written under
# build/orfs when make reads this file
export KLAYOUT_TECH_FILE := $(shell mkdir -p $(SAPIX_LIBDIR) && sed 's|<map-file>sg13g2.map</map-file>|<map-file>$(SAPIX_KIT)/libs.tech/klayout/tech/sg13g2.map</map-file>|' $(SAPIX_KIT)/libs.tech/klayout/tech/sg13g2.lyt > $(SAPIX_LIBDIR)/sg13g2.lyt.new && { cmp -s $(SAPIX_LIBDIR)/sg13g2.lyt.new $(SAPIX_LIBDIR)/sg13g2.lyt && rm $(SAPIX_LIBDIR)/sg13g2.lyt.new || mv $(SAPIX_LIBDIR)/sg13g2.lyt.new $(SAPIX_LIBDIR)/sg13g2.lyt; }; echo $(SAPIX_LIBDIR)/sg13g2.lyt)

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
