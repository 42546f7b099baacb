# The rows of a block case table (tests/cases/block_cases.tsv: case, gate, expected, why), a row whose
# case name holds {cell} written once for every listed cell (cells/library.tcl), {cell} replaced by the
# cell's name in every column: a case per cell, with no cell named in the table. Likewise {logic}: every
# listed cell with logic (lib::logic), {tap}: every listed well tap (lib::taps, spec kind welltap).
#   tclsh block/cases_list.tcl CASES.tsv DIR   prints DIR/<case>/<gate>.rpt per expanded row (block/block.mk)
#   source block/cases_list.tcl; block_case_rows CASES.tsv   -> list of {case gate expected why}
source [file join [file dirname [file normalize [info script]]] .. cells library.tcl]
proc block_case_rows {tsv} {
    set fh [open $tsv]; set rows [lrange [split [string trim [read $fh]] \n] 1 end]; close $fh
    set out {}
    foreach row $rows {
        if {[string match "#*" $row] || [string trim $row] eq ""} continue
        set f [split $row \t]
        set ph ""
        foreach p {cell logic tap} { if {[string first "\{$p\}" [lindex $f 0]] >= 0} { set ph $p } }
        if {$ph eq ""} { lappend out $f; continue }
        set list [dict get {cell cells logic logic tap taps} $ph]
        foreach c [lib::$list] { lappend out [lmap x $f {string map [list "\{$ph\}" $c] $x}] }
    }
    return $out
}
if {[info exists argv0] && [file tail $argv0] eq "cases_list.tcl"} {
    puts [join [lmap r [block_case_rows [lindex $argv 0]] {string cat [lindex $argv 1] / [lindex $r 0] / [lindex $r 1] .rpt}]]
}
