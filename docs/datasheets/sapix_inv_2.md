# sapix_inv_2

SAPIX row cell, 5.04 um template. Function: Y = !A.
Area 19.35 um2 (3.84 x 5.04 um, 8 sites). Views in `cells/row/sapix_inv_2/`
(schematic, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss}.lib`, `lib/verilog/sapix.v`.
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C. Kit: sg13g2_inv_2 from the kit's typ/slow Liberty.

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | kit cap tt (fF) |
|---|---|---|---|---|
| Y | output | - | - | - |
| A | input | 8.84 | 8.46 | 5.67 |

## A -> Y (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 46.80 | tt | 130.0 | 115.5 | 115.3 | 91.8 | 126.7 | 117.2 |
| 96.6 | 46.80 | ss | 180.8 | 163.5 | 167.4 | 138.1 | 171.0 | 161.1 |
| 329.4 | 129.60 | tt | 364.1 | 326.1 | 320.3 | 259.3 | 362.5 | 336.5 |
| 329.4 | 129.60 | ss | 500.0 | 454.2 | 455.6 | 380.5 | 487.4 | 459.4 |

Internal energy at the second point (fJ per transition, tt): rise 5.09, fall 4.22; kit 3.10 / 2.97.

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 100.4 | 126.0 |
| ss | 595.1 | 612.9 |

Kit area for the same function: 7.26 um2 (sg13g2_inv_2, 3.78 um template without guard rings).
