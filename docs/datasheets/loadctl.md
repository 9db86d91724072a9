# loadctl: load-control pair (SAPIX link block)

An sg13_hv_nmos source-coupled pair (gates VT and VDD) on an rppd tail (2 units, 0.5 x 20 um)
with cross-coupled sg13_hv_pmos loads, one from VDD (Mpa) and one from VT (Mpb): V1 is high
(near VDD) when VT < VDD, V2 is high (near VT) when VT > VDD. Macro 17.250 x 24.560 um
(LEF `lib/lef/loadctl.lef`); pins VDD, VT, V1, V2, VSS. VDD = 2.5 V.

All figures were measured by `cells/link/loadctl/bench.tcl` on the klayout-pex extracted
netlist (21 coupling capacitors); tt = mos_tt, res_typ; ss = mos_ss, res_wcs.

## DC test (run by make test)
For VT <= VDD - 0.2 V: VDD - V1 <= 0.4 V, V2 <= VDD - 1.0 V, I(VT) <= 1 uA; for VT >= VDD + 0.2 V:
VT - V2 <= 0.4 V, V1 <= VT - 1.0 V, I(VDD) <= 1 uA; supply current <= 100 uA; tt and ss,
-40/25/125 C, VT swept up and down. Result of this build: **passed**.

## V1, V2 and supply currents against VT (swept up)
| VT (V) | tt 25 C V1 | V2 | I(VDD) uA | I(VT) uA | ss 125 C V1 | V2 | ss -40 C V1 | V2 |
|---|---|---|---|---|---|---|---|---|
| 2.00 | 2.389 | 0.889 | 43.20 | 0.00 | 2.382 | 0.819 | 2.398 | 0.866 |
| 2.10 | 2.369 | 0.961 | 46.67 | 0.00 | 2.364 | 0.887 | 2.379 | 0.939 |
| 2.20 | 2.344 | 1.032 | 50.15 | 0.00 | 2.341 | 0.956 | 2.353 | 1.012 |
| 2.30 | 2.305 | 1.104 | 53.63 | 0.00 | 2.310 | 1.024 | 2.308 | 1.085 |
| 2.40 | 2.240 | 1.175 | 57.08 | 0.00 | 2.266 | 1.093 | 2.219 | 1.157 |
| 2.50 | 2.067 | 1.242 | 60.33 | 0.01 | 2.191 | 1.161 | 1.705 | 1.224 |
| 2.60 | 1.251 | 2.332 | 0.00 | 60.75 | 1.979 | 1.239 | 1.235 | 2.313 |
| 2.70 | 1.255 | 2.488 | 0.00 | 60.97 | 1.169 | 2.492 | 1.240 | 2.493 |
| 2.80 | 1.259 | 2.620 | -0.00 | 61.15 | 1.173 | 2.614 | 1.243 | 2.630 |
| 2.90 | 1.262 | 2.740 | 0.00 | 61.30 | 1.176 | 2.730 | 1.246 | 2.750 |
| 3.00 | 1.265 | 2.854 | 0.00 | 61.45 | 1.178 | 2.842 | 1.249 | 2.863 |

## Decision points (VT where the outputs cross), swept up / down
| corner | -40 C | 25 C | 125 C |
|---|---|---|---|
| tt | 2.55 / 2.45 | 2.55 / 2.45 | 2.60 / 2.40 |
| ss | 2.55 / 2.45 | 2.55 / 2.45 | 2.65 / 2.35 |

The pair is a latch: between the two decision points its state depends on history, which is
why the DC test leaves |VT - VDD| < 0.2 V out.

## Beside the paper (context only)
The paper's load controller took 3 mW at VT = 5 V and 1.5 mW at 2 V (3.3 V supply) and its
V1/V2 moved less than 10 mV over temperature. Ours: see the currents above (times 2.5 V).

## Layout and schematic
Rendered by `make` into `build/datasheets/loadctl/` (build folder, not committed: run `make` to see them).

![layout of loadctl](../../build/datasheets/loadctl/layout.png)

![schematic of loadctl](../../build/datasheets/loadctl/schematic.svg)
