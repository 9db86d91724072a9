# sapix_hlatr_1

SAPIX row cell, 5.04 um template. Function: Q = IQ. State IQ, IQN (latch): clear = !RN, enable = HIT, data_in = 1
Area 21.77 um2 (4.32 x 5.04 um, 9 sites). Views in `cells/row/sapix_hlatr_1/`
(schematic, xschem symbol, layout source, .char), `lib/lef/sapix_row.lef`, `lib/liberty/sapix_{tt,ss,ff}.lib`, `lib/verilog/sapix.v`.
Metal2 inside the cell (pin and obstruction shapes of `lib/lef/sapix_row.lef`, closed to a router): 0.38 um2, 1.8 % of the cell.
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
| HIT | input | 2.00 | 1.91 | 2.09 | - |
| RN | input | 2.08 | 2.00 | 2.18 | - |

## HIT -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | 356.7 | - | 243.5 | - | - | - |
| 174.0 | 39.00 | ss | 525.9 | - | 376.9 | - | - | - |
| 174.0 | 39.00 | ff | 250.2 | - | 157.5 | - | - | - |
| 640.8 | 108.00 | tt | 747.5 | - | 626.9 | - | - | - |
| 640.8 | 108.00 | ss | 1119.0 | - | 968.1 | - | - | - |
| 640.8 | 108.00 | ff | 501.0 | - | 403.6 | - | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt 9.08 / -, ss 7.15 / -, ff 12.32 / -; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![hit_q_delay](../../build/datasheets/sapix_hlatr_1/hit_q_delay.png)
![hit_q_energy](../../build/datasheets/sapix_hlatr_1/hit_q_energy.png)

## RN -> Q (ps; slew 20-80 %, delay 50 %)
| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |
|---|---|---|---|---|---|---|---|---|
| 174.0 | 39.00 | tt | - | 286.4 | - | 156.4 | - | - |
| 174.0 | 39.00 | ss | - | 420.4 | - | 257.9 | - | - |
| 174.0 | 39.00 | ff | - | 205.0 | - | 107.5 | - | - |
| 640.8 | 108.00 | tt | - | 586.1 | - | 397.4 | - | - |
| 640.8 | 108.00 | ss | - | 891.6 | - | 657.1 | - | - |
| 640.8 | 108.00 | ff | - | 403.9 | - | 272.4 | - | - |

Internal energy at the second point (fJ per transition; rise / fall): tt - / 9.51, ss - / 7.39, ff - / 13.16; kit tt - / -.

Against load, tt, rendered by make into the build folder: ours at input slew 640.8 ps (lines with marks), no such arc in the kit cell:

![rn_q_delay](../../build/datasheets/sapix_hlatr_1/rn_q_delay.png)
![rn_q_energy](../../build/datasheets/sapix_hlatr_1/rn_q_energy.png)

## Leakage (pW, mean over input states)
| corner | ours | kit |
|---|---|---|
| tt | 101.2 | 397.2 |
| ss | 487.4 | 1837.2 |
| ff | 178.1 | 852.0 |

## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)
| cell | stimulus | I(VDD) p-p (uA) | peak dI/dt (mA/ns) | mean I(VDD) (uA) | energy per cycle (fJ) |
|---|---|---|---|---|---|
| sapix_hlatr_1 | HIT, !RN 1 ns pulses alternating, 250 MHz | 142.7 | 6.397 | 6.82 | 32.73 |

Kit area for the same function: 27.22 um2 (sg13g2_dlhrq_1, 3.78 um template without guard rings).
