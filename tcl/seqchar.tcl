# SAPIX sequential characterisation (sourced by flow/char.tcl for cells whose .char has an
# `ff` or `latch` statement). One ngspice deck per cell; every input has its own waveform
# source with up to four edges (rise, fall, rise, fall at control voltages c1..c4, each the
# predriver shape of lib::driver_wave stretched to the pin's 20-80 % time t_<pin>).
#
# What is measured (delay at 50 % of VDD, slew 20-80 %, as the combinational arcs):
#   Tables are 4x4 (templates delay_4x4/power_4x4: every second point of the 7-point slew
#   and load axes of the combinational cells), to keep the run time in bounds.
#   ff:    CLK -> each output, 4x4 (CLK slew x load): the reset is released, a first rising
#          CLK edge makes IQ 1 and a second makes it 0 (data pins set so that next_state
#          gives that; changed between the edges while CLK is high);
#          clear -> each output, 4x4 (clear pin slew x load), from IQ = 1;
#   latch: preset -> outputs, 4x4, from IQ = 0; clear -> outputs, 4x4, from IQ = 1.
#   Constraints, scalar, at the 3rd index slew on both pins, by bisection (9 steps over
#   -0.5 .. 1.5 ns, 4 ps; pulse widths 0.02 .. 1.5 ns; each transient's largest step 16 ps:
#   at 8 ps all 17 values of sapix_csb_1 at tt were the same and the runs took 1.7 times as
#   long, at 20 ps four moved by one step) on pass/fail of the value the output holds 1.5 ns after the clock
#   edge: setup and hold of every data pin (rising and falling data), recovery and removal
#   of the clear against the clock, minimum pulse widths (CLK high and low, clear active;
#   latch: preset high, clear active). Pass = the output holds the expected value (within
#   20 % of a rail).
#   Leakage: average I(VDD) over 20 ns of quiet, 130 ns after the last edge, IQ = 1 and 0.
#   Input capacitance: charge into the pin over one rising and one falling edge / VDD.
#   Internal energy per output edge as the combinational arcs (both rails' charge over the
#   edge's window, less the load's 0.5 C V^2).
namespace eval seq {
    variable IDX {0 2 4 6}  ;# table points on the 7-point axes
    variable NB 9           ;# bisection steps (2 ns / 2^9 = 4 ps)
    variable LO -0.5e-9
    variable HI 1.5e-9
    variable CSLEW 2        ;# index of the fixed slew
    variable TBS 16e-12     ;# largest time step of a bisection transient
}

proc seq::bench {c mos vdd temp wave} {
    set s "* SAPIX sequential characterisation: [dict get $c name]\n.lib cornerMOSlv.lib $mos\n.temp $temp\n"
    append s [dict get $c subckt]
    set nodes {}
    foreach p [dict get $c ports] { lappend nodes [lib::portnode $c $p] }
    append s "xdut $nodes [dict get $c name]\nvdd [dict get $c power] 0 $vdd\nvss [dict get $c ground] 0 0\n"
    # a pulse on a dummy node gives the simulator breakpoints at the table edges
    append s "vbp w_bp 0 pulse(0 1 1e-9 1e-9 1e-9 1e-9 1)\nrbp w_bp 0 1e6\n"
    foreach e {rise fall} { set g($e) "-1e6, 0, [join [dict get $wave $e] {, }], 1e6, 1" }
    foreach i [dict get $c inputs] {
        append s "vl_$i l_$i 0 0\nvt_$i t_$i 0 1e-10\n"
        set terms {}
        foreach k {1 2 3 4} {
            append s "vs${k}_$i s${k}_$i 0 0\nvc${k}_$i c${k}_$i 0 1\n"
            set sh [expr {$k % 2 ? "rise" : "fall"}]
            set sg [expr {$k % 2 ? "+" : "-"}]
            lappend terms "$sg v(s${k}_$i)*pwl((time-v(c${k}_$i))/v(t_$i), $g($sh))"
        }
        append s "b_$i x_$i 0 v = v(l_$i) + $vdd*([join $terms { }])\nv_$i x_$i $i 0\n"
    }
    foreach o [dict get $c outputs] { append s "c_$o $o 0 1e-15\n" }
    return $s
}

# Control lines setting pin P: LEVEL (0|1) then EDGES {{R|F TIME} ...} (TIME a number or
# an ngspice vector expression such as $&t1); SLEW the 20-80 % time.
proc seq::pin {p level slew edges vdd} {
    set s "alter vl_$p dc = [expr {$level ? $vdd : 0}]\nalter vt_$p dc = $slew\n"
    set nr 0; set nf 0
    foreach k {1 2 3 4} { append s "alter vs${k}_$p dc = 0\n" }
    foreach e $edges {
        lassign $e kind t
        if {$kind eq "R"} { set k [expr {1 + 2*$nr}]; incr nr } else { set k [expr {2 + 2*$nf}]; incr nf }
        append s "alter vs${k}_$p dc = 1\nalter vc${k}_$p dc = $t\n"
    }
    return $s
}

