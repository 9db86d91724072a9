# sapix_csb_1

SAPIX row cell, 5.04 um template. Function: Q = IQ; CO = IQ&CI. State IQ, IQN (ff): next_state = ((SH&SI)|(!SH&(IQ^CI))), clocked_on = CLK, clear = !RN
Area 106.44 um2 (21.12 x 5.04 um, 44 sites). Views in `cells/row/sapix_csb_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Metal2 inside the cell (pin and obstruction shapes of `lib/lef/sapix_row.lef`, closed to a router): 13.46 um2, 12.6 % of the cell.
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
| CI | input | 19.54 | 18.64 | 19.92 | - |
| CLK | input | 9.62 | 8.99 | 9.94 | 2.80 |
| RN | input | 4.77 | 4.63 | 4.98 | - |
| SH | input | 4.70 | 4.52 | 4.86 | - |
| SI | input | 1.19 | 1.22 | 1.16 | - |

## CI -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 722.7 | 421.0 | 725.2 | 261.9 | - | - |
| 174.0 | 39.00 | ss | 1107.2 | 642.8 | 1138.6 | 439.2 | - | - |
| 174.0 | 39.00 | ff | 477.3 | 294.1 | 458.7 | 173.6 | - | - |
| 640.8 | 108.00 | tt | 1762.3 | 884.4 | 1932.9 | 617.6 | - | - |
| 640.8 | 108.00 | ss | 2713.4 | 1345.8 | 3032.6 | 1030.7 | - | - |
| 640.8 | 108.00 | ff | 1133.4 | 613.8 | 1221.7 | 420.0 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 13.73 / 12.39, ss 11.17 / 10.01, ff 17.91 / 16.22; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![ci_co_delay](../../build/datasheets/sapix_csb_1/ci_co_delay.png)
![ci_co_energy](../../build/datasheets/sapix_csb_1/ci_co_energy.png)

## CLK -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 913.5 | 574.3 | 725.0 | 230.4 | - | - |
| 174.0 | 39.00 | ss | 1429.9 | 891.9 | 1138.2 | 386.4 | - | - |
| 174.0 | 39.00 | ff | 600.8 | 382.0 | 458.4 | 156.0 | - | - |
| 640.8 | 108.00 | tt | 1915.3 | 931.4 | 1932.8 | 606.6 | - | - |
| 640.8 | 108.00 | ss | 2979.2 | 1481.0 | 3032.5 | 1018.5 | - | - |
| 640.8 | 108.00 | ff | 1234.7 | 616.6 | 1221.5 | 410.6 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 39.86 / 33.82, ss 28.25 / 26.13, ff 56.47 / 46.08; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![clk_co_delay](../../build/datasheets/sapix_csb_1/clk_co_delay.png)
![clk_co_energy](../../build/datasheets/sapix_csb_1/clk_co_energy.png)

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 437.6 | 428.2 | 279.5 | 176.6 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 662.6 | 643.2 | 428.3 | 282.6 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 306.8 | 288.4 | 186.0 | 120.6 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 827.6 | 663.1 | 637.4 | 352.6 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1227.2 | 1020.1 | 979.4 | 577.4 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 569.2 | 443.7 | 415.3 | 242.6 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 40.41 / 34.08, ss 31.49 / 26.20, ff 55.56 / 45.90; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_csb_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_csb_1/clk_q_energy.png)

## RN -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 477.4 | - | 230.2 | - | - |
| 174.0 | 39.00 | ss | - | 731.0 | - | 386.3 | - | - |
| 174.0 | 39.00 | ff | - | 329.9 | - | 156.0 | - | - |
| 640.8 | 108.00 | tt | - | 892.8 | - | 606.3 | - | - |
| 640.8 | 108.00 | ss | - | 1392.6 | - | 1018.6 | - | - |
| 640.8 | 108.00 | ff | - | 599.9 | - | 410.4 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 33.94, ss - / 26.99, ff - / 45.58; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_co_delay](../../build/datasheets/sapix_csb_1/rn_co_delay.png)
![rn_co_energy](../../build/datasheets/sapix_csb_1/rn_co_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 307.7 | - | 140.5 | - | - |
| 174.0 | 39.00 | ss | - | 447.3 | - | 228.2 | - | - |
| 174.0 | 39.00 | ff | - | 221.2 | - | 98.1 | - | - |
| 640.8 | 108.00 | tt | - | 598.1 | - | 334.1 | - | - |
| 640.8 | 108.00 | ss | - | 886.8 | - | 547.7 | - | - |
| 640.8 | 108.00 | ff | - | 410.6 | - | 232.5 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 34.30, ss - / 27.09, ff - / 45.02; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_csb_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_csb_1/rn_q_energy.png)

## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)
| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |
|---|---|---|---|---|---|---|---|---|---|---|
| CI | CLK | setup_rising | 355.5 | 246.1 | 511.7 | 316.4 | 257.8 | 203.1 | - | - |
| CI | CLK | hold_rising | -351.6 | -242.2 | -496.1 | -312.5 | -253.9 | -199.2 | - | - |
| RN | CLK | recovery_rising | 54.7 | - | 74.2 | - | 43.0 | - | - | - |
| RN | CLK | removal_rising | -50.8 | - | -70.3 | - | -39.1 | - | - | - |
| SH | CLK | setup_rising | 281.2 | 257.8 | 402.3 | 339.8 | 199.2 | 199.2 | - | - |
| SH | CLK | hold_rising | -277.3 | -253.9 | -398.4 | -335.9 | -195.3 | -195.3 | - | - |
| SI | CLK | setup_rising | 261.7 | 175.8 | 351.6 | 199.2 | 199.2 | 152.3 | - | - |
| SI | CLK | hold_rising | -257.8 | -171.9 | -347.7 | -195.3 | -195.3 | -148.4 | - | - |

Minimum pulse widths (ps, tt / ss / ff):
- CLK high: 184.8 / 265.7 / 150.1
- CLK low: 294.6 / 369.8 / 245.5
- RN low: 283.0 / 329.3 / 239.7

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 422.5 | 567.0 |
| ss | 2347.0 | 2633.7 |
| ff | 900.0 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_csb_1 | CLK 250 MHz, CI=1, SH=0, SI=0, !RN 0.5 ns | 283.7 | 18.105 | 11.72 | 56.27 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
