# npn13G2 unit and arrays of it.
#
# The layout rules do not disclose the bipolar device's own rules: npn13G2 must be the kit's
# predefined layout, unmodified, with nothing but connecting metal in its TRANS region and an
# NPN substrate tie (Activ AND pSD) enclosing TRANS (SG13G2 Layout Rules §6.1, npnG2.a,
# npnG2.b). The library therefore holds its own description of that layout below, one cell
# per emitter count Nx, and tiles/xor proves it equal to the kit's SG13_dev PCell.
#
# Unit frame: emitter 0 centred at (0, 0); emitters step 1.85 um in x. Collector on the Metal1
# strip above the emitters, base on the Metal1 strip below, emitter on Metal2 over them.

# Description of the device (um), not a layout rule: values of the kit's predefined npn13G2.
namespace eval hbt {
    variable step 1.85        ;# emitter pitch
    # per emitter, at x offset x0: {layer datatype shape}
    variable per_emitter {
        {1 0 rect {-0.925 0.98 0.925 1.28}}
        {1 20 poly {-0.235 -0.83 -0.445 -0.62 -0.925 -0.62 -0.925 0.98 0.925 0.98 0.925 -0.62 0.445 -0.62 0.235 -0.83}}
        {6 0 rect {-0.825 1.05 0.825 1.21}}
        {6 0 rect {-0.76 -1.22 0.76 -1.06}}
        {7 21 poly {-0.975 -2.43 -0.975 -0.9 -0.555 -0.48 -0.555 0.69 -0.305 0.94 0.305 0.94 0.555 0.69 0.555 -0.48 0.975 -0.9 0.975 -2.43}}
        {8 0 rect {-0.35 -0.785 0.35 0.77}}
        {33 0 rect {-0.035 -0.45 0.035 0.45}}
        {51 0 rect {-0.085 -0.5 0.085 0.5}}
    }
    # Via1 of each emitter: two columns, four rows
    variable via_x {{-0.3 -0.11} {0.11 0.3}}
    variable via_y {{0.51 0.70} {0.10 0.29} {-0.31 -0.12} {-0.72 -0.53}}
}

# Outline of the NPN substrate tie (Activ ring) of an Nx unit: {xo1 yo1 xo2 yo2 xi1 yi1 xi2 yi2}
proc hbt::tie_box {nx} {
    set s [expr {$hbt::step * ($nx - 1)}]
    return [list -3.15 -3.13 [expr {$s + 3.15}] 3.58 -2.65 -2.63 [expr {$s + 2.65}] 3.08]
}

# Terminal shapes of an Nx unit, in its own frame: dict c/b/e -> {layer x1 y1 x2 y2}
proc hbt::terminals {nx} {
    set s [expr {$hbt::step * ($nx - 1)}]
    if {$nx > 1} {set c [list m1 -0.925 1.02 [expr {$s + 0.925}] 1.46]} \
    else         {set c [list m1 -0.925 1.01 0.925 1.25]}
    return [dict create c $c \
        b [list m1 -0.975 -1.26 [expr {$s + 0.975}] -1.02] \
        e [list m2 -0.925 -0.785 [expr {$s + 0.925}] 0.77]]
}

