#!/usr/bin/env tclsh
# SAPIX sign-off: rebuild every cell from source into build/test, run every check, then
# the damage suite (each check shown to fail on a damaged copy). Prints a per-stage time
# table and ends with "N passed, N failed". Exit 1 on any failure.
#   usage: tclsh tests/run.tcl [BUILD_DIR]
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set B [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : "$root/build/test"}]
# ngspice jobs of the characteriser: the cores this run may use (nproc honours taskset; the
# OMP_NUM_THREADS=1 that make exports for ngspice would make it say 1), at least 2; the
# results do not depend on it (every deck runs on its own)
if {![info exists env(SAPIX_JOBS)]} {
    set np 2
    catch {set np [string trim [exec env -u OMP_NUM_THREADS nproc]]}
    set env(SAPIX_JOBS) [expr {max(2, $np)}]
}
file delete -force $B
file mkdir $B
# every parallel job's wall time (tests/common.tcl pool)
set env(SAPIX_POOL_LOG) $B/job-times.txt
# every aimed figure a step measures (tcl/aims.tcl, tests/aims.tsv)
set env(SAPIX_MEASURES) $B/measures.txt
set npass 0 ; set nfail 0 ; set failed {}
set stages {} ; set t0 [clock milliseconds]
source $root/tests/common.tcl

proc stage {name} {
    global stages t0 cur
    set now [clock milliseconds]
    if {[info exists cur]} { lappend stages [list $cur [expr {($now - $t0) / 1000.0}]] }
    set cur $name ; set t0 $now
    puts "== $name"
}
proc result {ok name {detail ""}} {
    global npass nfail failed
    if {$ok} { incr npass; puts "PASS $name" } else { incr nfail; lappend failed $name; puts "FAIL $name $detail" }
}
proc check {name args} {
    lassign [sh {*}$args] ok out
    result $ok $name [lindex [split $out \n] end]
    return $ok
}
# checks in parallel (tests/common.tcl pool): JOBS a list of {NAME COMMAND-LIST}; results
# are reported in the list's order (but those named in QUIET); returns the dict NAME -> {ok output code}
proc checks {jobs {quiet {}}} {
    set r [pool $jobs]
    foreach j $jobs {
        if {[lindex $j 0] in $quiet} continue
        lassign [dict get $r [lindex $j 0]] ok out
        result $ok [lindex $j 0] [lindex [split $out \n] end]
    }
    return $r
}
proc passed {r name} { return [expr {[dict exists $r $name] && [lindex [dict get $r $name] 0]}] }

