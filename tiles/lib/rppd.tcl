# rppd strings: groups of equal segments interdigitated in one row, each group's segments in
# series, dummy segments at both ends.
#   rppd_string {name R seg {1.0 10.0} groups {A 4 B 4} dummies 1 ring sub
#                pins {A {a1 a2} B {b1 b2} sub vss}}
# seg: {w l} of one segment (um): w its width (Rppd.a at least), l the unsalicided body. The
# row is a palindrome like a one-row mirror (mos::pattern): each group's segments spread over
# half the row, at most one group of odd count at the centre. A group's segments, left to
# right, are joined top, bottom, top, ... into one string; its first segment's bottom is its
# first port, the last free head its second. dummies: segments at each end, both heads tied to
# the ring. pins: each group's two ports, sub the ring's (the resistors' substrate).
#
# A segment: the rppd body (pres) between two p+ poly heads, each with one row of contacts
# Rppd.c from the body's salicide block and a Metal1 pad that carries one Via1. From each
# head a Metal2 strap runs away from the row to a Metal3 track: on each side one track per
# group carries the joins, pieces between the two segments they join, and beyond them one
# Metal3 bus per port that ends there, the length of the row, which carries the port's label.
# EXTBlock, which Magic leaves out of the GDS it writes for rppd, comes in a read-only child
# cell drawn by gds::write.

namespace eval rppd {
    variable space 0.6      ;# between segments: heads' Metal1 and Metal2 straps stay apart
    variable head 0.43      ;# poly head: Rppd.c + Cnt.a + Cnt.d
}

