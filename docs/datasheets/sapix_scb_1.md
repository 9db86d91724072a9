# sapix_scb_1

SAPIX row cell, 5.04 um template. Function: Q = IQ; CO = IQ&CI. State IQ, IQN (ff): next_state = (IQ^CI), clocked_on = CLK, clear = !RN
Area 87.09 um2 (17.28 x 5.04 um, 36 sites). Views in `cells/row/sapix_scb_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Metal2 inside the cell (pin and obstruction shapes of `lib/lef/sapix_row.lef`, closed to a router): 10.10 um2, 11.6 % of the cell.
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
| CI | input | 14.90 | 14.75 | 15.13 | - |
| CLK | input | 9.58 | 9.22 | 9.92 | 2.80 |
| RN | input | 4.81 | 4.65 | 5.00 | - |

## CI -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 492.5 | 390.8 | 444.1 | 239.1 | - | - |
| 174.0 | 39.00 | ss | 737.2 | 593.6 | 690.5 | 399.4 | - | - |
| 174.0 | 39.00 | ff | 331.6 | 274.2 | 283.0 | 161.4 | - | - |
| 640.8 | 108.00 | tt | 1157.1 | 826.1 | 1175.4 | 609.6 | - | - |
| 640.8 | 108.00 | ss | 1760.0 | 1269.4 | 1825.8 | 1020.7 | - | - |
| 640.8 | 108.00 | ff | 748.5 | 567.7 | 748.2 | 414.3 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 10.77 / 10.56, ss 8.93 / 8.43, ff 14.49 / 14.17; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![ci_co_delay](../../build/datasheets/sapix_scb_1/ci_co_delay.png)
![ci_co_energy](../../build/datasheets/sapix_scb_1/ci_co_energy.png)

## CLK -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 689.5 | 586.1 | 444.1 | 235.9 | - | - |
| 174.0 | 39.00 | ss | 1066.6 | 910.5 | 690.3 | 395.4 | - | - |
| 174.0 | 39.00 | ff | 461.5 | 389.8 | 282.7 | 159.7 | - | - |
| 640.8 | 108.00 | tt | 1343.4 | 943.7 | 1175.0 | 611.4 | - | - |
| 640.8 | 108.00 | ss | 2054.6 | 1500.3 | 1825.6 | 1026.5 | - | - |
| 640.8 | 108.00 | ff | 881.0 | 624.7 | 747.9 | 413.8 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 37.65 / 34.90, ss 29.18 / 26.99, ff 53.35 / 47.45; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![clk_co_delay](../../build/datasheets/sapix_scb_1/clk_co_delay.png)
![clk_co_energy](../../build/datasheets/sapix_scb_1/clk_co_energy.png)

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 437.9 | 428.2 | 281.0 | 177.1 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 663.0 | 643.0 | 430.5 | 283.4 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 307.0 | 288.4 | 187.1 | 121.1 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 827.8 | 663.3 | 638.2 | 353.2 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1227.7 | 1020.3 | 981.5 | 578.3 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 569.3 | 443.8 | 415.7 | 242.9 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 38.19 / 35.06, ss 29.52 / 27.10, ff 52.61 / 47.18; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_scb_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_scb_1/clk_q_energy.png)

## RN -> CO (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 488.8 | - | 235.9 | - | - |
| 174.0 | 39.00 | ss | - | 749.0 | - | 395.4 | - | - |
| 174.0 | 39.00 | ff | - | 337.5 | - | 159.6 | - | - |
| 640.8 | 108.00 | tt | - | 904.5 | - | 611.4 | - | - |
| 640.8 | 108.00 | ss | - | 1411.2 | - | 1026.5 | - | - |
| 640.8 | 108.00 | ff | - | 607.4 | - | 414.0 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 35.02, ss - / 27.86, ff - / 46.86; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_co_delay](../../build/datasheets/sapix_scb_1/rn_co_delay.png)
![rn_co_energy](../../build/datasheets/sapix_scb_1/rn_co_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 307.7 | - | 141.0 | - | - |
| 174.0 | 39.00 | ss | - | 447.2 | - | 228.9 | - | - |
| 174.0 | 39.00 | ff | - | 221.2 | - | 98.6 | - | - |
| 640.8 | 108.00 | tt | - | 598.1 | - | 334.9 | - | - |
| 640.8 | 108.00 | ss | - | 886.8 | - | 548.9 | - | - |
| 640.8 | 108.00 | ff | - | 410.7 | - | 233.0 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 35.25, ss - / 27.85, ff - / 46.69; kit tt - / -.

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
| tt | 411.2 | 567.0 |
| ss | 2303.9 | 2633.7 |
| ff | 721.0 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_scb_1 | CLK 250 MHz, CI=1, !RN 0.5 ns | 277.3 | 17.969 | 11.95 | 57.35 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
