# tclsh block/spec_check.tcl CORNERS_TCL CORNER SDC STA_RPT REPORT
# Compares what the block scripts used with the operating spec tech/corners.tcl:
#   the SDC the P&R and STA read (clock period, uncertainty, input/output delays, input transition,
#   output load, early/late derates: each command exactly once), and the STA report (the corner's
#   model section, the RC rule file paired with it, the clock period the timer saw, the Liberty file
#   of the corner, its library limits (== spec) and, for every listed cell (cells/library.tcl), the
#   pin limits the timer uses (<= spec): max_transition of each input pin, max_capacitance of each
#   output pin (pin roles from the cell's spec); a listed cell's limit absent from the report fails.
# A number matches when |used - spec| <= 1e-6 * |spec| (the SDC prints 12 digits; the timer keeps
# single-precision floats, 6e-8 relative); strings match exactly.
lassign $argv corners_tcl corner sdc sta report
source $corners_tcl
source [file join [file dirname [file normalize [info script]]] .. cells library.tcl]
set rel 1e-6
set fails {}
set lines {}
proc line {k v} { global lines; lappend lines "$k $v" }
proc cmp {key used spec} {
    global rel fails
    if {$used eq "" || ![string is double -strict $used]} {
        line $key "used=missing spec=$spec FAIL"; lappend fails "$key missing"; return
    }
    set ok [expr {abs($used - $spec) <= $rel * abs($spec)}]
    line $key "used=$used spec=$spec [expr {$ok ? "ok" : "FAIL"}]"
    if {!$ok} { lappend fails "$key $used != $spec" }
}
proc cmple {key used spec} {
    global rel fails
    if {$used eq "" || ![string is double -strict $used]} {
        line $key "used=missing spec<=$spec FAIL"; lappend fails "$key missing"; return
    }
    set ok [expr {$used > 0 && $used <= $spec * (1 + $rel)}]
    line $key "used=$used spec<=$spec [expr {$ok ? "ok" : "FAIL"}]"
    if {!$ok} { lappend fails "$key $used > $spec" }
}
proc cmps {key used spec} {
    global fails
    set ok [expr {$used eq $spec}]
    line $key "used=$used spec=$spec [expr {$ok ? "ok" : "FAIL"}]"
    if {!$ok} { lappend fails "$key" }
}

# ---- SDC: the first number after the command, the command present exactly once ----
set fh [open $sdc]; set text [read $fh]; close $fh
proc sdc_value {text pattern key} {
    global fails
    set m [regexp -all -inline -line $pattern $text]
    set n [expr {[llength $m] / 2}]
    if {$n != 1} { line ${key}_count "$n FAIL"; lappend fails "$key given $n times"; return "" }
    return [lindex $m 1]
}
set num {([-+0-9.eE]+)}
set p $corners::clk_period_ns
cmp sdc_clock_period_ns   [sdc_value $text "^\\s*create_clock\\s.*-period\\s+$num" period] $p
cmp sdc_clock_uncertainty_setup_ns [sdc_value $text "^\\s*set_clock_uncertainty\\s+-setup\\s+$num" uncertainty_setup] $corners::clk_uncertainty_ns
cmp sdc_clock_uncertainty_hold_ns [sdc_value $text "^\\s*set_clock_uncertainty\\s+-hold\\s+$num" uncertainty_hold] $corners::clk_hold_uncertainty_ns
cmp sdc_input_delay_ns    [sdc_value $text "^\\s*set_input_delay\\s+$num" input_delay] [expr {$corners::input_delay_frac * $p}]
cmp sdc_output_delay_ns   [sdc_value $text "^\\s*set_output_delay\\s+$num" output_delay] [expr {$corners::output_delay_frac * $p}]
cmp sdc_input_transition_ns [sdc_value $text "^\\s*set_input_transition\\s+$num\\s+\\\$hv_in" input_transition] $corners::input_transition_ns
cmp sdc_vddl_input_transition_ns [sdc_value $text "^\\s*set_input_transition\\s+$num\\s+\\\$vddl_ports" vddl_input_transition] $corners::vddl_input_transition_ns
cmp sdc_output_load_pf    [sdc_value $text "^\\s*set_load\\s+$num" load] $corners::output_load_pf
cmp sdc_derate_early      [sdc_value $text "^\\s*set_timing_derate\\s+-early\\s+$num" derate_early] $corners::derate_early
cmp sdc_derate_late       [sdc_value $text "^\\s*set_timing_derate\\s+-late\\s+$num" derate_late] $corners::derate_late

# ---- STA report ----
array set r {}
set fh [open $sta]
foreach l [split [read $fh] \n] {
    if {[regexp {^(\S+)\s+(.*)$} $l -> k v]} { set r($k) [string trim $v] }
}
close $fh
proc rv {k} { global r; expr {[info exists r($k)] ? $r($k) : ""} }
set section [dict get $corners::liberty $corner section]
cmps sta_corner  [rv corner] $corner
cmps sta_section [rv section] $section
cmps sta_rc_file [rv rc_file] [corners::rc_file $section]
cmps sta_liberty_corner [expr {[string match "*__${corner}.lib" [rv our_liberty]] ? $corner : [file tail [rv our_liberty]]}] $corner
set clk [rv clock]
set cp ""
regexp {period\s+([-+0-9.eE]+)} $clk -> cp
cmp sta_clock_period_ns $cp $p
# the Liberty's library limits are the spec's; a pin limit the timer uses may be tighter, never looser
cmp sta_lib_default_max_transition_ns [rv lib_default_max_transition] $corners::max_transition_ns
cmp sta_lib_default_max_capacitance_pf [rv lib_default_max_capacitance] $corners::max_capacitance_pf
foreach c [lib::cells] {
    foreach {pin role} [lib::spec $c roles] {
        switch -- $role {
            input  { cmple sta_lib_${c}_${pin}_max_transition_ns [rv lib_${c}_${pin}_max_transition] $corners::max_transition_ns }
            output { cmple sta_lib_${c}_${pin}_max_capacitance_pf [rv lib_${c}_${pin}_max_capacitance] $corners::max_capacitance_pf }
        }
    }
}

set out [open $report w]
puts $out "corner $corner"
puts $out "sdc $sdc"
puts $out "sta_report $sta"
foreach l $lines { puts $out $l }
puts $out [expr {[llength $fails] ? "RESULT FAIL [join $fails {; }]" : "RESULT PASS"}]
close $out
