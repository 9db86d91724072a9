# SAPIX dense sequential cells (sourced in Magic after tcl/row.tcl): builders for cells drawn
# as a designer draws them, devices sharing diffusion and wired on Metal1 and poly only.
#
# A cell is two rows of diffusion chains: NMOS chains with their diffusion top at NT, PMOS
# chains with their diffusion bottom at PB, each one call of Magic's lv generator with nf
# fingers, separate gates and no gate contacts (conn_gates 0, topc 0, botc 0, guard 0), so
# that neighbouring devices of a chain share source/drain diffusion and contacts. Every gate
# contact is drawn by the cell: an "inner" pad (NMOS above its diffusion at NT+0.22, PMOS
# below at PB-0.22, both facing the middle band where Metal1 verticals join them) or a poly
# extension of the finger into the "outer" channel (below the NMOS, above the PMOS), where
# poly tracks run under the Metal1 rail straps. Diffusion columns go outward (to the rails or
# to Metal1 hops in the outer channels) unless the gate pads beside them leave room inward.
#   rs::chain NAME n|p X0 W NF   place a chain, first column at X0; returns a dict:
#                                cols fx (column / finger x), y1 y2 (diffusion), m1 m2
#                                (contact Metal1 y range), yc
#   rs::pad X Y ?DIR?            poly contact: poly 0.30 x 0.30, cut 0.16, Metal1 0.26 x 0.16
#                                (DIR h) or 0.16 x 0.26 (DIR v)
#   rs::inner CH F               inner gate pad of finger F (0-based) of chain CH
#   rs::poly X1 Y1 X2 Y2         poly rectangle; rs::m1 X1 Y1 X2 Y2 Metal1 rectangle
#   rs::col CH K Y               extend column K's contact Metal1 (0.26 wide) to Y
#   rs::finish W                 erase the generated cells' labels, frame, rails, LEF properties
namespace eval rs {
    variable NT 1.48
    variable PB 3.51
    variable PITCH 0.51
    variable gencells {}
}

