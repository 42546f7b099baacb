# Shared by the verification decks (signoff/sim/*.tcl): stimulus plan, netlist pin mapping, corners,
# waveform reading. Written apart from the characterizer (char/): nothing here comes from char/*.tcl.
source [file join [file dirname [info script]] .. .. tech corners.tcl]
# the library list and each cell's spec (pins, roles, function): cells/library.tcl
source [file join [file dirname [info script]] .. .. cells library.tcl]

namespace eval sim {
    # --- sign-off stimulus: bits applied at the input of the 20-inverter VDDL chain, one per window T.
    # Run 1 (function, fine steps): preroll, checked bits, then a tail as long as the chain latency.
    # A and X are sampled at the end of each window shifted by the chain latency L (measured on the
    # preroll edges), so T only has to hold one edge of A plus the cell delay, not the whole chain.
    variable preroll {0 1 0}              ;# not checked: sets the latch by its own dynamics (no .ic), gives L
    variable bits    {1 0 1 0}            ;# checked: X == A (the Verilog model) after each window; a state held
                                          ;# long is checked by run 2's holds (the session holds every cell of the
                                          ;# library: each window costs every cell's chain its steps)
    variable cycle_at 1                   ;# energy/Cin cycle: bits(1..3) = 0 1 0 (rise at 2, fall at 3)
    # Run 2 (static / idle, coarse steps): 0 1 0 preroll windows of Tp = max(T, hold/20) (the last
    # one `hold` long), then A=1 and A=0 held for `hold` each: static current per input state from the
    # last 10 % of each hold, and one slow cycle (rise and fall after a long idle, the state a 1 kHz
    # block sees; the cell's slow internal nodes make delay and energy depend on the idle time) whose
    # two edges get dense breakpoints over [bit edge, bit edge + L + T].
    variable hold_bits {1 0}
    # Per model section and VDDL: window T, chain latency bound L (s), static hold (s). Measured on the
    # sizes netlist behind char/vddl_chain.sp at 27 C (50 C is faster): chain latency tt 0.5 V 1.7 us,
    # ss 0.5 V 3.4 us, tt 0.3 V 30 us, ss 0.3 V 76 us; A edges at the cell (20-80 %) 0.28, 0.55, 3.7,
    # 9.5 us; worst cell delay 0.43, 0.86, 14, 79 us. T is about 5x the worst delay (room for the
    # extracted parasitics); a window too short shows up as an unsettled window (a failure), never as a
    # silent pass. ss 0.3 V: 1 ms since the cut-path lsclk_1 (extracted, 27 C: rise 204 us, where 400 us
    # left two windows unsettled).
    variable window [dict create \
        tt,0.5 {T 2.5e-6 L 5e-6   hold 10e-3} \
        ss,0.5 {T 5e-6   L 10e-6  hold 10e-3} \
        tt,0.3 {T 75e-6  L 100e-6 hold 100e-3} \
        ss,0.3 {T 1e-3   L 250e-6 hold 100e-3 steps 5000} ]
    # (steps: run 1's max step T / steps where a window gives it, else T / steps_per_window.) ss 0.3 V: T/5000
    # (200 ns). lsclk_1's rising kickback there is a sub-50 ns spike when its latches snap. With ngspice's default
    # truncation control its own run (the cell alone) read it on its two rises as 4.70 / 3.51 mV at 50 ns,
    # 2.33 / 4.54 at 100 ns, 0.59 / 0.33 at 200 ns, where the session, whose other cells add time points, read
    # 4.39 mV at 200 ns: the step control stepped over the spike or not by chance. With run_tol's function
    # values (below) the own run read 4.759 / 4.759 mV at 200 ns, and tt 0.5 V 3.446 / 3.446 mV.
    # Max step of run 1: T/steps. Fast latch flips are not caught by ngspice's step control (measured:
    # with a max step of T/200 the X edge took one whole step and a 100 us max step put the output
    # edge on a step boundary); at 0.3 V ss 27 C on a 2 ms input ramp a max step of 1/1300 of the
    # delay gave delay -0.7 % and supply charge -7 %, 1/740 of the delay 0.06 % / 0.03 % against 1/3700.
    # T/2500 is 1/500-1/1000 of the worst delay here; T/20000 moved delays, energy and Cin by < 0.05 %
    # against T/5000 (tt 0.5 V and ss 0.3 V, 27 C).
    # 2026-12-17, lsup_1 extracted, tt 0.5 V and ss 0.3 V at 27 C, against T/10000: T/2500 gave delays
    # -0.06 %, Cin < 0.1 %, kickback -0.8 %, energy per cycle +3.1 / +1.5 %; T/1000 delays -0.15 %, Cin
    # < 0.1 %, kickback -2.3 .. +0.2 %, energy +2.8 / -1.7 % at 48 % of T/2500's analysis time. One session
    # holds every cell of the library, each behind its own chain (a chain alone took 10.8 s of a fn run at
    # tt 0.5 V where chain + lsup_1 took 11.3 s), so its time grows with the library. lsclk_1 at tt 0.3 V
    # 27 C (its Schmitt stage crawls at nA), against the independent deck at T/4000: energy per cycle -10 %
    # at T/1000, -2.8 % at T/2000; delays -0.9 % / -0.3 %: T/2000.
    variable steps_per_window 2000
    variable static_steps 1000            ;# run 2: max step = hold/1000 away from the slow-cycle edges
    variable dense_steps 100              ;# run 2: breakpoints per window T over each slow-cycle edge (ngspice
                                          ;# adds ~3 steps per breakpoint interval: ~T/300 effective) ...
    variable idle_windows 3               ;# ... from the bit's edge over L + idle_windows x T: the idle edge of a
                                          ;# cell slower than the toggle rate is still caught and resolved (the
                                          ;# kit's inputiso0p_1 takes ~250 us at tt 0.3 V, T 75 us)
    variable input_edge_frac 1e-4         ;# edge of the ideal bit source at the chain input, x T
    # A DUT whose input is at VDDH (its 20-inverter chain on VDDH, 1.8 V): the chain's output edge takes
    # ~0.3 ns (20-80 %) and arrives ~2.5 ns plus half the source's edge after the bit (tt 27 C, 2026-12-17), far
    # below the window's max step (T/2000: 37.5 ns at 0.3 V): ngspice stepped across it in one step (0 -> 1.68 V).
    # A session holding such a DUT gets a breakpoint every fast_bp_step from fast_bp_from x the source's edge
    # after each bit edge of both runs to the source's edge + fast_bp_tail; a condition whose VDDH chain latency
    # falls past that fails (chain_ok 0: signoff_meas.tcl). Each breakpoint costs ~4.5 time points of the whole
    # session (lsup_1 + lsdn_1 at tt 0.5 V: 100 ps over 20 ns, 18.4k -> 23.4k points, +12 % CPU)
    variable fast_bp_step 200e-12
    variable fast_bp_from 0.25
    variable fast_bp_tail 10e-9
    # ... and then a breakpoint every T/fast_settle_steps up to fast_settle_frac x T after the bit edge: the
    # 1.8 V edge kicks the cell's VDDL nodes through its gate-drain capacitance and the first ~200 ns after it set
    # the slow edge that follows (lsdn_1 at tt 0.3 V 27 C, against a run at T/8000 with idle breakpoints at
    # T/800: tpd fall -2.7 %, idle fall -5 % without these; T/4000 and T/8000 here differ by < 0.1 %). The function
    # run's breakpoints are flattened before the static runs (signoff_deck.tcl: Vbpf), whose quiet first window
    # they only filled (tt 0.3 V, every DUT of the session: static points 13.0k -> 8.6k)
    variable fast_settle_steps 4000
    variable fast_settle_frac 0.01
    # --- output load: 5 fF plus the input of one hd inv_1 on its own VDDH supply (a real receiver)
    variable cload 5e-15
    # --- charge meters: series 0 V source -> current-controlled current into an ideal capacitor
    variable cmeter 1e-12                 ;# V(meter) = Q / 1 pF
    variable cref 10e-15                  ;# reference capacitor on a copy of V(A): checks the meter
    # ngspice options (notes/ngspice.md), the circuit's
    variable options ".option gmin=1e-18 method=gear"
    # ... and each run's truncation control (the session's `option` line before each tran). The function runs: tighter
    # than ngspice's defaults (reltol 1e-3, trtol 7, chgtol 1e-14), so that the step control resolves the fast latch
    # flips' spikes on A by itself (see steps above). The static runs keep the defaults: with the function runs' values
    # every 0.3 V static run aborted at its first hold edge (timestep too small, make acceptance 2026-12-18).
    variable run_tol [dict create function {reltol 1e-4 trtol 2 chgtol 1e-20} static {reltol 1e-3 trtol 7 chgtol 1e-14}]
}

