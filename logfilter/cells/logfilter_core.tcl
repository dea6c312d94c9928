# logfilter_core: npn13G2 pairs, the MIM array, bias mirrors, lead resistor and switch
#
# Floorplan, bottom to top: rows of npn13G2 arrays in pairs, each pair facing a channel of
# Metal2 tracks; 3 um of clearance; the MIM array, with the MOS arrays and the lead resistor
# under it. A channel of Metal3 tracks, one per net, runs up the left side under the MIM's
# left edge; every array reaches it on Metal4 (MOS, MIM) or through its row's Metal2 tracks
# (npn13G2). No MIM, Metal5 or top metal comes within 4.9 um of a TRANS region (npnG2.b and
# the kit's fill rules TM1Fil.d, TM2Fil.d).
#
# The state nodes and vref carry the emitter currents of several arrays and the state
# capacitors' current, so their tracks, jumpers and vias are wide: 1 mV between two emitters
# on one node is 4 % of a coefficient, and 1 ohm in series with C1 (44 pF) a lead of 44 ps.
source [file join [file dirname [file normalize [info script]]] logfilter_core.dict.tcl]

namespace eval core {
    variable keepout 3.0    ;# MIM cell's box over the top array's: Metal5 5.3 um from TRANS
    variable gap 0.6        ;# between tracks
    variable jog 1.4        ;# jumper pitch beside an array
    variable emitters {n1 n2 n3 vref}
    variable supplies {vss vdd}
    variable margin 2.0     ;# between arrays under the MIM
}

# Channel nets and widths, left to right: vss under the MIM's ring, n3 and n1 near the MIM's
# buses of C3 and C1.
proc core::nets {} {
    set out {}
    foreach n {vss n3 s1 s2 s3 n1 kc iin se n2 iout m12 vref m23 mk3 vcl vlead vbp vbn vdd} {
        lappend out $n [expr {$n in $core::emitters ? 2.0 : ($n in $core::supplies ? 3.0 : 0.8)}]
    }
    return $out
}

# The state nodes: a TopMetal2 strap each runs down the channel to the npn13G2 rows, where the
# node's port is labelled, and a stack of via arrays in the clearance below the MIM joins it
# to the node's Metal3 track. C1's and C3's TopMetal1 buses run on below the MIM and land on
# their straps through a column of TopVia2. C1 (44 pF) would take a lead of 44 ps from each
# ohm between it and the emitters (R2 gives the loop 232 ps on purpose).
proc core::straps {tracks mim_pins ym yk ybottom ports} {
    foreach net {n3 n1 n2} {
        lassign [dict get $tracks $net] xt wt
        set x1 [expr {$xt - $wt / 2.0 - 1.0}]; set x2 [expr {$xt + $wt / 2.0 + 1.0}]
        set ytop [expr {$yk + 1.5}]
        set bus [lsearch -inline -index 0 [lsearch -all -inline -index 1 $mim_pins m6] $net]
        if {$bus ne ""} {
            lassign $bus - - bx1 by1 bx2 by2
            set x1 [expr {min($x1, $bx1)}]; set x2 [expr {max($x2, $bx2)}]
            set ytop [expr {$by1 - 2.0}]
            tiles::rect m6 $bx1 [expr {$ym - 4.0}] $bx2 $by1
            # a TopVia2 region holds its cuts' enclosure (0.5 um, TV2.c): 1.9 um for one cut
            tiles::rect via6 $bx1 [expr {$ym - 3.5}] $bx2 [expr {$ytop - 0.5}]
        }
        # wide only near the top: TopMetal2 wider than 2.5 um keeps 5 um from a neighbour
        # over a parallel run of 50 um (TM2.bR)
        tiles::rect m7 $x1 [expr {$yk - 2.0}] $x2 $ytop
        tiles::rect m7 [expr {$xt - 1.25}] $ybottom [expr {$xt + 1.25}] [expr {$yk - 2.0}]
        # the strap onto the Metal3 track
        set xa [expr {$xt - $wt / 2.0 + 0.05}]; set xb [expr {$xt + $wt / 2.0 - 0.05}]
        tiles::rect via3 $xa [expr {$yk - 0.9}] $xb [expr {$yk + 0.9}]
        tiles::rect m4 [expr {$xa - 0.05}] [expr {$yk - 1.0}] [expr {$xb + 0.05}] [expr {$yk + 1.0}]
        tiles::rect via4 $xa [expr {$yk - 0.9}] $xb [expr {$yk + 0.9}]
        tiles::rect m5 [expr {$xt - 1.3}] [expr {$yk - 1.3}] [expr {$xt + 1.3}] [expr {$yk + 1.3}]
        tiles::rect via5 [expr {$xt - 0.9}] [expr {$yk - 0.9}] [expr {$xt + 0.9}] [expr {$yk + 0.9}]
        tiles::rect m6 [expr {$xt - 1.5}] [expr {$yk - 1.5}] [expr {$xt + 1.5}] [expr {$yk + 1.5}]
        tiles::rect via6 [expr {$xt - 0.95}] [expr {$yk - 0.95}] [expr {$xt + 0.95}] [expr {$yk + 0.95}]
        if {$net in $ports} {tiles::pin $net m7 [expr {$xt - 1.25}] $ybottom [expr {$xt + 1.25}] [expr {$ybottom + 5.0}]}
    }
}

