# tclsh block/lvs_report.tcl NETGEN_LOG REPORT
# Passes only when netgen's final result is "Circuits match uniquely." with no property errors and
# no pin-matching failure (a width mismatch still prints "match uniquely" followed by "Property
# errors were found."). Subcircuits netgen had to flatten (their own comparison failed, the
# flattened top still matched) are listed.
lassign $argv log report
set fh [open $log]; set t [read $fh]; close $fh
set lines [split $t \n]
set fi -1
for {set i 0} {$i < [llength $lines]} {incr i} { if {[string match "Final result:*" [lindex $lines $i]]} { set fi $i } }
set final ""
if {$fi >= 0} {
    set final [string trim [string range [lindex $lines $fi] 13 end]]
    for {set j [expr {$fi + 1}]} {$final eq "" && $j < [llength $lines]} {incr j} { set final [string trim [lindex $lines $j]] }
}
set unique  [expr {$final eq "Circuits match uniquely."}]
set prop    [regexp -line {Property errors were found} $t]
set pinfail [regexp -line {failed pin matching} $t]
set flat {}
foreach {m cells} [regexp -all -inline -line {Flattening non-matched subcircuits (.*)$} $t] { lappend flat {*}$cells }
set out [open $report w]
puts $out "final_result $final"
puts $out "match_uniquely $unique"
puts $out "property_errors $prop"
puts $out "pin_matching_failed $pinfail"
puts $out "flattened_subcircuits [llength [lsort -unique $flat]] [lsort -unique $flat]"
set why {}
if {!$unique} { lappend why "final result: $final" }
if {$prop} { lappend why "property errors" }
if {$pinfail} { lappend why "pin matching failed" }
puts $out [expr {[llength $why] ? "RESULT FAIL [join $why {; }]" : "RESULT PASS"}]
close $out
