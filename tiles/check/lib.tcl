# The layout checker's rules, in plain Tcl (tclsh runs its tests; check.tcl runs it in Magic).
# It reads what Magic read back from the built GDS: the rectangles of the flattened cell
# (.mag), the top cell's labels, and the devices of Magic's extraction (.ext). It never reads
# the generators' numbers. Every rule returns a list of failures {invariant message x y}.

namespace eval lc {
    variable half_grid 0.0025   ;# centroids agree to the 0.005 um grid: off by half a step fails
    variable row_tol 0.01       ;# devices within 0.01 um in y share a row (x: a column)
    # tap diffusion (contacts included) and tap contacts of each ring kind: sub (p+ taps in
    # the substrate) and well (n+ taps in an n-well), thin and thick oxide
    variable tap_types {
        sub  {ptapdiff ptapdiffcont psubdiff psubdiffcont hvptapdiff hvptapdiffcont hvpsubdiff hvpsubdiffcont}
        well {ntapdiff ntapdiffcont nsubdiff nsubdiffcont hvntapdiff hvntapdiffcont hvnsubdiff hvnsubdiffcont}
    }
    variable tapc_types {
        sub  {ptapdiffcont psubdiffcont hvptapdiffcont hvpsubdiffcont}
        well {ntapdiffcont nsubdiffcont hvntapdiffcont hvnsubdiffcont}
    }
    # metal of a label: the types that carry it
    variable carries {
        metal1 {metal1 via1 ptapdiffcont psubdiffcont ntapdiffcont nsubdiffcont hvptapdiffcont hvntapdiffcont ndiffc pdiffc hvpdiffc hvndiffc pbasec polycont gemitterc}
        metal2 {metal2 via1 via2} metal3 {metal3 via2 via3} metal4 {metal4 via3 via4}
        metal5 {metal5 via4 via5} metal6 {metal6 via5 via6} metal7 {metal7 via6}
    }
    # TRANS (26/0) has no Magic type: the kit's GDS input uses it only to find an npn13G2,
    # whose shapes read back as the types in trans_own. Over TRANS lie only those and the
    # connecting metal (npnG2.b); MIM and the metals above Metal4 keep trans_keepout away, as
    # the kit's own TopMetal fill does (DR-17). Types of trans_far by their layer's name.
    variable trans_keepout 4.9
    variable trans_own {pbase nemitter gemitterc pbasec ndiff ndiffc pwell}
    variable trans_metal {metal1 via1 metal2 via2 metal3 via3 metal4}
    variable trans_far {
        mimcap MIM mimcapcontact Vmim metal5 Metal5 rm5 Metal5 m5fill Metal5 via5 TopVia1
        metal6 TopMetal1 rm6 TopMetal1 m6fill TopMetal1 via6 TopVia2
        metal7 TopMetal2 rm7 TopMetal2 m7fill TopMetal2
    }
    # sections of a .mag file that are no layer
    variable not_layers {checkpaint labels properties end}
    # generators: those that draw a cell of their own (key name), and those that draw into
    # the cell being edited
    variable cell_generators {hbt_unit hbt_array mirror mim_array rppd_string}
    variable generators {hbt_unit hbt_array mirror mim_array rppd_string ring mos_unit}
    # Magic's drawing and query commands that a cell file may call; under the checker they
    # draw nothing (Magic's `array` is left out: it would hide Tcl's)
    variable magic_commands {
        load box getcell paint erase label port select move copy delete flatten property save
        expand unexpand cellname instance units snap grid drc gds cif extract feedback what
        findlabel setlabel getnode identify edit tech writeall view upsidedown sideways
        clockwise rotate orient stretch fill findbox locking crashbackups
    }
    # the library's own helpers (tiles::rect, tiles::pin, rules::), which a cell file may use
    variable common [file normalize [file join [file dirname [info script]] .. lib common.tcl]]
    variable route [file normalize [file join [file dirname [info script]] .. lib route.tcl]]
}

# A .mag file: {scale U rects {type {{x1 y1 x2 y2} ...}} labels {{text type x1 y1 x2 y2} ...}
# uses {{cell id {x1 y1 x2 y2}} ...}} in um, a use's box in this cell's frame. lambda: um per
# Magic lambda (0.01 for ihp-sg13g2); "magscale a b" divides it.
proc lc::read_mag {path lambda} {
    if {![file exists $path]} {error "no layout read back: $path is missing"}
    set f [open $path]; set txt [read $f]; close $f
    set lines [split $txt \n]
    if {[lindex $lines 0] ne "magic"} {error "$path is no Magic layout (garbled or empty)"}
    set u $lambda
    set rects [dict create]; set labels {}; set uses {}
    set type ""; set use ""
    foreach line $lines {
        switch -glob -- $line {
            "use *" {
                if {[llength $line] < 2} {error "$path: unreadable line '$line'"}
                set use [dict create cell [lindex $line 1] id [lindex $line end] \
                    transform {1 0 0 0 1 0} array {0 0 0 0 0 0}]
            }
            "transform *" - "array *" {
                set v [lrange $line 1 end]
                if {$use eq "" || [llength $v] != 6 || ![lc::numbers $v]} {error "$path: unreadable line '$line'"}
                dict set use [lindex $line 0] $v
            }
            "box *" {
                set v [lrange $line 1 end]
                if {$use eq "" || [llength $v] != 4 || ![lc::numbers $v]} {error "$path: unreadable line '$line'"}
                lappend uses [list [dict get $use cell] [dict get $use id] [lc::use_box $use $v $u]]
                set use ""
            }
            "magscale *" {
                lassign $line - a b
                if {![string is integer -strict $a] || ![string is integer -strict $b] || $a <= 0 || $b <= 0} {
                    error "$path: unreadable line '$line'"
                }
                set u [expr {$lambda * double($a) / $b}]
            }
            "<< * >>" {set type [lindex $line 1]}
            "rect *" {
                set c [lrange $line 1 4]
                if {[llength $line] != 5 || ![lc::numbers $c]} {error "$path: unreadable line '$line'"}
                dict lappend rects $type [lmap v $c {expr {$v * $u}}]
            }
            "rlabel *" - "flabel *" {
                # rlabel TYPE [s] x1 y1 x2 y2 pos text
                set w $line
                if {[lindex $w 2] eq "s"} {set w [lreplace $w 2 2]}
                if {[lindex $w 0] eq "flabel"} {
                    set c [lrange $w 2 5]; set text [lindex $w end]
                } else {
                    set c [lrange $w 2 5]; set text [lindex $w 7]
                }
                if {![lc::numbers $c] || $text eq ""} {error "$path: unreadable line '$line'"}
                lappend labels [concat [list $text [lindex $w 1]] [lmap v $c {expr {$v * $u}}]]
            }
        }
    }
    return [dict create scale $u rects $rects labels $labels uses $uses]
}

