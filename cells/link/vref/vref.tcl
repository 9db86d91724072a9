# Vref generator layout (SAPIX link block). Run by flow/magic.tcl:
#   Q1 npn13G2 VBE multiplier, R/2 = R1a+R1b and R = R2a..R2d (rppd units 0.5 x 20 um),
#   Rs = two units in parallel from E to D, Qd a diode-connected npn13G2 from D to VSS (the
#   temperature-compensating diode), Mp1 sg13_hv_pmos (S = VT, D = E, G = VSS) in an ntap
#   ring at VT.
# Metal2 runs horizontal (tracks), Metal1 and Metal3 vertical.
sx::begin vref

# --- resistor row: units at x = 2i, PLUS (bottom) pad y -0.43..-0.13, MINUS (top) 20.13..20.43
set rb -0.28 ; set rt 20.28
for {set i 0} {$i < 8} {incr i} { sx::dev R$i sapix_dev_ru [expr {2.0*$i}] 0 }
proc rx {i} { expr {2.0*$i + 0.25} }
# serpentine straps: top R0-R1 (n1), bottom R1-R2 (VREF), top R2-R3, bottom R3-R4,
# top R4-R5 (n4), bottom R5-R6-R7 (E); R6 and R7 (Rs, in parallel) joined on top (D)
foreach {a b y} [list 0 1 $rt  1 2 $rb  2 3 $rt  3 4 $rb  4 5 $rt  5 7 $rb  6 7 $rt] {
    sx::wire metal1 0.3 [rx $a] $y [rx $b] $y
}

# --- tracks (Metal2)
set yVT -1.5 ; set yVREF -2.3 ; set yE -3.1 ; set yVSS -14.0
# --- devices
set qx 6.0 ; set qy -9.0
sx::dev Q1 sapix_dev_q1 $qx $qy
set mp [sx::mos MP1 sg13_hv_pmos 14.0 -9.0 w 0.8 l 1.2 nf 1]
# diode Qd (C = B = D, E = VSS) above-right of the resistor row
set dx 18.5 ; set dy 16.0
sx::dev QD sapix_dev_q1 $dx $dy
set gp [sx::hookup $mp $yE -12.2 1]
lassign [dict get $mp cols] mpd mps

# VT: R0 bottom, Q1 collector, Mp1 source/ntap ring
sx::wire metal1 0.3 [rx 0] $rb [rx 0] $yVT
sx::via 1 [rx 0] $yVT
sx::wire metal1 0.3 $qx [expr {$qy + 1.13}] $qx $yVT
sx::via 1 $qx $yVT
set xs 15.3
sx::wire metal2 0.3 $mps -12.2 $xs -12.2
sx::via 2 $xs -12.2
sx::wire metal3 0.3 $xs -12.2 $xs $yVT
sx::via 2 $xs $yVT
sx::wire metal2 0.3 -2.0 $yVT $xs $yVT

# VREF: R1/R2 bottom strap, Q1 base
sx::wire metal1 0.3 3.25 $rb 3.25 $yVREF
sx::via 1 3.25 $yVREF
sx::wire metal1 0.24 [expr {$qx - 0.9}] [expr {$qy - 1.14}] 1.5 [expr {$qy - 1.14}] 1.5 $yVREF
sx::via 1 1.5 $yVREF
sx::wire metal2 0.3 -2.0 $yVREF 3.25 $yVREF

# E: R5/R6 bottom strap, Q1 emitter (Metal2), Mp1 drain (its drain bar is on yE)
sx::wire metal1 0.3 11.25 $rb 11.25 $yE
sx::via 1 11.25 $yE
sx::wire metal2 0.3 [expr {$qx + 0.7}] $qy 10.5 $qy
sx::via 2 10.5 $qy
sx::wire metal3 0.3 10.5 $qy 10.5 $yE
sx::via 2 10.5 $yE
sx::wire metal2 0.3 10.5 $yE $mpd $yE

# D: R6/R7 top strap to the diode's collector and base (Metal1)
sx::wire metal1 0.3 [rx 7] $rt 16.0 $rt 16.0 [expr {$dy - 1.14}] [expr {$dx - 0.9}] [expr {$dy - 1.14}]
sx::wire metal1 0.3 16.0 [expr {$dy + 1.13}] [expr {$dx - 0.9}] [expr {$dy + 1.13}]

# VSS: diode emitter (Metal2) and its substrate tap, Mp1 gate, Q1 substrate tap, bottom track
sx::via 2 $dx $dy
sx::stack12 $dx [expr {$dy - 2.88}]
sx::wire metal3 0.3 $dx $dy $dx $yVSS
sx::via 2 $dx $yVSS
lassign $gp gx gy
sx::wire metal3 0.3 $gx $gy $gx $yVSS
sx::via 2 $gx $yVSS
sx::via 1 $qx [expr {$qy - 2.88}]
sx::wire metal2 0.3 $qx [expr {$qy - 2.88}] $qx $yVSS
sx::wire metal2 0.3 -2.0 $yVSS $dx $yVSS

# pins
sx::pin VT   metal2 -2.0 [expr {$yVT-0.15}] -1.4 [expr {$yVT+0.15}] inout signal
sx::pin VREF metal2 -2.0 [expr {$yVREF-0.15}] -1.4 [expr {$yVREF+0.15}] output signal
sx::pin VSS  metal2 -2.0 [expr {$yVSS-0.15}] -1.4 [expr {$yVSS+0.15}] inout ground
