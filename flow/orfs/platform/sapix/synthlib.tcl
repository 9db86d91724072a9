#!/usr/bin/env tclsh
# The Liberty that ORFS's Yosys reads for synthesis: a copy of the row Liberty in which a
# latch group with no enable/data_in (sapix_hlatr_1: clear "!RN", preset "HIT") is given
# enable = the preset pin and data_in = the clear pin (the same function: Q rises with the
# preset while the clear is inactive). Yosys's read_liberty (without -lib, as ORFS calls it)
# rejects a latch group without them; OpenROAD reads the Liberty itself (TT/SS_LIB_FILES).
# A Liberty that already has them is copied as it is. Prints the output path.
# usage: tclsh synthlib.tcl IN.lib OUT.lib
lassign $argv in out
set fh [open $in]; set t [read $fh]; close $fh
set res {}; set inlatch 0; set body {}
foreach line [split $t \n] {
    if {!$inlatch && [regexp {^\s*latch \(} $line]} { set inlatch 1; set body {}; lappend res $line; continue }
    if {$inlatch && [regexp {^\s*\}\s*$} $line]} {
        set b [join $body \n]
        if {![regexp {enable\s*:} $b] && [regexp {clear\s*:\s*"!?(\w+)"} $b -> cp]
            && [regexp {preset\s*:\s*"(\w+)"} $b -> pp]} {
            regexp {^(\s*)} [lindex $body 0] -> ind
            lappend body "${ind}enable : \"$pp\";" "${ind}data_in : \"$cp\";"
        }
        lappend res {*}$body $line; set inlatch 0; continue
    }
    if {$inlatch} { lappend body $line } else { lappend res $line }
}
set res [join $res \n]
file mkdir [file dirname $out]
# write only when changed (ORFS's make sees the date)
set old ""
if {[file exists $out]} { set fh [open $out]; set old [read $fh]; close $fh }
if {$old ne $res} { set fh [open $out w]; puts -nonewline $fh $res; close $fh }
puts $out
