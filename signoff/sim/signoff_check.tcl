# Judges the sign-off measurements (signoff_meas.tcl output) against the Verilog model's sequence
# (verilog_expect.tcl output) and the thresholds of tech/corners.tcl; writes the report.
# usage: tclsh signoff_check.tcl <meas.tsv> <expect.tsv> <report> [title]
# Gates per condition (each has cases just past its limit in tests/cases/sim_cases.tsv):
#   simulated, the chain delivered the bits (A == bits), X == Verilog X after every window and hold,
#   every window settled, swing: X high >= slew_upper % and X low <= slew_lower % of its supply (both the
#   worst sampled level and the level after each static hold), charge meter reads the reference
#   capacitor within cref_tol, static current stopped moving (drift <= drift_max), every figure measured
#   (delays, DCD, Cin, kickback; with the static run also energies and idle delays).
# Reported, not judged here: DCD |tpd_rise - tpd_fall| and the kickback (A's largest reversal while the cell
# switches, mV and % of A's supply, recross of 50 %; a figure of a VDDL input: kickback_applies says whether it is
# one), compared with the targets of the cell's spec elsewhere.
source [file join [file dirname [info script]] sim_common.tcl]
lassign $argv measf expf rpt title
namespace eval gate {
    variable cref_tol 0.005     ;# the meter read 10.000 fF on 10 fF: 0.5 % leaves room, a broken meter fails
    variable drift_max 0.05     ;# last 10 % of a hold against the 10 % before (notes/ngspice.md)
}
set m [sim::read_kv $measf]
set e [sim::read_kv $expf]
set vhi [expr {$corners::slew_upper_pct/100.0}]; set vlo [expr {$corners::slew_lower_pct/100.0}]
interp alias {} num {} sim::num
proc fmt {v scale unit {f %.4g}} { if {$v eq ""} { return "NA $unit" }; return "[format $f [expr {$v*$scale}]] $unit" }

