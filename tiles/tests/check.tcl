# Layout checker rules: own tests
#   tclsh tiles/tests/check.tcl      (exit 1 on any failure)
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. check lib.tcl]
set fx [file join $here .. .. tests cases check]
# files the tests write go to a folder of their own, not the working directory
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] tiles-check-tests-[pid]]
file mkdir $tmp
::tcltest::configure -tmpdir $tmp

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

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
file delete -force $tmp
puts "check tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
