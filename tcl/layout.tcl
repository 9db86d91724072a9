# SAPIX layout library for Magic 8.3 (sourced inside magic with the SG13G2 tech).
# Coordinates are in microns everywhere. Procs:
#   sx::begin CELL                      start a fresh top cell
#   sx::mos NAME DEV X Y k v ...        place a Magic-generated MOS centred at (X,Y);
#                                       returns a dict of terminal geometry (see below)
#   sx::dev NAME CELL X Y               place a cell read from the PCell GDS (npn13G2, rppd)
#   sx::rect LAYER X1 Y1 X2 Y2          paint a rectangle
#   sx::wire LAYER W X1 Y1 X2 Y2 ...    paint a Manhattan centre-line path of width W
#   sx::via N X Y                       via N (1..3) stack cell centred at X,Y with its metal pads
#   sx::pin NAME LAYER X1 Y1 X2 Y2 CLASS USE   paint + label + port
#   sx::text L D TEXT X Y               a GDS text on layer L/D that Magic cannot write (the
#                                       kit LVS's tap texts on TEXT 63/0, NWell text 31/25);
#                                       flow/gdstext.py adds them to the GDS after Magic
#   sx::finish DIR                      write GDS (and .mag) of the top cell into DIR
namespace eval sx {
    variable top ""
    variable npin 0
}

# Coordinates go to Magic snapped to the 5 nm grid, with few digits (long
# float strings were seen to be misread).
proc sx::um {v} { return "[format %.3f [expr {round($v * 200.0) / 200.0}]]um" }

proc sx::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box [sx::um $x1] [sx::um $y1] [sx::um $x2] [sx::um $y2]
    paint $layer
}

proc sx::wire {layer w args} {
    set h [expr {$w / 2.0}]
    set pts $args
    for {set i 0} {$i + 3 < [llength $pts]} {incr i 2} {
        lassign [lrange $pts $i [expr {$i+3}]] x1 y1 x2 y2
        sx::rect $layer [expr {min($x1,$x2)-$h}] [expr {min($y1,$y2)-$h}] \
                        [expr {max($x1,$x2)+$h}] [expr {max($y1,$y2)+$h}]
    }
}

# Via N (1..3) at X,Y: a 0.2 x 0.2 cut region (Magic draws one 0.19 cut in it)
# with metal pads MW x MH on both metals (default 0.3 x 0.3: 0.05 enclosure all round).
proc sx::via {n x y {mw 0.3} {mh 0.3}} {
    set lower [dict get {1 metal1 2 metal2 3 metal3} $n]
    set upper [dict get {1 metal2 2 metal3 3 metal4} $n]
    set hw [expr {$mw / 2.0}]; set hh [expr {$mh / 2.0}]
    sx::rect $lower [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]
    sx::rect $upper [expr {$x-$hw}] [expr {$y-$hh}] [expr {$x+$hw}] [expr {$y+$hh}]
    # cuts are painted last (sx::finish): metal painted over a Magic contact erases it
    variable cuts
    lappend cuts [list via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]]
}

# Via1 + Via2 stacked at X,Y (Metal1 to Metal3) with a Metal2 pad that meets M2.d.
proc sx::stack12 {x y} {
    sx::rect metal2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    sx::via 1 $x $y
    sx::via 2 $x $y
}

proc sx::text {l d text x y} {
    variable texts
    lappend texts [list $l $d $text $x $y]
}

proc sx::begin {cell} {
    variable top
    variable cuts
    variable texts
    variable pins
    set cuts {}
    set texts {}
    array unset pins
    set top $cell
    load $cell
    select top cell
    # start from empty: a stale .mag on disk must never leak in
    catch {erase *}
    box 0 0 0 0
}

# Make the generator cell, return its name.
proc sx::gencell {dev params} {
    set p [magic::gencell_defaults $dev sg13g2 $params]
    set p [sg13g2::${dev}_check $p]
    return [magic::gencell_makecell sg13g2::$dev {*}$p]
}

# Geometry of a generated MOS, in microns relative to its origin:
# dx = first diffusion column x, pitch = column pitch, dy = diffusion centre y,
# gy = gate-contact row y, bbox = extent of all layers.
proc sx::termxy {cell} {
    variable top
    load $cell
    select top cell
    set bb [box values]
    set r [dict create bbox $bb]
    foreach {key names} {d {D0 D} s {S1 S} g {G0 G} b {B}} {
        foreach n $names {
            box -999um -999um -999um -999um
            catch {findlabel $n}
            set b [box values]
            if {[lindex $b 0] > -990} {
                dict set r $key [list [lindex $b 0] [lindex $b 1]]
                break
            }
        }
    }
    load $top
    lassign [dict get $r d] dx dy
    lassign [dict get $r s] sx sy
    lassign [dict get $r g] gx gy
    set by 0
    if {[dict exists $r b]} { lassign [dict get $r b] bx by }
    return [dict create dx $dx dy $dy pitch [expr {$sx - $dx}] gy $gy by $by bbox $bb]
}

