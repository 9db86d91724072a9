# sapix_inv_1

SAPIX row cell, 5.04 um template. Function: Y = !A.
Area 9.68 um2 (1.92 x 5.04 um, 4 sites). Views in `cells/row/sapix_inv_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Wiring inside the cell on Metal1 and poly only (no Metal2).
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_inv_1 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_inv_1/` (build folder, not committed: run `make` to see them).

![layout of sapix_inv_1](../../build/datasheets/sapix_inv_1/layout.png)

![schematic of sapix_inv_1](../../build/datasheets/sapix_inv_1/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| Y | output | - | - | - | - |
| A | input | 4.11 | 3.93 | 4.29 | 2.87 |

## A -> Y (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 140.1 | 121.8 | 123.9 | 87.0 | 127.4 | 117.8 |
| 96.6 | 23.40 | ss | 193.6 | 165.3 | 186.2 | 132.5 | 172.2 | 162.2 |
| 96.6 | 23.40 | ff | 104.3 | 94.3 | 86.8 | 66.9 | 93.8 | 89.3 |
| 329.4 | 64.80 | tt | 396.9 | 352.7 | 340.4 | 249.2 | 363.3 | 337.2 |
| 329.4 | 64.80 | ss | 535.6 | 467.9 | 497.7 | 364.0 | 488.5 | 460.3 |
| 329.4 | 64.80 | ff | 300.2 | 275.5 | 249.1 | 202.0 | 269.5 | 258.7 |

Internal energy at the second point (fJ per transition; rise / fall): tt 2.06 / 2.17, ss 1.71 / 1.78, ff 2.87 / 2.98; kit tt 1.69 / 1.72.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a_y_delay](../../build/datasheets/sapix_inv_1/a_y_delay.png)
![a_y_energy](../../build/datasheets/sapix_inv_1/a_y_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 42.6 | 63.0 |
| ss | 268.1 | 306.5 |
| ff | 45.8 | 118.5 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_inv_1 | A 250 MHz | 247.8 | 9.300 | 3.88 | 18.63 |

Kit area for the same function: 5.44 um2 (sg13g2_inv_1, 3.78 um template without guard rings).
