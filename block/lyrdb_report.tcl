# tclsh block/lyrdb_report.tcl RESULTS.lyrdb REPORT
# Counts the items of a KLayout report database (one item per DRC marker), per category.
lassign $argv db report
set fh [open $db]; set t [read $fh]; close $fh
set n 0
array set per {}
foreach {all cat} [regexp -all -inline {<item>\s*(?:<tags>[^<]*</tags>\s*)?<category>([^<]*)</category>} $t] {
    incr n; incr per($cat)
}
set total [regexp -all {<item>} $t]
set out [open $report w]
puts $out "drc_items $total"
foreach c [lsort [array names per]] { puts $out "rule $per($c) $c" }
puts $out [expr {$total == 0 ? "RESULT PASS" : "RESULT FAIL $total KLayout DRC items"}]
close $out
