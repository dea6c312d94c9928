# Minimal GDSII stream writer (Tcl): boundaries only, one library, dbu 1 nm.
# The HBT unit is written with it so that its layers are exactly those the kit's layout
# rules expect for npn13G2; Magic then reads the cell with `gds readonly true`, which keeps
# them, and writes them back unchanged in every array.

namespace eval gds {}

proc gds::_rec {type dtype data} {
    return [binary format SccA* [expr {[string length $data] + 4}] $type $dtype $data]
}

proc gds::_ascii {s} {
    if {[string length $s] % 2} {append s "\0"}
    return $s
}

# GDSII 8-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa.
proc gds::_real8 {v} {
    if {$v == 0} {return [binary format W 0]}
    set sign 0
    if {$v < 0} {set sign 128; set v [expr {-$v}]}
    set e 0
    while {$v >= 1.0} {set v [expr {$v / 16.0}]; incr e}
    while {$v < 0.0625} {set v [expr {$v * 16.0}]; incr e -1}
    set mant [expr {wide(round($v * pow(2, 56)))}]
    set hi [expr {($sign | ($e + 64)) & 0xff}]
    set out [binary format c $hi]
    for {set i 6} {$i >= 0} {incr i -1} {
        append out [binary format c [expr {($mant >> (8 * $i)) & 0xff}]]
    }
    return $out
}

# shapes: list of {layer datatype x1 y1 x2 y2} (rectangles, um),
#         {layer datatype poly {x y x y ...}} (polygons, um) or
#         {layer datatype text STRING x y} (texts).
proc gds::write {path libname cellname shapes} {
    set date [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set out [gds::_rec 0x00 0x02 [binary format S 600]]
    append out [gds::_rec 0x01 0x02 $date]
    append out [gds::_rec 0x02 0x06 [gds::_ascii $libname]]
    append out [gds::_rec 0x03 0x05 "[gds::_real8 1e-3][gds::_real8 1e-9]"]
    append out [gds::_rec 0x05 0x02 $date]
    append out [gds::_rec 0x06 0x06 [gds::_ascii $cellname]]
    foreach s $shapes {
        lassign $s layer dtype
        if {[lindex $s 2] eq "text"} {
            lassign [lrange $s 3 5] str x y
            append out [gds::_rec 0x0C 0x00 ""]
            append out [gds::_rec 0x0D 0x02 [binary format S $layer]]
            append out [gds::_rec 0x16 0x02 [binary format S $dtype]]
            append out [gds::_rec 0x10 0x03 [binary format II \
                [expr {int(round($x * 1000.0))}] [expr {int(round($y * 1000.0))}]]]
            append out [gds::_rec 0x19 0x06 [gds::_ascii $str]]
            append out [gds::_rec 0x11 0x00 ""]
            continue
        }
        if {[lindex $s 2] eq "poly"} {
            set pts [lindex $s 3]
        } else {
            lassign [lrange $s 2 5] x1 y1 x2 y2
            set pts [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2]
        }
        lappend pts [lindex $pts 0] [lindex $pts 1]
        set xy ""
        foreach c $pts {append xy [binary format I [expr {int(round($c * 1000.0))}]]}
        append out [gds::_rec 0x08 0x00 ""]
        append out [gds::_rec 0x0D 0x02 [binary format S $layer]]
        append out [gds::_rec 0x0E 0x02 [binary format S $dtype]]
        append out [gds::_rec 0x10 0x03 $xy]
        append out [gds::_rec 0x11 0x00 ""]
    }
    append out [gds::_rec 0x07 0x00 ""]
    append out [gds::_rec 0x04 0x00 ""]
    # write beside the target and rename: a build running at the same time reads either the
    # old file or the new one, never half of one
    set tmp "$path.[pid].tmp"
    set f [open $tmp wb]
    puts -nonewline $f $out
    close $f
    file rename -force $tmp $path
}