# A use's box in its parent's frame: the child's box moved by the transform {a b c d e f}
# (x' = a x + b y + c, y' = d x + e y + f); an arrayed use covers its last element too, its
# steps taken in either frame.
proc lc::use_box {use box u} {
    lassign [dict get $use transform] a b c d e f
    lassign [dict get $use array] xlo xhi xsep ylo yhi ysep
    set sx [expr {($xhi - $xlo) * $xsep}]; set sy [expr {($yhi - $ylo) * $ysep}]
    lassign $box x1 y1 x2 y2
    set xs {}; set ys {}
    foreach {x y} [list $x1 $y1 $x2 $y2 $x1 $y2 $x2 $y1 [expr {$x1 + $sx}] [expr {$y1 + $sy}] [expr {$x2 + $sx}] [expr {$y2 + $sy}]] {
        lappend xs [expr {$a * $x + $b * $y + $c}]; lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    lappend xs [expr {[lindex $xs 0] + $sx}] [expr {[lindex $xs 1] + $sx}]
    lappend ys [expr {[lindex $ys 0] + $sy}] [expr {[lindex $ys 1] + $sy}]
    set xs [lsort -real $xs]; set ys [lsort -real $ys]
    lmap v [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]] {expr {$v * $u}}
}

proc lc::numbers {l} {
    foreach v $l {if {![string is double -strict $v]} {return 0}}
    return 1
}

# Devices of a .ext file: {model x y area terms} with terms the list of terminal nets after
# the substrate: for an npn13g2 {base emitter collector}, for a MOS {gate source drain}.
proc lc::read_ext {path lambda} {
    if {![file exists $path]} {error "no extraction: $path is missing"}
    set f [open $path]; set txt [read $f]; close $f
    set scale ""
    set devs {}
    foreach line [split $txt \n] {
        if {[string match "scale *" $line]} {
            set l [lindex $line 3]
            if {![string is double -strict $l]} {error "$path: unreadable line '$line'"}
            set scale [expr {$l * $lambda}]
        } elseif {[string match "device *" $line]} {
            if {$scale eq ""} {error "$path: a device comes before the scale line"}
            if {[catch {llength $line} n] || $n < 9} {error "$path: unreadable line '$line'"}
            lassign $line - kind model x1 y1 x2 y2
            if {![lc::numbers [list $x1 $y1 $x2 $y2]]} {error "$path: unreadable line '$line'"}
            set area 1.0
            set rest [lrange $line 7 end]
            set w ""; set l ""
            while {[llength $rest] && [string match "*=*" [lindex $rest 0]]} {
                lassign [split [lindex $rest 0] =] k v
                if {$k in {w1 w}} {set w $v}
                if {$k in {l1 l}} {set l $v}
                set rest [lrange $rest 1 end]
            }
            if {[lc::numbers [list $w $l]]} {set area [expr {$w * $l * $scale * $scale}]}
            # the nets are the quoted names: the substrate, then one per terminal
            set names {}
            foreach {- n} [regexp -all -inline {"([^"]*)"} $line] {lappend names $n}
            set terms [lrange $names 1 end]
            # a resistor's first terminal is its body (Magic's node of the resistive layer),
            # which no other device shares: its terminals are its two ends
            if {$kind eq "rsubckt"} {set terms [lrange $terms 1 end]}
            if {[llength $terms] < 2} {error "$path: a device with fewer than two terminals: '$line'"}
            lappend devs [list $model [expr {$x1 * $scale}] [expr {$y1 * $scale}] $area $terms]
        }
    }
    if {$scale eq ""} {error "$path: empty or garbled extraction (no scale line)"}
    return $devs
}

# Net names of a .ext file: every node's name and every name equivalent to it (equiv
# lines), each mapped to the node's name.
proc lc::ext_names {path} {
    if {![file exists $path]} {error "no extraction: $path is missing"}
    set f [open $path]; set txt [read $f]; close $f
    set names [dict create]
    foreach line [split $txt \n] {
        if {[string match "node *" $line] || [string match "substrate *" $line]} {
            if {[catch {lindex $line 1} n]} {error "$path: unreadable line '$line'"}
            dict set names $n $n
        } elseif {[string match "equiv *" $line]} {
            if {[catch {lassign $line - a b}]} {error "$path: unreadable line '$line'"}
            if {[dict exists $names $a]} {dict set names $b [dict get $names $a]} else {dict set names $b $a}
        }
    }
    return $names
}

# The name the extraction gives a net that carries these labels: the node they name, if they
# name exactly one; else the labels joined by "+".
proc lc::net_name {labels names} {
    set nodes [lsort -unique [lmap l $labels {expr {[dict exists $names $l] ? [dict get $names $l] : [continue]}}]]
    if {[llength $nodes] == 1} {return [lindex $nodes 0]}
    join $labels +
}

# Ports of CELL in a SPICE file (.subckt CELL p1 p2 ..., continuation lines included).
proc lc::read_ports {path cell} {
    if {![file exists $path]} {error "no schematic: $path is missing"}
    set f [open $path]; set txt [read $f]; close $f
    set txt [string map {"\n+" " "} $txt]
    foreach line [split $txt \n] {
        if {[string tolower [lindex $line 0]] eq ".subckt" && [lindex $line 1] eq $cell} {
            return [lsearch -all -inline -not -glob [lrange $line 2 end] *=*]
        }
    }
    error "$path holds no .subckt $cell"
}

proc lc::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}
}

proc lc::inside {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$ax1 >= $bx1 - 1e-6 && $ax2 <= $bx2 + 1e-6 && $ay1 >= $by1 - 1e-6 && $ay2 <= $by2 + 1e-6}
}

proc lc::centre {r} {
    lassign $r x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}

# Labels: each port has a label in the top cell, on a metal, over a shape of that metal.
proc lc::check_labels {ports labels rects} {
    set out {}
    foreach p $ports {
        set hits [lsearch -all -inline -index 0 -exact $labels $p]
        if {![llength $hits]} {
            lappend out [list label "port $p has no label in the top cell" "" ""]
            continue
        }
        set ok 0; set why ""
        foreach h $hits {
            lassign $h - type x1 y1 x2 y2
            lassign [lc::centre [lrange $h 2 5]] x y
            if {![dict exists $lc::carries $type]} {
                set why [list label "label $p is on $type, not on metal" $x $y]; continue
            }
            foreach t [dict get $lc::carries $type] {
                if {![dict exists $rects $t]} continue
                foreach r [dict get $rects $t] {
                    if {[lc::overlap $r [lrange $h 2 5]]} {set ok 1; break}
                }
                if {$ok} break
            }
            if {$ok} break
            set why [list label "label $p lies on no $type shape" $x $y]
        }
        if {!$ok} {lappend out $why}
    }
    return $out
}

