# Layout checker rules: own tests
#   tclsh tiles/tests/check.tcl      (exit 1 on any failure)
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. check lib.tcl]
source [file join $here .. lib gds.tcl]
set fx [file join $here .. .. tests cases check]
# files the tests write go to a folder of their own, not the working directory
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tiles-check-tests-[pid]]
file mkdir $tmp
::tcltest::configure -tmpdir $tmp -verbose {pass error}

# a device: {model x y area {terminal nets}}
proc dev {x y nets {model npn13g2}} {list $model $x $y 1.0 $nets}
set A {bA eA cA}; set B {bB eB cB}; set D {sub sub sub}
proc invariants {fails} {lsort -unique [lmap f $fails {lindex $f 0}]}

# --- centroid
test centroid-exact {ABBA: both centroids at 1.5} -body {
    lc::check_centroid [list [dev 0 0 $A] [dev 1 0 $B] [dev 2 0 $B] [dev 3 0 $A]]
} -result {}
test centroid-one-step-b {B off by exactly one 0.005 um grid step fails} -body {
    invariants [lc::check_centroid [list [dev 0 0 $A] [dev 1.01 0 $B] [dev 2 0 $B] [dev 3 0 $A]]]
} -result centroid
test centroid-one-step-a {A off by one step, the other group, fails the same way} -body {
    invariants [lc::check_centroid [list [dev 0.01 0 $A] [dev 1 0 $B] [dev 2 0 $B] [dev 3 0 $A]]]
} -result centroid
test centroid-order {the same devices listed in the other order give the same failure} -body {
    invariants [lc::check_centroid [lreverse [list [dev 0 0 $A] [dev 1.01 0 $B] [dev 2 0 $B] [dev 3 0 $A]]]]
} -result centroid
test centroid-y {off by one step in y fails} -body {
    invariants [lc::check_centroid [list [dev 0 0 $A] [dev 1 0.01 $B] [dev 2 0 $B] [dev 3 0 $A]]]
} -result centroid
test centroid-aabb {AABB fails} -body {
    invariants [lc::check_centroid [list [dev 0 0 $A] [dev 1 0 $A] [dev 2 0 $B] [dev 3 0 $B]]]
} -result centroid
test centroid-shared-collector {second review, case 5: AABB whose groups share the collector rail fails} -body {
    invariants [lc::check_centroid [list [dev 0 0 {bA eA vdd}] [dev 1 0 {bA eA vdd}] [dev 2 0 {bB eB vdd}] [dev 3 0 {bB eB vdd}]]]
} -result centroid
test centroid-dummies-out {tied-off dummies, placed unevenly, do not count} -body {
    lc::check_centroid [list [dev -5 0 $D] [dev 0 0 $A] [dev 1 0 $B] [dev 2 0 $B] [dev 3 0 $A]]
} -result {}
test centroid-weight {area weights: one big A against two small B at the same centre passes} -body {
    lc::check_centroid [list {npn13g2 1.5 0 2.0 {bA eA cA}} {npn13g2 1 0 1.0 {bB eB cB}} {npn13g2 2 0 1.0 {bB eB cB}}]
} -result {}

# --- dummies
test dummies-row {D A B B A D passes} -body {
    lc::check_dummies [list [dev 0 0 $D] [dev 1 0 $A] [dev 2 0 $B] [dev 3 0 $B] [dev 4 0 $A] [dev 5 0 $D]]
} -result {}
test dummies-left {a signal device at the left end fails} -body {
    set f [lc::check_dummies [list [dev 0 0 $A] [dev 1 0 $B] [dev 2 0 $B] [dev 3 0 $A] [dev 4 0 $D]]]
    list [invariants $f] [lindex $f 0 2]
} -result {dummy 0}
test dummies-right {a signal device at the right end fails} -body {
    set f [lc::check_dummies [list [dev 0 0 $D] [dev 1 0 $A] [dev 2 0 $B] [dev 3 0 $B] [dev 4 0 $A]]]
    list [invariants $f] [lindex $f 0 2]
} -result {dummy 4}
test dummies-column {in a 2-D array a signal device at a column end fails} -body {
    set devs {}
    foreach j {0 1 2} {foreach i {0 1 2} {lappend devs [dev $i $j $D]}}
    lset devs 7 [dev 1 2 $A]
    set f [lc::check_dummies $devs]
    list [invariants $f] [lmap x $f {string match "*column*" [lindex $x 1]}]
} -result {dummy 1}
test dummies-one-row {a single row has no column ends} -body {
    lc::check_dummies [list [dev 0 0 $D] [dev 1 0 $A] [dev 2 0 $D]]
} -result {}

# --- labels
set rects [dict create metal1 {{0 0 1 1}} metal4 {{5 5 9 6}}]
test labels-ok {every port labelled on a metal shape} -body {
    lc::check_labels {a b} {{a metal1 0.2 0.2 0.4 0.4} {b metal4 6 5 8 6}} $rects
} -result {}
test labels-missing {a port without label fails} -body {
    invariants [lc::check_labels {a b} {{a metal1 0.2 0.2 0.4 0.4}} $rects]
} -result label
test labels-not-metal {a label on a well fails} -body {
    lindex [lc::check_labels {a} {{a pwell 0.2 0.2 0.4 0.4}} $rects] 0 1
} -result {label a is on pwell, not on metal}
test labels-unattached {a label beside its metal fails} -body {
    lindex [lc::check_labels {a} {{a metal1 3 3 3.1 3.1}} $rects] 0 1
} -result {label a lies on no metal1 shape}

