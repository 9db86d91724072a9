# SAPIX: open cell library for IHP SG13G2.
#   make        rebuild every cell and view from source (layouts, LEF, netlists,
#               extraction, benches, datasheets, link budget)
#   make test   the full sign-off check (tests/run.tcl), rebuilding from source
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
export TMPDIR = /tmp

# a block is a folder of cells/link holding its layout source <block>.tcl
LINK  := $(foreach d,$(wildcard cells/link/*),$(if $(wildcard $(d)/$(notdir $(d)).tcl),$(notdir $(d))))
B     := build

.PHONY: all tools cells test clean
.SECONDARY:
all: tools cells docs/link-budget.md

tools:
	@sh flow/tools.sh

# one cell: layout + LEF + netlists, extraction, bench, datasheet, committed LEF
cells: $(foreach c,$(LINK),$(B)/link/$(c)/bench/results.txt lib/lef/$(c).lef docs/datasheets/$(c).md)

$(B)/link/%/built: cells/link/%/* tcl/layout.tcl flow/build.tcl flow/magic.tcl flow/pcells.py | tools
	tclsh flow/build.tcl cells/link/$* $(B)/link/$*
	@touch $@

$(B)/link/%/pex.spice: $(B)/link/%/built flow/pex.tcl
	tclsh flow/pex.tcl $(B)/link/$*/$*.gds $* $(B)/link/$*/pex $@

$(B)/link/%/bench/results.txt: $(B)/link/%/pex.spice cells/link/%/bench.tcl tcl/spice.tcl
	tclsh cells/link/$*/bench.tcl $< $(B)/link/$*/bench

lib/lef/%.lef: $(B)/link/%/built
	@mkdir -p lib/lef
	cp $(B)/link/$*/$*.lef $@

docs/datasheets/%.md: $(B)/link/%/bench/results.txt flow/datasheet.tcl
	tclsh flow/datasheet.tcl $* $(B)/link/$* $@

docs/link-budget.md: $(foreach c,$(LINK),$(B)/link/$(c)/bench/results.txt) flow/budget.tcl flow/budget_doc.tcl
	tclsh flow/budget.tcl doc $(B)/budget $@ $(B)/link/vref/bench/results.txt $(B)/link/loadctl/bench/results.txt

test: tools
	tclsh tests/run.tcl $(B)/test

clean:
	rm -rf $(B)
