# Reload check driver (target `layout-reload`, cells/cells.mk): loads a saved .mag BY PATH in a fresh Magic
# and writes its GDS, as any later tool that reloads the .mag (damage copies, block merges) does.
# Environment: RL_MAG (path of the .mag), RL_GDS (GDS to write). Prints "RELOAD-OK" last (a Tcl error in a
# Magic batch script still exits 0).
units internal
snap internal
units microns
set mag [file normalize $::env(RL_MAG)]
set gds [file normalize $::env(RL_GDS)]
set cell [file rootname [file tail $mag]]
if {![file exists $mag]} { puts "RELOAD-ERROR no $mag"; quit -noprompt }
cd [file dirname $gds]
load [file rootname $mag]
if {[cellname list self] ne $cell} { puts "RELOAD-ERROR loaded [cellname list self]"; quit -noprompt }
gds write $gds
puts "RELOAD-OK"
quit -noprompt
