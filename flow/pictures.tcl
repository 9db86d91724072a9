#!/usr/bin/env tclsh
# The datasheet pictures of a cell, rendered into OUTDIR (build/, never committed):
#   layout.png     the GDS drawn by KLayout with the kit's layer colours (flow/pnr/render.py)
#   schematic.svg  the xschem schematic (kit xschemrc + the README's library line)
#   usage: tclsh flow/pictures.tcl CELLDIR GDS OUTDIR
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv celldir gds out
set celldir [file normalize $celldir]; set gds [file normalize $gds]
set name [file tail $celldir]
file mkdir $out
set out [file normalize $out]
set kit $env(PDK_ROOT)/ihp-sg13g2
set w 900; set h auto
if {[catch {exec klayout -zz -r $root/flow/pnr/render.py -rd gds=$gds -rd png=$out/layout.png \
        -rd lyp=$kit/libs.tech/klayout/tech/sg13g2.lyp -rd w=$w -rd h=$h 2>@1} err] || ![file exists $out/layout.png]} {
    puts stderr "pictures: layout render failed: $err"; exit 1
}
cd $out
file delete -force $out/schematic.svg
catch {exec xschem -x -q --svg --plotfile $out/schematic.svg --rcfile $kit/libs.tech/xschem/xschemrc \
        --tcl "append XSCHEM_LIBRARY_PATH :$root/cells; set dark_colorscheme 0" $celldir/$name.sch 2>@1} err
if {![file exists $out/schematic.svg] || [file size $out/schematic.svg] < 1000} {
    puts stderr "pictures: schematic export failed: $err"; exit 1
}
puts "pictures $name -> $out (layout.png, schematic.svg)"
