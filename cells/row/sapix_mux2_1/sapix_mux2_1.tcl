# sapix_mux2_1: X = S ? A1 : A0 (drive 1), from an inverter and three NAND2:
#   Sb = !S; nb = NAND(Sb, A0); na = NAND(S, A1); X = NAND(nb, na)
# Left to right: S input spine | inverter (S -> Sb) | NAND nb | NAND X | NAND na.
# Sb and nb reach the next gate on Metal1 jumpers across the middle band; na (back to the
# X NAND) and S (to the na NAND) on Metal2 tracks y = 2.0 and 3.0.
sx::begin sapix_mux2_1
set xs 0.24
set iv [rg::inv I1 $xs 0.74 0.9]
set m [dict get $iv pair]
set ya1 [expr {[dict get $m ngy]-0.08}]; set ya2 [expr {[dict get $m pgy]+0.08}]
set sb [dict get $iv y]
set nb [rg::nand2 NB 2.64 0.74 0.9]
set nx [rg::nand2 NX 4.56 0.74 0.9]
set na [rg::nand2 NA 6.48 0.74 0.9]
rg::m1h 2.5 $sb [dict get $nb g0]
rg::m1h 2.5 [dict get $nb y] [dict get $nx g0]
rg::m2 2.0 [dict get $na y] [dict get $nx g1]
# S track: the Via1 on the S spine sits 0.02 right of the spine's centre inside the spine
# (no extra Metal1 pad, which would notch the gate bars), and its Metal2 starts 0.05 left of
# the cut, 0.115 from the cell edge (M2.b 0.21 to a mirrored neighbour's pad)
set xv [expr {$xs + 0.02}]
sx::rect metal2 [expr {$xv - 0.145}] 2.87 [dict get $na g0] 3.13
lappend ::sx::cuts [list via1 [expr {$xv-0.1}] 2.9 [expr {$xv+0.1}] 3.1]
rg::via [dict get $na g0] 3.0
sx::pin S metal1 [expr {$xs-0.13}] $ya1 [expr {$xs+0.13}] $ya2 input signal
row::pinspine A0 [dict get $nb g1] $ya1 $ya2 input
row::pinspine A1 [dict get $na g1] $ya1 $ya2 input
row::pinspine X [dict get $nx y] 0.96 4.42 output
rg::finish [rg::width [lindex [dict get $na cols] end] [dict get $na y]]
