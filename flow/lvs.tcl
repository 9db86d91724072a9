#!/usr/bin/env tclsh
# Kit KLayout LVS: layout GDS against a CDL (M/Q/R form) netlist written by xschem.
# The runner may exit 0 on a mismatch, so the verdict is read from its log.
# usage: tclsh flow/lvs.tcl GDS CDL TOPCELL RUNDIR
lassign $argv gds cdl top rundir
set fh [open $cdl]; set sch [read $fh]; close $fh
# device lines of the schematic subcircuit (M, Q, R, C, D, X)
set ndev [regexp -all -line -nocase {^[mqrcdx]\S*\s} $sch]
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
file delete -force $rundir
file mkdir $rundir
catch {exec $env(PYTHON_EXE) $kit --layout=$gds --netlist=$cdl --topcell=$top \
    --run_dir=$rundir --run_mode=deep > $rundir/lvs.log 2>@1}
set fh [open $rundir/lvs.log]; set log [read $fh]; close $fh
if {$ndev == 0} {
    # no devices (fill, tap): the kit runner purges empty circuits, so check instead that the
    # layout has no devices either and that no two pins share a net
    set cir [lindex [glob -nocomplain $rundir/*_extracted.cir] 0]
    set fh [open $cir]; set ex [read $fh]; close $fh
    if {[regexp -line -nocase {^[mqrcdx]\S*\s} $ex]} { puts "LVS $top: MISMATCH (devices in a device-less cell)"; exit 1 }
    set pins [lrange [lindex [regexp -inline -line -nocase "^\\.subckt\\s+$top\\s+(.*)$" $sch] 1] 0 end]
    set rc [catch {exec klayout -zz -r [file dirname [info script]]/netcheck.py -rd gds=$gds -rd top=$top -rd pins=$pins} out]
    if {$rc} { puts "LVS $top: MISMATCH ($out)"; exit 1 }
    puts "LVS $top: match (no devices; pins [join $pins {, }] on separate nets)"
    exit 0
}
if {[regexp {Netlists don't match|netlists do not match} $log]} { puts "LVS $top: MISMATCH"; exit 1 }
if {[regexp {Congratulations! Netlists match} $log]} { puts "LVS $top: match"; exit 0 }
puts "LVS $top: no verdict (see $rundir/lvs.log)"
exit 2
