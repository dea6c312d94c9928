# tune_bias: tuning references, bias line filters and line capacitors
#
# Drawn in the core's own frame, where the core leaves room: the npn13G2 and the small
# resistors right of the core's lowest npn13G2 row, below the MIM (N); the references and
# cascodes under the MIM's right edge (R); the line capacitors, the keep-alive resistor and
# every port's pin under the MIM's top (B). A channel of Metal2 trunks up the right edge joins
# N and R, and a bundle of Metal3 lines, in the gap between the core's top arrays and B,
# carries the ports to Metal2 feeders that rise to the pins in B. Every array reaches its
# trunks on Metal3 lines run right at its buses' heights.

namespace eval tune_bias {
    variable margin 0.8     ;# a cascode's substrate ring around its mirror, as the mirrors' own
    variable ring 0.5       ;# ring width
    variable pad 0.5        ;# Metal2 pad of a via stack, Mn.d
    variable line 0.5       ;# Metal3 line height (Mn.e beside it)
    variable clear 1.2      ;# a lone device's ring: inner edge beyond its gate's ends and its gate pad
    variable foot 0.9       ;# and below its diffusion
    variable offset 1.4     ;# an npn13G2's collector and base lines beside its emitter's Metal2 (M2.e)

    # children: generator, dict and the origin of the child's own frame in the core's frame
    variable arrays {
        rka {rppd_string {seg {0.5 80} groups {A 60} dummies 1 ring sub pins {A {vdd itune} sub vss}} {41.545 245.1}}
        xcp {mirror {device sg13_hv_pmos w 34 l 18.38 fingers 2 rows 1 dummies 1 ring well groups {A 4} diode none
                     pins {A vdd g vbp s vdd}} {114.155 243.07}}
        xcn {mirror {device sg13_lv_nmos w 34 l 18.38 fingers 2 rows 1 dummies 1 ring sub groups {A 4} diode none
                     pins {A vss g vbn s vss}} {114.155 285.235}}
        res {rppd_string {seg {0.5 19} groups {A 2 B 2 C 7} dummies 1 ring sub
                          pins {A {itune vbn} B {vbpr vbp} C {vdd vcl} sub vss}} {416.345 54.75}}
        rcl {rppd_string {seg {0.5 20.5} groups {A 2} dummies 1 ring sub pins {A {xcl vss} sub vss}} {409.055 51.15}}
        pa {mirror {device sg13_lv_pmos w 4 l 4 fingers 2 rows 1 dummies 1 ring well groups {A 1} diode none
                    pins {A r1 g vbp s vdd}} {386.785 49.74}}
        qr1 {hbt_unit {nx 1 ring sub pins {c r1 b r1 e vref sub vss}} {388.0 88.5}}
        qr2 {hbt_unit {nx 1 ring sub pins {c vdd b r1 e est sub vss}} {393.8 88.5}}
        qcle {hbt_unit {nx 1 ring sub pins {c vdd b vcl e est sub vss}} {399.6 88.5}}
        qd {hbt_unit {nx 1 ring sub pins {c vcl b vcl e xcl sub vss}} {405.4 88.5}}
        nb {mirror {device sg13_lv_nmos w 8 l 4 fingers 2 rows 1 dummies 1 ring sub groups {A 2 B 1} diode none
                    pins {A dn2 B vcp g vbn s vss}} {385.045 103.5}}
        nc2 {mirror {device sg13_lv_nmos w 5 l 0.25 fingers 2 rows 1 dummies 1 ring none groups {A 1} diode none
                     pins {A vbpr g vcn s dn2}} {425.775 103.5}}
        ni {mirror {device sg13_lv_nmos w 8 l 4 fingers 2 rows 1 dummies 1 ring sub groups {A 2} diode none
                    pins {A dni g itune s vss}} {385.045 120.6}}
        nci {mirror {device sg13_lv_nmos w 5 l 0.25 fingers 2 rows 1 dummies 1 ring none groups {A 1} diode none
                     pins {A itune g vcn s dni}} {417.015 120.6}}
        ncr {mirror {device sg13_lv_nmos w 1 l 0.25 fingers 2 rows 1 dummies 1 ring none groups {A 1} diode none
                     pins {A vcn g vcn s est}} {426.025 120.6}}
        ne {mirror {device sg13_lv_nmos w 8 l 4 fingers 2 rows 1 dummies 1 ring sub groups {A 2} diode none
                    pins {A est g vbn s vss}} {385.045 135.75}}
        p1 {mirror {device sg13_lv_pmos w 8 l 4 fingers 2 rows 1 dummies 1 ring well groups {A 2} diode none
                    pins {A vbpr g vbpr s vdd}} {385.285 151.54}}
        pcr {mirror {device sg13_lv_pmos w 0.3 l 0.75 fingers 2 rows 1 dummies 1 ring well groups {A 1} diode none
                     pins {A vcp g vcp s vdd}} {417.135 151.54}}
        pb {mirror {device sg13_lv_pmos w 4 l 4 fingers 2 rows 1 dummies 1 ring well groups {A 1} diode none
                    pins {A vcn g vbp s vdd}} {385.285 167.565}}
        pl {mirror {device sg13_lv_pmos w 4 l 4 fingers 2 rows 1 dummies 1 ring well groups {A 1} diode none
                    pins {A vlead g vbp s vdd}} {408.375 169.565}}
    }
    # the lone devices of the top cell: the lead gate's diode and the start-up PMOS
    variable units {
        xnl {type lv_nmos w 1.0 l 8.0 at {415.87 135.15} pins {d vlead g vlead s est} ring sub supply vss}
        xpsu {type lv_pmos w 0.36 l 48.0 at {248.0 326.14} pins {d vcn g vss s vdd} ring well supply vdd}
    }
    # Metal2 trunks up the right edge, {x width}
    variable trunks {
        est {432.1 0.3} vbpr {432.7 0.3} vcl {433.3 0.3} vref {433.9 0.3} itune {434.5 0.3}
        vbn {435.1 0.3} vbp {435.7 0.3} vcn {436.3 0.3} vcp {436.9 0.3} vlead {437.5 0.3}
        vss {438.3 1.3} vdd {440.0 1.3}
    }
    # the bundle's Metal3 lines below B, {y height}, and the Metal2 feeders in B, {x width}
    variable bundle {
        vss {225.5 2.5} vdd {228.4 2.5} itune {231.3 0.5} vbn {232.2 0.5} vbp {233.1 0.5}
        vref {234.0 0.5} vcp {234.9 0.5} vcl {235.8 0.5} vlead {236.7 0.5} vcn {237.6 0.5}
    }
    variable feeders {
        vss {264.9 2.5} vdd {268.0 2.5} itune {273.75 0.5} vbn {275.75 0.5} vbp {277.75 0.5}
        vref {279.75 0.5} vcp {281.75 0.5} vcl {283.75 0.5} vlead {285.75 0.5} vcn {296.45 0.5}
    }
    # port pins on their feeders, each at a height of its own: bottom y
    variable pin_height 6.0
    variable pin_width 0.8
    variable supply_width 2.0
    variable heights {
        vdd 243.9 itune 250.7 vbp 257.5 vref 264.3 vcl 271.1
        vss 281.5 vbn 288.5 vcp 295.5 vlead 302.5 vcn 309.5
    }
    # Metal3 lanes from the npn13G2 row in N, {y net}, each 0.5 um tall
    variable lanes {57.9 r1 59.3 vref 60.7 est 62.1 vdd 63.5 vcl 64.9 xcl}

