# Independent measurement of the Liberty entries of one cell at one Liberty corner (written apart from
# char/: own decks, own stimulus, own step control, own reader). Table points are taken from the
# Liberty's own axes; the values are never read here (the checker compares them).
# usage: tclsh libcheck_run.tcl <liberty> <netlist> <cell> <corner> <outdir>   -> <outdir>/meas.tsv
#
# Points measured (index pairs into the cell_rise table's own axes: slew i, load j; n1 x n2 table)
#   off = (1, n2-2): fast slew, heavy load. Off the diagonal and off the middle on both axes, so each fault
#         that moves a table's values shows there: a transposed table reads (n2-2, 1) (slow slew, light
#         load), a table read at the wrong end of the slew axis reads (n1-2, n2-2), of the load axis
#         (1, 1). At the two listed cells the moved value differs from the measured one by 1.1-45x
#         (transposed: every table of both cells but lsclk_1's rise_power at tt, 1 %), 4-45x (delay,
#         slew axis end), 1.07-7.4x (energy, slew axis end), 1.7-7.3x (transition, load axis end): all
#         past the tolerances; where a table does not depend on an axis (delay on load at 0.3 V) the
#         moved value equals the true one and reading it is no error (the DISTINCT cases of
#         tests/cases/libcheck_cases.tsv expect exactly that). A factor of 2 shows at any point.
#   mid = (n1/2, n2/2): the middle of both axes, the re-sim gate's point (resim_check.tcl) and a second
#         check of every table (rise and fall differ by > 15 % here for every table type of both
#         cells, so a swapped edge shows even where they meet at `off`: lsup_1 tt energy 118 / 120 fJ).
#   The old points (0, n2/2) and (n1-2, 1) add nothing the two above do not catch (every fault listed
#   in tests/cases/libcheck_cases.tsv is caught at off or mid, or is no error); each point costs one
#   cell copy in the circuit, and the copies share the time steps (cost grows faster than linearly).
#   first = (0, 0) and last = (n1-1, 0): for the cells of `tclsh signoff/targets.tcl libcells` only (libcheck_pts.tcl:
#         a cell whose spec has a Liberty figure among its targets; lsclk_1: {slew_energy_ratio lib <= 3}). That
#         target is read from the Liberty (signoff/targets.tcl): energy per edge at the last index_1 (the slowest
#         input slew) over that at the first (the fastest), every power table and load, every corner. Neither off
#         nor mid reads those entries, so without these copies the judged figure had no independent check; the
#         checker compares rise_power and fall_power at both (as at the other points) and the ratio last / first of
#         the measured energies with the Liberty's at load index 0. Each copy gives the other entries at its point
#         for free (delays, transitions, sense, edge resolution, its leakage against mid's), judged as at the
#         other points. Cost (CPU-s per corner, one ngspice thread, this shared machine; two runs each, the
#         spread is the machine's): lsclk_1 tt 12.0-12.5 -> 31.7-36.4, ss 9.8-13.9 -> 33.9-42.4 (4 copies instead
#         of 2; time points 13300 -> 30700 at tt, 12900 -> 29900 at ss); every other cell unchanged (its deck is
#         the 2-copy deck, byte for byte).
# Entry types and why each is covered
#   cell_rise / cell_fall, rise_transition / fall_transition, rise_power / fall_power: every table at
#     every point, each from the A edge the cell's function gives (X's rise of a buffer from A's rise).
#   timing_sense / function: X's direction against A's at every measured edge of every point.
#   pin capacitance (rise, fall, mean): the input charge of the off copy's rise and fall edges / VDDL
#     (the Liberty reads it at slew index 0; it moved by < 0.1 % between the four old points, 3 % tolerance).
#   leakage per input state (VDDH + VDDL power, A high and A low) and cell_leakage_power: the last 10 %
#     of a hold of `hold` after the measured rise (A high) and after the measured fall (A low), on the
#     mid copy (the off copy's holds are reported as a cross-check: same states, other load capacitor).
#
# Method
#  - One circuit per corner, one ngspice run (the model library loads once: ~6-14 s, more than the
#    whole transient): A of each copy driven by an ideal linear ramp 0 <-> VIN whose 20-80 % time is
#    the table's input transition (x slew_derate_from_library / (upper-lower threshold fraction) = full
#    ramp); X loaded by an ideal capacitor of the table's load. VIN = the supply the cell's spec names as
#    its input's level (VDDL for an up-shifter, VDDH for lsdn), VOUT = its output's power: A's thresholds
#    are fractions of VIN, X's of VOUT. Body pins (roles nwell / pwell) on the supply the spec's `body`
#    ties each to, metered with it.
#  - A transition runs from X's LAST crossing of its first threshold before its 50 % crossing (an input
#    edge coupled into X can dip it past that threshold before the edge) to the first of the second.
#  - Each copy: operating point with A low, after settle/4 one preroll rise (A high forces the latch:
#    whatever state the operating point found, the settled A-high state is the cell's own), settle,
#    the measured fall, `hold` (A low: its leakage), the measured rise, `hold` (A high: its leakage).
#    No .ic on the cell, no internal node names. Energy windows and the charge into A run from the ramp
#    start over the ramp and `settle` (the window of the old deck: ramp start to next ramp start).
#  - Step control: ngspice's own control with trtol=1 reltol=1e-6 (the defaults 7 / 1e-3 let the latch
#    flip and the output edge pass in one step: transitions 200x too long) plus `bp_win` breakpoints
#    (a dummy PWL source) over [ramp start, ramp end + fine] of each measured edge, and `bp_log` more spaced
#    geometrically over the `bp_decades` decades before ramp end + fine (an output edge much faster than
#    `fine`, lsdn_1's 0.6 us rise at ss against fine = 400 us, fell between the linear ones: 5 points inside
#    its 20-80 %; the geometric ones give an edge at time t after the ramp about bp_log / bp_decades / 2.3 x
#    (its transition / t) points); max step settle /
#    `sparse` elsewhere. Checked in every run: each measured output edge holds at least
#    tol::min_edge_points time points inside its 20-80 % crossings (reported: <edge>.edge_points, 24-47
#    on the listed cells; the checker fails an edge with fewer).
#    Validated on lsup_1 and lsclk_1, both corners, both points, against the earlier refining method
#    (up to 5 runs per corner, breakpoints over each output edge down to 1/100 of its 20-80 % time,
#    which itself agreed within 0.1 % with breakpoints every 0.3 ns / 5 ns over the whole windows):
#    delays within 0.24 %, transitions 0.18 %, energies 0.52 %, capacitance 0.13 %, leakage 0.015 %
#    (reltol 1e-5: 0.34 / 0.71 / 1.06 / 0.13 %; 1000 instead of 200 breakpoints per edge changed
#    nothing but the cost). The run costs ~13 CPU-s per corner, about 8 of them loading the models
#    (two copies; with first and last ~32-42, above).
#  - The slowest slew (last): its ramp is longer than `fine` (ss: 5 ms 20-80 %, a full ramp of 8.3 ms; tt: 10 us,
#    16.7 us), and X's edge comes inside the ramp, not after it (ss: lsclk_1 rise 2.57 ms after A's 50 %, fall 51 us
#    before it; lsup_1 0.68 / 1.30 ms after), where no geometric breakpoint falls: the edge is resolved by the step
#    control alone (11-16 points inside its 20-80 %, checked against tol::min_edge_points), and the contention
#    current over the ramp by `bp_win_slow` breakpoints over [ramp start, ramp end + fine] (1000: 8.7 us apart at
#    ss, against 44 us with bp_win, where lsclk_1's last falling energy read 0.67 % high; a copy whose ramp is
#    shorter than fine, every off, mid and first copy of both corners, keeps bp_win). The settle after the ramp
#    (the energy window's end, 20 ms) and the leakage holds (100 ms) are the other points' (they start at the ramp
#    end). Validated against a reference run of the same decks (trtol 0.05, reltol 1e-7, maximum step / 10, 2000
#    breakpoints over each ramp, 69-499 points inside each output edge), lsup_1 ss, lsclk_1 tt and ss (lsclk_1's ss
#    runs on lsup_1's ss table axes, the same for every VDDL input: lsclk_1's ss characterization stopped at its
#    operating point when this was measured): first and last within 0.085 / 0.036 / 0.53 % (delays; lsclk_1's last fall: 0.27 us
#    of a -51 us delay, its tolerance's floor is 50 us), 0.39 % (transitions), 0.32 / 0.05 / 0.53 % (energies),
#    0.24 / 0.03 / 0.29 % (the ratios last / first); off and mid within 0.04 / 0.25 / 0.27 % there.
#    The geometric breakpoints (bp_log) moved lsup_1's and lsclk_1's figures by 0.2 % at most (transitions; delays
#    0.15 %, energies 0.15 %, capacitance 0.01 %, leakage 1e-5) and brought lsdn_1's fast edges from 5 to 300-500
#    points; lsdn_1's Liberty (char/) agrees with this deck within 0.06 % (energies near zero: 0.02 % of C_load VOUT^2).
#  - Charges by in-circuit meters (0 V source -> unity CCCS into 1 pF); a 10 fF reference capacitor on
#    a copy of one input ramp must read back 10 fF.
#  - Energies per edge (rise_power / fall_power definition stated in the Liberty header): VDDH + VDDL
#    energy over the window, minus static power of the state before / after X's 50 % crossing for the
#    time spent in it, minus C_load * VOUT^2 / 2.
#  - Pin capacitance: charge into A over the window / VIN (rise and fall).
#  - Leakage: mean VDDH + VDDL power over the last 10 % of each hold; drift = its change against the
#    10 % before.
source [file join [file dirname [info script]] sim_common.tcl]
source [file join [file dirname [info script]] libread.tcl]
source [file join [file dirname [info script]] libcheck_pts.tcl]
lassign $argv libf netlist cell corner outdir
file mkdir $outdir
set netlist [file normalize $netlist]
set spicelib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

