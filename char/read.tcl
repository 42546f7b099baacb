# Characterizer, part 2: reads the ngspice outputs of one corner's session and writes the figures.
#   tclsh char/read.tcl <deckdir> <results.tcl> <report.rpt>
# <deckdir> holds meta.tcl (from char/bench.tcl), char_r.out / char_f.out (ngspice's messages of the sessions
# char_r.sp, char_f.sp: every rising / falling edge) and the measurements of each run: t<i>_<e>.out (one per
# slew), cap_<e>.out, leak_<e>.out (e = r, f).
# results.tcl: `set results {...}` dict, SI units converted to Liberty units (ns, pF, pJ, nW):
#   cell_rise cell_fall rise_transition fall_transition rise_power fall_power: list (slew) of list (load)
#   cap_rise cap_fall cap (pin A, pF), leak0 leak1 (nW, A low / A high), leak_cell (mean)
# Definitions (see char/bench.tcl for the benches):
#   internal energy of an edge = supply energy from its ramp start to the end of its window (ramp start
#   + ramp + settle; VDDH*dQh + VDDL*dQl) - the static power of the state before the output's 50 % crossing times the time before
#   it - the static power of the state after it times the time after it - 1/2 C_load VOUT^2 (the load's
#   switching energy is counted by the tools; hd splits it the same way, half per edge).
#   pin capacitance = charge the input source delivers through its meter over one edge, from the DC state of
#   one input level to the settled state of the other (cap_<e>.out; char::cap_hold_ns, cap_settle_rel) / VIN.
# VIN = the supply of the input's level, VOUT = the output's power (char/bench.tcl).
# The report ends RESULT PASS only if every measurement exists, the output started (DC state) and ended
# within 1 % of its rails, there was one output crossing per edge and none the other way, the latch
# nodes were found, ngspice printed no error or warning (char_<e>.out and every run's file), the charge meter read
# the reference capacitor within cref_tol_rel and the leakage had settled (leak_settle_rel).
source [file join [file dirname [info script]] config.tcl]
lassign $argv dir resfile rptfile
source $dir/meta.tcl
set fails {}
proc fail {why} { lappend ::fails $why }

# measurement lines: "name = value [targ= t trig= t]"; failed ones: ".meas ... name ... failed!"
set elapsed 0.0
set fallbacks 0
proc readout {file} {
    set f [open $file]; set text [read $f]; close $f
    set m [dict create]
    if {[string first "* fallback deck" $text] >= 0} { incr ::fallbacks }
    if {[regexp {Total elapsed time \(seconds\) =\s*(\S+)} $text -> s]} { set ::elapsed [expr {$::elapsed + $s}] }
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)(?:\s+targ=\s+(\S+)\s+trig=\s+(\S+))?} $line -> n v targ trig]} {
            dict set m $n $v
            if {$targ ne ""} { dict set m $n.targ $targ; dict set m $n.trig $trig }
        }
        if {[regexp {^\s*\.?meas\s+tran\s+(\w+)\s.*failed!} $line -> n]} { dict set m $n FAILED }
        # any ngspice error or warning fails, except the expected failure of the second-crossing measures
        if {[regexp -nocase {error|warning} $line] && ![regexp {measure\s+(n2|no)_[rf]\d+\s} $line]} {
            fail "[file tail $file]: [string trim $line]"
        }
    }
    return $m
}
# the measurements of run <run> of both sessions (<run>_r.out, <run>_f.out): their names differ (_r / _f)
proc readrun {run} {
    set ::deck "${run}_r.out/${run}_f.out"
    return [dict merge [readout $::dir/${run}_r.out] [readout $::dir/${run}_f.out]]
}
set deck ""
proc get {m n} {
    if {![dict exists $m $n] || [dict get $m $n] eq "FAILED"} {
        fail "measurement $n missing in $::deck"; return 0.0
    }
    return [dict get $m $n]
}

set vddh [dict get $meta vddh]; set vddl [dict get $meta vddl]
# the input's swing (its level's supply) and the output's (its power's): VDDL and VDDH for an up-shifter,
# VDDH and VDDL for lsdn (char/bench.tcl)
set vinlev [dict get $meta vinlev]; set voutlev [dict get $meta voutlev]
# every latch node of char::ic_low was found in the netlist (by structure)
set want_ic [llength [dict get $char::ic_low [dict get $meta cell]]]
foreach p [dict get $meta icproblems] { fail "latch node $p" }
if {[llength [dict get $meta icnodes]] / 2 != $want_ic} {
    fail "latch nodes found by structure: [dict get $meta icnodes] (want $want_ic)"
}
set cs [dict get $meta meter_c_supply]; set ci [dict get $meta meter_c_input]
set slews [dict get $meta slews]; set loads [dict get $meta loads]

