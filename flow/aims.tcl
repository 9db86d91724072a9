#!/usr/bin/env tclsh
# The list of figures not yet met: compare a run's measures with the aims (tests/aims.tsv).
#   tclsh flow/aims.tcl [--release] [--scope STEP] AIMS.tsv MEASURES.txt OUT.txt
# Prints (and writes to OUT.txt) every measure that misses its aim (figure, aim, measured
# value, corner) and every aim that this run did not measure, as rows of one table.
# Exit status: 1 when a measure names no aim (a typo or an aim dropped from the table, which
# would hide a figure), when an aim that make test measures (its "where" starts with
# "make test:", or "STEP:" with --scope STEP, e.g. --scope "make bench") has no measure in
# the run, or, with --release, when the list holds a row; with --scope only that step's
# unmeasured aims are listed;
# 2 when a file is unreadable or malformed; else 0.
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/aims.tcl

set release 0
if {[lindex $argv 0] eq "--release"} { set release 1; set argv [lrange $argv 1 end] }
set scope "make test"; set scoped 0
if {[lindex $argv 0] eq "--scope"} { set scope [lindex $argv 1]; set scoped 1; set argv [lrange $argv 2 end] }
if {[llength $argv] != 3} { puts stderr "usage: tclsh flow/aims.tcl \[--release\] \[--scope STEP\] AIMS.tsv MEASURES.txt OUT.txt"; exit 2 }
lassign $argv aimsf measf outf
if {[catch {set aims [aims::read $aimsf]; set meas [aims::measures $measf]} err]} { puts stderr $err; exit 2 }

set rows {} ; set orphans {} ; set unmeasured {} ; set nmeas 0 ; set used [dict create]
foreach m $meas {
    lassign $m id corner value
    set hit ""
    foreach a $aims { if {[string match [dict get $a id] $id]} { set hit $a; break } }
    if {$hit eq ""} { lappend orphans "$id ($corner)"; continue }
    incr nmeas
    dict set used [dict get $hit id] 1
    if {![aims::met [dict get $hit op] $value [dict get $hit aim]]} {
        lappend rows [list $id [dict get $hit figure] "[dict get $hit op] [dict get $hit aim] [dict get $hit unit]" $value $corner [dict get $hit where]]
    }
}
foreach a $aims {
    if {![dict exists $used [dict get $a id]]} {
        if {$scoped && ![string match "$scope:*" [dict get $a where]]} continue
        lappend rows [list [dict get $a id] [dict get $a figure] "[dict get $a op] [dict get $a aim] [dict get $a unit]" "not measured" "-" [dict get $a where]]
        if {[string match "$scope:*" [dict get $a where]]} { lappend unmeasured [dict get $a id] }
    }
}
set o [open $outf w]
set head "Figures not yet met: [llength $rows] (of [llength $aims] aims, $nmeas measures; aims in $aimsf)"
puts $o $head
if {[llength $rows]} {
    puts $o [format "  %-34s %-14s %-12s %-10s %s" id aim measured corner figure]
    foreach r [lsort -index 0 $rows] {
        lassign $r id figure aim value corner where
        puts $o [format "  %-34s %-14s %-12s %-10s %s" $id $aim $value $corner $figure]
    }
}
foreach x $orphans { puts $o "  MEASURE WITH NO AIM: $x" }
close $o
set fh [open $outf]; puts -nonewline [read $fh]; close $fh
if {[llength $orphans]} { puts "FAIL: [llength $orphans] measure(s) name no aim in $aimsf"; exit 1 }
if {[llength $unmeasured]} { puts "FAIL: $scope measured no value for: [join $unmeasured {, }]"; exit 1 }
if {$release && [llength $rows]} { puts "no release while the list holds a row"; exit 1 }
exit 0
