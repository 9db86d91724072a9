#!/usr/bin/env tclsh
# Structural Verilog (OpenROAD write_verilog, one flat module) -> CDL for the kit LVS.
# usage: tclsh v2cdl.tcl NETLIST.v OUT.cdl CELLCDL... [-drop master,master] [-power VDD] [-ground VSS]
#        [-wells FILE]
# Each instance becomes an X line with its pins in the order of the master's .subckt line
# (read from the cell CDL files, whose subcircuits are copied into the output).
# Supply pins of the masters (VDD/VSS) are tied to the top-level supply nets.
# -wells FILE (flow/pnr/wells.py): the row cells' body pins go to the wells of the placement,
# VNW to the net of the instance's NWell region, VPW to the substrate net, whatever the
# netlist ties them to (OpenROAD's global connection says VDD/VSS: true through the taps, but
# the kit LVS sees the well and the substrate as nets of their own, tied by tap devices); the
# tap devices of the block (the cells' rings merge where they abut) are written at the top
# and left out of the cells' subcircuits; physical-only instances (fillers) are added.
set drop {}; set pwr VDD; set gnd VSS; set files {}; set wells ""
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -drop   { set drop [split [lindex $argv [incr i]] ,] }
        -power  { set pwr [lindex $argv [incr i]] }
        -ground { set gnd [lindex $argv [incr i]] }
        -wells  { set wells [lindex $argv [incr i]] }
        default { lappend files $a }
    }
}
lassign $files vfile outfile
set cdls [lrange $files 2 end]

# --- master pin orders from the cell CDLs
set subckts ""
foreach f $cdls {
    set fh [open $f]; set txt [read $fh]; close $fh
    # join continuation lines
    regsub -all {\n\+} $txt { } txt
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> m pins]} {
            set order($m) [regexp -all -inline {\S+} $pins]
        }
    }
    # a subcircuit shared by several cells (the gate symbols of the sequential cells) is
    # copied once
    set keep {}; set skip 0
    foreach line [split $txt \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> m]} {
            set skip [info exists seen($m)]
            set seen($m) 1
        }
        if {!$skip} { lappend keep $line }
        if {[regexp -nocase {^\s*\.ends} $line]} { set skip 0 }
    }
    if {$wells ne ""} {
        # the ring taps belong to the block (see -wells)
        set keep [lsearch -all -inline -not -regexp $keep {^\s*[Rr]\S*\s+\S+\s+\S+\s+[np]tap1\M}]
    }
    append subckts "* from [file tail $f]\n[join $keep \n]\n"
}
set wdevs {}
if {$wells ne ""} {
    set fh [open $wells]
    foreach line [split [read $fh] \n] {
        if {[lindex $line 0] eq "inst"} {
            lassign $line - wi wm wn
            set wellof($wi) $wn
            set wmaster($wi) $wm
        } elseif {[lindex $line 0] eq "dev"} {
            lappend wdevs [lrange $line 1 end]
        } elseif {[lindex $line 0] eq "sub"} {
            set subnet [lindex $line 1]
        }
    }
    close $fh
    if {![info exists subnet]} { error "no substrate net (sub) in $wells" }
    if {$subnet eq "VSS"} { set subnet $gnd }
}

