# SAPIX row template (sourced in Magic after tcl/layout.tcl).
# 5.04 um high, 0.48 um site; VSS rail on Metal1 along y = 0, VDD rail along y = 5.04, both
# 0.48 um wide and centred on the cell edge (shared by abutment and by flipped rows);
# NWell from 2.52 um to the top edge; a ptap ring round the NMOS half and an ntap ring round
# the PMOS half, each closed inside the cell so that neighbours' rings merge on abutment.
namespace eval row {
    variable H 5.04
    variable SITE 0.48
    variable RW 0.26          ;# ring diffusion width (sides, inner edges): pSD.a 0.31
    variable TAPH 0.30        ;# rail-side tap row height (inside the cell)
    variable PTOP {1.95 2.21} ;# ptap ring inner (top) edge, y range
    variable NBOT {2.78 3.04} ;# ntap ring inner (bottom) edge, y range
    variable NW 2.52
    variable XR 0.49          ;# last diffusion column to the right cell edge: Activ 0.15, Act.b 0.21, ring 0.13
    variable vpwrects {}      ;# the VPW pads of the last row::rails (flow/magic.tcl, LEF)
    variable VPWY 0.55        ;# body pin VPW: contact centre y on the ring's edge segments
}

proc row::frame {W} {
    variable H; variable RW; variable TAPH; variable PTOP; variable NBOT; variable NW; variable VPWY
    set r [expr {$RW / 2.0}]
    # NWell over the PMOS half; it overhangs the top edge and the ring's edge segments by the
    # ntap enclosure (NW.e 0.24), merging with the neighbours and the flipped row above
    sx::rect nwell [expr {-$r - 0.24}] $NW [expr {$W + $r + 0.24}] [expr {$H + 0.40}]
    # ptap ring: rail row (contacted under VSS), the two sides centred on the cell edges
    # (shared with the neighbour), the inner edge along the NWell (diffusion only).
    # The rail row is Magic's ptap (Activ, pSD and the kit's Substrate marker): with the text
    # "sub!" the kit LVS sees it as a ptap1 from VSS to the substrate. The rest is plain p+,
    # a substrate contact that the body pin VPW reaches at both edges (a contact and a Metal1
    # pad, row::rails): the substrate net is VPW. Both edges, so that an abutting neighbour's
    # contact and pad coincide with these.
    sx::rect ptap -0.15 -0.15 [expr {$W + 0.15}] $TAPH
    sx::rect psd -$r $TAPH $r [lindex $PTOP 1]
    sx::rect psd [expr {$W - $r}] $TAPH [expr {$W + $r}] [lindex $PTOP 1]
    sx::rect psd -$r [lindex $PTOP 0] [expr {$W + $r}] [lindex $PTOP 1]
    foreach x [list 0 $W] {
        sx::rect psd [expr {$x-0.15}] $TAPH [expr {$x+0.15}] [expr {$VPWY+0.15}]
        sx::rect psc [expr {$x-0.08}] [expr {$VPWY-0.08}] [expr {$x+0.08}] [expr {$VPWY+0.08}]
    }
    # a one-site cell: the two widened pieces would leave a gap under Act.b, fill it
    if {$W < 0.66} { sx::rect psd 0 $TAPH $W [expr {$VPWY+0.15}] }
    # ntap ring, the same shape in the NWell
    sx::rect nsd -$r [expr {$H-$TAPH}] [expr {$W + $r}] [expr {$H+0.15}]
    sx::rect nsd -$r [lindex $NBOT 0] $r $H
    sx::rect nsd [expr {$W - $r}] [lindex $NBOT 0] [expr {$W + $r}] $H
    sx::rect nsd -$r [lindex $NBOT 0] [expr {$W + $r}] [lindex $NBOT 1]
    # rails
    sx::rect metal1 0 -0.24 $W 0.24
    sx::rect metal1 0 [expr {$H-0.24}] $W [expr {$H+0.24}]
    # tap contacts under the rails (one 0.16 cut every 0.48 um, centred on the site grid),
    # centred on the cell edge: the flipped row's contacts then coincide with them (Cnt.b),
    # and the tap rows overhang the edge by 0.15 um, as the flipped row's do
    for {set x 0.24} {$x < $W} {set x [expr {$x + 0.48}]} {
        sx::rect ptapc [expr {$x-0.08}] -0.08 [expr {$x+0.08}] 0.08
        sx::rect nsc [expr {$x-0.08}] [expr {$H-0.08}] [expr {$x+0.08}] [expr {$H+0.08}]
    }
    # the kit LVS's tap texts: "sub!" on the ptap rail row (with the Substrate marker: a ptap1
    # VSS-VPW), "well" on the NWell (the ntap ring: an ntap1 VDD-VNW); the NWell net is VNW
    set yp [expr {$TAPH / 2.0}]
    set yn [expr {([lindex $NBOT 1] + $H) / 2.0}]
    sx::text 63 0 sub! 0 $yp
    sx::text 63 0 well 0 $yn
    sx::text 31 25 VNW 0 $yn
}

