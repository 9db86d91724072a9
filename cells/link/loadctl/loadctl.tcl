# Load-control pair layout (SAPIX link block). Run by flow/magic.tcl.
#   Mna (D=V1 G=VT S=CS), Mnb (D=V2 G=VDD S=CS): sg13_hv_nmos in ptap rings at VSS
#   Mpa (D=V1 G=V2 S=B=VDD), Mpb (D=V2 G=V1 S=B=VT): sg13_hv_pmos in ntap rings
#   (each MOS as two fingers of half the schematic width)
#   Rt1 + Rt2: rppd 0.5 x 20 um units from CS to VSS.
# Metal2 horizontal, Metal3 vertical, except the two short Metal3 crossings named below.
sx::begin loadctl

set na [sx::mos MNA sg13_hv_nmos 0 0 w 1 l 0.45 nf 2]
set nb [sx::mos MNB sg13_hv_nmos 6 0 w 1 l 0.45 nf 2]
set pa [sx::mos MPA sg13_hv_pmos 0 10.5 w 1.75 l 0.4 nf 2]
set pb [sx::mos MPB sg13_hv_pmos 6 10.5 w 1.75 l 0.4 nf 2]

set yND 2.6 ; set yCS -2.6 ; set yPS 6.6 ; set yPD 14.2
set xV1 -2.6 ; set xV2 8.6 ; set xVT 9.4 ; set xVDD -3.4
set yVSS -4.0 ; set yVT -5.5 ; set yVDD -6.3 ; set yX 7.0 ; set yTop 15.6

lassign [sx::hookup $na $yND $yCS 0] gnax gnay rnax rnay
lassign [sx::hookup $nb $yND $yCS 0] gnbx gnby rnbx rnby
lassign [sx::hookup $pa $yPD $yPS 1] gpax gpay
lassign [sx::hookup $pb $yPD $yPS 1] gpbx gpby
set nad [lindex [dict get $na cols] 0] ; set nas [lindex [dict get $na cols] 1]
set nbd [lindex [dict get $nb cols] 0] ; set nbs [lindex [dict get $nb cols] 1]
set pad [lindex [dict get $pa cols] 0] ; set pas [lindex [dict get $pa cols] 1]
set pbd [lindex [dict get $pb cols] 0] ; set pbs [lindex [dict get $pb cols] 1]

# tail resistors: PLUS pads (bottom) centred on yCS, MINUS pads joined on top
set ry0 [expr {$yCS + 0.28}]
sx::dev RT1 sapix_dev_ru 10.0 $ry0
sx::dev RT2 sapix_dev_ru 12.0 $ry0
set rtop [expr {$ry0 + 20.28}]
sx::wire metal1 0.3 10.25 $rtop 12.25 $rtop

# V1: Mna drain, Mpa drain, Mpb gate (Metal3 over the top)
sx::wire metal2 0.3 $nad $yND $xV1 $yND
sx::wire metal2 0.3 $pad $yPD $xV1 $yPD
sx::via 2 $xV1 $yND ; sx::via 2 $xV1 $yPD
sx::wire metal3 0.3 $xV1 $yND $xV1 $yTop
sx::wire metal3 0.3 $gpbx $gpby $gpbx $yTop $xV1 $yTop

# V2: Mnb drain, Mpb drain, Mpa gate (Metal3 crossing at yX)
sx::wire metal2 0.3 $nbd $yND $xV2 $yND
sx::wire metal2 0.3 $pbd $yPD $xV2 $yPD
sx::via 2 $xV2 $yND ; sx::via 2 $xV2 $yPD
sx::wire metal3 0.3 $xV2 $yND $xV2 $yPD
sx::wire metal3 0.3 $gpax $gpay $gpax $yX $xV2 $yX

# CS: both sources and RT1
sx::wire metal2 0.3 $nas $yCS 10.25 $yCS
sx::via 1 10.25 $yCS

# VSS: NMOS rings (Via2 up, Metal3 down), RT2 bottom
foreach {x y} [list $rnax $rnay $rnbx $rnby] {
    sx::via 2 $x $y
    sx::wire metal3 0.3 $x $y $x $yVSS
    sx::via 2 $x $yVSS
}
sx::wire metal1 0.3 12.25 $yCS 12.25 $yVSS
sx::via 1 12.25 $yVSS
sx::wire metal2 0.3 -4.6 $yVSS 12.25 $yVSS

# VT: Mna gate, Mpb source + ring
sx::wire metal3 0.3 $gnax $gnay $gnax $yVT
sx::via 2 $gnax $yVT
sx::wire metal2 0.3 $pbs $yPS $xVT $yPS
sx::via 2 $xVT $yPS
sx::wire metal3 0.3 $xVT $yPS $xVT $yVT
sx::via 2 $xVT $yVT
sx::wire metal2 0.3 -4.6 $yVT $xVT $yVT

# VDD: Mnb gate, Mpa source + ring
sx::wire metal3 0.3 $gnbx $gnby $gnbx $yVDD
sx::via 2 $gnbx $yVDD
sx::wire metal2 0.3 $pas $yPS $xVDD $yPS
sx::via 2 $xVDD $yPS
sx::wire metal3 0.3 $xVDD $yPS $xVDD $yVDD
sx::via 2 $xVDD $yVDD
sx::wire metal2 0.3 -4.6 $yVDD $gnbx $yVDD

# pins: supplies and VT on the left edge (Metal2), V1/V2 on Metal3
sx::pin VSS metal2 -4.6 [expr {$yVSS-0.15}] -4.0 [expr {$yVSS+0.15}] inout ground
sx::pin VT  metal2 -4.6 [expr {$yVT-0.15}]  -4.0 [expr {$yVT+0.15}]  input signal
sx::pin VDD metal2 -4.6 [expr {$yVDD-0.15}] -4.0 [expr {$yVDD+0.15}] inout power
sx::pin V1  metal3 [expr {$xV1-0.15}] [expr {$yTop-0.6}] [expr {$xV1+0.15}] $yTop output signal
sx::pin V2  metal3 [expr {$xV2-0.15}] 4.0 [expr {$xV2+0.15}] 4.6 output signal
