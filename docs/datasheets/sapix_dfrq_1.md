# sapix_dfrq_1

SAPIX row cell, 5.04 um template. Function: Q = IQ. State IQ, IQN (ff): next_state = D, clocked_on = CLK, clear = !RN
Area 82.25 um2 (16.32 x 5.04 um, 34 sites). Views in `cells/row/sapix_dfrq_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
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
| CLK | input | 7.05 | 6.71 | 7.43 | 2.80 |
| D | input | 3.73 | 3.55 | 3.94 | 1.55 |
| RN | input | 11.34 | 10.96 | 11.78 | - |

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 418.5 | 466.0 | 243.5 | 249.5 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 635.5 | 726.7 | 375.6 | 410.2 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 290.4 | 324.3 | 159.2 | 175.0 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 784.2 | 847.1 | 533.7 | 622.7 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1168.0 | 1334.6 | 836.1 | 1025.4 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 529.9 | 579.3 | 344.2 | 436.3 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 28.19 / 30.27, ss 22.16 / 23.76, ff 37.40 / 39.76; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_dfrq_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_dfrq_1/clk_q_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 402.0 | - | 249.4 | - | - |
| 174.0 | 39.00 | ss | - | 605.3 | - | 409.6 | - | - |
| 174.0 | 39.00 | ff | - | 286.8 | - | 175.0 | - | - |
| 640.8 | 108.00 | tt | - | 816.4 | - | 620.1 | - | - |
| 640.8 | 108.00 | ss | - | 1256.4 | - | 1020.9 | - | - |
| 640.8 | 108.00 | ff | - | 567.4 | - | 435.5 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 52.29, ss - / 41.09, ff - / 71.64; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_dfrq_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_dfrq_1/rn_q_energy.png)

## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)
| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |
|---|---|---|---|---|---|---|---|---|---|---|
| D | CLK | setup_rising | 15.6 | 74.2 | 19.5 | 62.5 | 11.7 | 66.4 | 248.2 | 245.6 |
| D | CLK | hold_rising | -11.7 | -70.3 | -15.6 | -58.6 | -7.8 | -62.5 | -199.7 | -161.9 |
| RN | CLK | recovery_rising | -3.9 | - | -11.7 | - | 3.9 | - | - | - |
| RN | CLK | removal_rising | 7.8 | - | 15.6 | - | 0.0 | - | - | - |

Minimum pulse widths (ps, tt / ss / ff):
- CLK high: 207.9 / 335.1 / 161.6
- CLK low: 277.3 / 320.6 / 239.7
- RN low: 285.9 / 338.0 / 242.6

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 718.3 | 567.0 |
| ss | 2698.7 | 2633.7 |
| ff | 1331.0 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_dfrq_1 | CLK 250 MHz, D toggling, !RN 0.5 ns | 373.3 | 27.742 | 10.91 | 52.36 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