# Children: one cell per array, built before the core.
proc core::children {d} {
    set hbt [dict create]
    dict for {name a} [dict get $d hbt] {
        set pins [dict merge [dict get $a pins] {sub vss}]
        dict set hbt $name [route::build hbt_array [dict create name core_$name nx 1 ring sub dummies 1 \
            pattern [list [dict get $a pattern]] pins $pins]]
    }
    set mos [dict create]
    dict for {name m} [dict get $d mos] {
        set ring [dict get $m ring]
        set md [dict create name core_$name device [dict get $m device] w [dict get $m w] l [dict get $m l] \
            fingers 2 rows 1 dummies 1 ring $ring groups [dict get $m groups] diode none \
            pins [dict get $m pins]]
        set info [route::build mirror $md]
        if {$ring eq "none"} {
            # a switch whose source is no supply: the substrate ring is drawn around it
            lassign [lindex $info 0] x1 y1 x2 y2
            ring [dict create name ring kind sub width 0.5 pins {sub vss} \
                enclose [list [expr {$x1 - 0.8}] [expr {$y1 - 0.8}] [expr {$x2 + 0.8}] [expr {$y2 + 0.8}]]]
            set info [route::info]
        }
        dict set mos $name $info
    }
    dict for {name r} [dict get $d rppd] {
        dict set mos $name [route::build rppd_string [dict create name core_$name seg [dict get $r seg] \
            groups {A 1} dummies 1 ring sub pins [dict create A [dict get $r pins] sub vss]]]
    }
    set m [dict get $d mim]
    set mim [route::build mim_array [dict create name core_mim unit [dict get $m unit] groups [dict get $m groups] \
        dummies 1 ring sub pins [dict get $m pins]]]
    return [list $hbt $mos $mim]
}

# Rows of npn13G2 arrays: first fit of decreasing widths into width.
proc core::rows {hbt width} {
    set items {}
    dict for {name info} $hbt {
        lassign [lindex $info 0] x1 y1 x2 y2
        lappend items [list $name [expr {$x2 - $x1 + 7 * $core::jog}]]
    }
    set rows {}
    foreach it [lsort -real -decreasing -index 1 $items] {
        lassign $it name w
        set placed 0
        for {set i 0} {$i < [llength $rows]} {incr i} {
            lassign [lindex $rows $i] used names
            if {$used + $w <= $width} {
                lset rows $i [list [expr {$used + $w}] [concat $names $name]]
                set placed 1; break
            }
        }
        if {!$placed} {lappend rows [list $w [list $name]]}
    }
    return [lmap r $rows {lindex $r 1}]
}

# Heights of a row channel's tracks: wide for the emitter nodes.
proc core::track_h {net} {
    expr {$net in $core::emitters ? 2.0 : 0.6}
}

