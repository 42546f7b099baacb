# Detailed-route violation count of an OpenROAD DRT report (-output_drc): one "violation type:"
# line per violation; a missing or empty report counts 0. Sourced by block/pnr.tcl; also
#   tclsh block/route_drc_count.tcl DRC.rpt REPORT   (gate report: RESULT PASS only at 0)
proc route_drc_count {file} {
    set n 0
    if {[file exists $file]} {
        set fh [open $file]
        foreach line [split [read $fh] \n] { if {[string match "violation type*" [string trim $line]]} { incr n } }
        close $fh
    }
    return $n
}
if {[info exists argv0] && [file tail $argv0] eq "route_drc_count.tcl"} {
    lassign $argv in report
    set n [route_drc_count $in]
    set fh [open $report w]
    puts $fh "route_drc_violations $n"
    puts $fh [expr {$n == 0 ? "RESULT PASS" : "RESULT FAIL $n route DRC violations"}]
    close $fh
}
