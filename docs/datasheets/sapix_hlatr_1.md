# sapix_hlatr_1

SAPIX row cell, 5.04 um template. Function: Q = IQ. State IQ, IQN (latch): clear = !RN, enable = HIT, data_in = 1
Area 33.87 um2 (6.72 x 5.04 um, 14 sites). Views in `cells/row/sapix_hlatr_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: sg13g2_dlhrq_1 from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.

## Function
State table of the register IQ (latch; - = either, r = rising edge; a clear wins over a preset):

| RN | HIT | IQ | next IQ |
|---|---|---|---|
| 0 | - | - | 0 |
| 1 | 1 | - | 1 |
| 1 | 0 | q | q (held) |

Outputs: Q = IQ.

## Layout and schematic
Rendered by `make` into `build/datasheets/sapix_hlatr_1/` (build folder, not committed: run `make` to see them).

![layout of sapix_hlatr_1](../../build/datasheets/sapix_hlatr_1/layout.png)

![schematic of sapix_hlatr_1](../../build/datasheets/sapix_hlatr_1/schematic.svg)

## Pins
| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |
|---|---|---|---|---|---|
| Q | output | - | - | - | - |
| HIT | input | 3.73 | 3.56 | 3.94 | - |
| RN | input | 6.50 | 6.32 | 6.74 | - |

## HIT -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 295.2 | - | 238.6 | - | - | - |
| 174.0 | 39.00 | ss | 435.9 | - | 370.7 | - | - | - |
| 174.0 | 39.00 | ff | 200.7 | - | 152.3 | - | - | - |
| 640.8 | 108.00 | tt | 608.3 | - | 521.8 | - | - | - |
| 640.8 | 108.00 | ss | 922.3 | - | 822.9 | - | - | - |
| 640.8 | 108.00 | ff | 402.9 | - | 331.4 | - | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 19.74 / -, ss 15.47 / -, ff 28.45 / -; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![hit_q_delay](../../build/datasheets/sapix_hlatr_1/hit_q_delay.png)
![hit_q_energy](../../build/datasheets/sapix_hlatr_1/hit_q_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 320.0 | - | 249.3 | - | - |
| 174.0 | 39.00 | ss | - | 490.2 | - | 408.8 | - | - |
| 174.0 | 39.00 | ff | - | 224.9 | - | 175.7 | - | - |
| 640.8 | 108.00 | tt | - | 677.7 | - | 624.6 | - | - |
| 640.8 | 108.00 | ss | - | 1069.6 | - | 1025.1 | - | - |
| 640.8 | 108.00 | ff | - | 468.5 | - | 438.5 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 13.75, ss - / 10.47, ff - / 19.67; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_hlatr_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_hlatr_1/rn_q_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 209.5 | 397.2 |
| ss | 1011.4 | 1837.2 |
| ff | 418.7 | 852.0 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_hlatr_1 | HIT, !RN 1 ns pulses alternating, 250 MHz | 315.7 | 21.452 | 10.71 | 51.44 |

Kit area for the same function: 27.22 um2 (sg13g2_dlhrq_1, 3.78 um template without guard rings).
