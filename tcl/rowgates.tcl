# SAPIX multi-input row gates (sourced in Magic after tcl/row.tcl; uses row::frame, row::rails,
# row::lefprops and the row template constants, and changes none of them).
#
# Building blocks, all on the 5.04 um template, lv MOS (L 0.13) from Magic's generators with
# SEPARATE gates (conn_gates 0), NMOS in the ptap ring (gate row on top), PMOS in the ntap ring
# (gate row at the bottom), columns of both aligned so that finger i's NMOS and PMOS gate pads
# sit one above the other and a Metal1 vertical through the middle band joins them.
#   rg::pair  NAME C0 NFN WN NFP WP   the aligned pair; first diffusion column at C0
#   rg::nand2 NAME G WN WP ?MIRROR?   2-input NAND: gate verticals at G (G0) and G+0.48 (G1),
#                                     output vertical at G+0.96 (MIRROR 1: at G-0.48)
#   rg::inv   NAME XG WN WP           inverter fed from a Metal1 vertical at XG (gate bars on the
#                                     two gate rows), output vertical at XG+1.44
#   rg::via   X Y                     Via1 with a vertical Metal1 pad and a horizontal Metal2 pad
#   rg::m2    Y X1 X2 ...             Metal2 track at Y with a Via1 at every listed X
#   rg::m1h   Y X1 X2                 Metal1 jumper across the middle band
# Middle-band Metal2 tracks: y = 2.0, 2.5, 3.0 (pads 0.26 high, 0.24 apart).
# All gate and output verticals are 0.26 wide and centred on the 0.48 um pin grid; an output
# vertical sits 0.21 beside its drain column (clear of the neighbouring gate pad by 0.205).
namespace eval rg {
    variable PITCH 0.51   ;# generator column pitch for L 0.13 (checked in rg::pair)
    variable gencells {}
}

# The aligned pair of row::pair with separate gates. The generated cells are remembered so
# that rg::finish can erase their terminal labels: an internal node that no top-level shape
# names (the series node S1 of a stack) would otherwise surface as a port "S1" in extraction.
# (Erasing at once does not last: the generator redraws a cell of the same name when it is
# asked again.)
proc rg::pair {name c0 nfn wn nfp wp} {
    variable gencells
    set m [row::pair $name $c0 $wn $nfn $wp $nfp 0]
    lappend gencells [dict get $m ncell] [dict get $m pcell]
    foreach k {ncols pcols} {
        set c [dict get $m $k]
        if {abs([lindex $c 1] - [lindex $c 0] - $rg::PITCH) > 1e-6} { error "rg::pair $name: column pitch [expr {[lindex $c 1] - [lindex $c 0]}]" }
    }
    set cols {}
    for {set i 0} {$i <= max($nfn,$nfp)} {incr i} { lappend cols [expr {$c0 + $i*$rg::PITCH}] }
    return [dict create cols $cols nyc [dict get $m nyc] pyc [dict get $m pyc] ngy [dict get $m ngy] pgy [dict get $m pgy]]
}

# Via1 at X,Y: Metal1 pad 0.26 x 0.36 (end caps up/down, on a vertical), Metal2 pad 0.36 x 0.26.
proc rg::via {x y} {
    sx::rect metal1 [expr {$x-0.13}] [expr {$y-0.18}] [expr {$x+0.13}] [expr {$y+0.18}]
    sx::rect metal2 [expr {$x-0.18}] [expr {$y-0.13}] [expr {$x+0.18}] [expr {$y+0.13}]
    lappend ::sx::cuts [list via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]]
}

proc rg::m2 {y args} {
    set xs [lsort -real $args]
    sx::wire metal2 0.2 [lindex $xs 0] $y [lindex $xs end] $y
    foreach x $xs { rg::via $x $y }
}

proc rg::m1h {y x1 x2} { sx::wire metal1 0.26 $x1 $y $x2 $y }

# Rail straps: NMOS column down to VSS, PMOS column up to VDD.
proc rg::tovss {m c} { sx::rect metal1 [expr {$c-0.13}] 0 [expr {$c+0.13}] [dict get $m nyc] }
proc rg::tovdd {m c} { sx::rect metal1 [expr {$c-0.13}] [dict get $m pyc] [expr {$c+0.13}] $::row::H }

