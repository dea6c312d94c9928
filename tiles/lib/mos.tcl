# One MOS transistor, drawn into the current cell (the seed of the mirror generator).
#   mos_unit {name M1 type lv_nmos w 1.0 l 0.13 at {x y} pins {d D g G s S}}
# One finger: source on the left, drain on the right, gate contact above; w and l in um.
# at is the lower-left corner of the channel.

proc mos_unit {d} {
    tiles::need $d mos_unit {name type w l at pins}
    tiles::only $d mos_unit {name type w l at pins}
    set type [dict get $d type]
    switch -- $type {
        lv_nmos {set diff ndiff; set diffc ndiffc; set gate nmos}
        default {error "mos_unit: key 'type' must be lv_nmos, got '$type'"}
    }
    set w [dict get $d w]; set l [dict get $d l]
    # the contact column needs Cnt.a plus Cnt.c (and 0.03 um of Metal1 endcap) at each end
    set wmin [expr {$rules::Cnt_a + 2 * ($rules::Cnt_c + 0.03)}]
    if {![string is double -strict $w] || $w < $wmin - 1e-9} {
        error "mos_unit: key 'w' must be a width in um of at least $wmin, got '$w'"
    }
    if {![string is double -strict $l] || $l < $rules::Gat_a} {
        error "mos_unit: key 'l' must be a length in um of at least $rules::Gat_a, got '$l'"
    }
    set pins [dict get $d pins]
    foreach t {d g s} {
        if {![dict exists $pins $t]} {error "mos_unit: key 'pins' has no terminal '$t'"}
    }
    lassign [dict get $d at] x y
    set c $rules::Cnt_c
    # source and drain: contact column at Cnt.f from the gate, Activ beyond it by Cnt.c
    set sd [expr {$rules::Cnt_f + $rules::Cnt_a + 2 * $c}]
    set x2 [expr {$x + $l}]
    tiles::rect $diff [expr {$x - $sd}] $y $x [expr {$y + $w}]
    tiles::rect $diff $x2 $y [expr {$x2 + $sd}] [expr {$y + $w}]
    tiles::rect $gate $x $y $x2 [expr {$y + $w}]
    # contact regions: the cut column sits Cnt.f from the gate; Metal1 ends clear the cuts by
    # M1.c1 since Magic centres the cuts in the region
    set cy1 [expr {$y + $c + 0.03}]; set cy2 [expr {$y + $w - $c - 0.03}]
    set pad [expr {($sd - $rules::Cnt_f - $rules::Cnt_a) / 2.0}]
    set sx1 [expr {$x - $sd + $pad - 0.035}]; set sx2 [expr {$x - $rules::Cnt_f + 0.035}]
    tiles::rect $diffc $sx1 $cy1 $sx2 $cy2
    set dx1 [expr {$x2 + $rules::Cnt_f - 0.035}]; set dx2 [expr {$x2 + $sd - $pad + 0.035}]
    tiles::rect $diffc $dx1 $cy1 $dx2 $cy2
    # gate: endcap below (Gat.c), poly up to a contact pad clear of the Activ (Cnt.e)
    tiles::rect poly $x [expr {$y - $rules::Gat_c}] $x2 $y
    set py1 [expr {$y + $w + $rules::Cnt_e + 0.05}]
    set pw [expr {$rules::Cnt_a + 2 * $rules::Cnt_d}]
    set pcx [expr {($x + $x2) / 2.0}]
    tiles::rect poly $x [expr {$y + $w}] $x2 $py1
    tiles::rect poly [expr {$pcx - $pw / 2}] [expr {$py1 - $rules::Cnt_d}] [expr {$pcx + $pw / 2}] [expr {$py1 + $rules::Cnt_a + $rules::Cnt_d}]
    tiles::rect pc [expr {$pcx - $rules::Cnt_a / 2}] $py1 [expr {$pcx + $rules::Cnt_a / 2}] [expr {$py1 + $rules::Cnt_a}]
    set m [expr {sqrt($rules::M1_d) / 2.0 + $rules::grid}]
    set gy [expr {$py1 + $rules::Cnt_a / 2}]
    tiles::pin [dict get $pins g] m1 [expr {$pcx - $m}] [expr {$gy - $m}] [expr {$pcx + $m}] [expr {$gy + $m}]
    tiles::pin [dict get $pins s] m1 $sx1 $cy1 $sx2 $cy2
    tiles::pin [dict get $pins d] m1 $dx1 $cy1 $dx2 $cy2
}
