#!/usr/bin/env tclsh
# Kit KLayout LVS: layout GDS against a CDL (M/Q/R form) netlist written by xschem.
# The runner may exit 0 on a mismatch, so the verdict is read from its log.
# usage: tclsh flow/lvs.tcl GDS CDL TOPCELL RUNDIR
lassign $argv gds cdl top rundir
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
file delete -force $rundir
file mkdir $rundir
catch {exec $env(PYTHON_EXE) $kit --layout=$gds --netlist=$cdl --topcell=$top \
    --run_dir=$rundir --run_mode=deep > $rundir/lvs.log 2>@1}
set fh [open $rundir/lvs.log]; set log [read $fh]; close $fh
if {[regexp {Netlists don't match|netlists do not match} $log]} { puts "LVS $top: MISMATCH"; exit 1 }
if {[regexp {Congratulations! Netlists match} $log]} { puts "LVS $top: match"; exit 0 }
puts "LVS $top: no verdict (see $rundir/lvs.log)"
exit 2
