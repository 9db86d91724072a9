#!/usr/bin/env tclsh
# SAPIX link/uod1 pre-layout sizing bench (schematic netlist, no parasitics).
# Netlists uod1.sch with xschem (X form), writes ngspice decks under build/uod1_size/,
# runs ngspice -b and parses the results here. Every printed figure is measured by this run.
# Load: OUT -- 25 ohm -- VT (50 ohm line terminated at both ends) and CPAD to VSS.
# Input: IP/IPB complementary CMOS levels 0/VDD, TEDGE edges (ideal predriver).
set here  [file dirname [file normalize [info script]]]
set repo  [file normalize $here/../../..]
set blk   uod1
set bdir  $repo/build/${blk}_size
file mkdir $bdir
set ::env(PDK) ihp-sg13g2
set pdk $::env(PDK_ROOT)/ihp-sg13g2
file copy -force $pdk/libs.tech/ngspice/.spiceinit $bdir/.spiceinit
exec xschem -n -s -q -x -r --rcfile $pdk/libs.tech/xschem/xschemrc \
    --tcl "set top_is_subckt 1" -o $bdir -N $blk.spice $here/$blk.sch >& $bdir/xschem.log
if {![file exists $bdir/$blk.spice]} { error "xschem netlist failed, see $bdir/xschem.log" }

set VDD 2.5; set RT 25; set CPAD 0.3e-12; set TEDGE 50e-12
set corners {tt {mos_tt hbt_typ res_typ} ss {mos_ss hbt_wcs res_wcs}}
set temps {-40 25 125}
set vts {2.0 2.5 3.0}
set freqs {0.25e9 1e9 2e9 3e9 4e9 6e9}
# npn13G2 devices: name C B E (subcircuit-internal node names)
set npns {Q3 out vb x}
set argv0 [lindex $argv 0]
if {$argv0 eq "quick"} { set temps {25}; set corners {tt {mos_tt hbt_typ res_typ}} }

