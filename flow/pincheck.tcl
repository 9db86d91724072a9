#!/usr/bin/env tclsh
# Liberty check by re-measurement (issue 11): every input pin's capacitance and every cell's
# leakage (cell_leakage_power and each `when` state) in a Liberty written by flow/char.tcl,
# re-measured on the cells' netlists and compared with the file (limit 5 %). It runs beside
# the one-arc re-simulation (flow/arccheck.tcl) and judges the figures themselves, not the
# file's equality with a regenerated one.
#   tclsh flow/pincheck.tcl LIB CORNER CELLDIR:NETLIST ...      exit 0 pass, 1 fail, 2 broken
# Definitions (those of flow/char.tcl, measured here with decks of this file's own):
#   combinational cell: capacitance = charge the driving source delivers into the pin over a
#     whole rising edge and over a whole falling edge (each until the cell has settled: the
#     state-to-state charge, which does not depend on the edge's shape or slew), / VDD, mean
#     of the two; flow/char.tcl takes the mean over its 7x7 points of every arc of the pin,
#     here one linear ramp (20-80 % time = the middle index slew) at the middle load per arc
#     of the pin (the arc's side-input state), mean over the arcs. Leakage: DC operating
#     point per input state, VDD * I(VDD); cell_leakage_power is the mean over the states.
#   sequential cell (ff/latch): the characteriser's leakage and capacitance transient
#     (seq::misc_control: the charge over 0.9 ns after each input edge in a fixed state
#     sequence) and its leakage per state (seq::leakage: a DC operating point started from
#     the state the transient set), run in decks of their own.
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/spice.tcl
source $root/tcl/liberty.tcl
source $root/tcl/seqchar.tcl
if {[llength $argv] < 3} { puts stderr "usage: tclsh flow/pincheck.tcl LIB tt|ss|ff CELLDIR:NETLIST ..."; exit 2 }
set specs [lassign $argv libfile corner]
lassign [lib::corner $corner] mos vdd temp
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set limit 5.0
set base [expr {[info exists ::env(SAPIX_CHAR_DIR)] ? $::env(SAPIX_CHAR_DIR) : "$root/build/char"}]/pincheck/$corner
set g [lib::parse $libfile]
set nfail 0; set nbad 0
proc cmp {what table got} {
    global limit nfail
    if {$table eq "" || ![string is double -strict $table]} { puts "FAIL $what: not in the Liberty"; incr nfail; return }
    set e [expr {abs($got - $table) / max(abs($table), 1e-30) * 100}]
    set ok [expr {$e <= $limit}]
    if {!$ok} { incr nfail }
    puts [format "%s %s: Liberty %.5g, re-measured %.5g, |diff| %.2f %%" [expr {$ok ? "ok  " : "FAIL"}] $what $table $got $e]
}
# a sequential deck needs lib::driver_wave's edge (seq::bench); made once
set wave ""
set jobs {}
foreach spec $specs {
    set c [lib::cell_setup $spec $root]
    set name [dict get $c name]
    set dir $base/$name
    file mkdir $dir
    sp::spiceinit $dir
    set ins [dict get $c inputs]
    if {[dict exists [dict get $c char] seq]} {
        if {$wave eq ""} { set wave [lib::driver_wave $mos $vdd $temp $base/_predriver] }
        set ::wave $wave
        set s [seq::bench $c $mos $vdd $temp $wave]
        append s ".control\nset numdgt=7\n[seq::misc_control $c $vdd]echo DONE\nquit\n.endc\n.end\n"
    } else {
        set s "* SAPIX pincheck: $name\n.lib cornerMOSlv.lib $mos\n.temp $temp\n[dict get $c subckt]"
        set nodes [lmap p [dict get $c ports] {expr {$p in [dict get $c sub] ? [dict get $c ground] : $p}}]
        append s "xdut $nodes $name\nvdd [dict get $c power] 0 $vdd\nvss [dict get $c ground] 0 0\n"
        # dc for the operating points, pulse (v1 = v2 = a constant, or one ramp pair) in transients
        foreach i $ins { append s "v_$i $i 0 dc 0 pulse(0 0 0 1e-9 1e-9 1 2)\n" }
        set drive [dict get [dict get $c char] drive]
        foreach o [dict get $c outputs] { append s "c_$o $o 0 [expr {[lindex [lib::loads_for $drive] 3] * 1e-12}]\n" }
        append s ".control\nset numdgt=7\n"
        set k 0
        foreach st [lib::states $ins] {
            dict for {i v} $st { append s "alter v_$i dc = [expr {$v ? $vdd : 0}]\n" }
            append s "op\nlet p = -i(vdd)*$vdd\necho \"LK $k \$&p\"\ndestroy all\n"
            incr k
        }
        # one ramp pair per arc: 20-80 % time = the middle index slew, so 0-100 % = slew / 0.6
        set tr [expr {[lindex $lib::slews 3] * 1e-9 / ($lib::shi - $lib::slo)}]
        set n 0
        foreach arc [dict get [dict get $c char] arcs] {
            lassign $arc rel out sense when
            set st [lib::arc_state [dict get [dict get $c char] functions $out] $ins $rel $sense $when]
            foreach i $ins {
                if {$i eq $rel} continue
                set v [expr {[dict exists $st $i] && [dict get $st $i] ? $vdd : 0}]
                append s "alter @v_$i\[pulse\] = \[ $v $v 0 1e-9 1e-9 1 2 \]\n"
            }
            set t1 1e-9; set t2 [expr {$t1 + $tr + 10e-9}]; set ts [expr {$t2 + $tr + 10e-9}]
            append s "alter @v_$rel\[pulse\] = \[ 0 $vdd $t1 $tr $tr 10e-9 1 \]\n"
            append s "tran [expr {$tr / 20}] $ts 0 [expr {$tr / 10}]\n"
            append s "meas tran qr integ i(v_$rel) from=$t1 to=$t2\nmeas tran qf integ i(v_$rel) from=$t2 to=$ts\n"
            append s "echo \"CP $n $rel \$&qr \$&qf\"\ndestroy all\n"
            incr n
        }
        append s "echo DONE\nquit\n.endc\n.end\n"
    }
    set fh [open $dir/pin.sp w]; puts -nonewline $fh $s; close $fh
    lappend jobs $name $c $dir
}
# run the decks, SAPIX_JOBS at a time
set n [expr {[info exists ::env(SAPIX_JOBS)] ? $::env(SAPIX_JOBS) : 2}]
set queue $jobs; set running 0
proc launch {} {
    global queue running n
    while {$running < $n && [llength $queue]} {
        set queue [lassign $queue name c dir]
        set fh [open "|sh -c {cd '$dir' && exec ngspice -b pin.sp > pin.log 2>&1} 2>@1" r]
        fconfigure $fh -blocking 0
        fileevent $fh readable [list done $fh]
        incr running
    }
    if {!$running} { set ::alldone 1 }
}
proc done {fh} { read $fh; if {![eof $fh]} return; fconfigure $fh -blocking 1; catch {close $fh}; incr ::running -1; launch }
launch
if {$running} { vwait alldone }

