# SAPIX NLDM Liberty characteriser (tclsh + ngspice).
#
# Usage:
#   tclsh flow/char.tcl CORNER OUT.lib CELLDIR:NETLIST ...
#     CORNER   tt (mos_tt, 1.20 V, 25 C) | ss (mos_ss, 1.08 V, 125 C) | ff (mos_ff, 1.32 V, -40 C)
#     OUT.lib  the Liberty library written (library sapix_<corner>)
#     CELLDIR  cells/row/<cell>, holding <cell>.char (below); NETLIST the cell's extracted
#              (klayout-pex) or schematic netlist with .SUBCKT <cell>.
#   Decks and logs go to build/char/<corner>/<cell>/ (SAPIX_CHAR_DIR overrides build/char);
#   SAPIX_JOBS ngspice processes run at a time (default 2).
#
# The .char format: one statement a line, '#' starts a comment.
#   function OUT EXPR        OUT is an output pin, EXPR its Boolean function of the input pins
#                            in Liberty syntax: ! (not), & or * (and), | or + (or), ^ (xor),
#                            parentheses, constants 1 and 0 (tie cells: `function L_HI 1`).
#   arc IN OUT SENSE [when COND]
#                            a combinational timing arc, SENSE positive_unate|negative_unate.
#                            COND fixes side inputs, e.g. `when B&!C`; side inputs it leaves
#                            open get the first state (in port order, 0 before 1) in which OUT
#                            follows IN with that sense. Several arcs may share IN/OUT with
#                            different COND (each becomes its own timing() group with `when`).
#   drive N                  load-axis scale (default: the _N suffix of the cell name, else 1);
#                            loads are the kit's 0.001 .. 0.3 pF axis with all but the first
#                            point times N, max_capacitance is the last point.
#   lef PATH                 LEF holding MACRO <cell> SIZE (default: <cell>.lef beside NETLIST);
#                            $PDK_ROOT etc. are substituted.
#   power NET / ground NET   rail port names (default VDD / VSS).
#   attr NAME VALUE          a cell attribute written verbatim (e.g. `attr dont_use true`).
#   A cell with no function lines (fill, tap) gets area, leakage, pg_pins only.
#   Every port that is not a rail, an output or a sub* substrate port (tied to ground) is an
#   input. Sequential cells are not supported yet; they are meant to extend the format with
#   e.g. `ff IQ CLK D [clear ..] [preset ..]`, `arc CLK Q rising_edge`, `setup D CLK`,
#   `hold D CLK`; today any unknown keyword stops the run.
#
# Method (kit conventions, libs.ref/sg13g2_stdcell/lib): delay at 50 % of VDD, slew 20-80 %.
# Input waveform: a real predriver's edge, not a fitted shape (lib::driver_wave). Once per run
# a chain of plain lv MOS inverters written in the deck (not a kit cell; the devices of
# sapix_inv_1, nmos 0.74/0.13 um, pmos 1.12/0.13 um), each stage at fanout 4, is simulated at
# the corner; the rising and falling edges of its 4th stage (past the chain's fixed point:
# they no longer depend on the chain's own input ramp) are normalised to 0..1 of VDD and to
# time in units of their own 20-80 % time, and kept as polylines within 0.1 % of VDD (the
# Miller bump ahead of the edge included). Every input edge is that shape stretched so that
# its 20-80 % time equals the index slew (as a Liberty normalized_driver_waveform is used):
# the shape comes from the transistors, with no parameter chosen against the kit's tables.
# The source is ideal (the DUT pin does not load the shape back). Measured on sg13g2_inv_1
# (flow/charcheck.tcl): mean 3.42 % (max 18.2 %); the former RC-smoothed ramp, whose tau
# (0.4 T) was picked as the best of six against the kit, gave 3.03 %. Timestep: tmax = w/400
# of the point's window as before; at tmax w/3200 the new figure is 3.47 % (old: 3.07 %).
# One ngspice deck per cell: .control loops over all 7x7 points of every arc, one transient
# per point with a rising then a falling input edge. Internal energy per output edge is
#   E = VDD * (Q_VDD + Q_VSS) / 2 - C_load * VDD^2 / 2
# (Q_VDD charge drawn from VDD, Q_VSS charge sunk into VSS, over the edge's window): the
# average of the two rails counts the load's charge once, and subtracting the 0.5 C V^2 that
# the STA tool adds as switching energy leaves short-circuit and internal-node energy. Input
# capacitance is the input source's charge per edge / VDD (mean over the 49 points; range
# reported). Leakage: DC operating point per input state, VDD * I(VDD).
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/spice.tcl
source $root/tcl/liberty.tcl
source $root/tcl/seqchar.tcl

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh flow/char.tcl tt|ss|ff OUT.lib CELLDIR:NETLIST ..."
    exit 2
}
set t0 [clock milliseconds]
set argv [lassign $argv corner outlib]
lassign [lib::corner $corner] mos vdd temp
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set base [expr {[info exists ::env(SAPIX_CHAR_DIR)] ? $::env(SAPIX_CHAR_DIR) : "$root/build/char"}]
set jobs [expr {[info exists ::env(SAPIX_JOBS)] ? $::env(SAPIX_JOBS) : 2}]