# Snap up to the 0.48 um site grid.
proc row::sites {x} { variable SITE; return [expr {ceil($x / $SITE - 1e-6) * $SITE}] }

# Place an lv MOS pair column-aligned: NMOS (gate row on top) in the ptap ring, PMOS (gate row
# at the bottom) in the ntap ring, first diffusion column at X. Returns a dict:
#   ncols pcols  diffusion-column x (even = drain side, odd = source side)
#   nyc pyc      diffusion centre y;  ngy pgy  gate-row y;  nw pw  widths
#   ncell pcell  the generated cells
# CONN 0 leaves the fingers' gates separate (series stacks and parallel pairs, tcl/rowgates.tcl).
proc row::pair {name x wn nfn wp nfp {conn 1}} {
    variable PTOP; variable NBOT; variable H; variable TAPH
    set pn [dict create w $wn l 0.13 nf $nfn guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates $conn]
    set pp [dict create w $wp l 0.13 nf $nfp guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 conn_gates $conn]
    set cn [sx::gencell sg13_lv_nmos $pn]
    set cp [sx::gencell sg13_lv_pmos $pp]
    set dn [sx::termxy $cn]
    set dp [sx::termxy $cp]
    # NMOS: gate pad top 0.15 below the ring's inner edge less 0.10 spacing
    set yn [expr {[lindex $PTOP 0] - 0.10 - 0.15 - [dict get $dn gy]}]
    set yp [expr {[lindex $NBOT 1] + 0.10 + 0.15 - [dict get $dp gy]}]
    set xn [expr {$x - [dict get $dn dx]}]
    set xp [expr {$x - [dict get $dp dx]}]
    set nyc [expr {$yn + [dict get $dn dy]}]
    set pyc [expr {$yp + [dict get $dp dy]}]
    if {$nyc - $wn/2.0 < $TAPH + 0.27} { error "row::pair $name: NMOS w $wn does not fit under the ring" }
    if {$pyc + $wp/2.0 > $H - $TAPH - 0.27} { error "row::pair $name: PMOS w $wp does not fit under the ring" }
    box 0 0 0 0
    getcell $cn child 0 0 parent [sx::um $xn] [sx::um $yn]
    identify ${name}N
    box 0 0 0 0
    getcell $cp child 0 0 parent [sx::um $xp] [sx::um $yp]
    identify ${name}P
    set ncols {}; set pcols {}
    for {set i 0} {$i <= $nfn} {incr i} { lappend ncols [expr {$x + $i*[dict get $dn pitch]}] }
    for {set i 0} {$i <= $nfp} {incr i} { lappend pcols [expr {$x + $i*[dict get $dp pitch]}] }
    return [dict create ncols $ncols pcols $pcols nyc $nyc pyc $pyc nw $wn pw $wp ncell $cn pcell $cp \
        ngy [expr {$yn + [dict get $dn gy]}] pgy [expr {$yp + [dict get $dp gy]}]]
}