    variable info [dict create]     ;# child -> {box pins} in its own frame
    variable spans [dict create]    ;# net -> y extent its trunk must cover
    variable rises [dict create]    ;# net -> y extent its feeder must cover
    variable lines {}               ;# Metal3 lines to the trunks, {net y1 y2 x1 x2}
}

# Children: one cell per array, a substrate ring around each cascode, whose source is no
# supply.
proc tune_bias::children {} {
    dict for {name a} $tune_bias::arrays {
        lassign $a generator d
        dict set d name tune_bias_$name
        set i [route::build $generator $d]
        if {$generator eq "mirror" && [dict get $d ring] eq "none"} {
            lassign [lindex $i 0] x1 y1 x2 y2
            set m $tune_bias::margin
            ring [dict create name ring kind sub width $tune_bias::ring pins {sub vss} \
                enclose [list [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]]]
            set i [route::info]
        }
        dict set tune_bias::info $name $i
    }
}

# The lone devices, each in a ring of its own in the top cell.
proc tune_bias::units {} {
    dict for {name u} $tune_bias::units {
        lassign [dict get $u at] x y
        set w [dict get $u w]; set l [dict get $u l]
        mos_unit [dict create name $name type [dict get $u type] w $w l $l at [list $x $y] pins [dict get $u pins]]
        ring [dict create name ring_$name kind [dict get $u ring] width $tune_bias::ring \
            pins [dict create sub [dict get $u supply]] enclose [tune_bias::unit_hole $name]]
    }
}

