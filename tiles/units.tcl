# Write the library's npn13G2 unit cells, Nx = 1 to 10, as GDS (plain tclsh):
#   tclsh tiles/units.tcl OUTDIR
set here [file dirname [file normalize [info script]]]
foreach f {gds hbt} {source [file join $here lib $f.tcl]}
set out [lindex $argv 0]
if {$out eq ""} {puts stderr "usage: tclsh tiles/units.tcl OUTDIR"; exit 2}
file mkdir $out
for {set nx 1} {$nx <= 10} {incr nx} {
    set name [hbt::unit_name $nx]
    gds::write [file join $out $name.gds] tiles $name [hbt::unit_shapes $nx]
}
puts "wrote npn13G2_nx1 to npn13G2_nx10 in $out"
