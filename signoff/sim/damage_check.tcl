# The sign-off sim of a damaged copy must FAIL: prints a report that passes only when the damaged
# copy's sim report failed, naming the conditions and reasons.
# usage: tclsh damage_check.tcl <damaged sim report>
lassign $argv rpt
set f [open $rpt]; set lines [split [read $f] \n]; close $f
set res ""; set fails {}
foreach l $lines {
    if {[regexp {^RESULT (.*)$} $l -> r]} { set res $r }
    if {[regexp {^(\S+)\.result FAIL (.*)$} $l -> c why]} { lappend fails "$c: $why" }
}
puts "# damaged copy (feedback node cut) through the sign-off sim: must fail; report $rpt"
foreach x $fails { puts "caught $x" }
puts "conditions_failed [llength $fails]"
if {[string match "FAIL*" $res] && [llength $fails] > 0} {
    puts "RESULT PASS damaged copy fails the sign-off sim at [llength $fails] conditions"
} elseif {[string match "FAIL*" $res]} {
    puts "RESULT FAIL damaged sim failed without a failing condition: $res"
} else {
    puts "RESULT FAIL damaged copy passes the sign-off sim"
}
