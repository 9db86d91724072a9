# SAPIX output-driver bench (tclsh, sourced by cells/link/{cml,uod1}/bench.tcl after tcl/spice.tcl).
# A driver block has ports IP IPB (CMOS-level complementary inputs) VT VDD OUTP OUTN VSS
# (differential, cml) or IP VT VDD OUT VSS (single-ended, uod1; OUT is low when IP is high,
# like OUTN).
# Load on each output: RTERM to VT (a 50 ohm line terminated at both ends) and CPAD to VSS.
# drv::run BLOCK NETLIST OUTDIR LIMITS  runs, at tt and ss (two ngspice runs in parallel):
#   dc     -40/25/125 C, VT 2.0/2.5/3.0 V, both input states: VOH, VOL, swing, I(VDD), I(VT)
#   fmax   25 C, VT 2.0/2.5/3.0 V: square-wave input (edges TEDGE or a quarter period) at each of
#          FREQS, output peak-to-peak over the last period; Fmax = frequency where it falls to
#          70 % of the low-frequency swing (settled levels at the lowest frequency)
#   delay  from the lowest-frequency run at VT = 2.5 V: IP at VDD/2 -> OUTN mid-swing
#   prbs   25 C, VT = 2.5 V: PRBS7 at RATE, eye of OUTP - OUTN (height/width by drv::eye),
#          supply currents I(VDD) and I(VT): peak-to-peak and max |dI/dt| over a 10 ps
#          window; transient peaks of every npn13G2's VCE and VBC
# and writes OUTDIR/results.txt. Every figure is measured here.
namespace eval drv {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable VDD 2.5 RTERM 25.0 CPAD 0.3e-12 TEDGE 25e-12
    variable VTS {2.0 2.5 3.0} TEMPS {-40 25 125}
    variable FREQS {0.5e9 4e9 8e9 12e9 16e9 20e9 25e9}
}

# PRBS7 (x^7 + x^6 + 1, seed all ones): 127 bits
proc drv::prbs7 {} {
    set r 0x7f ; set bits {}
    for {set i 0} {$i < 127} {incr i} {
        set b [expr {(($r >> 6) ^ ($r >> 5)) & 1}]
        set r [expr {(($r << 1) | $b) & 0x7f}]
        lappend bits $b
    }
    return $bits
}

# PWL source text for a bit list: level hi/lo, UI, edge time
proc drv::pwl {bits ui edge hi lo {t0 0.2e-9}} {
    set pts [list 0 $lo]
    set prev $lo ; set t $t0
    foreach b $bits {
        set v [expr {$b ? $hi : $lo}]
        if {$v != $prev} { lappend pts [format %.5g $t] $prev [format %.5g [expr {$t + $edge}]] $v }
        set prev $v ; set t [expr {$t + $ui}]
    }
    set txt "PWL(" ; set n 0
    foreach {a b} $pts { append txt "$a $b " ; if {[incr n] % 8 == 0} { append txt "\n+ " } }
    return "[string trimright $txt]\n+ )"
}

# Eye of a uniformly sampled differential waveform {t v}: from t >= TSKIP. Returns
# {height width}: crossings of 0 give the crossing phase (mod UI); width = UI minus the
# crossings' peak-to-peak phase spread; height = lowest "1" minus highest "0" within
# +-5 % UI of the centre (crossing phase + UI/2).
proc drv::eye {rows ui tskip} {
    set ph {} ; set prev {}
    foreach r $rows {
        lassign $r t v
        if {$t < $tskip} { set prev $r; continue }
        if {$prev ne "" && [lindex $prev 1] * $v < 0} {
            lassign $prev t0 v0
            set tc [expr {$t0 + (0 - $v0) / ($v - $v0) * ($t - $t0)}]
            lappend ph [expr {fmod($tc, $ui) / $ui}]
        }
        set prev $r
    }
    if {[llength $ph] < 4} { return {0 0} }
    # circular mean of the crossing phase, then spread about it
    set sx 0 ; set sy 0
    foreach p $ph { set sx [expr {$sx + cos(6.283185307 * $p)}]; set sy [expr {$sy + sin(6.283185307 * $p)}] }
    set pm [expr {atan2($sy, $sx) / 6.283185307}]
    set dmin 1 ; set dmax -1
    foreach p $ph {
        set d [expr {$p - $pm}]
        set d [expr {$d - round($d)}]
        if {$d < $dmin} { set dmin $d } ; if {$d > $dmax} { set dmax $d }
    }
    set width [expr {(1.0 - ($dmax - $dmin)) * $ui}]
    set pc [expr {$pm + 0.5}]
    set hmin 1e9 ; set lmax -1e9
    foreach r $rows {
        lassign $r t v
        if {$t < $tskip} continue
        set d [expr {fmod($t, $ui) / $ui - $pc}]
        set d [expr {$d - round($d)}]
        if {abs($d) > 0.05} continue
        if {$v > 0} { if {$v < $hmin} { set hmin $v } } else { if {$v > $lmax} { set lmax $v } }
    }
    return [list [expr {$hmin - $lmax}] $width]
}