# The cell's sequential roles: clock, clear pin/level, preset pin/level, data pins.
proc seq::roles {c} {
    set sq [dict get [dict get $c char] seq]
    set r [dict create clock [dict get $sq clock] clear {} preset {} data {}]
    if {[dict get $sq clear] ne ""} { dict set r clear [lib::ctl [dict get $sq clear]] }
    if {[dict get $sq preset] ne ""} { dict set r preset [lib::ctl [dict get $sq preset]] }
    set ctl [list [dict get $r clock] [lindex [dict get $r clear] 0] [lindex [dict get $r preset] 0]]
    foreach i [dict get $c inputs] { if {$i ni $ctl} { dict lappend r data $i } }
    return $r
}

# Value of a Liberty expression for state IQ and data assignment D (dict); seq::out gives
# output O's function, seq::next the next state
proc seq::eval {c e iq d} {
    set sq [dict get [dict get $c char] seq]
    return [lib::feval $e [dict merge $d [list [dict get $sq iq] $iq [dict get $sq iqn] [expr {!$iq}]]]]
}
proc seq::out {c o iq d} { return [seq::eval $c [dict get [dict get $c char] functions $o] $iq $d] }
proc seq::next {c iq d} { return [seq::eval $c [dict get [dict get $c char] seq next] $iq $d] }

# Data assignments for the two clock edges: d1 takes IQ 0 -> 1, d2 takes 1 -> 0, and
# output O changes at both; d1 = d2 preferred.
proc seq::edge_data {c o} {
    set data [dict get [seq::roles $c] data]
    set best ""
    foreach d1 [lib::states $data] {
        if {[seq::next $c 0 $d1] != 1 || [seq::out $c $o 0 $d1] == [seq::out $c $o 1 $d1]} continue
        foreach d2 [lib::states $data] {
            if {[seq::next $c 1 $d2] != 0 || [seq::out $c $o 1 $d2] == [seq::out $c $o 0 $d2]} continue
            if {$d1 eq $d2} { return [list $d1 $d2] }
            if {$best eq ""} { set best [list $d1 $d2] }
        }
    }
    if {$best eq ""} { error "[dict get $c name]: no data makes $o follow two clock edges" }
    return $best
}

# State for a data pin -> output arc: {IQ other-data sense}, IQ = 0 preferred
proc seq::comb_state {c o pin} {
    set others {}
    foreach p [dict get [seq::roles $c] data] { if {$p ne $pin} { lappend others $p } }
    foreach q {0 1} {
        foreach st [lib::states $others] {
            set y0 [seq::out $c $o $q [dict merge $st [list $pin 0]]]
            set y1 [seq::out $c $o $q [dict merge $st [list $pin 1]]]
            if {$y0 != $y1} { return [list $q $st [expr {$y1 ? "positive_unate" : "negative_unate"}]] }
        }
    }
    error "[dict get $c name]: $pin never switches $o"
}

# Levels of the non-clock pins, the inactive clear/preset, data from dict D
proc seq::quiet {c d vdd slew {skip {}}} {
    set r [seq::roles $c]
    set s ""
    foreach k {clear preset} {
        lassign [dict get $r $k] p act
        if {$p ne "" && $p ni $skip} { append s [seq::pin $p [expr {!$act}] $slew {} $vdd] }
    }
    foreach p [dict get $r data] { if {$p ni $skip} { append s [seq::pin $p [dict get $d $p] $slew {} $vdd] } }
    return $s
}

# Edges that release the clear at T (clear active from time 0); empty if no clear
proc seq::release {c t} {
    lassign [dict get [seq::roles $c] clear] p act
    if {$p eq ""} { return {} }
    return [list $p $act [list [list [expr {$act ? "F" : "R"}] $t]]]
}

