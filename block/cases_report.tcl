# tclsh block/cases_report.tcl CASES.tsv CASES_DIR REPORT
# Every damaged case must give its gate report's expected RESULT (PASS or FAIL): one line per case
# "case gate expected got ok|WRONG", then RESULT PASS when every case behaved as expected.
# A case whose name holds {cell} is one case per listed cell ({logic}, {tap}: per cell with logic, per well
# tap; block/cases_list.tcl).
lassign $argv tsv dir report
source [file join [file dirname [file normalize [info script]]] cases_list.tcl]
set out [open $report w]
set wrong {}
foreach row [block_case_rows $tsv] {
    lassign $row name gate expect why
    set f $dir/$name/$gate.rpt
    set got MISSING
    if {[file exists $f]} {
        set fh [open $f]
        foreach l [split [read $fh] \n] { if {[regexp {^RESULT\s+(\S+)} $l -> r]} { set got $r } }
        close $fh
    }
    set ok [expr {$got eq $expect}]
    puts $out "$name $gate expected=$expect got=$got [expr {$ok ? "ok" : "WRONG"}]"
    if {!$ok} { lappend wrong $name }
}
puts $out [expr {[llength $wrong] ? "RESULT FAIL [join $wrong]" : "RESULT PASS"}]
close $out
