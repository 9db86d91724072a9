#!/usr/bin/env tclsh
# The issue-15 block set against the kit: every tests/cases/blk_*.v synthesised with the same
# Yosys script (flow/pnr/synth.tcl) onto our Liberty and onto the kit's sg13g2_stdcell
# Liberty; standard-cell area (Yosys stat -liberty) and register-to-register period (OpenSTA,
# flow/pnr/sta.tcl, ideal clock, flow/pnr/blocks.sdc) compared at tt and ss.
#   tclsh flow/blocks.tcl [--check DOC] OUT.md WORK  synthesis + STA (make test); with
#       --check, DOC (the committed docs/blocks.md) must begin with OUT.md's text (its
#       synthesised table equals the regenerated one), else exit 1
#   tclsh flow/blocks.tcl --route OUT.md WORK        and each block placed and routed on both
#       libraries with flow/pnr (ours through flow/pnr/run.sh: zero route violations, kit DRC,
#       LVS, STA met; the kit's cells through the same flow/pnr/pnr.tcl with its LEF, site and
#       fillers): placed cell area and the period with the global routes' parasitics (make bench;
#       needs the row cells built: make)
# Ratios go to aims::measure (tests/aims.tsv: block_area_syn/*, block_period_syn/* and, routed,
# block_area/*, block_period/*). Exit 1 when a step fails or a routed check does not pass.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/common.tcl
source tcl/aims.tcl
set route 0; set against ""
if {[lindex $argv 0] eq "--route"} { set route 1; set argv [lrange $argv 1 end] }
if {[lindex $argv 0] eq "--check"} { set against [lindex $argv 1]; set argv [lrange $argv 2 end] }
if {[llength $argv] != 2} { puts stderr "usage: tclsh flow/blocks.tcl \[--route | --check DOC\] OUT.md WORK"; exit 2 }
lassign $argv outmd W
file mkdir $W
set W [file normalize $W]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set env(PDK) ihp-sg13g2
set kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set sdc flow/pnr/blocks.sdc
# the two libraries: Liberty per corner, the cells the script's tie and buffer steps use
set libs {sapix kit}
set lib(sapix,tt) lib/liberty/sapix_tt.lib
set lib(sapix,ss) lib/liberty/sapix_ss.lib
set lib(kit,tt) $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set lib(kit,ss) $kit/lib/sg13g2_stdcell_slow_1p08V_125C.lib
set cellenv(sapix) {}
set cellenv(kit) [list CELLS_TIEHI "sg13g2_tiehi L_HI" CELLS_TIELO "sg13g2_tielo L_LO" CELLS_BUF "sg13g2_buf_1 A X"]
set corners {tt ss}
set blocks [lmap f [lsort [glob tests/cases/blk_*.v]] { file rootname [file tail $f] }]
set fail {}

proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc r2r {rpt} {
    if {[regexp -line {^reg2reg period_min ([0-9.]+)} $rpt -> p]} { return $p }
    return ""
}
proc ratio {a b} { expr {($a eq "" || $b eq "" || $b == 0) ? "" : double($a) / $b} }
proc f {x {fmt %.2f}} { if {$x eq ""} { return - }; return [format $fmt $x] }

# ---- synthesis and STA, every block onto both libraries ----------------------------------
set jobs {}
foreach b $blocks {
    foreach l $libs {
        set d $W/syn/$l/$b; file mkdir $d
        lappend jobs [list $l/$b [list env DESIGN=$b RTL=tests/cases/$b.v LIB=$lib($l,tt) OUT=$d/${b}_syn.v {*}[lmap {k v} $cellenv($l) {string cat $k = $v}] \
            yosys -q -l $d/yosys.log -c flow/pnr/synth.tcl]]
    }
}
set res [pool $jobs]
set jobs {}
foreach b $blocks {
    foreach l $libs {
        set d $W/syn/$l/$b
        lassign [dict get $res $l/$b] ok out
        if {!$ok} { lappend fail "synthesis $b onto $l: [lindex [split $out \n] end]"; continue }
        set st [slurp $d/${b}_syn.v.stat]
        regexp {Chip area for module '\\?[^']*': ([0-9.]+)} $st -> area($l,$b)
        regexp -line {^\s+([0-9]+)\s+\S+\s+cells$} $st -> ncell($l,$b)
        # the cells used, most frequent first
        set use {}
        foreach {- n c} [regexp -all -inline -line {^\s+([0-9]+)\s+\S+\s+((?:sapix|sg13g2)_\S+)$} $st] { lappend use [list $c $n] }
        set used($l,$b) [lsort -integer -decreasing -index 1 $use]
        foreach c $corners {
            lappend jobs [list $l/$b/$c [list env LIB=$lib($l,$c) NETLIST=$d/${b}_syn.v DESIGN=$b SDC=$sdc sta -no_init -no_splash -exit flow/pnr/sta.tcl]]
        }
    }
}
set res [pool $jobs]
foreach b $blocks {
    foreach l $libs {
        foreach c $corners {
            if {![dict exists $res $l/$b/$c]} continue
            lassign [dict get $res $l/$b/$c] ok out
            set per($l,$b,$c) [r2r $out]
            if {!$ok || $per($l,$b,$c) eq ""} { lappend fail "STA $b ($l, $c): no register-to-register period" }
        }
    }
}