# Every shape of the unit, as gds::write takes them.
proc hbt::unit_shapes {nx} {
    if {![string is integer -strict $nx] || $nx < 1 || $nx > 10} {
        error "hbt_unit: key nx must be an integer from 1 to 10, got '$nx'"
    }
    set out {}
    for {set i 0} {$i < $nx} {incr i} {
        set x0 [expr {$hbt::step * $i}]
        foreach item $hbt::per_emitter {
            lassign $item layer dt kind coords
            set moved {}
            foreach {x y} $coords {lappend moved [expr {$x + $x0}] $y}
            if {$kind eq "rect"} {lappend out [concat $layer $dt $moved]} \
            else {lappend out [list $layer $dt poly $moved]}
        }
        foreach vx $hbt::via_x {
            foreach vy $hbt::via_y {
                lappend out [list 19 0 [expr {[lindex $vx 0] + $x0}] [lindex $vy 0] \
                                       [expr {[lindex $vx 1] + $x0}] [lindex $vy 1]]
            }
        }
    }
    set s [expr {$hbt::step * ($nx - 1)}]
    # terminals, each also on its pin purpose
    dict for {t r} [hbt::terminals $nx] {
        lassign $r layer x1 y1 x2 y2
        set l [expr {$layer eq "m1" ? 8 : 10}]
        lappend out [list $l 0 $x1 $y1 $x2 $y2]
        if {$t ne "e"} {lappend out [list $l 2 $x1 $y1 $x2 $y2]}
    }
    lappend out [list 10 2 -0.745 -0.785 [expr {$s + 0.745}] 0.77]
    # TRANS, the substrate tie (Activ ring) and its pSD ring (npnG2.a to npnG2.c)
    lassign [hbt::tie_box $nx] xo1 yo1 xo2 yo2 xi1 yi1 xi2 yi2
    lappend out [list 26 0 -2.45 -2.43 [expr {$s + 2.45}] 2.88]
    foreach {l d g} {1 0 0 14 0 0.2} {
        lassign [list [expr {$xo1 - $g}] [expr {$yo1 - $g}] [expr {$xo2 + $g}] [expr {$yo2 + $g}]] a b c d2
        if {$l == 14} {
            lassign {-2.45 -2.43} ia ib
            set ic [expr {$s + 2.45}]; set id 2.88
        } else {
            lassign [list $xi1 $yi1 $xi2 $yi2] ia ib ic id
        }
        lappend out [list $l $d $a $b $c $ib] [list $l $d $a $id $c $d2] \
                    [list $l $d $a $b $ia $d2] [list $l $d $ic $b $c $d2]
    }
    # The kit's rule decks recognise the device by these texts on TEXT (63/0): the model
    # name over TRANS and the terminal names on their strips (E on the Metal2 pin).
    set cy [expr {$nx > 1 ? 1.24 : 1.13}]
    set xm [expr {$s / 2.0}]
    lappend out [list 63 0 text npn13G2 0.015 2.31] [list 63 0 text C $xm $cy] \
                [list 63 0 text B $xm -1.14] [list 63 0 text E $xm -0.007]
    for {set i 0} {$i < $nx} {incr i} {
        lappend out [list 51 0 text npn13G2 [expr {$hbt::step * $i}] 0]
    }
    return $out
}

proc hbt::unit_name {nx} { return "npn13G2_nx$nx" }

# Read the unit's GDS (written by tiles/units.tcl) into Magic read-only, which keeps its
# layers exactly as written, once per session.
proc hbt::load_unit {nx gdsdir} {
    set name [hbt::unit_name $nx]
    if {$name in [cellname list allcells]} {return $name}
    set path [file join $gdsdir $name.gds]
    if {![file exists $path]} {error "hbt: $path is missing (tclsh tiles/units.tcl builds it)"}
    gds readonly true
    gds rescale false
    gds read $path
    if {$name ni [cellname list allcells]} {error "hbt: $path holds no cell $name"}
    return $name
}

proc hbt::place {cell x y} {
    box [tiles::snap $x]um [tiles::snap $y]um [tiles::snap $x]um [tiles::snap $y]um
    getcell $cell child 0 0
}

# Contacts and Metal1 on a unit's own substrate tie, as one closed ring (npnG2.b).
proc hbt::tie_ring {nx ox oy port} {
    lassign [hbt::tie_box $nx] xo1 yo1 xo2 yo2 xi1 yi1 xi2 yi2
    set w [expr {$xi1 - $xo1}]
    return [ring [dict create name tie kind sub width $w pins [dict create sub $port] \
        enclose [list [expr {$ox + $xi1}] [expr {$oy + $yi1}] [expr {$ox + $xi2}] [expr {$oy + $yi2}]]]]
}

