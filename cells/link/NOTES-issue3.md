# Issue 3 (UIB, UOD1, CML): pre-layout design state — NOT signed off

The folders `uib/`, `uod1/`, `cml/` hold first-pass schematics and pre-layout sizing benches
(`size.tcl`, tclsh + ngspice, tt and ss, -40/25/125 C, VT 2.0/2.5/3.0 V). No layout yet, so
neither `make` nor `make test` builds them. The schematics were written from netlists by a
script, not drawn by hand: they must be redrawn before layout. What the first sizing runs
measured (pre-layout, from `size.tcl`):

- **UOD1**: the paper's biasing does not fit VDD = 2.5 V (Va = VDD - 2 VBE is below the
  needed Vc = z VBE), and with an Rs tail Q3's emitter falls to 0 when the tail is off, so VCE
  approaches VT > BVceo. Tried instead: Q3 (Nx = 10) with its base biased from VT (about
  VT - 0.45 V), a switched hv-NMOS tail and a small idle emitter current. Static VCE <= 1.36 V
  and VBC <= 0.25 V over VT 2.0..3.0 V; but the swing is 0.59-0.81 V (target 0.76 V, depends
  on VT through the mirror), and turn-on is slow (1.4-1.9 ns; Fmax about 0.5 GHz) because the
  large tail gate is charged through the mirror node. Needs a fast gate driver and a stiffer
  tail.
- **CML**: static limits met (VCE <= 1.38 V, VBC <= 0.20 V) but switching peaks reach VCE
  1.52 V and VBC 0.57 V; swing 0.54-0.76 V; tt 125 C runs did not converge.
- **UIB**: differential swing 0.37-0.42 V, Fmax 3.1-4.8 GHz, 1.9-2.6 mW. Fails: with INN =
  VREF (single-ended) the emitter sits at VREF - VBE, adding 0.38 V to the off side's VCE
  (1.52-1.69 V static): the budget's lower-VT argument assumed a differential input. The
  well select M5/M6 only conducts once |VT - VDD| exceeds the PMOS threshold, so the well sags
  up to 0.48 V below max(VT, VDD) near VT = VDD; a threshold-free well bias is needed.