# ------------------------------------------------------------------ decks
# Control code for one arc (index a): 49 transients, one echo line per point:
#   PT a i j delay_edge1 delay_edge2 slew_edge1 slew_edge2 qvdd1 qvss1 qvdd2 qvss2 qin1 qin2
proc arc_control {c a arc vdd} {
    lassign $arc rel out sense when
    set f [dict get [dict get $c char] functions $out]
    set st [lib::arc_state $f [dict get $c inputs] $rel $sense $when]
    set s "* arc $a: $rel -> $out $sense, side inputs {$st}\n"
    foreach i [dict get $c inputs] {
        if {$i eq $rel} continue
        set v [expr {[dict exists $st $i] && [dict get $st $i] ? $vdd : 0}]
        append s "alter vl_$i dc = $v\nalter vs_$i dc = 0\n"
    }
    append s "alter vl_$rel dc = 0\nalter vs_$rel dc = 1\n"
    foreach o [dict get $c outputs] { if {$o ne $out} { append s "alter c_$o 1e-15\n" } }
    set drive [dict get [dict get $c char] drive]
    set cmax [expr {[lindex [lib::loads_for $drive] end] * 1e-12}]
    set sl {}; foreach v $lib::slews { lappend sl ${v}e-9 }
    set ld {}; foreach v [lib::loads_for $drive] { lappend ld ${v}e-12 }
    set v50 [expr {$vdd * $lib::dth}]; set vlo [expr {$vdd * $lib::slo}]; set vhi [expr {$vdd * $lib::shi}]
    # edge 1: input rises; edge 2: input falls
    if {$sense eq "positive_unate"} { set e1 rise; set e2 fall } else { set e1 fall; set e2 rise }
    # the edge lasts xe index slews (the longer of the two predriver edges)
    set xe [expr {max([lib::pwl_end [dict get $::wave rise]], [lib::pwl_end [dict get $::wave fall]])}]
    append s "compose sl values $sl\ncompose ld values $ld\nlet i = 0\nwhile i < 7\n let j = 0\n while j < 7\n"
    append s "  let tr = sl\[i\]\n  let c = ld\[j\]\n"
    append s "  let w = $xe*tr + 30e-9*c/$cmax + 1e-9\n  let t1 = 0.1e-9\n  let t2 = t1 + w\n  let tstop = t2 + w\n"
    append s "  let tstep = tr/40\n  let tmax = w/400\n"
    append s "  alter vw_t dc = \$&tr\n  alter vw_c1 dc = \$&t1\n  alter vw_c2 dc = \$&t2\n"
    # a pulse on a dummy node gives the simulator breakpoints at the edges' start and end
    append s "  let te = $xe*tr\n  let pw = w - te\n  alter @vbp\[pulse\] = \[ 0 1 \$&t1 \$&te \$&te \$&pw 1 \]\n"
    append s "  alter c_$out \$&c\n"
    append s "  tran \$&tstep \$&tstop 0 \$&tmax\n"
    foreach n {d1 d2 s1 s2 qd1 qs1 qd2 qs2 qi1 qi2} { append s "  let $n = -1e30\n" }
    foreach {k e td} [list 1 $e1 t1 2 $e2 t2] {
        set ie [expr {$k == 1 ? "rise" : "fall"}]
        append s "  meas tran d$k trig v($rel) val=$v50 td=\$&$td $ie=1 targ v($out) val=$v50 td=\$&$td $e=1\n"
        if {$e eq "rise"} {
            append s "  meas tran s$k trig v($out) val=$vlo td=\$&$td rise=1 targ v($out) val=$vhi td=\$&$td rise=1\n"
        } else {
            append s "  meas tran s$k trig v($out) val=$vhi td=\$&$td fall=1 targ v($out) val=$vlo td=\$&$td fall=1\n"
        }
    }
    foreach {k from to} {1 t1 t2 2 t2 tstop} {
        append s "  meas tran qd$k integ i(vdd) from=\$&$from to=\$&$to\n"
        append s "  meas tran qs$k integ i(vss) from=\$&$from to=\$&$to\n"
        append s "  meas tran qi$k integ i(v_$rel) from=\$&$from to=\$&$to\n"
    }
    append s "  echo \"PT $a \$&i \$&j \$&d1 \$&d2 \$&s1 \$&s2 \$&qd1 \$&qs1 \$&qd2 \$&qs2 \$&qi1 \$&qi2\"\n"
    append s "  destroy all\n  let j = j + 1\n end\n let i = i + 1\nend\n"
    return $s
}

