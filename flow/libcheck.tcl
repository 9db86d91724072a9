#!/usr/bin/env tclsh
# Liberty read by every tool of the flow, with no warning and no crash (issue 14).
#   usage: tclsh flow/libcheck.tcl OUTDIR ROWLIB [MACROLIB ...]
# ROWLIB is one corner's row-cell Liberty (lib/liberty/sapix_<corner>.lib), MACROLIB the link
# blocks' Liberty files of the same corner (read beside it by OpenSTA and OpenROAD). Steps:
#   yosys    read_liberty -lib ROWLIB; read_liberty ROWLIB (cells as modules: every ff/latch
#            group must have what Yosys needs, e.g. a latch's enable and data_in);
#            tests/cases/pnr_block.v synthesised onto ROWLIB (synth, dfflibmap, abc, hilomap),
#            the netlist must hold sapix_dfrq_1 (dfflibmap) and gates from abc;
#   opensta  read_liberty of every file, that netlist linked, a 10 ns clock on ck (100 MHz),
#            inputs switching with activity 0.1 a clock period and duty 0.5
#            (set_power_activity -input), report_power: the total must be a number > 0;
#   openroad read_liberty of every file.
# Any line with "warning" or "error" (any case) in a tool's output, a non-zero exit (a crash
# included) or a missing result fails the check. Exit 0 = pass, 1 = fail, 2 = broken run.
set root [file dirname [file dirname [file normalize [info script]]]]
if {[llength $argv] < 2} { puts stderr "usage: tclsh flow/libcheck.tcl OUTDIR ROWLIB [MACROLIB ...]"; exit 2 }
set argv [lassign $argv out rowlib]
set out [file normalize $out]
set rowlib [file normalize $rowlib]
set libs [concat [list $rowlib] [lmap l $argv {file normalize $l}]]
file mkdir $out
foreach l $libs { if {![file exists $l]} { puts "libcheck: no file $l"; exit 2 } }
set nfail 0
proc ok {m} { puts "ok   $m" }
proc fail {m} { global nfail; incr nfail; puts "FAIL $m" }
# run a tool with a script; returns {code output}; the output also goes to OUTDIR/NAME.log
proc run {name args} {
    global out
    set rc [catch {exec {*}$args 2>@1} o opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        switch -- [lindex $ec 0] {
            CHILDSTATUS { set code [lindex $ec 2] }
            CHILDKILLED { set code "killed by [lindex $ec 2]" }
            default { set code "did not run: $o" }
        }
    }
    set fh [open $out/$name.log w]; puts $fh $o; close $fh
    return [list $code $o]
}
# the lines of a tool's output that carry a warning or an error. One ABC message is not about
# the library: "The network is combinational" (ABC's note that the logic it was handed has no
# latches; it comes with the kit's own Liberty too), so it is the one line not counted.
proc complaints {o} {
    set l [lsearch -all -inline -regexp [split $o \n] {(?i)warning|error}]
    return [lsearch -all -inline -not -exact $l {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}]
}
proc judge {what code o} {
    set bad [complaints $o]
    if {$code ne "0"} {
        fail "$what: exit $code[expr {[llength $bad] ? ": [lindex $bad 0]" : ""}]"
    } elseif {[llength $bad]} {
        fail "$what: [llength $bad] warning/error lines, first: [lindex $bad 0]"
    } else {
        ok $what
    }
}
set tag [file rootname [file tail $rowlib]]

# ---- Yosys: read with and without -lib, synthesis with dfflibmap and abc
foreach {mode opt} {lib -lib cells ""} {
    lassign [run yosys_read_$mode yosys -p "read_liberty $opt $rowlib"] code o
    judge "yosys read_liberty [expr {$opt eq "" ? "(cells as modules)" : "-lib"}] $tag" $code $o
}
# ABC maps single-output gates only: the library's multi-output combinational cells (ha_1)
# are named with -dont_use, as a flow names its don't-use cells (else ABC warns "Detected 1
# multi-output cells" and skips them anyway)
set multi {}
source $root/tcl/liberty.tcl
foreach cg [lib::kids [lib::parse $rowlib] cell] {
    if {[llength [lib::kids $cg ff]] || [llength [lib::kids $cg latch]]} continue
    set no 0
    foreach p [lib::kids $cg pin] { if {[lib::attr $p direction] eq "output"} { incr no } }
    if {$no > 1} { lappend multi [lindex $cg 1 0] }
}
set net $out/pnr_block_syn.v
set ys $out/synth.ys
set fh [open $ys w]
puts $fh "read_liberty -lib $rowlib
read_verilog $root/tests/cases/pnr_block.v
hierarchy -check -top pnr_block
synth -top pnr_block -flatten
dfflibmap -liberty $rowlib
abc -liberty $rowlib[join [lmap m $multi {set x " -dont_use $m"}] {}]
setundef -zero
hilomap -hicell sapix_tiehi L_HI -locell sapix_tielo L_LO
splitnets -ports
opt_clean -purge
insbuf -buf sapix_buf_1 A X
opt_clean -purge
check -assert
stat -liberty $rowlib
write_verilog -noattr -noexpr -nohex -nodec $net"
close $fh
lassign [run yosys_synth yosys -s $ys] code o
judge "yosys synth + dfflibmap + abc onto $tag (tests/cases/pnr_block.v)" $code $o
set nl ""
if {[file exists $net]} { set fh [open $net]; set nl [read $fh]; close $fh }
set ndff [regexp -all {\msapix_dfrq_1\M} $nl]
set nabc [regexp -all {\msapix_(and2|mux2|inv)_[0-9]+\M} $nl]
if {$ndff >= 4 && $nabc > 0} { ok "netlist: $ndff sapix_dfrq_1 from dfflibmap, $nabc gates from abc" } else { fail "netlist: $ndff sapix_dfrq_1 (dfflibmap), $nabc abc gates" }

# ---- OpenSTA: every Liberty, the netlist, power with a stated activity
set sta $out/power.tcl
set fh [open $sta w]
foreach l $libs { puts $fh "read_liberty $l" }
puts $fh "read_verilog $net
link_design pnr_block
create_clock -name ck -period 10 \[get_ports ck\]
set_input_delay 1 -clock ck \[delete_from_list \[all_inputs\] \[get_ports ck\]\]
set_output_delay 1 -clock ck \[all_outputs\]
set_load 0.01 \[all_outputs\]
set_input_transition 0.1 \[all_inputs\]
set_power_activity -input -activity 0.1 -duty 0.5
report_power -digits 6"
close $fh
lassign [run opensta sta -no_init -exit $sta] code o
judge "opensta read_liberty ([llength $libs] files) + report_power on the synthesised block ($tag)" $code $o
if {[regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $o -> pi ps pl p] && [string is double -strict $p] && $p > 0 && $pi > 0} {
    ok [format "opensta total power %.4g W (internal %.4g, switching %.4g, leakage %.4g; 10 ns clock, inputs activity 0.1, duty 0.5)" $p $pi $ps $pl]
} else {
    fail "opensta report_power gave no total power ([lindex [split [string trim $o] \n] end])"
}

# ---- OpenROAD
set fh [open $out/openroad.tcl w]
foreach l $libs { puts $fh "read_liberty $l" }
close $fh
lassign [run openroad openroad -no_init -no_splash -exit $out/openroad.tcl] code o
judge "openroad read_liberty ([llength $libs] files, $tag)" $code $o

puts "libcheck $tag: [expr {$nfail ? "$nfail failed" : "pass"}]"
exit [expr {$nfail > 0}]
