# sapix_csb_1

SAPIX row cell, 5.04 um template. Function: Q = IQ; CO = IQ&CI. State IQ, IQN (ff): next_state = ((SH&SI)|(!SH&(IQ^CI))), clocked_on = CLK, clear = !RN
Area 106.44 um2 (21.12 x 5.04 um, 44 sites). Views in `cells/row/sapix_csb_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Metal2 inside the cell (pin and obstruction shapes of `lib/lef/sapix_row.lef`, closed to a router): 13.82 um2, 13.0 % of the cell.
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_dfrbp_1 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
State table of the register IQ (ff; - = either, r = rising edge; a clear wins over a preset):

| RN | CLK | SH | SI | CI | IQ | next IQ |
|---|---|---|---|---|---|---|
| 0 | - | - | - | - | - | 0 |
| 1 | r | 0 | 0 | 0 | 0 | 0 |
| 1 | r | 0 | 0 | 1 | 0 | 1 |
| 1 | r | 0 | 0 | 0 | 1 | 1 |
| 1 | r | 0 | 0 | 1 | 1 | 0 |
| 1 | r | 0 | 1 | 0 | 0 | 0 |
| 1 | r | 0 | 1 | 1 | 0 | 1 |
| 1 | r | 0 | 1 | 0 | 1 | 1 |
| 1 | r | 0 | 1 | 1 | 1 | 0 |
| 1 | r | 1 | 0 | 0 | 0 | 0 |
| 1 | r | 1 | 0 | 1 | 0 | 0 |
| 1 | r | 1 | 0 | 0 | 1 | 0 |
| 1 | r | 1 | 0 | 1 | 1 | 0 |
| 1 | r | 1 | 1 | 0 | 0 | 1 |
| 1 | r | 1 | 1 | 1 | 0 | 1 |
| 1 | r | 1 | 1 | 0 | 1 | 1 |
| 1 | r | 1 | 1 | 1 | 1 | 1 |
| 1 | - | - | - | - | q | q (held) |

Outputs: Q = IQ; CO = IQ&CI.

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_csb_1/` (build folder, not committed: run `make` to see them).

![layout of sapix_csb_1](../../build/datasheets/sapix_csb_1/layout.png)

![schematic of sapix_csb_1](../../build/datasheets/sapix_csb_1/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| Q | output | - | - | - | - |
| CO | output | - | - | - | - |
| CI | input | 19.65 | 18.72 | 19.99 | - |
| CLK | input | 9.57 | 8.98 | 9.90 | 2.80 |
| RN | input | 4.78 | 4.64 | 4.99 | - |
| SH | input | 4.67 | 4.52 | 4.84 | - |
| SI | input | 1.18 | 1.22 | 1.15 | - |

## CI -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 520.4 | 435.0 | 450.2 | 266.5 | - | - |
| 174.0 | 39.00 | ss | 779.9 | 664.6 | 701.4 | 446.6 | - | - |
| 174.0 | 39.00 | ff | 353.4 | 303.6 | 287.9 | 176.3 | - | - |
| 640.8 | 108.00 | tt | 1214.8 | 903.0 | 1178.0 | 622.1 | - | - |
| 640.8 | 108.00 | ss | 1827.6 | 1371.3 | 1830.0 | 1038.5 | - | - |
| 640.8 | 108.00 | ff | 797.9 | 627.7 | 750.4 | 422.1 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 15.18 / 13.52, ss 12.63 / 10.94, ff 19.69 / 17.57; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![ci_co_delay](../../build/datasheets/sapix_csb_1/ci_co_delay.png)
![ci_co_energy](../../build/datasheets/sapix_csb_1/ci_co_energy.png)

## CLK -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 711.2 | 588.2 | 448.7 | 236.5 | - | - |
| 174.0 | 39.00 | ss | 1103.2 | 914.1 | 698.6 | 396.5 | - | - |
| 174.0 | 39.00 | ff | 476.5 | 391.1 | 286.5 | 160.1 | - | - |
| 640.8 | 108.00 | tt | 1365.1 | 945.7 | 1177.5 | 612.5 | - | - |
| 640.8 | 108.00 | ss | 2091.2 | 1503.6 | 1829.8 | 1028.4 | - | - |
| 640.8 | 108.00 | ff | 895.8 | 626.0 | 749.5 | 414.5 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 42.15 / 34.84, ss 32.79 / 26.92, ff 58.82 / 47.13; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![clk_co_delay](../../build/datasheets/sapix_csb_1/clk_co_delay.png)
![clk_co_energy](../../build/datasheets/sapix_csb_1/clk_co_energy.png)

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 437.6 | 428.2 | 278.4 | 176.3 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 662.6 | 643.1 | 427.3 | 282.3 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 306.8 | 288.4 | 185.4 | 120.4 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 827.6 | 663.1 | 637.5 | 352.3 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1227.2 | 1020.1 | 979.3 | 576.9 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 569.2 | 443.7 | 415.4 | 242.4 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 42.53 / 34.75, ss 33.04 / 26.92, ff 57.96 / 46.64; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_csb_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_csb_1/clk_q_energy.png)

