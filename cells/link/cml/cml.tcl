# Plain CML driver layout (SAPIX link block). Run by flow/magic.tcl.
#   MNt  tail, sg13_hv_nmos 150 x 8 um fingers, centre (0,0); sources = VSS (ring)
#   MNA/MNB switch pair, 40 x 8 um each, above MNt; sources = T, drains = XA/XB
#   QA/QB npn13G2 Nx=10 (kit PCell) above the switches: E = XA/XB, C = OUTN/OUTP, B = VB
#   RiA/RiB rppd 0.5 x 20 um idle resistors XA/XB -> VSS, beside the switches
#   MDA/MDB half-size dummy switches (10 x 16 um) between the switches, drain and source on
#     XA/XB, gates on IPB/IP (Metal4): they cancel the charge the switch gates kick into XA/XB
#   bias column on the left: Mr (diode, NB), Mk (VB sink), Rref (VDD -> NB), Rk (VT -> VB)
# Metal2 horizontal bars and straps, Metal3 vertical drops (VSS, IP, IPB, NB), Metal4 for VB.
sx::begin cml

proc bar {layer x1 y1 x2 y2} { sx::rect $layer $x1 $y1 $x2 $y2 }

# ---------------- devices
set mt [sx::mos MNT sg13_hv_nmos 0 0 w 8 l 0.45 nf 150]
set ma [sx::mos MNA sg13_hv_nmos -30 16 w 8 l 0.45 nf 40]
set mb [sx::mos MNB sg13_hv_nmos 30 16 w 8 l 0.45 nf 40]
set mda [sx::mos MDA sg13_hv_nmos -6 15.1 w 16 l 0.45 nf 10]
set mdb [sx::mos MDB sg13_hv_nmos 6 15.1 w 16 l 0.45 nf 10]
set mr [sx::mos MR sg13_hv_nmos -75 0 w 8 l 0.45 nf 5]
set mk [sx::mos MK sg13_hv_nmos -75 14 w 8 l 0.45 nf 5]
set qy 25.0 ; set qxa -38.3 ; set qxb 21.7
sx::dev QA sapix_dev_q10 $qxa $qy
sx::dev QB sapix_dev_q10 $qxb $qy
# idle resistors: PLUS (bottom) pad centre on the switch drain bar (y 21.2)
set yX 21.2
sx::dev RIA sapix_dev_ri -56.0 [expr {$yX + 0.28}]
sx::dev RIB sapix_dev_ri  55.5 [expr {$yX + 0.28}]
set riTop [expr {$yX + 20.56}]
# bias resistors
sx::dev RK   sapix_dev_rk   -77.0 22.28
sx::dev RREF sapix_dev_rref -73.5 21.78

# ---------------- MOS hook-up (drain bars at +5.2, source bars at -3.2 from each centre)
lassign [sx::hookup $mt 5.2 -3.2 1] gtx gty
lassign [sx::hookup $ma [expr {16+5.2}] [expr {16-3.2}] 0] gax gay rax ray
lassign [sx::hookup $mb [expr {16+5.2}] [expr {16-3.2}] 0] gbx gby rbx rby
lassign [sx::hookup $mr 5.2 -3.2 1] grx gry rrx rry
lassign [sx::hookup $mk [expr {14+5.2}] [expr {14-3.2}] 1] gkx gky rkx rky
# widen the current-carrying bars to 1 um
proc span {m} { set c [dict get $m cols]; return [list [lindex $c 0] [lindex $c end]] }
lassign [span $mt] t1 t2
bar metal2 $t1 4.7 $t2 5.7
bar metal2 -82.0 -3.7 $t2 -2.7
foreach m [list $ma $mb] {
    lassign [span $m] a1 a2
    bar metal2 $a1 20.7 $a2 21.7
    bar metal2 $a1 12.3 $a2 13.3
}

# ---------------- T: switch sources (12.8) to tail drains (5.2), Metal2 straps
foreach x {-44 -38 -32 -26 -20 -15  16 22 28 34 40 45} {
    bar metal2 [expr {$x-0.5}] 5.2 [expr {$x+0.5}] 12.8
}