proc core::draw {d} {
    lassign [core::children $d] hbt mos mim
    # the layout checker reads this file with its generators stubbed: nothing to wire
    if {![llength [lindex $mim 1]]} return
    load logfilter_core -silent
    set ports [dict get $d ports]
    set nets [core::nets]
    set wc 0.0
    foreach {n w} $nets {set wc [expr {$wc + $w + $core::gap}]}
    lassign [lindex $mim 0] mx1 my1 mx2 my2
    set xa [expr {$wc + 2.0}]                   ;# arrays start right of the channel
    set width [expr {$mx2 - $mx1 - $xa}]

    # npn13G2 rows in pairs around their Metal2 channels
    set rows [core::rows $hbt $width]
    set y 0.0
    set row_info {}
    for {set r 0} {$r < [llength $rows]} {incr r 2} {
        set low [lindex $rows $r]
        set high [expr {$r + 1 < [llength $rows] ? [lindex $rows [expr {$r + 1}]] : {}}]
        # the low row's buses face up, the high row's down, onto one channel between
        set hlow 0.0
        foreach n $low {lassign [lindex [dict get $hbt $n] 0] - a - b; set hlow [expr {max($hlow, $b - $a)}]}
        set hhigh 0.0
        foreach n $high {lassign [lindex [dict get $hbt $n] 0] - a - b; set hhigh [expr {max($hhigh, $b - $a)}]}
        # the channel's tracks: every bus of either row, from 0.8 um above the low row
        set ty [dict create]
        set yt [expr {$y + $hlow + 0.8}]
        foreach n [concat $low $high] {
            foreach p [lindex [dict get $hbt $n] 1] {
                lassign $p name type
                if {$type ne "m4" || [dict exists $ty $name]} continue
                set h [core::track_h $name]
                dict set ty $name [expr {$yt + $h / 2.0}]
                set yt [expr {$yt + $h + $core::gap}]
            }
        }
        set yhigh [expr {$yt + 1.0}]
        lappend row_info [list $low $high $y $yhigh $ty]
        set yrows [expr {$yhigh + $hhigh}]
        set y [expr {$yrows + 2.0}]
    }
    set ym [expr {$yrows + $core::keepout}]
    set yc2 [expr {$ym + $my2 - $my1}]

    # the channel of Metal3 tracks
    set tracks [route::channel 0.0 0.0 $yc2 $nets $core::gap [lsearch -all -inline -not -regexp $ports {^n[13]$}]]
    # kept for the block's top cell, which wires the periphery to these tracks
    set ::core::tracks $tracks

    # MIM array: its buses join the channel near their lower ends, nearest the npn13G2 rows
    set mim_pins [route::place core_mim $mim 0.0 $ym]
    set used [core::mim_wires $tracks $mim_pins]
    core::straps $tracks $mim_pins $ym [expr {($yrows + $ym) / 2.0}] 0.0 $ports

    # MOS arrays and the lead resistor under the MIM, in two columns, each where its boxes
    # and its Metal4 stubs clear those placed before
    set ytop [expr {$ym + $my2 - $my1 - 6.0}]
    lassign [core::lead $tracks $mos $mim_pins $xa [expr {$ym + 8.5}] [expr {$ym + 2.5}]] boxes lead_used
    lappend used {*}$lead_used
    foreach name [lsort -command [list core::by_area $mos] [dict keys [dict remove $mos sw2 R2]]] {
        set info [dict get $mos $name]
        lassign [core::place_mos $info $xa [expr {$ym + 6.0}] [expr {$mx2 - $mx1 - 14.0}] $ytop $boxes $used] x yb
        set pins [route::place core_$name $info $x $yb]
        lassign [lindex $info 0] bx1 by1 bx2 by2
        lappend boxes [list $x $yb [expr {$x + $bx2 - $bx1}] [expr {$yb + $by2 - $by1}]]
        lappend used {*}[core::stubs $tracks $pins $x [expr {$x + $bx2 - $bx1}]]
    }

    # npn13G2 rows in pairs and the Metal2 tracks between them, each from the Metal3
    # channel to its last jumper
    foreach ri $row_info {
        lassign $ri low high ylow yhigh ty
        set reach [core::hbt_row $tracks $hbt $low $xa $ylow 0 $ty]
        if {[llength $high]} {
            dict for {n xs} [core::hbt_row $tracks $hbt $high $xa $yhigh 1 $ty] {dict lappend reach $n {*}$xs}
        }
        dict for {net yt} $ty {
            lassign [dict get $tracks $net] xt wt
            set h [core::track_h $net]
            set xe [tcl::mathfunc::max {*}[dict get $reach $net]]
            set t [list [expr {$xt - $wt / 2.0}] [expr {$yt - $h / 2.0}] $xe [expr {$yt + $h / 2.0}]]
            tiles::rect m2 {*}$t
            route::vias via2 $t [list [expr {$xt - $wt / 2.0}] [expr {$yt - $h / 2.0}] [expr {$xt + $wt / 2.0}] [expr {$yt + $h / 2.0}]]
        }
    }
}