# Sources to the rails (NMOS down to VSS, PMOS up to VDD), Metal1 straps 0.26 wide.
proc row::sources {m} {
    variable H
    set i 0
    foreach c [dict get $m ncols] {
        if {$i % 2} { sx::rect metal1 [expr {$c-0.13}] 0 [expr {$c+0.13}] [dict get $m nyc] }
        incr i
    }
    set i 0
    foreach c [dict get $m pcols] {
        if {$i % 2} { sx::rect metal1 [expr {$c-0.13}] [dict get $m pyc] [expr {$c+0.13}] $H }
        incr i
    }
}

# Drains joined on Metal2 (Via1 on every drain column); returns the Metal2 spine x.
proc row::drains {m} {
    set ys {}
    foreach k {n p} {
        set yc [dict get $m ${k}yc]
        set cols {}
        set i 0
        foreach c [dict get $m ${k}cols] { if {$i % 2 == 0} { lappend cols $c; sx::via 1 $c $yc 0.26 0.36 }; incr i }
        if {[llength $cols] > 1} { sx::wire metal2 0.26 [lindex $cols 0] $yc [lindex $cols end] $yc }
    }
    set x [lindex [dict get $m ncols] 0]
    sx::wire metal2 0.26 $x [dict get $m nyc] $x [dict get $m pyc]
    return $x
}

# Both gate rows joined by a Metal1 spine at XG (left of the first column); returns {y1 y2}.
proc row::gates {m xg} {
    set ngy [dict get $m ngy]; set pgy [dict get $m pgy]
    set x0 [lindex [dict get $m ncols] 0]
    # bars as tall as the generator's gate pads (0.16), so they keep its spacing to the columns
    sx::rect metal1 [expr {$xg-0.13}] [expr {$ngy-0.08}] [expr {$x0+0.26}] [expr {$ngy+0.08}]
    sx::rect metal1 [expr {$xg-0.13}] [expr {$pgy-0.08}] [expr {$x0+0.26}] [expr {$pgy+0.08}]
    sx::rect metal1 [expr {$xg-0.13}] [expr {$ngy-0.08}] [expr {$xg+0.13}] [expr {$pgy+0.08}]
    return [list [expr {$ngy-0.08}] [expr {$pgy+0.08}]]
}

# Rails and body pins. VPW: Metal1 pads on the ring windows at both edges (row::frame); no
# other Metal1 within 0.18 of them (Metal1 within 0.33 of an edge starts at y >= 0.91: output spines run 0.96 .. 4.42).
# VNW has no shape here: the NWell net is named by its text (row::frame).
proc row::rails {W} {
    variable H; variable VPWY
    sx::pin VSS metal1 0 -0.24 $W 0.24 inout ground
    sx::pin VDD metal1 0 [expr {$H-0.24}] $W [expr {$H+0.24}] inout power
    variable vpwrects {}
    foreach x [list 0 $W] {
        lappend vpwrects [list [expr {$x-0.15}] [expr {$VPWY-0.13}] [expr {$x+0.15}] [expr {$VPWY+0.18}]]
        sx::pin VPW metal1 [expr {$x-0.15}] [expr {$VPWY-0.13}] [expr {$x+0.15}] [expr {$VPWY+0.18}] inout ground
    }
}

# One inverting stage at X (the input spine, on the pin grid). NFN/NFP fingers of WN/WP.
# Returns a dict: xg (input spine x), xy (output spine x), W (right edge needed), pair dict.
# The output spine is a Metal1 vertical from y 0.96 to 4.42 (clear of the VPW pads at the edges) at xy, tied to the drains' Metal2.
# OUT: "spine" (default) draws the output spine; "none" leaves the drains on Metal2 only.
proc row::stage {name xg nfn wn nfp wp {out spine}} {
    variable SITE
    set x0 [expr {$xg + $SITE}]
    set m [row::pair $name $x0 $wn $nfn $wp $nfp]
    row::sources $m
    set xd [row::drains $m]
    row::gates $m $xg
    set xl [lindex [lsort -real [concat [dict get $m ncols] [dict get $m pcols]]] end]
    # output spine on the pin grid, clear of the last column and of the gate rows
    set xy [expr {[row::sites [expr {$xl + 0.44 + 0.24}]] - 0.24}]
    if {$out eq "spine"} {
        sx::rect metal1 [expr {$xy-0.13}] 0.96 [expr {$xy+0.13}] 4.42
        sx::wire metal2 0.26 $xd 2.5 $xy 2.5
        sx::via 1 $xy 2.5 0.26 0.36
    }
    set W [row::sites [expr {max($xy + 0.24, $xl + $::row::XR)}]]
    return [dict create xg $xg xy $xy xd $xd W $W pair $m]
}

