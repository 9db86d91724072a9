#!/usr/bin/env tclsh
# UOD1 driver bench and test (SAPIX link). Runs the given netlist (extracted, with
# parasitics) at tt and ss through tcl/drvbench.tcl: DC states over VT 2.0/2.5/3.0 V and
# -40/25/125 C, the Fmax sweep, delay, a PRBS7 eye and the supply-current step; the DC
# voltages of the labelled internal nets VC (Q3's base, z VBE when on), B1 (the multiplier's
# base: VBE1), QE (Q3's emitter), QX (Q3's collector), VG (the cascode gate) and VREP are
# reported for docs/link-budget.md. The decks run with a tighter charge tolerance
# (chgtol 1e-15): with the default, ngspice stopped with "timestep too small" at some input
# edges of this circuit (a numerical failure, not a circuit one: tighter is more accurate).
# Load: OUT 25 ohm to VT (50 ohm line terminated at both ends) and 0.3 pF pad.
# Test (exit 1 on failure): OUT moves with IP as the Verilog model uod1.v says (by at least
# 0.1 V), single-ended swing of OUT within SWMIN..SWMAX at every
# DC point (the stated swing, VS = 0.76 V nominal, docs/link-budget.md; the tail current is
# (z VBE1 - VBE3)/Rs, so it falls with temperature and moves with the rppd corner), and an open
# PRBS7 eye at RATE (tt and ss).
#   usage: tclsh bench.tcl NETLIST OUTDIR        exit 0 = test passed
# Exit 2: the run itself broke.
if {[catch {
set here [file dirname [file normalize [info script]]]
source $here/../../../tcl/spice.tcl
source $here/../../../tcl/drvbench.tcl
lassign $argv netlist out
set fails [drv::run uod1 $netlist $out {swmin 0.50 swmax 0.90 rate 5e9 options "chgtol=1e-15" probes {VC B1 QE QX VG VREP}}]
if {[llength $fails]} {
    puts "uod1 test FAILED ([llength $fails]): [lrange $fails 0 2]"
    exit 1
}
puts "uod1 test passed: polarity per uod1.v, swing 0.50..0.90 V at every DC point, PRBS7 eye open at 5 Gb/s (tt, ss)"
} err]} { puts "ERROR: $err"; exit 2 }
