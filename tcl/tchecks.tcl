# Timing-check limits of a cell from its Liberty (flow/verilog.tcl writes them into the
# Verilog models; flow/vtiming.tcl drives the models past them). Needs tcl/liberty.tcl.
namespace eval tchk {}
# limits of the timing checks of one cell from the Liberty: a list of
#   {setuphold REFEDGE REF DATAEDGE DATA SETUP HOLD} {recrem DATAEDGE DATA REFEDGE REF REC REM}
#   {width EDGE PIN LIMIT} {period EDGE PIN LIMIT}
proc tchk::maxval {g} {
    set m ""
    foreach r [lib::values $g] { foreach v $r { if {$m eq "" || $v > $m} { set m $v } } }
    return $m
}
proc tchk::lim {v} { return [format %.4f [expr {$v eq "" || $v < 0 ? 0.0 : $v}]] }
proc tchk::checks {libg cell} {
    if {$libg eq ""} { return {} }
    set c [lindex [lib::kids $libg cell $cell] 0]
    if {$c eq ""} { return {} }
    set out {}
    foreach p [lib::kids $c pin] {
        set pin [lindex $p 1 0]
        if {[lib::attr $p direction] ne "input"} continue
        set con {}
        foreach t [lib::kids $p timing] {
            set tt [lib::attr $t timing_type]
            set rel [lib::attr $t related_pin]
            set rc ""; set fc ""
            foreach g [lib::kids $t rise_constraint] { set rc [tchk::maxval $g] }
            foreach g [lib::kids $t fall_constraint] { set fc [tchk::maxval $g] }
            if {[regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $tt -> kind e]} {
                dict set con $rel $kind [list [expr {$e eq "rising" ? "posedge" : "negedge"}] $rc $fc]
            } elseif {$tt eq "min_pulse_width"} {
                if {$rc ne ""} { lappend out [list width posedge $pin [tchk::lim $rc]] }
                if {$fc ne ""} { lappend out [list width negedge $pin [tchk::lim $fc]] }
            }
        }
        foreach rel [dict keys $con] {
            set k [dict get $con $rel]
            if {[dict exists $k setup] || [dict exists $k hold]} {
                foreach {kind} {setup hold} { if {![dict exists $k $kind]} { dict set k $kind [list [lindex [dict get $k [expr {$kind eq "setup" ? "hold" : "setup"}]] 0] 0 0] } }
                set re [lindex [dict get $k setup] 0]
                foreach de {posedge negedge} i {1 2} {
                    set su [lindex [dict get $k setup] $i]; set ho [lindex [dict get $k hold] $i]
                    if {$su eq "" && $ho eq ""} continue
                    lappend out [list setuphold $re $rel $de $pin [tchk::lim $su] [tchk::lim $ho]]
                }
            }
            if {[dict exists $k recovery] || [dict exists $k removal]} {
                foreach {kind} {recovery removal} { if {![dict exists $k $kind]} { dict set k $kind [list [lindex [dict get $k [expr {$kind eq "recovery" ? "removal" : "recovery"}]] 0] 0 0] } }
                set re [lindex [dict get $k recovery] 0]
                # the release edge of the control: the constraint given (rise or fall)
                foreach de {posedge negedge} i {1 2} {
                    set rv [lindex [dict get $k recovery] $i]; set rm [lindex [dict get $k removal] $i]
                    if {$rv eq "" && $rm eq ""} continue
                    lappend out [list recrem $de $pin $re $rel [tchk::lim $rv] [tchk::lim $rm]]
                }
            }
        }
        foreach {a e} {min_pulse_width_high posedge min_pulse_width_low negedge} {
            set v [lib::attr $p $a]
            if {$v ne ""} { lappend out [list width $e $pin [tchk::lim $v]] }
        }
        set v [lib::attr $p min_period]
        if {$v ne ""} { lappend out [list period posedge $pin [tchk::lim $v]] }
    }
    return $out
}
