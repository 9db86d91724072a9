# pnr_block (tests/cases/pnr_block.v, every row cell) through ORFS: on the SAPIX platform
# (PLATFORM = sapix, default) or on the kit's ihp-sg13g2 platform (PLATFORM=ihp-sg13g2), where
# the SAPIX cells it instantiates are given as RTL (SAPIX_CELLS_RTL: flow/orfs/run.sh writes
# it from lib/verilog/sapix.v)
SAPIX_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export SAPIX_HOME ?= $(abspath $(SAPIX_DESIGN_DIR)/../../..)
export DESIGN_NAME = pnr_block
export PLATFORM ?= sapix
ifeq ($(PLATFORM),sapix)
export PLATFORM_DIR = $(SAPIX_HOME)/flow/orfs/platform/sapix
export VERILOG_FILES = $(SAPIX_HOME)/tests/cases/pnr_block.v
export CORE_UTILIZATION = 40
else
export VERILOG_FILES = $(SAPIX_HOME)/tests/cases/pnr_block.v $(SAPIX_CELLS_RTL)
# on the kit: its TopMetal power ring and straps want a core of 100 um or more (PDN-0185): a fixed
# 110 um core there (the cell area, the figure compared, does not depend on it)
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
endif
export SDC_FILE = $(SAPIX_HOME)/flow/pnr/pnr_block.sdc
