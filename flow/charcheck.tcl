# Compare the timing tables (cell_rise, cell_fall, rise_transition, fall_transition) of cells
# in our Liberty with a reference Liberty (default: the kit's typ library).
#   tclsh flow/charcheck.tcl OURS.lib CELL ... [-ref REF.lib] [-corner tt]
# The tables compared are those flow/char.tcl writes with its predriver input waveform
# (lib::driver_wave: a lv MOS inverter chain's edge stretched to each index slew; no parameter
# of it is fitted to the reference).
# Prints per table and overall the max and mean |difference| in % of the reference value,
# and where the max is; exits 1 if the overall mean exceeds 3 %.
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/spice.tcl
source $root/tcl/liberty.tcl
source $root/tcl/aims.tcl

set corner tt
set ref $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set args {}
for {set k 0} {$k < [llength $argv]} {incr k} {
    if {[lindex $argv $k] eq "-ref"} { set ref [lindex $argv [incr k]] } elseif {[lindex $argv $k] eq "-corner"} { set corner [lindex $argv [incr k]] } else { lappend args [lindex $argv $k] }
}
if {[llength $args] < 2} { puts stderr "usage: tclsh flow/charcheck.tcl OURS.lib CELL ... \[-ref REF.lib\]"; exit 2 }
set cells [lassign $args ours]
set limit 3.0
set og [lib::parse $ours]; set rg [lib::parse $ref]
set all {}; set worst {0 ""}
foreach cell $cells {
    set call {}
    set ot [lib::timing_tables $og $cell]; set rt [lib::timing_tables $rg $cell]
    if {![dict size $ot]} { puts "FAIL: $cell has no timing tables in $ours"; exit 1 }
    dict for {key rrows} $rt {
        if {![dict exists $ot $key]} { puts "FAIL: $cell: no table $key in $ours"; exit 1 }
        set orows [dict get $ot $key]
        set d {}; set tw {0 ""}
        for {set i 0} {$i < [llength $rrows]} {incr i} {
            for {set j 0} {$j < [llength [lindex $rrows $i]]} {incr j} {
                set r [lindex $rrows $i $j]; set o [lindex $orows $i $j]
                set e [expr {abs($o - $r) / abs($r) * 100.0}]
                lappend d $e; lappend all $e; lappend call $e
                if {$e > [lindex $tw 0]} { set tw [list $e "\[$i\]\[$j\] ours [lib::num $o] kit [lib::num $r]"] }
                if {$e > [lindex $worst 0]} { set worst [list $e "$cell $key \[$i\]\[$j\] ours [lib::num $o] ref [lib::num $r]"] }
            }
        }
        puts [format "%-14s %-28s max %6.2f %%  mean %5.2f %%  (max at %s)" $cell $key [lindex $tw 0] \
            [expr {[tcl::mathop::+ {*}$d] / [llength $d]}] [lindex $tw 1]]
    }
    # an aim (tests/aims.tsv): the cell's mean difference over its timing tables
    aims::measure char_timing_mean/$cell $corner [format %.2f [expr {[tcl::mathop::+ {*}$call] / [llength $call]}]]
}
set mean [expr {[tcl::mathop::+ {*}$all] / [llength $all]}]
puts [format "all %d entries: max %.2f %% (%s), mean %.2f %%" [llength $all] [lindex $worst 0] [lindex $worst 1] $mean]
if {$mean > $limit} { puts "FAIL: mean |difference| [format %.2f $mean] % > $limit %"; exit 1 }
puts "PASS: mean |difference| [format %.2f $mean] % <= $limit %"