# The lead: R2 at (x, y) and SW2 right of it, R2's q2 head level with SW2's drain bus, wired
# without the channel, since every ohm on the way adds to R2's 12.9 ohm. The wires are
# Metal4 plates stacked from the MIM's stubs up: p2 from C2's TopMetal1 bus under both to
# SW2's source bus; n2 from its track up to R2's lower head; q2 from R2's upper head over
# SW2. Above them run the switch's gate line and the rings' vss line. pa is the p2 plate's
# bottom. Returns {boxes used}.
proc core::lead {tracks mos mim_pins x y pa} {
    set sw [dict get $mos sw2]; set r2 [dict get $mos R2]
    lassign [lindex $sw 0] sx1 sy1 sx2 sy2
    lassign [lindex $r2 0] rx1 ry1 rx2 ry2
    lassign [dict get [dict get $::logfilter_core rppd] R2 seg] w l
    set xs [expr {$x + $rx2 - $rx1 + 3.0}]
    set swp [route::place core_sw2 $sw $xs $y]
    set drain [lsearch -inline -index 0 [lsearch -all -inline -index 1 $swp m3] q2]
    set gate [lsearch -inline -index 0 [lsearch -all -inline -index 1 $swp m3] vlead]
    set src [lsearch -inline -index 0 $swp p2]
    set ring [lsearch -inline -index 0 [lsearch -all -inline -index 1 $swp m1] vss]
    lassign $drain - - dx1 dy1 dx2 dy2
    lassign $src - - - py1 - py2
    set yd [expr {($dy1 + $dy2) / 2.0}]
    set ys [expr {($py1 + $py2) / 2.0}]
    # R2: a head's Metal1 pad is centred 0.3475 um beyond the body's end, the signal segment
    # the second of the row, its own Via1 at the pad's middle (rppd.tcl)
    set r2x [expr {$x - $rx1}]; set r2y [expr {$yd - $l - 0.3475}]
    set rp [route::place core_R2 $r2 $x [expr {$r2y + $ry1}]]
    set sa [expr {$r2x + $w + 0.6 + 0.05}]; set sb [expr {$r2x + 2 * $w + 0.6 - 0.05}]
    set sc [expr {$r2x + 1.5 * $w + 0.6}]
    set yn [expr {$r2y - 0.3475}]
    foreach yh [list $yd $yn] {
        route::bar $sa $yh [expr {$sc - 0.5}]
        route::bar [expr {$sc + 0.5}] $yh $sb
        tiles::rect m4 $sa [expr {$yh - 0.25}] $sb [expr {$yh + 0.25}]
    }
    set pb [expr {$ys + 0.3}]
    set nb [expr {$pb + 0.5}]
    if {$pa > $pb - 3.0} {error "logfilter_core: the p2 plate from $pa to $pb is under 3 um tall"}
    # p2: SW2's source bus to C2's bus, the bus run on down to the plate
    set bus [lsearch -inline -index 0 [lsearch -all -inline -index 1 $mim_pins m6] p2]
    lassign $bus - - bx1 by1 bx2 by2
    route::bar [expr {$dx1 - 0.5}] $ys [expr {$dx2 + 0.5}]
    tiles::rect m4 $bx1 $pa [expr {$dx2 + 0.5}] $pb
    tiles::rect m6 $bx1 $pa $bx2 $by1
    tiles::rect via4 [expr {$bx1 + 0.1}] [expr {$pa + 0.1}] [expr {$bx2 - 0.1}] [expr {$pb - 0.1}]
    tiles::rect m5 $bx1 $pa $bx2 $pb
    tiles::rect via5 [expr {$bx1 + 0.32}] [expr {$pa + 0.32}] [expr {$bx2 - 0.32}] [expr {$pb - 0.1}]
    # n2: from its track to R2's lower head, as tall as the heads leave
    lassign [dict get $tracks n2] xt wt
    set n2 [list [expr {$xt - $wt / 2.0}] $nb $sb [expr {$yn + 0.5}]]
    tiles::rect m4 {*}$n2
    route::vias via3 $n2 [list [expr {$xt - $wt / 2.0}] $nb [expr {$xt + $wt / 2.0}] [expr {$yn + 0.5}]]
    # q2: R2's upper head over SW2 down to the p2 plate's clearance
    tiles::rect m4 $sa [expr {$yd - 0.25}] $dx2 [expr {$yd + 0.25}]
    tiles::rect m4 [expr {$sb + 0.5}] $nb $dx2 [expr {$yd + 0.25}]
    route::vias via3 [list $dx1 $dy1 $dx2 $dy2] [list $dx1 $dy1 $dx2 $dy2]
    # vlead: the gate bus to its track
    lassign $gate - - gx1 gy1 gx2 gy2
    route::stub $tracks vlead [expr {($gy1 + $gy2) / 2.0}] [expr {$gy2 - $gy1}] $gx1 [expr {$gx1 + 0.6}]
    route::vias via3 [list $gx1 $gy1 [expr {$gx1 + 0.6}] $gy2] [list $gx1 $gy1 $gx2 $gy2]
    # the rings: one vss line above the gate line, onto both rings' left sides
    set rring [lsearch -inline -index 0 [lsearch -all -inline -index 1 $rp m1] vss]
    lassign $rring - - rqx1 rqy1 rqx2 rqy2
    lassign $ring - - qx1 qy1 qx2 qy2
    # 0.24 um from the gate line (M4.e: both lines 0.5 um wide, side by side over more than
    # 1 um), the cuts inside both rings' left sides
    set yv [expr {$gy2 + $rules::Mn_e + 0.25}]
    if {$yv > $rqy2 - 0.2 || $yv > $qy2 - 0.2} {error "logfilter_core: the vss line at $yv misses a ring's side"}
    route::cut [expr {$rqx1 + 0.25}] $yv
    route::cut [expr {($qx1 + $qx2) / 2.0}] $yv
    route::stub $tracks vss $yv 0.5 [expr {$rqx1 + 0.1}] [expr {($qx1 + $qx2) / 2.0 + 0.15}]
    set boxes [list [list $xs $y [expr {$xs + $sx2 - $sx1}] [expr {$y + $sy2 - $sy1}]] \
        [list $x [expr {$r2y + $ry1}] [expr {$x + $rx2 - $rx1}] [expr {$r2y + $ry2}]]]
    set used [list [list $pa $pb] [list $nb [expr {$yd + 0.25}]] [list $gy1 $gy2] \
        [list [expr {$yv - 0.25}] [expr {$yv + 0.25}]]]
    # the Metal4 heights left of R2, where every piece runs to the channel, keep 0.24 um
    # apart: each is wider than 0.39 um and runs beside the next for more than 1 um (M4.e)
    set sorted [lsort -real -index 0 [list [list $pa $pb] [list $nb [expr {$yn + 0.5}]] [list $gy1 $gy2] \
        [list [expr {$yv - 0.25}] [expr {$yv + 0.25}]]]]
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        if {[lindex $sorted $i 0] < [lindex $sorted [expr {$i - 1}] 1] + $rules::Mn_e - 1e-9} {
            error "logfilter_core: the lead's Metal4 at [lindex $sorted $i] meets [lindex $sorted [expr {$i - 1}]]"
        }
    }
    # right of R2 the gate line runs over q2's piece above SW2, which ends at yd + 0.25
    if {$gy1 < $yd + 0.25 + $rules::Mn_e - 1e-9} {
        error "logfilter_core: the gate line at $gy1 meets q2's Metal4, which ends at [expr {$yd + 0.25}]"
    }
    return [list $boxes $used]
}

