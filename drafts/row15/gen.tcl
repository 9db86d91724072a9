#!/usr/bin/env tclsh
# Issue-15 row cells, pre-layout: writes each cell's xschem schematic (kit symbols
# sg13_lv_nmos/sg13_lv_pmos, dantenna/dpantenna; bodies on VNW/VPW, the body pins of the
# issue-12 template) and its .char into drafts/row15/<cell>/. The widths are the sizing
# results of drafts/row15/size.tcl (pre-layout ngspice through flow/char.tcl against the
# kit's cell of the same function). Not yet row cells: no layout (<cell>.tcl) until the
# dense template exists; then each folder moves to cells/row/.
#   tclsh drafts/row15/gen.tcl [CELL ...]
set here [file dirname [file normalize [info script]]]

# ---- the cells: devices {P|N name gate drain source w [ng] [l]}, pins, function/arcs ----
# sizes (um): one place, so size.tcl's findings go in here
set L 0.13
array set W {
    n1 0.74  p1 1.12
    nand2_n 0.80 nand2_p 0.96
    nand3_n 0.84 nand3_p 0.84
    nor2_n 0.56 nor2_p 1.30
    nor3_n 0.50 nor3_p 1.45
    aoi_n 0.74 aoi_p 1.30
    oai_n 0.74 oai_p 1.30
    a22_n 0.84 a22_p 1.30
    xo_n 0.66 xo_p 1.00
    clk_n 0.74 clk_p 1.40
}
proc P {args} { return [concat P $args] }
proc N {args} { return [concat N $args] }
set cells {}
proc cell {name ins outs devs char text} {
    global cells
    dict set cells $name [dict create ins $ins outs $outs devs $devs char $char text $text]
}

# NAND2 / NAND3 / NOR2 / NOR3 (drive D: widths times D, D fingers)
foreach D {1 2} {
    set n [expr {$W(nand2_n)*$D}]; set p [expr {$W(nand2_p)*$D}]
    cell sapix_nand2_$D {A B} Y [list \
        [P MPA A Y VDD $p $D] [P MPB B Y VDD $p $D] \
        [N MNB B Y s1 $n $D] [N MNA A s1 VSS $n $D]] \
        "function Y !(A&B)\narc A Y negative_unate\narc B Y negative_unate" \
        "Y = !(A&B), drive $D: PMOS A, B in parallel; NMOS B (at Y) over A (at VSS)"
    set n [expr {$W(nor2_n)*$D}]; set p [expr {$W(nor2_p)*$D}]
    cell sapix_nor2_$D {A B} Y [list \
        [P MPB B p1 VDD $p $D] [P MPA A Y p1 $p $D] \
        [N MNA A Y VSS $n $D] [N MNB B Y VSS $n $D]] \
        "function Y !(A|B)\narc A Y negative_unate\narc B Y negative_unate" \
        "Y = !(A|B), drive $D: PMOS B (at VDD) over A (at Y); NMOS A, B in parallel"
}
cell sapix_nand3_1 {A B C} Y [list \
    [P MPA A Y VDD $W(nand3_p)] [P MPB B Y VDD $W(nand3_p)] [P MPC C Y VDD $W(nand3_p)] \
    [N MNC C Y s2 $W(nand3_n)] [N MNB B s2 s1 $W(nand3_n)] [N MNA A s1 VSS $W(nand3_n)]] \
    "function Y !(A&B&C)\narc A Y negative_unate\narc B Y negative_unate\narc C Y negative_unate" \
    "Y = !(A&B&C): PMOS in parallel; NMOS C (at Y), B, A (at VSS)"
cell sapix_nor3_1 {A B C} Y [list \
    [P MPC C p2 VDD $W(nor3_p)] [P MPB B p1 p2 $W(nor3_p)] [P MPA A Y p1 $W(nor3_p)] \
    [N MNA A Y VSS $W(nor3_n)] [N MNB B Y VSS $W(nor3_n)] [N MNC C Y VSS $W(nor3_n)]] \
    "function Y !(A|B|C)\narc A Y negative_unate\narc B Y negative_unate\narc C Y negative_unate" \
    "Y = !(A|B|C): PMOS C (at VDD), B, A (at Y); NMOS in parallel"
# OR2: NOR2 then an inverter
cell sapix_or2_1 {A B} X [list \
    [P MPB B p1 VDD 1.10] [P MPA A n1 p1 1.10] [N MNA A n1 VSS 0.48] [N MNB B n1 VSS 0.48] \
    [P MPX n1 X VDD 1.30] [N MNX n1 X VSS 0.80]] \
    "function X A|B\narc A X positive_unate\narc B X positive_unate" \
    "X = A|B: NOR2 (A, B -> n1) and an inverter (n1 -> X)"
