# sapix_csb_1

SAPIX row cell, 5.04 um template. Function: Q = IQ; CO = IQ&CI. State IQ, IQN (ff): next_state = ((SH&SI)|(!SH&(IQ^CI))), clocked_on = CLK, clear = !RN
Area 176.60 um2 (35.04 x 5.04 um, 73 sites). Views in `cells/row/sapix_csb_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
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
| CI | input | 6.80 | 6.48 | 7.19 | - |
| CLK | input | 8.40 | 8.06 | 8.25 | 2.80 |
| RN | input | 12.32 | 12.04 | 12.66 | - |
| SH | input | 7.07 | 6.74 | 7.44 | - |
| SI | input | 2.60 | 2.51 | 2.69 | - |

## CI -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 333.1 | 284.4 | 210.1 | 131.6 | - | - |
| 174.0 | 39.00 | ss | 492.6 | 410.3 | 324.1 | 214.6 | - | - |
| 174.0 | 39.00 | ff | 233.3 | 206.3 | 137.4 | 91.1 | - | - |
| 640.8 | 108.00 | tt | 692.4 | 574.6 | 549.4 | 335.3 | - | - |
| 640.8 | 108.00 | ss | 1027.8 | 852.6 | 847.1 | 550.1 | - | - |
| 640.8 | 108.00 | ff | 467.1 | 403.3 | 354.5 | 233.1 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 54.76 / 50.48, ss 43.05 / 39.59, ff 70.92 / 66.22; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![ci_co_delay](../../build/datasheets/sapix_csb_1/ci_co_delay.png)
![ci_co_energy](../../build/datasheets/sapix_csb_1/ci_co_energy.png)

## CLK -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 634.8 | 595.7 | 210.4 | 134.7 | - | - |
| 174.0 | 39.00 | ss | 972.3 | 931.2 | 325.3 | 219.9 | - | - |
| 174.0 | 39.00 | ff | 439.3 | 406.3 | 137.0 | 92.6 | - | - |
| 640.8 | 108.00 | tt | 1019.9 | 850.1 | 547.5 | 332.5 | - | - |
| 640.8 | 108.00 | ss | 1526.7 | 1328.2 | 846.0 | 549.1 | - | - |
| 640.8 | 108.00 | ff | 694.3 | 572.5 | 351.3 | 228.3 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 87.86 / 76.01, ss 69.71 / 60.66, ff 110.90 / 97.89; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![clk_co_delay](../../build/datasheets/sapix_csb_1/clk_co_delay.png)
![clk_co_energy](../../build/datasheets/sapix_csb_1/clk_co_energy.png)

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 454.4 | 498.8 | 298.4 | 307.4 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 682.1 | 780.5 | 461.0 | 502.9 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 319.4 | 347.7 | 194.5 | 216.2 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 843.1 | 880.9 | 579.1 | 680.3 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1240.3 | 1389.7 | 907.0 | 1117.6 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 579.8 | 603.0 | 373.2 | 478.6 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 90.15 / 76.73, ss 70.48 / 60.66, ff 116.46 / 100.07; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_csb_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_csb_1/clk_q_energy.png)

## RN -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 531.6 | - | 134.5 | - | - |
| 174.0 | 39.00 | ss | - | 808.3 | - | 219.8 | - | - |
| 174.0 | 39.00 | ff | - | 369.4 | - | 92.5 | - | - |
| 640.8 | 108.00 | tt | - | 818.4 | - | 332.1 | - | - |
| 640.8 | 108.00 | ss | - | 1248.8 | - | 549.0 | - | - |
| 640.8 | 108.00 | ff | - | 559.2 | - | 228.6 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 93.03, ss - / 73.54, ff - / 119.44; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_co_delay](../../build/datasheets/sapix_csb_1/rn_co_delay.png)
![rn_co_energy](../../build/datasheets/sapix_csb_1/rn_co_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 441.3 | - | 305.8 | - | - |
| 174.0 | 39.00 | ss | - | 668.3 | - | 500.1 | - | - |
| 174.0 | 39.00 | ff | - | 314.7 | - | 215.4 | - | - |
| 640.8 | 108.00 | tt | - | 857.3 | - | 678.2 | - | - |
| 640.8 | 108.00 | ss | - | 1323.9 | - | 1113.6 | - | - |
| 640.8 | 108.00 | ff | - | 594.1 | - | 477.9 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 95.06, ss - / 75.01, ff - / 126.45; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_csb_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_csb_1/rn_q_energy.png)

## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)
| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |
|---|---|---|---|---|---|---|---|---|---|---|
| CI | CLK | setup_rising | 234.4 | 316.4 | 367.2 | 457.0 | 164.1 | 222.7 | - | - |
| CI | CLK | hold_rising | -230.5 | -312.5 | -363.3 | -453.1 | -160.2 | -218.8 | - | - |
| RN | CLK | recovery_rising | -39.1 | - | -58.6 | - | -15.6 | - | - | - |
| RN | CLK | removal_rising | 43.0 | - | 66.4 | - | 19.5 | - | - | - |
| SH | CLK | setup_rising | 117.2 | 203.1 | 175.8 | 281.2 | 85.9 | 144.5 | - | - |
| SH | CLK | hold_rising | -113.3 | -199.2 | -171.9 | -277.3 | -82.0 | -140.6 | - | - |
| SI | CLK | setup_rising | 117.2 | 191.4 | 171.9 | 269.5 | 85.9 | 136.7 | - | - |
| SI | CLK | hold_rising | -113.3 | -187.5 | -168.0 | -265.6 | -82.0 | -132.8 | - | - |

Minimum pulse widths (ps, tt / ss / ff):
- CLK high: 248.4 / 392.9 / 187.7
- CLK low: 280.2 / 326.4 / 239.7
- RN low: 277.3 / 317.7 / 239.7

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 1121.5 | 567.0 |
| ss | 5127.4 | 2633.7 |
| ff | 2397.6 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_csb_1 | CLK 250 MHz, CI=1, SH=0, SI=0, !RN 0.5 ns | 336.5 | 20.642 | 24.72 | 118.64 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
