# Characterization set-up: table axes, bench timing and gate tolerances of the Liberty views.
# Everything tech/corners.tcl names (corners, supplies, thresholds, limits, units, device speeds) is read
# from there; this file names only what corners.tcl does not. One comment per number.
source [file join [file dirname [info script]] .. tech corners.tcl]

# the library's cells and what differs per cell: the one list (cells/library.tcl) and each family's spec
source [file join [file dirname [info script]] .. cells library.tcl]

namespace eval char {
    # cells characterized: every cell of the library list. The role of each pin (pin order is read from
    # each netlist's .subckt line, never assumed) and the latch state with the input low (ic_low) come from
    # the cell's spec (cells/<family>/spec.tcl: roles, ic_low).
    # ic_low entries {name spec level} are set by .nodeset with the input low (input high: every level
    # inverted); a cell with one stable state per input level has none. Nodes are found by structure, so the
    # recipe works on the schematic and on an extracted netlist with unnamed nets; where the netlist does name
    # a net `name`, it must be the one the structure finds.
    #   {gate_of <node> [nfet|pfet]}: the gate net of the (n/p)fets with <node> on drain or source
    #   {drain_with_gate <node> [nfet|pfet]}: the non-supply drain/source net of the (n/p)fets gated by <node>
    # Each must resolve to one net.
    # cells: the listed cells with logic (cells/library.tcl `logic`), the ones characterized and given arcs;
    # all_cells: every listed cell (the Liberty and the Verilog hold each); taps: the well taps (spec `kind
    # welltap`: no devices, no signal pins: a Liberty cell with its area and pg_pins only, no characterization)
    variable cells [lib::logic]
    variable all_cells [lib::cells]
    variable taps [lib::taps]
    variable roles [dict create]
    variable ic_low [dict create]
    foreach c $all_cells {
        dict set roles $c [lib::spec $c roles]
        dict set ic_low $c [expr {[lib::has $c ic_low] ? [lib::spec $c ic_low] : {}}]
    }
    unset c

    # --- NLDM axes (7 x 7 as the hd del_1_7_7 template), geometric between the two ends, rounded to 4
    # significant digits.
    variable n_slews 7
    variable n_loads 7
    # index_1 = input transition (20-80 % of VDDL, ns) per Liberty corner. The top must reach the slews a
    # real VDDL driver makes: a 20-inverter hd inv_1 chain at fanout 4 measured 1.48 ms rise / 0.24 ms
    # fall at ss 0.3 V 27 C and 1.13 us / 0.23 us at tt 0.5 V 27 C (runs/char/trial, 2026-12-16).
    # The ss top is corners::max_transition_ns (the slowest VDDL edge the ss table covers); the tt top
    # is ~9x the tt fanout-4 edge. The bottoms are 10-100x faster than any VDDL edge at that corner.
    variable slew_range [dict create \
        tt_027C_1v80_0v50 {10.0 10000.0} \
        ss_027C_1v80_0v30 {1000.0 max_transition} ]
    # index_1 of a cell whose input comes from the 1.8 V domain (its spec's input_level names the supply of role
    # vddh: lsdn): what 1.8 V drivers make, the hd tables' own axis (sky130_fd_sc_hd__tt_025C_1v80.lib, every
    # del_1_7_7 table, e.g. inv_1's cell_fall: 0.01 .. 1.5 ns) up to corners::hd_max_transition_ns, at every
    # corner (the VDDH driver does not change with VDDL). The slews above are a VDDL driver's.
    variable slew_range_vddh {0.01 hd_max_transition}
    # index_2 = output load (pF): from hd's smallest table load to corners::max_capacitance_pf; with 7
    # geometric points the 4th is 0.005 pF = corners::output_load_pf.
    variable load_min_pf 0.0005