# A21OI, O21AI, A22OI
cell sapix_a21oi_1 {A1 A2 B1} Y [list \
    [P MPA1 A1 p1 VDD $W(aoi_p)] [P MPA2 A2 p1 VDD $W(aoi_p)] [P MPB1 B1 Y p1 $W(aoi_p)] \
    [N MNA2 A2 Y s1 $W(aoi_n)] [N MNA1 A1 s1 VSS $W(aoi_n)] [N MNB1 B1 Y VSS $W(aoi_n)]] \
    "function Y !((A1&A2)|B1)\narc A1 Y negative_unate\narc A2 Y negative_unate\narc B1 Y negative_unate" \
    "Y = !((A1&A2)|B1): PMOS A1||A2 (at VDD) under B1 (at Y); NMOS A2 over A1, B1 beside"
cell sapix_o21ai_1 {A1 A2 B1} Y [list \
    [P MPA1 A1 p1 VDD $W(oai_p)] [P MPA2 A2 Y p1 $W(oai_p)] [P MPB1 B1 Y VDD [expr {$W(oai_p)*0.75}]] \
    [N MNB1 B1 Y s1 $W(oai_n)] [N MNA1 A1 s1 VSS $W(oai_n)] [N MNA2 A2 s1 VSS $W(oai_n)]] \
    "function Y !((A1|A2)&B1)\narc A1 Y negative_unate\narc A2 Y negative_unate\narc B1 Y negative_unate" \
    "Y = !((A1|A2)&B1): PMOS A1 over A2, B1 beside; NMOS B1 (at Y) over A1||A2 (at VSS)"
cell sapix_a22oi_1 {A1 A2 B1 B2} Y [list \
    [P MPA1 A1 p1 VDD $W(a22_p)] [P MPA2 A2 p1 VDD $W(a22_p)] [P MPB1 B1 Y p1 $W(a22_p)] [P MPB2 B2 Y p1 $W(a22_p)] \
    [N MNA2 A2 Y s1 $W(a22_n)] [N MNA1 A1 s1 VSS $W(a22_n)] [N MNB2 B2 Y s2 $W(a22_n)] [N MNB1 B1 s2 VSS $W(a22_n)]] \
    "function Y !((A1&A2)|(B1&B2))\narc A1 Y negative_unate\narc A2 Y negative_unate\narc B1 Y negative_unate\narc B2 Y negative_unate" \
    "Y = !((A1&A2)|(B1&B2)): PMOS A1||A2 (at VDD) under B1||B2 (at Y); NMOS A2/A1 and B2/B1 stacks"
# XOR2 = A21OI(A, B, NOR2(A, B)); XNOR2 = O21AI(A, B, NAND2(A, B)); drive 1 and 2
foreach D {1 2} {
    set n [expr {$W(xo_n)*$D}]; set p [expr {$W(xo_p)*$D}]
    cell sapix_xor2_$D {A B} X [list \
        [P MPB B p1 VDD [expr {0.90*(1+$D)/2.0}]] [P MPA A n1 p1 [expr {0.90*(1+$D)/2.0}]] \
        [N MNA A n1 VSS [expr {0.42*(1+$D)/2.0}]] [N MNB B n1 VSS [expr {0.42*(1+$D)/2.0}]] \
        [P MPXA A p2 VDD [expr {1.3*$p}] $D] [P MPXB B p2 VDD [expr {1.3*$p}] $D] [P MPXN n1 X p2 [expr {1.3*$p}] $D] \
        [N MNXB B X s1 [expr {1.3*$n}] $D] [N MNXA A s1 VSS [expr {1.3*$n}] $D] [N MNXN n1 X VSS $n $D]] \
        "function X A^B\narc A X positive_unate when !B\narc A X negative_unate when B\narc B X positive_unate when !A\narc B X negative_unate when A" \
        "X = A^B, drive $D: NOR2 (A, B -> n1), then X = !((A&B)|n1)"
    if {$D == 2} continue
    cell sapix_xnor2_$D {A B} Y [list \
        [P MPA A n1 VDD 0.70] [P MPB B n1 VDD 0.70] [N MNB B n1 s3 0.60] [N MNA A s3 VSS 0.60] \
        [P MPYA A p2 VDD [expr {1.3*$p}]] [P MPYB B Y p2 [expr {1.3*$p}]] [P MPYN n1 Y VDD $p] \
        [N MNYN n1 Y s1 [expr {1.3*$n}]] [N MNYA A s1 VSS [expr {1.3*$n}]] [N MNYB B s1 VSS [expr {1.3*$n}]]] \
        "function Y !(A^B)\narc A Y negative_unate when !B\narc A Y positive_unate when B\narc B Y negative_unate when !A\narc B Y positive_unate when A" \
        "Y = !(A^B): NAND2 (A, B -> n1), then Y = !((A|B)&n1)"
}
# INV_8, AND2_2, MUX2_2
cell sapix_inv_8 {A} Y [list [P MP A Y VDD [expr {8*$W(p1)}] 8] [N MN A Y VSS [expr {8*$W(n1)}] 8]] \
    "function Y !A\narc A Y negative_unate" "Y = !A, drive 8: eight fingers each"
