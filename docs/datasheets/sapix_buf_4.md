# sapix_buf_4

SAPIX row cell, 5.04 um template. Function: X = A.
Area 26.61 um2 (5.28 x 5.04 um, 11 sites). Views in `cells/row/sapix_buf_4/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Wiring inside the cell on Metal1 and poly only (no Metal2).
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_buf_4 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
| A | X |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_buf_4/` (build folder, not committed: run `make` to see them).

![layout of sapix_buf_4](../../build/datasheets/sapix_buf_4/layout.png)

![schematic of sapix_buf_4](../../build/datasheets/sapix_buf_4/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| X | output | - | - | - | - |
| A | input | 7.91 | 7.55 | 8.28 | 3.70 |

## A -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 93.60 | tt | 173.8 | 162.1 | 119.2 | 82.5 | 189.4 | 165.1 |
| 96.6 | 93.60 | ss | 249.1 | 235.0 | 184.2 | 134.5 | 272.8 | 237.8 |
| 96.6 | 93.60 | ff | 123.2 | 117.2 | 77.2 | 57.1 | 136.3 | 117.6 |
| 329.4 | 259.20 | tt | 368.3 | 319.3 | 312.4 | 206.3 | 384.9 | 325.1 |
| 329.4 | 259.20 | ss | 544.1 | 478.0 | 481.6 | 338.0 | 559.1 | 485.9 |
| 329.4 | 259.20 | ff | 248.8 | 223.4 | 201.4 | 143.0 | 272.3 | 224.7 |

Internal energy at the second point (fJ per transition; rise / fall): tt 21.61 / 21.66, ss 16.84 / 16.83, ff 30.01 / 29.57; kit tt 18.63 / 19.30.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a_x_delay](../../build/datasheets/sapix_buf_4/a_x_delay.png)
![a_x_energy](../../build/datasheets/sapix_buf_4/a_x_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 306.1 | 337.4 |
| ss | 1617.5 | 1653.2 |
| ff | 524.4 | 620.3 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_buf_4 | A 250 MHz | 632.8 | 24.854 | 11.47 | 55.06 |

Kit area for the same function: 14.52 um2 (sg13g2_buf_4, 3.78 um template without guard rings).