# cells: kind/name for every folder with a layout source
set cells {}
foreach d [lsort [glob -nocomplain -type d cells/*/*]] {
    if {[file exists $d/[file tail $d].tcl]} { lappend cells [string range $d 6 end] }
}
stage build
checks [lmap c $cells {list "build $c" [list tclsh flow/build.tcl cells/$c [dir $c]]}]

set rows {}
foreach c $cells { if {[string match row/* $c]} { lappend rows $c } }
set gl {}
foreach c $rows { lappend gl [dir $c]/[nm $c].gds }

# the layout checks need only the build: kit DRC, kit LVS and extraction of every cell, the
# row cells' rings, the abutment array's DRC (the longest run, first) and the XOR against
# the kit's cells, one pool
stage layout
set jobs {}
if {[llength $rows]} {
    lassign [sh klayout -zz -r flow/abut.py -rd cells=[join $gl { }] -rd out=$B/abut.gds] ok out
    result $ok "abutment array built" $out
    if {$ok} {
        lappend jobs [list "drc abutment array (every row cell beside every other, flipped rows)" [list tclsh flow/drc.tcl $B/abut.gds sapix_abut $B/abut_drc]]
    }
}
# every cell's kit DRC in one run on a gallery of the cells (flow/drcall.tcl), one verdict
# per cell
lappend jobs [list drcall [list tclsh flow/drcall.tcl $B/drc_cells {*}[lmap c $cells {set x [dir $c]/[nm $c].gds}]]]
foreach c [concat [lsearch -all -inline -not $cells row/*] [lsearch -all -inline $cells row/*]] {
    lappend jobs [list "lvs $c" [list tclsh flow/lvs.tcl [dir $c]/[nm $c].gds [dir $c]/[nm $c].cdl [nm $c] [dir $c]/lvs]]
    lappend jobs [list "pex $c" [list tclsh flow/pex.tcl [dir $c]/[nm $c].gds [nm $c] [dir $c]/pex [dir $c]/[nm $c]_pex.spice {*}[ports $c]]]
}
foreach c $rows {
    lappend jobs [list "rings $c (closed ptap round NMOS, ntap round PMOS)" [list klayout -zz -r flow/ringcheck.py -rd gds=[dir $c]/[nm $c].gds -rd top=[nm $c]]]
    lappend jobs [list "template $c (0.48 um rails, NWell edge at 2.52, pins on the 0.48 grid, whole sites, 5.04 high)" [list klayout -zz -r flow/templatecheck.py -rd gds=[dir $c]/[nm $c].gds -rd top=[nm $c]]]
}
if {[llength $rows]} {
    lappend jobs [list "xor against every kit cell (Activ, GatPoly, Metal1): none equal" [list klayout -zz -r flow/xorkit.py -rd cells=[join $gl { }]]]
}
foreach c $cells {
    lappend jobs [list "lef pins and macro box on layout $c" [list klayout -zz -r flow/lefcheck.py -rd lef=[dir $c]/[nm $c].lef -rd gds=[dir $c]/[nm $c].gds -rd top=[nm $c]]]
}
set r [checks $jobs drcall]
lassign [dict get $r drcall] ok out
foreach c $cells {
    set ok [regexp -line "^DRC [nm $c]: clean$" $out]
    set l [lsearch -inline -regexp [split $out \n] "^DRC [nm $c]:"]
    result $ok "drc $c" [expr {$l eq "" ? [lindex [split $out \n] end] : $l}]
}

# everything that needs the extracted netlists, one pool, the longest runs first:
# characterisation at three corners, the demonstrator column's place and route, the
# every-cell P&R block, the supply-noise report, the column's simulations; the link
# blocks' benches (tt+ss) and budget checks, the row cells against the committed Verilog
# model (tt+ss). Each corner's characteriser runs SAPIX_JOBS ngspice decks of its own.
stage sim+liberty+pnr
set jobs {}
set specs {}
foreach c $rows { lappend specs cells/$c:[dir $c]/[nm $c]_pex.spice }
file mkdir $B/lib
set corners {tt ss ff}
if {[llength $rows]} {
    foreach corner $corners {
        lappend jobs [list "characterise $corner (extracted netlists)" [list env SAPIX_CHAR_DIR=$B/char tclsh flow/char.tcl $corner $B/lib/sapix_$corner.lib {*}$specs]]
    }
}
if {[llength $rows] && [file exists $B/link/uod1/uod1.gds]} {
    lappend jobs [list column [list env ROWDIR=$B/row LINKDIR=$B/link PNR_OUT=$B/pnr sh demo/column/pnr/run.sh $B/demonstrator.md]]
}
if {[llength $rows]} {
    lappend jobs [list pnr [list env ROWDIR=$B/row PNR_OUT=$B/pnr bash flow/pnr/run.sh pnr_block]]
    # the same block through OpenROAD-flow-scripts on the SAPIX platform, signed off, and on
    # the kit's ihp-sg13g2 platform for the comparison (flow/orfs/run.sh; one core each)
    lappend jobs [list orfs_sapix [list env ROWDIR=$B/row ORFS_OUT=$B/orfs NUM_CORES=1 bash flow/orfs/run.sh pnr_block sapix]]
    lappend jobs [list orfs_kit [list env ORFS_OUT=$B/orfs NUM_CORES=1 bash flow/orfs/run.sh pnr_block ihp-sg13g2]]
    lappend jobs [list "supply noise simulated for every row cell" [list env SAPIX_NOISE_DIR=$B/noise tclsh flow/noise.tcl $B/supply-noise.md {*}$specs]]
    # the characteriser on the kit's own cells (tests/cases/sg13g2_*, netlists in
    # tests/fixtures) at tt and ss, for flow/charcheck.tcl
    set kitcells [lmap d [lsort [glob -nocomplain -type d tests/cases/sg13g2_*]] {file tail $d}]
    set kitspecs [lmap k $kitcells {set x tests/cases/$k:tests/fixtures/$k/$k.spice}]
    foreach corner {tt ss} {
        lappend jobs [list kitchar_$corner [list env SAPIX_CHAR_DIR=$B/char_kit tclsh flow/char.tcl $corner $B/lib/kit_$corner.lib {*}$kitspecs]]
    }
}
# the issue-15 block set synthesised onto our Liberty and the kit's, OpenSTA periods (flow/blocks.tcl;
# the routed comparison is make bench)
lappend jobs [list blocks [list env SAPIX_JOBS=1 tclsh flow/blocks.tcl --check docs/blocks.md $B/blocks.md $B/blocks]]
lappend jobs [list demo [list sh demo/column/run.sh]]
# the Verilog models' timing checks (a short clock pulse, a setup violation) and an OpenSTA
# SDF annotated in Icarus (flow/vtiming.tcl)
lappend jobs [list vtiming [list tclsh flow/vtiming.tcl lib/verilog/sapix.v lib/liberty/sapix_tt.lib $B/vtiming]]
# plain checks: reported by name after the pool
set plain {}
foreach c $cells {
    if {[file exists cells/$c/bench.tcl]} {
        lappend plain [list "dc $c (extracted, tt+ss)" [list tclsh cells/$c/bench.tcl [dir $c]/[nm $c]_pex.spice [dir $c]/bench]]
    }
    if {[string match link/* $c]} {
        # one verdict per link block (a failing block does not hide the others)
        lappend plain [list "budget [nm $c] (VCE <= BVceo, device regions)" [list tclsh flow/budget.tcl check $B/budget/[nm $c] [dir $c]/[nm $c]_pex.spice:[nm $c]]]
    }
}
# the link's input chain at speed (issue 13): lsup into UOD1, both extracted, from a 1.2 V
# PRBS7 stream; its bit errors and Fmax are aims (flow/chain.tcl), the run must finish
if {[file exists $B/link/lsup/lsup.gds] && [file exists $B/link/uod1/uod1.gds]} {
    lappend plain [list "input chain lsup -> uod1 at speed (extracted, tt+ss)" [list tclsh flow/chain.tcl $B/link/lsup/lsup_pex.spice $B/link/uod1/uod1_pex.spice $B/chain]]
}
foreach c $rows {
    lappend plain [list "logic $c vs Verilog model (extracted, tt+ss)" [list tclsh flow/logic.tcl cells/$c [dir $c]/[nm $c]_pex.spice lib/verilog/sapix.v [dir $c]/logic]]
}
set r [pool [concat $jobs $plain]]
foreach j $plain {
    lassign [dict get $r [lindex $j 0]] ok out
    result $ok [lindex $j 0] [lindex [split $out \n] end]
}
# the link blocks' aimed figures, from their benches' results
check "link-block figures measured (flow/measures.tcl)" tclsh flow/measures.tcl $B/link

puts "-- liberty"
# the link blocks' Liberty (flow/linklib.tcl) from the benches run here, tt and ss, equal to
# the committed files
set linkcorners {}
if {[llength [lsearch -all -inline $cells link/*]]} {
    foreach corner {tt ss} {
        if {[check "link-block liberty written ($corner, from the benches)" tclsh flow/linklib.tcl $corner $B/lib/sapix_link_$corner.lib $B/link]} {
            result [lindex [sh cmp -s $B/lib/sapix_link_$corner.lib lib/liberty/sapix_link_$corner.lib] 0] "liberty committed == regenerated sapix_link_$corner"
            lappend linkcorners $corner
        }
    }
}
# the arc re-simulations run in the damage stage's pool
set arcjobs {}
foreach corner $corners {
    set name "characterise $corner (extracted netlists)"
    if {![dict exists $r $name]} continue
    lassign [dict get $r $name] ok out
    result $ok $name [lindex [split $out \n] end]
    if {!$ok} continue
    set new $B/lib/sapix_$corner.lib
    result [lindex [sh cmp -s $new lib/liberty/sapix_$corner.lib] 0] "liberty committed == regenerated $corner"
    lassign [sh sh -c "echo 'read_liberty $new' | sta -no_init -exit 2>&1"] ok out
    result [expr {$ok && ![regexp -nocase {warning|error} $out]}] "opensta reads sapix_$corner.lib with no warning" [lindex [split $out \n] 0]
    # every tool of the flow reads the committed Liberty (with the link blocks' of the corner)
    # with no warning: Yosys (read_liberty with and without -lib, synthesis with dfflibmap
    # and abc), OpenSTA (report_power on the synthesised block), OpenROAD (flow/libcheck.tcl)
    set ll [list lib/liberty/sapix_$corner.lib]
    if {$corner in $linkcorners} { lappend ll lib/liberty/sapix_link_$corner.lib }
    lassign [sh tclsh flow/libcheck.tcl $B/libcheck/$corner {*}$ll] ok out
    puts [join [lsearch -all -inline -regexp [split $out \n] {^(ok|FAIL) }] \n]
    result $ok "liberty read by yosys, opensta (report_power) and openroad with no warning ([join [lmap l $ll {file tail $l}] { + }])" [lindex [split $out \n] end]
    if {$corner eq "tt"} {
        # the row-vs-kit report from the Liberty (its ratios are aims: tests/aims.tsv)
        check "row-vs-kit report written, ratios measured" tclsh flow/rowsheet.tcl --report $B/row-vs-kit.md {*}[lmap c $rows {nm $c}]
    }
    lappend arcjobs [list "arc re-simulation within 10 % of the table ($corner, one arc per cell)" [list tclsh flow/arccheck.tcl lib/liberty/sapix_$corner.lib $corner {*}$specs]]
}
# every input pin's capacitance and every cell's leakage re-measured at tt (flow/pincheck.tcl)
if {[llength $rows]} {
    lappend arcjobs [list "liberty re-measured: every pin capacitance and cell leakage within 5 % (tt)" [list env SAPIX_CHAR_DIR=$B/char tclsh flow/pincheck.tcl lib/liberty/sapix_tt.lib tt {*}$specs]]
}
# the characteriser validated on the kit's own cells against the kit's Liberty, every table
# kind (flow/charcheck.tcl): timing, pin capacitance, leakage and internal power are aims
# (tests/aims.tsv), measured here; the check is that each cell was characterised and compared
foreach corner {tt ss} {
    if {![dict exists $r kitchar_$corner]} continue
    lassign [dict get $r kitchar_$corner] ok out
    result $ok "characteriser runs on the kit's cells ($corner: [llength $kitcells] cells)" [lindex [split $out \n] end]
    if {!$ok} continue
    lassign [sh tclsh flow/charcheck.tcl $B/lib/kit_$corner.lib {*}$kitcells -corner $corner] ok2 out2
    puts [join [lsearch -all -inline -regexp [split $out2 \n] {SUMMARY|^FAIL}] \n]
    result $ok2 "characteriser compared with the kit's Liberty on every table kind ($corner)" [lindex [split $out2 \n] end]
}

puts "-- noise"
# supply noise of every row cell (a report with no pass mark): regenerated from the
# extracted netlists, it must equal the committed docs/supply-noise.md
set name "supply noise simulated for every row cell"
if {[dict exists $r $name]} {
    lassign [dict get $r $name] ok out
    result $ok $name [lindex [split $out \n] end]
    if {$ok} { result [lindex [sh cmp -s $B/supply-noise.md docs/supply-noise.md] 0] "supply-noise report committed == regenerated" }
}

puts "-- pnr"
if {[dict exists $r pnr]} {
    # a block using every row cell, synthesised, placed and routed on our rows (flow/pnr)
    lassign [dict get $r pnr] ok out
    puts [join [lrange [split $out \n] end-12 end] \n]
    result [regexp {SAPIX-PNR: DRT violations 0\M} $out] "pnr_block routed with zero detailed-route violations"
    result [regexp {DRC pnr_block: clean} $out] "drc pnr_block (merged GDS, kit deck)"
    result [regexp {LVS pnr_block: match} $out] "lvs pnr_block (deep, against the routed netlist + cell schematics)"
    result [regexp {LVS fault pnr_block: caught} $out] "lvs pnr_block planted fault (mux2 inputs swapped in the routed netlist) caught"
    result [expr {[regexp {STA tt: worst slack max} $out] && [regexp {STA ss: worst slack max} $out] && ![regexp {negative slack|no timing report} $out]}] "opensta pnr_block meets its SDC at tt and ss"
    result $ok "pnr flow exit status"
    # Yosys dfflibmap put the behavioural register (4 bits, async clear) on sapix_dfrq_1
    set syn $B/pnr/pnr_block/pnr_block_syn.v
    set ndff 0
    if {[file exists $syn]} { set fh [open $syn]; set ndff [regexp -all {\msapix_dfrq_1\M} [read $fh]]; close $fh }
    result [expr {$ndff >= 4}] "yosys dfflibmap maps the block's register onto sapix_dfrq_1 ($ndff instances)"
}

puts "-- orfs"
if {[dict exists $r orfs_sapix]} {
    # pnr_block through OpenROAD-flow-scripts on our platform (flow/orfs/platform/sapix):
    # repair_design, CTS on our buffers, timing repair, routing, OpenRCX SPEF; then the merged
    # GDS through the kit DRC and LVS, sign-off STA at tt and ss (propagated clocks, SPEF)
    lassign [dict get $r orfs_sapix] ok out
    puts [join [lsearch -all -inline -regexp [split $out \n] {^(ORFS|==|[0-9]_)}] \n]
    result [regexp -line {^ORFS pnr_block sapix: DRT violations 0$} $out] "orfs pnr_block on the SAPIX platform routed with zero detailed-route violations"
    result [regexp -line {^ORFS DRC pnr_block: clean$} $out] "orfs drc pnr_block (ORFS DEF merged with the cells' GDS, kit deck)"
    result [regexp -line {^ORFS LVS pnr_block: match$} $out] "orfs lvs pnr_block (deep, against the ORFS netlist + cell schematics)"
    result [regexp -line {^ORFS LVS fault pnr_block: caught} $out] "orfs lvs pnr_block planted fault (a mux2's first two nets swapped in the netlist) caught"
    foreach c {tt ss} {
        result [expr {[regexp -line "^ORFS STA pnr_block sapix $c: setup \[0-9.\]+ hold \[0-9.\]+$" $out] && ![regexp -line "^ORFS STA $c: " $out]}] "orfs opensta pnr_block at $c meets its SDC (propagated clocks, SPEF on every loaded net, no slew or capacitance violation)"
    }
    result [regexp -line {^ORFS STA fault pnr_block: caught} $out] "orfs sta planted fault (SDC periods cut to a tenth) caught"
    result $ok "orfs flow exit status (sapix)"
}
if {[dict exists $r orfs_kit]} {
    lassign [dict get $r orfs_kit] ok out
    puts [join [lsearch -all -inline -regexp [split $out \n] {^(ORFS|==)}] \n]
    result $ok "orfs pnr_block on the kit's ihp-sg13g2 platform (routed, STA at typ and slow met)" [lindex [split $out \n] end]
    if {[passed $r orfs_sapix] && $ok} {
        # the block's figures beside the kit's; the ratios are aims (tests/aims.tsv)
        check "orfs block figures beside the kit's written, ratios measured (flow/orfs/blocks.tcl)" tclsh flow/orfs/blocks.tcl $B/orfs-blocks.md pnr_block:$B/orfs/pnr_block/sapix:$B/orfs/pnr_block/ihp-sg13g2
    }
}
puts "-- blocks"
# the block set: both syntheses and their OpenSTA periods ran, ratios measured (tests/aims.tsv
# block_area_syn/*, block_period_syn/*), docs/blocks.md's synthesised table equal to this run's
lassign [dict get $r blocks] ok out
puts [join [lsearch -all -inline -regexp [split $out \n] {^(FAIL|blocks:)}] \n]
result $ok "blocks synthesised onto our Liberty and the kit's, periods and ratios measured, docs/blocks.md synthesised table == regenerated" [lindex [split $out \n] end]

puts "-- verilog"
lassign [dict get $r vtiming] ok out
puts [join [lsearch -all -inline -regexp [split $out \n] {^(ok|FAIL|limits)}] \n]
result $ok "verilog timing checks raise the notifier (short clock pulse, setup), OpenSTA SDF annotated in Icarus" [lindex [split $out \n] end]

puts "-- demo"
# the demonstrator column (issue 7): RTL and gate-level sims of the readout, planted faults
lassign [dict get $r demo] ok out
puts [join [lrange [split $out \n] end-3 end] \n]
result [expr {$ok && [regexp -line {^PASS demo/column} $out]}] "demo column: rtl, synthesis, gate sims pass and every planted fault is caught"

puts "-- column"
# the demonstrator column placed and routed with the link blocks as hard macros (issue 7):
# demo/column/pnr/run.sh on the cells built here
if {[dict exists $r column]} {
    lassign [dict get $r column] ok out
    puts [join [lsearch -all -inline -regexp [split $out \n] {^(COLUMN|  READOUT)}] \n]
    result [regexp -line {^COLUMN drt 0$} $out] "column routed with zero detailed-route violations"
    result [regexp -line {^COLUMN drc clean$} $out] "drc column (merged GDS with the link macros, kit deck)"
    result [regexp -line {^COLUMN lvs match$} $out] "lvs column (deep, routed netlist + row-cell and link-block CDLs)"
    foreach c {tt ss} {
        result [regexp -line "^COLUMN sta $c: PERIOD \[0-9.\]+ setup \[0-9.\]+ hold \[0-9.\]+$" $out] "opensta column at $c: a period met (setup and hold >= 0)"
    }
    result [regexp -line {^COLUMN postroute sim: PASS tb_column} $out] "column post-route gate simulation (routed netlist, specify delays)"
    result [regexp -line {^  READOUT bits ok:} $out] "column analog readout: bits at UOD1 OUT = expected serial bits"
    result [regexp -line {^  READOUT swing ok:} $out] "column analog readout: swing at UOD1 OUT within the datasheet's window"
    result [regexp -line {^COLUMN fault column_uod1_ip_open: caught} $out] "column planted fault (UOD1 input cut from SOUT) caught by the readout check"
    result $ok "column flow exit status"
}

stage lef
foreach c $cells {
    if {[string match link/* $c]} {
        set ok [expr {[file exists lib/lef/[nm $c].lef] && [lindex [sh cmp -s lib/lef/[nm $c].lef [dir $c]/[nm $c].lef] 0]}]
        result $ok "lef committed == regenerated $c"
    }
}
if {[llength $rows]} {
    set ll {}
    foreach c $rows { lappend ll [dir $c]/[nm $c].lef }
    if {[check "row library lef written" tclsh flow/leflib.tcl $B/sapix_row.lef {*}$ll]} {
        result [lindex [sh cmp -s $B/sapix_row.lef lib/lef/sapix_row.lef] 0] "lef committed == regenerated sapix_row.lef"
    }
}

# xschem symbols: each generated from its schematic's pins (flow/symbol.tcl) equal to the
# committed one; a schematic placing several symbols netlisted with the kit's xschemrc and
# the README's one XSCHEM_LIBRARY_PATH line, every pin on its net (flow/symcheck.tcl)
file mkdir $B/sym
foreach c $cells {
    set ok [expr {[file exists cells/$c/[nm $c].sym] && [lindex [sh tclsh flow/symbol.tcl cells/$c $B/sym/[nm $c].sym] 0]
                  && [lindex [sh cmp -s $B/sym/[nm $c].sym cells/$c/[nm $c].sym] 0]}]
    result $ok "xschem symbol committed == generated from the schematic $c"
}
check "xschem symbols placed in a schematic netlist with every pin on its net (tests/cases/symbols_tb.sch)" tclsh flow/symcheck.tcl cells tests/cases/symbols_tb.sch $B/symcheck

# the Verilog models regenerated from the committed typical Liberty (flow/verilog.tcl)
if {[check "verilog models written" tclsh flow/verilog.tcl $B/sapix.v lib/liberty/sapix_tt.lib]} {
    result [lindex [sh cmp -s $B/sapix.v lib/verilog/sapix.v] 0] "verilog committed == regenerated sapix.v"
}

# ---- one arc per cell re-simulated against the committed tables, beside the damage suite:
# each case (tests/damage.tcl) damages a copy and names the checks that must fail
stage arcs+damage
set jobs {}
foreach case [lsort [glob -nocomplain tests/cases/*.damage]] {
    lappend jobs [list [file rootname [file tail $case]] [list tclsh tests/damage.tcl $B $case]]
}
set r [pool [concat $arcjobs $jobs]]
foreach j $arcjobs {
    lassign [dict get $r [lindex $j 0]] ok out
    result $ok [lindex $j 0] [lindex [split $out \n] end]
}
foreach j $jobs {
    lassign [dict get $r [lindex $j 0]] ok out
    set lines [split $out \n]
    set l [lsearch -inline -regexp $lines {^damage }]
    if {$l eq ""} { set l "damage [lindex $j 0]: [lindex $lines end]" }
    result $ok $l [lsearch -inline -regexp $lines {^missed by}]
}

stage done
puts "\nstage times (s):"
set tot 0
foreach s $stages { puts [format "  %-8s %7.1f" {*}$s]; set tot [expr {$tot + [lindex $s 1]}] }
puts [format "  %-8s %7.1f" total $tot]
# the run's own time is an aim on 2 cores (tests/aims.tsv): measured only on 2
source $root/tcl/aims.tcl
if {$env(SAPIX_JOBS) == 2} { aims::measure time_make_test "2 cores" [format %.0f $tot] }
# the list of figures not yet met, from this run's measures (and make's, when make ran here)
set mf $B/measures.txt
if {[file exists $root/build/make-measures.txt]} {
    set fh [open $root/build/make-measures.txt]; set mm [read $fh]; close $fh
    set fh [open $B/measures-all.txt w]; puts -nonewline $fh $mm
    if {[file exists $mf]} { set f2 [open $mf]; puts -nonewline $fh [read $f2]; close $f2 }
    close $fh
    set mf $B/measures-all.txt
}
puts ""
lassign [sh tclsh flow/aims.tcl tests/aims.tsv $mf $B/not-met.txt] ok out
puts $out
result $ok "aims: every measure names an aim, every aim of make test measured" [lindex [split $out \n] end]
if {[llength $failed]} { puts "failed: [join $failed {; }]" }
puts "$npass passed, $nfail failed"
exit [expr {$nfail > 0}]
