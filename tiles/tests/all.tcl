# The library's own tests that need no Magic (plain tclsh): dict checks of the generators,
# the pattern rules, the unit's shape description and the GDS writer.
#   tclsh tiles/tests/all.tcl      (exit 1 on any failure)
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
foreach f {common gds ring hbt mos mim rppd} {source [file join $here .. lib $f.tcl]}

set pins {A {c cA b bA e eA} B {c cB b bB e eB} sub sub}
# A good dict with keys changed ("-" removes one).
proc with {d args} {
    foreach {k v} $args {if {$v eq "-"} {dict unset d $k} else {dict set d $k $v}}
    return $d
}
proc arr {args} {
    with [dict create name t nx 1 ring sub dummies 1 pattern {ABBA} pins $::pins] {*}$args
}

# --- dict checks: each stops with a message naming the key
test missing-key {a dict without pattern names the key} -body {
    hbt_array [arr pattern -]
} -returnCodes error -result {hbt_array: dict has no key 'pattern'}
test unknown-key {an unknown key is named} -body {
    hbt_array [arr colour red]
} -returnCodes error -match glob -result {hbt_array: unknown key 'colour'*}
test unknown-letter {a letter that pins does not name} -body {
    hbt_array [arr pattern {ABCA}]
} -returnCodes error -result {hbt_array: key 'pattern' holds letter 'C', which key 'pins' does not name}
test unequal-rows {rows of unequal length} -body {
    hbt_array [arr pattern {AB BAA}]
} -returnCodes error -match glob -result {hbt_array: key 'pattern' has rows of unequal length*}
test centroid-aabb {AABB: the groups cannot share a centroid} -body {
    hbt_array [arr pattern {AABB}]
} -returnCodes error -match glob -result {*key 'pattern' gives group 'A' a centroid off*}
test centroid-bbaa {BBAA, the other order, fails the same way} -body {
    hbt_array [arr pattern {BBAA}]
} -returnCodes error -match glob -result {*key 'pattern' gives group 'A' a centroid off*}
test centroid-rows {a 2-D pattern off by one row fails} -body {
    hbt_array [arr pattern {AB AB}]
} -returnCodes error -match glob -result {*centroid off*}
test group-unused {pins names a group that the pattern does not hold} -body {
    hbt_array [arr pattern {AA} pins {A {c a b b e e} B {c c b d e f} sub s}]
} -returnCodes error -match glob -result {*names group 'B', which key 'pattern' does not hold}
test nx-low {nx 0 is refused} -body {
    hbt_array [arr nx 0]
} -returnCodes error -result {hbt_array: key 'nx' must be an integer from 1 to 10, got '0'}
test nx-high {nx 11 is refused} -body {
    hbt_array [arr nx 11]
} -returnCodes error -result {hbt_array: key 'nx' must be an integer from 1 to 10, got '11'}
test nx-garbled {nx that is no number is refused} -body {
    hbt_array [arr nx one]
} -returnCodes error -match glob -result {*key 'nx' must be an integer*}
test dummies-zero {an array without end dummies is refused} -body {
    hbt_array [arr dummies 0]
} -returnCodes error -result {hbt_array: key 'dummies' must be an integer from 1 to 4, got '0'}
test ring-none {npn13G2 arrays need their tie contacted} -body {
    hbt_array [arr ring none]
} -returnCodes error -match glob -result {hbt_array: key 'ring' must be sub*}
test unit-pins {hbt_unit without an emitter pin} -body {
    hbt_unit {name u nx 1 ring sub pins {c c b b sub s}}
} -returnCodes error -result {hbt_unit: key 'pins' has no terminal 'e'}
test ring-narrow {a ring narrower than Cnt.a + 2 Cnt.c is refused} -body {
    ring {name r kind sub width 0.29 enclose {0 0 1 1} pins {sub s}}
} -returnCodes error -match glob -result {ring: key 'width' must be at least 0.3*}
test ring-kind {an unknown ring kind is refused} -body {
    ring {name r kind deep width 0.5 enclose {0 0 1 1} pins {sub s}}
} -returnCodes error -result {ring: key 'kind' must be sub, well or hvwell, got 'deep'}
test ring-empty {an empty enclosed box is refused} -body {
    ring {name r kind sub width 0.5 enclose {1 0 1 1} pins {sub s}}
} -returnCodes error -match glob -result {ring: key 'enclose' is empty*}

