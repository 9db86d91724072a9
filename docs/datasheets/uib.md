# uib: universal input buffer (SAPIX link block)

After the paper's UIB: an npn13G2 emitter-coupled pair Q1/Q2 (Nx = 4, bases INP/INN) on an
sg13_hv_nmos tail Mt (mirrored from Mr, Iref through the rppd Rref from VDD); four switched
sg13_hv_pmos load switches (8 x 8 um, L 0.4 um), M1/M4 from VT to the load top T (gate V1) and
M2/M3 from VDD to the node A (gate V2); rppd loads RLn/RLp (1 x 1.4 um; 1.65 um until issue 13, see cells/link/NOTES-issue13.md) from T to the collectors
CN/CP. A VT-referenced load top keeps the npn13G2 within BVceo on either rail: from A a current
source Mcs (hv PMOS, mirror of the diode Mpd fed by the NB-mirrored Mnb) feeds T with about
1.75 times the tail current (W ratios), and an hv NMOS pair Msa (gate and drain T) / Msb (gate VT, drain
VDD) on the mirrored tail Mts sinks the rest, so T settles near VT (near VT also when VT is the
upper rail and M1/M4 feed T, the pair then idles). The collectors never sit at VDD; VT draws no
current while VT < VDD (Msb's gate only). The well
select M5 (VDD to the n-well NW, gate V2) and M6 (VT to NW, gate V1); sg13_hv_nmos source
followers Mfn/Mfp with mirrored sinks Msn/Msp drive OUTN/OUTP. V1/V2 come from the load-control
block (docs/datasheets/loadctl.md). The well select is driven by V1/V2 (not cross-coupled
to VT/VDD as in the paper): the selected PMOS gets its gate at least 1 V below the rails, so
the well follows max(VT, VDD) without the sag of a PMOS threshold (the pre-layout finding in
cells/link/NOTES-issue3.md). Macro 103.100 x 51.300 um (LEF `lib/lef/uib.lef`); pins INP, INN, VT,
VDD, V1, V2, OUTP, OUTN, VSS. VDD = 2.5 V; load 50.0 fF on each output.

All figures were measured by `cells/link/uib/bench.tcl` on the netlist extracted by klayout-pex
(2.5D, 96 coupling capacitors), run together with the load control's extracted netlist
(V1/V2), VT swept up and down (both latch states in the band |VT - VDD| < 0.2 V);
tt = mos_tt, hbt_typ, res_typ; ss = mos_ss, hbt_wcs, res_wcs; -40/25/125 C. Inputs:
single-ended INN = VREF = VT - 0.76/2 V with INP = VT or VT - 0.76 V, and differential.

## Tests (run by make test)
- well: NW within 25 mV of max(VT, VDD) for |VT - VDD| >= 0.2 V, and no lower than
  max(VT, VDD) - 0.225 V inside the band;
- no current between VT and VDD: every PMOS terminal on the lower rail carries at most 1 uA
  for |VT - VDD| >= 0.2 V;
- polarity: OUTP - OUTN has the sign of the Verilog model `cells/link/uib/uib.v` (OUTP = INP
  above INN) by at least 0.1 V at every DC point, single-ended and differential;
- PRBS7 eye open at 5.0 Gb/s (the UOD1/CML bench rate) at VT 2.0, 2.5, 3.0 V.

Result of this build: **passed**.

| | tt | ss |
|---|---|---|
| max deviation of NW from max(VT,VDD), outside the band (mV) | 0.0 | 0.0 |
| largest sag of NW below max(VT,VDD) inside the band (mV) | 48.7 | 91.0 |
| largest VT-VDD current through the PMOS (nA) | 20 | 5.5 |
| smallest polarity margin (V) | 0.121 | 0.116 |
| largest npn13G2 VCE, DC (V; BVceo 1.4 V) | 1.317 | 1.319 |

The last row is the design aim of the load-top regulator: VCE of the off transistor is
T - VREF + VBE with T near VT, against VDD - VREF + VBE
with the loads at VDD in the previous design (cells/link/NOTES-issue3.md). `flow/budget.tcl check` gives its own verdict on this block.

## NW, supply currents and output against VT (25 C, VT swept up, INP = VT, INN = VREF)
| corner | VT (V) | NW (V) | I(VT) (mA) | I(VDD) (mA) | OUTP - OUTN (V) |
|---|---|---|---|---|---|
| tt | 2.0 | 2.500 | -0.000 | 1.449 | 0.129 |
| tt | 2.1 | 2.500 | -0.000 | 1.453 | 0.130 |
| tt | 2.2 | 2.500 | -0.000 | 1.457 | 0.131 |
| tt | 2.3 | 2.500 | -0.000 | 1.460 | 0.131 |
| tt | 2.4 | 2.500 | -0.000 | 1.463 | 0.132 |
| tt | 2.5 | 2.500 | 0.000 | 1.465 | 0.132 |
| tt | 2.6 | 2.600 | 0.679 | 0.792 | 0.133 |
| tt | 2.7 | 2.700 | 0.691 | 0.785 | 0.134 |
| tt | 2.8 | 2.800 | 0.700 | 0.780 | 0.135 |
| tt | 2.9 | 2.900 | 0.709 | 0.775 | 0.135 |
| tt | 3.0 | 3.000 | 0.718 | 0.770 | 0.135 |
| ss | 2.0 | 2.500 | -0.000 | 1.287 | 0.124 |
| ss | 2.1 | 2.500 | -0.000 | 1.291 | 0.125 |
| ss | 2.2 | 2.500 | -0.000 | 1.295 | 0.125 |
| ss | 2.3 | 2.500 | -0.000 | 1.298 | 0.126 |
| ss | 2.4 | 2.500 | -0.000 | 1.300 | 0.127 |
| ss | 2.5 | 2.500 | 0.000 | 1.303 | 0.127 |
| ss | 2.6 | 2.600 | 0.604 | 0.705 | 0.128 |
| ss | 2.7 | 2.700 | 0.613 | 0.699 | 0.129 |
| ss | 2.8 | 2.800 | 0.622 | 0.694 | 0.129 |
| ss | 2.9 | 2.900 | 0.630 | 0.690 | 0.130 |
| ss | 3.0 | 3.000 | 0.637 | 0.686 | 0.130 |

## Swing, supply and power at low and high VT (25 C, 0.5 GHz square wave on INP, INN = VREF)
The UIB's own supply currents (ammeters on its VT and VDD connections; the load control not
included). Swing = settled differential OUTP - OUTN.

