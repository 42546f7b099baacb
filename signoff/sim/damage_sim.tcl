# The sign-off sim of a damaged copy (its function runs), one sign-off condition at a time in the session's
# order, stopping at the first condition the checker fails: a damaged copy must fail at least one condition
# (damage_check.tcl), and every condition costs the same number of time steps, so stopping there keeps the
# check at a fraction of the cost (lsup_1 feedback_cut: fails at the first condition, ~1/8 of the session).
# A copy that fails nowhere runs every condition and its report says PASS (damage_check.tcl then fails).
# Each condition: signoff_deck.tcl -conds <c> -runs fn, ngspice, verilog_expect.tcl, signoff_meas.tcl,
# signoff_check.tcl, in <outdir>/<c>/; the report merges their condition lines.
# usage: tclsh damage_sim.tcl <netlist> <cell> <chain.sp> <verilog.v> <outdir> <report> [title]
source [file join [file dirname [info script]] sim_common.tcl]
lassign $argv netlist cell chain verilog outdir rpt title
set here [file dirname [file normalize [info script]]]
set spiceinit [file join $here .. .. tech spiceinit]
file mkdir $outdir
set conds {}
foreach section $corners::signoff_sections {
    foreach vddl $corners::signoff_vddl {
        foreach temp $corners::signoff_temps { lappend conds [sim::condname $section $temp $corners::vddh_nom $vddl] }
    }
}
set lines {}; set failed {}; set run {}; set cpu 0.0
foreach c $conds {
    set d [file join $outdir $c]
    file delete -force $d; file mkdir $d
    exec tclsh $here/signoff_deck.tcl $chain $d -conds $c -runs fn cell:$cell:$netlist
    file copy -force $spiceinit $d/.spiceinit
    set t0 [clock milliseconds]
    catch {exec sh -c "cd $d && OMP_NUM_THREADS=1 ngspice -b session.sp > session.log 2>&1"}
    set rt [expr {([clock milliseconds]-$t0)/1000.0}]
    exec tclsh $here/verilog_expect.tcl $verilog $cell $d $d/expect.tsv
    exec tclsh $here/signoff_meas.tcl $d/$cell $d/meas.tsv
    exec env SIM_RUNTIME=$rt tclsh $here/signoff_check.tcl $d/meas.tsv $d/expect.tsv $d/$c.rpt "$title ($c)"
    lappend run $c
    set f [open $d/$c.rpt]; set txt [read $f]; close $f
    foreach l [split $txt \n] {
        if {$l eq "" || [string index $l 0] eq "#" || [string match RESULT* $l] || [string match runtime* $l]} continue
        lappend lines $l
    }
    if {[regexp -line {^RESULT FAIL} $txt]} { lappend failed $c; break }
}
set o [open $rpt.tmp w]
puts $o "# [expr {$title ne "" ? $title : "damaged copy sign-off simulation"}] (function runs, one condition at a time, stopping at the first failing one)"
puts $o "# conditions run: [join $run {, }] of [llength $conds]"
foreach l $lines { puts $o $l }
puts $o "conditions_run [llength $run]"
if {[llength $failed]} { puts $o "RESULT FAIL [join $failed {, }]" } else { puts $o "RESULT PASS" }
close $o
file rename -force $rpt.tmp $rpt
