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
| CI | input | 6.80 | 6.48 | 7.19 | - |
| CLK | input | 8.08 | 8.06 | 8.25 | 2.80 |
| RN | input | 12.22 | 12.05 | 12.68 | - |

## CI -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 333.0 | 284.4 | 210.1 | 131.5 | - | - |
| 174.0 | 39.00 | ss | 492.4 | 410.3 | 324.1 | 214.5 | - | - |
| 174.0 | 39.00 | ff | 233.2 | 206.3 | 137.4 | 91.0 | - | - |
| 640.8 | 108.00 | tt | 692.4 | 574.6 | 549.6 | 335.3 | - | - |
| 640.8 | 108.00 | ss | 1027.8 | 852.6 | 847.3 | 550.2 | - | - |
| 640.8 | 108.00 | ff | 467.1 | 403.3 | 354.6 | 233.1 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 43.23 / 36.24, ss 33.98 / 28.29, ff 58.28 / 47.84; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![ci_co_delay](../../build/datasheets/sapix_scb_1/ci_co_delay.png)
![ci_co_energy](../../build/datasheets/sapix_scb_1/ci_co_energy.png)

## CLK -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 625.7 | 585.7 | 210.5 | 134.6 | - | - |
| 174.0 | 39.00 | ss | 957.9 | 914.4 | 325.3 | 219.7 | - | - |
| 174.0 | 39.00 | ff | 433.4 | 399.6 | 136.6 | 91.9 | - | - |
| 640.8 | 108.00 | tt | 1010.7 | 840.2 | 547.4 | 332.3 | - | - |
| 640.8 | 108.00 | ss | 1512.3 | 1311.7 | 846.1 | 549.2 | - | - |
| 640.8 | 108.00 | ff | 688.1 | 565.9 | 351.6 | 228.6 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 74.85 / 61.45, ss 59.62 / 48.97, ff 95.75 / 79.11; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![clk_co_delay](../../build/datasheets/sapix_scb_1/clk_co_delay.png)
![clk_co_energy](../../build/datasheets/sapix_scb_1/clk_co_energy.png)

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 449.4 | 493.0 | 292.2 | 299.6 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 674.3 | 770.9 | 451.0 | 490.0 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 316.3 | 343.7 | 190.5 | 210.5 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 838.2 | 875.2 | 573.6 | 672.7 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1232.8 | 1380.1 | 898.3 | 1104.7 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 576.7 | 599.0 | 369.9 | 474.9 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 77.36 / 61.96, ss 60.43 / 48.88, ff 102.47 / 82.35; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_scb_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_scb_1/clk_q_energy.png)

## RN -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 521.2 | - | 134.5 | - | - |
| 174.0 | 39.00 | ss | - | 790.9 | - | 219.6 | - | - |
| 174.0 | 39.00 | ff | - | 362.5 | - | 92.0 | - | - |
| 640.8 | 108.00 | tt | - | 808.3 | - | 332.2 | - | - |
| 640.8 | 108.00 | ss | - | 1231.7 | - | 549.2 | - | - |
| 640.8 | 108.00 | ff | - | 552.5 | - | 228.5 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 77.91, ss - / 61.54, ff - / 102.56; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_co_delay](../../build/datasheets/sapix_scb_1/rn_co_delay.png)
![rn_co_energy](../../build/datasheets/sapix_scb_1/rn_co_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 435.3 | - | 298.2 | - | - |
| 174.0 | 39.00 | ss | - | 658.5 | - | 487.4 | - | - |
| 174.0 | 39.00 | ff | - | 310.7 | - | 210.0 | - | - |
| 640.8 | 108.00 | tt | - | 851.5 | - | 671.0 | - | - |
| 640.8 | 108.00 | ss | - | 1314.2 | - | 1100.8 | - | - |
| 640.8 | 108.00 | ff | - | 590.1 | - | 474.7 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 80.75, ss - / 63.26, ff - / 106.17; kit tt - / -.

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
- CLK high: 245.5 / 384.2 / 184.8
- CLK low: 280.2 / 326.4 / 239.7
- RN low: 277.3 / 320.6 / 239.7

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 858.9 | 567.0 |
| ss | 4059.8 | 2633.7 |
| ff | 1804.5 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_scb_1 | CLK 250 MHz, CI=1, !RN 0.5 ns | 335.1 | 20.633 | 21.86 | 104.93 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
