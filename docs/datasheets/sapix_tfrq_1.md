# sapix_tfrq_1

SAPIX row cell, 5.04 um template. Function: Q = IQ. State IQ, IQN (ff): next_state = !IQ, clocked_on = CLK, clear = !RN
Area 84.67 um2 (16.80 x 5.04 um, 35 sites). Views in `cells/row/sapix_tfrq_1/`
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

Outputs: Q = IQ.

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_tfrq_1/` (build folder, not committed: run `make` to see them).

![layout of sapix_tfrq_1](../../build/datasheets/sapix_tfrq_1/layout.png)

![schematic of sapix_tfrq_1](../../build/datasheets/sapix_tfrq_1/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| Q | output | - | - | - | - |
| CLK | input | 7.86 | 7.99 | 8.25 | 2.80 |
| RN | input | 12.27 | 11.90 | 12.70 | - |

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 423.5 | 495.2 | 249.4 | 251.1 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 634.7 | 770.8 | 381.5 | 412.7 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 298.8 | 345.2 | 164.2 | 176.0 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 811.2 | 883.8 | 566.6 | 624.2 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1192.4 | 1384.2 | 884.0 | 1027.6 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 558.3 | 606.6 | 365.2 | 437.5 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 38.97 / 29.65, ss 30.84 / 23.35, ff 51.54 / 38.93; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_tfrq_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_tfrq_1/clk_q_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 415.1 | - | 250.5 | - | - |
| 174.0 | 39.00 | ss | - | 627.4 | - | 411.2 | - | - |
| 174.0 | 39.00 | ff | - | 295.1 | - | 175.6 | - | - |
| 640.8 | 108.00 | tt | - | 833.9 | - | 622.1 | - | - |
| 640.8 | 108.00 | ss | - | 1285.3 | - | 1023.5 | - | - |
| 640.8 | 108.00 | ff | - | 578.3 | - | 436.5 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 50.63, ss - / 40.14, ff - / 68.00; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_tfrq_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_tfrq_1/rn_q_energy.png)

## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)
| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |
|---|---|---|---|---|---|---|---|---|---|---|
| RN | CLK | recovery_rising | -39.1 | - | -62.5 | - | -15.6 | - | - | - |
| RN | CLK | removal_rising | 43.0 | - | 70.3 | - | 19.5 | - | - | - |

Minimum pulse widths (ps, tt / ss / ff):
- CLK high: 225.2 / 346.6 / 173.2
- CLK low: 277.3 / 320.6 / 239.7
- RN low: 280.2 / 323.5 / 239.7

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 751.0 | 567.0 |
| ss | 2451.6 | 2633.7 |
| ff | 2311.4 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_tfrq_1 | CLK 250 MHz, !RN 0.5 ns | 288.7 | 20.612 | 13.58 | 65.18 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
