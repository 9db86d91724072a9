# vref: Vref generator (SAPIX link block)

VT - VREF = 0.5 VBE from an npn13G2 VBE multiplier Q1 (R/2 = 2 rppd units, R = 4 units,
0.5 x 20 um each) whose emitter node E is pulled to VSS through Rs (2 units in parallel) and a
diode-connected npn13G2 Qd, with an sg13_hv_pmos shunt Mp1 from VT to E (gate at VSS; its
current rises with VT and falls with temperature, and the diode's falling voltage raises the
sink current when hot: both feed Q1 more current as the temperature rises). No VDD pin: the
block runs from VT.
Macro 23.930 x 34.580 um (LEF `lib/lef/vref.lef`); pins VT, VREF, VSS.

All figures below were measured by `cells/link/vref/bench.tcl` on the netlist extracted by
klayout-pex (2.5D, 22 coupling capacitors) from the layout that `make` builds; tt = mos_tt,
hbt_typ, res_typ; ss (slow) = mos_ss, hbt_wcs, res_wcs.

## DC test (run by make test)
VT - VREF within 380 +- 60 mV (VS/2 with the link swing VS = 0.76 V of docs/link-budget.md),
the multiplier ratio R/(R/2) = 2 within 3 % (measured through the extracted resistors with
ammeters, free of Q1's base current), I(VT) <= 250 uA, Q1 VCE <= BVceo 1.4 V and not saturated,
for VT 2.0..3.0 V, -40/25/125 C, tt and ss. Result of this build: **passed**.

## Ablation: what each compensating device contributes (issue 13; reported, no pass mark)
The same extracted netlist with Mp1 removed, with the diode Qd shorted, and with both. Spread =
max - min of VT - VREF over VT 2.0..3.0 V at 25 C; drift = max - min of VREF over -40..125 C.
Aims (tests/aims.tsv): spread and drift within 20 mV (the paper's 51 mV drift to beat).

| netlist | corner | VT - VREF spread (mV) | drift VT 2.0 V (mV) | drift VT 2.5 V (mV) | drift VT 3.0 V (mV) |
|---|---|---|---|---|---|
| as built | tt | 55.5 | 21.9 | 61.4 | 62.7 |
| as built | ss | 60.3 | 22.5 | 56.9 | 56.6 |
| without Mp1 | tt | 42.3 | 36.6 | 66.4 | 63.9 |
| without Mp1 | ss | 47.2 | 32.5 | 61.6 | 57.2 |
| diode Qd shorted | tt | 17.4 | 69.0 | 64.3 | 59.6 |
| diode Qd shorted | ss | 21.0 | 63.9 | 57.3 | 50.5 |
| without both | tt | 18.7 | 69.1 | 64.1 | 59.2 |
| without both | ss | 22.9 | 63.7 | 56.6 | 49.5 |

## VT - VREF (mV) against VT

| VT (V) | tt -40 C | tt 25 C | tt 125 C | ss -40 C | ss 25 C | ss 125 C |
|---|---|---|---|---|---|---|
| 2.0 | 325.82 | 347.04 | 327.08 | 325.92 | 347.29 | 330.53 |
| 2.1 | 350.81 | 362.66 | 333.04 | 350.93 | 363.86 | 337.13 |
| 2.2 | 374.67 | 372.67 | 338.05 | 374.96 | 374.61 | 342.74 |
| 2.3 | 393.39 | 379.54 | 342.40 | 394.31 | 382.01 | 347.66 |
| 2.4 | 404.48 | 384.69 | 346.27 | 406.01 | 387.59 | 352.09 |
| 2.5 | 411.17 | 388.81 | 349.76 | 413.08 | 392.09 | 356.15 |
| 2.6 | 415.78 | 392.26 | 352.97 | 417.98 | 395.91 | 359.93 |
| 2.7 | 419.29 | 395.25 | 355.96 | 421.73 | 399.26 | 363.48 |
| 2.8 | 422.14 | 397.91 | 358.76 | 424.80 | 402.26 | 366.86 |
| 2.9 | 424.55 | 400.32 | 361.41 | 427.44 | 405.02 | 370.09 |
| 3.0 | 426.67 | 402.53 | 363.93 | 429.76 | 407.58 | 373.20 |

## VREF drift over -40..125 C (mV, max - min in 5 C steps)
| VT (V) | tt | ss |
|---|---|---|
| 2.0 | 21.9 | 22.5 |
| 2.5 | 61.4 | 56.9 |
| 3.0 | 62.7 | 56.6 |

## Supply and device stress
| | tt | ss |
|---|---|---|
| I(VT) min (uA) | 37.4 | 33.3 |
| I(VT) max (uA) | 229.0 | 204.3 |
| Q1 VCE max (V) | 1.278 | 1.285 |
| R/(R/2) min..max | 2.0000..2.0000 | 2.0000..2.0000 |

## Beside the paper (Elrabaa et al., 0.8 um BiCMOS, 3.3 V; context only)
The paper measured a Vref drift of about 51 mV over its temperature range for all VT, and
VT - Vref within 20 mV of its target for most VT (50 mV worst, VT 2..2.5 V); its Vref
generator took 2 mW at 3.3 V. Ours: the drift table above (-40..125 C) and the VT - VREF
spread over VT 2.0..3.0 V in the first table, at about 0.2..0.5 mW (I(VT) x VT).


## Layout and schematic
Rendered by `make` into `build/datasheets/vref/` (build folder, not committed: run `make` to see them).

![layout of vref](../../build/datasheets/vref/layout.png)

![schematic of vref](../../build/datasheets/vref/schematic.svg)