    # --- bench timing (ns): each table point is one copy with a rising and one with a falling input ramp,
    # each starting from the DC state of its input level; after the ramp the input holds for `settle`,
    # the window over which energy and input charge are integrated (the reader checks the output is
    # within 1 % of its rail at the end). The edges end within ~5 us (tt) / ~1.3 ms (ss), but after an
    # edge the diode-connected nodes keep drawing current: at tt 0.5 V the edge energy grew 0.152 ->
    # 0.184 pJ between 10 us and 1 ms after the edge and then stopped (hand deck, runs/char/xchk); at
    # ss 0.3 V it had settled by 2 ms. 2 ms at both corners (tt 20 us read the fall energy 30 % low).
    variable settle_ns [dict create \
        tt_027C_1v80_0v50 2000000.0 \
        ss_027C_1v80_0v30 2000000.0 ]
    # Step control (char/bench.tcl: two ngspice sessions per corner, rising and falling edges, one run per
    # slew). Measured against a fine reference (lsup_1: reltol 1e-6, chgtol 1e-20, 10x smaller maximum step, a
    # 0.25 x settle hold, both corners, slews 0 3 4 5 6 at ss / 0 3 6 at tt, pin capacitance, leakage; lsclk_1:
    # the same with reltol 1e-5 and trtol 0.1, as reltol 1e-6 failed its operating point at ss, slews 0 3 5 6,
    # both corners) every table figure of the settings below is within 0.15 % (transitions within 0.5 ps;
    # charspeed study, 2026-12-17); the old decks were up to 0.65 % off at ss. Before, ~90 % of the accepted
    # time points went to the output edges (a 50 ps edge took ~1600 points of 1e-15..1e-11 s at chgtol
    # 1e-20), not to the slow latch phase before them.
    # Explicit maximum step (ngspice otherwise uses the print step): (ramp + settle) / fast_step_div for a
    # ramp shorter than slow_ramp_frac * settle (400 -> 100 moved no such figure by over 0.1 %). A slower ramp
    # gets (ramp + settle) / max_step_div and a tighter truncation-error control, trtol slow_trtol: at trtol 2
    # the rising energy of the 2-8 ms ramps at ss read 0.2-0.3 % high (contention current over the ramp; a 4x
    # smaller step did not help, trtol 0.2 or reltol 1e-6 did: within 0.04 %), lsclk_1's falling energy of the
    # 0.12 ms ramp 0.28 % high, and steps of 20 us across lsup_1's 0.49 ms ramp read its falling delay 0.22 %
    # short; lsclk_1's falling delay of the 8.3 ms ramp read 0.31 % short at /400 and 0.10 % at /1000.
    variable max_step_div 1000.0
    variable fast_step_div 100.0
    variable slow_ramp_frac 0.05
    variable slow_trtol 0.2
    # the input holds its level init_hold_frac * settle before the ramp: the copies start from the DC state
    # (.nodeset picks the latch state), which is the settled state (was 0.25; the comparison above is with 0.01)
    variable init_hold_frac 0.01
    # the window of an edge starts gap_frac * settle before its ramp: a value read by `meas ... at=` exactly at
    # a ramp corner came out up to 20 % into the ramp (at 60 ms: a few ns, as single-precision time)
    variable gap_frac 0.001
    # leakage bench: each input state held this long from its .nodeset; the mean static current over the last
    # 10 % of the hold must differ from that over the 10 % before by under leak_settle_rel
    variable leak_hold_ns [dict create \
        tt_027C_1v80_0v50 2.0e7 \
        ss_027C_1v80_0v30 2.0e8 ]
    variable leak_settle_rel 0.005
    # maximum step of the leakage hold = hold / leak_step_div (as the old leakage decks)
    variable leak_step_div 400.0
    # ngspice options (../shared/notes/ngspice.md): gmin 1e-18, gear. The default truncation-error control
    # (chgtol 1e-14 C, trtol 7, reltol 1e-3) let 60-ns output edges through in one 26-us step at ss (fall
    # transition read 15 us instead of 73 ns). reltol 1e-5 and trtol 2 keep the slow latch phase: the delays
    # at ss read 0.1 % short of the reference (reltol 1e-4: 0.3 %, 1e-3: 0.8 %; a 10x smaller maximum step at
    # reltol 1e-3 still 0.3 %). chgtol 1e-16 (was 1e-20) halves the points at the output edges with every
    # figure within 0.12 % of the reference; 1e-14 read transitions 1.2 % (0.6 ps) and energies 0.3 % off.
    # abstol 1e-16 (below the pA static currents) aborted some timing decks at a ramp end (timestep too small
    # on an input meter's branch current); timing runs use 1e-14 (1e-13 moved energies 0.03 %), the leakage
    # run (no ramps, pA currents) 1e-16. A session that aborts is re-run once with spice_fallback added (its
    # every run; the report counts such sessions).
    variable spice_options "gmin=1e-18 method=gear chgtol=1e-16 trtol=2 reltol=1e-5"
    variable spice_abstol_timing 1e-14
    variable spice_abstol_leak 1e-16
    variable spice_fallback "reltol=1e-4 trtol=3"

