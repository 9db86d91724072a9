#!/usr/bin/env tclsh
# Aimed figures of the link blocks (tests/aims.tsv), read from their benches' results files
# (cells/link/<block>/bench.tcl writes BENCH/results.txt) and recorded with aims::measure.
#   tclsh flow/measures.tcl LINKDIR      (LINKDIR/<block>/bench/results.txt)
# A block whose results file is missing is skipped here: its bench is a sign-off check of its
# own, and an aim left unmeasured is listed by flow/aims.tcl.
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/aims.tcl
set dir [lindex $argv 0]
proc results {block} {
    set f $::dir/$block/bench/results.txt
    if {![file exists $f]} { return {} }
    set fh [open $f]; set t [read $fh]; close $fh
    return [lmap l [split $t \n] {if {$l eq ""} continue; set l}]
}
# the lines of LINES whose first fields are ARGS
proc sel {lines args} {
    set n [llength $args]
    return [lmap l $lines {if {[lrange $l 0 $n-1] ne $args} continue; lrange $l $n end}]
}

# UOD1 against the plain CML driver: on-chip power at 25 C, each corner and VT
set u [results uod1]; set c [results cml]
foreach r [sel $u dc] {
    lassign $r corner t vt - - - - - - pc
    if {$t != 25} continue
    set q [lindex [sel $c dc $corner $t $vt] 0]
    if {$q eq ""} continue
    aims::measure uod1_power_ratio "$corner VT=$vt" [format %.3f [expr {$pc / [lindex $q 6]}]]
}
# VREF drift over temperature at each VT
foreach r [sel [results vref] drift] {
    lassign $r corner vt mv
    aims::measure vref_drift_mv "$corner VT=$vt" $mv
}
# level shifter: the lowest maximum toggle rate of a corner, as a data rate
set lr [results lsup]
foreach corner {tt ss} {
    set f [lmap r [sel $lr fmax $corner] {lindex $r 3}]
    if {[llength $f]} { aims::measure lsup_rate_gbps $corner [format %.2f [expr {2 * [tcl::mathfunc::min {*}$f]}]] }
}
