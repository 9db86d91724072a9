# sapix_scb_1

SAPIX row cell, 5.04 um template. Function: Q = IQ; CO = IQ&CI. State IQ, IQN (ff): next_state = (IQ^CI), clocked_on = CLK, clear = !RN
Area 135.47 um2 (26.88 x 5.04 um, 56 sites). Views in `cells/row/sapix_scb_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_dfrbp_1 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
State table of the register IQ (ff; - = either, r = rising edge; a clear wins over a preset):

| RN | CLK | CI | IQ | next IQ |
|---|---|---|---|---|
| 0 | - | - | - | 0 |
| 1 | r | 0 | 0 | 0 |
| 1 | r | 1 | 0 | 1 |
| 1 | r | 0 | 1 | 1 |
| 1 | r | 1 | 1 | 0 |
| 1 | - | - | q | q (held) |

Outputs: Q = IQ; CO = IQ&CI.

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_scb_1/` (build folder, not committed: run `make` to see them).

![layout of sapix_scb_1](../../build/datasheets/sapix_scb_1/layout.png)

![schematic of sapix_scb_1](../../build/datasheets/sapix_scb_1/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| Q | output | - | - | - | - |
| CO | output | - | - | - | - |
| CI | input | 6.78 | 6.47 | 7.22 | - |
| CLK | input | 8.13 | 8.06 | 8.30 | 2.80 |
| RN | input | 12.18 | 12.01 | 12.62 | - |

## CI -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 332.7 | 284.1 | 210.0 | 131.4 | - | - |
| 174.0 | 39.00 | ss | 491.9 | 409.9 | 323.8 | 214.3 | - | - |
| 174.0 | 39.00 | ff | 232.9 | 206.1 | 137.3 | 91.0 | - | - |
| 640.8 | 108.00 | tt | 691.9 | 574.2 | 549.4 | 335.2 | - | - |
| 640.8 | 108.00 | ss | 1027.2 | 852.1 | 847.1 | 550.0 | - | - |
| 640.8 | 108.00 | ff | 466.8 | 403.0 | 354.5 | 233.1 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 43.10 / 36.17, ss 33.86 / 28.24, ff 58.11 / 47.76; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![ci_co_delay](../../build/datasheets/sapix_scb_1/ci_co_delay.png)
![ci_co_energy](../../build/datasheets/sapix_scb_1/ci_co_energy.png)

## CLK -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 624.9 | 584.8 | 210.3 | 134.5 | - | - |
| 174.0 | 39.00 | ss | 956.4 | 912.9 | 325.1 | 219.5 | - | - |
| 174.0 | 39.00 | ff | 432.8 | 399.0 | 136.5 | 91.8 | - | - |
| 640.8 | 108.00 | tt | 1009.6 | 839.1 | 547.3 | 332.1 | - | - |
| 640.8 | 108.00 | ss | 1510.8 | 1310.0 | 845.9 | 549.0 | - | - |
| 640.8 | 108.00 | ff | 687.4 | 565.1 | 351.5 | 228.6 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 74.65 / 61.32, ss 59.47 / 48.85, ff 95.55 / 78.98; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![clk_co_delay](../../build/datasheets/sapix_scb_1/clk_co_delay.png)
![clk_co_energy](../../build/datasheets/sapix_scb_1/clk_co_energy.png)

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 448.9 | 492.4 | 291.9 | 299.5 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 673.5 | 770.0 | 450.6 | 489.8 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 316.0 | 343.3 | 190.3 | 210.4 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 837.6 | 874.4 | 573.2 | 672.5 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1231.9 | 1379.1 | 897.6 | 1104.4 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 576.2 | 598.5 | 369.7 | 474.7 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 77.18 / 61.83, ss 60.28 / 48.79, ff 102.27 / 82.09; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_scb_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_scb_1/clk_q_energy.png)

## RN -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 520.5 | - | 134.3 | - | - |
| 174.0 | 39.00 | ss | - | 789.7 | - | 219.4 | - | - |
| 174.0 | 39.00 | ff | - | 362.0 | - | 91.8 | - | - |
| 640.8 | 108.00 | tt | - | 807.4 | - | 332.1 | - | - |
| 640.8 | 108.00 | ss | - | 1230.3 | - | 549.1 | - | - |
| 640.8 | 108.00 | ff | - | 551.8 | - | 228.4 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 77.71, ss - / 61.37, ff - / 102.33; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_co_delay](../../build/datasheets/sapix_scb_1/rn_co_delay.png)
![rn_co_energy](../../build/datasheets/sapix_scb_1/rn_co_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 434.9 | - | 298.0 | - | - |
| 174.0 | 39.00 | ss | - | 657.8 | - | 487.1 | - | - |
| 174.0 | 39.00 | ff | - | 310.4 | - | 209.9 | - | - |
| 640.8 | 108.00 | tt | - | 850.9 | - | 670.9 | - | - |
| 640.8 | 108.00 | ss | - | 1313.4 | - | 1100.6 | - | - |
| 640.8 | 108.00 | ff | - | 589.6 | - | 474.6 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 80.60, ss - / 63.11, ff - / 105.97; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_scb_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_scb_1/rn_q_energy.png)

## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)
| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |
|---|---|---|---|---|---|---|---|---|---|---|
| CI | CLK | setup_rising | 121.1 | 203.1 | 179.7 | 277.3 | 85.9 | 144.5 | - | - |
| CI | CLK | hold_rising | -117.2 | -199.2 | -175.8 | -273.4 | -82.0 | -140.6 | - | - |
| RN | CLK | recovery_rising | -39.1 | - | -62.5 | - | -15.6 | - | - | - |
| RN | CLK | removal_rising | 43.0 | - | 66.4 | - | 19.5 | - | - | - |

Minimum pulse widths (ps, tt / ss / ff):
- CLK high: 242.6 / 384.2 / 184.8
- CLK low: 280.2 / 323.5 / 239.7
- RN low: 277.3 / 320.6 / 239.7

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 1066.3 | 567.0 |
| ss | 4430.5 | 2633.7 |
| ff | 2711.1 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_scb_1 | CLK 250 MHz, CI=1, !RN 0.5 ns | 334.9 | 20.933 | 21.81 | 104.67 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