# ---------------- XA / XB: switch drains (21.2) to the npn emitters, and to RiA/RiB
set ye1 [expr {$qy - 0.785}]
foreach qx [list $qxa $qxb] {
    foreach dx {1 5 9 13 17} {
        set x [expr {$qx + $dx - 0.5}]
        bar metal2 [expr {$x-0.5}] $yX [expr {$x+0.5}] [expr {$ye1+0.3}]
    }
}
sx::wire metal2 0.3 -55.75 $yX [lindex [dict get $ma cols] 0] $yX
sx::via 1 -55.75 $yX
sx::wire metal2 0.3 [lindex [dict get $mb cols] end] $yX 55.75 $yX
sx::via 1 55.75 $yX

# ---------------- outputs: collector bars up on Metal1 straps to a Metal1+Metal2 bar (pin)
set yo1 [expr {$qy + 4.3}] ; set yo2 [expr {$qy + 5.3}]
foreach qx [list $qxa $qxb] name {OUTN OUTP} {
    foreach dx {0 4.5 9 13.5 17} {
        set x [expr {$qx + $dx}]
        bar metal1 [expr {$x-0.5}] [expr {$qy+1.1}] [expr {$x+0.5}] $yo2
    }
    bar metal1 [expr {$qx-0.9}] $yo1 [expr {$qx+17.5}] $yo2
    # one row of Via1 cuts along the bar, 0.7 um pitch
    set yc [expr {($yo1 + $yo2) / 2.0}]
    for {set x [expr {$qx-0.5}]} {$x <= $qx+17.2} {set x [expr {$x + 0.7}]} {
        lappend ::sx::cuts [list via1 [expr {$x-0.1}] [expr {$yc-0.1}] [expr {$x+0.1}] [expr {$yc+0.1}]]
    }
    sx::pin $name metal2 [expr {$qx-0.9}] $yo1 [expr {$qx+17.5}] $yo2 output signal
}

# ---------------- VSS: Metal3 drops onto the tail source bar (y -3.2)
set ysb -3.2
proc drop {x ytop} {
    global ysb
    sx::via 2 $x $ytop
    sx::wire metal3 0.3 $x $ytop $x $ysb
    sx::via 2 $x $ysb
}
drop $rax $ray
drop $rbx $rby
# npn substrate taps (Metal1 bar at qy-2.88)
set yt [expr {$qy - 2.8}]
foreach qx [list $qxa $qxb] {
    set x [expr {$qx - 2.5}]
    sx::via 1 $x $yt
    sx::rect metal2 [expr {$x-0.2}] [expr {$yt-0.2}] [expr {$x+0.2}] [expr {$yt+0.2}]
    drop $x $yt
}
# idle resistor tops
foreach x {-55.75 55.75} {
    sx::via 1 $x $riTop
    sx::rect metal2 [expr {$x-0.2}] [expr {$riTop-0.2}] [expr {$x+0.2}] [expr {$riTop+0.2}]
    drop $x $riTop
}
# Mk ring down to the Mr source bar (same x)
sx::via 2 $rkx $rky
sx::wire metal3 0.3 $rkx $rky $rkx $ysb
sx::via 2 $rkx $ysb

# ---------------- NB: Mr gate+drain, Mk gate, MNt gate, Rref PLUS
set yNB 8.0
sx::wire metal3 0.3 $grx $gry $grx 21.5 -73.0 21.5
sx::via 2 $grx 5.2
sx::via 2 $grx $yNB
sx::wire metal2 0.3 $grx $yNB $gtx $yNB
sx::via 2 $gtx $yNB
sx::wire metal3 0.3 $gtx $gty $gtx $yNB
sx::stack12 -73.0 21.5