## RN -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 491.4 | - | 236.4 | - | - |
| 174.0 | 39.00 | ss | - | 753.2 | - | 396.4 | - | - |
| 174.0 | 39.00 | ff | - | 339.1 | - | 160.1 | - | - |
| 640.8 | 108.00 | tt | - | 906.6 | - | 612.5 | - | - |
| 640.8 | 108.00 | ss | - | 1415.1 | - | 1028.5 | - | - |
| 640.8 | 108.00 | ff | - | 608.8 | - | 414.8 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 34.88, ss - / 27.82, ff - / 46.80; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_co_delay](../../build/datasheets/sapix_csb_1/rn_co_delay.png)
![rn_co_energy](../../build/datasheets/sapix_csb_1/rn_co_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 307.7 | - | 140.4 | - | - |
| 174.0 | 39.00 | ss | - | 447.2 | - | 228.0 | - | - |
| 174.0 | 39.00 | ff | - | 221.2 | - | 97.9 | - | - |
| 640.8 | 108.00 | tt | - | 598.1 | - | 333.8 | - | - |
| 640.8 | 108.00 | ss | - | 886.8 | - | 547.2 | - | - |
| 640.8 | 108.00 | ff | - | 410.6 | - | 232.3 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 34.91, ss - / 27.67, ff - / 46.48; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_csb_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_csb_1/rn_q_energy.png)

## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)
| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |
|---|---|---|---|---|---|---|---|---|---|---|
| CI | CLK | setup_rising | 355.5 | 250.0 | 515.6 | 316.4 | 257.8 | 203.1 | - | - |
| CI | CLK | hold_rising | -351.6 | -246.1 | -496.1 | -312.5 | -253.9 | -199.2 | - | - |
| RN | CLK | recovery_rising | 54.7 | - | 74.2 | - | 43.0 | - | - | - |
| RN | CLK | removal_rising | -50.8 | - | -70.3 | - | -39.1 | - | - | - |
| SH | CLK | setup_rising | 285.2 | 257.8 | 402.3 | 339.8 | 199.2 | 199.2 | - | - |
| SH | CLK | hold_rising | -281.2 | -253.9 | -398.4 | -335.9 | -195.3 | -195.3 | - | - |
| SI | CLK | setup_rising | 261.7 | 175.8 | 351.6 | 199.2 | 199.2 | 152.3 | - | - |
| SI | CLK | hold_rising | -257.8 | -171.9 | -347.7 | -195.3 | -195.3 | -148.4 | - | - |

Minimum pulse widths (ps, tt / ss / ff):
- CLK high: 184.8 / 265.7 / 150.1
- CLK low: 294.6 / 369.8 / 245.5
- RN low: 283.0 / 329.3 / 239.7

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 435.4 | 567.0 |
| ss | 2497.1 | 2633.7 |
| ff | 780.5 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_csb_1 | CLK 250 MHz, CI=1, SH=0, SI=0, !RN 0.5 ns | 284.0 | 18.101 | 12.01 | 57.63 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