cell sapix_and2_2 {A B} X [list \
    [P MP1 A n1 VDD 0.90] [P MP2 B n1 VDD 0.90] [N MN1 B n1 m1 0.74] [N MN2 A m1 VSS 0.74] \
    [P MP3 n1 X VDD [expr {2*$W(p1)}] 2] [N MN3 n1 X VSS [expr {2*$W(n1)}] 2]] \
    "function X A&B\narc A X positive_unate\narc B X positive_unate" \
    "X = A&B, drive 2: NAND2 (A, B -> n1), inverter of two fingers (n1 -> X)"
cell sapix_mux2_2 {A0 A1 S} X [list \
    [P MPI S sb VDD 0.90] [N MNI S sb VSS 0.74] \
    [P MPB1 A1 nb VDD 1.00] [P MPB2 S nb VDD 1.00] [N MNB2 S nb s1 0.84] [N MNB1 A1 s1 VSS 0.84] \
    [P MPX1 A0 nx VDD 1.00] [P MPX2 sb nx VDD 1.00] [N MNX2 sb nx s2 0.84] [N MNX1 A0 s2 VSS 0.84] \
    [P MPA1 nb X VDD 1.80 2] [P MPA2 nx X VDD 1.80 2] [N MNA2 nx X s3 1.48 2] [N MNA1 nb s3 VSS 1.48 2]] \
    "function X (S&A1)|(!S&A0)\narc A0 X positive_unate\narc A1 X positive_unate\narc S X positive_unate when A1&!A0\narc S X negative_unate when !A1&A0" \
    "X = S ? A1 : A0, drive 2: NAND2 (A1, S), NAND2 (A0, !S), output NAND2 of two fingers"
# clock inverters and buffers: PMOS/NMOS ratio for equal rise and fall
foreach D {2 4 8} {
    set n [expr {$W(clk_n)*$D}]; set p [expr {$W(clk_p)*$D}]
    cell sapix_clkinv_$D {A} Y [list [P MP A Y VDD $p $D] [N MN A Y VSS $n $D]] \
        "function Y !A\narc A Y negative_unate" "clock inverter, drive $D: rise and fall balanced"
    set d1 [expr {$D == 8 ? 3 : 1}]
    cell sapix_clkbuf_$D {A} X [list \
        [P MP1 A n1 VDD [expr {$W(clk_p)*$d1}] $d1] [N MN1 A n1 VSS [expr {$W(clk_n)*$d1}] $d1] \
        [P MP2 n1 X VDD $p $D] [N MN2 n1 X VSS $n $D]] \
        "function X A\narc A X positive_unate" "clock buffer, drive $D: two balanced inverters"
}
# decoupling: a cross-coupled pair (no gate on a rail): MN's gate at h = VDD, MP's at l = VSS
foreach {S w l} {4 1.20 1.00 8 2.80 1.00} {
    cell sapix_decap_$S {} {} [list [P MP l h VDD $w 1 $l] [N MN h l VSS $w 1 $l]] \
        "# Liberty description (read by flow/char.tcl): no pins but the rails" \
        "decoupling capacitor, $S sites: MN (gate h, held at VDD by MP) and MP (gate l, held at VSS by MN)"
}
# antenna diode: n+/p-well diode (dantenna) to VPW and p+/n-well diode (dpantenna) to VNW
cell sapix_antenna {A} {} [list [list D D1 dantenna VPW A 0.78 0.78] [list D D2 dpantenna A VNW 0.78 0.78]] \
    "# Liberty description (read by flow/char.tcl): the diode input A, no function" \
    "antenna diode: A to VPW (dantenna) and to VNW (dpantenna); LEF CLASS CORE ANTENNACELL"

