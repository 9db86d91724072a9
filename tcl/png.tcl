# SAPIX: a small raster plotter for tclsh (no Tk, no external tools): lines, points, a 3x5
# pixel font scaled up, and a PNG writer (zlib from Tcl 8.6). Used by flow/plots.tcl.
#   png::new W H            white canvas
#   png::line X1 Y1 X2 Y2 RGB    pixel coordinates, y down
#   png::text X Y STRING RGB SCALE
#   png::write FILE
namespace eval png {
    variable W 0 H 0 pix
    # 3x5 glyphs, rows top to bottom, 3 bits each (MSB left)
    variable font {
        0 {7 5 5 5 7} 1 {2 6 2 2 7} 2 {7 1 7 4 7} 3 {7 1 7 1 7} 4 {5 5 7 1 1}
        5 {7 4 7 1 7} 6 {7 4 7 5 7} 7 {7 1 1 2 2} 8 {7 5 7 5 7} 9 {7 5 7 1 7}
        . {0 0 0 0 2} - {0 0 7 0 0} + {0 2 7 2 0} = {0 7 0 7 0} / {1 1 2 4 4} ( {2 4 4 4 2} ) {2 1 1 1 2}
        % {5 1 2 4 5} : {0 2 0 2 0} , {0 0 0 2 4} " " {0 0 0 0 0}
        A {2 5 7 5 5} B {6 5 6 5 6} C {7 4 4 4 7} D {6 5 5 5 6} E {7 4 6 4 7} F {7 4 6 4 4}
        G {7 4 5 5 7} H {5 5 7 5 5} I {7 2 2 2 7} J {1 1 1 5 7} K {5 5 6 5 5} L {4 4 4 4 7}
        M {5 7 7 5 5} N {6 5 5 5 5} O {7 5 5 5 7} P {7 5 7 4 4} Q {7 5 5 7 1} R {6 5 6 5 5}
        S {7 4 7 1 7} T {7 2 2 2 2} U {5 5 5 5 7} V {5 5 5 5 2} W {5 5 7 7 5} X {5 5 2 5 5}
        Y {5 5 2 2 2} Z {7 1 2 4 7}
    }
}
proc png::new {w h} {
    variable W ; variable H ; variable pix
    set W $w ; set H $h
    set pix [lrepeat $h [lrepeat $w {255 255 255}]]
}
proc png::px {x y rgb} {
    variable W ; variable H ; variable pix
    set x [expr {int(round($x))}] ; set y [expr {int(round($y))}]
    if {$x < 0 || $y < 0 || $x >= $W || $y >= $H} return
    lset pix $y $x $rgb
}
proc png::line {x1 y1 x2 y2 rgb} {
    set n [expr {max(1, int(ceil(max(abs($x2-$x1), abs($y2-$y1)))))}]
    for {set i 0} {$i <= $n} {incr i} {
        png::px [expr {$x1 + ($x2-$x1)*$i/double($n)}] [expr {$y1 + ($y2-$y1)*$i/double($n)}] $rgb
    }
}
proc png::text {x y s rgb {sc 2}} {
    variable font
    foreach ch [split [string toupper $s] ""] {
        if {[dict exists $font $ch]} {
            set r 0
            foreach row [dict get $font $ch] {
                for {set b 0} {$b < 3} {incr b} {
                    if {($row >> (2-$b)) & 1} {
                        for {set i 0} {$i < $sc} {incr i} { for {set j 0} {$j < $sc} {incr j} {
                            png::px [expr {$x + $b*$sc + $i}] [expr {$y + $r*$sc + $j}] $rgb } }
                    }
                }
                incr r
            }
        }
        set x [expr {$x + 4*$sc}]
    }
}
proc png::chunk {type data} {
    set len [binary format I [string length $data]]
    set crc [binary format I [zlib crc32 $type$data]]
    return $len$type$data$crc
}
proc png::write {file} {
    variable W ; variable H ; variable pix
    set raw ""
    foreach row $pix {
        append raw \x00
        foreach p $row { append raw [binary format ccc {*}$p] }
    }
    set fh [open $file wb]
    puts -nonewline $fh "\x89PNG\r\n\x1a\n"
    puts -nonewline $fh [png::chunk IHDR [binary format IIccccc $W $H 8 2 0 0 0]]
    puts -nonewline $fh [png::chunk IDAT [zlib compress $raw]]
    puts -nonewline $fh [png::chunk IEND ""]
    close $fh
}

# A framed x-y plot: png::plot FILE TITLE XLABEL YLABEL XMIN XMAX YMIN YMAX SERIES
# SERIES: list of {rgb pointlist mode ?label?} with pointlist {x y x y ...}, mode
# line|dots|marks (a line with a small square at each point); a label goes in a legend
# at the top left of the frame.
proc png::plot {file title xl yl x0 x1 y0 y1 series {w 640} {h 420}} {
    png::new $w $h
    set L 70 ; set R [expr {$w - 20}] ; set T 40 ; set B [expr {$h - 50}]
    set gray {200 200 200} ; set blk {0 0 0}
    for {set i 0} {$i <= 5} {incr i} {
        set gx [expr {$L + ($R-$L)*$i/5.0}] ; set gy [expr {$T + ($B-$T)*$i/5.0}]
        png::line $gx $T $gx $B $gray ; png::line $L $gy $R $gy $gray
        png::text [expr {$gx - 12}] [expr {$B + 8}] [format %.3g [expr {$x0 + ($x1-$x0)*$i/5.0}]] $blk 2
        png::text 4 [expr {$gy - 5}] [format %.3g [expr {$y1 - ($y1-$y0)*$i/5.0}]] $blk 2
    }
    png::line $L $T $R $T $blk ; png::line $L $B $R $B $blk
    png::line $L $T $L $B $blk ; png::line $R $T $R $B $blk
    png::text $L 10 $title $blk 3
    png::text [expr {($L+$R)/2 - 40}] [expr {$h - 22}] $xl $blk 2
    png::text 4 [expr {$T - 16}] $yl $blk 2
    set ly [expr {$T + 8}]
    foreach s $series {
        lassign $s rgb pts mode label
        if {$label ne ""} {
            png::line [expr {$L + 10}] [expr {$ly + 4}] [expr {$L + 30}] [expr {$ly + 4}] $rgb
            png::text [expr {$L + 36}] $ly $label $rgb 2
            set ly [expr {$ly + 16}]
        }
        set prev {}
        foreach {x y} $pts {
            set px [expr {$L + ($x-$x0)/double($x1-$x0)*($R-$L)}]
            set py [expr {$B - ($y-$y0)/double($y1-$y0)*($B-$T)}]
            if {$mode eq "dots"} { png::px $px $py $rgb } elseif {$prev ne ""} { png::line {*}$prev $px $py $rgb }
            if {$mode eq "marks"} { foreach dx {-2 -1 0 1 2} { foreach dy {-2 2} { png::px [expr {$px+$dx}] [expr {$py+$dy}] $rgb; png::px [expr {$px+$dy}] [expr {$py+$dx}] $rgb } } }
            set prev [list $px $py]
        }
    }
    png::write $file
}
