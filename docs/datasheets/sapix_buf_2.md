# sapix_buf_2

SAPIX row cell, 5.04 um template. Function: X = A.
Area 16.93 um2 (3.36 x 5.04 um, 7 sites). Views in `cells/row/sapix_buf_2/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Wiring inside the cell on Metal1 and poly only (no Metal2).
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_buf_2 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_buf_2/` (build folder, not committed: run `make` to see them).

![layout of sapix_buf_2](../../build/datasheets/sapix_buf_2/layout.png)

![schematic of sapix_buf_2](../../build/datasheets/sapix_buf_2/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| X | output | - | - | - | - |
| A | input | 4.19 | 4.01 | 4.37 | 2.62 |

## A -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 46.80 | tt | 177.3 | 166.5 | 119.5 | 83.1 | 164.7 | 160.1 |
| 96.6 | 46.80 | ss | 254.4 | 241.9 | 184.6 | 135.3 | 238.0 | 231.7 |
| 96.6 | 46.80 | ff | 125.8 | 120.2 | 77.5 | 57.5 | 116.4 | 113.8 |
| 329.4 | 129.60 | tt | 375.5 | 327.1 | 312.7 | 207.0 | 344.4 | 317.0 |
| 329.4 | 129.60 | ss | 553.9 | 488.7 | 482.0 | 338.6 | 508.2 | 476.6 |
| 329.4 | 129.60 | ff | 253.7 | 228.7 | 201.9 | 143.2 | 238.3 | 219.5 |

Internal energy at the second point (fJ per transition; rise / fall): tt 11.38 / 11.28, ss 8.92 / 8.81, ff 15.58 / 15.32; kit tt 10.05 / 10.17.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a_x_delay](../../build/datasheets/sapix_buf_2/a_x_delay.png)
![a_x_energy](../../build/datasheets/sapix_buf_2/a_x_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 153.1 | 181.5 |
| ss | 808.8 | 882.3 |
| ff | 262.2 | 338.9 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_buf_2 | A 250 MHz | 352.2 | 12.645 | 7.56 | 36.29 |

Kit area for the same function: 9.07 um2 (sg13g2_buf_2, 3.78 um template without guard rings).