# Place a MOS centred (origin) at X,Y. Returns a dict, all in absolute microns:
#   cols    x of the nf+1 diffusion columns; even index = drain side, odd = source
#   ytop ybot  vertical extent of the S/D contact columns (metal1/metal2 pads)
#   gy      y of the gate-contact row (on top of the device, metal1)
#   bbox    {x1 y1 x2 y2} of the device with its guard ring and well
proc sx::mos {name dev x y args} {
    variable top
    variable devs
    set params [dict merge {guard 1 viagate 0 conn_gates 1 botc 1 topc 1 diffcov 60 viasrc 60 viadrn 60} [dict create {*}$args]]
    set cell [sx::gencell $dev $params]
    set p [magic::gencell_defaults $dev sg13g2 $params]
    set nf [dict get $p nf]
    set w  [dict get $p w]
    set d [sx::termxy $cell]
    box 0 0 0 0
    getcell $cell child 0 0 parent [sx::um $x] [sx::um $y]
    identify $name
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {$x + [dict get $d dx] + $i*[dict get $d pitch]}]
    }
    set yc [expr {$y + [dict get $d dy]}]
    lassign [dict get $d bbox] bx1 by1 bx2 by2
    set res [dict create cell $cell nf $nf w $w cols $cols \
        ytop [expr {$yc + 0.3*$w - 0.07}] ybot [expr {$yc - 0.3*$w + 0.07}] \
        gy [expr {$y + [dict get $d gy]}] ringy [expr {$y + [dict get $d by]}] \
        bbox [list [expr {$x+$bx1}] [expr {$y+$by1}] [expr {$x+$bx2}] [expr {$y+$by2}]]]
    set devs($name) $res
    return $res
}

# Standard MOS hook-up: drain columns (even) up on Metal2 to a bar at DY,
# source columns (odd) down on Metal2 to a bar at SY, gate contact row to a
# Via1+Via2 stack (Metal3 landing) at the gate; SRING 1 also ties the source
# columns to the guard ring (bulk = source). The ring always gets a Via1 at its
# bottom-left corner. Returns {gate_x gate_y ring_x ring_y}.
proc sx::hookup {m dy sy {sring 0}} {
    set cols [dict get $m cols]
    set nf [dict get $m nf]
    if {$dy <= [dict get $m gy] || $sy >= [dict get $m ybot]} {
        error "sx::hookup: drains go up past the gate row, sources go down"
    }
    if {$nf == 1 && [lindex $cols 1] - [lindex $cols 0] < 1.2} {
        error "sx::hookup: no room for the gate landing between the columns: use nf 2"
    }
    set n 0
    foreach c $cols {
        if {$n % 2 == 0} {
            sx::wire metal2 0.2 $c [dict get $m ybot] $c $dy
        } else {
            sx::wire metal2 0.2 $c [dict get $m ytop] $c $sy

        }
        incr n
    }
    set dcols {}; set scols {}
    set n 0
    foreach c $cols { if {$n % 2 == 0} {lappend dcols $c} else {lappend scols $c}; incr n }
    if {[llength $dcols] > 1} { sx::wire metal2 0.3 [lindex $dcols 0] $dy [lindex $dcols end] $dy }
    # guard-ring tap: Via1 at the ring's bottom-left corner, clear of the gate rows
    set rx [expr {[lindex $cols 0] - 0.5}]
    set ry [dict get $m ringy]
    sx::via 1 $rx $ry 0.3 0.22
    sx::rect metal2 [expr {$rx-0.15}] [expr {$ry-0.4}] [expr {$rx+0.15}] [expr {$ry+0.11}]
    if {$sring} {
        sx::wire metal2 0.3 $rx $ry $rx $sy
        lappend scols $rx
        set scols [lsort -real $scols]
    }
    if {[llength $scols] > 1} { sx::wire metal2 0.3 [lindex $scols 0] $sy [lindex $scols end] $sy }
    # gate landing: over the first source column for nf even, the gate centre for nf = 1
    if {$nf == 1} { set gx [expr {([lindex $cols 0] + [lindex $cols 1]) / 2.0}] } else { set gx [lindex $cols 1] }
    set gy [dict get $m gy]
    sx::via 1 $gx $gy 0.30 0.22
    sx::rect metal2 [expr {$gx-0.36}] [expr {$gy-0.1}] [expr {$gx+0.36}] [expr {$gy+0.1}]
    sx::via 2 $gx $gy 0.30 0.30
    return [list $gx $gy $rx $ry]
}

# Place a cell read from the PCell GDS (npn13G2, rppd) with its origin at X,Y.
proc sx::dev {name cell x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [sx::um $x] [sx::um $y]
    identify $name
}

# A pin: paint the shape, label it, make it a port. A second shape of a pin already made
# (same NAME) joins that port.
proc sx::pin {name layer x1 y1 x2 y2 {class inout} {use signal}} {
    variable npin
    variable pins
    sx::rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.1um 0 0 0 c $layer
    if {[info exists pins($name)]} {
        port make $pins($name)
    } else {
        set pins($name) [incr npin]
        port make $npin
    }
    port class $class
    port use $use
}

proc sx::finish {dir} {
    variable top
    variable cuts
    load $top
    foreach c $cuts { sx::rect {*}$c }
    select top cell
    cd $dir
    writeall force
    gds write $top.gds
    variable texts
    file delete $top.texts
    if {[llength $texts]} {
        set fh [open $top.texts w]
        foreach t $texts { puts $fh $t }
        close $fh
    }
}