proc cell_deck {c mos vdd temp} {
    if {[dict exists [dict get $c char] seq]} { return [seq::deck $c $mos $vdd $temp] }
    set s [lib::bench $c $mos $vdd $temp $::wave]
    append s ".control\nset numdgt=7\n"
    # leakage per input state
    set k 0
    foreach st [lib::states [dict get $c inputs]] {
        dict for {i v} $st {
            set v [expr {$v ? $vdd : 0}]
            append s "alter vl_$i dc = $v\n"
        }
        append s "op\nlet p = -i(vdd)*$vdd\necho \"LK $k \$&p\"\ndestroy all\n"
        incr k
    }
    set a 0
    foreach arc [dict get [dict get $c char] arcs] {
        append s [arc_control $c $a $arc $vdd]
        incr a
    }
    append s "echo \"DONE\"\nquit\n.endc\n.end\n"
    return $s
}

# ------------------------------------------------------------------ run (N at a time)
set cells {}
foreach spec $argv { lappend cells [lib::cell_setup $spec $root] }
# the input waveform: the predriver chain's normalised edges at this corner
set wave [lib::driver_wave $mos $vdd $temp $base/$corner/_predriver]
set queue {}
foreach c $cells {
    set dir $base/$corner/[dict get $c name]
    file mkdir $dir
    sp::spiceinit $dir
    set fh [open $dir/char.sp w]; puts -nonewline $fh [cell_deck $c $mos $vdd $temp]; close $fh
    file delete -force $dir/char.log
    lappend queue $dir
}
set running 0
proc launch {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue dir]
        set fh [open "|sh -c {cd '$dir' && exec ngspice -b char.sp > char.log 2>&1} 2>@1" r]
        fconfigure $fh -blocking 0
        fileevent $fh readable [list finished $fh $dir]
        incr running
    }
    if {$running == 0} { set ::alldone 1 }
}
proc finished {fh dir} {
    read $fh
    if {![eof $fh]} return
    fconfigure $fh -blocking 1
    catch {close $fh}
    incr ::running -1
    launch
}
launch
if {$running} { vwait alldone }

# ------------------------------------------------------------------ results
proc results {c dir vdd} {
    set fh [open $dir/char.log]; set log [read $fh]; close $fh
    if {![regexp -line {^DONE} $log]} {
        regexp -line {^.*[Ee]rror.*$} $log m
        error "[dict get $c name]: ngspice did not finish ([expr {[info exists m] ? $m : {see char.log}}]): $dir/char.log"
    }
    set r [dict create leak {} pt {}]
    foreach line [split $log \n] {
        if {[regexp {^LK (\d+) (\S+)} $line -> k p]} { dict set r leak $k $p }
        if {[regexp {^PT (.*)$} $line -> rest]} {
            set rest [string map {E e} $rest]
            lassign $rest a i j
            foreach v [lrange $rest 3 end] {
                if {![string is double -strict $v] || $v <= -1e29} {
                    error "[dict get $c name]: measurement failed at arc $a point $i,$j: $line ($dir/char.log)"
                }
            }
            dict set r pt "$a $i $j" [lrange $rest 3 end]
        }
    }
    return $r
}

proc mean {l} { return [expr {[tcl::mathop::+ {*}$l] / double([llength $l])}] }

