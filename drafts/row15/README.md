# Issue-15 combinational and clock cells: schematics and pre-layout sizing (not yet row cells)

These folders hold the transistor-level designs of the issue-15 cells that are not sequential:
each `<cell>/` has its xschem schematic (`<cell>.sch`, kit symbols; PMOS bodies on `VNW`,
NMOS bodies on `VPW`, the issue-12 template's tap devices `ntap1` VDD-VNW and `ptap1`
VSS-VPW with `wc` = the width aimed at, per `/work/helpers/TEMPLATE-API.md`) and its
`.char` (function and arcs, kit pin names). They have **no layout yet**: the Makefile and
make test treat every `cells/row/<cell>/` with a `<cell>.tcl` as a cell, so they stay here
until each is drawn on the dense template (issue 12) and signed off; then the folder moves to
`cells/row/`, `wc` becomes the drawn width and `flow/symbol.tcl` writes the symbol.

- `gen.tcl` writes every schematic and `.char` from one table of devices and widths
  (`tclsh drafts/row15/gen.tcl [CELL ...]`); the widths are the sizing results below.
- `size.tcl` is the pre-layout sizing bench: xschem netlist (bodies tied to the rails, taps
  dropped), characterised at tt by `flow/char.tcl`; the kit's cell of the same function is
  characterised from its own netlist (`libs.ref/sg13g2_stdcell/spice`) by the same run, and
  both are read at the Liberty index point (slew index 2, load index 2, the load axis times
  the drive) as `flow/rowsheet.tcl` does: worst arc delay (worse edge, every arc) and mean
  switching energy, ours over the kit's; `d/lib` is our delay over the kit's Liberty.
  `tclsh drafts/row15/size.tcl WORK [CELL ...]` (about 15 s of one core a cell).

Cells: nand2_1/2, nand3_1, nor2_1/2, nor3_1, or2_1, xor2_1/2, xnor2_1, a21oi_1, o21ai_1,
a22oi_1, inv_8, and2_2, mux2_2, clkinv_2/4/8 and clkbuf_2/4/8 (PMOS/NMOS 1.40/0.74 per
drive unit for equal rise and fall; the kit has no clock cells, so they are sized against its
inv/buf of the same drive), decap_4/8 (a cross-coupled pair, no gate on a rail, L = 1 um),
antenna (dantenna to VPW and dpantenna to VNW on pin A; LEF CLASS CORE ANTENNACELL when drawn).
XOR2 is NOR2(A,B) then A21OI(A,B,n1); XNOR2 is NAND2(A,B) then O21AI(A,B,n1) (10
transistors each); MUX2_2 keeps mux2_1's three-NAND form with a two-finger output NAND.

The sequential cells of the issue (D flip-flop without reset, with active-low set, with
enable; D latch with enable and with reset) are the sequential builder's (helper h12b) and are
not here.

## Pre-layout sizing results (size.tcl at tt, 2026-12-16, the widths in gen.tcl)

Ratios ours / kit at the index point, both pre-layout (the kit's netlist through the same
characteriser); d/lib: our delay over the kit's Liberty. After layout the wiring and the
template add delay and energy (the drawn sapix_inv_1 on today's ringed rows: 1.58x the kit's
energy in docs/row-vs-kit.md), so these leave little room for the aims (delay 1.10x, energy
1.2x): the layouts must be dense. xor2_2 is set against the kit's xor2_1 (the kit
has no xor2_2) at twice the load, so its energy ratio compares unlike cells.

```
cell            kit              delay energy  d/lib  worst arc (ours/kit ps)
sapix_a21oi_1   sg13g2_a21oi_1   0.926  1.088  0.922  A1: 304/329
sapix_a22oi_1   sg13g2_a22oi_1   0.937  1.144  0.808  A2: 277/296
sapix_and2_2    sg13g2_and2_2    0.968  1.026  0.967  A: 260/269
sapix_clkbuf_2  sg13g2_buf_2     0.906  1.161  0.905  A: 212/234
sapix_clkbuf_4  sg13g2_buf_4     0.947  1.123  0.925  A: 245/259
sapix_clkbuf_8  sg13g2_buf_8     0.941  1.143  0.914  A: 217/231
sapix_clkinv_2  sg13g2_inv_2     0.969  1.128  0.958  A: 202/208
sapix_clkinv_4  sg13g2_inv_4     0.969   1.13  0.954  A: 201/208
sapix_clkinv_8  sg13g2_inv_8     0.969  1.131  0.952  A: 201/207
sapix_inv_8     sg13g2_inv_8     1.000    1.0  0.983  A: 207/207
sapix_mux2_2    sg13g2_mux2_2    1.032   0.96  1.000  A1: 309/299
sapix_nand2_1   sg13g2_nand2_1   0.955   0.96  0.984  B: 260/272
sapix_nand2_2   sg13g2_nand2_2   0.941  0.972  0.944  B: 257/273
sapix_nand3_1   sg13g2_nand3_1   0.890  0.927  0.915  A: 316/355
sapix_nor2_1    sg13g2_nor2_1    0.905  0.989  0.908  A: 293/324
sapix_nor2_2    sg13g2_nor2_2    0.910    1.0  1.380  A: 289/318
sapix_nor3_1    sg13g2_nor3_1    0.819  1.011  0.821  C: 371/454
sapix_o21ai_1   sg13g2_o21ai_1   1.006  0.979  1.027  B1: 275/274
sapix_or2_1     sg13g2_or2_1     0.988  1.122  0.987  B: 241/244
sapix_xnor2_1   sg13g2_xnor2_1   0.906  1.037  0.909  B: 311/343
sapix_xor2_1    sg13g2_xor2_1    0.992  1.048  1.009  B: 351/354
sapix_xor2_2    sg13g2_xor2_1    0.991  1.723  1.008  B: 351/354
```

## What these cells would give the block set (forecast, not a measure of the library)

The five blocks of `docs/blocks.md` synthesised by the same script onto `sapix_tt.lib` plus
the pre-layout Liberty of these cells (size.tcl's `ours.lib`: area = the kit cell's width on
our 5.04 um row, timing pre-layout), OpenSTA register-to-register period at tt, against the
kit's figures of `docs/blocks.md` (run on 2026-12-16):

| block | area ours+drafts / kit (um2) | ratio | period (ns) | kit (ns) | ratio |
|---|---|---|---|---|---|
| blk_counter | 5412 / 3521 | 1.54 | 2.643 | 2.482 | 1.06 |
| blk_lfsr | 5085 / 3206 | 1.59 | 0.880 | 0.745 | 1.18 |
| blk_alu | 8528 / 5223 | 1.63 | 2.876 | 2.811 | 1.02 |
| blk_crc | 5175 / 3396 | 1.52 | 1.720 | 1.680 | 1.02 |
| blk_fifo | 10110 / 6387 | 1.58 | 4.306 | 2.783 | 1.55 |

(today, without them: area 2.0-5.3x, period 1.3-2.0x). What is left after these cells: the
flip-flop (sapix_dfrq_1 82 um2 against the kit's dfrbpq_1 about 49 um2, and a tie cell for
every flop without reset: the sequential builder's cells) and mux2_1 (the FIFO's and the
LFSR's paths). abc used sapix_clkbuf_2 as its plain buffer; once drawn, the clock cells
should be kept from abc (Liberty `dont_use`, CTS names them explicitly).
