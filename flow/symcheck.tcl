#!/usr/bin/env tclsh
# Netlist a schematic that places SAPIX symbols (tests/cases/symbols_tb.sch) with the kit's
# xschemrc plus the one line the README gives users (append XSCHEM_LIBRARY_PATH :<cells>),
# from an empty folder, and check the netlist: no symbol or schematic missing; every
# instance of a SAPIX symbol calls its cell's subcircuit with, in each position, the net
# <INSTANCE>_<PIN> that the schematic draws at that pin; every called cell's subcircuit is
# written from its schematic (devices or gate instances inside, the gates of the sequential
# cells found through the same line).
#   usage: tclsh flow/symcheck.tcl CELLSDIR SCHEMATIC OUTDIR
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
# the gates of a sequential cell's schematic resolved through the same line
foreach g {sapix_g_nand2 sapix_g_nand3} {
    if {[regexp {sapix_(dfrq|csb|hlatr|tfrq|rcb|scb|lfsr)_1} [dict keys $subs]] && (![dict exists $subs $g] || [lindex [dict get $subs $g] 1] == 0)} {
        lappend fails "gate $g not netlisted from cells/row/gates"
    }
}
if {[llength $fails]} { foreach f $fails { puts "FAIL $f" }; puts "symcheck: FAILED ([llength $fails])"; exit 1 }
puts "symcheck: PASS ($seen instances)"