# Gate vertical at X (pin grid) joining the NMOS and PMOS gate pads of the finger whose pad
# centre is GX (within 0.03 of X).
proc rg::gatev {m x gx} {
    set ngy [dict get $m ngy]; set pgy [dict get $m pgy]
    sx::rect metal1 [expr {min($x,$gx)-0.13}] [expr {$ngy-0.08}] [expr {max($x,$gx)+0.13}] [expr {$ngy+0.08}]
    sx::rect metal1 [expr {min($x,$gx)-0.13}] [expr {$pgy-0.08}] [expr {max($x,$gx)+0.13}] [expr {$pgy+0.08}]
    sx::rect metal1 [expr {$x-0.13}] [expr {$ngy-0.08}] [expr {$x+0.13}] [expr {$pgy+0.08}]
}

# Output vertical at X (0.62 .. 4.42, as the row stage spines).
proc rg::outv {x} { sx::rect metal1 [expr {$x-0.13}] 0.62 [expr {$x+0.13}] 4.42 }

# 2-input NAND at G. Columns c0 = G-0.27, c1 = G+0.24, c2 = G+0.75.
# NMOS: series stack Y -G0- internal -G1- VSS; PMOS: S1 (c1) on VDD, D0/D2 (c0, c2) = Y,
# joined on Metal2 along the PMOS contact row. MIRROR 0: NMOS c2 = Y, c0 = VSS, output
# vertical at G+0.96; MIRROR 1: NMOS c0 = Y, c2 = VSS, output vertical at G-0.48.
# Returns a dict: g0 g1 (gate vertical x), y (output vertical x), cols, pair.
proc rg::nand2 {name g wn wp {mirror 0}} {
    set c0 [expr {$g - 0.27}]
    set m [rg::pair $name $c0 2 $wn 2 $wp]
    lassign [dict get $m cols] c0 c1 c2
    set pitch $rg::PITCH
    rg::gatev $m $g [expr {$c0 + $pitch/2}]
    rg::gatev $m [expr {$g + 0.48}] [expr {$c1 + $pitch/2}]
    rg::tovdd $m $c1
    set pyc [dict get $m pyc]
    sx::via 1 $c0 $pyc 0.26 0.36
    sx::via 1 $c2 $pyc 0.26 0.36
    sx::wire metal2 0.26 $c0 $pyc $c2 $pyc
    if {$mirror} {
        rg::tovss $m $c2
        set y [expr {$g - 0.48}]
    } else {
        rg::tovss $m $c0
        set y [expr {$g + 0.96}]
    }
    rg::outv $y
    return [dict create g0 $g g1 [expr {$g + 0.48}] y $y cols [list $c0 $c1 $c2] pair $m]
}

# Inverter fed from the Metal1 vertical at XG (which must span the two gate rows): columns
# c0 = XG+0.72 (source, to the rails) and c1 = XG+1.23 (drain); output vertical at XG+1.44.
proc rg::inv {name xg wn wp} {
    set c0 [expr {$xg + 0.72}]
    set m [rg::pair $name $c0 1 $wn 1 $wp]
    lassign [dict get $m cols] c0 c1
    set gx [expr {$c0 + $rg::PITCH/2}]
    set ngy [dict get $m ngy]; set pgy [dict get $m pgy]
    foreach gy [list $ngy $pgy] {
        sx::rect metal1 [expr {$xg-0.13}] [expr {$gy-0.08}] [expr {$gx+0.13}] [expr {$gy+0.08}]
    }
    rg::tovss $m $c0
    rg::tovdd $m $c0
    set y [expr {$xg + 1.44}]
    rg::outv $y
    return [dict create y $y cols [list $c0 $c1] pair $m]
}

# Cell width: the right edge on the site grid, the ring 0.31 clear of the last diffusion
# (as the row stages) and 0.24 right of the last vertical.
proc rg::width {xlastcol xlastv} {
    return [row::sites [expr {max($xlastv + 0.24, $xlastcol + 0.72)}]]
}

proc rg::finish {W} {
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
