# Build one cell's layout in Magic. Driven by the Makefile:
#   magic -dnull -noconsole -rcfile $MAGICRC flow/magic.tcl  (env: SX_SRC, SX_OUT, SX_DEVS)
# SX_SRC: the cell's layout Tcl; SX_OUT: output folder; SX_DEVS: optional PCell GDS to read.
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/layout.tcl
source $root/tcl/row.tcl
source $root/tcl/rowgates.tcl
source $root/tcl/rowseq.tcl
set out $env(SX_OUT)
file mkdir $out
cd $out
if {[info exists env(SX_DEVS)] && $env(SX_DEVS) ne ""} {
    gds readonly true
    gds read $env(SX_DEVS)
}
if {[catch {source $env(SX_SRC)} err]} {
    puts stderr "LAYOUT ERROR: $err"
    puts stderr $::errorInfo
    exit 1
}
sx::finish $out
# LEF abstract: pins and obstruction (-hide: the inside is one obstruction per layer)
load $sx::top
if {[info exists ::sx::lefsize]} { lef write $out/$sx::top.lef } else { lef write $out/$sx::top.lef -hide }
set fh [open $out/$sx::top.lef]; set lef [read $fh]; close $fh
# Magic writes NOWIREEXTENSIONATPIN, obsolete since LEF 5.6 (OpenROAD warns on it): dropped
regsub -line {^\s*NOWIREEXTENSIONATPIN[^\n]*\n} $lef "" lef
# row cells: the macro is the template boundary (0,0)-(W,5.04), not the drawn extent
if {[info exists ::sx::lefsize]} {
    lassign $::sx::lefsize W H
    regsub {ORIGIN\s+\S+\s+\S+ ;} $lef "ORIGIN 0.000 0.000 ;" lef
    regsub {SIZE\s+\S+\s+BY\s+\S+ ;} $lef [format "SIZE %.3f BY %.3f ;" $W $H] lef
    # obstructions below Metal1 mean nothing to a router
    regsub -all {\n\s*LAYER (GatPoly|Activ|Cont|NWell|pSD)[^\n]*;(\n\s*RECT[^\n]*;)*} $lef "" lef
    # body pins (tcl/row.tcl): Magic's LEF writer puts the VPW pads into VSS (the plain p+
    # under them is one diffusion with the ring); they go to a PIN VPW of their own, and VNW,
    # the NWell (named by its text, no Metal shape), is a PIN without a PORT
    set vpw {}
    foreach r $::row::vpwrects { lappend vpw [format "RECT %.3f %.3f %.3f %.3f ;" {*}$r] }
    set body ""
    if {[regexp {\n  PIN VSS\n.*?\n  END VSS\n} $lef pin]} {
        set new $pin
        foreach r $vpw { regsub "\n\\s*[string map {. \\.} $r]" $new "" new }
        if {$new ne $pin} {
            set lef [string map [list $pin $new] $lef]
            append body "  PIN VPW\n    DIRECTION INOUT ;\n    USE GROUND ;\n    PORT\n      LAYER Metal1 ;\n"
            foreach r $vpw { append body "        $r\n" }
            append body "    END\n  END VPW\n"
        }
    }
    append body "  PIN VNW\n    DIRECTION INOUT ;\n    USE POWER ;\n  END VNW\n"
    regsub {\n(  OBS\n|END )} $lef "\n$body\\1" lef
}
set fh [open $out/$sx::top.lef w]; puts -nonewline $fh $lef; close $fh
quit -noprompt
