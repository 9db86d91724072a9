# The demonstrator column's core (demo/column/rtl/column.v: 8 pixels of hit latch, count gate
# and 12-bit count/shift counter, explicit SAPIX cells) through ORFS, without the link blocks:
# on the SAPIX platform (default) or on the kit's ihp-sg13g2 platform (PLATFORM=ihp-sg13g2),
# where the SAPIX cells are given as RTL (SAPIX_CELLS_RTL, written by flow/orfs/run.sh)
SAPIX_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export SAPIX_HOME ?= $(abspath $(SAPIX_DESIGN_DIR)/../../..)
export DESIGN_NAME = sapix_column
export PLATFORM ?= sapix
export SDC_FILE = $(SAPIX_HOME)/demo/column/pnr/column.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000
ifeq ($(PLATFORM),sapix)
export PLATFORM_DIR = $(SAPIX_HOME)/flow/orfs/platform/sapix
export VERILOG_FILES = $(SAPIX_HOME)/demo/column/rtl/column.v
export CORE_UTILIZATION = 40
else
export VERILOG_FILES = $(SAPIX_HOME)/demo/column/rtl/column.v $(SAPIX_CELLS_RTL)
export CORE_UTILIZATION = 40
endif
