# UOD1 driver layout (SAPIX link block; the paper's UOD1 re-sized for SG13G2). Run by flow/magic.tcl.
#   row 1 (y 0, NMOS and MOS capacitors): Mn1, Mn2 (predriver, Mn2 a weak keeper), Mcx (VC edge from IP), Mcn (VG
#     neutralisation), Mcg (VG decoupling), Mrep (cascode-gate replica)
#   row 2 (y 24): Mp1, Mpf (hv PMOS), Q1 (VC multiplier), Q2 (VREP multiplier), the
#     multiplier and bias resistors Ra1 Rb1 Ra2 Rb2 Rz Rg
#   a channel of Metal2 tracks (one a net) between the rows; every terminal rises on Metal3
#   the output stack on the right: Rs (bottom), Q3 npn13G2 Nx=10, the hv NMOS cascode Mc (top,
#     drain = OUT); VC and VG reach it on Metal4, Rkeep beside Q3
sx::begin uod1

set riser {} ; set tx {}
set nets {VSS VDD VT IP IPN VC B1 VREP B2 VG}
set i 0
foreach n $nets { set TY($n) [expr {8.0 + 0.8 * $i}] ; incr i }
# a Metal3 riser of NET at X from Y to the net's track; FROM: m2 (a Metal2 bar at Y), m1 (a
# Metal1 terminal), m3 (a Metal3 landing)
proc up {net x y from} {
    global TY riser tx
    switch $from { m2 { sx::via 2 $x $y } m1 { sx::stack12 $x $y } m3 {} }
    sx::wire metal3 0.3 $x $y $x $TY($net)
    sx::via 2 $x $TY($net)
    lappend riser [list $net $x [expr {min($y,$TY($net))}] [expr {max($y,$TY($net))}]]
    dict lappend tx $net $x
}
proc col {m i} { lindex [dict get $m cols] $i }
proc bars {m} { list [expr {[dict get $m gy] + 0.7}] [expr {[dict get $m ybot] - 0.65}] }
# the guard ring's corner via (sx::hookup) and a Metal3 riser 0.4 um left of it
proc ring {net m rx ry} {
    sx::wire metal2 0.3 $rx $ry [expr {$rx - 0.4}] $ry
    up $net [expr {$rx - 0.4}] $ry m2
}

# ---------------- row 1
set mn1 [sx::mos MN1 sg13_hv_nmos 1.8  0 w 4 l 0.45 nf 6]
set mn2 [sx::mos MN2 sg13_hv_nmos 11.0 0 w 1 l 0.45 nf 2]
set mcx [sx::mos MCX sg13_hv_nmos 20.0 0 w 10 l 10 nf 1]
set mcn [sx::mos MCN sg13_hv_nmos 32.3 0 w 5 l 8 nf 1]
set mcg [sx::mos MCG sg13_hv_nmos 60.2 0 w 10 l 10 nf 4]
set mrp [sx::mos MREP sg13_hv_nmos 92.2 0 w 8 l 0.45 nf 20]
foreach m [list $mn1 $mn2] d {IPN VC} g {IP IPN} {
    lassign [bars $m] dy sy
    lassign [sx::hookup $m $dy $sy 1] gx gy rx ry
    ring VSS $m $rx $ry
    up $d [col $m 2] $dy m2
    up $g $gx $gy m3
}
# capacitors: Mcx (D = S = VC, G = IP), Mcn (D = S = IP, G = VG), Mcg (D = S = VSS, G = VG)
foreach m [list $mcx $mcn] ds {VC IP} g {IP VG} {
    lassign [bars $m] dy sy
    lassign [sx::hookup $m $dy $sy 0] gx gy rx ry
    ring VSS $m $rx $ry
    up $ds [col $m 0] $dy m2
    up $ds [col $m 1] $sy m2
    up $g $gx $gy m3
}
lassign [bars $mcg] dy sy
lassign [sx::hookup $mcg $dy $sy 1] gx gy rx ry
ring VSS $mcg $rx $ry
up VSS [col $mcg 2] $dy m2
up VG $gx $gy m3
# replica: D = G = VG, S = VREP
lassign [bars $mrp] dy sy
lassign [sx::hookup $mrp $dy $sy 0] gx gy rx ry
ring VSS $mrp $rx $ry
up VG [col $mrp 2] $dy m2
up VG $gx $gy m3
up VREP [col $mrp 5] $sy m2
sx::wire metal2 0.3 [col $mrp 1] $sy [col $mrp end-1] $sy