proc cell_lib {c r vdd} {
    set ch [dict get $c char]
    set pw [dict get $c power]; set gn [dict get $c ground]
    set s "  cell ([dict get $c name]) \{\n"
    append s "    area : [lib::num [dict get $c area]];\n"
    foreach at [dict get $ch attrs] { append s "    [lindex $at 0] : [join [lindex $at 1]];\n" }
    set states [lib::states [dict get $c inputs]]
    set leaks {}
    for {set k 0} {$k < [llength $states]} {incr k} { lappend leaks [expr {[dict get $r leak $k] * 1e12}] }
    append s "    cell_leakage_power : [lib::num [mean $leaks]];\n"
    if {[llength [dict get $c inputs]]} {
        foreach st $states p $leaks {
            append s "    leakage_power () \{\n      value : [lib::num $p];\n      when : \"[lib::dict2cond $st]\";\n    \}\n"
        }
    }
    append s "    pg_pin ($pw) \{\n      pg_type : primary_power;\n      voltage_name : \"$pw\";\n    \}\n"
    append s "    pg_pin ($gn) \{\n      pg_type : primary_ground;\n      voltage_name : \"$gn\";\n    \}\n"
    append s [lib::bodypg $c]
    set drive [dict get $ch drive]
    set i1 $lib::slews; set i2 [lib::loads_for $drive]
    set cap {}
    foreach o [dict get $c outputs] {
        set f [dict get $ch functions $o]
        append s "    pin ($o) \{\n      direction : output;\n      function : \"$f\";\n"
        append s "      related_power_pin : \"$pw\";\n      related_ground_pin : \"$gn\";\n"
        set a 0; set hasarc 0
        foreach arc [dict get $ch arcs] {
            lassign $arc rel out sense when
            if {$out ne $o} { incr a; continue }
            if {!$hasarc} {
                append s "      max_capacitance : [lib::num [lindex $i2 end]];\n"
                append s "      min_capacitance : [lib::num [lindex $i2 0]];\n"
                set hasarc 1
            }
            # edge 1 = input rise, edge 2 = input fall
            set tab {}
            for {set i 0} {$i < 7} {incr i} {
                for {set j 0} {$j < 7} {incr j} {
                    lassign [dict get $r pt "$a $i $j"] d1 d2 s1 s2 qd1 qs1 qd2 qs2 qi1 qi2
                    set cl [expr {[lindex $i2 $j] * 1e-12}]
                    set e1 [expr {($vdd * (-$qd1 + $qs1) / 2.0 - 0.5 * $cl * $vdd * $vdd) * 1e12}]
                    set e2 [expr {($vdd * (-$qd2 + $qs2) / 2.0 - 0.5 * $cl * $vdd * $vdd) * 1e12}]
                    if {$sense eq "positive_unate"} {
                        set m [list cell_rise $d1 rise_transition $s1 cell_fall $d2 fall_transition $s2 \
                                   rise_power $e1 fall_power $e2]
                    } else {
                        set m [list cell_fall $d1 fall_transition $s1 cell_rise $d2 rise_transition $s2 \
                                   fall_power $e1 rise_power $e2]
                    }
                    dict for {k v} $m {
                        if {![string match *power $k]} { set v [expr {$v * 1e9}] }
                        dict lappend tab $k $v
                    }
                    # v_<pin> runs from the waveform source into the pin: i > 0 charges it
                    dict lappend cap $rel,rise [expr {$qi1 / $vdd * 1e12}]
                    dict lappend cap $rel,fall [expr {-$qi2 / $vdd * 1e12}]
                }
            }
            set tmp {}
            dict for {k v} $tab {
                set rows {}
                for {set i 0} {$i < 7} {incr i} { lappend rows [lrange $v [expr {7*$i}] [expr {7*$i+6}]] }
                dict set tmp $k $rows
            }
            append s "      timing () \{\n        related_pin : \"$rel\";\n"
            append s "        timing_sense : $sense;\n        timing_type : combinational;\n"
            if {$when ne ""} { append s "        when : \"$when\";\n        sdf_cond : \"$when\";\n" }
            foreach k {cell_rise rise_transition cell_fall fall_transition} {
                append s [lib::table "        " $k delay_7x7 $i1 $i2 [dict get $tmp $k]]
            }
            append s "      \}\n"
            append s "      internal_power () \{\n        related_pin : \"$rel\";\n"
            if {$when ne ""} { append s "        when : \"$when\";\n" }
            append s "        related_pg_pin : \"$pw\";\n"
            foreach k {rise_power fall_power} {
                append s [lib::table "        " $k power_7x7 $i1 $i2 [dict get $tmp $k]]
            }
            append s "      \}\n"
            incr a
        }
        append s "    \}\n"
    }
    foreach i [dict get $c inputs] {
        append s "    pin ($i) \{\n      direction : input;\n"
        append s "      related_power_pin : \"$pw\";\n      related_ground_pin : \"$gn\";\n"
        if {[dict exists $cap $i,rise]} {
            set cr [dict get $cap $i,rise]; set cf [dict get $cap $i,fall]
            append s "      capacitance : [lib::num [expr {([mean $cr] + [mean $cf]) / 2}]];\n"
            append s "      rise_capacitance : [lib::num [mean $cr]];\n"
            append s "      rise_capacitance_range ([lib::num [sp::min $cr]], [lib::num [sp::max $cr]]);\n"
            append s "      fall_capacitance : [lib::num [mean $cf]];\n"
            append s "      fall_capacitance_range ([lib::num [sp::min $cf]], [lib::num [sp::max $cf]]);\n"
        } else {
            puts stderr "warning: [dict get $c name]/$i is no arc's input: capacitance not measured"
        }
        append s "      max_transition : [lib::num [lindex $i1 end]];\n    \}\n"
    }
    append s "  \}\n"
    return $s
}

