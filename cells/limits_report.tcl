# Report of the layout limit cases of one cell (cells/cells.mk layout-limits; cells/limits.tcl built and
# checked them): per case `<case> expect <e> got <g> <message>`, got = stop (the build stopped: its limit
# message follows), pass (built, Magic drc(full) and the kit deck both 0), `drc magic=M klayout=K`, or broken
# (no build result, or no GDS); then RESULT PASS when every case got what it expects.
#   tclsh cells/limits_report.tcl <cell> <cases.tsv> <dir> <report>
lassign $argv cell tsv dir rpt
proc slurp {f} { if {![file exists $f]} { return "" }; set h [open $f]; set t [read $h]; close $h; return $t }
# the value of key in a report part (`key value` lines), or "" when missing
proc total {f key} {
    foreach line [split [slurp $f] \n] { if {[lindex $line 0] eq $key} { return [lindex $line 1] } }
    return ""
}
set out ""; set bad 0
foreach row [split [slurp $tsv] \n] {
    lassign [split $row \t] case expect
    if {$case eq "" || [string index $case 0] eq "#"} continue
    set d $dir/$case
    set log [split [slurp $d/build.log] \n]
    set why ""
    set stop [lsearch -inline -glob $log {LIMIT-STOP*}]
    if {$stop ne ""} {
        set got stop; set why [string range $stop 11 end]
    } elseif {[lsearch $log LIMIT-BUILT] >= 0 && [file exists $d/$cell.gds] && [file size $d/$cell.gds] > 0} {
        set m [total $d/cell.magic magic_cell_total]
        set k [total $d/cell.klayout klayout_cell_total]
        set got [expr {$m eq "0" && $k eq "0" ? "pass" : "drc magic=$m klayout=$k"}]
    } else { set got broken }
    append out "$case expect $expect got $got $why\n"
    if {$got ne $expect} { incr bad }
}
append out [expr {$bad == 0 ? "RESULT PASS" : "RESULT FAIL $bad case(s) not as expected"}] \n
set h [open $rpt.tmp w]; puts -nonewline $h $out; close $h
file rename -force $rpt.tmp $rpt
