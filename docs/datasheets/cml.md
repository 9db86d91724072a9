# cml: plain CML driver (SAPIX link block)

The conventional current-mode driver for comparison with UOD1: an sg13_hv_nmos switch pair
MNA/MNB (40 x 8 um fingers each, L 0.45 um; gates IP/IPB at CMOS levels) steers a constant tail
MNt (150 x 8 um, mirrored 30:1 from Mr, Iref through the rppd Rref from VDD) into the emitters
of an npn13G2 common-base pair QA/QB (Nx = 10, bases at VB = VT - Ik Rk, Rk rppd, Ik from Mk);
the collectors are the outputs OUTN/OUTP. RiA/RiB (rppd 0.5 x 20 um) keep a small idle current
in the off npn so that its emitter stays near VB - VBE and its VCE below BVceo.
Macro 145.370 x 50.710 um (LEF `lib/lef/cml.lef`); pins IP, IPB, VT, VDD, OUTP, OUTN, VSS. VDD = 2.5 V.
Load (stated): each output 25.0 ohm to VT (50 ohm line terminated at both ends) and a
300.0 fF pad capacitance to VSS.

All figures were measured by `cells/link/cml/bench.tcl` (`tcl/drvbench.tcl`) on the netlist
extracted by klayout-pex (2.5D, 52 coupling capacitors; the fingers of each MOS merged into
one device with m = fingers); tt = mos_tt, hbt_typ, res_typ; ss = mos_ss, hbt_wcs, res_wcs.

## Test (run by make test)
OUTN and OUTP move with IP as the Verilog model `cells/link/cml/cml.v` says (OUTP = IP), by at
least 0.1 V (smallest margin measured: tt 0.612 V, ss 0.536 V);
single-ended swing of OUTN and OUTP within 0.50..0.90 V at every DC point (VT 2.0/2.5/3.0 V,
-40/25/125 C, tt and ss; the stated swing VS = 0.76 V of docs/link-budget.md is the nominal
aim, and the tail, mirrored from an rppd reference, moves with the resistor corner and, through
its headroom, with VT) and an open PRBS7 eye. Result of this build: **passed**.

## Swing and supply (DC, both input states; swing = single-ended OUTN, OUTP in brackets)
Power: *supply* = VDD I(VDD) + VT I(VT); *on-chip* = supply minus the power the two
terminations take; mean of the two input states.

