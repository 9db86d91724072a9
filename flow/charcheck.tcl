# The characteriser (flow/char.tcl) validated on the kit's own cells: our Liberty of the kit's
# netlists (tests/fixtures) compared with the kit's Liberty of the same corner, table kind by
# table kind.
#   tclsh flow/charcheck.tcl OURS.lib CELL ... [-ref REF.lib] [-corner tt]
#     REF defaults to the kit's typ (tt) or slow (ss) 1.2 V library.
# Compared (each an aim in tests/aims.tsv, measured with aims::measure ID CORNER VALUE):
#   char_timing_mean/CELL  timing tables (cell_rise/fall, rise/fall_transition of every arc
#                          both files have; related pin and `when` must match): mean over
#                          the entries of |ours - kit| / kit, in %; where our table has fewer
#                          points, only the points whose index values the kit's table has.
#   char_cap/CELL          every input pin's capacitance: the largest |ours - kit| / kit, %.
#   char_leak/CELL         cell_leakage_power: |ours - kit| / kit, %.
#   char_power/CELL        internal_power tables of the output pins (rise_power, fall_power per
#                          related pin and `when`): mean |ours - kit| over the entries / mean
#                          |kit|, % (power entries change sign and pass near zero, so they are
#                          not compared one by one). Convention: our tables hold the energy of
#                          the cell without the load's 1/2 C V^2 (the switching power STA adds),
#                          as the kit's combinational and latch tables do; the kit's flip-flop
#                          tables (clocked and clear/preset arcs) include it, so for those
#                          arcs 1/2 C V^2 (C the table's load, V the corner's voltage) is
#                          added to ours.
# Prints one line per table and a summary per cell; exit 0 once every figure was measured,
# 1 when a cell or a table kind is missing from our file (the aims judge the figures).
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/spice.tcl
source $root/tcl/liberty.tcl
source $root/tcl/aims.tcl

