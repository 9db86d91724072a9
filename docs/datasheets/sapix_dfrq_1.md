# sapix_dfrq_1

SAPIX row cell, 5.04 um template. Function: Q = IQ. State IQ, IQN (ff): next_state = D, clocked_on = CLK, clear = !RN
Area 58.06 um2 (11.52 x 5.04 um, 24 sites). Views in `cells/row/sapix_dfrq_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Metal2 inside the cell (pin and obstruction shapes of `lib/lef/sapix_row.lef`, closed to a router): 3.99 um2, 6.9 % of the cell.
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_dfrbp_1 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
State table of the register IQ (ff; - = either, r = rising edge; a clear wins over a preset):

| RN | CLK | D | IQ | next IQ |
|---|---|---|---|---|
| 0 | - | - | - | 0 |
| 1 | r | 0 | - | 0 |
| 1 | r | 1 | - | 1 |
| 1 | - | - | q | q (held) |

Outputs: Q = IQ.

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_dfrq_1/` (build folder, not committed: run `make` to see them).

![layout of sapix_dfrq_1](../../build/datasheets/sapix_dfrq_1/layout.png)

![schematic of sapix_dfrq_1](../../build/datasheets/sapix_dfrq_1/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| Q | output | - | - | - | - |
| CLK | input | 9.34 | 8.99 | 9.68 | 2.80 |
| D | input | 6.34 | 6.28 | 6.46 | 1.55 |
| RN | input | 5.16 | 4.98 | 5.38 | - |

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 420.0 | 415.7 | 244.1 | 162.1 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 636.4 | 623.4 | 378.9 | 260.5 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 294.7 | 279.7 | 162.2 | 110.0 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 809.6 | 652.2 | 597.6 | 334.5 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1200.7 | 1002.6 | 920.5 | 548.7 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 556.6 | 436.0 | 389.1 | 228.4 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 20.00 / 23.23, ss 15.25 / 17.77, ff 29.85 / 32.75; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_dfrq_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_dfrq_1/clk_q_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 297.5 | - | 126.4 | - | - |
| 174.0 | 39.00 | ss | - | 431.0 | - | 205.9 | - | - |
| 174.0 | 39.00 | ff | - | 214.1 | - | 87.7 | - | - |
| 640.8 | 108.00 | tt | - | 587.4 | - | 315.5 | - | - |
| 640.8 | 108.00 | ss | - | 870.0 | - | 518.6 | - | - |
| 640.8 | 108.00 | ff | - | 402.9 | - | 219.0 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 23.69, ss - / 18.65, ff - / 31.78; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_dfrq_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_dfrq_1/rn_q_energy.png)

## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)
| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |
|---|---|---|---|---|---|---|---|---|---|---|
| D | CLK | setup_rising | 187.5 | 117.2 | 234.4 | 109.4 | 152.3 | 105.5 | 248.2 | 245.6 |
| D | CLK | hold_rising | -183.6 | -113.3 | -230.5 | -105.5 | -148.4 | -101.6 | -199.7 | -161.9 |
| RN | CLK | recovery_rising | 58.6 | - | 82.0 | - | 46.9 | - | - | - |
| RN | CLK | removal_rising | -54.7 | - | -78.1 | - | -43.0 | - | - | - |

Minimum pulse widths (ps, tt / ss / ff):
- CLK high: 190.5 / 274.4 / 153.0
- CLK low: 254.1 / 294.6 / 222.3
- RN low: 283.0 / 329.3 / 242.6

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 285.2 | 567.0 |
| ss | 1530.2 | 2633.7 |
| ff | 479.3 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_dfrq_1 | CLK 250 MHz, D toggling, !RN 0.5 ns | 295.6 | 18.740 | 7.87 | 37.79 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
