#!/usr/bin/env tclsh
# Netlist a schematic that places SAPIX symbols (tests/cases/symbols_tb.sch) with the kit's
# xschemrc plus the one line the README gives users (append XSCHEM_LIBRARY_PATH :<cells>),
# from an empty folder, and check the netlist: no symbol or schematic missing; every
# instance of a SAPIX symbol calls its cell's subcircuit with, in each position, the net
# <INSTANCE>_<PIN> that the schematic draws at that pin; every called cell's subcircuit is
# written from its schematic (devices inside).
#   usage: tclsh flow/symcheck.tcl CELLSDIR SCHEMATIC OUTDIR
#          tclsh flow/symcheck.tcl --draw CELLSDIR SCHEMATIC
# --draw redraws the test schematic from the committed symbols (a label <INSTANCE>_<PIN> on
# every pin) after a deliberate change of a cell's pins, e.g. body pins added: review the
# new schematic and commit it; the check then holds the symbols to it.
if {[lindex $argv 0] eq "--draw"} {
    lassign $argv - cells sch
    set insts {x1 row/sapix_inv_1 x2 row/sapix_mux2_1 x3 row/sapix_dfrq_1 x4 row/sapix_ha_1
               x5 row/sapix_csb_1 x6 link/lsup x7 link/vref}
    set o "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append o "T {SAPIX symbols test (tests/cases, read by flow/symcheck.tcl): every pin of every instance carries the net <INSTANCE>_<PIN>} -200 -400 0 0 0.3 0.3 {}\n"
    set k 0; set i 0
    foreach {inst ref} $insts {
        set X [expr {($i % 4) * 400}]; set Y [expr {($i / 4) * 400}]; incr i
        set cell [file tail $ref]
        set fh [open $cells/$ref/$cell.sym]; set st [read $fh]; close $fh
        append o "C {$ref/$cell.sym} $X $Y 0 0 {name=$inst}\n"
        foreach {- x1 y1 x2 y2 pn} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=\S+\}} $st] {
            set x [expr {int(($x1 + $x2) / 2.0)}]; set y [expr {int(($y1 + $y2) / 2.0)}]
            append o "C {lab_pin.sym} [expr {$X + $x}] [expr {$Y + $y}] 0 [expr {$x > 0}] {name=l$k sig_type=std_logic lab=${inst}_$pn}\n"
            incr k
        }
    }
    set fh [open $sch w]; puts -nonewline $fh $o; close $fh
    puts "drew $sch"; exit 0
}
lassign $argv cells sch out
set cells [file normalize $cells]; set sch [file normalize $sch]
file mkdir $out; set out [file normalize $out]
set kit $env(PDK_ROOT)/ihp-sg13g2
cd $out
file delete -force $out/symtb.spice
# xschem exits 1 on the test schematic's open nets (its pins go nowhere): the netlist is judged
catch {exec xschem -n -s -q -x -r --rcfile $kit/libs.tech/xschem/xschemrc \
        --tcl "append XSCHEM_LIBRARY_PATH :$cells" -o $out -N symtb.spice $sch 2>@1} log
set fh [open $out/xschem.log w]; puts $fh $log; close $fh
if {![file exists $out/symtb.spice]} { puts "symcheck: BROKEN: no netlist"; exit 2 }
set fh [open $out/symtb.spice]; set nl [read $fh]; close $fh
set fails {}
foreach l [split $log \n] { if {[regexp {Symbol not found|not found} $l]} { lappend fails "xschem: $l" } }
foreach l [split $nl \n] { if {[regexp {IS MISSING} $l]} { lappend fails "netlist: [string trim $l]" } }
# subcircuit definitions: name -> {ports body-lines}
set subs [dict create]
foreach {- name ports body} [regexp -all -inline -line {^\.subckt (\S+) ([^\n]*)\n((?:(?!\.ends)[^\n]*\n)*)\.ends} $nl] {
    dict set subs $name [list $ports [llength [regexp -all -inline -line {^[xXmMqQrRcC]\S*\s} $body]]]
}
# the SAPIX instances the schematic places
set fh [open $sch]; set st [read $fh]; close $fh
set want [regexp -all -inline -line {^C \{(?:row|link)/[^\}]+\.sym\} \S+ \S+ \S+ \S+ \{name=(\S+)\}} $st]
set insts {}
foreach {- n} $want { lappend insts $n }
set seen 0
foreach l [split $nl \n] {
    if {![regexp {^([xX]\S*)\s+(.*)\s+(\S+)\s*$} $l -> inst nets cell]} continue
    if {$inst ni $insts} continue
    incr seen
    if {![dict exists $subs $cell]} { lappend fails "$inst: no .subckt $cell in the netlist"; continue }
    lassign [dict get $subs $cell] ports ndev
    set nets [regexp -all -inline {\S+} $nets]
    if {[llength $nets] != [llength $ports]} { lappend fails "$inst ($cell): [llength $nets] nets for [llength $ports] ports"; continue }
    foreach p $ports n $nets {
        if {$n ne "${inst}_$p"} { lappend fails "$inst ($cell): port $p gets net $n (the schematic draws ${inst}_$p there)" }
    }
    if {$ndev == 0 && ![regexp {^sapix_(fill|tap)} $cell]} { lappend fails "$inst ($cell): empty subcircuit" }
    puts "ok   $inst $cell: [llength $ports] pins"
}
if {$seen != [llength $insts]} { lappend fails "[llength $insts] SAPIX instances placed, $seen called in the netlist" }
# (the sequential cells are drawn at transistor level since issue 12: no gate symbols to resolve)
if {[llength $fails]} { foreach f $fails { puts "FAIL $f" }; puts "symcheck: FAILED ([llength $fails])"; exit 1 }
puts "symcheck: PASS ($seen instances)"
