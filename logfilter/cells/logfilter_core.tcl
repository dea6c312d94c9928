# logfilter_core: npn13G2 pairs, the MIM array, bias mirrors, lead resistor and switch
#
# Floorplan, bottom to top: rows of npn13G2 arrays in pairs, each pair facing a channel of
# Metal2 tracks; 6 um of clearance; the MIM array, with the MOS arrays and the lead resistor
# under it. A channel of Metal3 tracks, one per net, runs up the left side under the MIM's
# left edge; every array reaches it on Metal4 (MOS, MIM) or through its row's Metal2 tracks
# (npn13G2). No MIM, Metal5 or top metal comes within 4.9 um of a TRANS region (npnG2.b and
# the kit's fill rules TM1Fil.d, TM2Fil.d).
source [file join [file dirname [file normalize [info script]]] logfilter_core.dict.tcl]

namespace eval core {
    variable keepout 3.0    ;# MIM cell's box to the nearest array's: TRANS 5.5 um from top metal
    variable gap 0.6        ;# between tracks
    variable jog 0.8        ;# jumper pitch beside an array
    variable wide {vss vdd vref n1 n2 n3}
}

# Channel nets and widths: emitter nodes and supplies 2 um, the rest 0.8 um.
proc core::nets {d} {
    set nets {vss vdd vref n1 n2 n3 s1 s2 s3 kc iin se iout m12 m23 mk3 vcl vlead vbp vbn p2 q2}
    set out {}
    foreach n $nets {lappend out $n [expr {$n in $core::wide ? 2.0 : 0.8}]}
    return $out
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
            fingers 2 rows 1 dummies 1 ring $ring groups [dict get $m groups] diode none pins [dict get $m pins]]
        if {$ring eq "none"} {
            # a switch whose source is no supply: the substrate ring is drawn around it
            set info [route::build mirror $md]
            lassign [lindex $info 0] x1 y1 x2 y2
            set tiles::log [lindex $info 1]
            ring [dict create name ring kind sub width 0.5 pins {sub vss} \
                enclose [list [expr {$x1 - 0.8}] [expr {$y1 - 0.8}] [expr {$x2 + 0.8}] [expr {$y2 + 0.8}]]]
            select top cell
            dict set mos $name [list [box values] $tiles::log]
            select clear
        } else {
            dict set mos $name [route::build mirror $md]
        }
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
        lappend items [list $name [expr {$x2 - $x1 + 8 * $core::jog}]]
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

proc core::draw {d} {
    lassign [core::children $d] hbt mos mim
    load logfilter_core -silent
    set ports [dict get $d ports]
    set nets [core::nets $d]
    set wc 0.0
    foreach {n w} $nets {set wc [expr {$wc + $w + $core::gap}]}
    lassign [lindex $mim 0] mx1 my1 mx2 my2
    set xa [expr {$wc + 2.0}]                   ;# arrays start right of the channel
    set width [expr {$mx2 - $mx1 - $xa}]

    # npn13G2 rows in pairs around their Metal2 channels
    set rows [core::rows $hbt $width]
    set y 0.0
    set hbt_pins {}
    set row_info {}
    for {set r 0} {$r < [llength $rows]} {incr r 2} {
        set low [lindex $rows $r]
        set high [expr {$r + 1 < [llength $rows] ? [lindex $rows [expr {$r + 1}]] : {}}]
        # the low row's buses face up, the high row's down, onto one channel between
        set hlow 0.0
        foreach n $low {lassign [lindex [dict get $hbt $n] 0] - a - b; set hlow [expr {max($hlow, $b - $a)}]}
        set hhigh 0.0
        foreach n $high {lassign [lindex [dict get $hbt $n] 0] - a - b; set hhigh [expr {max($hhigh, $b - $a)}]}
        # the channel's nets: every bus of either row
        set cnets {}
        foreach n [concat $low $high] {
            foreach p [lindex [dict get $hbt $n] 1] {
                lassign $p name type
                if {$type eq "m4" && $name ni $cnets} {lappend cnets $name}
            }
        }
        set ch [expr {[llength $cnets] * 1.6 + 1.6}]
        lappend row_info [list $low $high $y [expr {$y + $hlow + $ch}] $cnets [expr {$y + $hlow + 0.8}]]
        set y [expr {$y + $hlow + $ch + $hhigh + 2.0}]
    }
    set ytop_hbt $y
    set ym [expr {$ytop_hbt + $core::keepout}]
    set yc1 0.0; set yc2 [expr {$ym + $my2 - $my1}]

    # the channel of Metal3 tracks
    set tracks [route::channel 0.0 $yc1 $yc2 $nets $core::gap $ports]

    # MIM array and its pins
    set mim_pins [route::place core_mim $mim 0.0 $ym]
    core::mim_wires $tracks $mim_pins

    # MOS arrays and the lead resistor under the MIM, one band each
    set yb [expr {$ym + 8.0}]
    foreach name [dict keys $mos] {
        set info [dict get $mos $name]
        lassign [lindex $info 0] bx1 by1 bx2 by2
        set pins [route::place core_$name $info $xa $yb]
        core::stubs $tracks $pins
        set yb [expr {$yb + $by2 - $by1 + 2.0}]
    }
    set ywire [tcl::mathfunc::min {*}[lmap p [lsearch -all -inline -index 1 $mim_pins m6] {expr {[lindex $p 5] - 8.0}}]]
    if {$yb > $ywire} {error "logfilter_core: the MOS arrays reach the MIM's wiring at y $yb (above $ywire)"}

    # npn13G2 rows in pairs and the Metal2 tracks between them, each from the Metal3
    # channel to its last jumper
    foreach ri $row_info {
        lassign $ri low high ylow yhigh cnets ych
        set ty [dict create]
        set k 0
        foreach n $cnets {dict set ty $n [expr {$ych + 0.4 + $k * 1.6}]; incr k}
        set reach [core::hbt_row $tracks $hbt $low $xa $ylow 0 $ty]
        if {[llength $high]} {
            dict for {n xs} [core::hbt_row $tracks $hbt $high $xa $yhigh 1 $ty] {dict lappend reach $n {*}$xs}
        }
        dict for {net yt} $ty {
            lassign [dict get $tracks $net] xt wt
            set xe [tcl::mathfunc::max {*}[dict get $reach $net]]
            set t [list [expr {$xt - $wt / 2.0}] [expr {$yt - 0.4}] $xe [expr {$yt + 0.4}]]
            tiles::rect m2 {*}$t
            route::vias via2 $t [list [expr {$xt - $wt / 2.0}] [expr {$yt - 0.4}] [expr {$xt + $wt / 2.0}] [expr {$yt + 0.4}]]
        }
    }
}

