# logfilter: the filter block
#
# The core fills most of the block. tune_bias is drawn in the core's own frame, in the free
# places under and beside the MIM that the core leaves, and the sign inverters sit in a
# column at the right end of the band under the MIM's top rows. out_trim does not fit under
# the MIM and sits above the core, by the channel's top end. Every periphery port reaches the
# core's channel of Metal3 tracks on a Metal4 stub of its own height, over the cells in
# between, which draw nothing on Metal4; the tracks that out_trim needs run on above the core.
# The ports of the block are labelled at the channel's bottom end (vdd, vss, iin, iout, vref),
# and at its left side (itune, trim0 to trim6).
namespace eval top {
    variable dir [file dirname [file normalize [info script]]]
}
source [file join $top::dir logfilter_core.tcl]
foreach top::cell {tune_bias out_trim neg_mirror neg_mirror_k} {
    set tiles::log {}
    source [file join $top::dir $top::cell.tcl]
}

namespace eval top {
    variable space 0.5      ;# between Metal4 wires of different nets
    variable band {242.0 331.5}     ;# free under the MIM, above the core's arrays
    # the inverters: instance, cell, input net, output net
    variable inverters {XN1 neg_mirror m12 n1 XN2 neg_mirror m23 n2 XN3 neg_mirror_k mk3 n3}
}

# Place a cell with the lower-left of its box at (x, y) as instance id; returns its pins in
# the block's frame, each with the instance's port net in place of the cell's.
proc top::place {cell id x y nets} {
    set pins [route::place $cell $::cellinfo($cell) $x $y]
    identify $id
    select clear
    set out {}
    foreach p $pins {
        lassign $p net type x1 y1 x2 y2
        if {[dict exists $nets $net]} {set net [dict get $nets $net]}
        lappend out [list $net $type $x1 $y1 $x2 $y2]
    }
    return $out
}

# The lowest height y in [ya, yb] at which a Metal4 wire h tall over x1..x2 keeps
# top::space from every wire in used (rects); "" if none.
proc top::slot {used x1 x2 ya yb h} {
    for {set y [expr {$ya + $h / 2.0}]} {$y <= $yb - $h / 2.0 + 1e-9} {set y [expr {$y + 0.05}]} {
        set ok 1
        foreach u $used {
            lassign $u ux1 uy1 ux2 uy2
            if {$x1 < $ux2 + $top::space && $ux1 < $x2 + $top::space &&
                $y - $h / 2.0 < $uy2 + $top::space && $uy1 < $y + $h / 2.0 + $top::space} {set ok 0; break}
        }
        if {$ok} {return [tiles::snap $y]}
    }
    return ""
}

# Metal4 wires from pins: each job {pin x0 h what}, a wire from the pin to x0 (a channel
# track's left side, a spine, the block's side). Heights are given in the order of the pins'
# tops, each the lowest free one in its pin, which places every wire whenever any order can
# for wires that all overlap in x. Returns the wires {job y} drawn.
proc top::wires {jobs} {
    set used {}
    set out {}
    foreach job [lsort -real -index 4 [lmap j $jobs {concat $j [lindex $j 0 5]}]] {
        lassign $job pin x0 h what
        lassign $pin net type x1 y1 x2 y2
        if {$type ne "m3"} {error "logfilter: pin $net on $type, not Metal3"}
        # a spine's wire covers the spine's width, where its Via3 array lands
        set x9 [expr {$what eq "spine" ? $x0 + 0.8 : $x0}]
        set xa [expr {min($x0, $x1)}]; set xb [expr {max($x9, $x2)}]
        set y [top::slot $used $xa $xb [expr {$y1 + 0.05}] [expr {$y2 - 0.05}] $h]
        if {$y eq ""} {error "logfilter: no free height for $net ($what) at ($x1, $y1)"}
        set w [list $xa [expr {$y - $h / 2.0}] $xb [expr {$y + $h / 2.0}]]
        tiles::rect m4 {*}$w
        route::vias via3 $w [list $x1 $y1 $x2 $y2]
        lappend used $w
        lappend out [list $pin $x0 $h $what $y]
    }
    return $out
}