# Larger arrays first.
proc core::by_area {mos a b} {
    lassign [lindex [dict get $mos $a] 0] ax1 ay1 ax2 ay2
    lassign [lindex [dict get $mos $b] 0] bx1 by1 bx2 by2
    set d [expr {($bx2 - $bx1) * ($by2 - $by1) - ($ax2 - $ax1) * ($ay2 - $ay1)}]
    expr {$d > 0 ? 1 : ($d < 0 ? -1 : 0)}
}

# The lowest place, at x0 or beside an array already there, where a MOS array's box clears
# the boxes placed and its stubs (its pins' heights) clear the heights used.
proc core::place_mos {info x0 y0 x1 y1 boxes used} {
    lassign [lindex $info 0] bx1 by1 bx2 by2
    set w [expr {$bx2 - $bx1}]; set h [expr {$by2 - $by1}]
    set xs [list $x0]
    foreach b $boxes {lappend xs [expr {[lindex $b 2] + $core::margin}]}
    for {set y $y0} {$y + $h <= $y1} {set y [expr {$y + 0.5}]} {
        foreach x [lsort -real $xs] {
            if {$x + $w > $x1} continue
            set box [list $x $y [expr {$x + $w}] [expr {$y + $h}]]
            set clear 1
            foreach b $boxes {if {[core::overlap $box $b $core::margin]} {set clear 0; break}}
            if {!$clear} continue
            foreach yy [core::stub_heights [lindex $info 1] [expr {$y - $by1}]] {
                foreach u $used {
                    if {[lindex $yy 0] < [lindex $u 1] + 0.4 && [lindex $yy 1] > [lindex $u 0] - 0.4} {set clear 0; break}
                }
                if {!$clear} break
            }
            if {$clear} {return [list $x $y]}
        }
    }
    error "logfilter_core: no room under the MIM for an array of $w x $h um"
}