# ---- the xschem writer ----------------------------------------------------------------------
proc um {x} { return [format %gu $x] }
proc write_sch {name spec dir} {
    set o {}
    lappend o "v {xschem version=3.4.7 file_version=1.2}" "G {}" "K {}" "V {}" "S {}" "E {}"
    lappend o "T {$name: [dict get $spec text]} -160 -360 0 0 0.3 0.3 {}"
    set i 0; set k 0
    proc lab {x y flip net} { upvar k k; incr k; return "C {lab_pin.sym} $x $y 0 $flip {name=l$k sig_type=std_logic lab=$net}" }
    foreach d [dict get $spec devs] {
        set x [expr {$i * 200}]
        lassign $d t nm g dr s w ng l
        if {$t eq "D"} { set l $ng; set ng 1 }
        if {$ng eq ""} { set ng 1 }
        if {$l eq ""} { set l $::L }
        if {$t eq "D"} {
            # diode: g is the model, dr pin 1 (bottom), s pin 2 (top)
            set y 0
            lappend o "C {sg13g2_pr/$g.sym} $x $y 0 0 {name=$nm model=$g l=[um $l] w=[um $w] spiceprefix=X}"
            lappend o [lab $x [expr {$y+30}] 1 $dr] [lab $x [expr {$y-30}] 1 $s]
        } else {
            set y [expr {$t eq "P" ? -120 : 120}]
            set m [expr {$t eq "P" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
            lappend o "C {sg13g2_pr/$m.sym} $x $y 0 0 {name=$nm l=[um $l] w=[um $w] ng=$ng m=1 model=$m spiceprefix=X}"
            # pmos: source on top, drain below; nmos: drain on top, source below
            set top [expr {$t eq "P" ? $s : $dr}]; set bot [expr {$t eq "P" ? $dr : $s}]
            lappend o [lab [expr {$x-20}] $y 0 $g] [lab [expr {$x+20}] [expr {$y-30}] 1 $top] \
                      [lab [expr {$x+20}] [expr {$y+30}] 1 $bot] [lab [expr {$x+20}] $y 1 [expr {$t eq "P" ? "VNW" : "VPW"}]]
        }
        incr i
    }
    # the template's tap devices (TEMPLATE-API.md of the issue-12 template): the ntap ring
    # (VDD-VNW) and the rail ptap row (VSS-VPW), their A and P from the cell width wc, here
    # the width aimed at (the kit cell's); set to the drawn width with the layout
    set wc [dict get $spec wc]
    set x [expr {$i * 200 + 120}]
    lappend o "C {sg13g2_pr/ntap1.sym} $x -100 0 0 {name=RNT model=ntap1 spiceprefix=X wc=$wc w=1.0e-6 l=1.0e-6 lvs_format=\"tcleval(R@name @pinlist @model A=\[expr \\{ ( @wc + 0.26 ) * 2.41 - ( @wc - 0.26 ) * 1.70 \\}\]e-12 P=\[expr \\{ 4 * @wc + 8.22 \\}\]e-6)\"}"
    lappend o [lab $x -130 1 VDD] [lab $x -70 1 VNW]
    lappend o "C {sg13g2_pr/ptap1.sym} $x 100 0 0 {name=RPT model=ptap1 spiceprefix=X wc=$wc w=1.0e-6 l=1.0e-6 lvs_format=\"tcleval(R@name @pinlist @model A=\[expr \\{ ( @wc + 0.30 ) * 0.45 \\}\]e-12 P=\[expr \\{ 2 * ( @wc + 0.75 ) \\}\]e-6)\"}"
    lappend o [lab $x 70 1 VSS] [lab $x 130 1 VPW]
    set y -300; set p 0
    foreach n [dict get $spec ins] { incr p; lappend o "C {ipin.sym} -300 [incr y 30] 0 0 {name=p$p lab=$n}" }
    foreach n [dict get $spec outs] { incr p; lappend o "C {opin.sym} -300 [incr y 30] 0 0 {name=p$p lab=$n}" }
    foreach n {VDD VSS VNW VPW} { incr p; lappend o "C {iopin.sym} -300 [incr y 30] 0 1 {name=p$p lab=$n}" }
    file mkdir $dir
    set fh [open $dir/$name.sch w]; puts $fh [join $o \n]; close $fh
    set fh [open $dir/$name.char w]
    set ch [dict get $spec char]
    if {![string match "#*" $ch]} { set ch "# Liberty description (read by flow/char.tcl)\n$ch" }
    puts $fh $ch; close $fh
}
# the width aimed at: the kit cell's (clock cells: the kit's inv/buf; xor2_2: twice xor2_1's
# less one site)
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set fh [open $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef]; set klef [read $fh]; close $fh
proc kitw {c} {
    set k [string map {sapix_ sg13g2_ clkinv inv clkbuf buf antenna antennanp} $c]
    if {$k eq "sg13g2_xor2_2"} { return 6.72 }
    if {![regexp "MACRO $k\\s.*?SIZE\\s+(\\S+)\\s+BY" $::klef -> w]} { error "no kit cell $k" }
    return $w
}
set want [expr {[llength $argv] ? $argv : [dict keys $cells]}]
foreach c $want { write_sch $c [dict merge [dict get $cells $c] [dict create wc [kitw $c]]] $here/$c }
puts "wrote [llength $want] cells into $here"
