namespace eval cs {}
# Read a row cell's Liberty description (<cell>.char): returns a dict
#   functions {OUT EXPR ...}  arcs {{IN OUT UNATE} ...}  inputs {IN ...}  outputs {OUT ...}
# EXPR uses Liberty syntax (! & | ^ and parentheses; 0 and 1 for constants).
proc cs::read {file} {
    set d [dict create functions {} arcs {} inputs {} outputs {}]
    set fh [open $file]
    while {[gets $fh line] >= 0} {
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} continue
        set kw [lindex $line 0]
        switch -- $kw {
            function { dict lappend d functions [lindex $line 1] [join [lrange $line 2 end] " "]
                       dict lappend d outputs [lindex $line 1] }
            arc      { dict lappend d arcs [lrange $line 1 end] }
            default  { }
        }
    }
    close $fh
    set ins {}
    foreach {o e} [dict get $d functions] {
        foreach id [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $e] {
            if {[lsearch $ins $id] < 0} { lappend ins $id }
        }
    }
    foreach a [dict get $d arcs] { if {[lsearch $ins [lindex $a 0]] < 0} { lappend ins [lindex $a 0] } }
    dict set d inputs [lsort $ins]
    return $d
}
namespace eval cs {}
# Liberty function -> Verilog expression
proc cs::verilog {expr} {
    set e [string map {! ~} $expr]
    regsub -all {\m1\M} $e "1'b1" e
    regsub -all {\m0\M} $e "1'b0" e
    return $e
}
