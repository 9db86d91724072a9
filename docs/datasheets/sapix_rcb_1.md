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
| CLK | input | 7.87 | 8.04 | 8.25 | 2.80 |
| RN | input | 12.30 | 11.95 | 12.75 | - |

## CLK -> CON (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 533.1 | 440.8 | 206.9 | 136.8 | - | - |
| 174.0 | 39.00 | ss | 820.0 | 671.3 | 319.9 | 224.2 | - | - |
| 174.0 | 39.00 | ff | 363.9 | 310.7 | 133.6 | 93.5 | - | - |
| 640.8 | 108.00 | tt | 876.5 | 742.9 | 547.3 | 333.5 | - | - |
| 640.8 | 108.00 | ss | 1335.2 | 1113.5 | 845.6 | 550.7 | - | - |
| 640.8 | 108.00 | ff | 582.9 | 517.2 | 350.7 | 229.5 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 34.62 / 44.89, ss 27.48 / 35.63, ff 45.03 / 57.44; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![clk_con_delay](../../build/datasheets/sapix_rcb_1/clk_con_delay.png)
![clk_con_energy](../../build/datasheets/sapix_rcb_1/clk_con_energy.png)

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 438.1 | 509.8 | 275.4 | 278.5 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 656.8 | 794.0 | 420.7 | 455.8 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 308.7 | 355.7 | 181.3 | 195.8 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 826.8 | 898.7 | 588.7 | 650.9 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1215.4 | 1407.9 | 917.8 | 1070.0 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 569.3 | 617.6 | 379.6 | 456.9 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 46.31 / 36.85, ss 36.24 / 28.83, ff 61.28 / 49.61; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_rcb_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_rcb_1/clk_q_energy.png)

## RN -> CON (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 446.8 | - | 206.7 | - | - | - |
| 174.0 | 39.00 | ss | 666.8 | - | 319.7 | - | - | - |
| 174.0 | 39.00 | ff | 310.1 | - | 133.4 | - | - | - |
| 640.8 | 108.00 | tt | 818.4 | - | 547.3 | - | - | - |
| 640.8 | 108.00 | ss | 1223.1 | - | 845.5 | - | - | - |
| 640.8 | 108.00 | ff | 549.6 | - | 351.0 | - | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 54.60 / -, ss 43.05 / -, ff 72.76 / -; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_con_delay](../../build/datasheets/sapix_rcb_1/rn_con_delay.png)
![rn_con_energy](../../build/datasheets/sapix_rcb_1/rn_con_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 431.3 | - | 277.4 | - | - |
| 174.0 | 39.00 | ss | - | 653.2 | - | 453.8 | - | - |
| 174.0 | 39.00 | ff | - | 306.8 | - | 195.4 | - | - |
| 640.8 | 108.00 | tt | - | 850.9 | - | 648.8 | - | - |
| 640.8 | 108.00 | ss | - | 1312.1 | - | 1065.5 | - | - |
| 640.8 | 108.00 | ff | - | 590.5 | - | 456.4 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 58.07, ss - / 45.80, ff - / 79.02; kit tt - / -.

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
- CLK low: 277.3 / 323.5 / 239.7
- RN low: 280.2 / 323.5 / 239.7

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 584.4 | 567.0 |
| ss | 2597.9 | 2633.7 |
| ff | 1327.5 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_rcb_1 | CLK 250 MHz, !RN 0.5 ns | 289.9 | 20.349 | 16.18 | 77.63 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