# 4x4 table control for one arc. KIND clock|clear|preset. Echo: TB tag i j d1 d2 s1 s2 qd1 qs1 qd2 qs2 qi
proc seq::table_control {c tag kind o vdd} {
    set r [seq::roles $c]
    set ch [dict get $c char]
    set drive [dict get $ch drive]
    set cmax [expr {[lindex [lib::loads_for $drive] end] * 1e-12}]
    set fs [expr {[lindex $lib::slews $seq::CSLEW] * 1e-9}]
    set sl {}; foreach k $seq::IDX { lappend sl [lindex $lib::slews $k]e-9 }
    set ld {}; foreach k $seq::IDX { lappend ld [lindex [lib::loads_for $drive] $k]e-12 }
    set v50 [expr {$vdd * $lib::dth}]; set vlo [expr {$vdd * $lib::slo}]; set vhi [expr {$vdd * $lib::shi}]
    set xe [expr {max([lib::pwl_end [dict get $::wave rise]], [lib::pwl_end [dict get $::wave fall]])}]
    set s "* $tag: $kind -> $o\ncompose sl values $sl\ncompose ld values $ld\nlet i = 0\nwhile i < 4\n let j = 0\n while j < 4\n"
    append s "  let tr = sl\[i\]\n  let c = ld\[j\]\n  let w = $xe*tr + 30e-9*c/$cmax + 1.5e-9\n"
    append s "  alter c_$o \$&c\n"
    foreach oo [dict get $c outputs] { if {$oo ne $o} { append s "  alter c_$oo 1e-15\n" } }
    set clk [dict get $r clock]
    if {$kind eq "clock"} {
        lassign [seq::edge_data $c $o] d1 d2
        append s "  let t1 = 1e-9 + $xe*$fs\n  let t2 = t1 + w\n  let tstop = t2 + w\n  let th1 = t1 + 0.5*w\n  let th2 = t2 + 0.5*w\n  let tdc = t1 + 0.6*w\n"
        append s [seq::quiet $c $d1 $vdd $fs]
        foreach p [dict get $r data] {
            if {[dict get $d1 $p] != [dict get $d2 $p]} {
                append s [seq::pin $p [dict get $d1 $p] $fs [list [list [expr {[dict get $d1 $p] ? "F" : "R"}] {$&tdc}]] $vdd]
            }
        }
        lassign [seq::release $c 0.2e-9] p act e
        if {$p ne ""} { append s [seq::pin $p $act $fs $e $vdd] }
        append s [seq::pin $clk 0 {$&tr} {{R $&t1} {F $&th1} {R $&t2} {F $&th2}} $vdd]
        append s "  let te = $xe*tr\n  let pw = 0.5*w - te\n  alter @vbp\[pulse\] = \[ 0 1 \$&t1 \$&te \$&te \$&pw \$&w \]\n"
        set rel $clk; set ie1 rise; set ie2 rise
        set e1 [expr {[seq::out $c $o 1 $d1] ? "rise" : "fall"}]
        set e2 [expr {[seq::out $c $o 0 $d2] ? "rise" : "fall"}]
        set w1 {t1 th1}; set w2 {t2 th2}
    } elseif {[string match comb:* $kind]} {
        # a data pin straight to the output (e.g. CI -> CO = IQ&CI): the state first set by a
        # clock edge if the arc needs IQ = 1, then the pin rises at t2 and falls at t3
        set rel [string range $kind 5 end]
        lassign [seq::comb_state $c $o $rel] q st sense
        set d0 $st
        if {$q} { set d0 [lindex [seq::edge_data $c $o] 0]; if {$d0 eq ""} { set d0 $st } }
        foreach p [dict get $r data] { if {![dict exists $d0 $p]} { dict set d0 $p 0 } }
        append s "  let t1 = 1e-9 + $xe*$fs\n  let th = t1 + 1e-9 + $xe*$fs\n  let t2 = th + 1e-9 + $xe*tr\n  let t3 = t2 + w\n  let tstop = t3 + w\n"
        append s [seq::quiet $c $d0 $vdd $fs]
        foreach p [dict get $r data] {
            set a [dict get $d0 $p]
            set b [expr {$p eq $rel ? 0 : [dict get $st $p]}]
            set ed {}
            if {$a != $b} { lappend ed [list [expr {$a ? "F" : "R"}] {$&th}] }
            if {$p eq $rel} {
                append s [seq::pin $p $a {$&tr} [concat $ed [list {R $&t2} {F $&t3}]] $vdd]
            } elseif {[llength $ed]} {
                append s [seq::pin $p $a $fs $ed $vdd]
            }
        }
        lassign [seq::release $c 0.2e-9] p act e
        if {$p ne ""} { append s [seq::pin $p $act $fs $e $vdd] }
        if {$clk ne ""} { append s [seq::pin $clk 0 $fs [expr {$q ? {{R $&t1}} : {}}] $vdd] }
        append s "  let te = $xe*tr\n  let pw = w - te\n  alter @vbp\[pulse\] = \[ 0 1 \$&t2 \$&te \$&te \$&pw \$&w \]\n"
        set ie1 rise; set ie2 fall
        set e1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
        set e2 [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
        set w1 {t2 t3}; set w2 {t3 tstop}
    } else {
        # from IQ = 1 (a clock edge, or a preset pulse for a latch), the clear switches the
        # output; for a latch's preset arc, from IQ = 0
        set d1 [dict create]
        if {$kind eq "clear"} {
            lassign [dict get $r clear] rel act
            if {$clk ne ""} { set d1 [lindex [seq::edge_data $c $o] 0] }
            append s "  let t0 = 0.2e-9\n  let t1 = t0 + $xe*tr + 1e-9\n  let t2 = t1 + w\n  let tstop = t2 + w\n"
            append s [seq::quiet $c $d1 $vdd $fs [list $rel]]
            set a1 [expr {$act ? "F" : "R"}]; set a2 [expr {$act ? "R" : "F"}]
            # active from 0, released at t0, active again at t2 (the measured edge)
            append s [seq::pin $rel $act {$&tr} [list [list $a1 {$&t0}] [list $a2 {$&t2}]] $vdd]
            if {$clk ne ""} {
                append s [seq::pin $clk 0 $fs {{R $&t1}} $vdd]
            } else {
                lassign [dict get $r preset] pp pa
                append s "  let th1 = t1 + 0.5*w\n"
                append s [seq::pin $pp [expr {!$pa}] $fs [list [list [expr {$pa ? "R" : "F"}] {$&t1}] [list [expr {$pa ? "F" : "R"}] {$&th1}]] $vdd]
            }
            set ie2 [expr {$act ? "rise" : "fall"}]
            set e2 [expr {[seq::out $c $o 0 $d1] ? "rise" : "fall"}]
            append s "  let te = $xe*tr\n  let pw = w - te\n  alter @vbp\[pulse\] = \[ 0 1 \$&t2 \$&te \$&te \$&pw 1 \]\n"
            set w2 {t2 tstop}
        } else {
            lassign [dict get $r preset] rel act
            append s "  let t0 = 0.2e-9 + $xe*$fs\n  let t2 = t0 + 1e-9 + $xe*$fs\n  let tstop = t2 + w\n"
            lassign [seq::release $c {$&t0}] p pact e
            append s [seq::pin $p $pact $fs $e $vdd]
            append s [seq::pin $rel [expr {!$act}] {$&tr} [list [list [expr {$act ? "R" : "F"}] {$&t2}]] $vdd]
            set ie2 [expr {$act ? "rise" : "fall"}]
            set e2 [expr {[seq::out $c $o 1 $d1] ? "rise" : "fall"}]
            append s "  let te = $xe*tr\n  let pw = w - te\n  alter @vbp\[pulse\] = \[ 0 1 \$&t2 \$&te \$&te \$&pw 1 \]\n"
            set w2 {t2 tstop}
        }
        set e1 ""
    }
    append s "  let tmax = w/400\n  let tstep = tr/40\n  tran \$&tstep \$&tstop 0 \$&tmax\n"
    foreach n {d1 d2 s1 s2 qd1 qs1 qd2 qs2 qi} { append s "  let $n = [expr {$n in {d1 s1 qd1 qs1} && $e1 eq "" ? 0 : -1e30}]\n" }
    set ks {2}
    if {$e1 ne ""} { set ks {1 2} }
    foreach k $ks {
        set ie [set ie$k]; set e [set e$k]; lassign [set w$k] ta tb
        append s "  meas tran d$k trig v($rel) val=$v50 td=\$&$ta $ie=1 targ v($o) val=$v50 td=\$&$ta $e=1\n"
        if {$e eq "rise"} {
            append s "  meas tran s$k trig v($o) val=$vlo td=\$&$ta rise=1 targ v($o) val=$vhi td=\$&$ta rise=1\n"
        } else {
            append s "  meas tran s$k trig v($o) val=$vhi td=\$&$ta fall=1 targ v($o) val=$vlo td=\$&$ta fall=1\n"
        }
        append s "  meas tran qd$k integ i(vdd) from=\$&$ta to=\$&$tb\n  meas tran qs$k integ i(vss) from=\$&$ta to=\$&$tb\n"
    }
    lassign [set w[lindex $ks 0]] ta tb
    append s "  meas tran qi integ i(v_$rel) from=\$&$ta to=\$&$tb\n"
    append s "  echo \"TB $tag \$&i \$&j \$&d1 \$&d2 \$&s1 \$&s2 \$&qd1 \$&qs1 \$&qd2 \$&qs2 \$&qi\"\n"
    append s "  destroy all\n  let j = j + 1\n end\n let i = i + 1\nend\n"
    return [list $s [list $e1 $e2]]
}

# A bisection: BODY is control code run with vector x (the swept time) that sets the pins;
# (results are written to the const plot: `destroy all` drops the vectors of a tran plot)
# the output O is read at TS (expression) and passes when it is EXPECT. Echoes "BS TAG x"
# (the smallest passing x), or "BS TAG fail" when x = HI does not pass.
proc seq::bisect {tag body o expect ts vdd {lo ""}} {
    # pulse widths start from 20 ps (a negative width would stack two edges)
    if {$lo eq ""} { set lo [expr {[string match *mpw* $tag] ? 0.02e-9 : $seq::LO}] }
    set hi $seq::HI
    set cmp [expr {$expect ? "> [expr {0.8*$vdd}]" : "< [expr {0.2*$vdd}]"}]
    set s "* bisection $tag\nlet lo = $lo\nlet hi = $hi\nlet x = hi\n$body"
    set tbs [format %g $seq::TBS]
    append s "let ok = 0\ntran 2p \$&tstop 0 $tbs\nmeas tran vo find v($o) at=\$&tsamp\nif vo $cmp\n let const.ok = 1\nend\ndestroy all\n"
    append s "if ok = 0\n echo \"BS $tag fail\"\nelse\n let k = 0\n while k < $seq::NB\n  let x = (lo + hi)/2\n"
    append s [regsub -all -line {^} $body "  "]
    append s "  tran 2p \$&tstop 0 $tbs\n  meas tran vo find v($o) at=\$&tsamp\n  if vo $cmp\n   let const.hi = x\n  else\n   let const.lo = x\n  end\n  destroy all\n  let k = k + 1\n end\n echo \"BS $tag \$&hi\"\nend\n"
    return $s
}

# All bisections of a cell: returns {control-code {tag meaning ...}}
proc seq::constraints {c vdd} {
    set r [seq::roles $c]
    set fs [expr {[lindex $lib::slews $seq::CSLEW] * 1e-9}]
    set clk [dict get $r clock]
    lassign [dict get $r clear] cp cact
    set s ""
    set tags {}
    set o [lindex [dict get $c outputs] 0]
    foreach oo [dict get $c outputs] { if {[dict get [dict get $c char] functions $oo] eq [dict get [dict get $c char] seq iq]} { set o $oo } }
    set tc 2.5e-9
    set common "let tc = $tc\nlet tsamp = tc + 1.5e-9\nlet tstop = tsamp + 0.1e-9\n"
    if {$clk ne ""} {
        lassign [seq::release $c 0.3e-9] p act e
        set rel [expr {$p ne "" ? [seq::pin $p $act $fs $e $vdd] : ""}]
        # setup / hold of each data pin
        foreach dp [dict get $r data] {
            set others {}
            foreach q [dict get $r data] { if {$q ne $dp} { lappend others $q } }
            set found 0
            foreach st [lib::states $others] {
                set n0 [seq::next $c 0 [dict merge $st [list $dp 0]]]
                set n1 [seq::next $c 0 [dict merge $st [list $dp 1]]]
                if {$n0 != $n1} { set found 1; break }
            }
            if {!$found} { error "[dict get $c name]: data pin $dp never changes next_state" }
            set v0 [seq::out $c $o $n0 $st]; set v1 [seq::out $c $o $n1 $st]
            foreach {kind lvl edge exp} [list setup_rise 0 R $v1 setup_fall 1 F $v0 hold_rise 0 R $v0 hold_fall 1 F $v1] {
                set t [expr {[string match setup* $kind] ? {$&tc - x} : {$&tc + x}}]
                set body "$common[seq::quiet $c [dict merge $st [list $dp $lvl]] $vdd $fs]$rel"
                append body "let td = [string map {{$&} {}} $t]\n"
                append body [seq::pin $dp $lvl $fs [list [list $edge {$&td}]] $vdd]
                append body [seq::pin $clk 0 $fs {{R $&tc}} $vdd]
                append s [seq::bisect "$dp,$kind" $body $o $exp {} $vdd]
                lappend tags "$dp,$kind"
            }
        }
        set d1 [lindex [seq::edge_data $c $o] 0]
        set q1 [seq::out $c $o 1 $d1]; set q0 [seq::out $c $o 0 $d1]
        set base "$common[seq::quiet $c $d1 $vdd $fs [list $cp]]"
        if {$cp ne ""} {
            set rl [expr {$cact ? "F" : "R"}]; set ra [expr {$cact ? "R" : "F"}]
            # recovery: release x before the clock edge, the edge must capture
            set body "${base}let td = tc - x\n[seq::pin $cp $cact $fs [list [list $rl {$&td}]] $vdd][seq::pin $clk 0 $fs {{R $&tc}} $vdd]"
            append s [seq::bisect "$cp,recovery" $body $o $q1 {} $vdd]
            # removal: release x after the edge, the edge must be ignored
            set body "${base}let td = tc + x\n[seq::pin $cp $cact $fs [list [list $rl {$&td}]] $vdd][seq::pin $clk 0 $fs {{R $&tc}} $vdd]"
            append s [seq::bisect "$cp,removal" $body $o $q0 {} $vdd]
            # clear pulse width: IQ = 1 by an edge at tc - 1.2 ns, clear active for x from tc
            set body "${base}let tk = tc - 1.2e-9\nlet td = tc + x\n[seq::pin $cp $cact $fs [list [list $rl 0.3e-9] [list $ra {$&tc}] [list $rl {$&td}]] $vdd][seq::pin $clk 0 $fs {{R $&tk}} $vdd]"
            append s [seq::bisect "$cp,mpw" $body $o $q0 {} $vdd]
            lappend tags "$cp,recovery" "$cp,removal" "$cp,mpw"
        }
        lassign [seq::release $c 0.3e-9] p act e
        set relq [expr {$p ne "" ? [seq::pin $p $act $fs $e $vdd] : ""}]
        # clock high pulse: rise at tc, fall at tc + x; low pulse: fall at tc - x, rise at tc
        set body "${base}${relq}let td = tc + x\n[seq::pin $clk 0 $fs {{R $&tc} {F $&td}} $vdd]"
        append s [seq::bisect "$clk,mpw_high" $body $o $q1 {} $vdd]
        set body "${base}${relq}let td = tc - x\n[seq::pin $clk 1 $fs {{F $&td} {R $&tc}} $vdd]"
        append s [seq::bisect "$clk,mpw_low" $body $o $q1 {} $vdd]
        lappend tags "$clk,mpw_high" "$clk,mpw_low"
    } else {
        # latch: preset pulse width (sets IQ), clear pulse width (from IQ = 1)
        lassign [dict get $r preset] pp pact
        set pl [expr {$pact ? "R" : "F"}]; set pa [expr {$pact ? "F" : "R"}]
        set rl [expr {$cact ? "F" : "R"}]; set ra [expr {$cact ? "R" : "F"}]
        set body "${common}let td = tc + x\n[seq::pin $cp $cact $fs [list [list $rl 0.3e-9]] $vdd][seq::pin $pp [expr {!$pact}] $fs [list [list $pl {$&tc}] [list $pa {$&td}]] $vdd]"
        append s [seq::bisect "$pp,mpw" $body $o [seq::out $c $o 1 {}] {} $vdd]
        set body "${common}let tk = tc - 1.2e-9\nlet tk2 = tc - 0.7e-9\nlet td = tc + x\n[seq::pin $cp $cact $fs [list [list $rl 0.3e-9] [list $ra {$&tc}] [list $rl {$&td}]] $vdd][seq::pin $pp [expr {!$pact}] $fs [list [list $pl {$&tk}] [list $pa {$&tk2}]] $vdd]"
        append s [seq::bisect "$cp,mpw" $body $o [seq::out $c $o 0 {}] {} $vdd]
        lappend tags "$pp,mpw" "$cp,mpw"
    }
    return [list $s $tags]
}

# Leakage (two states) and input capacitance: one transient.
proc seq::misc_control {c vdd} {
    set r [seq::roles $c]
    set fs [expr {[lindex $lib::slews $seq::CSLEW] * 1e-9}]
    set clk [dict get $r clock]
    lassign [dict get $r clear] cp cact
    set o [lindex [dict get $c outputs] 0]
    set s "* leakage and capacitance\n"
    foreach oo [dict get $c outputs] { append s "alter c_$oo 1e-15\n" }
    set d1 {}
    if {$clk ne ""} { set d1 [lindex [seq::edge_data $c $o] 0] }
    append s [seq::quiet $c $d1 $vdd $fs [list $cp]]
    set rl [expr {$cact ? "F" : "R"}]; set ra [expr {$cact ? "R" : "F"}]
    set setter [expr {$clk ne "" ? $clk : [lindex [dict get $r preset] 0]}]
    # leakage: clear released at 0.3 ns, IQ = 1 from a clock edge (or preset pulse) at 1 ns,
    # averaged over 130-150 ns; clear pulse at 150 ns -> IQ = 0, averaged over 280-300 ns
    # (stack nodes relax for tens of ns after an edge: a short window reads too high)
    append s [seq::pin $cp $cact $fs [list [list $rl 0.3e-9] [list $ra 150e-9] [list $rl 152e-9]] $vdd]
    append s [seq::pin $setter 0 $fs {{R 1e-9} {F 3e-9}} $vdd]
    append s "tran 10p 300n 0 0.5n\nmeas tran lk1 avg i(vdd) from=130e-9 to=150e-9\nmeas tran lk0 avg i(vdd) from=280e-9 to=300e-9\n"
    append s "echo \"LEAK \$&lk1 \$&lk0\"\ndestroy all\n"
    # capacitance: clear released at 0.3 ns, pulsed at 10-11 ns; each input's edges at 20 + 2k ns
    append s [seq::pin $cp $cact $fs [list [list $rl 0.3e-9] [list $ra 10e-9] [list $rl 11e-9]] $vdd]
    set k 0
    set caps {}
    foreach p [dict get $c inputs] {
        set t1 [expr {20e-9 + 2e-9*$k}]; set t2 [expr {$t1 + 1e-9}]
        if {$p eq $setter} {
            append s [seq::pin $p 0 $fs [list {R 1e-9} {F 2e-9} [list R $t1] [list F $t2]] $vdd]
        } elseif {$p eq $cp} {
            set t1 11e-9; set t2 10e-9
        } else {
            set lv [expr {[dict exists $d1 $p] ? [dict get $d1 $p] : 0}]
            append s [seq::pin $p $lv $fs [list [list [expr {$lv ? "F" : "R"}] $t1] [list [expr {$lv ? "R" : "F"}] $t2]] $vdd]
        }
        lappend caps $p $t1 $t2
        incr k
    }
    set tstop [expr {20e-9 + 2e-9*$k + 1e-9}]
    append s "tran 2p $tstop 0 10p\n"
    foreach {p t1 t2} $caps {
        append s "meas tran ca_$p integ i(v_$p) from=$t1 to=[expr {$t1 + 0.9e-9}]\n"
        append s "meas tran cb_$p integ i(v_$p) from=$t2 to=[expr {$t2 + 0.9e-9}]\n"
        append s "echo \"CAP $p \$&ca_$p \$&cb_$p\"\n"
    }
    append s "destroy all\n"
    return $s
}

proc seq::deck {c mos vdd temp} {
    set s [seq::bench $c $mos $vdd $temp $::wave]
    append s ".control\nset numdgt=7\n"
    set r [seq::roles $c]
    set arcs {}
    set n 0
    foreach o [dict get $c outputs] {
        set f [dict get [dict get $c char] functions $o]
        set kinds {clock clear preset}
        foreach p [dict get $r data] { if {$p in [lib::fpins $f]} { lappend kinds comb:$p } }
        foreach kind $kinds {
            if {$kind eq "clock" && [dict get $r clock] eq ""} continue
            if {$kind in {clear preset} && [dict get $r $kind] eq ""} continue
            lassign [seq::table_control $c T$n $kind $o $vdd] code edges
            append s $code
            lappend arcs [list T$n $kind $o $edges]
            incr n
        }
    }
    append s [seq::misc_control $c $vdd]
    lassign [seq::constraints $c $vdd] code tags
    append s $code
    append s "echo \"DONE\"\nquit\n.endc\n.end\n"
    dict set ::seqinfo [dict get $c name] [list $arcs $tags]
    return $s
}

# Liberty text of a sequential cell from its log
proc seq::lib {c dir vdd} {
    set fh [open $dir/char.log]; set log [read $fh]; close $fh
    set name [dict get $c name]
    if {![regexp -line {^DONE} $log]} { error "$name: ngspice did not finish: $dir/char.log" }
    lassign [dict get $::seqinfo $name] arcs tags
    set pt [dict create]; set bs [dict create]; set cap [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(TB|BS|CAP|LEAK) } $line]} { set line [string map {e+ e+ e- e-} [regsub -all {([0-9])E([-+])} $line {\1e\2}]] }
        if {[regexp {^TB (\S+) (.*)$} $line -> tag rest]} {
            foreach v $rest { if {![string is double -strict $v] || $v <= -1e29} { error "$name: failed measurement: $line" } }
            dict set pt "$tag [lindex $rest 0] [lindex $rest 1]" [lrange $rest 2 end]
        }
        if {[regexp {^BS (\S+) (\S+)} $line -> tag v]} {
            if {$v eq "fail"} { error "$name: $tag does not pass even at x = [expr {$seq::HI*1e9}] ns" }
            dict set bs $tag [expr {$v * 1e9}]
        }
        if {[regexp {^CAP (\S+) (\S+) (\S+)} $line -> p a b]} { dict set cap $p [list $a $b] }
        if {[regexp {^LEAK (\S+) (\S+)} $line -> l1 l0]} { set leak [list $l1 $l0] }
    }
    foreach t $tags { if {![dict exists $bs $t]} { error "$name: no result for $t ($dir/char.log)" } }
    set ch [dict get $c char]; set sq [dict get $ch seq]
    set pw [dict get $c power]; set gn [dict get $c ground]
    set r [seq::roles $c]
    set s "  cell ($name) \{\n    area : [lib::num [dict get $c area]];\n"
    set lk {}; foreach l $leak { lappend lk [expr {-$l * $vdd * 1e12}] }
    append s "    cell_leakage_power : [lib::num [expr {([lindex $lk 0] + [lindex $lk 1]) / 2}]];\n"
    foreach l $lk iq {1 0} { append s "    leakage_power () \{\n      value : [lib::num $l];\n      when : \"[expr {$iq ? {} : {!}}]Q\";\n    \}\n" }
    append s "    pg_pin ($pw) \{\n      pg_type : primary_power;\n      voltage_name : \"$pw\";\n    \}\n"
    append s "    pg_pin ($gn) \{\n      pg_type : primary_ground;\n      voltage_name : \"$gn\";\n    \}\n"
    append s [lib::bodypg $c]
    append s "    [dict get $sq kind] ([dict get $sq iq], [dict get $sq iqn]) \{\n"
    if {[dict get $sq kind] eq "ff"} {
        append s "      next_state : \"[dict get $sq next]\";\n      clocked_on : \"[dict get $sq clock]\";\n"
    }
    foreach k {clear preset} { if {[dict get $sq $k] ne ""} { append s "      $k : \"[dict get $sq $k]\";\n" } }
    if {[dict get $sq clear] ne "" && [dict get $sq preset] ne ""} {
        append s "      clear_preset_var1 : L;\n      clear_preset_var2 : H;\n"
    }
    append s "    \}\n"
    set i1 {}; set i2 {}
    foreach k $seq::IDX { lappend i1 [lindex $lib::slews $k]; lappend i2 [lindex [lib::loads_for [dict get $ch drive]] $k] }
    foreach o [dict get $c outputs] {
        append s "    pin ($o) \{\n      direction : output;\n      function : \"[dict get $ch functions $o]\";\n"
        append s "      related_power_pin : \"$pw\";\n      related_ground_pin : \"$gn\";\n"
        append s "      max_capacitance : [lib::num [lindex $i2 end]];\n      min_capacitance : [lib::num [lindex $i2 0]];\n"
        foreach a $arcs {
            lassign $a tag kind ao edges
            if {$ao ne $o} continue
            lassign $edges e1 e2
            set tab [dict create]
            for {set i 0} {$i < 4} {incr i} {
                for {set j 0} {$j < 4} {incr j} {
                    lassign [dict get $pt "$tag $i $j"] d1 d2 s1 s2 qd1 qs1 qd2 qs2 qi
                    set cl [expr {[lindex $i2 $j] * 1e-12}]
                    foreach k {1 2} {
                        set e [set e$k]
                        if {$e eq ""} continue
                        set en [expr {($vdd * (-[set qd$k] + [set qs$k]) / 2.0 - 0.5 * $cl * $vdd * $vdd) * 1e12}]
                        dict lappend tab cell_$e [expr {[set d$k] * 1e9}]
                        dict lappend tab ${e}_transition [expr {[set s$k] * 1e9}]
                        dict lappend tab ${e}_power $en
                    }
                }
            }
            if {$kind eq "clock"} {
                set rel [dict get $r clock]; set tt rising_edge; set sense non_unate
            } elseif {[string match comb:* $kind]} {
                set rel [string range $kind 5 end]; set tt combinational
                set sense [lindex [seq::comb_state $c $o $rel] 2]
            } else {
                lassign [dict get $r $kind] rel act
                set tt $kind
                set sense [expr {($act == 0) == ($e2 eq "fall") ? "positive_unate" : "negative_unate"}]
            }
            append s "      timing () \{\n        related_pin : \"$rel\";\n        timing_sense : $sense;\n        timing_type : $tt;\n"
            foreach e {rise fall} {
                if {![dict exists $tab cell_$e]} continue
                foreach k [list cell_$e ${e}_transition] {
                    set v [dict get $tab $k]; set rows {}
                    for {set i 0} {$i < 4} {incr i} { lappend rows [lrange $v [expr {4*$i}] [expr {4*$i+3}]] }
                    append s [lib::table "        " $k delay_4x4 $i1 $i2 $rows]
                }
            }
            append s "      \}\n      internal_power () \{\n        related_pin : \"$rel\";\n        related_pg_pin : \"$pw\";\n"
            foreach e {rise fall} {
                if {![dict exists $tab ${e}_power]} continue
                set v [dict get $tab ${e}_power]; set rows {}
                for {set i 0} {$i < 4} {incr i} { lappend rows [lrange $v [expr {4*$i}] [expr {4*$i+3}]] }
                append s [lib::table "        " ${e}_power power_4x4 $i1 $i2 $rows]
            }
            append s "      \}\n"
        }
        append s "    \}\n"
    }
    set clk [dict get $r clock]
    foreach i [dict get $c inputs] {
        append s "    pin ($i) \{\n      direction : input;\n"
        append s "      related_power_pin : \"$pw\";\n      related_ground_pin : \"$gn\";\n"
        lassign [dict get $cap $i] qa qb
        set ca [expr {abs($qa) / $vdd * 1e12}]; set cb [expr {abs($qb) / $vdd * 1e12}]
        append s "      capacitance : [lib::num [expr {($ca + $cb) / 2}]];\n"
        append s "      rise_capacitance : [lib::num $ca];\n      fall_capacitance : [lib::num $cb];\n"
        append s "      max_transition : [lib::num [lindex $i1 end]];\n"
        if {$i eq $clk} {
            append s "      clock : true;\n"
            append s "      min_pulse_width_high : [lib::num [dict get $bs $i,mpw_high]];\n"
            append s "      min_pulse_width_low : [lib::num [dict get $bs $i,mpw_low]];\n"
        } elseif {[dict exists $bs $i,mpw]} {
            set act [expr {$i eq [lindex [dict get $r clear] 0] ? [lindex [dict get $r clear] 1] : [lindex [dict get $r preset] 1]}]
            append s "      min_pulse_width_[expr {$act ? "high" : "low"}] : [lib::num [dict get $bs $i,mpw]];\n"
        }
        if {$clk ne ""} {
            set cons {}
            if {[dict exists $bs $i,setup_rise]} {
                lappend cons setup_rising [dict get $bs $i,setup_rise] [dict get $bs $i,setup_fall]
                lappend cons hold_rising [dict get $bs $i,hold_rise] [dict get $bs $i,hold_fall]
            }
            if {[dict exists $bs $i,recovery]} {
                set act [lindex [dict get $r clear] 1]
                # the release edge of an active-low clear is its rise
                lappend cons recovery_rising {*}[expr {$act ? [list {} [dict get $bs $i,recovery]] : [list [dict get $bs $i,recovery] {}]}]
                lappend cons removal_rising {*}[expr {$act ? [list {} [dict get $bs $i,removal]] : [list [dict get $bs $i,removal] {}]}]
            }
            foreach {tt vr vf} $cons {
                append s "      timing () \{\n        related_pin : \"$clk\";\n        timing_type : $tt;\n"
                if {$vr ne ""} { append s "        rise_constraint (scalar) \{\n          values (\"[lib::num $vr]\");\n        \}\n" }
                if {$vf ne ""} { append s "        fall_constraint (scalar) \{\n          values (\"[lib::num $vf]\");\n        \}\n" }
                append s "      \}\n"
            }
        }
        append s "    \}\n"
    }
    append s "  \}\n"
    return $s
}