# --- patterns that do share a centroid
test pattern-pair {ABBA} -body {tiles::check_pattern t {ABBA} [dict remove $pins sub]} -result {4 1}
test pattern-quad {AB/BA} -body {tiles::check_pattern t {AB BA} [dict remove $pins sub]} -result {2 2}
test pattern-ratio8 {one at the centre of eight} -body {
    tiles::check_pattern t {BBB BAB BBB} [dict remove $pins sub]
} -result {3 3}

# --- the unit's description
proc layer_area {shapes l d} {
    set a 0.0
    foreach s $shapes {
        if {[lindex $s 0] == $l && [lindex $s 1] == $d && [lindex $s 2] ne "poly" && [lindex $s 2] ne "text"} {
            lassign [lrange $s 2 5] x1 y1 x2 y2
            set a [expr {$a + ($x2 - $x1) * ($y2 - $y1)}]
        }
    }
    return $a
}
test unit-emitters {one 0.07 x 0.90 um emitter window per Nx (npn13G2.a)} -body {
    set out {}
    foreach nx {1 4 10} {lappend out [format %.4f [layer_area [hbt::unit_shapes $nx] 33 0]]}
    set out
} -result {0.0630 0.2520 0.6300}
test unit-nx-range {the description refuses Nx 0} -body {
    hbt::unit_shapes 0
} -returnCodes error -match glob -result {*nx must be an integer from 1 to 10*}
test unit-text {the recognition text lies inside TRANS} -body {
    set t [lsearch -inline -index 3 [hbt::unit_shapes 1] npn13G2]
    lassign [lrange $t 4 5] x y
    expr {$x > -2.45 && $x < 2.45 && $y > -2.43 && $y < 2.88}
} -result 1

# --- the mirror generator: dict checks, each stops with a message naming the key or value
proc mir {args} {
    with {name m device sg13_lv_nmos w 2.0 l 1.0 fingers 2 rows 1 dummies 1 ring sub
        groups {A 2 B 2} diode A pins {A din B dout s vss}} {*}$args
}
test mirror-missing-key {a dict without groups names the key} -body {
    mirror [mir groups -]
} -returnCodes error -result {mirror: dict has no key 'groups'}
test mirror-unknown-key {an unknown key is named} -body {
    mirror [mir colour red]
} -returnCodes error -match glob -result {mirror: unknown key 'colour'*}
test mirror-zero-units {a group of zero units is refused} -body {
    mirror [mir groups {A 2 B 0}]
} -returnCodes error -result {mirror: key 'groups' gives group 'B' 0 units; it must be an integer from 1 to 80}
test mirror-unknown-device {a device the kit does not have is refused} -body {
    mirror [mir device nokit_nmos]
} -returnCodes error -result {mirror: key 'device' must be one of sg13_lv_nmos, sg13_lv_pmos, sg13_hv_pmos, got 'nokit_nmos'}
test mirror-short-hv {an hv PMOS shorter than Gat.a4 (0.40 um) is refused} -body {
    mirror [mir device sg13_hv_pmos ring well l 0.395]
} -returnCodes error -result {mirror: key 'l' must be a length in um of at least 0.40 for sg13_hv_pmos, got '0.395'}
test mirror-lv-at-least {an lv NMOS at Gat.a itself passes the check of l} -body {
    mirror [mir l 0.13 ring well]
} -returnCodes error -match glob -result {mirror: key 'ring' must be sub or none*}
test mirror-narrow {a finger narrower than one contact (0.30 um) is refused} -body {
    mirror [mir w 0.295]
} -returnCodes error -match glob -result {mirror: key 'w' must be a width in um of at least 0.3*}
test mirror-odd-fingers {an odd finger count is refused} -body {
    mirror [mir fingers 3]
} -returnCodes error -match glob -result {mirror: key 'fingers' must be even*}
test mirror-pmos-ring {a PMOS without its well ring is refused} -body {
    mirror [mir device sg13_lv_pmos ring none]
} -returnCodes error -match glob -result {mirror: key 'ring' must be well for sg13_lv_pmos*}
test mirror-one-group {one group with its own diode is no mirror} -body {
    mirror [mir groups {A 2}]
} -returnCodes error -match glob -result {mirror: key 'groups' must name a diode and at least one output*}
test mirror-one-group-gate {one group with a gate port of its own (a switch, a MOS capacitor) passes the group check} -body {
    mirror [mir groups {A 2} diode none]
} -returnCodes error -result {mirror: key 'pins' has no 'g'}
test mirror-diode {a diode that is no group is refused} -body {
    mirror [mir diode C]
} -returnCodes error -result {mirror: key 'diode' must be a group or none, got 'C'}
test mirror-gate-pin {without a diode, pins must name the gate} -body {
    mirror [mir diode none]
} -returnCodes error -result {mirror: key 'pins' has no 'g'}
test mirror-two-odd {two odd groups cannot share the centre of one row} -body {
    mirror [mir groups {A 1 B 3}]
} -returnCodes error -match glob -result {*more than one odd count (A, B)*}
test mirror-two-rows-odd {two rows need even counts} -body {
    mirror [mir rows 2 groups {A 1 B 2}]
} -returnCodes error -match glob -result {*even count for rows 2*}
test mirror-letter {groups are single capitals} -body {
    mirror [mir groups {A 2 bb 2}]
} -returnCodes error -match glob -result {*group 'bb'; groups are single capitals}

