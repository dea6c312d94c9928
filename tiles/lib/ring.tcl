# Guard ring: a closed, contacted tap ring around an inner box, one labelled supply port.
#   ring {name R kind sub width 0.5 enclose {x1 y1 x2 y2} pins {sub VSS}}
# kind sub: ptap (Activ in pSD) in the substrate. kind well: ntap in an n-well that covers the
# box and the ring, NW.e beyond the ring (hvwell: thick-oxide ntap, NW.e1), the well's supply.
# enclose is the box the ring's inner edge draws around. Every side carries one column of
# contacts under Metal1 of the ring's width. pins names the ring's port under the key sub.

proc ring {d} {
    tiles::need $d ring {name kind width enclose pins}
    tiles::only $d ring {name kind width enclose pins ring dummies}
    set kind [dict get $d kind]
    switch -- $kind {
        sub     {set tap ptap; set tapc ptapc; set wenc ""}
        well    {set tap ntap; set tapc ntapc; set wenc $rules::NW_e}
        hvwell  {set tap hvntap; set tapc hvntapc; set wenc $rules::NW_e1}
        default {error "ring: key 'kind' must be sub, well or hvwell, got '$kind'"}
    }
    set w [dict get $d width]
    set minw [expr {$rules::Cnt_a + 2 * $rules::Cnt_c}]
    if {![string is double -strict $w] || $w < $minw} {
        error "ring: key 'width' must be at least $minw um (Cnt.a + 2 Cnt.c), got '$w'"
    }
    set e [dict get $d enclose]
    if {[llength $e] != 4} {error "ring: key 'enclose' must be {x1 y1 x2 y2}, got '$e'"}
    lassign $e x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {error "ring: key 'enclose' is empty: '$e'"}
    set port [dict get [dict get $d pins] sub]
    ring::loop $tap $tapc $x1 $y1 $x2 $y2 $w
    if {$wenc ne ""} {
        set g [expr {$w + $wenc}]
        tiles::rect nwell [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }
    set X1 [expr {$x1 - $w}]
    tiles::pin $port m1 $X1 $y1 $x1 $y2
    return [list $X1 [expr {$y1 - $w}] [expr {$x2 + $w}] [expr {$y2 + $w}]]
}

namespace eval ring {}

# One contacted tap strip: diffusion of the full width, contacts inset by Cnt.c, Metal1 over
# the full width.
proc ring::strip {tap tapc x1 y1 x2 y2} {
    set c $rules::Cnt_c
    tiles::rect $tap $x1 $y1 $x2 $y2
    tiles::rect $tapc [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}]
    tiles::rect m1 $x1 $y1 $x2 $y2
}

# Four strips around the box x1 y1 x2 y2 (its inner edge), width w.
proc ring::loop {tap tapc x1 y1 x2 y2 w} {
    set X1 [expr {$x1 - $w}]; set Y1 [expr {$y1 - $w}]
    set X2 [expr {$x2 + $w}]; set Y2 [expr {$y2 + $w}]
    ring::strip $tap $tapc $X1 $Y1 $X2 $y1
    ring::strip $tap $tapc $X1 $y2 $X2 $Y2
    ring::strip $tap $tapc $X1 $Y1 $x1 $Y2
    ring::strip $tap $tapc $x2 $Y1 $X2 $Y2
}
