# Magic full DRC of one GDS (a cell, a KLayout-assembled context or a damaged copy).
# Environment: DRC_GDS (input), DRC_TOP (top cell), DRC_OUT (report file), DRC_LABEL (report key prefix).
# Style drc(full): the only check of nwell.4 and the latch-up tap distance (cell-flow.md). The GDS is
# read as is (no Magic-written parent). Two checks:
#   flat  - the top flattened into one cell: every rule on the merged geometry (counts)
#   hier  - the hierarchical check: subcell interactions ("can't abut" etc.) in the top and every
#           non-kit cell's own errors (counts). A kit hd cell checked on its own has no taps (nwell.4,
#           LU.2/3 fire by construction); those are listed as `<label>_kitcell` info lines, not counted:
#           the same geometry is checked in context by the flat count.
# Report lines: <label>_total N (flat + hier), <label>_flat N, <label>_hier N, `<label>_rule N why`,
# `<label>_kitcell CELL N`.
units internal
snap internal
units microns
set gds $::env(DRC_GDS)
set top $::env(DRC_TOP)
set out $::env(DRC_OUT)
set lab $::env(DRC_LABEL)
gds readonly true
gds read $gds
load $top
select top cell
expand
drc style drc(full)
drc euclidean on

drc check
drc catchup
set hier 0
set kit {}
foreach pair [drc listall count] {
    lassign $pair c n
    if {![string is integer -strict $n]} continue
    if {[string match sky130_fd_* $c]} { dict set kit $c $n } else { incr hier $n }
}
set why {}
foreach {w boxes} [drc listall why] { dict incr why "hier: $w" [llength $boxes] }

flatten ${top}_flat
load ${top}_flat
select top cell
drc check
drc catchup
set flat [drc list count total]
if {$flat eq ""} { set flat 0 }
foreach {w boxes} [drc listall why] { dict incr why "flat: $w" [llength $boxes] }

set f [open $out w]
puts $f "${lab}_total [expr {$hier + $flat}]"
puts $f "${lab}_flat $flat"
puts $f "${lab}_hier $hier"
dict for {w n} $why { puts $f "${lab}_rule $n $w" }
dict for {c n} $kit { puts $f "${lab}_kitcell $c $n" }
close $f
quit -noprompt
