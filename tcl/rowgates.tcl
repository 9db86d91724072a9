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

# Output vertical at X (0.96 .. 4.42, as the row stage spines).
proc rg::outv {x} { sx::rect metal1 [expr {$x-0.13}] 0.96 [expr {$x+0.13}] 4.42 }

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

# Cell width: the right edge on the site grid, the ring (centred on the edge) 0.21 clear of the last diffusion
# (as the row stages) and 0.24 right of the last vertical.
proc rg::width {xlastcol xlastv} {
    return [row::sites [expr {max($xlastv + 0.24, $xlastcol + $::row::XR)}]]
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

# 3-input NAND at G (gate verticals G, G+0.48, G+0.96). NMOS: series stack Y ... VSS;
# PMOS: three fingers in parallel. MIRROR 0: columns from c0 = G-0.30, NMOS c3 = Y, c0 = VSS,
# PMOS c1/c3 = Y, c0/c2 = VDD, output vertical at G+1.44 (0.21 right of c3);
# MIRROR 1: columns from c0 = G-0.27, NMOS c0 = Y, c3 = VSS, PMOS c0/c2 = Y, c1/c3 = VDD,
# output vertical at G-0.48. Returns a dict as rg::nand2 (g0 g1 g2 y cols pair).
proc rg::nand3 {name g wn wp {mirror 0}} {
    set c0 [expr {$g - ($mirror ? 0.27 : 0.30)}]
    set m [rg::pair $name $c0 3 $wn 3 $wp]
    lassign [dict get $m cols] c0 c1 c2 c3
    set pitch $rg::PITCH
    foreach k {0 1 2} c [list $c0 $c1 $c2] {
        rg::gatev $m [expr {$g + 0.48*$k}] [expr {$c + $pitch/2}]
    }
    set pyc [dict get $m pyc]
    if {$mirror} {
        set yc [list $c0 $c2]; set vdd [list $c1 $c3]; rg::tovss $m $c3
        set y [expr {$g - 0.48}]
    } else {
        set yc [list $c1 $c3]; set vdd [list $c0 $c2]; rg::tovss $m $c0
        set y [expr {$g + 1.44}]
    }
    foreach c $vdd { rg::tovdd $m $c }
    foreach c $yc { sx::via 1 $c $pyc 0.26 0.36 }
    sx::wire metal2 0.26 {*}[lindex $yc 0] $pyc [lindex $yc 1] $pyc
    rg::outv $y
    return [dict create g0 $g g1 [expr {$g + 0.48}] g2 [expr {$g + 0.96}] y $y cols [list $c0 $c1 $c2 $c3] pair $m]
}

# ---- gate-list cells (sequential cells and their composites)
# rg::cell GATES ?X0? places a list of gates left to right on the 0.48 um grid and wires
# their nets. Each gate is {NAME KIND {IN ...} OUT ?MIRROR?}, KIND n2 | n3 | inv, inputs in
# the order of the gate verticals (left to right), all lv MOS (NMOS 0.74 um, PMOS 0.9 um).
# A gate takes one vertical per input and one for its output (n2: 3 slots, n3: 4 slots, inv:
# input, two empty slots, output) and one empty slot before the next gate.
# Wiring of a net with two or more verticals: two verticals next to each other (no vertical
# between them) are joined by a Metal1 jumper across the middle band (y 2.5); any other net
# gets a Metal2 track (0.20 wide, Via1 cut on each of its verticals) on one of the four
# middle-band tracks y = 1.885, 2.295, 2.705, 3.115 (pitch 0.41: M2 width 0.20 + space
# 0.21; the cuts stay between the gate-contact rows), assigned left-edge first; two tracks
# on one y keep 0.96 um between their last and first cut. A cell whose nets need a fifth
# track stops with an error (reorder its gates). Returns a dict: net -> list of {X KIND}
# (KIND in | out), plus key "" -> the right edge needed (rg::width), and pin:NET -> the
# vertical chosen for each input pin NET listed in PINS.
set rg::TRACKS {1.885 2.295 2.705 3.115}
proc rg::cell {gates {pins {}}} {
    # the first diffusion column keeps 0.72 from the left edge (ring + pSD/Activ clearance):
    # an inverter's input vertical at 0.24, a NAND's first gate vertical at 1.20
    set k0 [lindex $gates 0 1]; set m0 [lindex $gates 0 4]
    set x [expr {$k0 eq "inv" ? 0.24 : ($m0 eq "1" ? 0.72 : 1.20)}]
    set lastcol -1e9
    set verts {}          ;# {x net kind}
    set last {}
    foreach gt $gates {
        lassign $gt name kind ins out mirror
        if {$mirror eq ""} { set mirror 0 }
        # first diffusion column relative to the gate's first vertical x; keep 0.90 from the
        # previous gate's last column (as two plain gates side by side)
        set off [expr {$kind eq "inv" ? 0.72 : ($mirror ? 0.21 : ($kind eq "n3" ? -0.30 : -0.27))}]
        while {$x + $off < $lastcol + 0.90 - 1e-6} { set x [expr {$x + 0.48}] }
        switch -- $kind {
            n2 - n3 {
                set n [llength $ins]
                if {$mirror} { set g [expr {$x + 0.48}] } else { set g $x }
                set d [rg::nand[string index $kind 1] $name $g 0.74 0.9 $mirror]
                for {set i 0} {$i < $n} {incr i} { lappend verts [list [dict get $d g$i] [lindex $ins $i] in] }
                lappend verts [list [dict get $d y] $out out]
                set xr [expr {$x + 0.48*$n}]
                set last [list [lindex [dict get $d cols] end] [expr {max($xr, [dict get $d y])}]]
                set lastcol [lindex [dict get $d cols] end]
                set x [expr {[lindex $last 1] + 0.96}]
            }
            inv {
                set d [rg::inv $name $x 0.74 0.9]
                set m [dict get $d pair]
                sx::rect metal1 [expr {$x-0.13}] [expr {[dict get $m ngy]-0.08}] [expr {$x+0.13}] [expr {[dict get $m pgy]+0.08}]
                lappend verts [list $x [lindex $ins 0] in]
                lappend verts [list [dict get $d y] $out out]
                set last [list [lindex [dict get $d cols] end] [dict get $d y]]
                set lastcol [lindex [dict get $d cols] end]
                set x [expr {[dict get $d y] + 0.96}]
            }
            default { error "rg::cell: unknown gate kind $kind" }
        }
    }
    set verts [lsort -real -index 0 $verts]
    # nets -> sorted vertical indices
    set nets [dict create]
    set i 0
    foreach v $verts { dict lappend nets [lindex $v 1] $i; incr i }
    set tracks {}   ;# {first_x last_x net xs}
    dict for {net idx} $nets {
        if {[llength $idx] < 2} continue
        set xs {}; foreach k $idx { lappend xs [lindex $verts $k 0] }
        if {[llength $idx] == 2 && [lindex $idx 1] - [lindex $idx 0] == 1} {
            rg::m1h 2.5 {*}$xs
        } else {
            lappend tracks [list [lindex $xs 0] [lindex $xs end] $net $xs]
        }
    }
    # input pins: on the net's gate vertical that the fewest other tracks cross; the top track
    # (y 3.115) is kept clear over it, 0.51 either side, so that a router's Via1 (Metal2
    # pad 0.29 x 0.20) lands on the pin above the tracks below
    set res [dict create]
    set pinx {}
    foreach p $pins {
        set best ""; set bn 1e9
        foreach k [dict get $nets $p] {
            if {[lindex $verts $k 2] ne "in"} continue
            set x [lindex $verts $k 0]
            set n 0
            foreach t $tracks { if {[lindex $t 2] ne $p && [lindex $t 0] < $x && [lindex $t 1] > $x} { incr n } }
            if {$n < $bn} { set bn $n; set best $x }
        }
        if {$best eq ""} { error "rg::cell: input $p has no gate vertical" }
        dict set res pin:$p $best
        lappend pinx $best
    }
    # track assignment: a search (tracks in order of their left end, slots tried bottom up)
    # for slots such that two tracks on one slot keep 0.96 between last and first cut, and
    # over every input pin (0.51 either side) the bottom or the top slot stays clear
    set tracks [lsort -real -index 0 $tracks]
    set ::rg::_sol {}
    if {![rg::_assign $tracks 0 {} $pinx]} {
        error "rg::cell: no assignment of [llength $tracks] nets to four Metal2 tracks that leaves every input pin reachable (reorder the gates)"
    }
    foreach t $tracks y $::rg::_sol { rg::trk $y {*}[lindex $t 3] }
    foreach v $verts { dict lappend res [lindex $v 1] [list [lindex $v 0] [lindex $v 2]] }
    dict set res "" [rg::width {*}$last]
    return $res
}

# Backtracking slot assignment for rg::cell: TRACKS {xa xb net xs} sorted by xa; SLOTS the
# slots chosen for the first I tracks; PINX the input pin verticals. Sets ::rg::_sol.
proc rg::_assign {tracks i slots pinx} {
    if {$i == [llength $tracks]} {
        # every pin keeps the bottom or the top slot clear
        set ybot [lindex $rg::TRACKS 0]; set ytop [lindex $rg::TRACKS end]
        foreach x $pinx {
            set bot 1; set top 1
            foreach t $tracks y $slots {
                if {$x > [lindex $t 0] - 0.51 && $x < [lindex $t 1] + 0.51} {
                    if {$y == $ybot} { set bot 0 }
                    if {$y == $ytop} { set top 0 }
                }
            }
            if {!$bot && !$top} { return 0 }
        }
        set ::rg::_sol $slots
        return 1
    }
    lassign [lindex $tracks $i] xa xb
    foreach y $rg::TRACKS {
        set ok 1
        foreach t [lrange $tracks 0 [expr {$i-1}]] yy $slots {
            if {$yy == $y && $xa - [lindex $t 1] < 0.96 - 1e-6} { set ok 0; break }
        }
        if {$ok && [rg::_assign $tracks [expr {$i+1}] [concat $slots $y] $pinx]} { return 1 }
    }
    return 0
}

# Metal2 track (0.20 wide) at Y with a Via1 cut on every listed vertical x; ends 0.15 past
# the outer cuts (the cut region is 0.20, Metal2 end cap 0.05).
proc rg::trk {y args} {
    set xs [lsort -real $args]
    sx::rect metal2 [expr {[lindex $xs 0]-0.15}] [expr {$y-0.10}] [expr {[lindex $xs end]+0.15}] [expr {$y+0.10}]
    foreach x $xs { lappend ::sx::cuts [list via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]] }
}

# Pins of a gate-list cell: inputs on the vertical rg::cell chose (given its PINS) or else
# the first gate vertical of their net (the gate-row span), outputs on their output
# vertical (0.96 .. 4.42).
proc rg::cellpins {res ins outs} {
    set ya1 1.62; set ya2 3.37
    foreach p $ins {
        if {[dict exists $res pin:$p]} { row::pinspine $p [dict get $res pin:$p] $ya1 $ya2 input; continue }
        foreach v [dict get $res $p] { if {[lindex $v 1] eq "in"} { row::pinspine $p [lindex $v 0] $ya1 $ya2 input; break } }
    }
    foreach p $outs {
        foreach v [dict get $res $p] { if {[lindex $v 1] eq "out"} { row::pinspine $p [lindex $v 0] 0.96 4.42 output; break } }
    }
    return [dict get $res ""]
}
