# out_trim: the output trim's bits, switches and return mirror

namespace eval trim {
    variable gap 0.6        ;# between arrays on different wells
    variable share 0.98     ;# PMOS arrays stacked on one ring side: the ring and two NW.e
    variable pitch 0.5      ;# channel trunks (Metal2 0.22 um, Mn.b with a via's enclosure)
    variable trunk_w 0.22
    # vdd carries the bits' current, up to 84 uA, from which every bit takes its Vsg: its
    # trunk is wide and its taps have via arrays (RVIA1, RVIA2 9 ohm a cut)
    variable vdd_w 3.0
    variable tap_h 3.0      ;# a tap's via arrays along its ring side
    variable tap_run 1.0    ;# a tap's Metal3 run
    variable via 0.29       ;# a via region: one cut and its endcap enclosure
    variable bus 0.3        ;# the switch block's Metal3 buses
    variable bus_pitch 0.55
    variable m3_space 0.24  ;# Mn.e beside a bus wider than 0.39 um
    variable top 89.0       ;# the band under the core's MIM
    # every Metal3 run of the top cell: {net x1 y1 x2 y2}
    variable runs {}
    # trunk extents: net -> {ylo yhi}
    variable reach [dict create]
    variable ports {}
}

# The arrays: bits in pairs of se (A) and nd (B) groups, bits 0 and 1 one array per side.
proc trim::arrays {} {
    set out [dict create]
    dict set out rm {device sg13_lv_nmos w 16 l 16 ring sub groups {A 2 B 2} diode A pins {A nd B ns s vss}}
    foreach {name w k} {b6a 11.445 6 b6b 11.445 6 b5 11.445 5 b4 5.57 4 b3 2.67 3 b2 1.25 2} {
        dict set out $name [list device sg13_lv_pmos w $w l 8 ring well groups {A 2 B 2} diode none \
            pins [list A se B nd g gp$k s vdd]]
    }
    foreach {name l k net} {b1s 8 1 se b1n 8 1 nd b0s 16 0 se b0n 16 0 nd} {
        dict set out $name [list device sg13_lv_pmos w 1.25 l $l ring well groups {A 1} diode none \
            pins [list A $net g gp$k s vdd]]
    }
    return $out
}

# The switch block's geometry in its own frame: the fingers {x type w l d g s}, the two
# rows' ring boxes and the Metal3 buses' heights. The switches and the inverter are kit MOS
# fingers (mos_unit), each device two fingers placed mirror-symmetrically in its row, so
# every group shares the row's centre, with a dummy at each end. Left half of the PMOS row:
# per bit the inverter's PMOS, the pull-up and the pass switch; the right half mirrors it.
# The rows' rings are the top cell's own, since the layout checker takes these fingers as
# the top cell's devices.
proc trim::sw_geometry {} {
    set sd [expr {$rules::Cnt_f + $rules::Cnt_a + 2 * $rules::Cnt_c}]   ;# source or drain beside a gate
    set pp [expr {0.31 + 2 * $sd + $rules::Act_b}]
    set half {}
    for {set k 0} {$k < 7} {incr k} {
        lappend half [list lv_pmos 0.36 0.31 tb$k trim$k vdd] [list lv_pmos 0.36 0.31 gp$k trim$k vdd] \
            [list lv_pmos 0.5 0.26 gp$k tb$k vbp]
    }
    set dp [list lv_pmos 0.36 0.31 vdd vdd vdd]
    set prow [concat [list $dp] $half [lreverse $half] [list $dp]]
    set fingers {}
    set i 0
    foreach f $prow {lappend fingers [concat [expr {$i * $pp}] $f]; incr i}
    set px2 [expr {($i - 1) * $pp + 0.31 + $sd}]
    # NMOS row beyond the PMOS ring, its well and NW.d
    set m 0.6
    set wring 0.5
    set xn [expr {$px2 + $m + $wring + $rules::NW_e + 0.6 + $wring + $m + $sd}]
    set pn [expr {0.625 + 2 * $sd + $rules::Act_b}]
    set nhalf {}
    for {set k 0} {$k < 7} {incr k} {lappend nhalf [list lv_nmos 0.36 0.625 tb$k trim$k vss]}
    set dn [list lv_nmos 0.36 0.625 vss vss vss]
    set j 0
    foreach f [concat [list $dn] $nhalf [lreverse $nhalf] [list $dn]] {
        lappend fingers [concat [expr {$xn + $j * $pn}] $f]; incr j
    }
    set nx2 [expr {$xn + ($j - 1) * $pn + 0.625 + $sd}]
    # rows: diffusion from 0 up; Via1 of the source and drain straps at yv, the rings clear
    # them and the gate pads (0.925 um at most) by M1.b and more
    set yv -0.55
    set yb [expr {$yv - 0.145 - 0.305}]
    set yt 1.25
    set pring [list [expr {-$sd - $m}] $yb [expr {$px2 + $m}] $yt]
    set nring [list [expr {$xn - $sd - $m}] $yb [expr {$nx2 + $m}] $yt]
    # buses: gate nets above the rings, source and drain nets below
    set up {}; set dn {}
    foreach k {0 1 2 3 4 5 6} {lappend up trim$k}
    foreach k {0 1 2 3 4 5 6} {lappend up tb$k}
    lappend dn vbp
    foreach k {0 1 2 3 4 5 6} {lappend dn tb$k}
    foreach k {0 1 2 3 4 5 6} {lappend dn gp$k}
    set buses {}
    set y0 [expr {$yt + $wring + $rules::NW_e + 0.5}]
    set i 0
    foreach n $up {lappend buses [list $n up [expr {$y0 + $i * $trim::bus_pitch}]]; incr i}
    set y0 [expr {$yb - $wring - $rules::NW_e - 0.5}]
    set i 0
    foreach n $dn {lappend buses [list $n dn [expr {$y0 - $i * $trim::bus_pitch}]]; incr i}
    # the inverter's output runs from its lower bus to its upper one beyond the NMOS ring
    set xj [expr {$nx2 + $m + $wring + 0.8}]
    set xend [expr {$xj + 7 * $trim::bus_pitch + 0.3}]
    return [dict create fingers $fingers yv $yv pring $pring nring $nring buses $buses \
        xstart [expr {-$sd - $m - $wring - $rules::NW_e}] xj $xj xend $xend sd $sd]
}

