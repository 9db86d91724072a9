#!/usr/bin/env tclsh
# SAPIX link/loadctl sizing bench.
# Netlists loadctl.sch with xschem (X form, top_is_subckt), writes ngspice decks under
# /work/main/build/link_loadctl_size/, runs ngspice -b, parses the results in Tcl.
# VDD = 2.5 V, VT swept 2.0..3.0 V up and down (hysteresis check), T = -40/25/125 C, tt and ss.
# Everything printed is measured by this run; nothing is hard-coded.

set here  [file dirname [file normalize [info script]]]
set repo  [file normalize $here/../../..]
set bdir  $repo/build/link_loadctl_size
file mkdir $bdir
set ::env(PDK) ihp-sg13g2
set pdk $::env(PDK_ROOT)/ihp-sg13g2
file copy -force $pdk/libs.tech/ngspice/.spiceinit $bdir/.spiceinit
exec xschem -n -s -q -x -r --rcfile $pdk/libs.tech/xschem/xschemrc \
    --tcl "set top_is_subckt 1" -o $bdir -N loadctl.spice $here/loadctl.sch >& $bdir/xschem.log
if {![file exists $bdir/loadctl.spice]} { error "xschem netlist failed, see $bdir/xschem.log" }

set vdd 2.5
set corners { tt {mos_tt res_typ} ss {mos_ss res_wcs} }
set temps {-40 25 125}

proc readdat {fn} {
    set fh [open $fn]; set rows {}
    while {[gets $fh line] >= 0} {
        set line [string trim $line]
        if {$line eq "" || ![string is double [lindex $line 0]]} continue
        lappend rows [list [lindex $line 0] [lindex $line 1] [lindex $line 3] [lindex $line 5] [lindex $line 7]]
    }
    close $fh; return $rows
}

foreach {cn libs} $corners {
    lassign $libs mos res
    set f [open $bdir/loadctl_$cn.sp w]
    puts $f "* loadctl sizing bench, corner $cn\n.lib cornerMOShv.lib $mos\n.lib cornerRES.lib $res\n.include loadctl.spice"
    puts $f "VDD vdd 0 $vdd\nVT vt 0 2.5\nVSS vss 0 0\nX1 vdd vt v1 v2 vss loadctl\n.control"
    foreach t $temps {
        set tag [string map {- m} $t]
        puts $f "set temp=$t"
        foreach {dir a b s} {up 2.0 3.0 0.1 dn 3.0 2.0 -0.1} {
            puts $f "dc VT $a $b $s\nlet idd=-i(VDD)\nlet ivt=-i(VT)\nwrdata lc_${cn}_${tag}_$dir.dat v(v1) v(v2) idd ivt"
        }
    }
    puts $f "quit\n.endc\n.end"
    close $f
    set cwd [pwd]; cd $bdir
    catch {exec ngspice -b loadctl_$cn.sp > loadctl_$cn.log 2>@1}
    cd $cwd
    foreach t $temps { set tag [string map {- m} $t]
        foreach dir {up dn} { set D($cn,$t,$dir) [readdat $bdir/lc_${cn}_${tag}_$dir.dat] } }
}

set maxi 0; set maxiw ""; set mini 1; set miniw ""; set hyst 0; set hystw ""
foreach {cn libs} $corners {
    foreach t $temps {
        puts "=== loadctl $cn T=$t C, VDD=$vdd (up sweep; dn = down sweep V1/V2) ==="
        puts [format "%-5s %-7s %-7s %-8s %-8s %-8s %-8s %s" VT V1 V2 VDD-V1 VT-V2 IVDD(uA) IVT(uA) "dn:V1/V2"]
        set dn [lsort -real -index 0 $D($cn,$t,dn)]
        set k 0
        foreach r $D($cn,$t,up) {
            lassign $r vt v1 v2 idd ivt
            lassign [lindex $dn $k] vtd v1d v2d
            incr k
            puts [format "%-5.2f %-7.3f %-7.3f %-8.3f %-8.3f %-8.1f %-8.1f %.3f/%.3f" $vt $v1 $v2 \
                [expr {$vdd-$v1}] [expr {$vt-$v2}] [expr {$idd*1e6}] [expr {$ivt*1e6}] $v1d $v2d]
            set tot [expr {$idd+$ivt}]
            if {$tot > $maxi} { set maxi $tot; set maxiw "$cn T=$t VT=[format %.2f $vt]" }
            foreach {x w} [list $idd IVDD $ivt IVT] { if {$x < $mini} { set mini $x; set miniw "$w $cn T=$t VT=[format %.2f $vt]" } }
            set h [expr {max(abs($v1-$v1d), abs($v2-$v2d))}]
            if {$h > $hyst} { set hyst $h; set hystw "$cn T=$t VT=[format %.2f $vt]" }
        }
    }
}
puts [format "\nmax total supply current IVDD+IVT = %.1f uA at %s" [expr {$maxi*1e6}] $maxiw]
puts [format "most negative rail current (negative = current flowing into that rail) = %.3g A (%s)" $mini $miniw]
puts [format "max up/down sweep difference (hysteresis) = %.3f V at %s" $hyst $hystw]
puts "decks and raw data: $bdir"
