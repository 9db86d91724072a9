# SAPIX Liberty helpers for tclsh: .char descriptions, Boolean functions, LEF size,
# a small Liberty reader (for checks) and table formatting.
namespace eval lib {
    # corner -> {mos-lib vdd temperature}
    variable corners {
        tt {mos_tt 1.20 25}
        ss {mos_ss 1.08 125}
        ff {mos_ff 1.32 -40}
    }
    # The kit's NLDM axes (libs.ref/sg13g2_stdcell/lib/*typ*.lib): input slew (ns, 20-80 %)
    # and output load (pF) for a drive-1 cell; loads scale with the drive strength.
    variable slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    variable loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    # slew thresholds (fraction of VDD) and delay threshold
    variable slo 0.2
    variable shi 0.8
    variable dth 0.5
    # Input waveform: the normalised output edge of a real predriver (lib::driver_wave),
    # stretched in time so that its 20-80 % time is the index slew.
    # Predriver: a chain of plain lv MOS inverters written in the deck (not a kit cell), each
    # nmos W/L 0.74/0.13 um, pmos 1.12/0.13 um (the devices of sapix_inv_1), every stage
    # loaded by fanout 4 (the next stage and 3 more inverters), fed by a fast linear ramp.
    # After three stages the edge no longer depends on that ramp (the chain's fixed point:
    # stage 3 and 5 20-80 % times agree to 0.1 %); stage 4's rising and falling edges are used.
    variable drv_stages 5
    variable drv_fanout 4
    variable drv_tap 4
    # a chord through the simulated edge may depart from it by at most this (fraction of VDD)
    variable drv_tol 0.001
}