# A dummy: every terminal on one net.
proc lc::is_dummy {dev} {
    expr {[llength [lsort -unique [lindex $dev 4]]] == 1}
}

# Matched groups: signal devices of one model grouped by all their terminal nets. A MOS's
# source and drain are one kind of terminal (the extraction names them in either order, as
# fingers face left or right), so they are sorted; an npn13G2's three terminals are not.
# Resistor segments (rppd, rhigh, rsil) in series form one group: segments that share a net
# Magic named itself (an unlabelled net, whose name ends in '#') are one string, keyed by the
# labelled nets at its ends.
proc lc::groups {devs} {
    set g [dict create]
    set res {}
    foreach d $devs {
        if {[lc::is_dummy $d]} continue
        set t [lindex $d 4]
        if {[lc::is_res [lindex $d 0]]} {lappend res $d; continue}
        if {[string match *mos* [lindex $d 0]]} {set t [concat [lindex $t 0] [lsort [lrange $t 1 end]]]}
        dict lappend g [list [lindex $d 0] $t] $d
    }
    # strings: join segments through unlabelled nets (union by the lowest index)
    set n [llength $res]
    for {set i 0} {$i < $n} {incr i} {set up($i) $i}
    set byNet [dict create]
    for {set i 0} {$i < $n} {incr i} {
        foreach net [lindex $res $i 4] {
            if {[string match *# $net]} {dict lappend byNet $net $i}
        }
    }
    dict for {net members} $byNet {
        set r [lc::root up [lindex $members 0]]
        foreach m [lrange $members 1 end] {
            set q [lc::root up $m]
            if {$q != $r} {set up([expr {max($q, $r)}]) [expr {min($q, $r)}]; set r [expr {min($q, $r)}]}
        }
    }
    set strings [dict create]
    for {set i 0} {$i < $n} {incr i} {dict lappend strings [lc::root up $i] [lindex $res $i]}
    dict for {r members} $strings {
        set ends {}
        foreach d $members {foreach net [lindex $d 4] {if {![string match *# $net]} {lappend ends $net}}}
        dict set g [list [lindex $members 0 0] [lsort $ends]] $members
    }
    return $g
}

proc lc::root {arr i} {
    upvar $arr up
    while {$up($i) != $i} {set i $up($i)}
    return $i
}

proc lc::is_res {model} {
    expr {$model in {rppd rhigh rsil}}
}

proc lc::centroid {devs} {
    set a 0.0; set sx 0.0; set sy 0.0
    foreach d $devs {
        lassign $d - x y w
        set a [expr {$a + $w}]; set sx [expr {$sx + $w * $x}]; set sy [expr {$sy + $w * $y}]
    }
    list [expr {$sx / $a}] [expr {$sy / $a}]
}

# Centroid: every group of one model shares the centroid of the first, to half a grid step.
proc lc::check_centroid {devs} {
    set out {}
    set byModel [dict create]
    dict for {key members} [lc::groups $devs] {
        dict lappend byModel [lindex $key 0] [list [lindex $key 1] [lc::centroid $members]]
    }
    dict for {model list} $byModel {
        if {[llength $list] < 2} continue
        lassign [lindex $list 0] n0 c0
        foreach item [lrange $list 1 end] {
            lassign $item n c
            set dx [expr {[lindex $c 0] - [lindex $c0 0]}]
            set dy [expr {[lindex $c 1] - [lindex $c0 1]}]
            if {abs($dx) >= $lc::half_grid || abs($dy) >= $lc::half_grid} {
                lappend out [list centroid [format "group {%s} centroid (%.4f, %.4f) is off group {%s} (%.4f, %.4f) by (%.4f, %.4f) um" \
                    $n {*}$c $n0 {*}$c0 $dx $dy] [lindex $c 0] [lindex $c 1]]
            }
        }
    }
    return $out
}

# Cluster values within tol; returns the list of clusters of indices, sorted by value.
proc lc::clusters {vals tol} {
    set order [lsort -real -indices $vals]
    set out {}; set cur {}; set last ""
    foreach i $order {
        set v [lindex $vals $i]
        if {$last ne "" && $v - $last > $tol} {lappend out $cur; set cur {}}
        lappend cur $i; set last $v
    }
    if {[llength $cur]} {lappend out $cur}
    return $out
}

# Dummies: in each row of an array, the first and last device of each model have every
# terminal on one net; for arrays ringed by dummies (npn13G2, cap_cmim) in each column too
# where there is more than one row (a MOS array's rows end in dummy fingers; its columns
# end on its buses).
proc lc::check_dummies {devs} {
    set out {}
    set byModel [dict create]
    foreach d $devs {dict lappend byModel [lindex $d 0] $d}
    dict for {model list} $byModel {
        if {[llength $list] < 2} continue
        set xs [lmap d $list {lindex $d 1}]
        set ys [lmap d $list {lindex $d 2}]
        set rows [lc::clusters $ys $lc::row_tol]
        set cols [lc::clusters $xs $lc::row_tol]
        set lines {}
        foreach r $rows {lappend lines [list row $r $xs]}
        if {[llength $rows] > 1 && ![string match *mos* $model]} {foreach c $cols {lappend lines [list column $c $ys]}}
        foreach ln $lines {
            lassign $ln what idx along
            set sorted [lsort -real -indices [lmap i $idx {lindex $along $i}]]
            set ends [lsort -unique [list [lindex $idx [lindex $sorted 0]] [lindex $idx [lindex $sorted end]]]]
            foreach i $ends {
                set d [lindex $list $i]
                if {![lc::is_dummy $d]} {
                    lappend out [list dummy [format "end device of a %s carries signal (%s)" $what [join [lindex $d 4] ", "]] \
                        [lindex $d 1] [lindex $d 2]]
                }
            }
        }
    }
    return $out
}

# Rings of one cell without child arrays. taps: tap diffusion rectangles (contacts included)
# of one kind; conts: its tap contact rectangles; devs: the devices it must enclose; asks: the
# dict asks for a ring of that kind; supply: the port its contacts must reach; probe: a
# command that takes a point and returns the labels on the net there (the Magic side: select
# net). kind: sub, or well, whose messages read "well ring ...".
proc lc::check_ring {taps conts devs asks supply probe {kind sub}} {
    lc::check_rings $taps $conts [list [list "" "" $asks [list $supply] $devs]] $probe $kind
}

# Rings of a cell and its child arrays. groups: {{id box asks supplies devices} ...}, the top
# cell first (id "", box "", the whole cell), then each child array with its box in the top's
# frame. Every device lies in a hole of the tap plane; every loop (a connected piece of the
# plane that encloses a hole) carries a contact on each side of its outer box, on a net that
# holds a supply of its array: the child whose box holds the loop, else the top cell's own,
# else those of every child the loop overlaps. A group that asks for a ring has a tap contact
# in its box. A child's messages begin "in ID: ".
proc lc::check_rings {taps conts groups probe {kind sub}} {
    set out {}
    set r [expr {$kind eq "sub" ? "ring" : "$kind ring"}]
    if {![llength $conts]} {
        foreach g $groups {
            lassign $g id box asks
            if {$asks} {lappend out [list ring "[lc::in $id]no $r: no $kind tap contact in the cell" "" ""]}
        }
        return $out
    }
    foreach g [lrange $groups 1 end] {
        lassign $g id box asks
        if {!$asks} continue
        set hit 0
        foreach c $conts {if {[lc::inside $c $box]} {set hit 1; break}}
        if {!$hit} {lappend out [list ring "[lc::in $id]no $r: no $kind tap contact in the array" {*}[lc::centre $box]]}
    }
    # holes: flood the plane outside the taps on a grid made of the taps' own edges; a device
    # (or, with none, every free cell) reached from outside is open. The taps come back from
    # the GDS cut by every contact, so they are merged first: the grid then has a few cells
    # per strip, not a few per contact.
    set merged [lc::merge $taps]
    set plane [lc::flood $merged]
    if {![lc::holes $plane]} {
        lappend out [list ring "$r open: the tap diffusion encloses nothing" "" ""]
        return $out
    }
    lassign $plane xs ys inside
    foreach g $groups {
        lassign $g id box asks supplies devs
        foreach d $devs {
            lassign $d - x y
            set ci [lc::cell_of $xs $x]; set cj [lc::cell_of $ys $y]
            if {$ci < 0 || $cj < 0 || [dict get $inside "$ci,$cj"] ne "hole"} {
                lappend out [list ring "[lc::in $id]$r open: device [lindex $d 0] lies outside the ring" $x $y]
            }
        }
    }
    # each loop on its own
    set pieces [lc::components $merged]
    foreach piece $pieces {
        set grid [expr {[llength $pieces] == 1 ? $plane : [lc::flood $piece]}]
        if {![lc::holes $grid]} continue
        lassign [lc::loop_owner [lc::bbox $piece] $groups] id supplies
        lappend out {*}[lc::check_sides $grid $conts $supplies $probe "[lc::in $id]$r"]
    }
    return $out
}

proc lc::in {id} {expr {$id eq "" ? "" : "in $id: "}}

proc lc::holes {grid} {
    foreach v [dict values [lindex $grid 2]] {if {$v eq "hole"} {return 1}}
    return 0
}

proc lc::bbox {rects} {
    set xs {}; set ys {}
    foreach r $rects {lassign $r x1 y1 x2 y2; lappend xs $x1 $x2; lappend ys $y1 $y2}
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# Whose loop: {id supplies}. The smallest child box that holds the loop's box; else the top
# cell, with its own supplies if it asks for a ring, else those of every child that asks and
# whose box the loop overlaps; else the default port sub.
proc lc::loop_owner {loop groups} {
    set best ""; set area ""
    foreach g [lrange $groups 1 end] {
        lassign $g id box
        if {![lc::inside $loop $box]} continue
        lassign $box x1 y1 x2 y2
        set a [expr {($x2 - $x1) * ($y2 - $y1)}]
        if {$best eq "" || $a < $area} {set best $g; set area $a}
    }
    if {$best ne ""} {
        lassign $best id box asks supplies
        return [list $id [expr {$asks ? $supplies : "sub"}]]
    }
    lassign [lindex $groups 0] - - asks supplies
    if {$asks} {return [list "" $supplies]}
    set shared {}
    foreach g [lrange $groups 1 end] {
        lassign $g id box asks supplies
        if {$asks && [lc::overlap $loop $box]} {lappend shared {*}$supplies}
    }
    if {[llength $shared]} {return [list "" [lsort -unique $shared]]}
    return [list "" sub]
}

# Every side of a loop's outer box carries a contact on the side itself (the side is as wide
# as the narrowest run of tap that starts at that edge of the box), on a net that holds one
# of the supplies. grid: the loop's flood {xs ys cells}; r: the ring's name in messages.
proc lc::check_sides {grid conts supplies probe r} {
    set out {}
    lassign $grid xs ys inside
    set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
    set X1 [lindex $xs 0]; set X2 [lindex $xs end]; set Y1 [lindex $ys 0]; set Y2 [lindex $ys end]
    set wl [lc::run $inside $xs $ys 1 0 0 $ny]
    set wr [lc::run $inside $xs $ys -1 0 0 $ny]
    set wb [lc::run $inside $xs $ys 0 1 0 $nx]
    set wt [lc::run $inside $xs $ys 0 -1 0 $nx]
    foreach {side box} [list left [list $X1 $Y1 [expr {$X1 + $wl}] $Y2] right [list [expr {$X2 - $wr}] $Y1 $X2 $Y2] \
                             bottom [list $X1 $Y1 $X2 [expr {$Y1 + $wb}]] top [list $X1 [expr {$Y2 - $wt}] $X2 $Y2]] {
        set hit ""
        foreach c $conts {if {[lc::inside $c $box]} {set hit $c; break}}
        lassign [lc::centre $box] bx by
        if {$hit eq ""} {
            lappend out [list ring "$r untapped: the $side side has no contact" $bx $by]
            continue
        }
        lassign [lc::centre $hit] cx cy
        set labs [{*}$probe $cx $cy]
        set found 0
        foreach s $supplies {if {$s in $labs} {set found 1}}
        if {!$found} {
            lappend out [list ring "$r untapped: the $side side's contacts reach no label [join $supplies { or }] (net labels: $labs)" $cx $cy]
        }
    }
    return $out
}

# Connected pieces of a set of rectangles (touching counts), found through bins so that a
# plane of thousands of rectangles stays fast. Returns a list of rectangle lists.
proc lc::components {rects} {
    set n [llength $rects]
    if {$n < 2} {return [expr {$n ? [list $rects] : {}}]}
    set bin 10.0
    set bins [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set up($i) $i
        lassign [lindex $rects $i] x1 y1 x2 y2
        for {set a [expr {int(floor($x1 / $bin))}]} {$a <= int(floor($x2 / $bin))} {incr a} {
            for {set b [expr {int(floor($y1 / $bin))}]} {$b <= int(floor($y2 / $bin))} {incr b} {
                dict lappend bins "$a,$b" $i
            }
        }
    }
    dict for {k members} $bins {
        set m [llength $members]
        for {set p 0} {$p < $m} {incr p} {
            set i [lindex $members $p]
            for {set q [expr {$p + 1}]} {$q < $m} {incr q} {
                set j [lindex $members $q]
                if {![lc::overlap [lindex $rects $i] [lindex $rects $j]]} continue
                set ri [lc::root up $i]; set rj [lc::root up $j]
                if {$ri != $rj} {set up([expr {max($ri, $rj)}]) [expr {min($ri, $rj)}]}
            }
        }
    }
    set out [dict create]
    for {set i 0} {$i < $n} {incr i} {dict lappend out [lc::root up $i] [lindex $rects $i]}
    return [dict values $out]
}

# Centroids and dummies of each array on its own. groups: as lc::assign returns them.
proc lc::check_groups {groups} {
    set out {}
    foreach g $groups {
        lassign $g id box members
        foreach f [concat [lc::check_centroid $members] [lc::check_dummies $members]] {
            lappend out [lreplace $f 1 1 "[lc::in $id][lindex $f 1]"]
        }
    }
    return $out
}

# What lc::check_rings takes for one ring kind: per group (lc::assign) whether its cell asks
# for that ring, its supply ports and the devices the ring must enclose. rings: the dicts'
# rings (lc::dict_of); top: the top cell's name. A child's own labels come back flattened as
# "ID.label", so either name counts. A ring of kind sub encloses every device but the PMOS
# of an array with a well ring, which sit in that ring; a well ring every PMOS.
proc lc::ring_specs {groups children rings top kind} {
    set specs {}
    foreach g $groups {
        lassign $g id box members
        set cell [expr {$id eq "" ? $top : [lindex [lsearch -inline -index 1 -exact $children $id] 0]}]
        set asks [dict exists $rings $cell $kind]
        set supplies [expr {$asks ? [dict get $rings $cell $kind] : "sub"}]
        if {$id ne ""} {set supplies [concat $supplies [lmap p $supplies {string cat $id . $p}]]}
        if {$kind eq "well"} {
            set inside [lsearch -all -inline -index 0 -glob $members *pmos*]
        } elseif {[dict exists $rings $cell well]} {
            set inside [lsearch -all -inline -index 0 -not -glob $members *pmos*]
        } else {
            set inside $members
        }
        lappend specs [list $id $box $asks $supplies $inside]
    }
    return $specs
}

# Rectangles merged where two share a whole side: rows of touching rectangles of equal height,
# then columns of equal width, until nothing changes. Covers the same area.
proc lc::merge {rects} {
    set cur [lsort -unique $rects]
    for {set pass 0} {$pass < 8} {incr pass} {
        set n0 [llength $cur]
        foreach axis {x y} {
            # key: the two coordinates that must agree; run: the two that may touch
            set by [dict create]
            foreach r $cur {
                lassign $r x1 y1 x2 y2
                if {$axis eq "x"} {dict lappend by [list $y1 $y2] [list $x1 $x2]} else {dict lappend by [list $x1 $x2] [list $y1 $y2]}
            }
            set out {}
            dict for {k runs} $by {
                set a ""; set b ""
                foreach run [lsort -real -index 0 $runs] {
                    lassign $run r1 r2
                    if {$a ne "" && $r1 <= $b + 1e-6} {
                        if {$r2 > $b} {set b $r2}
                        continue
                    }
                    if {$a ne ""} {lappend out [lc::rect_of $axis $k $a $b]}
                    set a $r1; set b $r2
                }
                lappend out [lc::rect_of $axis $k $a $b]
            }
            set cur $out
        }
        if {[llength $cur] == $n0} break
    }
    return $cur
}

proc lc::rect_of {axis k a b} {
    lassign $k c1 c2
    if {$axis eq "x"} {return [list $a $c1 $b $c2]}
    return [list $c1 $a $c2 $b]
}

# Narrowest run of tap cells from one edge of the grid inwards: step {di dj} is {1 0} from
# the left, {-1 0} from the right, {0 1} from the bottom, {0 -1} from the top.
proc lc::run {cells xs ys di dj from to} {
    set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
    set best ""
    for {set k $from} {$k < $to} {incr k} {
        if {$di != 0} {
            set i [expr {$di > 0 ? 0 : $nx - 1}]; set j $k
        } else {
            set i $k; set j [expr {$dj > 0 ? 0 : $ny - 1}]
        }
        if {[dict get $cells "$i,$j"] ne "tap"} continue
        while {$i >= 0 && $i < $nx && $j >= 0 && $j < $ny && [dict get $cells "$i,$j"] eq "tap"} {
            incr i $di; incr j $dj
        }
        if {$di > 0} {set w [expr {[lindex $xs $i] - [lindex $xs 0]}]}
        if {$di < 0} {set w [expr {[lindex $xs end] - [lindex $xs [expr {$i + 1}]]}]}
        if {$dj > 0} {set w [expr {[lindex $ys $j] - [lindex $ys 0]}]}
        if {$dj < 0} {set w [expr {[lindex $ys end] - [lindex $ys [expr {$j + 1}]]}]}
        if {$best eq "" || $w < $best} {set best $w}
    }
    if {$best eq ""} {return 0.0}
    return $best
}

proc lc::cell_of {edges v} {
    set n [llength $edges]
    for {set i 0} {$i < $n - 1} {incr i} {
        if {$v >= [lindex $edges $i] && $v < [lindex $edges [expr {$i + 1}]]} {return $i}
    }
    return -1
}

# Compressed grid of the taps' edges; each cell is tap, outside (reached from the border) or
# hole. Returns {xs ys cells}.
proc lc::flood {taps} {
    set xs {}; set ys {}
    foreach r $taps {lassign $r x1 y1 x2 y2; lappend xs $x1 $x2; lappend ys $y1 $y2}
    set xs [lsort -real -unique $xs]; set ys [lsort -real -unique $ys]
    set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
    set cells [dict create]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {dict set cells "$i,$j" free}
    }
    foreach r $taps {
        lassign $r x1 y1 x2 y2
        set i1 [lsearch -real -sorted $xs $x1]; set i2 [lsearch -real -sorted $xs $x2]
        set j1 [lsearch -real -sorted $ys $y1]; set j2 [lsearch -real -sorted $ys $y2]
        for {set i $i1} {$i < $i2} {incr i} {
            for {set j $j1} {$j < $j2} {incr j} {dict set cells "$i,$j" tap}
        }
    }
    set todo {}
    for {set i 0} {$i < $nx} {incr i} {lappend todo "$i,0" "$i,[expr {$ny - 1}]"}
    for {set j 0} {$j < $ny} {incr j} {lappend todo "0,$j" "[expr {$nx - 1}],$j"}
    while {[llength $todo]} {
        # pop in place (the list unshared), so that a flood over a large plane stays linear
        set k [lindex $todo end]; set todo [lreplace $todo[set todo {}] end end]
        if {![dict exists $cells $k] || [dict get $cells $k] ne "free"} continue
        dict set cells $k outside
        lassign [split $k ,] i j
        lappend todo "[expr {$i + 1}],$j" "[expr {$i - 1}],$j" "$i,[expr {$j + 1}]" "$i,[expr {$j - 1}]"
    }
    dict for {k v} $cells {if {$v eq "free"} {dict set cells $k hole}}
    return [list $xs $ys $cells]
}

# Boxes on one GDS layer and datatype in cell top and every cell it places, in um in top's
# frame. A polygon counts as its bounding box. TRANS is read this way, since Magic keeps no
# type for it.
proc lc::read_gds_boxes {path top layer datatype} {
    if {![file exists $path]} {error "no GDS: $path is missing"}
    set f [open $path rb]; set data [read $f]; close $f
    set n [string length $data]
    set pos 0; set um ""; set done 0
    set own [dict create]; set refs [dict create]
    set str ""; set el ""
    while {$pos + 4 <= $n} {
        binary scan $data @${pos}Sucu len rtype
        if {$len < 4 || $pos + $len > $n} {error "$path: garbled GDS (a record of $len bytes at byte $pos)"}
        set body [string range $data [expr {$pos + 4}] [expr {$pos + $len - 1}]]
        incr pos $len
        switch -- $rtype {
            3 {set um [expr {[lc::real8 [string range $body 8 15]] * 1e6}]}
            4 {set done 1; break}
            6 {
                set str [string trimright $body \0]
                dict set own $str {}; dict set refs $str {}
            }
            8 - 45 {set el [dict create kind boundary layer "" type ""]}
            10 - 11 {
                set el [dict create kind [expr {$rtype == 10 ? "sref" : "aref"}] \
                    reflect 0 angle 0.0 mag 1.0 colrow {1 1}]
            }
            9 - 12 - 21 {set el [dict create kind other]}
            13 {binary scan $body S v; dict set el layer $v}
            14 - 46 {binary scan $body S v; dict set el type $v}
            18 {dict set el sname [string trimright $body \0]}
            19 {binary scan $body SS c r; dict set el colrow [list $c $r]}
            26 {binary scan $body Su v; dict set el reflect [expr {($v & 0x8000) != 0}]}
            27 {dict set el mag [lc::real8 $body]}
            28 {dict set el angle [lc::real8 $body]}
            16 {binary scan $body I* v; dict set el xy $v}
            17 {
                if {$el eq "" || $str eq ""} {error "$path: garbled GDS (an element outside a cell)"}
                lc::gds_element own refs $str $el $layer $datatype $path
                set el ""
            }
        }
    }
    if {!$done} {error "$path: garbled GDS (no end of library)"}
    if {$um eq ""} {error "$path: garbled GDS (no units)"}
    if {![dict exists $own $top]} {error "$path holds no cell $top"}
    set memo [dict create]
    lmap b [lc::gds_flat $top $own $refs memo] {lmap v $b {expr {round($v * $um * 1000.0) / 1000.0}}}
}

# One GDS element, filed as a box of its cell (on the layer asked for) or a placement.
proc lc::gds_element {ownvar refsvar str el layer datatype path} {
    upvar $ownvar own $refsvar refs
    set kind [dict get $el kind]
    if {$kind eq "other"} return
    if {![dict exists $el xy] || [llength [dict get $el xy]] % 2} {error "$path: garbled GDS (an element without coordinates in $str)"}
    set xy [dict get $el xy]
    if {$kind eq "boundary"} {
        if {[dict get $el layer] != $layer || [dict get $el type] != $datatype} return
        set xs {}; set ys {}
        foreach {x y} $xy {lappend xs $x; lappend ys $y}
        set xs [lsort -integer $xs]; set ys [lsort -integer $ys]
        dict lappend own $str [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]
        return
    }
    if {![dict exists $el sname]} {error "$path: garbled GDS (a placement without a cell name in $str)"}
    set t [list [dict get $el reflect] [dict get $el angle] [dict get $el mag]]
    if {$kind eq "sref"} {
        dict lappend refs $str [list [dict get $el sname] {*}$t {*}[lrange $xy 0 1]]
        return
    }
    lassign [dict get $el colrow] nc nr
    lassign $xy x0 y0 xc yc xr yr
    if {$nc < 1 || $nr < 1 || [llength $xy] < 6} {error "$path: garbled GDS (an array placement in $str)"}
    for {set i 0} {$i < $nc} {incr i} {
        for {set j 0} {$j < $nr} {incr j} {
            set x [expr {$x0 + ($xc - $x0) * $i / double($nc) + ($xr - $x0) * $j / double($nr)}]
            set y [expr {$y0 + ($yc - $y0) * $i / double($nc) + ($yr - $y0) * $j / double($nr)}]
            dict lappend refs $str [list [dict get $el sname] {*}$t $x $y]
        }
    }
}

# Boxes of a cell in its own frame, with those of every cell it places.
proc lc::gds_flat {str own refs memovar} {
    upvar $memovar memo
    if {[dict exists $memo $str]} {return [dict get $memo $str]}
    if {![dict exists $own $str]} {error "a GDS placement names cell $str, which the file does not hold"}
    set out [dict get $own $str]
    foreach ref [dict get $refs $str] {
        lassign $ref sname reflect angle mag ox oy
        set quarter [expr {round($angle / 90.0)}]
        if {abs($angle - 90.0 * $quarter) > 1e-9} {error "cell $sname is placed at $angle degrees"}
        set quarter [expr {$quarter % 4}]
        foreach b [lc::gds_flat $sname $own $refs memo] {
            set pts {}
            foreach {x y} [list [lindex $b 0] [lindex $b 1] [lindex $b 2] [lindex $b 3]] {
                if {$reflect} {set y [expr {-$y}]}
                set x [expr {$x * $mag}]; set y [expr {$y * $mag}]
                switch -- $quarter {
                    1 {lassign [list [expr {-$y}] $x] x y}
                    2 {lassign [list [expr {-$x}] [expr {-$y}]] x y}
                    3 {lassign [list $y [expr {-$x}]] x y}
                }
                lappend pts [expr {$x + $ox}] [expr {$y + $oy}]
            }
            lassign $pts xa ya xb yb
            lappend out [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
        }
    }
    dict set memo $str $out
    return $out
}

# A GDSII 8-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa.
proc lc::real8 {bytes} {
    if {[binary scan $bytes cucu7 head mant] != 2} {error "garbled GDS (a short real)"}
    set m 0
    foreach b $mant {set m [expr {$m * 256 + $b}]}
    set v [expr {$m / pow(2, 56) * pow(16, ($head & 0x7f) - 64)}]
    expr {$head & 0x80 ? -$v : $v}
}

# TRANS (npnG2.b, DR-17): over a TRANS box lie only the npn13G2's own types and the
# connecting metal; the types of trans_far keep trans_keepout from every TRANS box, measured
# as a box distance (the larger of the gaps in x and in y, so the keep-out is the box grown
# by it, corners square). One failure per type and TRANS box, the nearest shape, placed at
# its point nearest the box.
proc lc::check_trans {trans rects} {
    set out {}
    if {![llength $trans]} {return $out}
    set far [dict create]; set other [dict create]; set all {}
    dict for {type list} $rects {
        if {$type in $lc::not_layers || $type in $lc::trans_own || $type in $lc::trans_metal} continue
        if {[dict exists $lc::trans_far $type]} {dict set far $type $list} else {dict set other $type $list; lappend all {*}$list}
    }
    set ids [lsearch -all $trans *]
    set worst [lc::trans_worst $trans $ids $far]
    # The other types matter only over TRANS. A core has tens of thousands of tie and contact
    # tiles beside its TRANS, so their union is tested first and named only where it is over.
    set over [lsort -integer -unique [lmap k [dict keys [lc::trans_worst $trans $ids [dict create union [lc::merge $all]]]] {lindex $k 1}]]
    if {[llength $over]} {set worst [dict merge $worst [lc::trans_worst $trans $over $other]]}
    foreach key [lsort -index 1 -integer [lsort -index 0 [dict keys $worst]]] {
        lassign $key type t
        lassign [dict get $worst $key] d x y
        set name [expr {[dict exists $lc::trans_far $type] ? [dict get $lc::trans_far $type] : $type}]
        if {$d < 0} {
            set why [expr {[dict exists $lc::trans_far $type] ? "" : " (npnG2.b: only connecting metal, Metal1 to Metal4)"}]
            lappend out [list trans "$name over TRANS$why" $x $y]
        } else {
            set um [string trimright [string trimright [format %.3f $d] 0] .]
            lappend out [list trans "$name at $um um from TRANS" $x $y]
        }
    }
    return $out
}

# The nearest shape of each type to each TRANS box of ids, where it lies over the box or, for
# a type of trans_far, within the keep-out: {{type t} {d x y}}, d -1 for over. TRANS boxes are
# found through bins of the boxes grown by the keep-out.
proc lc::trans_worst {trans ids rects} {
    set k $lc::trans_keepout
    set bin 20.0
    set index [dict create]
    foreach t $ids {
        lassign [lindex $trans $t] x1 y1 x2 y2
        for {set i [expr {int(floor(($x1 - $k) / $bin))}]} {$i <= int(floor(($x2 + $k) / $bin))} {incr i} {
            for {set j [expr {int(floor(($y1 - $k) / $bin))}]} {$j <= int(floor(($y2 + $k) / $bin))} {incr j} {
                dict lappend index "$i,$j" $t
            }
        }
    }
    set worst [dict create]
    dict for {type list} $rects {
        set far [dict exists $lc::trans_far $type]
        foreach r $list {
            lassign $r x1 y1 x2 y2
            set near {}
            for {set i [expr {int(floor($x1 / $bin))}]} {$i <= int(floor($x2 / $bin))} {incr i} {
                for {set j [expr {int(floor($y1 / $bin))}]} {$j <= int(floor($y2 / $bin))} {incr j} {
                    if {[dict exists $index "$i,$j"]} {lappend near {*}[dict get $index "$i,$j"]}
                }
            }
            foreach t [lsort -integer -unique $near] {
                lassign [lindex $trans $t] tx1 ty1 tx2 ty2
                set dx [expr {max(0.0, $tx1 - $x2, $x1 - $tx2)}]
                set dy [expr {max(0.0, $ty1 - $y2, $y1 - $ty2)}]
                set d [expr {max($dx, $dy)}]
                if {min($x2, $tx2) - max($x1, $tx1) > 1e-6 && min($y2, $ty2) - max($y1, $ty1) > 1e-6} {
                    set d -1.0
                } elseif {!$far || $d >= $k - 1e-6} {
                    continue
                }
                set key [list $type $t]
                if {[dict exists $worst $key] && [lindex [dict get $worst $key] 0] <= $d} continue
                dict set worst $key [list $d [lc::nearest $x1 $x2 $tx1 $tx2] [lc::nearest $y1 $y2 $ty1 $ty2]]
            }
        }
    }
    return $worst
}

# The coordinate of a span a1..a2 nearest the span b1..b2 (the middle of their overlap).
proc lc::nearest {a1 a2 b1 b2} {
    if {$a2 < $b1} {return $a2}
    if {$a1 > $b2} {return $a1}
    expr {(max($a1, $b1) + min($a2, $b2)) / 2.0}
}

# What a cell file asks for, read by running it in a safe interpreter: the generators only
# record their dicts, Magic's commands draw nothing and answer as on an empty layout, the
# library's helpers (lib/common.tcl, lib/route.tcl) are there, and `source` and the path commands of `file`
# work. top: the cell the file builds. Returns {cells {...} rings {cell {kind {supply ...}}}
# kinds {cell generator}}: the cells that generators draw (their key name), the generator of
# each, and per cell the supply ports of each ring
# kind asked for (sub, well). A generator call without a cell of its own (ring, mos_unit)
# draws into the cell loaded last, as in Magic.
proc lc::dict_of {cellfile top} {
    if {![file exists $cellfile]} {error "no cell file $cellfile"}
    set i [interp create -safe]
    set ::lc::recorded {}
    set ::lc::current $top
    foreach p $lc::generators {interp alias $i $p {} lc::record $p}
    foreach p $lc::magic_commands {interp alias $i $p {} lc::magic $p}
    interp alias $i source {} lc::source_in $i
    interp alias $i file {} lc::path
    set code [catch {
        lc::source_in $i $lc::common
        lc::source_in $i $lc::route
        lc::source_in $i [file normalize $cellfile]
    } msg]
    interp delete $i
    if {$code} {error "$cellfile stops when read with the generators stubbed: $msg"}
    if {![llength $::lc::recorded]} {error "$cellfile calls no generator"}

    set cells {}; set rings [dict create]; set kinds [dict create]
    foreach call $::lc::recorded {
        lassign $call p d cell
        if {[catch {dict size $d}]} {error "$cellfile: $p takes no dict: '$d'"}
        if {$p in $lc::cell_generators} {
            if {![dict exists $d name]} {error "$cellfile: $p has no key name"}
            set cell [dict get $d name]
            lappend cells $cell
            dict set kinds $cell $p
        }
        set kind ""
        if {$p eq "mirror"} {
            if {[dict exists $d ring] && [dict get $d ring] ne "none"} {
                set kind [dict get $d ring]; set supply [lc::pin $d s]
            }
        } elseif {$p eq "ring"} {
            set kind [expr {[dict exists $d kind] && [dict get $d kind] eq "sub" ? "sub" : "well"}]
            set supply [lc::pin $d sub]
        } elseif {[dict exists $d ring] && [dict get $d ring] ne "none"} {
            set kind sub
            set supply [expr {[dict exists $d pins sub] ? [dict get $d pins sub] : "sub"}]
        }
        if {$kind eq ""} continue
        set have [expr {[dict exists $rings $cell $kind] ? [dict get $rings $cell $kind] : {}}]
        dict set rings $cell $kind [lsort -unique [concat $have [list $supply]]]
    }
    return [dict create cells [lsort -unique $cells] rings $rings kinds $kinds]
}

proc lc::pin {d key} {
    if {![dict exists $d pins $key]} {error "a ring asked for without pin '$key': '$d'"}
    dict get $d pins $key
}

# A generator call: its dict and the cell it draws into. A generator with a cell of its own
# leaves that cell loaded, as in Magic.
proc lc::record {p d} {
    lappend ::lc::recorded [list $p $d $::lc::current]
    if {$p in $lc::cell_generators && ![catch {dict get $d name} name]} {set ::lc::current $name}
    return ""
}

# Magic's commands: `load` changes the cell drawn into; `box` answers its queries as on an
# empty layout; everything else draws nothing and answers nothing.
proc lc::magic {command args} {
    set a [lsearch -inline -not -glob $args -*]
    switch -- $command {
        load {if {$a ne ""} {set ::lc::current $a}}
        box {
            switch -- [lindex $args 0] {
                values {return {0 0 0 0}}
                size - position {return {0 0}}
                width - height {return 0}
            }
        }
    }
    return ""
}

# `source` inside the cell file's interpreter, with [info script] set to the file read.
proc lc::source_in {i path} {
    if {![file exists $path]} {error "couldn't read file \"$path\": no such file or directory"}
    set f [open $path]; set txt [read $f]; close $f
    set before [$i eval {info script}]
    $i eval [list info script $path]
    set code [catch {$i eval $txt} msg]
    $i eval [list info script $before]
    if {$code} {error "$path: $msg"}
    return $msg
}

# The path commands of `file`; the others are not needed to read dicts.
proc lc::path {command args} {
    if {$command ni {join dirname tail rootname extension split normalize exists isfile}} {
        error "file $command is not available while the checker reads the cell file"
    }
    file $command {*}$args
}

# Devices by child array: each device goes to the smallest child box that holds it, the rest
# to the top cell. children: {{cell id box} ...}. Returns {{id box devices} ...}, the top cell
# first (id "", box ""), then the children in their order.
proc lc::assign {devs children {kinds {}}} {
    set by [dict create "" {}]
    foreach c $children {dict set by [lindex $c 1] {}}
    foreach d $devs {
        lassign $d model x y
        set best ""; set area ""
        foreach c $children {
            # a child drawn by a known generator takes only its own kind of device, since
            # arrays may overlap (MOS under a MIM array)
            if {[dict exists $kinds [lindex $c 0]] && ![lc::draws [dict get $kinds [lindex $c 0]] $model]} continue
            lassign [lindex $c 2] x1 y1 x2 y2
            if {$x < $x1 - 1e-6 || $x > $x2 + 1e-6 || $y < $y1 - 1e-6 || $y > $y2 + 1e-6} continue
            set a [expr {($x2 - $x1) * ($y2 - $y1)}]
            if {$best eq "" || $a < $area} {set best [lindex $c 1]; set area $a}
        }
        dict lappend by $best $d
    }
    set out [list [list "" "" [dict get $by ""]]]
    foreach c $children {lappend out [list [lindex $c 1] [lindex $c 2] [dict get $by [lindex $c 1]]]}
    return $out
}

# Whether a generator draws devices of a model.
proc lc::draws {generator model} {
    switch -- $generator {
        hbt_unit - hbt_array {return [string match -nocase npn13g2* $model]}
        mirror {return [string match *mos* $model]}
        mim_array {return [string match -nocase cap_cmim* $model]}
        rppd_string {return [lc::is_res $model]}
    }
    return 1
}

# Rectangles of each type in bins, for lc::hit: {type {bin {rects}}}.
proc lc::index {rects} {
    set bin 10.0
    set out [dict create]
    dict for {type list} $rects {
        set bins [dict create]
        foreach r $list {
            lassign $r x1 y1 x2 y2
            for {set i [expr {int(floor($x1 / $bin))}]} {$i <= int(floor($x2 / $bin))} {incr i} {
                for {set j [expr {int(floor($y1 / $bin))}]} {$j <= int(floor($y2 / $bin))} {incr j} {
                    dict lappend bins "$i,$j" $r
                }
            }
        }
        dict set out $type $bins
    }
    return $out
}

# Whether (x, y) lies on a rectangle of that type in an index (lc::index).
proc lc::hit {index type x y} {
    set k "[expr {int(floor($x / 10.0))}],[expr {int(floor($y / 10.0))}]"
    if {![dict exists $index $type $k]} {return 0}
    foreach r [dict get $index $type $k] {
        lassign $r x1 y1 x2 y2
        if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} {return 1}
    }
    return 0
}