# --- rings: a 10 x 10 um square loop of 0.5 um tap, contacts on every side
proc loop {{gap 0}} {
    set taps [list {-0.5 -0.5 10.5 0} {-0.5 -0.5 0 10.5} {10 -0.5 10.5 10.5}]
    if {$gap > 0} {
        lappend taps [list -0.5 10 4 10.5] [list [expr {4 + $gap}] 10 10.5 10.5]
    } else {lappend taps {-0.5 10 10.5 10.5}}
    return $taps
}
set conts {{-0.33 4 -0.17 4.16} {10.17 4 10.33 4.16} {4 -0.33 4.16 -0.17} {4 10.17 4.16 10.33}}
proc sub_probe {x y} {return sub}
proc vdd_probe {x y} {return vdd}
set inside [list [dev 5 5 $A]]
test ring-ok {a closed, tapped loop around the device passes} -body {
    lc::check_ring [loop] $conts $inside 1 sub sub_probe
} -result {}
test ring-gap {a gap one contact wide (0.16 um) in one side: ring open} -body {
    lindex [lc::check_ring [loop 0.16] [lrange $conts 0 2] $inside 1 sub sub_probe] 0 1
} -match glob -result {ring open*}
test ring-device-outside {a device outside the loop: ring open} -body {
    lindex [lc::check_ring [loop] $conts [list [dev 15 5 $A]] 1 sub sub_probe] 0 1
} -match glob -result {ring open: device npn13g2 lies outside the ring}
test ring-none {no tap contact where the dict asks for a ring: no ring} -body {
    lindex [lc::check_ring [loop] {} $inside 1 sub sub_probe] 0 1
} -match glob -result {no ring*}
test ring-not-asked {no ring where none is asked for passes} -body {
    lc::check_ring {} {} $inside 0 sub sub_probe
} -result {}
test ring-untapped {a side without contact: ring untapped} -body {
    lindex [lc::check_ring [loop] [lrange $conts 1 end] $inside 1 sub sub_probe] 0 1
} -result {ring untapped: the left side has no contact}
test ring-inner-contact {a contact on an inner strip near the side, not on it: untapped} -body {
    set taps [concat [loop] {{0 2 10 2.5}}]
    set c [lreplace $conts 0 0 {0.1 2.17 0.26 2.33}]
    lindex [lc::check_ring $taps $c $inside 1 sub sub_probe] 0 1
} -result {ring untapped: the left side has no contact}
test ring-wrong-net {contacts that reach another label: ring untapped} -body {
    invariants [lc::check_ring [loop] $conts $inside 1 sub vdd_probe]
} -result ring

# --- MOS fingers: source and drain come in either order; rows end in dummies, columns need not
set nA {din vss din}; set nB {din vss dout}; set nD {vss vss vss}
proc mdev {x y nets} {list sg13_lv_nmos $x $y 2.0 $nets}
test mos-sd-order {fingers facing either way form one group: ABBA passes} -body {
    lc::check_centroid [list [mdev 0 0 {din vss din}] [mdev 1 0 {din din vss}] [mdev 2 0 {din vss dout}] \
        [mdev 3 0 {din dout vss}] [mdev 4 0 {din vss dout}] [mdev 5 0 {din dout vss}] [mdev 6 0 {din vss din}] [mdev 7 0 {din din vss}]]
} -result {}
test mos-aabb {fingers of AABB, either way round, fail} -body {
    invariants [lc::check_centroid [list [mdev 0 0 {din vss din}] [mdev 1 0 {din din vss}] [mdev 2 0 {din vss dout}] [mdev 3 0 {din dout vss}]]]
} -result centroid
test mos-bbaa {the other order, BBAA, fails the same way} -body {
    invariants [lc::check_centroid [list [mdev 0 0 {din vss dout}] [mdev 1 0 {din dout vss}] [mdev 2 0 {din vss din}] [mdev 3 0 {din din vss}]]]
} -result centroid
test mos-npn-terminals-kept {an npn13G2's terminals are not sorted: base and collector swapped is another group} -body {
    dict size [lc::groups [list [dev 0 0 {bA eA cA}] [dev 1 0 {cA eA bA}]]]
} -result 2
test mos-two-rows {two MOS rows ending in dummies pass: their columns end on buses, not dummies} -body {
    lc::check_dummies [list [mdev 0 0 $nD] [mdev 1 0 $nA] [mdev 2 0 $nB] [mdev 3 0 $nD] \
        [mdev 0 5 $nD] [mdev 1 5 $nB] [mdev 2 5 $nA] [mdev 3 5 $nD]]
} -result {}
test mos-row-end {a MOS row whose right end carries signal fails} -body {
    invariants [lc::check_dummies [list [mdev 0 0 $nD] [mdev 1 0 $nA] [mdev 2 0 $nB] [mdev 3 0 $nA]]]
} -result dummy
test mos-row-end-left {the same at the left end fails} -body {
    invariants [lc::check_dummies [list [mdev 0 0 $nA] [mdev 1 0 $nB] [mdev 2 0 $nA] [mdev 3 0 $nD]]]
} -result dummy