set corner tt
set ref ""
set args {}
for {set k 0} {$k < [llength $argv]} {incr k} {
    if {[lindex $argv $k] eq "-ref"} { set ref [lindex $argv [incr k]] } elseif {[lindex $argv $k] eq "-corner"} { set corner [lindex $argv [incr k]] } else { lappend args [lindex $argv $k] }
}
if {[llength $args] < 2} { puts stderr "usage: tclsh flow/charcheck.tcl OURS.lib CELL ... \[-ref REF.lib\] \[-corner tt|ss\]"; exit 2 }
set kitlib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
if {$ref eq ""} { set ref $kitlib/[dict get {tt sg13g2_stdcell_typ_1p20V_25C.lib ss sg13g2_stdcell_slow_1p08V_125C.lib ff sg13g2_stdcell_fast_1p32V_m40C.lib} $corner] }
set cells [lassign $args ours]
lassign [lib::corner $corner] - vdd -
set og [lib::parse $ours]; set rg [lib::parse $ref]
set bad 0
proc mean {l} { return [expr {[llength $l] ? [tcl::mathop::+ {*}$l] / double([llength $l]) : 0}] }
# a table group's axes and values: {i1 i2 rows}
proc axes0 {t} {
    set i1 {}; set i2 {}
    foreach a [lindex $t 2] {
        if {[lindex $a 0] eq "index_1"} { set i1 [regexp -all -inline {[-0-9.eE+]+} [lindex $a 1]] }
        if {[lindex $a 0] eq "index_2"} { set i2 [regexp -all -inline {[-0-9.eE+]+} [lindex $a 1]] }
    }
    return [list $i1 $i2]
}
proc tab {t} { return [concat [axes0 $t] [list [lib::values $t]]] }
# pairs {ours kit i j} of two tables on the points both have (by index value; a table
# without index_N takes its template's axes, given as DEFAULT {i1 i2})
proc pairs {o r od rd} {
    lassign $o oi1 oi2 ov; lassign $r ri1 ri2 rv
    foreach v {oi1 oi2} d [lrange $od 0 1] { if {![llength [set $v]]} { set $v $d } }
    foreach v {ri1 ri2} d [lrange $rd 0 1] { if {![llength [set $v]]} { set $v $d } }
    set out {}
    for {set i 0} {$i < [llength $ov]} {incr i} {
        set ri [lsearch -real $ri1 [lindex $oi1 $i]]
        if {$ri < 0 && [llength $oi1] == [llength $ri1]} { set ri $i }
        if {$ri < 0} continue
        for {set j 0} {$j < [llength [lindex $ov $i]]} {incr j} {
            if {[llength $oi2] <= 1 && [llength $ri2] <= 1} { set rj $j } else {
                set rj [lsearch -real $ri2 [lindex $oi2 $j]]
                if {$rj < 0 && [llength $oi2] == [llength $ri2]} { set rj $j }
            }
            if {$rj < 0} continue
            lappend out [list [lindex $ov $i $j] [lindex $rv $ri $rj] [lindex $oi1 $i] [lindex $oi2 $j]]
        }
    }
    return $out
}
# template axes of a library: dict NAME -> {i1 i2}
proc templates {g} {
    set d {}
    foreach k [concat [lib::kids $g lu_table_template] [lib::kids $g power_lut_template]] {
        lassign [axes0 $k] i1 i2
        dict set d [lindex $k 1 0] [list $i1 $i2]
    }
    return $d
}
set otp [templates $og]; set rtp [templates $rg]
proc axes {tp t} { set n [lindex $t 1 0]; return [expr {[dict exists $tp $n] ? [dict get $tp $n] : {{} {}}}] }
# the groups of a cell's output pins: dict "OUT REL WHEN KIND" -> {table-group timing_type}
proc groups {c type kinds} {
    set out {}
    foreach p [lib::kids $c pin] {
        if {[lib::attr $p direction] ne "output"} continue
        foreach t [lib::kids $p $type] {
            set rel [lib::attr $t related_pin]; set w [regsub -all {[\s()]} [lib::attr $t when] {}]
            foreach kind $kinds {
                foreach tb [lib::kids $t $kind] {
                    set key [list [lindex $p 1 0] $rel $w $kind]
                    if {![dict exists $out $key]} { dict set out $key [list $tb [lib::attr $t timing_type]] }
                }
            }
        }
    }
    return $out
}
# a `when` written A&!B by us and A*!B by the kit: the same after normalising
proc nw {w} { return [join [lsort [split [string map {* &} $w] &]] &] }
proc norm {g} { set o {}; dict for {k v} $g { lassign $k a b w kk; dict set o [list $a $b [nw $w] $kk] $v }; return $o }

