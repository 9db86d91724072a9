# SAPIX hand-written OpenROAD flow. env: DESIGN, NETLIST, SDC, OUTDIR, PDK_ROOT, REPO, UTIL
# optional env: MACRO_LEFS (LEFs of hard macros, e.g. the link blocks), DESIGN_TCL (a design
# script defining the procs design_floorplan (replaces the default floorplan: die, core,
# macro placement), design_pins (replaces place_pins),
# design_connect (after global_connect) and/or design_supplies (called after pdngen: the macros' supply wiring))
# optional env for another cell library (flow/blocks.tcl routes the kit's cells with this same
# flow to compare): CELL_LEF, CELL_LIB, SITE, TAPCELL (empty: none), FILLERS, TIECELLS,
# TRACK_X_OFFSET, RAIL_W; PNR_SPEF=1 writes the global routes' parasitics to OUTDIR/DESIGN.spef
set design $::env(DESIGN)
set out    $::env(OUTDIR)
set repo   $::env(REPO)
proc opt {name default} { expr {[info exists ::env($name)] ? $::env($name) : $default} }
set techlef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $techlef
read_lef [opt CELL_LEF $repo/lib/lef/sapix_row.lef]
if {[info exists ::env(MACRO_LEFS)]} { foreach l $::env(MACRO_LEFS) { read_lef $l } }
if {[info exists ::env(DESIGN_TCL)] && $::env(DESIGN_TCL) ne ""} { source $::env(DESIGN_TCL) }
read_liberty [opt CELL_LIB $repo/lib/liberty/sapix_tt.lib]
read_verilog $::env(NETLIST)
link_design $design
read_sdc $::env(SDC)

# ---- floorplan --------------------------------------------------------------------------
if {[llength [info procs design_floorplan]]} {
    design_floorplan
} else {
    initialize_floorplan -utilization $::env(UTIL) -aspect_ratio 1.0 -core_space 4.8 -site [opt SITE sapix_site]
}
# tracks on our 0.48 um pin grid (x offset 0.24) and 0.42 um horizontal pitch
foreach l {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $l -x_offset [opt TRACK_X_OFFSET 0.24] -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
if {[llength [info procs design_pins]]} {
    design_pins
} else {
    place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.96
}

# ---- taps (no endcap cell in the library: taps only, no endcaps) -------------------------
set tapc [opt TAPCELL sapix_tap]
if {$tapc ne ""} { tapcell -distance 25 -tapcell_master $tapc }

# ---- PDN: Metal1 follow-pins, Metal4 vertical + Metal5 horizontal straps ----------------
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
# the row cells' body pins (the NWell and the substrate): to the rails by default, as the
# cells' own rings tie them (a design script may connect them to nets of their own)
add_global_connection -net VDD -pin_pattern {^VNW$} -power
add_global_connection -net VSS -pin_pattern {^VPW$} -ground
global_connect
if {[llength [info procs design_connect]]} { design_connect }
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal5}
add_pdn_stripe -grid core -layer Metal1 -width [opt RAIL_W 0.48] -followpins
add_pdn_stripe -grid core -layer Metal4 -width 1.6 -pitch 20.16 -offset 5.04
add_pdn_stripe -grid core -layer Metal5 -width 1.6 -pitch 20.16 -offset 5.04
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen
if {[llength [info procs design_supplies]]} { design_supplies }

# ---- placement --------------------------------------------------------------------------
# one empty site each side of a tie cell: with a neighbour abutting, the router found no
# access-pattern combination for the tie output (its Metal2 strap ends 0.11 from the edge)
set_placement_padding -masters [opt TIECELLS {sapix_tiehi sapix_tielo}] -left 1 -right 1
global_placement -density 0.5
# (no repair_tie_fanout: it re-places tie cells next to their loads, and next to the die-edge
# output ports that a tie cell drives here the router found no access to the tie pin)
detailed_placement
check_placement -verbose
report_design_area

# ---- routing ----------------------------------------------------------------------------
set_routing_layers -signal Metal2-Metal5
global_route -congestion_report_file $out/grt_congestion.rpt
if {[opt PNR_SPEF 0]} {
    # the global routes' parasitics from the tech LEF's layer R and C (OpenRCX needs a
    # pattern file the kit does not ship): the same estimate for any cell library
    estimate_parasitics -global_routing -spef_file $out/$design.spef
}
filler_placement [opt FILLERS {sapix_fill_4 sapix_fill_2 sapix_fill_1}]
check_placement -verbose
detailed_route -output_drc $out/drt.rpt -droute_end_iter 64 -verbose 0
set ndrc [detailed_route_num_drvs]
puts "SAPIX-PNR: DRT violations $ndrc"

# ---- outputs ------------------------------------------------------------------------------
report_design_area
report_cell_usage
write_def $out/$design.def
write_verilog $out/$design.v
write_verilog -include_pwr_gnd $out/${design}_pg.v
write_db $out/$design.odb
if {$ndrc != 0} { exit 1 }