# ---- place and route (make bench) ---------------------------------------------------------
if {$route} {
    set rowdir [expr {[info exists env(ROWDIR)] ? $env(ROWDIR) : "build/row"}]
    set jobs {}
    foreach b $blocks {
        lappend jobs [list sapix/$b [list env ROWDIR=$rowdir PNR_OUT=$W/pnr/sapix bash flow/pnr/run.sh $b flow/pnr/blocks.cfg]]
        set d $W/pnr/kit/$b; file mkdir $d
        lappend jobs [list kit/$b [list env DESIGN=$b NETLIST=$W/syn/kit/$b/${b}_syn.v SDC=$sdc OUTDIR=$d REPO=$root UTIL=40 PNR_SPEF=1 \
            CELL_LEF=$kit/lef/sg13g2_stdcell.lef CELL_LIB=$lib(kit,tt) SITE=CoreSite TAPCELL= \
            FILLERS=sg13g2_fill_4\ sg13g2_fill_2\ sg13g2_fill_1 TIECELLS=sg13g2_tiehi\ sg13g2_tielo TRACK_X_OFFSET=0 RAIL_W=0.44 \
            openroad -no_init -exit -log $d/openroad.log flow/pnr/pnr.tcl]]
    }
    set res [pool $jobs]
    # each routed run's output beside its results
    dict for {k v} $res { set fh [open $W/pnr/$k.out w]; puts $fh [lindex $v 1]; close $fh }
    set jobs {}
    foreach b $blocks {
        # ours: run.sh's own checks (zero route violations, kit DRC, LVS, STA met at tt and ss)
        lassign [dict get $res sapix/$b] ok out
        set routed(sapix,$b) $ok
        foreach {pat what} {{SAPIX-PNR: DRT violations 0\M} "zero detailed-route violations"
                             {DRC \S+: clean} "kit DRC clean" {LVS \S+: match} "LVS match"} {
            if {![regexp $pat $out]} { lappend fail "$b on our rows: not $what"; set routed(sapix,$b) 0 }
        }
        if {!$ok} { lappend fail "$b on our rows: flow/pnr/run.sh failed: [lindex [split $out \n] end]" }
        set log [expr {[file exists $W/pnr/sapix/$b/openroad.log] ? [slurp $W/pnr/sapix/$b/openroad.log] : ""}]
        set parea(sapix,$b) [expr {[regexp {Design area ([0-9.]+) u} $log -> a] ? $a : ""}]
        foreach c $corners {
            set ppr(sapix,$b,$c) [expr {[regexp -line "^STA $c: .*reg2reg period_min (\[0-9.\]+)" $out -> p] ? $p : ""}]
        }
        # the kit's cells: routed with zero violations, then OpenSTA with the parasitics
        lassign [dict get $res kit/$b] ok out
        set d $W/pnr/kit/$b
        set log [expr {[file exists $d/openroad.log] ? [slurp $d/openroad.log] : ""}]
        set routed(kit,$b) [expr {$ok && [regexp {SAPIX-PNR: DRT violations 0\M} $log]}]
        if {!$routed(kit,$b)} { lappend fail "$b on the kit's cells: not routed with zero violations" }
        set parea(kit,$b) [expr {[regexp {Design area ([0-9.]+) u} $log -> a] ? $a : ""}]
        foreach c $corners {
            lappend jobs [list kit/$b/$c [list env LIB=$lib(kit,$c) NETLIST=$d/$b.v DESIGN=$b SDC=$sdc SPEF=$d/$b.spef \
                sta -no_init -no_splash -exit flow/pnr/sta.tcl]]
        }
    }
    set res [pool $jobs]
    foreach b $blocks {
        foreach c $corners {
            set ppr(kit,$b,$c) ""
            if {[dict exists $res kit/$b/$c]} { set ppr(kit,$b,$c) [r2r [lindex [dict get $res kit/$b/$c] 1]] }
            foreach l $libs { if {$ppr($l,$b,$c) eq ""} { lappend fail "routed STA $b ($l, $c): no register-to-register period" } }
        }
    }
}

