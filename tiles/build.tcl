# Build one layout cell with Magic:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       tiles/build.tcl CELLFILE OUTDIR
# CELLFILE holds a dict and one generator call; OUTDIR gets mag/CELL.mag and gds/CELL.gds.
set here [file dirname [file normalize [info script]]]
foreach f {common gds ring hbt mos mim rppd route} {source [file join $here lib $f.tcl]}
set status 0
if {[catch {
    lassign [lrange $argv end-1 end] cellfile outdir
    if {$cellfile eq "" || $outdir eq ""} {error "usage: tiles/build.tcl CELLFILE OUTDIR"}
    set cell [file rootname [file tail $cellfile]]
    file mkdir [file join $outdir gds] [file join $outdir mag]
    set tiles::gdsdir [file normalize [file join $outdir gds]]
    source $cellfile
    load $cell -silent
    select top cell
    # written beside the target and renamed, so that a build or check running at the same
    # time never reads half a file
    set gds [file normalize [file join $outdir gds $cell.gds]]
    gds write $gds.[pid].tmp
    file rename -force $gds.[pid].tmp $gds
    set n [feedback count]
    for {set i 1} {$i <= $n} {incr i} {feedback find $i; puts "feedback: [feedback why] at [box values]"}
    cd [file join $outdir mag]
    save $cell
    puts "built $cell"
} msg]} {
    puts stderr "build: $msg"
    set status 1
}
if {$status} {exit 1}
quit -noprompt