# The bus of a net on one side (up or dn) of the switch block: its height.
proc trim::bus_y {g net side} {
    foreach b [dict get $g buses] {
        lassign $b n s y
        if {$n eq $net && $s eq $side} {return $y}
    }
    error "out_trim: no $side bus for $net in the switch block"
}

# Draw the switch block in its own cell: fingers, straps to the buses, buses, the inverter
# outputs' jumpers. Returns {box pins}.
proc trim::switch_block {g} {
    set tiles::log {}
    load out_trim_switch -silent
    set yv [dict get $g yv]
    set sd [dict get $g sd]
    set hv [expr {$trim::via / 2.0}]
    set tw [expr {$trim::trunk_w / 2.0}]
    set yring [lindex [dict get $g pring] 1]
    set ytop [lindex [dict get $g pring] 3]
    set n 0
    foreach f [dict get $g fingers] {
        lassign $f x type w l d gn s
        mos_unit [dict create name f$n type $type w $w l $l at [list $x 0] pins [dict create d $d g $gn s $s]]
        incr n
        # gate: up to its bus, or a dummy's to the ring's top side
        set gx [expr {$x + $l / 2.0}]
        set gy [expr {$w + $rules::Cnt_e + 0.05 + $rules::Cnt_a / 2.0}]
        if {$gn in {vdd vss}} {
            tiles::rect m1 [expr {$gx - 0.155}] $gy [expr {$gx + 0.155}] [expr {$ytop + 0.1}]
        } else {
            set yb [trim::bus_y $g $gn up]
            tiles::via via1 $gx $gy
            tiles::rect m2 [expr {$gx - $tw}] $gy [expr {$gx + $tw}] $yb
            tiles::via via2 $gx $yb
        }
        # source and drain: down to a Via1 and their buses, a supply's to the ring's bottom side
        set cy [expr {$rules::Cnt_c + 0.03}]
        foreach {net xa xb} [list $s [expr {$x - $sd + 0.035}] [expr {$x - $rules::Cnt_f + 0.035}] \
                                  $d [expr {$x + $l + $rules::Cnt_f - 0.035}] [expr {$x + $l + $sd - 0.035}]] {
            set xc [expr {($xa + $xb) / 2.0}]
            if {$net in {vdd vss}} {
                tiles::rect m1 $xa [expr {$yring - 0.1}] $xb $cy
            } else {
                tiles::rect m1 $xa [expr {$yv - $hv}] $xb $cy
                tiles::via via1 $xc $yv
                set yb [trim::bus_y $g $net dn]
                tiles::rect m2 [expr {$xc - $tw}] $yb [expr {$xc + $tw}] $yv
                tiles::via via2 $xc $yb
            }
        }
    }
    # the PMOS row's n-well, as its ring in the top cell draws it: a GDS reader that takes
    # this cell alone must find PMOS here
    lassign [dict get $g pring] a b c d
    set e [expr {0.5 + $rules::NW_e}]
    tiles::rect nwell [expr {$a - $e}] [expr {$b - $e}] [expr {$c + $e}] [expr {$d + $e}]
    # buses
    set xs [dict get $g xstart]; set xe [dict get $g xend]
    set hb [expr {$trim::bus / 2.0}]
    foreach b [dict get $g buses] {
        lassign $b net side y
        tiles::pin $net m3 $xs [expr {$y - $hb}] $xe [expr {$y + $hb}]
    }
    # the inverter outputs: lower tb bus to upper tb bus
    for {set k 0} {$k < 7} {incr k} {
        set x [expr {[dict get $g xj] + $k * $trim::bus_pitch}]
        set ya [trim::bus_y $g tb$k dn]; set yb [trim::bus_y $g tb$k up]
        tiles::via via2 $x $ya
        tiles::via via2 $x $yb
        tiles::rect m2 [expr {$x - $tw}] $ya [expr {$x + $tw}] $yb
    }
    return [route::info]
}