# The inner edge of a lone device's ring.
proc tune_bias::unit_hole {name} {
    set u [dict get $tune_bias::units $name]
    lassign [dict get $u at] x y
    set w [dict get $u w]; set l [dict get $u l]; set c $tune_bias::clear
    list [expr {$x - $c}] [expr {$y - $tune_bias::foot}] [expr {$x + $l + $c}] [expr {$y + $w + $c}]
}

# A child's box in the core's frame.
proc tune_bias::box {name} {
    lassign [lindex [dict get $tune_bias::arrays $name] 2] ox oy
    lassign [lindex [dict get $tune_bias::info $name] 0] x1 y1 x2 y2
    list [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
}

# A side of a child's ring (left, right, top, bottom): its box less the n-well beyond a well
# ring (NW.e, NW.e1 for thick oxide).
proc tune_bias::side {name which} {
    lassign [tune_bias::box $name] x1 y1 x2 y2
    lassign [dict get $tune_bias::arrays $name] generator d
    set g 0.0
    if {$generator eq "mirror" && [dict get $d ring] eq "well"} {
        set g [expr {[dict get $d device] eq "sg13_hv_pmos" ? $rules::NW_e1 : $rules::NW_e}]
    }
    set x1 [expr {$x1 + $g}]; set y1 [expr {$y1 + $g}]; set x2 [expr {$x2 - $g}]; set y2 [expr {$y2 - $g}]
    set r $tune_bias::ring
    switch -- $which {
        left   {list $x1 $y1 [expr {$x1 + $r}] $y2}
        right  {list [expr {$x2 - $r}] $y1 $x2 $y2}
        bottom {list $x1 $y1 $x2 [expr {$y1 + $r}]}
        top    {list $x1 [expr {$y2 - $r}] $x2 $y2}
    }
}

# Pins of a child in the core's frame: {net type x1 y1 x2 y2}.
proc tune_bias::pins {name} {
    lassign [lindex [dict get $tune_bias::arrays $name] 2] ox oy
    lmap p [lindex [dict get $tune_bias::info $name] 1] {
        lassign $p net type x1 y1 x2 y2
        list $net $type [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]
    }
}

# The Metal3 buses of a child that carry net, in the core's frame.
proc tune_bias::buses {name net} {
    lsearch -all -inline -index 0 -exact [lsearch -all -inline -index 1 -exact [tune_bias::pins $name] m3] $net
}

# Place every child with its origin where the dict puts it.
proc tune_bias::place {} {
    dict for {name a} $tune_bias::arrays {
        lassign [tune_bias::box $name] x1 y1
        route::place tune_bias_$name [dict get $tune_bias::info $name] $x1 $y1
    }
}

# A via region of one cut centred on (x, y).
proc tune_bias::cut {type x y} {
    set h [expr {$route::via / 2.0}]
    tiles::rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Vias from Metal1 up to Metal3 at (x, y), with a Metal2 pad large enough alone (Mn.d).
proc tune_bias::stack {x y} {
    set h [expr {$tune_bias::pad / 2.0}]
    tune_bias::cut via1 $x $y
    tiles::rect m2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    tune_bias::cut via2 $x $y
}

# Widen net's extent in a dict of extents to cover a..b.
proc tune_bias::grow {var net a b} {
    upvar $var d
    if {[dict exists $d $net]} {
        lassign [dict get $d $net] lo hi
        dict set d $net [list [expr {min($lo, $a)}] [expr {max($hi, $b)}]]
    } else {
        dict set d $net [list $a $b]
    }
}

# A Metal3 line at y1..y2 from x to the right edge of net's trunk, onto it through Via2.
proc tune_bias::reach {net x y1 y2} {
    lassign [dict get $tune_bias::trunks $net] xt wt
    set xe [expr {$xt + $wt}]
    tiles::rect m3 $x $y1 $xe $y2
    route::vias via2 [list $x $y1 $xe $y2] [list $xt $y1 $xe $y2]
    tune_bias::grow tune_bias::spans $net $y1 $y2
    lappend tune_bias::lines [list $net $y1 $y2 $x $xe]
}

# Every Metal3 bus of a child on net, run right to the trunk.
proc tune_bias::buses_out {name net} {
    foreach b [tune_bias::buses $name $net] {
        lassign $b - - x1 y1 x2 y2
        tune_bias::reach $net [expr {$x2 - 0.3}] $y1 $y2
    }
}

# A supply's way off a ring's right side: a via stack at height y and a line to the trunk.
proc tune_bias::tap {name net y} {
    lassign [tune_bias::side $name right] x1 - x2 -
    set xc [expr {($x1 + $x2) / 2.0}]
    tune_bias::stack $xc $y
    set h [expr {$tune_bias::line / 2.0}]
    tune_bias::reach $net [expr {$xc - $tune_bias::pad / 2.0}] [expr {$y - $h}] [expr {$y + $h}]
}

# Metal1 between two rings' facing sides: a is left of b, or below it.
proc tune_bias::bridge {a b lo hi} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    if {$bx1 >= $ax2} {
        tiles::rect m1 [expr {$ax2 - 0.1}] $lo [expr {$bx1 + 0.1}] $hi
    } else {
        tiles::rect m1 $lo [expr {$ay2 - 0.1}] $hi [expr {$by1 + 0.1}]
    }
}

# A source's riser: from a cascode's source pin up to the Metal3 bus of the array below it
# (driver), run right over the cascode to meet it.
proc tune_bias::riser {cascode driver net} {
    set s [lsearch -inline -index 0 -exact [tune_bias::pins $cascode] $net]
    lassign $s - - x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]; set ys [expr {($y1 + $y2) / 2.0}]
    lassign [lindex [tune_bias::buses $driver $net] 0] - - bx1 by1 bx2 by2
    set yb [expr {($by1 + $by2) / 2.0}]
    set h [expr {$route::via / 2.0}]
    tune_bias::cut via1 $xc $ys
    tiles::rect m2 [expr {$xc - $h}] [expr {$ys - $h}] [expr {$xc + $h}] [expr {$yb + $h}]
    tune_bias::cut via2 $xc $yb
    tiles::rect m3 [expr {$bx2 - 0.3}] $by1 [expr {$xc + $h + 0.05}] $by2
}

