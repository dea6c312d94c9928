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
}

# A .mag file: {scale U rects {type {{x1 y1 x2 y2} ...}} labels {{text type x1 y1 x2 y2} ...}}
# in um. lambda: um per Magic lambda (0.01 for ihp-sg13g2); "magscale a b" divides it.
proc lc::read_mag {path lambda} {
    if {![file exists $path]} {error "no layout read back: $path is missing"}
    set f [open $path]; set txt [read $f]; close $f
    set lines [split $txt \n]
    if {[lindex $lines 0] ne "magic"} {error "$path is no Magic layout (garbled or empty)"}
    set u $lambda
    set rects [dict create]; set labels {}
    set type ""
    foreach line $lines {
        switch -glob -- $line {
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
    return [dict create scale $u rects $rects labels $labels]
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

# Rings. taps: tap diffusion rectangles (contacts included) of one kind; conts: its tap
# contact rectangles; devs: the devices it must enclose; asks: the dict asks for a ring of
# that kind; probe: a command that takes a point and returns the labels on the net there (the
# Magic side: select net). kind: sub, or well, whose messages read "well ring ...".
proc lc::check_ring {taps conts devs asks supply probe {kind sub}} {
    set out {}
    set r [expr {$kind eq "sub" ? "ring" : "$kind ring"}]
    if {![llength $conts]} {
        if {$asks} {lappend out [list ring "no $r: no $kind tap contact in the cell" "" ""]}
        return $out
    }
    # one loop enclosing every device: flood the plane outside the taps on a grid made of the
    # taps' own edges; a device (or, with none, every free cell) reached from outside is open.
    # The taps come back from the GDS cut by every contact, so they are merged first: the grid
    # then has a few cells per strip, not a few per contact.
    lassign [lc::flood [lc::merge $taps]] xs ys inside
    set nx [expr {[llength $xs] - 1}]
    set holes 0
    foreach k [dict keys $inside] {if {[dict get $inside $k] eq "hole"} {incr holes}}
    if {!$holes} {
        lappend out [list ring "$r open: the tap diffusion encloses nothing" "" ""]
        return $out
    }
    foreach d $devs {
        lassign $d - x y
        set ci [lc::cell_of $xs $x]; set cj [lc::cell_of $ys $y]
        if {$ci < 0 || $cj < 0 || [dict get $inside "$ci,$cj"] ne "hole"} {
            lappend out [list ring "$r open: device [lindex $d 0] lies outside the ring" $x $y]
        }
    }
    # every side of the loop's outer box carries a contact on the side itself: the side is
    # as wide as the narrowest run of tap that starts at that edge of the box
    set X1 [lindex $xs 0]; set X2 [lindex $xs end]; set Y1 [lindex $ys 0]; set Y2 [lindex $ys end]
    set ny [expr {[llength $ys] - 1}]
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
        if {$supply ni $labs} {
            lappend out [list ring "$r untapped: the $side side's contacts reach no label $supply (net labels: $labs)" $cx $cy]
        }
    }
    return $out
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
