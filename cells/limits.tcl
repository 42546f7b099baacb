# Magic driver for the layout limit cases (tests/cases/layout_limits.tsv, target `layout-limits` in
# cells/cells.mk): builds cell LIM_CELL with its sizes file plus the overrides LIM_OVR into LIM_OUT.
# Prints "LIMIT-BUILT" or "LIMIT-STOP <message>" (the proc's own limit message).
units internal
snap internal
units microns
set top $::env(LIM_TOP)
set cell $::env(LIM_CELL)
set fam [lindex [split $cell _] 0]
set out $::env(LIM_OUT)
file mkdir $out
source $top/tech/template.tcl
source $top/cells/devices.tcl
source $top/cells/$fam/$fam.tcl
source $top/cells/$fam/$cell.sizes.tcl
# overrides: DEVICE key value ...; a device name (M followed by capitals/digits, where a key is expected)
# not in the sizes file is added (give all its keys: dev w l nf d g s b)
set dev ""; set key ""
foreach tok $::env(LIM_OVR) {
    if {$key eq "" && [regexp {^M[A-Z0-9]+$} $tok]} { set dev $tok; continue }
    if {$key eq ""} { set key $tok } else { dict set ::sizes $cell $dev $key $tok; set key "" }
}
set f [open $out/$cell.sizes.tcl w]
puts $f "dict set ::sizes $cell {[dict get $::sizes $cell]}"
close $f
if {[catch {$cell $out $out/$cell.sizes.tcl} err]} { puts "LIMIT-STOP $err" } else { puts "LIMIT-BUILT" }
quit -noprompt
