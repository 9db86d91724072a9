# sapix_lfsr_1

SAPIX row cell, 5.04 um template. Function: Q = IQ. State IQ, IQN (ff): next_state = (A^B), clocked_on = CLK, clear = !RN
Area 77.41 um2 (15.36 x 5.04 um, 32 sites). Views in `cells/row/sapix_lfsr_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Metal2 inside the cell (pin and obstruction shapes of `lib/lef/sapix_row.lef`, closed to a router): 5.48 um2, 7.1 % of the cell.
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_dfrbp_1 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
State table of the register IQ (ff; - = either, r = rising edge; a clear wins over a preset):

| RN | CLK | A | B | IQ | next IQ |
|---|---|---|---|---|---|
| 0 | - | - | - | - | 0 |
| 1 | r | 0 | 0 | - | 0 |
| 1 | r | 0 | 1 | - | 1 |
| 1 | r | 1 | 0 | - | 1 |
| 1 | r | 1 | 1 | - | 0 |
| 1 | - | - | - | q | q (held) |

Outputs: Q = IQ.

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_lfsr_1/` (build folder, not committed: run `make` to see them).

![layout of sapix_lfsr_1](../../build/datasheets/sapix_lfsr_1/layout.png)

![schematic of sapix_lfsr_1](../../build/datasheets/sapix_lfsr_1/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| Q | output | - | - | - | - |
| A | input | 5.66 | 5.46 | 5.88 | - |
| B | input | 13.36 | 13.21 | 13.59 | - |
| CLK | input | 8.13 | 7.83 | 8.41 | 2.80 |
| RN | input | 5.16 | 4.98 | 5.37 | - |

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 420.6 | 427.8 | 244.2 | 162.3 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 635.7 | 637.3 | 378.9 | 260.6 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 296.2 | 291.4 | 162.2 | 110.3 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 811.6 | 686.0 | 597.6 | 334.6 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1202.6 | 1050.8 | 920.6 | 549.5 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 559.1 | 458.5 | 388.9 | 229.3 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 18.96 / 22.64, ss 14.68 / 17.42, ff 27.43 / 30.58; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_lfsr_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_lfsr_1/clk_q_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 297.5 | - | 126.4 | - | - |
| 174.0 | 39.00 | ss | - | 431.0 | - | 205.8 | - | - |
| 174.0 | 39.00 | ff | - | 214.1 | - | 87.7 | - | - |
| 640.8 | 108.00 | tt | - | 587.4 | - | 315.5 | - | - |
| 640.8 | 108.00 | ss | - | 870.0 | - | 518.6 | - | - |
| 640.8 | 108.00 | ff | - | 402.9 | - | 219.0 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 23.70, ss - / 18.66, ff - / 31.79; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_lfsr_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_lfsr_1/rn_q_energy.png)

## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)
| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |
|---|---|---|---|---|---|---|---|---|---|---|
| A | CLK | setup_rising | 332.0 | 207.0 | 484.4 | 257.8 | 230.5 | 164.1 | - | - |
| A | CLK | hold_rising | -328.1 | -203.1 | -480.5 | -253.9 | -226.6 | -160.2 | - | - |
| B | CLK | setup_rising | 246.1 | 160.2 | 328.1 | 175.8 | 191.4 | 140.6 | - | - |
| B | CLK | hold_rising | -242.2 | -156.2 | -324.2 | -171.9 | -187.5 | -136.7 | - | - |
| RN | CLK | recovery_rising | 50.8 | - | 70.3 | - | 39.1 | - | - | - |
| RN | CLK | removal_rising | -46.9 | - | -66.4 | - | -35.2 | - | - | - |

Minimum pulse widths (ps, tt / ss / ff):
- CLK high: 190.5 / 271.5 / 155.9
- CLK low: 277.3 / 335.1 / 236.8
- RN low: 283.0 / 329.3 / 242.6

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 316.7 | 567.0 |
| ss | 1792.8 | 2633.7 |
| ff | 505.4 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_lfsr_1 | CLK 250 MHz, A toggling, B=0, !RN 0.5 ns | 332.9 | 22.951 | 8.59 | 41.21 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
