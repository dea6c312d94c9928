# Sign inverter layout

namespace eval inverter {
    variable Act_b 0.21     ;# Act.b   Activ space
    variable margin 0.4     ;# cascodes' ring from their diffusion, poly and Metal1
    variable gap 0.6        ;# between arrays: NW.f from the ptap rings, with room
    variable space 0.4      ;# between Metal3 strips and lines (Mn.e beside wide lines)
    variable port 0.8       ;# signal port width
    variable supply 2.0     ;# supply port width
    variable tall 4.0       ;# least port height
    variable hv 0.145       ;# half a via region: one cut and its endcap enclosure
    variable bus 0.5        ;# Metal2 bus height, as the mirror's Metal3 buses
    variable ring 0.5       ;# tap ring width
}

# A pin's rectangle by net and type, from a list of {net type x1 y1 x2 y2}.
proc inverter::pin {pins net type} {
    set p [lsearch -inline -index 0 [lsearch -all -inline -index 1 $pins $type] $net]
    if {$p eq ""} {error "inverter: no $type pin $net"}
    lrange $p 2 5
}

proc inverter::mid {r} {
    expr {([lindex $r 1] + [lindex $r 3]) / 2.0}
}

# The three mirrors. The cascode XNC has its source on dn, so its ring is drawn around it
# in its own cell. Returns {pm nc nm}, each {box pins}.
proc inverter::children {cell d} {
    dict with d {}
    set pm [route::build mirror [dict create name ${cell}_pmos device sg13_lv_pmos w [dict get $XP w] \
        l [dict get $XP l] fingers 2 rows 1 dummies 1 ring well \
        groups [list A [dict get $XP units] B [dict get $XP units]] diode none \
        pins {A dp1 B dp2 g in s vdd}]]
    set nc [route::build mirror [dict create name ${cell}_cascode device sg13_lv_nmos w [dict get $XNC w] \
        l [dict get $XNC l] fingers 2 rows 1 dummies 1 ring none groups [list A [dict get $XNC units]] \
        diode none pins {A d3 g vcn s dn}]]
    lassign [lindex $nc 0] x1 y1 x2 y2
    set m $inverter::margin
    ring [dict create name ring kind sub width $inverter::ring pins {sub vss} \
        enclose [list [expr {$x1 - 2 * $m}] [expr {$y1 - 2 * $m}] [expr {$x2 + 2 * $m}] [expr {$y2 + 2 * $m}]]]
    set nc [route::info]
    lassign [dict get $XN units] na nb
    set nm [route::build mirror [dict create name ${cell}_nmos device sg13_lv_nmos w [dict get $XN w] \
        l [dict get $XN l] fingers 2 rows 1 dummies 1 ring sub groups [list A $na B $nb] diode none \
        pins {A dn B out g d3 s vss}]]
    list $pm $nc $nm
}

