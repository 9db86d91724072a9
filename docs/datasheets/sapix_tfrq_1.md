# sapix_tfrq_1

SAPIX row cell, 5.04 um template. Function: Q = IQ. State IQ, IQN (ff): next_state = !IQ, clocked_on = CLK, clear = !RN
Area 58.06 um2 (11.52 x 5.04 um, 24 sites). Views in `cells/row/sapix_tfrq_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Metal2 inside the cell (pin and obstruction shapes of `lib/lef/sapix_row.lef`, closed to a router): 5.26 um2, 9.1 % of the cell.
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

Outputs: Q = IQ.

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_tfrq_1/` (build folder, not committed: run `make` to see them).

![layout of sapix_tfrq_1](../../build/datasheets/sapix_tfrq_1/layout.png)

![schematic of sapix_tfrq_1](../../build/datasheets/sapix_tfrq_1/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| Q | output | - | - | - | - |
| CLK | input | 9.54 | 9.18 | 9.85 | 2.80 |
| RN | input | 4.80 | 4.62 | 4.99 | - |

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 447.5 | 449.5 | 248.2 | 169.6 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 683.7 | 679.5 | 385.7 | 272.5 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 313.0 | 301.5 | 165.3 | 114.3 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 847.5 | 696.5 | 599.8 | 339.6 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1256.4 | 1072.5 | 923.6 | 556.7 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 587.1 | 465.8 | 391.9 | 231.2 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 20.88 / 25.92, ss 15.80 / 19.74, ff 31.42 / 36.02; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_tfrq_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_tfrq_1/clk_q_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 310.9 | - | 128.0 | - | - |
| 174.0 | 39.00 | ss | - | 452.2 | - | 208.4 | - | - |
| 174.0 | 39.00 | ff | - | 223.1 | - | 88.5 | - | - |
| 640.8 | 108.00 | tt | - | 609.6 | - | 316.4 | - | - |
| 640.8 | 108.00 | ss | - | 899.5 | - | 519.3 | - | - |
| 640.8 | 108.00 | ff | - | 419.7 | - | 218.8 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 25.38, ss - / 19.92, ff - / 33.87; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_tfrq_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_tfrq_1/rn_q_energy.png)

## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)
| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |
|---|---|---|---|---|---|---|---|---|---|---|
| RN | CLK | recovery_rising | 54.7 | - | 74.2 | - | 43.0 | - | - | - |
| RN | CLK | removal_rising | -50.8 | - | -70.3 | - | -39.1 | - | - | - |

Minimum pulse widths (ps, tt / ss / ff):
- CLK high: 225.2 / 338.0 / 176.1
- CLK low: 283.0 / 349.5 / 239.7
- RN low: 288.8 / 338.0 / 245.5

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 310.3 | 567.0 |
| ss | 1573.9 | 2633.7 |
| ff | 569.5 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_tfrq_1 | CLK 250 MHz, !RN 0.5 ns | 295.0 | 18.785 | 8.94 | 42.94 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
