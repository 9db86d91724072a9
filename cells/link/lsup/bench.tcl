#!/usr/bin/env tclsh
# Level up-shifter bench and test (SAPIX link). Runs the given netlist (extracted, with
# parasitics; the fingers of each MOS merged, drv::merge) at tt and ss:
#   dc      VDD 1.08/1.20/1.32 V x VDDA 2.25/2.50/2.75 V x -40/25/125 C, A = 0 and A = VDD:
#           Y, I(VDD), I(VDDA) (operating point)
#   delay   every supply/temperature point above: a 0.25 GHz square wave on A (30 ps edges,
#           0..VDD), tpLH/tpHL from A at VDD/2 to Y at VDDA/2, Y's 20-80 % rise and fall
#   toggle  nominal (1.2/2.5 V, 25 C) and the two slow points (VDD 1.08 V, VDDA 2.75 V, -40 C;
#           VDD 1.08 V, VDDA 2.25 V, 125 C): square waves at FREQS; a frequency passes when Y
#           makes a full transition (0.3 -> 0.7 VDDA and back) once up and once down in each
#           of the last 4 periods and reaches within 10 % of both rails in them. Max toggle rate = the highest frequency at
#           which it and every lower one pass.
# Load on Y: CLOAD (stated, above UOD1's IP capacitance, which demo/column/pnr/macrolib.tcl
# measures on its extracted netlist in every column run and checks against CLOAD).
# Test (exit 1 on failure), at every point:
#   Y = the Verilog model lsup.v's output for A (iverilog), within MARGIN of its rail
#   (VOH >= VDDA - MARGIN, VOL <= MARGIN);
#   static supply current I(VDD) + I(VDDA) <= ILIM in both input states;
#   tpLH, tpHL <= TPMAX; toggle at FMIN passes at the three toggle points.
#   usage: tclsh bench.tcl NETLIST OUTDIR        exit 0 = test passed
# Exit 2: the run itself broke.
if {[catch {
set here [file dirname [file normalize [info script]]]
source $here/../../../tcl/spice.tcl
source $here/../../../tcl/drvbench.tcl
lassign $argv netlist out
file mkdir $out
set out [file normalize $out]
set CLOAD 0.55e-12 ; set MARGIN 0.05 ; set ILIM 0.2e-6 ; set TPMAX 2.0e-9 ; set FMIN 0.2e9
set VDDS {1.08 1.20 1.32} ; set VDDAS {2.25 2.50 2.75} ; set TEMPS {-40 25 125}
set TPTS {{1.20 2.50 25} {1.08 2.75 -40} {1.08 2.25 125}}
set FREQS {0.2e9 0.3e9 0.4e9 0.5e9 0.6e9 0.7e9 0.8e9 1.0e9 1.25e9}

# ---- the Verilog model: Y for A = 0 and 1
set fh [open $out/tb.v w]
puts $fh "module tb; reg a; wire y; lsup dut(.A(a), .Y(y));
initial begin a = 0; #1 \$display(\"V 0 %b\", y); a = 1; #1 \$display(\"V 1 %b\", y); end
endmodule"
close $fh
exec iverilog -o $out/tb.vvp $here/lsup.v $out/tb.v
foreach l [split [exec vvp $out/tb.vvp] \n] { if {[regexp {^V (\d) (\d)} $l -> a y]} { set EXP($a) $y } }
if {[array size EXP] != 2} { error "no model output from lsup.v" }

set nl [sp::flatten $netlist lsup]
set body [drv::merge [dict get $nl text]]
proc deck {f corner body} {
    puts $f "* SAPIX lsup bench ($corner)\n[sp::libs $corner]\n$body"
    puts $f "VDD VDD 0 1.2\nVDDA VDDA 0 2.5\nVSS VSS 0 0\nCL Y VSS $::CLOAD"
}
set fails {}
set fh [open $out/results.txt w]
puts $fh "load [format %.3f [expr {$CLOAD*1e12}]]"
set jobs {}
foreach corner {tt ss} {
    # DC and delay deck
    set f [open $out/dc_$corner.sp w]
    deck $f $corner $body
    puts $f "VP P 0 0\nBA A 0 V = v(VDD) * v(P)"
    puts $f ".control\nset noaskquit"
    foreach t $TEMPS { foreach vd $VDDS { foreach va $VDDAS {
        set tag "${t}_${vd}_$va"
        puts $f "set temp=$t\nalter VDD dc = $vd\nalter VDDA dc = $va"
        foreach a {0 1} {
            puts $f "alter VP dc = $a\nop\nlet iv = -i(VDD)\nlet iva = -i(VDDA)\necho DC $tag $a \$&v(Y) \$&iv \$&iva"
        }
        puts $f "alter @VP\[pwl\] = \[ 0 0 1n 0 1.03n 1 3n 1 3.03n 0 5n 0 5.03n 1 7n 1 7.03n 0 \]"
        puts $f "tran 4p 9n"
        puts $f "meas tran tplh trig v(A) val=[expr {$vd/2}] rise=2 targ v(Y) val=[expr {$va/2}] rise=2"
        puts $f "meas tran tphl trig v(A) val=[expr {$vd/2}] fall=2 targ v(Y) val=[expr {$va/2}] fall=2"
        puts $f "meas tran tr trig v(Y) val=[expr {0.2*$va}] rise=2 targ v(Y) val=[expr {0.8*$va}] rise=2"
        puts $f "meas tran tf trig v(Y) val=[expr {0.8*$va}] fall=2 targ v(Y) val=[expr {0.2*$va}] fall=2"
        puts $f "echo TR $tag \$&tplh \$&tphl \$&tr \$&tf"
        puts $f "destroy all\nalter @VP\[pwl\] = \[ 0 0 1 0 \]"
    } } }
    puts $f "quit\n.endc\n.end"
    close $f
    # toggle deck
    set f [open $out/tog_$corner.sp w]
    deck $f $corner $body
    puts $f "VP P 0 PULSE(0 1 0 30p 30p 1n 2n)\nBA A 0 V = v(VDD) * v(P)"
    puts $f ".control\nset noaskquit"
    set k 0
    foreach p $TPTS { lassign $p vd va t
        foreach fr $FREQS {
            set per [expr {1.0/$fr}] ; set e [expr {min(30e-12, $per/10)}]
            puts $f "set temp=$t\nalter VDD dc = $vd\nalter VDDA dc = $va"
            puts $f "alter @VP\[pulse\] = \[ 0 1 0.5n $e $e [expr {$per/2 - $e}] $per \]"
            puts $f "tran [expr {$per/500}] [expr {0.5e-9 + 10*$per}] [expr {0.5e-9 + 6*$per - $per/20}]"
            puts $f "wrdata tog_${corner}_[incr k].dat v(Y)\ndestroy all"
            set TOG($corner,$k) [list $vd $va $t $fr [expr {0.5e-9 + 6*$per}]]
        }
    }
    puts $f "quit\n.endc\n.end"
    close $f
    lappend jobs [list $out dc_$corner.sp] [list $out tog_$corner.sp]
}
# two ngspice runs at a time (a pipe each; close waits for the run). The .spiceinit is
# written once before any run: rewriting it while the other run reads it truncated the
# search path ("Could not find library file cornerMOShv.lib", seen once under load)
sp::spiceinit $out
set env(PDK) ihp-sg13g2
foreach {a b} $jobs {
    set pipes {}
    foreach j [list $a $b] {
        lassign $j d deck
        lappend pipes [open "|sh -c {cd $d && exec ngspice -b $deck > [file rootname $deck].log 2>&1}" r]
    }
    foreach p $pipes { catch {close $p} }
}
foreach corner {tt ss} {
    foreach k {dc tog} {
        set fh2 [open $out/${k}_$corner.log]; set LOG($k,$corner) [read $fh2]; close $fh2
        if {[regexp -line {^Error.*|.*fatal.*|.*simulation\(s\) aborted.*} $LOG($k,$corner) m]} { error "ngspice ${k}_$corner: $m" }
    }
    foreach {- tag a y iv iva} [regexp -all -inline -line {^DC (\S+) (\d) (\S+) (\S+) (\S+)$} $LOG(dc,$corner)] {
        lassign [split $tag _] t vd va
        set itot [expr {$iv + $iva}]
        puts $fh "dc $corner $t $vd $va $a [sp::fmt $y 4] [format %.3g $iv] [format %.3g $iva]"
        set tg "$corner $t C VDD $vd VDDA $va A=$a"
        if {$EXP($a)} { if {$y < $va - $MARGIN} { lappend fails "$tg: Y = [sp::fmt $y 3] V, model says high" } } else { if {$y > $MARGIN} { lappend fails "$tg: Y = [sp::fmt $y 3] V, model says low" } }
        if {$itot > $ILIM} { lappend fails "$tg: static current [format %.3g $itot] A" }
        incr ndc($corner)
    }
    foreach {- tag a b c d} [regexp -all -inline -line {^TR (\S+) (\S+) (\S+) (\S+) (\S+)$} $LOG(dc,$corner)] {
        lassign [split $tag _] t vd va
        set tg "$corner $t C VDD $vd VDDA $va"
        foreach v [list $a $b $c $d] { if {![string is double -strict $v]} { lappend fails "$tg: no delay measured"; set a 1; set b 1; set c 1; set d 1; break } }
        puts $fh "delay $corner $t $vd $va [sp::fmt $a 1 1e12] [sp::fmt $b 1 1e12] [sp::fmt $c 1 1e12] [sp::fmt $d 1 1e12]"
        if {$a > $TPMAX || $b > $TPMAX} { lappend fails "$tg: delay [sp::fmt $a 0 1e12]/[sp::fmt $b 0 1e12] ps > [sp::fmt $TPMAX 0 1e12] ps" }
        incr ntr($corner)
    }
    if {[incr ndc($corner) 0] != 54 || [incr ntr($corner) 0] != 27} { error "$corner: [incr ndc($corner) 0] DC and [incr ntr($corner) 0] delay results" }
    # toggle
    set best {}
    foreach key [lsort -dictionary [array names TOG $corner,*]] {
        lassign $TOG($key) vd va t fr tw
        set k [lindex [split $key ,] 1]
        set rows [sp::table $out/tog_${corner}_$k.dat]
        set per [expr {1.0/$fr}]
        # transitions with hysteresis: up when Y passes 0.7 VDDA after being below 0.3 VDDA
        set ymin 1e9 ; set ymax -1e9 ; set up 0 ; set dn 0 ; set st ""
        foreach r $rows {
            lassign $r tt y
            if {$tt < $tw} continue
            set ymin [expr {min($ymin, $y)}] ; set ymax [expr {max($ymax, $y)}]
            if {$y <= 0.3*$va} { if {$st eq "hi"} { incr dn }; set st lo }
            if {$y >= 0.7*$va} { if {$st eq "lo"} { incr up }; set st hi }
        }
        # 4 periods: 4 rises and 4 falls (3 when the window starts inside a transition)
        set ok [expr {$up >= 3 && $up <= 4 && $dn >= 3 && $dn <= 4 && $ymin <= 0.1*$va && $ymax >= 0.9*$va}]
        puts $fh "toggle $corner $vd $va $t [format %.2f [expr {$fr/1e9}]] $ok [sp::fmt $ymin 3] [sp::fmt $ymax 3] $up $dn"
        set pk "$vd $va $t"
        if {![dict exists $best $pk]} { dict set best $pk [list 0 1] }
        lassign [dict get $best $pk] fm cont
        if {$ok && $cont} { set fm $fr } elseif {!$ok} { set cont 0 }
        dict set best $pk [list $fm $cont]
        if {abs($fr - $FMIN) < 1 && !$ok} { lappend fails "$corner $t C VDD $vd VDDA $va: no clean toggle at [sp::fmt $FMIN 2 1e-9] GHz" }
    }
    dict for {pk v} $best { puts $fh "fmax $corner $pk [format %.2f [expr {[lindex $v 0]/1e9}]]" }
}
puts $fh "fails [llength $fails]"
close $fh
if {[llength $fails]} {
    puts "lsup test FAILED ([llength $fails]): [lrange $fails 0 2]"
    exit 1
}
puts "lsup test passed: Y per lsup.v within $MARGIN V of its rail, static current <= [sp::fmt $ILIM 1 1e6] uA, delay <= [sp::fmt $TPMAX 0 1e12] ps (tt, ss; VDD 1.08..1.32 V, VDDA 2.25..2.75 V; -40/25/125 C), clean toggle at [sp::fmt $FMIN 2 1e-9] GHz into [sp::fmt $CLOAD 2 1e12] pF"
} err]} { puts "ERROR: $err"; exit 2 }
