# sapix_dfrq_1: D flip-flop, rising edge, asynchronous active-low reset (drive 1), drawn dense
# (tcl/rowseq.tcl): a transmission-gate master-slave flip-flop with the reset in the feedback.
#   cn = !CLK                                  (I0, the one clock inverter)
#   master, open while CLK = 0: D -> m         (T1: NMOS gate cn, PMOS gate CLK)
#     mb = NAND(m, RN)                         (G1)
#     m  = !mb while CLK = 1                   (F1, clocked inverter)
#   slave, open while CLK = 1: mb -> s         (T2: NMOS gate CLK, PMOS gate cn)
#     sb = !s                                  (G2)
#     s  = NAND(sb, RN) while CLK = 0          (FB: clocked NAND; its RN PMOS is not clocked)
#   Q = !s                                     (Q inverter)
# RN = 0 forces mb = 1 and s = 1, so Q = 0 whatever CLK does; Q stays 0 after RN rises until
# the next rising CLK edge. CLK -> Q is CLK (T2's NMOS) or cn (T2's PMOS) -> s -> Q.
# Diffusion chains (columns | gates |), NMOS / PMOS:
#   I0  VSS |CLK| cn            VDD |CLK| cn
#   T1  D |cn| m                D |CLK| m
#   F1G1 m |CLK| x2 |mb| VSS |m| x1 |RN| mb      m |cn| x3 |mb| VDD |m| mb |RN| VDD
#   T2  mb |CLK| s  (0.74)      mb |cn| s
#   FB  VSS |RN| x5 |cn| x4 |sb| s               VDD |RN| s |CLK| x6 |sb| VDD
#   G2Q sb |s| VSS |s| Q (0.78) sb |s| VDD |s| Q (0.84)
# Wiring: Metal1 and poly, except CLK and RN. Common gates (CLK of I0, mb, m, RN, sb, s) are
# Metal1 verticals between the NMOS and PMOS gate pads; m reaches G1's gate on a poly track
# under the NMOS (through G1's NMOS gate finger); mb and s are joined across T2's PMOS on a
# poly track above the PMOS; s reaches G2 and the Q inverter on the poly track under the
# NMOS; cn runs on a poly track across the middle band. CLK runs on two Metal2 tracks
# (y 2.00 for the NMOS pads, 3.00 for the PMOS pads) and RN on one (y 2.50), joined to their
# Metal1 pins by Via1.
sx::begin sapix_dfrq_1
set P 0.51
set yA 2.00 ;# Metal2 CLK, NMOS pads
set yR 2.50 ;# Metal2 RN; poly cn
set yB 3.00 ;# Metal2 CLK, PMOS pads
# ---- chains
set k0 0.945
set n0 [rs::chain NI0 n $k0 0.74 1]
set p0 [rs::chain PI0 p $k0 0.84 1]
set k2 [expr {$k0 + $P + 0.895}]
set n1 [rs::chain NT1 n $k2 0.42 1]
set p1 [rs::chain PT1 p $k2 0.42 1]
set k4 [expr {$k2 + 2*$P}]
set n2 [rs::chain NFG n $k4 0.42 4]
set p2 [rs::chain PFG p $k4 0.50 4]
set k9 [expr {$k4 + 5*$P}]
set n3 [rs::chain NT2 n $k9 0.74 1]
set p3 [rs::chain PT2 p [expr {$k9 + 0.25}] 0.50 1]
set k11 [expr {$k9 + 2*$P + 0.31}]
set n4 [rs::chain NFB n $k11 0.42 3]
set p4 [rs::chain PFB p $k11 0.50 3]
set k15 [expr {$k11 + 4*$P + 0.28}]
set n5 [rs::chain NGQ n $k15 0.78 2]
set p5 [rs::chain PGQ p $k15 0.84 2]
proc fx {ch i} { return [lindex [dict get $ch fx] $i] }
proc cx {ch i} { return [lindex [dict get $ch cols] $i] }
# ---- rails
rs::col $n0 0 0;  rs::col $p0 0 5.04
rs::col $n2 2 0;  rs::col $p2 2 5.04;  rs::col $p2 4 5.04
rs::col $n4 0 0;  rs::col $p4 0 5.04;  rs::col $p4 3 5.04
rs::col $n5 1 0;  rs::col $p5 1 5.04
# ---- internal series nodes of 0.42 um NMOS: contact Metal1 lengthened to the minimum area
foreach {ch k} [list $n2 1 $n2 3 $n4 1 $n4 2] { rs::col $ch $k [expr {[dict get $ch m1] - 0.07}] }
# ---- inner gate pads (NMOS y 1.70, PMOS 3.29)
foreach {ch fs} [list $n0 {0} $p0 {0} $n1 {0} $p1 {0} $n2 {0 1 2 3} $p2 {0 1 2 3} $n3 {0} $p3 {0} \
                     $n4 {0 1 2} $p4 {0 1 2} $n5 {0 1} $p5 {0 1}] {
    foreach f $fs { set y([dict get $ch type]) [rs::inner $ch $f] }
}
set yn $y(n); set yp $y(p)
# Metal1 vertical between an NMOS and a PMOS gate pad (x1 below, x2 above)
proc gv {x1 x2 yn yp {w 0.16}} {
    set h [expr {$w/2.0}]
    rs::m1 [expr {$x1-$h}] [expr {$yn-0.08}] [expr {$x1+$h}] 2.60
    rs::m1 [expr {min($x1,$x2)-$h}] 2.44 [expr {max($x1,$x2)+$h}] 2.60
    rs::m1 [expr {$x2-$h}] 2.44 [expr {$x2+$h}] [expr {$yp+0.08}]
}
# stub from a gate pad to a Via1 (Metal2 track) or to a poly contact on the cn track
proc via_at {x y} {
    # Metal1 0.26 x 0.36 (on a vertical), Metal2 0.36 x 0.26 (on a track)
    sx::rect metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    sx::rect metal2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    lappend ::sx::cuts [list via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]]
}
proc stub {x ypad y {w 0.16}} { rs::m1 [expr {$x-$w/2}] [expr {min($ypad,$y)-0.08}] [expr {$x+$w/2}] [expr {max($ypad,$y)+0.08}] }
# ---- CLK: pin on I0's common gate; Metal2 A (NMOS pads) and B (PMOS pads)
set xclk [fx $n0 0]
row::pinspine CLK $xclk [expr {$yn-0.08}] [expr {$yp+0.08}] input
via_at $xclk $yA; via_at $xclk $yB
foreach x [list [fx $n2 0] [fx $n3 0]] { stub $x $yn $yA 0.26; via_at $x $yA }
foreach x [list [fx $p1 0] [fx $p4 1]] { stub $x $yp $yB 0.26; via_at $x $yB }
sx::wire metal2 0.26 $xclk $yA [fx $n3 0] $yA
sx::wire metal2 0.26 $xclk $yB [fx $p4 1] $yB
# ---- cn: I0's drains joined right of its gate pads, poly contact on the middle track
set xcn [expr {[cx $n0 1] + 0.14}]
rs::m1 [cx $n0 1] [dict get $n0 m1] [expr {$xcn+0.08}] [dict get $n0 m2]
rs::m1 [cx $p0 1] [dict get $p0 m1] [expr {$xcn+0.08}] [dict get $p0 m2]
rs::m1 [expr {$xcn-0.08}] [dict get $n0 m1] [expr {$xcn+0.08}] [dict get $p0 m2]
rs::pad $xcn $yR v
set cnx [list [fx $n1 0] [fx $n4 1]]
set cpx [list [fx $p2 0] [fx $p3 0]]
foreach x $cnx { stub $x $yn $yR; rs::pad $x $yR v }
foreach x $cpx { stub $x $yp $yR; rs::pad $x $yR v }
rs::poly $xcn [expr {$yR-0.065}] [fx $n4 1] [expr {$yR+0.065}]
# ---- D: pin left of T1's columns
set xd [expr {[cx $n1 0] - 0.19}]
rs::m1 $xd [dict get $n1 m1] [cx $n1 0] [dict get $n1 m2]
rs::m1 $xd [dict get $p1 m1] [cx $p1 0] [dict get $p1 m2]
row::pinspine D $xd [dict get $n1 m1] [dict get $p1 m2] input
# ---- m: T1's and F1's columns bridged on both rows, a vertical between the chains; down to a
# poly contact and along the lower track to G1's NMOS m gate (finger 2 of NFG)
set xm [expr {([cx $n1 1] + [cx $n2 0]) / 2.0}]
rs::m1 [cx $n1 1] [dict get $n1 m1] [cx $n2 0] [dict get $n1 m2]
rs::m1 [cx $p1 1] [dict get $p1 m1] [cx $p2 0] [dict get $p1 m2]
set ypcm 0.80
rs::m1 [expr {$xm-0.08}] [expr {$ypcm-0.13}] [expr {$xm+0.08}] [dict get $p1 m2]
rs::pad $xm $ypcm v
set ylo 0.55
rs::poly [expr {$xm-0.15}] [expr {$ylo-0.065}] [expr {$xm+0.15}] $ypcm
rs::poly [expr {$xm-0.065}] [expr {$ylo-0.065}] [fx $n2 2] [expr {$ylo+0.065}]
rs::outer $n2 2 [expr {$ylo-0.065}]
# ---- common gate verticals: mb (finger 1), m (finger 2), RN (finger 3) of F1G1
gv [fx $n2 1] [fx $p2 1] $yn $yp
gv [fx $n2 2] [fx $p2 2] $yn $yp
set xrn [expr {round(([fx $n2 3] - 0.24) / 0.48) * 0.48 + 0.24}]
# the pin sits in the middle band only, clear of G1's m pads beside its own pads
# (its vertical 0.055 left of the pads' centre, so that pin and vertical stay under 0.3 um wide)
set xv [expr {[fx $n2 3] - 0.055}]
gv $xv $xv $yn $yp
row::pinspine RN $xrn 1.96 2.95 input
via_at $xrn $yR
# FB's RN (finger 0) and sb (finger 2)
gv [fx $n4 0] [fx $p4 0] $yn $yp
via_at [fx $n4 0] $yR
sx::wire metal2 0.26 $xrn $yR [fx $n4 0] $yR
gv [fx $n4 2] [fx $p4 2] $yn $yp
# ---- mb: G1's NMOS output and T2's NMOS input bridged, a vertical up to T2's PMOS input;
# PMOS side: G1's PMOS output (mid-chain, up), T2's PMOS input and F1's PMOS mb gate (finger 1)
# on the upper poly track
set xmb [expr {([cx $n2 4] + [cx $n3 0]) / 2.0}]
rs::m1 [cx $n2 4] [dict get $n2 m1] [cx $n3 0] [dict get $n2 m2]
set xmb2 [expr {[cx $p3 0] - 0.14}]
rs::m1 [expr {$xmb-0.08}] [dict get $n2 m1] [expr {$xmb+0.08}] 2.96
rs::m1 [expr {$xmb-0.08}] 2.80 [expr {$xmb2+0.08}] 2.96
rs::m1 [expr {$xmb2-0.08}] 2.80 [expr {$xmb2+0.08}] [dict get $p3 m2]
set yhi 4.52
foreach {ch k} [list $p2 3 $p3 0 $p3 1 $p4 1] { set x [rs::col $ch $k [expr {$yhi+0.08}]]; rs::pad $x $yhi }
rs::outer $p2 1 [expr {$yhi+0.065}]
rs::poly [fx $p2 1] [expr {$yhi-0.065}] [cx $p3 0] [expr {$yhi+0.065}]
# ---- s: T2's NMOS output jogs right and up to T2's PMOS output; the upper track joins T2's
# PMOS output to FB's PMOS output (mid-chain); the lower track joins T2's NMOS output, FB's
# NMOS output (end) and the gates of G2 and the Q inverter (NMOS fingers, through to their
# PMOS fingers by verticals)
rs::poly [cx $p3 1] [expr {$yhi-0.065}] [cx $p4 1] [expr {$yhi+0.065}]
set xs [expr {[fx $p3 0] + 0.39}]
rs::m1 [cx $n3 1] [dict get $n3 m1] [expr {$xs+0.08}] [dict get $n3 m2]
rs::m1 [expr {$xs-0.08}] [dict get $n3 m1] [expr {$xs+0.08}] [dict get $p3 m2]
rs::m1 [cx $p3 1] [dict get $p3 m1] [expr {$xs+0.08}] [dict get $p3 m2]
rs::m1 [expr {$xs-0.08}] [expr {$ylo-0.13}] [expr {$xs+0.08}] [dict get $n3 m2]
rs::pad $xs $ylo v
set x [rs::col $n4 3 [expr {$ylo-0.08}]]; rs::pad $x $ylo
rs::poly $xs [expr {$ylo-0.065}] [fx $n5 1] [expr {$ylo+0.065}]
rs::outer $n5 0 [expr {$ylo-0.065}]
rs::outer $n5 1 [expr {$ylo-0.065}]
gv [fx $n5 0] [fx $p5 0] $yn $yp
gv [fx $n5 1] [fx $p5 1] $yn $yp
# ---- sb: G2's outputs (left ends of G2Q) joined left of their pads, over to FB's sb vertical
set xsb [expr {[cx $n5 0] - 0.14}]
rs::m1 [expr {$xsb-0.08}] [dict get $n5 m1] [cx $n5 0] [dict get $n5 m2]
rs::m1 [expr {$xsb-0.08}] [dict get $p5 m1] [cx $p5 0] [dict get $p5 m2]
rs::m1 [expr {$xsb-0.08}] [dict get $n5 m1] [expr {$xsb+0.08}] [dict get $p5 m2]
rs::m1 [fx $n4 2] 2.44 $xsb 2.60
# ---- Q: the inverter's drains (right ends of G2Q), pin on the 0.48 um grid right of its pads
set xq [expr {ceil(([cx $n5 2] + 0.185 - 0.24) / 0.48) * 0.48 + 0.24}]
rs::m1 [cx $n5 2] [dict get $n5 m1] $xq [dict get $n5 m2]
rs::m1 [cx $p5 2] [dict get $p5 m1] $xq [dict get $p5 m2]
row::pinspine Q $xq [dict get $n5 m1] [dict get $p5 m2] output
rs::finish [row::sites [expr {max($xq + 0.41, [cx $n5 2] + 0.57)}]]