# The PMOS cascodes: a row of mos_unit fingers, a dummy at each end and XPC1 (A) and XPC2
# (B) as ABBA repeated, in the PMOS pair's frame. The mirror generator cannot draw them: their
# sources are dp1 and dp2 and their bulk is vdd, while its well ring is its source bus. Metal2 buses at ybus (net -> centre y)
# carry the sources (dp1, dp2) and drains (in, d3); dp1, dp2 and in start at ybus's left,
# d3 runs on to xdrop. The gates join on a Metal1 line with a via stack to Metal3 at its
# left end. Returns a dict: core (the box the ring encloses, before its margin), vcp (the
# stack's centre).
proc inverter::cascodes {cell c ybus x0 xdrop} {
    set w [dict get $c w]; set l [dict get $c l]; set n [dict get $c fingers]
    if {$n % 2} {error "inverter: XPC needs an even finger count for ABBA, got $n"}
    set hv $inverter::hv; set h [expr {$inverter::bus / 2.0}]
    # mos_unit's geometry: diffusion sd beyond the gate; contact columns 2 cw wide, centred
    # col from the gate, inset from the diffusion's ends; gate contact gc above the channel,
    # its Metal1 square 2 gm wide
    set sd [expr {$rules::Cnt_f + $rules::Cnt_a + 2 * $rules::Cnt_c}]
    set pad [expr {($sd - $rules::Cnt_f - $rules::Cnt_a) / 2.0}]
    set col [expr {($sd - $pad + $rules::Cnt_f) / 2.0}]
    set cw [expr {($sd - $pad - $rules::Cnt_f + 0.07) / 2.0}]
    set inset [expr {$rules::Cnt_c + 0.03}]
    set gc [expr {$rules::Cnt_e + 0.05 + $rules::Cnt_a / 2.0}]
    set gm [expr {sqrt($rules::M1_d) / 2.0 + $rules::grid}]
    set pitch [expr {$l + 2 * $sd + $inverter::Act_b}]
    set roles "D[string repeat ABBA [expr {$n / 2}]]D"
    set last [expr {[string length $roles] - 1}]

    # set the channel: centred on the buses if w allows, the gate stack a bus space above in
    set yin [dict get $ybus in]; set yd3 [dict get $ybus d3]
    set yc [expr {max(($yd3 + $yin) / 2.0 - $w / 2.0, $yin + 2 * $h + $inverter::space - $gc - $w)}]
    set gy [expr {$yc + $w + $gc}]
    set ylow [expr {$yc - $rules::Gat_c}]

    load ${cell}_pcascode -silent
    set nets {A {s dp1 d in} B {s dp2 d d3}}
    for {set k 0} {$k <= $last} {incr k} {
        set r [string index $roles $k]
        set x [expr {$x0 + $sd + $k * $pitch}]
        set xs [expr {$x - $col}]; set xd [expr {$x + $l + $col}]
        if {$r eq "D"} {
            mos_unit [dict create name D$k type lv_pmos w $w l $l at [list $x $yc] pins {d vdd g vdd s vdd}]
            # tie the dummy to the ring on one Metal1 plate
            set xa [expr {$k ? $xs - $cw : $x0 - $inverter::margin}]
            set xb [expr {$k ? $x + $l + $sd + $inverter::margin : $xd + $cw}]
            tiles::rect m1 $xa [expr {$yc + $inset}] $xb [expr {$yc + $w - $inset}]
            tiles::rect m1 [expr {$xs - $cw}] [expr {$yc + $inset}] [expr {$xd + $cw}] [expr {$gy + $gm}]
            continue
        }
        set p [dict get $nets $r]
        mos_unit [dict create name M$k type lv_pmos w $w l $l at [list $x $yc] \
            pins [dict create d [dict get $p d] g vcp s [dict get $p s]]]
        foreach {t xc} [list s $xs d $xd] {
            set y [dict get $ybus [dict get $p $t]]
            # extend a column down to a bus below the diffusion
            if {$y - $hv < $yc + $inset} {
                tiles::rect m1 [expr {$xc - $cw}] [expr {$y - $hv}] [expr {$xc + $cw}] [expr {$yc + 2 * $inset}]
                set ylow [expr {min($ylow, $y - $hv)}]
            }
            tiles::via via1 $xc $y
        }
    }

    # draw the buses: dp1, dp2 and in from the pair's side, d3 out to xdrop
    set xend [expr {$x0 + $sd + $last * $pitch + $l + $sd}]
    set xfirst [expr {$x0 + $pitch}]
    set xlast [expr {$xend - $pitch}]
    foreach net {dp1 dp2 in} {
        set y [dict get $ybus $net]
        tiles::rect m2 [dict get $ybus left] [expr {$y - $h}] $xlast [expr {$y + $h}]
    }
    tiles::rect m2 [expr {min($xfirst, $xdrop - $hv)}] [expr {$yd3 - $h}] [expr {max($xlast, $xdrop + $hv)}] [expr {$yd3 + $h}]

    # join the gates, a via stack to Metal3 on the line's left end
    set xg1 [expr {$x0 + $sd + $pitch + $l / 2.0}]; set xg2 [expr {$xg1 + ($last - 2) * $pitch}]
    tiles::rect m1 $xg1 [expr {$gy - $cw}] $xg2 [expr {$gy + $cw}]
    tiles::via via1 $xg1 $gy
    tiles::rect m2 [expr {$xg1 - $h}] [expr {$gy - $h}] [expr {$xg1 + $h}] [expr {$gy + $h}]
    tiles::via via2 $xg1 $gy
    set ytop [expr {max($gy + $h, $yc + $w + $gc + $rules::Cnt_a / 2.0 + $rules::Cnt_d)}]

    # Draw the n-well of the ring around this cell here as well: read back on its own (the
    # layout checker does), a cell of p+ diffusion without its well holds no PMOS.
    set e [expr {$inverter::margin + $inverter::ring + $rules::NW_e}]
    tiles::rect nwell [expr {$x0 - $e}] [expr {$ylow - $e}] [expr {$xend + $e}] [expr {$ytop + $e}]
    dict create core [list $x0 $ylow $xend $ytop] vcp [list $xg1 $gy]
}

