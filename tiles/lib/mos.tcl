# One MOS transistor, drawn into the current cell (a PMOS needs a well ring around it).
#   mos_unit {name M1 type lv_nmos w 1.0 l 0.13 at {x y} pins {d D g G s S}}
# One finger: source on the left, drain on the right, gate contact above; w and l in um.
# at is the lower-left corner of the channel.

proc mos_unit {d} {
    tiles::need $d mos_unit {name type w l at pins}
    tiles::only $d mos_unit {name type w l at pins}
    set type [dict get $d type]
    switch -- $type {
        lv_nmos {set diff ndiff; set diffc ndiffc; set gate nmos}
        lv_pmos {set diff pdiff; set diffc pdiffc; set gate pmos}
        default {error "mos_unit: key 'type' must be lv_nmos or lv_pmos, got '$type'"}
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

# A MOS mirror: groups of unit devices in one or two rows in common centroid, end dummies,
# shared source bus, gates on one poly bar, every drain routed to its group's Metal3 bus.
#   mirror {name M device sg13_lv_nmos w 2.0 l 1.0 fingers 2 rows 1 dummies 1 ring sub
#           groups {A 2 B 2} diode A pins {A din B dout s vss}}
# device: sg13_lv_nmos, sg13_lv_pmos or sg13_hv_pmos. w, l: one finger (um). fingers: per
# unit, even, so that a unit is S g D g S and neighbouring units share a source. groups:
# {name units}, names single capitals. rows 1: the row is a palindrome (at most one group of
# odd count, at the centre); rows 2: the second row is the first reversed (every count even).
# dummies: dummy fingers at each row end, gate, source and drain on the source net. diode: the
# group whose drain is the gate, or none (then pins names the gate, g). pins: each group's
# drain port and s, the sources' port, which is also the ring's: ring sub (NMOS, ptap ring in
# the substrate) or well (PMOS: an ntap ring in the n-well, the well the PMOS bulk).
namespace eval mos {
    # per device: Magic types {diffusion contact gate}, ring kind, least L (Gat.a, Gat.a4)
    variable devices [dict create \
        sg13_lv_nmos [list ndiff ndiffc nmos sub $rules::Gat_a] \
        sg13_lv_pmos [list pdiff pdiffc pmos well $rules::Gat_a] \
        sg13_hv_pmos [list hvpdiff hvpdiffc hvpmos hvwell $rules::Gat_a4]]
}

# Rows of group letters: the units spread evenly over half a row, mirrored.
proc mos::pattern {proc groups rows} {
    set odd {}
    dict for {g n} $groups {if {$n % 2} {lappend odd $g}}
    if {$rows == 2 && [llength $odd]} {
        error "$proc: key 'groups' must give every group an even count for rows 2, got '$groups'"
    }
    if {$rows == 1 && [llength $odd] > 1} {
        error "$proc: key 'groups' has more than one odd count ([join $odd {, }]), which one row cannot centre"
    }
    set half [join [tiles::spread $groups] ""]
    if {$rows == 1} {
        return [list "$half[join $odd {}][string reverse $half]"]
    }
    return [list $half [string reverse $half]]
}

proc mirror {d} {
    tiles::keys $d mirror {name device w l fingers rows dummies ring groups diode pins}
    set dev [dict get $d device]
    if {![dict exists $mos::devices $dev]} {
        error "mirror: key 'device' must be one of [join [dict keys $mos::devices] {, }], got '$dev'"
    }
    lassign [dict get $mos::devices $dev] diff diffc gate kind lmin
    set w [dict get $d w]; set l [dict get $d l]
    set wmin [expr {$rules::Cnt_a + 2 * $rules::Cnt_c}]
    if {![string is double -strict $w] || $w < $wmin - 1e-9} {
        error "mirror: key 'w' must be a width in um of at least $wmin (Cnt.a + 2 Cnt.c), got '$w'"
    }
    if {![string is double -strict $l] || $l < $lmin - 1e-9} {
        error "mirror: key 'l' must be a length in um of at least $lmin for $dev, got '$l'"
    }
    set nf [tiles::count $d mirror fingers 2 20]
    if {$nf % 2} {error "mirror: key 'fingers' must be even (a unit is S g D g S), got '$nf'"}
    set rows [tiles::count $d mirror rows 1 2]
    set nd [tiles::count $d mirror dummies 1 4]
    set ring [dict get $d ring]
    if {$kind eq "sub" && $ring ni {sub none}} {
        error "mirror: key 'ring' must be sub or none for $dev, got '$ring'"
    }
    if {$kind ne "sub" && $ring ne "well"} {
        error "mirror: key 'ring' must be well for $dev: its n-well needs its tap, got '$ring'"
    }
    set groups [tiles::groups $d mirror 80 units]
    set diode [dict get $d diode]
    if {[dict size $groups] < 2 && $diode ne "none"} {
        error "mirror: key 'groups' must name a diode and at least one output, got '$groups'"
    }
    if {$diode ne "none" && ![dict exists $groups $diode]} {
        error "mirror: key 'diode' must be a group or none, got '$diode'"
    }
    set pins [dict get $d pins]
    set need [concat [dict keys $groups] s]
    if {$diode eq "none"} {lappend need g}
    foreach p $need {
        if {![dict exists $pins $p]} {error "mirror: key 'pins' has no '$p'"}
    }
    set pattern [mos::pattern mirror $groups $rows]
    tiles::check_pattern mirror $pattern $groups

    load [dict get $d name] -silent
    set c $rules::Cnt_c; set ca $rules::Cnt_a; set f $rules::Cnt_f
    set p [expr {$l + 2 * $f + $ca}]              ;# gate pitch
    set U [string length [lindex $pattern 0]]
    set K [expr {2 * $nd + $U * $nf}]             ;# gates in a row
    set xd1 [expr {-$ca / 2.0 - $c}]              ;# diffusion ends
    set xd2 [expr {$K * $p + $ca / 2.0 + $c}]
    # y of the row (row 1, facing up): source bus below the diffusion, poly bar above it,
    # drain vias above the bar, then the Metal3 buses
    set sb1 -0.70; set sb2 [expr {0.02 - $rules::M1_e}]  ;# source bus, M1.e below the drains' Metal1
    set pb1 [expr {$w + $rules::Gat_c + $rules::Gat_b + 0.04}]  ;# bar clears the dummies' endcaps
    set pb2 [expr {$pb1 + $ca + 2 * $rules::Cnt_d}]
    set yv [expr {$pb2 + 0.40}]                   ;# drain and gate Via1 row
    set hv [expr {($rules::V1_a + 2 * $rules::V1_c1) / 2.0}]
    set bh 0.50; set bs 0.40                      ;# Metal3 bus height and space (Mn.e)
    set gl [dict keys $groups]
    set b0 [expr {$yv + $hv + 0.60}]
    set i 0
    foreach g $gl {
        dict set busy $g [expr {$b0 + $i * ($bh + $bs) + $bh / 2.0}]
        incr i
    }
    if {$diode eq "none"} {
        dict set busy g [expr {$b0 + $i * ($bh + $bs) + $bh / 2.0}]; incr i
        set gbus g
    } else {
        set gbus $diode
    }
    set b1 [expr {$b0 + $i * ($bh + $bs) - $bs}]
    set nets [dict keys $busy]
    # row 2 is row 1 mirrored about a line Mn.e above row 1's buses, with buses of its own
    set oy2 [expr {2 * $b1 + $bs}]
    set xg [expr {$xd1 - 0.45}]; set xg2 [expr {$xd2 + 0.45}]   ;# gate contacts beyond the ends

    for {set r 0} {$r < $rows} {incr r} {
        # y transform: row 1 as drawn, row 2 mirrored about the buses' middle
        set oy [expr {$r ? $oy2 : 0.0}]; set sy [expr {$r ? -1 : 1}]
        set row [lindex $pattern $r]
        mos::rect $diff $xd1 0 $xd2 $w $oy $sy
        for {set k 0} {$k < $K} {incr k} {
            set gx1 [expr {$k * $p + $ca / 2.0 + $f}]; set gx2 [expr {$gx1 + $l}]
            mos::rect $gate $gx1 0 $gx2 $w $oy $sy
            if {$k < $nd || $k >= $K - $nd} {
                # dummy: endcap above, down to a contact under the source bus
                mos::rect poly $gx1 $w $gx2 [expr {$w + $rules::Gat_c}] $oy $sy
                set gc [expr {($gx1 + $gx2) / 2.0}]
                set py1 [expr {-0.26 - $ca - $rules::Cnt_d}]
                mos::rect poly $gx1 $py1 $gx2 0 $oy $sy
                mos::rect poly [expr {$gc - $ca / 2 - $rules::Cnt_d}] $py1 [expr {$gc + $ca / 2 + $rules::Cnt_d}] -0.19 $oy $sy
                mos::rect pc [expr {$gc - $ca / 2}] [expr {-0.26 - $ca}] [expr {$gc + $ca / 2}] -0.26 $oy $sy
            } else {
                mos::rect poly $gx1 [expr {-$rules::Gat_c}] $gx2 0 $oy $sy
                mos::rect poly $gx1 $w $gx2 $pb1 $oy $sy
            }
        }
        # poly bar to a contact beyond each end, Metal1 up to a Via1, Metal2 to the gate's bus
        mos::rect poly [expr {$xg - $ca / 2 - $rules::Cnt_d}] $pb1 [expr {$xg2 + $ca / 2 + $rules::Cnt_d}] $pb2 $oy $sy
        foreach x [list $xg $xg2] {
            set pcy [expr {($pb1 + $pb2) / 2.0}]
            mos::rect pc [expr {$x - $ca / 2}] [expr {$pcy - $ca / 2}] [expr {$x + $ca / 2}] [expr {$pcy + $ca / 2}] $oy $sy
            mos::rect m1 [expr {$x - $hv}] [expr {$pcy - $ca / 2 - 0.05}] [expr {$x + $hv}] [expr {$yv + $hv}] $oy $sy
            mos::drain $x $yv $hv [dict get $busy $gbus] $oy $sy
        }
        # contact columns: sources down to the bus, drains up to their Via1
        for {set j 0} {$j <= $K} {incr j} {
            set x [expr {$j * $p}]
            set rel [expr {$j - $nd}]
            set grp ""
            if {$rel > 0 && $rel < $U * $nf && $rel % 2} {set grp [string index $row [expr {$rel / $nf}]]}
            mos::rect $diffc [expr {$x - $ca / 2}] $c [expr {$x + $ca / 2}] [expr {$w - $c}] $oy $sy
            if {$grp eq ""} {
                mos::rect m1 [expr {$x - $ca / 2}] $sb2 [expr {$x + $ca / 2}] [expr {$w - $c + 0.05}] $oy $sy
            } else {
                mos::rect m1 [expr {$x - $ca / 2}] [expr {$c - 0.05}] [expr {$x + $ca / 2}] $yv $oy $sy
                mos::drain $x $yv $hv [dict get $busy $grp] $oy $sy
            }
        }
    }
    # the ring around it all; the source buses run into its sides
    set m 0.80
    set ytop [expr {$rows == 2 ? $oy2 - $sb1 : $b1}]
    set e [list [expr {$xg - $hv - $m}] [expr {$sb1 - $m}] [expr {$xg2 + $hv + $m}] [expr {$ytop + $m}]]
    lassign $e ex1 ey1 ex2 ey2
    for {set r 0} {$r < $rows} {incr r} {
        set oy [expr {$r ? $oy2 : 0.0}]; set sy [expr {$r ? -1 : 1}]
        mos::rect m1 $ex1 $sb1 $ex2 $sb2 $oy $sy
    }
    if {$ring ne "none"} {
        ring [dict create name ring kind $kind width 0.5 enclose $e pins [dict create sub [dict get $pins s]]]
    } else {
        tiles::pin [dict get $pins s] m1 $ex1 $sb1 [expr {$ex1 + 0.5}] $sb2
    }
    # buses and their ports (on row 1's buses); with two rows, each net's two buses are joined
    # at both ends by Metal4 links, one column per net
    set bx1 [expr {$xg - $hv}]; set bx2 [expr {$xg2 + $hv}]
    set i 0
    foreach n $nets {
        set y [dict get $busy $n]
        tiles::pin [dict get $pins $n] m3 $bx1 [expr {$y - $bh / 2}] $bx2 [expr {$y + $bh / 2}]
        if {$rows == 2} {
            mos::rect m3 $bx1 [expr {$y - $bh / 2}] $bx2 [expr {$y + $bh / 2}] $oy2 -1
            set y2 [expr {$oy2 - $y}]
            foreach x [list [expr {$bx1 + $hv + $i * 0.7}] [expr {$bx2 - $hv - $i * 0.7}]] {
                tiles::rect via3 [expr {$x - $hv}] [expr {$y - $hv}] [expr {$x + $hv}] [expr {$y + $hv}]
                tiles::rect via3 [expr {$x - $hv}] [expr {$y2 - $hv}] [expr {$x + $hv}] [expr {$y2 + $hv}]
                tiles::rect m4 [expr {$x - $hv}] [expr {$y - $hv}] [expr {$x + $hv}] [expr {$y2 + $hv}]
            }
        }
        incr i
    }
}

# A rectangle of a row drawn at y offset oy, mirrored in y when sy is -1.
proc mos::rect {type x1 y1 x2 y2 oy sy} {
    tiles::rect $type $x1 [expr {$oy + $sy * $y1}] $x2 [expr {$oy + $sy * $y2}]
}

# A drain (or gate) column's Via1 at (x, yv), a Metal2 strap to its bus at ybus and a Via2
# onto the bus (row coordinates).
proc mos::drain {x yv hv ybus oy sy} {
    set y [expr {$oy + $sy * $yv}]
    set ybus [expr {$oy + $sy * $ybus}]
    tiles::rect via1 [expr {$x - $hv}] [expr {$y - $hv}] [expr {$x + $hv}] [expr {$y + $hv}]
    tiles::rect m2 [expr {$x - $hv}] $y [expr {$x + $hv}] $ybus
    tiles::rect via2 [expr {$x - $hv}] [expr {$ybus - $hv}] [expr {$x + $hv}] [expr {$ybus + $hv}]
}
