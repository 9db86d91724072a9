# vref: Vref generator (SAPIX link block)

VT - VREF = 0.5 VBE from an npn13G2 VBE multiplier (R/2 = 2 rppd units, R = 4 units, Rs = 1
unit, 0.5 x 20 um each) with an sg13_hv_pmos shunt Mp1 from VT to the emitter node (gate at
VSS; its current rises with VT and falls with temperature). No VDD pin: the block runs from VT.
Macro 18.220 x 34.630 um (LEF `lib/lef/vref.lef`); pins VT, VREF, VSS.

All figures below were measured by `cells/link/vref/bench.tcl` on the netlist extracted by
klayout-pex (2.5D, 21 coupling capacitors) from the layout that `make` builds; tt = mos_tt,
hbt_typ, res_typ; ss (slow) = mos_ss, hbt_wcs, res_wcs.

## DC test (run by make test)
VT - VREF within 380 +- 60 mV (VS/2 with the link swing VS = 0.76 V of docs/link-budget.md),
(VT - VREF)/VBE = 0.5 within 3 %, I(VT) <= 250 uA, Q1 VCE <= BVceo 1.4 V and not saturated,
for VT 2.0..3.0 V, -40/25/125 C, tt and ss. Result of this build: **passed**.

## VT - VREF (mV) against VT

| VT (V) | tt -40 C | tt 25 C | tt 125 C | ss -40 C | ss 25 C | ss 125 C |
|---|---|---|---|---|---|---|
| 2.0 | 399.96 | 376.16 | 331.45 | 403.23 | 379.60 | 336.42 |
| 2.1 | 402.08 | 377.99 | 333.46 | 405.21 | 381.45 | 338.57 |
| 2.2 | 403.75 | 379.57 | 335.31 | 406.78 | 383.05 | 340.56 |
| 2.3 | 405.13 | 380.98 | 337.03 | 408.08 | 384.48 | 342.42 |
| 2.4 | 406.31 | 382.26 | 338.65 | 409.20 | 385.79 | 344.18 |
| 2.5 | 407.35 | 383.44 | 340.20 | 410.20 | 387.01 | 345.87 |
| 2.6 | 408.32 | 384.56 | 341.68 | 411.14 | 388.17 | 347.51 |
| 2.7 | 409.25 | 385.63 | 343.10 | 412.05 | 389.29 | 349.10 |
| 2.8 | 410.16 | 386.67 | 344.48 | 412.96 | 390.39 | 350.66 |
| 2.9 | 411.06 | 387.68 | 345.82 | 413.88 | 391.48 | 352.18 |
| 3.0 | 411.96 | 388.67 | 347.12 | 414.83 | 392.56 | 353.68 |

## VREF drift over -40..125 C (mV, max - min in 5 C steps)
| VT (V) | tt | ss |
|---|---|---|
| 2.0 | 68.5 | 66.8 |
| 2.5 | 67.2 | 64.3 |
| 3.0 | 64.8 | 61.1 |

## Supply and device stress
| | tt | ss |
|---|---|---|
| I(VT) min (uA) | 78.4 | 70.5 |
| I(VT) max (uA) | 187.5 | 169.4 |
| Q1 VCE max (V) | 1.235 | 1.243 |

## Beside the paper (Elrabaa et al., 0.8 um BiCMOS, 3.3 V; context only)
The paper measured a Vref drift of about 51 mV over its temperature range for all VT, and
VT - Vref within 20 mV of its target for most VT (50 mV worst, VT 2..2.5 V); its Vref
generator took 2 mW at 3.3 V. Ours: the drift table above (-40..125 C) and the VT - VREF
spread over VT 2.0..3.0 V in the first table, at about 0.2..0.5 mW (I(VT) x VT).

