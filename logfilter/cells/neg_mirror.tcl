# neg_mirror: the 3:1 sign inverter
source [file join [file dirname [file normalize [info script]]] neg_mirror.lib.tcl]

set ::cellinfo(neg_mirror) [inverter::draw neg_mirror {
    XP {w 3 l 0.13 units 2}
    XPC {w 5 l 0.5 fingers 4}
    XNC {w 5 l 0.25 units 4}
    XN {w 1.25 l 0.25 units {2 6}}
}]
