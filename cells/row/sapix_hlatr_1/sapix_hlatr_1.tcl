# sapix_hlatr_1: hit latch with reset (drive 1), drawn dense (tcl/rowseq.tcl):
#   QB = !(RN & (HIT | Q))   (OAI21)      Q = !QB   (inverter)
# RN = 0 pulls QB high, so Q = 0 whatever HIT does (reset dominates a hit); with RN = 1 a high
# HIT pulls QB low and Q high, and Q then holds itself through the OAI until the next reset.
# NMOS chain  VSS -RN- n1 -HIT- QB -Q- n1   (0.40 um)    inverter VSS -QB- Q  (0.64 um)
# PMOS chain  QB -RN- VDD -HIT- p1 -Q- QB   (0.50 um)    inverter VDD -QB- Q  (0.80 um)
# Wiring on Metal1 and poly (and one Metal2 hop joining n1 over the NMOS contacts); QB of the NMOS chain on
# a poly track under it to the inverter's NMOS gate and to a Metal1 feedthrough left of the
# chains that reaches the PMOS chain's QB; the PMOS QB columns on a poly track above the PMOS
# to the inverter's PMOS gate; RN, HIT and Q (fed back) on inner gate pads and Metal1
# verticals across the middle band.
sx::begin sapix_hlatr_1
set x0 0.96
set na [rs::chain NA n $x0 0.40 3]
set pa [rs::chain PA p $x0 0.50 3]
set xi [expr {$x0 + 2.04}]
set ni [rs::chain NI n $xi 0.64 1]
set pi [rs::chain PI p $xi 0.80 1]
lassign [dict get $na cols] c0 c1 c2 c3
lassign [dict get $na fx] f0 f1 f2
# inner pads: RN, HIT, Q on both chains
foreach f {0 1 2} { set yn [rs::inner $na $f]; set yp [rs::inner $pa $f] }
# rails: NMOS c0 (VSS), inverter VSS; PMOS c1 (VDD), inverter VDD
rs::col $na 0 0
rs::col $ni 0 0
rs::col $pa 1 5.04
rs::col $pi 0 5.04
# n1 (c1, c3) joined by a short Metal2 hop along the NMOS contact row (the one Metal2 shape)
set yc [expr {[dict get $na yc] - 0.03}]
sx::via 1 $c1 $yc 0.26 0.36
sx::via 1 $c3 $yc 0.26 0.36
sx::wire metal2 0.26 $c1 $yc $c3 $yc
# QB (NMOS c2) down to a poly contact on the lower QB track, 0.18 below the fingers' end caps
set ylo [expr {[dict get $na y1] - 0.51}]
rs::col $na 2 [expr {$ylo-0.08}]
rs::pad $c2 $ylo
# feedthrough left of the chains: poly contact on the track, Metal1 up to the PMOS c0 (QB)
set xf [expr {$x0 - 0.39}]
rs::pad $xf $ylo v
set yq [dict get $pa yc]
rs::m1 [expr {$xf-0.08}] [expr {$ylo-0.13}] [expr {$xf+0.08}] [expr {$yq+0.08}]
rs::m1 [expr {$xf-0.08}] [expr {$yq-0.08}] $c0 [expr {$yq+0.08}]
# the track on to the inverter's NMOS gate
set fi [rs::outer $ni 0 [expr {$ylo-0.065}]]
rs::poly $xf [expr {$ylo-0.065}] [expr {$fi+0.065}] [expr {$ylo+0.065}]
# upper QB track: PMOS c0 and c3 up to poly contacts, track on to the inverter's PMOS gate
set yhi 4.52
foreach k {0 3} {
    set x [rs::col $pa $k [expr {$yhi+0.08}]]
    rs::pad $x $yhi
}
set fp [rs::outer $pi 0 [expr {$yhi+0.065}]]
rs::poly $c0 [expr {$yhi-0.065}] [expr {$fp+0.065}] [expr {$yhi+0.065}]
# Q: the inverter's drains joined straight across the middle band (pin), fed back to the Q pads
set xq [lindex [dict get $ni cols] 1]
rs::m1 [expr {$xq-0.13}] [dict get $ni m1] [expr {$xq+0.13}] [dict get $pi m2]
rs::m1 $f2 2.40 3.60 2.60
rs::m1 [expr {$f2-0.08}] [expr {$yn-0.08}] [expr {$f2+0.08}] [expr {$yp+0.08}]
# pins RN, HIT on the 0.48 um grid over their pads; Q on the grid over the drains
row::pinspine RN 1.20 [expr {$yn-0.08}] [expr {$yp+0.08}] input
row::pinspine HIT 1.68 [expr {$yn-0.08}] [expr {$yp+0.08}] input
row::pinspine Q 3.60 1.0 4.1 output
rs::finish [row::sites [expr {$xq + 0.72}]]