# A Metal1 pin over an existing spine: label and port on the spine rectangle.
proc row::pinspine {name x y1 y2 class} {
    sx::pin $name metal1 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2 $class signal
}

# LEF properties of a row cell
proc row::lefprops {W} {
    variable H
    # cell boundary for the LEF writer (Magic's FIXED_BBOX property was seen stored rescaled)
    set ::sx::lefsize [list $W $H]
    property LEFclass CORE
    property LEFsite sapix_site
    property LEFsymmetry "X Y"
}

# Inverter and buffer cells: a chain of stages; returns the cell width.
#   stages: list of {nfn wn nfp wp}; input pin IN on the first spine, output pin OUT on the last.
proc row::chain {cell stages in out} {
    sx::begin $cell
    set xg 0.24
    set first 1
    foreach st $stages {
        lassign $st nfn wn nfp wp
        set s [row::stage S[incr n] $xg $nfn $wn $nfp $wp]
        if {$first} {
            lassign [row::gates [dict get $s pair] $xg] ya1 ya2
            row::pinspine $in $xg $ya1 $ya2 input
            set first 0
        }
        set xg [dict get $s xy]
        set W [dict get $s W]
    }
    row::pinspine $out $xg 0.96 4.42 output
    row::frame $W
    row::rails $W
    row::lefprops $W
    return $W
}

# Tie cells on a compact stage (row::istage, MODE tiehi/tielo). HI: a diode-connected NMOS
# holds the gates low, the PMOS drain (its vertical above the middle band) is L_HI. LO: a
# diode-connected PMOS holds the gates high, the NMOS drain (below) is L_LO.
proc row::tie {cell kind} {
    variable SITE
    sx::begin $cell
    set s [row::istage T 0.72 1 0.74 0.56 tie$kind]
    set d [lindex [dict get $s ds] 0]
    set xp [expr {round(($d - 0.24) / $SITE) * $SITE + 0.24}]
    if {$kind eq "hi"} {
        sx::pin L_HI metal1 [expr {$xp - 0.10}] 2.77 [expr {$xp + 0.10}] 4.08 output signal
    } else {
        sx::pin L_LO metal1 [expr {$xp - 0.10}] 0.96 [expr {$xp + 0.10}] 2.23 output signal
    }
    set W [row::sites [expr {[dict get $s last] + $::row::XR}]]
    row::frame $W
    row::rails $W
    row::lefprops $W
    property LEFclass [expr {$kind eq "hi" ? "CORE TIEHIGH" : "CORE TIELOW"}]
    # the tie-high cell is not offered flipped (FS): in a flipped row OpenROAD's detailed
    # router found no access pattern for L_HI (pnr_block, session 2); N and FN rows only
    if {$kind eq "hi"} { property LEFsymmetry "Y" }
    return $W
}


# Cells with no devices: the frame (rings, rails, well) alone.
proc row::empty {cell W {class CORE}} {
    sx::begin $cell
    row::frame $W
    row::rails $W
    row::lefprops $W
    if {$class ne "CORE"} { property LEFclass $class }
    return $W
}