# The cell, in two rows. Bottom: the NMOS pair XN1/XN2 in one row (two rows would need Metal4
# links) and the cascode XNC, placed so that both d3 buses share one height. Top: the PMOS
# pair XP1/XP2 and the cascodes XPC1/XPC2. Ports are Metal3 strips at the left edge, and
# nothing is drawn above Metal3, so the top cell can run Metal4 over the cell. Returns {box
# pins} of the cell, its ports only.
proc inverter::draw {cell d} {
    lassign [inverter::children $cell $d] pm nc nm
    set hv $inverter::hv; set h [expr {$inverter::bus / 2.0}]
    set s $inverter::space; set g $inverter::gap
    set stubbed [expr {![llength [lindex $pm 1]]}]

    # level XNC's d3 bus with the NMOS pair's gate bus
    set xa [expr {$inverter::supply + 2 * $inverter::port + 3 * $s}]
    lassign [lindex $nm 0] mx1 my1 mx2 my2
    lassign [lindex $nc 0] cx1 cy1 cx2 cy2
    set lift 0.0
    if {!$stubbed} {
        set lift [expr {[inverter::mid [inverter::pin [lindex $nc 1] d3 m3]] - [inverter::mid [inverter::pin [lindex $nm 1] d3 m3]]}]
    }
    set Ync [expr {-min($cy1, $lift + $my1)}]
    set Ynm [expr {$Ync + $lift}]
    set Xnm [expr {$xa - $mx1}]
    set Xnc [expr {$Xnm + $mx2 + $g - $cx1}]
    set ybottom [expr {max($Ynm + $my2, $Ync + $cy2)}]

    # put the cascodes right of the PMOS pair, in its frame, wells abutting
    lassign [lindex $pm 0] px1 py1 px2 py2
    set ybus [dict create left 0 d3 0 dp1 0.9 dp2 1.8 in 2.7]
    if {!$stubbed} {
        foreach net {dp1 dp2 in} {dict set ybus $net [inverter::mid [inverter::pin [lindex $pm 1] $net m3]]}
        dict set ybus d3 [expr {[dict get $ybus dp1] - 2 * $h - $s}]
        dict set ybus left [expr {[lindex [inverter::pin [lindex $pm 1] in m3] 2] + $s}]
    }
    set xpm [expr {$xa - $px1}]
    set x0 [expr {$px2 + $rules::NW_e + $inverter::ring + $inverter::margin}]
    # reach XNC's d3 bus from above, over its middle source column (the mirror's gate pitch)
    set xdrop [expr {$Xnc + ([dict get $d XNC units] + 1) * ([dict get $d XNC l] + 2 * $rules::Cnt_f + $rules::Cnt_a) - $xpm}]
    set casc [inverter::cascodes $cell [dict get $d XPC] $ybus $x0 $xdrop]
    lassign [dict get $casc core] kx1 ky1 kx2 ky2
    set m [expr {$inverter::margin + $inverter::ring + $rules::NW_e}]
    set Ypm [expr {$ybottom + $g - min($py1, $ky1 - $m)}]

    # place the children and the cascodes' ring
    load $cell -silent
    set pmp [route::place ${cell}_pmos $pm $xa [expr {$Ypm + $py1}]]
    set ncp [route::place ${cell}_cascode $nc [expr {$Xnc + $cx1}] [expr {$Ync + $cy1}]]
    set nmp [route::place ${cell}_nmos $nm $xa [expr {$Ynm + $my1}]]
    route::place ${cell}_pcascode [list {0 0 0 0} {}] $xpm $Ypm
    set ring [list [expr {$xpm + $kx1 - $inverter::margin}] [expr {$Ypm + $ky1 - $inverter::margin}] \
        [expr {$xpm + $kx2 + $inverter::margin}] [expr {$Ypm + $ky2 + $inverter::margin}]]
    ring [dict create name ring kind well width $inverter::ring enclose $ring pins {sub vdd}]
    # the checker reads this file with its generators stubbed: nothing to wire
    if {$stubbed} return

    # run the PMOS pair's buses onto the cascodes' buses
    set xv [expr {$xpm + [dict get $ybus left] + $hv}]
    foreach net {dp1 dp2 in} {
        lassign [inverter::pin $pmp $net m3] x1 y1 x2 y2
        tiles::rect m3 $x2 $y1 [expr {$xv + $hv}] $y2
        tiles::via via2 $xv [expr {($y1 + $y2) / 2.0}]
    }

    # join d3: the NMOS pair's gate bus, XNC's drain bus, the cascodes' bus above
    lassign [inverter::pin $nmp d3 m3] x1 y1 x2 y2
    lassign [inverter::pin $ncp d3 m3] x3 y3 x4 y4
    tiles::rect m3 $x2 $y1 $x3 $y2
    set xd [expr {$xpm + $xdrop}]
    set yd [expr {($y3 + $y4) / 2.0}]
    tiles::rect m2 [expr {$xd - $hv}] [expr {$yd - $hv}] [expr {$xd + $hv}] [expr {$Ypm + [dict get $ybus d3]}]
    tiles::via via2 $xd $yd

    # join dn: XNC's source bus up to Metal3, a jog inside its ring, the NMOS pair's bus
    lassign [inverter::pin $ncp dn m1] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]; set yc [expr {($y1 + $y2) / 2.0}]
    tiles::via via1 $xc $yc
    tiles::rect m2 $x1 $y1 $x2 $y2
    tiles::via via2 $xc $yc
    lassign [inverter::pin $nmp dn m3] x3 y3 x4 y4
    set xj [expr {$x1 - $inverter::bus - $hv}]
    tiles::rect m3 $xj $y1 $x2 $y2
    tiles::rect m3 $xj $y1 [expr {$xj + $inverter::bus}] $y4
    tiles::rect m3 $x4 $y3 [expr {$xj + $inverter::bus}] $y4

    # join each row's two rings on Metal1
    set a [inverter::pin $nmp vss m1]; set b [inverter::pin $ncp vss m1]
    set ya [expr {max([lindex $a 1], [lindex $b 1]) + 0.5}]
    tiles::rect m1 [expr {$xa + $mx2 - $mx1 - $inverter::ring}] $ya [expr {$Xnc + $cx1 + $inverter::ring}] [expr {$ya + 1.0}]
    set a [inverter::pin $pmp vdd m1]
    set yb [expr {max([lindex $a 1], [lindex $ring 1]) + 0.5}]
    tiles::rect m1 [expr {$xa + $px2 - $px1 - $rules::NW_e - $inverter::ring}] $yb [lindex $ring 0] [expr {$yb + 1.0}]

    # bring the supplies to the outer strips on Metal2 bars
    set xb1 [expr {$inverter::supply + $s}]; set xb2 [expr {$xb1 + $inverter::port + $s}]
    set ytop [expr {max($Ypm + $py2, [lindex $ring 3] + $inverter::ring + $rules::NW_e)}]
    set ylow [expr {$Ypm + min($py1, $ky1 - $m)}]
    set strips [dict create vss [list 0 0 $inverter::supply $ybottom] vdd [list 0 $ylow $inverter::supply $ytop]]
    foreach {net pins} [list vss $nmp vdd $pmp] {
        lassign [inverter::pin $pins $net m1] x1 y1 x2 y2
        lassign [dict get $strips $net] - s1 - s2
        set yr [expr {(max($y1, $s1) + min($y2, $s2)) / 2.0}]
        set bar [list 0 [expr {$yr - 0.5}] $x2 [expr {$yr + 0.5}]]
        tiles::rect m2 {*}$bar
        route::vias via1 $bar [list $x1 $y1 $x2 $y2]
        route::vias via2 $bar [dict get $strips $net]
    }
    # run each signal straight to its strip; vcn and vcp pass the inner column
    lassign [inverter::pin $pmp in m3] ix1 iy1 - iy2
    lassign [inverter::pin $nmp out m3] ox1 oy1 - oy2
    lassign [inverter::pin $ncp vcn m3] nx1 ny1 - ny2
    lassign [dict get $casc vcp] vx vy
    set vy1 [expr {$Ypm + $vy - $h}]; set vy2 [expr {$Ypm + $vy + $h}]
    tiles::rect m3 $xb2 $iy1 $ix1 $iy2
    tiles::rect m3 $xb2 $oy1 $ox1 $oy2
    tiles::rect m3 $xb1 $ny1 $nx1 $ny2
    tiles::rect m3 $xb1 $vy1 [expr {$xpm + $vx + $hv}] $vy2
    set mid [expr {($ny1 + $vy2 - $s) / 2.0}]
    dict set strips out [list $xb2 0 [expr {$xb2 + $inverter::port}] $oy2]
    dict set strips in [list $xb2 [expr {$ny2 + $s}] [expr {$xb2 + $inverter::port}] $iy2]
    dict set strips vcn [list $xb1 $ny1 [expr {$xb1 + $inverter::port}] $mid]
    dict set strips vcp [list $xb1 [expr {$mid + $s}] [expr {$xb1 + $inverter::port}] $vy2]
    if {$oy2 + $s > $ny1 || $iy2 + $s > $vy1} {error "$cell: a port line crosses a strip of the inner column"}
    set tiles::log {}
    dict for {net r} $strips {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 < $inverter::tall} {error "$cell: port $net is [expr {$y2 - $y1}] um tall"}
        tiles::pin $net m3 {*}$r
    }
    route::info
}
