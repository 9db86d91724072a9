#!/usr/bin/env tclsh
# Release notes of a SAPIX release, written by `make release` once make and make test have
# passed and the list of figures not yet met is empty (flow/aims.tcl --release).
#   tclsh flow/release.tcl VERSION MEASURES.txt OUT.md
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/aims.tcl
lassign $argv version measf out
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
set o [open $out w]
puts $o "# SAPIX $version (commit $commit, [clock format [clock seconds] -format %Y-%m-%d -gmt 1])\n"
puts $o "Every cell rebuilt from source and signed off by make test; no figure below its aim.\n"
puts $o "## Cells\n"
foreach kind {link row} {
    set cs {}
    foreach d [lsort [glob -nocomplain -type d $root/cells/$kind/*]] {
        if {[file exists $d/[file tail $d].tcl]} { lappend cs [file tail $d] }
    }
    puts $o "- $kind: [join $cs {, }]"
}
puts $o "\n## Views and corners\n"
foreach f [lsort [glob -nocomplain $root/lib/*/*]] {
    set t ""
    if {[string match *.lib $f]} {
        set fh [open $f]; set x [read $fh]; close $fh
        regexp {nom_voltage\s*:\s*([0-9.]+)} $x -> v; regexp {nom_temperature\s*:\s*([-0-9.]+)} $x -> tc
        if {[info exists v]} { set t " ($v V, [expr {[info exists tc] ? $tc : "?"}] C)" }
    }
    puts $o "- [string range $f [string length $root/] end]$t"
}
puts $o "\n## Figures (measured by this release's make and make test)\n"
puts $o "| figure | aim | measured | corner |\n|---|---|---|---|"
set aims [aims::read $root/tests/aims.tsv]
foreach m [lsort -index 0 [aims::measures $measf]] {
    lassign $m id corner value
    foreach a $aims {
        if {[string match [dict get $a id] $id]} {
            puts $o "| $id: [dict get $a figure] | [dict get $a op] [dict get $a aim] [dict get $a unit] | $value | $corner |"
            break
        }
    }
}
close $o
puts "release notes $out"