# --- read the Verilog, normalise escaped identifiers, drop comments
set fh [open $vfile]; set v [read $fh]; close $fh
regsub -all {//[^\n]*} $v {} v
regsub -all {/\*.*?\*/} $v {} v
# escaped identifier: \name<space>  ->  name (internal characters kept as they are)
set v [regsub -all {\\(\S+)\s} $v {\1 }]
if {![regexp {module\s+(\S+)\s*\(([^;]*)\)\s*;(.*)endmodule} $v -> top portlist body]} {
    error "no module in $vfile"
}
proc bits {range name} {
    if {$range eq ""} { return [list $name] }
    regexp {\[\s*(-?\d+)\s*:\s*(-?\d+)\s*\]} $range -> msb lsb
    set r {}
    set step [expr {$msb >= $lsb ? -1 : 1}]
    for {set i $msb} {1} {incr i $step} { lappend r "$name\[$i\]"; if {$i == $lsb} break }
    return $r
}
set ports {}
set stmts [split $body \;]
set insts {}
foreach s $stmts {
    set s [string trim [regsub -all {\s+} $s { }]]
    if {$s eq ""} continue
    if {[regexp {^(input|output|inout)\s*(\[[^\]]*\])?\s*(.*)$} $s -> dir rng names]} {
        foreach n [split $names ,] { set n [string trim $n]; foreach b [bits $rng $n] { lappend ports $b } }
    } elseif {[regexp {^(wire|reg|supply0|supply1)\s} $s]} {
        continue
    } elseif {[regexp {^assign\s+(\S+)\s*=\s*(\S+)$} $s -> lhs rhs]} {
        # OpenROAD writes "assign port = net" where a port shares a net of another name
        # (e.g. after repair_tie_fanout): one electrical node, named after the port
        set alias($rhs) $lhs
    } elseif {[regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $s -> m inst conns]} {
        lappend insts [list $m $inst $conns]
    } else {
        error "cannot parse: $s"
    }
}
set out ""
append out "* CDL of $top from [file tail $vfile] (flow/pnr/v2cdl.tcl)\n"
append out $subckts
foreach s [list $pwr $gnd] { if {[lsearch -exact $ports $s] < 0} { lappend ports $s } }
append out "\n.SUBCKT $top [join $ports { }]\n"
set n 0; set nd 0
foreach i $insts {
    lassign $i m inst conns
    if {[lsearch -exact $drop $m] >= 0} { incr nd; continue }
    if {![info exists order($m)]} { error "no subckt for master $m" }
    array unset c
    foreach {- p net} [regexp -all -inline {\.(\S+?)\s*\(\s*([^)]*?)\s*\)} $conns] { set c($p) $net }
    if {[info exists wellof($inst)]} {
        set c(VNW) $wellof($inst); set c(VPW) $subnet
        set done($inst) 1
    }
    set nets {}
    foreach p $order($m) {
        if {[info exists c($p)] && $c($p) ne ""} {
            set net $c($p)
            while {[info exists alias($net)]} { set net $alias($net) }
            lappend nets $net
        } elseif {$p eq "VDD"} { lappend nets $pwr
        } elseif {$p eq "VSS"} { lappend nets $gnd
        } else { error "$inst ($m): pin $p unconnected" }
    }
    regsub -all {[^A-Za-z0-9_]} $inst _ iname
    append out "X$iname [join $nets { }] $m\n"
    incr n
}
# physical-only row cells of the placement (fillers) and the block's tap devices
foreach inst [lsort [array names wellof]] {
    if {[info exists done($inst)]} continue
    set m $wmaster($inst)
    if {[lsearch -exact $drop $m] >= 0} continue
    if {![info exists order($m)]} { error "no subckt for master $m" }
    set nets {}
    foreach p $order($m) {
        switch -- $p {
            VDD { lappend nets $pwr } VSS { lappend nets $gnd }
            VNW { lappend nets $wellof($inst) } VPW { lappend nets $subnet }
            default { error "$inst ($m): physical-only instance with signal pin $p" }
        }
    }
    regsub -all {[^A-Za-z0-9_]} $inst _ iname
    append out "X$iname [join $nets { }] $m\n"
    incr n
}
foreach d $wdevs {
    set t [lindex $d 1]
    if {$t eq "VDD"} { set t $pwr } elseif {$t eq "VSS"} { set t $gnd }
    append out "[join [lreplace $d 1 1 $t] { }]\n"
}
append out ".ENDS\n"
set fh [open $outfile w]; puts -nonewline $fh $out; close $fh
puts "v2cdl: $top: [llength $ports] ports, $n instances written, $nd dropped ([join $drop ,])"