foreach {name c dir} $jobs {
    set fh [open $dir/pin.log]; set log [read $fh]; close $fh
    if {![regexp -line {^DONE} $log]} { puts "BROKEN $name: ngspice did not finish ($dir/pin.log)"; incr nbad; continue }
    set log [regsub -all {([0-9])E([-+])} $log {\1e\2}]
    set cg [lindex [lib::kids $g cell $name] 0]
    if {$cg eq ""} { puts "FAIL $name: no cell in $libfile"; incr nfail; continue }
    set ins [dict get $c inputs]
    set pa {}
    foreach p [lib::kids $cg pin] { dict set pa [lindex $p 1 0] [lib::attr $p capacitance] }
    set whens {}
    foreach lg [lib::kids $cg leakage_power] { dict set whens [lib::attr $lg when] [lib::attr $lg value] }
    set cl [lib::attr $cg cell_leakage_power]
    if {[dict exists [dict get $c char] seq]} {
        if {[catch {seq::leakage $c $dir $log $::vdd} leak]} { puts "BROKEN $name: $leak"; incr nbad; continue }
        cmp "$name cell_leakage_power (mean of the two states, pW)" $cl [expr {([lindex $leak 0 1] + [lindex $leak 1 1]) / 2}]
        foreach l $leak {
            lassign $l w p
            cmp "$name leakage when $w (pW)" [expr {[dict exists $whens $w] ? [dict get $whens $w] : ""}] $p
        }
        foreach i $ins {
            if {![regexp -line "^CAP $i (\\S+) (\\S+)" $log -> qa qb]} { puts "BROKEN $name/$i: no charge ($dir/pin.log)"; incr nbad; continue }
            set got [expr {(abs($qa) + abs($qb)) / 2 / $vdd * 1e12}]
            cmp "$name/$i capacitance (pF)" [expr {[dict exists $pa $i] ? [dict get $pa $i] : ""}] $got
        }
        continue
    }
    set lk {}
    set k 0
    foreach st [lib::states $ins] {
        if {![regexp -line "^LK $k (\\S+)" $log -> p]} { puts "BROKEN $name: no leakage for state $k ($dir/pin.log)"; incr nbad; break }
        set p [expr {$p * 1e12}]
        lappend lk $p
        if {[llength $ins]} {
            set w [lib::dict2cond $st]
            cmp "$name leakage when $w (pW)" [expr {[dict exists $whens $w] ? [dict get $whens $w] : ""}] $p
        }
        incr k
    }
    if {[llength $lk]} { cmp "$name cell_leakage_power (pW)" $cl [expr {[tcl::mathop::+ {*}$lk] / [llength $lk]}] }
    set caps {}
    foreach line [split $log \n] {
        if {[regexp {^CP (\d+) (\S+) (\S+) (\S+)} $line -> a rel qr qf]} {
            dict lappend caps $rel [expr {(-$qr + $qf) / 2 / $vdd * 1e12}]
        }
    }
    foreach i $ins {
        if {![dict exists $caps $i]} { puts "note $name/$i: no arc, no capacitance in the Liberty"; continue }
        set v [dict get $caps $i]
        cmp "$name/$i capacitance (pF)" [expr {[dict exists $pa $i] ? [dict get $pa $i] : ""}] [expr {[tcl::mathop::+ {*}$v] / [llength $v]}]
    }
}
puts "pincheck $corner: [expr {$nfail + $nbad ? "$nfail differ, $nbad broken" : "every capacitance and leakage within $limit %"}]"
exit [expr {$nbad ? 2 : ($nfail ? 1 : 0)}]
