# SAPIX power grid: Metal1 follow-pins on the 0.48 um rails of the 5.04 um rows, Metal4
# vertical and Metal5 horizontal straps (20.16 um pitch), pins on Metal5.
# Body pins, where the cells have them (VNW: NWell tap, VPW: substrate tap), join the rails.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDD} -pin_pattern {^VNW$}
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VSS} -pin_pattern {^VPW$}
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {core} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {core} -layer {Metal1} -width {0.48} -followpins
add_pdn_stripe -grid {core} -layer {Metal4} -width {1.6} -pitch {20.16} -offset {5.04}
add_pdn_stripe -grid {core} -layer {Metal5} -width {1.6} -pitch {20.16} -offset {5.04}
add_pdn_connect -grid {core} -layers {Metal1 Metal4}
add_pdn_connect -grid {core} -layers {Metal4 Metal5}
