# OpenSTA on the routed netlist, one Liberty corner. env: LIB (the row Liberty, then any macro Liberty files), NETLIST, DESIGN, SDC
# optional SPEF: the routed block's parasitics (flow/pnr/pnr.tcl with PNR_SPEF=1)
foreach l $::env(LIB) { read_liberty $l }
read_verilog $::env(NETLIST)
link_design $::env(DESIGN)
read_sdc $::env(SDC)
if {[info exists ::env(SPEF)] && $::env(SPEF) ne ""} { read_spef $::env(SPEF) }
report_checks -path_delay max -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
# register to register: the smallest clock period the worst register-to-register path allows
# (ideal clock: its period less the path's setup slack; port paths left out). OpenSTA 3.1's
# report_clock_min_period prints 0 here without -include_port_paths.
set r2r [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] -path_delay max -group_path_count 1]
if {[llength $r2r]} {
    set p [lindex $r2r 0]
    set ck [get_property $p endpoint_clock]
    puts [format "reg2reg period_min %.4f clock %s" [expr {[get_property $ck period] - [get_property $p slack]}] [get_property $ck name]]
}