proc top::draw {} {
    # the checker reads this file with its generators stubbed: nothing to wire
    foreach cell {tune_bias out_trim neg_mirror neg_mirror_k} {
        if {![info exists ::cellinfo($cell)] || ![llength [lindex $::cellinfo($cell) 1]]} return
    }
    # the core's channel tracks (net -> {x width}) and box, as its build left them
    set tracks $::core::tracks
    load logfilter_core -silent
    select top cell
    lassign [box values] - - edge top
    select clear
    load logfilter -silent
    lassign $top::band yb1 yb2

    # the core at the origin, tune_bias in the core's frame
    box 0um 0um 0um 0um
    getcell logfilter_core child 0 0
    identify Xcore
    lassign [lindex $::cellinfo(tune_bias) 0] tx1 ty1
    set tune [top::place tune_bias Xtune $tx1 $ty1 {}]

    # the sign inverters in a column at the band's right end, out_trim above the core
    set yi $yb1
    set xcol $edge
    foreach {id cell in out} $top::inverters {
        lassign [lindex $::cellinfo($cell) 0] bx1 by1 bx2 by2
        set xcol [expr {min($xcol, $edge - 3.0 - ($bx2 - $bx1))}]
    }
    set inv {}
    foreach {id cell in out} $top::inverters {
        lassign [lindex $::cellinfo($cell) 0] bx1 by1 bx2 by2
        lappend inv {*}[top::place $cell $id $xcol $yi [dict create in $in out $out]]
        set yi [expr {$yi + $by2 - $by1 + 2.0}]
    }
    if {$yi - 2.0 > $yb2} {error "logfilter: the inverters reach y $yi, above the band"}
    set wc [tcl::mathfunc::max {*}[lmap {n t} $tracks {expr {[lindex $t 0] + [lindex $t 1] / 2.0}}]]
    set trim [top::place out_trim XT [expr {$wc + $core::gap + 2.0}] [expr {$top + 2.0}] {ns n3}]

    # every pin: to its channel track, to a spine (the inverters' bias lines, two Metal3
    # spines left of the column), or to the block's left side (itune, trim0 to trim6)
    set spines [dict create vcp [expr {$xcol - 3.4}] vcn [expr {$xcol - 1.8}]]
    set jobs {}
    foreach p [concat $tune $inv $trim] {
        set net [lindex $p 0]
        if {[dict exists $spines $net]} {
            lappend jobs [list $p [dict get $spines $net] 1.0 spine]
        } elseif {[regexp {^(itune|trim[0-6])$} $net]} {
            lappend jobs [list $p 0.0 1.0 port]
        } else {
            lassign [dict get $tracks $net] xt wt
            lappend jobs [list $p [expr {$xt - $wt / 2.0}] [expr {$net in {vdd vss} ? 2.0 : 1.0}] track]
        }
    }
    set ys [dict create]
    foreach w [top::wires $jobs] {
        lassign $w pin x0 h what y
        lassign $pin net - x1 y1 x2 y2
        set yw [list [expr {$y - $h / 2.0}] [expr {$y + $h / 2.0}]]
        switch -- $what {
            track {
                # the track's Via3 array, the track run on above the core where out_trim needs it
                lassign [dict get $tracks $net] xt wt
                set xb [expr {$xt + $wt / 2.0}]
                if {$y2 > $top} {tiles::rect m3 $x0 [expr {$top - 1.0}] $xb $y2}
                set t [list $x0 [lindex $yw 0] $xb [lindex $yw 1]]
                route::vias via3 $t $t
            }
            spine {
                set t [list $x0 [lindex $yw 0] [expr {$x0 + 0.8}] [lindex $yw 1]]
                route::vias via3 $t $t
                dict lappend ys $net {*}$yw
            }
            port {
                tiles::pin $net m4 0.0 [lindex $yw 0] 2.0 [lindex $yw 1]
            }
        }
    }
    dict for {net x} $spines {
        set y [dict get $ys $net]
        tiles::rect m3 $x [tcl::mathfunc::min {*}$y] [expr {$x + 0.8}] [tcl::mathfunc::max {*}$y]
    }

    # the block's ports at the channel's bottom end
    foreach net {vdd vss iin iout vref} {
        lassign [dict get $tracks $net] xc w
        tiles::pin $net m3 [expr {$xc - $w / 2.0}] 0.0 [expr {$xc + $w / 2.0}] 5.0
    }
}

top::draw