# Stubs from a MOS array's pins: Metal3 buses from their left end, Metal1 ring or source pins
# through a via stack at their middle.
proc core::stubs {tracks pins} {
    foreach p $pins {
        lassign $p net type x1 y1 x2 y2
        if {$type eq "m3"} {
            set yc [expr {($y1 + $y2) / 2.0}]
            set xe [expr {$x1 + 0.5}]
            route::stub $tracks $net $yc [expr {$y2 - $y1}] $x1 $xe
            route::vias via3 [list $x1 $y1 $xe $y2] [list $x1 $y1 $x2 $y2]
        } elseif {$type eq "m1"} {
            # a ring's side at its middle, clear of the buses at its ends
            set xc [expr {($x1 + $x2) / 2.0}]
            set yc [expr {($y1 + $y2) / 2.0}]
            route::stack $xc $yc m1
            route::stub $tracks $net $yc 0.5 [expr {$xc - 0.15}] [expr {$xc + 0.15}]
        } else {
            error "logfilter_core: pin $net on $type has no stub"
        }
    }
}

# The MIM's pins: each left TopMetal1 bus down a stack at a height of its own near its top;
# the bottom plate and the ring to vss.
proc core::mim_wires {tracks pins} {
    set k 0
    foreach p $pins {
        lassign $p net type x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        switch -- $type {
            m6 {
                set yc [expr {$y2 - 1.5 - $k * 2.0}]
                tiles::rect via5 [expr {$xc - 0.31}] [expr {$yc - 0.31}] [expr {$xc + 0.31}] [expr {$yc + 0.31}]
                tiles::rect m5 [expr {$xc - 0.6}] [expr {$yc - 0.6}] [expr {$xc + 0.6}] [expr {$yc + 0.6}]
                tiles::rect via4 [expr {$xc - 0.145}] [expr {$yc - 0.145}] [expr {$xc + 0.145}] [expr {$yc + 0.145}]
                route::stub $tracks $net $yc 0.5 [expr {$xc - 0.15}] [expr {$xc + 0.15}]
                incr k
            }
            m5 {
                set yc [expr {($y1 + $y2) / 2.0}]
                set xe [expr {$x1 + 1.0}]
                route::stub $tracks $net $yc [expr {$y2 - $y1}] $x1 $xe
                route::vias via4 [list $x1 $y1 $xe $y2] [list $x1 $y1 $x2 $y2]
            }
            m1 {
                set yc [expr {$y1 + 0.4}]
                route::stack $xc $yc m1
                route::stub $tracks $net $yc 0.5 [expr {$xc - 0.15}] [expr {$xc + 0.15}]
            }
        }
    }
}

# One row of npn13G2 arrays from x0 with their boxes' bottoms at y, flipped (buses down) if
# flip: each bus runs out to a jumper beside its array, which lands on the bus's track (ty:
# net -> y) in the channel that the row faces; the rings join one Metal4 line to vss at a
# height that every ring's left side spans. Returns net -> the x of its jumpers.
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
            set xj [expr {$right + 0.8 + $j * $core::jog}]
            set yb [expr {($py1 + $py2) / 2.0}]
            set yt [dict get $ty $net]
            tiles::rect m4 $px2 $py1 [expr {$xj + 0.2}] $py2
            tiles::via via3 $xj $yb
            tiles::rect m3 [expr {$xj - 0.15}] [expr {min($yb, $yt) - 0.145}] [expr {$xj + 0.15}] [expr {max($yb, $yt) + 0.145}]
            tiles::via via2 $xj $yt
            dict lappend reach $net [expr {$xj + 0.3}]
            incr j
        }
        lappend rings [lsearch -inline -index 0 [lsearch -all -inline -index 1 $pins m1] vss]
        set x [expr {$right + 8 * $core::jog}]
    }
    # the rings' left sides: a stack on each at a common height, one Metal4 line to vss
    set lo [tcl::mathfunc::max {*}[lmap r $rings {lindex $r 3}]]
    set hi [tcl::mathfunc::min {*}[lmap r $rings {lindex $r 5}]]
    if {$hi - $lo < 1.0} {error "logfilter_core: the rings of row {$names} share no height"}
    set yr [expr {($lo + $hi) / 2.0}]
    foreach r $rings {
        lassign $r - - sx1 - sx2 -
        route::stack [expr {($sx1 + $sx2) / 2.0}] $yr m1
        set xr [expr {($sx1 + $sx2) / 2.0 + 0.15}]
    }
    route::stub $tracks vss $yr 0.5 $xr $xr
    return $reach
}

core::draw $logfilter_core
