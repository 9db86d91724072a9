#!/usr/bin/env tclsh
# The Verilog models' timing checks and SDF annotation, in Icarus (issue 14).
#  1. A bench on sapix_dfrq_1 and sapix_hlatr_1 with the limits read from the Liberty:
#     a correct stimulus (every pulse, setup and recovery well inside its limit) must leave
#     the notifier untouched and Q as the register says; a 20 ps clock pulse, a D edge at
#     half the setup limit before the clock and a 20 ps HIT pulse must each toggle the
#     notifier and make Q unknown (X).
#  2. OpenSTA writes the SDF of tests/cases/sdf_block.v (typical Liberty); Icarus annotates
#     it onto the models with no SDF error and no warning but the one it gives for every
#     TIMINGCHECK (Icarus does not run timing checks; the models check in always blocks with
#     the Liberty's limits instead). Icarus rejects OpenSTA's COND expressions
#     ("Invalid/malformed COND" ends the annotation): each state-dependent IOPATH is written
#     as one plain IOPATH with the largest delay of its conditions (sdf_for_icarus). The
#     annotated delays must show in the simulation: inverter u1's A->Y fall and flip-flop
#     u3's CLK->Q rise and RN->Q fall equal their SDF values (1 ps). OpenSTA times the
#     clear/preset arcs only with sta_preset_clear_arcs_enabled set (else it writes them as 0).
# Exit 0 when every check passes, 1 on a failed check, 2 when a run broke.
#   usage: tclsh flow/vtiming.tcl VERILOG LIBERTY OUTDIR
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/liberty.tcl
source $root/tcl/tchecks.tcl
lassign $argv vfile lib out
set vfile [file normalize $vfile]; set lib [file normalize $lib]
file mkdir $out
set out [file normalize $out]
set fails {}
proc fail {m} { global fails; lappend fails $m; puts "FAIL $m" }
proc ok {m} { puts "ok   $m" }
proc broke {m} { puts "vtiming: BROKEN: $m"; exit 2 }
proc run {log args} {
    if {[catch {exec {*}$args > $log 2>@1}]} { broke "[lindex $args 0] failed (see $log)" }
    set fh [open $log]; set t [read $fh]; close $fh
    return $t
}

# ---- limits from the Liberty
set libg [lib::parse $lib]
proc limit {cell kind args} {
    foreach c [tchk::checks $::libg $cell] {
        if {[lindex $c 0] eq $kind && [lrange $c 1 end-[expr {$kind in {setuphold recrem} ? 2 : 1}]] eq $args} {
            return [lrange $c end-[expr {$kind in {setuphold recrem} ? 1 : 0}] end]
        }
    }
    broke "no $kind $args check of $cell in $::lib"
}
set wclk [limit sapix_dfrq_1 width posedge CLK]
set whit [limit sapix_hlatr_1 width posedge HIT]
# the D edge with the larger setup limit
set su 0; set dedge ""
foreach e {posedge negedge} {
    set s [lindex [limit sapix_dfrq_1 setuphold posedge CLK $e D] 0]
    if {$s > $su} { set su $s; set dedge $e }
}
if {$su <= 0.002} { broke "no setup limit above 2 ps for sapix_dfrq_1 D" }
set short 0.020
foreach w [list $wclk $whit] { if {$w <= 2*$short} { broke "minimum pulse width $w ns is not above 2 x $short ns" } }
set dlate [format %.3f [expr {$su / 2}]]
set d0 [expr {$dedge eq "posedge" ? 0 : 1}]
puts "limits (Liberty): CLK high >= $wclk ns, HIT high >= $whit ns, setup ($dedge D) $su ns; violations: ${short} ns pulses, D edge $dlate ns before CLK"

