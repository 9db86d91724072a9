# lsup: level up-shifter 1.2 V -> 2.5 V (SAPIX link block)

Lifts a core-level (VDD = 1.2 V) CMOS signal A to a VDDA (2.5 V) CMOS output Y that can drive
UOD1's input IP (its hv predriver inverter and edge capacitor, about 0.5 pF). Y = A. An lv inverter on VDD (MI0N 6 um / MI0P
12 um, L 0.13 um) makes AB; the hv NMOS pull-downs MN1 (gate A) and MN2 (gate AB), 30 um each
(6 x 5 um fingers, L 0.45 um), flip the cross-coupled hv PMOS pair MP1/MP2 (4 um, L 0.4 um) on
VDDA; the latch node XB drives a three-stage hv buffer MB1 (4/4 um) -> MB2 (10/20 um) -> MB3
(30/60 um, NMOS/PMOS) to Y; a dummy inverter MD1 (4/4 um) on X gives the latch equal loads.
Every MOS is a Magic SG13G2 generator device in its own guard ring (ptap at VSS round the
NMOS, ntap round the PMOS: VDD for MI0P, VDDA for the hv PMOS).
Macro 64.380 x 26.320 um (LEF `lib/lef/lsup.lef`); pins A (input, 1.2 V levels), Y (output, VDDA
levels), VDD (core 1.2 V), VDDA (2.5 V), VSS. Load (stated): 0.550 pF on Y, above UOD1's IP
capacitance (measured on UOD1's extracted netlist by `demo/column/pnr/macrolib.tcl` in every
column run, which fails if it exceeds this load; docs/demonstrator.md).

All figures were measured by `cells/link/lsup/bench.tcl` on the netlist extracted by
klayout-pex (2.5D, 48 coupling capacitors; the fingers of each MOS merged into one device
with m = fingers); tt = mos_tt, ss = mos_ss (hv and lv). Supply points: VDD 1.08/1.20/1.32 V
x VDDA 2.25/2.50/2.75 V (+-10 %), -40/25/125 C.

## Test (run by make test)
At every supply point, temperature and corner: Y as the Verilog model `cells/link/lsup/lsup.v`
says (Y = A) and within 0.05 V of its rail (VOH >= VDDA - 0.05 V, VOL <= 0.05 V); static
current I(VDD) + I(VDDA) <= 0.2 uA in both input states; tpLH and tpHL <= 2000 ps; a clean
toggle (a full 0.3 -> 0.7 VDDA transition each way in each of 4 periods, within 10 % of both
rails) at 0.20 GHz (0.4 Gb/s) at the three toggle points. Result of this build:
**passed**.

## Levels and static current (operating point; worst over the 9 supply points)
| corner | T (C) | max VDDA - VOH (mV) | max VOL (mV) | max static I, A = 0 (nA) | max static I, A = 1 (nA) |
|---|---|---|---|---|---|
| tt | -40 | 0.00 | 0.00 | 0.2 | 0.0 |
| tt | 25 | 0.00 | 0.00 | 0.5 | 0.5 |
| tt | 125 | 0.00 | 0.00 | 18.3 | 34.2 |
| ss | -40 | 0.00 | 0.00 | 0.1 | 0.0 |
| ss | 25 | 0.00 | 0.00 | 0.1 | 0.0 |
| ss | 125 | 0.00 | 0.00 | 3.4 | 6.4 |

## Delay and edges into 0.550 pF (0.25 GHz square wave on A, 30 ps edges)
tpLH / tpHL: A at VDD/2 to Y at VDDA/2; rise / fall: Y 20-80 %. Nominal supplies (1.20 / 2.50 V),
then the worst value over all 9 supply points at each temperature.

| corner | T (C) | tpLH (ps) | tpHL (ps) | rise (ps) | fall (ps) | worst tpLH (ps) | worst tpHL (ps) | worst rise (ps) | worst fall (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -40 | 568.5 | 719.0 | 135.5 | 106.6 | 696.6 | 885.4 | 153.0 | 116.3 |
| tt | 25 | 644.8 | 811.8 | 153.6 | 122.2 | 785.4 | 991.9 | 172.9 | 134.4 |
| tt | 125 | 772.0 | 961.1 | 184.3 | 153.0 | 921.7 | 1150.1 | 206.0 | 169.7 |
| ss | -40 | 680.8 | 866.4 | 161.0 | 122.6 | 931.3 | 1138.4 | 180.7 | 134.0 |
| ss | 25 | 764.9 | 970.4 | 181.1 | 139.3 | 1008.7 | 1247.8 | 202.4 | 153.4 |
| ss | 125 | 901.7 | 1133.8 | 214.5 | 172.3 | 1115.8 | 1401.6 | 238.2 | 191.4 |

## Maximum toggle rate into 0.550 pF
Square waves on A at 0.2 .. 1.25 GHz; the maximum toggle rate is the highest frequency at
which it and every lower one passed (see Test). Data rate = 2 x toggle rate. Above it the
latch no longer completes a flip within a half period and Y stops following A.

| corner | VDD (V) | VDDA (V) | T (C) | max toggle (GHz) | data rate (Gb/s) |
|---|---|---|---|---|---|
| tt | 1.20 | 2.50 | 25 | 0.80 | 1.60 |
| tt | 1.08 | 2.75 | -40 | 0.80 | 1.60 |
| tt | 1.08 | 2.25 | 125 | 0.60 | 1.20 |
| ss | 1.20 | 2.50 | 25 | 0.70 | 1.40 |
| ss | 1.08 | 2.75 | -40 | 0.60 | 1.20 |
| ss | 1.08 | 2.25 | 125 | 0.50 | 1.00 |

## Limits and what is open
- UOD1 targets 5 Gb/s; this shifter does not reach it (see the toggle table): the hv NMOS
  pull-downs see only the 1.2 V input on their gates and must overpower the latch PMOS, and the
  hv buffer stages into the 0.5 pF gate are slow. In the demonstrator column the serial
  stream runs at the column's shift rate (docs/demonstrator.md), far below this limit.
- Duty-cycle distortion: tpHL exceeds tpLH (the XB rise waits for X to fall), which shortens
  1-bits at high data rates.
- Supply sequencing (VDDA up without VDD) is not simulated.

## Logic function
From `cells/link/lsup/lsup.v`, the logic model the bench checks the extracted netlist
against, run in Icarus over every input state.

| A | Y |
|---|---|
| 0 | 0 |
| 1 | 1 |

## Layout and schematic
Rendered by `make` into `build/datasheets/lsup/` (build folder, not committed: run `make` to see them).

![layout of lsup](../../build/datasheets/lsup/layout.png)

![schematic of lsup](../../build/datasheets/lsup/schematic.svg)