# Section name -> device speed words from corners.tcl, e.g. "nfet typical pfet typical"
proc sim::speeds {section} {
    set d [dict get $::corners::speeds $section]
    return "nfet [dict get $d nfet] pfet [dict get $d pfet]"
}
proc sim::speedtag {section} {
    set s [speeds $section]
    return "${section} (nfet [dict get $s nfet], pfet [dict get $s pfet])"
}
# Condition name, Liberty style: tt_027C_1v80_0v50
proc sim::condname {section temp vddh vddl} {
    return [format "%s_%03dC_%s_%s" $section $temp [vname $vddh] [vname $vddl]]
}
proc sim::vname {v} { return [string map {. v} [format %.2f $v]] }

# --- kickback: while the output switches, the cell pushes charge back into its input. For one edge of A
# (direction rise|fall), from A's first crossing of kick_start_frac of the swing toward its destination
# (the chain's own pre-edge Miller bump is not the cell's) to the end of the edge's window: the largest
# reversal = the largest drop below the highest level reached so far, that level counted up to the rail
# (rise), or rise above the lowest, counted down to 0 (fall): an overshoot past the rail relaxing back to
# it is no reversal (the unloaded chain output overshoots VDDL by 2.6 mV at ss 50 C 0.3 V and settles);
# recross = A crosses 50 % of VDDL back against its direction after first crossing it.
# Resolution: with a max step 4x finer (T/10000) lsup_1's kickback moved by 0.07 % (rise) / 1.6 % (fall) at
# ss 27 C 0.3 V and 0.1 % / 0.8 % at tt 27 C 0.5 V (2026-12-17); the no-cell reference reads <= 0.02 %.
namespace eval sim {
    variable kick_start_frac 0.10
    # the driver chain's own edge (no cell behind it, and a plain capacitor behind it) must reverse by at
    # most this fraction of VDDL at every condition (make sim-kickback-ref): the reversal the reports give is
    # the cell's, not the measurement's or the chain's
    variable kick_ref_max_frac 0.002
    variable kick_ref_cap 20e-15          ;# the plain capacitor of the reference (above any listed cell's Cin)
}
# returns {reversal_V recross(0|1) t_start} ("" figures when A never starts the edge)
proc sim::kickback {ts ys vddl dir t0 t1} {
    variable kick_start_frac
    set lev [expr {$dir eq "rise" ? $kick_start_frac*$vddl : (1-$kick_start_frac)*$vddl}]
    set ts0 [cross $ts $ys $lev $dir $t0 $t1]
    if {$ts0 eq ""} { return [list "" "" ""] }
    set i [index $ts $ts0]; set n [llength $ts]
    set ext [at $ts $ys $ts0]; set rev 0.0
    for {} {$i < $n} {incr i} {
        set t [lindex $ts $i]
        if {$t > $t1} { break }
        set y [lindex $ys $i]
        if {$dir eq "rise"} {
            if {$y > $ext} { set ext [expr {min($y, $vddl)}] } elseif {$ext-$y > $rev} { set rev [expr {$ext-$y}] }
        } else {
            if {$y < $ext} { set ext [expr {max($y, 0.0)}] } elseif {$y-$ext > $rev} { set rev [expr {$y-$ext}] }
        }
    }
    set h [expr {$vddl/2.0}]
    set th [cross $ts $ys $h $dir $ts0 $t1]
    set rc 0
    if {$th ne ""} {
        set odir [expr {$dir eq "rise" ? "fall" : "rise"}]
        if {[cross $ts $ys $h $odir $th $t1] ne ""} { set rc 1 }
    }
    return [list $rev $rc $ts0]
}

