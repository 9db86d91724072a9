# SAPIX: open cell library for IHP SG13G2.
#   make        rebuild every cell and view from source (layouts, LEF, netlists,
#               extraction, benches, datasheets, link budget)
#   make test   the full sign-off check (tests/run.tcl), rebuilding from source
export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2
export PYTHON_EXE ?= /opt/eda/bin/python3
export TMPDIR = /tmp
# ngspice evaluates device models with OpenMP: one thread per run, runs go in parallel instead
export OMP_NUM_THREADS = 1

# make runs independent cells and steps side by side (one job a core, at least 2); each step's
# time goes to build/make-times.txt (flow/timed.tcl) and `make` ends with the stage table
NPROC := $(shell n=$$(env -u OMP_NUM_THREADS nproc 2>/dev/null || echo 2); [ $$n -lt 2 ] && n=2; echo $$n)
MAKEFLAGS += -j$(NPROC)
export SAPIX_MAKE_JOBS := $(NPROC)
export SAPIX_MAKE_T0 := $(shell date +%s)
export SAPIX_MAKE_CLEAN := $(if $(wildcard build/row build/link),0,1)
T = tclsh flow/timed.tcl $@

# a block is a folder of cells/link holding its layout source <block>.tcl
LINK  := $(foreach d,$(wildcard cells/link/*),$(if $(wildcard $(d)/$(notdir $(d)).tcl),$(notdir $(d))))
B     := build

# a row cell is a folder of cells/row holding its layout source <cell>.tcl
ROW   := $(foreach d,$(wildcard cells/row/*),$(if $(wildcard $(d)/$(notdir $(d)).tcl),$(notdir $(d))))
ROWPEX = $(foreach c,$(ROW),cells/row/$(c):$(B)/row/$(c)/pex.spice)

.PHONY: all tools cells rowlib pnr column test clean release bench
.SECONDARY:
all: tools cells linklib rowlib symbols docs/link-budget.md pnr column docs/orfs-blocks.md plots
	@tclsh flow/timed.tcl --report

tools:
	@sh flow/tools.sh

# one cell: layout + LEF + netlists, extraction, bench, datasheet, committed LEF
cells: $(foreach c,$(LINK),$(B)/link/$(c)/bench/results.txt lib/lef/$(c).lef docs/datasheets/$(c).md)

$(B)/link/%/built: cells/link/%/* tcl/layout.tcl flow/build.tcl flow/magic.tcl flow/pcells.py | tools
	$(T) tclsh flow/build.tcl cells/link/$* $(B)/link/$*
	@touch $@

$(B)/link/%/pex.spice: $(B)/link/%/built flow/pex.tcl
	$(T) tclsh flow/pex.tcl $(B)/link/$*/$*.gds $* $(B)/link/$*/pex $@

$(B)/link/%/bench/results.txt: $(B)/link/%/pex.spice cells/link/%/bench.tcl tcl/spice.tcl tcl/drvbench.tcl
	$(T) tclsh cells/link/$*/bench.tcl $< $(B)/link/$*/bench

lib/lef/%.lef: $(B)/link/%/built
	@mkdir -p lib/lef
	cp $(B)/link/$*/$*.lef $@

docs/datasheets/%.md: $(B)/link/%/bench/results.txt flow/datasheet.tcl $(B)/datasheets/%/layout.png
	$(T) tclsh flow/datasheet.tcl $* $(B)/link/$* $@ $(B)/datasheets/$*

# the input chain lsup -> uod1 at speed (flow/chain.tcl), reported in UOD1's datasheet
$(B)/chain/results.txt: $(B)/link/lsup/pex.spice $(B)/link/uod1/pex.spice flow/chain.tcl tcl/drvbench.tcl
	$(T) tclsh flow/chain.tcl $(B)/link/lsup/pex.spice $(B)/link/uod1/pex.spice $(B)/chain
docs/datasheets/uod1.md: $(B)/chain/results.txt

# datasheet pictures (build folder only): layout PNG and schematic SVG of every cell
$(foreach c,$(LINK),$(B)/datasheets/$(c)/layout.png): $(B)/datasheets/%/layout.png: $(B)/link/%/built flow/pictures.tcl flow/pnr/render.py
	$(T) tclsh flow/pictures.tcl cells/link/$* $(B)/link/$*/$*.gds $(B)/datasheets/$*
$(foreach c,$(ROW),$(B)/datasheets/$(c)/layout.png): $(B)/datasheets/%/layout.png: $(B)/row/%/built flow/pictures.tcl flow/pnr/render.py
	$(T) tclsh flow/pictures.tcl cells/row/$* $(B)/row/$*/$*.gds $(B)/datasheets/$*

docs/link-budget.md: $(foreach c,$(LINK),$(B)/link/$(c)/bench/results.txt) flow/budget.tcl flow/budget_doc.tcl
	$(T) tclsh flow/budget.tcl doc $(B)/budget $@ $(B)/link/vref/bench/results.txt $(B)/link/loadctl/bench/results.txt \
	    $(foreach c,$(filter cml uod1 uib,$(LINK)),$(c)=$(B)/link/$(c)/bench/results.txt)

# the link blocks' Liberty (tt, ss): pins, input capacitance, the benches' delay arcs
.PHONY: linklib
linklib: lib/liberty/sapix_link_tt.lib lib/liberty/sapix_link_ss.lib
lib/liberty/sapix_link_%.lib: $(foreach c,$(LINK),$(B)/link/$(c)/bench/results.txt $(B)/link/$(c)/pex.spice) flow/linklib.tcl
	@mkdir -p lib/liberty
	$(T) tclsh flow/linklib.tcl $* $@ $(B)/link

# ---- row library
rowlib: lib/lef/sapix_row.lef lib/liberty/sapix_tt.lib lib/liberty/sapix_ss.lib lib/liberty/sapix_ff.lib lib/verilog/sapix.v \
        docs/supply-noise.md $(foreach c,$(ROW),docs/datasheets/$(c).md) docs/row-vs-kit.md docs/char-validation.md

$(B)/row/%/built: cells/row/%/* cells/row/gates/* tcl/layout.tcl tcl/row.tcl tcl/rowgates.tcl tcl/rowseq.tcl flow/build.tcl flow/magic.tcl | tools
	$(T) tclsh flow/build.tcl cells/row/$* $(B)/row/$*
	@touch $@

$(B)/row/%/pex.spice: $(B)/row/%/built flow/pex.tcl
	$(T) tclsh flow/pex.tcl $(B)/row/$*/$*.gds $* $(B)/row/$*/pex $@

lib/lef/sapix_row.lef: $(foreach c,$(ROW),$(B)/row/$(c)/built) flow/leflib.tcl
	@mkdir -p lib/lef
	tclsh flow/leflib.tcl $@ $(foreach c,$(ROW),$(B)/row/$(c)/$(c).lef)

lib/liberty/sapix_%.lib: $(foreach c,$(ROW),$(B)/row/$(c)/pex.spice cells/row/$(c)/$(c).char) flow/char.tcl tcl/liberty.tcl tcl/seqchar.tcl
	@mkdir -p lib/liberty
	$(T) tclsh flow/char.tcl $* $@ $(ROWPEX)

lib/verilog/sapix.v: lib/liberty/sapix_tt.lib $(foreach c,$(ROW),cells/row/$(c)/$(c).char) flow/verilog.tcl tcl/tchecks.tcl
	@mkdir -p lib/verilog
	tclsh flow/verilog.tcl $@ lib/liberty/sapix_tt.lib

# xschem symbols from the schematics' pins (committed; make test compares them)
.PHONY: symbols
SYMS  := $(foreach c,$(ROW),cells/row/$(c)/$(c).sym) $(foreach c,$(LINK),cells/link/$(c)/$(c).sym)
symbols: $(SYMS)
$(SYMS): %.sym: %.sch flow/symbol.tcl
	tclsh flow/symbol.tcl $(patsubst %/,%,$(dir $@))

# supply noise of every row cell (flow/noise.tcl, extracted netlists, tt): a report, no pass mark
docs/supply-noise.md: $(foreach c,$(ROW),$(B)/row/$(c)/pex.spice cells/row/$(c)/$(c).char) flow/noise.tcl
	$(T) tclsh flow/noise.tcl $@ $(ROWPEX)

docs/datasheets/sapix_%.md: lib/liberty/sapix_tt.lib lib/liberty/sapix_ss.lib lib/liberty/sapix_ff.lib lib/lef/sapix_row.lef flow/rowsheet.tcl tcl/png.tcl docs/supply-noise.md $(B)/datasheets/sapix_%/layout.png
	tclsh flow/rowsheet.tcl sapix_$* $@ $(B)/datasheets/sapix_$*

docs/row-vs-kit.md: lib/liberty/sapix_tt.lib lib/liberty/sapix_ss.lib flow/rowsheet.tcl
	tclsh flow/rowsheet.tcl --report $@ $(ROW)

# a block using every row cell, placed and routed with OpenROAD (flow/pnr), signed off
pnr: $(B)/pnr/pnr_block/done
$(B)/pnr/pnr_block/done: rowlib flow/pnr/* tests/cases/pnr_block.v
	$(T) bash flow/pnr/run.sh pnr_block
	@touch $@

# a design through OpenROAD-flow-scripts on the SAPIX platform (flow/orfs/platform/sapix),
# signed off (kit DRC, LVS, STA at tt and ss with parasitics): make orfs DESIGN=pnr_block
# (design configs flow/orfs/designs/DESIGN.mk); ORFS_PLATFORM=ihp-sg13g2 runs it on the kit's
# platform instead. Output in build/orfs/DESIGN/PLATFORM.
DESIGN ?= pnr_block
ORFS_PLATFORM ?= sapix
.PHONY: orfs
orfs: $(foreach c,$(ROW),$(B)/row/$(c)/built) lib/lef/sapix_row.lef lib/liberty/sapix_tt.lib lib/liberty/sapix_ss.lib
	$(T) bash flow/orfs/run.sh $(DESIGN) $(ORFS_PLATFORM)

# the blocks through ORFS on SAPIX and on the kit's platform, side by side (flow/orfs/blocks.tcl):
# docs/orfs-blocks.md (pnr_block, part of make) and docs/orfs-blocks-column.md (the demonstrator column's
# core, sapix_column: two runs of 10 to 40 minutes, so only on request: make docs/orfs-blocks-column.md)
ORFS_DEPS := $(foreach c,$(ROW),$(B)/row/$(c)/built) lib/lef/sapix_row.lef lib/liberty/sapix_tt.lib lib/liberty/sapix_ss.lib \
             lib/verilog/sapix.v flow/orfs/*.sh flow/orfs/*.tcl flow/orfs/platform/sapix/* flow/pnr/def2gds.py flow/pnr/v2cdl.tcl
docs/orfs-blocks.md: $(ORFS_DEPS) flow/orfs/designs/pnr_block.mk tests/cases/pnr_block.v flow/pnr/pnr_block.sdc
	for p in sapix ihp-sg13g2; do $(T) bash flow/orfs/run.sh pnr_block $$p || exit 1; done
	tclsh flow/orfs/blocks.tcl $@ pnr_block:$(B)/orfs/pnr_block/sapix:$(B)/orfs/pnr_block/ihp-sg13g2
docs/orfs-blocks-column.md: $(ORFS_DEPS) flow/orfs/designs/sapix_column.mk demo/column/rtl/column.v demo/column/pnr/column.sdc
	for p in sapix ihp-sg13g2; do $(T) bash flow/orfs/run.sh sapix_column $$p || exit 1; done
	tclsh flow/orfs/blocks.tcl $@ sapix_column:$(B)/orfs/sapix_column/sapix:$(B)/orfs/sapix_column/ihp-sg13g2
# the issue-15 block set (tests/cases/blk_*.v) on our rows and on the kit's cells: the same
# Yosys script onto both Liberty files, each block placed and routed by flow/pnr on both
# (ours signed off: zero route violations, kit DRC, LVS, STA), area and register-to-register
# period ratios into docs/blocks.md and the routed rows of tests/aims.tsv (build/bench/not-met.txt).
# Not part of make test (about 15 min of one core for the ten routed runs); make test runs the
# synthesis and STA figures and checks the synthesised table of docs/blocks.md.
.PHONY: bench
bench: docs/blocks.md
# (the committed lib/ is read as it is: run make first when a cell changed)
docs/blocks.md: $(foreach c,$(ROW),$(B)/row/$(c)/built) flow/blocks.tcl flow/pnr/* tests/cases/blk_*.v
	@mkdir -p $(B)/bench; rm -f $(B)/bench/measures.txt
	SAPIX_MEASURES=$(abspath $(B)/bench/measures.txt) $(T) tclsh flow/blocks.tcl --route $@ $(B)/bench
	tclsh flow/aims.tcl --scope "make bench" tests/aims.tsv $(B)/bench/measures.txt $(B)/bench/not-met.txt

# the demonstrator column placed and routed with the link blocks as hard macros, signed off,
# simulated post-route and into UOD1's extracted netlist; writes docs/demonstrator.md (and the
# layout PNG in build/pnr/sapix_column_top). A failed check is reported here and fails make test.
column: docs/demonstrator.md
docs/demonstrator.md: lib/lef/sapix_row.lef lib/liberty/sapix_tt.lib lib/liberty/sapix_ss.lib lib/verilog/sapix.v \
                      $(foreach c,$(ROW),$(B)/row/$(c)/built) $(B)/row/sapix_buf_8/pex.spice \
                      $(foreach b,lsup uod1 vref loadctl,$(B)/link/$(b)/built lib/lef/$(b).lef) $(B)/link/uod1/pex.spice $(B)/link/lsup/pex.spice \
                      flow/pnr/* demo/column/rtl/* demo/column/tb/* demo/column/pnr/* demo/column/synth.tcl \
                      tests/cases/column_uod1_ip_open.sed docs/datasheets/uod1.md docs/datasheets/lsup.md cells/link/lsup/bench.tcl
	$(T) sh demo/column/pnr/run.sh $@; rc=$$?; [ $$rc -le 1 ] || exit $$rc

# the characteriser run on the kit's own cells (tests/cases/sg13g2_*: .char; netlists copied
# from the kit in tests/fixtures) at tt and ss, compared with the kit's Liberty table kind by
# table kind (flow/charcheck.tcl)
KIT     := $(notdir $(wildcard tests/cases/sg13g2_*))
KITSPEC  = $(foreach c,$(KIT),tests/cases/$(c):tests/fixtures/$(c)/$(c).spice)
docs/char-validation.md: flow/char.tcl flow/charcheck.tcl tcl/liberty.tcl tcl/seqchar.tcl $(foreach c,$(KIT),tests/cases/$(c)/$(c).char tests/fixtures/$(c)/$(c).spice)
	@mkdir -p $(B)/char_kit
	SAPIX_CHAR_DIR=$(B)/char_kit tclsh flow/char.tcl tt $(B)/char_kit/kit_tt.lib $(KITSPEC)
	SAPIX_CHAR_DIR=$(B)/char_kit tclsh flow/char.tcl ss $(B)/char_kit/kit_ss.lib $(KITSPEC)
	tclsh flow/charcheck.tcl $(B)/char_kit/kit_tt.lib $(KIT) -corner tt > $(B)/char_kit/check_tt.txt
	tclsh flow/charcheck.tcl $(B)/char_kit/kit_ss.lib $(KIT) -corner ss > $(B)/char_kit/check_ss.txt
	tclsh flow/chardoc.tcl $@ $(B)/char_kit/check_tt.txt $(B)/char_kit/check_ss.txt

test: tools
	tclsh tests/run.tcl $(B)/test

clean:
	rm -rf $(B)

# make release VERSION=x.y: every view rebuilt (make), the full sign-off (make test), then the
# list of figures not yet met must be empty; writes docs/release-<x.y>.md and tags v<x.y>.
# Refuses, with the list, while the list holds a row (flow/aims.tcl --release).
release:
	@[ -n "$(VERSION)" ] || { echo "usage: make release VERSION=x.y"; exit 2; }
	rm -rf $(B)
	$(MAKE) all
	$(MAKE) test
	cat $(B)/make-measures.txt $(B)/test/measures.txt > $(B)/release-measures.txt 2>/dev/null || cp $(B)/test/measures.txt $(B)/release-measures.txt
	tclsh flow/aims.tcl --release tests/aims.tsv $(B)/release-measures.txt $(B)/release-not-met.txt
	tclsh flow/release.tcl $(VERSION) $(B)/release-measures.txt docs/release-$(VERSION).md
	git add docs/release-$(VERSION).md && git commit -m "release $(VERSION)" && git tag v$(VERSION)

# eye and Fmax plots (PNG, build folder only) of the driver and receiver benches
PLOTS := $(filter cml uod1 uib,$(LINK))
.PHONY: plots
plots: $(foreach c,$(PLOTS),$(B)/link/$(c)/plots/fmax.png)
$(B)/link/%/plots/fmax.png: $(B)/link/%/bench/results.txt flow/plots.tcl tcl/png.tcl
	$(T) tclsh flow/plots.tcl $* $(B)/link/$*/bench $(B)/link/$*/plots

# the UIB bench runs with the load control's extracted netlist
$(B)/link/uib/bench/results.txt: $(B)/link/loadctl/pex.spice

# the UOD1 datasheet compares with the plain CML driver's bench
docs/datasheets/uod1.md: $(B)/link/cml/bench/results.txt