# Run decks in parallel (one ngspice each), then check each log like sp::run.
proc drv::runpar {dir decks} {
    sp::spiceinit $dir
    set ::env(PDK) ihp-sg13g2
    set cmd ""
    # stdout (the echoed results) and stderr (notes, warnings) in files of their own: written to
    # one file, a note on stderr was seen to land in the middle of an echoed line
    foreach d $decks { append cmd "ngspice -b $d > [file rootname $d].log 2> [file rootname $d].err & " }
    append cmd "wait"
    set cwd [pwd] ; cd $dir
    catch {exec sh -c $cmd}
    cd $cwd
    foreach d $decks {
        set fh [open $dir/[file rootname $d].log]; set log [read $fh]; close $fh
        set fh [open $dir/[file rootname $d].err]; append log \n [read $fh]; close $fh
        if {[regexp -line {^Error.*|.*fatal.*|.*Could not find.*|.*simulation\(s\) aborted.*} $log m]} { error "ngspice $d: $m" }
    }
}

proc drv::load {} {
    variable RTERM ; variable CPAD ; variable outs
    set t {}
    foreach o $outs { lappend t "RL$o VT $o $RTERM" "CL$o $o VSS $CPAD" }
    return [join $t \n]
}
# input sources: IP always, IPB when the block has it (SRC: DC/PULSE/PWL text for each)
proc drv::inputs {ip ipb} {
    set t "VIP IP 0 $ip"
    if {$::drv::diff} { append t "\nVIPB IPB 0 $ipb" }
    return $t
}

