# sapix_tap

SAPIX row cell, 5.04 um template. Function: none (rails, rings and well only).
Area 4.84 um2 (0.96 x 5.04 um, 2 sites). Views in `cells/row/sapix_tap/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Wiring inside the cell on Metal1 and poly only (no Metal2).
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit:  from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_tap/` (build folder, not committed: run `make` to see them).

![layout of sapix_tap](../../build/datasheets/sapix_tap/layout.png)

![schematic of sapix_tap](../../build/datasheets/sapix_tap/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 0.0 | - |
| ss | 0.0 | - |
| ff | 0.0 | - |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_tap | static | 0 | 2.17e-13 | -1.6e-17 | 4.43e-16 |

Kit area for the same function: - um2 (, 3.78 um template without guard rings).
