# sapix_buf_2

SAPIX row cell, 5.04 um template. Function: X = A.
Area 31.45 um2 (6.24 x 5.04 um, 13 sites). Views in `cells/row/sapix_buf_2/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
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
| A | input | 4.66 | 4.46 | 4.87 | 2.62 |

## A -> X (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 46.80 | tt | 176.0 | 170.2 | 105.7 | 85.0 | 164.7 | 160.1 |
| 96.6 | 46.80 | ss | 252.3 | 248.2 | 164.3 | 139.0 | 238.0 | 231.7 |
| 96.6 | 46.80 | ff | 126.0 | 122.5 | 68.3 | 58.5 | 116.4 | 113.8 |
| 329.4 | 129.60 | tt | 364.3 | 333.5 | 269.0 | 208.9 | 344.4 | 317.0 |
| 329.4 | 129.60 | ss | 531.5 | 498.6 | 417.4 | 342.1 | 508.2 | 476.6 |
| 329.4 | 129.60 | ff | 248.8 | 231.9 | 173.9 | 144.6 | 238.3 | 219.5 |

Internal energy at the second point (fJ per transition; rise / fall): tt 14.34 / 13.75, ss 11.34 / 10.85, ff 19.04 / 18.30; kit tt 10.05 / 10.17.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![a_x_delay](../../build/datasheets/sapix_buf_2/a_x_delay.png)
![a_x_energy](../../build/datasheets/sapix_buf_2/a_x_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 175.9 | 181.5 |
| ss | 897.3 | 882.3 |
| ff | 289.3 | 338.9 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_buf_2 | A 250 MHz | 385.6 | 12.191 | 8.69 | 41.70 |

Kit area for the same function: 9.07 um2 (sg13g2_buf_2, 3.78 um template without guard rings).
