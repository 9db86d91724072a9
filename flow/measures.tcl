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

# UOD1 against the plain CML driver, like for like (25 C, each corner and VT): on-chip power
# (supply minus what the terminations take, mean of the two DC input states) per line at equal
# swing. The CML driver's power is scaled to UOD1's measured swing (its tail, and so its power,
# is proportional to the swing). Two ways:
#   uod1_power_ratio     per line: UOD1 drives one line, the CML driver two (a differential pair
#                        of two UOD1 against one CML driver): P_uod1 / (P_cml / 2)
#   uod1_power_ratio_se  a single-ended line: one UOD1 against one CML driver serving it (the
#                        CML tail flows whichever output is used): P_uod1 / P_cml
set u [results uod1]; set c [results cml]
foreach r [sel $u dc] {
    lassign $r corner t vt - - sw - - - pc
    if {$t != 25} continue
    set q [lindex [sel $c dc $corner $t $vt] 0]
    if {$q eq ""} continue
    set pcml [expr {[lindex $q 6] * $sw / [lindex $q 2]}]
    aims::measure uod1_power_ratio "$corner VT=$vt" [format %.3f [expr {$pc / ($pcml / 2.0)}]]
    aims::measure uod1_power_ratio_se "$corner VT=$vt" [format %.3f [expr {$pc / $pcml}]]
}
# VREF drift over temperature at each VT
set vr [results vref]
foreach r [sel $vr drift] {
    lassign $r corner vt mv
    aims::measure vref_drift_mv "$corner VT=$vt" $mv
}
# VT - VREF held over VT 2.0..3.0 V at 25 C: its spread (max - min), each corner
foreach corner {tt ss} {
    set o [lmap r [sel $vr offset $corner 25] {lindex $r 1}]
    if {[llength $o]} { aims::measure vref_vt_track_mv "$corner 25 C" [format %.1f [expr {[tcl::mathfunc::max {*}$o] - [tcl::mathfunc::min {*}$o]}]] }
}
# level shifter: the lowest maximum toggle rate of a corner, as a data rate
set lr [results lsup]
foreach corner {tt ss} {
    set f [lmap r [sel $lr fmax $corner] {lindex $r 3}]
    if {[llength $f]} { aims::measure lsup_rate_gbps $corner [format %.2f [expr {2 * [tcl::mathfunc::min {*}$f]}]] }
}
