# Wiring between placed cells: a channel of Metal3 tracks, Metal4 stubs onto it, Metal2
# tracks beside rows of arrays and Metal3 jumpers from their buses.
#
# A placed cell's pins come from tiles::log (tiles::pin records every pin it draws), moved
# into the parent's frame by route::place.

namespace eval route {
    variable via 0.29       ;# a via region: one cut and its endcap enclosure (Vn.c1)
}

# Place a built cell with the lower-left corner of its box at (x, y), mirrored in y if flip;
# returns its pins in the parent's frame. info: {box pins} as route::build returns.
proc route::place {cell info x y {flip 0}} {
    lassign [lindex $info 0] bx1 by1 bx2 by2
    set X [expr {$x - $bx1}]
    set Y [expr {$flip ? $y + $by2 : $y - $by1}]
    box [tiles::snap $X]um [tiles::snap $Y]um [tiles::snap $X]um [tiles::snap $Y]um
    if {$flip} {getcell $cell v child 0 0} else {getcell $cell child 0 0}
    set out {}
    foreach p [lindex $info 1] {
        lassign $p name type px1 py1 px2 py2
        if {$flip} {
            lappend out [list $name $type [expr {$X + $px1}] [expr {$Y - $py2}] [expr {$X + $px2}] [expr {$Y - $py1}]]
        } else {
            lappend out [list $name $type [expr {$X + $px1}] [expr {$Y + $py1}] [expr {$X + $px2}] [expr {$Y + $py2}]]
        }
    }
    return $out
}

# Build a cell with one generator call; returns {box pins} in its own frame.
proc route::build {generator d} {
    set tiles::log {}
    $generator $d
    return [route::info]
}

# The loaded cell's box and the pins drawn since its build began.
proc route::info {} {
    select top cell
    set b [box values]
    select clear
    return [list $b $tiles::log]
}

# Vertical tracks from y1 to y2, left to right from x0: nets {name width ...}, gap between
# them. Ports get a label on their track. Returns dict net -> {x width}.
proc route::channel {x0 y1 y2 nets gap ports} {
    set x $x0
    set out [dict create]
    foreach {net w} $nets {
        set xc [expr {$x + $w / 2.0}]
        if {$net in $ports} {
            tiles::pin $net m3 $x $y1 [expr {$x + $w}] $y2
        } else {
            tiles::rect m3 $x $y1 [expr {$x + $w}] $y2
        }
        dict set out $net [list $xc $w]
        set x [expr {$x + $w + $gap}]
    }
    return $out
}

# A via array filling the overlap of two rectangles, inset by the endcap enclosure.
proc route::vias {type a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set x1 [expr {max($ax1, $bx1) + 0.05}]; set x2 [expr {min($ax2, $bx2) - 0.05}]
    set y1 [expr {max($ay1, $by1) + 0.05}]; set y2 [expr {min($ay2, $by2) - 0.05}]
    if {$x2 - $x1 < $route::via - 0.1 - 1e-9 || $y2 - $y1 < $route::via - 0.1 - 1e-9} {
        error "route: $type overlap of {$a} and {$b} is too small for a cut"
    }
    tiles::rect $type $x1 $y1 $x2 $y2
}

# A Metal4 stub at height y (h tall) from the track of net over x1 to x2, with vias onto the
# track.
proc route::stub {tracks net y h x1 x2} {
    lassign [dict get $tracks $net] xt wt
    set a [expr {min($x1, $xt - $wt / 2.0)}]; set b [expr {max($x2, $xt + $wt / 2.0)}]
    set s [list $a [expr {$y - $h / 2.0}] $b [expr {$y + $h / 2.0}]]
    tiles::rect m4 {*}$s
    route::vias via3 $s [list [expr {$xt - $wt / 2.0}] [expr {$y - $h / 2.0}] [expr {$xt + $wt / 2.0}] [expr {$y + $h / 2.0}]]
}

# One cut of each of Via1 to Via3 at (x, y), from Metal1 up to Metal4.
proc route::cut {x y} {
    set hv [expr {$route::via / 2.0}]
    route::bar [expr {$x - $hv}] $y [expr {$x + $hv}]
}

# A stack of via arrays from a Metal1 strip up to Metal4 along x1..x2 at height y: a supply's
# way into a ring, many cuts in parallel.
proc route::bar {x1 y x2} {
    set hv [expr {$route::via / 2.0}]
    foreach {v m} {via1 m2 via2 m3 via3 {}} {
        tiles::rect $v $x1 [expr {$y - $hv}] $x2 [expr {$y + $hv}]
        if {$m ne ""} {tiles::rect $m $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]}
    }
}
