# tclsh block/spec_cases.tcl CASES.tsv CORNERS_TCL CORNER SDC STA_RPT WORKDIR REPORT
# Runs block/spec_check.tcl on copies of the block SDC / STA report in which one figure is changed
# (tests/cases/block_spec_cases.tsv: case, file sdc|sta, line regex with one capture group, action,
# expected). Actions: scale:F (the captured number times F), spec:VAR:F (corners::VAR times F),
# replace:A=>B (in the captured text),
# drop (the matching line removed), dup (the matching line written twice), none.
# A row naming {cell} is one case per listed cell (cells/library.tcl), and within it {input} / {output}
# one case per input / output pin of the cell (its spec's pin roles): every cell's pin limits are moved.
lassign $argv tsv corners corner sdc sta work report
set here [file dirname [info script]]
source $corners
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
set src(sdc) [slurp $sdc]; set src(sta) [slurp $sta]
source [file join $here .. cells library.tcl]
set rows {}
foreach row [lrange [split [string trim [slurp $tsv]] \n] 1 end] {
    if {[string first "\{cell\}" $row] < 0} { lappend rows $row; continue }
    foreach c [lib::cells] {
        set ins {}; set outs {}
        foreach {pin role} [lib::spec $c roles] {
            if {$role eq "input"} { lappend ins $pin }
            if {$role eq "output"} { lappend outs $pin }
        }
        set r1 [string map [list "\{cell\}" $c] $row]
        set exp [list $r1]
        foreach {key pins} [list input $ins output $outs] {
            if {[string first "\{$key\}" $r1] < 0} continue
            set exp [lmap p $pins {string map [list "\{$key\}" $p] $r1}]
        }
        lappend rows {*}$exp
    }
}
set out [open $report w]
set wrong {}
foreach row $rows {
    if {[string match "#*" $row] || [string trim $row] eq ""} continue
    lassign [split $row \t] name which re action expect
    set copy(sdc) $src(sdc); set copy(sta) $src(sta)
    set lines {}; set hit 0
    foreach l [split $src($which) \n] {
        if {![regexp -indices -- $re $l all grp]} { lappend lines $l; continue }
        incr hit
        lassign $grp g0 g1
        set v [string range $l $g0 $g1]
        switch -glob -- $action {
            scale:* { set f [string range $action 6 end]
                      lappend lines [string replace $l $g0 $g1 [format %.12g [expr {$v * $f}]]] }
            replace:* { lassign [split [string map {=> \x01} [string range $action 8 end]] \x01] a b
                      lappend lines [string replace $l $g0 $g1 [string map [list $a $b] $v]] }
            spec:*  { lassign [split [string range $action 5 end] :] var f
                      lappend lines [string replace $l $g0 $g1 [format %.12g [expr {[set corners::$var] * $f}]]] }
            drop    { }
            dup     { lappend lines $l $l }
            none    { lappend lines $l }
            default { error "unknown action $action" }
        }
    }
    set copy($which) [join $lines \n]
    foreach k {sdc sta} {
        set fh [open $work/$name.$k w]; puts -nonewline $fh $copy($k); close $fh
    }
    if {$hit == 0} {
        set got NOMATCH
    } else {
        catch {exec tclsh $here/spec_check.tcl $corners $corner $work/$name.sdc $work/$name.sta $work/$name.rpt}
        set got MISSING
        if {[file exists $work/$name.rpt]} {
            foreach l [split [slurp $work/$name.rpt] \n] { if {[regexp {^RESULT\s+(\S+)} $l -> r]} { set got $r } }
        }
    }
    set ok [expr {$got eq $expect}]
    puts $out "$name $which $action expected=$expect got=$got [expr {$ok ? "ok" : "WRONG"}]"
    if {!$ok} { lappend wrong $name }
}
puts $out [expr {[llength $wrong] ? "RESULT FAIL [join $wrong]" : "RESULT PASS"}]
close $out
