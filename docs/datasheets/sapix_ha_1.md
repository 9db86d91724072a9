# sapix_ha_1

SAPIX row cell, 5.04 um template. Function: SUM = A^B; COUT = A&B.
Area 50.80 um2 (10.08 x 5.04 um, 21 sites). Views in `cells/row/sapix_ha_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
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
| B | input | 8.21 | 7.90 | 8.54 | - |

## A -> COUT (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 248.7 | 212.1 | 138.4 | 90.6 | - | - |
| 96.6 | 23.40 | ss | 373.8 | 310.3 | 214.2 | 146.9 | - | - |
| 96.6 | 23.40 | ff | 174.8 | 151.9 | 91.7 | 61.9 | - | - |
| 329.4 | 64.80 | tt | 479.2 | 404.6 | 336.8 | 209.2 | - | - |
| 329.4 | 64.80 | ss | 702.4 | 585.5 | 519.3 | 342.0 | - | - |
| 329.4 | 64.80 | ff | 330.8 | 289.8 | 218.5 | 145.9 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 30.37 / 22.24, ss 23.92 / 17.77, ff 39.71 / 29.17; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 329.4 ps (lines with marks), no such arc in the kit cell:

![a_cout_delay](../../build/datasheets/sapix_ha_1/a_cout_delay.png)
![a_cout_energy](../../build/datasheets/sapix_ha_1/a_cout_energy.png)

## A -> SUM (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 207.6 | 220.5 | 139.2 | 147.4 | - | - |
| 96.6 | 23.40 | ss | 308.5 | 333.8 | 214.7 | 242.9 | - | - |
| 96.6 | 23.40 | ff | 143.5 | 157.2 | 90.3 | 103.2 | - | - |
| 329.4 | 64.80 | tt | 411.5 | 454.1 | 344.2 | 371.7 | - | - |
| 329.4 | 64.80 | ss | 616.3 | 705.5 | 530.8 | 612.2 | - | - |
| 329.4 | 64.80 | ff | 272.9 | 315.5 | 222.3 | 260.5 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 10.10 / 10.11, ss 8.07 / 8.00, ff 13.36 / 13.60; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 329.4 ps (lines with marks), no such arc in the kit cell:

![a_sum_delay](../../build/datasheets/sapix_ha_1/a_sum_delay.png)
![a_sum_energy](../../build/datasheets/sapix_ha_1/a_sum_energy.png)

## B -> COUT (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 250.4 | 207.7 | 137.9 | 89.7 | - | - |
| 96.6 | 23.40 | ss | 372.4 | 304.7 | 212.9 | 145.5 | - | - |
| 96.6 | 23.40 | ff | 178.9 | 148.6 | 91.5 | 61.6 | - | - |
| 329.4 | 64.80 | tt | 488.3 | 396.1 | 336.9 | 208.5 | - | - |
| 329.4 | 64.80 | ss | 707.9 | 575.8 | 519.3 | 340.4 | - | - |
| 329.4 | 64.80 | ff | 344.6 | 281.6 | 219.1 | 145.6 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 30.04 / 21.03, ss 23.43 / 16.81, ff 40.16 / 26.87; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 329.4 ps (lines with marks), no such arc in the kit cell:

![b_cout_delay](../../build/datasheets/sapix_ha_1/b_cout_delay.png)
![b_cout_energy](../../build/datasheets/sapix_ha_1/b_cout_energy.png)

## B -> SUM (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 96.6 | 23.40 | tt | 213.9 | 223.8 | 135.0 | 147.7 | - | - |
| 96.6 | 23.40 | ss | 319.2 | 337.6 | 209.1 | 243.2 | - | - |
| 96.6 | 23.40 | ff | 148.3 | 160.2 | 87.4 | 103.5 | - | - |
| 329.4 | 64.80 | tt | 423.6 | 463.1 | 339.8 | 372.2 | - | - |
| 329.4 | 64.80 | ss | 631.8 | 714.2 | 524.6 | 612.6 | - | - |
| 329.4 | 64.80 | ff | 282.1 | 323.3 | 218.9 | 261.1 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 10.04 / 10.97, ss 8.05 / 8.74, ff 13.12 / 14.57; kit tt - / -.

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
| sapix_ha_1 | A 250 MHz, B=0 | 252.8 | 19.005 | 7.13 | 34.24 |

Kit area for the same function: - um2 (sg13g2_ha_1, 3.78 um template without guard rings).
