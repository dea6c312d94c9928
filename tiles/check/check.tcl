# The layout checker, run in Magic on one built cell:
#   magic -dnull -noconsole -rcfile <kit magicrc> tiles/check/check.tcl CELLFILE SPICE GDS WORKDIR
# CELLFILE is the cell's dict file, from any folder (read only for what the dicts ask: its
# child arrays, their rings and supply ports); SPICE its schematic (the ports); GDS the built
# layout, read back into Magic. Prints one line per failure, "check-layout: CELL: INVARIANT:
# message at (x, y) um", and exits 1 if there is any, or if anything cannot be read.
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

# Labels on the net at (x, y) um, found by Magic's net selection from the first conducting
# type there (Magic reads Metal1 under a Via1 array as via1, over a contact as the contact).
# A net selection of a large array's tie mesh takes seconds, so each net is selected once:
# its shapes are saved (select save) and a later point on one of them takes its labels.
set lc::nets {}
proc lc::probe {x y} {
    box ${x}um ${y}um [expr {$x + 0.005}]um [expr {$y + 0.005}]um
    select clear
    select area
    set here [lindex [what -list] 0]
    select clear
    set pick ""
    foreach t {metal1 via1 psubdiffcont ptapdiffcont nsubdiffcont ntapdiffcont hvptapdiffcont hvntapdiffcont ndiffc pdiffc hvpdiffc metal2 via2 metal3 via3 metal4} {
        if {$t in $here} {set pick $t; break}
    }
    if {$pick eq ""} {return [list "nothing conducting at ($x, $y)"]}
    foreach net $lc::nets {
        lassign $net index labs
        if {[lc::hit $index $pick [expr {$x + 0.0025}] [expr {$y + 0.0025}]]} {return $labs}
    }
    select net $pick
    set labs [lsort -unique [lmap l [lindex [what -list] 1] {lindex $l 0}]]
    if {![llength $labs]} {set labs [list "unlabelled@[select bbox]"]}
    select save probe_net
    select clear
    set saved [lc::read_mag probe_net.mag $lc::lambda]
    lappend lc::nets [list [lc::index [dict get $saved rects]] $labs]
    return $labs
}

# Magic's extraction leaves an npn13G2's emitter (gemitterc) unconnected (the kit's tech
# file does not join it to Metal1), so the emitter's net is found by selecting the net of the
# Metal1 just beside the emitter contact, and named as the extraction names it (names: the
# .ext's node names and their equivalents).
proc lc::emitter_net {rects nodepoint names} {
    lassign $nodepoint x y
    if {[dict exists $rects gemitterc]} {
        foreach r [dict get $rects gemitterc] {
            lassign $r x1 y1 x2 y2
            if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} {
                return [lc::net_name [lc::probe [expr {$x1 - 0.02}] [expr {($y1 + $y2) / 2.0}]] $names]
            }
        }
    }
    error "no emitter contact at the emitter node ($x, $y)"
}

proc lc::ext_nodes {path scale} {
    set f [open $path]; set txt [read $f]; close $f
    set nodes [dict create]
    foreach line [split $txt \n] {
        if {[string match "node *" $line]} {
            dict set nodes [lindex $line 1] [list [expr {[lindex $line 4] * $scale}] [expr {[lindex $line 5] * $scale}]]
        }
    }
    return $nodes
}

