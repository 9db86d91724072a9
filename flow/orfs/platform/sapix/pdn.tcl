# SAPIX power grid: Metal1 follow-pins on the 0.48 um rails of the 5.04 um rows, Metal4
# vertical and Metal5 horizontal straps (20.16 um pitch), pins on Metal5.
# Body pins (template v2): VNW (the NWell, a pin without shapes) joins VDD. VPW (the substrate,
# a Metal1 pad at each cell edge on plain p+) is left unconnected here: the pads are not on the
# VSS grid (the substrate reaches VSS through the ptap1 rail rows), so tying them to VSS made
# ORFS's final report fail its VSS connectivity check (PSM-0069, "Unconnected instance .../VPW").
# The block's LVS netlist puts every VPW on the substrate net (flow/pnr/wells.py, v2cdl -wells).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VNW$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {core} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {core} -layer {Metal1} -width {0.48} -followpins
add_pdn_stripe -grid {core} -layer {Metal4} -width {1.6} -pitch {20.16} -offset {5.04}
add_pdn_stripe -grid {core} -layer {Metal5} -width {1.6} -pitch {20.16} -offset {5.04}
add_pdn_connect -grid {core} -layers {Metal1 Metal4}
add_pdn_connect -grid {core} -layers {Metal4 Metal5}
