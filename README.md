# SAPIX — an open cell library for IHP SG13G2

Link blocks (a low-swing BiCMOS transceiver re-sized for SG13G2 from the universal
transceiver in `../shared/reference/`) and a 5.04 um row library for a hybrid-pixel
read-out column. Every layout is generated from source here; nothing is copied from the kit.

- Link blocks, signed off: `vref` (Vref generator), `loadctl` (load-control pair), `cml` (plain
  CML driver), `uod1` (the paper's UOD1: z VBE multiplier-biased, base-switched tail; issue 13), `uib` (universal input buffer; re-designed in
  session 3 with a VT-referenced load top so that it passes the BVceo budget check, see
  `cells/link/NOTES-issue3.md`), `lsup` (level up-shifter 1.2 V -> 2.5 V, below).
- Row library, signed off: 23 cells (below) on the 5.04 um / 0.48 um-site template v2
  (`tcl/row.tcl`): Metal1 rails 0.48 um, Metal1 pins on the 0.48 um grid, NWell from 2.52 um,
  a closed ptap ring round the NMOS and an ntap ring round the PMOS in every cell, the rings'
  edge segments on the cell boundary (shared by abutting cells). Body pins VNW (the NWell) and
  VPW (the substrate) on every cell: the kit LVS sees the ntap ring as an ntap1 VDD-VNW and the
  ptap rail row as a ptap1 VSS-VPW (schematics show both; PMOS bodies on VNW, NMOS on VPW), so
  a ring cut off from its rail fails LVS. OpenROAD ties VNW/VPW to VDD/VSS (`flow/pnr/pnr.tcl`);
  the routed block's CDL gives each NWell region and the substrate a net of its own with the
  block's tap devices (`flow/pnr/wells.py`). Template rules checked on every cell's GDS by
  `flow/templatecheck.py`. Inverters and buffers are compact stages (`row::istage`: shared gate
  poly bar, drains on Metal1, no Metal2). API for cell builders: see `tcl/row.tcl`.

## Link drivers and receiver (issue 3)
- `cml`: hv NMOS switch pair on a constant mirrored tail (about 30 mA) under an npn13G2 Nx=10
  common-base pair; outputs OUTP/OUTN into 25 ohm to VT each (+ 0.3 pF pad).
- `uod1` (issue 13): the paper's UOD1 re-sized for SG13G2. The tail is the output npn13G2 Q3
  (Nx=10) with its emitter resistor Rs, switched through its base VC: IP high, VC is clamped at
  z VBE by the VBE multiplier Q1/Ra1/Rb1 (z = 1 + Ra1/Rb1 = 1.35 drawn), fed from VDD by an hv PMOS
  (gate = IP inverted by an hv inverter) with the edge through the MOS capacitor Mcx (the paper's
  Cx); IP low, VC is held at VSS (zero tail current). An hv NMOS cascode Mc between OUT and Q3's
  collector (gate from a replica Mrep on a second multiplier VREP) keeps Q3's VCE under BVceo
  for VT up to 3.0 V; the derivation, checked against the extracted block, is in
  `docs/link-budget.md`. IP is a CMOS-level input (VDD) as before, about 0.5 pF.
- `uib`: npn13G2 pair, four switched hv PMOS loads (V1/V2 from `loadctl`), well select M5/M6
  driven by V1/V2 (the well follows max(VT, VDD) with no PMOS-threshold sag), a load-top
  regulator (mirrored PMOS source from the VDD-side loads, hv NMOS pair against VT) that holds
  the collectors' top near VT on either rail (npn13G2 VCE within BVceo), NMOS followers.
- Benches (`cells/link/<block>/bench.tcl`, shared helpers in `tcl/drvbench.tcl`): DC swing and
  power over VT 2.0..3.0 V and -40/25/125 C, Fmax (70 % of the low-frequency swing), delay, a
  PRBS7 eye measured by a tclsh parser (`drv::eye`), the supply-current step; UIB: the
  well-voltage, VT-VDD cross-current and polarity (against `cells/link/uib/uib.v`) tests, run
  with the extracted `loadctl`. MOS fingers of the extracted netlist are merged into one device
  with m = fingers for speed (`drv::merge`). Each bench takes under 15 s on 2 cores.
- `make plots` renders eye and Fmax PNGs into `build/link/<block>/plots` (`flow/plots.tcl`).
- Polarity tests against Verilog models `cells/link/{cml,uod1,uib}/<block>.v` (Icarus) in
  each bench. Planted faults: `tests/cases/uib_inputs_swapped.damage` (LVS + polarity),
  `tests/cases/uib_well_select_drain_cut.damage` (LVS + well test),
  `tests/cases/uib_load_top_sink_cut.damage` (LVS + budget check),
  `tests/cases/cml_inputs_swapped.damage` (LVS + polarity).
- Measured figures and what is open: `docs/datasheets/{cml,uod1,uib}.md`,
  `cells/link/NOTES-issue3.md`.

