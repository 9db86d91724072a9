#!/usr/bin/env tclsh
# Kit DRC sign-off: run_drc.py --no_density on one GDS; pass only with zero markers.
# usage: tclsh flow/drc.tcl GDS TOPCELL RUNDIR
lassign $argv gds top rundir
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
file delete -force $rundir
file mkdir $rundir
set rc [catch {exec $env(PYTHON_EXE) $kit --path=$gds --topcell=$top --no_density \
    --run_dir=$rundir --run_mode=flat --mp=1 > $rundir/drc.log 2>@1}]
set dbs [glob -nocomplain $rundir/*_full.lyrdb]
if {[llength $dbs] == 0} { puts "DRC $top: no report (see $rundir/drc.log)"; exit 2 }
set n 0
foreach db $dbs {
    set fh [open $db]; set txt [read $fh]; close $fh
    incr n [regexp -all {<item>} $txt]
}
set fh [open $rundir/drc.log]; set log [read $fh]; close $fh
if {$n > 0} {
    puts "DRC $top: $n violations"
    catch {puts [exec python3 [file dirname [info script]]/lyrdb.py [lindex $dbs 0] 2]}
    exit 1
}
if {![regexp {No DRC violations|Passed|passed} $log] && [regexp {Violated rules} $log]} {
    puts "DRC $top: log reports violations"; exit 1
}
puts "DRC $top: clean"
