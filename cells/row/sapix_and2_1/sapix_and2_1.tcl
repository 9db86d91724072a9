# sapix_and2_1: X = A&B (drive 1): a NAND2 (A, B -> n1) and an inverter (n1 -> X)
sx::begin sapix_and2_1
set nd [rg::nand2 N1 1.20 0.74 0.9]
set iv [rg::inv I1 [dict get $nd y] 0.74 0.9]
sx::pin A metal1 1.07 [expr {[dict get $nd pair ngy]-0.08}] 1.33 [expr {[dict get $nd pair pgy]+0.08}] input signal
sx::pin B metal1 1.55 [expr {[dict get $nd pair ngy]-0.08}] 1.81 [expr {[dict get $nd pair pgy]+0.08}] input signal
set x [dict get $iv y]
row::pinspine X $x 0.96 4.42 output
rg::finish [rg::width [lindex [dict get $iv cols] end] $x]
