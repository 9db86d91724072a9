# sapix_scb_1

SAPIX row cell, 5.04 um template. Function: Q = IQ; CO = IQ&CI. State IQ, IQN (ff): next_state = (IQ^CI), clocked_on = CLK, clear = !RN
Area 87.09 um2 (17.28 x 5.04 um, 36 sites). Views in `cells/row/sapix_scb_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Metal2 inside the cell (pin and obstruction shapes of `lib/lef/sapix_row.lef`, closed to a router): 9.74 um2, 11.2 % of the cell.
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
| CI | input | 14.88 | 14.74 | 15.16 | - |
| CLK | input | 9.64 | 9.22 | 9.95 | 2.80 |
| RN | input | 4.79 | 4.63 | 4.98 | - |

## CI -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 696.0 | 379.3 | 722.4 | 236.0 | - | - |
| 174.0 | 39.00 | ss | 1066.5 | 576.2 | 1134.0 | 393.8 | - | - |
| 174.0 | 39.00 | ff | 456.1 | 266.0 | 456.5 | 159.3 | - | - |
| 640.8 | 108.00 | tt | 1705.2 | 809.1 | 1930.7 | 606.2 | - | - |
| 640.8 | 108.00 | ss | 2647.3 | 1247.2 | 3029.0 | 1014.8 | - | - |
| 640.8 | 108.00 | ff | 1084.9 | 554.5 | 1220.4 | 411.5 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 9.61 / 9.71, ss 7.80 / 7.74, ff 13.02 / 13.18; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![ci_co_delay](../../build/datasheets/sapix_scb_1/ci_co_delay.png)
![ci_co_energy](../../build/datasheets/sapix_scb_1/ci_co_energy.png)

## CLK -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 892.8 | 573.5 | 722.4 | 230.4 | - | - |
| 174.0 | 39.00 | ss | 1395.1 | 890.5 | 1134.0 | 386.3 | - | - |
| 174.0 | 39.00 | ff | 586.5 | 381.4 | 456.5 | 156.0 | - | - |
| 640.8 | 108.00 | tt | 1894.7 | 930.8 | 1930.6 | 606.0 | - | - |
| 640.8 | 108.00 | ss | 2944.4 | 1480.0 | 3028.9 | 1017.5 | - | - |
| 640.8 | 108.00 | ff | 1220.5 | 616.2 | 1219.8 | 410.3 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 35.68 / 34.05, ss 24.98 / 26.32, ff 51.39 / 46.60; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![clk_co_delay](../../build/datasheets/sapix_scb_1/clk_co_delay.png)
![clk_co_energy](../../build/datasheets/sapix_scb_1/clk_co_energy.png)

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 437.9 | 428.3 | 282.0 | 177.4 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 663.0 | 643.1 | 431.6 | 283.7 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 307.0 | 288.4 | 187.7 | 121.3 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 827.9 | 663.3 | 638.0 | 353.4 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1227.8 | 1020.3 | 981.3 | 578.8 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 569.3 | 443.8 | 415.5 | 243.1 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 36.36 / 34.41, ss 28.19 / 26.44, ff 50.59 / 46.61; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_scb_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_scb_1/clk_q_energy.png)

## RN -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 476.2 | - | 230.3 | - | - |
| 174.0 | 39.00 | ss | - | 728.9 | - | 386.2 | - | - |
| 174.0 | 39.00 | ff | - | 329.1 | - | 156.0 | - | - |
| 640.8 | 108.00 | tt | - | 892.0 | - | 605.8 | - | - |
| 640.8 | 108.00 | ss | - | 1390.9 | - | 1017.6 | - | - |
| 640.8 | 108.00 | ff | - | 599.3 | - | 409.9 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 34.24, ss - / 27.17, ff - / 45.84; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_co_delay](../../build/datasheets/sapix_scb_1/rn_co_delay.png)
![rn_co_energy](../../build/datasheets/sapix_scb_1/rn_co_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 307.7 | - | 141.2 | - | - |
| 174.0 | 39.00 | ss | - | 447.2 | - | 229.2 | - | - |
| 174.0 | 39.00 | ff | - | 221.2 | - | 98.8 | - | - |
| 640.8 | 108.00 | tt | - | 598.1 | - | 335.1 | - | - |
| 640.8 | 108.00 | ss | - | 886.8 | - | 549.3 | - | - |
| 640.8 | 108.00 | ff | - | 410.7 | - | 233.1 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 34.72, ss - / 27.35, ff - / 45.41; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_scb_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_scb_1/rn_q_energy.png)

## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)
| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |
|---|---|---|---|---|---|---|---|---|---|---|
| CI | CLK | setup_rising | 257.8 | 175.8 | 343.8 | 199.2 | 195.3 | 148.4 | - | - |
| CI | CLK | hold_rising | -253.9 | -171.9 | -339.8 | -195.3 | -191.4 | -144.5 | - | - |
| RN | CLK | recovery_rising | 58.6 | - | 78.1 | - | 46.9 | - | - | - |
| RN | CLK | removal_rising | -54.7 | - | -74.2 | - | -43.0 | - | - | - |

Minimum pulse widths (ps, tt / ss / ff):
- CLK high: 184.8 / 265.7 / 150.1
- CLK low: 277.3 / 338.0 / 233.9
- RN low: 283.0 / 329.3 / 239.7

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 389.2 | 567.0 |
| ss | 2153.0 | 2633.7 |
| ff | 743.8 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_scb_1 | CLK 250 MHz, CI=1, !RN 0.5 ns | 277.5 | 17.938 | 11.69 | 56.13 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
