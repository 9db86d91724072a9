# sapix_ha_1

SAPIX row cell, 5.04 um template. Function: SUM = A^B; COUT = A&B.
Area 50.80 um2 (10.08 x 5.04 um, 21 sites). Views in `cells/row/sapix_ha_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Metal2 inside the cell (pin and obstruction shapes of `lib/lef/sapix_row.lef`, closed to a router): 5.27 um2, 10.4 % of the cell.
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_ha_1 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
| A | B | SUM | COUT |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_ha_1/` (build folder, not committed: run `make` to see them).

![layout of sapix_ha_1](../../build/datasheets/sapix_ha_1/layout.png)

![schematic of sapix_ha_1](../../build/datasheets/sapix_ha_1/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| SUM | output | - | - | - | - |
| COUT | output | - | - | - | - |
| A | input | 7.30 | 6.97 | 7.67 | - |
| B | input | 8.20 | 7.90 | 8.54 | - |

## A -> COUT (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 248.4 | 211.8 | 138.2 | 90.4 | - | - |
| 96.6 | 23.40 | ss | 373.3 | 309.9 | 213.9 | 146.7 | - | - |
| 96.6 | 23.40 | ff | 174.6 | 151.8 | 91.5 | 61.8 | - | - |
| 329.4 | 64.80 | tt | 478.7 | 404.2 | 336.7 | 209.1 | - | - |
| 329.4 | 64.80 | ss | 701.8 | 585.0 | 519.1 | 341.8 | - | - |
| 329.4 | 64.80 | ff | 330.5 | 289.5 | 218.4 | 145.8 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 30.26 / 22.16, ss 23.84 / 17.70, ff 39.61 / 29.06; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 329.4 ps (lines with marks), no such arc in the kit cell:

![a_cout_delay](../../build/datasheets/sapix_ha_1/a_cout_delay.png)
![a_cout_energy](../../build/datasheets/sapix_ha_1/a_cout_energy.png)

## A -> SUM (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 207.3 | 220.3 | 139.1 | 147.3 | - | - |
| 96.6 | 23.40 | ss | 308.0 | 333.4 | 214.5 | 242.7 | - | - |
| 96.6 | 23.40 | ff | 143.3 | 157.0 | 90.2 | 103.1 | - | - |
| 329.4 | 64.80 | tt | 411.0 | 453.7 | 344.1 | 371.5 | - | - |
| 329.4 | 64.80 | ss | 615.7 | 704.9 | 530.6 | 612.0 | - | - |
| 329.4 | 64.80 | ff | 272.5 | 315.2 | 222.2 | 260.4 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 10.06 / 10.08, ss 8.04 / 7.98, ff 13.31 / 13.56; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 329.4 ps (lines with marks), no such arc in the kit cell:

![a_sum_delay](../../build/datasheets/sapix_ha_1/a_sum_delay.png)
![a_sum_energy](../../build/datasheets/sapix_ha_1/a_sum_energy.png)

## B -> COUT (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 250.0 | 207.4 | 137.7 | 89.6 | - | - |
| 96.6 | 23.40 | ss | 371.8 | 304.2 | 212.6 | 145.3 | - | - |
| 96.6 | 23.40 | ff | 178.7 | 148.4 | 91.3 | 61.5 | - | - |
| 329.4 | 64.80 | tt | 487.9 | 395.7 | 336.7 | 208.4 | - | - |
| 329.4 | 64.80 | ss | 707.2 | 575.2 | 519.0 | 340.2 | - | - |
| 329.4 | 64.80 | ff | 344.3 | 281.3 | 218.9 | 145.6 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 29.94 / 20.94, ss 23.35 / 16.74, ff 40.03 / 26.74; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 329.4 ps (lines with marks), no such arc in the kit cell:

![b_cout_delay](../../build/datasheets/sapix_ha_1/b_cout_delay.png)
![b_cout_energy](../../build/datasheets/sapix_ha_1/b_cout_energy.png)

## B -> SUM (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 213.5 | 223.5 | 134.8 | 147.6 | - | - |
| 96.6 | 23.40 | ss | 318.7 | 337.1 | 208.9 | 243.0 | - | - |
| 96.6 | 23.40 | ff | 148.1 | 160.0 | 87.4 | 103.4 | - | - |
| 329.4 | 64.80 | tt | 423.2 | 462.7 | 339.6 | 372.0 | - | - |
| 329.4 | 64.80 | ss | 631.2 | 713.6 | 524.4 | 612.3 | - | - |
| 329.4 | 64.80 | ff | 281.8 | 323.0 | 218.8 | 261.0 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 10.00 / 10.94, ss 8.01 / 8.71, ff 13.08 / 14.53; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 329.4 ps (lines with marks), no such arc in the kit cell:

![b_sum_delay](../../build/datasheets/sapix_ha_1/b_sum_delay.png)
![b_sum_energy](../../build/datasheets/sapix_ha_1/b_sum_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 315.8 | - |
| ss | 1596.7 | - |
| ff | 587.1 | - |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_ha_1 | A 250 MHz, B=0 | 252.0 | 19.364 | 7.11 | 34.16 |

Kit area for the same function: - um2 (sg13g2_ha_1, 3.78 um template without guard rings).