# One npn13G2 with its substrate tie contacted and its terminals labelled.
#   hbt_unit {name Q nx 1 ring sub dummies 0 pins {c C b B e E sub SUB}}
proc hbt_unit {d} {
    tiles::need $d hbt_unit {name nx ring pins}
    tiles::only $d hbt_unit {name nx ring dummies pins}
    set nx [tiles::count $d hbt_unit nx 1 10]
    if {[dict get $d ring] ne "sub"} {
        error "hbt_unit: key 'ring' must be sub: npn13G2 needs its substrate tie contacted (npnG2.b)"
    }
    set pins [dict get $d pins]
    foreach t {c b e sub} {
        if {![dict exists $pins $t]} {error "hbt_unit: key 'pins' has no terminal '$t'"}
    }
    set unit [hbt::load_unit $nx $tiles::gdsdir]
    load [dict get $d name] -silent
    hbt::place $unit 0 0
    hbt::tie_ring $nx 0 0 [dict get $pins sub]
    dict for {t r} [hbt::terminals $nx] {
        lassign $r layer x1 y1 x2 y2
        tiles::pin [dict get $pins $t] $layer $x1 $y1 $x2 $y2
    }
}

# Units placed from a pattern of group letters, end dummies with every terminal on the
# substrate, the units' substrate ties overlapping into one contacted mesh whose outer loop is
# the array's ring (npnG2.f), and each group terminal routed alike: a via stack from the
# unit's terminal to a Metal3 line of that net in its column, and Metal4 buses above the ring.
#   hbt_array {name P nx 1 ring sub dummies 1 pattern {ABBA}
#              pins {A {c cA b bA e eA} B {c cB b bB e eB} sub sub}}
# Dummies: `dummies` units at both ends of every row and, where the pattern has more than one
# row, of every column too.
proc hbt_array {d} {
    tiles::need $d hbt_array {name nx ring dummies pattern pins}
    tiles::only $d hbt_array {name nx ring dummies pattern pins}
    set nx [tiles::count $d hbt_array nx 1 10]
    set nd [tiles::count $d hbt_array dummies 1 4]
    if {[dict get $d ring] ne "sub"} {
        error "hbt_array: key 'ring' must be sub: npn13G2 needs its substrate tie contacted (npnG2.b)"
    }
    set pins [dict get $d pins]
    if {![dict exists $pins sub]} {error "hbt_array: key 'pins' has no 'sub'"}
    set subport [dict get $pins sub]
    set groups [dict remove $pins sub]
    dict for {g p} $groups {
        if {![regexp {^[A-Z]$} $g]} {error "hbt_array: key 'pins' has group '$g'; groups are single capitals"}
        foreach t {c b e} {
            if {![dict exists $p $t]} {error "hbt_array: key 'pins' gives group '$g' no terminal '$t'"}
        }
    }
    set pattern [dict get $d pattern]
    lassign [tiles::check_pattern hbt_array $pattern $groups] ncol nrow

    # grid with dummies: '.' marks a dummy
    set dy [expr {$nrow > 1 ? $nd : 0}]
    set grid {}
    set pad [string repeat . $nd]
    set full [string repeat . [expr {$ncol + 2 * $nd}]]
    for {set j 0} {$j < $dy} {incr j} {lappend grid $full}
    foreach row $pattern {lappend grid "$pad$row$pad"}
    for {set j 0} {$j < $dy} {incr j} {lappend grid $full}
    set NC [expr {$ncol + 2 * $nd}]; set NR [llength $grid]

    set s [expr {$hbt::step * ($nx - 1)}]
    lassign [hbt::tie_box $nx] xo1 yo1 xo2 yo2 xi1 yi1 xi2 yi2
    set w [expr {$xi1 - $xo1}]
    set px [expr {($xo2 - $xo1) - $w}]       ;# ties overlap by their width (npnG2.f)
    set py [expr {($yo2 - $yo1) - $w}]

    set unit [hbt::load_unit $nx $tiles::gdsdir]
    load [dict get $d name] -silent
    for {set j 0} {$j < $NR} {incr j} {
        for {set i 0} {$i < $NC} {incr i} {
            hbt::place $unit [expr {$i * $px}] [expr {-$j * $py}]
        }
    }

    # substrate tie mesh: inner strips, then the outer loop as the array's ring
    for {set i 1} {$i < $NC} {incr i} {
        set x [expr {$i * $px + $xo1}]
        ring::strip ptap ptapc $x [expr {-($NR - 1) * $py + $yi1}] [expr {$x + $w}] $yi2
    }
    for {set j 1} {$j < $NR} {incr j} {
        set y [expr {-$j * $py + $yi2}]
        ring::strip ptap ptapc $xi1 $y [expr {($NC - 1) * $px + $xi2}] [expr {$y + $w}]
    }
    set outer [ring [dict create name ring kind sub width $w pins [dict create sub $subport] \
        enclose [list $xi1 [expr {-($NR - 1) * $py + $yi1}] [expr {($NC - 1) * $px + $xi2}] $yi2]]]

    # Lines: every column carries c, b and e of every group on Metal3. The emitter lines,
    # which carry each unit's whole current, run 0.9 um wide over the units' emitter Metal2
    # and land on it through arrays of Via2 (one cut has 9 ohm typical, RVIA2 in the
    # process specification); the collector and base lines, 0.3 um wide at 0.6 um pitch, run
    # beside them, mirrored between the two halves of the groups.
    set gl [dict keys $groups]
    set G [llength $gl]
    set lw 0.3; set lp 0.6; set ew 0.9; set ep 1.2
    set ehalf [expr {($G * $ew + ($G - 1) * ($ep - $ew)) / 2.0}]
    set cb {}
    foreach g $gl {lappend cb [list $g c] [list $g b]}
    set nleft [expr {[llength $cb] / 2}]
    set left [lreverse [lrange $cb 0 [expr {$nleft - 1}]]]
    set right [lrange $cb $nleft end]
    set reach [expr {$ehalf + ($lp - $lw) + max([llength $left], [llength $right]) * $lp}]
    if {$reach > $px / 2.0 - $lw} {
        error "hbt_array: key 'pins' has too many groups for one column ($G)"
    }
    # offsets from the column centre and widths, by {group terminal}
    set k 0
    foreach g $gl {
        dict set off $g e [expr {($k - ($G - 1) / 2.0) * $ep}]
        dict set wid $g e $ew
        incr k
    }
    set k 0
    foreach n $left {
        dict set off {*}$n [expr {-($ehalf + ($lp - $lw) + $lw / 2.0 + $k * $lp)}]
        dict set wid {*}$n $lw
        incr k
    }
    set k 0
    foreach n $right {
        dict set off {*}$n [expr {$ehalf + ($lp - $lw) + $lw / 2.0 + $k * $lp}]
        dict set wid {*}$n $lw
        incr k
    }
    # buses above the ring, on Metal4: collector and base 0.4 um tall, emitter 0.9 um
    set ybot [expr {-($NR - 1) * $py + $yi1}]
    set cursor [expr {[lindex $outer 3] + 0.8}]
    set nets {}
    foreach t {c b e} {foreach g $gl {lappend nets [list $g $t]}}
    foreach n $nets {
        set h [expr {[lindex $n 1] eq "e" ? $ew : 0.4}]
        dict set busy {*}$n [expr {$cursor + $h / 2.0}]
        dict set bush {*}$n $h
        set cursor [expr {$cursor + $h + 0.4}]
    }
    set xb1 [expr {$s / 2.0 - $px / 2.0 + $lw}]
    set xb2 [expr {($NC - 1) * $px + $s / 2.0 + $px / 2.0 - $lw}]
    foreach n $nets {
        set y [dict get $busy {*}$n]; set h [dict get $bush {*}$n]
        tiles::pin [dict get $groups [lindex $n 0] [lindex $n 1]] m4 $xb1 [expr {$y - $h / 2}] $xb2 [expr {$y + $h / 2}]
    }
    for {set i 0} {$i < $NC} {incr i} {
        set xc [expr {$i * $px + $s / 2.0}]
        foreach n $nets {
            set xl [expr {$xc + [dict get $off {*}$n]}]
            set w [dict get $wid {*}$n]
            set y [dict get $busy {*}$n]; set h [dict get $bush {*}$n]
            dict set lx $i {*}$n $xl
            tiles::rect m3 [expr {$xl - $w / 2}] $ybot [expr {$xl + $w / 2}] [expr {$y + $h / 2}]
            if {[lindex $n 1] eq "e"} {
                hbt::via_array via3 [expr {$xl - $w / 2}] [expr {$y - $h / 2}] [expr {$xl + $w / 2}] [expr {$y + $h / 2}]
            } else {
                tiles::via via3 $xl $y
            }
        }
    }

    # units: signal units to their lines, dummies tied to the mesh
    for {set j 0} {$j < $NR} {incr j} {
        for {set i 0} {$i < $NC} {incr i} {
            set g [string index [lindex $grid $j] $i]
            set ox [expr {$i * $px}]; set oy [expr {-$j * $py}]
            if {$g eq "."} {
                hbt::tie_dummy $nx $ox $oy
            } else {
                hbt::connect $nx $ox $oy [dict get $lx $i $g]
            }
        }
    }
}

