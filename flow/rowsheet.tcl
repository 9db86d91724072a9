#!/usr/bin/env tclsh
# Row-cell datasheets and the row-vs-kit report, from our Liberty (tt, ss; flow/char.tcl on
# the extracted netlists) and the kit's Liberty for the cell of the same function.
#   tclsh flow/rowsheet.tcl CELL OUT.md [PICDIR]
# With PICDIR (build/datasheets/CELL, written by make, never committed) the sheet links the
# layout and schematic pictures there (flow/pictures.tcl) and draws its delay and energy
# against load plots there (tcl/png.tcl), ours beside the kit cell's.
#   tclsh flow/rowsheet.tcl --report OUT.md CELL ...
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/liberty.tcl
source $root/tcl/aims.tcl
source $root/tcl/png.tcl
set kitlib $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set L(tt) [lib::parse $root/lib/liberty/sapix_tt.lib]
set L(ss) [lib::parse $root/lib/liberty/sapix_ss.lib]
set K(tt) [lib::parse $kitlib/sg13g2_stdcell_typ_1p20V_25C.lib]
set K(ss) [lib::parse $kitlib/sg13g2_stdcell_slow_1p08V_125C.lib]
set L(ff) [lib::parse $root/lib/liberty/sapix_ff.lib]
set K(ff) [lib::parse $kitlib/sg13g2_stdcell_fast_1p32V_m40C.lib]
set corners {tt ss ff}
proc kitname {cell} {
    # the kit cell a designer would use instead: our flip-flop family against the kit's
    # D flip-flop with reset (plus the gates it would need, noted in the report)
    set alt {sapix_dfrq_1 sg13g2_dfrbp_1 sapix_tfrq_1 sg13g2_dfrbp_1 sapix_rcb_1 sg13g2_dfrbp_1
             sapix_scb_1 sg13g2_dfrbp_1 sapix_lfsr_1 sg13g2_dfrbp_1 sapix_csb_1 sg13g2_dfrbp_1
             sapix_hlatr_1 sg13g2_dlhrq_1}
    if {[dict exists $alt $cell]} { return [dict get $alt $cell] }
    set k [string map {sapix_ sg13g2_} $cell]
    if {$k eq "sg13g2_tap"} { return "" }
    return $k
}
# sequential constraints of a cell: list of {pin related type rise fall}, and the
# min_pulse_width attributes {pin high low}
proc constraints {libg cell} {
    set c [cellg $libg $cell]
    set out {}
    if {$c eq ""} { return $out }
    foreach p [lib::kids $c pin] {
        foreach t [lib::kids $p timing] {
            set tt [lib::attr $t timing_type]
            if {![regexp {^(setup|hold|recovery|removal)_} $tt]} continue
            set v {}
            foreach k {rise_constraint fall_constraint} {
                set tb [lindex [lib::kids $t $k] 0]
                if {$tb eq ""} { lappend v ""; continue }
                set vals [lib::values $tb]
                # a table: its middle point; scalar: the value
                while {[llength $vals] > 1} { set vals [lindex $vals [expr {[llength $vals]/2}]] }
                lappend v [lindex $vals 0]
            }
            lappend out [list [lindex $p 1 0] [lib::attr $t related_pin] $tt {*}$v]
        }
    }
    return $out
}
proc mpw {libg cell pin hl} {
    set c [cellg $libg $cell]
    if {$c eq ""} { return "" }
    foreach p [lib::kids $c pin $pin] { return [lib::attr $p min_pulse_width_$hl] }
    return ""
}
proc cellg {libg cell} { return [lindex [lib::kids $libg cell $cell] 0] }
proc f {v {d 1} {s 1.0}} { if {$v eq ""} { return "-" }; return [format %.${d}f [expr {$v*$s}]] }
# table value at (i, j) of OUT/REL/KIND in the first GROUP (timing or internal_power) of that arc
proc tab {group libg cell out rel kind i j} {
    set c [cellg $libg $cell]
    if {$c eq ""} { return "" }
    foreach p [lib::kids $c pin $out] {
        foreach t [lib::kids $p $group] {
            if {[lib::attr $t related_pin] ne $rel} continue
            foreach tb [lib::kids $t $kind] { return [lindex [lib::values $tb] $i $j] }
        }
    }
    return ""
}
# an aimed ratio ours / kit (tests/aims.tsv), measured when both figures exist
proc ratio {id corner ours kit} {
    if {$ours eq "" || $kit eq "" || ![string is double -strict $ours] || ![string is double -strict $kit] || $kit == 0} return
    aims::measure $id $corner [format %.3f [expr {double($ours) / $kit}]]
}
proc tv {args} { return [tab timing {*}$args] }
proc pw {args} { return [tab internal_power {*}$args] }
proc index {libg cell out rel} {
    set c [cellg $libg $cell]
    foreach p [lib::kids $c pin $out] {
        foreach t [lib::kids $p timing] {
            if {[lib::attr $t related_pin] ne $rel} continue
            # a clear/preset arc has one edge only
            foreach tb [concat [lib::kids $t cell_rise] [lib::kids $t cell_fall]] {
                set i1 [regexp -all -inline {[-0-9.eE+]+} [lib::attr $tb index_1]]
                set i2 [regexp -all -inline {[-0-9.eE+]+} [lib::attr $tb index_2]]
                return [list $i1 $i2]
            }
        }
    }
    return {}
}
proc pins {libg cell} {
    set out {}
    set c [cellg $libg $cell]
    foreach p [lib::kids $c pin] {
        lappend out [list [lindex $p 1 0] [lib::attr $p direction] [lib::attr $p capacitance] [lib::attr $p function]]
    }
    return $out
}
proc arcs {libg cell} {
    set out {}
    set c [cellg $libg $cell]
    foreach p [lib::kids $c pin] {
        if {[lib::attr $p direction] ne "output"} continue
        foreach t [lib::kids $p timing] { lappend out [list [lib::attr $t related_pin] [lindex $p 1 0]] }
    }
    return [lsort -unique $out]
}
proc attr {libg cell name} { set c [cellg $libg $cell]; if {$c eq ""} { return "" }; return [lib::attr $c $name] }
set pts {{1 1} {3 3}}