proc core::overlap {a b m} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 + $m && $bx1 < $ax2 + $m && $ay1 < $by2 + $m && $ay2 > $by1 - $m}
}

# The height ranges of a MOS array's stubs, its pins moved up by dy: a Metal3 bus's own, a
# ring's bottom side's (1 um).
proc core::stub_heights {pins dy} {
    set out {}
    foreach p $pins {
        lassign $p net type x1 y1 x2 y2
        if {$type eq "m3"} {
            lappend out [list [expr {$y1 + $dy}] [expr {$y2 + $dy}]]
        } else {
            set yr [expr {$y1 + $dy - 0.25}]
            lappend out [list [expr {$yr - 0.5}] [expr {$yr + 0.5}]]
        }
    }
    return $out
}

# Stubs from a MOS array's pins: Metal3 buses from their left end; a ring (or a switch's source)
# from a stack of via arrays along its bottom side, which carries the array's whole supply
# current. Returns the height ranges used.
proc core::stubs {tracks pins xl xr} {
    set used {}
    foreach p $pins {
        lassign $p net type x1 y1 x2 y2
        if {$type eq "m3"} {
            set yc [expr {($y1 + $y2) / 2.0}]
            set xe [expr {$x1 + 0.6}]
            route::stub $tracks $net $yc [expr {$y2 - $y1}] $x1 $xe
            route::vias via3 [list $x1 $y1 $xe $y2] [list $x1 $y1 $x2 $y2]
            lappend used [list $y1 $y2]
        } elseif {$type eq "m1"} {
            if {$y2 - $y1 < 2.0} {
                # a switch's source: the bus's end
                set yr [expr {($y1 + $y2) / 2.0}]
                set xa [expr {$x1 + 0.05}]; set xb [expr {$x2 - 0.05}]
            } else {
                # a ring's bottom side, 0.5 um wide below its left side's pin
                set yr [expr {$y1 - 0.25}]
                set xa [expr {$x1 + 0.1}]; set xb [expr {min($x1 + 40.0, ($xl + $xr) / 2.0)}]
            }
            route::bar $xa $yr $xb
            route::stub $tracks $net $yr 1.0 $xa $xb
            lappend used [list [expr {$yr - 0.5}] [expr {$yr + 0.5}]]
        } else {
            error "logfilter_core: pin $net on $type has no stub"
        }
    }
    return $used
}

# The MIM's pins: each left TopMetal1 bus down a column of TopVia1 and Via4 arrays near its
# lower end onto a Metal4 stub 4 um tall; the bottom plate and the ring to vss. Returns the
# height ranges used.
proc core::mim_wires {tracks pins} {
    set used {}
    set k 0
    foreach p [lsort -index 2 -real $pins] {
        lassign $p net type x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        switch -- $type {
            m6 {
                if {$net in {n1 n3 p2}} continue
                set ya [expr {$y1 + 1.0 + $k * 5.0}]; set yb [expr {$ya + 4.0}]
                tiles::rect via5 [expr {$xc - 0.31}] [expr {$ya + 0.1}] [expr {$xc + 0.31}] [expr {$yb - 0.1}]
                tiles::rect m5 [expr {$xc - 0.5}] $ya [expr {$xc + 0.5}] $yb
                tiles::rect via4 [expr {$xc - 0.4}] [expr {$ya + 0.05}] [expr {$xc + 0.4}] [expr {$yb - 0.05}]
                route::stub $tracks $net [expr {($ya + $yb) / 2.0}] 4.0 [expr {$xc - 0.5}] [expr {$xc + 0.5}]
                lappend used [list $ya $yb]
                incr k
            }
            m5 {
                set yc [expr {($y1 + $y2) / 2.0}]
                set xe [expr {$x1 + 4.0}]
                route::stub $tracks $net $yc [expr {$y2 - $y1}] $x1 $xe
                route::vias via4 [list $x1 $y1 $xe $y2] [list $x1 $y1 $x2 $y2]
                lappend used [list $y1 $y2]
            }
            m1 {
                set yc [expr {$y1 + 0.4}]
                route::cut $xc $yc
                route::stub $tracks $net $yc 0.5 [expr {$xc - 0.15}] [expr {$xc + 0.15}]
                lappend used [list [expr {$yc - 0.25}] [expr {$yc + 0.25}]]
            }
        }
    }
    return $used
}