# --- the cell's pins by role (its spec's `roles`): exactly one pin of each role the benches drive
proc sim::pin {cell role} {
    set r {}
    dict for {p ro} [lib::spec $cell roles] { if {$ro eq $role} { lappend r $p } }
    if {[llength $r] != 1} { error "$cell: [llength $r] pins of role $role in its spec's roles; the sign-off benches need exactly one" }
    return [lindex $r 0]
}
# pin -> bench net map for sim::connect: nets is a dict role -> net (input output vddl vddh gnd); the well
# pins an extracted netlist may add (VPB/VPWR on VDDH, VNB on VGND) come along. A body pin of the spec (role
# nwell|pwell, e.g. a VDDL-region cell's VPB/VNB) goes on the net of the supply pin its spec's `body` ties it
# to (the region's taps do that in a row: VPB on VDDL, VNB on VGND), so its current is that supply's
proc sim::benchmap {cell nets} {
    set m [dict create VPWR [dict get $nets vddh] VPB [dict get $nets vddh] VNB [dict get $nets gnd]]
    set roles [lib::spec $cell roles]
    dict for {p ro} $roles {
        if {$ro in {nwell pwell}} { set ro [body_role $cell $p] }
        if {![dict exists $nets $ro]} { error "$cell: pin $p has role $ro, which the sign-off benches do not drive" }
        dict set m [string toupper $p] [dict get $nets $ro]
    }
    return $m
}
# the role (vddl|vddh|gnd) of the supply pin a body pin is tied to (the spec's `body`: body pin -> supply pin)
proc sim::body_role {cell pin} {
    if {![lib::has $cell body] || ![dict exists [lib::spec $cell body] $pin]} { error "$cell: body pin $pin has no supply in its spec's body" }
    set r [dict get [lib::spec $cell roles] [dict get [lib::spec $cell body] $pin]]
    if {$r ni {vddl vddh gnd}} { error "$cell: body pin $pin tied to a pin of role $r, not a supply" }
    return $r
}
# the supply role (vddl|vddh) of a pin's level in the spec: key input_level (an input) or output_power (an output)
proc sim::level_role {cell pin key} {
    return [dict get [lib::spec $cell roles] [dict get [lib::spec $cell $key] $pin]]
}
# 1 when the output follows the input (its spec's function is the input pin), 0 when inverted
proc sim::positive {cell} {
    set in [pin $cell input]; set out [pin $cell output]
    set f [string map {" " ""} [dict get [lib::spec $cell function] $out]]
    if {$f eq $in} { return 1 }
    if {$f in [list "!$in" "~$in" "${in}'"]} { return 0 }
    error "$cell: function $out = $f: the sign-off benches handle a buffer or an inverter of the one input"
}

