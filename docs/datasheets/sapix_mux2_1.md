# sapix_mux2_1

SAPIX row cell, 5.04 um template. Function: X = (S&A1)|(!S&A0).
Area 41.13 um2 (8.16 x 5.04 um, 17 sites). Views in `cells/row/sapix_mux2_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Metal2 inside the cell (pin and obstruction shapes of `lib/lef/sapix_row.lef`, closed to a router): 3.45 um2, 8.4 % of the cell.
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
| A1 | input | 4.18 | 4.01 | 4.36 | 2.88 |
| S | input | 8.16 | 7.84 | 8.52 | 5.05 |

## A0 -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 204.9 | 212.7 | 139.3 | 146.1 | 182.6 | 204.3 |
| 96.6 | 23.40 | ss | 301.0 | 323.6 | 214.7 | 241.0 | 268.5 | 302.3 |
| 96.6 | 23.40 | ff | 144.0 | 150.6 | 90.5 | 102.5 | 127.0 | 141.9 |
| 329.4 | 64.80 | tt | 408.6 | 438.3 | 345.0 | 370.5 | 359.1 | 369.7 |
| 329.4 | 64.80 | ss | 609.4 | 686.8 | 531.5 | 610.3 | 534.2 | 551.8 |
| 329.4 | 64.80 | ff | 276.5 | 302.7 | 222.8 | 259.8 | 246.0 | 256.4 |

Internal energy at the second point (fJ per transition; rise / fall): tt 8.33 / 10.08, ss 6.64 / 7.90, ff 11.40 / 13.69; kit tt 8.91 / 9.06.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a0_x_delay](../../build/datasheets/sapix_mux2_1/a0_x_delay.png)
![a0_x_energy](../../build/datasheets/sapix_mux2_1/a0_x_energy.png)

## A1 -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 204.3 | 211.5 | 135.0 | 147.3 | 181.7 | 204.4 |
| 96.6 | 23.40 | ss | 300.3 | 320.9 | 209.1 | 242.7 | 268.4 | 302.5 |
| 96.6 | 23.40 | ff | 144.0 | 150.4 | 87.3 | 103.3 | 128.2 | 141.9 |
| 329.4 | 64.80 | tt | 410.5 | 438.7 | 340.6 | 372.1 | 358.8 | 370.0 |
| 329.4 | 64.80 | ss | 611.1 | 684.6 | 525.5 | 612.2 | 534.7 | 552.5 |
| 329.4 | 64.80 | ff | 278.3 | 304.1 | 219.6 | 261.3 | 248.1 | 256.6 |

Internal energy at the second point (fJ per transition; rise / fall): tt 8.77 / 9.26, ss 6.96 / 7.32, ff 11.93 / 12.50; kit tt 9.01 / 8.96.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a1_x_delay](../../build/datasheets/sapix_mux2_1/a1_x_delay.png)
![a1_x_energy](../../build/datasheets/sapix_mux2_1/a1_x_energy.png)

## S -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 206.2 | 218.2 | 134.9 | 148.0 | 183.3 | 204.8 |
| 96.6 | 23.40 | ss | 306.2 | 329.3 | 209.1 | 243.7 | 272.6 | 306.4 |
| 96.6 | 23.40 | ff | 143.1 | 156.1 | 87.2 | 103.5 | 127.7 | 140.0 |
| 329.4 | 64.80 | tt | 412.5 | 453.1 | 339.9 | 372.5 | 360.7 | 360.8 |
| 329.4 | 64.80 | ss | 616.6 | 701.4 | 525.1 | 613.2 | 539.2 | 546.9 |
| 329.4 | 64.80 | ff | 274.0 | 316.0 | 219.1 | 261.3 | 244.2 | 245.2 |

Internal energy at the second point (fJ per transition; rise / fall): tt 13.96 / 14.13, ss 10.93 / 11.04, ff 19.35 / 20.06; kit tt 9.44 / 9.78.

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
| sapix_mux2_1 | A0 250 MHz, A1=0, S=0 | 186.6 | 10.681 | 6.82 | 32.73 |

Kit area for the same function: 18.14 um2 (sg13g2_mux2_1, 3.78 um template without guard rings).