# --- the mirror generator's patterns: each group's centroid on the row's (or array's) centre
test pattern-abba {1:1 of two units each: ABBA} -body {mos::pattern t {A 2 B 2} 1} -result ABBA
test pattern-spread {1:1 of four units each: spread over the half row, mirrored} -body {
    mos::pattern t {A 4 B 4} 1
} -result ABABBABA
test pattern-1-40 {1:40: the one unit at the centre} -body {
    set r [mos::pattern t {A 1 B 40} 1]
    list [string length $r] [string first A $r]
} -result {41 20}
test pattern-order {the groups given in the other order place the odd group alike} -body {
    set r [mos::pattern t {B 40 A 1} 1]
    list [string length $r] [string first A $r]
} -result {41 20}
test pattern-two-rows {1:3 in two rows: the second row is the first reversed} -body {
    set p [mos::pattern t {A 2 B 6} 2]
    list $p [tiles::check_pattern t $p {A x B y}]
} -result {{BABB BBAB} {4 2}}

# --- the MIM array generator: dict checks
proc mimd {args} {
    with {name c unit {10 10} groups {A 4 B 4} dummies 1 ring sub pins {A ta B tb bot bot sub vss}} {*}$args
}
test mim-missing-key {a dict without unit names the key} -body {
    mim_array [mimd unit -]
} -returnCodes error -result {mim_array: dict has no key 'unit'}
test mim-zero-units {a group of zero units is refused} -body {
    mim_array [mimd groups {A 4 B 0}]
} -returnCodes error -result {mim_array: key 'groups' gives group 'B' 0 units; it must be an integer from 1 to 400}
test mim-small-unit {a unit below MIM.a (1.14 um) is refused} -body {
    mim_array [mimd unit {1.13 10}]
} -returnCodes error -match glob -result {mim_array: key 'unit' must be at least 1.14 um a side*}
test mim-four-groups {more than three groups are refused} -body {
    mim_array [mimd groups {A 2 B 2 C 2 D 2}]
} -returnCodes error -match glob -result {mim_array: key 'groups' must name one to three groups*}
test mim-two-odd {two odd groups cannot share the centre} -body {
    mim_array [mimd groups {A 3 B 5}]
} -returnCodes error -match glob -result {*more than one odd count (A, B)*}
test mim-short-for-lines {three groups need a unit long enough for three TopMetal2 lines} -body {
    mim_array [mimd groups {A 2 B 2 C 2} unit {10 10} pins {A a B b C c bot bot sub vss}]
} -returnCodes error -match glob -result {*too short for 3 TopMetal2 lines*}
test mim-no-dummies {an array without a dummy ring is refused} -body {
    mim_array [mimd dummies 0]
} -returnCodes error -result {mim_array: key 'dummies' must be an integer from 1 to 3, got '0'}
test mim-garbled-unit {a unit that is no pair of numbers is refused} -body {
    mim_array [mimd unit {ten 10}]
} -returnCodes error -match glob -result {mim_array: key 'unit' must be {w l}*}

