# uod1: UOD1 output driver, the paper's UOD1 re-sized for SG13G2 (SAPIX link block)

A single-ended current-mode driver whose tail is switched off while the output is high, so it
draws tail current only while it pulls the line low (the paper's UOD1). As in the paper, the
tail is the output npn13G2 Q3 (Nx = 10) with its emitter resistor Rs (rppd 60 x 1.5 um) to VSS,
switched through its base VC: with IP high VC is clamped at z VBE by the VBE multiplier Q1
(npn13G2 Nx = 1) with Ra1 (collector-base) and Rb1 (base-emitter), z = 1 + Ra1/Rb1 = 1.35 as
drawn, so the tail current is (z VBE1 - VBE3)/Rs; with IP low VC is held at VSS and the tail
current is zero (the paper's eq. 7 bound on z is not needed: VC does not stop at z VBE - VS).
VC's DC feed is an sg13_hv_pmos Mpf from VDD (gate IPN, the inverted input, from the hv inverter
Mp1/Mn1); the edge comes from IP through the MOS capacitor Mcx (the paper's Cx); Mn2 is a weak
keeper that holds VC low. An sg13_hv_nmos cascode Mc (84 x 20 um fingers) between OUT and Q3's
collector X keeps Q3's VCE below BVceo at VT up to 3.0 V (docs/link-budget.md): its gate VG is
the replica diode Mrep (20 x 8 um) on VREP, a second multiplier (Q2, Ra2, Rb2, zr = 1.28 as
drawn, fed from VT through Rz), so X sits near VREP + VGS(Mrep) - VGS(Mc) with the tail off;
Rg feeds VG from VDD, Mcg decouples it and Mcn (from IP) cancels the kick that X's step couples
into it; Rkeep holds a keep-alive current in Mc. IP (CMOS levels, VDD) high: tail on, OUT low.
Macro 182.570 x 38.610 um (LEF `lib/lef/uod1.lef`); pins IP, VT, VDD, OUT, VSS. Load (stated): OUT 25.0 ohm
to VT (50 ohm line terminated at both ends) and a 300.0 fF pad capacitance to VSS.

All figures were measured by `cells/link/uod1/bench.tcl` (`tcl/drvbench.tcl`) on the netlist
extracted by klayout-pex (2.5D, 68 coupling capacitors; the fingers of each MOS merged into
one device with m = fingers); tt = mos_tt, hbt_typ, res_typ; ss = mos_ss, hbt_wcs, res_wcs.
Single-ended eye: the threshold is the mean of OUT over the analysed bits.

## Test (run by make test)
OUT moves with IP as the Verilog model `cells/link/uod1/uod1.v` says (OUT = not IP), by at
least 0.1 V (smallest margin measured: tt 0.668 V, ss 0.579 V);
swing of OUT within 0.50..0.90 V at every DC point (VT 2.0/2.5/3.0 V, -40/25/125 C, tt and ss;
VS = 0.76 V of docs/link-budget.md is the nominal aim) and an open PRBS7 eye. Result of this
build: **passed**.

## Swing and supply (DC, both input states; swing = single-ended OUTN, OUTP in brackets)
Power: *supply* = VDD I(VDD) + VT I(VT); *on-chip* = supply minus the power the two
terminations take; mean of the two input states.

| corner | T (C) | VT (V) | VOH (V) | VOL (V) | swing (V) | I(VDD) (mA) | I(VT) (mA) | on-chip (mW) | supply (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 2.0 | 1.985 | 1.132 | 0.853 (-) | 1.47 | 17.99 | 24.6 | 39.6 |
| tt | -40 | 2.5 | 2.485 | 1.627 | 0.858 (-) | 1.45 | 18.28 | 34.1 | 49.3 |
| tt | -40 | 3.0 | 2.985 | 2.125 | 0.860 (-) | 1.43 | 18.52 | 43.8 | 59.1 |
| tt | 25 | 2.0 | 1.986 | 1.202 | 0.784 (-) | 1.49 | 16.60 | 24.2 | 36.9 |
| tt | 25 | 2.5 | 2.485 | 1.699 | 0.787 (-) | 1.47 | 16.86 | 33.0 | 45.8 |
| tt | 25 | 3.0 | 2.985 | 2.197 | 0.788 (-) | 1.45 | 17.09 | 42.0 | 54.9 |
| tt | 125 | 2.0 | 1.986 | 1.319 | 0.668 (-) | 1.55 | 14.28 | 23.2 | 32.4 |
| tt | 125 | 2.5 | 2.486 | 1.817 | 0.669 (-) | 1.53 | 14.52 | 30.8 | 40.1 |
| tt | 125 | 3.0 | 2.986 | 2.315 | 0.671 (-) | 1.51 | 14.74 | 38.6 | 48.0 |
| ss | -40 | 2.0 | 1.987 | 1.238 | 0.749 (-) | 1.19 | 15.81 | 23.0 | 34.6 |
| ss | -40 | 2.5 | 2.486 | 1.736 | 0.751 (-) | 1.17 | 16.04 | 31.3 | 43.0 |
| ss | -40 | 3.0 | 2.986 | 2.234 | 0.752 (-) | 1.15 | 16.25 | 39.9 | 51.6 |
| ss | 25 | 2.0 | 1.987 | 1.303 | 0.684 (-) | 1.22 | 14.53 | 22.4 | 32.1 |
| ss | 25 | 2.5 | 2.487 | 1.801 | 0.686 (-) | 1.20 | 14.74 | 30.1 | 39.9 |
| ss | 25 | 3.0 | 2.987 | 2.299 | 0.687 (-) | 1.18 | 14.95 | 38.0 | 47.8 |
| ss | 125 | 2.0 | 1.988 | 1.409 | 0.579 (-) | 1.29 | 12.42 | 21.1 | 28.1 |
| ss | 125 | 2.5 | 2.487 | 1.908 | 0.580 (-) | 1.27 | 12.62 | 27.7 | 34.7 |
| ss | 125 | 3.0 | 2.987 | 2.407 | 0.580 (-) | 1.25 | 12.82 | 34.5 | 41.6 |

## Fmax (25 C; square-wave input, edges 25 ps or a quarter period; output peak-to-peak)
Fmax = the frequency where the output peak-to-peak falls to 70 % of the low-frequency swing
(settled levels at 0.5 GHz); linear interpolation between the measured frequencies.
The low-frequency peak-to-peak includes the switching kick (see *amplitude* below).

| corner | VT (V) | LF swing (V) | LF peak-to-peak (V) | Fmax (GHz) |
|---|---|---|---|---|
| tt | 2.0 | 0.776 | 0.827 | 6.30 |
| tt | 2.5 | 0.778 | 0.829 | 6.45 |
| tt | 3.0 | 0.779 | 0.830 | 6.58 |
| ss | 2.0 | 0.677 | 0.728 | 6.12 |
| ss | 2.5 | 0.678 | 0.729 | 6.26 |
| ss | 3.0 | 0.679 | 0.730 | 6.36 |

Output peak-to-peak (V) against frequency (GHz):

| corner | VT (V) | 0.50 | 4.00 | 8.00 | 12.00 | 16.00 | 20.00 | 25.00 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.0 | 0.827 | 0.691 | 0.433 | 0.283 | 0.205 | 0.156 | 0.135 |
| tt | 2.5 | 0.829 | 0.699 | 0.447 | 0.291 | 0.210 | 0.157 | 0.136 |
| tt | 3.0 | 0.830 | 0.703 | 0.458 | 0.298 | 0.213 | 0.159 | 0.136 |
| ss | 2.0 | 0.728 | 0.586 | 0.374 | 0.241 | 0.161 | 0.126 | 0.119 |
| ss | 2.5 | 0.729 | 0.591 | 0.385 | 0.246 | 0.164 | 0.127 | 0.119 |
| ss | 3.0 | 0.730 | 0.594 | 0.393 | 0.251 | 0.165 | 0.129 | 0.119 |

## Delay (25 C, VT = 2.5 V, 0.5 GHz input): IP at VDD/2 to OUTN mid-swing
| corner | tpHL (ps) | tpLH (ps) |
|---|---|---|
| tt | 48.3 | 36.3 |
| ss | 53.7 | 38.2 |

## PRBS7 eye (25 C, VT = 2.5 V, 5.0 Gb/s, input edges 25 ps; OUTP - OUTN)
Measured by the tclsh parser in `tcl/drvbench.tcl` (drv::eye) on the waveform sampled every
2 ps, first 8 bits skipped: width = UI minus the peak-to-peak spread of the zero crossings;
height = lowest 1 minus highest 0 within +-5 % UI of the eye centre.

| corner | eye height (V, differential) | eye width (ps) | width / UI |
|---|---|---|---|
| tt | 0.621 | 179.6 | 0.898 |
| ss | 0.462 | 174.1 | 0.871 |

## Supply-current step while switching (the PRBS7 run)
Peak-to-peak of each supply current and its largest change over a 10 ps window.

| corner | rail | mean (mA) | peak-to-peak (mA) | max dI/dt (mA/ns) |
|---|---|---|---|---|
| tt | VDD | 1.95 | 23.71 | 1095.95 |
| tt | VT | 16.65 | 33.75 | 491.35 |
| ss | VDD | 1.66 | 21.69 | 1044.02 |
| ss | VT | 14.42 | 29.74 | 414.38 |

## npn13G2 transient peaks in the PRBS7 run (the DC limits are checked by flow/budget.tcl)
| corner | device | VCE max (V) | VBC max (V) |
|---|---|---|---|
| tt | X88/C=QX | 1.470 | 0.473 |
| tt | X89/C=VC | 1.372 | 0.252 |
| tt | X123/C=VREP | 1.269 | -0.195 |
| ss | X88/C=QX | 1.432 | 0.445 |
| ss | X89/C=VC | 1.367 | 0.225 |
| ss | X123/C=VREP | 1.272 | -0.205 |

## The input chain at speed: lsup into UOD1 from the 1.2 V core (flow/chain.tcl)
Both blocks from their extracted netlists; A = a PRBS7 stream at core levels (ideal 1.2 V source,
25 ps edges), lsup's Y into IP, OUT 25 ohm to VT = 2.5 V + 0.3 pF, 25 C. Errors over two PRBS7
periods (the first 8 bits skipped), OUT sampled once a bit at the phase and latency with the
widest margin, threshold = mean of OUT. Fmax as above (70 % of the low-frequency swing), for
the real chain beside the ideal-input figure of this datasheet. Aims: zero errors at 5 Gb/s (tt)
and 2.5 Gb/s (ss); tests/aims.tsv.

| corner | rate (Gb/s) | bit errors | bits | smallest margin (V) | latency (bits) | chain Fmax (GHz) | ideal-input Fmax, VT 2.5 V (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 5.00 | 112 | 246 | -0.546 | 2 | 0.52 | 6.45 |
| ss | 2.50 | 58 | 246 | -0.242 | 2 | 0.50 | 6.26 |

## UOD1 beside the plain CML driver, like for like (same load, same bench; docs/datasheets/cml.md)
On-chip power (supply minus the terminations' share, mean of the two DC input states) at equal
swing: the CML driver's power is scaled to UOD1's measured swing (both tails, and so both powers,
are proportional to the swing). *Per line*: UOD1 drives one line, the CML driver two, so a
differential pair takes two UOD1 (ratio = P_uod1 / (P_cml / 2)); *single-ended line*: one UOD1
against one CML driver serving that line, whose tail flows whichever output is used (ratio =
P_uod1 / P_cml). The aims (tests/aims.tsv, both at most 0.5) are measured from these figures by
flow/measures.tcl. Reported as measured.

| corner | T (C) | VT (V) | UOD1 swing (V) | CML swing (V) | UOD1 on-chip (mW) | CML on-chip (mW) | CML at UOD1's swing (mW) | per line | single-ended line |
|---|---|---|---|---|---|---|---|---|---|
| tt | 25 | 2.0 | 0.784 | 0.646 | 24.2 | 39.9 | 48.4 | 1.00 | 0.50 |
| tt | 25 | 2.5 | 0.787 | 0.707 | 33.0 | 56.6 | 63.0 | 1.05 | 0.52 |
| tt | 25 | 3.0 | 0.788 | 0.725 | 42.0 | 72.9 | 79.2 | 1.06 | 0.53 |
| ss | 25 | 2.0 | 0.684 | 0.566 | 22.4 | 36.9 | 44.6 | 1.00 | 0.50 |
| ss | 25 | 2.5 | 0.686 | 0.616 | 30.1 | 51.7 | 57.6 | 1.05 | 0.52 |
| ss | 25 | 3.0 | 0.687 | 0.630 | 38.0 | 66.0 | 72.0 | 1.06 | 0.53 |

Supply current while switching (PRBS7, 25 C, VT = 2.5 V): peak-to-peak and max dI/dt (10 ps
window) of I(VT) and I(VDD), both ways: one UOD1 (a single-ended line) and a differential pair of
two UOD1 on complementary streams (their currents summed), beside one CML driver:

| corner | rail | UOD1 p-p (mA) | UOD1 pair p-p (mA) | CML p-p (mA) | UOD1 dI/dt (mA/ns) | UOD1 pair dI/dt (mA/ns) | CML dI/dt (mA/ns) |
|---|---|---|---|---|---|---|---|
| tt | VT | 33.75 | 8.08 | 17.29 | 491.35 | 420.27 | 1298.34 |
| tt | VDD | 23.71 | 10.55 | 0.05 | 1095.95 | 681.03 | 3.35 |
| ss | VT | 29.74 | 7.64 | 16.11 | 414.38 | 359.81 | 1146.66 |
| ss | VDD | 21.69 | 9.74 | 0.05 | 1044.02 | 545.46 | 2.97 |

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