# ---- 1. timing checks
set tb [open $out/tb_tchk.v w]
puts $tb [string map [list @SHORT@ $short @DLATE@ $dlate @D0@ $d0 @D1@ [expr {1-$d0}]] {`timescale 1ns/1ps
module tb_tchk;
  // g: correct stimulus; p: a short clock pulse; s: a setup violation; h: a short HIT pulse
  reg gc = 0, gd = 0, gr = 0, pc = 0, pd = 1, pr = 0, sc = 0, sd = @D0@, sr = 0, hh = 0, hr = 0;
  wire gq, pq, sq, hq;
  sapix_dfrq_1 g (.Q(gq), .CLK(gc), .D(gd), .RN(gr));
  sapix_dfrq_1 p (.Q(pq), .CLK(pc), .D(pd), .RN(pr));
  sapix_dfrq_1 s (.Q(sq), .CLK(sc), .D(sd), .RN(sr));
  sapix_hlatr_1 h (.Q(hq), .HIT(hh), .RN(hr));
  reg [3:0] gok = 0;
  initial begin
    #5 gr = 1; pr = 1; sr = 1; hr = 1;
    // correct: D 5 ns ahead of each 5 ns clock pulse
    #5 gd = 1;
    #5 gc = 1; #3 gok[0] = (gq === 1'b1); #2 gc = 0;
    #5 gd = 0; #5 gc = 1; #3 gok[1] = (gq === 1'b0); #2 gc = 0;
    #5 gd = 1; #5 gc = 1; #3 gok[2] = (gq === 1'b1); #2 gc = 0;
    hh = 1; #5 hh = 0; #3 gok[3] = (hq === 1'b1);
    $display("GOOD notifier_ff=%b notifier_latch=%b q_ok=%b", g.notifier, h.notifier, gok);
    // too short: a clock pulse and a HIT pulse of @SHORT@ ns
    #10 pc = 1; #@SHORT@ pc = 0; #5;
    $display("PULSE notifier=%b q=%b", p.notifier, pq);
    #1 hr = 0; #5 hr = 1; #5 hh = 1; #@SHORT@ hh = 0; #5;
    $display("HIT notifier=%b q=%b", h.notifier, hq);
    // setup: D changes @DLATE@ ns before the clock edge
    #10 sd = @D1@; #@DLATE@ sc = 1; #5 sc = 0; #1;
    $display("SETUP notifier=%b q=%b", s.notifier, sq);
    $finish;
  end
endmodule}]
close $tb
run $out/tchk_build.log iverilog -g2005 -gspecify -o $out/tchk.vvp $out/tb_tchk.v $vfile
set log [run $out/tchk_run.log vvp -n $out/tchk.vvp]
if {![regexp -line {^GOOD notifier_ff=(\S+) notifier_latch=(\S+) q_ok=(\S+)} $log -> nf nl qok]} { broke "no GOOD line (see $out/tchk_run.log)" }
if {$nf eq "x" && $nl eq "x" && $qok eq "1111"} { ok "correct stimulus: no notifier, Q as the register says" } else { fail "correct stimulus raised a notifier or gave a wrong Q (notifier ff $nf latch $nl, Q checks $qok)" }
foreach {k what} [list PULSE "a $short ns clock pulse (limit $wclk ns)" HIT "a $short ns HIT pulse (limit $whit ns)" SETUP "a D edge $dlate ns before CLK (setup $su ns)"] {
    if {![regexp -line "^$k notifier=(\\S+) q=(\\S+)" $log -> n q]} { broke "no $k line" }
    if {$n ne "x" && $q eq "x"} { ok "$what raises the notifier, Q = X" } else { fail "$what: notifier $n, Q $q (want a toggled notifier and Q = X)" }
}

# ---- 2. SDF from OpenSTA annotated in Icarus
# Icarus: COND expressions rejected -> one plain IOPATH per port pair with the largest delays
proc sdf_for_icarus {in outf} {
    set fh [open $in]; set t [read $fh]; close $fh
    set o {}; set conds {}
    set lines [split $t \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^\s*\(COND } $l]} {
            # (COND expr\n (IOPATH a b (r) (f)))
            set nx [lindex $lines [incr i]]
            if {![regexp {^(\s*)\(IOPATH (\S+) (\S+) (.*)\)\)\s*$} $nx -> ind a b dl]} { error "unexpected COND form: $l / $nx" }
            set dls [regexp -all -inline {\([^()]*\)} $dl]
            set key [list $a $b]
            if {![dict exists $conds $key]} { dict set conds $key [list [llength $o] $ind $dls]; lappend o "" ; continue }
            lassign [dict get $conds $key] pos ind0 old
            set new {}
            foreach x $old y $dls { lappend new [tripmax $x $y] }
            dict set conds $key [list $pos $ind0 $new]
            continue
        }
        if {[regexp {^\s*\)\s*$} $l] && [dict size $conds]} {
            dict for {key v} $conds {
                lassign $v pos ind dls
                lset o $pos "${ind}(IOPATH [lindex $key 0] [lindex $key 1] [join $dls { }])"
            }
            set conds {}
        }
        lappend o $l
    }
    set fh [open $outf w]; puts -nonewline $fh [join $o \n]; close $fh
}
proc tripmax {x y} {
    set a [split [string trim $x ()] :]; set b [split [string trim $y ()] :]
    set r {}
    foreach u $a v $b {
        if {$u eq ""} { lappend r $v } elseif {$v eq ""} { lappend r $u } elseif {$v > $u} { lappend r $v } else { lappend r $u }
    }
    return "([join $r :])"
}
set sdc [open $out/sta.tcl w]
# OpenSTA leaves the clear/preset arcs out of timing (and writes them as 0 into the SDF)
# unless told to time them
puts $sdc "set sta_preset_clear_arcs_enabled 1"
puts $sdc "read_liberty $lib\nread_verilog $root/tests/cases/sdf_block.v\nlink_design sdf_block"
puts $sdc "create_clock -name clk -period 10 \[get_ports CLK\]\nwrite_sdf -include_typ -no_timestamp -no_version $out/sdf_block.sdf\nexit"
close $sdc
set t [run $out/sta.log sta -no_init -exit $out/sta.tcl]
if {[regexp -nocase {warning|error} $t]} { fail "OpenSTA wrote the SDF with a warning or error: [lindex [split [string trim $t] \n] end]" }
if {![file exists $out/sdf_block.sdf]} { broke "no SDF from OpenSTA (see $out/sta.log)" }
sdf_for_icarus $out/sdf_block.sdf $out/sdf_block_icarus.sdf
# the SDF values the simulation must show
set fh [open $out/sdf_block_icarus.sdf]; set sdf [read $fh]; close $fh
proc sdfval {sdf inst from to which} {
    # the instance's CELL entry: from its INSTANCE line to the next CELL
    set i [string first "(INSTANCE $inst)" $sdf]
    if {$i < 0} { return "" }
    set blk [string range $sdf $i end]
    set j [string first "(CELL" $blk]
    if {$j > 0} { set blk [string range $blk 0 $j] }
    if {![regexp "\\(IOPATH $from $to \\((\[^)\]*)\\) \\((\[^)\]*)\\)" $blk -> r f]} { return "" }
    return [lindex [split [expr {$which eq "rise" ? $r : $f}] :] end]
}
set inv_f [sdfval $sdf u1 A Y fall]
set clk_r [sdfval $sdf u3 CLK Q rise]
set rn_f [sdfval $sdf u3 RN Q fall]
if {$inv_f eq "" || $clk_r eq "" || $rn_f eq ""} { broke "no IOPATH u1 A->Y, u3 CLK->Q or u3 RN->Q in the SDF" }
set tb [open $out/tb_sdf.v w]
puts $tb [string map [list @SDF@ $out/sdf_block_icarus.sdf] {`timescale 1ns/1ps
module tb_sdf;
  reg CLK = 0, RN = 0, D = 0, S = 0, A = 0;
  wire Q, Y, H;
  sdf_block dut (.CLK(CLK), .RN(RN), .D(D), .S(S), .A(A), .Q(Q), .Y(Y), .H(H));
  realtime td, tn, tc, tq, tr, tz;
  initial begin
    $sdf_annotate("@SDF@", dut);
    #5 RN = 1;
    #5 D = 1; td = $realtime;
    @(negedge dut.n1) tn = $realtime;
    // D = 1 -> n1 = 0 -> mux A0 (S = 0) -> D of u3 = 0; A = 1, S = 1 gives D of u3 = 1
    #5 A = 1; S = 1;
    #5 CLK = 1; tc = $realtime;
    @(posedge dut.q0) tq = $realtime;
    #5 CLK = 0;
    #5 RN = 0; tr = $realtime;
    @(negedge dut.q0) tz = $realtime;
    $display("DELAY inv_fall=%0.4f clk_q_rise=%0.4f rn_q_fall=%0.4f", tn - td, tq - tc, tz - tr);
    $finish;
  end
endmodule}]
close $tb
run $out/sdf_build.log iverilog -g2005 -Tmax -gspecify -ginterconnect -o $out/sdf.vvp $out/tb_sdf.v $root/tests/cases/sdf_block.v $vfile
set log [run $out/sdf_run.log vvp -n $out/sdf.vvp]
set bad {}
foreach l [split $log \n] {
    if {[regexp {SDF (ERROR|WARNING)|^Error} $l] && ![regexp {TIMINGCHECK not supported} $l]} { lappend bad $l }
}
if {[llength $bad]} { fail "Icarus annotating OpenSTA's SDF: [llength $bad] messages, first: [lindex $bad 0]" } else { ok "Icarus annotates OpenSTA's SDF with no error (TIMINGCHECK entries ignored by Icarus)" }
if {![regexp -line {^DELAY inv_fall=(\S+) clk_q_rise=(\S+) rn_q_fall=(\S+)} $log -> dinv dclk drn]} { broke "no DELAY line (see $out/sdf_run.log)" }
foreach {what sim want} [list "u1 A->Y fall" $dinv $inv_f "u3 CLK->Q rise" $dclk $clk_r "u3 RN->Q fall" $drn $rn_f] {
    if {abs($sim - $want) <= 0.0011} { ok "annotated $what: $sim ns = SDF $want ns" } else { fail "annotated $what: simulated $sim ns, SDF $want ns" }
}
if {[llength $fails]} { puts "vtiming: FAILED: [join $fails {; }]"; exit 1 }
puts "vtiming: PASS"
