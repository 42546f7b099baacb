# Liberty content gate: a regenerated Liberty holds everything a level-shifter view must say, with the
# numbers tech/corners.tcl names.
#   tclsh char/libcheck.tcl <report> <corner> <lib> [<chain.rpt>]
#   tclsh char/libcheck.tcl cases <report> <cases.tsv> <casedir> <corner> <lib> [<corner> <lib> ...]
# <chain.rpt>: the VDDL driver chain report (char/drivers.mk); its slowest stage edge at the corner's
# condition (chain_<section>_<temp>_<vddl> ... max_stage_edge_us) must lie inside the slew axis.
# cases: each line (case, path glob, attribute, set|del, value, expect) edits a copy of the Liberty
# (libparse::edit) and runs the same check; the report passes only if each gives its expected result.
source [file join [file dirname [info script]] config.tcl]
source [file join [file dirname [info script]] libparse.tcl]
set chainrpt ""

proc checklib {corner lib} {
set ::fails {}
set c [char::corner $corner]
set tree [libparse::read $lib]
set ::flat [libparse::flat $tree]
set flat $::flat
set f [open $lib]; set text [read $f]; close $f

# value(s) of attribute `attr` in the group whose path ends with `gsuffix` (glob on the joined path)
proc get {gpat attr} {
    foreach it $::flat {
        lassign $it p a v
        if {$a eq $attr && [string match $gpat [join $p /]]} { return $v }
    }
    return "<none>"
}
proc want {what got exp} {
    set ok [expr {$got eq $exp}]
    if {!$ok && [llength $got] == [llength $exp]} {
        set ok 1
        foreach g $got e $exp {
            if {!([string is double -strict $g] && [string is double -strict $e] && abs($g - $e) <= 1e-9 * max(abs($e), 1))} {
                if {$g ne $e} { set ok 0 }
            }
        }
    }
    lappend ::lines "$what [join $got ,]"
    if {!$ok} { lappend ::fails "$what: '$got', want '$exp'" }
}
set ::lines {}
set L "library(relay_shift__$corner)"
want library_name [lindex [lindex $tree 0] 2] relay_shift__$corner
want time_unit [get $L time_unit] 1ns
want capacitive_load_unit [get $L capacitive_load_unit] {1 pf}
want leakage_power_unit [get $L leakage_power_unit] 1nW
want voltage_unit [get $L voltage_unit] 1V
foreach pg {VDDH VDDL VGND} v [list [dict get $c vddh] [dict get $c vddl] 0] {
    want voltage_map_$pg [lindex [lmap it $flat {if {[lindex $it 1] eq "voltage_map" && [lindex $it 2 0] eq $pg} {lindex $it 2 1} else continue}] 0] $v
}
want nom_temperature [get $L nom_temperature] [dict get $c temp]
foreach e {rise fall} {
    want input_threshold_pct_$e [get $L input_threshold_pct_$e] $::corners::input_threshold_pct
    want output_threshold_pct_$e [get $L output_threshold_pct_$e] $::corners::output_threshold_pct
    want slew_lower_threshold_pct_$e [get $L slew_lower_threshold_pct_$e] $::corners::slew_lower_pct
    want slew_upper_threshold_pct_$e [get $L slew_upper_threshold_pct_$e] $::corners::slew_upper_pct
}
# the corner's device speeds are named in the header and in the library comment
set sp [dict get $c speeds]
set stxt "nfet [dict get $sp nfet], pfet [dict get $sp pfet]"
lappend ::lines "device_speeds $stxt"
if {[string first $stxt $text] < 0 || [string first $stxt [get $L comment]] < 0} { lappend ::fails "device speeds '$stxt' not named" }

foreach cell $char::cells {
    set C "$L/cell($cell)"
    want ${cell}_is_level_shifter [get $C is_level_shifter] true
    want ${cell}_level_shifter_type [get $C level_shifter_type] LH
    want ${cell}_input_voltage_range [get $C input_voltage_range] [list $::corners::vddl_min $::corners::vddl_max]
    want ${cell}_output_voltage_range [get $C output_voltage_range] [list $::corners::vddh_nom $::corners::vddh_nom]
    foreach pg {VDDH VDDL VGND} t {primary_power primary_power primary_ground} {
        want ${cell}_pg_pin_$pg [get "$C/pg_pin($pg)" pg_type] $t
    }
    want ${cell}_A_direction [get "$C/pin(A)" direction] input
    want ${cell}_A_input_signal_level [get "$C/pin(A)" input_signal_level] VDDL
    want ${cell}_A_related_power_pin [get "$C/pin(A)" related_power_pin] VDDL
    want ${cell}_A_level_shifter_data_pin [get "$C/pin(A)" level_shifter_data_pin] true
    want ${cell}_X_related_power_pin [get "$C/pin(X)" related_power_pin] VDDH
    want ${cell}_X_function [get "$C/pin(X)" function] A
    want ${cell}_X_timing_related_pin [get "$C/pin(X)/timing()" related_pin] A
    want ${cell}_X_timing_sense [get "$C/pin(X)/timing()" timing_sense] positive_unate
    want ${cell}_X_power_related_pin [get "$C/pin(X)/internal_power()" related_pin] A
    set whens [lmap it $flat {if {[lindex $it 1] eq "when" && [string match "$C/leakage_power*" [join [lindex $it 0] /]]} {lindex $it 2} else continue}]
    want ${cell}_leakage_states [lsort $whens] [lsort {A !A}]
    set lk [lmap it $flat {if {[lindex $it 1] eq "value" && [string match "$C/leakage_power*" [join [lindex $it 0] /]]} {lindex $it 2} else continue}]
    set cl [get $C cell_leakage_power]
    lappend ::lines "${cell}_leakage_nw [join $lk ,] cell $cl"
    if {[llength $lk] == 2 && abs($cl - ([lindex $lk 0] + [lindex $lk 1]) / 2.0) > 1e-6 * abs($cl)} { lappend ::fails "cell_leakage_power $cl is not the mean of the states" }
    foreach v [concat $lk $cl [get "$C/pin(A)" capacitance]] { if {!($v > 0)} { lappend ::fails "$cell: non-positive leakage or capacitance $v" } }
    foreach t {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
        if {[catch {libparse::table $tree $cell $t} tab]} { lappend ::fails "$cell: $t missing"; continue }
        lassign $tab i1 i2 rows
        if {[llength $i1] != $char::n_slews || [llength $i2] != $char::n_loads} { lappend ::fails "$cell $t: [llength $i1] x [llength $i2] table" }
        foreach got [list $i1 $i2] exp [list [char::slews $corner] [char::loads]] {
            foreach g $got e $exp {
                if {$g eq "" || $e eq "" || abs($g - $e) > 1e-9 * abs($e)} { lappend ::fails "$cell $t: axes differ from char/config.tcl"; break }
            }
        }
        foreach r $rows { foreach v $r {
            if {![string is double -strict $v]} { lappend ::fails "$cell $t: value $v" }
            if {[string match *transition $t] && !($v > 0)} { lappend ::fails "$cell $t: transition $v <= 0" }
        } }
    }
    # the slew axis covers the max transition the library allows on A
    set top [lindex [char::slews $corner] end]
    want ${cell}_A_max_transition [get "$C/pin(A)" max_transition] $top
    if {[dict get $c vddl] == $::corners::vddl_min && $top < $::corners::max_transition_ns} {
        lappend ::fails "slew axis top $top below corners::max_transition_ns at the lowest VDDL"
    }
    # ... and the edges a real VDDL driver makes at this condition (char/vddl_chain report, if given)
    if {$::chainrpt ne ""} {
        lassign [split $corner _] sec tC - vl
        set key "chain_${sec}_${tC}_$vl"
        set edge ""
        if {[file exists $::chainrpt]} {
            set h [open $::chainrpt]; set ct [read $h]; close $h
            foreach l [split $ct \n] {
                if {[lindex $l 0] eq $key && [lindex $l 1] eq "PASS"} {
                    set i [lsearch $l max_stage_edge_us]
                    if {$i >= 0} { set edge [expr {[lindex $l [expr {$i + 1}]] * 1000.0}] }
                }
            }
        }
        if {$edge eq ""} {
            lappend ::fails "no passing $key line with max_stage_edge_us in $::chainrpt"
        } else {
            lappend ::lines "${cell}_vddl_driver_edge_ns [format %.6g $edge]"
            set lo [lindex [char::slews $corner] 0]
            if {$edge < $lo || $edge > $top} { lappend ::fails "VDDL driver edge $edge ns outside the slew axis $lo..$top ns" }
        }
    }
    lappend ::lines "${cell}_slew_axis_ns [join [char::slews $corner] ,]"
    lappend ::lines "${cell}_load_axis_pf [join [char::loads] ,]"
}
return [list $::fails $::lines]
}