# Whether a Metal3 run of a net keeps Mn.e from the runs of other nets.
proc trim::free {net x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    set s $trim::m3_space
    foreach r $trim::runs {
        lassign $r n a1 b1 a2 b2
        if {$n eq $net} continue
        if {$x1 < $a2 + $s && $a1 < $x2 + $s && $y1 < $b2 + $s && $b1 < $y2 + $s} {return 0}
    }
    return 1
}

# A Metal3 run of a net; stops where it would meet another net's.
proc trim::run {net x1 y1 x2 y2} {
    if {![trim::free $net $x1 $y1 $x2 $y2]} {
        error "out_trim: Metal3 of $net at {$x1 $y1 $x2 $y2} meets another net's"
    }
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    lappend trim::runs [list $net $x1 $y1 $x2 $y2]
    tiles::rect m3 $x1 $y1 $x2 $y2
}

# A trunk's width.
proc trim::width {net} {
    expr {$net in {vdd vddr} ? $trim::vdd_w : $trim::trunk_w}
}

# A net's trunk lands at height y: a Via2 (on the wide trunk an array h tall), and the trunk
# reaches it.
proc trim::land {tracks net y {h 0.29}} {
    set x [dict get $tracks $net]
    set w [trim::width $net]
    if {$w > $trim::via} {
        set hw [expr {$w / 2.0 - 0.05}]; set hh [expr {max($h / 2.0 - 0.05, $trim::via / 2.0)}]
        tiles::rect via2 [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    } else {
        tiles::via via2 $x $y
    }
    trim::reach $net $y
}

proc trim::reach {net y} {
    if {[dict exists $trim::reach $net]} {
        lassign [dict get $trim::reach $net] a b
        dict set trim::reach $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
    } else {
        dict set trim::reach $net [list $y $y]
    }
}

# A placed array's Metal3 buses run into the channel (side: right or left of the array) to
# their trunks; nets in skip stay.
proc trim::buses {tracks pins side {skip {}}} {
    foreach p $pins {
        lassign $p net type x1 y1 x2 y2
        if {$type ne "m3" || $net in $skip} continue
        set xt [dict get $tracks $net]
        set hv [expr {$trim::via / 2.0}]
        if {$side eq "right"} {
            trim::run $net $x2 $y1 [expr {$xt + $hv}] $y2
        } else {
            trim::run $net [expr {$xt - $hv}] $y1 $x1 $y2
        }
        trim::land $tracks $net [expr {($y1 + $y2) / 2.0}]
    }
}

# A ring's side (Metal1, its centre at x) to a supply's trunk (track): Via1 and Via2 arrays
# h tall on the side and a Metal3 run to the trunk, at the first height from y up, in steps
# of 0.5 um, where both keep clear of other nets, below ymax.
proc trim::tap {tracks net track x y ymax {h 0}} {
    if {$h == 0} {set h $trim::tap_h}
    set hv [expr {$trim::via / 2.0}]
    set ht [expr {max($h, $trim::via) / 2.0}]
    set hr [expr {$h > $trim::via ? $trim::tap_run / 2.0 : 0.15}]
    set xt [dict get $tracks $track]
    set wt [expr {[trim::width $track] / 2.0}]
    set xa [expr {min($x - $hv, $xt - $wt)}]; set xb [expr {max($x + $hv, $xt + $wt)}]
    for {set yy $y} {$yy + $ht <= $ymax} {set yy [expr {$yy + 0.5}]} {
        if {[trim::free $net $xa [expr {$yy - $hr}] $xb [expr {$yy + $hr}]] &&
            [trim::free $net [expr {$x - $hv}] [expr {$yy - $ht}] [expr {$x + $hv}] [expr {$yy + $ht}]]} {
            foreach v {via1 via2} {tiles::rect $v [expr {$x - $hv}] [expr {$yy - $ht}] [expr {$x + $hv}] [expr {$yy + $ht}]}
            # Metal2 between the cuts of at least Mn.d
            tiles::rect m2 [expr {$x - $hv}] [expr {$yy - max($ht, 0.3)}] [expr {$x + $hv}] [expr {$yy + max($ht, 0.3)}]
            lappend trim::runs [list $net [expr {$x - $hv}] [expr {$yy - $ht}] [expr {$x + $hv}] [expr {$yy + $ht}]]
            trim::run $net $xa [expr {$yy - $hr}] $xb [expr {$yy + $hr}]
            trim::land $tracks $track $yy [expr {2 * $hr}]
            return
        }
    }
    error "out_trim: no room for a $net tap at x $x from $y to $ymax"
}

# A port: a Metal3 pin 4 um tall at the cell's left edge (x from 0) or right edge (xe), and a
# run at its middle to the trunk, at the lowest height where both keep clear of other nets.
# Returns the pin {net m3 x1 y1 x2 y2}.
proc trim::port {tracks net xe} {
    set w [expr {$net in {vdd vss} ? 2.0 : 0.8}]
    # vdd's run as tall as its pin, to both its trunks; the others' 0.5 um
    set hr [expr {$net eq "vdd" ? 2.0 : 0.25}]
    set track [expr {$net eq "vdd" ? "vddr" : $net}]
    set xt [dict get $tracks $track]
    set wt [expr {max([trim::width $track], $trim::via) / 2.0}]
    foreach {x1 x2} [list 0 $w [expr {$xe - $w}] $xe] {
        for {set y 0.2} {$y + 4.0 <= $trim::top} {set y [expr {$y + 0.5}]} {
            set ym [expr {$y + 2.0}]
            set ra [expr {min($x1, $xt - $wt)}]; set rb [expr {max($x2, $xt + $wt)}]
            if {![trim::free $net $x1 $y $x2 [expr {$y + 4.0}]]} continue
            if {![trim::free $net $ra [expr {$ym - $hr}] $rb [expr {$ym + $hr}]]} continue
            tiles::pin $net m3 $x1 $y $x2 [expr {$y + 4.0}]
            lappend trim::runs [list $net $x1 $y $x2 [expr {$y + 4.0}]]
            trim::run $net $ra [expr {$ym - $hr}] $rb [expr {$ym + $hr}]
            trim::land $tracks $net $ym [expr {2 * $hr}]
            if {$net eq "vdd"} {trim::land $tracks vddr $ym [expr {2 * $hr}]}
            return [list $net m3 $x1 $y $x2 [expr {$y + 4.0}]]
        }
    }
    error "out_trim: no place on either edge for port $net"
}

# The pins of a placed array with the given name.
proc trim::pin {pins net type} {
    lsearch -inline -index 0 [lsearch -all -inline -index 1 $pins $type] $net
}

# Floorplan, bottom to top: the return mirror (one row, 168 um at L 16 um) with the two bit-1
# arrays beside it; above it two columns of bit arrays and, left, the switch block, with a
# channel of Metal2 trunks between the columns that crosses the return mirror where its drain
# straps leave room. The left column's buses run right into the channel on Metal3, the right
# column's left; the mirror's buses lie under the trunks. The mirror's device area and the
# arrays' below their buses are free of Metal3: the ports' runs and the bit-1 arrays' cross
# there. Returns the ports' pins.
proc trim::draw {} {
    # children
    set info [dict create]
    dict for {name d} [trim::arrays] {
        dict set info $name [route::build mirror [dict merge $d [dict create name out_trim_$name fingers 2 rows 1 dummies 1]]]
    }
    set g [trim::sw_geometry]
    set sw [trim::switch_block $g]

    # the channel: between the return mirror's drain straps at 6 and 8 gate pitches
    lassign [lindex [dict get $info rm] 0] rx1 ry1 rx2 ry2
    set p [expr {16 + 2 * $rules::Cnt_f + $rules::Cnt_a}]
    set fx [expr {-$rx1}]
    # vdd twice: the left column's and the switch block's taps reach its left trunk, the
    # right column's and the bit-1 arrays' its right one, so no tap run crosses the other
    # column's buses; the vdd port's run joins both
    set nets {vdd vss ns trim0 trim1 trim2 trim3 trim4 trim5 trim6 vbp gp1 gp0 gp3 gp6 nd se gp2 gp4 gp5 vddr}
    set xc [expr {$fx + 6 * $p + 0.6}]
    set tracks [dict create]
    set x $xc
    foreach n $nets {
        set w [trim::width $n]
        dict set tracks $n [expr {$x + $w / 2.0 + ($trim::pitch - $trim::trunk_w) / 2.0}]
        set x [expr {$x + $w + $trim::pitch - $trim::trunk_w}]
    }
    set xr [expr {$x + 0.5}]

    # place: the return mirror, the bit-1 arrays beside it, the columns above
    load out_trim -silent
    set places [dict create]
    dict set places rm [route::place out_trim_rm [dict get $info rm] 0 0]
    set y [expr {$ry2 - $ry1 + $trim::gap}]
    set ycol $y
    lassign [trim::stack $info {b1s b1n} [expr {$rx2 - $rx1 + $trim::gap}] 0] pl -
    set places [dict merge $places $pl]
    lassign [lindex $sw 0] sx1 sy1 sx2 sy2
    set xsw [expr {$xc - 0.6 - ($sx2 - $sx1)}]
    dict set places sw [route::place out_trim_switch $sw $xsw $y]
    set dx [expr {$xsw - $sx1}]; set dy [expr {$y - $sy1}]
    lassign [trim::stack $info {b6a b3 b0s b0n} 0 [expr {$y + $sy2 - $sy1 + $trim::gap}]] pl ytl
    set places [dict merge $places $pl]
    # the right column's buses above the switch block's
    lassign [lindex [dict get $info b6b] 0] - by1
    set low [tcl::mathfunc::min 1e9 {*}[lmap q [lsearch -all -inline -index 1 [lindex [dict get $info b6b] 1] m3] {lindex $q 3}]]
    set yr [expr {$y + $sy2 - $sy1 + $trim::m3_space + 0.3 - ($low - $by1)}]
    lassign [trim::stack $info {b6b b5 b4 b2} $xr $yr] pl ytr
    set places [dict merge $places $pl]
    if {max($ytl, $ytr) > $trim::top} {error "out_trim: the columns reach [expr {max($ytl, $ytr)}] um, above $trim::top"}

    # the switch rows' rings, the top cell's own; their labels go, so that the cell's supply
    # ports are its Metal3 pins alone
    foreach {key kind net} {pring well vdd nring sub vss} {
        lassign [dict get $g $key] a b c d
        ring [dict create name ring_$key kind $kind width 0.5 pins [dict create sub $net] \
            enclose [list [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c + $dx}] [expr {$d + $dy}]]]
        lassign [lindex $tiles::log end] - - x1 y1 x2 y2
        box ${x1}um ${y1}um ${x2}um ${y2}um
        erase labels
    }
    # the layout checker reads this file with its generators stubbed: nothing to wire
    if {![llength [lindex [dict get $info rm] 1]]} return

    # every bus placed is an obstacle to other nets' runs
    dict for {k v} $places {
        if {[string match *_box $k]} continue
        foreach p $v {
            lassign $p net type x1 y1 x2 y2
            if {$type eq "m3"} {lappend trim::runs [list $net $x1 $y1 $x2 $y2]}
        }
    }
    # the switch block's buses (not the inverter outputs), the columns' and the mirror's buses
    trim::buses $tracks [dict get $places sw] right {tb0 tb1 tb2 tb3 tb4 tb5 tb6}
    foreach name {b6a b3 b0s b0n} {trim::buses $tracks [dict get $places $name] right}
    foreach name {b6b b5 b4 b2 b1s b1n} {trim::buses $tracks [dict get $places $name] left}
    foreach net {nd ns} {
        lassign [trim::pin [dict get $places rm] $net m3] - - - y1 - y2
        trim::land $tracks $net [expr {($y1 + $y2) / 2.0}]
    }

    # supplies: the mirror's ring top side to vss, every PMOS array's ring and the switch
    # rows' rings by a tap on their channel side
    set ring [trim::pin [dict get $places rm] vss m1]
    lassign $ring - - qx1 qy1 qx2 qy2
    set xt [dict get $tracks vss]
    tiles::via via1 $xt [expr {$qy2 + 0.25}]
    trim::reach vss [expr {$qy2 + 0.25}]
    foreach {name side} {b6a right b3 right b0s right b0n right b6b left b5 left b4 left b2 left b1s left b1n left} {
        lassign [dict get $places ${name}_box] bx1 by1 bx2 by2
        set x [expr {$side eq "right" ? $bx2 - $rules::NW_e - 0.25 : $bx1 + $rules::NW_e + 0.25}]
        set edge [expr {$rules::NW_e + 0.5}]
        trim::tap $tracks vdd [expr {$side eq "right" ? "vdd" : "vddr"}] $x \
            [expr {$by1 + $edge + $trim::tap_h / 2.0 + 0.1}] [expr {$by2 - $edge}]
    }
    # the switch rows' rings carry no current: one cut each
    lassign [dict get $g pring] a b c d
    trim::tap $tracks vdd vdd [expr {$c + 0.25 + $dx}] [expr {$b + $dy + 0.3}] [expr {$d + $dy}] $trim::via
    lassign [dict get $g nring] a b c d
    trim::tap $tracks vss vss [expr {$c + 0.25 + $dx}] [expr {$b + $dy + 0.3}] [expr {$d + $dy}] $trim::via

    # ports: on the left edge where they can reach the channel, else on the right
    set xe 0.0
    dict for {k v} $places {if {[string match *_box $k]} {set xe [expr {max($xe, [lindex $v 2])}]}}
    set ports {}
    foreach net {vss vdd ns se vbp trim0 trim1 trim2 trim3 trim4 trim5 trim6} {
        lappend ports [trim::port $tracks $net $xe]
    }

    # trunks
    dict for {net r} $trim::reach {
        lassign $r a b
        set x [dict get $tracks $net]
        set tw [expr {[trim::width $net] / 2.0}]
        # a trunk with its landings close together still keeps Mn.d
        set e [expr {$net in {vdd vddr} ? 2.0 : 0.4}]
        tiles::rect m2 [expr {$x - $tw}] [expr {max($a - $e, 0.0)}] [expr {$x + $tw}] [expr {min($b + $e, $trim::top)}]
    }
    return $ports
}

# Place arrays one above the other from (x, y). Arrays of one length share a ring side;
# others overlap only their wells' NW.e margins, 0.24 um apart (Act.b), since the two
# cells' tap contacts would not line up.
# Returns {places ytop}: places holds each name's pins and NAME_box.
proc trim::stack {info names x y} {
    set places [dict create]
    set last ""
    foreach name $names {
        set a [dict get $info $name]
        lassign [lindex $a 0] bx1 by1 bx2 by2
        if {$last ne ""} {
            set y [expr {$y - (abs($bx2 - $bx1 - $last) < 1e-6 ? $trim::share : $rules::NW_e)}]
        }
        dict set places $name [route::place out_trim_$name $a $x $y]
        dict set places ${name}_box [list $x $y [expr {$x + $bx2 - $bx1}] [expr {$y + $by2 - $by1}]]
        set y [expr {$y + $by2 - $by1}]
        set last [expr {$bx2 - $bx1}]
    }
    return [list $places $y]
}

set trim::runs {}
set trim::reach [dict create]
set trim::ports [trim::draw]
load out_trim -silent
set ::cellinfo(out_trim) [list [lindex [route::info] 0] $trim::ports]