# ---------------- VB: Mk drain bar, Rk PLUS, QA/QB bases (Metal4)
set yVB [expr {$qy - 1.14}]
sx::wire metal2 0.3 -76.0 [expr {14+5.2}] -76.0 $yVB
sx::via 1 -76.0 22.0
sx::via 2 -76.0 $yVB
sx::via 3 -76.0 $yVB
sx::rect metal3 -76.2 [expr {$yVB-0.2}] -75.8 [expr {$yVB+0.2}]
foreach qx [list $qxa $qxb] {
    set x [expr {$qx - 5.2}]
    sx::wire metal1 0.24 [expr {$qx - 0.9}] $yVB $x $yVB
    sx::stack12 $x $yVB
    sx::via 3 $x $yVB
    sx::rect metal3 [expr {$x-0.2}] [expr {$yVB-0.2}] [expr {$x+0.2}] [expr {$yVB+0.2}]
}
sx::wire metal4 0.3 -76.0 $yVB [expr {$qxb - 5.2}] $yVB

# ---------------- VT (Rk MINUS) and VDD (Rref MINUS) to the left edge
set yVT 25.76 ; set yVDD 27.56
sx::via 1 -76.0 $yVT
sx::wire metal2 0.3 -82.0 $yVT -76.0 $yVT
sx::via 1 -73.0 $yVDD
sx::wire metal2 0.3 -82.0 $yVDD -73.0 $yVDD

# ---------------- inputs: switch gates down on Metal3 to the bottom edge
set ybot -8.6
sx::wire metal3 0.3 $gax $gay $gax $ybot
sx::wire metal3 0.3 $gbx $gby $gbx $ybot

# ---------------- dummy switches: drain and source bars joined by a Metal2 strap outside the
# device and led to the switch drain bar (XA/XB); ring to VSS; gates to the opposite input
foreach m [list $mda $mdb] side {-1 1} {
    set c [dict get $m cols]
    set dy [expr {[dict get $m gy] + 0.7}] ; set sy [expr {[dict get $m ybot] - 0.65}]
    lassign [sx::hookup $m $dy $sy 0] gx gy rx ry
    set xs [expr {$side < 0 ? [lindex $c 0] - 0.9 : [lindex $c end] + 0.9}]
    set xe [expr {$side < 0 ? [lindex $c 0] : [lindex $c end]}]
    set xo [expr {$side < 0 ? [lindex $c 1] : [lindex $c end-1]}]
    sx::wire metal2 0.3 $xe $dy $xs $dy $xs $sy $xo $sy
    # to the switch drain bar (its end column at -13.4 / 13.4)
    set xj [expr {$side * 12.9}] ; set xm [expr {$side * 13.4}]
    sx::wire metal2 0.3 $xs $dy $xj $dy $xj $yX $xm $yX
    drop $rx $ry
    set dg($side) [list $gx $gy]
}
# MDA's gate -> IPB (MNB's gate riser), Metal4 at y 22.5; MDB's gate -> IP, Metal4 at y 21.8
foreach side {-1 1} y4 {22.5 21.8} gxo [list $gbx $gax] gyo [list $gby $gay] {
    lassign $dg($side) gx gy
    sx::wire metal3 0.3 $gx $gy $gx $y4
    sx::via 3 $gx $y4
    sx::wire metal4 0.3 $gx $y4 $gxo $y4
    sx::via 3 $gxo $y4
    sx::wire metal3 0.3 $gxo $gyo $gxo $y4
}

# ---------------- pins
sx::pin VSS metal2 -82.0 -3.7 -81.0 -2.7 inout ground
sx::pin VT  metal2 -82.0 [expr {$yVT-0.15}]  -81.4 [expr {$yVT+0.15}]  inout signal
sx::pin VDD metal2 -82.0 [expr {$yVDD-0.15}] -81.4 [expr {$yVDD+0.15}] inout power
sx::pin IP  metal3 [expr {$gax-0.15}] $ybot [expr {$gax+0.15}] [expr {$ybot+0.6}] input signal
sx::pin IPB metal3 [expr {$gbx-0.15}] $ybot [expr {$gbx+0.15}] [expr {$ybot+0.6}] input signal