# --- well rings: the same loop rules, their messages named
test well-ring-ok {a closed, tapped well loop passes} -body {
    lc::check_ring [loop] $conts $inside 1 vdd vdd_probe well
} -result {}
test well-ring-gap {a gap in one side: well ring open} -body {
    lindex [lc::check_ring [loop 0.16] [lrange $conts 0 2] $inside 1 vdd vdd_probe well] 0 1
} -match glob -result {well ring open*}
test well-ring-none {no ntap contact where a well ring is asked for} -body {
    lindex [lc::check_ring [loop] {} $inside 1 vdd vdd_probe well] 0 1
} -match glob -result {no well ring*}
test well-ring-net {a well ring whose contacts reach the substrate's label: untapped} -body {
    lindex [lc::check_ring [loop] $conts $inside 1 vdd sub_probe well] 0 1
} -match glob -result {well ring untapped: the left side's contacts reach no label vdd*}

# --- resistor strings: segments in series through unlabelled nets are one group
proc rdev {x nets} {list rppd $x 0 1.0 $nets}
test res-strings-abba {two strings A (a1-a2) and B (b1-b2), row ABBA: two groups, centroids equal} -body {
    set d [list [rdev 0 {vss vss}] [rdev 1 {a1 n1#}] [rdev 2 {b1 m1#}] [rdev 3 {m1# b2}] [rdev 4 {n1# a2}] [rdev 5 {vss vss}]]
    list [dict size [lc::groups $d]] [lc::check_centroid $d] [lc::check_dummies $d]
} -result {2 {} {}}
test res-strings-aabb {strings AABB: the centroids differ} -body {
    set d [list [rdev 1 {a1 n1#}] [rdev 2 {n1# a2}] [rdev 3 {b1 m1#}] [rdev 4 {m1# b2}]]
    invariants [lc::check_centroid $d]
} -result centroid
test res-strings-bbaa {the other order, BBAA, fails the same way} -body {
    set d [list [rdev 1 {b1 m1#}] [rdev 2 {m1# b2}] [rdev 3 {a1 n1#}] [rdev 4 {n1# a2}]]
    invariants [lc::check_centroid $d]
} -result centroid
test res-strings-labelled {a labelled middle node splits a string: segments joined only through ports are apart} -body {
    dict size [lc::groups [list [rdev 1 {a1 mid}] [rdev 2 {mid a2}]]]
} -result 2

# --- merging the taps, which come back from the GDS cut by every contact
test merge-strip {a strip cut into pieces around its contacts merges into one rectangle} -body {
    lc::merge {{0 0 0.5 1} {0 1 0.1 1.2} {0.1 1 0.4 1.2} {0.4 1 0.5 1.2} {0 1.2 0.5 3}}
} -result {{0 0 0.5 3}}
test merge-apart {rectangles that do not touch stay apart} -body {
    lsort [lc::merge {{0 0 1 1} {2 0 3 1}}]
} -result {{0 0 1 1} {2 0 3 1}}
test merge-ring {a loop cut into many pieces still floods as a closed ring} -body {
    set taps {}
    for {set y -0.5} {$y < 10.5} {set y [expr {$y + 0.25}]} {
        lappend taps [list -0.5 $y 0 [expr {$y + 0.25}]] [list 10 $y 10.5 [expr {$y + 0.25}]]
    }
    lappend taps {-0.5 -0.5 10.5 0} {-0.5 10 10.5 10.5}
    list [llength [lc::merge $taps]] [lc::check_ring $taps $conts $inside 1 sub sub_probe]
} -result {4 {}}
test merge-ring-gap {the same with a gap in the top side: ring open} -body {
    set taps {}
    for {set y -0.5} {$y < 10.5} {set y [expr {$y + 0.25}]} {
        lappend taps [list -0.5 $y 0 [expr {$y + 0.25}]] [list 10 $y 10.5 [expr {$y + 0.25}]]
    }
    lappend taps {-0.5 -0.5 10.5 0} {-0.5 10 4 10.5} {4.16 10 10.5 10.5}
    lindex [lc::check_ring $taps [lrange $conts 0 2] $inside 1 sub sub_probe] 0 1
} -match glob -result {ring open*}

# --- readers: own cases, and inputs that must fail
test ext-pair {the hbt_pair extraction: six devices, terminals base, emitter, collector} -body {
    set d [lc::read_ext [file join $fx pair.ext] 0.01]
    list [llength $d] [lindex $d 1 4] [format %.3f [lindex $d 1 1]] [format %.4f [lindex $d 1 3]]
} -result {6 {bA a_4633_n90# cA} 22.185 0.0630}
test ext-digit-net {a net whose name starts with a digit keeps its place among the terminals} -body {
    set p [file join [::tcltest::temporaryDirectory] digit.ext]
    set f [open $p w]
    puts $f "scale 1000 1 0.5"
    puts $f {device msubckt npn13g2 0 0 1 1 w1=180 l1=14 "sub" "1v5" 0 0 "e#" 0 2520,388 "vdd" 0 0}
    close $f
    lindex [lc::read_ext $p 0.01] 0 4
} -cleanup {file delete $p} -result {1v5 e# vdd}
test ext-resistor {an rppd's body node is dropped: its terminals are its two ends} -body {
    set p [file join [::tcltest::temporaryDirectory] res.ext]
    set f [open $p w]
    puts $f "scale 1000 1 0.5"
    puts $f {device rsubckt rppd 0 0 1 1 w=200 l=2000 "vss" "a_0_0#" 0 0 "a1" 200 17200,572 "n1#" 200 17200,572}
    close $f
    lindex [lc::read_ext $p 0.01] 0 4
} -cleanup {file delete $p} -result {a1 n1#}
test ext-missing {a missing extraction fails} -body {
    lc::read_ext [file join $fx nothing.ext] 0.01
} -returnCodes error -match glob -result {no extraction:*}
test ext-empty {an extraction without scale or device fails} -body {
    lc::read_ext [file join $fx empty.ext] 0.01
} -returnCodes error -match glob -result {*empty or garbled extraction*}
test ext-garbled {a garbled device line fails} -body {
    lc::read_ext [file join $fx garbled.ext] 0.01
} -returnCodes error -match glob -result {*unreadable line*}
test mag-ring {a .mag with magscale 1 2: coordinates in 0.005 um, labels read} -body {
    set m [lc::read_mag [file join $fx ring.mag] 0.01]
    list [dict get $m scale] [dict get $m rects metal1] [lindex [dict get $m labels] 0 0]
} -result {0.005 {{-0.5 -0.5 5.5 0.0}} sub}
test mag-garbled {a garbled rectangle fails} -body {
    lc::read_mag [file join $fx garbled.mag] 0.01
} -returnCodes error -match glob -result {*unreadable line*}
test mag-missing {a missing layout fails} -body {
    lc::read_mag [file join $fx nothing.mag] 0.01
} -returnCodes error -match glob -result {no layout read back*}
test ports-continued {ports over a continuation line} -body {
    lc::read_ports [file join $fx ports.spice] two
} -result {a b c sub}
test ports-unknown {an unknown cell fails} -body {
    lc::read_ports [file join $fx ports.spice] three
} -returnCodes error -match glob -result {*holds no .subckt three}

# files of the tests below: a folder beside tcltest's own
set work $tmp-work
file mkdir $work

# --- TRANS: a 4.9 x 5.31 um box at the origin; a 2 x 2 um shape beside it
set T {{0 0 4.9 5.31}}
proc shape {type x1 y1 x2 y2} {dict create $type [list [list $x1 $y1 $x2 $y2]]}
proc trans {rects {boxes ""}} {
    if {$boxes eq ""} {set boxes $::T}
    lmap f [lc::check_trans $boxes $rects] {lrange $f 1 3}
}
test trans-left-in {TopMetal1 4.85 um left of TRANS fails} -body {
    trans [shape metal6 -6.85 1 -4.85 3]
} -result {{{TopMetal1 at 4.85 um from TRANS} -4.85 2.0}}
test trans-left-out {TopMetal1 4.95 um left of TRANS passes} -body {
    trans [shape metal6 -6.95 1 -4.95 3]
} -result {}
test trans-right-in {4.85 um right fails} -body {
    trans [shape metal6 9.75 1 11.75 3]
} -result {{{TopMetal1 at 4.85 um from TRANS} 9.75 2.0}}
test trans-right-out {4.95 um right passes} -body {
    trans [shape metal6 9.85 1 11.85 3]
} -result {}
test trans-below-in {4.85 um below fails} -body {
    trans [shape metal6 1 -6.85 3 -4.85]
} -result {{{TopMetal1 at 4.85 um from TRANS} 2.0 -4.85}}
test trans-below-out {4.95 um below passes} -body {
    trans [shape metal6 1 -6.95 3 -4.95]
} -result {}
test trans-above-in {4.85 um above fails} -body {
    trans [shape metal6 1 10.16 3 12.16]
} -result {{{TopMetal1 at 4.85 um from TRANS} 2.0 10.16}}
test trans-above-out {4.95 um above passes} -body {
    trans [shape metal6 1 10.26 3 12.26]
} -result {}
test trans-exact {exactly 4.9 um away passes} -body {
    trans [shape metal7 -6.9 1 -4.9 3]
} -result {}
test trans-corner-in {a box distance: 4.85 um off in both x and y (6.86 um straight) fails} -body {
    trans [shape metal6 -6.85 -6.85 -4.85 -4.85]
} -result {{{TopMetal1 at 4.85 um from TRANS} -4.85 -4.85}}
test trans-corner-out {3 um off in x and 4.95 um in y passes: the larger gap counts} -body {
    trans [shape metal6 -5 -6.95 -3 -4.95]
} -result {}
test trans-names {each kept-out type by its layer's name} -body {
    set r [dict create]
    foreach t {mimcap mimcapcontact metal5 via5 metal6 via6 metal7} {dict set r $t {{-3 1 -2 2}}}
    lsort [lmap f [trans $r] {lindex $f 0}]
} -result {{MIM at 2 um from TRANS} {Metal5 at 2 um from TRANS} {TopMetal1 at 2 um from TRANS} {TopMetal2 at 2 um from TRANS} {TopVia1 at 2 um from TRANS} {TopVia2 at 2 um from TRANS} {Vmim at 2 um from TRANS}}
test trans-mim-over {a MIM over TRANS fails} -body {
    trans [shape mimcap 1 1 3 3]
} -result {{{MIM over TRANS} 2.0 2.0}}
test trans-touch {TopMetal2 touching the TRANS edge is 0 um away} -body {
    trans [shape metal7 -2 1 0 3]
} -result {{{TopMetal2 at 0 um from TRANS} 0.0 2.0}}
test trans-worst {of two TopMetal1 shapes near one TRANS the nearer is named} -body {
    trans [dict create metal6 {{-6 1 -4 3} {-4 1 -2 3}}]
} -result {{{TopMetal1 at 2 um from TRANS} -2 2.0}}
test trans-worst-order {the same shapes in the other order} -body {
    trans [dict create metal6 {{-4 1 -2 3} {-6 1 -4 3}}]
} -result {{{TopMetal1 at 2 um from TRANS} -2 2.0}}
test trans-two-boxes {one shape between two TRANS: one failure per TRANS, nearest first in file order} -body {
    trans [shape metal6 7 1 9 3] {{0 0 4.9 5.31} {12 0 16.9 5.31}}
} -result {{{TopMetal1 at 2.1 um from TRANS} 7 2.0} {{TopMetal1 at 3 um from TRANS} 9 2.0}}
test trans-two-boxes-order {the TRANS listed in the other order} -body {
    trans [shape metal6 7 1 9 3] {{12 0 16.9 5.31} {0 0 4.9 5.31}}
} -result {{{TopMetal1 at 3 um from TRANS} 9 2.0} {{TopMetal1 at 2.1 um from TRANS} 7 2.0}}
test trans-poly-over {poly over TRANS fails (npnG2.b)} -body {
    trans [shape poly 1 1 2 2]
} -result {{{poly over TRANS (npnG2.b: only connecting metal, Metal1 to Metal4)} 1.5 1.5}}
test trans-via4-over {Via4 over TRANS fails: the connecting metal ends at Metal4} -body {
    lindex [trans [shape via4 1 1 2 2]] 0 0
} -result {via4 over TRANS (npnG2.b: only connecting metal, Metal1 to Metal4)}
test trans-connecting {the npn13G2's own types and Metal1 to Metal4 over TRANS pass} -body {
    set r [dict create]
    foreach t {pbase nemitter gemitterc pbasec ndiff ndiffc pwell metal1 via1 metal2 via2 metal3 via3 metal4} {dict set r $t {{1 1 2 2}}}
    trans $r
} -result {}
test trans-beside {poly and Metal5-free layers beside TRANS, not over it, pass} -body {
    trans [dict create poly {{-1 1 0 2}} ptapdiff {{-3 -3 -2.5 8}}]
} -result {}
test trans-union {a tie of 400 tiles beside one TRANS and poly over another: only the poly is named} -body {
    set tie {}
    for {set i 0} {$i < 400} {incr i} {lappend tie [list [expr {-1.0 + $i * 0.05}] -1.0 [expr {-0.95 + $i * 0.05}] -0.5]}
    trans [dict create psubdiff $tie poly {{21 1 22 2}}] {{0 0 4.9 5.31} {20 0 24.9 5.31}}
} -result {{{poly over TRANS (npnG2.b: only connecting metal, Metal1 to Metal4)} 21.5 1.5}}
test trans-none {no TRANS: nothing to keep away from} -body {
    lc::check_trans {} [shape metal6 0 0 1 1]
} -result {}

# --- GDS: TRANS read through placements
# a library of cells {name {elements}}: {box LAYER DT x1 y1 x2 y2}, {sref CELL x y ANGLE REFLECT},
# {aref CELL COLS ROWS x0 y0 xc yc xr yr}; coordinates in nm
proc gds_lib {path cells} {
    set date [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set out [gds::_rec 0x00 0x02 [binary format S 600]]
    append out [gds::_rec 0x01 0x02 $date] [gds::_rec 0x02 0x06 [gds::_ascii lib]]
    append out [gds::_rec 0x03 0x05 "[gds::_real8 1e-3][gds::_real8 1e-9]"]
    foreach {name elements} $cells {
        append out [gds::_rec 0x05 0x02 $date] [gds::_rec 0x06 0x06 [gds::_ascii $name]]
        foreach e $elements {
            set args [lassign $e kind]
            switch -- $kind {
                box {
                    lassign $args l d x1 y1 x2 y2
                    append out [gds::_rec 0x08 0x00 ""] [gds::_rec 0x0D 0x02 [binary format S $l]] \
                        [gds::_rec 0x0E 0x02 [binary format S $d]] \
                        [gds::_rec 0x10 0x03 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
                }
                sref {
                    lassign $args cell x y angle reflect
                    append out [gds::_rec 0x0A 0x00 ""] [gds::_rec 0x12 0x06 [gds::_ascii $cell]] \
                        [gds::_rec 0x1A 0x01 [binary format S [expr {$reflect ? 0x8000 : 0}]]] \
                        [gds::_rec 0x1C 0x05 [gds::_real8 $angle]] [gds::_rec 0x10 0x03 [binary format II $x $y]]
                }
                aref {
                    lassign $args cell c r x0 y0 xc yc xr yr
                    append out [gds::_rec 0x0B 0x00 ""] [gds::_rec 0x12 0x06 [gds::_ascii $cell]] \
                        [gds::_rec 0x13 0x02 [binary format SS $c $r]] \
                        [gds::_rec 0x10 0x03 [binary format I6 [list $x0 $y0 $xc $yc $xr $yr]]]
                }
            }
            append out [gds::_rec 0x11 0x00 ""]
        }
        append out [gds::_rec 0x07 0x00 ""]
    }
    append out [gds::_rec 0x04 0x00 ""]
    set f [open $path wb]; puts -nonewline $f $out; close $f
}
set unit {box 26 0 -2450 -2430 2450 2880 box 1 0 -3150 -3130 3150 3580}
set lib [list unit [list [concat box [lrange $unit 1 6]] [concat box [lrange $unit 8 13]]] \
    pair {{sref unit 0 0 0 0} {sref unit 20000 0 90 0} {sref unit 40000 0 0 1}} \
    top {{sref pair 0 100000 0 0} {aref unit 3 2 0 0 18000 0 0 20000} {box 26 0 -500 -500 500 500}}]
set gdsfile [file join $work lib.gds]
gds_lib $gdsfile $lib
test gds-unit {one cell: its TRANS, not its Activ} -body {
    lc::read_gds_boxes $gdsfile unit 26 0
} -result {{-2.45 -2.43 2.45 2.88}}
test gds-placed {placements moved, turned 90 degrees and mirrored in x} -body {
    lc::read_gds_boxes $gdsfile pair 26 0
} -result {{-2.45 -2.43 2.45 2.88} {17.12 -2.45 22.43 2.45} {37.55 -2.88 42.45 2.43}}
test gds-array {an array of 3 x 2 and a cell two levels down: ten boxes} -body {
    set b [lc::read_gds_boxes $gdsfile top 26 0]
    set low {{-0.5 -0.5 0.5 0.5} {-2.45 -2.43 2.45 2.88} {3.55 -2.43 8.45 2.88} {9.55 -2.43 14.45 2.88}
             {-2.45 7.57 2.45 12.88} {3.55 7.57 8.45 12.88} {9.55 7.57 14.45 12.88}}
    set high {{-2.45 97.57 2.45 102.88} {17.12 97.55 22.43 102.45} {37.55 97.12 42.45 102.43}}
    expr {[lsort $b] eq [lsort [concat $low $high]]}
} -result 1
test gds-writer {a unit written by the library's own writer (gds::write) reads back} -body {
    set p [file join $work unit.gds]
    gds::write $p tiles u [list {26 0 -2.45 -2.43 2.45 2.88} {63 0 text npn13G2 0 2.31} {1 20 poly {0 0 1 0 1 1 0 1}}]
    list [lc::read_gds_boxes $p u 26 0] [lc::read_gds_boxes $p u 1 20]
} -result {{{-2.45 -2.43 2.45 2.88}} {{0.0 0.0 1.0 1.0}}}
test gds-no-cell {a cell the file does not hold fails} -body {
    lc::read_gds_boxes $gdsfile nothing 26 0
} -returnCodes error -match glob -result {*holds no cell nothing}
test gds-missing {a missing GDS fails} -body {
    lc::read_gds_boxes [file join $work none.gds] top 26 0
} -returnCodes error -match glob -result {no GDS:*}
test gds-truncated {a GDS cut short fails} -body {
    set f [open $gdsfile rb]; set data [read $f]; close $f
    set p [file join $work cut.gds]
    set f [open $p wb]; puts -nonewline $f [string range $data 0 200]; close $f
    lc::read_gds_boxes $p top 26 0
} -returnCodes error -match glob -result {*garbled GDS*}
test gds-garbage {a file that is no GDS fails} -body {
    set p [file join $work text.gds]
    set f [open $p w]; puts $f "magic\ntech ihp-sg13g2"; close $f
    lc::read_gds_boxes $p top 26 0
} -returnCodes error -match glob -result {*garbled GDS*}

# --- a child's box from its use: moved, turned, arrayed
test mag-uses {uses of a .mag: a plain one, one turned 90 degrees, an array of 3 in x} -body {
    set p [file join $work uses.mag]
    set f [open $p w]
    puts $f "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0"
    puts $f "use qa  qa_0\ntimestamp 0\ntransform 1 0 2000 0 1 0\nbox -100 -100 1000 500"
    puts $f "use qb  qb_0\ntimestamp 0\ntransform 0 -1 0 1 0 0\nbox 0 0 1000 500"
    puts $f "use qc  qc_0\narray 0 2 1200 0 0 0\ntimestamp 0\ntransform 1 0 0 0 1 4000\nbox 0 0 1000 500"
    puts $f "<< end >>"
    close $f
    dict get [lc::read_mag $p 0.01] uses
} -result {{qa qa_0 {9.5 -0.5 15.0 2.5}} {qb qb_0 {-2.5 0.0 0.0 5.0}} {qc qc_0 {0.0 20.0 17.0 22.5}}}
test mag-use-garbled {a use without a readable box fails} -body {
    set p [file join $work usebad.mag]
    set f [open $p w]; puts $f "magic\nuse qa qa_0\ntransform 1 0 x 0 1 0\nbox 0 0 1 1"; close $f
    lc::read_mag $p 0.01
} -returnCodes error -match glob -result {*unreadable line*}

# --- devices by child array
set kids {{qa qa_0 {0 0 10 10}} {qb qb_0 {20 0 30 10}} {qn qn_0 {22 2 28 8}}}
test assign-boxes {devices go to the array that holds them, the smallest of nested boxes, the rest to the top cell} -body {
    lmap g [lc::assign [list [dev 1 1 $A] [dev 21 1 $A] [dev 25 5 $A] [dev 15 5 $A]] $kids] {
        list [lindex $g 0] [lmap d [lindex $g 2] {lindex $d 1}]
    }
} -result {{{} 15} {qa_0 1} {qb_0 21} {qn_0 25}}
test assign-kinds {a MIM unit over a smaller MOS array goes to the MIM array, the MOS finger to the mirror} -body {
    set k {{cm cm_0 {0 0 100 100}} {mn mn_0 {10 10 30 20}}}
    set d [list [dev 15 15 {t b} cap_cmim] [dev 16 15 {g s d} sg13_lv_nmos] [dev 50 50 {t b} cap_cmim]]
    lmap g [lc::assign $d $k {cm mim_array mn mirror}] {
        list [lindex $g 0] [lmap d [lindex $g 2] {lindex $d 0}]
    }
} -result {{{} {}} {cm_0 {cap_cmim cap_cmim}} {mn_0 sg13_lv_nmos}}
test assign-kinds-unknown {a child of no known generator takes any device, as without kinds} -body {
    set k {{cm cm_0 {0 0 100 100}} {mn mn_0 {10 10 30 20}}}
    set d [list [dev 15 15 {t b} cap_cmim]]
    lmap g [lc::assign $d $k {cm mim_array}] {llength [lindex $g 2]}
} -result {0 0 1}
test assign-flat {no child array: every device in the top cell, as before} -body {
    set d [list [dev 0 0 $A] [dev 1 0 $B]]
    expr {[lc::assign $d {}] eq [list [list "" "" $d]]}
} -result 1
# one row of an array: D, then the groups' letters, then D, from x
proc row {x letters nets} {
    set out [list [dev $x 1 $::D]]
    foreach g [split $letters ""] {incr x; lappend out [dev $x 1 [dict get $nets $g]]}
    lappend out [dev [incr x] 1 $::D]
}
set qa [list A $A B $B]
set qb {A {b2A e2A c2A} B {b2B e2B c2B}}
test groups-per-array {ABBA in one array and AABB in another: only the second fails, named} -body {
    set d [concat [row 0 ABBA $qa] [row 20 AABB $qb]]
    lmap f [lc::check_groups [lc::assign $d $kids]] {list [lindex $f 0] [regexp -inline {^in [^:]*:} [lindex $f 1]]}
} -result {{centroid {{in qb_0:}}}}
test groups-per-array-order {the other way round: only the first fails} -body {
    set d [concat [row 0 AABB $qa] [row 20 ABBA $qb]]
    lmap f [lc::check_groups [lc::assign $d $kids]] {list [lindex $f 0] [regexp -inline {^in [^:]*:} [lindex $f 1]]}
} -result {{centroid {{in qa_0:}}}}
test groups-whole-cell {two ABBA arrays pass each on its own; checked as one flat cell, the second array's groups are off the first's} -body {
    set d [concat [row 0 ABBA $qa] [row 20 ABBA $qb]]
    list [lc::check_groups [lc::assign $d $kids]] [invariants [lc::check_groups [lc::assign $d {}]]]
} -result {{} centroid}

# --- rings of several arrays: two 10 x 10 um loops, 20 um apart
proc moved {rects dx} {lmap r $rects {lassign $r a b c d; list [expr {$a + $dx}] $b [expr {$c + $dx}] $d}}
set taps2 [concat [loop] [moved [loop] 20]]
set conts2 [concat $conts [moved $conts 20]]
set boxes2 {{-1 -1 11 11} {19 -1 31 11}}
proc nets_probe {x y} {expr {$x < 15 ? {qa_0.sub sub} : {mn_0.vss vss}}}
proc specs {{asks {1 1}} {devs ""}} {
    if {$devs eq ""} {set devs [list [list [dev 5 5 $::A]] [list [dev 25 5 $::A]]]}
    list [list "" "" 0 sub {}] \
        [list qa_0 [lindex $::boxes2 0] [lindex $asks 0] {sub qa_0.sub} [lindex $devs 0]] \
        [list mn_0 [lindex $::boxes2 1] [lindex $asks 1] {vss mn_0.vss} [lindex $devs 1]]
}
test rings-arrays {two closed, tapped loops, each on its own supply, pass} -body {
    lc::check_rings $taps2 $conts2 [specs] nets_probe
} -result {}
test rings-wrong-supply {a loop on the other array's supply: untapped, that array named} -body {
    set s [lreplace [specs] 2 2 [lreplace [lindex [specs] 2] 3 3 {vdd mn_0.vdd}]]
    lsort -unique [lmap f [lc::check_rings $taps2 $conts2 $s nets_probe] {regsub {: the .*} [lindex $f 1] ""}]
} -result {{in mn_0: ring untapped}}
test rings-one-open {a gap in the second loop: its device is outside, the first loop still passes} -body {
    set t [concat [loop] [moved [loop 0.16] 20]]
    lmap f [lc::check_rings $t [lrange $conts2 0 6] [specs] nets_probe] {lindex $f 1}
} -result {{in mn_0: ring open: device npn13g2 lies outside the ring}}
test rings-no-ring {an array that asks for a ring with no contact in its box: no ring, named} -body {
    lmap f [lc::check_rings [loop] $conts [specs] nets_probe] {lindex $f 1}
} -result {{in mn_0: no ring: no sub tap contact in the array} {in mn_0: ring open: device npn13g2 lies outside the ring}}
test rings-shared {one loop around both arrays, in neither's box: it reaches one of their supplies} -body {
    set big [list {-2.5 -2.5 32.5 -2} {-2.5 12 32.5 12.5} {-2.5 -2 -2 12} {32 -2 32.5 12}]
    set c [list {-2.33 5 -2.17 5.16} {32.17 5 32.33 5.16} {15 -2.33 15.16 -2.17} {15 12.17 15.16 12.33}]
    set s [specs]
    lset s 1 1 {-3 -3 16 13}; lset s 2 1 {14 -3 33 13}
    list [lc::check_rings $big $c $s nets_probe] [lc::loop_owner {-2.5 -2.5 32.5 12.5} $s]
} -result {{} {{} {mn_0.vss qa_0.sub sub vss}}}
test rings-top {a loop in no array's box takes the top cell's own supply} -body {
    set big [list {-2.5 -2.5 32.5 -2} {-2.5 12 32.5 12.5} {-2.5 -2 -2 12} {32 -2 32.5 12}]
    set s [lreplace [specs {0 0}] 0 0 {"" "" 1 gnd {}}]
    lc::loop_owner {-2.5 -2.5 32.5 12.5} $s
} -result {{} gnd}
test ring-specs {a PMOS in an array with a well ring is left to that ring; child supplies also by their flattened name} -body {
    set d [list [list sg13_lv_pmos 25 5 1.0 {g vdd d}] [list sg13_lv_nmos 5 5 1.0 {g vss d}]]
    set g [lc::assign $d {{mp mp_0 {20 0 30 10}}}]
    set r {top {sub vss} mp {well vdd}}
    list [lmap s [lc::ring_specs $g {{mp mp_0 {20 0 30 10}}} $r top sub] {list [lindex $s 2] [lindex $s 3] [llength [lindex $s 4]]}] \
         [lmap s [lc::ring_specs $g {{mp mp_0 {20 0 30 10}}} $r top well] {list [lindex $s 2] [lindex $s 3] [llength [lindex $s 4]]}]
} -result {{{1 vss 1} {0 {sub mp_0.sub} 0}} {{0 sub 0} {1 {vdd mp_0.vdd} 1}}}

# --- the probe's memory of nets: points on shapes of one type
test index-hit {a point on a shape of the type, on its edge, on another type, in the next bin} -body {
    set i [lc::index {metal1 {{0 0 25 1}} via1 {{2 2 3 3}}}]
    list [lc::hit $i metal1 12 0.5] [lc::hit $i metal1 25 1] [lc::hit $i via1 12 0.5] [lc::hit $i metal1 12 1.5] [lc::hit $i ndiffc 2.5 2.5]
} -result {1 1 0 0 0}

# --- net names as the extraction gives them
test ext-names {node names and their equivalents map to the node} -body {
    set p [file join $work names.ext]
    set f [open $p w]
    puts $f {substrate "vss" 0 0 15591 -300 m1 0 0}
    puts $f {equiv "vss" "sub"}
    puts $f {equiv "vss" "composite_qa_0.sub"}
    puts $f {node "qa_eA" 12 2718.05 -520 1516 m4 0 0}
    puts $f {equiv "qa_eA" "composite_qa_0.qa_eA"}
    close $f
    set n [lc::ext_names $p]
    list [lc::net_name {composite_qa_0.sub sub} $n] [lc::net_name {composite_qa_0.qa_eA qa_eA} $n] \
         [lc::net_name {eA} $n] [lc::net_name {qa_eA vss} $n]
} -result {vss qa_eA eA qa_eA+vss}

# --- what the cell files ask for
set cells [file join $here .. cells]
set comp [file join $here composite composite.tcl]
test dict-flat {a flat cell: its own cell and ring, as before} -body {
    list [lc::dict_of [file join $cells hbt_pair.tcl] hbt_pair] [lc::dict_of [file join $cells mirror_hvp.tcl] mirror_hvp]
} -result {{cells hbt_pair rings {hbt_pair {sub sub}} kinds {hbt_pair hbt_array}} {cells mirror_hvp rings {mirror_hvp {well vdd}} kinds {mirror_hvp mirror}}}
test dict-load {ring and mos_unit draw into the cell loaded last} -body {
    lc::dict_of [file join $cells ring_well.tcl] ring_well
} -result {cells {} rings {ring_well {well well}} kinds {}}
test dict-composite {the composite case: source of its dict file, Magic's commands, its own loops; four arrays} -body {
    lc::dict_of $comp composite
} -result {cells {composite_mn composite_mp composite_qa composite_qb} rings {composite_qa {sub sub} composite_qb {sub sub} composite_mn {sub vss} composite_mp {well vdd}} kinds {composite_qa hbt_array composite_qb hbt_array composite_mn mirror composite_mp mirror}}
test dict-relative {a cell file named by a relative path from another folder} -body {
    set here0 [pwd]
    cd [file join $here .. ..]
    set r [dict get [lc::dict_of tiles/tests/composite/composite.tcl composite] cells]
    cd $here0
    set r
} -result {composite_mn composite_mp composite_qa composite_qb}
proc cellfile {name text} {
    set p [file join $::work $name.tcl]
    set f [open $p w]; puts $f $text; close $f
    return $p
}
test dict-top-ring {a ring drawn after the top cell is loaded is the top cell's} -body {
    lc::dict_of [cellfile top1 {
        mirror {name m1 device sg13_lv_nmos ring sub pins {A a B b s vss}}
        load top1 -silent
        box 0um 0um 0um 0um
        getcell m1 child 0 0
        ring {name r kind sub width 0.5 enclose {0 0 4 4} pins {sub gnd}}
        tiles::rect m1 0 0 1 1
    }] top1
} -result {cells m1 rings {m1 {sub vss} top1 {sub gnd}} kinds {m1 mirror}}
test dict-magic-answer {a cell file that divides by a Magic answer stops, named} -body {
    lc::dict_of [cellfile bad1 {
        hbt_array {name q ring sub pins {sub sub}}
        lassign [box values] x1 y1 x2 y2
        set pitch [expr {10 / ($x2 - $x1)}]
    }] bad1
} -returnCodes error -match glob -result {*bad1.tcl stops when read with the generators stubbed:*divide by zero}
test dict-no-generator {a cell file that calls no generator fails} -body {
    lc::dict_of [cellfile bad2 {load bad2; box 0um 0um 1um 1um; paint m1}] bad2
} -returnCodes error -match glob -result {*calls no generator}
test dict-not-dict {a generator given no dict fails} -body {
    lc::dict_of [cellfile bad3 {mirror {name}}] bad3
} -returnCodes error -match glob -result {*mirror takes no dict*}
test dict-no-file-delete {the cell file cannot delete files while it is read} -body {
    lc::dict_of [cellfile bad4 {file delete /tmp/x; ring {kind sub pins {sub s}}}] bad4
} -returnCodes error -match glob -result {*file delete is not available*}
test dict-missing-source {a dict file that is not there fails} -body {
    lc::dict_of [cellfile bad5 {source [file join [file dirname [info script]] none.dict.tcl]}] bad5
} -returnCodes error -match glob -result {*couldn't read file*none.dict.tcl*}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
file delete -force $tmp $work
puts "check tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