| corner | T (C) | VT (V) | VOH (V) | VOL (V) | swing (V) | I(VDD) (mA) | I(VT) (mA) | on-chip (mW) | supply (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.0 | 1.998 | 1.337 | 0.662 (0.662) | 1.01 | 27.72 | 40.3 | 57.9 |
| tt | -40 | 2.5 | 2.497 | 1.777 | 0.720 (0.720) | 1.01 | 30.22 | 57.1 | 78.1 |
| tt | -40 | 3.0 | 2.996 | 2.256 | 0.740 (0.740) | 1.01 | 31.16 | 73.8 | 96.0 |
| tt | 25 | 2.0 | 1.998 | 1.352 | 0.646 (0.646) | 0.99 | 27.10 | 39.9 | 56.7 |
| tt | 25 | 2.5 | 2.497 | 1.790 | 0.707 (0.707) | 0.99 | 29.71 | 56.6 | 76.7 |
| tt | 25 | 3.0 | 2.996 | 2.271 | 0.725 (0.725) | 0.99 | 30.56 | 72.9 | 94.1 |
| tt | 125 | 2.0 | 1.998 | 1.385 | 0.612 (0.612) | 0.97 | 25.78 | 38.9 | 54.0 |
| tt | 125 | 2.5 | 2.497 | 1.817 | 0.680 (0.680) | 0.97 | 28.63 | 55.3 | 74.0 |
| tt | 125 | 3.0 | 2.996 | 2.299 | 0.696 (0.696) | 0.97 | 29.43 | 71.1 | 90.7 |
| ss | -40 | 2.0 | 1.998 | 1.420 | 0.579 (0.579) | 0.88 | 24.26 | 37.3 | 50.7 |
| ss | -40 | 2.5 | 2.497 | 1.870 | 0.627 (0.627) | 0.88 | 26.34 | 52.2 | 68.1 |
| ss | -40 | 3.0 | 2.996 | 2.355 | 0.642 (0.642) | 0.88 | 27.07 | 66.8 | 83.4 |
| ss | 25 | 2.0 | 1.998 | 1.433 | 0.566 (0.566) | 0.87 | 23.77 | 36.9 | 49.7 |
| ss | 25 | 2.5 | 2.497 | 1.881 | 0.616 (0.616) | 0.87 | 25.94 | 51.7 | 67.0 |
| ss | 25 | 3.0 | 2.996 | 2.366 | 0.630 (0.630) | 0.87 | 26.62 | 66.0 | 82.1 |
| ss | 125 | 2.0 | 1.998 | 1.462 | 0.536 (0.536) | 0.85 | 22.64 | 35.8 | 47.4 |
| ss | 125 | 2.5 | 2.497 | 1.904 | 0.594 (0.594) | 0.85 | 25.08 | 50.6 | 64.8 |
| ss | 125 | 3.0 | 2.996 | 2.389 | 0.607 (0.607) | 0.85 | 25.75 | 64.4 | 79.4 |

## Fmax (25 C; square-wave input, edges 25 ps or a quarter period; output peak-to-peak)
Fmax = the frequency where the output peak-to-peak falls to 70 % of the low-frequency swing
(settled levels at 0.5 GHz); linear interpolation between the measured frequencies.
The low-frequency peak-to-peak includes the switching kick (see *amplitude* below).

| corner | VT (V) | LF swing (V) | LF peak-to-peak (V) | Fmax (GHz) |
|---|---|---|---|---|
| tt | 2.0 | 0.645 | 0.795 | >25 |
| tt | 2.5 | 0.709 | 0.795 | >25 |
| tt | 3.0 | 0.727 | 0.783 | >25 |
| ss | 2.0 | 0.566 | 0.697 | >25 |
| ss | 2.5 | 0.618 | 0.695 | >25 |
| ss | 3.0 | 0.632 | 0.684 | >25 |

Output peak-to-peak (V) against frequency (GHz):

| corner | VT (V) | 0.50 | 4.00 | 8.00 | 12.00 | 16.00 | 20.00 | 25.00 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.0 | 0.795 | 0.795 | 0.773 | 0.758 | 0.742 | 0.714 | 0.666 |
| tt | 2.5 | 0.795 | 0.815 | 0.818 | 0.806 | 0.773 | 0.729 | 0.667 |
| tt | 3.0 | 0.783 | 0.805 | 0.837 | 0.834 | 0.785 | 0.725 | 0.649 |
| ss | 2.0 | 0.697 | 0.699 | 0.680 | 0.667 | 0.655 | 0.629 | 0.584 |
| ss | 2.5 | 0.695 | 0.714 | 0.721 | 0.710 | 0.677 | 0.633 | 0.573 |
| ss | 3.0 | 0.684 | 0.704 | 0.736 | 0.730 | 0.683 | 0.627 | 0.554 |

## Delay (25 C, VT = 2.5 V, 0.5 GHz input): IP at VDD/2 to OUTN mid-swing
| corner | tpHL (ps) | tpLH (ps) |
|---|---|---|
| tt | 17.4 | 10.8 |
| ss | 18.6 | 11.1 |

## PRBS7 eye (25 C, VT = 2.5 V, 5.0 Gb/s, input edges 25 ps; OUTP - OUTN)
Measured by the tclsh parser in `tcl/drvbench.tcl` (drv::eye) on the waveform sampled every
2 ps, first 8 bits skipped: width = UI minus the peak-to-peak spread of the zero crossings;
height = lowest 1 minus highest 0 within +-5 % UI of the eye centre.

| corner | eye height (V, differential) | eye width (ps) | width / UI |
|---|---|---|---|
| tt | 1.421 | 198.6 | 0.993 |
| ss | 1.241 | 198.7 | 0.993 |

## Supply-current step while switching (the PRBS7 run)
Peak-to-peak of each supply current and its largest change over a 10 ps window.

| corner | rail | mean (mA) | peak-to-peak (mA) | max dI/dt (mA/ns) |
|---|---|---|---|---|
| tt | VDD | 0.99 | 0.05 | 3.35 |
| tt | VT | 29.67 | 17.29 | 1298.34 |
| ss | VDD | 0.87 | 0.05 | 2.97 |
| ss | VT | 25.93 | 16.11 | 1146.66 |

## npn13G2 transient peaks in the PRBS7 run (the DC limits are checked by flow/budget.tcl)
| corner | device | VCE max (V) | VBC max (V) |
|---|---|---|---|
| tt | X1/C=OUTN | 1.432 | 0.247 |
| tt | X2/C=OUTP | 1.411 | 0.284 |
| ss | X1/C=OUTN | 1.419 | 0.158 |
| ss | X2/C=OUTP | 1.396 | 0.179 |

## Beside the paper (Elrabaa et al., 0.8 um BiCMOS, 5 V; context only)
The paper's plain CML driver took 125 mW at 5 V (its UOD1 75 mW) for a 0.8 V swing into the
same double termination. Ours: the on-chip and supply power columns above, at VDD 2.5 V and
VT 2.0..3.0 V.

## Logic function
From `cells/link/cml/cml.v`, the logic model the bench checks the extracted netlist
against, run in Icarus over every input state (for a differential input pair, the rows with both inputs equal are the model's convention, not a defined input).

| IP | IPB | OUTP | OUTN |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |

## Layout and schematic
Rendered by `make` into `build/datasheets/cml/` (build folder, not committed: run `make` to see them).

![layout of cml](../../build/datasheets/cml/layout.png)

![schematic of cml](../../build/datasheets/cml/schematic.svg)

Eye and Fmax plots of the bench: `make plots` renders them into `build/link/cml/plots/`.
