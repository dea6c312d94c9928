# cap_cmim unit arrays: one, two or three groups of equal units in common centroid on one
# shared bottom plate, rings of dummy units all round, each group's top plates routed alike.
#   mim_array {name C unit {10 10} groups {A 4 B 4} dummies 1 ring sub
#              pins {A topA B topB bot bot sub vss}}
# unit: {w l} of one MIM (um). groups: {name units}, names single capitals. The core grid is
# the most nearly square one whose cell count has the parity of the unit count with at most
# as many spare cells as one row; spare cells are dummies at the start of the bottom core row
# and the end of the top one, point-symmetric. The cells are filled point-symmetrically (a
# cell and its mirror through the centre hold the same group), so every group's centroid is
# the array's centre; a group of odd count takes the centre cell (at most one such group).
# dummies: rings of dummy units around the core; a dummy's top plate is tied to the bottom
# plate. pins: each group's top plate, bot (the shared Metal5 bottom plate), sub (the ring).
#
# A unit: MIM (w x l), its Vmim contacts (mimcc) inset by 0.2 um, its TopMetal1 plate inset
# by 0.14 um (TV1.d beyond the cuts, which sit MIM.d in from the MIM). Units stand 1.6 um
# apart, so the plates of neighbours keep TM1.b. In each core row every group has a TopMetal2
# line (TM2.a wide, TM2.b apart) over the units; each unit lands on its own group's line
# through one TopVia2 at its centre. The lines run the array's full width to TopMetal1 buses,
# one per group, on both sides, in reverse order on the right; each line lands on its group's
# bus on both sides, and every line is equally long.

namespace eval mim {
    variable gap 1.6        ;# unit spacing: > MIM.b; plates 1.88 um apart (TM1.b)
    variable cc 0.2         ;# mimcc inset in the MIM (cuts MIM.d further in)
    variable plate 0.14     ;# TopMetal1 plate inset in the MIM (TV1.d beyond the cuts)
    variable line 2.0       ;# TopMetal2 line width (TM2.a), and TopMetal1 bus width
    variable pitch 4.0      ;# TopMetal2 line pitch (TM2.a + TM2.b)
    variable tab 2.2        ;# the dummies' ties reach this far beyond the array
}

# Core grid and fill: returns the rows (bottom to top) of group letters and '.' for a spare
# cell.
proc mim::pattern {proc groups} {
    set T 0; set odd {}
    dict for {g n} $groups {incr T $n; if {$n % 2} {lappend odd $g}}
    if {[llength $odd] > 1} {
        error "$proc: key 'groups' has more than one odd count ([join $odd {, }]), which the centre cannot hold"
    }
    # the most nearly square grid: nc * nr of T's parity, spare cells at most one row
    set best ""
    for {set nr 1} {$nr <= $T} {incr nr} {
        set nc [expr {($T + $nr - 1) / $nr}]
        if {($nc * $nr - $T) % 2} {incr nc}
        if {$nc < $nr} break
        set e [expr {$nc * $nr - $T}]
        if {$e / 2 > $nc} continue
        set score [expr {double($nc) / $nr + 2.0 * $e / $nc}]
        if {$best eq "" || $score < [lindex $best 0]} {set best [list $score $nc $nr $e]}
    }
    lassign $best - nc nr e
    set N [expr {$nc * $nr}]
    set H [expr {$N / 2}]
    # the first half in raster order: spare cells first, then the groups spread evenly
    set half [concat [lrepeat [expr {$e / 2}] .] [tiles::spread $groups]]
    set cells [concat $half [expr {$N % 2 ? $odd : ""}] [lreverse $half]]
    set rows {}
    for {set j 0} {$j < $nr} {incr j} {
        lappend rows [join [lrange $cells [expr {$j * $nc}] [expr {($j + 1) * $nc - 1}]] ""]
    }
    return $rows
}

