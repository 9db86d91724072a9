# sapix_rcb_1

SAPIX row cell, 5.04 um template. Function: Q = IQ; CON = !IQ. State IQ, IQN (ff): next_state = !IQ, clocked_on = CLK, clear = !RN
Area 65.32 um2 (12.96 x 5.04 um, 27 sites). Views in `cells/row/sapix_rcb_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Metal2 inside the cell (pin and obstruction shapes of `lib/lef/sapix_row.lef`, closed to a router): 5.26 um2, 8.0 % of the cell.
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
| CLK | input | 9.54 | 9.17 | 9.85 | 2.80 |
| RN | input | 4.80 | 4.62 | 4.99 | - |

## CLK -> CON (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 494.4 | 416.7 | 218.5 | 148.1 | - | - |
| 174.0 | 39.00 | ss | 746.5 | 644.6 | 337.7 | 245.0 | - | - |
| 174.0 | 39.00 | ff | 327.9 | 292.4 | 140.3 | 101.4 | - | - |
| 640.8 | 108.00 | tt | 835.2 | 725.7 | 582.7 | 386.5 | - | - |
| 640.8 | 108.00 | ss | 1272.2 | 1104.9 | 900.6 | 642.0 | - | - |
| 640.8 | 108.00 | ff | 545.8 | 504.6 | 373.8 | 265.2 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 31.46 / 26.20, ss 23.90 / 19.79, ff 43.82 / 39.70; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![clk_con_delay](../../build/datasheets/sapix_rcb_1/clk_con_delay.png)
![clk_con_energy](../../build/datasheets/sapix_rcb_1/clk_con_energy.png)

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 459.1 | 457.4 | 270.1 | 181.0 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 701.0 | 691.7 | 418.1 | 290.1 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 321.0 | 307.1 | 179.9 | 122.7 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 858.6 | 703.1 | 621.3 | 351.2 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1273.1 | 1083.1 | 956.1 | 575.8 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 594.8 | 470.5 | 405.9 | 239.7 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 26.88 / 31.33, ss 20.28 / 23.97, ff 40.13 / 43.71; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_rcb_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_rcb_1/clk_q_energy.png)

## RN -> CON (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 388.8 | - | 217.5 | - | - | - |
| 174.0 | 39.00 | ss | 569.9 | - | 336.4 | - | - | - |
| 174.0 | 39.00 | ff | 269.3 | - | 139.5 | - | - | - |
| 640.8 | 108.00 | tt | 784.1 | - | 582.6 | - | - | - |
| 640.8 | 108.00 | ss | 1164.6 | - | 900.3 | - | - | - |
| 640.8 | 108.00 | ff | 518.0 | - | 373.8 | - | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 30.36 / -, ss 24.02 / -, ff 40.65 / -; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_con_delay](../../build/datasheets/sapix_rcb_1/rn_con_delay.png)
![rn_con_energy](../../build/datasheets/sapix_rcb_1/rn_con_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 317.0 | - | 138.6 | - | - |
| 174.0 | 39.00 | ss | - | 461.7 | - | 224.9 | - | - |
| 174.0 | 39.00 | ff | - | 227.4 | - | 96.8 | - | - |
| 640.8 | 108.00 | tt | - | 615.8 | - | 327.9 | - | - |
| 640.8 | 108.00 | ss | - | 909.1 | - | 538.3 | - | - |
| 640.8 | 108.00 | ff | - | 424.1 | - | 226.7 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 30.71, ss - / 24.11, ff - / 41.46; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_rcb_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_rcb_1/rn_q_energy.png)

## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)
| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |
|---|---|---|---|---|---|---|---|---|---|---|
| RN | CLK | recovery_rising | 54.7 | - | 74.2 | - | 43.0 | - | - | - |
| RN | CLK | removal_rising | -50.8 | - | -70.3 | - | -39.1 | - | - | - |

Minimum pulse widths (ps, tt / ss / ff):
- CLK high: 222.3 / 332.2 / 176.1
- CLK low: 283.0 / 349.5 / 239.7
- RN low: 288.8 / 338.0 / 245.5

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 358.0 | 567.0 |
| ss | 1806.8 | 2633.7 |
| ff | 661.2 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_rcb_1 | CLK 250 MHz, !RN 0.5 ns | 294.9 | 18.702 | 11.34 | 54.41 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