# --- the sessions' messages (errors, warnings, elapsed time, fallback); each run's measurements are in its own file
foreach e {r f} { set deck char_$e.out; readout $dir/char_$e.out }

# --- leakage per input state
set lm [readrun leak]
set hold [dict get $meta leak hold]
foreach st {0 1} {
    set p {}
    foreach w {{a b} {b c}} {
        lassign $w u v
        set i_h [expr {([get $lm qh${v}_$st] - [get $lm qh${u}_$st]) * $cs / (0.1 * $hold)}]
        set i_l [expr {([get $lm ql${v}_$st] - [get $lm ql${u}_$st]) * $cs / (0.1 * $hold)}]
        lappend p [expr {$vddh * $i_h + $vddl * $i_l}]
    }
    lassign $p p_prev p_last
    set leakW($st) $p_last
    set ih($st) $i_h; set il($st) $i_l
    set settle_rel($st) [expr {abs($p_last - $p_prev) / max(abs($p_last), 1e-30)}]
    if {$settle_rel($st) > $char::leak_settle_rel} {
        fail "leakage of state A=$st still moving: [format %.3g $settle_rel($st)] between the last two tenths"
    }
    set xv [get $lm x_$st]
    if {($st && $xv < 0.99 * $voutlev) || (!$st && $xv > 0.01 * $voutlev)} { fail "leak state A=$st: X = $xv V" }
}

# --- tables
foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { set tab($key) {} }
set refr {}; set reff {}; set crefc {}
set i 0
foreach s $slews {
    set d [dict get $meta deck t$i]
    set m [readrun t$i]
    foreach key [array names tab] { set row($key) {} }
    set k 0
    foreach l $loads {
        set eload [expr {0.5 * $l * 1e-12 * $voutlev * $voutlev}]
        # e = r (rising input; state A=0 before the output crossing, A=1 after) or f (the reverse)
        foreach e {r f} edge {rise fall} before {0 1} after {1 0} {
            set c $e$k
            lappend row(cell_$edge) [expr {[get $m d_$c] * 1e9}]
            lappend row(${edge}_transition) [expr {[get $m t_$c] * 1e9}]
            foreach n [list n2_$c no_$c] {
                if {[dict exists $m $n] && [dict get $m $n] ne "FAILED"} { fail "slew $s load $l: extra output crossing ($n)" }
            }
            set x0 [get $m x0_$c]; set x1 [get $m x1_$c]
            if {$e eq "r" && ($x0 > 0.01 * $voutlev || $x1 < 0.99 * $voutlev)} { fail "slew $s load $l rising: X $x0 V at the ramp start, $x1 V at the end" }
            if {$e eq "f" && ($x0 < 0.99 * $voutlev || $x1 > 0.01 * $voutlev)} { fail "slew $s load $l falling: X $x0 V at the ramp start, $x1 V at the end" }
            set en [expr {$vddh * ([get $m qh1_$c] - [get $m qh0_$c]) * $cs + $vddl * ([get $m ql1_$c] - [get $m ql0_$c]) * $cs}]
            # the edge's window t0 .. te (from `gap` before the ramp start; char/bench.tcl)
            set t0 [dict get $d t0]; set te [dict get $d te]
            set tx [expr {[dict exists $m d_$c.targ] ? [dict get $m d_$c.targ] : $t0}]
            set en [expr {$en - $leakW($before) * ($tx - $t0) - $leakW($after) * ($te - $tx) - $eload}]
            lappend row(${edge}_power) [expr {$en * 1e12}]
            if {$i == [lindex $char::cap_point 0] && $k == [lindex $char::cap_point 1]} {
                # charge into A: positive on the rising ramp, negative on the falling one
                set cap($e) [expr {($e eq "r" ? 1 : -1) * ([get $m qa1_$c] - [get $m qa0_$c]) * $ci / $vinlev * 1e12}]
            }
        }
        incr k
    }
    lappend refr [expr {([get $m qarefr1] - [get $m qarefr0]) * $ci / $vinlev * 1e15}]
    lappend reff [expr {-([get $m qareff1] - [get $m qareff0]) * $ci / $vinlev * 1e15}]
    foreach key [array names tab] { lappend tab($key) $row($key) }
    incr i
}
# the timing run's window charge (ramp + settle) at the capacitance point: reported, not the Liberty figure
set capwr [expr {[info exists cap(r)] ? $cap(r) : 0.0}]
set capwf [expr {[info exists cap(f)] ? $cap(f) : 0.0}]
# --- pin capacitance: the settled charge of each edge in cap_r.out / cap_f.out (char/bench.tcl), checked for settling, the
# output's rails and the reference capacitor
set cm [readrun cap]
foreach e {r f} sgn {1 -1} {
    set q0 [get $cm qa0_c$e]; set qh [get $cm qah_c$e]; set q1 [get $cm qa1_c$e]
    set cset($e) [expr {$sgn * ($q1 - $q0) * $ci / $vinlev * 1e12}]
    set crel($e) [expr {abs($q1 - $q0) > 0 ? abs($q1 - $qh) / abs($q1 - $q0) : 1.0}]
    if {$crel($e) > $char::cap_settle_rel} {
        fail "input charge of the [expr {$e eq "r" ? "rising" : "falling"}] edge still moving: [format %.3g $crel($e)] of it over the second half of the hold"
    }
    lappend crefc [expr {$sgn * ([get $cm qaref1_c$e] - [get $cm qaref0_c$e]) * $ci / $vinlev * 1e15}]
    set x1 [get $cm x1_c$e]
    if {($e eq "r" && $x1 < 0.99 * $voutlev) || ($e eq "f" && $x1 > 0.01 * $voutlev)} { fail "capacitance deck, [expr {$e eq "r" ? "rising" : "falling"}] input: X $x1 V at the end" }
}
set capr $cset(r); set capf $cset(f)
if {!($capr > 0 && $capf > 0)} { fail "pin capacitance of A not positive: rise $capr, fall $capf pF" }
set cref $char::cref_ff
foreach r [concat $refr $reff $crefc] {
    if {abs($r - $cref) > $char::cref_tol_rel * $cref} { fail "charge meter read [format %.4f $r] fF on the $cref fF reference" }
}