set status 0
set cell "?"
if {[catch {
    lassign [lrange $argv end-3 end] cellfile spice gds work
    if {$work eq ""} {error "usage: tiles/check/check.tcl CELLFILE SPICE GDS WORKDIR"}
    set cell [file rootname [file tail $cellfile]]
    foreach f [list $cellfile $spice $gds] {if {![file exists $f]} {error "$f is missing"}}
    set gds [file normalize $gds]
    set asked [lc::dict_of [file normalize $cellfile] $cell]
    set ports [lc::read_ports $spice $cell]
    set trans [lc::read_gds_boxes $gds $cell 26 0]

    file mkdir $work
    cd $work
    set lambda [expr {[cif scale out] * [lindex [tech lambda] 1] / [lindex [tech lambda] 0]}]
    set lc::lambda $lambda
    gds readonly false
    # the rppd generators' EXTBlock cells join their parent on reading, where Magic makes rppd of
    # poly, salicide block, pSD and EXTBlock together
    gds flatglob *_extblock
    gds read $gds
    if {$cell ni [cellname list allcells]} {error "$gds holds no cell $cell"}
    load $cell
    save top
    flatten flat
    load flat
    save flat
    select top cell
    expand
    extract all
    set top [lc::read_mag top.mag $lambda]
    set flat [lc::read_mag flat.mag $lambda]
    set devs [lc::read_ext flat.ext $lambda]
    set rects [dict get $flat rects]

    # emitter nets of npn13G2 devices
    set scale ""
    set f [open flat.ext]; foreach line [split [read $f] \n] {
        if {[string match "scale *" $line]} {set scale [expr {[lindex $line 3] * $lambda}]}
    }; close $f
    set nodes [lc::ext_nodes flat.ext $scale]
    set names [lc::ext_names flat.ext]
    set fixed {}
    set npn 0
    foreach dv $devs {
        lassign $dv model x y a terms
        if {[string match npn13g2* $model]} {
            set e [lindex $terms 1]
            if {![dict exists $nodes $e]} {error "emitter node $e of the device at ($x, $y) is not in flat.ext"}
            lset terms 1 [lc::emitter_net $rects [dict get $nodes $e] $names]
            incr npn
        }
        lappend fixed [list $model $x $y $a $terms]
    }
    set devs $fixed
    if {![llength $devs]} {error "the cell has no device"}
    if {$npn && ![llength $trans]} {error "$gds holds $npn npn13G2 but no TRANS (26/0) under $cell"}

    # child arrays: the uses of cells that the cell file's generators draw
    set children {}
    foreach u [dict get $top uses] {
        if {[lindex $u 0] in [dict get $asked cells] && [lindex $u 0] ne $cell} {lappend children $u}
    }
    set groups [lc::assign $devs $children [dict get $asked kinds]]

    set fails {}
    lappend fails {*}[lc::check_labels $ports [dict get $top labels] $rects]
    # centroids and dummies per array
    lappend fails {*}[lc::check_groups $groups]
    set ng 0
    foreach g $groups {incr ng [dict size [lc::groups [lindex $g 2]]]}
    # each ring kind on its own taps: the substrate rings enclose every device, the well rings
    # every PMOS
    foreach kind {sub well} {
        set taps {}; set conts {}
        foreach t [dict get $lc::tap_types $kind] {if {[dict exists $rects $t]} {lappend taps {*}[dict get $rects $t]}}
        foreach t [dict get $lc::tapc_types $kind] {if {[dict exists $rects $t]} {lappend conts {*}[dict get $rects $t]}}
        set specs [lc::ring_specs $groups $children [dict get $asked rings] $cell $kind]
        lappend fails {*}[lc::check_rings $taps $conts $specs lc::probe $kind]
    }
    lappend fails {*}[lc::check_trans $trans $rects]

    foreach fl $fails {
        lassign $fl inv msg x y
        set at [expr {$x eq "" ? "" : [format " at (%.3f, %.3f) um" $x $y]}]
        puts "check-layout: $cell: $inv: $msg$at"
    }
    if {[llength $fails]} {
        set status 1
    } elseif {[llength $children]} {
        puts "check-layout: $cell: ok ([llength $devs] devices in [llength $children] child arrays and the top cell, $ng matched groups, [llength $ports] labelled ports, rings closed and tapped, [llength $trans] TRANS clear)"
    } else {
        puts "check-layout: $cell: ok ([llength $devs] devices, $ng matched groups, [llength $ports] labelled ports, ring closed and tapped)"
    }
} msg]} {
    puts "check-layout: $cell: error: $msg"
    set status 1
}
if {$status} {exit 1}
quit -noprompt
