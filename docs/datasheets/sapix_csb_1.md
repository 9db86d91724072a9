# sapix_csb_1

SAPIX row cell, 5.04 um template. Function: Q = IQ; CO = IQ&CI. State IQ, IQN (ff): next_state = ((SH&SI)|(!SH&(IQ^CI))), clocked_on = CLK, clear = !RN
Area 176.60 um2 (35.04 x 5.04 um, 73 sites). Views in `cells/row/sapix_csb_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Metal2 inside the cell (pin and obstruction shapes of `lib/lef/sapix_row.lef`, closed to a router): 21.69 um2, 12.3 % of the cell.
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
| CLK | input | 8.40 | 8.07 | 8.25 | 2.80 |
| RN | input | 12.31 | 12.03 | 12.65 | - |
| SH | input | 7.06 | 6.73 | 7.43 | - |
| SI | input | 2.60 | 2.51 | 2.69 | - |

## CI -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 332.8 | 284.1 | 210.0 | 131.5 | - | - |
| 174.0 | 39.00 | ss | 492.1 | 409.9 | 323.8 | 214.5 | - | - |
| 174.0 | 39.00 | ff | 233.0 | 206.1 | 137.3 | 91.0 | - | - |
| 640.8 | 108.00 | tt | 691.9 | 574.2 | 549.3 | 335.2 | - | - |
| 640.8 | 108.00 | ss | 1027.1 | 852.0 | 846.9 | 550.0 | - | - |
| 640.8 | 108.00 | ff | 466.8 | 403.0 | 354.4 | 233.0 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 54.59 / 50.37, ss 42.92 / 39.51, ff 70.68 / 66.08; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![ci_co_delay](../../build/datasheets/sapix_csb_1/ci_co_delay.png)
![ci_co_energy](../../build/datasheets/sapix_csb_1/ci_co_energy.png)

## CLK -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 633.9 | 594.8 | 210.3 | 134.6 | - | - |
| 174.0 | 39.00 | ss | 970.9 | 929.7 | 325.1 | 219.8 | - | - |
| 174.0 | 39.00 | ff | 438.7 | 405.7 | 136.8 | 92.5 | - | - |
| 640.8 | 108.00 | tt | 1018.9 | 849.0 | 547.3 | 332.4 | - | - |
| 640.8 | 108.00 | ss | 1525.2 | 1326.5 | 845.8 | 549.0 | - | - |
| 640.8 | 108.00 | ff | 693.6 | 571.7 | 351.3 | 228.3 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 87.60 / 75.83, ss 69.51 / 60.52, ff 110.46 / 97.59; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![clk_co_delay](../../build/datasheets/sapix_csb_1/clk_co_delay.png)
![clk_co_energy](../../build/datasheets/sapix_csb_1/clk_co_energy.png)

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 453.9 | 498.2 | 298.1 | 307.2 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 681.3 | 779.6 | 460.6 | 502.6 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 319.1 | 347.3 | 194.3 | 216.0 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 842.5 | 880.2 | 578.7 | 680.1 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1239.5 | 1388.6 | 906.3 | 1117.3 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 579.3 | 602.5 | 372.9 | 478.4 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 89.98 / 76.50, ss 70.31 / 60.53, ff 116.23 / 99.93; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_csb_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_csb_1/clk_q_energy.png)

## RN -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 530.8 | - | 134.5 | - | - |
| 174.0 | 39.00 | ss | - | 807.1 | - | 219.6 | - | - |
| 174.0 | 39.00 | ff | - | 368.9 | - | 92.5 | - | - |
| 640.8 | 108.00 | tt | - | 817.5 | - | 331.9 | - | - |
| 640.8 | 108.00 | ss | - | 1247.4 | - | 548.8 | - | - |
| 640.8 | 108.00 | ff | - | 558.5 | - | 228.6 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 92.72, ss - / 73.33, ff - / 119.13; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_co_delay](../../build/datasheets/sapix_csb_1/rn_co_delay.png)
![rn_co_energy](../../build/datasheets/sapix_csb_1/rn_co_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 440.9 | - | 305.7 | - | - |
| 174.0 | 39.00 | ss | - | 667.6 | - | 499.9 | - | - |
| 174.0 | 39.00 | ff | - | 314.4 | - | 215.2 | - | - |
| 640.8 | 108.00 | tt | - | 856.7 | - | 678.0 | - | - |
| 640.8 | 108.00 | ss | - | 1323.0 | - | 1113.3 | - | - |
| 640.8 | 108.00 | ff | - | 593.6 | - | 477.7 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 94.87, ss - / 74.79, ff - / 126.11; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_csb_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_csb_1/rn_q_energy.png)

## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)
| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |
|---|---|---|---|---|---|---|---|---|---|---|
| CI | CLK | setup_rising | 234.4 | 316.4 | 367.2 | 453.1 | 164.1 | 218.8 | - | - |
| CI | CLK | hold_rising | -230.5 | -312.5 | -359.4 | -449.2 | -160.2 | -214.8 | - | - |
| RN | CLK | recovery_rising | -39.1 | - | -62.5 | - | -15.6 | - | - | - |
| RN | CLK | removal_rising | 43.0 | - | 66.4 | - | 19.5 | - | - | - |
| SH | CLK | setup_rising | 117.2 | 203.1 | 175.8 | 281.2 | 85.9 | 144.5 | - | - |
| SH | CLK | hold_rising | -113.3 | -199.2 | -168.0 | -273.4 | -82.0 | -140.6 | - | - |
| SI | CLK | setup_rising | 117.2 | 191.4 | 171.9 | 265.6 | 85.9 | 136.7 | - | - |
| SI | CLK | hold_rising | -113.3 | -187.5 | -164.1 | -261.7 | -82.0 | -132.8 | - | - |

Minimum pulse widths (ps, tt / ss / ff):
- CLK high: 248.4 / 392.9 / 187.7
- CLK low: 280.2 / 323.5 / 239.7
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
| sapix_csb_1 | CLK 250 MHz, CI=1, SH=0, SI=0, !RN 0.5 ns | 336.5 | 21.010 | 24.66 | 118.33 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
