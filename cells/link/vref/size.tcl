#!/usr/bin/env tclsh
# SAPIX link/vref sizing bench.
# Netlists vref.sch with xschem (X form, top_is_subckt), writes ngspice decks under
# /work/main/build/link_vref_size/, runs ngspice -b, and parses the results in Tcl.
# Usage: tclsh size.tcl            (needs PDK_ROOT; sets PDK=ihp-sg13g2)
# Circuit: Q1 VBE multiplier (R/2 = 2 rppd units, R = 4 units), sink Rs = 2 units in parallel
# in series with Qd (diode-connected npn13G2) from E to VSS, Mp1 sg13_hv_pmos shunt VT->E.
# Everything printed is measured by this run; nothing is hard-coded.

set here  [file dirname [file normalize [info script]]]
set repo  [file normalize $here/../../..]
set bdir  $repo/build/link_vref_size
file mkdir $bdir
set ::env(PDK) ihp-sg13g2
set pdk $::env(PDK_ROOT)/ihp-sg13g2
file copy -force $pdk/libs.tech/ngspice/.spiceinit $bdir/.spiceinit

# ---- netlist the schematic (X form, as a .subckt)
exec xschem -n -s -q -x -r --rcfile $pdk/libs.tech/xschem/xschemrc \
    --tcl "set top_is_subckt 1" -o $bdir -N vref.spice $here/vref.sch >& $bdir/xschem.log
if {![file exists $bdir/vref.spice]} { error "xschem netlist failed, see $bdir/xschem.log" }

set corners {
    tt {mos_tt hbt_typ res_typ}
    ss {mos_ss hbt_wcs res_wcs}
}
set temps {-40 -25 0 25 50 75 100 125}
set vtlist {}
for {set i 0} {$i <= 10} {incr i} { lappend vtlist [format %.1f [expr {2.0 + 0.1*$i}]] }

proc run_corner {name libs} {
    global bdir temps
    lassign $libs mos hbt res
    set f [open $bdir/vref_$name.sp w]
    puts $f "* vref sizing bench, corner $name"
    puts $f ".lib cornerMOShv.lib $mos"
    puts $f ".lib cornerHBT.lib $hbt"
    puts $f ".lib cornerRES.lib $res"
    puts $f ".include vref.spice"
    puts $f "VT vt 0 2.5"
    puts $f "VSS vss 0 0"
    puts $f "X1 vt vref vss vref"
    puts $f ".control"
    foreach t $temps {
        set tag [string map {- m} $t]
        puts $f "set temp=$t"
        puts $f "dc VT 2.0 3.0 0.1"
        # columns: vt, vref, vt-vref, i(VT) supply, vce(Q1)=vt-v(x1.e), vbe(Q1)=vref-v(x1.e)
        puts $f "let ivt = -i(VT)"
        puts $f "let d = v(vt)-v(vref)"
        puts $f "let vce = v(vt)-v(x1.e)"
        puts $f "let vbe = v(vref)-v(x1.e)"
        # vbc(Q1) = vref-vt (Q1 saturates if > 0); vd = diode Qd voltage v(x1.d)
        puts $f "let vbc = v(vref)-v(vt)"
        puts $f "let vd = v(x1.d)"
        puts $f "wrdata res_${name}_$tag.dat v(vref) d ivt vce vbe vbc vd"
    }
    puts $f "quit"
    puts $f ".endc"
    puts $f ".end"
    close $f
    set cwd [pwd]; cd $bdir
    catch {exec ngspice -b vref_$name.sp > vref_$name.log 2>@1} err
    cd $cwd
    # parse: wrdata writes pairs (scale value) per vector
    set R {}
    foreach t $temps {
        set tag [string map {- m} $t]
        set fn $bdir/res_${name}_$tag.dat
        if {![file exists $fn]} { error "ngspice produced no $fn (see $bdir/vref_$name.log)" }
        set fh [open $fn]; set rows {}
        while {[gets $fh line] >= 0} {
            set line [string trim $line]
            if {$line eq "" || ![string is double [lindex $line 0]]} continue
            # x vref x d x ivt x vce x vbe x vbc x vd
            lappend rows [list [lindex $line 0] [lindex $line 1] [lindex $line 3] [lindex $line 5] [lindex $line 7] [lindex $line 9] [lindex $line 11] [lindex $line 13]]
        }
        close $fh
        dict set R $t $rows
    }
    return $R
}

