# Sign-off STA (OpenSTA) of a routed ORFS result at one corner: the routed netlist, the
# Liberty of that corner, the flow's final SDC with propagated clocks, the SPEF that OpenRCX
# extracted with the kit's rules. env: LIB (Liberty files), NETLIST, DESIGN, SDC, SPEF
foreach l $::env(LIB) { read_liberty $l }
read_verilog $::env(NETLIST)
link_design $::env(DESIGN)
read_sdc $::env(SDC)
# every clock with a source pin propagated (a virtual clock has none)
foreach c [all_clocks] { if {[llength [get_property $c sources]]} { set_propagated_clock $c } }
read_spef $::env(SPEF)
# drivers the SPEF left without parasitics: those that drive a load count (a CTS dummy
# load's unconnected output does not)
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set ann [sta::redirect_string_end]
set bad {}
foreach line [split $ann \n] {
    set p [string trim $line]
    if {$p eq "" || [string match Found* $p]} continue
    set pin [get_pins -quiet $p]
    if {$pin eq ""} { set pin [get_ports -quiet $p] }
    set net [expr {$pin eq "" ? "" : [get_nets -quiet -of_objects $pin]}]
    if {$net ne "" && $net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] + [llength [get_ports -quiet -of_objects $net -filter "direction == output"]] > 0} {
        lappend bad $p
    }
}
puts "SPEF unannotated drivers with loads: [llength $bad] [join $bad { }]"
report_checks -path_delay max -digits 3 -fields {slew cap fanout}
report_checks -path_delay min -digits 3
# each clock's minimum period: register to register; a clock with no such path (a virtual
# clock of the ports) with its port paths, marked "(io)"
foreach clk [all_clocks] {
    set p [sta::find_clk_min_period $clk 0]; set name [get_name $clk]
    if {$p <= 0} { set p [sta::find_clk_min_period $clk 1]; append name "(io)" }
    puts [format "period_min %s %.4f" $name [sta::time_sta_ui $p]]
}
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_tns -digits 3
report_check_types -max_slew -max_capacitance -violators
# the Liberty's slew and capacitance limits (what repair_design is there for)
puts "DRV max_slew [sta::max_slew_violation_count] max_capacitance [sta::max_capacitance_violation_count]"
