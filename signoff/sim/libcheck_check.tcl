# Checks Liberty entries against the independent measurements of libcheck_run.tcl.
# usage: tclsh libcheck_check.tcl <report> <cell> <liberty> <meas.tsv> [<liberty> <meas.tsv> ...]
# Every entry type: cell_rise, cell_fall, rise_transition, fall_transition (2 table points per corner:
# off = (1, n2-2) and mid = the middle, libcheck_run.tcl says why; 4 for a cell of `targets.tcl libcells`:
# also first = (0, 0) and last = (n1-1, 0)), rise_power, fall_power (same points), pin A rise/fall/average
# capacitance, leakage_power per state (when A, when !A) and cell_leakage_power (their mean), timing_sense
# and function; and the measurement's own validity: the points the cell must have measured, each output
# edge resolved (time points inside its 20-80 %), the meter on its reference capacitor, the leakage
# settled, the copies' leakage agreeing.
# slew_energy_ratio (a cell of `targets.tcl libcells`: its spec's target {slew_energy_ratio lib <= 3}, which
# signoff/targets.tcl reads from the Liberty as the energy at the last index_1 over that at the first): per
# corner and per power table (rise_power, fall_power) at load index 0, the ratio of the measured energies
# last / first against the ratio of the Liberty's entries at those two points. The two points must be the
# table's own first and last index_1 at its first index_2 (else the ratio compared would not be the
# target's); an energy at the first point <= 0 (Liberty or measured) gives no ratio: a failure. The line
# slew_energy_ratio_greatest gives the greater of the two edges (the target's figure at load index 0; it is
# within the tolerance whenever both edges are).
#
# Tolerances (a value passes when |lib - measured| <= max(rel * |measured|, floor)). Noise of the
# measurement: the one-run method of libcheck_run.tcl (trtol 1, reltol 1e-6, every edge resolved by
# 24-47 time points) against the earlier refining method (up to 5 runs, breakpoints over each output
# edge down to 1/100 of its 20-80 % time; its pass 2 -> pass 3 change was < 0.1 % for delays, energies
# and capacitance and <= 1 % for transitions, and a reference run with breakpoints every 0.3 ns (tt) /
# 5 ns (ss) over the whole edge windows agreed with it within 0.1 %), lsup_1 and lsclk_1, both corners,
# both points: delays within 0.24 %, transitions 0.18 %, energies 0.52 %, capacitance 0.13 %, leakage
# 0.015 %; at reltol 1e-5 (12-22 points per edge) 0.34 / 0.71 / 1.06 / 0.13 %; holding A 60 ms instead
# of 20 ms before each edge moved energies by < 0.6 % and the rest by < 0.01 % (the cell's slow
# internal nodes are at rest); the meter read the 10 fF reference to 1e-9; leakage moved < 1e-6
# between the last two tenths of the hold. The tolerances are 9x the worst noise or more, leaving room for
# the differences of method the Liberty header allows (.nodeset vs a preroll edge, hold lengths), and far
# inside what must be caught: a factor of 2, rise/fall swapped (rise and fall differ by > 15 % at
# one point at least for delay, transition and energy; the two pin capacitances differ by only
# 0.4-1.4 %, so a swap of those is not a defect this check can see), leakage states swapped (they
# differ by 48 % / 89 % at tt / ss for lsup_1), a transposed table or one read from the wrong end of an
# axis (min for max: the off point sits off the diagonal and off the middle of both axes) or another
# corner's values (the corners differ by orders of magnitude).
# At the points first and last (the slowest slew's edge comes inside its ramp: libcheck_run.tcl) the same
# one-run method against a reference run (trtol 0.05, reltol 1e-7, maximum step / 10, 69-499 points per output
# edge), lsup_1 ss and lsclk_1 tt and ss: delays within 0.19 % (but lsclk_1's last fall at ss, -51 us: 0.27 us off,
# judged on its floor of 50 us, 1 % of its 5 ms input transition), transitions 0.39 %, energies 0.53 %, the ratios
# last / first 0.29 %: each tolerance is 9.4x that or more.
# The ratio's tolerance (libcheck_tol.tcl, rel ratio): 10 %. Its noise is that of two energies (0.53 % each
# at worst, above: 1.06 %; measured 0.29 %), so 10 % is 9.4x the noise; the two energy tolerances together let a ratio move by
# up to 1.05 / 0.95 - 1 = 10.5 %, so the ratio check is no looser than its two points; and it is far inside
# what must be caught: a factor of 2 in either entry (the ratio x2 or /2), the two entries swapped (the
# ratio r read as 1 / r: caught where r is off 1 by more than ~10 %; the entries' own checks catch the swap
# wherever they differ by more than 5 %), rise and fall swapped (where their ratios differ by > 10 %).
source [file join [file dirname [info script]] libcheck_tol.tcl]
source [file join [file dirname [info script]] libcheck_pts.tcl]
source [file join [file dirname [info script]] sim_common.tcl]
source [file join [file dirname [info script]] libread.tcl]
set args [lassign $argv rpt cell]
# the cell's pins by the roles of its spec, its function and the timing sense that follows from it; the
# A edge behind each X-edge table (a buffer: X rises with A; an inverter: X rises when A falls)
set pin_in [sim::pin $cell input]; set pin_out [sim::pin $cell output]
set positive [sim::positive $cell]
set func [dict get [lib::spec $cell function] $pin_out]
set sense_exp [expr {$positive ? "positive_unate" : "negative_unate"}]
set aedge [expr {$positive ? {rise rise fall fall} : {rise fall fall rise}}]
# the points this cell must have measured (libcheck_pts.tcl: first and last for a cell of targets.tcl libcells)
set ratio_cell [lcpts::ratio_cell $cell]
set need_pts [lcpts::labels $cell]
set o [open $rpt.tmp w]
puts $o "# independent check of every Liberty entry type of $cell against own ngspice decks (signoff/sim/libcheck_run.tcl)"
puts $o "# tolerance per entry type: rel [dict get $tol::rel delay] delay (floor [expr {$tol::floor_delay_frac_of_slew*100}] % of the input transition), \
[dict get $tol::rel transition] transition (floor 2 ps), [dict get $tol::rel power] internal energy (floor [expr {$tol::floor_power_frac_of_cv2*100}] % of C_load VOUT^2), \
[dict get $tol::rel capacitance] capacitance, [dict get $tol::rel leakage] leakage[expr {$ratio_cell ? ", [dict get $tol::rel ratio] slew_energy_ratio" : ""}]"
set nbad 0; set nchk 0
set fails {}
proc judge {name type libv measv slew {escale 0}} {
    upvar o o nbad nbad nchk nchk fails fails
    incr nchk
    if {![string is double -strict $libv] || ![string is double -strict $measv]} {
        puts $o "$name lib $libv measured $measv (missing or outside the table axes) FAIL"
        incr nbad; lappend fails $name; return
    }
    set lim [tol::limit $type $measv $slew $escale]
    set d [expr {$libv-$measv}]
    set ok [expr {abs($d) <= $lim}]
    set rd [expr {$measv != 0 ? $d/abs($measv)*100 : 0}]
    puts $o [format "%s lib %.6g measured %.6g diff %+.2f %% limit %.3g %s" $name $libv $measv $rd $lim [expr {$ok ? "ok" : "FAIL"}]]
    if {!$ok} { incr nbad; lappend fails $name }
}
foreach {libf measf} $args {
  # a Liberty or measurement that cannot be read (a missing file, entry or measurement line) fails its corner
  set corner [file rootname [file tail $measf]]
  if {[catch {
    set m [sim::read_kv $measf]
    set corner [dict get $m corner]
    set L [lib::read $libf]
    set lg [lindex [lib::groups [lib::kids $L] library] 0]
    set lk [lib::kids $lg]
    puts $o "# $corner: $libf vs $measf"
    puts $o "$corner.devices section [dict get $m section]: [dict get $m devices], [dict get $m temp] C, VDDH [dict get $m vddh] V, VDDL [dict get $m vddl] V"
    # units of this Liberty
    set tu [string map {\" ""} [lib::attr $lk time_unit]]
    set ts [dict get {1ns 1e-9 1ps 1e-12 1us 1e-6} $tu]
    set cu [lib::attr $lk capacitive_load_unit]
    set cs [expr {[lindex $cu 0]*[dict get {pf 1e-12 ff 1e-15} [string tolower [lindex $cu 1]]]}]
    set lu [string map {\" ""} [lib::attr $lk leakage_power_unit]]
    set ls [dict get {1nW 1e-9 1pW 1e-12 1uW 1e-6 1mW 1e-3} $lu]
    set vu [string map {\" ""} [lib::attr $lk voltage_unit]]
    set es [expr {$cs*[dict get {1V 1.0 1mV 1e-3} $vu]**2}]   ;# internal energy unit = C unit x V unit^2
    set cg [lindex [lib::groups $lk cell $cell] 0]
    if {$cg eq ""} { puts $o "$corner.cell FAIL no cell $cell"; incr nbad; lappend fails $corner.cell; continue }
    set ck [lib::kids $cg]
    set px [lindex [lib::groups $ck pin $pin_out] 0]
    set pa [lindex [lib::groups $ck pin $pin_in] 0]
    set tg [lindex [lib::groups [lib::kids $px] timing] 0]
    set ip [lindex [lib::groups [lib::kids $px] internal_power] 0]
    # function and timing sense: the Liberty says the sense and function of the cell's spec
    # ($pin_out = $func), the simulation agrees
    incr nchk
    set sense [lib::attr [lib::kids $tg] timing_sense]
    set pts [dict get $m points]
    set simsense {}
    foreach k $pts {
        foreach e {rise fall} { lappend simsense [dict get $m $k.$e.sense] }
    }
    set simok [expr {[lsort -unique $simsense] eq ($positive ? "same" : "opposite")}]
    set lfunc [string map {" " ""} [lib::attr [lib::kids $px] function]]
    set ok [expr {$sense eq $sense_exp && $simok && $lfunc eq [string map {" " ""} $func] && [lib::attr [lib::kids $tg] related_pin] eq $pin_in}]
    puts $o "$corner.timing_sense lib $sense function [lib::attr [lib::kids $px] function] spec $pin_out = $func measured [expr {$simok ? "$sense_exp ($pin_out follows $func at every point)" : "not $sense_exp: $simsense"}] [expr {$ok ? "ok" : "FAIL"}]"
    if {!$ok} { incr nbad; lappend fails $corner.timing_sense }
    # the measurement holds every point the cell must have
    incr nchk
    set miss [lmap p $need_pts {expr {$p in $pts ? [continue] : $p}}]
    puts $o "$corner.points measured [join $pts { }] needed [join $need_pts { }][expr {$ratio_cell ? " (slew_energy_ratio: targets.tcl libcells)" : ""}] [expr {[llength $miss] ? "missing [join $miss { }] FAIL" : "ok"}]"
    if {[llength $miss]} { incr nbad; lappend fails $corner.points }
    # tables at the measured points (bilinear in the table's own axes and variable order)
    lassign $aedge - er - ef
    foreach {tn key type grp} [list cell_rise $er.delay delay tg cell_fall $ef.delay delay tg \
                               rise_transition $er.transition transition tg fall_transition $ef.transition transition tg \
                               rise_power $er.energy power ip fall_power $ef.energy power ip] {
        set g [lindex [lib::groups [lib::kids [set $grp]] $tn] 0]
        if {$g eq ""} { puts $o "$corner.$tn no table FAIL"; incr nbad; lappend fails $corner.$tn; continue }
        set tab [lib::table $lk $g]
        foreach k $pts {
            set slew [dict get $m $k.slew]; set load [dict get $m $k.load]
            set v [lib::interp $tab [expr {$slew/$ts}] [expr {$load/$cs}]]
            set sc [expr {$type eq "power" ? $es : $ts}]
            set libv [expr {$v eq "" ? "NA" : $v*$sc}]
            judge "$corner.$tn.$k\[[dict get $m $k.index]\]" $type $libv [dict get $m $k.$key] $slew [tol::escale $m $k]
        }
    }
    # slew_energy_ratio at load index 0 (a cell of targets.tcl libcells): measured last / first against the
    # Liberty's entries at the same two points, per power table
    if {$ratio_cell} {
        set greatest [dict create lib {} measured {}]
        foreach {tn key} [list rise_power $er.energy fall_power $ef.energy] {
            incr nchk
            set name $corner.slew_energy_ratio.$tn
            set g [lindex [lib::groups [lib::kids $ip] $tn] 0]
            if {$g eq ""} { puts $o "$name no table: the Liberty gives no ratio FAIL"; incr nbad; lappend fails $name; continue }
            if {"first" ni $pts || "last" ni $pts} { puts $o "$name points first and last not measured FAIL"; incr nbad; lappend fails $name; continue }
            set tab [lib::table $lk $g]
            set sa [expr {[string match *transition* [dict get $tab variable_1]] ? "index_1" : "index_2"}]
            set la [expr {$sa eq "index_1" ? "index_2" : "index_1"}]
            set n1 [llength [dict get $tab $sa]]
            # each point on the table's own grid: first at (first slew, first load), last at (last slew, first load)
            set where {}
            foreach {p iw} [list first 0 last [expr {$n1-1}]] {
                set x [expr {[dict get $m $p.slew]/$ts}]; set y [expr {[dict get $m $p.load]/$cs}]
                lassign [lib::bracket [dict get $tab $sa] $x] i fi
                lassign [lib::bracket [dict get $tab $la] $y] j fj
                if {$i ne $iw || $fi != 0 || $j ne 0 || $fj != 0} { lappend where "$p at slew [format %.6g $x] load [format %.6g $y] is not the table's index ($iw, 0)" }
                set E($p) [lib::interp $tab $x $y]
                set M($p) [dict get $m $p.$key]
            }
            if {[llength $where]} { puts $o "$name [join $where {; }] FAIL"; incr nbad; lappend fails $name; continue }
            if {![string is double -strict $E(first)] || ![string is double -strict $E(last)] || $E(first) <= 0} {
                puts $o "$name lib energy at the first slew '$E(first)' (last '$E(last)'): no ratio (<= 0 or not a number) FAIL"
                incr nbad; lappend fails $name; continue
            }
            if {!($M(first) > 0)} {
                puts $o "$name measured energy at the first slew [format %.6g $M(first)] J: no ratio (<= 0) FAIL"
                incr nbad; lappend fails $name; continue
            }
            set rl [expr {double($E(last))/$E(first)}]; set rm [expr {$M(last)/$M(first)}]
            dict lappend greatest lib $rl; dict lappend greatest measured $rm
            set lim [tol::limit ratio $rm 0]
            set d [expr {$rl-$rm}]
            set ok [expr {abs($d) <= $lim}]
            puts $o [format "%s lib %.6g (%s / %s) measured %.6g (%.6g / %.6g fJ) diff %+.2f %% limit %.3g %s" $name $rl $E(last) $E(first) \
                $rm [expr {$M(last)*1e15}] [expr {$M(first)*1e15}] [expr {$d/$rm*100}] $lim [expr {$ok ? "ok" : "FAIL"}]]
            if {!$ok} { incr nbad; lappend fails $name }
        }
        if {[llength [dict get $greatest lib]] == 2} {
            puts $o [format "%s.slew_energy_ratio_greatest lib %.6g measured %.6g (load index 0, the greater edge; judged by its two edges above)" \
                $corner [tcl::mathfunc::max {*}[dict get $greatest lib]] [tcl::mathfunc::max {*}[dict get $greatest measured]]]
        }
    }
    # the measurement resolved every output edge: enough time points inside its 20-80 % crossings
    foreach k $pts {
        foreach e {rise fall} {
            incr nchk
            set np [dict get $m $k.$e.edge_points]
            set ok [expr {$np >= $tol::min_edge_points}]
            puts $o "$corner.edge_resolved.$k.$e time points inside X's 20-80 % $np (at least $tol::min_edge_points) [expr {$ok ? "ok" : "FAIL"}]"
            if {!$ok} { incr nbad; lappend fails $corner.edge_resolved.$k.$e }
        }
    }
    # pin capacitance of A (measured on the copy the run names: cin_point)
    set cp [dict get $m cin_point]
    set cr [dict get $m $cp.rise.cin]; set cf [dict get $m $cp.fall.cin]
    foreach {an mv} [list rise_capacitance $cr fall_capacitance $cf capacitance [expr {($cr+$cf)/2}]] {
        set lv [lib::attr [lib::kids $pa] $an]
        judge "$corner.$pin_in.$an" capacitance [expr {$lv eq "" ? "NA" : $lv*$cs}] $mv 0
    }
    foreach e {rise fall} {
        incr nchk
        set cref [dict get $m $cp.$e.cref]
        set ok [expr {abs($cref/$sim::cref-1) <= 0.005}]
        puts $o "$corner.meter_reference_$e [format %.6g $cref] on $sim::cref [expr {$ok ? "ok" : "FAIL"}]"
        if {!$ok} { incr nbad; lappend fails $corner.meter }
    }
    # leakage per state and the cell's value (mean of the states)
    set lw [dict create]
    foreach lp [lib::groups $ck leakage_power] { dict set lw [string map {\" "" " " ""} [lib::attr [lib::kids $lp] when]] [lib::attr [lib::kids $lp] value] }
    foreach {when st} [list $pin_in 1 !$pin_in 0] {
        set lv [expr {[dict exists $lw $when] ? [dict get $lw $when]*$ls : "NA"}]
        judge "$corner.leakage_power\[when $when\]" leakage $lv [dict get $m leak_A${st}_W] 0
        incr nchk
        set dr [dict get $m leak_A${st}_drift]
        set ok [expr {$dr <= 0.05}]
        puts $o "$corner.leakage_settled\[A=$st\] drift [format %.3g $dr] [expr {$ok ? "ok" : "FAIL"}]"
        if {!$ok} { incr nbad; lappend fails $corner.leak_settle }
        # every copy holds the same state: their leakage must agree far inside the tolerance
        foreach k $pts {
            if {$k eq [dict get $m leak_point]} { continue }
            incr nchk
            set a [dict get $m $k.leak_A${st}_W]; set b [dict get $m leak_A${st}_W]
            set d [expr {$b != 0 ? abs($a-$b)/abs($b) : 0}]
            set ok [expr {$d <= $tol::leak_copies_frac}]
            puts $o "$corner.leakage_copies\[A=$st\].$k [format %.3g $a] vs [dict get $m leak_point] [format %.3g $b] diff [format %.2g $d] (at most $tol::leak_copies_frac) [expr {$ok ? "ok" : "FAIL"}]"
            if {!$ok} { incr nbad; lappend fails $corner.leakage_copies.$k }
        }
    }
    set clp [lib::attr $ck cell_leakage_power]
    judge "$corner.cell_leakage_power" leakage [expr {$clp eq "" ? "NA" : $clp*$ls}] [expr {([dict get $m leak_A1_W]+[dict get $m leak_A0_W])/2}] 0
  } err] == 1} {
    incr nchk; incr nbad; lappend fails $corner.unreadable
    puts $o "$corner.unreadable $libf / $measf: [string map {\n { }} $err] FAIL"
  }
}
puts $o "checks $nchk failed $nbad"
if {$nchk == 0} { puts $o "RESULT FAIL nothing checked" } elseif {$nbad} { puts $o "RESULT FAIL [join [lrange $fails 0 9] {, }][expr {[llength $fails] > 10 ? " ..." : ""}]" } else { puts $o "RESULT PASS" }
close $o
file rename -force $rpt.tmp $rpt