proc rppd_string {d} {
    tiles::keys $d rppd_string {name seg groups dummies ring pins}
    lassign [tiles::dims $d rppd_string seg] w l
    if {$w < $rules::Rppd_a - 1e-9} {
        error "rppd_string: key 'seg' has w $w, below Rppd.a ($rules::Rppd_a um)"
    }
    if {$l < $rules::Rppd_e - 1e-9} {
        error "rppd_string: key 'seg' has l $l, below Rppd.e ($rules::Rppd_e um)"
    }
    set groups [tiles::groups $d rppd_string 100 segments]
    if {![dict size $groups]} {error "rppd_string: key 'groups' names no group: '$groups'"}
    set nd [tiles::count $d rppd_string dummies 1 4]
    if {[dict get $d ring] ne "sub"} {
        error "rppd_string: key 'ring' must be sub: the dummies and the substrate are tied to it"
    }
    set pins [dict get $d pins]
    foreach p [concat [dict keys $groups] sub] {
        if {![dict exists $pins $p]} {error "rppd_string: key 'pins' has no '$p'"}
    }
    dict for {g n} $groups {
        if {[llength [dict get $pins $g]] != 2} {error "rppd_string: key 'pins' must give group '$g' two ports"}
    }
    set row [lindex [mos::pattern rppd_string $groups 1] 0]
    tiles::check_pattern rppd_string [list $row] $groups

    set p [expr {$w + $rppd::space}]
    set N [expr {[string length $row] + 2 * $nd}]
    set h $rppd::head; set ca $rules::Cnt_a
    # EXTBlock over every segment's poly, Rppd.d beyond it, as a cell of its own: Magic writes
    # rppd without it, but keeps what a cell read with `gds readonly true` holds
    set name [dict get $d name]
    set xb [rppd::extblock ${name}_extblock [expr {-$rules::Rppd_d}] [expr {-$h - $rules::Rppd_d}] \
        [expr {($N - 1) * $p + $w + $rules::Rppd_d}] [expr {$l + $h + $rules::Rppd_d}]]
    load $name -silent
    hbt::place $xb 0 0
    set c1 [expr {$l + $rules::Rppd_c}]               ;# top contact row, from the body's end
    set hv [expr {($rules::V1_a + 2 * $rules::V1_c1) / 2.0}]
    # head distances are measured away from the body's end: the pad's Via1 sits this far out
    set dv [expr {$rules::Rppd_c + $ca / 2.0 + 0.07}]
    # segment i's group letter ('' for a dummy) and x
    set segs {}
    for {set i 0} {$i < $N} {incr i} {
        set k [expr {$i - $nd}]
        set g [expr {$k >= 0 && $k < [string length $row] ? [string index $row $k] : ""}]
        lappend segs [list $g [expr {$i * $p}]]
    }
    foreach s $segs {
        lassign $s g x
        tiles::rect pres $x 0 [expr {$x + $w}] $l
        foreach {y0 sy} [list 0 -1 $l 1] {
            rppd::rect poly $x 0 [expr {$x + $w}] $h $y0 $sy
            rppd::rect pc [expr {$x + $rules::Cnt_d}] $rules::Rppd_c [expr {$x + $w - $rules::Cnt_d}] [expr {$rules::Rppd_c + $ca}] $y0 $sy
            rppd::rect m1 $x [expr {$rules::Rppd_c - 0.05}] [expr {$x + $w}] [expr {$dv + $hv + 0.05}] $y0 $sy
        }
    }
    # strings: joins alternate top, bottom, ...; ports at the free heads
    set side {bottom {} top {}}
    foreach g [dict keys $groups] {
        set xs {}
        foreach s $segs {if {[lindex $s 0] eq $g} {lappend xs [lindex $s 1]}}
        set n [llength $xs]
        for {set i 0} {$i < $n - 1} {incr i} {
            dict lappend side [expr {$i % 2 ? "bottom" : "top"}] [list join $g [lindex $xs $i] [lindex $xs [expr {$i + 1}]]]
        }
        lassign [dict get $pins $g] p1 p2
        dict lappend side bottom [list port $p1 [lindex $xs 0]]
        dict lappend side [expr {$n % 2 ? "top" : "bottom"}] [list port $p2 [lindex $xs end]]
    }
    set xr1 [expr {-$hv}]; set xr2 [expr {($N - 1) * $p + $w + $hv}]
    foreach {s y0 sy} [list bottom 0 -1 top $l 1] {
        # tracks: one per group with joins on this side, then one bus per port
        set k 0; set ty [dict create]
        foreach g [dict keys $groups] {
            if {[lsearch -index 1 -exact [lsearch -all -inline -index 0 [dict get $side $s] join] $g] >= 0} {
                dict set ty $g [expr {$dv + 0.85 + $k * 0.9}]; incr k
            }
        }
        foreach it [dict get $side $s] {
            lassign $it kind name xa xb
            if {$kind ne "port"} continue
            dict set ty $name [expr {$dv + 0.85 + $k * 0.9}]; incr k
        }
        foreach it [dict get $side $s] {
            lassign $it kind name xa xb
            set t [dict get $ty $name]
            if {$kind eq "join"} {
                foreach x [list $xa $xb] {rppd::strap [expr {$x + $w / 2.0}] $dv $t $hv $y0 $sy}
                rppd::rect m3 [expr {$xa + $w / 2.0 - $hv}] [expr {$t - 0.25}] [expr {$xb + $w / 2.0 + $hv}] [expr {$t + 0.25}] $y0 $sy
            } else {
                rppd::strap [expr {$xa + $w / 2.0}] $dv $t $hv $y0 $sy
                set ya [expr {$y0 + $sy * ($t - 0.25)}]; set yb [expr {$y0 + $sy * ($t + 0.25)}]
                tiles::pin $name m3 $xr1 $ya $xr2 $yb
            }
        }
        dict set reach $s [expr {$k ? $dv + 0.85 + ($k - 1) * 0.9 + 0.25 : $dv + $hv + 0.05}]
    }
    # the ring, and the dummies' heads joined to it on Metal1
    set m 0.8
    set e [list [expr {$xr1 - $m}] [expr {-[dict get $reach bottom] - $m}] [expr {$xr2 + $m}] [expr {$l + [dict get $reach top] + $m}]]
    lassign $e ex1 ey1 ex2 ey2
    foreach s $segs {
        lassign $s g x
        if {$g ne ""} continue
        foreach {y0 sy} [list 0 -1 $l 1] {
            set a [expr {$x < $p * $nd ? $ex1 : $x}]; set b [expr {$x < $p * $nd ? $x + $w : $ex2}]
            rppd::rect m1 $a [expr {$rules::Rppd_c - 0.05}] $b [expr {$dv + $hv + 0.05}] $y0 $sy
        }
    }
    ring [dict create name ring kind sub width 0.5 enclose $e pins [dict create sub [dict get $pins sub]]]
}

# Write a cell holding one EXTBlock (111/0) rectangle and read it into Magic read-only.
proc rppd::extblock {cell x1 y1 x2 y2} {
    set path [file join $tiles::gdsdir $cell.gds]
    gds::write $path tiles $cell [list [list 111 0 $x1 $y1 $x2 $y2]]
    gds readonly true
    gds rescale false
    gds read $path
    if {$cell ni [cellname list allcells]} {error "rppd_string: $path holds no cell $cell"}
    return $cell
}

# A rectangle of a head, y measured away from the body's end y0 (sy -1 below, 1 above).
proc rppd::rect {type x1 y1 x2 y2 y0 sy} {
    tiles::rect $type $x1 [expr {$y0 + $sy * $y1}] $x2 [expr {$y0 + $sy * $y2}]
}

# A head's Via1 at distance v from the body's end, a Metal2 strap out to the track at distance
# t, and a Via2 onto it.
proc rppd::strap {x v t hv y0 sy} {
    rppd::rect via1 [expr {$x - $hv}] [expr {$v - $hv}] [expr {$x + $hv}] [expr {$v + $hv}] $y0 $sy
    rppd::rect m2 [expr {$x - $hv}] $v [expr {$x + $hv}] $t $y0 $sy
    rppd::rect via2 [expr {$x - $hv}] [expr {$t - $hv}] [expr {$x + $hv}] [expr {$t + $hv}] $y0 $sy
}
