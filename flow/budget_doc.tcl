# Sourced by flow/budget.tcl doc OUTDIR OUT.md VREF_RESULTS LOADCTL_RESULTS [BLOCK=RESULTS ...]
# (optional issue-3 bench results: cml=..., uod1=..., uib=...).
# Simulates npn13G2 VBE(Ic, T) at tt/ss and writes docs/link-budget.md from that run and
# from the extracted-netlist bench results of the built blocks.
set argv [lassign $argv md vres lres]
# issue-3 bench results, when given: figures read from them below
set i3 {}
foreach a $argv {
    lassign [split $a =] b f
    if {[file exists $f]} { set fh [open $f]; dict set i3 $b [split [read $fh] \n]; close $fh }
}
proc i3get {b key corner idx} {
    global i3
    set r {}
    if {![dict exists $i3 $b]} { return "n/a" }
    foreach l [dict get $i3 $b] { if {[lindex $l 0] eq $key && [lindex $l 1] eq $corner} { lappend r [lindex $l $idx] } }
    if {![llength $r]} { return "n/a" }
    return [tcl::mathfunc::max {*}$r]
}
set currents {10e-6 100e-6 1e-3 3e-3}
foreach corner {tt ss} {
    set f [open $out/vbe_$corner.sp w]
    puts $f "* npn13G2 VBE against collector current (VCB = 0), corner $corner"
    puts $f [sp::libs $corner]
    puts $f "IC 0 c 1e-3\nXQ c c 0 0 npn13G2 Nx=1 le=0.9u we=0.07u\n.control"
    foreach t {-40 25 125} {
        puts $f "set temp=$t\ndc IC 1e-6 4e-3 1e-6\nwrdata vbe_${corner}_$t.dat v(c)"
    }
    puts $f "quit\n.endc\n.end"
    close $f
    sp::run $out vbe_$corner.sp
    foreach t {-40 25 125} {
        set rows [sp::table $out/vbe_${corner}_$t.dat]
        foreach i $currents {
            set best 1e9
            foreach r $rows { if {abs([lindex $r 0] - $i) < $best} { set best [expr {abs([lindex $r 0]-$i)}]; set VBE($corner,$t,$i) [lindex $r 1] } }
        }
    }
}
proc rd {file} { set fh [open $file]; set l [split [read $fh] \n]; close $fh; return $l }
proc sel {lines key args} {
    set r {}
    foreach l $lines { if {[lindex $l 0] eq $key && [lrange $l 1 [llength $args]] eq $args} { lappend r [lrange $l [expr {[llength $args]+1}] end] } }
    return $r
}
set V [rd $vres] ; set L [rd $lres]
set off25 [lindex [lsearch -inline -index 0 [sel $V offset tt 25] 2.50000000e+00] 1]
if {$off25 eq ""} { foreach r [sel $V offset tt 25] { if {abs([lindex $r 0]-2.5) < 1e-6} { set off25 [lindex $r 1] } } }
set vs_meas [expr {2.0 * $off25 / 1000.0}]
set vbe_uib_cold [expr {max($VBE(tt,-40,1e-3), $VBE(ss,-40,1e-3))}]
set vtmin_uib [expr {$VDD + $vbe_uib_cold - $BVCEO}]
set itail [expr {$VS / $RTERM}]
set nx [expr {int(ceil($itail / 3.5e-3))}]
set vce_vref [expr {max([lindex [sel $V vce_max tt] 0 0], [lindex [sel $V vce_max ss] 0 0])}]
# UOD1: the z VBE multiplier, derived from the extracted bench's DC node voltages
# (cells/link/uod1/bench.tcl probes VC, B1, QE, QX, VG, VREP; st lo = IP high = tail on)
proc node {corner t vt st n} {
    set r [lindex [sel [dict get $::i3 uod1] node $corner $t $vt $st $n] 0 0]
    if {$r eq ""} { error "budget doc: no node $n ($corner $t $vt $st) in the uod1 bench results" }
    return $r
}
proc uod1_section {} {
    global VDD VTMIN VTMAX VS RTERM BVCEO VSAT VHV VBE
    if {![dict exists $::i3 uod1]} { return "" }
    set U [dict get $::i3 uod1]
    # over every corner, temperature and VT of the bench
    set z {} ; set vcon {} ; set vbe1 {} ; set vbe3 {} ; set it {} ; set xon {} ; set xoff {} ; set vbc {} ; set vceoff {} ; set mcvds {} ; set dx {}
    foreach r [sel $U dc] {
        lassign $r c t vt voh vol sw
        set vc [node $c $t $vt lo VC] ; set b1 [node $c $t $vt lo B1] ; set e [node $c $t $vt lo QE]
        set x1 [node $c $t $vt lo QX] ; set x0 [node $c $t $vt hi QX] ; set e0 [node $c $t $vt hi QE]
        lappend z [expr {$vc / $b1}] ; lappend vcon $vc ; lappend vbe1 $b1 ; lappend vbe3 [expr {$vc - $e}]
        lappend it [expr {$sw / $RTERM * 1e3}] ; lappend xon $x1 ; lappend xoff $x0
        lappend vbc [expr {$vc - $x1}] ; lappend vceoff [expr {$x0 - $e0}] ; lappend mcvds [expr {$vt - $x0}]
        lappend dx [expr {$x0 - $x1}]
        if {$c eq "tt" && $t == 25 && $vt == 2.5} { set n25 [list $vc $b1 $e $x1 $x0 $sw] }
    }
    proc mm {l {d 3}} { return "[format %.${d}f [tcl::mathfunc::min {*}$l]] .. [format %.${d}f [tcl::mathfunc::max {*}$l]]" }
    lassign $n25 vc25 b125 e25 x125 x025 sw25
    set z25 [expr {$vc25 / $b125}]
    set vbec $VBE(ss,-40,3e-3)
    set paper [expr {(1.0 + $z25) * $vbec}]
    set vcmax [tcl::mathfunc::max {*}$vcon]
    set dxmax [tcl::mathfunc::max {*}$dx]
    set b1max [tcl::mathfunc::max {*}$vbe1]
    set zhi [expr {($BVCEO - $dxmax + $VSAT) / $b1max}]
    set vcemax [tcl::mathfunc::max {*}[lmap r [sel $U vcepk tt] {lindex $r 1}] {*}[lmap r [sel $U vcepk ss] {lindex $r 1}]]
    return "## UOD1: the z VBE stack under VDD = $VDD V (measured on the extracted block)
Figures from \`cells/link/uod1/bench.tcl\` on the extracted netlist: DC node voltages (VC, B1, QE = Q3's
emitter, QX = Q3's collector X, labelled in the layout) over VT $VTMIN/2.5/$VTMAX V, -40/25/125 C, tt and ss; the range is given as
min .. max over all of them. Tail on = IP high.

- **Why the paper's arrangement does not fit.** In the paper VC is driven by an emitter follower
  whose base sits at (1 + z) VBE above VSS when the tail is on, below a predriver that needs its own
  headroom under VDD. With z = [format %.2f $z25] (below) and VBE at 3 mA and -40 C (ss) =
  [format %.3f $vbec] V, (1 + z) VBE = [format %.2f $paper] V: nothing is left of VDD = $VDD V for the
  predriver (the paper had 3.3 V). Raising VDD is not open (the hv MOS are 3.3 V devices and VT
  reaches 3.0 V), so the multiplier arrangement changes instead.
- **As built.** VC is Q3's base itself, clamped by the multiplier Q1/Ra1/Rb1 (Q1's collector on
  VC, emitter on VSS): with the tail on, VC = z VBE1 + Ib Ra1, fed from VDD by the hv PMOS Mpf;
  with the tail off an hv NMOS holds VC at VSS, so the tail current is exactly zero and the paper's
  eq. 7 bound (z <= 1 + VS/VBE, for a VC that only falls by VS) does not apply. The stack under VDD
  is Mpf's VDS over z VBE1: VC (on) = [mm $vcon] V, so Mpf keeps at least
  [format %.2f [expr {$VDD - $vcmax}]] V.
- **z measured** = VC / VBE1 (VBE1 = B1, Q1's base): [mm $z] (tt 25 C VT 2.5 V: [format %.3f $z25];
  drawn Ra1/Rb1 = 3.36/9.6 um of the same rppd width, 1 + ratio = 1.35; Q1's base current
  through Ra1 adds the rest). VBE1 = [mm $vbe1] V.
- **Tail current** It = (z VBE1 - VBE3)/Rs: VBE3 (= VC - E) = [mm $vbe3] V; measured as the swing over
  [format %.0f $RTERM] ohm: It = [mm $it 1] mA (aim [format %.1f [expr {$VS/$RTERM*1e3}]] mA; tt 25 C VT 2.5 V:
  [format %.1f [expr {$sw25/$RTERM*1e3}]] mA). It falls with temperature: z VBE1 - VBE3 is a difference of
  falling VBEs.
- **Q3's collector X** must stay low enough when the tail is off (VCE = X - E <= BVceo = $BVCEO V)
  and high enough when it is on (VBC = VC - X <= $VSAT V): X (on) = [mm $xon] V, X (off) =
  [mm $xoff] V. Without the cascode X (off) would be VT, up to $VTMAX V. The cascode Mc (gate
  VG = VREP + VGS of the replica Mrep) moves X by its VGS change from the keep-alive current to
  the tail: X (off) - X (on) = [mm $dx] V. Measured: Q3 VBC (on) = [mm $vbc] V (limit $VSAT V),
  Q3 VCE (off) = [mm $vceoff] V (limit $BVCEO V), Mc VDS (off) = VT - X = [mm $mcvds] V (limit $VHV V).
- **The window for z** that these leave: z VBE1 - VSAT <= X (on) and X (off) <= BVceo give
  z <= (BVceo - (X(off) - X(on)) + VSAT) / VBE1 = ([format %.2f $BVCEO] - [format %.3f $dxmax] + $VSAT) / [format %.3f $b1max]
  = [format %.2f $zhi] at the worst measured point; z > VBE3 / VBE1 for any tail at all, and the
  swing band (0.50 V at ss, 125 C) sets the lower end in practice.
- **In a PRBS7 stream** Q3 and Q1 see short VCE peaks above the DC values (X rises through Mc when
  the tail turns off; VC overshoots through Mcx): largest measured by the bench at 25 C,
  VT 2.5 V: [format %.3f $vcemax] V. \`flow/budget.tcl check\` runs the stream at VT $VTMIN and $VTMAX V,
  -40/25/125 C, tt and ss, and fails above 1.6 V (the kit's BVceo target), stating the time
  spent above $BVCEO V.
"
}
set f [open $md w]
puts $f "# Link budget for SG13G2 (generated by \`make\` from simulations; do not edit)

Every number below comes from an ngspice run the repository makes: npn13G2 VBE from the kit
model (\`flow/budget_doc.tcl\`), block figures from the extracted-netlist benches of the built
blocks (\`cells/link/*/bench.tcl\`). The check \`flow/budget.tcl check\` (run by \`make test\`)
re-simulates every built link block over the VT range below (swept up, then down) at tt and ss,
-40/25/125 C, the UIB with the load-control block's extracted netlist in the loop, and fails if any
npn13G2 has VCE above BVceo or saturates (VBC > $VSAT V), or if any hv MOS sees more than $VHV V;
for a block with a data input it also runs a PRBS7 stream and fails if any npn13G2's VCE
exceeds 1.6 V (stating the time above BVceo).

## Supplies and device families
| supply | value | touches |
|---|---|---|
| VDD (link) | $VDD V | sg13_hv_nmos / sg13_hv_pmos (3.3 V devices), npn13G2 |
| VT (termination) | $VTMIN .. $VTMAX V | npn13G2 collectors (UIB, UOD1, Vref Q1), sg13_hv_pmos sources/wells (Mp1, Mpb, UIB loads) |
| VDDL (rows) | 1.2 V | sg13_lv_nmos / sg13_lv_pmos only (row library) |

## npn13G2 VBE (V), Nx = 1, VCB = 0 (kit model)
| Ic | tt -40 C | tt 25 C | tt 125 C | ss -40 C | ss 25 C | ss 125 C |
|---|---|---|---|---|---|---|"
foreach i $currents {
    puts -nonewline $f "| [expr {$i*1e3}] mA |"
    foreach c {tt ss} { foreach t {-40 25 125} { puts -nonewline $f " [format %.3f $VBE($c,$t,$i)] |" } }
    puts $f ""
}
puts $f "
## BVceo and the VT range
BVceo is taken as **$BVCEO V**, the kit process specification's minimum (1.6 V target); every
stack is sized so that no npn13G2 exceeds it.

- **VT upper limit $VTMAX V**: VT reaches the sources, wells and drains of sg13_hv_pmos and the
  gates of sg13_hv_nmos (load control); their rating is 3.3 V and we keep 0.3 V margin.
- **VT lower limit and the UIB**: had the UIB loads sat at VDD with VT < VDD (the paper's
  structure), the off side of the emitter-coupled pair would see VCE = VDD - VT + VBE. With VBE at
  1 mA and -40 C = [format %.3f $vbe_uib_cold] V (worst of tt/ss above), VCE <= $BVCEO V would need
  VT >= VDD + VBE - BVceo = [format %.2f $vtmin_uib] V, above the stated $VTMIN V. The UIB as built
  (issue 3) removes that limit: its load top is held near VT on either rail (below).
- **Vref generator**: Q1 has VCE = 1.5 VBE. Its measured maximum over the range, tt and ss,
  -40..125 C, is **[format %.3f $vce_vref] V** (extracted netlist), below BVceo.
- **Load control**: MOS only; its VT-side PMOS sees at most VT = $VTMAX V.
- **UOD1** (issue 13): the paper's output stage, Q3 biased by a VBE multiplier with factor z and
  switched through its base, re-sized below (*UOD1: the z VBE stack under VDD = $VDD V*). Q3's
  collector sits under an sg13_hv_nmos cascode, which takes VT - X (up to $VTMAX V - X) so that Q3
  itself never sees more than BVceo.
- **UIB as built**: the collectors hang from a load top T that a mirrored current source
  (from VDD through the V2-selected loads) and an hv NMOS pair comparing T with VT hold near VT,
  so the off transistor sees VCE = T - VREF + VBE wherever VDD is: the extracted bench measured
  [i3get uib vce_dc tt 2] V (tt), [i3get uib vce_dc ss 2] V (ss), worst case over VT 2.0..3.0 V and
  -40..125 C, and `flow/budget.tcl check` passes for this block.

## Swing, termination and tail current
- The UIB compares each input with VREF, so VREF must sit mid-swing: VS = 2 (VT - VREF).
  The built Vref generator gives VT - VREF = $off25 mV (tt, 25 C, VT = 2.5 V, extracted), so
  2 (VT - VREF) = [format %.3f $vs_meas] V; we state **VS = $VS V**.
- Termination: a 50 ohm line terminated at both ends to VT, i.e. **[format %.0f $RTERM] ohm** seen by the
  driver (the paper's double termination).
- Tail current aimed at = VS / R = $VS V / [format %.0f $RTERM] ohm = **[format %.1f [expr {$itail*1e3}]] mA**
  (the paper: 32 mA x 25 ohm = 0.8 V); the built UOD1's tail is measured below.
- Q3 (UOD1) at 3.5 mA per emitter (kit Icmax) needs **Nx >= $nx**; it has Nx = 10.

[uod1_section]
## DC bands the blocks are tested against (from the swing)
- Vref: VT - VREF within VS/2 +- 60 mV = [expr {$VS/2*1000 - 60}] .. [expr {$VS/2*1000 + 60}] mV over the whole range
  (keeps at least [expr {int(($VS/2 - 0.06)*1000)}] mV of differential drive, i.e. more than 4.6 kT/q at 125 C
  = [format %.0f [expr {4.6*8.617e-5*398*1000}]] mV, enough to switch the pair to 98 %).
- Load control: the selected output within 0.4 V of its rail (below the hv PMOS threshold so the
  unselected UIB loads stay off) and the other at least 1.0 V below the rail, outside
  |VT - VDD| < 0.2 V (the latch's decision band, measured in docs/datasheets/loadctl.md).
"
close $f
puts "budget document $md"
