#!/usr/bin/env tclsh
# Load-control pair DC bench and DC test (SAPIX link). Runs the given netlist (extracted,
# with parasitics) at tt and ss, -40/25/125 C, VDD = 2.5 V, VT swept 2.0..3.0 V, and checks:
#   VT <= VDD - 0.1:  VDD - V1 <= 0.4 V (keeps the VT-side UIB loads off) and
#                     V2 <= VDD - 1.0 V (drives the VDD-side loads on);  I(VT) <= 1 uA
#   VT >= VDD + 0.1:  VT - V2 <= 0.4 V and V1 <= VT - 1.0 V;              I(VDD) <= 1 uA
#   total supply current <= 100 uA everywhere.
# VT is swept up and down. |VT - VDD| < BAND = 0.2 V is the latch's decision band (its state
# there depends on history; the measured flip points are reported): not tested.
#   usage: tclsh bench.tcl NETLIST OUTDIR        exit 0 = DC test passed
# Exit 1: a limit failed (the verdict). Exit 2: the run itself broke.
if {[catch {
set here [file dirname [file normalize [info script]]]
source $here/../../../tcl/spice.tcl
lassign $argv netlist out
file mkdir $out
set VDD 2.5 ; set BAND 0.2 ; set GAP 0.4 ; set DRIVE 1.0 ; set ILEAK 1e-6 ; set IMAX 100e-6
set temps {-40 25 125}
set nl [sp::flatten $netlist loadctl]
set fails {}
set fh [open $out/results.txt w]
foreach corner {tt ss} {
    set f [open $out/lc_$corner.sp w]
    puts $f "* SAPIX loadctl bench ($corner) on [file tail $netlist]"
    puts $f [sp::libs $corner]
    puts $f [dict get $nl text]
    puts $f "VT VT 0 2.0\nVDD VDD 0 $VDD\nVSS VSS 0 0"
    puts $f ".control"
    foreach t $temps {
        foreach {dir a b st} {up 2.0 3.0 0.05 dn 3.0 2.0 -0.05} {
            puts $f "set temp=$t\ndc VT $a $b $st"
            puts $f "let ivdd = -i(VDD)\nlet ivt = -i(VT)"
            puts $f "wrdata lc_${corner}_${t}_$dir.dat v(V1) v(V2) ivdd ivt"
        }
    }
    puts $f "quit\n.endc\n.end"
    close $f
    sp::run $out lc_$corner.sp
    foreach t $temps {
      foreach dir {up dn} {
        set flip ""
        foreach row [sp::table $out/lc_${corner}_${t}_$dir.dat] {
            lassign $row vt v1 v2 ivdd ivt
            if {$flip eq "" && (($dir eq "up" && $v2 > $v1) || ($dir eq "dn" && $v1 > $v2))} { set flip [format %.2f $vt] }
            if {$dir eq "up"} { puts $fh "point $corner $t [format %.2f $vt] [sp::fmt $v1 3] [sp::fmt $v2 3] [sp::fmt $ivdd 2 1e6] [sp::fmt $ivt 2 1e6]" }
            set tag "$corner $t C $dir VT=[format %.2f $vt]"
            if {$ivdd + $ivt > $IMAX} { lappend fails "$tag: supply current [sp::fmt [expr {$ivdd+$ivt}] 1 1e6] uA" }
            if {$vt <= $VDD - $BAND + 1e-9} {
                if {$VDD - $v1 > $GAP} { lappend fails "$tag: VDD-V1 = [sp::fmt [expr {$VDD-$v1}] 3] V" }
                if {$v2 > $VDD - $DRIVE} { lappend fails "$tag: V2 = [sp::fmt $v2 3] V not low" }
                if {abs($ivt) > $ILEAK} { lappend fails "$tag: I(VT) = [sp::fmt $ivt 3 1e6] uA" }
            } elseif {$vt >= $VDD + $BAND - 1e-9} {
                if {$vt - $v2 > $GAP} { lappend fails "$tag: VT-V2 = [sp::fmt [expr {$vt-$v2}] 3] V" }
                if {$v1 > $vt - $DRIVE} { lappend fails "$tag: V1 = [sp::fmt $v1 3] V not low" }
                if {abs($ivdd) > $ILEAK} { lappend fails "$tag: I(VDD) = [sp::fmt $ivdd 3 1e6] uA" }
            }
        }
        puts $fh "flip $corner $t $dir $flip"
      }
    }
}
puts $fh "fails [llength $fails]"
close $fh
if {[llength $fails]} {
    puts "loadctl DC test FAILED ([llength $fails] points), first: [lrange $fails 0 2]"
    exit 1
}
puts "loadctl DC test passed: V1/V2 within $GAP V of their rail and the other below rail - $DRIVE V, no VT-VDD current (tt, ss; -40/25/125 C; up and down; |VT-VDD| >= $BAND V)"

} err]} { puts "ERROR: $err"; exit 2 }