# ---- compact inverting stages (template v2): shared gate poly bar, Metal1 and poly only ----
# One stage: NF fingers of NMOS (WN each) and PMOS (WP each) from Magic's generators with no
# gate contacts of their own (topc 0, botc 0), columns aligned, S D S D .. from X0 (the
# first column, a source): sources to the rails, drains up/down straight on their columns
# (the output verticals through the middle band: Metal1 only), gates joined by a poly bar
# above the NMOS and one below the PMOS, each with one poly contact over the first column
# (x0): the input vertical at x0 joins them. Returns a dict:
#   x0 (input vertical x), ds (drain column xs), last (last column x), last_is_s (1: a source),
#   ny1 py2 (input vertical's ends).
# NMOS between y 0.51 and 1.51, PMOS between 3.48 and 4.44 (ring clearances, the pads, the
# PMOS gate end cap and pSD below the ntap rail row).
namespace eval row {
    variable CYN 1.73         ;# NMOS gate bar / contact centre y
    variable CYP 3.26         ;# PMOS gate bar / contact centre y
}
proc row::istage {name x0 nf wn wp {mode inv}} {
    variable CYN; variable CYP; variable H
    set pitch 0.51
    set pn [dict create w $wn l 0.13 nf $nf guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0]
    set pp [dict create w $wp l 0.13 nf $nf guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 0]
    set cn [sx::gencell sg13_lv_nmos $pn]
    set cp [sx::gencell sg13_lv_pmos $pp]
    # generator origin = device centre; columns at centre +- k*pitch/2
    set xc [expr {$x0 + $nf * $pitch / 2.0}]
    set ntop [expr {$CYN - 0.22}]
    set nyc [expr {$ntop - $wn / 2.0}]
    set pbot [expr {$CYP + 0.22}]
    set pyc [expr {$pbot + $wp / 2.0}]
    if {$nyc - $wn / 2.0 < 0.51} { error "row::istage $name: NMOS w $wn too wide" }
    if {$pyc + $wp / 2.0 > 4.441} { error "row::istage $name: PMOS w $wp too wide" }
    box 0 0 0 0
    getcell $cn child 0 0 parent [sx::um $xc] [sx::um $nyc]
    identify ${name}N
    box 0 0 0 0
    getcell $cp child 0 0 parent [sx::um $xc] [sx::um $pyc]
    identify ${name}P
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} { lappend cols [expr {$x0 + $i * $pitch}] }
    set ds {}
    set i 0
    foreach c $cols {
        if {$i % 2 == 0} {
            # source: NMOS down to VSS, PMOS up to VDD
            sx::rect metal1 [expr {$c-0.13}] 0 [expr {$c+0.13}] $nyc
            sx::rect metal1 [expr {$c-0.13}] $pyc [expr {$c+0.13}] $H
        } elseif {$mode eq "inv"} {
            # drain: one vertical from the NMOS contacts to the PMOS contacts
            sx::rect metal1 [expr {$c-0.13}] $nyc [expr {$c+0.13}] $pyc
            lappend ds $c
        } else {
            # tie cells (MODE tiehi / tielo): the drains stay apart; the diode-connected
            # device's drain (NMOS for tiehi, PMOS for tielo) joins the gates' vertical
            sx::rect metal1 [expr {$c-0.13}] $nyc [expr {$c+0.13}] 2.23
            sx::rect metal1 [expr {$c-0.13}] 2.77 [expr {$c+0.13}] $pyc
            set yj [expr {$mode eq "tiehi" ? 2.10 : 2.90}]
            sx::rect metal1 $x0 [expr {$yj-0.13}] $c [expr {$yj+0.13}]
            lappend ds $c
        }
        incr i
    }
    # several drains: joined across the middle band (the sources stay below/above it)
    if {[llength $ds] > 1} { sx::wire metal1 0.26 [lindex $ds 0] 2.5 [lindex $ds end] 2.5 }
    # gate bars: poly from the first gate's left side over x0 to the last gate, 0.30 high,
    # joined to the gates' end caps; a poly contact with a Metal1 pad at x0
    set g1 [expr {$x0 + $pitch / 2.0 + ($nf - 1) * $pitch + 0.065}]
    foreach cy [list $CYN $CYP] {
        sx::rect poly [expr {$x0 - 0.15}] [expr {$cy - 0.15}] $g1 [expr {$cy + 0.15}]
        for {set k 0} {$k < $nf} {incr k} {
            set g [expr {$x0 + $pitch / 2.0 + $k * $pitch}]
            if {$cy < 2.5} {
                sx::rect poly [expr {$g - 0.065}] [expr {$ntop}] [expr {$g + 0.065}] $cy
            } else {
                sx::rect poly [expr {$g - 0.065}] $cy [expr {$g + 0.065}] $pbot
            }
        }
        sx::rect pc [expr {$x0 - 0.08}] [expr {$cy - 0.08}] [expr {$x0 + 0.08}] [expr {$cy + 0.08}]
    }
    # the input vertical (its Metal1 also covers the two contacts, end caps 0.05 in x)
    sx::rect metal1 [expr {$x0-0.13}] [expr {$CYN-0.08}] [expr {$x0+0.13}] [expr {$CYP+0.08}]
    return [dict create x0 $x0 ds $ds last [lindex $cols end] last_is_s [expr {$nf % 2 == 0}] \
        ny1 [expr {$CYN-0.08}] py2 [expr {$CYP+0.08}] ncell $cn pcell $cp]
}

