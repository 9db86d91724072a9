#!/usr/bin/env tclsh
# make's stage timer. In a recipe:  tclsh flow/timed.tcl TARGET COMMAND ...
# runs COMMAND (its output passed through) and appends "SECONDS TARGET" to build/make-times.txt;
# exits with COMMAND's status.
#   tclsh flow/timed.tcl --report    prints the stage table (longest first) and make's wall
#   time since $SAPIX_MAKE_T0; when make started from an empty build/ on 2 cores, records it
#   as the aimed figure time_make (tests/aims.tsv) in build/make-measures.txt.
set root [file dirname [file dirname [file normalize [info script]]]]
set log $root/build/make-times.txt
if {[lindex $argv 0] eq "--report"} {
    set rows {}
    if {[file exists $log]} {
        set fh [open $log]
        foreach l [split [read $fh] \n] { if {[llength $l] == 2} { lappend rows $l } }
        close $fh
    }
    set sum 0.0
    puts "make stage times (s, one line a target; they overlap under -j):"
    foreach r [lsort -real -decreasing -index 0 $rows] {
        puts [format "  %8.1f  %s" {*}$r]; set sum [expr {$sum + [lindex $r 0]}]
    }
    set wall [expr {[clock seconds] - $::env(SAPIX_MAKE_T0)}]
    puts [format "  %8.1f  sum of targets\n  %8d  make wall time (%s jobs)" $sum $wall $::env(SAPIX_MAKE_JOBS)]
    if {$::env(SAPIX_MAKE_CLEAN) && $::env(SAPIX_MAKE_JOBS) == 2} {
        set ::env(SAPIX_MEASURES) $root/build/make-measures.txt
        source $root/tcl/aims.tcl
        aims::measure time_make "2 cores" $wall
    }
    exit 0
}
set argv [lassign $argv target]
set t0 [clock milliseconds]
set rc [catch {exec {*}$argv >@stdout 2>@stderr} err opts]
set code 0
if {$rc} {
    set ec [dict get $opts -errorcode]
    set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 2}]
    if {[lindex $ec 0] ne "CHILDSTATUS"} { puts stderr $err }
}
file mkdir [file dirname $log]
set fh [open $log a]
puts $fh [format "%.1f %s" [expr {([clock milliseconds] - $t0) / 1000.0}] $target]
close $fh
exit $code
