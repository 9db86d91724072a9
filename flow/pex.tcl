#!/usr/bin/env tclsh
# Parasitic extraction with klayout-pex (2.5D engine, CC mode: its R/RC modes stop on
# npn13G2's emwind layer). Extraction is from the layout alone (net names from its pin
# labels); connectivity against the schematic is signed off by flow/lvs.tcl, not here.
# Writes OUT (the extracted subcircuit) and checks it carries every expected port.
# usage: tclsh flow/pex.tcl GDS TOPCELL RUNDIR OUT PORT...
set argv [lassign $argv gds top rundir out]
set root [file dirname [file dirname [file normalize [info script]]]]
set kpex $root/.venv/bin/kpex
file delete -force $rundir
file mkdir $rundir
set env(PDK) ihp-sg13g2
catch {exec $kpex extract --pdk ihp_sg13g2 --threads 1 --gds $gds \
    --cell $top --2.5D --mode CC --out-dir $rundir > $rundir/pex.log 2>@1}
set nl [glob -nocomplain $rundir/*/${top}_k25d_pex_netlist.spice]
if {[llength $nl] != 1} { puts "PEX $top: no extracted netlist (see $rundir/pex.log)"; exit 2 }
set fh [open [lindex $nl 0]]; set txt [read $fh]; close $fh
if {![regexp -nocase -line "^\\.subckt\\s+$top\\s+(.*)$" $txt -> ports]} { puts "PEX $top: no .SUBCKT $top"; exit 1 }
foreach p $argv {
    if {[lsearch -exact $ports $p] < 0} { puts "PEX $top: port $p missing (has: $ports)"; exit 1 }
}
file copy -force [lindex $nl 0] $out
puts "PEX $top: [file tail $out] ports $ports"
