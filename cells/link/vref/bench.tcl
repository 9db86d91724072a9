#!/usr/bin/env tclsh
# Vref generator DC bench and DC test (SAPIX link). Writes ngspice decks for the given
# netlist (extracted, with parasitics), runs them at tt and ss, parses the results and
# checks the limits below. Every figure comes from this run.
#   usage: tclsh bench.tcl NETLIST OUTDIR        exit 0 = DC test passed
# Limits (derived in docs/link-budget.md):
#   VT - VREF within VS/2 +- 60 mV, VS = 0.76 V, for VT 2.0..3.0 V, -40..125 C, tt and ss
#   the multiplier ratio R / (R/2) = 2 within 3 %, measured through the extracted resistors:
#   ammeters in Q1's base lead and at the VT end of R/2 give I(R/2) and I(R) = I(R/2) - IB,
#   so R/2 = (VT - VREF) / I(R/2) and R = VBE / I(R), free of Q1's base current
#   I(VT) <= 250 uA; every npn13G2 VCE <= BVceo = 1.4 V and forward active (VBC < 0)
# Exit 1: a limit failed (the verdict). Exit 2: the run itself broke.
if {[catch {
set here [file dirname [file normalize [info script]]]
source $here/../../../tcl/spice.tcl
lassign $argv netlist out
file mkdir $out
set VS 0.76 ; set BAND 0.060 ; set BVCEO 1.4 ; set IMAX 250e-6 ; set RATIO_TOL 0.03
set temps {-40 25 125}

set nl [sp::flatten $netlist vref]
set ports [dict get $nl ports]
set devs [sp::devices [dict get $nl text]]
# instrument the extracted netlist: ammeter VIB in Q1's base lead, VIR at the VT end of R/2
set txt {}
set nrh 0
foreach l [split [dict get $nl text] \n] {
    set t [split $l]
    if {[string match -nocase x* $l] && [string match -nocase *npn13G2* $l] && [lindex $t 2] eq "VREF"} {
        set l [join [lreplace $t 2 2 VREF_QB]]
    } elseif {[string match -nocase x* $l] && [lsearch -exact $t rppd] > 0 && ([lindex $t 1] eq "VT" || [lindex $t 2] eq "VT")} {
        set l [join [lreplace $t [expr {[lindex $t 1] eq "VT" ? 1 : 2}] [expr {[lindex $t 1] eq "VT" ? 1 : 2}] VT_RH]]
        incr nrh
    }
    lappend txt $l
}
lappend txt "VIB VREF VREF_QB 0" "VIR VT VT_RH 0"
dict set nl text [join $txt \n]
set npns {}
# Q1 is the npn13G2 whose base is VREF (the diode Qd has its base on its collector)
foreach d $devs { if {[string match -nocase npn13G2* [lindex $d 1]] && [lindex $d 3] eq "VREF"} { lappend npns $d } }
if {[llength $npns] != 1} { puts "FAIL: expected one npn13G2 with its base on VREF in $netlist, found [llength $npns]"; exit 1 }
lassign [lindex $npns 0] qname _ qc qb qe

set R [dict create]
set fails {}
foreach corner {tt ss} {
    set f [open $out/vref_$corner.sp w]
    puts $f "* SAPIX vref bench ($corner) on [file tail $netlist]"
    puts $f [sp::libs $corner]
    puts $f [dict get $nl text]
    puts $f "VT VT 0 2.5\nVSS VSS 0 0"
    puts $f ".control"
    foreach t $temps {
        puts $f "set temp=$t\ndc VT 2.0 3.0 0.1"
        puts $f "let ivt = -i(VT)\nlet vce = v($qc)-v($qe)\nlet vbe = v(VREF_QB)-v($qe)\nlet vbc = v(VREF_QB)-v($qc)"
        puts $f "let irh = i(VIR)\nlet ib = i(VIB)"
        puts $f "wrdata vt_${corner}_$t.dat v(VREF) ivt vce vbe vbc irh ib"
    }
    foreach vt {2.0 2.5 3.0} {
        puts $f "alter VT $vt\ndc temp -40 125 5"
        puts $f "wrdata tc_${corner}_$vt.dat v(VREF)"
    }
    puts $f "quit\n.endc\n.end"
    close $f
    sp::run $out vref_$corner.sp
    foreach t $temps {
        foreach row [sp::table $out/vt_${corner}_$t.dat] {
            lassign $row vt vref ivt vce vbe vbc irh ib
            set d [expr {$vt - $vref}]
            dict lappend R off,$corner,$t [list $vt $d]
            dict lappend R ivt,$corner [expr {$ivt}]
            dict lappend R vce,$corner [expr {$vce}]
            if {abs($d - $VS/2) > $BAND} { lappend fails "$corner $t C VT=$vt: VT-VREF = [sp::fmt $d 1 1000] mV outside [expr {$VS/2*1000}] +- [expr {$BAND*1000}] mV" }
            set ir [expr {$irh - $ib}]
            if {$irh <= 0 || $ir <= 0 || $vbe <= 0} {
                lappend fails "$corner $t C VT=$vt: no current in the multiplier (I(R/2) [sp::fmt $irh 2 1e6] uA, IB [sp::fmt $ib 2 1e6] uA)"
            } else {
                set ratio [expr {($vbe / $ir) / ($d / $irh)}]
                dict lappend R ratio,$corner $ratio
                if {abs($ratio/2.0 - 1.0) > $RATIO_TOL} { lappend fails "$corner $t C VT=$vt: R/(R/2) = [format %.3f $ratio], not 2 within [expr {$RATIO_TOL*100}] %" }
            }
            if {$vce > $BVCEO} { lappend fails "$corner $t C VT=$vt: $qname VCE [sp::fmt $vce 3] V > BVceo $BVCEO V" }
            if {$vbc >= 0} { lappend fails "$corner $t C VT=$vt: $qname saturated (VBC [sp::fmt $vbc 3] V)" }
            if {$ivt > $IMAX} { lappend fails "$corner $t C VT=$vt: I(VT) [sp::fmt $ivt 1 1e6] uA > [expr {$IMAX*1e6}] uA" }
        }
    }
    foreach vt {2.0 2.5 3.0} {
        set v [sp::col [sp::table $out/tc_${corner}_$vt.dat] 1]
        dict set R drift,$corner,$vt [expr {[sp::max $v] - [sp::min $v]}]
    }
}

# ---- ablation (reported, no pass mark; issue 13): what each compensating device contributes.
# The same extracted netlist with Mp1 (the only sg13_hv_pmos) removed, with the diode Qd (the
# npn13G2 whose base is its collector) shorted by a 0 V source, and with both: VT - VREF
# spread over VT 2.0..3.0 V at 25 C and the drift over -40..125 C at VT 2.0/2.5/3.0 V.
set qdline "" ; set mpline ""
foreach l [split [dict get $nl text] \n] {
    set t [split $l]
    if {[string match -nocase x* $l] && [lsearch -exact $t sg13_hv_pmos] > 0} { set mpline $l }
    if {[string match -nocase x* $l] && [string match -nocase *npn13G2* $l] && [lindex $t 1] eq [lindex $t 2]} { set qdline $l }
}
if {$mpline eq "" || $qdline eq ""} { error "ablation: Mp1 or the diode Qd not found in $netlist" }
set abl {}
foreach {v drop} {nomp {mp} nodiode {qd} neither {mp qd}} {
    set txt {}
    foreach l [split [dict get $nl text] \n] {
        if {$l eq $mpline && "mp" in $drop} continue
        if {$l eq $qdline && "qd" in $drop} { set t [split $l]; lappend txt "VQDSHORT [lindex $t 1] [lindex $t 3] 0"; continue }
        lappend txt $l
    }
    foreach corner {tt ss} {
        set f [open $out/abl_${v}_$corner.sp w]
        puts $f "* SAPIX vref ablation $v ($corner)\n[sp::libs $corner]\n[join $txt \n]\nVT VT 0 2.5\nVSS VSS 0 0\n.control\nset temp=25\ndc VT 2.0 3.0 0.1\nwrdata abl_${v}_${corner}_vt.dat v(VREF)"
        foreach vt {2.0 2.5 3.0} { puts $f "alter VT $vt\ndc temp -40 125 5\nwrdata abl_${v}_${corner}_$vt.dat v(VREF)" }
        puts $f "quit\n.endc\n.end"
        close $f
        sp::run $out abl_${v}_$corner.sp
        set d {} ; foreach r [sp::table $out/abl_${v}_${corner}_vt.dat] { lappend d [expr {[lindex $r 0] - [lindex $r 1]}] }
        set line "ablation $v $corner [sp::fmt [expr {[sp::max $d] - [sp::min $d]}] 1 1000]"
        foreach vt {2.0 2.5 3.0} {
            set vv [sp::col [sp::table $out/abl_${v}_${corner}_$vt.dat] 1]
            append line " [sp::fmt [expr {[sp::max $vv] - [sp::min $vv]}] 1 1000]"
        }
        lappend abl $line
    }
}

# ---- results file (read by the datasheet writer and the budget)
set fh [open $out/results.txt w]
foreach corner {tt ss} {
    foreach t $temps {
        foreach p [dict get $R off,$corner,$t] { puts $fh "offset $corner $t [lindex $p 0] [sp::fmt [lindex $p 1] 2 1000]" }
    }
    foreach vt {2.0 2.5 3.0} { puts $fh "drift $corner $vt [sp::fmt [dict get $R drift,$corner,$vt] 1 1000]" }
    puts $fh "ivt_max $corner [sp::fmt [sp::max [dict get $R ivt,$corner]] 1 1e6]"
    puts $fh "ivt_min $corner [sp::fmt [sp::min [dict get $R ivt,$corner]] 1 1e6]"
    if {[dict exists $R ratio,$corner]} { puts $fh "ratio $corner [format %.4f [sp::min [dict get $R ratio,$corner]]] [format %.4f [sp::max [dict get $R ratio,$corner]]]" }
    puts $fh "vce_max $corner [sp::fmt [sp::max [dict get $R vce,$corner]] 3]"
}
foreach l $abl { puts $fh $l }
puts $fh "fails [llength $fails]"
close $fh
if {[llength $fails]} {
    puts "vref DC test FAILED ([llength $fails] points), first: [lrange $fails 0 2]"
    exit 1
}
puts "vref DC test passed: VT-VREF within [expr {$VS/2*1000}] +- [expr {$BAND*1000}] mV, VCE <= $BVCEO V, I(VT) <= [expr {$IMAX*1e6}] uA (tt, ss; -40/25/125 C; VT 2.0..3.0 V)"

} err]} { puts "ERROR: $err"; exit 2 }
