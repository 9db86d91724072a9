# sapix_rcb_1

SAPIX row cell, 5.04 um template. Function: Q = IQ; CON = !IQ. State IQ, IQN (ff): next_state = !IQ, clocked_on = CLK, clear = !RN
Area 94.35 um2 (18.72 x 5.04 um, 39 sites). Views in `cells/row/sapix_rcb_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_dfrbp_1 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
State table of the register IQ (ff; - = either, r = rising edge; a clear wins over a preset):

| RN | CLK | IQ | next IQ |
|---|---|---|---|
| 0 | - | - | 0 |
| 1 | r | 0 | 1 |
| 1 | r | 1 | 0 |
| 1 | - | q | q (held) |

Outputs: Q = IQ; CON = !IQ.

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_rcb_1/` (build folder, not committed: run `make` to see them).

![layout of sapix_rcb_1](../../build/datasheets/sapix_rcb_1/layout.png)

![schematic of sapix_rcb_1](../../build/datasheets/sapix_rcb_1/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| Q | output | - | - | - | - |
| CON | output | - | - | - | - |
| CLK | input | 7.86 | 8.05 | 8.24 | 2.80 |
| RN | input | 12.27 | 11.91 | 12.70 | - |

## CLK -> CON (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 532.2 | 440.2 | 206.7 | 136.6 | - | - |
| 174.0 | 39.00 | ss | 818.7 | 670.3 | 319.7 | 223.9 | - | - |
| 174.0 | 39.00 | ff | 363.3 | 310.3 | 133.5 | 93.4 | - | - |
| 640.8 | 108.00 | tt | 875.6 | 742.1 | 547.2 | 333.4 | - | - |
| 640.8 | 108.00 | ss | 1333.7 | 1112.3 | 845.3 | 550.5 | - | - |
| 640.8 | 108.00 | ff | 582.2 | 516.6 | 350.6 | 229.4 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 34.50 / 44.81, ss 27.39 / 35.57, ff 44.92 / 57.36; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![clk_con_delay](../../build/datasheets/sapix_rcb_1/clk_con_delay.png)
![clk_con_energy](../../build/datasheets/sapix_rcb_1/clk_con_energy.png)

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 437.6 | 509.2 | 275.2 | 278.2 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 656.1 | 792.9 | 420.3 | 455.5 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 308.4 | 355.3 | 181.1 | 195.7 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 826.2 | 897.9 | 588.4 | 650.7 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1214.6 | 1406.7 | 917.3 | 1069.6 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 568.8 | 617.1 | 379.4 | 456.8 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 46.21 / 36.74, ss 36.17 / 28.75, ff 61.20 / 49.48; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_rcb_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_rcb_1/clk_q_energy.png)

## RN -> CON (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 446.2 | - | 206.6 | - | - | - |
| 174.0 | 39.00 | ss | 665.8 | - | 319.4 | - | - | - |
| 174.0 | 39.00 | ff | 309.7 | - | 133.3 | - | - | - |
| 640.8 | 108.00 | tt | 817.6 | - | 547.2 | - | - | - |
| 640.8 | 108.00 | ss | 1222.0 | - | 845.2 | - | - | - |
| 640.8 | 108.00 | ff | 549.0 | - | 350.9 | - | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 54.45 / -, ss 42.92 / -, ff 72.58 / -; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_con_delay](../../build/datasheets/sapix_rcb_1/rn_con_delay.png)
![rn_con_energy](../../build/datasheets/sapix_rcb_1/rn_con_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 430.9 | - | 277.2 | - | - |
| 174.0 | 39.00 | ss | - | 652.5 | - | 453.5 | - | - |
| 174.0 | 39.00 | ff | - | 306.5 | - | 195.3 | - | - |
| 640.8 | 108.00 | tt | - | 850.3 | - | 648.6 | - | - |
| 640.8 | 108.00 | ss | - | 1311.2 | - | 1065.2 | - | - |
| 640.8 | 108.00 | ff | - | 590.0 | - | 456.3 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 57.92, ss - / 45.67, ff - / 78.85; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_rcb_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_rcb_1/rn_q_energy.png)

## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)
| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |
|---|---|---|---|---|---|---|---|---|---|---|
| RN | CLK | recovery_rising | -39.1 | - | -62.5 | - | -15.6 | - | - | - |
| RN | CLK | removal_rising | 43.0 | - | 70.3 | - | 19.5 | - | - | - |

Minimum pulse widths (ps, tt / ss / ff):
- CLK high: 239.7 / 375.5 / 181.9
- CLK low: 277.3 / 320.6 / 239.7
- RN low: 280.2 / 323.5 / 239.7

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 898.7 | 567.0 |
| ss | 2715.7 | 2633.7 |
| ff | 1927.7 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_rcb_1 | CLK 250 MHz, !RN 0.5 ns | 288.9 | 20.604 | 16.14 | 77.45 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
