# neg_mirror_k: the constant term's 3:1 sign inverter
source [file join [file dirname [file normalize [info script]]] neg_mirror.lib.tcl]

set ::cellinfo(neg_mirror_k) [inverter::draw neg_mirror_k {
    XP {w 0.9 l 0.13 units 2}
    XPC {w 3 l 0.5 fingers 2}
    XNC {w 3 l 0.25 units 2}
    XN {w 0.375 l 0.25 units {2 6}}
}]
