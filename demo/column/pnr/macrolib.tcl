#!/usr/bin/env tclsh
# Liberty views of the link macros for OpenSTA (no timing arcs: they are analog blocks; the
# column's timing ends at the flip-flop that drives UOD1). The one figure that matters to
# the column's timing, the input capacitance of UOD1's IP pin (its hv predriver inverter and
# the edge capacitor Mcx) seen by the sapix_buf_8 in front of it, is measured here on UOD1's extracted netlist:
# IP ramped 0 -> VDDC (1.2 V, the row cells' level) in 1 ns, C = charge from the source / VDDC,
# at the corner's models, VDD 2.5 V, VT 2.5 V, the stated load (25 ohm to VT, 0.3 pF).
# The level shifter lsup drives IP: its bench's stated load (CLOAD in cells/link/lsup/bench.tcl)
# must cover the measured capacitance, else this exits 1.
# (The ramp is 0 -> 1.2 V as before the level shifter; the figure is compared with CLOAD as is.)
#   usage: tclsh macrolib.tcl UOD1_PEX CORNER OUT.lib WORKDIR
set here [file dirname [file normalize [info script]]]
source $here/../../../tcl/spice.tcl
source $here/../../../tcl/drvbench.tcl
lassign $argv pex corner out work
file mkdir $work
set VDDC 1.2
set nl [sp::flatten $pex uod1]
set f [open $work/cin_$corner.sp w]
puts $f "* UOD1 IP input capacitance ($corner)\n[sp::libs $corner]\n[drv::merge [dict get $nl text]]"
puts $f "VDD VDD 0 2.5\nVSS VSS 0 0\nVT VT 0 2.5\nVIP IP 0 PWL(0 0 1n 0 2n $VDDC 5n $VDDC)\nRL VT OUT 25\nCL OUT VSS 0.3p"
puts $f ".control\nset noaskquit\ntran 2p 5n\nlet q = integ(-i(VIP))\nlet qe = q\[length(q)-1\]\necho CIN \$&qe\n.endc\n.end"
close $f
sp::run $work cin_$corner.sp
set fh [open $work/cin_$corner.log]; set log [read $fh]; close $fh
if {![regexp -line {^CIN (\S+)} $log -> q]} { puts "macrolib: no CIN in $work/cin_$corner.log"; exit 2 }
set cin [expr {$q / $VDDC * 1e12}]
if {!($cin > 0)} { puts "macrolib: bad IP capacitance $cin pF"; exit 2 }
set cf [format %.4f $cin]
set fh [open $here/../../../cells/link/lsup/bench.tcl]; set bt [read $fh]; close $fh
if {![regexp -line {set CLOAD (\S+)} $bt -> cload]} { puts "macrolib: no CLOAD in cells/link/lsup/bench.tcl"; exit 2 }
if {$cin > $cload * 1e12} { puts "macrolib $corner: uod1 IP capacitance $cf pF above lsup's stated load [format %.3f [expr {$cload*1e12}]] pF"; exit 1 }
set lib "/* SAPIX link macros for OpenSTA, corner $corner, written by demo/column/pnr/macrolib.tcl.
   uod1 IP capacitance measured on the extracted netlist: $cf pF. No timing arcs. */
library (sapix_link_$corner) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : \"1ns\";
  voltage_unit : \"1V\";
  current_unit : \"1uA\";
  pulling_resistance_unit : \"1kohm\";
  leakage_power_unit : \"1pW\";
  nom_voltage : 1.20;
  cell (uod1) {
    dont_use : true;
    pin (IP)  { direction : input; capacitance : $cf; }
    pin (OUT) { direction : output; }
    pin (VT)  { direction : inout; }
    pin (VDD) { direction : inout; }
  }
  cell (lsup) {
    dont_use : true;
    pin (A)    { direction : input; }
    pin (Y)    { direction : output; }
    pin (VDDA) { direction : inout; }
  }
  cell (vref) {
    dont_use : true;
    pin (VT)   { direction : inout; }
    pin (VREF) { direction : output; }
  }
  cell (loadctl) {
    dont_use : true;
    pin (VT)  { direction : input; }
    pin (VDD) { direction : inout; }
    pin (V1)  { direction : output; }
    pin (V2)  { direction : output; }
  }
}
"
set fh [open $out w]; puts -nonewline $fh $lib; close $fh
puts "macrolib $corner: uod1 IP capacitance $cf pF -> $out (within lsup's stated load [format %.3f [expr {$cload*1e12}]] pF)"
