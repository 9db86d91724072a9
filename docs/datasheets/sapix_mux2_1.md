# sapix_mux2_1

SAPIX row cell, 5.04 um template. Function: X = (S&A1)|(!S&A0).
Area 41.13 um2 (8.16 x 5.04 um, 17 sites). Views in `cells/row/sapix_mux2_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_mux2_1 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
| A0 | A1 | S | X |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 |

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_mux2_1/` (build folder, not committed: run `make` to see them).

![layout of sapix_mux2_1](../../build/datasheets/sapix_mux2_1/layout.png)

![schematic of sapix_mux2_1](../../build/datasheets/sapix_mux2_1/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| X | output | - | - | - | - |
| A0 | input | 4.20 | 4.03 | 4.38 | 2.78 |
| A1 | input | 4.19 | 4.01 | 4.37 | 2.88 |
| S | input | 8.17 | 7.85 | 8.53 | 5.05 |

## A0 -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 205.2 | 213.0 | 139.4 | 146.3 | 182.6 | 204.3 |
| 96.6 | 23.40 | ss | 301.5 | 324.1 | 214.9 | 241.2 | 268.5 | 302.3 |
| 96.6 | 23.40 | ff | 144.3 | 150.9 | 90.6 | 102.6 | 127.0 | 141.9 |
| 329.4 | 64.80 | tt | 409.1 | 438.8 | 345.2 | 370.6 | 359.1 | 369.7 |
| 329.4 | 64.80 | ss | 610.1 | 687.4 | 531.7 | 610.5 | 534.2 | 551.8 |
| 329.4 | 64.80 | ff | 276.9 | 303.1 | 222.9 | 259.9 | 246.0 | 256.4 |

Internal energy at the second point (fJ per transition; rise / fall): tt 8.37 / 10.12, ss 6.67 / 7.93, ff 11.44 / 13.74; kit tt 8.91 / 9.06.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a0_x_delay](../../build/datasheets/sapix_mux2_1/a0_x_delay.png)
![a0_x_energy](../../build/datasheets/sapix_mux2_1/a0_x_energy.png)

## A1 -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 204.6 | 211.9 | 135.2 | 147.5 | 181.7 | 204.4 |
| 96.6 | 23.40 | ss | 300.8 | 321.4 | 209.3 | 243.0 | 268.4 | 302.5 |
| 96.6 | 23.40 | ff | 144.2 | 150.6 | 87.4 | 103.4 | 128.2 | 141.9 |
| 329.4 | 64.80 | tt | 411.1 | 439.2 | 340.8 | 372.2 | 358.8 | 370.0 |
| 329.4 | 64.80 | ss | 611.8 | 685.3 | 525.7 | 612.4 | 534.7 | 552.5 |
| 329.4 | 64.80 | ff | 278.7 | 304.4 | 219.7 | 261.4 | 248.1 | 256.6 |

Internal energy at the second point (fJ per transition; rise / fall): tt 8.81 / 9.30, ss 6.99 / 7.36, ff 11.97 / 12.56; kit tt 9.01 / 8.96.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a1_x_delay](../../build/datasheets/sapix_mux2_1/a1_x_delay.png)
![a1_x_energy](../../build/datasheets/sapix_mux2_1/a1_x_energy.png)

## S -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 206.6 | 218.5 | 135.1 | 148.1 | 183.3 | 204.8 |
| 96.6 | 23.40 | ss | 306.7 | 329.8 | 209.3 | 244.0 | 272.6 | 306.4 |
| 96.6 | 23.40 | ff | 143.3 | 156.4 | 87.2 | 103.7 | 127.7 | 140.0 |
| 329.4 | 64.80 | tt | 413.0 | 453.5 | 340.1 | 372.6 | 360.7 | 360.8 |
| 329.4 | 64.80 | ss | 617.3 | 702.1 | 525.3 | 613.5 | 539.2 | 546.9 |
| 329.4 | 64.80 | ff | 274.4 | 316.3 | 219.2 | 261.4 | 244.2 | 245.2 |

Internal energy at the second point (fJ per transition; rise / fall): tt 14.01 / 14.21, ss 10.96 / 11.10, ff 19.40 / 20.15; kit tt 9.44 / 9.78.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![s_x_delay](../../build/datasheets/sapix_mux2_1/s_x_delay.png)
![s_x_energy](../../build/datasheets/sapix_mux2_1/s_x_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 246.8 | 246.3 |
| ss | 1230.0 | 1057.0 |
| ff | 456.9 | 559.1 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_mux2_1 | A0 250 MHz, A1=0, S=0 | 187.2 | 10.465 | 6.84 | 32.81 |

Kit area for the same function: 18.14 um2 (sg13g2_mux2_1, 3.78 um template without guard rings).
