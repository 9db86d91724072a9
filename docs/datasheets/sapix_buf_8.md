# sapix_buf_8

SAPIX row cell, 5.04 um template. Function: X = A.
Area 36.29 um2 (7.20 x 5.04 um, 15 sites). Views in `cells/row/sapix_buf_8/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Wiring inside the cell on Metal1 and poly only (no Metal2).
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_buf_8 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_buf_8/` (build folder, not committed: run `make` to see them).

![layout of sapix_buf_8](../../build/datasheets/sapix_buf_8/layout.png)

![schematic of sapix_buf_8](../../build/datasheets/sapix_buf_8/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| X | output | - | - | - | - |
| A | input | 7.91 | 7.55 | 8.29 | 8.57 |

## A -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 187.20 | tt | 202.0 | 201.2 | 122.6 | 92.0 | 167.7 | 167.0 |
| 96.6 | 187.20 | ss | 289.2 | 291.4 | 189.5 | 148.4 | 241.2 | 240.3 |
| 96.6 | 187.20 | ff | 145.9 | 145.5 | 80.0 | 63.1 | 119.3 | 119.3 |
| 329.4 | 518.40 | tt | 425.6 | 385.1 | 315.1 | 213.6 | 349.0 | 328.4 |
| 329.4 | 518.40 | ss | 611.2 | 558.2 | 486.1 | 348.6 | 512.4 | 490.0 |
| 329.4 | 518.40 | ff | 295.4 | 275.6 | 204.0 | 148.9 | 242.8 | 229.5 |

Internal energy at the second point (fJ per transition; rise / fall): tt 38.97 / 39.25, ss 30.71 / 30.79, ff 51.33 / 51.31; kit tt 38.51 / 38.70.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a_x_delay](../../build/datasheets/sapix_buf_8/a_x_delay.png)
![a_x_energy](../../build/datasheets/sapix_buf_8/a_x_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 527.0 | 692.7 |
| ss | 2698.9 | 3370.8 |
| ff | 957.3 | 1302.9 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_buf_8 | A 250 MHz | 770.1 | 25.301 | 18.03 | 86.52 |

Kit area for the same function: 23.59 um2 (sg13g2_buf_8, 3.78 um template without guard rings).
