# Summary of the damaged copies: each damage must have been made (damage.txt RESULT PASS, changed_lines > 0)
# and its LVS must fail; the undamaged cell's LVS must pass.
#   tclsh signoff/damage_rpt.tcl <damage dir of the cell> <undamaged lvs report> <kind>... > <damage dir of the cell>/damage.rpt
# (one cell per call: build/signoff/damage/<cell>/; the kinds are the cell spec's `damages`)
# A kind whose damage.txt says the layout has no such contact (only_contact_mcon only) is reported as
# "none" (not applicable to this layout) and does not fail the summary; every other kind must be made.
lassign $argv dir good
set kinds [lrange $argv 2 end]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc result {f} {
    if {![file exists $f]} { return "MISSING" }
    set r [lindex [regexp -inline -line {^RESULT (.*)$} [slurp $f]] 1]
    return [expr {$r eq "" ? "MISSING" : $r}]
}
set bad {}
set g [result $good]
puts "undamaged_lvs $g"
if {![string match PASS* $g]} { lappend bad undamaged }
foreach k $kinds {
    set d [result [file join $dir $k damage.txt]]
    set changed 0
    if {[file exists [file join $dir $k damage.txt]]} {
        regexp -line {^changed_lines (\d+)} [slurp [file join $dir $k damage.txt]] - changed
    }
    if {$k eq "only_contact_mcon" && [string match "FAIL no mcon is a node's only contact*" $d]} {
        puts "$k none (no mcon in this layout is a node's only contact)"
        continue
    }
    set l [result [file join $dir $k lvs.rpt]]
    puts "$k damage [lindex $d 0] changed_lines $changed lvs $l"
    if {![string match PASS* $d] || $changed == 0} { lappend bad "$k not made" } elseif {![string match FAIL* $l]} { lappend bad "$k passed LVS" } elseif {[string match "FAIL extraction*" $l] || [string match "FAIL no damaged*" $l]} { lappend bad "$k: $l" }
}
if {[llength $bad]} { puts "RESULT FAIL [join $bad {; }]" } else { puts "RESULT PASS" }
