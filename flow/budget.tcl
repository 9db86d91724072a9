#!/usr/bin/env tclsh
# SAPIX link budget: simulation check and document.
#   tclsh flow/budget.tcl check OUTDIR NETLIST:SUBCKT ...
#       every built link block (extracted netlist) at tt and ss, -40/25/125 C, VT 2.0..3.0 V,
#       VDD 2.5 V: every npn13G2 has VCE <= BVCEO and is not saturated (VBC < 0.4 V);
#       every hv MOS has |VGS|, |VDS| <= 3.3 V. Exit 1 on any violation.
#       VT is swept up and then down (50 mV steps), so a block with a latch in the loop is seen
#       in both of its states. Drivers (ports IP/IPB): both input states (CMOS levels 0/VDD),
#       each output port OUT/OUTP/OUTN loaded with RTERM to VT. Receivers (ports INP/INN,
#       V1/V2): single-ended, INN = VT - VS/2 (VREF), INP = VT or VT - VS, each through RSRC =
#       25 ohm (the line's Thevenin resistance, as in the UIB bench); V1/V2 from the
#       load-control block's extracted netlist in the loop (drv::loadctl: found beside the
#       block's build folder), as the two are used together.
#       Transient (a block with a data input IP or INP and an npn13G2): a PRBS7 stream at RATE
#       (127 bits, 25 ps edges; CMOS levels on IP, VT / VT - VS on INP against INN = VT - VS/2)
#       at VT 2.0 and 3.0 V, -40/25/125 C, tt and ss, the same loads (+ CPAD on driver outputs):
#       the largest VCE of every npn13G2 must stay at or below BVTR = 1.6 V (the kit's BVceo
#       target; DC keeps to the 1.4 V minimum) and the time spent above 1.4 V is stated. These
#       decks run with a tighter charge tolerance than ngspice's default (chgtol 1e-15) and
#       gear integration:
#       with the defaults some streams stopped with "timestep too small" at an input edge.
#       Level shifters (port VDDA, no VT: lsup): VDD is the core supply at its upper
#       tolerance VCORE = 1.32 V, VDDA is swept over its tolerance 2.25..2.75 V instead of VT;
#       input A at 0 and at VCORE, output Y unloaded.
#   tclsh flow/budget.tcl doc OUTDIR OUT.md VREF_RESULTS LOADCTL_RESULTS
#       simulates npn13G2 VBE(Ic, T) and writes the budget document from those runs.
# Exit 1: a limit failed (the verdict). Exit 2: the run itself broke.
if {[catch {
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/spice.tcl
source $root/tcl/drvbench.tcl
set VDD 2.5 ; set BVCEO 1.4 ; set VSAT 0.4 ; set VHV 3.3 ; set BVTR 1.6 ; set RATE 5e9 ; set CPAD 0.3e-12
set VTMIN 2.0 ; set VTMAX 3.0 ; set VS 0.76 ; set RTERM 25.0 ; set RSRC 25.0
set VCORE 1.32 ; set VDDAMIN 2.25 ; set VDDAMAX 2.75
set argv [lassign $argv mode out]
file mkdir $out

proc sweep_block {out netlist sub corner} {
    global VDD
    set nl [sp::flatten $netlist $sub]
    set devs [sp::devices [dict get $nl text]]
    set ports [dict get $nl ports]
    # the swept supply: VT, or VDDA for a block without VT (level shifter)
    set sw VT ; set sweep "VT 2.0 3.0 0.05" ; set sweepdn "VT 3.0 2.0 -0.05"
    if {[lsearch $ports VT] < 0 && [lsearch $ports VDDA] >= 0} {
        set sw VDDA ; set sweep "VDDA $::VDDAMIN $::VDDAMAX 0.05" ; set sweepdn "VDDA $::VDDAMAX $::VDDAMIN -0.05"
    }
    set text [dict get $nl text]
    # the load control in the loop (V1/V2 from its extracted netlist)
    if {[lsearch $ports V1] >= 0} { set text [drv::merge [join [concat [list $text] [drv::loadctl $out]] \n]] }
    set f [open $out/${sub}_$corner.sp w]
    puts $f "* budget check $sub ($corner)"
    puts $f [sp::libs $corner]
    puts $f $text
    foreach p [dict get $nl ports] {
        switch -- $p {
            VT  { puts $f "VT VT 0 2.0" }
            VDD { puts $f "VDD VDD 0 [expr {$sw eq "VDDA" ? $::VCORE : $VDD}]" }
            VDDA { puts $f "VDDA VDDA 0 $VDD" }
            A   { puts $f "VA A 0 0" }
            VSS { puts $f "VSS VSS 0 0" }
            IP  { puts $f "VIP IP 0 0" }
            IPB { puts $f "VIPB IPB 0 $VDD" }
            OUT - OUTP - OUTN { puts $f "RL$p $p VT $::RTERM" }
            INP { puts $f "VXP XP 0 0\nEINP INPS VT XP 0 1\nRSP INPS INP $::RSRC" }
            INN { puts $f "VXN XN 0 [expr {-$::VS/2}]\nEINN INNS VT XN 0 1\nRSN INNS INN $::RSRC" }
        }
    }
    set states {s0}
    if {[lsearch $ports IP] >= 0 || [lsearch $ports INP] >= 0 || [lsearch $ports A] >= 0} { lappend states s1 }
    set nodes {}
    foreach d $devs { foreach n [lrange $d 2 end] { if {[lsearch $nodes $n] < 0} { lappend nodes $n } } }
    puts $f ".control"
    foreach st $states {
        if {$st eq "s1"} {
            if {[lsearch $ports INP] >= 0} { puts $f "alter VXP dc = [expr {-$::VS}]" } elseif {[lsearch $ports A] >= 0} { puts $f "alter VA dc = $::VCORE" } else { puts $f "alter VIP dc = $VDD" }
            if {[lsearch [dict get $nl ports] IPB] >= 0} { puts $f "alter VIPB dc = 0" }
        }
        foreach t {-40 25 125} { foreach dir {up dn} sw2 [list $sweep $sweepdn] {
            puts $f "set temp=$t\ndc $sw2"
            set vecs {}
            foreach n $nodes { lappend vecs "v($n)" }
            puts $f "wrdata ${sub}_${corner}_${t}_${st}_$dir.dat [join $vecs { }]"
        } }
    }
    puts $f "quit\n.endc\n.end"
    close $f
    sp::run $out ${sub}_$corner.sp
    return [list $devs $nodes $states]
}

# PRBS7 transient of a block with a data input (IP or INP) and an npn13G2: returns a list of
# {npn temp vt vce_max time_above_BVCEO} for every npn, temperature and VT (2.0, 3.0 V).
proc prbs_block {out netlist sub corner} {
    global VDD VS RATE CPAD BVCEO
    set nl [sp::flatten $netlist $sub]
    set ports [dict get $nl ports]
    set text [dict get $nl text]
    set npns {}
    foreach d [sp::devices $text] { if {[string match -nocase npn13G2* [lindex $d 1]]} { lappend npns [lrange $d 0 4] } }
    if {![llength $npns] || ([lsearch $ports IP] < 0 && [lsearch $ports INP] < 0)} { return {} }
    if {[lsearch $ports V1] >= 0} { set text [join [concat [list $text] [drv::loadctl $out]] \n] }
    set text [drv::merge $text]
    set ui [expr {1.0 / $RATE}] ; set bits [drv::prbs7] ; set stop [expr {0.2e-9 + 127 * $ui}]
    set nb {} ; foreach b $bits { lappend nb [expr {1 - $b}] }
    set f [open $out/${sub}_${corner}_prbs.sp w]
    puts $f "* budget check $sub ($corner): PRBS7\n[sp::libs $corner]\n.option chgtol=1e-15 method=gear\n$text"
    puts $f "VDD VDD 0 $VDD\nVSS VSS 0 0\nVT VT 0 2.0"
    foreach p $ports {
        switch -- $p {
            IP  { puts $f "VIP IP 0 [drv::pwl $bits $ui 25e-12 $VDD 0]" }
            IPB { puts $f "VIPB IPB 0 [drv::pwl $nb $ui 25e-12 $VDD 0]" }
            OUT - OUTP - OUTN { puts $f "RL$p $p VT $::RTERM\nCL$p $p VSS $CPAD" }
            INP { puts $f "VXP XP 0 [drv::pwl $bits $ui 25e-12 0 [expr {-$VS}]]\nEINP INPS VT XP 0 1\nRSP INPS INP $::RSRC" }
            INN { puts $f "VXN XN 0 [expr {-$VS/2}]\nEINN INNS VT XN 0 1\nRSN INNS INN $::RSRC" }
        }
    }
    set vecs {} ; foreach d $npns { lassign $d name model c b e ; lappend vecs "v($c)-v($e)" }
    puts $f ".control\nset noaskquit"
    foreach vt {2.0 3.0} { foreach t {-40 25 125} {
        puts $f "alter VT dc = $vt\nset temp=$t\ntran 2p [format %.4g $stop] 0 2p\nlinearize [join [lsort -unique [lmap d $npns {lindex $d 2}]] { }] [join [lsort -unique [lmap d $npns {lindex $d 4}]] { }]"
        set i 0 ; set lv {} ; foreach d $npns { lassign $d name model c b e ; lappend lv "vce[incr i] = v($c) - v($e)" }
        foreach l $lv { puts $f "let $l" }
        puts $f "wrdata ${sub}_${corner}_prbs_${vt}_$t.dat [join [lmap {i} [lsearch -all $npns *] {set x "vce[expr {$i+1}]"}] { }]\ndestroy all"
    } }
    puts $f "quit\n.endc\n.end"
    close $f
    sp::run $out ${sub}_${corner}_prbs.sp
    set res {}
    foreach vt {2.0 3.0} { foreach t {-40 25 125} {
        set rows [sp::table $out/${sub}_${corner}_prbs_${vt}_$t.dat]
        set dt [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
        set i 1
        foreach d $npns {
            set col [sp::col $rows $i]
            set above 0.0 ; foreach v $col { if {$v > $BVCEO} { set above [expr {$above + $dt}] } }
            lappend res [list [lindex $d 0] $t $vt [sp::max $col] $above]
            incr i
        }
    } }
    return $res
}

if {$mode eq "check"} {
    set fails {} ; set worst {} ; set tworst {} ; set tover {} ; set tlines {}
    foreach arg $argv {
        lassign [split $arg :] netlist sub
        foreach corner {tt ss} {
            lassign [sweep_block $out $netlist $sub $corner] devs nodes states
            foreach t {-40 25 125} { foreach st $states { foreach dir {up dn} {
                foreach row [sp::table $out/${sub}_${corner}_${t}_${st}_$dir.dat] {
                    set vt [lindex $row 0]
                    foreach n $nodes v [lrange $row 1 end] { set V($n) $v }
                    foreach d $devs {
                        lassign $d name model a b c e
                        set tag "$sub $corner $t C $st $dir sweep=[format %.2f $vt] $name"
                        if {[string match -nocase npn13G2* $model]} {
                            set vce [expr {$V($a) - $V($c)}]; set vbc [expr {$V($b) - $V($a)}]
                            if {![dict exists $worst $sub] || $vce > [dict get $worst $sub]} { dict set worst $sub $vce }
                            if {$vce > $BVCEO} { lappend fails "$tag VCE [format %.3f $vce] V > BVceo $BVCEO V" }
                            if {$vbc > $VSAT} { lappend fails "$tag saturated: VBC [format %.3f $vbc] V" }
                        } elseif {[string match -nocase sg13_hv_* $model]} {
                            set vgs [expr {abs($V($b) - $V($c))}]; set vds [expr {abs($V($a) - $V($c))}]
                            if {$vgs > $VHV || $vds > $VHV} { lappend fails "$tag |VGS| [format %.2f $vgs] |VDS| [format %.2f $vds] > $VHV V" }
                        }
                    }
                }
            } } }
            # the PRBS7 stream
            foreach r [prbs_block $out $netlist $sub $corner] {
                lassign $r name t vt vce tabove
                set tag "$sub $corner $t C VT=$vt PRBS7 $name"
                if {![dict exists $tworst $sub] || $vce > [lindex [dict get $tworst $sub] 0]} { dict set tworst $sub [list $vce $tabove $tag] }
                if {![dict exists $tover $sub] || $tabove > [dict get $tover $sub]} { dict set tover $sub $tabove }
                if {$vce > $BVTR} { lappend fails "$tag VCE [format %.3f $vce] V > $BVTR V in the stream ([format %.1f [expr {$tabove*1e12}]] ps above $BVCEO V)" }
                lappend tlines "vce_tr $corner $t $vt $name [format %.3f $vce] [format %.1f [expr {$tabove*1e12}]]"
            }
        }
    }
    set fh [open $out/budget_check.txt w]
    dict for {s v} $worst { puts $fh "vce_max $s [format %.3f $v]" }
    foreach l $tlines { puts $fh $l }
    puts $fh "fails [llength $fails]"
    close $fh
    if {[llength $fails]} { puts "budget check FAILED ([llength $fails]): [lrange $fails 0 2]"; exit 1 }
    set tr ""
    dict for {s v} $tworst { lassign $v vce ta tag ; append tr " $s [format %.3f $vce] V ([format %.1f [expr {[dict get $tover $s]*1e12}]] ps above $BVCEO V at most)" }
    puts "budget check passed: npn13G2 VCE <= $BVCEO V and not saturated, hv MOS within $VHV V (VT $VTMIN..$VTMAX V up and down, or VDDA $VDDAMIN..$VDDAMAX V with VDD $VCORE V for a level shifter; tt/ss, -40/25/125 C) [dict get [list {*}$worst] ]; PRBS7 VCE <= $BVTR V:[expr {$tr eq "" ? " (no data input with an npn13G2)" : $tr}]"
    exit 0
}
if {$mode eq "doc"} { source $root/flow/budget_doc.tcl ; exit 0 }
puts stderr "usage: budget.tcl check|doc ..." ; exit 2

} err]} { puts "ERROR: $err"; exit 2 }
