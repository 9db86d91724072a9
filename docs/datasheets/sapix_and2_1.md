# sapix_and2_1

SAPIX row cell, 5.04 um template. Function: X = A&B.
Area 21.77 um2 (4.32 x 5.04 um, 9 sites). Views in `cells/row/sapix_and2_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Metal2 inside the cell (pin and obstruction shapes of `lib/lef/sapix_row.lef`, closed to a router): 0.38 um2, 1.8 % of the cell.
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
| B | input | 4.16 | 3.99 | 4.34 | 2.54 |

## A -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 196.0 | 161.6 | 128.9 | 80.7 | 168.2 | 147.2 |
| 96.6 | 23.40 | ss | 289.9 | 235.6 | 199.5 | 132.3 | 247.4 | 215.3 |
| 96.6 | 23.40 | ff | 136.1 | 116.4 | 83.3 | 55.7 | 118.1 | 103.5 |
| 329.4 | 64.80 | tt | 399.2 | 319.2 | 333.9 | 204.1 | 338.0 | 295.7 |
| 329.4 | 64.80 | ss | 597.8 | 480.4 | 515.5 | 335.8 | 505.8 | 450.8 |
| 329.4 | 64.80 | ff | 264.9 | 222.0 | 215.2 | 141.2 | 233.1 | 202.2 |

Internal energy at the second point (fJ per transition; rise / fall): tt 8.56 / 8.15, ss 6.83 / 6.40, ff 11.42 / 11.23; kit tt 6.70 / 5.98.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a_x_delay](../../build/datasheets/sapix_and2_1/a_x_delay.png)
![a_x_energy](../../build/datasheets/sapix_and2_1/a_x_energy.png)

## B -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 194.1 | 154.6 | 129.1 | 80.2 | 171.4 | 155.0 |
| 96.6 | 23.40 | ss | 284.4 | 226.6 | 199.6 | 131.5 | 254.5 | 225.3 |
| 96.6 | 23.40 | ff | 136.9 | 110.5 | 83.6 | 55.8 | 118.3 | 109.8 |
| 329.4 | 64.80 | tt | 396.2 | 304.6 | 334.7 | 204.6 | 342.0 | 309.9 |
| 329.4 | 64.80 | ss | 591.2 | 463.4 | 516.1 | 335.6 | 515.0 | 468.0 |
| 329.4 | 64.80 | ff | 268.2 | 209.7 | 216.1 | 141.1 | 230.5 | 214.0 |

Internal energy at the second point (fJ per transition; rise / fall): tt 7.78 / 7.27, ss 6.17 / 5.65, ff 10.78 / 10.15; kit tt 7.87 / 6.19.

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
| sapix_and2_1 | A 250 MHz, B=1 | 189.2 | 7.785 | 6.44 | 30.90 |

Kit area for the same function: 9.07 um2 (sg13g2_and2_1, 3.78 um template without guard rings).