# Simulate the predriver chain at a corner in DIR; returns a dict
#   rise {x0 y0 x1 y1 ...}  fall {x0 y0 ...}
# y the edge as a rising fraction of VDD (v/VDD for rise, 1 - v/VDD for fall), x the time
# from the edge's start in units of its own 20-80 % time, so that a source
# VDD * y((t - t0) / S) has a 20-80 % time of exactly S. The edge runs from the first time
# y leaves [-drv_tol, drv_tol] to the last time it is outside [1-drv_tol, 1+drv_tol]
# (so the Miller bump ahead of the edge is kept), then 0 and 1 exactly.
proc lib::driver_wave {mos vdd temp dir} {
    variable drv_stages; variable drv_fanout; variable drv_tap; variable drv_tol
    file mkdir $dir
    set s "* SAPIX predriver: chain of lv MOS inverters, fanout $drv_fanout\n.lib cornerMOSlv.lib $mos\n.temp $temp\n"
    append s ".subckt sapix_pdinv a y vdd vss\n"
    append s "xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06\n"
    append s "xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06\n.ends\n"
    append s "vdd vdd 0 $vdd\nvin n0 0 pulse(0 $vdd 0.1n 0.05n 0.05n 1.5n 3.2n)\n"
    for {set k 1} {$k <= $drv_stages} {incr k} {
        append s "x$k n[expr {$k-1}] n$k vdd 0 sapix_pdinv\n"
        if {$k > 1 && $drv_fanout > 1} { append s "xd$k n[expr {$k-1}] d$k vdd 0 sapix_pdinv m=[expr {$drv_fanout - 1}]\n" }
    }
    append s "xl n$drv_stages nl vdd 0 sapix_pdinv m=$drv_fanout\n"
    append s ".control\nset wr_singlescale\nset numdgt=9\ntran 2p 3.2n 0 2p\nwrdata drv.dat v(n$drv_tap)\nquit\n.endc\n.end\n"
    set fh [open $dir/drv.sp w]; puts -nonewline $fh $s; close $fh
    sp::run $dir drv.sp
    set t {}; set v {}
    set fh [open $dir/drv.dat]
    foreach line [split [read $fh] \n] {
        if {[llength $line] >= 2 && [string is double -strict [lindex $line 0]]} {
            lappend t [lindex $line 0]; lappend v [expr {[lindex $line 1] / $vdd}]
        }
    }
    close $fh
    # stage 4 (even) rises with the input's first edge (at 0.1 ns), falls with its second (1.65 ns)
    set split 1.65e-9
    set out {}
    foreach e {rise fall} {
        set tt {}; set yy {}
        foreach ti $t vi $v {
            if {($e eq "rise") != ($ti < $split)} continue
            lappend tt $ti; lappend yy [expr {$e eq "rise" ? $vi : 1.0 - $vi}]
        }
        set n [llength $tt]
        set a 0
        while {abs([lindex $yy $a]) <= $drv_tol} { incr a }
        set b [expr {$n - 1}]
        while {abs([lindex $yy $b] - 1.0) <= $drv_tol} { incr b -1 }
        incr a -1; incr b
        set t20 [lib::_cross $tt $yy $lib::slo]; set t80 [lib::_cross $tt $yy $lib::shi]
        set S [expr {$t80 - $t20}]; set t0 [lindex $tt $a]
        # greedy decimation: keep a point when the chord from the last kept one strays > tol
        set keep [list $a]; set k $a
        for {set m [expr {$a + 2}]} {$m <= $b} {incr m} {
            set ta [lindex $tt $k]; set ya [lindex $yy $k]; set tb [lindex $tt $m]; set yb [lindex $yy $m]
            set bad 0
            for {set q [expr {$k + 1}]} {$q < $m} {incr q} {
                set yl [expr {$ya + ($yb - $ya) * ([lindex $tt $q] - $ta) / ($tb - $ta)}]
                if {abs($yl - [lindex $yy $q]) > $drv_tol} { set bad 1; break }
            }
            if {$bad} { set k [expr {$m - 1}]; lappend keep $k }
        }
        lappend keep $b
        set pw {}
        foreach k $keep {
            set y [expr {$k == $a ? 0.0 : ($k == $b ? 1.0 : [lindex $yy $k])}]
            lappend pw [expr {([lindex $tt $k] - $t0) / $S}] $y
        }
        # rescale x so that the kept polyline itself has a 20-80 % time of exactly 1
        set S2 [lib::pwl_2080 $pw]
        set p2 {}
        foreach {x y} $pw { lappend p2 [format %.6g [expr {$x / $S2}]] [format %.6g $y] }
        dict set out $e $p2
    }
    return $out
}
# first time y crosses level (rising), linear interpolation
proc lib::_cross {t y lev} {
    for {set k 1} {$k < [llength $y]} {incr k} {
        if {[lindex $y $k] >= $lev && [lindex $y [expr {$k-1}]] < $lev} {
            set y0 [lindex $y [expr {$k-1}]]; set y1 [lindex $y $k]; set t0 [lindex $t [expr {$k-1}]]
            return [expr {$t0 + ([lindex $t $k] - $t0) * ($lev - $y0) / ($y1 - $y0)}]
        }
    }
    error "lib::_cross: level $lev not reached"
}
# 20-80 % time of a pwl edge {x y ...} (rising, first crossings)
proc lib::pwl_2080 {pw} {
    set x {}; set y {}
    foreach {a b} $pw { lappend x $a; lappend y $b }
    return [expr {[lib::_cross $x $y $lib::shi] - [lib::_cross $x $y $lib::slo]}]
}
# end of a pwl edge in units of its 20-80 % time
proc lib::pwl_end {pw} { return [lindex $pw end-1] }

proc lib::corner {c} {
    variable corners
    if {![dict exists $corners $c]} { error "unknown corner '$c' (tt|ss|ff)" }
    return [dict get $corners $c]
}

# Load axis (pF) for a drive strength: first point fixed (0.001), the others scaled.
proc lib::loads_for {drive} {
    variable loads
    set out [list [lindex $loads 0]]
    foreach l [lrange $loads 1 end] { lappend out [expr {$l * $drive}] }
    return $out
}