proc rs::chain {name type x0 w nf} {
    variable NT; variable PB; variable PITCH; variable gencells
    set dev [expr {$type eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set p [dict create w $w l 0.13 nf $nf guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0]
    set c [sx::gencell $dev $p]
    lappend gencells $c
    # a generated device without gate contacts is centred on its origin
    set xc [expr {$x0 + $nf*$PITCH/2.0}]
    set yc [expr {$type eq "n" ? $NT - $w/2.0 : $PB + $w/2.0}]
    box 0 0 0 0
    getcell $c child 0 0 parent [sx::um $xc] [sx::um $yc]
    identify $name
    set cols {}; set fx {}
    for {set i 0} {$i <= $nf} {incr i} { lappend cols [expr {$x0 + $i*$PITCH}] }
    for {set i 0} {$i < $nf} {incr i} { lappend fx [expr {$x0 + ($i+0.5)*$PITCH}] }
    set h [expr {$w/2.0 - 0.07}]
    return [dict create type $type cols $cols fx $fx yc $yc y1 [expr {$yc-$w/2.0}] y2 [expr {$yc+$w/2.0}] \
        m1 [expr {$yc-$h}] m2 [expr {$yc+$h}]]
}

proc rs::m1 {x1 y1 x2 y2} { sx::rect metal1 $x1 $y1 $x2 $y2 }
proc rs::poly {x1 y1 x2 y2} { sx::rect poly $x1 $y1 $x2 $y2 }

# poly contact at X,Y; the cut goes in at sx::finish (metal painted later would erase it)
proc rs::pad {x y {dir h}} {
    sx::rect poly [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    if {$dir eq "h"} {
        sx::rect metal1 [expr {$x-0.13}] [expr {$y-0.08}] [expr {$x+0.13}] [expr {$y+0.08}]
    } else {
        sx::rect metal1 [expr {$x-0.08}] [expr {$y-0.13}] [expr {$x+0.08}] [expr {$y+0.13}]
    }
    lappend ::sx::cuts [list pc [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]]
}

# inner gate pad of finger F: NMOS above the diffusion, PMOS below; returns the pad y
proc rs::inner {ch f} {
    set x [lindex [dict get $ch fx] $f]
    if {[dict get $ch type] eq "n"} {
        set y [expr {[dict get $ch y2] + 0.22}]
        rs::poly [expr {$x-0.065}] [dict get $ch y2] [expr {$x+0.065}] $y
    } else {
        set y [expr {[dict get $ch y1] - 0.22}]
        rs::poly [expr {$x-0.065}] $y [expr {$x+0.065}] [dict get $ch y1]
    }
    rs::pad $x $y
    return $y
}

# poly extension of finger F outward to Y (a track there joins it)
proc rs::outer {ch f y} {
    set x [lindex [dict get $ch fx] $f]
    set e [expr {[dict get $ch type] eq "n" ? [dict get $ch y1] : [dict get $ch y2]}]
    rs::poly [expr {$x-0.065}] $y [expr {$x+0.065}] $e
    return $x
}

# column K's Metal1 extended to Y (0.26 wide, as the generator's contact metal)
proc rs::col {ch k y} {
    set x [lindex [dict get $ch cols] $k]
    set a [expr {min($y, [dict get $ch m1])}]
    set b [expr {max($y, [dict get $ch m2])}]
    rs::m1 [expr {$x-0.13}] $a [expr {$x+0.13}] $b
    return $x
}

# the generated devices' labels erased and the template drawn, as rg::finish does
proc rs::finish {W} {
    variable gencells
    lappend ::rg::gencells {*}$gencells
    set gencells {}
    return [rg::finish $W]
}

# ---- the flip-flop family (sapix_dfrq_1, sapix_tfrq_1, sapix_rcb_1): see sapix_dfrq_1.tcl for
# the circuit and the wiring. MODE d: D flip-flop (pin D); t: toggle (the master's input is s
# = !Q, on Metal2); rcb: toggle plus CON = !Q (an inverter right of the Q pin).
proc rs::fx {ch i} { return [lindex [dict get $ch fx] $i] }
proc rs::cx {ch i} { return [lindex [dict get $ch cols] $i] }
# Metal1 vertical between an NMOS and a PMOS gate pad (x1 below, x2 above)
proc rs::gv {x1 x2 yn yp {w 0.16}} {
    set h [expr {$w/2.0}]
    rs::m1 [expr {$x1-$h}] [expr {$yn-0.08}] [expr {$x1+$h}] 2.60
    rs::m1 [expr {min($x1,$x2)-$h}] 2.44 [expr {max($x1,$x2)+$h}] 2.60
    rs::m1 [expr {$x2-$h}] 2.44 [expr {$x2+$h}] [expr {$yp+0.08}]
}
proc rs::via_at {x y {w1 0.26}} {
    # Metal1 W1 x 0.36 (on a vertical), Metal2 0.36 x 0.26 (on a track)
    sx::rect metal1 [expr {$x-$w1/2}] [expr {$y-0.18}] [expr {$x+$w1/2}] [expr {$y+0.18}]
    sx::rect metal2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    lappend ::sx::cuts [list via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]]
}
proc rs::stub {x ypad y {w 0.16}} { rs::m1 [expr {$x-$w/2}] [expr {min($ypad,$y)-0.08}] [expr {$x+$w/2}] [expr {max($ypad,$y)+0.08}] }

proc rs::dff {mode} {
    set P 0.51
    set yA 2.00 ;# Metal2 CLK, NMOS pads
    set yR 2.50 ;# Metal2 RN; poly cn
    set yB 3.00 ;# Metal2 CLK, PMOS pads
    # ---- chains
    set k0 0.945
    # lfsr: the XOR D = A ^ B takes the first eight sites; D reaches T1 on poly tracks under
    # the clock inverter, whose devices are then narrower (their gate end caps clear the tracks)
    set wi {0.74 0.84}
    if {$mode eq "lfsr"} { set k0 [expr {$k0 + 3.84}]; set wi {0.50 0.50} }
    set n0 [rs::chain NI0 n $k0 [lindex $wi 0] 1]
    set p0 [rs::chain PI0 p $k0 [lindex $wi 1] 1]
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

    # stub from a gate pad to a Via1 (Metal2 track) or to a poly contact on the cn track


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
    if {$mode eq "d"} {
        row::pinspine D $xd [dict get $n1 m1] [dict get $p1 m2] input
    } elseif {$mode in {lfsr scb}} {
        rs::m1 [expr {$xd-0.13}] [dict get $n1 m1] [expr {$xd+0.13}] [dict get $p1 m2]
        if {$mode eq "lfsr"} { rs::xor2 0.945 lfsr $n1 $p1 }
    } else {
        # toggle: the master's input is s (= !Q), brought back from T2's PMOS output on Metal2
        # along the PMOS contact row (y of T2's PMOS contacts)
        rs::m1 [expr {$xd-0.13}] [dict get $n1 m1] [expr {$xd+0.13}] [dict get $p1 m2]
    }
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
    if {$mode in {t rcb}} {
        set yt [dict get $p3 yc]
        via_at $xd $yt
        via_at [cx $p3 1] $yt
        sx::wire metal2 0.26 $xd $yt [cx $p3 1] $yt
    }
    set W [row::sites [expr {max($xq + 0.41, [cx $n5 2] + 0.57)}]]
    if {$mode in {scb csb}} {
        # the XOR T = Q ^ CI right of the Q pin (Q on Metal2 at y 2.00 to its first input);
        # CO = Q & CI = NOR(!Q, !CI) right of it; scb: D = T, back to T1's input on Metal2 along
        # the PMOS contact row; csb: D = SH ? SI : T from the multiplexer right of CO (T on
        # Metal2 along the NMOS contact row, D back as for scb)
        set x [rs::xor2 [expr {$xq + 0.585}] scb]
        via_at $xq 2.00; via_at [dict get $x xa] 2.00
        sx::wire metal2 0.26 $xq 2.00 [dict get $x xa] 2.00
        set yt [dict get $p3 yc]
        lassign [rs::nor2co $x $yn $yp] W xco
        if {$mode eq "scb"} {
            set xdm [dict get $x xdd]
        } else {
            lassign [rs::mux2sh [expr {$xco + 0.52}] $yn $yp [dict get $x xdd]] W xdm
        }
        via_at $xd $yt; via_at $xdm $yt
        sx::wire metal2 0.26 $xd $yt $xdm $yt
    }
    if {$mode eq "rcb"} {
        # CON = !Q: an inverter right of the Q pin, its gate joined to the pin across the middle band
        set kc [expr {$xq + 0.44}]
        set n6 [rs::chain NCO n $kc 0.64 1]
        set p6 [rs::chain PCO p $kc 0.84 1]
        rs::col $n6 0 0; rs::col $p6 0 5.04
        rs::inner $n6 0; rs::inner $p6 0
        gv [fx $n6 0] [fx $p6 0] $yn $yp
        rs::m1 $xq 2.44 [fx $n6 0] 2.60
        set xc [expr {ceil(([cx $n6 1] + 0.185 - 0.24) / 0.48) * 0.48 + 0.24}]
        rs::m1 [cx $n6 1] [dict get $n6 m1] $xc [dict get $n6 m2]
        rs::m1 [cx $p6 1] [dict get $p6 m1] $xc [dict get $p6 m2]
        row::pinspine CON $xc [dict get $n6 m1] [dict get $p6 m2] output
        set W [row::sites [expr {max($xc + 0.41, [cx $n6 1] + 0.57)}]]
    }
    rs::finish $W

}

# The XOR of sapix_lfsr_1, D = A ^ B, left of the flip-flop (first column at 0.945):
#   NMOS  An |A| VSS |B| Bn   Bn |A| D   D |An| B     PMOS  An |A| VDD |B| Bn   Bn |An| D   D |A| B
# (inverters of A and B sharing the rail column, then two transmission gates: Bn -> D while
# A = 1, B -> D while A = 0). Pins A and B on the common gates of the inverters. Bn: the chain
# ends bridged, a vertical between them. The first transmission gate gets its gates from outer
# poly tracks: A under the NMOS (through the pin's NMOS finger), An over the PMOS (from An's
# PMOS column). An (left ends) also reaches the NMOS gate of the
# second gate on the poly track across the middle band; A its PMOS gate on Metal2 at y 3.00;
# B (right ends) the pin on Metal2 at y 2.50. D: the two chains' ends joined across the
# middle band and, under the NMOS, on a poly track to T1's input column.
proc rs::xor2 {c0 mode {n1 {}} {p1 {}}} {
    set nw [rs::chain NXI n $c0 0.42 2]
    set pw [rs::chain PXI p $c0 0.50 2]
    set nx [rs::chain NXR n [expr {$c0 + 3*0.51}] 0.42 1]
    set px [rs::chain PXR p [expr {$c0 + 3*0.51}] 0.50 1]
    set c4 [expr {$c0 + 5*0.51}]
    set ny [rs::chain NXS n $c4 0.42 1]
    set py [rs::chain PXS p $c4 0.50 1]
    rs::col $nw 1 0; rs::col $pw 1 5.04
    foreach f {0 1} { set yn [rs::inner $nw $f]; set yp [rs::inner $pw $f] }
    rs::inner $ny 0; rs::inner $py 0
    # pins
    gv [fx $nw 0] [fx $pw 0] $yn $yp 0.26
    if {$mode eq "lfsr"} { row::pinspine A [fx $nw 0] [expr {$yn-0.08}] [expr {$yp+0.08}] input }
    gv [fx $nw 1] [fx $pw 1] $yn $yp
    set xbp [expr {round(([fx $nw 1] - 0.24) / 0.48) * 0.48 + 0.24}]
    row::pinspine [expr {$mode eq "lfsr" ? "B" : "CI"}] $xbp [expr {$yn-0.08}] [expr {$yp+0.08}] input
    # A under the NMOS: pin finger 0 through to finger 2
    rs::outer $nw 0 0.485; rs::outer $nx 0 0.485
    rs::poly [fx $nw 0] 0.485 [fx $nx 0] 0.615
    # Bn: the chain ends bridged, a vertical between them
    set xbn [expr {([cx $nw 2] + [cx $nx 0]) / 2.0}]
    rs::m1 [cx $nw 2] [dict get $nw m1] [cx $nx 0] [dict get $nw m2]
    rs::m1 [cx $pw 2] [dict get $pw m1] [cx $px 0] [dict get $pw m2]
    rs::m1 [expr {$xbn-0.08}] [dict get $nw m1] [expr {$xbn+0.08}] [dict get $pw m2]
    # An: left ends joined left of the pads; over the PMOS to finger 2; across the middle band
    # (poly contact at y 2.50) to the NMOS gate of the second gate
    set xan [expr {[cx $nw 0] - 0.14}]
    rs::m1 [expr {$xan-0.08}] [dict get $nw m1] [cx $nw 0] [dict get $nw m2]
    rs::m1 [expr {$xan-0.08}] [dict get $pw m1] [cx $pw 0] [dict get $pw m2]
    rs::m1 [expr {$xan-0.08}] [dict get $nw m1] [expr {$xan+0.08}] [dict get $pw m2]
    set x [rs::col $pw 0 4.60]; rs::pad $x 4.52
    rs::outer $px 0 4.585
    rs::poly [cx $pw 0] 4.455 [fx $px 0] 4.585
    rs::pad $xan 2.50 v
    stub [fx $ny 0] $yn 2.50; rs::pad [fx $ny 0] 2.50 v
    rs::poly $xan 2.435 [fx $ny 0] 2.565
    # A to the PMOS gate of the second gate: Metal2 at y 3.00
    set xa [fx $nw 0]
    via_at $xa 3.00
    stub [fx $py 0] $yp 3.00 0.26; via_at [fx $py 0] 3.00
    sx::wire metal2 0.26 $xa 3.00 [fx $py 0] 3.00
    # B: right ends joined right of the pads, Metal2 at y 2.50 to the pin
    set xb [expr {[cx $ny 1] + 0.14}]
    rs::m1 [cx $ny 1] [dict get $ny m1] [expr {$xb+0.08}] [dict get $ny m2]
    rs::m1 [cx $py 1] [dict get $py m1] [expr {$xb+0.08}] [dict get $py m2]
    rs::m1 [expr {$xb-0.08}] [dict get $ny m1] [expr {$xb+0.08}] [dict get $py m2]
    via_at $xb 2.50; via_at $xbp 2.50
    sx::wire metal2 0.26 $xbp 2.50 $xb 2.50
    # D: the chains' ends bridged on both rows, a vertical between them, a poly contact under
    # the NMOS and the lower track to T1's NMOS input column
    set xdd [expr {([cx $nx 1] + [cx $ny 0]) / 2.0}]
    rs::m1 [cx $nx 1] [dict get $nx m1] [cx $ny 0] [dict get $nx m2]
    rs::m1 [cx $px 1] [dict get $px m1] [cx $py 0] [dict get $px m2]
    if {$mode eq "lfsr"} {
        rs::m1 [expr {$xdd-0.08}] 0.67 [expr {$xdd+0.08}] [dict get $px m2]
        rs::pad $xdd 0.80 v
        rs::poly [expr {$xdd-0.15}] 0.485 [expr {$xdd+0.15}] 0.80
        set x [rs::col $n1 0 0.47]; rs::pad $x 0.55
        rs::poly $xdd 0.485 [cx $n1 0] 0.615
    } else {
        rs::m1 [expr {$xdd-0.08}] [dict get $nx m1] [expr {$xdd+0.08}] [dict get $px m2]
    }
    return [dict create xdd $xdd xb $xb xbn $xbn xa [fx $nw 0] anx [fx $ny 0] right [cx $ny 1]]
}

# CO = NOR(An, Bn) = A & B of sapix_scb_1 and sapix_csb_1, right of the XOR (X: the dict
# rs::xor2 returns):
#   NMOS  CO |An| VSS |Bn| CO      PMOS  VDD |An| x |Bn| CO
# An on the XOR's poly track across the middle band, Bn on Metal2 at y 2.00; the NMOS's left
# CO column joins the right one on a poly track under the NMOS. Returns {cell width, CO pin x}.
proc rs::nor2co {x yn yp} {
    set c0 [expr {[dict get $x xb] + 0.39}]
    set n [rs::chain NCO n $c0 0.42 2]
    set p [rs::chain PCO p $c0 0.84 2]
    rs::col $n 1 0; rs::col $p 0 5.04
    rs::col $p 1 [expr {[dict get $p m1] - 0.0}]
    foreach f {0 1} { rs::inner $n $f; rs::inner $p $f; gv [fx $n $f] [fx $p $f] $yn $yp 0.26 }
    # An: the XOR's middle poly track on to a poly contact on the first gate vertical
    rs::pad [fx $n 0] 2.50 v
    rs::poly [dict get $x anx] 2.435 [fx $n 0] 2.565
    # Bn: Metal2 at y 2.00 from the XOR's Bn vertical
    via_at [dict get $x xbn] 2.00 0.21; via_at [fx $n 1] 2.00
    sx::wire metal2 0.26 [dict get $x xbn] 2.00 [fx $n 1] 2.00
    # CO: right ends joined right of the pads (pin); left NMOS end on the poly track under it
    set xco [expr {ceil(([cx $n 2] + 0.185 - 0.24) / 0.48) * 0.48 + 0.24}]
    rs::m1 [cx $n 2] [dict get $n m1] $xco [dict get $n m2]
    rs::m1 [cx $p 2] [dict get $p m1] $xco [dict get $p m2]
    row::pinspine CO $xco [dict get $n m1] [dict get $p m2] output
    foreach k {0 2} { set xx [rs::col $n $k 0.47]; rs::pad $xx 0.55 }
    rs::poly [cx $n 0] 0.485 [cx $n 2] 0.615
    # and on Metal2 over the VSS column: the poly alone left the left end off CO's metal, so
    # the LEF pin held a shape that only poly joined to the rest (flow/lefcheck.py)
    foreach k {0 2} { via_at [cx $n $k] 0.75 }
    sx::wire metal2 0.26 [cx $n 0] 0.75 [cx $n 2] 0.75
    return [list [row::sites [expr {max($xco + 0.41, [cx $n 2] + 0.57)}]] $xco]
}

# The multiplexer of sapix_csb_1, D = SH ? SI : T, first column at X0 (T: the XOR's output
# vertical at XT, brought on Metal2 along the NMOS contact row):
#   NMOS  SHn |SH| VSS   T |SHn| D   D |SH| SI      PMOS  SHn |SH| VDD   T |SH| D   D |SHn| SI
# SH pin on the inverter's common gate; SHn (left ends) on the poly track across the middle
# band to the crossed gates; SH on Metal2 at y 2.00 (NMOS pad) and 3.00 (PMOS pad); SI pin
# right of the right ends. Returns {cell width, x of the D vertical}.
proc rs::mux2sh {x0 yn yp xt} {
    # SH pin on the 0.48 um grid: the first finger lands on it
    set c0 [expr {ceil(($x0 + 0.255 - 0.24) / 0.48) * 0.48 + 0.24 - 0.255}]
    set na [rs::chain NMA n $c0 0.42 1]
    set pa [rs::chain PMA p $c0 0.50 1]
    set c2 [expr {$c0 + 0.51 + 0.56}]
    set nb [rs::chain NMB n $c2 0.42 1]
    set pb [rs::chain PMB p $c2 0.50 1]
    set c4 [expr {$c2 + 0.51 + 0.51}]
    set nc [rs::chain NMC n $c4 0.42 1]
    set pc [rs::chain PMC p $c4 0.50 1]
    rs::col $na 1 0; rs::col $pa 1 5.04
    foreach ch [list $na $pa $nb $pb $nc $pc] { rs::inner $ch 0 }
    gv [fx $na 0] [fx $pa 0] $yn $yp 0.26
    row::pinspine SH [fx $na 0] [expr {$yn-0.08}] [expr {$yp+0.08}] input
    # SHn: left ends joined left of the pads, poly contact at y 2.50, poly to the NMOS gate of
    # the first gate and the PMOS gate of the second
    set xs [expr {[cx $na 0] - 0.14}]
    rs::m1 [expr {$xs-0.08}] [dict get $na m1] [cx $na 0] [dict get $na m2]
    rs::m1 [expr {$xs-0.08}] [dict get $pa m1] [cx $pa 0] [dict get $pa m2]
    rs::m1 [expr {$xs-0.08}] [dict get $na m1] [expr {$xs+0.08}] [dict get $pa m2]
    rs::pad $xs 2.50 v
    stub [fx $nb 0] $yn 2.50; rs::pad [fx $nb 0] 2.50 v
    stub [fx $pc 0] $yp 2.50; rs::pad [fx $pc 0] 2.50 v
    rs::poly $xs 2.435 [fx $pc 0] 2.565
    # SH: Metal2 from the pin to the PMOS gate of the first gate (y 3.00), the NMOS gate of the
    # second (y 2.00)
    set xa [fx $na 0]
    via_at $xa 3.00; via_at $xa 2.00
    stub [fx $pb 0] $yp 3.00 0.26; via_at [fx $pb 0] 3.00
    stub [fx $nc 0] $yn 2.00 0.26; via_at [fx $nc 0] 2.00
    sx::wire metal2 0.26 $xa 3.00 [fx $pb 0] 3.00
    sx::wire metal2 0.26 $xa 2.00 [fx $nc 0] 2.00
    # T: the first gate's left ends joined left of the pads; Metal2 from the XOR along the
    # NMOS contact row
    set xtt [expr {[cx $nb 0] - 0.14}]
    rs::m1 [expr {$xtt-0.08}] [dict get $nb m1] [cx $nb 0] [dict get $nb m2]
    rs::m1 [expr {$xtt-0.08}] [dict get $pb m1] [cx $pb 0] [dict get $pb m2]
    rs::m1 [expr {$xtt-0.08}] [dict get $nb m1] [expr {$xtt+0.08}] [dict get $pb m2]
    set yt 1.26
    foreach xx [list $xt [cx $nb 0]] {
        sx::rect metal1 [expr {$xx-0.13}] [expr {$yt-0.17}] [expr {$xx+0.13}] [expr {$yt+0.17}]
        sx::rect metal2 [expr {$xx-0.18}] [expr {$yt-0.13}] [expr {$xx+0.18}] [expr {$yt+0.13}]
        lappend ::sx::cuts [list via1 [expr {$xx-0.1}] [expr {$yt-0.1}] [expr {$xx+0.1}] [expr {$yt+0.1}]]
    }
    sx::wire metal2 0.26 $xt $yt [cx $nb 0] $yt
    # D: the two gates' ends bridged, a vertical between them
    set xdm [expr {([cx $nb 1] + [cx $nc 0]) / 2.0}]
    rs::m1 [cx $nb 1] [dict get $nb m1] [cx $nc 0] [dict get $nb m2]
    rs::m1 [cx $pb 1] [dict get $pb m1] [cx $pc 0] [dict get $pb m2]
    rs::m1 [expr {$xdm-0.08}] [dict get $nb m1] [expr {$xdm+0.08}] [dict get $pb m2]
    # SI: right ends joined right of the pads, pin on the grid
    set xsi [expr {ceil(([cx $nc 1] + 0.185 - 0.24) / 0.48) * 0.48 + 0.24}]
    rs::m1 [cx $nc 1] [dict get $nc m1] $xsi [dict get $nc m2]
    rs::m1 [cx $pc 1] [dict get $pc m1] $xsi [dict get $pc m2]
    row::pinspine SI $xsi [dict get $nc m1] [dict get $pc m2] input
    return [list [row::sites [expr {max($xsi + 0.41, [cx $nc 1] + 0.57)}]] $xdm]
}