| corner | VT (V) | I(VT) (mA) | I(VDD) (mA) | power (mW) | differential swing (V) | Fmax (GHz) | delay fall / rise (ps) |
|---|---|---|---|---|---|---|---|
| tt | 2.0 | -0.000 | 1.446 | 3.61 | 0.256 | 4.59 | 38.5 / 56.2 |
| tt | 2.5 | 0.389 | 1.076 | 3.66 | 0.264 | 4.59 | 39.5 / 55.5 |
| tt | 3.0 | 0.716 | 0.770 | 4.07 | 0.269 | 4.58 | 39.8 / 55.0 |
| ss | 2.0 | -0.000 | 1.284 | 3.21 | 0.245 | 4.24 | 43.0 / 64.2 |
| ss | 2.5 | 0.346 | 0.957 | 3.26 | 0.253 | 4.24 | 44.1 / 63.4 |
| ss | 3.0 | 0.635 | 0.686 | 3.62 | 0.258 | 4.23 | 44.4 / 62.8 |

Fmax = the frequency where the differential output peak-to-peak falls to 70 % of the
low-frequency swing; delay = INP crossing VREF to OUTP - OUTN crossing 0.

Output peak-to-peak (V) against frequency (GHz):

| corner | VT (V) | 0.50 | 2.00 | 4.00 | 6.00 | 8.00 | 10.00 | 13.00 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.0 | 0.259 | 0.250 | 0.193 | 0.144 | 0.112 | 0.091 | 0.076 |
| tt | 2.5 | 0.267 | 0.258 | 0.200 | 0.149 | 0.115 | 0.094 | 0.078 |
| tt | 3.0 | 0.272 | 0.263 | 0.203 | 0.151 | 0.117 | 0.096 | 0.079 |
| ss | 2.0 | 0.249 | 0.237 | 0.177 | 0.130 | 0.101 | 0.083 | 0.070 |
| ss | 2.5 | 0.257 | 0.245 | 0.183 | 0.135 | 0.104 | 0.085 | 0.072 |
| ss | 3.0 | 0.262 | 0.250 | 0.187 | 0.137 | 0.106 | 0.087 | 0.073 |

## PRBS7 eye at 5.0 Gb/s (25 C, single-ended input, edges 25 ps; OUTP - OUTN)
Parser: `drv::eye` in `tcl/drvbench.tcl` (width = UI minus the crossing spread, height =
lowest 1 minus highest 0 within +-5 % UI of the centre).

| corner | VT (V) | eye height (V) | eye width (ps) | width / UI |
|---|---|---|---|---|
| tt | 2.0 | 0.198 | 179.6 | 0.898 |
| tt | 2.5 | 0.205 | 181.4 | 0.907 |
| tt | 3.0 | 0.209 | 182.3 | 0.911 |
| ss | 2.0 | 0.182 | 174.7 | 0.873 |
| ss | 2.5 | 0.188 | 176.7 | 0.884 |
| ss | 3.0 | 0.192 | 177.7 | 0.889 |

## Beside the paper (context only)
The paper's UIB was differential with a 0.4 V output swing and worked over VT 2..5 V at 3.3 V
VDD. Ours: the tables above (VT 2.0..3.0 V, VDD 2.5 V).

## Logic function
From `cells/link/uib/uib.v`, the logic model the bench checks the extracted netlist
against, run in Icarus over every input state (for a differential input pair, the rows with both inputs equal are the model's convention, not a defined input).

| INP | INN | OUTP | OUTN |
|---|---|---|---|
| 0 | 0 | 0 | 0 |
| 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |

## Layout and schematic
Rendered by `make` into `build/datasheets/uib/` (build folder, not committed: run `make` to see them).

![layout of uib](../../build/datasheets/uib/layout.png)

![schematic of uib](../../build/datasheets/uib/schematic.svg)

Eye and Fmax plots of the bench: `make plots` renders them into `build/link/uib/plots/`.