# the cell's truth table (combinational) or state table (ff/latch) from its Liberty: markdown lines
proc truth {libg cell} {
    set c [cellg $libg $cell]
    set ins {}; set outs {}
    foreach p [lib::kids $c pin] {
        set d [lib::attr $p direction]
        if {$d eq "input"} { lappend ins [lindex $p 1 0] }
        if {$d eq "output"} { lappend outs [list [lindex $p 1 0] [string trim [lib::attr $p function] \"]] }
    }
    if {![llength $outs]} { return {} }
    set seq ""
    foreach kind {ff latch} { foreach g [lib::kids $c $kind] { set seq [list $kind $g] } }
    set o {}
    if {$seq eq ""} {
        lappend o "| [join [concat $ins [lmap x $outs {lindex $x 0}]] { | }] |"
        lappend o "|[string repeat ---| [expr {[llength $ins] + [llength $outs]}]]"
        foreach st [lib::states $ins] {
            set r [lmap i $ins {dict get $st $i}]
            if {![llength $ins]} { set r {} }
            foreach x $outs { lappend r [lib::feval [lindex $x 1] $st] }
            lappend o "| [join $r { | }] |"
        }
        return $o
    }
    lassign $seq kind g
    lassign [lindex $g 1 0] iq iqn
    set a {}
    foreach k {next_state clocked_on clear preset enable data_in} { dict set a $k [string trim [lib::attr $g $k] \"] }
    # the state: pins of the control expressions first, then the data pins, then the state
    set cols {}
    foreach k {clear preset clocked_on enable next_state data_in} {
        foreach pn [lib::fpins [dict get $a $k]] { if {$pn ni $cols && $pn ne $iq && $pn ne $iqn} { lappend cols $pn } }
    }
    lappend o "State table of the register $iq ($kind; - = either, r = rising edge; a clear wins over a preset):"
    lappend o ""
    lappend o "| [join $cols { | }] | $iq | next $iq |"
    lappend o "|[string repeat ---| [expr {[llength $cols] + 2}]]"
    # a row: the pins given in the dict, the others -
    proc ::trow {cols st q nq} { return "| [join [lmap p $cols {expr {[dict exists $st $p] ? [dict get $st $p] : "-"}}] { | }] | $q | $nq |" }
    set inact {}
    foreach k {clear preset} {
        set e [dict get $a $k]
        if {$e eq ""} continue
        set ps [lib::fpins $e]
        foreach st [lib::states $ps] {
            if {[lib::feval $e $st]} {
                set ok 1
                if {$k eq "preset" && [dict get $a clear] ne ""} {
                    # shown with the clear inactive
                    foreach s2 [lib::states [lib::fpins [dict get $a clear]]] {
                        if {![lib::feval [dict get $a clear] $s2]} { set st [dict merge $s2 $st]; break }
                    }
                }
                lappend o [trow $cols $st - [expr {$k eq "clear" ? 0 : 1}]]
                break
            }
        }
        foreach st [lib::states $ps] { if {![lib::feval $e $st]} { set inact [dict merge $inact $st]; break } }
    }
    set ck [dict get $a [expr {$kind eq "ff" ? "clocked_on" : "enable"}]]
    set nx [dict get $a [expr {$kind eq "ff" ? "next_state" : "data_in"}]]
    if {$ck ne ""} {
        set cp [lib::fpins $ck]
        set dp {}
        foreach pn [lib::fpins $nx] { if {$pn ni $dp && $pn ni [dict keys $inact]} { lappend dp $pn } }
        foreach st [lib::states $dp] {
            set r $inact
            foreach pn $cp {
                # the clock (enable) level that makes the expression true
                foreach s1 [lib::states [list $pn]] { if {[lib::feval $ck $s1]} { dict set r $pn [expr {$kind eq "ff" ? ([dict get $s1 $pn] ? "r" : "f") : [dict get $s1 $pn]}] } }
            }
            set q [expr {[dict exists $st $iq] ? [dict get $st $iq] : "-"}]
            set st2 [dict remove $st $iq]
            lappend o [trow $cols [dict merge $r $st2] $q [lib::feval $nx $st]]
        }
    }
    # a latch holds while its enable is inactive
    if {$kind eq "latch" && $ck ne ""} {
        foreach s1 [lib::states [lib::fpins $ck]] { if {![lib::feval $ck $s1]} { set inact [dict merge $inact $s1]; break } }
    }
    lappend o [trow $cols $inact q "q (held)"]
    lappend o ""
    set fo {}
    foreach x $outs { lappend fo "[lindex $x 0] = [lindex $x 1]" }
    lappend o "Outputs: [join $fo {; }]."
    return $o
}
# delay and energy of one arc against load (PNG), ours (tt) beside the kit cell's (tt)
proc plots {cell kc pin rel dir} {
    global L K
    lassign [index $L(tt) $cell $pin $rel] i1 i2
    set ki {}; set k1 {}; set k2 {}
    if {$kc ne ""} { lassign [index $K(tt) $kc $pin $rel] k1 k2 }
    # the kit's middle slew point (its index 2), ours nearest to it
    set sref [expr {[llength $k1] > 2 ? [lindex $k1 2] : [lindex $i1 [expr {[llength $i1]/2}]]}]
    set si 0; set best 1e9
    foreach v $i1 { set d [expr {abs($v - $sref)}]; if {$d < $best} { set best $d; set si [lsearch -exact $i1 $v] } }
    set ks [expr {[llength $k1] > 2 ? 2 : ""}]
    set files {}
    foreach what {delay energy} {
        set series {}; set ymax 0; set xmax 0
        foreach kind [expr {$what eq "delay" ? {cell_rise cell_fall} : {rise_power fall_power}}] col {{0 0 200} {200 0 0}} kcol {{120 150 255} {255 140 120}} {
            foreach who {ours kit} {
                if {$who eq "kit" && ($kc eq "" || $ks eq "")} continue
                set lg [expr {$who eq "ours" ? $L(tt) : $K(tt)}]
                set cn [expr {$who eq "ours" ? $cell : $kc}]
                set ax [expr {$who eq "ours" ? $i2 : $k2}]
                set row [expr {$who eq "ours" ? $si : $ks}]
                set pts {}
                for {set j 0} {$j < [llength $ax]} {incr j} {
                    set v [tab [expr {$what eq "delay" ? "timing" : "internal_power"}] $lg $cn $pin $rel $kind $row $j]
                    if {$v eq ""} continue
                    set x [expr {[lindex $ax $j] * 1000}]; set y [expr {$v * 1000}]
                    lappend pts $x $y
                    set xmax [expr {max($xmax, $x)}]; set ymax [expr {max($ymax, $y)}]
                }
                if {[llength $pts]} {
                    set lab "[string toupper $who] TT [string map {cell_ "" _power ""} $kind]"
                    lappend series [list [expr {$who eq "ours" ? $col : $kcol}] $pts [expr {$who eq "ours" ? "marks" : "line"}] $lab]
                }
            }
        }
        if {![llength $series]} continue
        set f $dir/[string tolower "${rel}_${pin}_$what.png"]
        set t "[string map {_ " "} [string toupper $cell]] $rel TO $pin [string toupper $what]"
        png::plot $f $t "LOAD (FF)" [expr {$what eq "delay" ? "DELAY (PS)" : "ENERGY (FJ)"}] 0 [expr {$xmax * 1.05}] 0 [expr {$ymax * 1.1}] $series
        lappend files [file tail $f]
    }
    return [list $files [lindex $i1 $si] [expr {$ks eq "" ? "" : [lindex $k1 $ks]}]]
}

# Metal2 area (um2) of a cell in the library LEF: every RECT on LAYER Metal2 (pins and OBS)
proc metal2 {cell} {
    global root
    set fh [open $root/lib/lef/sapix_row.lef]; set lef [read $fh]; close $fh
    if {![regexp "MACRO $cell\n(.*?)\nEND $cell\n" $lef -> body]} { return 0 }
    set a 0.0; set on 0
    foreach line [split $body \n] {
        if {[regexp {LAYER\s+(\S+)} $line -> l]} { set on [expr {$l eq "Metal2"}]; continue }
        if {$on && [regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> x1 y1 x2 y2]} {
            set a [expr {$a + ($x2-$x1)*($y2-$y1)}]
        }
    }
    return $a
}
proc sheet {cell out {picdir ""}} {
    global L K pts root corners
    set kc [kitname $cell]
    if {$picdir ne ""} { file mkdir $picdir }
    set o [open $out w]
    set area [attr $L(tt) $cell area]
    set W [expr {$area / 5.04}]
    puts $o "# $cell"
    set fn {}
    foreach p [pins $L(tt) $cell] { if {[lindex $p 3] ne ""} { lappend fn "[lindex $p 0] = [lindex $p 3]" } }
    set st ""
    set cg [cellg $L(tt) $cell]
    foreach kind {ff latch} {
        foreach g [lib::kids $cg $kind] {
            set st " State [join [lindex $g 1 0] {, }] ($kind):"
            foreach a {next_state clocked_on clear preset enable data_in} {
                set v [lib::attr $g $a]
                if {$v ne ""} { append st " $a = [string trim $v \"]," }
            }
            set st [string trimright $st ,]
        }
    }
    # Metal2 inside the cell (pins and obstructions of the library LEF): the router cannot use it
    set m2 [metal2 $cell]
    set m2txt [expr {$m2 > 0 ? "Metal2 inside the cell (pin and obstruction shapes of \`lib/lef/sapix_row.lef\`, closed to a router): [f $m2 2] um2, [f [expr {100.0*$m2/$area}] 1] % of the cell." : "Wiring inside the cell on Metal1 and poly only (no Metal2)."}]
    puts $o "\nSAPIX row cell, 5.04 um template. Function: [expr {[llength $fn] ? [join $fn {; }] : {none (rails, rings and well only)}}].$st"
    puts $o "Area [f $area 2] um2 ([f $W 2] x 5.04 um, [expr {round($W/0.48)}] sites). Views in \`cells/row/$cell/\`
(schematic, xschem symbol, layout source, .char), \`lib/lef/sapix_row.lef\`, \`lib/liberty/sapix_{tt,ss,ff}.lib\`, \`lib/verilog/sapix.v\`.
$m2txt
All figures: our characteriser (flow/char.tcl) on the klayout-pex extracted netlist;
tt = mos_tt 1.20 V 25 C, ss = mos_ss 1.08 V 125 C, ff = mos_ff 1.32 V -40 C. Kit: $kc from the
kit's typ (1.20 V 25 C), slow (1.08 V 125 C) and fast (1.32 V -40 C) Liberty.\n"
    set tt [truth $L(tt) $cell]
    if {[llength $tt]} { puts $o "## Function\n[join $tt \n]\n" }
    if {$picdir ne ""} {
        set prel [string map [list $root/ ""] [file normalize $picdir]]
        puts $o "## Layout and schematic\nRendered by \`make\` into \`$prel/\` (build folder, not committed: run \`make\` to see them).\n"
        puts $o "!\[layout of $cell\](../../$prel/layout.png)\n\n!\[schematic of $cell\](../../$prel/schematic.svg)\n"
    }
    puts $o "## Pins\n| pin | direction | cap tt (fF) | cap ss (fF) | cap ff (fF) | kit cap tt (fF) |\n|---|---|---|---|---|---|"
    foreach p [pins $L(tt) $cell] {
        lassign $p pn dir cap
        set cs [lindex [lsearch -inline -index 0 [pins $L(ss) $cell] $pn] 2]
        set cf [lindex [lsearch -inline -index 0 [pins $L(ff) $cell] $pn] 2]
        set ck [expr {$kc ne "" ? [lindex [lsearch -inline -index 0 [pins $K(tt) $kc] $pn] 2] : ""}]
        puts $o "| $pn | $dir | [f $cap 2 1000] | [f $cs 2 1000] | [f $cf 2 1000] | [f $ck 2 1000] |"
    }
    foreach a [arcs $L(tt) $cell] {
        lassign $a rel pin
        lassign [index $L(tt) $cell $pin $rel] i1 i2
        # a sequential cell's 4x4 table holds every second point of the kit's 7-point axes
        set pts {{1 1} {3 3}}; set km {0 1 2 3 4 5 6}
        if {[llength $i1] == 4} { set pts {{1 1} {2 2}}; set km {0 2 4 6} }
        puts $o "\n## $rel -> $pin (ps; slew 20-80 %, delay 50 %)"
        puts $o "| input slew (ps) | load (fF) | corner | rise delay | fall delay | rise tran | fall tran | kit rise | kit fall |\n|---|---|---|---|---|---|---|---|---|"
        foreach pt $pts {
            lassign $pt i j
            foreach c $corners {
                set r {}
                foreach k {cell_rise cell_fall rise_transition fall_transition} { lappend r [f [tv $L($c) $cell $pin $rel $k $i $j] 1 1000] }
                set ki [lindex $km $i]; set kj [lindex $km $j]
                set kr [expr {$kc ne "" ? [f [tv $K($c) $kc $pin $rel cell_rise $ki $kj] 1 1000] : "-"}]
                set kf [expr {$kc ne "" ? [f [tv $K($c) $kc $pin $rel cell_fall $ki $kj] 1 1000] : "-"}]
                puts $o "| [f [lindex $i1 $i] 1 1000] | [f [lindex $i2 $j] 2 1000] | $c | [join $r { | }] | $kr | $kf |"
            }
        }
        lassign [lindex $pts 1] i j
        set ki [lindex $km $i]
        puts $o "\nInternal energy at the second point (fJ per transition; rise / fall): [join [lmap c $corners {set x "$c [f [pw $L($c) $cell $pin $rel rise_power $i $j] 2 1000] / [f [pw $L($c) $cell $pin $rel fall_power $i $j] 2 1000]"}] {, }]; kit tt [f [pw $K(tt) $kc $pin $rel rise_power $ki $ki] 2 1000] / [f [pw $K(tt) $kc $pin $rel fall_power $ki $ki] 2 1000]."
        if {$picdir ne ""} {
            lassign [plots $cell $kc $pin $rel $picdir] files s1 s2
            if {[llength $files]} {
                puts $o "\nAgainst load, tt, rendered by make into the build folder: ours at input slew [f $s1 1 1000] ps (lines with marks), [expr {$s2 eq "" ? "no such arc in the kit cell" : "the kit cell at [f $s2 1 1000] ps (plain lines)"}]:\n"
                foreach fl $files { puts $o "!\[[file rootname $fl]\](../../[string map [list $root/ ""] [file normalize $picdir]]/$fl)" }
            }
        }
    }
    set cons [constraints $L(tt) $cell]
    if {[llength $cons]} {
        puts $o "\n## Timing checks (ps; a table's middle point, else the scalar at slew 174 ps on both pins)"
        puts $o "| pin | related | check | tt rise | tt fall | ss rise | ss fall | ff rise | ff fall | kit tt rise | kit tt fall |\n|---|---|---|---|---|---|---|---|---|---|---|"
        foreach cn $cons {
            lassign $cn pn rel tt vr vf
            set r {}
            foreach c {ss ff} {
                set x [lsearch -inline -index 2 [lsearch -all -inline -index 0 [constraints $L($c) $cell] $pn] $tt]
                lappend r [f [lindex $x 3] 1 1000] [f [lindex $x 4] 1 1000]
            }
            set kk [expr {$kc ne "" ? [lsearch -inline -index 2 [lsearch -all -inline -index 0 [constraints $K(tt) $kc] $pn] $tt] : ""}]
            puts $o "| $pn | $rel | $tt | [f $vr 1 1000] | [f $vf 1 1000] | [join $r { | }] | [f [lindex $kk 3] 1 1000] | [f [lindex $kk 4] 1 1000] |"
        }
        puts $o "\nMinimum pulse widths (ps, tt / ss / ff):"
        foreach p [pins $L(tt) $cell] {
            set pn [lindex $p 0]
            foreach hl {high low} {
                set v [mpw $L(tt) $cell $pn $hl]
                if {$v ne ""} { puts $o "- $pn $hl: [join [lmap c $corners {f [mpw $L($c) $cell $pn $hl] 1 1000}] { / }]" }
            }
        }
    }
    puts $o "\n## Leakage (pW, mean over input states)\n| corner | ours | kit |\n|---|---|---|"
    foreach c $corners {
        set kl [expr {$kc ne "" ? [attr $K($c) $kc cell_leakage_power] : ""}]
        puts $o "| $c | [f [attr $L($c) $cell cell_leakage_power] 1] | [f $kl 1] |"
    }
    # supply noise: the cell's row of docs/supply-noise.md (flow/noise.tcl), when written
    set nf $root/docs/supply-noise.md
    if {[file exists $nf]} {
        set fh [open $nf]; set nt [read $fh]; close $fh
        set hdr ""
        foreach line [split $nt \n] {
            if {$hdr eq "" && [string match "| cell |*" $line]} { set hdr $line }
            if {[string match "| $cell |*" $line]} {
                puts $o "\n## Supply noise (tt, extracted netlist; method in docs/supply-noise.md)\n$hdr"
                puts $o "|[string repeat {---|} [expr {[llength [split $hdr |]] - 2}]]\n$line"
            }
        }
    }
    set ka [expr {$kc ne "" ? [attr $K(tt) $kc area] : ""}]
    puts $o "\nKit area for the same function: [f $ka 2] um2 ($kc, 3.78 um template without guard rings)."
    close $o
}

if {[lindex $argv 0] eq "--report"} {
    set out [lindex $argv 1]
    set o [open $out w]
    puts $o "# Row library against the kit (generated by \`make\` from our Liberty and the kit's)

Our cells carry a ptap ring round the NMOS and an ntap ring round the PMOS on a 5.04 um
template (v2: the rings' edge segments on the cell boundary, shared with the neighbour); the
kit's sit on 3.78 um without rings, so ours are larger. Delays at the Liberty
index point (slew 174 ps, load 39 fF x drive), ps; leakage pW; energy fJ (rise/fall mean)
at that point.

| cell | kit cell | area um2 (ours / kit) | tt rise | tt fall | kit tt rise | kit tt fall | ss rise | ss fall | kit ss rise | kit ss fall | leak tt (ours/kit) | leak ss (ours/kit) | energy tt (ours/kit) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    # the counter cells against what a designer would build from kit cells
    set comp {
        sapix_dfrq_1 {sg13g2_dfrbp_1}
        sapix_tfrq_1 {sg13g2_dfrbp_1}
        sapix_rcb_1  {sg13g2_dfrbp_1}
        sapix_scb_1  {sg13g2_dfrbp_1 sg13g2_xor2_1 sg13g2_and2_1}
        sapix_lfsr_1 {sg13g2_dfrbp_1 sg13g2_xor2_1}
        sapix_csb_1  {sg13g2_dfrbp_1 sg13g2_xor2_1 sg13g2_and2_1 sg13g2_mux2_1}
        sapix_hlatr_1 {sg13g2_dlhrq_1}
    }
    foreach cell [lrange $argv 2 end] {
        set kc [kitname $cell]
        set a [lindex [arcs $L(tt) $cell] 0]
        lassign $a rel pin
        set pi 2
        if {$a ne "" && [llength [lindex [index $L(tt) $cell $pin $rel] 0]] == 4} { set pi 1 }
        set row [list $cell [expr {$kc eq "" ? "-" : $kc}] "[f [attr $L(tt) $cell area] 2] / [f [expr {$kc ne "" ? [attr $K(tt) $kc area] : ""}] 2]"]
        foreach c {tt ss} {
            foreach lg [list $L($c) $K($c)] nm [list $cell $kc] ix [list $pi 2] {
                foreach k {cell_rise cell_fall} {
                    lappend row [expr {$a eq "" || $nm eq "" ? "-" : [f [tv $lg $nm $pin $rel $k $ix $ix] 1 1000]}]
                }
            }
        }
        foreach c {tt ss} {
            lappend row "[f [attr $L($c) $cell cell_leakage_power] 1] / [f [expr {$kc ne "" ? [attr $K($c) $kc cell_leakage_power] : ""}] 1]"
        }
        if {$a ne ""} {
            set er [pw $L(tt) $cell $pin $rel rise_power $pi $pi]; set ef [pw $L(tt) $cell $pin $rel fall_power $pi $pi]
            if {$er eq ""} { set er $ef }; if {$ef eq ""} { set ef $er }
            set eo [expr {$er eq "" ? "" : ($er + $ef) / 2.0}]
            set ek [pw $K(tt) $kc $pin $rel rise_power 2 2]
            set ek2 [pw $K(tt) $kc $pin $rel fall_power 2 2]
            lappend row "[f $eo 2 1000] / [expr {$ek ne "" && $ek2 ne "" ? [f [expr {($ek+$ek2)/2.0}] 2 1000] : "-"}]"
        } else { lappend row "-" }
        puts $o "| [join $row { | }] |"
        # aims: area, delay at the index point (the worse of rise and fall), energy, leakage
        if {$kc ne "" && ![dict exists $comp $cell]} {
            ratio area_ratio/$cell tt [attr $L(tt) $cell area] [attr $K(tt) $kc area]
            if {$a ne ""} {
                set dr {}
                foreach k {cell_rise cell_fall} {
                    set ko [tv $K(tt) $kc $pin $rel $k 2 2]
                    if {$ko ne ""} { lappend dr [expr {[tv $L(tt) $cell $pin $rel $k $pi $pi] / $ko}] }
                }
                if {[llength $dr]} { ratio delay_ratio/$cell tt [tcl::mathfunc::max {*}$dr] 1.0 }
                if {$eo ne "" && $ek ne "" && $ek2 ne ""} { ratio energy_ratio/$cell tt $eo [expr {($ek + $ek2) / 2.0}] }
            }
            foreach c {tt ss} { ratio leak_ratio/$cell $c [attr $L($c) $cell cell_leakage_power] [attr $K($c) $kc cell_leakage_power] }
        }
    }
    set seqrows {}
    foreach {cell kits} $comp {
        if {[cellg $L(tt) $cell] eq ""} continue
        set ka 0.0; set kl 0.0
        foreach k $kits { set ka [expr {$ka + [attr $K(tt) $k area]}]; set kl [expr {$kl + [attr $K(tt) $k cell_leakage_power]}] }
        set rel [expr {$cell eq "sapix_hlatr_1" ? "HIT" : "CLK"}]
        set krel [expr {$cell eq "sapix_hlatr_1" ? "GATE" : "CLK"}]
        set row [list $cell [join $kits { + }] "[f [attr $L(tt) $cell area] 2] / [f $ka 2]"]
        lappend row "[f [tv $L(tt) $cell Q $rel cell_rise 1 1] 1 1000] / [f [tv $K(tt) [lindex $kits 0] Q $krel cell_rise 2 2] 1 1000]"
        lappend row "[f [tv $L(tt) $cell Q $rel cell_fall 1 1] 1 1000] / [f [tv $K(tt) [lindex $kits 0] Q $krel cell_fall 2 2] 1 1000]"
        set cs [constraints $L(tt) $cell]; set ck [constraints $K(tt) [lindex $kits 0]]
        set su [lsearch -inline -index 2 $cs setup_rising]; set ho [lsearch -inline -index 2 $cs hold_rising]
        set ksu [lsearch -inline -index 2 [lsearch -all -inline -index 0 $ck D] setup_rising]
        set kho [lsearch -inline -index 2 [lsearch -all -inline -index 0 $ck D] hold_rising]
        lappend row "[f [lindex $su 3] 1 1000]/[f [lindex $su 4] 1 1000] ([lindex $su 0]) / [f [lindex $ksu 3] 1 1000]/[f [lindex $ksu 4] 1 1000]"
        lappend row "[f [lindex $ho 3] 1 1000]/[f [lindex $ho 4] 1 1000] / [f [lindex $kho 3] 1 1000]/[f [lindex $kho 4] 1 1000]"
        lappend row "[f [attr $L(tt) $cell cell_leakage_power] 1] / [f $kl 1]"
        # aims: area against the composition, clock-to-Q at the index point against the
        # kit's flip-flop (latch: HIT -> Q against GATE -> Q), leakage against the sum
        ratio area_ratio/$cell tt [attr $L(tt) $cell area] $ka
        set dr {}
        foreach k {cell_rise cell_fall} {
            set ko [tv $K(tt) [lindex $kits 0] Q $krel $k 2 2]; set oo [tv $L(tt) $cell Q $rel $k 1 1]
            if {$ko ne "" && $oo ne ""} { lappend dr [expr {$oo / $ko}] }
        }
        if {[llength $dr]} { ratio delay_ratio/$cell tt [tcl::mathfunc::max {*}$dr] 1.0 }
        ratio leak_ratio/$cell tt [attr $L(tt) $cell cell_leakage_power] $kl
        lappend seqrows "| [join $row { | }] |"
    }
    if {[llength $seqrows]} {
        puts $o "\n## Counter cells against kit compositions (tt)\n"
        puts $o "Ours against the kit cells a designer would combine for the same function (kit D flip-flop"
        puts $o "sg13g2_dfrbp_1 with its Q_N fed back for a toggle, plus the kit XOR/AND/MUX gates). Delays ps at"
        puts $o "slew 174 ps and 39 fF (ours: CLK or HIT -> Q; kit: the flip-flop's CLK -> Q, latch GATE -> Q);"
        puts $o "setup/hold ps rise/fall of our first data pin against the kit's D (the kit's are table middle"
        puts $o "points, ours scalar at slew 174 ps); leakage pW summed over the kit cells; areas um2."
        puts $o "\n| cell | kit composition | area (ours / kit) | CLK->Q rise (ours / kit) | CLK->Q fall | setup r/f (ours / kit) | hold r/f (ours / kit) | leakage (ours / kit) |\n|---|---|---|---|---|---|---|---|"
        foreach r $seqrows { puts $o $r }
    }
    # widths on template v2 against the v1 template (docs/row-widths-v1.tsv) and the area ratio
    # to the kit cell (the counter cells: to the kit composition above)
    set v1 [dict create]
    if {[file exists $root/docs/row-widths-v1.tsv]} {
        set fh [open $root/docs/row-widths-v1.tsv]
        foreach l [split [read $fh] \n] { if {[regexp {^(\S+)\t(\d+)$} $l -> c n]} { dict set v1 $c $n } }
        close $fh
    }
    puts $o "\n## Widths on template v2 (rings shared at the cell edges, body pins VNW/VPW)\n"
    puts $o "Sites of 0.48 um today and on the v1 template (docs/row-widths-v1.tsv); area ratio to the kit"
    puts $o "cell (counter cells and the latch: to the kit composition of the table above).\n"
    puts $o "| cell | sites today | sites before | area ratio to the kit |\n|---|---|---|---|"
    foreach cell [lrange $argv 2 end] {
        set a [attr $L(tt) $cell area]
        set n [expr {round($a / 5.04 / 0.48)}]
        set kc [kitname $cell]
        set ka ""
        if {[dict exists $comp $cell]} {
            set ka 0.0
            foreach k [dict get $comp $cell] { set ka [expr {$ka + [attr $K(tt) $k area]}] }
        } elseif {$kc ne ""} { set ka [attr $K(tt) $kc area] }
        if {$ka eq "" || $ka == 0} { set r "-" } else { set r [format %.2f [expr {$a / $ka}]] }
        puts $o "| $cell | $n | [expr {[dict exists $v1 $cell] ? [dict get $v1 $cell] : "-"}] | $r |"
    }
    puts $o "\nCharacteriser validation on the kit's own sg13g2_inv_1 netlist: see docs/char-validation.md."
    close $o
    puts "report $out"
} else {
    sheet {*}$argv
    puts "datasheet [lindex $argv 1]"
}