# One row of npn13G2 arrays from x0 with their boxes' bottoms at y, flipped (buses down) if
# flip: each bus runs out to a jumper beside its array, which lands on the bus's track (ty:
# net -> y) in the channel that the row faces; an emitter bus's jumper is 0.9 um wide with via
# arrays at both ends. The rings join one Metal4 line to vss at a height that every ring's
# left side spans. Returns net -> the x of its jumpers.
proc core::hbt_row {tracks hbt names x0 y flip ty} {
    set x $x0
    set reach [dict create]
    set rings {}
    foreach name $names {
        set info [dict get $hbt $name]
        lassign [lindex $info 0] bx1 by1 bx2 by2
        set pins [route::place core_$name $info $x $y $flip]
        set right [expr {$x + $bx2 - $bx1}]
        # buses nearest the channel take the nearest jumpers, so no bus crosses a jumper
        set buses [lsort -real -index 3 [lsearch -all -inline -index 1 $pins m4]]
        if {!$flip} {set buses [lreverse $buses]}
        set j 0
        foreach p $buses {
            lassign $p net - px1 py1 px2 py2
            set xj [expr {$right + 1.0 + $j * $core::jog}]
            set yb [expr {($py1 + $py2) / 2.0}]
            set yt [dict get $ty $net]
            set ht [core::track_h $net]
            set hw [expr {$net in $core::emitters ? 0.45 : 0.15}]
            tiles::rect m4 $px2 $py1 [expr {$xj + $hw}] $py2
            set jumper [list [expr {$xj - $hw}] [expr {min($yb, $yt) - $ht / 2.0}] [expr {$xj + $hw}] [expr {max($yb, $yt) + $ht / 2.0}]]
            if {$net in $core::emitters} {
                tiles::rect m3 {*}$jumper
                route::vias via3 $jumper [list $px1 $py1 [expr {$xj + $hw}] $py2]
                route::vias via2 $jumper [list [expr {$xj - $hw}] [expr {$yt - $ht / 2.0}] [expr {$xj + $hw}] [expr {$yt + $ht / 2.0}]]
            } else {
                tiles::via via3 $xj $yb
                tiles::rect m3 [expr {$xj - 0.15}] [expr {min($yb, $yt) - 0.145}] [expr {$xj + 0.15}] [expr {max($yb, $yt) + 0.145}]
                tiles::via via2 $xj $yt
            }
            dict lappend reach $net [expr {$xj + $hw + 0.1}]
            incr j
        }
        lappend rings [lsearch -inline -index 0 [lsearch -all -inline -index 1 $pins m1] vss]
        set x [expr {$right + 7 * $core::jog}]
    }
    # the rings' left sides: a stack on each at a common height, one Metal4 line to vss
    set lo [tcl::mathfunc::max {*}[lmap r $rings {lindex $r 3}]]
    set hi [tcl::mathfunc::min {*}[lmap r $rings {lindex $r 5}]]
    if {$hi - $lo < 1.0} {error "logfilter_core: the rings of row {$names} share no height"}
    set yr [expr {($lo + $hi) / 2.0}]
    foreach r $rings {
        lassign $r - - sx1 - sx2 -
        route::cut [expr {($sx1 + $sx2) / 2.0}] $yr
        set xr [expr {($sx1 + $sx2) / 2.0 + 0.15}]
    }
    route::stub $tracks vss $yr 0.5 $xr $xr
    return $reach
}

core::draw $logfilter_core