# ---------------- row 2 (terminals go down to the channel)
set yP 24.0
set mp1 [sx::mos MP1 sg13_hv_pmos 52.21 $yP w 8 l 0.45 nf 6]
set mpf [sx::mos MPF sg13_hv_pmos 65.26 $yP w 8 l 0.45 nf 2]
foreach m [list $mp1 $mpf] d {IPN VC} g {IP IPN} {
    lassign [bars $m] dy sy
    lassign [sx::hookup $m $dy $sy 1] gx gy rx ry
    ring VDD $m $rx $ry
    up $d [col $m end] $dy m2
    up $g $gx $gy m3
}
# npn13G2 Nx=1: C, B (Metal1 bar led out to the left), E (Metal2 pad), S (substrate bar)
set yQ 22.5
foreach {name xq c b} {Q1 16.15 VC B1 Q2 26.45 VREP B2} {
    sx::dev $name sapix_dev_q1 $xq $yQ
    set yb [expr {$yQ - 1.14}]
    sx::wire metal1 0.24 [expr {$xq - 0.9}] $yb [expr {$xq - 3.7}] $yb
    up $b [expr {$xq - 3.7}] $yb m1
    sx::rect metal1 [expr {$xq - 0.75}] [expr {$yQ + 1.01}] [expr {$xq - 0.45}] [expr {$yQ + 1.65}]
    up $c [expr {$xq - 0.6}] [expr {$yQ + 1.5}] m1
    up VSS $xq $yQ m2
    up VSS [expr {$xq + 2.5}] [expr {$yQ - 2.88}] m1
}
# resistors: PLUS (bottom) and MINUS (top) bars
set yR 19.6
foreach {name cell x p mn top} {
    RA1 ra1 30.8 VC B1 3.64   RB1 rb 33.2 B1 VSS 9.88   RA2 ra2 38.05 VREP B2 2.97
    RB2 rb 40.45 B2 VSS 9.88   RZ rz 42.85 VT VREP 9.78   RG rg 45.25 VDD VG 2.28 } {
    sx::dev $name sapix_dev_$cell $x $yR
    up $p [expr {$x + 0.2}] [expr {$yR - 0.28}] m1
    up $mn [expr {$x + 0.85}] [expr {$yR + $top}] m1
}

