# sapix_hlatr_1

SAPIX row cell, 5.04 um template. Function: Q = IQ. State IQ, IQN (latch): clear = !RN, preset = HIT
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
| HIT | input | 3.75 | 3.56 | 3.94 | - |
| RN | input | 6.50 | 6.27 | 6.74 | - |

## HIT -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 294.8 | - | 238.4 | - | - | - |
| 174.0 | 39.00 | ss | 435.4 | - | 370.5 | - | - | - |
| 174.0 | 39.00 | ff | 200.4 | - | 152.1 | - | - | - |
| 640.8 | 108.00 | tt | 607.7 | - | 521.5 | - | - | - |
| 640.8 | 108.00 | ss | 921.4 | - | 822.4 | - | - | - |
| 640.8 | 108.00 | ff | 402.5 | - | 331.3 | - | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 19.71 / -, ss 15.43 / -, ff 28.40 / -; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![hit_q_delay](../../build/datasheets/sapix_hlatr_1/hit_q_delay.png)
![hit_q_energy](../../build/datasheets/sapix_hlatr_1/hit_q_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 319.6 | - | 249.1 | - | - |
| 174.0 | 39.00 | ss | - | 489.6 | - | 408.5 | - | - |
| 174.0 | 39.00 | ff | - | 224.6 | - | 175.6 | - | - |
| 640.8 | 108.00 | tt | - | 677.1 | - | 624.4 | - | - |
| 640.8 | 108.00 | ss | - | 1068.7 | - | 1024.9 | - | - |
| 640.8 | 108.00 | ff | - | 468.1 | - | 438.4 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 13.70, ss - / 10.43, ff - / 19.62; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_hlatr_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_hlatr_1/rn_q_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 219.7 | 397.2 |
| ss | 1042.5 | 1837.2 |
| ff | 497.6 | 852.0 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_hlatr_1 | HIT, !RN 1 ns pulses alternating, 250 MHz | 314.9 | 21.802 | 10.68 | 51.30 |

Kit area for the same function: 27.22 um2 (sg13g2_dlhrq_1, 3.78 um template without guard rings).