## Level up-shifter `lsup` (1.2 V -> 2.5 V)
- lv inverter on VDD (1.2 V) makes AB; hv NMOS pull-downs (gates A and AB, 30 um each) flip a
  cross-coupled hv PMOS pair (4 um) on VDDA (2.5 V); a three-stage hv buffer (NMOS/PMOS 4/4,
  10/20, 30/60 um) drives Y = A into UOD1's IP (about 0.5 pF); a dummy inverter balances the
  latch. Pins A, Y, VDD (core), VDDA, VSS; every MOS in its own guard ring.
- Bench (`cells/link/lsup/bench.tcl`, extracted netlist, tt/ss, VDD 1.08..1.32 V, VDDA
  2.25..2.75 V, -40/25/125 C): Y per `cells/link/lsup/lsup.v` within 0.05 V of its rail,
  static current <= 0.2 uA, delay <= 2 ns, a clean toggle at 0.2 GHz into 0.55 pF; delay,
  edges and the maximum toggle rate are reported in `docs/datasheets/lsup.md` (about 1-1.6
  Gb/s: UOD1's 5 Gb/s target is not reached). The budget check sweeps VDDA (no VT pin).
- Planted fault `tests/cases/lsup_inverter_output_cut.damage` (LVS + bench).
- The input chain lsup -> UOD1 at speed (issue 13, `flow/chain.tcl`, run by make test; both extracted,
  from a 1.2 V PRBS7 stream): bit errors and Fmax are aims (`chain_errors`, `chain_fmax_ghz`); measured
  Fmax about 0.5 GHz against about 6.4 GHz for UOD1 with an ideal input: lsup limits the chain.
- Issue 13 state and figures: `cells/link/NOTES-issue13.md`.
- In the demonstrator column between the SOUT buffer and UOD1's IP (`demo/column`).

## Set-up (a fresh `chip` machine)

    make        # rebuild every cell and view from source
    make test   # the full sign-off check; ends with "N passed, N failed"

Both first run `flow/tools.sh`, which checks magic, klayout, xschem, ngspice, netgen, tclsh,
yosys, openroad, sta, iverilog, the kit at `$PDK_ROOT/ihp-sg13g2` and `$PYTHON_EXE` (the
Python with klayout/docopt for the kit's `run_drc.py`/`run_lvs.py`), installs klayout-pex
into `.venv` (Python 3.12), and stops with a message naming whatever is missing.
`.ci/run` runs `make test`.

## The list of figures not yet met (`tests/aims.tsv`)
Every aim of the library that is not a sign-off check (a ratio to the kit, a speed, an
accuracy, a run time) is a row of `tests/aims.tsv`: figure, aim, and the step that measures it.
Those steps record what they measured with `aims::measure ID CORNER VALUE` (`tcl/aims.tcl`;
`make test` collects them in `build/test/measures.txt`): the row-vs-kit ratios from
`flow/rowsheet.tcl --report`, the characteriser's accuracy on kit cells from
`flow/charcheck.tcl`, the link blocks' figures from their benches through `flow/measures.tcl`,
and the run times. At its end `make test` prints, before the closing `N passed, N failed` line,
the list of figures not yet met (`flow/aims.tcl`: figure, aim, measured value, corner; also in
`build/test/not-met.txt`, which `.ci/run` prints again). A measure that names no aim, or an aim
of make test that the run did not measure, fails make test (planted faults
`aims_measure_without_aim`, `aims_unmeasured`). Sign-off checks (DRC, LVS, logic, equal views,
planted faults) are never aims: they pass or make test fails.

`make release VERSION=x.y` rebuilds everything (`make`), runs `make test`, and refuses with the
list while it holds a row (`flow/aims.tcl --release`; planted fault `aims_release_refused` and its
neutral twin `neutral_aims_all_met`); otherwise it writes `docs/release-x.y.md` (cells, views and
corners, every measured figure) and tags `vx.y`. No release has been cut: the list is not empty.

`make` runs independent cells and steps side by side (`make -j` with one job a core, set in the
Makefile), times every step (`flow/timed.tcl`, `build/make-times.txt`) and ends with the stage
table and its wall time; from an empty `build/` on 2 cores that wall time is the aim `time_make`.

## RTL blocks against the kit (issue 15; `flow/blocks.tcl`, `docs/blocks.md`)
Five blocks written here (`tests/cases/blk_*.v`: a 16-bit up/down counter with enable,
asynchronous clear and an asynchronously set wrap register; a byte-wide 32-bit LFSR scrambler
whose state has no reset; a 16-bit ALU between registers; a byte-wide CRC-32 preset by the
reset; an 8x8 shift-register FIFO) are synthesised by the same Yosys script
(`flow/pnr/synth.tcl`, its tie and buffer cells given by env) onto our `sapix_tt.lib` and
onto the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, and timed by OpenSTA (`flow/pnr/sta.tcl`,
one SDC `flow/pnr/blocks.sdc`, ideal clock): standard-cell area (Yosys `stat -liberty`) and
the register-to-register period (the clock period less the worst register-to-register setup
slack; OpenSTA 3.1's `report_clock_min_period` prints 0 without port paths) at tt and ss.
- **make test** runs this synthesis-and-STA comparison (a few seconds), measures
  `block_area_syn/<block>` and `block_period_syn/<block>` (aims 1.33x and 1.10x the kit's) and
  checks that the synthesised table of the committed `docs/blocks.md` equals the regenerated
  one (planted fault `blocks_doc_row_dropped`).
- **make bench** (not in make test: ten routed runs, about 15 min of one core) also places
  and routes every block on both libraries with flow/pnr: ours through `flow/pnr/run.sh` with
  `flow/pnr/blocks.cfg` (zero route violations, kit DRC, LVS, STA met at tt and ss, the mux2
  LVS fault where the block has a mux2), the kit's cells through the same `pnr.tcl` with its
  LEF, `CoreSite`, no tap cell and its fillers (env `CELL_LEF`, `CELL_LIB`, `SITE`, `TAPCELL`,
  `FILLERS`, `TIECELLS`, `TRACK_X_OFFSET`, `RAIL_W`); the period then uses the global
  routes' parasitics (`PNR_SPEF=1`: `estimate_parasitics -global_routing`, the tech LEF's
  layer R and C, for both libraries; OpenRCX needs a pattern file the kit does not ship). It
  writes `docs/blocks.md` and measures `block_area/<block>`, `block_period/<block>`; the
  figures not met are listed in `build/bench/not-met.txt` (`flow/aims.tcl --scope "make bench"`).
  These routed rows show as "not measured" in make test's list.

## Using the library in xschem, Icarus and from the datasheets
- **xschem**: every row cell and link block has a symbol beside its schematic
  (`cells/row/<cell>/<cell>.sym`, `cells/link/<block>/<block>.sym`, written from the
  schematic's pins by `flow/symbol.tcl`; `make symbols`). With the kit's xschemrc, add this one
  line (in your own xschemrc after the kit's, or with `--tcl`), SAPIX being this checkout:

      append XSCHEM_LIBRARY_PATH :$SAPIX/cells

  then place `row/sapix_inv_1/sapix_inv_1.sym`, `link/uib/uib.sym`, ... (every row cell's
  schematic is drawn with the kit's devices; the gate symbols of `row/gates/` resolve through
  the same line); `flow/build.tcl` sets exactly this line and no other.
- **Verilog** (`lib/verilog/sapix.v`, `flow/verilog.tcl`): functional models with specify path
  delays and, on the registers, the kit's kind of timing checks: `$setuphold` (data against
  the clock), `$recrem` (clear release against the clock), `$width` (clock high/low, clear
  low, HIT high), `$period` when the Liberty gives a `min_period`, all with a `notifier` reg
  whose change makes the register X (the clear, when active, still wins). Limits come from
  the typical Liberty: the largest value of each constraint (scalar or table), a negative one
  written as 0, so the checked window is never narrower than the cell's; data and clock
  checks hold while the clear/preset is inactive. Icarus parses specify timing checks but does
  not run them, so for Icarus (`__ICARUS__`, or `+define+SAPIX_TCHK`) the models carry the same
  checks as always blocks instead (same limits, same notifier, a message naming the check).
- **SDF**: OpenSTA's `write_sdf -include_typ` annotates in Icarus with `iverilog -Tmax
  -gspecify -ginterconnect` and `$sdf_annotate`, except for two Icarus limits: it rejects the
  `COND` expressions OpenSTA writes for state-dependent arcs (mux2 S->X: "Invalid/malformed
  COND" ends the annotation), so such IOPATHs are written as one plain IOPATH with the larger
  delay (`sdf_for_icarus` in `flow/vtiming.tcl`); and it ignores TIMINGCHECK entries (a
  warning each), so the behavioural checks keep the Liberty limits. OpenSTA writes the
  clear/preset arcs (RN->Q, HIT->Q) as 0 unless `set sta_preset_clear_arcs_enabled 1` is
  given before `write_sdf`.
- **Datasheets** (`docs/datasheets/`, generated by `make`): function (truth or state table
  from the Liberty; link blocks: from their Verilog model run in Icarus), pins, delays and
  energy at tt/ss/ff beside the kit cell, timing checks, leakage, supply noise. The layout PNG,
  the schematic SVG (`flow/pictures.tcl`) and the delay/energy-against-load plots (ours beside
  the kit cell's, `tcl/png.tcl`) are rendered by `make` into `build/datasheets/<cell>/` and
  not committed: the markdown links there, so they show after a `make`.

## Where things are
| path | what |
|---|---|
| `cells/link/<block>/` | one folder per block: `<block>.sch` (xschem, drawn by hand), `<block>.tcl` (Magic layout source), `devs.spec` (kit-PCell devices), `bench.tcl` (ngspice bench + test; also runs on the xschem netlist for sizing), `size.tcl` (pre-layout sizing bench, vref/loadctl) |
| `cells/row/<cell>/` | one folder per row cell: `<cell>.sch`, `<cell>.tcl` (layout source calling `tcl/row.tcl`), `<cell>.char` (function and arcs for the characteriser and the Verilog writer) |
| `cells/*/<cell>/<cell>.sym` | xschem symbols written from the schematics' pins (`flow/symbol.tcl`) |
| `cells/row/gates/` | xschem gate symbols (sapix_g_inv/nand2/nand3, transistor level; pin A = the NMOS next to VSS, so a schematic states each stack's order); no cell uses them since the sequential cells were redrawn (issue 12) |
| `drafts/row15/` | issue-15 cells not yet drawn (no layout, so not row cells): schematics, `.char`, `gen.tcl` and the pre-layout sizing bench `size.tcl` against the kit's netlists; see its README |
| `demo/column/` | issue-7 demonstrator: 8-pixel counter column RTL, Icarus testbench, Yosys script, `run.sh` (RTL + gate sims, planted faults); `pnr/` the column placed and routed with the link blocks as hard macros (`pnr/run.sh`: DRC, LVS, STA periods, post-route sim, analog readout into UOD1, `docs/demonstrator.md`); both run by `make test` |
| `tcl/row.tcl` | the row template (rings, rails, well, tap rows) and the cell builders (MOS pairs from Magic's lv generators, stages, ties, empty cells) |
| `tcl/rowgates.tcl` | gate building blocks (NAND2, NAND3, inverter) and `rg::cell`, which places a gate list and wires it with Metal1 jumpers and four Metal2 tracks |
| `tcl/rowseq.tcl` | the dense sequential cells' builders: diffusion chains (`rs::chain`), gate pads and poly tracks, the flip-flop family (`rs::dff`), the XOR, carry NOR and multiplexer of the counter cells |
| `tcl/liberty.tcl`, `tcl/cellspec.tcl`, `tcl/seqchar.tcl` | Liberty reading/writing helpers, `.char` reader (incl. `ff`/`latch`), sequential characteriser (work in progress) |
| `flow/pnr/` | the OpenROAD flow on our rows: `run.sh DESIGN [CONFIG]` (a config adds hard macros, a design floorplan/supply script, extra STA Liberty) (Yosys onto our Liberty, floorplan on sapix_site, taps, Metal1 follow-pins + Metal4/5 grid, place, route, fill), `def2gds.py` (merge with our cell and macro GDS, LEF ORIGIN applied), `render.py` (layout PNG), `v2cdl.tcl`, `sta.tcl`; the test block is `tests/cases/pnr_block.v` |
| `flow/orfs/` | OpenROAD-flow-scripts on our rows: `platform/sapix/` (the ORFS platform: `config.mk`, `pdn.tcl`, `make_tracks.tcl`, `tapcell.tcl`, `setRC.tcl`, `fastroute.tcl`, `synthlib.tcl`), `designs/<design>.mk` (design configs, on SAPIX or the kit's platform), `run.sh DESIGN [sapix\|ihp-sg13g2]` (ORFS, then the sign-off: `flow/pnr/def2gds.py`, `flow/pnr/v2cdl.tcl`, kit DRC and LVS, `sta.tcl` at two corners with the SPEF), `blocks.tcl` (`docs/orfs-blocks.md`: SAPIX beside the kit) |
| `lib/` | committed `lef/sapix_row.lef` (with the SITE), `lef/<block>.lef`, `liberty/sapix_{tt,ss}.lib`, `verilog/sapix.v` |
| `tcl/layout.tcl` | Magic layout library: device placement with the kit's Magic generators, guard-ring taps, MOS hook-up, wires, vias, pins, GDS writer |
| `tcl/spice.tcl` | tclsh ngspice helpers: corners, extracted-netlist flattening, runs, wrdata tables |
| `tcl/drvbench.tcl`, `tcl/png.tcl` | driver/receiver bench helpers (PRBS7, eye parser, Fmax, finger merge, parallel runs); a small PNG plotter for `flow/plots.tcl` |
| `flow/` | one file per step: `build.tcl` (PCells + Magic + xschem), `magic.tcl`, `pcells.py`, `drc.tcl`, `drcall.tcl` (+ `gallery.py`, `drcmap.py`: every cell in one DRC run), `lvs.tcl` (+ `netcheck.py` for device-less cells), `pex.tcl`, `budget.tcl`/`budget_doc.tcl`, `datasheet.tcl`, `char.tcl` (characteriser), `charcheck.tcl`, `arccheck.tcl`, `logic.tcl`, `ringcheck.py`, `abut.py`, `xorkit.py`, `lefcheck.py`, `leflib.tcl`, `verilog.tcl` (+ `tcl/tchecks.tcl`: timing-check limits from the Liberty), `vtiming.tcl` (timing checks and SDF in Icarus), `symbol.tcl`, `symcheck.tcl`, `pictures.tcl`, `rowsheet.tcl`, `damage.py`, `tools.sh` |
| `lib/lef/` | committed LEF macros (checked equal to the regenerated ones) |
| `docs/` | `link-budget.md`, `datasheets/<cell>.md`, `row-vs-kit.md`, `char-validation.md` — generated by `make` from the runs |
| `tests/run.tcl` | the sign-off; `tests/damage.tcl` one planted-fault case (`tests/cases/*.damage`); `tests/common.tcl` the helpers both use (command runner, the parallel job pool) |

Build output goes to `build/` (ignored): GDS, Magic files, extraction, ngspice decks.

## Sign-off (`make test`)
For every cell, rebuilt from source into `build/test`: kit DRC (`run_drc.py --no_density`,
flat, zero markers; one run over a gallery of every cell placed once, 20 um apart,
`flow/drcall.tcl`, each marker attributed to the cell whose box holds it, so the deck's
7 s start-up is paid once: 16 s for 28 cells against about 200 s one run a cell; the planted
spacing faults are shown caught by it as well as by the single-cell run); kit KLayout LVS (deep) against the xschem netlist, verdict read from the
log; klayout-pex extraction (2.5D, CC) with the expected ports; the block's DC test on the
extracted netlist at typical (mos_tt, hbt_typ, res_typ) and slow (mos_ss, hbt_wcs, res_wcs)
corners; the link-budget check, one verdict per link block (no npn13G2 above BVceo 1.4 V or saturated, hv MOS within 3.3 V,
VT 2.0..3.0 V swept up and down, -40/25/125 C, the UIB with the extracted load control in the loop; and, for a
block with a data input, a PRBS7 stream at VT 2.0/3.0 V in which no npn13G2 may exceed 1.6 V, the time above 1.4 V
stated; issue 13); LEF pins on the layout's labelled shapes; committed LEF equal
to the regenerated one. Row cells in addition: the extracted netlist against the Verilog model over every input
vector at tt and ss (tie cells likewise; fill/tap: rails separate, |I(VDD)| <= 1 nA);
closed ptap/ntap rings; kit DRC on an abutment array (every cell beside every other, both
mirror orientations, flipped rows sharing rails); re-characterisation at tt and ss compared
byte for byte with the committed Liberty; OpenSTA reading both Liberty files with no warning;
every tool of the flow reading each corner's Liberty (with the link blocks' at tt and ss)
with no warning and no crash (`flow/libcheck.tcl`: Yosys `read_liberty` with and without
`-lib`, `tests/cases/pnr_block.v` synthesised with `dfflibmap` and `abc`; OpenSTA
`report_power` on that netlist with a 10 ns clock and input activity 0.1; OpenROAD
`read_liberty`); every input pin's capacitance and every cell's leakage re-measured at tt
and compared with the committed Liberty within 5 % (`flow/pincheck.tcl`);
one arc per cell re-simulated within 10 % of its table; the row LEF library equal to the
committed one; the originality XOR (Activ, GatPoly, Metal1) against every kit cell; a block
using every row cell synthesised, placed and routed (zero detailed-route violations), its
merged GDS through kit DRC and LVS, and OpenSTA at tt and ss. The LEF check also compares
each macro's box (ORIGIN, SIZE) with the layout: a row cell's box must be the template
boundary drawn by its rails, a link block's must hold every drawn conductor and device shape
and lie within 0.24 um of the layout's extent (planted faults `inv1_lef_size_wide`,
`vref_lef_size_narrow`).

merged GDS through kit DRC and LVS, and OpenSTA at tt and ss. Views: `lib/verilog/sapix.v`
equal to the copy regenerated from the committed Liberty; the timing-check bench
(`flow/vtiming.tcl`: a correct stimulus leaves the notifier alone, a 20 ps clock pulse, a
20 ps HIT pulse and a D edge at half the setup limit each make Q X) and an OpenSTA SDF of
`tests/cases/sdf_block.v` annotated in Icarus with no error, its delays seen in the
simulation; every xschem symbol equal to the one generated from its schematic, and
`tests/cases/symbols_tb.sch` (seven symbols, each pin labelled `<instance>_<pin>`) netlisted
with the kit's xschemrc and the README's one line, every subcircuit call checked pin by pin
(`flow/symcheck.tcl`).
Then the damage suite: each `tests/cases/*.damage` damages a copy
(`flow/damage.py`: cut, add, unlabel, swap labels; or a moved LEF pin; or a copy of
`sapix.v` with lines dropped or text replaced; or a copy of the symbols with two pins swapped) and every check it
names must return a failing verdict (exit 1, not a broken run). Every check has such a case.
Neutral cases (`tests/cases/neutral_*.damage`, operation `none`) require the damage tool's
undamaged copy of each link block to pass kit DRC and LVS, so no fault is caught by the
copying alone (it once was: the tool dropped the kit PCells' TEXT labels and every npn13G2
failed CntB.h1). `inv1_edge_metal` is clean alone and caught only by the abutment check; the
routed block's LVS is shown to mismatch on a netlist with a mux2's inputs swapped.

## OpenROAD-flow-scripts platform (issue 16)
`flow/orfs/platform/sapix` is an ORFS platform for the rows: any ORFS design runs on SAPIX with
`PLATFORM = sapix` and `PLATFORM_DIR = <repo>/flow/orfs/platform/sapix` in its config.mk and
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=...` (after `make`, which builds the cells' GDS;
`SAPIX_ROWDIR` names another build folder). From the repository: `make orfs DESIGN=pnr_block`
(`flow/orfs/designs/pnr_block.mk`; `ORFS_PLATFORM=ihp-sg13g2` runs it on the kit's platform).
- Views: the kit's technology LEF, `lib/lef/sapix_row.lef` (site `sapix_site` 0.48 x 5.04),
  `lib/liberty/sapix_{tt,ss}.lib` (CORNERS = tt ss: placement, CTS and timing repair see both),
  the cells' GDS from `build/row`.
- Tracks on the 0.48 um pin grid (x offset 0.24, 0.42 um vertical pitch); taps `sapix_tap`
  every 25 um (no endcap cell); PDN: Metal1 follow-pins 0.48 um on the rails, Metal4 and Metal5
  straps 1.6 um at 20.16 um, pins on Metal5 (no TopMetal ring, so small blocks need no 100 um
  core); the body pin VNW (the NWell, no shapes) is joined to VDD by `add_global_connection`;
  VPW (the substrate pads) is left unconnected in ORFS's database, since the pads are not on
  the VSS grid and ORFS's final report then failed its VSS connectivity check (PSM-0069); the
  block's LVS netlist puts every VPW on the substrate net (`flow/pnr/wells.py`, `v2cdl -wells`).
  ORFS's make runs without our make's MAKEFLAGS (an inherited -j raced its side products).
- Cells: tie `sapix_tiehi`/`sapix_tielo`, fill `sapix_fill_4/2/1` alone (no decap cell), CTS
  buffers `sapix_buf_1/2/4/8` (without CTS dummy loads), Yosys buffer `sapix_buf_1`, ABC driver
  `sapix_buf_4`. No antenna diode cell yet: antenna repair is off (`check_antennas` still
  reports; 0 violations on pnr_block). No plain D latch or clock gate: RTL must not infer latches.
- RC: placement estimates from the kit's technology LEF per layer (`setRC.tcl`); the final
  SPEF by OpenRCX with the kit's rules (`libs.tech/librelane/openrcx/IHP_rcx_patterns.rules`).
- The hit latch's Liberty group now carries enable and data_in (issue 14), so Yosys and
  OpenSTA's report_power read it; `synthlib.tcl` (written for a Liberty without them) copies
  such a Liberty unchanged.
- ORFS's own `make` runs to its GDS (`6_final.gds`, the kit's KLayout technology with the layer
  map named by its path). The sign-off (`flow/orfs/run.sh`, in `make test`) merges the final
  DEF with `flow/pnr/def2gds.py`, writes the CDL with `flow/pnr/v2cdl.tcl` and runs the kit DRC
  (zero) and KLayout LVS (match) (`make lvs` of ORFS fails as installed), and OpenSTA at tt and
  ss on the routed netlist with propagated clocks and the SPEF (every loaded driver annotated).
  Planted faults, in the same run: a mux2's nets swapped in the CDL (LVS must mismatch) and the
  SDC's periods cut to a tenth (setup slack must go negative).
- The same RTL on the kit's platform (the SAPIX cells it instantiates given as RTL from
  `lib/verilog/sapix.v`), so the block's figures stand beside the kit's from the same flow:
  `docs/orfs-blocks.md` (generated by `make`); the area and period ratios are aims in
  `tests/aims.tsv`. The demonstrator column's core (`demo/column/rtl/column.v`, 8 pixels,
  without the link blocks) likewise: `make docs/orfs-blocks-column.md` (not part of `make`: its two
  runs take 10 to 40 minutes).

## The row library (23 cells)
inv_1/2/4, buf_1/2/4/8, and2_1, mux2_1, ha_1, tiehi, tielo, tap, fill_1/2/4, and the counter
cells: `sapix_hlatr_1` (hit latch: RN low clears and dominates, HIT sets), `sapix_dfrq_1` (D
flip-flop, rising CLK, asynchronous clear RN), `sapix_tfrq_1` (toggle flip-flop), `sapix_rcb_1`
(ripple-counter bit, CON = !Q clocks the next bit), `sapix_scb_1` (synchronous counter bit,
Q <= Q^CI, CO = Q&CI), `sapix_lfsr_1` (Q <= A^B), `sapix_csb_1` (count/shift bit, Q <= SH ? SI :
Q^CI, CO = Q&CI). Since issue 12 they are drawn dense at transistor level (`tcl/rowseq.tcl`):
diffusion chains from Magic's lv generator (separate gates, no generator gate contacts) that
share source/drain between neighbouring devices, gate pads drawn by the cell, wiring on
Metal1 and poly (poly tracks under the NMOS, over the PMOS and across the middle band).
The flip-flop (`rs::dff`, shared by dfrq, tfrq, rcb, lfsr, scb, csb) is a transmission-gate
master-slave flip-flop with the clear in the master's NAND and in the slave's clocked-NAND
feedback; CLK and RN still run on short Metal2 tracks (and tfrq/rcb's feedback, the counter
cells' Q/D/CI/A/SH nets), whose area each datasheet states. hlatr is an OAI21 with an output
inverter (`QB = !(RN & (HIT | Q))`). lfsr, scb and csb are single cells whose transmission-gate
XOR (`rs::xor2`), carry NOR (`rs::nor2co`) and multiplexer (`rs::mux2sh`) sit beside the
flip-flop in the same rows. Their Liberty comes from `tcl/seqchar.tcl` (called by `flow/char.tcl`):
clock-to-Q and clear 4x4 tables, combinational CI->CO arcs, scalar setup/hold,
recovery/removal and minimum pulse widths by bisection, leakage per stored state (a DC
operating point started from the state a transient set, `when` the input levels and Q), pin
capacitance; `ff`/`latch` groups that Yosys `dfflibmap` uses (the P&R block's register maps onto
sapix_dfrq_1, checked) and OpenSTA reads without warning. The Verilog models are registers with
asynchronous clear; `flow/logic.tcl` drives the extracted netlist and the model with the same
24 clocked, cleared, pseudo-random steps at tt and ss. Supply noise of every cell:
`docs/supply-noise.md` (`flow/noise.tcl`), also on each datasheet.

## Liberty for every tool (issue 14)
- `sapix_hlatr_1`'s `latch` group is written with `enable : "HIT"; data_in : "1"; clear :
  "!RN"` (the same function: RN low clears and wins, HIT high sets; Yosys reads it as a
  `$_DLATCH_PP0_` with D = 1, E = HIT, R = !RN). With only clear/preset, OpenSTA 3.1
  `report_power` crashed and Yosys `read_liberty` stopped. A `.char` latch may also be
  `latch IQ IQN data_in=EXPR enable=PIN` (the characteriser handles such latches: the kit's
  sg13g2_dlhq_1).
- Fill cells carry `dont_touch`, `dont_use`, `is_filler_cell`, the tap `dont_touch`,
  `dont_use` (the kit's fill cells likewise); tie outputs `driver_type : open_drain`
  (tiehi) / `open_source` (tielo), as the kit marks its tie cells.
- A pin whose arcs to an output have both senses by side-input state (mux2 S -> X, ha_1
  A/B -> SUM) gets, beside its `when` arcs, the state-independent `non_unate` arc the kit
  writes (each delay the largest of the conditional arcs', internal power their mean).
- `flow/libcheck.tcl` (make test, every corner): ABC maps single-output gates only, so the
  synthesis names the library's multi-output combinational cells (ha_1) with `-dont_use`;
  the one ABC line not counted as a warning is "The network is combinational" (about the
  logic handed to it; the kit's Liberty gives it too). Planted fault
  `hlatr_latch_no_enable` (the latch group without enable/data_in).
- `flow/pincheck.tcl` (make test, tt): planted fault `inv1_pin_cap_x10`.
- Link blocks: `lib/liberty/sapix_link_{tt,ss}.lib` (`flow/linklib.tcl`, `make linklib`), a
  cell per block: its LEF's pins (power/ground as `pg_pin`), the input capacitance of the
  pins a logic cell drives (lsup A, uod1 IP, cml IP/IPB; measured on the extracted netlist
  under the bench's bias), and the delay arcs its bench measured, read from the bench's
  results and waveforms (uod1 IP -> OUT, cml IP -> OUTN, uib INP -> OUTP / INN -> OUTN, lsup
  A -> Y; scalar, at the bench's load and edge). make test regenerates them from the benches
  it runs and compares them with the committed files. The block LEFs no longer carry
  Magic's obsolete `NOWIREEXTENSIONATPIN` (dropped in `flow/magic.tcl`).
- The characteriser on the kit's own cells: `docs/char-validation.md` (below).

## Where tools differ from what was asked, and why
- **npn13G2 and rppd** are drawn with the kit's KLayout PCells (`flow/pcells.py`, library
  SG13_dev) and read into Magic as read-only GDS cells: Magic 8.3's generators for them are not
  sign-off clean in this kit (NBL/nSDB/CntB DRC errors; the kit LVS does not recognise them).
  MOS devices come from Magic's SG13G2 generators (`sg13g2::sg13_hv_nmos` etc.).
- **npn13G2 guard ring**: the PCell draws a closed p+ ring round the transistor; `pcells.py`
  contacts it (Metal1 bar, bottom side) so it is tied to VSS. MOS devices carry the
  generator's full ptap/ntap ring.
- **klayout-pex** runs in `--mode CC` (its R/RC modes stop on npn13G2's emitter-window layer)
  and from the layout alone; LVS against the schematic is the kit deck's job (kpex's own LVS
  step does not combine MOS fingers).
- xschem is 3.4.7 (asked: 3.4); ngspice 45; KLayout 0.30.8; Magic 8.3.629.
- **Row taps** (template v2, issue 12): the ntap ring is the kit's ntap1 (VDD-VNW; a `well`
  text on the NWell and a `VNW` name text) and the ptap rail row its ptap1 (VSS-VPW; the
  Substrate marker and a `sub!` text), so the kit LVS compares both with the schematic, A and
  P exactly (each schematic's tap instances compute them from the cell width `wc`). The rest of
  the p+ ring is plain substrate contact; VPW has a Metal1 pad at each cell edge because no kit
  text layer can name the substrate. Magic cannot write these texts: `flow/gdstext.py` adds
  them to the GDS. In a routed block the abutting rings merge, so the block's tap devices are
  extracted at block level: `flow/pnr/wells.py` writes one net per NWell region, the substrate
  net and the block's ntap1/ptap1 for its CDL. Fill and tap cells carry only their two tap
  devices, which the kit LVS compares like any cell's.
- **Characteriser**: our own (`flow/char.tcl`, tclsh + ngspice), NLDM 7x7 on the kit's axes,
  50 % delay, 20-80 % slew. The input waveform is the normalised edge of a real driver (a
  fanout-4 chain of plain lv MOS inverters simulated once per corner), stretched so that its
  20-80 % time equals each index slew: its shape comes from the transistors, not from a fit
  to the kit. It is validated on eight of the kit's own cells (inv_1, inv_4, nand2_1,
  mux2_1, buf_1, and2_1, dfrbp_1, dlhq_1; netlists copied from the kit into tests/fixtures,
  their `.char` in tests/cases) at tt and ss against the kit's typ and slow Liberty, every
  table kind (timing, pin capacitance, leakage, internal power; `flow/charcheck.tcl`, run
  by make test, `docs/char-validation.md`). The aims (timing mean 3 %, capacitance 5 %,
  leakage 5 %, internal power 10 %) are rows of `tests/aims.tsv`; most are not met (input
  capacitance 13-44 % high: the charge counts the Miller charge after the edge; tt leakage
  13-28 % low on the combinational cells while ss agrees within 2 %). Power convention:
  our internal power excludes the load's 1/2 C V^2, like the kit's combinational and latch
  tables; the kit's flip-flop tables include it (the comparison adds it to ours there).
  An RC-smoothed ramp whose time constant was fitted to
  the kit came to 3.0 % on inv_1; we dropped it because a validation against the data it was fitted
  to proves nothing. ngspice runs one thread each (`set num_threads=1`
  in our `.spiceinit` copy): its OpenMP model evaluation thrashed with two runs on two cores.

## Run time
`make test` prints a per-stage time table at the end and writes every parallel job's wall
time to `build/test/job-times.txt`. Independent checks run side by side, `SAPIX_JOBS` at a
time (`nproc`, at least 2; `tests/common.tcl` pool): the build; the layout checks (one
gallery DRC of every cell, the abutment array's DRC, LVS, extraction, rings,
XOR, LEF pins); then every simulation in one pool (the three characterisation corners, each
with `SAPIX_JOBS` ngspice runs of its own, the column and every-cell P&R flows, the noise
report, the benches, the logic checks, the budget checks); then the arc re-simulations beside
the damage cases (`tests/damage.tcl`, one process a case). Measured from clean clones, 2 cores
(`taskset -c 0,1`) on this machine while other work ran on its other cores:

| commit state | total | stages (s) |
|---|---|---|
| session-2 landing (every check one after another) | 1980 s (33 min); CI measured 4006 s on its machine | liberty 806, damage 368, drc 151, pex 110, abutment 103 |
| parallel pools | 1425 s | build 24, drc+lvs+pex 226, sim+layout 210, liberty+noise+pnr+demo 782, damage 156 |
| + gallery DRC, one simulation pool, 16 ps bisection steps (before the level shifter) | 1385 s (23 min) | build 27, layout 254, sim+liberty+pnr 884, arcs+damage 218 |
| + level shifter lsup, neutral and new fault cases (274 checks, 0 failed; abutment and routed-block DRC then in deep mode, since put back to flat: deep crashed once) | 1412 s (24 min) | build 29, layout 215, sim+liberty+pnr 886, lef 2, arcs+damage 280 |
| session 5: template v2 with body pins, dense cells, UOD1 with z, Liberty checks, ORFS platform, block set (374 checks, 0 failed) | 8 cores, no taskset: 875 s of stages, 15.1 min wall (85 min of CPU) | build 20, layout 148, sim+liberty+pnr 559, lef 1, arcs+damage 147 |

Session 5 could not measure a clean 2-core run: six helpers loaded the machine (load 15-33), and
their fresh-clone runs on 2 cores took 3540-3793 s under that load. The 85 minutes of CPU of
the 8-core run mean at least about 43 minutes on 2 cores: the 60-minute CI budget on a 2-core
machine is at risk, and time_make_test (20 min) is far off. The growth came from the kit-cell
validation (8 cells at tt and ss), the ORFS runs (our platform and the kit's), the link-block
Liberty and the pin re-measurement.

The CI machine took about twice this machine's time for the same commit (4006 s against
1980 s), so the last row corresponds to about 47 min there: under the 60 min limit, not by a
wide margin. The longest jobs are the characterisation corners (each about 300 s of one
core), the column flow (about 300 s) and the abutment array's DRC (the kit's extra-rules deck
takes most of it).

**Repeatability (fixed in session 3):** klayout-pex wrote the same circuit with its devices
and nets in a different order from run to run (with one thread and a fixed hash seed too), so
ngspice's matrix order and the last digits of the characterisation moved. `flow/pex.tcl` now
writes a canonical netlist: internal nets named by colour refinement from the ports, MOS
drain/source ordered, devices and capacitors sorted. Four extractions of sapix_csb_1 gave the
same file, and a graph-isomorphism check (networkx) confirmed the canonical netlist equals
kpex's. The Liberty comparison stays byte-exact.