    # --- charge meters: a 0 V ammeter in series with the pin or supply drives a unity CCCS into a
    # capacitor Cm, so v(meter) = Q / Cm. Cm chosen so the measured charges read 0.1-10 V.
    variable meter_c_input  1.0e-15     ;# pin A: ~1-10 fF x 0.3-0.5 V
    variable meter_c_supply 1.0e-13     ;# VDDH / VDDL: 10 fC - 1 pC per edge
    # the meter is verified on a known capacitor in every timing run and the capacitance run: it must read within 0.1 %
    variable cref_ff 10.0
    variable cref_tol_rel 0.001
    # pin capacitance of the input is read in its own run (cap_<e>.out) with the ramp and the load of this table
    # point (indices from 0): the fastest slew, load 0.005 pF. Each copy starts from the DC state of its input
    # level, ramps, and holds for cap_hold_ns; the charge is read at the end of the hold, and must have moved
    # by under cap_settle_rel of the edge's charge over its second half (settled: the charge of an edge is then
    # the difference of two DC states). The timing runs' 2 ms window was too short for it: lsclk_1's input at
    # ss 0.3 V drew 2.7 % more charge 2 ms after a falling edge than settled, and gave it back over ~20 ms
    # (the Cin gate, signoff/cin, caught it); with 60 ms its charge at half and at the end of the hold agree
    # within 0.02 % at both corners (lsup_1 and lsclk_1). Maximum step (ramp + cap_hold) / cap_step_div:
    # 500 (120 us) read the charge within 1e-6 of the reference (3 us steps).
    variable cap_point {0 3}
    variable cap_hold_ns [dict create \
        tt_027C_1v80_0v50 6.0e7 \
        ss_027C_1v80_0v30 6.0e7 ]
    variable cap_step_div 500.0
    variable cap_settle_rel 0.002

    # --- Verilog specify delays: min:typ:max = fastest corner : typical corner : slowest corner, each read
    # at one table point (indices from 0, both axes): the fastest slew of the corner's table (the cell's
    # intrinsic delay; at real VDDL driver slews the falling delay is negative at tt, which a specify
    # block cannot hold), and load index 3 = 0.005 pF (corners::output_load_pf).
    variable verilog_point {0 3}
    variable verilog_min tt_027C_1v80_0v50
    variable verilog_typ tt_027C_1v80_0v50
    variable verilog_max ss_027C_1v80_0v30

    # --- consistency gates: committed views vs regenerated ones
    variable lib_rel_tol 0.01           ;# every Liberty figure within 1 % ...
    variable lib_abs_tol_ns 0.0005      ;# ... or 0.5 ps (the larger) for times
    variable verilog_rel_tol 0.001      ;# specify delays equal the Liberty's within print precision
}

# sig4: rounds to 4 significant digits (axis values written to decks and Liberty alike)
proc char::sig4 {x} { return [format %.4g $x] }

# axis: n geometric points from lo to hi
proc char::geom {lo hi n} {
    set r {}
    for {set i 0} {$i < $n} {incr i} {
        lappend r [sig4 [expr {$lo * pow(double($hi) / $lo, double($i) / ($n - 1))}]]
    }
    return $r
}

# the slew axis of a cell's input at a corner: a VDDL driver's (slew_range) or, for an input from the 1.8 V
# domain, the hd axis (slew_range_vddh); without a cell: the VDDL one
proc char::slews {corner {cell ""}} {
    variable slew_range; variable slew_range_vddh; variable n_slews
    if {$cell ne "" && [in_role $cell] eq "vddh"} {
        lassign $slew_range_vddh lo hi
    } else {
        lassign [dict get $slew_range $corner] lo hi
    }
    if {$hi eq "max_transition"} { set hi $::corners::max_transition_ns }
    if {$hi eq "hd_max_transition"} { set hi $::corners::hd_max_transition_ns }
    return [geom $lo $hi $n_slews]
}

