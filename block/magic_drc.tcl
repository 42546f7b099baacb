# magic -dnull -noconsole -rcfile $KIT/libs.tech/magic/sky130A.magicrc block/magic_drc.tcl
# env: GDS (merged block GDS), TOP, REPORT
# Magic DRC, style drc(full) (drc(fast) skips nwell.4 and the latch-up tap distance), on the merged
# block GDS as read from the stream (the hd cells and every listed cell from their own GDS).
set rpt [open $::env(REPORT) w]
gds readonly true
gds read $::env(GDS)
load $::env(TOP)
select top cell
drc euclidean on
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
puts $rpt "drc_style drc(full)"
puts $rpt "drc_errors $n"
set why [drc listall why]
foreach {rule boxes} $why {
    puts $rpt "rule [llength $boxes] $rule"
}
puts $rpt [expr {$n == 0 ? "RESULT PASS" : "RESULT FAIL $n Magic DRC errors"}]
close $rpt
quit -noprompt
