# sapix_inv_4

SAPIX row cell, 5.04 um template. Function: Y = !A.
Area 16.93 um2 (3.36 x 5.04 um, 7 sites). Views in `cells/row/sapix_inv_4/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Wiring inside the cell on Metal1 and poly only (no Metal2).
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_inv_4 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_inv_4/` (build folder, not committed: run `make` to see them).

![layout of sapix_inv_4](../../build/datasheets/sapix_inv_4/layout.png)

![schematic of sapix_inv_4](../../build/datasheets/sapix_inv_4/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| Y | output | - | - | - | - |
| A | input | 15.24 | 14.56 | 15.89 | 11.22 |

## A -> Y (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 93.60 | tt | 138.2 | 120.4 | 122.0 | 85.8 | 126.8 | 117.7 |
| 96.6 | 93.60 | ss | 190.4 | 162.9 | 182.7 | 130.4 | 171.1 | 161.6 |
| 96.6 | 93.60 | ff | 103.1 | 93.3 | 85.7 | 66.4 | 93.5 | 89.5 |
| 329.4 | 259.20 | tt | 395.0 | 351.1 | 338.5 | 248.2 | 363.0 | 338.0 |
| 329.4 | 259.20 | ss | 532.4 | 465.5 | 494.3 | 361.9 | 487.8 | 460.6 |
| 329.4 | 259.20 | ff | 298.9 | 274.4 | 248.0 | 201.4 | 269.6 | 259.9 |

Internal energy at the second point (fJ per transition; rise / fall): tt 6.76 / 7.18, ss 5.53 / 5.80, ff 9.85 / 10.23; kit tt 6.22 / 5.76.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a_y_delay](../../build/datasheets/sapix_inv_4/a_y_delay.png)
![a_y_energy](../../build/datasheets/sapix_inv_4/a_y_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 170.4 | 251.9 |
| ss | 1072.3 | 1225.7 |
| ff | 183.2 | 473.8 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_inv_4 | A 250 MHz | 948.7 | 35.090 | 5.46 | 26.24 |

Kit area for the same function: 10.89 um2 (sg13g2_inv_4, 3.78 um template without guard rings).
