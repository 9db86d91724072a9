#!/usr/bin/env tclsh
# One case of the damage suite: damage a copy of a cell (or of its LEF or the committed
# Liberty) as tests/cases/CASE.damage says, run every check it names and require each to
# give a failing verdict (exit 1, not a broken run). Prints "damage CASE caught by: .."
# (and "missed by: .." when one is missed); exit 0 when every named check caught it. A case
# whose operation is `none` is neutral: the undamaged copy must pass every named check.
#   usage: tclsh tests/damage.tcl BUILD_DIR tests/cases/CASE.damage
# BUILD_DIR holds the run's rebuilt cells (tests/run.tcl) and lib/sapix_tt.lib.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
lassign $argv B case
# a damaged copy's figures are no measures of the library
unset -nocomplain env(SAPIX_MEASURES)
set B [file normalize $B]
source $root/tests/common.tcl
set cn [file rootname [file tail $case]]
set fh [open $case]; set txt [read $fh]; close $fh
if {[regexp -line {^measure(add|drop|set|allmet)\M} $txt]} {
    # damage a copy of this run's measures (tcl/aims.tcl; B/measures.txt): add a measure, drop
    # every measure of an id, or set one; then run flow/aims.tcl on it as make test and make
    # release do (check `aims`: every measure names an aim and every make-test aim is
    # measured; `release`: no release while the list holds a row)
    regexp -line {^expect\s+(.*)$} $txt -> expect
    set D $B/damage/$cn
    file mkdir $D
    set fh [open $B/measures.txt]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
    if {[regexp -line {^measureallmet\s*$} $txt]} {
        # start instead from one measure per aim that meets it exactly (* in an id -> x)
        source tcl/aims.tcl
        set lines [lmap a [aims::read tests/aims.tsv] {format "%s\tx\t%s" [string map {* x} [dict get $a id]] [dict get $a aim]}]
    }
    foreach op [split $txt \n] {
        if {[regexp {^measureadd\s+(\S+)\s+(\S+)\s+(\S+)} $op -> id co v]} { lappend lines "$id\t$co\t$v" }
        if {[regexp {^measuredrop\s+(\S+)} $op -> id]} { set lines [lsearch -all -inline -not -glob $lines "$id\t*"] }
        if {[regexp {^measureset\s+(\S+)\s+(\S+)\s+(\S+)} $op -> id co v]} {
            set lines [lsearch -all -inline -not -glob $lines "$id\t$co\t*"]; lappend lines "$id\t$co\t$v"
        }
    }
    set fh [open $D/measures.txt w]; puts $fh [join $lines \n]; close $fh
    set caught {} ; set missed {}
    foreach chk $expect {
        switch -- $chk {
            aims    { set r [sh tclsh flow/aims.tcl tests/aims.tsv $D/measures.txt $D/notmet.txt] }
            release { set r [sh tclsh flow/aims.tcl --release tests/aims.tsv $D/measures.txt $D/notmet.txt] }
            default { set r [list 0 "unknown check $chk" 2] }
        }
        set want [expr {[regexp -line {^neutral\s*$} $txt] ? 0 : 1}]
        if {[lindex $r 2] == $want} { lappend caught $chk } else { lappend missed "$chk ([lindex [split [lindex $r 1] \n] end])" }
    }
    if {[regexp -line {^neutral\s*$} $txt]} { puts "damage $cn (neutral) passes: $caught" } else { puts "damage $cn caught by: $caught" }
    if {[llength $missed]} { puts "missed by: $missed" }
    exit [expr {[llength $missed] == 0 && [llength $caught] > 0 ? 0 : 1}]
}
if {[regexp -line {^docdrop\s+(\S+)\s+(.+)$} $txt -> doc re]} {
    # a copy of a committed generated document with every line matching RE dropped; the
    # check that compares the document with its regenerated copy must fail (`blocks`:
    # flow/blocks.tcl --check, the synthesised table of docs/blocks.md)
    regexp -line {^expect\s+(.*)$} $txt -> expect
    set D $B/damage/$cn
    file mkdir $D
    set fh [open $doc]; set l [split [read $fh] \n]; close $fh
    set outl [lsearch -all -inline -not -regexp $l $re]
    if {[llength $outl] == [llength $l]} { puts "damage $cn: no line of $doc matches $re"; exit 2 }
    set fh [open $D/[file tail $doc] w]; puts -nonewline $fh [join $outl \n]; close $fh
    set caught {} ; set missed {}
    foreach chk $expect {
        switch -- $chk {
            blocks  { set r [sh env SAPIX_JOBS=1 tclsh flow/blocks.tcl --check $D/[file tail $doc] $D/regen.md $D/blocks] }
            default { set r [list 0 "unknown check $chk" 2] }
        }
        if {[lindex $r 2] == 1} { lappend caught $chk } else { lappend missed "$chk ([lindex [split [lindex $r 1] \n] end])" }
    }
    puts "damage $cn caught by: $caught"
    if {[llength $missed]} { puts "missed by: $missed" }
    exit [expr {[llength $missed] == 0 && [llength $caught] > 0 ? 0 : 1}]
}
regexp -line {^block\s+(\S+)} $txt -> c
regexp -line {^expect\s+(.*)$} $txt -> expect
set D $B/damage/$cn
file mkdir $D
set n [nm $c]
set gds $D/$n.gds
set lef $D/$n.lef
set dlib ""
# the Verilog models the checks read (a damaged copy for vdrop/vsub)
set dv lib/verilog/sapix.v
if {[regexp -line {^vdrop\s+(.+)$} $txt -> re] || [regexp -line {^vsub\s+(.+?)\s+=>\s+(.+)$} $txt -> vfrom vto]} {
    # damage a copy of the committed Verilog: drop every line matching RE (vdrop) or
    # replace the text FROM by TO (vsub FROM => TO)
    set dv $D/sapix.v
    set fh [open lib/verilog/sapix.v]; set l [read $fh]; close $fh
    if {[info exists re]} {
        set outl [lsearch -all -inline -not -regexp [split $l \n] $re]
        set n0 [expr {[llength [split $l \n]] - [llength $outl]}]
        set l [join $outl \n]
    } else {
        set n0 [expr {[string first $vfrom $l] >= 0}]
        set l [string map [list $vfrom $vto] $l]
    }
    if {$n0 == 0} { puts "damage $cn: the Verilog damage changed nothing"; exit 2 }
    set fh [open $dv w]; puts -nonewline $fh $l; close $fh
    file copy -force [dir $c]/$n.gds $gds
    file copy -force [dir $c]/$n.lef $lef
} elseif {[regexp -line {^symswap\s+(\S+)\s+(\S+)} $txt -> sp1 sp2]} {
    # a copy of the symbols and schematics (cells/) with two pins of the cell's symbol
    # swapped (each pin's name where the other's was)
    foreach f [glob cells/*/*/*.sym cells/*/*/*.sch] {
        file mkdir $D/[file dirname $f]
        file copy -force $f $D/$f
    }
    set sym $D/cells/$c/$n.sym
    set fh [open $sym]; set t [read $fh]; close $fh
    set t2 [string map [list "name=$sp1 " "name=$sp2 " "name=$sp2 " "name=$sp1 " "{$sp1}" "{$sp2}" "{$sp2}" "{$sp1}"] $t]
    if {$t2 eq $t} { puts "damage $cn: no pins $sp1/$sp2 in $n.sym"; exit 2 }
    set fh [open $sym w]; puts -nonewline $fh $t2; close $fh
    file copy -force [dir $c]/$n.gds $gds
    file copy -force [dir $c]/$n.lef $lef
} elseif {[regexp -line {^libscale\s+(\S+)\s+(\S+)} $txt -> kind fac]} {
    # damage a copy of the committed typical Liberty: scale one cell's KIND tables
    set dlib $D/sapix_tt.lib
    set fh [open lib/liberty/sapix_tt.lib]; set l [read $fh]; close $fh
    set incell 0; set inkind 0; set outl {}
    foreach line [split $l \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> lcn]} { set incell [expr {$lcn eq $n}] }
        if {$incell && [regexp "^\\s*$kind\\s*\\(" $line]} { set inkind 1 }
        if {$incell && $inkind && [regexp {^(\s*)(values\s*\(\s*)?"([^"]*)"(.*)$} $line -> ind vh vals tl]} {
            set nv {}
            foreach v [split $vals ,] { lappend nv [format %.6g [expr {[string trim $v] * $fac}]] }
            set line "$ind$vh\"[join $nv {, }]\"$tl"
        }
        if {$inkind && [regexp {^\s*\}} $line]} { set inkind 0 }
        lappend outl $line
    }
    set fh [open $dlib w]; puts -nonewline $fh [join $outl \n]; close $fh
    file copy -force [dir $c]/$n.gds $gds
    file copy -force [dir $c]/$n.lef $lef
} elseif {[regexp -line {^libdrop\s+(.+)$} $txt -> re] || [regexp -line {^libcapscale\s+(\S+)\s+(\S+)} $txt -> cpin cfac]} {
    # damage a copy of the committed typical Liberty inside the block's cell: drop every
    # line matching RE (libdrop RE), or scale the capacitance of one input pin (libcapscale
    # PIN FACTOR: its capacitance, rise_ and fall_capacitance)
    set dlib $D/sapix_tt.lib
    set fh [open lib/liberty/sapix_tt.lib]; set l [read $fh]; close $fh
    set incell 0; set inpin 0; set outl {}; set nch 0
    foreach line [split $l \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> lcn]} { set incell [expr {$lcn eq $n}] }
        if {$incell && [info exists re] && [regexp $re $line]} { incr nch; continue }
        if {$incell && [info exists cpin]} {
            if {[regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $line -> pn]} { set inpin [expr {$pn eq $cpin}] }
            if {$inpin && [regexp {^(\s*(?:rise_|fall_)?capacitance\s*:\s*)([-0-9.eE+]+)(\s*;.*)$} $line -> h v t]} {
                set line "$h[format %.6g [expr {$v * $cfac}]]$t"; incr nch
            }
        }
        lappend outl $line
    }
    if {$nch == 0} { puts "damage $cn: the Liberty damage changed nothing"; exit 2 }
    set fh [open $dlib w]; puts -nonewline $fh [join $outl \n]; close $fh
    file copy -force [dir $c]/$n.gds $gds
    file copy -force [dir $c]/$n.lef $lef
} elseif {[regexp -line {^libtruncate\s+(\S+)} $txt -> frac]} {
    # a truncated copy of the committed typical Liberty (a broken file)
    set dlib $D/sapix_tt.lib
    set fh [open lib/liberty/sapix_tt.lib]; set l [split [read $fh] \n]; close $fh
    set fh [open $dlib w]; puts $fh [join [lrange $l 0 [expr {int([llength $l]*$frac)}]] \n]; close $fh
    file copy -force [dir $c]/$n.gds $gds
    file copy -force [dir $c]/$n.lef $lef
} elseif {[regexp -line {^lefmove\s+(\S+)\s+(\S+)\s+(\S+)} $txt -> pin dx dy]} {
    # damage the LEF: shift every RECT of one pin
    set fh [open [dir $c]/$n.lef]; set l [read $fh]; close $fh
    set in 0; set outl {}
    foreach line [split $l \n] {
        if {[regexp "^\\s*PIN $pin\\s*$" $line]} { set in 1 }
        if {[regexp "^\\s*END $pin\\s*$" $line]} { set in 0 }
        if {$in && [regexp {^(\s*RECT)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> h x1 y1 x2 y2 tl]} {
            set line [format "%s %.3f %.3f %.3f %.3f%s" $h [expr {$x1+$dx}] [expr {$y1+$dy}] [expr {$x2+$dx}] [expr {$y2+$dy}] $tl]
        }
        lappend outl $line
    }
    set fh [open $lef w]; puts -nonewline $fh [join $outl \n]; close $fh
    file copy -force [dir $c]/$n.gds $gds
} elseif {[regexp -line {^lefsize\s+(\S+)} $txt -> dw]} {
    # damage the LEF: the macro's SIZE DW wider (negative: narrower)
    set fh [open [dir $c]/$n.lef]; set l [read $fh]; close $fh
    if {![regexp {SIZE\s+(\S+)\s+BY} $l m w]} { puts "damage $cn: no SIZE in the LEF"; exit 2 }
    regsub {SIZE\s+\S+\s+BY} $l [format "SIZE %.3f BY" [expr {$w + $dw}]] l
    set fh [open $lef w]; puts -nonewline $fh $l; close $fh
    file copy -force [dir $c]/$n.gds $gds
} else {
    file copy -force [dir $c]/$n.lef $lef
    lassign [sh klayout -zz -r flow/damage.py -rd gds=[dir $c]/$n.gds -rd top=$n -rd ops=$case -rd out=$gds] ok out
    if {!$ok} { puts "damage $cn: damage tool failed: $out"; exit 2 }
}
set neutral [regexp -line {^none\s*$} $txt]
set caught {} ; set missed {}
foreach chk $expect {
    switch -- $chk {
        drc    { set r [sh tclsh flow/drc.tcl $gds $n $D/drc] }
        drcall {
            # the one-run DRC of every cell (flow/drcall.tcl) with the damaged copy in its
            # cell's place: it must fail and name this cell
            set all {}
            foreach d [lsort [glob -nocomplain -type d cells/*/*]] {
                if {![file exists $d/[file tail $d].tcl]} continue
                set cc [string range $d 6 end]
                lappend all [expr {$cc eq $c ? $gds : "[dir $cc]/[nm $cc].gds"}]
            }
            set r [sh tclsh flow/drcall.tcl $D/drcall {*}$all]
            if {[lindex $r 2] == 1 && ![regexp -line "^DRC $n: \[0-9\]+ violations" [lindex $r 1]]} {
                set r [list 0 "drcall failed but not on $n" 0]
            }
        }
        abut   {
            # the abutment check on the damaged cell beside itself (both mirror orientations)
            set r [sh klayout -zz -r flow/abut.py -rd cells=$gds -rd out=$D/abut.gds]
            if {[lindex $r 0]} { set r [sh tclsh flow/drc.tcl $D/abut.gds sapix_abut $D/abut_drc] } else { set r [list 0 "abut.py: [lindex $r 1]" 2] }
        }
        lvs    { set r [sh tclsh flow/lvs.tcl $gds [dir $c]/$n.cdl $n $D/lvs] }
        pex    { set r [sh tclsh flow/pex.tcl $gds $n $D/pex $D/${n}_pex.spice {*}[ports $c]] }
        dc     { set r [sh tclsh flow/pex.tcl $gds $n $D/pexdc $D/${n}_dc.spice]
                 if {[lindex $r 0]} { set r [sh tclsh cells/$c/bench.tcl $D/${n}_dc.spice $D/bench] } else { set r [list 0 "pex: [lindex $r 1]" 2] } }
        budget { set r [sh tclsh flow/pex.tcl $gds $n $D/pexb $D/${n}_b.spice]
                 if {[lindex $r 0]} { set r [sh tclsh flow/budget.tcl check $D/budget $D/${n}_b.spice:$n] } else { set r [list 0 "pex: [lindex $r 1]" 2] } }
        lefpins { set r [sh klayout -zz -r flow/lefcheck.py -rd lef=$lef -rd gds=$gds -rd top=$n] }
        lefcmp  { if {[string match row/* $c]} { set r [lefmacro_cmp $lef lib/lef/sapix_row.lef $n] } else { set r [sh cmp -s $lef lib/lef/$n.lef] } }
        ring    { set r [sh klayout -zz -r flow/ringcheck.py -rd gds=$gds -rd top=$n] }
        template { set r [sh klayout -zz -r flow/templatecheck.py -rd gds=$gds -rd top=$n] }
        xor     { set r [sh klayout -zz -r flow/xorkit.py -rd cells=$gds] }
        logic   { set r [sh tclsh flow/pex.tcl $gds $n $D/pexl $D/${n}_l.spice]
                  if {[lindex $r 0]} { set r [sh tclsh flow/logic.tcl cells/$c $D/${n}_l.spice $dv $D/logic] } else { set r [list 0 "pex: [lindex $r 1]" 2] } }
        arc     { set r [sh tclsh flow/arccheck.tcl $dlib tt cells/$c:[dir $c]/${n}_pex.spice] }
        libcmp  { set r [sh cmp -s $dlib $B/lib/sapix_tt.lib] }
        sta     { lassign [sh sh -c "echo 'read_liberty $dlib' | sta -no_init -exit 2>&1"] ok out
                  set r [list [expr {$ok && ![regexp -nocase {warning|error} $out]}] $out [expr {($ok && ![regexp -nocase {warning|error} $out]) ? 0 : 1}]] }
        libcheck { set r [sh tclsh flow/libcheck.tcl $D/libcheck $dlib] }
        pincheck { set r [sh env SAPIX_CHAR_DIR=$D/char tclsh flow/pincheck.tcl $dlib tt cells/$c:[dir $c]/${n}_pex.spice] }
        symnet  { set r [sh tclsh flow/symcheck.tcl [expr {[file isdir $D/cells] ? "$D/cells" : "cells"}] tests/cases/symbols_tb.sch $D/symcheck] }
        symcmp  { set r [sh tclsh flow/symbol.tcl cells/$c $D/${n}_regen.sym]
                  if {[lindex $r 0]} { set r [sh cmp -s [expr {[file isdir $D/cells] ? "$D/cells" : "cells"}]/$c/$n.sym $D/${n}_regen.sym] } else { set r [list 0 "symbol.tcl: [lindex $r 1]" 2] } }
        vtiming { set r [sh tclsh flow/vtiming.tcl $dv lib/liberty/sapix_tt.lib $D/vtiming] }
        vcmp    { set r [sh tclsh flow/verilog.tcl $D/sapix_regen.v lib/liberty/sapix_tt.lib]
                  if {[lindex $r 0]} { set r [sh cmp -s $dv $D/sapix_regen.v] } else { set r [list 0 "verilog.tcl: [lindex $r 1]" 2] } }
        default { set r [list 0 "unknown check $chk" 2] }
    }
    # caught = the check ran and gave a failing verdict (exit 1), not a broken run; in a
    # neutral case (operation `none`: the damage tool's copy with no damage) each check
    # must pass instead, so a fault case cannot be caught by what the copying alone changes
    set want [expr {$neutral ? 0 : 1}]
    if {[lindex $r 2] == $want} { lappend caught $chk } else { lappend missed "$chk ([lindex [split [lindex $r 1] \n] end])" }
}
if {$neutral} {
    puts "damage $cn (neutral copy) passes: $caught"
} else {
    puts "damage $cn caught by: $caught"
}
if {[llength $missed]} { puts "missed by: $missed" }
exit [expr {[llength $missed] == 0 && [llength $caught] > 0 ? 0 : 1}]
