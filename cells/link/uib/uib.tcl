# Universal input buffer layout (SAPIX link block). Run by flow/magic.tcl.
#   PMOS row (y 30): load switches M1 (VT -> T, gate V1), M2 (VDD -> A, V2), M4 (VT -> T, V1),
#     M3 (VDD -> A, V2) (sg13_hv_pmos 8 x 8 um), well select M5 (VDD -> NW, gate V2), M6 (VT -> NW,
#     gate V1), load-top regulator Mpd (A, diode PB) and Mcs (A -> T, gate PB);
#     every PMOS ring (ntap) and the M5/M6 drains on the well net NW (Metal2 track, labelled)
#   RLn/RLp rppd 1 x 1.4 um from the load top T to the collectors CN/CP
#   regulator NMOS: Mnb (PB sink, mirror), Msa (T -> SA, gate T), Msb (VDD -> SA, gate VT), Mts tail
#   Q1/Q2 npn13G2 Nx=4 (kit PCell), bases INP/INN, emitters E on the tail Mt
#   Mt/Mr tail mirror (Iref through Rref from VDD), followers Mfn/Mfp with sinks Msn/Msp
# Metal2 horizontal tracks, Metal3 vertical risers and drops.
sx::begin uib

# drain bar 0.7 um above the gate row, source bar 0.65 um below the diffusion
proc bars {m} { list [expr {[dict get $m gy] + 0.7}] [expr {[dict get $m ybot] - 0.65}] }
proc col {m i} { lindex [dict get $m cols] $i }

# ---------------- devices
set yP 30.0
set m1 [sx::mos M1 sg13_hv_pmos 0  $yP w 8 l 0.4 nf 8]
set m2 [sx::mos M2 sg13_hv_pmos 11 $yP w 8 l 0.4 nf 8]
set m4 [sx::mos M4 sg13_hv_pmos 22 $yP w 8 l 0.4 nf 8]
set m3 [sx::mos M3 sg13_hv_pmos 33 $yP w 8 l 0.4 nf 8]
set m5 [sx::mos M5 sg13_hv_pmos 56 $yP w 4 l 0.4 nf 2]
set m6 [sx::mos M6 sg13_hv_pmos 62 $yP w 4 l 0.4 nf 2]
set mt [sx::mos MT sg13_hv_nmos 14 2 w 8 l 1 nf 2]
set mr [sx::mos MR sg13_hv_nmos -6 2 w 4 l 1 nf 2]
set mfn [sx::mos MFN sg13_hv_nmos 42 14 w 4 l 0.45 nf 2]
set mfp [sx::mos MFP sg13_hv_nmos 48 14 w 4 l 0.45 nf 2]
set msn [sx::mos MSN sg13_hv_nmos 42 4 w 4 l 1 nf 2]
set msp [sx::mos MSP sg13_hv_nmos 48 4 w 4 l 1 nf 2]
set mpd [sx::mos MPD sg13_hv_pmos 70 $yP w 8 l 0.4 nf 4]
set mcs [sx::mos MCS sg13_hv_pmos 82 $yP w 8 l 0.4 nf 14]
set msa [sx::mos MSA sg13_hv_nmos 70 14 w 4 l 0.45 nf 8]
set msb [sx::mos MSB sg13_hv_nmos 81 14 w 4 l 0.45 nf 8]
set mts [sx::mos MTS sg13_hv_nmos 70 4 w 4 l 1 nf 4]
set mnb [sx::mos MNB sg13_hv_nmos 80 4 w 4 l 1 nf 2]
set qy 14.0
sx::dev Q1 sapix_dev_q4 0 $qy
sx::dev Q2 sapix_dev_q4 22 $qy
sx::dev RLN sapix_dev_rl 5.0 20.32
sx::dev RLP sapix_dev_rl 27.0 20.32
sx::dev RREF sapix_dev_rr -10.25 -1.7

