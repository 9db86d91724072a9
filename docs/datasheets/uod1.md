# uod1: UOD1 switched-tail output driver (SAPIX link block)

A single-ended current-mode driver whose tail is switched off while the output is high, so it
draws tail current only half of the time (the paper's UOD1 idea). Re-designed for VDD = 2.5 V
and BVceo = 1.4 V (cells/link/NOTES-issue3.md): the output npn13G2 Q3 (Nx = 10) is a common-base
stage with its base at VB = VT - Ik Rk (Rk rppd, Ik from Mk) instead of the paper's VBE
multiplier (z VBE does not fit under VDD = 2.5 V); the tail is an sg13_hv_nmos switch MNs (40 x
8 um fingers, gate IP at CMOS level) in series with a constant-gate tail MNt (150 x 8 um,
mirrored 30:1 from Mr, Iref through the rppd Rref from VDD); Ridle (rppd 0.5 x 20 um) keeps an
idle current in Q3 when the tail is off so that its emitter stays near VB - VBE and its VCE
stays below BVceo. IP high: tail on, OUT low. Macro 145.370 x 50.710 um (LEF `lib/lef/uod1.lef`); pins IP,
VT, VDD, OUT, VSS. Load (stated): OUT 25.0 ohm to VT (50 ohm line terminated at both ends) and a
300.0 fF pad capacitance to VSS.

All figures were measured by `cells/link/uod1/bench.tcl` (`tcl/drvbench.tcl`) on the netlist
extracted by klayout-pex (2.5D, 31 coupling capacitors; the fingers of each MOS merged into
one device with m = fingers); tt = mos_tt, hbt_typ, res_typ; ss = mos_ss, hbt_wcs, res_wcs.
Single-ended eye: the threshold is the mean of OUT over the analysed bits.

## Test (run by make test)
OUT moves with IP as the Verilog model `cells/link/uod1/uod1.v` says (OUT = not IP), by at
least 0.1 V (smallest margin measured: tt 0.612 V, ss 0.536 V);
swing of OUT within 0.50..0.90 V at every DC point (VT 2.0/2.5/3.0 V, -40/25/125 C, tt and ss;
VS = 0.76 V of docs/link-budget.md is the nominal aim) and an open PRBS7 eye. Result of this
build: **passed**.

## Swing and supply (DC, both input states; swing = single-ended OUTN, OUTP in brackets)
Power: *supply* = VDD I(VDD) + VT I(VT); *on-chip* = supply minus the power the two
terminations take; mean of the two input states.

| corner | T (C) | VT (V) | VOH (V) | VOL (V) | swing (V) | I(VDD) (mA) | I(VT) (mA) | on-chip (mW) | supply (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.0 | 1.998 | 1.337 | 0.662 (-) | 1.01 | 14.40 | 22.5 | 31.3 |
| tt | -40 | 2.5 | 2.497 | 1.777 | 0.720 (-) | 1.01 | 15.68 | 31.2 | 41.7 |
| tt | -40 | 3.0 | 2.996 | 2.256 | 0.740 (-) | 1.01 | 16.18 | 40.0 | 51.0 |
| tt | 25 | 2.0 | 1.998 | 1.352 | 0.646 (-) | 0.99 | 14.08 | 22.2 | 30.6 |
| tt | 25 | 2.5 | 2.497 | 1.790 | 0.707 (-) | 0.99 | 15.41 | 30.9 | 41.0 |
| tt | 25 | 3.0 | 2.996 | 2.271 | 0.725 (-) | 0.99 | 15.86 | 39.4 | 50.1 |
| tt | 125 | 2.0 | 1.998 | 1.385 | 0.612 (-) | 0.97 | 13.40 | 21.7 | 29.2 |
| tt | 125 | 2.5 | 2.497 | 1.817 | 0.680 (-) | 0.97 | 14.85 | 30.2 | 39.5 |
| tt | 125 | 3.0 | 2.996 | 2.299 | 0.696 (-) | 0.97 | 15.27 | 38.4 | 48.2 |
| ss | -40 | 2.0 | 1.998 | 1.420 | 0.579 (-) | 0.88 | 12.60 | 20.7 | 27.4 |
| ss | -40 | 2.5 | 2.497 | 1.870 | 0.627 (-) | 0.88 | 13.67 | 28.5 | 36.4 |
| ss | -40 | 3.0 | 2.996 | 2.355 | 0.642 (-) | 0.88 | 14.06 | 36.1 | 44.4 |
| ss | 25 | 2.0 | 1.998 | 1.433 | 0.565 (-) | 0.87 | 12.35 | 20.4 | 26.9 |
| ss | 25 | 2.5 | 2.497 | 1.881 | 0.616 (-) | 0.87 | 13.46 | 28.2 | 35.8 |
| ss | 25 | 3.0 | 2.996 | 2.366 | 0.630 (-) | 0.87 | 13.83 | 35.6 | 43.7 |
| ss | 125 | 2.0 | 1.998 | 1.462 | 0.536 (-) | 0.85 | 11.77 | 19.9 | 25.7 |
| ss | 125 | 2.5 | 2.497 | 1.904 | 0.593 (-) | 0.85 | 13.01 | 27.6 | 34.7 |
| ss | 125 | 3.0 | 2.996 | 2.389 | 0.607 (-) | 0.85 | 13.37 | 34.8 | 42.2 |

## Fmax (25 C; square-wave input, edges 25 ps or a quarter period; output peak-to-peak)
Fmax = the frequency where the output peak-to-peak falls to 70 % of the low-frequency swing
(settled levels at 0.5 GHz); linear interpolation between the measured frequencies.
The low-frequency peak-to-peak includes the switching kick (see *amplitude* below).

| corner | VT (V) | LF swing (V) | LF peak-to-peak (V) | Fmax (GHz) |
|---|---|---|---|---|
| tt | 2.0 | 0.683 | 1.076 | >25 |
| tt | 2.5 | 0.804 | 1.071 | >25 |
| tt | 3.0 | 0.839 | 1.168 | >25 |
| ss | 2.0 | 0.603 | 0.971 | >25 |
| ss | 2.5 | 0.709 | 0.958 | >25 |
| ss | 3.0 | 0.737 | 1.019 | >25 |

Output peak-to-peak (V) against frequency (GHz):

| corner | VT (V) | 0.50 | 4.00 | 8.00 | 12.00 | 16.00 | 20.00 | 25.00 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.0 | 1.076 | 1.107 | 1.003 | 0.893 | 0.857 | 0.816 | 0.767 |
| tt | 2.5 | 1.071 | 1.246 | 1.232 | 1.103 | 1.046 | 1.002 | 0.936 |
| tt | 3.0 | 1.168 | 1.272 | 1.346 | 1.239 | 1.168 | 1.113 | 1.037 |
| ss | 2.0 | 0.971 | 1.002 | 0.884 | 0.785 | 0.754 | 0.724 | 0.681 |
| ss | 2.5 | 0.958 | 1.139 | 1.085 | 0.969 | 0.919 | 0.883 | 0.826 |
| ss | 3.0 | 1.019 | 1.155 | 1.190 | 1.086 | 1.027 | 0.975 | 0.905 |

## Delay (25 C, VT = 2.5 V, 0.5 GHz input): IP at VDD/2 to OUTN mid-swing
| corner | tpHL (ps) | tpLH (ps) |
|---|---|---|
| tt | 38.5 | 17.6 |
| ss | 40.8 | 18.1 |

## PRBS7 eye (25 C, VT = 2.5 V, 5.0 Gb/s, input edges 25 ps; OUTP - OUTN)
Measured by the tclsh parser in `tcl/drvbench.tcl` (drv::eye) on the waveform sampled every
2 ps, first 8 bits skipped: width = UI minus the peak-to-peak spread of the zero crossings;
height = lowest 1 minus highest 0 within +-5 % UI of the eye centre.

| corner | eye height (V, differential) | eye width (ps) | width / UI |
|---|---|---|---|
| tt | 0.754 | 181.3 | 0.906 |
| ss | 0.663 | 180.3 | 0.902 |

## Supply-current step while switching (the PRBS7 run)
Peak-to-peak of each supply current and its largest change over a 10 ps window.

| corner | rail | mean (mA) | peak-to-peak (mA) | max dI/dt (mA/ns) |
|---|---|---|---|---|
| tt | VDD | 0.99 | 0.20 | 6.27 |
| tt | VT | 19.47 | 50.99 | 2102.60 |
| ss | VDD | 0.87 | 0.18 | 5.68 |
| ss | VT | 17.10 | 46.33 | 1824.68 |

## npn13G2 transient peaks in the PRBS7 run (the DC limits are checked by flow/budget.tcl)
| corner | device | VCE max (V) | VBC max (V) |
|---|---|---|---|
| tt | X1/C=OUT | 1.767 | 0.518 |
| ss | X1/C=OUT | 1.774 | 0.375 |

## UOD1 beside the plain CML driver (same load, same bench; docs/datasheets/cml.md)
Reported as measured, without a pass mark. Aim of the issue: UOD1 on-chip power at most half
of the CML driver's at equal swing. CML swing is single-ended per output (it drives two lines).

| corner | T (C) | VT (V) | UOD1 swing (V) | CML swing (V) | UOD1 on-chip (mW) | CML on-chip (mW) | ratio | UOD1 supply (mW) | CML supply (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 2.0 | 0.646 | 0.646 | 22.2 | 39.9 | 0.56 | 30.6 | 56.7 |
| tt | 25 | 2.5 | 0.707 | 0.707 | 30.9 | 56.6 | 0.55 | 41.0 | 76.7 |
| tt | 25 | 3.0 | 0.725 | 0.725 | 39.4 | 72.9 | 0.54 | 50.1 | 94.1 |
| ss | 25 | 2.0 | 0.565 | 0.566 | 20.4 | 36.9 | 0.55 | 26.9 | 49.7 |
| ss | 25 | 2.5 | 0.616 | 0.616 | 28.2 | 51.7 | 0.55 | 35.8 | 67.0 |
| ss | 25 | 3.0 | 0.630 | 0.630 | 35.6 | 66.0 | 0.54 | 43.7 | 82.1 |

Supply current while switching (PRBS7, 25 C, VT = 2.5 V): peak-to-peak and max dI/dt (10 ps
window) of I(VT) and I(VDD):

| corner | rail | UOD1 p-p (mA) | CML p-p (mA) | UOD1 dI/dt (mA/ns) | CML dI/dt (mA/ns) |
|---|---|---|---|---|---|
| tt | VT | 50.99 | 25.45 | 2102.60 | 1543.73 |
| tt | VDD | 0.20 | 0.05 | 6.27 | 3.20 |
| ss | VT | 46.33 | 24.72 | 1824.68 | 1350.84 |
| ss | VDD | 0.18 | 0.04 | 5.68 | 2.84 |

## Beside the paper (Elrabaa et al., 0.8 um BiCMOS, 5 V; context only)
The paper's UOD1 took 75 mW against 125 mW for its CML driver at 5 V, and its swing was still
0.8 V at 1 GHz. Ours: the tables above (VDD 2.5 V, VT 2.0..3.0 V).

## Logic function
From `cells/link/uod1/uod1.v`, the logic model the bench checks the extracted netlist
against, run in Icarus over every input state.

| IP | OUT |
|---|---|
| 0 | 1 |
| 1 | 0 |

## Layout and schematic
Rendered by `make` into `build/datasheets/uod1/` (build folder, not committed: run `make` to see them).

![layout of uod1](../../build/datasheets/uod1/layout.png)

![schematic of uod1](../../build/datasheets/uod1/schematic.svg)

Eye and Fmax plots of the bench: `make plots` renders them into `build/link/uod1/plots/`.
