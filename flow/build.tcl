#!/usr/bin/env tclsh
# Build one cell from source into OUTDIR: kit-PCell devices (devs.spec), the Magic layout
# (<cell>.tcl -> GDS + LEF), the xschem netlists (<cell>.sch -> CDL for LVS, SPICE).
#   usage: tclsh flow/build.tcl CELLDIR OUTDIR
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv celldir out
set celldir [file normalize $celldir]
set name [file tail $celldir]
file mkdir $out
set out [file normalize $out]
set kit $env(PDK_ROOT)/ihp-sg13g2
set env(PDK) ihp-sg13g2
proc run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} err]} {
        puts stderr "build: [lindex $args 0] failed: see $log"
        exit 1
    }
}
# stale Magic files in the output folder would be read back: start clean
foreach f [glob -nocomplain $out/*.mag $out/*.gds $out/*.texts] { file delete $f }
set devs ""
if {[file exists $celldir/devs.spec]} {
    set env(KLAYOUT_PATH) $kit/libs.tech/klayout
    # the kit's PCell library writes preprocessed modules under the temp folder by fixed
    # names (ptap1_code_pre.py ..) and deletes them: builds running side by side need their own
    file mkdir $out/tmp
    set env(TMPDIR) $out/tmp
    run $out/pcells.log klayout -zz -r $root/flow/pcells.py -rd spec=$celldir/devs.spec -rd out=$out/devs.gds
    set devs $out/devs.gds
}
set env(SX_SRC) $celldir/$name.tcl
set env(SX_OUT) $out
set env(SX_DEVS) $devs
run $out/magic.log magic -dnull -noconsole -rcfile $kit/libs.tech/magic/ihp-sg13g2.magicrc $root/flow/magic.tcl
if {![file exists $out/$name.gds]} { puts stderr "build: no $name.gds (see $out/magic.log)"; exit 1 }
# texts on layers Magic cannot label (sx::text): the kit LVS's tap texts, the NWell net name
if {[file exists $out/$name.texts]} {
    run $out/gdstext.log klayout -zz -r $root/flow/gdstext.py -rd gds=$out/$name.gds -rd top=$name -rd texts=$out/$name.texts
}
# row cells: the cut layers go into the LEF as obstructions for the router
if {[info exists ::env(SX_DEVS)] && [string match */row/* $celldir]} {
    run $out/lefvias.log klayout -zz -r $root/flow/lefvias.py -rd gds=$out/$name.gds -rd top=$name -rd lef=$out/$name.lef
}
set xrc $kit/libs.tech/xschem/xschemrc
# the SAPIX symbols (cells/row/<cell>/<cell>.sym, cells/link/<block>/<block>.sym, the gates
# cells/row/gates) are row/... and link/... under cells: the one line the README gives users
set xpath "append XSCHEM_LIBRARY_PATH :$root/cells"
run $out/xschem_cdl.log xschem -n -s -q -x -r --rcfile $xrc --tcl "$xpath; set lvs_netlist 1; set top_is_subckt 1" \
    -o $out -N $name.cdl $celldir/$name.sch
run $out/xschem_spice.log xschem -n -s -q -x -r --rcfile $xrc --tcl "$xpath; set top_is_subckt 1" \
    -o $out -N $name.spice $celldir/$name.sch
foreach f [list $name.cdl $name.spice $name.lef] {
    if {![file exists $out/$f]} { puts stderr "build: no $f in $out"; exit 1 }
}
puts "built $name -> $out"
