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
    # Input waveform: a linear ramp of duration T filtered by an RC of tau = wave_r * T
    # (wave_r 0: a plain linear ramp), T chosen so that the 20-80 % time is the index slew.
    variable wave_r 0.4
}

# 20-80 % time of the unit ramp (T = 1) through RC tau = r (numerically)
proc lib::rcr {x tau} { if {$x < 0} { set x 0 }; expr {$tau > 0 ? $x - $tau*(1 - exp(-$x/$tau)) : $x} }
proc lib::wave {t r} { expr {[lib::rcr $t $r] - [lib::rcr [expr {$t - 1.0}] $r]} }
proc lib::wave_2080 {r} {
    variable slo; variable shi
    set dt 1e-4; set t20 ""; set t80 ""
    for {set k 0} {$t80 eq ""} {incr k} {
        set t [expr {$k * $dt}]; set y [lib::wave $t $r]
        if {$t20 eq "" && $y >= $slo} { set t20 [expr {$t - $dt * ($y - $slo) / ($y - [lib::wave [expr {$t-$dt}] $r])}] }
        if {$y >= $shi} { set t80 [expr {$t - $dt * ($y - $shi) / ($y - [lib::wave [expr {$t-$dt}] $r])}] }
    }
    return [expr {$t80 - $t20}]
}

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
            default { error "$file:$n: unknown keyword '$kw' (sequential cells are not supported yet)" }
        }
    }
    if {[dict get $d drive] eq ""} {
        if {[regexp {_([0-9]+)$} $cell -> k]} { dict set d drive $k } else { dict set d drive 1 }
    }
    return $d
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
    set ins {}; set sub {}
    foreach p $ports {
        if {$p in [list $pw $gn] || $p in $outs} continue
        if {[string match -nocase sub* $p]} { lappend sub $p; continue }
        lappend ins $p
    }
    foreach o $outs { if {$o ni $ports} { error "$cell: output $o not a port of $net" } }
    dict for {o f} [dict get $ch functions] {
        foreach p [lib::fpins $f] { if {$p ni $ins} { error "$cell: function of $o uses $p, not an input port" } }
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
        subckt $subckt area [expr {$w * $h}] power $pw ground $gn]
}
proc lib::node {p} { return [regsub -all {[^A-Za-z0-9_]} $p _] }

# Instance line and rails/sources common to every deck of a cell.
proc lib::bench {c mos vdd temp} {
    set s "* SAPIX characterisation: [dict get $c name]\n.lib cornerMOSlv.lib $mos\n"
    append s ".temp $temp\n"
    append s [dict get $c subckt]
    set nodes {}
    foreach p [dict get $c ports] {
        if {$p in [dict get $c sub]} { lappend nodes [dict get $c ground] } else { lappend nodes $p }
    }
    append s "xdut $nodes [dict get $c name]\n"
    append s "vdd [dict get $c power] 0 $vdd\nvss [dict get $c ground] 0 0\n"
    # input waveform (see lib::wave): control voltages w_t (ramp time), w_tau (RC), w_c1/w_c2
    # (edge starts); per input a level l_<pin> and a switch s_<pin>; v_<pin> measures its charge.
    append s ".func rcr(x,tau) {max(x,0) - tau*(1 - exp(-max(x,0)/tau))}\n"
    append s "vw_t w_t 0 1e-9\nvw_tau w_tau 0 1e-12\nvw_c1 w_c1 0 1e-9\nvw_c2 w_c2 0 2e-9\nvbp w_bp 0 pulse(0 1 1e-9 1e-9 1e-9 1e-9 1)\nrbp w_bp 0 1e6\n"
    foreach i [dict get $c inputs] {
        append s "vl_$i l_$i 0 0\nvs_$i s_$i 0 0\n"
        append s "b_$i x_$i 0 v = v(l_$i) + v(s_$i)*$vdd/v(w_t)*(rcr(time-v(w_c1),v(w_tau)) - rcr(time-v(w_c1)-v(w_t),v(w_tau)) - rcr(time-v(w_c2),v(w_tau)) + rcr(time-v(w_c2)-v(w_t),v(w_tau)))\n"
        append s "v_$i x_$i $i 0\n"
    }
    foreach o [dict get $c outputs] { append s "c_$o $o 0 1e-15\n" }
    return $s
}
