# sapix_ha_1: half adder (drive 1): SUM = A^B, COUT = A&B, from four NAND2 and an inverter:
#   n = NAND(A, B); p = NAND(A, n); q = NAND(B, n); SUM = NAND(p, q); COUT = !n
# Left to right: NAND SUM (output on its left) | NAND p (output on its left) | NAND n |
# inverter (n -> COUT) | NAND q. p and A cross on Metal1 jumpers; q, n and B on Metal2
# tracks y = 2.0, 3.0 and 2.5.
sx::begin sapix_ha_1
set ns [rg::nand2 NS 1.20 0.74 0.9 1]
set np [rg::nand2 NP 3.12 0.74 0.9 1]
set nn [rg::nand2 NN 5.04 0.74 0.9]
set iv [rg::inv IC [dict get $nn y] 0.74 0.9]
set nq [rg::nand2 NQ 8.40 0.74 0.9]
set m [dict get $nn pair]
set ya1 [expr {[dict get $m ngy]-0.08}]; set ya2 [expr {[dict get $m pgy]+0.08}]
rg::m1h 2.5 [dict get $np y] [dict get $ns g1]
rg::m1h 2.5 [dict get $np g1] [dict get $nn g0]
rg::m2 2.0 [dict get $nq y] [dict get $ns g0]
rg::m2 3.0 [dict get $nn y] [dict get $np g0] [dict get $nq g1]
rg::m2 2.5 [dict get $nn g1] [dict get $nq g0]
row::pinspine A [dict get $nn g0] $ya1 $ya2 input
row::pinspine B [dict get $nn g1] $ya1 $ya2 input
row::pinspine SUM [dict get $ns y] 0.96 4.42 output
row::pinspine COUT [dict get $iv y] 0.96 4.42 output
rg::finish [rg::width [lindex [dict get $nq cols] end] [dict get $nq y]]
