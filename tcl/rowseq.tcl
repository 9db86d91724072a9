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

proc rs::finish {W} {
    variable gencells
    foreach cell [lsort -unique $gencells] {
        load $cell
        select top cell
        erase labels
    }
    set gencells {}
    load $::sx::top
    row::frame $W
    row::rails $W
    row::lefprops $W
    return $W
}