# netlist named relative to the build folder (build/<...>) when it lies in one
set net [dict get $meta netlist]
regsub {^.*/build/} $net {build/} net
set results [dict create corner [dict get $meta corner] cell [dict get $meta cell] netlist $net slews $slews loads $loads \
    cap_rise $capr cap_fall $capf cap [expr {($capr + $capf) / 2.0}] \
    leak0 [expr {$leakW(0) * 1e9}] leak1 [expr {$leakW(1) * 1e9}] \
    leak_cell [expr {($leakW(0) + $leakW(1)) / 2.0 * 1e9}] cref_read [concat $refr $reff $crefc]]
foreach key [array names tab] { dict set results $key $tab($key) }
set f [open $resfile w]; puts $f "set results {$results}"; close $f

# --- report
set f [open $rptfile w]
set c [char::corner [dict get $meta corner]]
puts $f "# characterization of [dict get $meta cell] at [dict get $meta corner]: section [dict get $c section]\
         ([dict get $c speeds]), [dict get $c temp] C, VDDH $vddh V, VDDL $vddl V"
puts $f "netlist [dict get $meta netlist]"
puts $f "sessions 2"
puts $f "runs_per_session [expr {[llength $slews] + 2}]"
puts $f "nodeset_nodes [join [dict get $meta icnodes] ,]"
puts $f "ngspice_elapsed_s_sum [format %.1f $elapsed]"
puts $f "fallback_decks $fallbacks"
puts $f "slews_ns [join $slews ,]"
puts $f "loads_pf [join $loads ,]"
set pt $char::verilog_point
foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
    set flat [concat {*}$tab($key)]
    puts $f "${key}_at_[join $pt _] [format %.6g [lindex $tab($key) {*}$pt]]"
    puts $f "${key}_min [format %.6g [tcl::mathfunc::min {*}$flat]]"
    puts $f "${key}_max [format %.6g [tcl::mathfunc::max {*}$flat]]"
}
# energy of one full cycle (rise + fall) at the Verilog table point, load switching energy included
lassign $pt pi pk
set ecyc [expr {[lindex $tab(rise_power) $pi $pk] + [lindex $tab(fall_power) $pi $pk] + [lindex $loads $pk] * $voutlev * $voutlev}]
puts $f "energy_per_cycle_pj_at_[join $pt _] [format %.6g $ecyc]"
puts $f "cap_A_rise_pf [format %.6g $capr]"
puts $f "cap_A_fall_pf [format %.6g $capf]"
puts $f "cap_A_settle_rel [format %.3g $crel(r)],[format %.3g $crel(f)]"
puts $f "cap_A_window_rise_pf [format %.6g $capwr]"
puts $f "cap_A_window_fall_pf [format %.6g $capwf]"
puts $f "cref_read_ff [join [lmap r [concat $refr $reff $crefc] {format %.5f $r}] ,]"
foreach st {0 1} {
    puts $f "leak_A$st\_nw [format %.6g [expr {$leakW($st) * 1e9}]]"
    puts $f "leak_A$st\_ivddh_a [format %.6g $ih($st)]"
    puts $f "leak_A$st\_ivddl_a [format %.6g $il($st)]"
    puts $f "leak_A$st\_settle_rel [format %.3g $settle_rel($st)]"
}
if {[llength $fails]} {
    foreach w $fails { puts $f "# FAIL $w" }
    puts $f "RESULT FAIL [lindex $fails 0]"
} else {
    puts $f "RESULT PASS"
}
close $f
if {[llength $fails]} { file delete $resfile; exit 1 }
