# tclsh block/lyrdb_report.tcl RESULTS.lyrdb REPORT
#   counts the items of a KLayout report database (one item per DRC marker), per category;
# tclsh block/lyrdb_report.tcl -counts COUNTS REPORT
#   the same report from a layout's share of a batched deck run (signoff/drc_report.py klayout-batch:
#   `klayout_<name>_total N`, `klayout_<name>_rule N category` lines).
array set per {}
if {[lindex $argv 0] eq "-counts"} {
    lassign $argv - counts report
    set fh [open $counts]; set t [read $fh]; close $fh
    set total ""
    foreach line [split $t \n] {
        if {[regexp {^klayout_\S+_total (\d+)$} $line -> v]} { set total $v }
        if {[regexp {^klayout_\S+_rule (\d+) (.+)$} $line -> v cat]} { set per($cat) $v }
    }
    if {$total eq ""} { error "$counts: no total" }
} else {
    lassign $argv db report
    set fh [open $db]; set t [read $fh]; close $fh
    foreach {all cat} [regexp -all -inline {<item>\s*(?:<tags>[^<]*</tags>\s*|<tags/>\s*)?<category>'?([^<']*)'?</category>} $t] {
        incr per($cat)
    }
    set total [regexp -all {<item>} $t]
}
set out [open $report w]
puts $out "drc_items $total"
foreach c [lsort [array names per]] { puts $out "rule $per($c) $c" }
puts $out [expr {$total == 0 ? "RESULT PASS" : "RESULT FAIL $total KLayout DRC items"}]
close $out