proc mim_array {d} {
    tiles::keys $d mim_array {name unit groups dummies ring pins}
    lassign [set u [tiles::dims $d mim_array unit]] w l
    if {$w < $rules::MIM_a || $l < $rules::MIM_a || $w * $l < $rules::MIM_f} {
        error "mim_array: key 'unit' must be at least $rules::MIM_a um a side and $rules::MIM_f um2 (MIM.a, MIM.f), got '$u'"
    }
    if {$w * $l > $rules::MIM_g} {error "mim_array: key 'unit' is over $rules::MIM_g um2 (MIM.g), got '$u'"}
    set groups [tiles::groups $d mim_array 400 units]
    set G [dict size $groups]
    if {$G < 1 || $G > 3} {
        error "mim_array: key 'groups' must name one to three groups, got '$groups'"
    }
    set nd [tiles::count $d mim_array dummies 1 3]
    if {[dict get $d ring] ni {sub none}} {error "mim_array: key 'ring' must be sub or none, got '[dict get $d ring]'"}
    set pins [dict get $d pins]
    foreach p [concat [dict keys $groups] bot] {
        if {![dict exists $pins $p]} {error "mim_array: key 'pins' has no '$p'"}
    }
    if {[dict get $d ring] eq "sub" && ![dict exists $pins sub]} {error "mim_array: key 'pins' has no 'sub'"}
    set need [expr {$G * $mim::pitch - ($mim::pitch - $mim::line) + 2 * $mim::plate}]
    if {$l < $need} {
        error "mim_array: key 'unit' is too short for $G TopMetal2 lines over a unit: l must be at least $need um"
    }
    set core [mim::pattern mim_array $groups]
    set cg $groups
    if {[string first . [join $core ""]] >= 0} {dict set cg . spare}
    tiles::check_pattern mim_array $core $cg
    set nc [string length [lindex $core 0]]; set nr [llength $core]
    # the full grid, bottom row first: '.' spare, '*' ring dummy
    set NC [expr {$nc + 2 * $nd}]; set NR [expr {$nr + 2 * $nd}]
    set grid {}
    set full [string repeat * $NC]; set pad [string repeat * $nd]
    for {set j 0} {$j < $nd} {incr j} {lappend grid $full}
    foreach row $core {lappend grid "$pad$row$pad"}
    for {set j 0} {$j < $nd} {incr j} {lappend grid $full}

    load [dict get $d name] -silent
    set px [expr {$w + $mim::gap}]; set py [expr {$l + $mim::gap}]
    set X2 [expr {$NC * $px - $mim::gap}]; set Y2 [expr {$NR * $py - $mim::gap}]
    set c $mim::cc; set t $mim::plate
    # the shared bottom plate: MIM.c round the MIMs, and under the dummies' ties
    set e $rules::MIM_c; set tb [expr {$mim::tab + 0.2}]
    tiles::rect m5 [expr {-$e}] [expr {-$tb}] [expr {$X2 + $e}] [expr {$Y2 + $tb}]
    for {set j 0} {$j < $NR} {incr j} {
        for {set i 0} {$i < $NC} {incr i} {
            set x [expr {$i * $px}]; set y [expr {$j * $py}]
            tiles::rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
            tiles::rect mimcc [expr {$x + $c}] [expr {$y + $c}] [expr {$x + $w - $c}] [expr {$y + $l - $c}]
            tiles::rect m6 [expr {$x + $t}] [expr {$y + $t}] [expr {$x + $w - $t}] [expr {$y + $l - $t}]
            set g [string index [lindex $grid $j] $i]
            if {$g ni {* .}} continue
            # a dummy: plate joined to every dummy neighbour above and to the right
            if {$i + 1 < $NC && [string index [lindex $grid $j] [expr {$i + 1}]] in {* .}} {
                tiles::rect m6 [expr {$x + $w - $t}] [expr {$y + $t}] [expr {$x + $px + $t}] [expr {$y + $l - $t}]
            }
            if {$j + 1 < $NR && [string index [lindex $grid [expr {$j + 1}]] $i] in {* .}} {
                tiles::rect m6 [expr {$x + $t}] [expr {$y + $l - $t}] [expr {$x + $w - $t}] [expr {$y + $py + $t}]
            }
            # the bottom and top rows of dummies tie their plates to the bottom plate
            foreach {jj y1 y2} [list 0 [expr {-$mim::tab}] [expr {$y + $t}] [expr {$NR - 1}] [expr {$y + $l - $t}] [expr {$Y2 + $mim::tab}]] {
                if {$j != $jj} continue
                set xc [expr {$x + $w / 2.0}]
                tiles::rect m6 [expr {$xc - $mim::line / 2}] $y1 [expr {$xc + $mim::line / 2}] $y2
                set yv [expr {$jj == 0 ? $y1 + 0.7 : $y2 - 0.7}]   ;# TV1.d to the tab's end
                tiles::rect via5 [expr {$xc - 0.31}] [expr {$yv - 0.31}] [expr {$xc + 0.31}] [expr {$yv + 0.31}]
            }
        }
    }
    # TopMetal1 buses, one per group on each side, and the TopMetal2 lines of each core row
    set gl [dict keys $groups]
    set bw $mim::line; set bs $rules::TM1_b
    # (the right side in the reverse order, so that every group has one inner and one outer bus)
    set k 0
    foreach g $gl {
        dict set xl $g [expr {-1.6 - $bw / 2 - $k * ($bw + $bs)}]
        dict set xr $g [expr {$X2 + 1.6 + $bw / 2 + ($G - 1 - $k) * ($bw + $bs)}]
        incr k
    }
    set xa [expr {[dict get $xl [lindex $gl end]] - $bw / 2}]
    set xb [expr {[dict get $xr [lindex $gl 0]] + $bw / 2}]
    set ylo ""; set yhi ""
    for {set j $nd} {$j < $nd + $nr} {incr j} {
        set k 0
        foreach g $gl {
            set y [expr {$j * $py + $l / 2.0 + ($k - ($G - 1) / 2.0) * $mim::pitch}]
            tiles::rect m7 $xa [expr {$y - $bw / 2}] $xb [expr {$y + $bw / 2}]
            foreach x [list [dict get $xl $g] [dict get $xr $g]] {
                tiles::rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
            }
            dict lappend lines $g $y
            if {$ylo eq "" || $y < $ylo} {set ylo $y}
            if {$yhi eq "" || $y > $yhi} {set yhi $y}
            incr k
        }
        for {set i $nd} {$i < $nd + $nc} {incr i} {
            set g [string index [lindex $grid $j] $i]
            if {$g eq "."} continue
            set y [lindex [dict get $lines $g] end]
            set x [expr {$i * $px + $w / 2.0}]
            tiles::rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        }
    }
    set by1 [expr {$ylo - $bw / 2}]; set by2 [expr {$yhi + $bw / 2}]
    foreach g $gl {
        foreach x [list [dict get $xl $g] [dict get $xr $g]] {
            tiles::rect m6 [expr {$x - $bw / 2}] $by1 [expr {$x + $bw / 2}] $by2
        }
        set x [dict get $xl $g]
        tiles::pin [dict get $pins $g] m6 [expr {$x - $bw / 2}] $by1 [expr {$x + $bw / 2}] $by2
    }
    tiles::pin [dict get $pins bot] m5 [expr {-$e}] [expr {-$tb}] [expr {$X2 + $e}] [expr {-$tb + 0.6}]
    if {[dict get $d ring] eq "sub"} {
        set m 1.0
        ring [dict create name ring kind sub width 0.5 pins [dict create sub [dict get $pins sub]] \
            enclose [list [expr {$xa - $m}] [expr {-$tb - $m}] [expr {$xb + $m}] [expr {$Y2 + $tb + $m}]]]
    }
}
