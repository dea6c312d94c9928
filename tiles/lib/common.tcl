# Shared by every generator: rule values (named once, by their rule in the SG13G2 Layout
# Rules), painting helpers and dict checks. Coordinates are um; Magic runs with
# `units microns` (the kit's magicrc).

namespace eval rules {
    variable grid   0.005 ;# manufacturing grid
    variable Cnt_a  0.16  ;# Cnt.a   Cont width
    variable Cnt_b  0.18  ;# Cnt.b   Cont space
    variable Cnt_c  0.07  ;# Cnt.c   Activ enclosure of Cont
    variable Act_a  0.15  ;# Act.a   Activ width
    variable Act_b  0.21  ;# Act.b   Activ space
    variable Gat_a  0.13  ;# Gat.a   GatPoly width
    variable Gat_c  0.18  ;# Gat.c   GatPoly extension over Activ (endcap)
    variable Gat_b  0.18  ;# Gat.b   GatPoly space
    variable Gat_a4 0.40  ;# Gat.a4  GatPoly width for channel length of 3.3 V PFET
    variable Cnt_d  0.07  ;# Cnt.d   GatPoly enclosure of Cont
    variable Cnt_e  0.14  ;# Cnt.e   Cont on GatPoly space to Activ
    variable Cnt_f  0.11  ;# Cnt.f   Cont on Activ space to GatPoly
    variable M1_a   0.16  ;# M1.a    Metal1 width
    variable M1_d   0.09  ;# M1.d    Metal1 area (um2)
    variable M1_b   0.18  ;# M1.b    Metal1 space
    variable M1_e   0.22  ;# M1.e    Metal1 space beside a line wider than 0.3 um
    variable V1_a   0.19  ;# V1.a    Via1 width (Vn.a for Via2 to Via4)
    variable V1_c1  0.05  ;# V1.c1   Metal1 endcap enclosure of Via1 (Mn.c1, Vn.c1 likewise)
    variable V1_c   0.01  ;# V1.c    Metal1 enclosure of Via1
    variable Mn_a   0.20  ;# Mn.a    Metal2 to Metal5 width
    variable Mn_b   0.21  ;# Mn.b    Metal2 to Metal5 space
    variable Mn_d   0.144 ;# Mn.d    Metal2 to Metal5 area (um2)
    variable Mn_e   0.24  ;# Mn.e    space beside a line wider than 0.39 um
    variable npnG2_c 0.20 ;# npnG2.c pSD enclosure of Activ in the NPN substrate tie
    variable npnG2_e 0.27 ;# npnG2.e unrelated Cont space to TRANS
    variable pSD_c1 0.03  ;# pSD.c1  pSD enclosure of P+Activ in PWell
    variable NW_e   0.24  ;# NW.e    NWell enclosure of an NWell tie (thin oxide)
    variable NW_e1  0.62  ;# NW.e1   NWell enclosure of an NWell tie inside ThickGateOx
    variable MIM_a  1.14  ;# MIM.a   MIM width
    variable MIM_c  0.60  ;# MIM.c   Metal5 enclosure of MIM
    variable MIM_f  1.30  ;# MIM.f   MIM area per device, least (um2)
    variable MIM_g  5625  ;# MIM.g   MIM area per device, greatest (um2)
    variable TM1_b  1.64  ;# TM1.b   TopMetal1 space
    variable Rppd_a 0.50  ;# Rppd.a  rppd GatPoly width
    variable Rppd_c 0.20  ;# Rppd.c  SalBlock space to Cont (least and greatest)
    variable Rppd_d 0.18  ;# Rppd.d  EXTBlock enclosure of GatPoly
    variable Rppd_e 0.50  ;# Rppd.e  SalBlock length
}

namespace eval tiles {
    variable gdsdir build/gds   ;# where unit cells are written; set by tiles/build.tcl
    variable log {}             ;# every pin drawn: {name type x1 y1 x2 y2}, for a parent's wiring
}

# Snap a coordinate to the manufacturing grid.
proc tiles::snap {v} {
    return [expr {round($v / $rules::grid) * $rules::grid}]
}

# Paint a Magic type over a rectangle given in um.
proc tiles::rect {type x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} {set $v [tiles::snap [set $v]]}
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