# Reads the first .subckt line of a netlist for cell; returns its pin list (continuation lines too)
proc sim::subckt_pins {netlist cell} {
    set f [open $netlist]; set txt [read $f]; close $f
    set txt [regsub -all {\n\+} $txt " "]
    foreach line [split $txt \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $line -> rest]} {
            set pins {}
            foreach p $rest { if {[string first = $p] < 0} { lappend pins $p } }
            return $pins
        }
    }
    error "no .subckt $cell in $netlist"
}
# Maps the pin list onto bench nets: map is a dict pinname(uppercase) -> net; unknown pins are errors
proc sim::connect {pins map} {
    set nets {}
    foreach p $pins {
        set k [string toupper $p]
        if {![dict exists $map $k]} { error "pin $p of the netlist has no bench net" }
        lappend nets [dict get $map $k]
    }
    return $nets
}

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames: returns dict
# name -> list of values (names lowercased; "time" first)
proc sim::read_wrdata {path} {
    set f [open $path]; gets $f head
    set names {}
    foreach n $head { lappend names [string tolower $n] }
    set cols [dict create]
    foreach n $names { dict set cols $n {} }
    set data [read $f]; close $f
    set n [llength $names]
    set i 0
    set lists [lrepeat $n {}]
    foreach v $data {
        lset lists [expr {$i % $n}] end+1 $v
        incr i
    }
    foreach name $names l $lists { dict set cols $name $l }
    return $cols
}