if {[lindex $argv 0] eq "cases"} {
    lassign [lrange $argv 1 3] rpt casefile casedir
    file mkdir $casedir
    set crows [char::case_rows $casefile]
    set out {}; set bad {}
    foreach {corner lib} [lrange $argv 4 end] {
        set base [libparse::read $lib]
        set name [file rootname [file tail $lib]]
        foreach row $crows {
            lassign $row cname pglob attr op val expect
            set val [string map [list @VDDL@ [dict get [char::corner $corner] vddl]] $val]
            set t $base; set n 1; set ::chainrpt ""
            if {$op eq "chain"} {
                # a VDDL driver report whose edge is <end>:<factor> of the slew axis end (lo or hi)
                lassign [split $val :] end fac
                set ax [char::slews $corner]
                set ref [expr {$end eq "lo" ? [lindex $ax 0] : [lindex $ax end]}]
                lassign [split $corner _] sec tC - vl
                set ::chainrpt $casedir/${name}__$cname.chain.rpt
                set h [open $::chainrpt w]
                puts $h "chain_${sec}_${tC}_$vl PASS max_stage_edge_us [expr {$ref * $fac / 1000.0}]\nRESULT PASS"
                close $h
            } elseif {$op ne "none"} { lassign [libparse::edit $base $pglob $attr $op $val] t n }
            set cfile $casedir/${name}__$cname.lib
            libparse::write $t $cfile
            lassign [checklib $corner $cfile] fails lines
            set got [expr {[llength $fails] ? "FAIL" : "PASS"}]
            if {$n == 0} { set got "NOEDIT" }
            lappend out "$name\t$cname\t$expect\t$got\t[lindex $fails 0]"
            if {$got ne $expect} { lappend bad "$name $cname: expected $expect, got $got" }
        }
    }
    char::write_report $rpt [list \
        "# edited copies of the Liberty views against the content gate (cases: $casefile)" \
        "# columns: lib case expected got first_problem"] $out $bad
    exit 0
}

lassign $argv rpt corner lib chainrpt
lassign [checklib $corner $lib] fails lines
char::write_report $rpt [list "# content of $lib ($corner)"] $lines $fails