# per Liberty corner: fine = time after the ramp end that holds the output edge (dense breakpoints);
# settle = hold before every measured edge and the energy window; hold = leakage hold.
# The cell has slow internal nodes (the diode-connected pull-ups): at tt 27 C figures measured
# after a 15 us hold moved by up to 12 % (energy), 11 % (transition), 6 % (delay) against a 150 us hold,
# and by 5.5 / 5.5 / 2.7 % more against 1.5 ms; at ss 0.3 V 2 ms and 20 ms agreed within 0.1 %.
# Measured from steady state: settle 20 ms at both corners (against 60 ms at tt: delays, transitions,
# capacitance < 0.01 %, energies < 0.6 %). Nothing shorter than 20 ms is shown enough at tt; at ss
# 2 ms would be, but the run's cost does not depend on settle (max step = settle / sparse: the same
# number of steps per window), so both stay at 20 ms. Leakage holds 100 ms as validated (drift < 1e-6
# between the last two tenths). Worst delay from the sign-off sim: 0.5 us at tt 0.5 V, 107 us at ss 0.3 V (27 C).
namespace eval lc {
    variable plan [dict create \
        tt_027C_1v80_0v50 {fine 3e-6   settle 20e-3  hold 100e-3} \
        ss_027C_1v80_0v30 {fine 400e-6 settle 20e-3  hold 100e-3} ]
    variable bp_win 200        ;# breakpoints over [ramp start, ramp end + fine] of each measured edge
    variable bp_win_slow 1000  ;# ... of a copy whose ramp is longer than fine (X's edge and the contention inside the ramp)
    variable bp_log 200        ;# ... and geometrically spaced over the bp_decades decades before ramp end + fine
    variable bp_decades 4
    variable sparse 200        ;# max step = settle / sparse
    variable options ".option trtol=1 reltol=1e-6"
}
set cd [dict get $corners::liberty $corner]
set section [dict get $cd section]; set temp [dict get $cd temp]
set vddh [dict get $cd vddh]; set vddl [dict get $cd vddl]
# the input's swing and the output's: the supplies of the spec's input_level and output_power
set vin [dict get $cd [sim::level_role $cell [sim::pin $cell input] input_level]]
set vout [dict get $cd [sim::level_role $cell [sim::pin $cell output] output_power]]
# the bench nets of the roles, body pins on the net of the supply their spec's `body` ties them to
proc lc::nets {cell k} {
    set n [dict create input a$k output x$k vddl vl$k vddh vh$k gnd 0]
    set roles [lib::spec $cell roles]
    foreach r {nwell pwell} {
        dict for {p ro} $roles {
            if {$ro ne $r} continue
            dict set n $r [dict get $n [dict get $roles [dict get [lib::spec $cell body] $p]]]
        }
    }
    return $n
}
# the last crossing of level in direction dir within [t0, t1] ("" if none)
proc lc::lastcross {ts ys level dir t0 t1} {
    set last ""
    while {[set c [sim::cross $ts $ys $level $dir $t0 $t1]] ne ""} {
        set last $c
        set t0 [expr {$c + max(abs($c) * 1e-12, 1e-21)}]
    }
    return $last
}
foreach {k v} [dict get $lc::plan $corner] { set $k $v }
if {$hold < $settle} { error "hold < settle: the energy window would run into the next edge" }