set lname sapix_$corner
set s "/* SAPIX cell library, corner $corner ($mos, $vdd V, $temp C), written by flow/char.tcl\n"
append s "   from ngspice runs of the cells' netlists with the IHP SG13G2 models. */\n"
append s "library ($lname) \{\n"
append s "  delay_model : table_lookup;\n  technology (cmos);\n"
append s "  capacitive_load_unit (1,pf);\n  current_unit : \"1uA\";\n  leakage_power_unit : \"1pW\";\n"
append s "  pulling_resistance_unit : \"1kohm\";\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n"
append s "  default_cell_leakage_power : 0;\n  default_fanout_load : 1;\n"
append s "  default_inout_pin_cap : 0.006;\n  default_input_pin_cap : 0.006;\n  default_output_pin_cap : 0;\n"
append s "  default_leakage_power_density : 0;\n  default_max_transition : [lib::num [lindex $lib::slews end]];\n"
foreach k {input_threshold_pct_fall input_threshold_pct_rise output_threshold_pct_fall output_threshold_pct_rise} {
    append s "  $k : [lib::num [expr {$lib::dth * 100}]];\n"
}
foreach e {fall rise} {
    append s "  slew_lower_threshold_pct_$e : [lib::num [expr {$lib::slo * 100}]];\n"
    append s "  slew_upper_threshold_pct_$e : [lib::num [expr {$lib::shi * 100}]];\n"
}
append s "  slew_derate_from_library : 1;\n"
append s "  nom_process : 1;\n  nom_temperature : $temp;\n  nom_voltage : $vdd;\n"
append s "  voltage_map (VDD, $vdd);\n  voltage_map (VSS, 0);\n  voltage_map (VNW, $vdd);\n  voltage_map (VPW, 0);\n"
append s "  operating_conditions ($lname) \{\n    process : 1;\n    temperature : $temp;\n    voltage : $vdd;\n  \}\n"
append s "  default_operating_conditions : $lname;\n"
append s "  lu_table_template (delay_7x7) \{\n    variable_1 : input_net_transition;\n"
append s "    variable_2 : total_output_net_capacitance;\n"
append s "    index_1 ([lib::qlist $lib::slews]);\n    index_2 ([lib::qlist $lib::loads]);\n  \}\n"
# the sequential cells' 4x4 tables (tcl/seqchar.tcl): every second point of the axes
set i4 {}; set l4 {}
foreach k $seq::IDX { lappend i4 [lindex $lib::slews $k]; lappend l4 [lindex $lib::loads $k] }
append s "  lu_table_template (delay_4x4) \{\n    variable_1 : input_net_transition;\n"
append s "    variable_2 : total_output_net_capacitance;\n"
append s "    index_1 ([lib::qlist $i4]);\n    index_2 ([lib::qlist $l4]);\n  \}\n"
append s "  power_lut_template (power_4x4) \{\n    variable_1 : input_transition_time;\n"
append s "    variable_2 : total_output_net_capacitance;\n"
append s "    index_1 ([lib::qlist $i4]);\n    index_2 ([lib::qlist $l4]);\n  \}\n"
append s "  power_lut_template (power_7x7) \{\n    variable_1 : input_transition_time;\n"
append s "    variable_2 : total_output_net_capacitance;\n"
append s "    index_1 ([lib::qlist $lib::slews]);\n    index_2 ([lib::qlist $lib::loads]);\n  \}\n"
foreach c $cells {
    if {[dict exists [dict get $c char] seq]} {
        append s [seq::lib $c $base/$corner/[dict get $c name] $vdd]
        continue
    }
    set r [results $c $base/$corner/[dict get $c name] $vdd]
    append s [cell_lib $c $r $vdd]
}
append s "\}\n"
file mkdir [file dirname [file normalize $outlib]]
set fh [open $outlib w]; puts -nonewline $fh $s; close $fh
puts "char: [llength $cells] cells at $corner -> $outlib in [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]] s ($jobs jobs)"