set o [open $rpt.tmp w]
puts $o "# [expr {$title ne "" ? $title : "sign-off simulation"}]"
puts $o "# measurements [file normalize $measf], Verilog expectation [file normalize $expf]"
puts $o "# swing thresholds: X >= $corners::slew_upper_pct % and <= $corners::slew_lower_pct % of its own supply (Liberty slew thresholds, tech/corners.tcl)"
puts $o "# delays A 50 % of its supply -> X 50 % of its supply (worst of the checked edges); slews 20-80 %; energy per cycle of A"
puts $o "# (0->1->0) from VDDH and the cell's VDDL, static energy of the cycle subtracted; static current per state"
puts $o "# from the last 10 % of a long hold; Cin = charge into A / swing of A. Delay and energy are at the"
puts $o "# pattern's toggle rate (one edge per window, <cond>.window): the cell's slow internal nodes make them"
puts $o "# depend on the idle time before an edge: *_idle figures are from one slow cycle after long holds"
if {[dict exists $e error]} {
    puts $o "verilog_error [dict get $e error]"
}
set failed {}
set conds {}
if {[dict exists $m conditions]} { set conds [split [dict get $m conditions] ,] }
if {[llength $conds] == 0} { lappend failed "no conditions measured" }
foreach c $conds {
    set p "$c."
    set why {}
    set sec [dict get $m ${p}section]
    set sp [sim::speeds $sec]
    set speeds "section $sec: nfet [dict get $sp nfet], pfet [dict get $sp pfet]"
    set vddh [num $m ${p}vddh]; set vddl [num $m ${p}vddl]
    # the output's own supply (VDDH for an up-shifter, VDDL for a VDDL-domain cell): the swing's thresholds
    set vsx [expr {[num $m ${p}vx] ne "" ? [num $m ${p}vx] : $vddh}]
    set vsa [expr {[num $m ${p}va] ne "" ? [num $m ${p}va] : $vddl}]
    puts $o "$c.corner $speeds, [dict get $m ${p}temp] C, VDDH $vddh V, VDDL $vddl V"
    if {[dict get $m ${p}simulated] ne "1"} {
        lappend why "not simulated to the end"
    } elseif {![dict exists $m ${p}chain_ok] || [dict get $m ${p}chain_ok] ne "1"} {
        lappend why "driver chain did not deliver the edges (latency [dict get $m ${p}chain_latency_s] s)"
    } else {
        set bits [dict get $m ${p}bits_seq]
        if {[dict get $m ${p}a_seq] ne $bits} { lappend why "A [dict get $m ${p}a_seq] != bits $bits" }
        set xexp [expr {[dict exists $e x_expect] ? [dict get $e x_expect] : "?"}]
        if {[dict exists $e bits_seq] && [dict get $e bits_seq] ne $bits} { lappend why "pattern differs from the Verilog run" }
        if {[dict get $m ${p}x_seq] ne $xexp} { lappend why "X [dict get $m ${p}x_seq] != Verilog $xexp" }
        if {[dict get $m ${p}unsettled_windows] ne "0"} { lappend why "[dict get $m ${p}unsettled_windows] windows not settled" }
        set hmin [num $m ${p}x_high_min_V]; set lmax [num $m ${p}x_low_max_V]
        if {$hmin eq "" || $hmin < $vhi*$vsx} { lappend why "X high [fmt $hmin 1 V] below $corners::slew_upper_pct %" }
        if {$lmax eq "" || $lmax > $vlo*$vsx} { lappend why "X low [fmt $lmax 1 V] above $corners::slew_lower_pct %" }
        set hexp [expr {[dict exists $e x_expect_hold] ? [dict get $e x_expect_hold] : "?"}]
        # a function-run-only session (runs fn: a damaged copy's sim) has no static holds to judge
        set st [expr {![dict exists $m runs] || "st" in [split [dict get $m runs] ,]}]
        if {$st} { foreach b $sim::hold_bits xe [split $hexp ""] {
            set x [num $m ${p}x_hold_A${b}_V]
            set d [expr {$x eq "" ? "?" : ($x >= $vhi*$vsx ? 1 : ($x <= $vlo*$vsx ? 0 : "?"))}]
            if {$d ne $xe} { lappend why "X after hold A=$b [fmt $x 1 V] (expected $xe)" }
            set dr [num $m ${p}pstat_drift_A$b]
            if {$dr eq "" || $dr > $gate::drift_max} { lappend why "static power A=$b still moving ([fmt $dr 100 %])" }
        } }
        foreach dn {rise fall} {
            set cr [num $m ${p}cref_${dn}_F]; set cn [dict get $m cref_nominal_F]
            if {$cr eq "" || abs($cr/$cn-1) > $gate::cref_tol} { lappend why "charge meter read [fmt $cr 1e15 fF] on $cn F" }
        }
        set need {tpd_rise_s tpd_fall_s dcd_s cin_rise_F cin_fall_F kickback_rise_V kickback_fall_V}
        if {$st} { lappend need energy_cycle_J tpd_rise_idle_s tpd_fall_idle_s energy_cycle_idle_J }
        foreach k $need {
            if {[num $m $p$k] eq ""} { lappend why "no $k" }
        }
        foreach dn {rise fall} {
            if {[dict exists $m ${p}kickback_${dn}_recross] && [dict get $m ${p}kickback_${dn}_recross] ni {0 1}} { lappend why "no kickback_${dn}_recross" }
        }
        # figures
        puts $o "$c.window [fmt [num $m ${p}window_s] 1e9 ns] (max step [fmt [num $m ${p}max_step_fn_s] 1e9 ns])"
        puts $o "$c.tpd_rise [fmt [num $m ${p}tpd_rise_s] 1e9 ns]"
        puts $o "$c.tpd_fall [fmt [num $m ${p}tpd_fall_s] 1e9 ns]"
        puts $o "$c.dcd [fmt [num $m ${p}dcd_s] 1e9 ns] (|tpd_rise - tpd_fall|)"
        # kickback (a reported figure, not a gate here): A's largest reversal against its direction of
        # travel while the cell switches, worst of the checked edges; recross = back through 50 % of VDDL
        # the kickback is a figure of a VDDL input (issue 5: a weak subthreshold driver pushed back by the cell); an
        # input at VDDH (its spec's input_level, e.g. a VDDH -> VDDL cell) is driven by a 1.8 V chain: its reversal is
        # measured and printed the same way (% of VDDH) but it is no kickback figure (no target, no independent check)
        set insup [expr {[dict exists $m input_supply] ? [dict get $m input_supply] : "vddl"}]
        puts $o "$c.kickback_applies [expr {$insup eq "vddl" ? "yes: A at VDDL" : "no: A at [string toupper $insup] ([fmt $vsa 1 V]), driven by a 1.8 V chain; its reversal below is in % of [string toupper $insup], reported only"}]"
        foreach dn {rise fall} {
            set kv [num $m ${p}kickback_${dn}_V]
            set rc [expr {[dict exists $m ${p}kickback_${dn}_recross] ? [dict get $m ${p}kickback_${dn}_recross] : "NA"}]
            puts $o "$c.kickback_$dn [fmt $kv 1e3 mV %.3g] [fmt [expr {$kv eq "" ? "" : $kv/$vsa}] 100 % %.3g] recross [dict get {1 yes 0 no NA NA} $rc]"
        }
        # X's 20-80 % time is not reported: this session's time step (up to 30 ns at 0.3 V) does not
        # resolve X's ns edges; the Liberty transition tables do (checked by make libcheck).
        puts $o "$c.a_slew_rise [fmt [num $m ${p}a_slew_rise_s] 1e9 ns]"
        puts $o "$c.a_slew_fall [fmt [num $m ${p}a_slew_fall_s] 1e9 ns]"
        puts $o "$c.chain_latency [fmt [num $m ${p}chain_latency_s] 1e9 ns]"
        puts $o "$c.x_seq [dict get $m ${p}x_seq] verilog $xexp a_seq [dict get $m ${p}a_seq]"
        puts $o "$c.x_high_min [fmt $hmin 1 V]"
        puts $o "$c.x_low_max [fmt $lmax 1 V]"
        if {$st} {
        foreach b $sim::hold_bits {
            puts $o "$c.x_hold_A$b [fmt [num $m ${p}x_hold_A${b}_V] 1 V]"
        }
        puts $o "$c.energy_cycle [fmt [num $m ${p}energy_cycle_J] 1e15 fJ] (VDDH [fmt [num $m ${p}energy_cycle_vddh_J] 1e15 fJ], VDDL [fmt [num $m ${p}energy_cycle_vddl_J] 1e15 fJ], static part removed [fmt [num $m ${p}energy_cycle_static_J] 1e15 fJ])"
        puts $o "$c.tpd_rise_idle [fmt [num $m ${p}tpd_rise_idle_s] 1e9 ns] (after a [fmt [num $m ${p}hold_s] 1e3 ms] idle)"
        puts $o "$c.tpd_fall_idle [fmt [num $m ${p}tpd_fall_idle_s] 1e9 ns] (after a [fmt [num $m ${p}hold_s] 1e3 ms] idle)"
        puts $o "$c.energy_cycle_idle [fmt [num $m ${p}energy_cycle_idle_J] 1e15 fJ] (one slow cycle, each edge after a [fmt [num $m ${p}hold_s] 1e3 ms] idle, static part removed)"
        foreach b $sim::hold_bits {
            puts $o "$c.istat_A$b VDDH [fmt [num $m ${p}istat_vddh_A${b}_A] 1e9 nA] VDDL [fmt [num $m ${p}istat_vddl_A${b}_A] 1e9 nA] power [fmt [num $m ${p}pstat_A${b}_W] 1e12 pW]"
        }
        }
        puts $o "$c.cin_rise [fmt [num $m ${p}cin_rise_F] 1e15 fF]"
        puts $o "$c.cin_fall [fmt [num $m ${p}cin_fall_F] 1e15 fF]"
    }
    if {[llength $why]} {
        puts $o "$c.result FAIL [join $why {; }] ($speeds)"
        lappend failed $c
    } else {
        puts $o "$c.result PASS ($speeds)"
    }
}
if {[info exists ::env(SIM_RUNTIME)]} { puts $o "runtime_ngspice_session $::env(SIM_RUNTIME) s" }
if {[llength $failed]} { puts $o "RESULT FAIL [join $failed {, }]" } else { puts $o "RESULT PASS" }
close $o
file rename -force $rpt.tmp $rpt
