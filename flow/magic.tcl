# Build one cell's layout in Magic. Driven by the Makefile:
#   magic -dnull -noconsole -rcfile $MAGICRC flow/magic.tcl  (env: SX_SRC, SX_OUT, SX_DEVS)
# SX_SRC: the cell's layout Tcl; SX_OUT: output folder; SX_DEVS: optional PCell GDS to read.
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/layout.tcl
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
lef write $out/$sx::top.lef -hide
quit -noprompt