# --- the MIM array's fill: point-symmetric, spare cells at the core's bottom and top rows
test mim-fill-checker {4 + 4: a 4 x 2 checkerboard} -body {mim::pattern t {A 4 B 4}} -result {ABAB BABA}
test mim-fill-61 {61 units of one group: 9 x 7 with two spare cells at opposite corners} -body {
    set p [mim::pattern t {A 61}]
    list [llength $p] [string length [lindex $p 0]] [string index [lindex $p 0] 0] [string index [lindex $p end] end]
} -result {7 9 . .}
test mim-fill-37 {60 % of 61 (37 units) fits, its spare cells on the core's edge rows} -body {
    set p [mim::pattern t {A 37}]
    list [llength $p] [regexp {^[.A]*$} [join $p ""]] [string first . [join [lrange $p 1 end-1] ""]]
} -result {5 1 -1}
test mim-fill-centroid {an odd group at the centre: 1 + 8} -body {
    set p [mim::pattern t {A 1 B 8}]
    list $p [tiles::check_pattern t $p {A x B y}]
} -result {{BBB BAB BBB} {3 3}}
test mim-fill-order {the groups given in the other order fill alike} -body {
    string map {A B B A} [mim::pattern t {B 4 A 4}]
} -result {ABAB BABA}

# --- the rppd string generator: dict checks
proc rpd {args} {
    with {name r seg {1.0 10.0} groups {A 4 B 4} dummies 1 ring sub pins {A {a1 a2} B {b1 b2} sub vss}} {*}$args
}
test rppd-missing-key {a dict without seg names the key} -body {
    rppd_string [rpd seg -]
} -returnCodes error -result {rppd_string: dict has no key 'seg'}
test rppd-zero-units {a group of zero segments is refused} -body {
    rppd_string [rpd groups {A 0 B 4}]
} -returnCodes error -result {rppd_string: key 'groups' gives group 'A' 0 segments; it must be an integer from 1 to 100}
test rppd-narrow {a segment below Rppd.a (0.5 um) is refused} -body {
    rppd_string [rpd seg {0.495 10}]
} -returnCodes error -result {rppd_string: key 'seg' has w 0.495, below Rppd.a (0.50 um)}
test rppd-short {a segment below Rppd.e (0.5 um) is refused} -body {
    rppd_string [rpd seg {1.0 0.45}]
} -returnCodes error -result {rppd_string: key 'seg' has l 0.45, below Rppd.e (0.50 um)}
test rppd-one-port {a group with one port is refused} -body {
    rppd_string [rpd pins {A a1 B {b1 b2} sub vss}]
} -returnCodes error -result {rppd_string: key 'pins' must give group 'A' two ports}
test rppd-ring {the dummies need the ring} -body {
    rppd_string [rpd ring none]
} -returnCodes error -match glob -result {rppd_string: key 'ring' must be sub*}
test rppd-two-odd {two odd groups cannot share one row's centre} -body {
    rppd_string [rpd groups {A 3 B 5}]
} -returnCodes error -match glob -result {*more than one odd count (A, B)*}

# --- the GDS writer: GDSII reals (excess-64, base 16) for the two UNITS values
proc hex {b} {binary scan $b H* h; return $h}
test real8-dbu {1e-3} -body {hex [gds::_real8 1e-3]} -result 3e4189374bc6a7f0
test real8-metre {1e-9} -body {hex [gds::_real8 1e-9]} -result 3944b82fa09b5a54
test real8-one {1.0} -body {hex [gds::_real8 1.0]} -result 4110000000000000

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
puts "tiles tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