# ---------------- output stack
set x0 112.0
set yRs -8.0
sx::dev RS sapix_dev_rs $x0 $yRs
set qx [expr {$x0 + 20}] ; set qy -1.8
sx::dev Q3 sapix_dev_q10 $qx $qy
set mx [expr {$x0 + 33}] ; set my 14.1
set mc [sx::mos MC sg13_hv_nmos $mx $my w 20 l 0.45 nf 84]
lassign [bars $mc] cdy csy
lassign [sx::hookup $mc $cdy $csy 0] cgx cgy crx cry
lassign [list [col $mc 0] [col $mc end]] c1 c2
# X: the source bar widened, Metal2 straps down to Q3's collector bar and to Rkeep's top
sx::rect metal2 $c1 [expr {$csy - 1.0}] $c2 [expr {$csy + 0.15}]
set yC [expr {$qy + 1.24}]
foreach dx {0 4.5 9 13.5 17} {
    set x [expr {$qx + $dx}]
    sx::rect metal2 [expr {$x - 0.5}] [expr {$yC - 0.15}] [expr {$x + 0.5}] $csy
    for {set xc [expr {$x - 0.3}]} {$xc <= $x + 0.31} {set xc [expr {$xc + 0.6}]} {
        lappend ::sx::cuts [list via1 [expr {$xc-0.1}] [expr {$yC-0.1}] [expr {$xc+0.1}] [expr {$yC+0.1}]]
    }
}
sx::rect metal1 [expr {$qx - 0.9}] [expr {$yC - 0.22}] [expr {$qx + 17.5}] [expr {$yC + 0.22}]
set xk [expr {$qx + 21.25}] ; set yK -4.5
sx::dev RKEEP sapix_dev_rkeep [expr {$xk - 0.25}] $yK
sx::via 1 $xk [expr {$yK + 4.28}]
sx::rect metal2 [expr {$xk - 0.15}] [expr {$yK + 4.28}] [expr {$xk + 0.15}] $csy
# E: Q3's emitter pad down to Rs's top bar (Metal2 straps, Via1 rows on the bar)
set yE [expr {$yRs + 1.78}]
foreach dx {1 5 9 13 17} {
    set x [expr {$qx + $dx - 0.5}]
    sx::rect metal2 [expr {$x - 0.5}] [expr {$yE - 0.15}] [expr {$x + 0.5}] [expr {$qy - 0.5}]
    for {set xc [expr {$x - 0.3}]} {$xc <= $x + 0.31} {set xc [expr {$xc + 0.6}]} {
        lappend ::sx::cuts [list via1 [expr {$xc-0.1}] [expr {$yE-0.1}] [expr {$xc+0.1}] [expr {$yE+0.1}]]
    }
}
# VSS: a Metal2 bar on Rs's bottom bar (Via1 row), from the channel's drop to the right end
set yV [expr {$yRs - 0.28}]
set xv1 103.0 ; set xv2 [expr {$x0 + 60.0}]
sx::rect metal2 $xv1 [expr {$yV - 0.5}] $xv2 [expr {$yV + 0.5}]
for {set xc [expr {$x0 + 0.3}]} {$xc <= $xv2 - 0.3} {set xc [expr {$xc + 0.7}]} {
    lappend ::sx::cuts [list via1 [expr {$xc-0.1}] [expr {$yV-0.1}] [expr {$xc+0.1}] [expr {$yV+0.1}]]
}
sx::rect metal1 $x0 [expr {$yV - 0.15}] $xv2 [expr {$yV + 0.15}]
# Q3's substrate bar, Rkeep's bottom and Mc's ring down to the VSS bar
set yS [expr {$qy - 2.88}]
sx::via 1 [expr {$qx - 2.5}] $yS
sx::rect metal2 [expr {$qx - 2.65}] $yV [expr {$qx - 2.35}] $yS
sx::via 1 $xk [expr {$yK - 0.28}]
sx::rect metal2 [expr {$xk - 0.15}] $yV [expr {$xk + 0.15}] [expr {$yK - 0.28}]
sx::rect metal2 [expr {$crx - 0.15}] $yV [expr {$crx + 0.15}] $cry
# the channel's VSS track down to the bar
set xz 103.3
sx::wire metal2 0.3 95.0 $TY(VSS) $xz $TY(VSS)
dict lappend tx VSS $xz
sx::via 2 $xz $TY(VSS)
sx::wire metal3 0.3 $xz $TY(VSS) $xz $yV
sx::via 2 $xz $yV
# VC: Q3's base bar led out left, Metal4 to the channel's VC drop
set yB [expr {$qy - 1.14}]
set xb [expr {$qx - 4.0}]
sx::wire metal1 0.24 [expr {$qx - 0.9}] $yB $xb $yB
sx::stack12 $xb $yB
sx::via 3 $xb $yB
sx::rect metal3 [expr {$xb - 0.2}] [expr {$yB - 0.2}] [expr {$xb + 0.2}] [expr {$yB + 0.2}]
set xc 104.5
sx::wire metal4 0.3 $xb $yB $xc $yB
sx::via 3 $xc $yB
sx::wire metal3 0.3 $xc $yB $xc $TY(VC)
sx::via 2 $xc $TY(VC)
dict lappend tx VC $xc
# VG: Mc's gate landing, Metal4 to the channel's VG riser
set xg 105.7
sx::via 3 $cgx $cgy
sx::rect metal3 [expr {$cgx - 0.2}] [expr {$cgy - 0.2}] [expr {$cgx + 0.2}] [expr {$cgy + 0.2}]
sx::wire metal4 0.3 $cgx $cgy $xg $cgy
sx::via 3 $xg $cgy
sx::wire metal3 0.3 $xg $cgy $xg $TY(VG)
sx::via 2 $xg $TY(VG)
dict lappend tx VG $xg
# OUT: the drain bar widened upwards, the pin on it
sx::rect metal2 $c1 [expr {$cdy - 0.15}] $c2 [expr {$cdy + 1.0}]

