#!/usr/bin/env tclsh
# Pre-layout sizing bench for the issue-15 cells (drafts/row15/<cell>): each schematic is
# netlisted by xschem (bodies VNW/VPW tied to VDD/VSS for the bench) and characterised at tt
# by flow/char.tcl; the kit's cell of the same function (its own netlist, libs.ref spice) is
# characterised by the same run, and both are read at the Liberty index point (slew index 2,
# load index 2 of the kit's axes, load times the drive) as flow/rowsheet.tcl does: delay (the
# worse of rise and fall, every arc) and energy (rise/fall mean) ratios, ours over the kit's,
# and ours over the kit's Liberty. Pre-layout, so no wiring: the aim after layout is delay
# <= 1.10x, energy <= 1.2x.
#   tclsh drafts/row15/size.tcl WORK [CELL ...]
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
cd $root
source tcl/liberty.tcl
lassign $argv W
set W [file normalize $W]
set want [lrange $argv 1 end]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set xrc $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
# our cell -> the kit's cell of the same function (clock cells: the kit has plain ones only)
proc kitof {c} {
    set k [string map {sapix_ sg13g2_ clkinv inv clkbuf buf} $c]
    if {$k eq "sg13g2_xor2_2"} { set k sg13g2_xor2_1 }
    return $k
}
set fh [open $kit/spice/sg13g2_stdcell.spice]; set kitsp [read $fh]; close $fh
set ours {}; set kits {}
file mkdir $W/ours $W/kit
foreach d [lsort [glob $here/sapix_*]] {
    set c [file tail $d]
    if {[llength $want] && $c ni $want} continue
    set fh [open $d/$c.char]; set ch [read $fh]; close $fh
    if {![regexp -line {^arc } $ch]} continue
    exec xschem -n -s -q -x -r --rcfile $xrc --tcl "set top_is_subckt 1" -o $W/ours -N $c.spice $d/$c.sch >& $W/ours/$c.xschem.log
    set fh [open $W/ours/$c.spice]; set sp [read $fh]; close $fh
    # bodies on the rails for the bench, the template's tap devices dropped
    set sp [join [lsearch -all -inline -not -regexp [split $sp \n] {\m(ntap1|ptap1)\M}] \n]
    regsub -line {^(\.subckt \S+.*) VNW VPW$} $sp {\1} sp
    set sp [regsub -all {\mVNW\M} $sp VDD]; set sp [regsub -all {\mVPW\M} $sp VSS]
    set fh [open $W/ours/$c.spice w]; puts $fh $sp; close $fh
    # the area figure is not sized here: the kit's width on our row (5.04 um)
    set k [kitof $c]
    regexp "MACRO $k\\s.*?SIZE\\s+(\\S+)\\s+BY" [exec cat $kit/lef/sg13g2_stdcell.lef] -> kw
    set fh [open $W/ours/$c.lef w]; puts $fh "MACRO $c\n  SIZE $kw BY 5.04 ;\nEND $c"; close $fh
    lappend ours $d:$W/ours/$c.spice
    # the kit's cell: same .char (same pin names), its netlist, its LEF
    if {![regexp -nocase "(\\.subckt $k .*?\\.ends)" $kitsp -> ksub]} { puts "no kit netlist for $k"; continue }
    file mkdir $W/kit/$k
    set drv [expr {$k eq "sg13g2_xor2_1" && $c eq "sapix_xor2_2" ? "drive 1\n" : ""}]
    set fh [open $W/kit/$k/$k.char w]; puts $fh "$ch\n${drv}lef $kit/lef/sg13g2_stdcell.lef"; close $fh
    set fh [open $W/kit/$k.spice w]; puts $fh $ksub; close $fh
    if {"$W/kit/$k:$W/kit/$k.spice" ni $kits} { lappend kits $W/kit/$k:$W/kit/$k.spice }
}
foreach who {ours kit} specs [list $ours $kits] {
    # the kit's cells once (WORK/kit.lib kept while it holds every cell asked for)
    if {$who eq "kit" && [file exists $W/kit.lib]} {
        set fh [open $W/kit.lib]; set kl [read $fh]; close $fh
        set have 1
        foreach s $specs { if {[string first "cell (\"[file tail [lindex [split $s :] 0]]\")" $kl] < 0 && [string first "cell ([file tail [lindex [split $s :] 0]])" $kl] < 0} { set have 0 } }
        if {$have} continue
    }
    if {[catch {exec env SAPIX_CHAR_DIR=$W/char_$who tclsh flow/char.tcl tt $W/$who.lib {*}$specs >& $W/char_$who.log} err]} {
        puts "char $who failed: [exec tail -3 $W/char_$who.log]"; exit 1
    }
}
set LO [lib::parse $W/ours.lib]
set LK [lib::parse $W/kit.lib]
set LL [lib::parse $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib]
proc cellg {g c} { lindex [lib::kids $g cell $c] 0 }
# {rel out rise fall erise efall} at index (2,2) for every timing group of a cell
proc arcs {g c} {
    set out {}
    set cg [cellg $g $c]
    if {$cg eq ""} { return {} }
    foreach p [lib::kids $cg pin] {
        foreach t [lib::kids $p timing] {
            set rel [string trim [lib::attr $t related_pin] \"]
            set when [string trim [lib::attr $t when] \"]
            set r [lindex [lib::values [lindex [lib::kids $t cell_rise] 0]] 2 2]
            set f [lindex [lib::values [lindex [lib::kids $t cell_fall] 0]] 2 2]
            lappend out [list $rel [lindex $p 1 0] $when $r $f]
        }
        set en {}
        foreach ip [lib::kids $p internal_power] {
            set rel [string trim [lib::attr $ip related_pin] \"]
            set er [lindex [lib::values [lindex [lib::kids $ip rise_power] 0]] 2 2]
            set ef [lindex [lib::values [lindex [lib::kids $ip fall_power] 0]] 2 2]
            if {$er ne "" && $ef ne ""} { dict lappend en $rel [expr {($er + $ef) / 2.0}] }
        }
        if {[llength $en]} { set E($c) $en }
    }
    return [list $out [expr {[info exists E($c)] ? $E($c) : {}}]]
}
proc mean {l} { expr {[llength $l] ? [tcl::mathop::+ {*}$l] / double([llength $l]) : ""} }
puts [format "%-15s %-15s %6s %6s %6s  %s" cell kit "delay" "energy" "d/lib" "worst arc (ours/kit ps)"]
foreach s $ours {
    set c [file tail [lindex [split $s :] 0]]
    set k [kitof $c]
    lassign [arcs $LO $c] ao eo
    lassign [arcs $LK $k] ak ek
    lassign [arcs $LL $k] al el
    set worst 0; set wl 0; set wtxt ""
    foreach a $ao {
        lassign $a rel pin when r f
        set m [lsearch -inline -all -index 0 $ak $rel]
        set ml [lsearch -inline -all -index 0 $al $rel]
        if {![llength $m]} continue
        # the kit's arcs of that pin (any condition): the worse edge against the worse edge
        set kr [tcl::mathfunc::max {*}[concat {*}[lmap x $m {lrange $x 3 4}]]]
        set x [expr {max($r, $f) / $kr}]
        if {$x > $worst} { set worst $x; set wtxt "$rel: [format %.0f/%.0f [expr {max($r,$f)*1000}] [expr {$kr*1000}]]" }
        if {[llength $ml]} {
            set klr [tcl::mathfunc::max {*}[concat {*}[lmap x $ml {lrange $x 3 4}]]]
            set wl [expr {max($wl, max($r, $f) / $klr)}]
        }
    }
    set eo_m [mean [concat {*}[dict values $eo]]]; set ek_m [mean [concat {*}[dict values $ek]]]
    set er [expr {$eo_m ne "" && $ek_m ne "" && $ek_m > 0 ? $eo_m / $ek_m : ""}]
    puts [format "%-15s %-15s %6.3f %6s %6.3f  %s" $c $k $worst [expr {$er eq "" ? "-" : [format %.3f $er]}] $wl $wtxt]
}
