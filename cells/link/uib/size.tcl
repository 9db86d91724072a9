#!/usr/bin/env tclsh
# SAPIX link/uib pre-layout sizing bench (schematic netlists, no parasitics).
# Netlists uib.sch, and the existing ../loadctl/loadctl.sch and ../vref/vref.sch (they supply V1/V2
# and INN = VREF, single-ended use), writes ngspice decks under build/uib_size/, runs ngspice -b,
# parses here. UIB supplies are metered separately (VTU, VDDU), so currents are the UIB's alone.
# Output load: COUT on OUTP and OUTN to VSS. Every printed figure is measured by this run.
set here  [file dirname [file normalize [info script]]]
set repo  [file normalize $here/../../..]
set bdir  $repo/build/uib_size
file mkdir $bdir
set ::env(PDK) ihp-sg13g2
set pdk $::env(PDK_ROOT)/ihp-sg13g2
file copy -force $pdk/libs.tech/ngspice/.spiceinit $bdir/.spiceinit
foreach {c d} [list uib $here loadctl $here/../loadctl vref $here/../vref] {
    exec xschem -n -s -q -x -r --rcfile $pdk/libs.tech/xschem/xschemrc \
        --tcl "set top_is_subckt 1" -o $bdir -N $c.spice $d/$c.sch >& $bdir/xschem_$c.log
    if {![file exists $bdir/$c.spice]} { error "xschem netlist of $c failed" }
}
set VDD 2.5; set VS 0.76; set COUT 50e-15; set TEDGE 50e-12
set corners {tt {mos_tt hbt_typ res_typ} ss {mos_ss hbt_wcs res_wcs}}
set temps {-40 25 125}
set vts {2.0 2.5 3.0}
set freqs {0.25e9 1e9 2e9 4e9 6e9 8e9}
if {[lindex $argv 0] eq "quick"} { set temps {25}; set corners {tt {mos_tt hbt_typ res_typ}} }