# ---------------- hook-up
foreach m [list $m1 $m2 $m3 $m4] n {1 2 3 4} {
    lassign [bars $m] dy sy
    lassign [sx::hookup $m $dy $sy 0] gx($n) gy($n) rx($n) ry($n)
}
foreach m [list $m5 $m6 $mpd $mcs] n {5 6 pd cs} {
    lassign [bars $m] dy sy
    lassign [sx::hookup $m $dy $sy 0] gx($n) gy($n) rx($n) ry($n)
}
foreach m [list $mt $mr $msn $msp $mts $mnb] n {t r sn sp ts nb} {
    lassign [bars $m] dy sy
    lassign [sx::hookup $m $dy $sy 1] gx($n) gy($n) rx($n) ry($n)
}
foreach m [list $mfn $mfp $msa $msb] n {fn fp sa sb} {
    lassign [bars $m] dy sy
    lassign [sx::hookup $m $dy $sy 0] gx($n) gy($n) rx($n) ry($n)
}
lassign [bars $m1] yPD yPS
lassign [bars $m5] y5D y5S

# tracks
set yNW 25.2 ; set yV1 40.0 ; set yV2 41.0 ; set yVT 43.0 ; set yVDD 44.0
set yCN 18.5 ; set yCP 17.9 ; set yNB -4.0 ; set yVSS -6.0 ; set xL -12.0 ; set yB -7.0

# ---------------- load top T: M1/M4 drain bars, Metal3 down to the resistor tops, joined by a
# Metal2 line at y 22 that runs on to the regulator (Mcs drain, Msa drain and gate)
set yT 22.0 ; set yA 42.0 ; set yPB 37.0
sx::wire metal2 0.3 [col $m1 end] $yPD 5.65 $yPD
sx::wire metal2 0.3 [col $m4 end] $yPD 27.65 $yPD
foreach x {5.5 27.5} {
    sx::via 2 $x $yPD
    sx::wire metal3 0.3 $x $yPD $x $yT
    sx::stack12 $x $yT
}
set xcsd [col $mcs 2]
sx::wire metal2 0.3 5.5 $yT $xcsd $yT
sx::via 2 $xcsd $yPD
sx::wire metal3 0.3 $xcsd $yPD $xcsd $yT
sx::via 2 $xcsd $yT
lassign [bars $msa] ySAD ySAS
set x [col $msa 2]
sx::via 2 $x $ySAD
sx::wire metal3 0.3 $x $ySAD $x $yT
sx::via 2 $x $yT
sx::wire metal3 0.3 $gx(sa) $gy(sa) $gx(sa) $yT
sx::via 2 $gx(sa) $yT
# A: M2/M3 drains up to a Metal2 track, on to the Mpd/Mcs sources
foreach m [list $m2 $m3] {
    set x [col $m 7]
    sx::via 2 $x $yPD
    sx::wire metal3 0.3 $x $yPD $x $yA
    sx::via 2 $x $yA
}
foreach m [list $mpd $mcs] c {3 5} {
    set x [col $m $c]
    sx::via 2 $x $yPS
    sx::wire metal3 0.3 $x $yPS $x $yA
    sx::via 2 $x $yA
}
sx::wire metal2 0.3 [col $m2 7] $yA [col $mcs 5] $yA
# PB: Mpd gate and drain, Mcs gate (Metal2 track), Mnb drain (Metal3 riser between Mpd and Mcs)
set x [col $mpd 2]
sx::via 2 $x $yPD
sx::wire metal3 0.3 $x $yPD $x $yPB
sx::via 2 $x $yPB
foreach n {pd cs} { sx::wire metal3 0.3 $gx($n) $gy($n) $gx($n) $yPB ; sx::via 2 $gx($n) $yPB }
sx::wire metal2 0.3 $gx(pd) $yPB $gx(cs) $yPB
lassign [bars $mnb] yNBD yNBS
set xpb 74.0
sx::wire metal2 0.3 [col $mnb 0] $yNBD $xpb $yNBD
sx::via 2 $xpb $yNBD
sx::wire metal3 0.3 $xpb $yNBD $xpb $yPB
sx::via 2 $xpb $yPB
# SA: Msa and Msb source bars joined, Metal3 down to the Mts drain bar
sx::wire metal2 0.3 [col $msa 7] $ySAS [col $msb 1] $ySAS
lassign [bars $mts] yTSD yTSS
sx::via 2 71.0 $ySAS
sx::wire metal3 0.3 71.0 $ySAS 71.0 $yTSD
sx::via 2 71.0 $yTSD
# Msb: drain to VDD, gate to VT (Metal2 out to the right of Mcs, Metal3 risers)
set xsbd 90.0 ; set xsbg 90.8 ; set ysbg 19.5
sx::wire metal2 0.3 [col $msb end] $ySAD $xsbd $ySAD
sx::via 2 $xsbd $ySAD
sx::wire metal3 0.3 $xsbd $ySAD $xsbd $yVDD
sx::via 2 $xsbd $yVDD
sx::wire metal3 0.3 $gx(sb) $gy(sb) $gx(sb) $ysbg
sx::via 2 $gx(sb) $ysbg
sx::wire metal2 0.3 $gx(sb) $ysbg $xsbg $ysbg
sx::via 2 $xsbg $ysbg
sx::wire metal3 0.3 $xsbg $ysbg $xsbg $yVT
sx::via 2 $xsbg $yVT
# CN / CP: resistor bottoms down to the collectors (Metal1), Metal2 tracks to the followers
foreach x {5.5 27.5} { sx::rect metal1 [expr {$x-0.3}] [expr {$qy+1.1}] [expr {$x+0.3}] 20.0 }
sx::via 1 5.5 $yCN
sx::wire metal2 0.3 5.5 $yCN $gx(fn) $yCN
sx::via 2 $gx(fn) $yCN
sx::wire metal3 0.3 $gx(fn) $yCN $gx(fn) $gy(fn)
sx::via 1 27.5 $yCP
sx::wire metal2 0.3 27.5 $yCP $gx(fp) $yCP
sx::via 2 $gx(fp) $yCP
sx::wire metal3 0.3 $gx(fp) $yCP $gx(fp) $gy(fp)

