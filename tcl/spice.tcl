# SAPIX ngspice helpers for tclsh: corner libraries, extracted-netlist flattening,
# running ngspice in batch and reading wrdata tables.
namespace eval sp {
    variable corners {
        tt {mos_tt hbt_typ res_typ}
        ss {mos_ss hbt_wcs res_wcs}
    }
}

# .lib lines for a corner (tt | ss): hv and lv MOS, HBT, resistors.
proc sp::libs {corner} {
    variable corners
    lassign [dict get $corners $corner] mos hbt res
    return ".lib cornerMOShv.lib $mos\n.lib cornerMOSlv.lib $mos\n.lib cornerHBT.lib $hbt\n.lib cornerRES.lib $res"
}

# Read an extracted (kpex) or xschem subcircuit and return it as top-level text
# with the ports mapped to the given node names and internal nets made legal
# ngspice names (so every node can be probed): returns dict {ports text nodes}.
proc sp::flatten {file subckt {prefix ""}} {
    set fh [open $file]; set txt [read $fh]; close $fh
    # join continuation lines
    regsub -all {\n\+} $txt { } txt
    set ports {}; set body {}; set in 0
    foreach line [split $txt \n] {
        set l [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\s+(.*)$" $l -> p]} {
            set ports $p; set in 1; continue
        }
        if {$in && [regexp -nocase {^\.ends} $l]} { set in 0; continue }
        if {$in && $l ne "" && ![string match "\\**" $l]} { lappend body $l }
    }
    if {$ports eq ""} { error "sp::flatten: no .subckt $subckt in $file" }
    set out {}
    foreach l $body {
        # instance/net names such as X$1 or \$4 -> X_1, n_4
        regsub -all {\\\$([0-9A-Za-z_]+)} $l {n_\1} l
        regsub -all {\$([0-9]+)} $l {_\1} l
        # merged net names (a short between labelled nets) such as B|S|VT
        regsub -all {\|} $l {_} l
        # the kit's well/substrate ties (ptap1, ntap1: subcircuits of its resistor library,
        # which the MOS-only benches do not load) as the resistors they model, the library's
        # R when the extraction gives none: the body nets stay tied to their rails
        if {[regexp -nocase {^(x\S*)\s+(\S+)\s+(\S+)\s+([np]tap1)\M(.*)$} $l -> nm a b -> par]} {
            set r 262.8
            regexp -nocase {\mR=([0-9.eE+-]+)} $par -> r
            set l "R[string range $nm 1 end] $a $b $r"
        }
        lappend out $l
    }
    return [dict create ports $ports text [join $out \n]]
}

# The kit's .spiceinit (OSDI models, search path) plus one thread per ngspice run: its
# OpenMP model evaluation thrashed when several runs shared two cores.
# Written to a temporary file and renamed into place: an ngspice run already starting in DIR
# reads the old file or the new one, never a truncated one (a bench that wrote .spiceinit again
# for its second parallel run once left the first without its library path: "Could not find
# library file cornerMOShv.lib").
proc sp::spiceinit {dir} {
    set kit $::env(PDK_ROOT)/ihp-sg13g2
    set fh [open $kit/libs.tech/ngspice/.spiceinit]; set t [read $fh]; close $fh
    set tmp $dir/.spiceinit.[pid].[clock microseconds]
    set fh [open $tmp w]
    puts $fh $t
    puts $fh "* SAPIX: runs go in parallel, each on one thread
set num_threads=1"
    close $fh
    file rename -force $tmp $dir/.spiceinit
}

# Run ngspice in batch in DIR on DECK (file name), with sp::spiceinit.
proc sp::run {dir deck} {
    sp::spiceinit $dir
    set ::env(PDK) ihp-sg13g2
    set cwd [pwd]
    cd $dir
    set rc [catch {exec ngspice -b $deck > [file rootname $deck].log 2>@1} err]
    cd $cwd
    set fh [open $dir/[file rootname $deck].log]; set log [read $fh]; close $fh
    if {[regexp -line {^Error.*|.*fatal.*|.*Could not find.*|.*simulation\(s\) aborted.*} $log m]} {
        error "ngspice $deck: $m"
    }
    return $log
}

# Read a wrdata file: returns a list of rows; each row is {x v1 v2 ...}
# (wrdata writes "x v1 x v2 ..." pairs; the repeated x columns are dropped).
proc sp::table {file} {
    set fh [open $file]; set rows {}
    while {[gets $fh line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || ![string is double -strict [lindex $line 0]]} continue
        set row [list [lindex $line 0]]
        for {set i 1} {$i < [llength $line]} {incr i 2} { lappend row [lindex $line $i] }
        lappend rows $row
    }
    close $fh
    return $rows
}

proc sp::col {rows i} { set c {}; foreach r $rows { lappend c [lindex $r $i] }; return $c }
proc sp::min {l} { return [tcl::mathfunc::min {*}$l] }
proc sp::max {l} { return [tcl::mathfunc::max {*}$l] }
proc sp::fmt {v {d 1} {scale 1.0}} { return [format %.${d}f [expr {$v * $scale}]] }

# Devices of a flattened netlist: list of {name model n1 n2 n3 n4}
proc sp::devices {text} {
    set devs {}
    foreach l [split $text \n] {
        if {![regexp -nocase {^x} $l]} continue
        set toks {}
        foreach t $l { if {[string first = $t] >= 0} break; lappend toks $t }
        set model [lindex $toks end]
        lappend devs [list [lindex $toks 0] $model {*}[lrange $toks 1 end-1]]
    }
    return $devs
}