# ---- table points from the Liberty's cell_rise axes
set L [lib::read $libf]
set lg [lindex [lib::groups [lib::kids $L] library] 0]
set lk [lib::kids $lg]
set cg [lindex [lib::groups $lk cell $cell] 0]
if {$cg eq ""} { error "no cell $cell in $libf" }
# the cell's pins by the roles of its spec; X's direction against A's by its spec's function
set pin_in [sim::pin $cell input]; set pin_out [sim::pin $cell output]
set positive [sim::positive $cell]
set px [lindex [lib::groups [lib::kids $cg] pin $pin_out] 0]
set tg [lindex [lib::groups [lib::kids $px] timing] 0]
set tab [lib::table $lk [lindex [lib::groups [lib::kids $tg] cell_rise] 0]]
set tu [lib::attr $lk time_unit]; set cu [lib::attr $lk capacitive_load_unit]
set tscale [dict get {1ns 1e-9 1ps 1e-12 1us 1e-6} [string map {\" ""} $tu]]
set cscale [dict get {pf 1e-12 ff 1e-15} [string tolower [lindex $cu 1]]]
set cscale [expr {$cscale*[lindex $cu 0]}]
if {[string match *transition* [dict get $tab variable_1]]} {
    set slews [dict get $tab index_1]; set loads [dict get $tab index_2]
} else {
    set slews [dict get $tab index_2]; set loads [dict get $tab index_1]
}
set n1 [llength $slews]; set n2 [llength $loads]
if {$n1 < 3 || $n2 < 3} { error "$cell: a ${n1}x$n2 table has no off-diagonal inner point" }
# label -> {i j} (reasons in the header; libcheck_pts.tcl): off and mid, and first and last for a cell of
# `targets.tcl libcells`; the first copy (off) carries the reference capacitor and gives Cin, the mid copy gives
# the leakage
set pts [lcpts::points $cell $n1 $n2]
set lo [expr {$corners::slew_lower_pct/100.0}]; set hi [expr {$corners::slew_upper_pct/100.0}]
set derate [lib::attr $lk slew_derate_from_library 1]

# ---- stimulus per point: preroll rise at t_pr, measured fall at t_f, measured rise at t_r
set copies {}
foreach {lab p} $pts {
    lassign $p i j
    set slew [expr {[lindex $slews $i]*$tscale}]
    set load [expr {[lindex $loads $j]*$cscale}]
    set tr [expr {$slew*$derate/($hi-$lo)}]
    set t_pr [expr {$settle/4}]
    set t_f  [expr {$t_pr+$tr+$settle}]
    set t_r  [expr {$t_f+$tr+$hold}]
    set t_end [expr {$t_r+$tr+$hold}]
    lappend copies [dict create lab $lab i $i j $j slew $slew load $load tr $tr t_pr $t_pr t_f $t_f t_r $t_r t_end $t_end]
}
set tstop [tcl::mathfunc::max {*}[lmap c $copies {dict get $c t_end}]]
set tmax [expr {$settle/$lc::sparse}]

proc write_deck {path} {
    global spicelib section netlist cell vddh vddl vin tstop copies fine
    set f [open $path w]
    puts $f "* libcheck deck $section: one $cell copy per table point (signoff/sim/libcheck_run.tcl)"
    puts $f ".lib $spicelib $section\n.include $netlist\n$sim::options\n$lc::options"
    puts $f "VH vddh 0 $vddh\nVL vddl 0 $vddl"
    set pins [sim::subckt_pins $netlist $cell]
    set ics {}
    set bts {}
    foreach c $copies {
        set k [dict get $c lab]
        set tr [dict get $c tr]
        set pw "0 0"
        foreach {t v} [list [dict get $c t_pr] 0 [expr {[dict get $c t_pr]+$tr}] 1 [dict get $c t_f] 1 [expr {[dict get $c t_f]+$tr}] 0 \
                           [dict get $c t_r] 0 [expr {[dict get $c t_r]+$tr}] 1 $tstop 1] {
            append pw [format " %.12e %.9g" $t [expr {$v*$vin}]]
        }
        puts $f "* copy $k: slew [dict get $c slew] s, load [dict get $c load] F"
        puts $f "Vin$k in$k 0 pwl($pw)"
        puts $f "Vma$k in$k a$k 0\nFqa$k 0 qa$k Vma$k 1\nCqa$k qa$k 0 $sim::cmeter"
        puts $f "Vmh$k vddh vh$k 0\nFqh$k 0 qh$k Vmh$k 1\nCqh$k qh$k 0 $sim::cmeter"
        puts $f "Vml$k vddl vl$k 0\nFql$k 0 ql$k Vml$k 1\nCql$k ql$k 0 $sim::cmeter"
        puts $f "Xc$k [sim::connect $pins [sim::benchmap $cell [lc::nets $cell $k]]] $cell"
        puts $f "Cl$k x$k 0 [dict get $c load]"
        lappend ics "v(qa$k)=0 v(qh$k)=0 v(ql$k)=0"
        # dense breakpoints over each measured edge
        foreach e {t_f t_r} {
            set t0 [dict get $c $e]; set t1 [expr {$t0+$tr+$fine}]
            set nw [expr {$tr > $fine ? $lc::bp_win_slow : $lc::bp_win}]
            set d [expr {($t1-$t0)/$nw}]
            for {set m 0} {$m <= $nw} {incr m} { lappend bts [expr {$t0+$m*$d}] }
            set te [expr {$t0+$tr}]
            for {set m 0} {$m <= $lc::bp_log} {incr m} {
                lappend bts [expr {$te+$fine*pow(10.0, -$lc::bp_decades*(1.0-double($m)/$lc::bp_log))}]
            }
        }
    }
    set k0 [dict get [lindex $copies 0] lab]
    puts $f "* reference capacitor on a copy of the ramp of copy $k0"
    puts $f "Eref ref 0 in$k0 0 1\nVmr ref refc 0\nCref refc 0 $sim::cref\nFqr 0 qr Vmr 1\nCqr qr 0 $sim::cmeter"
    puts $f ".ic [join $ics { }] v(qr)=0"
    # the breakpoints: a dummy PWL source whose every corner is a time point
    set bts [lsort -real -unique $bts]
    set line "Vbp bp 0 pwl(0 0"; set v 0; set prev 0.0; set cnt 0
    foreach t $bts {
        if {$t <= $prev*(1+1e-12) || $t >= $tstop} { continue }
        set v [expr {$v ? 0 : 1}]
        append line [format " %.12e %d" $t $v]
        set prev $t
        if {[incr cnt] % 6 == 0} { puts $f $line; set line "+" }
    }
    append line [format " %.12e 0)" $tstop]
    puts $f $line
    puts $f "Rbp bp 0 1k"
    puts $f ".end"
    close $f
    return $cnt
}
file copy -force [file join [file dirname [info script]] .. .. tech spiceinit] $outdir/.spiceinit
set nbp [write_deck $outdir/deck.cir]
set vecs {}
foreach c $copies { set k [dict get $c lab]; lappend vecs v(a$k) v(x$k) v(qa$k) v(qh$k) v(ql$k) i(vmh$k) i(vml$k) }
lappend vecs v(qr)
set f [open $outdir/session.sp w]
puts $f "* libcheck session\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12"
puts $f "source deck.cir\noption temp=$temp\ntran $tmax $tstop 0 $tmax\nwrdata run.dat [join $vecs { }]\nquit\n.endc\n.end"
close $f
set t0 [clock milliseconds]
catch {exec sh -c "cd $outdir && OMP_NUM_THREADS=1 ngspice -b session.sp > session.log 2>&1"}
set runtime [expr {([clock milliseconds]-$t0)/1000.0}]

# ---- measure
set w [sim::read_wrdata $outdir/run.dat]
set ts [dict get $w time]
set r [dict create]
# leakage of each copy: A low over the hold after the measured fall, A high after the measured rise
set leakP [dict create]
foreach c $copies {
    set k [dict get $c lab]
    set ih [dict get $w i(vmh$k)]; set il [dict get $w i(vml$k)]; set vx [dict get $w v(x$k)]
    foreach {state t0 t1} [list 0 [dict get $c t_f] [dict get $c t_r] 1 [dict get $c t_r] [dict get $c t_end]] {
        set len [expr {$t1-$t0}]
        set P  [expr {$vddh*[sim::mean $ts $ih [expr {$t1-0.1*$len}] $t1] + $vddl*[sim::mean $ts $il [expr {$t1-0.1*$len}] $t1]}]
        set PB [expr {$vddh*[sim::mean $ts $ih [expr {$t1-0.2*$len}] [expr {$t1-0.1*$len}]] + $vddl*[sim::mean $ts $il [expr {$t1-0.2*$len}] [expr {$t1-0.1*$len}]]}]
        dict set leakP $k $state $P
        dict set r $k.leak_A${state}_W $P
        dict set r $k.leak_A${state}_drift [expr {$P != 0 ? abs($P-$PB)/abs($P) : 0}]
        dict set r $k.leak_A${state}_x_end [sim::at $ts $vx [expr {$t1*(1-1e-9)}]]
    }
}
foreach c $copies {
    set k [dict get $c lab]
    set va [dict get $w v(a$k)]; set vx [dict get $w v(x$k)]
    set tr [dict get $c tr]
    set lp [dict get $leakP $k]
    foreach {edge dir t0 sb sa} [list fall fall [dict get $c t_f] 1 0 rise rise [dict get $c t_r] 0 1] {
        set t1 [expr {$t0+$tr+$settle}]
        set tA [sim::cross $ts $va [expr {$vin/2}] $dir $t0 $t1]
        # X's edge in the direction the cell's function gives (xdir); the other direction must not
        # occur (a wrong-sense or glitching output). sense: X moved the same way as A, or opposite
        set odir [expr {$dir eq "rise" ? "fall" : "rise"}]
        set xdir [expr {$positive ? $dir : $odir}]; set xodir [expr {$positive ? $odir : $dir}]
        set tX [sim::cross $ts $vx [expr {$vout/2}] $xdir $t0 $t1]
        set tXo [sim::cross $ts $vx [expr {$vout/2}] $xodir $t0 $t1]
        if {$dir eq "rise"} { set l1 $lo; set l2 $hi } else { set l1 $hi; set l2 $lo }
        if {$xdir eq "rise"} { set k1 $lo; set k2 $hi } else { set k1 $hi; set k2 $lo }
        # X's first threshold: its last crossing before the 50 % one (a coupled dip before the edge does not count)
        set x1 [lc::lastcross $ts $vx [expr {$k1*$vout}] $xdir $t0 [expr {$tX ne "" ? $tX : $t1}]]
        set x2 [sim::cross $ts $vx [expr {$k2*$vout}] $xdir $t0 $t1]
        set a1 [sim::cross $ts $va [expr {$l1*$vin}] $dir $t0 $t1]; set a2 [sim::cross $ts $va [expr {$l2*$vin}] $dir $t0 $t1]
        set pre "$k.$edge"
        set s_exp [expr {$positive ? "same" : "opposite"}]; set s_oth [expr {$positive ? "opposite" : "same"}]
        dict set r $pre.sense [expr {$tX ne "" && $tXo eq "" ? $s_exp : ($tX eq "" && $tXo ne "" ? $s_oth : "none")}]
        dict set r $pre.delay [expr {($tA ne "" && $tX ne "") ? $tX-$tA : "NA"}]
        dict set r $pre.transition [expr {($x1 ne "" && $x2 ne "") ? $x2-$x1 : "NA"}]
        # the time points ngspice put inside the output edge's 20-80 % crossings (its resolution)
        dict set r $pre.edge_points [expr {($x1 ne "" && $x2 ne "") ? [sim::index $ts $x2]-[sim::index $ts $x1] : 0}]
        dict set r $pre.input_transition [expr {($a1 ne "" && $a2 ne "") ? $a2-$a1 : "NA"}]
        dict set r $pre.x_end [sim::at $ts $vx [expr {$t1*(1-1e-9)}]]
        # energy over the window, static parts and C V^2/2 removed
        set qh [dict get $w v(qh$k)]; set ql [dict get $w v(ql$k)]; set qa [dict get $w v(qa$k)]
        set te [expr {$t1*(1-1e-12)}]
        set E [expr {($vddh*([sim::at $ts $qh $te]-[sim::at $ts $qh $t0]) + $vddl*([sim::at $ts $ql $te]-[sim::at $ts $ql $t0]))*$sim::cmeter}]
        if {$tX ne ""} {
            set Es [expr {[dict get $lp $sb]*($tX-$t0) + [dict get $lp $sa]*($te-$tX)}]
        } else { set Es [expr {[dict get $lp $sb]*($te-$t0)}] }
        dict set r $pre.energy_supply $E
        dict set r $pre.energy [expr {$E-$Es-[dict get $c load]*$vout*$vout/2}]
        dict set r $pre.cin [expr {([sim::at $ts $qa $te]-[sim::at $ts $qa $t0])*$sim::cmeter/($dir eq "rise" ? $vin : -$vin)}]
        if {$c eq [lindex $copies 0]} {
            set qr [dict get $w v(qr)]
            dict set r $k.$edge.cref [expr {([sim::at $ts $qr $te]-[sim::at $ts $qr $t0])*$sim::cmeter/($dir eq "rise" ? $vin : -$vin)}]
        }
    }
}
# ---- write
set o [open $outdir/meas.tsv.tmp w]
puts $o "# independent Liberty-point measurements of $cell at $corner (signoff/sim/libcheck_run.tcl), SI units"
puts $o "corner $corner\nsection $section\ndevices [sim::speeds $section]\ntemp $temp\nvddh $vddh\nvddl $vddl\nvin $vin\nvout $vout"
puts $o "netlist $netlist\nliberty_axes [file normalize $libf]"
puts $o "breakpoints $nbp\nruntime_s $runtime\ntime_points [llength $ts]"
puts $o "points [join [lmap c $copies {dict get $c lab}] { }]"
puts $o "cin_point [dict get [lindex $copies 0] lab]\nleak_point mid"
foreach c $copies {
    set k [dict get $c lab]
    puts $o "$k.index [dict get $c i],[dict get $c j]\n$k.slew [dict get $c slew]\n$k.load [dict get $c load]"
}
# the cell's leakage per state: the mid copy's; the other copies' as a cross-check
foreach st {1 0} {
    foreach q {W drift x_end} { puts $o "leak_A${st}_$q [dict get $r mid.leak_A${st}_$q]" }
}
dict for {key v} $r { puts $o "$key $v" }
close $o
file rename -force $outdir/meas.tsv.tmp $outdir/meas.tsv