proc dut {} {
    return "X1 ip ipb vt vdd out 0 uod1\nRT vt out $::RT\nCP out 0 $::CPAD\nVDD vdd 0 $::VDD\n"
}
proc vce_lets {k} {
    set s ""
    foreach {n c b e} $::npns {
        set C [expr {$c eq "out" ? "v(out)" : "v(x1.$c)"}]
        append s "let vce_$n = $C - v(x1.$e)\nlet vbc_$n = v(x1.$b) - $C\n"
        append s "let m1 = vecmax(vce_$n)\nlet m2 = vecmax(vbc_$n)\necho NPN$k $n \$&m1 \$&m2\n"
    }
    return $s
}
proc deck {cn libs t vt} {
    lassign $libs mos hbt res
    set tag ${cn}_[string map {- m} $t]_$vt
    set f [open $::bdir/$tag.sp w]
    puts $f "* $::blk sizing $tag\n.lib cornerMOShv.lib $mos\n.lib cornerHBT.lib $hbt\n.lib cornerRES.lib $res"
    puts $f ".include $::blk.spice\n.temp $t\nVT vt 0 $vt"
    puts $f "VIP ip 0 DC 0\nVIPB ipb 0 DC $::VDD"
    puts $f [dut]
    puts $f ".option savecurrents\n.control\nset noaskquit"
    # DC states: ON = IP high (tail on, OUT low), OFF = IP low
    foreach {st a b} [list on $::VDD 0 off 0 $::VDD] {
        puts $f "alter VIP dc = $a\nalter VIPB dc = $b\nop"
        puts $f "let ivdd = -i(VDD)\nlet ivt = -i(VT)\nlet vo = v(out)\nlet ir = (v(vt)-v(out))/$::RT"
        puts $f "echo DC $st \$&vo \$&ivdd \$&ivt \$&ir"
        puts $f [vce_lets DC]
    }
    # transients: square wave at each frequency
    foreach fr $::freqs {
        set per [expr {1.0/$fr}]
        set np [expr {$fr < 0.5e9 ? 3 : 8}]
        set stop [expr {$np*$per}]
        set pw [expr {$per/2 - $::TEDGE}]
        puts $f "alter @VIP\[pulse\] = \[ 0 $::VDD 0 $::TEDGE $::TEDGE $pw $per \]"
        puts $f "alter @VIPB\[pulse\] = \[ $::VDD 0 0 $::TEDGE $::TEDGE $pw $per \]"
        puts $f "tran [expr {$per/200}] $stop"
        puts $f "meas tran vmax max v(out) from=[expr {$stop-2*$per}] to=$stop"
        puts $f "meas tran vmin min v(out) from=[expr {$stop-2*$per}] to=$stop"
        set fr0 [expr {$stop-2*$per}]
        puts $f "let prtv = (v(vt)-v(out))*(v(vt)-v(out))/$::RT"
        puts $f "meas tran pvdd avg i(VDD) from=$fr0 to=$stop\nmeas tran pvt avg i(VT) from=$fr0 to=$stop\nmeas tran prt avg prtv from=$fr0 to=$stop"
        puts $f "let pvdd = -pvdd*$::VDD\nlet pvt = -pvt*$vt"
        puts $f "echo TR $fr \$&vmax \$&vmin \$&pvdd \$&pvt \$&prt"
        if {$fr == [lindex $::freqs 0]} { puts $f "wrdata $tag.wave v(ip) v(out)" }
        puts $f [vce_lets TR]
    }
    puts $f "quit\n.endc\n.end"
    close $f
    return $tag
}
proc run {tag} {
    set cwd [pwd]; cd $::bdir
    catch {exec ngspice -b $tag.sp > $tag.log 2>@1}
    cd $cwd
    set fh [open $::bdir/$tag.log]; set log [read $fh]; close $fh
    return $log
}
# delay: IP 50% rise (VDD/2) -> OUT 50% fall, and IP fall -> OUT rise, at the lowest frequency
proc delays {tag vhi vlo} {
    set fh [open $::bdir/$tag.wave]; set rows {}
    while {[gets $fh l] >= 0} { if {[llength $l] >= 4 && [string is double -strict [lindex $l 0]]} { lappend rows [list [lindex $l 0] [lindex $l 1] [lindex $l 3]] } }
    close $fh
    set mid [expr {($vhi+$vlo)/2}]; set hv [expr {$::VDD/2}]
    set ev {}; set prev {}
    foreach r $rows {
        if {$prev ne ""} {
            lassign $prev t0 a0 o0; lassign $r t1 a1 o1
            foreach {x0 x1 th k} [list $a0 $a1 $hv in $o0 $o1 $mid out] {
                if {($x0-$th)*($x1-$th) < 0} {
                    set tc [expr {$t0 + ($th-$x0)/($x1-$x0)*($t1-$t0)}]
                    lappend ev [list $tc $k [expr {$x1 > $x0 ? "r" : "f"}]]
                }
            }
        }
        set prev $r
    }
    set dl {}; set last ""
    foreach e $ev { lassign $e tc k d
        if {$k eq "in"} { set last $tc } elseif {$last ne ""} { lappend dl [format %.0f [expr {($tc-$last)*1e12}]]; set last "" } }
    if {[llength $dl] < 2} { return {nan nan} }
    return [lrange $dl end-1 end]
}
set allvce {}; set alltr {}
foreach {cn libs} $corners {
    puts "\n=== $blk corner $cn ([join $libs {, }]), VDD=$VDD V, load $RT ohm to VT + $CPAD, input edges $TEDGE ==="
    puts [format "%-5s %-4s %-7s %-7s %-7s %-8s %-8s %-8s %-8s %-8s %-7s %-7s %-6s %s" T VT VOH VOL swing IVDDon IVTon IVDDoff IVToff Pchip50% tpHL tpLH Fmax "per npn: VCEmax/VBCmax DC (on+off), tr = transient peaks"]
    foreach t $temps { foreach vt $vts {
        set tag [deck $cn $libs $t $vt]
        set log [run $tag]
        array unset R; set vce {}
        foreach l [split $log \n] {
            if {[regexp {^DC (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> st vo iv it ir]} { set R($st) [list $vo $iv $it $ir] }
            if {[regexp {^TR (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> fr mx mn pv pt pr]} { set R(tr,$fr) [list $mx $mn $pv $pt $pr] }
            if {[regexp {^NPN(DC|TR) (\S+) (\S+) (\S+)} $l -> k n a b]} {
                if {![info exists V($k,$n)]} { set V($k,$n) {-9 -9} }
                if {$a > [lindex $V($k,$n) 0]} { lset V($k,$n) 0 $a }
                if {$b > [lindex $V($k,$n) 1]} { lset V($k,$n) 1 $b }
            }
        }
        if {![info exists R(on)] || ![info exists R(off)]} { puts "$tag: ngspice failed, see $bdir/$tag.log"; continue }
        lassign $R(off) voh ivdd0 ivt0; lassign $R(on) vol ivdd1 ivt1
        set sw [expr {$voh-$vol}]
        # Fmax: 70 % of the lowest-frequency swing, linear interpolation between measured points
        set f0 [lindex $freqs 0]; lassign $R(tr,$f0) mx mn pv pt pr
        set sw0 [expr {$mx-$mn}]; set pchip [expr {$pv+$pt-$pr}]
        set fmax ">[expr {[lindex $freqs end]/1e9}]G"; set pf $f0; set pa 1.0
        foreach fr [lrange $freqs 1 end] {
            lassign $R(tr,$fr) mx mn; set a [expr {($mx-$mn)/$sw0}]
            if {$a < 0.7} { set fmax [format %.2fG [expr {($pf + (0.7-$pa)/($a-$pa)*($fr-$pf))/1e9}]]; break }
            set pf $fr; set pa $a
        }
        lassign [delays $tag $voh $vol] d1 d2
        set vs ""
        foreach {n c b e} $npns { lassign $V(DC,$n) a b; lassign $V(TR,$n) a2 b2
            append vs [format "%s %.3f/%.3f tr %.3f/%.3f  " $n $a $b $a2 $b2]; lappend allvce [list $a $b $n $tag]; lappend alltr [list $a2 $b2 $n $tag] }
        array unset V
        puts [format "%-5s %-4s %-7.3f %-7.3f %-7.3f %-8.2f %-8.2f %-8.2f %-8.2f %-8.1f %-7s %-7s %-6s %s" $t $vt $voh $vol $sw \
            [expr {$ivdd1*1e3}] [expr {$ivt1*1e3}] [expr {$ivdd0*1e3}] [expr {$ivt0*1e3}] [expr {$pchip*1e3}] $d1 $d2 $fmax $vs]
    } }
}
set w [lindex [lsort -real -index 0 $allvce] end]; set wb [lindex [lsort -real -index 1 $allvce] end]
set w [lindex [lsort -real -index 0 $alltr] end]; set wb [lindex [lsort -real -index 1 $alltr] end]
puts [format "\ntransient peaks: max VCE %.3f V (%s %s), max VBC %.3f V (%s %s)" [lindex $w 0] [lindex $w 2] [lindex $w 3] [lindex $wb 1] [lindex $wb 2] [lindex $wb 3]]
set w [lindex [lsort -real -index 0 $allvce] end]; set wb [lindex [lsort -real -index 1 $allvce] end]
puts [format "DC (static on/off states): max VCE over all runs: %.3f V (%s %s); BVceo 1.4 V: %s" [lindex $w 0] [lindex $w 2] [lindex $w 3] [expr {[lindex $w 0] <= 1.4 ? "MET" : "NOT MET"}]]
puts [format "DC: max VBC over all runs: %.3f V (%s %s); limit 0.4 V: %s" [lindex $wb 1] [lindex $wb 2] [lindex $wb 3] [expr {[lindex $wb 1] <= 0.4 ? "MET" : "NOT MET"}]]
puts "columns: currents in mA (on = tail on, OUT low), Pchip = VDD*IVDD + VT*IVT - P(25 ohm) averaged over the lowest-frequency transient (50 % duty), delays in ps (IP 50 % -> OUT mid-swing; HL = OUT falling)"
puts "decks and raw data: $bdir"