set allmaxvce {-1 {}}
set allmaxi   {-1 {}}
set allminvbe {99 {}}
set allmaxvbc {-99 {}}
set allmind {99 {}}
set allmaxd {-99 {}}
foreach {cn libs} $corners {
    set R [run_corner $cn $libs]
    set RES($cn) $R
    dict for {t rows} $R {
        foreach r $rows {
            lassign $r vt vref d i vce vbe vbc vd
            if {$vbc > [lindex $allmaxvbc 0]} { set allmaxvbc [list $vbc "$cn T=$t VT=[format %.2f $vt]"] }
            if {$d < [lindex $allmind 0]} { set allmind [list $d "$cn T=$t VT=[format %.2f $vt]"] }
            if {$d > [lindex $allmaxd 0]} { set allmaxd [list $d "$cn T=$t VT=[format %.2f $vt]"] }
            if {$vce > [lindex $allmaxvce 0]} { set allmaxvce [list $vce "$cn T=$t VT=[format %.2f $vt]"] }
            if {$i > [lindex $allmaxi 0]} { set allmaxi [list $i "$cn T=$t VT=[format %.2f $vt]"] }
            if {$vbe < [lindex $allminvbe 0]} { set allminvbe [list $vbe "$cn T=$t VT=[format %.2f $vt]"] }
        }
    }
}

puts "=== vref: VT-VREF vs VT at 25 C (measured) ==="
puts [format "%-5s | %-28s | %-28s" VT "tt: VT-VREF  I(VT)  VCE(Q1)" "ss: VT-VREF  I(VT)  VCE(Q1)"]
set tt25 [dict get $RES(tt) 25]; set ss25 [dict get $RES(ss) 25]
for {set k 0} {$k < [llength $tt25]} {incr k} {
    lassign [lindex $tt25 $k] vt vr d i vce
    lassign [lindex $ss25 $k] vt2 vr2 d2 i2 vce2
    puts [format "%-5.2f | %7.1f mV %6.1f uA %5.3f V | %7.1f mV %6.1f uA %5.3f V" \
        $vt [expr {$d*1e3}] [expr {$i*1e6}] $vce [expr {$d2*1e3}] [expr {$i2*1e6}] $vce2]
}
foreach cn {tt ss} {
    set ds {}; foreach r [dict get $RES($cn) 25] { lappend ds [lindex $r 2] }
    puts [format "%s 25 C: VT-VREF spread over VT 2.0..3.0 = %.1f mV (min %.1f, max %.1f mV)" $cn \
        [expr {([tcl::mathfunc::max {*}$ds]-[tcl::mathfunc::min {*}$ds])*1e3}] \
        [expr {[tcl::mathfunc::min {*}$ds]*1e3}] [expr {[tcl::mathfunc::max {*}$ds]*1e3}]]
}

puts "\n=== vref: VREF drift over temperature $temps C (measured) ==="
foreach cn {tt ss} {
    foreach idx {0 5 10} {
        set vs {}; set line ""
        foreach t $temps {
            set r [lindex [dict get $RES($cn) $t] $idx]
            lappend vs [lindex $r 1]
            append line [format " %6.1f" [expr {[lindex $r 2]*1e3}]]
            set vtv [lindex $r 0]
        }
        puts [format "%s VT=%.1f: VREF %.4f..%.4f V, drift %.1f mV | VT-VREF(mV) by T:%s" $cn $vtv \
            [tcl::mathfunc::min {*}$vs] [tcl::mathfunc::max {*}$vs] \
            [expr {([tcl::mathfunc::max {*}$vs]-[tcl::mathfunc::min {*}$vs])*1e3}] $line]
    }
}
puts "\n=== limits (all corners, all T, VT 2.0..3.0) ==="
puts [format "max VCE(Q1) = %.3f V at %s (limit 1.4 V: %s)" [lindex $allmaxvce 0] [lindex $allmaxvce 1] \
    [expr {[lindex $allmaxvce 0] < 1.4 ? "OK" : "VIOLATED"}]]
puts [format "max supply current I(VT) = %.1f uA at %s" [expr {[lindex $allmaxi 0]*1e6}] [lindex $allmaxi 1]]
puts [format "min VBE(Q1) = %.3f V at %s (VBE = VREF - E)" [lindex $allminvbe 0] [lindex $allminvbe 1]]
puts [format "max VBC(Q1) = %.3f V at %s (Q1 saturated if > 0: %s)" [lindex $allmaxvbc 0] [lindex $allmaxvbc 1] \
    [expr {[lindex $allmaxvbc 0] < 0 ? "not saturated" : "SATURATED"}]]
set dmin [lindex $allmind 0]; set dmax [lindex $allmaxd 0]
puts [format "VT-VREF range = %.1f .. %.1f mV (min at %s, max at %s; band 320..440 mV: %s)" \
    [expr {$dmin*1e3}] [expr {$dmax*1e3}] [lindex $allmind 1] [lindex $allmaxd 1] \
    [expr {$dmin >= 0.320 && $dmax <= 0.440 ? "OK" : "VIOLATED"}]]
puts [format "I(VT) limit 250 uA: %s" [expr {[lindex $allmaxi 0] <= 250e-6 ? "OK" : "VIOLATED"}]]
puts "decks and raw data: $bdir"