# Linear interpolation of ys(t) at time t (ts ascending)
proc sim::at {ts ys t} {
    set lo 0; set hi [expr {[llength $ts]-1}]
    if {$t <= [lindex $ts 0]} { return [lindex $ys 0] }
    if {$t >= [lindex $ts $hi]} { return [lindex $ys $hi] }
    while {$hi - $lo > 1} {
        set m [expr {($lo+$hi)/2}]
        if {[lindex $ts $m] <= $t} { set lo $m } else { set hi $m }
    }
    set t0 [lindex $ts $lo]; set t1 [lindex $ts $hi]
    set y0 [lindex $ys $lo]; set y1 [lindex $ys $hi]
    if {$t1 == $t0} { return $y1 }
    return [expr {$y0 + ($y1-$y0)*($t-$t0)/($t1-$t0)}]
}
# Index of the first sample with ts >= t
proc sim::index {ts t} {
    set lo 0; set hi [expr {[llength $ts]-1}]
    if {$t <= [lindex $ts 0]} { return 0 }
    if {$t > [lindex $ts $hi]} { return [expr {$hi+1}] }
    while {$hi - $lo > 1} {
        set m [expr {($lo+$hi)/2}]
        if {[lindex $ts $m] < $t} { set lo $m } else { set hi $m }
    }
    return $hi
}
# First crossing of level in direction dir (rise|fall) within [t0,t1]; "" when none
proc sim::cross {ts ys level dir t0 t1} {
    set i [index $ts $t0]
    if {$i > 0} { incr i -1 }
    set n [llength $ts]
    for {} {$i < $n-1} {incr i} {
        set ta [lindex $ts $i]; set tb [lindex $ts [expr {$i+1}]]
        if {$ta > $t1} { break }
        set ya [lindex $ys $i]; set yb [lindex $ys [expr {$i+1}]]
        if {$dir eq "rise"} { set hit [expr {$ya < $level && $yb >= $level}] } else { set hit [expr {$ya > $level && $yb <= $level}] }
        if {$hit} {
            set t [expr {$ta + ($level-$ya)*($tb-$ta)/($yb-$ya)}]
            if {$t >= $t0 && $t <= $t1} { return $t }
        }
    }
    return ""
}
# Number of crossings of level (either direction) within [t0,t1]
proc sim::ncross {ts ys level t0 t1} {
    set i [index $ts $t0]; set n [llength $ts]; set c 0
    for {} {$i < $n-1} {incr i} {
        if {[lindex $ts [expr {$i+1}]] > $t1} { break }
        set ya [lindex $ys $i]; set yb [lindex $ys [expr {$i+1}]]
        if {($ya - $level)*($yb - $level) < 0} { incr c }
    }
    return $c
}
# Time average of ys over [t0,t1] (trapezoid on the samples, ends interpolated)
proc sim::mean {ts ys t0 t1} {
    set i0 [index $ts $t0]; set i1 [index $ts $t1]
    set pt [list $t0]; set py [list [at $ts $ys $t0]]
    for {set i $i0} {$i < $i1} {incr i} { lappend pt [lindex $ts $i]; lappend py [lindex $ys $i] }
    lappend pt $t1; lappend py [at $ts $ys $t1]
    set s 0.0
    for {set i 0} {$i < [llength $pt]-1} {incr i} {
        set s [expr {$s + 0.5*([lindex $py $i]+[lindex $py [expr {$i+1}]])*([lindex $pt [expr {$i+1}]]-[lindex $pt $i])}]
    }
    return [expr {$s/($t1-$t0)}]
}
# min / max of ys over [t0,t1]
proc sim::extrema {ts ys t0 t1} {
    set lo [at $ts $ys $t0]; set hi $lo
    set i0 [index $ts $t0]; set i1 [index $ts $t1]
    for {set i $i0} {$i < $i1} {incr i} {
        set y [lindex $ys $i]
        if {$y < $lo} { set lo $y }
        if {$y > $hi} { set hi $y }
    }
    return [list $lo $hi]
}

# the number a dict holds at key k, or "" when absent or not a number
proc sim::num {d k} { if {![dict exists $d $k]} { return "" }; set v [dict get $d $k]; if {[string is double -strict $v]} { return $v }; return "" }
# Reads a `key value...` report/measurement file into a dict (comments and blank lines skipped)
proc sim::read_kv {path} {
    set d [dict create]
    set f [open $path]
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
        if {[regexp {^(\S+)\s+(.*)$} $line -> k v]} { dict set d $k [string trim $v] } else { dict set d [string trim $line] "" }
    }
    close $f
    return $d
}

# run 1's steps per window T of a model section and VDDL (the window's own `steps`, else steps_per_window)
proc sim::fn_steps {section vddl} {
    set w [dict get $sim::window $section,$vddl]
    return [expr {[dict exists $w steps] ? [dict get $w steps] : $sim::steps_per_window}]
}
