# sapix_buf_8

SAPIX row cell, 5.04 um template. Function: X = A.
Area 65.32 um2 (12.96 x 5.04 um, 27 sites). Views in `cells/row/sapix_buf_8/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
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
| A | input | 8.85 | 8.47 | 9.28 | 8.57 |

## A -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 187.20 | tt | 201.5 | 202.5 | 107.8 | 91.8 | 167.7 | 167.0 |
| 96.6 | 187.20 | ss | 289.1 | 294.5 | 167.7 | 148.6 | 241.2 | 240.3 |
| 96.6 | 187.20 | ff | 146.4 | 146.0 | 70.7 | 62.8 | 119.3 | 119.3 |
| 329.4 | 518.40 | tt | 413.9 | 388.5 | 270.2 | 213.5 | 349.0 | 328.4 |
| 329.4 | 518.40 | ss | 588.4 | 564.0 | 419.3 | 348.7 | 512.4 | 490.0 |
| 329.4 | 518.40 | ff | 291.5 | 276.8 | 175.7 | 148.6 | 242.8 | 229.5 |

Internal energy at the second point (fJ per transition; rise / fall): tt 46.17 / 44.87, ss 36.50 / 35.50, ff 60.46 / 58.04; kit tt 38.51 / 38.70.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a_x_delay](../../build/datasheets/sapix_buf_8/a_x_delay.png)
![a_x_energy](../../build/datasheets/sapix_buf_8/a_x_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 603.4 | 692.7 |
| ss | 2993.7 | 3370.8 |
| ff | 1047.9 | 1302.9 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_buf_8 | A 250 MHz | 808.7 | 26.225 | 20.61 | 98.94 |

Kit area for the same function: 23.59 um2 (sg13g2_buf_8, 3.78 um template without guard rings).
