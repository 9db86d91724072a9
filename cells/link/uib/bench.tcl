#!/usr/bin/env tclsh
# Universal input buffer bench and test (SAPIX link). Runs the given netlist (extracted, with
# parasitics) at tt and ss, VDD = 2.5 V, with V1/V2 from the load-control block's extracted
# netlist (found beside the UIB's build folder: <build>/link/loadctl/{pex,loadctl_pex}.spice),
# as they are used together. VT is swept up and down: inside the load control's latch band
# |VT - VDD| < 0.2 V both of its states are seen.
# Inputs: single-ended INN = VREF = VT - VS/2 with INP = VT (1) or VT - VS (0), VS = 0.76 V;
# and differential (INP, INN) = (VT, VT - VS) or swapped, each input through RS = 25 ohm (the
# Thevenin resistance of a 50 ohm line terminated at both ends). Outputs loaded with COUT each.
# Tests (exit 1 on failure), VT 2.0..3.0 V in 50 mV steps, -40/25/125 C, tt and ss:
#   well     the n-well NW of the PMOS loads within WTOL = 25 mV of max(VT, VDD) for
#            |VT - VDD| >= 0.2 V, and no lower than max(VT, VDD) - 0.2 V - WTOL in the band
#   cross    no current between VT and VDD: the current through every PMOS terminal on the
#            lower rail (VT for VT <= VDD - 0.2 V, VDD for VT >= VDD + 0.2 V) within 1 uA
#   polarity OUTP - OUTN has the sign the Verilog model cells/link/uib/uib.v gives (OUTP = INP
#            above INN), by at least 0.1 V, in every DC state (single-ended and differential)
#   eye      PRBS7 eye open at RATE (single-ended input, 25 C, VT = 2.0, 2.5, 3.0 V)
# Reported (datasheet): differential swing, supply current and power at low/high VT, delay,
# Fmax (70 % of the low-frequency swing) over VT, the PRBS7 eye, npn13G2 DC VCE.
#   usage: tclsh bench.tcl NETLIST OUTDIR        exit 0 = test passed; exit 2: the run broke
if {[catch {
set here [file dirname [file normalize [info script]]]
source $here/../../../tcl/spice.tcl
source $here/../../../tcl/drvbench.tcl
lassign $argv netlist out
file mkdir $out
set VDD 2.5 ; set VS 0.76 ; set BAND 0.2 ; set WTOL 0.025
set ILEAK 1e-6 ; set POL 0.1 ; set COUT 50e-15 ; set RATE 5e9 ; set TEDGE 25e-12 ; set RS 25.0
set temps {-40 25 125}
set freqs {0.5e9 2e9 4e9 6e9 8e9 10e9 13e9}

# ---- the Verilog model: expected OUTP/OUTN for INP = 0/1 (INP read against INN)
set tb [open $out/tb.v w]
puts $tb "module tb; reg INP, INN; wire OUTP, OUTN; uib dut(.INP(INP), .INN(INN), .OUTP(OUTP), .OUTN(OUTN));
  initial begin INP = 0; INN = 1; #1 \$display(\"V 0 %b %b\", OUTP, OUTN); INP = 1; INN = 0; #1 \$display(\"V 1 %b %b\", OUTP, OUTN); end
endmodule"
close $tb
exec iverilog -o $out/tb.vvp $here/uib.v $out/tb.v
foreach l [split [exec vvp $out/tb.vvp] \n] { if {[regexp {^V (\d) (\d) (\d)} $l -> i p n]} { set EXP($i) [list $p $n] } }

# ---- netlist: PMOS terminals on VT / VDD through ammeters (cross-current), NW probed
set nl [sp::flatten $netlist uib]
set txt {}
foreach l [split [dict get $nl text] \n] {
    if {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_pmos} $l -> d g s b]} {
        set t [split $l]
        foreach i {1 3} { switch -- [lindex $t $i] { VT { lset t $i VT_P } VDD { lset t $i VDD_P } } }
        set l [join $t]
    } elseif {[regexp -nocase {^[xcr]} $l]} {
        # every other UIB connection to VDD through its own ammeter (the UIB's VDD current)
        set t [split $l]
        for {set i 1} {$i < [llength $t] && [string first = [lindex $t $i]] < 0} {incr i} {
            if {[lindex $t $i] eq "VDD"} { lset t $i VDD_U }
        }
        set l [join $t]
    }
    lappend txt $l
}
lappend txt "VAT VT VT_P 0" "VAD VDD VDD_P 0" "VUD VDD VDD_U 0"
# the n-well's leakage to the substrate as a finite resistance (10 Gohm, 0.3 nA at 3 V, drawn
# through the well select from the upper rail, not counted by the cross-current test): with the
# well select intact it moves NW by nothing measurable; a well left floating by a fault (e.g. a
# cut M5 drain) then has a defined DC voltage, so the well test gives its verdict instead of
# ngspice failing to find an operating point (seen: "Transient op failed", an exit 2)
lappend txt "RNWLEAK NW VSS 10G"
# the load control: its extracted netlist, internal nets and devices renamed
lappend txt {*}[drv::loadctl $out]
dict set nl text [drv::merge [join $txt \n]]
if {![regexp -line {\mNW\M} [dict get $nl text]]} { error "no net NW in $netlist (the well label)" }
set npns {}
foreach d [sp::devices [dict get $nl text]] { if {[string match -nocase npn13G2* [lindex $d 1]]} { lappend npns [lrange $d 0 4] } }

proc sources {} {
    global VDD VS
    return "VDD VDD 0 $VDD\nVSS VSS 0 0\nVT VT 0 2.5
VXP XP 0 0\nVXN XN 0 [expr {-$VS/2}]
EINP INPS VT XP 0 1\nEINN INNS VT XN 0 1\nRSP INPS INP $::RS\nRSN INNS INN $::RS
CLP OUTP VSS $::COUT\nCLN OUTN VSS $::COUT"
}
set decks {}
foreach corner {tt ss} {
    set f [open $out/uib_$corner.sp w]
    puts $f "* SAPIX uib DC bench ($corner)\n[sp::libs $corner]\n[dict get $nl text]\n[sources]"
    set vecs {v(NW) i(VAT) i(VAD) v(OUTP)-v(OUTN) i(VAT) i(VAD)+i(VUD) v(V1) v(V2)}
    foreach d $npns { lassign $d n m c b e ; lappend vecs "v($c)-v($e)" }
    # tight tolerances: the cross-current test reads sub-uA currents beside mA ones
    puts $f ".options reltol=1e-4 vntol=1e-7"
    puts $f ".control\nset noaskquit"
    foreach t $temps {
        puts $f "set temp=$t"
        # VT swept up (sel = up) and down (dn); inputs se1 se0 d1 d0
        foreach {sel a b st} {up 2.0 3.0 0.05 dn 3.0 2.0 -0.05} {
            foreach {in xp xn} [list se1 0 [expr {-$VS/2}] se0 [expr {-$VS}] [expr {-$VS/2}] d1 0 [expr {-$VS}] d0 [expr {-$VS}] 0] {
                puts $f "alter VXP dc = $xp\nalter VXN dc = $xn\ndc VT $a $b $st"
                puts $f "wrdata uib_${corner}_${t}_${sel}_$in.dat [join $vecs { }]"
            }
        }
    }
    puts $f "quit\n.endc\n.end"
    close $f
    lappend decks uib_$corner.sp
    # transients at 25 C, one deck per VT (VT fixed, so the inputs are plain sources through
    # RS): the Fmax sweep (square wave on INP, INN = VREF) and PRBS7 at RATE
    set ui [expr {1.0 / $RATE}]
    foreach vt {2.0 2.5 3.0} {
        set hi $vt ; set lo [expr {$vt - $VS}] ; set ref [expr {$vt - $VS/2}]
        set base "VDD VDD 0 $VDD\nVSS VSS 0 0\nVT VT 0 $vt\nVINN INNS 0 $ref\nRSP INPS INP $RS\nRSN INNS INN $RS\nCLP OUTP VSS $COUT\nCLN OUTN VSS $COUT"
        set f [open $out/uib_${corner}_tr_$vt.sp w]
        puts $f "* SAPIX uib transient bench ($corner, VT $vt)\n[sp::libs $corner]\n[dict get $nl text]\n$base"
        puts $f "VINP INPS 0 DC $lo PULSE($lo $hi 0 $TEDGE $TEDGE 1n 2n)"
        puts $f ".control\nset noaskquit\nset temp=25"
        foreach fr $freqs {
            set per [expr {1.0 / $fr}] ; set e [expr {min($TEDGE, $per / 4)}]
            set stop [expr {3 * $per}] ; set st [expr {min($per / 100, 2e-12)}]
            puts $f "alter @VINP\[pulse\] = \[ $lo $hi 0 $e $e [expr {$per/2 - $e}] $per \]"
            # (a maximum step equal to the print step stalled ngspice at breakpoints here)
            puts $f "tran [format %.4g $st] [format %.4g $stop] 0 [format %.4g [expr {1.5 * $st}]]"
            puts $f "let od = v(OUTP) - v(OUTN)"
            puts $f "meas tran vmax max od from=[format %.4g [expr {2*$per}]] to=[format %.4g $stop]"
            puts $f "meas tran vmin min od from=[format %.4g [expr {2*$per}]] to=[format %.4g $stop]"
            puts $f "meas tran vs1 find od at=[format %.5g [expr {2.5*$per - $e}]]"
            puts $f "meas tran vs2 find od at=[format %.5g [expr {3*$per - $e}]]"
            puts $f "let iud = i(VAD) + i(VUD)"
            puts $f "meas tran ivt avg i(VAT) from=[format %.4g $per] to=[format %.4g $stop]"
            puts $f "meas tran ivdd avg iud from=[format %.4g $per] to=[format %.4g $stop]"
            puts $f "echo TR $vt $fr \$&vmax \$&vmin \$&vs1 \$&vs2 \$&ivt \$&ivdd"
            if {$fr == [lindex $freqs 0]} { puts $f "linearize v(INP) v(INN) od\nwrdata uib_${corner}_lf_$vt.dat v(INP)-v(INN) od" }
            puts $f "destroy all"
        }
        puts $f "quit\n.endc\n.end"
        close $f
        lappend decks uib_${corner}_tr_$vt.sp
        set f [open $out/uib_${corner}_prbs_$vt.sp w]
        puts $f "* SAPIX uib PRBS7 ($corner, VT $vt)\n[sp::libs $corner]\n[dict get $nl text]\n$base"
        puts $f "VINP INPS 0 [drv::pwl [drv::prbs7] $ui $TEDGE $hi $lo]"
        puts $f ".control\nset noaskquit\nset temp=25\ntran 2p [format %.4g [expr {0.2e-9 + 127 * $ui}]] 0 3p"
        puts $f "let od = v(OUTP) - v(OUTN)\nlinearize od\nwrdata uib_${corner}_prbs_$vt.dat od\nquit\n.endc\n.end"
        close $f
        lappend decks uib_${corner}_prbs_$vt.sp
    }
}
drv::runpar $out $decks

# ---- results and tests
set fails {}
set fh [open $out/results.txt w]
puts $fh "load cout [expr {$COUT * 1e15}] rate [expr {$RATE / 1e9}] vs $VS"
foreach corner {tt ss} {
    set wmax 0 ; set wband 0 ; set xmax 0 ; set polmin 9 ; set vcemax 0
    foreach t $temps { foreach sel {up dn} { foreach in {se1 se0 d1 d0} {
        set bit [string index $in end]
        lassign $EXP($bit) ep en
        set sgn [expr {$ep && !$en ? 1 : (!$ep && $en ? -1 : 0)}]
        foreach row [sp::table $out/uib_${corner}_${t}_${sel}_$in.dat] {
            set vt [lindex $row 0]
            lassign [lrange $row 1 6] nw iat iad od ivt ivdd
            set mx [expr {max($vt, $VDD)}]
            set tag "$corner $t C sel=$sel $in VT=[format %.2f $vt]"
            set dw [expr {$mx - $nw}]
            if {abs($vt - $VDD) >= $BAND - 1e-9} {
                if {abs($dw) > $wmax} { set wmax [expr {abs($dw)}] }
                if {abs($dw) > $WTOL} { lappend fails "$tag well [format %.3f $nw] V, max(VT,VDD) - NW = [format %.3f $dw]" }
                set ix [expr {$vt < $VDD ? $iat : $iad}]
                if {abs($ix) > $xmax} { set xmax [expr {abs($ix)}] }
                if {abs($ix) > $ILEAK} { lappend fails "$tag cross-current [format %.3g $ix] A" }
            } else {
                if {$dw > $wband} { set wband $dw }
                if {$dw > $BAND + $WTOL} { lappend fails "$tag well [format %.3f $nw] V in the band" }
            }
            if {$sgn * $od < $polmin} { set polmin [expr {$sgn * $od}] }
            if {$sgn == 0 || $sgn * $od < $POL} { lappend fails "$tag polarity: OUTP-OUTN = [format %.3f $od] V, model OUTP=$ep OUTN=$en" }
            set i 9
            foreach d $npns { set v [lindex $row $i] ; if {$v > $vcemax} { set vcemax $v } ; incr i }
            if {$t == 25 && $in eq "se1" && $sel eq "up" && abs(round($vt*10) - $vt*10) < 1e-6} {
                puts $fh "point $corner $sel [format %.1f $vt] [sp::fmt $nw 3] [sp::fmt [expr {$ivt*1e3}] 3] [sp::fmt [expr {$ivdd*1e3}] 3] [sp::fmt $od 3]"
            }
        }
    } } }
    puts $fh "well $corner [sp::fmt $wmax 1 1000] [sp::fmt $wband 1 1000]"
    puts $fh "cross $corner [format %.3g [expr {$xmax * 1e9}]]"
    puts $fh "polarity $corner [sp::fmt $polmin 3]"
    puts $fh "vce_dc $corner [sp::fmt $vcemax 3]"
    # transients
    set log ""
    foreach vt {2.0 2.5 3.0} { set lf [open $out/uib_${corner}_tr_$vt.log]; append log [read $lf]; close $lf }
    array unset T
    foreach l [split $log \n] {
        if {[regexp {^TR (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> vt fr mx mn s1 s2 ivt ivdd]} { set T($vt,$fr) [list [expr {$mx-$mn}] [expr {abs($s1-$s2)}] $ivt $ivdd] }
    }
    foreach vt {2.0 2.5 3.0} {
        set f0 [lindex $freqs 0]
        if {![info exists T($vt,$f0)]} { error "$corner VT=$vt: no transient (see $out/uib_${corner}_tr_$vt.log)" }
        lassign $T($vt,$f0) pp0 s0 ivt ivdd
        puts $fh "supply $corner $vt [sp::fmt $ivt 3 1e3] [sp::fmt $ivdd 3 1e3] [sp::fmt [expr {$vt*$ivt + $VDD*$ivdd}] 2 1e3] [sp::fmt $s0 3]"
        set fmax "" ; set pf $f0 ; set pa 1.0
        foreach fr $freqs {
            set a [expr {[lindex $T($vt,$fr) 0] / $s0}]
            puts $fh "amp $corner $vt [format %.2f [expr {$fr/1e9}]] [sp::fmt [lindex $T($vt,$fr) 0] 3] [format %.3f $a]"
            if {$fmax eq "" && $a < 0.7} { set fmax [format %.2f [expr {($pf + (0.7-$pa)/($a-$pa)*($fr-$pf))/1e9}]] }
            set pf $fr ; set pa $a
        }
        if {$fmax eq ""} { set fmax ">[format %.0f [expr {[lindex $freqs end]/1e9}]]" }
        puts $fh "fmax $corner $vt $fmax"
        # delay: input crossing 0 (INP = VREF) to output crossing 0
        set last "" ; set prev "" ; set dl {}
        foreach r [sp::table $out/uib_${corner}_lf_$vt.dat] {
            if {$prev ne ""} {
                lassign $prev t0 a0 o0 ; lassign $r t1 a1 o1
                if {$a0 * $a1 < 0} { set last [expr {$t0 - $a0/($a1-$a0)*($t1-$t0)}] }
                if {$last ne "" && $o0 * $o1 < 0} { lappend dl [expr {$t0 - $o0/($o1-$o0)*($t1-$t0) - $last}] ; set last "" }
            }
            set prev $r
        }
        puts $fh "delay $corner $vt [join [lmap x [lrange $dl end-1 end] {sp::fmt $x 1 1e12}] { }]"
        set rows [sp::table $out/uib_${corner}_prbs_$vt.dat]
        set ui [expr {1.0 / $RATE}]
        lassign [drv::eye $rows $ui [expr {0.2e-9 + 8 * $ui}]] eh ew
        puts $fh "eye $corner $vt [sp::fmt $eh 3] [sp::fmt $ew 1 1e12] [sp::fmt [expr {$ew / $ui}] 3]"
        if {$eh <= 0} { lappend fails "$corner VT=$vt PRBS7 eye closed at [expr {$RATE/1e9}] Gb/s" }
    }
}
puts $fh "fails [llength $fails]"
foreach x [lrange $fails 0 20] { puts $fh "fail $x" }
close $fh
if {[llength $fails]} {
    puts "uib test FAILED ([llength $fails]): [lrange $fails 0 2]"
    exit 1
}
puts "uib test passed: well within $WTOL V of max(VT,VDD) outside the band, no VT-VDD current (<= 1 uA), polarity per uib.v, PRBS7 eye open at [expr {$RATE/1e9}] Gb/s (tt, ss)"
} err]} { puts "ERROR: $err"; exit 2 }