# ---------------------------------------------------------------- .char files
# Returns a dict: functions {OUT EXPR ...}, arcs {{rel out sense when} ...},
# drive, lef, power, ground, attrs {{name value} ...}
proc lib::read_char {file cell} {
    set d [dict create functions {} arcs {} drive {} lef {} power VDD ground VSS attrs {}]
    set fh [open $file]; set txt [read $fh]; close $fh
    set n 0
    foreach line [split $txt \n] {
        incr n
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        set kw [lindex $line 0]
        set rest [string trim [string range $line [string length $kw] end]]
        switch -- $kw {
            function {
                set out [lindex $rest 0]
                set expr [string trim [string range $rest [string length $out] end]]
                if {$expr eq ""} { error "$file:$n: function needs OUT EXPR" }
                dict lappend d functions $out $expr
            }
            arc {
                lassign $rest rel out sense
                if {$sense ni {positive_unate negative_unate}} {
                    error "$file:$n: arc sense must be positive_unate or negative_unate"
                }
                set when ""
                if {[llength $rest] > 3} {
                    if {[lindex $rest 3] ne "when" || [llength $rest] != 5} {
                        error "$file:$n: arc IN OUT SENSE ?when COND?"
                    }
                    set when [lindex $rest 4]
                }
                dict lappend d arcs [list $rel $out $sense $when]
            }
            drive  { dict set d drive $rest }
            lef    { dict set d lef [lib::envsubst $rest] }
            power  { dict set d power $rest }
            ground { dict set d ground $rest }
            attr   { dict lappend d attrs [list [lindex $rest 0] [lrange $rest 1 end]] }
            ff - latch { dict set d seq [lib::seqspec $kw $rest "$file:$n"] }
            default { error "$file:$n: unknown keyword '$kw'" }
        }
    }
    if {[dict get $d drive] eq ""} {
        if {[regexp {_([0-9]+)$} $cell -> k]} { dict set d drive $k } else { dict set d drive 1 }
    }
    return $d
}

# A sequential statement of a .char file:
#   ff IQ IQN next_state=EXPR clocked_on=PIN clear=!PIN ?preset=...?
#   latch IQ IQN preset=PIN clear=!PIN
# -> dict kind iq iqn next clock clear preset (absent keys empty). The clock is a plain pin
# (rising edge); clear/preset are a pin or its negation (the pin's active level).
proc lib::seqspec {kw rest where} {
    set d [dict create kind $kw iq [lindex $rest 0] iqn [lindex $rest 1] next "" clock "" clear "" preset ""]
    foreach kv [lrange $rest 2 end] {
        if {![regexp {^(next_state|clocked_on|clear|preset)=(.+)$} $kv -> k v]} { error "$where: bad $kw attribute '$kv'" }
        dict set d [dict get {next_state next clocked_on clock clear clear preset preset} $k] $v
    }
    if {$kw eq "ff" && ([dict get $d next] eq "" || ![regexp {^[A-Za-z_]\w*$} [dict get $d clock]])} {
        error "$where: ff needs next_state=EXPR and clocked_on=PIN"
    }
    foreach k {clear preset} {
        set v [dict get $d $k]
        if {$v ne "" && ![regexp {^!?[A-Za-z_]\w*$} $v]} { error "$where: $k must be PIN or !PIN" }
    }
    return $d
}
# {PIN ACTIVE_LEVEL} of a clear/preset expression ("!RN" -> {RN 0})
proc lib::ctl {e} {
    if {[string index $e 0] eq "!"} { return [list [string range $e 1 end] 0] }
    return [list $e 1]
}

# $NAME / ${NAME} -> environment value
proc lib::envsubst {s} {
    foreach {m a b} [regexp -all -inline {\$\{(\w+)\}|\$(\w+)} $s] {
        set n [expr {$a ne "" ? $a : $b}]
        if {![info exists ::env($n)]} { error "\$$n is not set" }
        set s [string map [list $m $::env($n)] $s]
    }
    return $s
}

# Cell SIZE from a LEF (single-cell or library LEF): returns {w h} in um.
proc lib::lef_size {file cell} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set in 0
    foreach line [split $txt \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> m]} { set in [expr {$m eq $cell}] }
        if {$in && [regexp {^\s*SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)} $line -> w h]} {
            return [list $w $h]
        }
    }
    error "no SIZE for MACRO $cell in $file"
}

