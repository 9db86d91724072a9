# sapix_tiehi

SAPIX row cell, 5.04 um template. Function: L_HI = 1.
Area 9.68 um2 (1.92 x 5.04 um, 4 sites). Views in `cells/row/sapix_tiehi/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Wiring inside the cell on Metal1 and poly only (no Metal2).
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_tiehi from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
| L_HI |
|---|
| 1 |

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_tiehi/` (build folder, not committed: run `make` to see them).

![layout of sapix_tiehi](../../build/datasheets/sapix_tiehi/layout.png)

![schematic of sapix_tiehi](../../build/datasheets/sapix_tiehi/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| L_HI | output | - | - | - | - |

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 8.6 | 58.1 |
| ss | 2.8 | 14.3 |
| ff | 23.4 | 230.9 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_tiehi | static | 3e-12 | 8.83e-14 | 7.17e-06 | 3.44e-05 |

Kit area for the same function: 7.26 um2 (sg13g2_tiehi, 3.78 um template without guard rings).