# the deck for one corner: DC states, Fmax transients, PRBS7 transient
proc drv::deck {block nl corner dir rate} {
    variable VDD ; variable TEDGE ; variable VTS ; variable TEMPS ; variable FREQS
    set f [open $dir/${block}_$corner.sp w]
    puts $f "* SAPIX $block driver bench ($corner)"
    puts $f [sp::libs $corner]
    puts $f $::drv::options
    puts $f [dict get $nl text]
    puts $f "VDD VDD 0 $VDD\nVSS VSS 0 0\nVT VT 0 2.5"
    puts $f [drv::inputs "DC 0 PULSE(0 $VDD 0 $TEDGE $TEDGE 1n 2n)" "DC $VDD PULSE($VDD 0 0 $TEDGE $TEDGE 1n 2n)"]
    variable neg ; variable pos
    puts $f [drv::load]
    puts $f ".control\nset noaskquit"
    foreach t $TEMPS {
        puts $f "set temp=$t"
        foreach vt $VTS {
            puts $f "alter VT dc = $vt"
            foreach {st a b} [list hi 0 $VDD lo $VDD 0] {
                # hi: IP low -> OUTN high
                puts $f "alter VIP dc = $a"
                if {$::drv::diff} { puts $f "alter VIPB dc = $b" }
                puts $f "op\nlet ivdd = -i(VDD)\nlet ivt = -i(VT)\nlet vn = v($neg)\nlet vp = v($pos)"
                puts $f "echo DC $t $vt $st \$&vn \$&vp \$&ivdd \$&ivt"
                foreach n $::drv::probes { puts $f "let pr = v($n)\necho NODE $t $vt $st $n \$&pr" }
            }
        }
    }
    puts $f "set temp=25"
    foreach vt $VTS {
        puts $f "alter VT dc = $vt"
        foreach fr $FREQS {
            set per [expr {1.0 / $fr}]
            set e [expr {min($TEDGE, $per / 4)}]
            set pw [expr {$per / 2 - $e}]
            set stop [expr {3 * $per}]
            puts $f "alter @VIP\[pulse\] = \[ 0 $VDD 0 $e $e $pw $per \]"
            if {$::drv::diff} { puts $f "alter @VIPB\[pulse\] = \[ $VDD 0 0 $e $e $pw $per \]" }
            set st [expr {min($per / 100, 2e-12)}]
            puts $f "tran [format %.4g $st] [format %.4g $stop] 0 [format %.4g $st]"
            puts $f "meas tran vmax max v($neg) from=[format %.4g [expr {2*$per}]] to=[format %.4g $stop]"
            puts $f "meas tran vmin min v($neg) from=[format %.4g [expr {2*$per}]] to=[format %.4g $stop]"
            # settled levels: OUTN at the end of each half period of the last period
            puts $f "meas tran vs1 find v($neg) at=[format %.5g [expr {2.5*$per - $e}]]"
            puts $f "meas tran vs2 find v($neg) at=[format %.5g [expr {3*$per - $e}]]"
            puts $f "echo TR $vt $fr \$&vmax \$&vmin \$&vs1 \$&vs2"
            if {$fr == [lindex $FREQS 0] && $vt == 2.5} {
                puts $f "linearize v(IP) v($neg)\nwrdata ${block}_${corner}_lf.dat v(IP) v($neg)"
            }
            puts $f "destroy all"
        }
    }
    puts $f "quit\n.endc\n.end"
    close $f
    # PRBS7 eye at VT = 2.5 V, 25 C: a deck of its own
    set f [open $dir/${block}_${corner}_prbs.sp w]
    puts $f "* SAPIX $block driver PRBS7 ($corner)"
    puts $f [sp::libs $corner]
    puts $f $::drv::options
    puts $f [dict get $nl text]
    set ui [expr {1.0 / $rate}]
    set bits [drv::prbs7]
    set nb {} ; foreach b $bits { lappend nb [expr {1 - $b}] }
    set stop [expr {0.2e-9 + 127 * $ui}]
    puts $f "VDD VDD 0 $VDD\nVSS VSS 0 0\nVT VT 0 2.5"
    puts $f [drv::inputs [drv::pwl $bits $ui $TEDGE $VDD 0] [drv::pwl $nb $ui $TEDGE $VDD 0]]
    puts $f [drv::load]
    puts $f ".control\nset noaskquit\nset temp=25"
    puts $f "tran 2p [format %.4g $stop] 0 2p"
    puts $f "let vd = [expr {$::drv::diff ? "v(OUTP) - v(OUTN)" : "v(OUT)"}]\nlet ivdd = -i(VDD)\nlet ivt = -i(VT)"
    set vecs {}
    foreach d $::drv::npns { lassign $d name c b e ; lappend vecs "v($c)-v($e)" "v($b)-v($c)" }
    puts $f "linearize vd ivdd ivt [join [lsort -unique [drv::nodes]] { }]"
    puts $f "wrdata ${block}_${corner}_prbs.dat vd ivdd ivt"
    puts $f "wrdata ${block}_${corner}_vce.dat [join $vecs { }]"
    puts $f "quit\n.endc\n.end"
    close $f
    if {$::drv::diff} { return [list ${block}_$corner.sp ${block}_${corner}_prbs.sp] }
    # a single-ended driver: the same stream inverted (the other driver of a differential pair
    # of two), for the pair's supply current
    set f [open $dir/${block}_${corner}_prbsn.sp w]
    puts $f "* SAPIX $block driver PRBS7 inverted ($corner)\n[sp::libs $corner]\n$::drv::options\n[dict get $nl text]"
    puts $f "VDD VDD 0 $VDD\nVSS VSS 0 0\nVT VT 0 2.5"
    puts $f [drv::inputs [drv::pwl $nb $ui $TEDGE $VDD 0] ""]
    puts $f [drv::load]
    puts $f ".control\nset noaskquit\nset temp=25\ntran 2p [format %.4g $stop] 0 2p"
    puts $f "let ivdd = -i(VDD)\nlet ivt = -i(VT)\nlinearize ivdd ivt\nwrdata ${block}_${corner}_prbsn.dat ivdd ivt\nquit\n.endc\n.end"
    close $f
    return [list ${block}_$corner.sp ${block}_${corner}_prbs.sp ${block}_${corner}_prbsn.sp]
}
proc drv::nodes {} {
    set n {}
    foreach d $::drv::npns { lappend n "v([lindex $d 1])" "v([lindex $d 2])" "v([lindex $d 3])" }
    return $n
}