# ---------------------------------------------------------------- Boolean functions
# Liberty function string -> Tcl expr over the array v(): ! & * | + ^ ( ) 0 1.
proc lib::fexpr {f} {
    set out ""
    foreach {all tok} [regexp -all -inline {\s*([A-Za-z_][A-Za-z0-9_]*|[!&*|+^()01'])} $f] {
        switch -- $tok {
            & - * { append out " && " }
            | - + { append out " || " }
            ^ { append out " ^ " }
            ! { append out "!" }
            ( - ) - 0 - 1 { append out $tok }
            ' { error "postfix ' not supported in '$f'" }
            default { append out "\$v($tok)" }
        }
    }
    return $out
}

# Evaluate function f with the pin values in dict vals: 0|1.
proc lib::feval {f vals} {
    array set v $vals
    return [expr "([lib::fexpr $f]) ? 1 : 0"]
}

proc lib::fpins {f} {
    set p {}
    foreach {all tok} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)} $f] {
        if {$tok ni $p} { lappend p $tok }
    }
    return $p
}

# A condition such as "B&!C" -> dict {B 1 C 0}
proc lib::cond2dict {c} {
    set d {}
    foreach t [split [regsub -all {\s} $c {}] &*] {
        if {$t eq ""} continue
        if {[string index $t 0] eq "!"} { dict set d [string range $t 1 end] 0 } else { dict set d $t 1 }
    }
    return $d
}

proc lib::dict2cond {d} {
    set t {}
    dict for {k v} $d { lappend t [expr {$v ? $k : "!$k"}] }
    return [join $t &]
}

# All 2^n assignments of the pins: list of dicts
proc lib::states {pins} {
    set out [list {}]
    foreach p $pins {
        set n {}
        foreach s $out { lappend n [dict merge $s [list $p 0]] [dict merge $s [list $p 1]] }
        set out $n
    }
    return $out
}

# Side-input state for an arc: the given condition, completed with the first assignment
# of the remaining inputs for which OUT follows REL with the arc's sense.
proc lib::arc_state {f inputs rel sense when} {
    set fixed [lib::cond2dict $when]
    set free {}
    foreach p $inputs { if {$p ne $rel && ![dict exists $fixed $p]} { lappend free $p } }
    foreach s [lib::states $free] {
        set s [dict merge $fixed $s]
        set y0 [lib::feval $f [dict merge $s [list $rel 0]]]
        set y1 [lib::feval $f [dict merge $s [list $rel 1]]]
        if {$y0 != $y1 && ($sense eq "positive_unate") == ($y1 == 1)} { return $s }
    }
    error "arc $rel: no side-input state makes '$f' switch $sense"
}

