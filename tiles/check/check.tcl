# The layout checker, run in Magic on one built cell:
#   magic -dnull -noconsole -rcfile <kit magicrc> tiles/check/check.tcl CELLFILE SPICE GDS WORKDIR
# CELLFILE is the cell's dict file (read only for what the dict asks: a ring and its supply
# port); SPICE its schematic (the ports); GDS the built layout, read back into Magic. Prints
# one line per failure, "check-layout: CELL: INVARIANT: message at (x, y) um", and exits 1 if
# there is any, or if anything cannot be read.
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

# What the dicts ask for: the generators' calls are replaced by stubs that only record them.
# Returns a dict kind -> supply port of every ring asked for (kind sub or well).
proc lc::dict_of {cellfile} {
    if {![file exists $cellfile]} {error "no cell file $cellfile"}
    set i [interp create -safe]
    foreach p {hbt_unit hbt_array ring mos_unit mirror mim_array rppd_string} {
        interp alias $i $p {} lc::record $p
    }
    interp alias $i load {} lc::ignore
    set f [open $cellfile]; set txt [read $f]; close $f
    set ::lc::recorded {}
    $i eval $txt
    interp delete $i
    if {![llength $::lc::recorded]} {error "$cellfile calls no generator"}
    set rings [dict create]
    foreach call $::lc::recorded {
        lassign $call p d
        if {$p eq "mirror"} {
            if {[dict get $d ring] ne "none"} {dict set rings [dict get $d ring] [dict get $d pins s]}
        } elseif {$p eq "ring"} {
            set k [expr {[dict get $d kind] eq "sub" ? "sub" : "well"}]
            dict set rings $k [dict get $d pins sub]
        } elseif {[dict exists $d ring] && [dict get $d ring] ne "none"} {
            dict set rings sub [expr {[dict exists $d pins sub] ? [dict get $d pins sub] : "sub"}]
        }
    }
    return $rings
}
proc lc::record {p d} {lappend ::lc::recorded [list $p $d]}
proc lc::ignore {args} {}

# Labels on the net at (x, y) um, found by Magic's net selection from the first conducting
# type there (Magic reads Metal1 under a Via1 array as via1, over a contact as the contact).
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
    select net $pick
    set labs [lsort -unique [lmap l [lindex [what -list] 1] {lindex $l 0}]]
    if {![llength $labs]} {set labs [list "unlabelled@[select bbox]"]}
    select clear
    return $labs
}

# Magic's extraction leaves an npn13G2's emitter (gemitterc) unconnected (the kit's tech
# file does not join it to Metal1), so the emitter's net is found by selecting the net of the
# Metal1 just beside the emitter contact.
proc lc::emitter_net {rects nodepoint} {
    lassign $nodepoint x y
    if {[dict exists $rects gemitterc]} {
        foreach r [dict get $rects gemitterc] {
            lassign $r x1 y1 x2 y2
            if {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6 && $y >= $y1 - 1e-6 && $y <= $y2 + 1e-6} {
                return [join [lc::probe [expr {$x1 - 0.02}] [expr {($y1 + $y2) / 2.0}]] +]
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
    foreach f [list $spice $gds] {if {![file exists $f]} {error "$f is missing"}}
    set gds [file normalize $gds]
    set rings [lc::dict_of $cellfile]
    set ports [lc::read_ports $spice $cell]

    file mkdir $work
    cd $work
    set lambda [expr {[cif scale out] * [lindex [tech lambda] 1] / [lindex [tech lambda] 0]}]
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
    set fixed {}
    foreach dv $devs {
        lassign $dv model x y a terms
        if {[string match npn13g2* $model]} {
            set e [lindex $terms 1]
            if {![dict exists $nodes $e]} {error "emitter node $e of the device at ($x, $y) is not in flat.ext"}
            lset terms 1 [lc::emitter_net $rects [dict get $nodes $e]]
        }
        lappend fixed [list $model $x $y $a $terms]
    }
    set devs $fixed
    if {![llength $devs]} {error "the cell has no device"}

    set fails {}
    lappend fails {*}[lc::check_labels $ports [dict get $top labels] $rects]
    lappend fails {*}[lc::check_centroid $devs]
    lappend fails {*}[lc::check_dummies $devs]
    # each ring kind on its own taps: the substrate ring encloses every device, a well ring
    # every PMOS
    foreach kind {sub well} {
        set taps {}; set conts {}
        foreach t [dict get $lc::tap_types $kind] {if {[dict exists $rects $t]} {lappend taps {*}[dict get $rects $t]}}
        foreach t [dict get $lc::tapc_types $kind] {if {[dict exists $rects $t]} {lappend conts {*}[dict get $rects $t]}}
        set asks [dict exists $rings $kind]
        set supply [expr {$asks ? [dict get $rings $kind] : "sub"}]
        set inside [expr {$kind eq "sub" ? $devs : [lsearch -all -inline -index 0 -glob $devs *pmos*]}]
        lappend fails {*}[lc::check_ring $taps $conts $inside $asks $supply lc::probe $kind]
    }
    foreach fl $fails {
        lassign $fl inv msg x y
        set at [expr {$x eq "" ? "" : [format " at (%.3f, %.3f) um" $x $y]}]
        puts "check-layout: $cell: $inv: $msg$at"
    }
    set ng [dict size [lc::groups $devs]]
    if {[llength $fails]} {
        set status 1
    } else {
        puts "check-layout: $cell: ok ([llength $devs] devices, $ng matched groups, [llength $ports] labelled ports, ring closed and tapped)"
    }
} msg]} {
    puts "check-layout: $cell: error: $msg"
    set status 1
}
if {$status} {exit 1}
quit -noprompt