# max |dI/dt| over a WIN window and peak-to-peak of column COL (uniform rows)
proc drv::didt {rows col win tskip} {
    set ts {} ; set is {}
    foreach r $rows { if {[lindex $r 0] >= $tskip} { lappend ts [lindex $r 0]; lappend is [lindex $r $col] } }
    set dt [expr {[lindex $ts 1] - [lindex $ts 0]}]
    set k [expr {max(1, int(round($win / $dt)))}]
    set m 0
    for {set i $k} {$i < [llength $is]} {incr i} {
        set d [expr {abs([lindex $is $i] - [lindex $is [expr {$i-$k}]]) / ($k * $dt)}]
        if {$d > $m} { set m $d }
    }
    return [list [expr {[sp::max $is] - [sp::min $is]}] $m [expr {([tcl::mathop::+ {*}$is]) / [llength $is]}]]
}

# The block's Verilog model (cells/link/<block>/<block>.v) evaluated in Icarus for IP = 0 and 1
# (IPB = not IP where the block has it): returns a dict {IP {output bit ...}}.
proc drv::model {block celldir out} {
    set ins [expr {$::drv::diff ? {IP IPB} : {IP}}]
    set tb [open $out/tb.v w]
    puts $tb "module tb; reg [join $ins {, }]; wire [join $::drv::outs {, }];"
    set conn {} ; foreach p [concat $ins $::drv::outs] { lappend conn ".$p\($p\)" }
    puts $tb "  $block dut ([join $conn {, }]);\n  initial begin"
    foreach ip {0 1} {
        puts $tb "    IP = $ip;[expr {$::drv::diff ? " IPB = [expr {1 - $ip}];" : ""}] #1"
        puts $tb "    \$display(\"V $ip[string repeat { %b} [llength $::drv::outs]]\", [join $::drv::outs {, }]);"
    }
    puts $tb "  end\nendmodule"
    close $tb
    exec iverilog -o $out/tb.vvp $celldir/$block.v $out/tb.v
    set m {}
    foreach l [split [exec vvp $out/tb.vvp] \n] {
        if {[regexp {^V (\d) (.*)$} $l -> ip bits]} { foreach o $::drv::outs b $bits { dict set m $ip $o $b } }
    }
    return $m
}

# Merge the fingers of one MOS: kpex lists every finger as a device. Fingers with the same
# gate, bulk, model, w and l and the same source/drain pair (either way round) become one
# device with m = number of fingers and the mean as/ad/ps/pd (so the total junction area and
# perimeter are kept; a finger listed the other way round has its as/ad and ps/pd swapped).
# Electrically the same netlist; it simulates several times faster.
proc drv::merge {text} {
    set keep {} ; set groups {} ; set order {}
    foreach l [split $text \n] {
        if {![regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:hv|lv)_[np]mos)\s+(.*)$} $l -> d g s b model rest]} { lappend keep $l; continue }
        set p {}
        foreach kv $rest { lassign [split $kv =] k v ; dict set p [string tolower $k] $v }
        if {![dict exists $p as]} { lappend keep $l ; continue }
        set swap [expr {[string compare $d $s] > 0}]
        if {$swap} { lassign [list $s $d] d s
            lassign [list [dict get $p ad] [dict get $p as] [dict get $p pd] [dict get $p ps]] a1 a2 p1 p2
            dict set p as $a1 ; dict set p ad $a2 ; dict set p ps $p1 ; dict set p pd $p2 }
        set key [list $d $g $s $b $model [dict get $p w] [dict get $p l]]
        if {![dict exists $groups $key]} { lappend order $key ; dict set groups $key {} }
        dict lappend groups $key $p
    }
    set n 0
    foreach key $order {
        lassign $key d g s b model w l
        set ps [dict get $groups $key] ; set m [llength $ps]
        set line "XMRG[incr n] $d $g $s $b $model w=$w l=$l"
        foreach k {as ad ps pd} {
            set sum 0.0 ; foreach p $ps { set sum [expr {$sum + [dict get $p $k]}] }
            append line " $k=[format %.5g [expr {$sum / $m}]]"
        }
        lappend keep "$line m=$m"
    }
    return [join $keep \n]
}

