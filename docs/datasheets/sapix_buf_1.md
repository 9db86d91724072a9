# sapix_buf_1

SAPIX row cell, 5.04 um template. Function: X = A.
Area 26.61 um2 (5.28 x 5.04 um, 11 sites). Views in `cells/row/sapix_buf_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_buf_1 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_buf_1/` (build folder, not committed: run `make` to see them).

![layout of sapix_buf_1](../../build/datasheets/sapix_buf_1/layout.png)

![schematic of sapix_buf_1](../../build/datasheets/sapix_buf_1/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| X | output | - | - | - | - |
| A | input | 4.66 | 4.47 | 4.86 | 2.26 |

## A -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 160.4 | 150.6 | 105.7 | 82.6 | 149.2 | 142.1 |
| 96.6 | 23.40 | ss | 231.3 | 221.9 | 164.4 | 135.8 | 217.9 | 208.1 |
| 96.6 | 23.40 | ff | 112.5 | 106.9 | 68.2 | 57.2 | 103.5 | 99.6 |
| 329.4 | 64.80 | tt | 328.5 | 296.0 | 269.6 | 206.9 | 317.8 | 287.2 |
| 329.4 | 64.80 | ss | 490.1 | 453.2 | 417.8 | 340.2 | 475.8 | 439.0 |
| 329.4 | 64.80 | ff | 220.9 | 202.7 | 173.1 | 142.5 | 215.0 | 196.2 |

Internal energy at the second point (fJ per transition; rise / fall): tt 9.03 / 8.97, ss 7.09 / 6.97, ff 12.74 / 12.48; kit tt 5.91 / 6.12.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a_x_delay](../../build/datasheets/sapix_buf_1/a_x_delay.png)
![a_x_energy](../../build/datasheets/sapix_buf_1/a_x_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 113.1 | 110.3 |
| ss | 597.4 | 531.7 |
| ff | 172.0 | 203.4 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_buf_1 | A 250 MHz | 256.8 | 11.379 | 6.70 | 32.17 |

Kit area for the same function: 7.26 um2 (sg13g2_buf_1, 3.78 um template without guard rings).