# A via region centred on (x, y): Magic places one centred cut in it. The region is the cut
# plus the endcap enclosure on each side in x (V1.c1 / Vn.c1) and w tall.
proc tiles::via {type x y {w 0.29}} {
    set hx [expr {($rules::V1_a + 2 * $rules::V1_c1) / 2.0}]
    set hy [expr {$w / 2.0}]
    tiles::rect $type [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# A label that is also a port, on a metal type, over a rectangle.
proc tiles::pin {name type x1 y1 x2 y2} {
    tiles::rect $type $x1 $y1 $x2 $y2
    box [tiles::snap $x1]um [tiles::snap $y1]um [tiles::snap $x2]um [tiles::snap $y2]um
    label $name c $type
    port make
    lappend tiles::log [list $name $type [tiles::snap [expr {min($x1, $x2)}]] [tiles::snap [expr {min($y1, $y2)}]] \
        [tiles::snap [expr {max($x1, $x2)}]] [tiles::snap [expr {max($y1, $y2)}]]]
}

# Whether every item of a list is a number.
proc tiles::numbers {l} {
    foreach v $l {if {![string is double -strict $v]} {return 0}}
    return 1
}

# Dict checks: stop with a message that names the key.
proc tiles::need {d proc keys} {
    foreach k $keys {
        if {![dict exists $d $k]} {error "$proc: dict has no key '$k'"}
    }
}

proc tiles::only {d proc keys} {
    foreach k [dict keys $d] {
        if {$k ni $keys} {error "$proc: unknown key '$k' (keys: $keys)"}
    }
}

# A dict that holds exactly these keys.
proc tiles::keys {d proc keys} {
    tiles::need $d $proc $keys
    tiles::only $d $proc $keys
}

# A key that holds two numbers, {w l} in um; returns them.
proc tiles::dims {d proc key} {
    set v [dict get $d $key]
    if {[llength $v] != 2 || ![tiles::numbers $v]} {error "$proc: key '$key' must be {w l} in um, got '$v'"}
    return $v
}

# The groups of a dict, {name count}: names single capitals, counts integers from 1 to max
# (noun: what is counted). Returns the groups.
proc tiles::groups {d proc max noun} {
    set groups [dict get $d groups]
    if {[catch {dict size $groups}]} {error "$proc: key 'groups' must be {name count ...}, got '$groups'"}
    dict for {g n} $groups {
        if {![regexp {^[A-Z]$} $g]} {error "$proc: key 'groups' has group '$g'; groups are single capitals"}
        if {![string is integer -strict $n] || $n < 1 || $n > $max} {
            error "$proc: key 'groups' gives group '$g' $n $noun; it must be an integer from 1 to $max"
        }
    }
    return $groups
}

proc tiles::count {d proc key min max} {
    set v [dict get $d $key]
    if {![string is integer -strict $v] || $v < $min || $v > $max} {
        error "$proc: key '$key' must be an integer from $min to $max, got '$v'"
    }
    return $v
}

# Check an array pattern: rows of group letters, equal length, every letter a group of pins,
# and every group's centroid on the array's centre (to the grid).
proc tiles::check_pattern {proc pattern pins} {
    if {[llength $pattern] < 1} {error "$proc: key 'pattern' is empty"}
    set ncol [string length [lindex $pattern 0]]
    if {$ncol < 1} {error "$proc: key 'pattern' has an empty row"}
    foreach row $pattern {
        if {[string length $row] != $ncol} {
            error "$proc: key 'pattern' has rows of unequal length: '$pattern'"
        }
        foreach g [split $row ""] {
            if {![dict exists $pins $g]} {
                error "$proc: key 'pattern' holds letter '$g', which key 'pins' does not name"
            }
        }
    }
    set nrow [llength $pattern]
    set cx [expr {($ncol - 1) / 2.0}]; set cy [expr {($nrow - 1) / 2.0}]
    dict for {g p} $pins {
        set n 0; set sx 0.0; set sy 0.0
        for {set j 0} {$j < $nrow} {incr j} {
            for {set i 0} {$i < $ncol} {incr i} {
                if {[string index [lindex $pattern $j] $i] eq $g} {
                    incr n; set sx [expr {$sx + $i}]; set sy [expr {$sy + $j}]
                }
            }
        }
        if {$n == 0} {error "$proc: key 'pins' names group '$g', which key 'pattern' does not hold"}
        if {abs($sx / $n - $cx) > 1e-9 || abs($sy / $n - $cy) > 1e-9} {
            error "$proc: key 'pattern' gives group '$g' a centroid off the array's centre: '$pattern'"
        }
    }
    return [list $ncol $nrow]
}

# Half of a common-centroid arrangement: each group's units (half its count) ordered by
# (i + 0.5) / half, ties in the dict's order, so every group spreads evenly over the half.
proc tiles::spread {groups} {
    set keys {}; set k 0
    dict for {g n} $groups {
        set h [expr {$n / 2}]
        for {set i 0} {$i < $h} {incr i} {lappend keys [list [expr {($i + 0.5) / $h}] $k $g]}
        incr k
    }
    return [lmap e [lsort -real -index 0 [lsort -integer -index 1 $keys]] {lindex $e 2}]
}
