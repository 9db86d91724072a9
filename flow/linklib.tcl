#!/usr/bin/env tclsh
# Liberty of the link blocks for STA (issue 14): one library per corner, a cell per block of
# cells/link with its pins (from its LEF: USE POWER/GROUND pins as pg_pins), the input
# capacitance of the pins a logic cell drives (measured here on the block's extracted
# netlist) and the delay arcs its bench measured (read from the bench's results.txt, so the
# file follows the benches and the blocks' redesigns):
#   uod1  IP -> OUT   negative_unate: tpHL (IP rising) and tpLH, 25 C, VT 2.5 V, 25 ohm to VT
#                     + 0.3 pF (drv::run "delay" line); transitions: OUT's 20-80 % times in
#                     the bench's lowest-frequency waveform (<block>_<corner>_lf.dat)
#   cml   IP -> OUTN  negative_unate, likewise (the bench measures OUTN against IP)
#   uib   INP -> OUTP positive_unate, INN -> OUTN positive_unate: the two last zero-crossing
#                     delays (input difference to output difference) at VT 2.5 V; the bench
#                     does not say which is the rising one, so each edge gets the larger
#   lsup  A -> Y      positive_unate: tpLH, tpHL and Y's 20-80 % rise/fall at the corner's
#                     point (tt: 25 C, VDD 1.20 V, VDDA 2.50 V; ss: 125 C, VDD 1.08 V,
#                     VDDA 2.25 V) into the bench's stated load
# All arcs are scalar (one load, one input edge: the benches' conditions, stated in the file).
# Capacitance: the charge the input source delivers over a 0 -> V ramp (100 ps, then 2 ns
# settled) / V, with the block biased as its bench biases it (CAPBIAS below); inputs not in
# CAPBIAS (uib's line inputs and its static V1/V2, loadctl's VT) get no capacitance.
#   usage: tclsh flow/linklib.tcl tt|ss OUT.lib LINKDIR      LINKDIR holds <block>/pex.spice
#          (or <block>_pex.spice), <block>/<block>.lef and <block>/bench/ (the bench's
#          results.txt and waveforms): build/link or build/test/link
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/spice.tcl
source $root/tcl/drvbench.tcl
lassign $argv corner out ldir
if {$corner ni {tt ss}} { puts stderr "usage: tclsh flow/linklib.tcl tt|ss OUT.lib LINKDIR"; exit 2 }
set ::env(PDK) ihp-sg13g2
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set ldir [file normalize $ldir]
# the bias of a capacitance measurement: rail voltages, the measured input's swing, the other
# inputs' levels, the output loads (the benches' conditions)
set CAPBIAS {
    uod1 {rails {VDD 2.5 VT 2.5} swing {IP 2.5} other {} loads {OUT {25 VT 0.3e-12}}}
    cml  {rails {VDD 2.5 VT 2.5} swing {IP 2.5 IPB 2.5} other {IP 0 IPB 2.5} loads {OUTP {25 VT 0.3e-12} OUTN {25 VT 0.3e-12}}}
    lsup {rails {VDD 1.2 VDDA 2.5} swing {A 1.2} other {} loads {Y {0 VSS 0.55e-12}}}
}
# the power rails' voltages (the benches' nominal levels; a pg_pin's voltage_name says it)
set RAILS {uod1 {VDD 2.5} cml {VDD 2.5} uib {VDD 2.5} loadctl {VDD 2.5} lsup {VDD 1.2 VDDA 2.5}}
proc vname {v} { return V[string map {. P} [format %.2f $v]] }
set vmap [dict create V0P00 0]
set blocks {}
foreach d [lsort [glob -nocomplain -type d $root/cells/link/*]] {
    set b [file tail $d]
    if {[file exists $d/$b.tcl]} { lappend blocks $b }
}
# 20-80 % rise and fall time (ns) of column COL of a bench waveform file (sp::table rows:
# time, then the columns) between its settled levels: the last full edge each way
proc slews {file col} {
    set rows [sp::table $file]
    set v [sp::col $rows $col]
    # the settled levels: 5th and 95th percentile (an edge's overshoot is no level)
    set sv [lsort -real $v]; set n [llength $sv]
    set lo [lindex $sv [expr {int(0.05*$n)}]]; set hi [lindex $sv [expr {int(0.95*$n)}]]
    set l20 [expr {$lo + 0.2*($hi - $lo)}]; set l80 [expr {$lo + 0.8*($hi - $lo)}]
    set tr ""; set tf ""; set up ""; set dn ""
    set prev ""
    foreach r $rows {
        set t1 [lindex $r 0]; set v1 [lindex $r $col]
        if {$prev ne ""} {
            lassign $prev t0 v0
            foreach lev [list $l20 $l80] {
                if {($v0 - $lev) * ($v1 - $lev) < 0 || ($v1 == $lev && $v0 != $lev)} {
                    set tc [expr {$t0 + ($lev - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
                    if {$v1 > $v0} {
                        if {$lev == $l20} { set up $tc } elseif {$up ne ""} { set tr [expr {$tc - $up}]; set up "" }
                    } else {
                        if {$lev == $l80} { set dn $tc } elseif {$dn ne ""} { set tf [expr {$tc - $dn}]; set dn "" }
                    }
                }
            }
        }
        set prev [list $t1 $v1]
    }
    if {$tr eq "" || $tf eq ""} { error "no full edge in $file" }
    return [list [expr {$tr * 1e9}] [expr {$tf * 1e9}]]
}
proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc num {v} { return [format %.6g $v] }
proc scalar {ind name v} { return "$ind$name (scalar) \{\n$ind  values (\"[num $v]\");\n$ind\}\n" }

set work $root/build/linklib/$corner
file mkdir $work
sp::spiceinit $work
set cells ""
foreach b $blocks {
    set lef [readf $ldir/$b/$b.lef]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)} $lef -> w h]} { error "$b: no SIZE in its LEF" }
    set pins {}
    foreach {m p body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1\n} $lef] {
        regexp {DIRECTION (\S+) ;} $body -> dir
        set use SIGNAL; regexp {USE (\S+) ;} $body -> use
        lappend pins [list $p [string tolower $dir] $use]
    }
    set res [readf $ldir/$b/bench/results.txt]
    # ---- arcs from the bench
    set arcs {}
    set cond ""
    switch -- $b {
        uod1 - cml {
            if {![regexp -line "^delay $corner (\\S+) (\\S+)$" $res -> hl lh]} { error "$b: no delay $corner in its results" }
            regexp -line {^load rterm (\S+) cpad (\S+)} $res -> rt cp
            set o [expr {$b eq "uod1" ? "OUT" : "OUTN"}]
            lassign [slews $ldir/$b/bench/${b}_${corner}_lf.dat 2] tr tf
            lappend arcs [list IP $o negative_unate [expr {$lh / 1e3}] [expr {$hl / 1e3}] $tr $tf]
            set cond "IP 0 -> 2.5 V edges of 25 ps, 25 C, VDD 2.5 V, VT 2.5 V, $o $rt ohm to VT + $cp fF; transitions: 20-80 % of $o's swing in the bench's lowest-frequency run"
        }
        uib {
            if {![regexp -line "^delay $corner 2.5 (\\S+) (\\S+)$" $res -> d1 d2]} { error "uib: no delay $corner at VT 2.5 V in its results" }
            set d [expr {max($d1, $d2) / 1e3}]
            regexp -line {^load cout (\S+)} $res -> co
            lassign [slews $ldir/$b/bench/uib_${corner}_lf_2.5.dat 2] tr tf
            lappend arcs [list INP OUTP positive_unate $d $d $tr $tf] [list INN OUTN positive_unate $d $d $tr $tf]
            set cond "differential input through the bench's source resistors, VT 2.5 V, VDD 2.5 V, $co fF on each output; delays from the input difference's zero crossing to the output difference's; transitions: 20-80 % of the output difference (OUTP - OUTN) in the bench's lowest-frequency run"
        }
        lsup {
            set pt [expr {$corner eq "tt" ? "25 1.20 2.50" : "125 1.08 2.25"}]
            if {![regexp -line "^delay $corner $pt (\\S+) (\\S+) (\\S+) (\\S+)$" $res -> lh hl tr tf]} { error "lsup: no delay $corner $pt in its results" }
            regexp -line {^load (\S+)} $res -> cl
            lappend arcs [list A Y positive_unate [expr {$lh / 1e3}] [expr {$hl / 1e3}] [expr {$tr / 1e3}] [expr {$tf / 1e3}]]
            lassign $pt t vd va
            set cond "$t C, VDD $vd V, VDDA $va V, A 0 -> VDD edges of 30 ps, Y into $cl pF; delays A at VDD/2 to Y at VDDA/2"
        }
    }
    # ---- input capacitance on the extracted netlist
    set caps {}
    if {[dict exists $CAPBIAS $b]} {
        set bias [dict get $CAPBIAS $b]
        # make's build/link/<block>/pex.spice or make test's <block>_pex.spice
        set pex $ldir/$b/pex.spice
        if {![file exists $pex]} { set pex $ldir/$b/${b}_pex.spice }
        set nl [sp::flatten $pex $b]
        foreach {p v} [dict get $bias swing] {
            set f [open $work/cin_$b\_$p.sp w]
            puts $f "* $b $p input capacitance ($corner)\n[sp::libs $corner]\n[drv::merge [dict get $nl text]]\nVSS VSS 0 0"
            dict for {r rv} [dict get $bias rails] { puts $f "V$r $r 0 $rv" }
            foreach {q qv} [dict get $bias other] { if {$q ne $p} { puts $f "V$q $q 0 $qv" } }
            dict for {o l} [dict get $bias loads] {
                lassign $l rr to cc
                if {$rr > 0} { puts $f "RL$o $to $o $rr" }
                puts $f "CL$o $o VSS $cc"
            }
            puts $f "VIN $p 0 PWL(0 0 1n 0 1.1n $v 3.1n $v)"
            puts $f ".control\nset noaskquit\ntran 1p 3.1n\nlet q = integ(-i(VIN))\nlet qe = q\[length(q)-1\]\necho CIN \$&qe\n.endc\n.end"
            close $f
            set log [sp::run $work cin_$b\_$p.sp]
            if {![regexp -line {^CIN (\S+)} $log -> q] || !($q > 0)} { error "$b/$p: no input charge ($work/cin_$b\_$p.log)" }
            dict set caps $p [expr {$q / $v * 1e12}]
        }
    }
    # ---- the cell
    append cells "  cell ($b) \{\n    area : [num [expr {$w * $h}]];\n    dont_touch : true;\n    dont_use : true;\n"
    if {$cond ne ""} { append cells "    /* arcs: $cond */\n" }
    foreach pn $pins {
        lassign $pn p dir use
        if {$use in {POWER GROUND}} {
            set v 0
            if {$use eq "POWER"} {
                if {![dict exists $RAILS $b $p]} { error "$b: no voltage stated for its power pin $p (RAILS)" }
                set v [dict get $RAILS $b $p]
            }
            dict set vmap [vname $v] $v
            append cells "    pg_pin ($p) \{\n      pg_type : primary_[string tolower $use];\n      voltage_name : \"[vname $v]\";\n    \}\n"
        }
    }
    foreach pn $pins {
        lassign $pn p dir use
        if {$use in {POWER GROUND}} continue
        append cells "    pin ($p) \{\n      direction : $dir;\n"
        if {[dict exists $caps $p]} { append cells "      capacitance : [num [dict get $caps $p]];\n" }
        foreach a $arcs {
            lassign $a rel o sense cr cf tr tf
            if {$o ne $p} continue
            append cells "      timing () \{\n        related_pin : \"$rel\";\n        timing_sense : $sense;\n        timing_type : combinational;\n"
            append cells [scalar "        " cell_rise $cr] [scalar "        " cell_fall $cf]
            append cells [scalar "        " rise_transition $tr] [scalar "        " fall_transition $tf]
            append cells "      \}\n"
        }
        append cells "    \}\n"
    }
    append cells "  \}\n"
}
# the rails' voltages: every pg_pin name, at the benches' nominal levels
set s "/* SAPIX link blocks, corner $corner ([join [dict get $sp::corners $corner] {, }]), written by flow/linklib.tcl
   from the blocks' bench results and extracted netlists. Analog blocks: the arcs are the
   benches' single-point delays (scalar), for timing into and out of the blocks. */
library (sapix_link_$corner) \{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : \"1ns\";
  voltage_unit : \"1V\";
  current_unit : \"1uA\";
  pulling_resistance_unit : \"1kohm\";
  leakage_power_unit : \"1pW\";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_process : 1;
  nom_temperature : [expr {$corner eq "tt" ? 25 : 125}];
  nom_voltage : 2.5;
[join [lmap {n v} $vmap {format "  voltage_map (%s, %s);" $n $v}] \n]
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
$cells\}
"
set fh [open $out w]; puts -nonewline $fh $s; close $fh
puts "linklib $corner: [llength $blocks] blocks -> $out"