# the supply role (vddl | vddh) of a cell's input level (spec input_level) and of its output's power (spec
# output_power): the input swings 0 .. that supply, the output 0 .. its own
proc char::in_role {cell} {
    set in [pin_of $cell input]
    return [dict get [dict get $char::roles $cell] [dict get [lib::spec $cell input_level] $in]]
}
proc char::out_role {cell} {
    set out [pin_of $cell output]
    return [dict get [dict get $char::roles $cell] [dict get [lib::spec $cell output_power] $out]]
}
# the voltage of a supply role (vddl | vddh | gnd) at a Liberty corner
proc char::supply_v {corner role} {
    switch $role { gnd { return 0.0 } vddl - vddh { return [dict get [corner $corner] $role] } }
    error "no supply role $role"
}
# the transition the STA gate sets on the port driving a cell's input (char/sta.tcl): a VDDL port's
# (corners::vddl_input_transition_ns) for a VDDL input; a 1.8 V port's (corners::input_transition_ns) for an input
# from the 1.8 V domain, which an hd buffer between the port and the cell reshapes (char/stanet.tcl)
proc char::sta_in_slew {cell} {
    return [expr {[in_role $cell] eq "vddl" ? $::corners::vddl_input_transition_ns : $::corners::input_transition_ns}]
}
# the logic cells whose input comes from a VDDL driver (the VDDL driver chain drives these; char/drivers.mk)
proc char::vddl_input_cells {} {
    variable cells
    return [lmap c $cells { expr {[in_role $c] eq "vddl" ? $c : [continue]} }]
}
# the body pins of a cell (roles nwell / pwell) -> the supply pin the region's taps tie each to (spec body)
proc char::body_ties {cell} {
    set out {}
    foreach r {nwell pwell} {
        foreach p [pins_of $cell $r] {
            if {![lib::has $cell body] || ![dict exists [lib::spec $cell body] $p]} { error "$cell: body pin $p has no tie in its spec's body" }
            lappend out $p [dict get [lib::spec $cell body] $p]
        }
    }
    return $out
}

proc char::loads {} {
    variable load_min_pf; variable n_loads
    return [geom $load_min_pf $::corners::max_capacitance_pf $n_loads]
}

# the pin of a cell with role <role> (input, output, vddl, vddh, gnd): the first one, "" if none
proc char::pin_of {cell role} {
    variable roles
    dict for {p r} [dict get $roles $cell] { if {$r eq $role} { return $p } }
    return ""
}
# every pin of a cell with role <role>
proc char::pins_of {cell role} {
    variable roles
    set out {}
    dict for {p r} [dict get $roles $cell] { if {$r eq $role} { lappend out $p } }
    return $out
}

# corner dict: section temp vddh vddl (+ speeds, from corners::speeds)
proc char::corner {name} {
    set c [dict get $::corners::liberty $name]
    dict set c speeds [dict get $::corners::speeds [dict get $c section]]
    return $c
}

# --- gate reports and case tables (shared by the char gates and their cases)
# the lines of a tab-separated case table, blank and comment (#) lines skipped, each split on tabs
proc char::case_rows {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set rows {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lappend rows [split $line \t]
    }
    return $rows
}

# the last line of a report ("" when the report was not written)
proc char::result_line {rpt} {
    if {![file exists $rpt]} { return "" }
    set h [open $rpt]; set r [lindex [split [string trim [read $h]] \n] end]; close $h
    return $r
}

# ends an open report: a "# FAIL" line per failure, then RESULT FAIL <first failure> or RESULT PASS
proc char::endreport {f fails} {
    if {[llength $fails]} {
        foreach w $fails { puts $f "# FAIL $w" }
        puts $f "RESULT FAIL [lindex $fails 0]"
    } else { puts $f "RESULT PASS" }
}

# writes a report whole (through <rpt>.tmp): the header lines, the figure lines, then endreport
proc char::write_report {rpt head lines fails} {
    set f [open $rpt.tmp w]
    foreach l $head { puts $f $l }
    foreach l $lines { puts $f $l }
    endreport $f $fails
    close $f
    file rename -force $rpt.tmp $rpt
}

# as a script: `tclsh char/config.tcl corners` lists the Liberty corners, `cells` the characterized cells
# (the logic cells), `vddl_input_cells` those a VDDL driver drives,
# `pin <cell> <role>` the cell's pin of that role
if {[info exists argv0] && [file tail $argv0] eq "config.tcl"} {
    switch [lindex $argv 0] {
        corners { puts [dict keys $::corners::liberty] }
        cells   { puts $char::cells }
        vddl_input_cells { puts [char::vddl_input_cells] }
        sta_slew { puts [char::sta_in_slew [lindex $argv 1]] }
        pin     { puts [char::pin_of [lindex $argv 1] [lindex $argv 2]] }
    }
}
