# Composite checker case: two HBT arrays and two MOS mirrors in one top cell
source [file join [file dirname [info script]] composite.dict.tcl]

# draw each array in its own cell and note where its port labels are
set lifted {}
foreach {generator d at ports} $arrays {
    $generator $d
    foreach p $ports {
        findlabel $p
        select area label
        lappend lifted [list $p [lindex [setlabel layer] 0] [box values] $at]
        select clear
    }
}

# place the arrays and label their ports in the top cell
load composite -silent
foreach {generator d at ports} $arrays {
    lassign $at x y
    box ${x}um ${y}um ${x}um ${y}um
    getcell [dict get $d name] child 0 0
}
foreach item $lifted {
    lassign $item p layer box at
    lassign $box x1 y1 x2 y2
    lassign $at x y
    tiles::pin $p $layer [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
}