foreach cell $cells {
    set oc [lindex [lib::kids $og cell $cell] 0]; set rc [lindex [lib::kids $rg cell $cell] 0]
    if {$oc eq "" || $rc eq ""} { puts "FAIL: $cell missing from [expr {$oc eq "" ? $ours : $ref}]"; set bad 1; continue }
    # a flip-flop: the kit's clocked and clear/preset power tables include the load's energy
    # (its latch tables, e.g. sg13g2_dlhq_1's GATE -> Q, do not: compared as they are)
    set seq [llength [lib::kids $rc ff]]
    # ---- timing
    set ot [norm [groups $oc timing {cell_rise cell_fall rise_transition fall_transition}]]
    set rt [norm [groups $rc timing {cell_rise cell_fall rise_transition fall_transition}]]
    set all {}
    dict for {key rv} $rt {
        if {![dict exists $ot $key]} { puts [format "%-14s %-34s not in ours" $cell $key]; continue }
        set ps [pairs [tab [lindex [dict get $ot $key] 0]] [tab [lindex $rv 0]] [axes $otp [lindex [dict get $ot $key] 0]] [axes $rtp [lindex $rv 0]]]
        set d {}; set mx {0 ""}
        foreach p $ps {
            lassign $p o r s l
            set e [expr {abs($o - $r) / abs($r) * 100.0}]
            lappend d $e
            if {$e > [lindex $mx 0]} { set mx [list $e "slew $s load $l: ours [lib::num $o] kit [lib::num $r]"] }
        }
        if {![llength $d]} continue
        lappend all {*}$d
        puts [format "%-14s %-34s %2d points  mean %6.2f %%  max %6.2f %% (%s)" $cell [join $key] [llength $d] [mean $d] [lindex $mx 0] [lindex $mx 1]]
    }
    if {![llength $all]} { puts "FAIL: $cell: no timing table in common"; set bad 1; continue }
    set tm [mean $all]
    aims::measure char_timing_mean/$cell $corner [format %.2f $tm]
    # ---- pin capacitance
    set cm 0; set cl {}
    foreach p [lib::kids $rc pin] {
        if {[lib::attr $p direction] ne "input"} continue
        set pn [lindex $p 1 0]
        set op [lindex [lib::kids $oc pin $pn] 0]
        set oval [expr {$op eq "" ? "" : [lib::attr $op capacitance]}]
        if {$oval eq ""} { puts "FAIL: $cell/$pn: no capacitance in ours"; set bad 1; continue }
        set rval [lib::attr $p capacitance]
        set e [expr {abs($oval - $rval) / $rval * 100}]
        set cm [expr {max($cm, $e)}]
        lappend cl [format "%s ours %.5f kit %.5f pF (%+.1f %%)" $pn $oval $rval [expr {($oval - $rval) / $rval * 100}]]
    }
    puts [format "%-14s capacitance: %s" $cell [join $cl {; }]]
    aims::measure char_cap/$cell $corner [format %.2f $cm]
    # ---- leakage
    set ol [lib::attr $oc cell_leakage_power]; set rl [lib::attr $rc cell_leakage_power]
    set le [expr {abs($ol - $rl) / $rl * 100}]
    puts [format "%-14s leakage: ours %.4g kit %.4g pW (%+.1f %%)" $cell $ol $rl [expr {($ol - $rl) / $rl * 100}]]
    aims::measure char_leak/$cell $corner [format %.2f $le]
    # ---- internal power
    set op [norm [groups $oc internal_power {rise_power fall_power}]]
    set rp [norm [groups $rc internal_power {rise_power fall_power}]]
    set sd 0.0; set sr 0.0; set np 0
    dict for {key rv} $rp {
        if {![dict exists $op $key]} { puts [format "%-14s power %-28s not in ours" $cell $key]; continue }
        set otb [lindex [dict get $op $key] 0]
        set ps [pairs [tab $otb] [tab [lindex $rv 0]] [axes $otp $otb] [axes $rtp [lindex $rv 0]]]
        # the kit's clocked/asynchronous tables hold the load's 1/2 C V^2 (related pin a clock,
        # clear or preset of a sequential cell): added to ours to compare
        set rel [lindex $key 1]
        set addl [expr {$seq && [llength [lib::kids $rc pin $rel]] && ([lib::attr [lindex [lib::kids $rc pin $rel] 0] clock] eq "true" || [regexp -nocase {RESET|SET|CLR} $rel])}]
        set d1 0.0; set r1 0.0
        foreach p $ps {
            lassign $p o r s l
            if {$addl} { set o [expr {$o + 0.5 * $l * $vdd * $vdd}] }
            set d1 [expr {$d1 + abs($o - $r)}]; set r1 [expr {$r1 + abs($r)}]
            incr np
        }
        if {![llength $ps]} continue
        set sd [expr {$sd + $d1}]; set sr [expr {$sr + $r1}]
        puts [format "%-14s power %-28s %2d points  mean |diff| %.4g pJ, mean |kit| %.4g pJ%s" $cell [join $key] [llength $ps] [expr {$d1 / [llength $ps]}] [expr {$r1 / [llength $ps]}] [expr {$addl ? " (+1/2 C V^2 on ours)" : ""}]]
    }
    if {$np == 0 || $sr == 0} { puts "FAIL: $cell: no internal power table in common"; set bad 1; continue }
    set pe [expr {$sd / $sr * 100}]
    aims::measure char_power/$cell $corner [format %.2f $pe]
    puts [format "%-14s SUMMARY %s: timing mean %.2f %%, capacitance max %.2f %%, leakage %.2f %%, internal power %.2f %%" $cell $corner $tm $cm $le $pe]
}
exit $bad