# ---- measures and the report ----------------------------------------------------------------
foreach b $blocks {
    set ar [ratio [lindex [array get area sapix,$b] 1] [lindex [array get area kit,$b] 1]]
    if {$ar ne ""} { aims::measure block_area_syn/$b tt [format %.3f $ar] }
    foreach c $corners {
        set pr [ratio [lindex [array get per sapix,$b,$c] 1] [lindex [array get per kit,$b,$c] 1]]
        if {$pr ne ""} { aims::measure block_period_syn/$b $c [format %.3f $pr] }
    }
    if {$route} {
        set ar [ratio $parea(sapix,$b) $parea(kit,$b)]
        if {$ar ne ""} { aims::measure block_area/$b tt [format %.3f $ar] }
        foreach c $corners {
            set pr [ratio $ppr(sapix,$b,$c) $ppr(kit,$b,$c)]
            if {$pr ne ""} { aims::measure block_period/$b $c [format %.3f $pr] }
        }
    }
}

set o [open $outmd w]
puts $o "# RTL blocks on our rows against the kit's cells (generated by flow/blocks.tcl)"
puts $o ""
puts $o "The blocks (`tests/cases/blk_*.v`, written here) synthesised by the same Yosys script"
puts $o "(`flow/pnr/synth.tcl`) onto `lib/liberty/sapix_tt.lib` and onto the kit's"
puts $o "`sg13g2_stdcell_typ_1p20V_25C.lib`. Area: Yosys `stat -liberty` (cell area, um^2)."
puts $o "Period: the worst register-to-register path (OpenSTA, `flow/pnr/sta.tcl`: clock period"
puts $o "less the setup slack; ideal clock, no clock tree on either library; pin loads only) at tt"
puts $o "(ours sapix_tt, kit typ 1.20 V 25 C) and ss (ours sapix_ss, kit slow 1.08 V 125 C), ns."
puts $o "Aims (tests/aims.tsv): area within 1.33x the kit's, period within 1.10x."
puts $o ""
puts $o "## Synthesised (make test)"
puts $o ""
puts $o "| block | cells ours | cells kit | area ours | area kit | area ratio | period tt ours | kit | ratio | period ss ours | kit | ratio |"
puts $o "|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach b $blocks {
    set row "| $b | [lindex [array get ncell sapix,$b] 1] | [lindex [array get ncell kit,$b] 1]"
    set as [lindex [array get area sapix,$b] 1]; set ak [lindex [array get area kit,$b] 1]
    append row " | [f $as %.0f] | [f $ak %.0f] | [f [ratio $as $ak]]"
    foreach c $corners {
        set ps [lindex [array get per sapix,$b,$c] 1]; set pk [lindex [array get per kit,$b,$c] 1]
        append row " | [f $ps %.3f] | [f $pk %.3f] | [f [ratio $ps $pk]]"
    }
    puts $o "$row |"
}
puts $o ""
puts $o "Cells used (count), ours and the kit's:"
puts $o ""
foreach b $blocks {
    foreach l $libs {
        set u [lindex [array get used $l,$b] 1]
        puts $o "- $b, $l: [join [lmap x $u {format {%s %d} [regsub {^(sapix|sg13g2)_} [lindex $x 0] {}] [lindex $x 1]}] {, }]"
    }
}
if {$route} {
    puts $o ""
    puts $o "## Placed and routed (make bench)"
    puts $o ""
    puts $o "flow/pnr on both libraries (utilisation 40 %, same floorplan and router settings; ours"
    puts $o "with tap cells, the kit's cells tap themselves). Area: placed cell area (OpenROAD"
    puts $o "`report_design_area` before fillers, um^2). Period: as above with the global routes'"
    puts $o "parasitics (`estimate_parasitics -global_routing`, the tech LEF's layer R and C). Ours"
    puts $o "also through the routed sign-off of flow/pnr/run.sh (kit DRC, LVS, STA met)."
    puts $o ""
    puts $o "| block | routed ours | routed kit | area ours | area kit | area ratio | period tt ours | kit | ratio | period ss ours | kit | ratio |"
    puts $o "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach b $blocks {
        set row "| $b | [expr {$routed(sapix,$b) ? "DRC/LVS clean" : "FAILED"}] | [expr {$routed(kit,$b) ? "0 violations" : "FAILED"}]"
        append row " | [f $parea(sapix,$b) %.0f] | [f $parea(kit,$b) %.0f] | [f [ratio $parea(sapix,$b) $parea(kit,$b)]]"
        foreach c $corners {
            append row " | [f $ppr(sapix,$b,$c) %.3f] | [f $ppr(kit,$b,$c) %.3f] | [f [ratio $ppr(sapix,$b,$c) $ppr(kit,$b,$c)]]"
        }
        puts $o "$row |"
    }
}
close $o
if {$against ne ""} {
    if {![file exists $against] || [string first [slurp $outmd] [slurp $against]] != 0} {
        lappend fail "$against: its synthesised part differs from the regenerated $outmd"
    }
}
foreach x $fail { puts "FAIL $x" }
puts "blocks: [llength $blocks] blocks, [expr {$route ? "synthesised and routed" : "synthesised"}] on both libraries, [llength $fail] failure(s); $outmd"
exit [expr {[llength $fail] ? 1 : 0}]
