# sapix_inv_2

SAPIX row cell, 5.04 um template. Function: Y = !A.
Area 12.10 um2 (2.40 x 5.04 um, 5 sites). Views in `cells/row/sapix_inv_2/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Wiring inside the cell on Metal1 and poly only (no Metal2).
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_inv_2 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
| A | Y |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_inv_2/` (build folder, not committed: run `make` to see them).

![layout of sapix_inv_2](../../build/datasheets/sapix_inv_2/layout.png)

![schematic of sapix_inv_2](../../build/datasheets/sapix_inv_2/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| Y | output | - | - | - | - |
| A | input | 7.79 | 7.45 | 8.14 | 5.67 |

## A -> Y (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 46.80 | tt | 138.4 | 120.5 | 122.1 | 85.8 | 126.7 | 117.2 |
| 96.6 | 46.80 | ss | 190.7 | 163.1 | 182.8 | 130.4 | 171.0 | 161.1 |
| 96.6 | 46.80 | ff | 103.3 | 93.4 | 85.7 | 66.4 | 93.5 | 89.1 |
| 329.4 | 129.60 | tt | 395.1 | 351.3 | 338.6 | 248.2 | 362.5 | 336.5 |
| 329.4 | 129.60 | ss | 532.7 | 465.7 | 494.4 | 361.9 | 487.4 | 459.4 |
| 329.4 | 129.60 | ff | 299.0 | 274.5 | 248.0 | 201.4 | 269.1 | 258.4 |

Internal energy at the second point (fJ per transition; rise / fall): tt 3.42 / 3.65, ss 2.80 / 2.95, ff 4.97 / 5.18; kit tt 3.10 / 2.97.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a_y_delay](../../build/datasheets/sapix_inv_2/a_y_delay.png)
![a_y_energy](../../build/datasheets/sapix_inv_2/a_y_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 85.2 | 126.0 |
| ss | 536.2 | 612.9 |
| ff | 91.6 | 236.9 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_inv_2 | A 250 MHz | 490.5 | 17.272 | 4.35 | 20.89 |

Kit area for the same function: 7.26 um2 (sg13g2_inv_2, 3.78 um template without guard rings).