# ---------------- well net NW: every PMOS ring, the M5/M6 drains; Metal2 track, labelled
sx::wire metal2 0.3 $rx(1) $yNW $rx(cs) $yNW
foreach n {1 2 3 4 5 6 pd cs} { sx::wire metal2 0.3 $rx($n) $ry($n) $rx($n) $yNW }
foreach m [list $m5 $m6] {
    set x [col $m 0]
    sx::via 2 $x $y5D
    sx::wire metal3 0.3 $x $y5D $x $yNW
    sx::via 2 $x $yNW
}
box [sx::um 20.0] [sx::um [expr {$yNW-0.15}]] [sx::um 20.3] [sx::um [expr {$yNW+0.15}]]
label NW FreeSans 0.1um 0 0 0 c metal2

# ---------------- gates V1 (M1, M4, M6) and V2 (M2, M3, M5): Metal3 up to the tracks
foreach n {1 4 6} { sx::wire metal3 0.3 $gx($n) $gy($n) $gx($n) $yV1 ; sx::via 2 $gx($n) $yV1 }
foreach n {2 3 5} { sx::wire metal3 0.3 $gx($n) $gy($n) $gx($n) $yV2 ; sx::via 2 $gx($n) $yV2 }
sx::wire metal2 0.3 $xL $yV1 $gx(6) $yV1
sx::wire metal2 0.3 $xL $yV2 $gx(5) $yV2

# ---------------- sources: M1/M4/M6 to VT, M2/M3/M5 to VDD (Metal3 up to the tracks)
foreach m [list $m1 $m2 $m3 $m4] net {VT VDD VDD VT} {
    set x [col $m 5]
    set yt [expr {$net eq "VT" ? $yVT : $yVDD}]
    sx::via 2 $x $yPS
    sx::wire metal3 0.3 $x $yPS $x $yt
    sx::via 2 $x $yt
}
foreach m [list $m5 $m6] net {VDD VT} {
    set x [expr {[col $m 2] + 0.7}]
    set yt [expr {$net eq "VT" ? $yVT : $yVDD}]
    sx::wire metal2 0.3 [col $m 1] $y5S $x $y5S
    sx::via 2 $x $y5S
    sx::wire metal3 0.3 $x $y5S $x $yt
    sx::via 2 $x $yt
}
set xVDDe [expr {[col $m5 2] + 0.7}] ; set xVTe [expr {[col $m6 2] + 0.7}]
sx::wire metal2 0.3 $xL $yVT $xsbg $yVT
sx::wire metal2 0.3 $xL $yVDD $xsbd $yVDD