# The load-control block's extracted netlist, found above OUTDIR (<build>/link/loadctl/{pex,
# loadctl_pex}.spice, as make and make test write it), flattened with its internal nets and
# devices renamed so that it can sit beside another block's flattened netlist: a list of lines
# (ports VDD VT V1 V2 VSS keep their names).
proc drv::loadctl {out} {
    set lcnet ""
    set up [file normalize $out]
    for {set i 0} {$i < 5 && $lcnet eq ""} {incr i} {
        set up [file dirname $up]
        foreach c [list $up/loadctl $up/link/loadctl] { foreach n {pex.spice loadctl_pex.spice} {
            if {$lcnet eq "" && [file exists $c/$n]} { set lcnet $c/$n }
        } }
    }
    if {$lcnet eq ""} { error "no extracted loadctl netlist found above $out" }
    set lc [sp::flatten $lcnet loadctl]
    set txt {}
    foreach l [split [dict get $lc text] \n] {
        regsub -all {\mn_} $l {lc_n_} l
        # flow/pex.tcl's canonical internal nets n1, n2, ..
        regsub -all {\mn([0-9]+)\M} $l {lc_n\1} l
        regsub {^([A-Za-z])} $l {\1LC} l
        lappend txt $l
    }
    return $txt
}

# LIMITS: dict swmin swmax (single-ended swing, V), rate (PRBS bit rate); optional options
# (simulator options for this block's decks, e.g. a tighter charge tolerance)
proc drv::run {block netlist out limits} {
    variable VDD ; variable VTS ; variable TEMPS ; variable FREQS ; variable RTERM
    file mkdir $out
    set ::drv::options [expr {[dict exists $limits options] ? ".option [dict get $limits options]" : ""}]
    # optional probes: internal nets (labelled in the layout) whose DC voltages are reported
    set ::drv::probes [expr {[dict exists $limits probes] ? [dict get $limits probes] : {}}]
    set nl [sp::flatten $netlist $block]
    set ::drv::diff [expr {[lsearch [dict get $nl ports] OUTP] >= 0}]
    if {$::drv::diff} { set ::drv::outs {OUTP OUTN} ; set ::drv::neg OUTN ; set ::drv::pos OUTP } else { set ::drv::outs {OUT} ; set ::drv::neg OUT ; set ::drv::pos OUT }
    dict set nl text [drv::merge [dict get $nl text]]
    set ::drv::npns {}
    foreach d [sp::devices [dict get $nl text]] {
        if {[string match -nocase npn13G2* [lindex $d 1]]} { lappend ::drv::npns [list [lindex $d 0] {*}[lrange $d 2 4]] }
    }
    set rate [dict get $limits rate]
    set decks {}
    foreach corner {tt ss} { lappend decks {*}[drv::deck $block $nl $corner $out $rate] }
    drv::runpar $out $decks
    set fails {}
    set model [drv::model $block $::drv::root/cells/link/$block $out]
    set fh [open $out/results.txt w]
    puts $fh "load rterm $RTERM cpad [expr {$::drv::CPAD * 1e15}] rate [expr {$rate / 1e9}]"
    foreach corner {tt ss} {
        set lf [open $out/${block}_$corner.log]; set log [read $lf]; close $lf
        array unset D ; array unset T ; array unset S ; set NODES {}
        foreach l [split $log \n] {
            if {[regexp {^DC (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> t vt st vn vp ivdd ivt]} { set D($t,$vt,$st) [list $vn $vp $ivdd $ivt] }
            if {[regexp {^NODE (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> t vt st n v]} { lappend NODES "node $corner $t $vt $st $n [sp::fmt $v 4]" }
            if {[regexp {^TR (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $l -> vt fr mx mn s1 s2]} { set T($vt,$fr) [expr {$mx - $mn}]; set S($vt,$fr) [expr {abs($s1 - $s2)}] }
        }
        foreach t $TEMPS { foreach vt $VTS {
            if {![info exists D($t,$vt,hi)] || ![info exists D($t,$vt,lo)]} { error "$corner $t C VT=$vt: no DC result (see $out/${block}_$corner.log)" }
            lassign $D($t,$vt,hi) voh vpl ivdd1 ivt1
            lassign $D($t,$vt,lo) vol vph ivdd2 ivt2
            set sw [expr {$voh - $vol}]
            set swp [expr {$vph - $vpl}]
            # on-chip power: supplies minus what the two terminations take, mean of the states
            set k [expr {$::drv::diff ? 1 : 0}]
            if {$::drv::diff} { set swpt [sp::fmt $swp 3] } else { set swpt - }
            set pl1 [expr {(($vt-$voh)**2 + $k*($vt-$vpl)**2) / $RTERM}]
            set pl2 [expr {(($vt-$vol)**2 + $k*($vt-$vph)**2) / $RTERM}]
            set pchip [expr {(($VDD*$ivdd1 + $vt*$ivt1 - $pl1) + ($VDD*$ivdd2 + $vt*$ivt2 - $pl2)) / 2}]
            set psup [expr {(($VDD*$ivdd1 + $vt*$ivt1) + ($VDD*$ivdd2 + $vt*$ivt2)) / 2}]
            puts $fh "dc $corner $t $vt [sp::fmt $voh 3] [sp::fmt $vol 3] [sp::fmt $sw 3] $swpt [sp::fmt [expr {($ivdd1+$ivdd2)/2}] 2 1e3] [sp::fmt [expr {($ivt1+$ivt2)/2}] 2 1e3] [sp::fmt $pchip 1 1e3] [sp::fmt $psup 1 1e3]"
            # polarity: each output moves from IP = 0 to IP = 1 the way the Verilog model says,
            # by at least 0.1 V
            foreach o [lrange [list $::drv::neg $::drv::pos] 0 $k] v0 [lrange [list $voh $vpl] 0 $k] v1 [lrange [list $vol $vph] 0 $k] {
                set e [expr {[dict get $model 0 $o] - [dict get $model 1 $o]}]
                set mg [expr {$e * ($v0 - $v1)}]
                if {![info exists polmin($corner)] || $mg < $polmin($corner)} { set polmin($corner) $mg }
                if {$e == 0 || $mg < 0.1} { lappend fails "$corner $t C VT=$vt $o polarity: [sp::fmt $v0 3] V (IP=0) -> [sp::fmt $v1 3] V (IP=1), model [dict get $model 0 $o] -> [dict get $model 1 $o]" }
            }
            foreach s [lrange [list $sw $swp] 0 $k] n [lrange [list $::drv::neg $::drv::pos] 0 $k] {
                if {$s < [dict get $limits swmin] || $s > [dict get $limits swmax]} { lappend fails "$corner $t C VT=$vt $n swing [sp::fmt $s 3] V" }
            }
        } }
        puts $fh "polarity $corner [sp::fmt $polmin($corner) 3]"
        foreach l $NODES { puts $fh $l }
        foreach vt $VTS {
            set f0 [lindex $FREQS 0]
            if {![info exists T($vt,$f0)]} { error "$corner VT=$vt: no transient (see $out/${block}_$corner.log)" }
            # the low-frequency swing: settled levels at the lowest frequency
            set s0 $S($vt,$f0) ; set fmax "" ; set pf $f0 ; set pa 1.0
            puts $fh "lfswing $corner $vt [sp::fmt $s0 3] [sp::fmt $T($vt,$f0) 3]"
            foreach fr $FREQS {
                set a [expr {$T($vt,$fr) / $s0}]
                puts $fh "amp $corner $vt [format %.2f [expr {$fr/1e9}]] [sp::fmt $T($vt,$fr) 3] [format %.3f $a]"
                if {$fmax eq "" && $a < 0.7} { set fmax [format %.2f [expr {($pf + (0.7-$pa)/($a-$pa)*($fr-$pf))/1e9}]] }
                set pf $fr ; set pa $a
            }
            if {$fmax eq ""} { set fmax ">[format %.0f [expr {[lindex $FREQS end]/1e9}]]" }
            puts $fh "fmax $corner $vt $fmax"
        }
        # delay at the lowest frequency, VT = 2.5 V, 25 C
        set rows [sp::table $out/${block}_${corner}_lf.dat]
        set vo [sp::col $rows 2] ; set mid [expr {([sp::max $vo] + [sp::min $vo]) / 2}]
        set last "" ; set prev "" ; set dl {}
        foreach r $rows {
            if {$prev ne ""} {
                lassign $prev t0 a0 o0 ; lassign $r t1 a1 o1
                if {($a0 - $VDD/2) * ($a1 - $VDD/2) < 0} { set last [expr {$t0 + ($VDD/2-$a0)/($a1-$a0)*($t1-$t0)}]; set dir [expr {$a1 > $a0 ? "hl" : "lh"}] }
                if {$last ne "" && ($o0 - $mid) * ($o1 - $mid) < 0} {
                    lappend dl $dir [expr {$t0 + ($mid-$o0)/($o1-$o0)*($t1-$t0) - $last}] ; set last ""
                }
            }
            set prev $r
        }
        set tphl "" ; set tplh ""
        foreach {d v} $dl { if {$d eq "hl"} { set tphl [sp::fmt $v 1 1e12] } else { set tplh [sp::fmt $v 1 1e12] } }
        puts $fh "delay $corner $tphl $tplh"
        # PRBS7 eye and supply current
        set rows [sp::table $out/${block}_${corner}_prbs.dat]
        set ui [expr {1.0 / $rate}]
        set tskip [expr {0.2e-9 + 8 * $ui}]
        if {!$::drv::diff} {
            # single-ended: the threshold is the mean of the output over the analysed bits
            set sum 0.0 ; set n 0
            foreach r $rows { if {[lindex $r 0] >= $tskip} { set sum [expr {$sum + [lindex $r 1]}]; incr n } }
            set vth [expr {$sum / $n}]
            set r2 {} ; foreach r $rows { lappend r2 [lreplace $r 1 1 [expr {[lindex $r 1] - $vth}]] }
            set rows $r2
            puts $fh "eyeth $corner [sp::fmt $vth 3]"
        }
        lassign [drv::eye $rows $ui $tskip] eh ew
        puts $fh "eye $corner [sp::fmt $eh 3] [sp::fmt $ew 1 1e12] [sp::fmt [expr {$ew / $ui}] 3]"
        foreach col {2 3} rail {VDD VT} {
            lassign [drv::didt $rows $col 10e-12 $tskip] pp m avg
            puts $fh "istep $corner $rail [sp::fmt $pp 2 1e3] [sp::fmt $m 2 1e-6] [sp::fmt $avg 2 1e3]"
        }
        if {!$::drv::diff} {
            # a differential pair of two such drivers (complementary streams): supply currents summed
            set nrows [sp::table $out/${block}_${corner}_prbsn.dat]
            if {[llength $nrows] != [llength $rows]} { error "$corner: inverted PRBS run has [llength $nrows] points, not [llength $rows]" }
            set prow {}
            foreach r $rows q $nrows { lappend prow [list [lindex $r 0] 0 [expr {[lindex $r 2] + [lindex $q 1]}] [expr {[lindex $r 3] + [lindex $q 2]}]] }
            foreach col {2 3} rail {VDD VT} {
                lassign [drv::didt $prow $col 10e-12 $tskip] pp m avg
                puts $fh "istep2 $corner $rail [sp::fmt $pp 2 1e3] [sp::fmt $m 2 1e-6] [sp::fmt $avg 2 1e3]"
            }
        }
        set vrows [sp::table $out/${block}_${corner}_vce.dat]
        set i 1
        foreach d $::drv::npns {
            set vce [sp::max [sp::col $vrows $i]] ; set vbc [sp::max [sp::col $vrows [expr {$i+1}]]]
            puts $fh "vcepk $corner [lindex $d 0]/C=[lindex $d 1] [sp::fmt $vce 3] [sp::fmt $vbc 3]"
            incr i 2
        }
        if {$eh <= 0} { lappend fails "$corner PRBS7 eye closed at [expr {$rate/1e9}] Gb/s" }
    }
    puts $fh "fails [llength $fails]"
    foreach x $fails { puts $fh "fail $x" }
    close $fh
    return $fails
}