# ---------------- tracks, risers checked against each other
set xL -1.0
foreach n $nets {
    set xs [dict get $tx $n]
    set a [tcl::mathfunc::min {*}$xs] ; set b [tcl::mathfunc::max {*}$xs]
    if {$n in {VDD VT IP}} { set a $xL }
    sx::wire metal2 0.3 $a $TY($n) $b $TY($n)
}
set bad {}
foreach r1 $riser {
    foreach r2 $riser {
        lassign $r1 n1 x1 a1 b1 ; lassign $r2 n2 x2 a2 b2
        if {$n1 ne $n2 && abs($x1 - $x2) < 0.55 && $a1 < $b2 + 0.35 && $a2 < $b1 + 0.35} {
            lappend bad "$n1@$x1/$n2@$x2"
        }
    }
}

if {[llength $bad]} { error "risers collide: $bad" }
# internal nets labelled (the bench reads their DC voltages on the extracted netlist)
proc tag {name layer x y} {
    box [sx::um [expr {$x-0.1}]] [sx::um [expr {$y-0.1}]] [sx::um [expr {$x+0.1}]] [sx::um [expr {$y+0.1}]]
    label $name FreeSans 0.1um 0 0 0 c $layer
}
foreach n {VC B1 VREP B2 VG} { tag $n metal2 [expr {[tcl::mathfunc::min {*}[dict get $tx $n]] + 0.3}] $TY($n) }
tag QX metal2 [expr {$qx + 9}] [expr {$csy - 0.5}]
tag QE metal2 [expr {$qx + 0.5}] [expr {$yE + 1.0}]

# ---------------- pins
foreach n {VDD VT} c {power signal} d {inout inout} {
    sx::pin $n metal2 $xL [expr {$TY($n) - 0.15}] [expr {$xL + 0.6}] [expr {$TY($n) + 0.15}] $d $c
}
# IP: a Metal3 drop from its track to the macro's bottom edge (between Mn1's ring and gate
# risers), the pin there (the column's router reaches it from below, as the old UOD1's IP)
set xip -0.6 ; set ybot [expr {$yV - 0.5}]
sx::via 2 $xip $TY(IP)
sx::wire metal3 0.3 $xip $TY(IP) $xip $ybot
sx::pin IP metal3 [expr {$xip - 0.15}] $ybot [expr {$xip + 0.15}] [expr {$ybot + 0.6}] input signal
sx::pin VSS metal2 $xv1 [expr {$yV - 0.5}] [expr {$xv1 + 1.0}] [expr {$yV + 0.5}] inout ground
sx::pin OUT metal2 $c1 [expr {$cdy - 0.15}] $c2 [expr {$cdy + 1.0}] output signal