# N: the npn13G2 row's lines, Metal2 down from each terminal to its lane; the collector and
# base each through one Via1 on its Metal1 strip and a jog clear of the emitter's Metal2.
proc tune_bias::npn_lines {} {
    set lane [dict create]
    foreach {y net} $tune_bias::lanes {dict set lane $net $y}
    set h [expr {$tune_bias::line / 2.0}]
    set lines {}
    set hv [expr {$route::via / 2.0}]
    foreach name {qr1 qr2 qcle qd} {
        lassign [lindex [dict get $tune_bias::arrays $name] 2] ux uy
        set pins [dict get [lindex [dict get $tune_bias::arrays $name] 1] pins]
        set strips [hbt::terminals 1]
        foreach {t dx} {c -1 b 1} {
            lassign [dict get $strips $t] - sx1 sy1 sx2 sy2
            set xv [expr {$ux + ($dx < 0 ? $sx1 + 0.2 : $sx2 - 0.2)}]
            set xl [expr {$ux + $dx * $tune_bias::offset}]
            set yv [expr {$uy + ($sy1 + $sy2) / 2.0}]
            set hy [expr {($sy2 - $sy1) / 2.0 - 0.015}]
            tiles::via via1 $xv $yv [expr {2 * $hy}]
            tiles::rect m2 [expr {min($xv - $hv, $xl - 0.15)}] [expr {$yv - $hy}] [expr {max($xv + $hv, $xl + 0.15)}] [expr {$yv + $hy}]
            lappend lines [list [dict get $pins $t] $xl 0.3 [expr {$yv + $hy}]]
        }
        lappend lines [list [dict get $pins e] $ux 0.5 [expr {$uy - 0.5}]]
    }
    foreach l $lines {
        lassign $l net x w ytop
        set yl [dict get $lane $net]
        tiles::rect m2 [expr {$x - $w / 2.0}] [expr {$yl - $h}] [expr {$x + $w / 2.0}] $ytop
        route::vias via2 [list [expr {$x - $w / 2.0}] [expr {$yl - $h}] [expr {$x + $w / 2.0}] [expr {$yl + $h}]] \
            [list [expr {$x - $w / 2.0}] [expr {$yl - $h}] [expr {$x + $w / 2.0}] [expr {$yl + $h}]]
        dict lappend xs $net $x
    }
    # lanes: r1 and xcl stay in N, the others run to their trunks
    dict for {net y} $lane {
        set x0 [expr {[tcl::mathfunc::min {*}[dict get $xs $net]] - 0.3}]
        if {$net eq "r1"} {
            tiles::rect m3 $x0 [expr {$y - $h}] [expr {[tcl::mathfunc::max {*}[dict get $xs r1]] + 0.3}] [expr {$y + $h}]
        } elseif {$net eq "xcl"} {
            # to a drop between the resistor's straps, down to its xcl bus
            lassign [lindex [tune_bias::buses rcl xcl] 0] - - bx1 by1 bx2 by2
            lassign [dict get [lindex [dict get $tune_bias::arrays rcl] 1] seg] w -
            set xd [expr {[lindex [dict get $tune_bias::arrays rcl] 2 0] + 1.5 * ($w + $rppd::space) + $w / 2.0}]
            tiles::rect m3 $x0 [expr {$y - $h}] [expr {$xd + 0.2}] [expr {$y + $h}]
            tiles::rect m2 [expr {$xd - 0.15}] $by1 [expr {$xd + 0.15}] [expr {$y + $h}]
            tune_bias::cut via2 $xd [expr {$y}]
            tune_bias::cut via2 $xd [expr {($by1 + $by2) / 2.0}]
        } else {
            tune_bias::reach $net $x0 [expr {$y - $h}] [expr {$y + $h}]
        }
    }
    # r1 on down to XPA's drain bus; vdd on down to XPA's ring
    set r [lindex [tune_bias::buses pa r1] 0]
    set xr [expr {[lindex [dict get $tune_bias::arrays qr1] 2 0] + $tune_bias::offset}]
    set yr [expr {([lindex $r 3] + [lindex $r 5]) / 2.0}]
    tiles::rect m2 [expr {$xr - 0.15}] [expr {$yr - 0.145}] [expr {$xr + 0.15}] [dict get $lane r1]
    tune_bias::cut via2 $xr $yr
    set xv [expr {[lindex [dict get $tune_bias::arrays qr2] 2 0] - $tune_bias::offset}]
    lassign [tune_bias::side pa top] - ty1 - ty2
    set yv [expr {($ty1 + $ty2) / 2.0}]
    tiles::rect m2 [expr {$xv - 0.15}] [expr {$yv - 0.145}] [expr {$xv + 0.15}] [dict get $lane vdd]
    tune_bias::cut via1 $xv $yv
}