# ---------------- the pair: bases, emitters, tail
set yB1 [expr {$qy - 1.14}]
foreach qx {0 22} xs {-5.0 17.0} {
    sx::wire metal1 0.24 [expr {$qx - 0.9}] $yB1 $xs $yB1
    sx::stack12 $xs $yB1
    sx::wire metal3 0.3 $xs $yB1 $xs $yB
}
sx::wire metal2 0.3 6.4 $qy 21.1 $qy
lassign [bars $mt] yTD yTS
set xe [col $mt 2]
sx::wire metal2 0.3 $xe $qy $xe $yTD

# ---------------- NB: Mr gate + drain, Rref bottom, Mt/Msn/Msp gates on the Metal2 bus
lassign [bars $mr] yRD yRS
sx::via 2 $gx(r) $yRD
sx::wire metal3 0.3 $gx(r) $yRD $gx(r) $yNB
sx::via 2 $gx(r) $yNB
foreach n {t sn sp ts nb} {
    sx::wire metal3 0.3 $gx($n) $gy($n) $gx($n) $yNB
    sx::via 2 $gx($n) $yNB
}
sx::via 1 -10.0 -1.98
sx::wire metal2 0.3 -10.0 -1.98 -10.0 $yNB
sx::wire metal2 0.3 -10.0 $yNB $gx(nb) $yNB
# Rref top to VDD
sx::stack12 -10.0 11.58
sx::wire metal3 0.3 -10.0 11.58 -10.0 $yVDD
sx::via 2 -10.0 $yVDD

# ---------------- followers: drains to VDD, sources to the outputs (down to the sink drains)
foreach mf [list $mfn $mfp] ms [list $msn $msp] pin {OUTN OUTP} {
    lassign [bars $mf] fd fs
    lassign [bars $ms] sd ss
    set xd [col $mf 0]
    sx::via 2 $xd $fd
    sx::wire metal3 0.3 $xd $fd $xd $yVDD
    sx::via 2 $xd $yVDD
    set xo [expr {[col $mf 2] + 0.47}]
    sx::wire metal2 0.3 [col $mf 1] $fs $xo $fs $xo $sd [col $ms 0] $sd
    sx::via 2 $xo 9.5
    sx::wire metal3 0.3 $xo 9.5 $xo $yB
    sx::pin $pin metal3 [expr {$xo-0.15}] $yB [expr {$xo+0.15}] [expr {$yB+0.6}] output signal
}
sx::wire metal2 0.3 $xVDDe $yVDD [col $mfp 0] $yVDD

# ---------------- VSS: Metal3 drops from rings and npn taps to the bottom track
set yt [expr {$qy - 2.8}]
foreach x {-2.5 19.5} {
    sx::via 1 $x $yt
    sx::rect metal2 [expr {$x-0.2}] [expr {$yt-0.2}] [expr {$x+0.2}] [expr {$yt+0.2}]
    sx::via 2 $x $yt
    sx::wire metal3 0.3 $x $yt $x $yVSS
    sx::via 2 $x $yVSS
}
foreach n {t r sn sp fn fp sa sb ts nb} {
    sx::via 2 $rx($n) $ry($n)
    sx::wire metal3 0.3 $rx($n) $ry($n) $rx($n) $yVSS
    sx::via 2 $rx($n) $yVSS
}
sx::wire metal2 0.3 $xL $yVSS [expr {$rx(nb) + 0.5}] $yVSS

# ---------------- pins
sx::pin VSS metal2 $xL [expr {$yVSS-0.15}] [expr {$xL+0.6}] [expr {$yVSS+0.15}] inout ground
sx::pin VT  metal2 $xL [expr {$yVT-0.15}]  [expr {$xL+0.6}] [expr {$yVT+0.15}]  inout signal
sx::pin VDD metal2 $xL [expr {$yVDD-0.15}] [expr {$xL+0.6}] [expr {$yVDD+0.15}] inout power
sx::pin V1  metal2 $xL [expr {$yV1-0.15}]  [expr {$xL+0.6}] [expr {$yV1+0.15}]  input signal
sx::pin V2  metal2 $xL [expr {$yV2-0.15}]  [expr {$xL+0.6}] [expr {$yV2+0.15}]  input signal
sx::pin INP metal3 -5.15 $yB -4.85 [expr {$yB+0.6}] input signal
sx::pin INN metal3 16.85 $yB 17.15 [expr {$yB+0.6}] input signal
