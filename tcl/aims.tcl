# The figures the library aims at (tests/aims.tsv) and the values a run measured.
# A step that measures an aimed figure calls aims::measure; flow/aims.tcl compares the
# run's measures with the aims and lists those not met.
namespace eval aims {}

# record one measured value: ID as in tests/aims.tsv (e.g. area_ratio/sapix_inv_1), CORNER
# the condition it was measured at (tt, ss, "2 cores", ...), VALUE a number. Appends a line
# to $SAPIX_MEASURES (set by make test) and prints it on stderr (stdout may be a document).
proc aims::measure {id corner value} {
    if {![string is double -strict $value]} { error "aims::measure $id: '$value' is not a number" }
    set line "$id\t$corner\t$value"
    if {[info exists ::env(SAPIX_MEASURES)] && $::env(SAPIX_MEASURES) ne ""} {
        set fh [open $::env(SAPIX_MEASURES) a]
        puts $fh $line
        close $fh
    }
    puts stderr "MEASURE $id $corner $value"
}

# the aims: a list of dicts {id figure op aim unit where}; '#' lines and the header skipped
proc aims::read {file} {
    set fh [open $file]; set t [::read $fh]; close $fh
    set rows {}
    foreach line [split $t \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 6} { error "$file: not 6 tab-separated fields: $line" }
        lassign $f id figure op aim unit where
        if {$id eq "id"} continue
        if {$op ni {<= >=} || ![string is double -strict $aim]} { error "$file: bad aim '$op $aim' in: $line" }
        lappend rows [dict create id $id figure $figure op $op aim $aim unit $unit where $where]
    }
    return $rows
}

# the measures: a list of {id corner value}; the last value of an id and corner wins
proc aims::measures {file} {
    set m [dict create]
    if {[file exists $file]} {
        set fh [open $file]; set t [::read $fh]; close $fh
        foreach line [split $t \n] {
            if {$line eq ""} continue
            lassign [split $line \t] id corner value
            dict set m [list $id $corner] $value
        }
    }
    set out {}
    dict for {k v} $m { lappend out [list {*}$k $v] }
    return $out
}

proc aims::met {op value aim} {
    return [expr {$op eq "<=" ? $value <= $aim : $value >= $aim}]
}
