#!/usr/bin/env tclsh
# Analog check of one readout at UOD1's output (the demonstrator column, issue 7).
# Input: the log of the post-route gate-level simulation (routed netlist, specify delays,
# tb/tb_column.v through tb/top_shim.v): "IP <ns> <0|1>" every transition of UOD1's input,
# "EXP <round> <pixel> <count>" the expected counts, "READ <round> <n> <ns> <bit>" the
# testbench's SOUT sample of bit n (n = 1..96, mid-period).
# The round-1 readout is replayed in ngspice on UOD1's extracted netlist: the IP transitions
# as a PWL (0 / VDDC = 1.2 V, the row cells' CMOS level, 50 ps edges) into the extracted
# sapix_buf_8 (at VDDC) that drives the level shifter lsup (extracted; VDD = VDDC, VDDA =
# 2.5 V) whose output Y drives IP, as in the layout, so IP sees the real shifter's edge and
# drive into its gate; UOD1 at VDD 2.5 V, VT 2.5 V, the stated load 25 ohm to VT + 0.3 pF, 25 C.
# (The logged "IP" transitions are UOD1's input in the logic simulation, where lsup is Y = A.)
# OUT is sampled at the testbench's sample times. Checks:
#   bits: every sampled OUT bit (OUT low = 1, UOD1 inverts; threshold = mean of the samples)
#         equals the expected serial bit computed from the EXP counts (pixel 7 MSB first);
#   swing: mean OUT of the 0 bits minus mean OUT of the 1 bits within the stated window of
#         docs/datasheets/uod1.md ("swing of OUT within A..B V").
# Prints "READOUT bits ok|BAD ...", "READOUT swing ..." and a final "READOUT PASS|FAIL".
#   usage: tclsh readout.tcl SIMLOG UOD1_PEX BUF8_PEX LSUP_PEX WORKDIR [CORNER] [VIP]
#   VIP: the high level of the PWL into the buffer and of the buffer's supply (default 1.2)
# exit 0 pass, 1 fail, 2 broken
if {[catch {
set here [file dirname [file normalize [info script]]]
set repo [file normalize $here/../../..]
source $repo/tcl/spice.tcl
source $repo/tcl/drvbench.tcl
lassign $argv simlog uodpex bufpex lspex work corner vip
if {$corner eq ""} { set corner tt }
if {$vip eq ""} { set vip 1.2 }
file mkdir $work
set NB 96 ; set NBIT 12

# ---- the digital run
set fh [open $simlog]; set log [read $fh]; close $fh
set ips {}
foreach {- t v} [regexp -all -inline -line {^IP (\S+) (\S)$} $log] { lappend ips [list $t $v] }
foreach {- p c} [regexp -all -inline -line {^EXP 1 (\d+) (\d+)$} $log] { set exp($p) $c }
foreach {- n t b} [regexp -all -inline -line {^READ 1 (\d+) (\S+) (\S)$} $log] { set rd($n) [list $t $b] }
if {[array size exp] != 8 || [array size rd] != $NB} { error "simulation log: [array size exp] EXP, [array size rd] READ lines" }
# expected bit n: chain position 96-n = pixel (p / 12) bit (p % 12)
for {set n 1} {$n <= $NB} {incr n} {
    set p [expr {$NB - $n}]
    set want($n) [expr {($exp([expr {$p / $NBIT}]) >> ($p % $NBIT)) & 1}]
}
set dbad 0
for {set n 1} {$n <= $NB} {incr n} { if {[lindex $rd($n) 1] ne $want($n)} { incr dbad } }

# ---- the window: from 2 periods before the first sample to half a period after the last
set per [expr {[lindex $rd(2) 0] - [lindex $rd(1) 0]}]
set t0 [expr {[lindex $rd(1) 0] - 2 * $per}]
set t1 [expr {[lindex $rd($NB) 0] + 0.5 * $per}]
set lvl 0
set pwl {}
foreach e $ips {
    lassign $e t v
    if {$v ni {0 1}} { set v 0 }
    if {$t <= $t0} { set lvl $v; continue }
    if {$t >= $t1} break
    lappend pwl $t $v
}
set edge 0.05
set src "0 [expr {$lvl * $vip}]"
set cur $lvl
foreach {t v} $pwl {
    if {$v == $cur} continue
    set ts [expr {$t - $t0}]
    append src " ${ts}n [expr {$cur * $vip}] [expr {$ts + $edge}]n [expr {$v * $vip}]"
    set cur $v
}
set ntr [expr {[llength $pwl] / 2}]

# ---- the deck
set nl [sp::flatten $uodpex uod1]
set bufports [lindex [regexp -inline -line -nocase {^\.subckt\s+sapix_buf_8\s+(.*)$} [read [set f [open $bufpex]]]] 1]
close $f
set conn {}
foreach p $bufports {
    switch -- $p { A { lappend conn A_IN } X { lappend conn A_LS } VDD - VNW { lappend conn VDDC } VSS - VPW { lappend conn VSS } default { error "sapix_buf_8 port $p" } }
}
set lsports [lindex [regexp -inline -line -nocase {^\.subckt\s+lsup\s+(.*)$} [read [set f [open $lspex]]]] 1]
close $f
set lsconn {}
foreach p $lsports {
    switch -- $p { A { lappend lsconn A_LS } Y { lappend lsconn IP } VDD { lappend lsconn VDDC } VDDA { lappend lsconn VDD } VSS { lappend lsconn VSS } default { error "lsup port $p" } }
}
set tend [expr {$t1 - $t0}]
set f [open $work/readout_$corner.sp w]
puts $f "* SAPIX column: round-1 readout into UOD1 (extracted), $corner, IP level $vip V"
puts $f [sp::libs $corner]
puts $f ".include [file normalize $bufpex]"
# lsup's fingers merged into one device per MOS (drv::merge), as UOD1's: faster, the same circuit
set lnl [sp::flatten $lspex lsup]
set fh [open $work/lsup_merged.spice w]
puts $fh ".SUBCKT lsup [dict get $lnl ports]\n[drv::merge [dict get $lnl text]]\n.ENDS lsup"
close $fh
puts $f ".include [file normalize $work/lsup_merged.spice]"
puts $f [drv::merge [dict get $nl text]]
puts $f "VDD VDD 0 2.5\nVSS VSS 0 0\nVT VT 0 2.5\nVDDC VDDC 0 $vip"
puts $f "VA A_IN 0 PWL($src)"
puts $f "XIPBUF [join $conn { }] sapix_buf_8"
puts $f "XLS [join $lsconn { }] lsup"
puts $f "RL VT OUT 25\nCL OUT VSS 0.3p\n.temp 25"
puts $f ".tran 0.1n ${tend}n"
for {set n 1} {$n <= $NB} {incr n} {
    puts $f ".meas tran s$n FIND v(OUT) AT=[expr {[lindex $rd($n) 0] - $t0}]n"
}
puts $f ".meas tran ivt AVG i(VT) FROM=0 TO=${tend}n\n.meas tran ivdd AVG i(VDD) FROM=0 TO=${tend}n\n.meas tran ivddc AVG i(VDDC) FROM=0 TO=${tend}n"
puts $f ".end"
close $f
set t_sim [clock milliseconds]
set slog [sp::run $work readout_$corner.sp]
set t_sim [expr {([clock milliseconds] - $t_sim) / 1000.0}]
for {set n 1} {$n <= $NB} {incr n} {
    if {![regexp -line -nocase "^\\s*s$n\\s*=\\s*(\\S+)" $slog -> v]} { error "no sample s$n in readout_$corner.log" }
    set s($n) $v
}
foreach k {ivt ivdd ivddc} {
    if {![regexp -line -nocase "^\\s*$k\\s*=\\s*(\\S+)" $slog -> v]} { error "no $k" }
    set I($k) [expr {-$v}]
}

# ---- the checks
set sum 0.0
for {set n 1} {$n <= $NB} {incr n} { set sum [expr {$sum + $s($n)}] }
set thr [expr {$sum / $NB}]
set bad {} ; set hi {} ; set lo {}
for {set n 1} {$n <= $NB} {incr n} {
    set got [expr {$s($n) < $thr ? 1 : 0}]
    if {$got != $want($n)} { lappend bad "bit $n: want $want($n), OUT [format %.3f $s($n)] V" }
    if {$want($n)} { lappend lo $s($n) } else { lappend hi $s($n) }
}
set fh [open $repo/docs/datasheets/uod1.md]; set ds [read $fh]; close $fh
if {![regexp {swing of OUT within ([0-9.]+)\.\.([0-9.]+) V} $ds -> swmin swmax]} { error "no stated swing in docs/datasheets/uod1.md" }
set ok 1
puts "READOUT $corner: SOUT level $vip V through sapix_buf_8 and lsup, $ntr IP transitions in the window, $NB bits sampled (ngspice [format %.1f $t_sim] s)"
if {$dbad} { puts "READOUT digital: $dbad of $NB SOUT samples differ from the expected stream" ; set ok 0 } else { puts "READOUT digital: SOUT stream = expected ($NB bits)" }
if {[llength $bad]} {
    puts "READOUT bits BAD: [llength $bad] of $NB wrong at UOD1 OUT: [join [lrange $bad 0 3] {; }]"
    set ok 0
} else {
    puts "READOUT bits ok: $NB of $NB bits at UOD1 OUT equal the expected serial bits"
}
if {[llength $hi] && [llength $lo]} {
    set voh [expr {[tcl::mathop::+ {*}$hi] / [llength $hi]}]
    set vol [expr {[tcl::mathop::+ {*}$lo] / [llength $lo]}]
    set sw [expr {$voh - $vol}]
    set margin [expr {[sp::min $hi] - [sp::max $lo]}]
    set swok [expr {$sw >= $swmin && $sw <= $swmax}]
    puts "READOUT swing [expr {$swok ? "ok" : "BAD"}]: VOH [format %.3f $voh] V, VOL [format %.3f $vol] V, swing [format %.3f $sw] V (stated $swmin..$swmax V), worst-case opening [format %.3f $margin] V"
    if {!$swok} { set ok 0 }
} else {
    puts "READOUT swing BAD: the expected stream has only one level"; set ok 0
}
puts "READOUT power: I(VT) [format %.2f [expr {$I(ivt)*1e3}]] mA, I(VDD 2.5 V) [format %.3f [expr {$I(ivdd)*1e3}]] mA, I(buffer at $vip V) [format %.1f [expr {$I(ivddc)*1e6}]] uA (means over the window; 2.5 V: UOD1 and lsup's VDDA; $vip V: the buffer and lsup's VDD)"
puts "READOUT [expr {$ok ? "PASS" : "FAIL"}]"
exit [expr {$ok ? 0 : 1}]
} err]} { puts "READOUT ERROR: $err"; exit 2 }