# ---------------------------------------------------------------- Liberty reader
# Parses a Liberty file into nested groups: {type args attrs children}, attrs a list
# of {name value} (complex attributes keep their parenthesised argument list).
proc lib::parse {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    regsub -all {/\*.*?\*/} $txt {} txt
    regsub -all {\\\n} $txt { } txt
    set toks [regexp -all -inline {"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+} $txt]
    set ::lib::_t $toks; set ::lib::_i 0
    set top [lib::_group]
    unset ::lib::_t
    return [lindex $top 3 0]
}
proc lib::_next {} { set t [lindex $::lib::_t $::lib::_i]; incr ::lib::_i; return $t }
proc lib::_peek {} { return [lindex $::lib::_t $::lib::_i] }
proc lib::_unq {s} { if {[string index $s 0] eq "\""} { return [string range $s 1 end-1] }; return $s }
proc lib::_group {{type ""} {args ""}} {
    set attrs {}; set kids {}
    while {$::lib::_i < [llength $::lib::_t]} {
        set name [lib::_next]
        if {$name eq "\}"} break
        if {$name eq ";"} continue
        set nx [lib::_next]
        if {$nx eq ":"} {
            set val ""
            while {[set t [lib::_next]] ne ";" && $t ne "\}" && $t ne ""} { append val [lib::_unq $t] }
            if {$t eq "\}"} { incr ::lib::_i -1 }
            lappend attrs [list $name $val]
        } elseif {$nx eq "("} {
            set a {}
            while {[set t [lib::_next]] ne ")"} { if {$t ne ","} { lappend a [lib::_unq $t] } }
            if {[lib::_peek] eq "\{"} {
                lib::_next
                lappend kids [lib::_group $name $a]
            } else {
                if {[lib::_peek] eq ";"} { lib::_next }
                lappend attrs [list $name $a]
            }
        }
    }
    return [list $type $args $attrs $kids]
}
proc lib::attr {g name} {
    foreach a [lindex $g 2] { if {[lindex $a 0] eq $name} { return [lindex $a 1] } }
    return ""
}
proc lib::kids {g type {arg *}} {
    set out {}
    foreach k [lindex $g 3] {
        if {[lindex $k 0] eq $type && [string match $arg [lindex $k 1 0]]} { lappend out $k }
    }
    return $out
}
# Values of a table group as a list of rows of numbers
proc lib::values {g} {
    foreach a [lindex $g 2] {
        if {[lindex $a 0] eq "values"} {
            set rows {}
            foreach r [lindex $a 1] { lappend rows [regexp -all -inline {[-0-9.eE+]+} $r] }
            return $rows
        }
    }
    error "table without values"
}
# Timing tables of one cell: dict "OUT REL KIND" -> rows (first timing group per pair)
proc lib::timing_tables {libg cell} {
    set c [lindex [lib::kids $libg cell $cell] 0]
    if {$c eq ""} { error "no cell $cell" }
    set out {}
    foreach p [lib::kids $c pin] {
        foreach t [lib::kids $p timing] {
            set rel [lib::attr $t related_pin]
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                foreach tb [lib::kids $t $kind] {
                    set key [list [lindex $p 1 0] $rel $kind]
                    if {![dict exists $out $key]} { dict set out $key [lib::values $tb] }
                }
            }
        }
    }
    return $out
}

# ---------------------------------------------------------------- formatting
proc lib::num {v} { return [format %.6g $v] }
proc lib::qlist {l} { set o {}; foreach v $l { lappend o [lib::num $v] }; return "\"[join $o {, }]\"" }
proc lib::table {ind name tmpl i1 i2 rows} {
    set s "$ind$name ($tmpl) \{\n"
    append s "$ind  index_1 ([lib::qlist $i1]);\n"
    append s "$ind  index_2 ([lib::qlist $i2]);\n"
    append s "$ind  values ( \\\n"
    set r {}
    foreach row $rows { lappend r "$ind    [lib::qlist $row]" }
    append s "[join $r ", \\\n"] \\\n$ind  );\n$ind\}\n"
    return $s
}

# ---------------------------------------------------------------- cells
# CELLDIR:NETLIST -> dict with name, char (see read_char), ports, inputs, outputs,
# sub (substrate ports, tied to ground), subckt (sanitised .subckt text), area.
proc lib::cell_setup {spec {root .}} {
    set k [string first : $spec]
    if {$k < 0} { error "argument '$spec' is not CELLDIR:NETLIST" }
    set dir [string range $spec 0 $k-1]; set net [string range $spec $k+1 end]
    set cell [file tail [file normalize $dir]]
    set ch [lib::read_char $dir/$cell.char $cell]
    set fl [sp::flatten $net $cell]
    set ports {}
    foreach p [dict get $fl ports] { lappend ports [lib::node $p] }
    set pw [dict get $ch power]; set gn [dict get $ch ground]
    foreach r [list $pw $gn] { if {$r ni $ports} { error "$cell: rail $r not a port of $net ($ports)" } }
    set outs [dict keys [dict get $ch functions]]
    set ins {}; set sub {}; set nw {}
    foreach p $ports {
        if {$p in [list $pw $gn] || $p in $outs} continue
        if {[string match -nocase sub* $p] || $p eq "VPW"} { lappend sub $p; continue }
        # the NWell body pin, tied to the power rail as the substrate ports to ground
        if {$p eq "VNW"} { lappend nw $p; continue }
        lappend ins $p
    }
    foreach o $outs { if {$o ni $ports} { error "$cell: output $o not a port of $net" } }
    set state {}
    if {[dict exists $ch seq]} { set state [list [dict get $ch seq iq] [dict get $ch seq iqn]] }
    dict for {o f} [dict get $ch functions] {
        foreach p [lib::fpins $f] { if {$p ni $ins && $p ni $state} { error "$cell: function of $o uses $p, not an input port" } }
    }
    foreach a [dict get $ch arcs] {
        if {[lindex $a 0] ni $ins || [lindex $a 1] ni $outs} { error "$cell: arc $a: unknown pin" }
    }
    set body [dict get $fl text]
    regsub -all {!} $body {_} body
    set subckt ".subckt $cell $ports\n$body\n.ends $cell\n"
    set lef [dict get $ch lef]
    # default: the cell's LEF written beside its netlist by the build (build/row or build/test/row)
    if {$lef eq ""} { set lef [file dirname [file normalize $net]]/$cell.lef }
    lassign [lib::lef_size $lef $cell] w h
    return [dict create name $cell char $ch ports $ports inputs $ins outputs $outs sub $sub \
        nwell $nw subckt $subckt area [expr {$w * $h}] power $pw ground $gn]
}
# Liberty pg_pins of the body pins: the NWell and the substrate (tied to VDD / VSS in every
# run here; voltage_map VNW and VPW in the library header)
proc lib::bodypg {c} {
    set s ""
    foreach {b t} {VNW nwell VPW pwell} {
        if {$b in [dict get $c ports]} {
            append s "    pg_pin ($b) \{\n      pg_type : $t;\n      physical_connection : device_layer;\n      voltage_name : \"$b\";\n    \}\n"
        }
    }
    return $s
}

# the bench node of port P of cell C: substrate and VPW on ground, VNW on power
proc lib::portnode {c p} {
    if {$p in [dict get $c sub]} { return [dict get $c ground] }
    if {[dict exists $c nwell] && $p in [dict get $c nwell]} { return [dict get $c power] }
    return $p
}
proc lib::node {p} { return [regsub -all {[^A-Za-z0-9_]} $p _] }

# Instance line and rails/sources common to every deck of a cell.
proc lib::bench {c mos vdd temp wave} {
    set s "* SAPIX characterisation: [dict get $c name]\n.lib cornerMOSlv.lib $mos\n"
    append s ".temp $temp\n"
    append s [dict get $c subckt]
    set nodes {}
    foreach p [dict get $c ports] { lappend nodes [lib::portnode $c $p] }
    append s "xdut $nodes [dict get $c name]\n"
    append s "vdd [dict get $c power] 0 $vdd\nvss [dict get $c ground] 0 0\n"
    # input waveform (see lib::driver_wave; WAVE is its result): control voltages w_t (the
    # 20-80 % time), w_c1/w_c2 (edge starts); per input a level l_<pin> and a switch s_<pin>;
    # v_<pin> measures its charge. Before an edge's start its pwl holds 0, after its end 1.
    foreach e {rise fall} {
        set pw [dict get $wave $e]
        set g($e) "-1e6, 0, [join $pw {, }], 1e6, 1"
    }
    append s "vw_t w_t 0 1e-9\nvw_c1 w_c1 0 1e-9\nvw_c2 w_c2 0 2e-9\nvbp w_bp 0 pulse(0 1 1e-9 1e-9 1e-9 1e-9 1)\nrbp w_bp 0 1e6\n"
    foreach i [dict get $c inputs] {
        append s "vl_$i l_$i 0 0\nvs_$i s_$i 0 0\n"
        append s "b_$i x_$i 0 v = v(l_$i) + v(s_$i)*$vdd*(pwl((time-v(w_c1))/v(w_t), $g(rise)) - pwl((time-v(w_c2))/v(w_t), $g(fall)))\n"
        append s "v_$i x_$i $i 0\n"
    }
    foreach o [dict get $c outputs] { append s "c_$o $o 0 1e-15\n" }
    return $s
}
