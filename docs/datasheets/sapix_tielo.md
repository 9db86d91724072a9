# sapix_tielo

SAPIX row cell, 5.04 um template. Function: L_LO = 0.
Area 9.68 um2 (1.92 x 5.04 um, 4 sites). Views in `cells/row/sapix_tielo/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Wiring inside the cell on Metal1 and poly only (no Metal2).
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_tielo from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
| L_LO |
|---|
| 0 |

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_tielo/` (build folder, not committed: run `make` to see them).

![layout of sapix_tielo](../../build/datasheets/sapix_tielo/layout.png)

![schematic of sapix_tielo](../../build/datasheets/sapix_tielo/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| L_LO | output | - | - | - | - |

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 19.6 | 57.8 |
| ss | 4.1 | 12.6 |
| ff | 76.4 | 246.5 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_tielo | static | 2e-11 | 4.29e-12 | 1.63e-05 | 7.85e-05 |

Kit area for the same function: 7.26 um2 (sg13g2_tielo, 3.78 um template without guard rings).
