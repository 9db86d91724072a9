# sapix_and2_1

SAPIX row cell, 5.04 um template. Function: X = A&B.
Area 21.77 um2 (4.32 x 5.04 um, 9 sites). Views in `cells/row/sapix_and2_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_and2_1 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
| A | B | X |
|---|---|---|
| 0 | 0 | 0 |
| 0 | 1 | 0 |
| 1 | 0 | 0 |
| 1 | 1 | 1 |

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_and2_1/` (build folder, not committed: run `make` to see them).

![layout of sapix_and2_1](../../build/datasheets/sapix_and2_1/layout.png)

![schematic of sapix_and2_1](../../build/datasheets/sapix_and2_1/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| X | output | - | - | - | - |
| A | input | 3.78 | 3.61 | 3.97 | 2.54 |
| B | input | 4.17 | 4.00 | 4.35 | 2.54 |

## A -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 196.3 | 161.8 | 129.0 | 80.8 | 168.2 | 147.2 |
| 96.6 | 23.40 | ss | 290.4 | 236.0 | 199.7 | 132.5 | 247.4 | 215.3 |
| 96.6 | 23.40 | ff | 136.4 | 116.6 | 83.4 | 55.8 | 118.1 | 103.5 |
| 329.4 | 64.80 | tt | 399.7 | 319.6 | 334.1 | 204.1 | 338.0 | 295.7 |
| 329.4 | 64.80 | ss | 598.4 | 481.0 | 515.7 | 335.9 | 505.8 | 450.8 |
| 329.4 | 64.80 | ff | 265.2 | 222.3 | 215.3 | 141.3 | 233.1 | 202.2 |

Internal energy at the second point (fJ per transition; rise / fall): tt 8.61 / 8.18, ss 6.87 / 6.43, ff 11.47 / 11.27; kit tt 6.70 / 5.98.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a_x_delay](../../build/datasheets/sapix_and2_1/a_x_delay.png)
![a_x_energy](../../build/datasheets/sapix_and2_1/a_x_energy.png)

## B -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 194.5 | 154.9 | 129.2 | 80.3 | 171.4 | 155.0 |
| 96.6 | 23.40 | ss | 285.0 | 227.1 | 199.8 | 131.7 | 254.5 | 225.3 |
| 96.6 | 23.40 | ff | 137.2 | 110.7 | 83.7 | 55.9 | 118.3 | 109.8 |
| 329.4 | 64.80 | tt | 396.8 | 305.1 | 334.8 | 204.7 | 342.0 | 309.9 |
| 329.4 | 64.80 | ss | 592.0 | 464.1 | 516.3 | 335.7 | 515.0 | 468.0 |
| 329.4 | 64.80 | ff | 268.6 | 210.1 | 216.2 | 141.2 | 230.5 | 214.0 |

Internal energy at the second point (fJ per transition; rise / fall): tt 7.83 / 7.31, ss 6.20 / 5.68, ff 10.83 / 10.20; kit tt 7.87 / 6.19.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![b_x_delay](../../build/datasheets/sapix_and2_1/b_x_delay.png)
![b_x_energy](../../build/datasheets/sapix_and2_1/b_x_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 111.7 | 137.6 |
| ss | 583.2 | 635.4 |
| ff | 198.5 | 284.8 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_and2_1 | A 250 MHz, B=1 | 189.4 | 7.721 | 6.46 | 30.99 |

Kit area for the same function: 9.07 um2 (sg13g2_and2_1, 3.78 um template without guard rings).
