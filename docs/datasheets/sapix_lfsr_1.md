# sapix_lfsr_1

SAPIX row cell, 5.04 um template. Function: Q = IQ. State IQ, IQN (ff): next_state = (A^B), clocked_on = CLK, clear = !RN
Area 120.96 um2 (24.00 x 5.04 um, 50 sites). Views in `cells/row/sapix_lfsr_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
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
| A | input | 9.23 | 8.89 | 9.61 | - |
| B | input | 7.63 | 7.31 | 8.00 | - |
| CLK | input | 8.16 | 7.83 | 8.53 | 2.80 |
| RN | input | 13.00 | 12.59 | 13.47 | - |

## CLK -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 422.9 | 464.4 | 244.9 | 251.2 | 355.5 | 321.6 |
| 174.0 | 39.00 | ss | 634.3 | 725.1 | 378.0 | 413.1 | 530.9 | 489.9 |
| 174.0 | 39.00 | ff | 298.4 | 323.2 | 160.0 | 176.1 | 242.0 | 224.7 |
| 640.8 | 108.00 | tt | 811.2 | 846.2 | 535.5 | 624.4 | 640.4 | 562.2 |
| 640.8 | 108.00 | ss | 1192.3 | 1333.8 | 839.3 | 1028.3 | 961.9 | 872.0 |
| 640.8 | 108.00 | ff | 558.6 | 578.2 | 345.1 | 437.3 | 429.3 | 387.3 |

Internal energy at the second point (fJ per transition; rise / fall): tt 26.94 / 28.34, ss 21.24 / 22.41, ff 35.71 / 37.14; kit tt 108.46 / 109.75.

Against load, tt, rendered by make into the build folder: ours at input slew 174.0 ps (lines with marks), the kit cell at 174.0 ps (plain lines):

![clk_q_delay](../../build/datasheets/sapix_lfsr_1/clk_q_delay.png)
![clk_q_energy](../../build/datasheets/sapix_lfsr_1/clk_q_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 401.0 | - | 250.4 | - | - |
| 174.0 | 39.00 | ss | - | 604.7 | - | 411.4 | - | - |
| 174.0 | 39.00 | ff | - | 285.9 | - | 175.7 | - | - |
| 640.8 | 108.00 | tt | - | 812.4 | - | 622.5 | - | - |
| 640.8 | 108.00 | ss | - | 1254.9 | - | 1024.4 | - | - |
| 640.8 | 108.00 | ff | - | 562.5 | - | 437.6 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 52.35, ss - / 40.97, ff - / 72.58; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_lfsr_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_lfsr_1/rn_q_energy.png)

## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)
| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |
|---|---|---|---|---|---|---|---|---|---|---|
| A | CLK | setup_rising | 121.1 | 203.1 | 179.7 | 277.3 | 89.8 | 148.4 | - | - |
| A | CLK | hold_rising | -117.2 | -199.2 | -175.8 | -273.4 | -85.9 | -144.5 | - | - |
| B | CLK | setup_rising | 125.0 | 203.1 | 183.6 | 281.2 | 93.8 | 140.6 | - | - |
| B | CLK | hold_rising | -121.1 | -199.2 | -179.7 | -277.3 | -89.8 | -136.7 | - | - |
| RN | CLK | recovery_rising | -39.1 | - | -62.5 | - | -15.6 | - | - | - |
| RN | CLK | removal_rising | 43.0 | - | 66.4 | - | 19.5 | - | - | - |

Minimum pulse widths (ps, tt / ss / ff):
- CLK high: 222.3 / 338.0 / 173.2
- CLK low: 280.2 / 323.5 / 239.7
- RN low: 285.9 / 338.0 / 242.6

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 908.0 | 567.0 |
| ss | 3763.1 | 2633.7 |
| ff | 1759.3 | 1160.7 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_lfsr_1 | CLK 250 MHz, A toggling, B=0, !RN 0.5 ns | 469.4 | 44.522 | 12.59 | 60.43 |

Kit area for the same function: 52.62 um2 (sg13g2_dfrbp_1, 3.78 um template without guard rings).