# N: the resistors' and XPA's buses to their trunks, the substrate ties joined on Metal1.
proc tune_bias::draw_n {} {
    foreach net {vdd vbp vbpr vbn itune vcl} {tune_bias::buses_out res $net}
    tune_bias::buses_out pa vbp
    tune_bias::npn_lines
    # XRCL's vss end onto its own ring
    lassign [lindex [tune_bias::buses rcl vss] 0] - - x1 y1 x2 y2
    lassign [tune_bias::side rcl right] sx1 - sx2 -
    tiles::rect m3 $x1 $y1 $sx2 $y2
    tune_bias::stack [expr {($sx1 + $sx2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
    # rings: the npn13G2 ties down to XRCL's, XRCL's to the resistors', those to the vss trunk
    lassign [tune_bias::side rcl top] rx1 ry1 rx2 ry2
    lassign [lindex [dict get $tune_bias::arrays qd] 2] ux uy
    lassign [hbt::tie_box 1] - yo1 xo2 - - yi1
    tiles::rect m1 [expr {$ux + $xo2 - 0.9}] [expr {$ry1 + 0.1}] [expr {$ux + $xo2 - 0.3}] [expr {$uy + ($yo1 + $yi1) / 2.0}]
    tune_bias::bridge [tune_bias::side rcl right] [tune_bias::side res left] 60.0 61.0
    lassign [tune_bias::side res bottom] - by1 - by2
    tune_bias::tap res vss [expr {($by1 + $by2) / 2.0}]
}

# R: every array's buses to the trunks, the sources of the cascodes up to their feeding
# buses, the rings joined on Metal1 and tapped to the supply trunks.
proc tune_bias::draw_r {} {
    foreach {name nets} {nb {vcp vbn} nc2 {vbpr vcn} ni {itune} nci {itune vcn} ncr {vcn}
                         ne {est vbn} p1 {vbpr} pcr {vcp} pb {vcn vbp} pl {vlead vbp}} {
        foreach net $nets {tune_bias::buses_out $name $net}
    }
    tune_bias::riser nc2 nb dn2
    tune_bias::riser nci ni dni
    # XNCR's source (est) off its pin under the ring
    set s [lsearch -inline -index 0 -exact [tune_bias::pins ncr] est]
    lassign $s - - x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]; set yc [expr {($y1 + $y2) / 2.0}]
    tune_bias::stack $xc $yc
    tune_bias::reach est [expr {$xc - $tune_bias::pad / 2.0}] [expr {$yc - 0.25}] [expr {$yc + 0.25}]
    # rings joined, then tapped
    tune_bias::bridge [tune_bias::side nb right] [tune_bias::side nc2 left] 104.0 105.0
    tune_bias::bridge [tune_bias::side ni right] [tune_bias::side nci left] 122.0 123.0
    tune_bias::bridge [tune_bias::side nci right] [tune_bias::side ncr left] 122.0 123.0
    tune_bias::bridge [tune_bias::side nb top] [tune_bias::side ni bottom] 383.1 384.0
    tune_bias::bridge [tune_bias::side ni top] [tune_bias::side ne bottom] 383.1 384.0
    lassign [tune_bias::unit_hole xnl] hx1 hy1 hx2 hy2
    set r $tune_bias::ring
    tune_bias::bridge [tune_bias::side ne right] [list [expr {$hx1 - $r}] [expr {$hy1 - $r}] $hx1 [expr {$hy2 + $r}]] 135.0 136.0
    tune_bias::bridge [tune_bias::side p1 right] [tune_bias::side pcr left] 152.6 153.4
    tune_bias::bridge [tune_bias::side p1 top] [tune_bias::side pb bottom] 383.4 384.2
    tune_bias::bridge [tune_bias::side pb right] [tune_bias::side pl left] 170.0 171.0
    foreach {name net y} {nb vss 102.2 nc2 vss 105.5 ni vss 119.2 ncr vss 122.0 ne vss 141.0
                          pcr vdd 152.3 p1 vdd 158.0 pb vdd 166.2 pl vdd 171.5} {
        tune_bias::tap $name $net $y
    }
    # one n-well over the PMOS rows: wells of one net closer than NBL.b merged
    set xs {}; set ys {}
    foreach name {p1 pcr pb pl} {
        lassign [tune_bias::box $name] x1 y1 x2 y2
        lappend xs $x1 $x2; lappend ys $y1 $y2
    }
    tiles::rect nwell [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
    # XNL: drain to gate on Metal1, its two nets off by via stacks
    set u [dict get $tune_bias::units xnl]
    lassign [dict get $u at] x y
    set w [dict get $u w]; set l [dict get $u l]
    set gy [expr {$y + $w + $rules::Cnt_e + 0.05 + $rules::Cnt_a / 2.0}]
    set xd [expr {$x + $l + 0.225}]
    tiles::rect m1 [expr {$xd - 0.15}] [expr {$y + 0.1}] [expr {$xd + 0.15}] [expr {$gy + 0.155}]
    tiles::rect m1 [expr {$x + $l / 2.0}] [expr {$gy - 0.155}] [expr {$xd + 0.15}] [expr {$gy + 0.155}]
    tune_bias::stack $xd $gy
    tune_bias::reach vlead [expr {$xd - 0.25}] [expr {$gy - 0.15}] [expr {$gy + 0.25}]
    set xs [expr {$x - 0.225}]; set ys [expr {$y + 0.4}]
    tune_bias::stack $xs $ys
    tune_bias::reach est [expr {$xs - 0.25}] [expr {$ys - 0.25}] [expr {$ys + 0.15}]
}

# B: the capacitors' buses and rings, the keep-alive resistor's ends, XPSU, all on the
# feeders; XRKA's ring joins XCN's.
proc tune_bias::draw_b {} {
    # XRKA's two ends run right on Metal3 under XCP to their feeders
    foreach net {vdd itune} {
        lassign [lindex [tune_bias::buses rka $net] 0] - - x1 y1 x2 y2
        lassign [dict get $tune_bias::feeders $net] xf wf
        tiles::rect m3 [expr {$x2 - 0.3}] $y1 [expr {$xf + $wf}] $y2
        route::vias via2 [list $xf $y1 [expr {$xf + $wf}] $y2] [list $xf $y1 [expr {$xf + $wf}] $y2]
        tune_bias::grow tune_bias::rises $net $y1 $y2
    }
    tune_bias::bridge [tune_bias::side rka right] [tune_bias::side xcn left] 300.5 301.5
    # capacitor buses and rings on the feeders that cross them
    foreach {name net} {xcp vdd xcp vbp xcn vss xcn vbn} {
        lassign [lindex [tune_bias::buses $name $net] 0] - - x1 y1 x2 y2
        tune_bias::land $net $y1 $y2 via2
    }
    foreach {name net} {xcp vdd xcn vss} {
        lassign [tune_bias::side $name bottom] - y1 - y2
        tune_bias::land $net $y1 $y2 via1
    }
    # XPSU: source to its ring, drain to the vcn feeder, gate down to XCN's ring, ring to vdd
    set u [dict get $tune_bias::units xpsu]
    lassign [dict get $u at] x y
    set w [dict get $u w]; set l [dict get $u l]
    tiles::rect m1 [expr {$x - 1.25}] [expr {$y + 0.05}] [expr {$x - 0.2}] [expr {$y + $w - 0.05}]
    lassign [dict get $tune_bias::feeders vcn] xf wf
    set xc [expr {$xf + $wf / 2.0}]
    tiles::rect m1 [expr {$x + $l + 0.2}] [expr {$y + $w / 2.0 - 0.17}] [expr {$xc + 0.145}] [expr {$y + $w / 2.0 + 0.17}]
    tune_bias::cut via1 $xc [expr {$y + $w / 2.0}]
    tune_bias::grow tune_bias::rises vcn [expr {$y + $w / 2.0 - 0.145}] [expr {$y + $w / 2.0 + 0.145}]
    set gx [expr {$x + $l / 2.0}]
    set gy [expr {$y + $w + $rules::Cnt_e + 0.05 + $rules::Cnt_a / 2.0}]
    lassign [tune_bias::side xcn top] - ry1 - ry2
    set yr [expr {($ry1 + $ry2) / 2.0}]
    tune_bias::cut via1 $gx $gy
    tune_bias::cut via1 $gx $yr
    tiles::rect m2 [expr {$gx - 0.145}] [expr {$yr - 0.145}] [expr {$gx + 0.145}] [expr {$gy + 0.145}]
    set yb [expr {$y - $tune_bias::foot - $tune_bias::ring / 2.0}]
    tune_bias::land vdd [expr {$yb - 0.25}] [expr {$yb + 0.25}] via1
}

# A via array where net's feeder crosses y1..y2.
proc tune_bias::land {net y1 y2 type} {
    lassign [dict get $tune_bias::feeders $net] xf wf
    route::vias $type [list $xf $y1 [expr {$xf + $wf}] $y2] [list $xf $y1 [expr {$xf + $wf}] $y2]
    tune_bias::grow tune_bias::rises $net $y1 $y2
}

# The trunks, the bundle from their tops to the feeders, the feeders and the port pins.
proc tune_bias::ports {} {
    set xc [expr {[tcl::mathfunc::min {*}[lmap {n t} $tune_bias::trunks {lindex $t 0}]] - 0.6}]
    dict for {net b} $tune_bias::bundle {
        lassign $b yb hb
        lassign [dict get $tune_bias::trunks $net] xt wt
        lassign [dict get $tune_bias::feeders $net] xf wf
        set y2 [expr {$yb + $hb}]
        tiles::rect m3 $xf $yb [expr {$xt + $wt}] $y2
        route::vias via2 [list $xt $yb [expr {$xt + $wt}] $y2] [list $xt $yb [expr {$xt + $wt}] $y2]
        route::vias via2 [list $xf $yb [expr {$xf + $wf}] $y2] [list $xf $yb [expr {$xf + $wf}] $y2]
        lappend tune_bias::lines [list $net $yb $y2 $xf [expr {$xt + $wt}]]
        # the supplies doubled on Metal2 up to the channel
        if {$net in {vss vdd}} {
            tiles::rect m2 $xf $yb $xc $y2
            route::vias via2 [list $xf $yb $xc $y2] [list $xf $yb $xc $y2]
        }
        tune_bias::grow tune_bias::spans $net $yb $y2
        tune_bias::grow tune_bias::rises $net $yb $y2
    }
    dict for {net s} $tune_bias::spans {
        lassign [dict get $tune_bias::trunks $net] xt wt
        tiles::rect m2 $xt [lindex $s 0] [expr {$xt + $wt}] [lindex $s 1]
    }
    # the supply trunks doubled on Metal3, cut where the other supply's lines cross
    foreach net {vss vdd} {
        lassign [dict get $tune_bias::trunks $net] xt wt
        lassign [dict get $tune_bias::spans $net] y hi
        set cuts {}
        foreach l $tune_bias::lines {
            lassign $l n y1 y2 x1 x2
            if {$n ne $net && $x1 < $xt + $wt && $x2 > $xt} {lappend cuts [list [expr {$y1 - 0.3}] [expr {$y2 + 0.3}]]}
        }
        lappend cuts [list $hi $hi]
        foreach c [lsort -real -index 0 $cuts] {
            if {[lindex $c 0] > $y + 1.0} {
                set r [list $xt $y [expr {$xt + $wt}] [lindex $c 0]]
                tiles::rect m3 {*}$r
                route::vias via2 $r $r
            }
            set y [expr {max($y, [lindex $c 1])}]
        }
    }
    set tiles::log {}
    dict for {net y} $tune_bias::heights {
        lassign [dict get $tune_bias::feeders $net] xf wf
        set pw [expr {$net in {vdd vss} ? $tune_bias::supply_width : $tune_bias::pin_width}]
        set xc [expr {$xf + $wf / 2.0}]
        set y2 [expr {$y + $tune_bias::pin_height}]
        set p [list [expr {$xc - $pw / 2.0}] $y [expr {$xc + $pw / 2.0}] $y2]
        tiles::pin $net m3 {*}$p
        route::vias via2 $p [list $xf $y [expr {$xf + $wf}] $y2]
        tune_bias::grow tune_bias::rises $net $y $y2
    }
    dict for {net s} $tune_bias::rises {
        lassign [dict get $tune_bias::feeders $net] xf wf
        tiles::rect m2 $xf [lindex $s 0] [expr {$xf + $wf}] [lindex $s 1]
    }
}

proc tune_bias::draw {} {
    set tune_bias::spans [dict create]; set tune_bias::rises [dict create]; set tune_bias::lines {}
    tune_bias::children
    load tune_bias -silent
    tune_bias::units
    # the layout checker reads this file with its generators stubbed: nothing to wire
    if {![llength [lindex [dict get $tune_bias::info xcn] 1]]} return
    tune_bias::place
    tune_bias::draw_n
    tune_bias::draw_r
    tune_bias::draw_b
    tune_bias::ports
}

tune_bias::draw
set ::cellinfo(tune_bias) [route::info]