proc common {f cn libs t} {
    lassign $libs mos hbt res
    puts $f ".lib cornerMOShv.lib $mos\n.lib cornerHBT.lib $hbt\n.lib cornerRES.lib $res"
    puts $f ".include uib.spice\n.include loadctl.spice\n.include vref.spice\n.temp $t"
    puts $f "VDD vdd 0 $::VDD\nVDDU vdd vddu 0\nVTU vt vtu 0"
    puts $f "XLC vdd vt v1 v2 0 loadctl\nXVR vt vref 0 vref"
    puts $f "XU inp vref vtu vddu v1 v2 outp outn 0 uib\nCP outp 0 $::COUT\nCN outn 0 $::COUT"
}
set npnq {Q1 cn inp e Q2 cp inn e}
proc npnlets {k} {
    set s ""
    foreach {n c b e} $::npnq {
        set B [expr {$b eq "inp" ? "v(inp)" : "v(vref)"}]
        append s "let vce = v(xu.$c)-v(xu.$e)\nlet vbc = $B-v(xu.$c)\nlet m1 = vecmax(vce)\nlet m2 = vecmax(vbc)\necho NPN$k $n \$&m1 \$&m2\n"
    }
    return $s
}
# ---- 1. DC sweep of VT with the input high and low: well, cross-current, VCE ----
set nw {}
foreach {cn libs} $corners { foreach t $temps {
    set tag dc_${cn}_[string map {- m} $t]
    set f [open $bdir/$tag.sp w]
    puts $f "* uib DC sweep $tag"; common $f $cn $libs $t
    puts $f "VT vt 0 2.5\nEIN inp vt vx 0 1\nVX vx 0 0\n.option itl1=1000 rshunt=1e12\n.control\nset noaskquit"
    foreach {st d} [list hi 0 lo -$::VS] {
        puts $f "alter VX dc = $d\ndc VT 2.0 3.0 0.05"
        puts $f "let mx = (v(vt) + v(vdd) + abs(v(vt) - v(vdd)))/2\nlet dnw = v(xu.nw) - mx"
        puts $f "let ivt = i(VTU)\nlet ivdd = i(VDDU)\nlet od = v(outp)-v(outn)"
        puts $f "wrdata $tag.$st.dat dnw ivt ivdd od v(v1) v(v2)"
        puts $f [npnlets DC]
    }
    puts $f "quit\n.endc\n.end"; close $f
    set cwd [pwd]; cd $bdir; catch {exec ngspice -b $tag.sp > $tag.log 2>@1}; cd $cwd
    set fh [open $bdir/$tag.log]; set log [read $fh]; close $fh
    foreach l [split $log \n] { if {[regexp {^NPNDC (\S+) (\S+) (\S+)} $l -> n a b]} {
        if {![info exists VD($cn,$t,$n)]} { set VD($cn,$t,$n) {-9 -9} }
        if {$a > [lindex $VD($cn,$t,$n) 0]} { lset VD($cn,$t,$n) 0 $a }
        if {$b > [lindex $VD($cn,$t,$n) 1]} { lset VD($cn,$t,$n) 1 $b } } }
    foreach st {hi lo} {
        set rows {}; if {[catch {open $bdir/$tag.$st.dat} fh]} { puts "DC sweep $tag $st did not converge (see $tag.log)"; set D($cn,$t,$st) {}; continue }
        while {[gets $fh l] >= 0} { if {[string is double -strict [lindex $l 0]]} { lappend rows $l } }
        close $fh; set D($cn,$t,$st) $rows
    }
} }
puts "=== UIB DC: VT swept 2.0..3.0 V, VDD = $VDD V, INN = VREF (vref block), INP = VT (hi) or VT-$VS (lo), V1/V2 from loadctl ==="
puts "dNW = V(NW) - max(VT,VDD); IVT/IVDD = the UIB's own supply currents; OD = OUTP-OUTN"
foreach {cn libs} $corners { foreach t $temps {
    puts "--- $cn T=$t C (input hi) ---"
    puts [format "%-5s %-7s %-7s %-9s %-9s %-8s | lo: %-8s %-9s %-9s" VT V1 V2 dNW(mV) IVT(uA) OD(mV) dNW(mV) IVT(uA) OD(mV)]
    foreach r $D($cn,$t,hi) r2 $D($cn,$t,lo) {
        set vt [lindex $r 0]
        if {abs(round($vt*10)-$vt*10) > 1e-6} continue
        puts [format "%-5.2f %-7.3f %-7.3f %-9.1f %-9.2f %-8.1f | lo: %-8.1f %-9.2f %-9.1f" $vt [lindex $r 9] [lindex $r 11] \
            [expr {[lindex $r 1]*1e3}] [expr {[lindex $r 3]*1e6}] [expr {[lindex $r 7]*1e3}] \
            [expr {[lindex $r2 1]*1e3}] [expr {[lindex $r2 3]*1e6}] [expr {[lindex $r2 7]*1e3}]]
    }
    # worst well deviation outside / inside the loadctl decision band |VT-VDD| < 0.2 V
    set wo 0; set wi 0; set ivtmax 0
    foreach st {hi lo} { foreach r $D($cn,$t,$st) {
        set vt [lindex $r 0]; set d [expr {abs([lindex $r 1])}]
        if {abs($vt-$VDD) < 0.2-1e-9} { if {$d > $wi} { set wi $d } } else { if {$d > $wo} { set wo $d } }
        if {$vt < $VDD-0.2+1e-9 && abs([lindex $r 3]) > $ivtmax} { set ivtmax [expr {abs([lindex $r 3])}] }
    } }
    puts [format "max |dNW|: %.1f mV outside |VT-VDD|<0.2 V, %.1f mV inside; max |IVT| with VT <= VDD-0.2: %.3f uA" [expr {$wo*1e3}] [expr {$wi*1e3}] [expr {$ivtmax*1e6}]]
    set s "npn DC max VCE/VBC over the sweep:"
    foreach {n c b e} $npnq { append s [format " %s %.3f/%.3f" $n {*}$VD($cn,$t,$n)] }
    puts $s
} }
# ---- 2. transients at VT 2.0/2.5/3.0: swing, delay, Fmax, power ----
puts "\n=== UIB transient: INP square VT / VT-$VS (edges $TEDGE), INN = VREF, load $COUT per output; differential output ==="
foreach {cn libs} $corners {
    puts "--- $cn ---"
    puts [format "%-5s %-4s %-9s %-9s %-9s %-8s %-8s %-7s %s" T VT ODswing IVT(mA) IVDD(mA) P(mW) tpd(ps) Fmax "npn tran VCE/VBC peaks"]
    foreach t $temps { foreach vt $vts {
        set tag tr_${cn}_[string map {- m} $t]_$vt
        set f [open $bdir/$tag.sp w]
        puts $f "* uib tran $tag"; common $f $cn $libs $t
        puts $f "VT vt 0 $vt\nVIN inp 0 DC $vt\n.control\nset noaskquit"
        foreach fr $freqs {
            set per [expr {1.0/$fr}]; set np [expr {$fr < 0.5e9 ? 3 : 8}]; set stop [expr {$np*$per}]
            puts $f "alter @VIN\[pulse\] = \[ [expr {$vt-$VS}] $vt 0 $TEDGE $TEDGE [expr {$per/2-$TEDGE}] $per \]"
            puts $f "tran [expr {$per/200}] $stop\nlet od = v(outp)-v(outn)"
            set f0 [expr {$stop-2*$per}]
            puts $f "meas tran vmax max od from=$f0 to=$stop\nmeas tran vmin min od from=$f0 to=$stop"
            puts $f "meas tran ivt avg i(VTU) from=$f0 to=$stop\nmeas tran ivdd avg i(VDDU) from=$f0 to=$stop"
            puts $f "echo TR $fr \$&vmax \$&vmin \$&ivt \$&ivdd"
            if {$fr == [lindex $freqs 0]} { puts $f "wrdata $tag.wave v(inp)-v(vref) od" }
            puts $f [npnlets TR]
        }
        puts $f "quit\n.endc\n.end"; close $f
        set cwd [pwd]; cd $bdir; catch {exec ngspice -b $tag.sp > $tag.log 2>@1}; cd $cwd
        set fh [open $bdir/$tag.log]; set log [read $fh]; close $fh
        array unset R; array unset V
        foreach l [split $log \n] {
            if {[regexp {^TR (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> fr a b c d]} { set R($fr) [list $a $b $c $d] }
            if {[regexp {^NPNTR (\S+) (\S+) (\S+)} $l -> n a b]} {
                if {![info exists V($n)]} { set V($n) {-9 -9} }
                if {$a > [lindex $V($n) 0]} { lset V($n) 0 $a }; if {$b > [lindex $V($n) 1]} { lset V($n) 1 $b } }
        }
        if {![info exists R([lindex $freqs 0])]} { puts "$tag failed, see $bdir/$tag.log"; continue }
        lassign $R([lindex $freqs 0]) mx mn ivt ivdd
        set sw0 [expr {$mx-$mn}]
        set fmax ">[expr {[lindex $freqs end]/1e9}]G"; set pf [lindex $freqs 0]; set pa 1.0
        foreach fr [lrange $freqs 1 end] { lassign $R($fr) a b; set a [expr {($a-$b)/$sw0}]
            if {$a < 0.7} { set fmax [format %.2fG [expr {($pf + (0.7-$pa)/($a-$pa)*($fr-$pf))/1e9}]]; break }
            set pf $fr; set pa $a }
        # delay: input differential zero crossing -> output differential zero crossing
        set fh [open $bdir/$tag.wave]; set prev ""; set tin ""; set dl {}
        while {[gets $fh l] >= 0} { if {![string is double -strict [lindex $l 0]]} continue
            set tt [lindex $l 0]; set a [lindex $l 1]; set o [lindex $l 3]
            if {$prev ne ""} { lassign $prev t0 a0 o0
                if {$a0*$a < 0} { set tin [expr {$t0 + (0-$a0)/($a-$a0)*($tt-$t0)}] }
                if {$o0*$o < 0 && $tin ne ""} { lappend dl [expr {($t0 + (0-$o0)/($o-$o0)*($tt-$t0) - $tin)*1e12}]; set tin "" } }
            set prev [list $tt $a $o] }
        close $fh
        set tpd [expr {[llength $dl] ? [format %.0f [tcl::mathfunc::max {*}[lrange $dl 1 end]]] : "nan"}]
        set pw [expr {($ivt*$vt + $ivdd*$VDD)*1e3}]
        set vs ""; foreach {n c b e} $npnq { append vs [format "%s %.3f/%.3f " $n {*}$V($n)] }
        puts [format "%-5s %-4s %-9.3f %-9.3f %-9.3f %-8.2f %-8s %-7s %s" $t $vt $sw0 [expr {$ivt*1e3}] [expr {$ivdd*1e3}] $pw $tpd $fmax $vs]
    } }
}
puts "P = VT*IVT + VDD*IVDD of the UIB alone (loadctl and vref not included); tpd = worst of the measured edges"
puts "decks and raw data: $bdir"