# A via array over the overlap x1 y1 x2 y2 of two metals: the region is inset by the endcap
# enclosure (Vn.c1) on every side; Magic fills it with cuts at the rules' pitch.
proc hbt::via_array {type x1 y1 x2 y2} {
    set e $rules::V1_c1
    tiles::rect $type [expr {$x1 + $e}] [expr {$y1 + $e}] [expr {$x2 - $e}] [expr {$y2 - $e}]
}

# A dummy: collector, base and emitter under one Metal1 plate joined to the tie strips on
# both sides, so all its terminals sit on the substrate.
proc hbt::tie_dummy {nx ox oy} {
    set t [hbt::terminals $nx]
    lassign [dict get $t b] - bx1 by1 bx2 -
    lassign [dict get $t c] - - - - cy2
    lassign [hbt::tie_box $nx] xo1 - xo2 - xi1 - xi2 -
    tiles::rect m1 [expr {$ox + $xo1}] [expr {$oy + $by1}] [expr {$ox + $xo2}] [expr {$oy + $cy2}]
}

# A signal unit: c and b from their Metal1 strips by one Via1 to a Metal2 stub and one Via2
# onto their lines (they carry the collector current and the base current); e from its
# Metal2 through a Via2 array wherever its line crosses it (x positions in lines: dict
# c/b/e -> x).
proc hbt::connect {nx ox oy lines} {
    set t [hbt::terminals $nx]
    set hv 0.105   ;# half height of a via row: 0.21 fits the 0.24 um terminal strips
    set ends [expr {($rules::V1_a + 2 * $rules::V1_c1) / 2.0}]
    foreach term {c b} {
        lassign [dict get $t $term] - x1 y1 x2 y2
        set yc [expr {$oy + ($y1 + $y2) / 2.0}]
        set xl [dict get $lines $term]
        set xv [expr {min(max($xl, $ox + $x1 + 0.2), $ox + $x2 - 0.2)}]
        tiles::via via1 $xv $yc [expr {2 * $hv}]
        set a [expr {min($xv, $xl) - $ends}]; set b [expr {max($xv, $xl) + $ends}]
        set grow [expr {max(0.0, ($rules::Mn_d / (2 * $hv) - ($b - $a)) / 2.0 + $rules::grid)}]
        tiles::rect m2 [expr {$a - $grow}] [expr {$yc - $hv}] [expr {$b + $grow}] [expr {$yc + $hv}]
        tiles::via via2 $xl $yc [expr {2 * $hv}]
    }
    lassign [dict get $t e] - x1 y1 x2 y2
    set xl [dict get $lines e]
    set ew 0.9
    set a [expr {max($xl - $ew / 2, $ox + $x1)}]; set b [expr {min($xl + $ew / 2, $ox + $x2)}]
    if {$b - $a < $rules::V1_a + 2 * $rules::V1_c1} {
        error "hbt: the emitter line at $xl misses the emitter Metal2 of the unit at $ox"
    }
    hbt::via_array via2 $a [expr {$oy + $y1}] $b [expr {$oy + $y2}]
}
