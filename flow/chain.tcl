#!/usr/bin/env tclsh
# The link's input chain at speed (issue 13): the level shifter lsup and the driver UOD1, both
# from their extracted netlists, driven from the 1.2 V core: A = a PRBS7 stream at core levels
# (ideal source, 25 ps edges, VDD 1.2 V), lsup's Y into UOD1's IP, OUT 25 ohm to VT 2.5 V +
# 0.3 pF, VDDA 2.5 V, 25 C. At each corner (tt, ss):
#   errors  two PRBS7 periods (254 bits) at RATE_tt = 5 Gb/s and RATE_ss = 2.5 Gb/s (the issue's
#           figures), the first 8 bits skipped: OUT sampled once a bit at the phase and the
#           whole-bit latency that give the widest margin, threshold = the mean of OUT; a bit
#           is an error when OUT is not the inverse of A (uod1.v: OUT = not IP; lsup.v: Y = A).
#           The lowest margin and the latency are reported.
#   (the decks run with chgtol 1e-15 and reltol 1e-4: with the defaults ngspice stopped with
#   "timestep too small" at an edge in Q3)
#   fmax    a square wave on A at FREQS: OUT peak-to-peak over the last period against the
#           settled swing at the lowest frequency; Fmax = 70 % of it (as drv::run does for
#           UOD1 with an ideal input).
# Writes OUTDIR/results.txt (chain CORNER RATE_GBPS ERRORS BITS MARGIN_V LATENCY_BITS;
# amp CORNER F_GHZ PP; fmax CORNER GHZ) and records the aims chain_errors and chain_fmax_ghz
# (tests/aims.tsv). A figure below its aim is a row of the list, not a failure: exit 0 when
# the runs finished, exit 2 when a run broke.
#   usage: tclsh flow/chain.tcl LSUP_PEX UOD1_PEX OUTDIR
if {[catch {
set root [file dirname [file dirname [file normalize [info script]]]]
source $root/tcl/spice.tcl
source $root/tcl/drvbench.tcl
source $root/tcl/aims.tcl
lassign $argv lsnet uodnet out
file mkdir $out
set out [file normalize $out]
set VDDC 1.2 ; set VDDA 2.5 ; set VT 2.5 ; set RT 25.0 ; set CP 0.3e-12 ; set TEDGE 25e-12
set RATE {tt 5e9 ss 2.5e9}
set FREQS {0.25e9 1e9 2e9 3e9 4e9 5e9}

# the two blocks as subcircuits (fingers merged, as in their benches)
set body {}
foreach {net sub} [list $lsnet lsup $uodnet uod1] {
    set nl [sp::flatten $net $sub]
    lappend body ".SUBCKT $sub [dict get $nl ports]\n[drv::merge [dict get $nl text]]\n.ENDS $sub"
    set P($sub) [dict get $nl ports]
}
proc conn {sub} {
    set c {}
    foreach p $::P($sub) {
        if {$sub eq "lsup"} {
            lappend c [dict get {A A Y IP VDD VDDC VDDA VDDA VSS VSS} $p]
        } else {
            # UOD1's internal probe labels are ports of the extracted netlist: leave them open
            lappend c [expr {[dict exists {IP 1 OUT 1 VDD 1 VT 1 VSS 1} $p] ? [dict get {IP IP OUT OUT VDD VDDA VT VT VSS VSS} $p] : "u_$p"}]
        }
    }
    return [join $c { }]
}
proc header {f corner} {
    puts $f "* SAPIX link input chain: lsup -> uod1 ($corner)\n[sp::libs $corner]\n.option chgtol=1e-15 reltol=1e-4"
    puts $f [join $::body \n]
    puts $f "XLS [conn lsup] lsup\nXUD [conn uod1] uod1"
    puts $f "VDDC VDDC 0 $::VDDC\nVDDA VDDA 0 $::VDDA\nVSS VSS 0 0\nVT VT 0 $::VT\nRL VT OUT $::RT\nCL OUT VSS $::CP"
}
set bits [concat [drv::prbs7] [drv::prbs7]]
set decks {}
foreach corner {tt ss} {
    set ui [expr {1.0 / [dict get $RATE $corner]}]
    set stop [expr {0.2e-9 + [llength $bits] * $ui + 1e-9}]
    set f [open $out/prbs_$corner.sp w]
    header $f $corner
    puts $f "VA A 0 [drv::pwl $bits $ui $TEDGE $VDDC 0]"
    puts $f ".control\nset noaskquit\nset temp=25\ntran 2p [format %.4g $stop] 0 2p\nlinearize v(OUT)\nwrdata prbs_$corner.dat v(OUT)\nquit\n.endc\n.end"
    close $f
    set f [open $out/fmax_$corner.sp w]
    header $f $corner
    puts $f "VA A 0 PULSE(0 $VDDC 0 $TEDGE $TEDGE 1n 2n)"
    puts $f ".control\nset noaskquit\nset temp=25"
    foreach fr $FREQS {
        set per [expr {1.0 / $fr}] ; set e [expr {min($TEDGE, $per / 4)}] ; set pw [expr {$per / 2 - $e}]
        set n [expr {$fr < 1e9 ? 3 : 6}] ; set stop [expr {$n * $per}]
        puts $f "alter @VA\[pulse\] = \[ 0 $VDDC 0 $e $e $pw $per \]"
        puts $f "tran 2p [format %.4g $stop] 0 2p"
        puts $f "meas tran vmax max v(OUT) from=[format %.4g [expr {($n-1)*$per}]] to=[format %.4g $stop]"
        puts $f "meas tran vmin min v(OUT) from=[format %.4g [expr {($n-1)*$per}]] to=[format %.4g $stop]"
        puts $f "meas tran vs1 find v(OUT) at=[format %.5g [expr {($n-0.5)*$per - $e}]]"
        puts $f "meas tran vs2 find v(OUT) at=[format %.5g [expr {$n*$per - $e}]]"
        puts $f "echo TR $fr \$&vmax \$&vmin \$&vs1 \$&vs2\ndestroy all"
    }
    puts $f "quit\n.endc\n.end"
    close $f
    lappend decks prbs_$corner.sp fmax_$corner.sp
}
drv::runpar $out $decks

set fh [open $out/results.txt w]
foreach corner {tt ss} {
    set rate [dict get $RATE $corner] ; set ui [expr {1.0 / $rate}]
    set rows [sp::table $out/prbs_$corner.dat]
    set dt [expr {[lindex $rows 1 0] - [lindex $rows 0 0]}]
    set t0 [lindex $rows 0 0]
    set v [sp::col $rows 1]
    set vth [expr {([tcl::mathop::+ {*}$v]) / [llength $v]}]
    # best latency (whole bits) and phase (5 ps steps): the largest smallest margin
    set best {} ; set bestm -1e9
    foreach lat {0 1 2} {
        for {set ph 0.0} {$ph < $ui} {set ph [expr {$ph + 5e-12}]} {
            set err 0 ; set mg 1e9
            for {set k 8} {$k < [llength $bits]} {incr k} {
                set t [expr {0.2e-9 + ($k + $lat) * $ui + $ph}]
                set i [expr {int(round(($t - $t0) / $dt))}]
                if {$i >= [llength $v]} { set err 1e9 ; break }
                set s [expr {[lindex $v $i] - $vth}]
                set want [expr {[lindex $bits $k] ? -1 : 1}]
                if {$s * $want <= 0} { incr err }
                set mg [expr {min($mg, $s * $want)}]
            }
            if {$mg > $bestm} { set bestm $mg ; set best [list $err $lat $ph] }
        }
    }
    lassign $best err lat ph
    set nb [expr {[llength $bits] - 8}]
    puts $fh "chain $corner [format %.2f [expr {$rate/1e9}]] $err $nb [format %.3f $bestm] $lat"
    aims::measure chain_errors "$corner [format %.1f [expr {$rate/1e9}]] Gb/s" $err
    # Fmax
    set lf [open $out/fmax_$corner.log]; set log [read $lf]; close $lf
    array unset T
    foreach l [split $log \n] { if {[regexp {^TR (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> fr mx mn s1 s2]} { set T($fr) [list [expr {$mx - $mn}] [expr {abs($s1 - $s2)}]] } }
    set f0 [lindex $FREQS 0]
    if {![info exists T($f0)]} { error "$corner: no transient at [expr {$f0/1e9}] GHz (see $out/fmax_$corner.log)" }
    set s0 [lindex $T($f0) 1] ; set fmax "" ; set pf $f0 ; set pa 1.0
    foreach fr $FREQS {
        if {![info exists T($fr)]} { error "$corner: no transient at [expr {$fr/1e9}] GHz" }
        set a [expr {[lindex $T($fr) 0] / $s0}]
        puts $fh "amp $corner [format %.2f [expr {$fr/1e9}]] [sp::fmt [lindex $T($fr) 0] 3] [format %.3f $a]"
        if {$fmax eq "" && $a < 0.7} { set fmax [expr {($pf + (0.7-$pa)/($a-$pa)*($fr-$pf))/1e9}] }
        set pf $fr ; set pa $a
    }
    if {$fmax eq ""} { set fmax [expr {[lindex $FREQS end] / 1e9}] ; set ftxt ">[format %.0f $fmax]" } else { set ftxt [format %.2f $fmax] }
    puts $fh "lfswing $corner [sp::fmt $s0 3]"
    puts $fh "fmax $corner $ftxt"
    aims::measure chain_fmax_ghz $corner [format %.2f $fmax]
}
close $fh
set fh [open $out/results.txt]; puts -nonewline [read $fh]; close $fh
} err]} { puts "ERROR: $err"; exit 2 }
