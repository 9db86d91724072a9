#!/usr/bin/env tclsh
# Write a link block's datasheet from its bench results (extracted netlist, tt and ss).
# With PICDIR (build/datasheets/BLOCK, written by make, never committed) it ends with the
# block's logic function (its Verilog model cells/link/BLOCK/BLOCK.v run in Icarus over
# every input state, when there is one) and links the layout and schematic pictures that
# flow/pictures.tcl renders there.
#   usage: tclsh flow/datasheet.tcl BLOCK BUILDDIR OUT.md [PICDIR]
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv block bdir out picdir
set fh [open $bdir/bench/results.txt]; set lines [split [read $fh] \n]; close $fh
set pf [open $bdir/pex.spice]; set pex [read $pf]; close $pf
set ncap [regexp -all -line {^C} $pex]
proc sel {lines key args} {
    set r {}
    foreach l $lines { if {[lindex $l 0] eq $key && [lrange $l 1 [llength $args]] eq $args} { lappend r [lrange $l [expr {[llength $args]+1}] end] } }
    return $r
}

# the output-driver sections (cml, uod1): from drvbench results
proc drvsheet {o lines} {
    lassign [lindex [sel $lines load] 0] - rt - cp - rate
    puts $o "## Swing and supply (DC, both input states; swing = single-ended OUTN, OUTP in brackets)
Power: *supply* = VDD I(VDD) + VT I(VT); *on-chip* = supply minus the power the two
terminations take; mean of the two input states.

| corner | T (C) | VT (V) | VOH (V) | VOL (V) | swing (V) | I(VDD) (mA) | I(VT) (mA) | on-chip (mW) | supply (mW) |
|---|---|---|---|---|---|---|---|---|---|"
    foreach r [sel $lines dc] {
        lassign $r c t vt voh vol sw swp idd ivt pc ps
        puts $o "| $c | $t | $vt | $voh | $vol | $sw ($swp) | $idd | $ivt | $pc | $ps |"
    }
    puts $o "
## Fmax (25 C; square-wave input, edges 25 ps or a quarter period; output peak-to-peak)
Fmax = the frequency where the output peak-to-peak falls to 70 % of the low-frequency swing
(settled levels at 0.5 GHz); linear interpolation between the measured frequencies.
The low-frequency peak-to-peak includes the switching kick (see *amplitude* below).

| corner | VT (V) | LF swing (V) | LF peak-to-peak (V) | Fmax (GHz) |
|---|---|---|---|---|"
    foreach c {tt ss} { foreach r [sel $lines lfswing $c] {
        lassign $r vt s0 pp
        puts $o "| $c | $vt | $s0 | $pp | [lindex [sel $lines fmax $c $vt] 0] |"
    } }
    puts $o "
Output peak-to-peak (V) against frequency (GHz):

| corner | VT (V) | [join [lsort -unique -real [lmap r [sel $lines amp tt 2.5] {lindex $r 0}]] { | }] |"
    set nf [llength [sel $lines amp tt 2.5]]
    puts $o "|---|---|[string repeat ---| $nf]"
    foreach c {tt ss} { foreach vt {2.0 2.5 3.0} {
        puts $o "| $c | $vt | [join [lmap r [sel $lines amp $c $vt] {lindex $r 1}] { | }] |"
    } }
    puts $o "
## Delay (25 C, VT = 2.5 V, 0.5 GHz input): IP at VDD/2 to OUTN mid-swing
| corner | tpHL (ps) | tpLH (ps) |
|---|---|---|"
    foreach c {tt ss} { lassign [lindex [sel $lines delay $c] 0] a b ; puts $o "| $c | $a | $b |" }
    puts $o "
## PRBS7 eye (25 C, VT = 2.5 V, $rate Gb/s, input edges 25 ps; OUTP - OUTN)
Measured by the tclsh parser in \`tcl/drvbench.tcl\` (drv::eye) on the waveform sampled every
2 ps, first 8 bits skipped: width = UI minus the peak-to-peak spread of the zero crossings;
height = lowest 1 minus highest 0 within +-5 % UI of the eye centre.

| corner | eye height (V, differential) | eye width (ps) | width / UI |
|---|---|---|---|"
    foreach c {tt ss} { lassign [lindex [sel $lines eye $c] 0] h w f ; puts $o "| $c | $h | $w | $f |" }
    puts $o "
## Supply-current step while switching (the PRBS7 run)
Peak-to-peak of each supply current and its largest change over a 10 ps window.

| corner | rail | mean (mA) | peak-to-peak (mA) | max dI/dt (mA/ns) |
|---|---|---|---|---|"
    foreach c {tt ss} { foreach rail {VDD VT} {
        lassign [lindex [sel $lines istep $c $rail] 0] pp di avg
        puts $o "| $c | $rail | $avg | $pp | $di |"
    } }
    puts $o "
## npn13G2 transient peaks in the PRBS7 run (the DC limits are checked by flow/budget.tcl)
| corner | device | VCE max (V) | VBC max (V) |
|---|---|---|---|"
    foreach c {tt ss} { foreach r [sel $lines vcepk $c] { lassign $r d a b ; puts $o "| $c | $d | $a | $b |" } }
}

set o [open $out w]
set lef $bdir/$block.lef
set lf [open $lef]; set lt [read $lf]; close $lf
regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $lt -> w h
switch -- $block {
vref {
puts $o "# vref: Vref generator (SAPIX link block)

VT - VREF = 0.5 VBE from an npn13G2 VBE multiplier Q1 (R/2 = 2 rppd units, R = 4 units,
0.5 x 20 um each) whose emitter node E is pulled to VSS through Rs (2 units in parallel) and a
diode-connected npn13G2 Qd, with an sg13_hv_pmos shunt Mp1 from VT to E (gate at VSS; its
current rises with VT and falls with temperature, and the diode's falling voltage raises the
sink current when hot: both feed Q1 more current as the temperature rises). No VDD pin: the
block runs from VT.
Macro $w x $h um (LEF `lib/lef/vref.lef`); pins VT, VREF, VSS.

All figures below were measured by `cells/link/vref/bench.tcl` on the netlist extracted by
klayout-pex (2.5D, $ncap coupling capacitors) from the layout that `make` builds; tt = mos_tt,
hbt_typ, res_typ; ss (slow) = mos_ss, hbt_wcs, res_wcs.

## DC test (run by make test)
VT - VREF within 380 +- 60 mV (VS/2 with the link swing VS = 0.76 V of docs/link-budget.md),
the multiplier ratio R/(R/2) = 2 within 3 % (measured through the extracted resistors with
ammeters, free of Q1's base current), I(VT) <= 250 uA, Q1 VCE <= BVceo 1.4 V and not saturated,
for VT 2.0..3.0 V, -40/25/125 C, tt and ss. Result of this build: **[expr {[lindex [lindex [sel $lines fails] 0] 0] == 0 ? "passed" : "FAILED"}]**.

## Ablation: what each compensating device contributes (issue 13; reported, no pass mark)
The same extracted netlist with Mp1 removed, with the diode Qd shorted, and with both. Spread =
max - min of VT - VREF over VT 2.0..3.0 V at 25 C; drift = max - min of VREF over -40..125 C.
Aims (tests/aims.tsv): spread and drift within 20 mV (the paper's 51 mV drift to beat).

| netlist | corner | VT - VREF spread (mV) | drift VT 2.0 V (mV) | drift VT 2.5 V (mV) | drift VT 3.0 V (mV) |
|---|---|---|---|---|---|"
foreach c {tt ss} {
    set o2 [lmap r [sel $lines offset $c 25] {lindex $r 1}]
    puts -nonewline $o "| as built | $c | [format %.1f [expr {[tcl::mathfunc::max {*}$o2] - [tcl::mathfunc::min {*}$o2]}]] |"
    foreach vt {2.0 2.5 3.0} { puts -nonewline $o " [lindex [sel $lines drift $c $vt] 0 0] |" }
    puts $o ""
}
foreach v {nomp nodiode neither} name {{without Mp1} {diode Qd shorted} {without both}} {
    foreach c {tt ss} {
        set r [lindex [sel $lines ablation $v $c] 0]
        if {$r ne ""} { puts $o "| $name | $c | [join $r { | }] |" }
    }
}
puts $o "
## VT - VREF (mV) against VT
"
set vts {}
foreach r [sel $lines offset tt 25] { lappend vts [lindex $r 0] }
puts -nonewline $o "| VT (V) |"
foreach c {tt ss} { foreach t {-40 25 125} { puts -nonewline $o " $c $t C |" } }
puts $o "\n|---|---|---|---|---|---|---|"
foreach vt $vts {
    puts -nonewline $o "| [format %.1f $vt] |"
    foreach c {tt ss} { foreach t {-40 25 125} {
        foreach r [sel $lines offset $c $t] { if {[lindex $r 0] == $vt} { puts -nonewline $o " [lindex $r 1] |" } }
    } }
    puts $o ""
}
puts $o "
## VREF drift over -40..125 C (mV, max - min in 5 C steps)
| VT (V) | tt | ss |
|---|---|---|"
foreach vt {2.0 2.5 3.0} {
    puts $o "| $vt | [lindex [sel $lines drift tt $vt] 0] | [lindex [sel $lines drift ss $vt] 0] |"
}
puts $o "
## Supply and device stress
| | tt | ss |
|---|---|---|
| I(VT) min (uA) | [lindex [sel $lines ivt_min tt] 0] | [lindex [sel $lines ivt_min ss] 0] |
| I(VT) max (uA) | [lindex [sel $lines ivt_max tt] 0] | [lindex [sel $lines ivt_max ss] 0] |
| Q1 VCE max (V) | [lindex [sel $lines vce_max tt] 0] | [lindex [sel $lines vce_max ss] 0] |
| R/(R/2) min..max | [join [lindex [sel $lines ratio tt] 0] ..] | [join [lindex [sel $lines ratio ss] 0] ..] |

## Beside the paper (Elrabaa et al., 0.8 um BiCMOS, 3.3 V; context only)
The paper measured a Vref drift of about 51 mV over its temperature range for all VT, and
VT - Vref within 20 mV of its target for most VT (50 mV worst, VT 2..2.5 V); its Vref
generator took 2 mW at 3.3 V. Ours: the drift table above (-40..125 C) and the VT - VREF
spread over VT 2.0..3.0 V in the first table, at about 0.2..0.5 mW (I(VT) x VT).
"
}
loadctl {
puts $o "# loadctl: load-control pair (SAPIX link block)

An sg13_hv_nmos source-coupled pair (gates VT and VDD) on an rppd tail (2 units, 0.5 x 20 um)
with cross-coupled sg13_hv_pmos loads, one from VDD (Mpa) and one from VT (Mpb): V1 is high
(near VDD) when VT < VDD, V2 is high (near VT) when VT > VDD. Macro $w x $h um
(LEF `lib/lef/loadctl.lef`); pins VDD, VT, V1, V2, VSS. VDD = 2.5 V.

All figures were measured by `cells/link/loadctl/bench.tcl` on the klayout-pex extracted
netlist ($ncap coupling capacitors); tt = mos_tt, res_typ; ss = mos_ss, res_wcs.

## DC test (run by make test)
For VT <= VDD - 0.2 V: VDD - V1 <= 0.4 V, V2 <= VDD - 1.0 V, I(VT) <= 1 uA; for VT >= VDD + 0.2 V:
VT - V2 <= 0.4 V, V1 <= VT - 1.0 V, I(VDD) <= 1 uA; supply current <= 100 uA; tt and ss,
-40/25/125 C, VT swept up and down. Result of this build: **[expr {[lindex [lindex [sel $lines fails] 0] 0] == 0 ? "passed" : "FAILED"}]**.

## V1, V2 and supply currents against VT (swept up)
| VT (V) | tt 25 C V1 | V2 | I(VDD) uA | I(VT) uA | ss 125 C V1 | V2 | ss -40 C V1 | V2 |
|---|---|---|---|---|---|---|---|---|"
foreach r [sel $lines point tt 25] {
    lassign $r vt v1 v2 idd ivt
    if {abs(round($vt*10) - $vt*10) > 1e-6} continue
    set s1 [lindex [lsearch -inline -index 0 [sel $lines point ss 125] $vt] 1]
    set s2 [lindex [lsearch -inline -index 0 [sel $lines point ss 125] $vt] 2]
    set m1 [lindex [lsearch -inline -index 0 [sel $lines point ss -40] $vt] 1]
    set m2 [lindex [lsearch -inline -index 0 [sel $lines point ss -40] $vt] 2]
    puts $o "| $vt | $v1 | $v2 | $idd | $ivt | $s1 | $s2 | $m1 | $m2 |"
}
puts $o "
## Decision points (VT where the outputs cross), swept up / down
| corner | -40 C | 25 C | 125 C |
|---|---|---|---|"
foreach c {tt ss} {
    puts -nonewline $o "| $c |"
    foreach t {-40 25 125} { puts -nonewline $o " [lindex [sel $lines flip $c $t up] 0] / [lindex [sel $lines flip $c $t dn] 0] |" }
    puts $o ""
}
puts $o "
The pair is a latch: between the two decision points its state depends on history, which is
why the DC test leaves |VT - VDD| < 0.2 V out.

## Beside the paper (context only)
The paper's load controller took 3 mW at VT = 5 V and 1.5 mW at 2 V (3.3 V supply) and its
V1/V2 moved less than 10 mV over temperature. Ours: see the currents above (times 2.5 V)."
}
uod1 {
lassign [lindex [sel $lines load] 0] - rt - cp - rate
puts $o "# uod1: UOD1 output driver, the paper's UOD1 re-sized for SG13G2 (SAPIX link block)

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
Macro $w x $h um (LEF `lib/lef/uod1.lef`); pins IP, VT, VDD, OUT, VSS. Load (stated): OUT $rt ohm
to VT (50 ohm line terminated at both ends) and a $cp fF pad capacitance to VSS.

All figures were measured by `cells/link/uod1/bench.tcl` (`tcl/drvbench.tcl`) on the netlist
extracted by klayout-pex (2.5D, $ncap coupling capacitors; the fingers of each MOS merged into
one device with m = fingers); tt = mos_tt, hbt_typ, res_typ; ss = mos_ss, hbt_wcs, res_wcs.
Single-ended eye: the threshold is the mean of OUT over the analysed bits.

## Test (run by make test)
OUT moves with IP as the Verilog model `cells/link/uod1/uod1.v` says (OUT = not IP), by at
least 0.1 V (smallest margin measured: tt [lindex [sel $lines polarity tt] 0 0] V, ss [lindex [sel $lines polarity ss] 0 0] V);
swing of OUT within 0.50..0.90 V at every DC point (VT 2.0/2.5/3.0 V, -40/25/125 C, tt and ss;
VS = 0.76 V of docs/link-budget.md is the nominal aim) and an open PRBS7 eye. Result of this
build: **[expr {[lindex [lindex [sel $lines fails] 0] 0] == 0 ? "passed" : "FAILED"}]**.
"
drvsheet $o $lines
set chf $bdir/../../chain/results.txt
if {[file exists $chf]} {
    set fh [open $chf]; set ch [split [read $fh] \n]; close $fh
    puts $o "
## The input chain at speed: lsup into UOD1 from the 1.2 V core (flow/chain.tcl)
Both blocks from their extracted netlists; A = a PRBS7 stream at core levels (ideal 1.2 V source,
25 ps edges), lsup's Y into IP, OUT 25 ohm to VT = 2.5 V + 0.3 pF, 25 C. Errors over two PRBS7
periods (the first 8 bits skipped), OUT sampled once a bit at the phase and latency with the
widest margin, threshold = mean of OUT. Fmax as above (70 % of the low-frequency swing), for
the real chain beside the ideal-input figure of this datasheet. Aims: zero errors at 5 Gb/s (tt)
and 2.5 Gb/s (ss); tests/aims.tsv.

| corner | rate (Gb/s) | bit errors | bits | smallest margin (V) | latency (bits) | chain Fmax (GHz) | ideal-input Fmax, VT 2.5 V (GHz) |
|---|---|---|---|---|---|---|---|"
    foreach c {tt ss} {
        lassign [lindex [sel $ch chain $c] 0] rate err nb mg lat
        puts $o "| $c | $rate | $err | $nb | $mg | $lat | [lindex [sel $ch fmax $c] 0 0] | [lindex [sel $lines fmax $c 2.5] 0 0] |"
    }
}
set cf $bdir/../cml/bench/results.txt
if {[file exists $cf]} {
    set fh [open $cf]; set cl [split [read $fh] \n]; close $fh
    puts $o "
## UOD1 beside the plain CML driver, like for like (same load, same bench; docs/datasheets/cml.md)
On-chip power (supply minus the terminations' share, mean of the two DC input states) at equal
swing: the CML driver's power is scaled to UOD1's measured swing (both tails, and so both powers,
are proportional to the swing). *Per line*: UOD1 drives one line, the CML driver two, so a
differential pair takes two UOD1 (ratio = P_uod1 / (P_cml / 2)); *single-ended line*: one UOD1
against one CML driver serving that line, whose tail flows whichever output is used (ratio =
P_uod1 / P_cml). The aims (tests/aims.tsv, both at most 0.5) are measured from these figures by
flow/measures.tcl. Reported as measured.

| corner | T (C) | VT (V) | UOD1 swing (V) | CML swing (V) | UOD1 on-chip (mW) | CML on-chip (mW) | CML at UOD1's swing (mW) | per line | single-ended line |
|---|---|---|---|---|---|---|---|---|---|"
    foreach r [sel $lines dc] {
        lassign $r c t vt - - sw - - - pc ps
        if {$t != 25} continue
        foreach q [sel $cl dc $c $t $vt] { lassign $q - - csw - - - cpc cps }
        set eq [expr {$cpc * $sw / $csw}]
        puts $o "| $c | $t | $vt | $sw | $csw | $pc | $cpc | [format %.1f $eq] | [format %.2f [expr {$pc / ($eq / 2.0)}]] | [format %.2f [expr {$pc / $eq}]] |"
    }
    puts $o "
Supply current while switching (PRBS7, 25 C, VT = 2.5 V): peak-to-peak and max dI/dt (10 ps
window) of I(VT) and I(VDD), both ways: one UOD1 (a single-ended line) and a differential pair of
two UOD1 on complementary streams (their currents summed), beside one CML driver:

| corner | rail | UOD1 p-p (mA) | UOD1 pair p-p (mA) | CML p-p (mA) | UOD1 dI/dt (mA/ns) | UOD1 pair dI/dt (mA/ns) | CML dI/dt (mA/ns) |
|---|---|---|---|---|---|---|---|"
    foreach c {tt ss} { foreach rail {VT VDD} {
        lassign [lindex [sel $lines istep $c $rail] 0] pp di
        lassign [lindex [sel $lines istep2 $c $rail] 0] p2 d2
        lassign [lindex [sel $cl istep $c $rail] 0] cpp cdi
        puts $o "| $c | $rail | $pp | $p2 | $cpp | $di | $d2 | $cdi |"
    } }
}
puts $o "
## Beside the paper (Elrabaa et al., 0.8 um BiCMOS, 5 V; context only)
The paper's UOD1 took 75 mW against 125 mW for its CML driver at 5 V, and its swing was still
0.8 V at 1 GHz. Ours: the tables above (VDD 2.5 V, VT 2.0..3.0 V)."
}
uib {
lassign [lindex [sel $lines load] 0] - cout - rate - vs
puts $o "# uib: universal input buffer (SAPIX link block)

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
cells/link/NOTES-issue3.md). Macro $w x $h um (LEF `lib/lef/uib.lef`); pins INP, INN, VT,
VDD, V1, V2, OUTP, OUTN, VSS. VDD = 2.5 V; load $cout fF on each output.

All figures were measured by `cells/link/uib/bench.tcl` on the netlist extracted by klayout-pex
(2.5D, $ncap coupling capacitors), run together with the load control's extracted netlist
(V1/V2), VT swept up and down (both latch states in the band |VT - VDD| < 0.2 V);
tt = mos_tt, hbt_typ, res_typ; ss = mos_ss, hbt_wcs, res_wcs; -40/25/125 C. Inputs:
single-ended INN = VREF = VT - $vs/2 V with INP = VT or VT - $vs V, and differential.

## Tests (run by make test)
- well: NW within 25 mV of max(VT, VDD) for |VT - VDD| >= 0.2 V, and no lower than
  max(VT, VDD) - 0.225 V inside the band;
- no current between VT and VDD: every PMOS terminal on the lower rail carries at most 1 uA
  for |VT - VDD| >= 0.2 V;
- polarity: OUTP - OUTN has the sign of the Verilog model `cells/link/uib/uib.v` (OUTP = INP
  above INN) by at least 0.1 V at every DC point, single-ended and differential;
- PRBS7 eye open at $rate Gb/s (the UOD1/CML bench rate) at VT 2.0, 2.5, 3.0 V.

Result of this build: **[expr {[lindex [lindex [sel $lines fails] 0] 0] == 0 ? "passed" : "FAILED"}]**.

| | tt | ss |
|---|---|---|
| max deviation of NW from max(VT,VDD), outside the band (mV) | [lindex [sel $lines well tt] 0 0] | [lindex [sel $lines well ss] 0 0] |
| largest sag of NW below max(VT,VDD) inside the band (mV) | [lindex [sel $lines well tt] 0 1] | [lindex [sel $lines well ss] 0 1] |
| largest VT-VDD current through the PMOS (nA) | [lindex [sel $lines cross tt] 0 0] | [lindex [sel $lines cross ss] 0 0] |
| smallest polarity margin (V) | [lindex [sel $lines polarity tt] 0 0] | [lindex [sel $lines polarity ss] 0 0] |
| largest npn13G2 VCE, DC (V; BVceo 1.4 V) | [lindex [sel $lines vce_dc tt] 0 0] | [lindex [sel $lines vce_dc ss] 0 0] |

The last row is the design aim of the load-top regulator: VCE of the off transistor is
T - VREF + VBE with T near VT, against VDD - VREF + VBE
with the loads at VDD in the previous design (cells/link/NOTES-issue3.md). `flow/budget.tcl check` gives its own verdict on this block.

## NW, supply currents and output against VT (25 C, VT swept up, INP = VT, INN = VREF)
| corner | VT (V) | NW (V) | I(VT) (mA) | I(VDD) (mA) | OUTP - OUTN (V) |
|---|---|---|---|---|---|"
foreach c {tt ss} { foreach r [sel $lines point $c up] { lassign $r vt nw ivt ivdd od ; puts $o "| $c | $vt | $nw | $ivt | $ivdd | $od |" } }
puts $o "
## Swing, supply and power at low and high VT (25 C, 0.5 GHz square wave on INP, INN = VREF)
The UIB's own supply currents (ammeters on its VT and VDD connections; the load control not
included). Swing = settled differential OUTP - OUTN.

| corner | VT (V) | I(VT) (mA) | I(VDD) (mA) | power (mW) | differential swing (V) | Fmax (GHz) | delay fall / rise (ps) |
|---|---|---|---|---|---|---|---|"
foreach c {tt ss} { foreach r [sel $lines supply $c] {
    lassign $r vt ivt ivdd p sw
    puts $o "| $c | $vt | $ivt | $ivdd | $p | $sw | [lindex [sel $lines fmax $c $vt] 0 0] | [join [lindex [sel $lines delay $c $vt] 0] { / }] |"
} }
puts $o "
Fmax = the frequency where the differential output peak-to-peak falls to 70 % of the
low-frequency swing; delay = INP crossing VREF to OUTP - OUTN crossing 0.

Output peak-to-peak (V) against frequency (GHz):

| corner | VT (V) | [join [lmap r [sel $lines amp tt 2.5] {lindex $r 0}] { | }] |"
puts $o "|---|---|[string repeat ---| [llength [sel $lines amp tt 2.5]]]"
foreach c {tt ss} { foreach vt {2.0 2.5 3.0} { puts $o "| $c | $vt | [join [lmap r [sel $lines amp $c $vt] {lindex $r 1}] { | }] |" } }
puts $o "
## PRBS7 eye at $rate Gb/s (25 C, single-ended input, edges 25 ps; OUTP - OUTN)
Parser: `drv::eye` in `tcl/drvbench.tcl` (width = UI minus the crossing spread, height =
lowest 1 minus highest 0 within +-5 % UI of the centre).

| corner | VT (V) | eye height (V) | eye width (ps) | width / UI |
|---|---|---|---|---|"
foreach c {tt ss} { foreach r [sel $lines eye $c] { lassign $r vt h ew f ; puts $o "| $c | $vt | $h | $ew | $f |" } }
puts $o "
## Beside the paper (context only)
The paper's UIB was differential with a 0.4 V output swing and worked over VT 2..5 V at 3.3 V
VDD. Ours: the tables above (VT 2.0..3.0 V, VDD 2.5 V)."
}
lsup {
lassign [lindex [sel $lines load] 0] cl
puts $o "# lsup: level up-shifter 1.2 V -> 2.5 V (SAPIX link block)

Lifts a core-level (VDD = 1.2 V) CMOS signal A to a VDDA (2.5 V) CMOS output Y that can drive
UOD1's input IP (its hv predriver inverter and edge capacitor, about 0.5 pF). Y = A. An lv inverter on VDD (MI0N 6 um / MI0P
12 um, L 0.13 um) makes AB; the hv NMOS pull-downs MN1 (gate A) and MN2 (gate AB), 30 um each
(6 x 5 um fingers, L 0.45 um), flip the cross-coupled hv PMOS pair MP1/MP2 (4 um, L 0.4 um) on
VDDA; the latch node XB drives a three-stage hv buffer MB1 (4/4 um) -> MB2 (10/20 um) -> MB3
(30/60 um, NMOS/PMOS) to Y; a dummy inverter MD1 (4/4 um) on X gives the latch equal loads.
Every MOS is a Magic SG13G2 generator device in its own guard ring (ptap at VSS round the
NMOS, ntap round the PMOS: VDD for MI0P, VDDA for the hv PMOS).
Macro $w x $h um (LEF `lib/lef/lsup.lef`); pins A (input, 1.2 V levels), Y (output, VDDA
levels), VDD (core 1.2 V), VDDA (2.5 V), VSS. Load (stated): $cl pF on Y, above UOD1's IP
capacitance (measured on UOD1's extracted netlist by `demo/column/pnr/macrolib.tcl` in every
column run, which fails if it exceeds this load; docs/demonstrator.md).

All figures were measured by `cells/link/lsup/bench.tcl` on the netlist extracted by
klayout-pex (2.5D, $ncap coupling capacitors; the fingers of each MOS merged into one device
with m = fingers); tt = mos_tt, ss = mos_ss (hv and lv). Supply points: VDD 1.08/1.20/1.32 V
x VDDA 2.25/2.50/2.75 V (+-10 %), -40/25/125 C.

## Test (run by make test)
At every supply point, temperature and corner: Y as the Verilog model `cells/link/lsup/lsup.v`
says (Y = A) and within 0.05 V of its rail (VOH >= VDDA - 0.05 V, VOL <= 0.05 V); static
current I(VDD) + I(VDDA) <= 0.2 uA in both input states; tpLH and tpHL <= 2000 ps; a clean
toggle (a full 0.3 -> 0.7 VDDA transition each way in each of 4 periods, within 10 % of both
rails) at 0.20 GHz (0.4 Gb/s) at the three toggle points. Result of this build:
**[expr {[lindex [lindex [sel $lines fails] 0] 0] == 0 ? "passed" : "FAILED"}]**.

## Levels and static current (operating point; worst over the 9 supply points)
| corner | T (C) | max VDDA - VOH (mV) | max VOL (mV) | max static I, A = 0 (nA) | max static I, A = 1 (nA) |
|---|---|---|---|---|---|"
foreach c {tt ss} { foreach t {-40 25 125} {
    set dh 0 ; set vl -1e9 ; set i0 0 ; set i1 0
    foreach r [sel $lines dc $c $t] {
        lassign $r vd va a y iv iva
        set it [expr {($iv + $iva) * 1e9}]
        if {$a} { set dh [expr {max($dh, ($va - $y) * 1e3)}] ; set i1 [expr {max($i1, $it)}] } else { set vl [expr {max($vl, $y * 1e3)}] ; set i0 [expr {max($i0, $it)}] }
    }
    puts $o "| $c | $t | [format %.2f $dh] | [format %.2f $vl] | [format %.1f $i0] | [format %.1f $i1] |"
} }
puts $o "
## Delay and edges into $cl pF (0.25 GHz square wave on A, 30 ps edges)
tpLH / tpHL: A at VDD/2 to Y at VDDA/2; rise / fall: Y 20-80 %. Nominal supplies (1.20 / 2.50 V),
then the worst value over all 9 supply points at each temperature.

| corner | T (C) | tpLH (ps) | tpHL (ps) | rise (ps) | fall (ps) | worst tpLH (ps) | worst tpHL (ps) | worst rise (ps) | worst fall (ps) |
|---|---|---|---|---|---|---|---|---|---|"
foreach c {tt ss} { foreach t {-40 25 125} {
    set nom [lindex [sel $lines delay $c $t 1.20 2.50] 0]
    set wl {0 0 0 0}
    foreach r [sel $lines delay $c $t] { set wl [lmap a $wl b [lrange $r 2 5] {expr {max($a, $b)}}] }
    puts $o "| $c | $t | [join $nom { | }] | [join [lmap v $wl {format %.1f $v}] { | }] |"
} }
puts $o "
## Maximum toggle rate into $cl pF
Square waves on A at 0.2 .. 1.25 GHz; the maximum toggle rate is the highest frequency at
which it and every lower one passed (see Test). Data rate = 2 x toggle rate. Above it the
latch no longer completes a flip within a half period and Y stops following A.

| corner | VDD (V) | VDDA (V) | T (C) | max toggle (GHz) | data rate (Gb/s) |
|---|---|---|---|---|---|"
foreach c {tt ss} { foreach r [sel $lines fmax $c] {
    lassign $r vd va t f
    puts $o "| $c | $vd | $va | $t | $f | [format %.2f [expr {2*$f}]] |"
} }
puts $o "
## Limits and what is open
- UOD1 targets 5 Gb/s; this shifter does not reach it (see the toggle table): the hv NMOS
  pull-downs see only the 1.2 V input on their gates and must overpower the latch PMOS, and the
  hv buffer stages into the 0.5 pF gate are slow. In the demonstrator column the serial
  stream runs at the column's shift rate (docs/demonstrator.md), far below this limit.
- Duty-cycle distortion: tpHL exceeds tpLH (the XB rise waits for X to fall), which shortens
  1-bits at high data rates.
- Supply sequencing (VDDA up without VDD) is not simulated."
}
cml {
lassign [lindex [sel $lines load] 0] - rt - cp - rate
puts $o "# cml: plain CML driver (SAPIX link block)

The conventional current-mode driver for comparison with UOD1: an sg13_hv_nmos switch pair
MNA/MNB (40 x 8 um fingers each, L 0.45 um; gates IP/IPB at CMOS levels) steers a constant tail
MNt (150 x 8 um, mirrored 30:1 from Mr, Iref through the rppd Rref from VDD) into the emitters
of an npn13G2 common-base pair QA/QB (Nx = 10, bases at VB = VT - Ik Rk, Rk rppd, Ik from Mk);
the collectors are the outputs OUTN/OUTP. RiA/RiB (rppd 0.5 x 20 um) keep a small idle current
in the off npn so that its emitter stays near VB - VBE and its VCE below BVceo.
Macro $w x $h um (LEF `lib/lef/cml.lef`); pins IP, IPB, VT, VDD, OUTP, OUTN, VSS. VDD = 2.5 V.
Load (stated): each output $rt ohm to VT (50 ohm line terminated at both ends) and a
$cp fF pad capacitance to VSS.

All figures were measured by `cells/link/cml/bench.tcl` (`tcl/drvbench.tcl`) on the netlist
extracted by klayout-pex (2.5D, $ncap coupling capacitors; the fingers of each MOS merged into
one device with m = fingers); tt = mos_tt, hbt_typ, res_typ; ss = mos_ss, hbt_wcs, res_wcs.

## Test (run by make test)
OUTN and OUTP move with IP as the Verilog model `cells/link/cml/cml.v` says (OUTP = IP), by at
least 0.1 V (smallest margin measured: tt [lindex [sel $lines polarity tt] 0 0] V, ss [lindex [sel $lines polarity ss] 0 0] V);
single-ended swing of OUTN and OUTP within 0.50..0.90 V at every DC point (VT 2.0/2.5/3.0 V,
-40/25/125 C, tt and ss; the stated swing VS = 0.76 V of docs/link-budget.md is the nominal
aim, and the tail, mirrored from an rppd reference, moves with the resistor corner and, through
its headroom, with VT) and an open PRBS7 eye. Result of this build: **[expr {[lindex [lindex [sel $lines fails] 0] 0] == 0 ? "passed" : "FAILED"}]**.
"
drvsheet $o $lines
puts $o "
## Beside the paper (Elrabaa et al., 0.8 um BiCMOS, 5 V; context only)
The paper's plain CML driver took 125 mW at 5 V (its UOD1 75 mW) for a 0.8 V swing into the
same double termination. Ours: the on-chip and supply power columns above, at VDD 2.5 V and
VT 2.0..3.0 V."
}
}
# the logic function from the block's Verilog model: every input state in Icarus
set vm $root/cells/link/$block/$block.v
if {[file exists $vm]} {
    set fh [open $vm]; set vt [read $fh]; close $fh
    set ins {}; set outs {}
    foreach {- d names} [regexp -all -inline -line {^\s*(input|output)\s+([^;]+);} $vt] {
        foreach n [split $names ,] { lappend [expr {$d eq "input" ? "ins" : "outs"}] [string trim $n] }
    }
    set tb [open $bdir/truth_tb.v w]
    puts $tb "module truth_tb;\n  reg \[[expr {[llength $ins]-1}]:0\] v;\n  wire [join $outs {, }];"
    set conn {}
    set k [expr {[llength $ins]-1}]
    foreach i $ins { lappend conn ".$i\(v\[$k\])"; incr k -1 }
    foreach x $outs { lappend conn ".$x\($x\)" }
    puts $tb "  $block dut ([join $conn {, }]);"
    puts $tb "  integer k;\n  initial for (k = 0; k < [expr {1 << [llength $ins]}]; k = k + 1) begin v = k; #1 \$display(\"T %b [string repeat %b [llength $outs]]\", v, [join $outs {, }]); end\nendmodule"
    close $tb
    exec iverilog -o $bdir/truth_tb.vvp $bdir/truth_tb.v $vm
    puts $o "\n## Logic function\nFrom \`cells/link/$block/$block.v\`, the logic model the bench checks the extracted netlist\nagainst, run in Icarus over every input state[expr {[llength $ins] > 1 ? " (for a differential input pair, the rows with both inputs equal are the model's convention, not a defined input)" : ""}].\n"
    puts $o "| [join [concat $ins $outs] { | }] |\n|[string repeat ---| [llength [concat $ins $outs]]]"
    foreach l [split [exec vvp -n $bdir/truth_tb.vvp] \n] {
        if {[regexp {^T (\S+) (\S+)} $l -> iv ov]} { puts $o "| [join [split $iv$ov ""] { | }] |" }
    }
}
if {$picdir ne ""} {
    set prel [string map [list $root/ ""] [file normalize $picdir]]
    puts $o "\n## Layout and schematic\nRendered by \`make\` into \`$prel/\` (build folder, not committed: run \`make\` to see them).\n"
    puts $o "!\[layout of $block\](../../$prel/layout.png)\n\n!\[schematic of $block\](../../$prel/schematic.svg)"
    if {[file isdir $root/build/link/$block/plots] || $block in {cml uod1 uib}} {
        puts $o "\nEye and Fmax plots of the bench: \`make plots\` renders them into \`build/link/$block/plots/\`."
    }
}
close $o
puts "datasheet $out"
