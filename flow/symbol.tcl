#!/usr/bin/env tclsh
# Write the xschem symbol of a cell from its schematic's pins (ipin/opin/iopin, in the
# schematic's order): inputs on the left, outputs on the right, supplies and other inouts on
# top (VDD, VT, VDDA, VNW ...) or at the bottom (VSS, VPW, names starting GND/VSS/VPW/SUB).
# A pin added to the schematic (a body pin, say) comes through on the next run; the symbol is
# a subcircuit whose schematic is the cell's own <cell>.sch beside it.
#   usage: tclsh flow/symbol.tcl CELLDIR [OUT.sym]    (default CELLDIR/<cell>.sym)
lassign $argv celldir out
set name [file tail [file normalize $celldir]]
if {$out eq ""} { set out $celldir/$name.sym }
set fh [open $celldir/$name.sch]; set sch [read $fh]; close $fh
set pins {}
foreach {- kind lab} [regexp -all -line -inline {^C \{(ipin|opin|iopin)\.sym\}.*\mlab=([^\s\}]+)} $sch] {
    lappend pins [list $lab [dict get {ipin in opin out iopin inout} $kind]]
}
if {![llength $pins]} { puts stderr "symbol: no pins in $celldir/$name.sch"; exit 2 }
set left {}; set right {}; set top {}; set bot {}
foreach p $pins {
    lassign $p n d
    switch -- $d {
        in  { lappend left $n }
        out { lappend right $n }
        default { if {[regexp {^(VSS|GND|VPW|SUB)} $n]} { lappend bot $n } else { lappend top $n } }
    }
}
# box: 20-unit grid; side pins 20 apart, top/bottom pins 40 apart
set nside [expr {max([llength $left], [llength $right], 1)}]
set ntb [expr {max([llength $top], [llength $bot], 1)}]
set hw [expr {max(60, 20 * ($ntb + 1))}]
set hh [expr {10 * ($nside + 1) + ($nside % 2 ? 0 : 10)}]
set hh [expr {max($hh, 40)}]
set o "v {xschem version=3.4.7 file_version=1.2}\nG {}\n"
append o "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
append o "L 4 -$hw -$hh $hw -$hh {}\nL 4 -$hw $hh $hw $hh {}\nL 4 -$hw -$hh -$hw $hh {}\nL 4 $hw -$hh $hw $hh {}\n"
proc pin {n d x y lx ly tx ty align} {
    # stub from the pin point (x,y) to the box edge (lx,ly), pin box, name inside the box
    set r "L 7 $x $y $lx $ly {}\n"
    append r "B 5 [expr {$x-2.5}] [expr {$y-2.5}] [expr {$x+2.5}] [expr {$y+2.5}] {name=$n dir=$d}\n"
    append r "T {$n} $tx $ty 0 $align 0.2 0.2 {}\n"
    return $r
}
proc ys {n hh} {
    # n side pins centred on the box, 20 apart, on the 10-grid
    set y0 [expr {-10 * ($n - 1)}]
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$y0 + 20 * $i}] }
    return $out
}
proc xs {n} {
    set x0 [expr {-20 * ($n - 1)}]
    set out {}
    for {set i 0} {$i < $n} {incr i} { lappend out [expr {$x0 + 40 * $i}] }
    return $out
}
set dir [dict create]
foreach p $pins { dict set dir {*}$p }
foreach n $left y [ys [llength $left] $hh] {
    if {$n eq ""} continue
    append o [pin $n in [expr {-$hw - 20}] $y -$hw $y [expr {-$hw + 5}] [expr {$y - 6}] 0]
}
foreach n $right y [ys [llength $right] $hh] {
    if {$n eq ""} continue
    append o [pin $n out [expr {$hw + 20}] $y $hw $y [expr {$hw - 5}] [expr {$y - 6}] 1]
}
foreach n $top x [xs [llength $top]] {
    if {$n eq ""} continue
    append o [pin $n [dict get $dir $n] $x [expr {-$hh - 20}] $x -$hh [expr {$x - 10}] [expr {-$hh + 2}] 0]
}
foreach n $bot x [xs [llength $bot]] {
    if {$n eq ""} continue
    append o [pin $n [dict get $dir $n] $x [expr {$hh + 20}] $x $hh [expr {$x - 10}] [expr {$hh - 14}] 0]
}
append o "T {@symname} -$hw [expr {-$hh - 40}] 0 0 0.25 0.25 {}\n"
append o "T {@name} [expr {$hw + 5}] [expr {-$hh - 20}] 0 0 0.2 0.2 {}\n"
set fh [open $out w]; puts -nonewline $fh $o; close $fh
puts "symbol $out ([llength $pins] pins)"