# Inverters and buffers from compact stages. STAGES: list of {nf wn wp}; IN on the first
# stage's input vertical (x 0.72), OUT on a drain vertical of the last stage: the pin shape,
# 0.20 wide, centred on the pin grid point nearest a drain column, inside or overlapping it.
# Stage k+1 starts 0.53 after stage k's last column (Activ spacing 0.21, and pSD.b 0.31
# between the PMOS gates' pSD beyond the Activ; a shared source column would put stage
# k+1's gate contact against stage k's last gate); a Metal1 jumper at y 2.5
# joins stage k's drains to stage k+1's input. Returns the width.
proc row::ichain {cell stages in out} {
    variable SITE
    sx::begin $cell
    set x0 0.72
    set prev {}
    foreach st $stages {
        lassign $st nf wn wp
        if {[llength $prev]} {
            set x0 [expr {[dict get $prev last] + 0.53}]
        }
        if {[incr k] == [llength $stages]} {
            # the last stage: moved right (by less than a site) until one of its drain
            # columns is within 0.12 of a pin grid point (the output pin, see below)
            for {set sh 0} {$sh < 48} {incr sh} {
                set x [expr {$x0 + $sh / 100.0}]
                set ok 0
                for {set i 1} {$i <= $nf} {incr i 2} {
                    set d [expr {$x + $i * 0.51}]
                    if {abs($d - (round(($d - 0.24) / $SITE) * $SITE + 0.24)) <= 0.12} { set ok 1 }
                }
                if {$ok} break
            }
            set x0 $x
        }
        set s [row::istage S[incr n] $x0 $nf $wn $wp]
        if {[llength $prev]} {
            sx::wire metal1 0.26 [lindex [dict get $prev ds] end] 2.5 $x0 2.5
        } else {
            row::pinspine $in $x0 [dict get $s ny1] [dict get $s py2] input
        }
        set prev $s
    }
    # output pin: the drain column nearest to a grid point
    set best {}
    foreach d [dict get $prev ds] {
        set xp [expr {round(($d - 0.24) / $SITE) * $SITE + 0.24}]
        if {![llength $best] || abs($xp - $d) < abs([lindex $best 0] - [lindex $best 1])} { set best [list $xp $d] }
    }
    lassign $best xp d
    if {abs($xp - $d) > 0.125} { error "row::ichain $cell: no drain column within 0.12 of the pin grid" }
    if {abs($xp - $d) < 0.031} {
        sx::pin $out metal1 [expr {$xp - 0.10}] 0.96 [expr {$xp + 0.10}] 4.08 output signal
    } else {
        # beside the drain vertical: only above the input vertical's reach (wide-metal spacing)
        sx::pin $out metal1 [expr {$xp - 0.08}] [expr {$::row::CYP + 0.30}] [expr {$xp + 0.08}] 4.08 output signal
    }
    set W [row::sites [expr {max([dict get $prev last] + $::row::XR, $xp + 0.10 + 0.33)}]]
    row::frame $W
    row::rails $W
    row::lefprops $W
    return $W
}
