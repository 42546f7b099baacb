# Characterizer, part 1: writes the ngspice decks of one cell at one Liberty corner.
#   tclsh char/bench.tcl <cell> <corner> <netlist.spice> <spicelib> <outdir>
# Writes <outdir>/.spiceinit, <cell>.spice (snapshot of the netlist), char_r.sp and char_f.sp (two ngspice
# sessions: every rising / every falling edge; per table load one cell copy on the one input ramp, plus a
# reference capacitor; a .control script runs one transient per input slew, the pin-capacitance edge and the
# leakage hold on the circuit loaded once), their fallback copies char_<e>.alt.sp and meta.tcl (exact axes,
# times, levels).
# Methods (so an independent deck can reproduce every figure). VIN = the supply of the input's level (spec
# input_level: VDDL for an up-shifter, VDDH for lsdn), VOUT = the output's power (spec output_power):
#  - input A: ideal PWL ramp 0 -> VIN (session r) or VIN -> 0 (session f); its 20-80 % time is the table
#    slew (ramp 0-100 % = slew / 0.6). Each run starts from the DC operating point of the input level before
#    the edge (latch state picked by .nodeset), holds init_hold_frac * settle, ramps, settles.
#  - delay: A crossing input_threshold_pct of VIN -> X crossing output_threshold_pct of VOUT.
#  - transition: X between slew_lower_pct and slew_upper_pct of VOUT (not derated), from the last crossing of the
#    first threshold (a coupled dip before the edge does not start it) to the first crossing of the second.
#  - body pins (roles nwell / pwell) on the supply the region's taps tie them to (spec body): metered with it.
#  - charge meters: a 0 V source in series with each supply and the input of each copy; a unity CCCS
#    integrates its current into a capacitor (v = Q / Cm).
#  - energy of an edge: VDDH * dQ(VDDH) + VDDL * dQ(VDDL) over the edge's window (gap before the ramp start
#    to settle after the ramp end); char/read.tcl removes static power and the load's share.
#  - step control (char/config.tcl): reltol 1e-5, trtol 2, chgtol 1e-16; maximum step (ramp + settle) / 100,
#    or for a ramp of slow_ramp_frac * settle or longer (ramp + settle) / max_step_div at trtol slow_trtol.
#  - leakage: each input state held for leak_hold from its DC state (.nodeset picks the latch state).
source [file join [file dirname [info script]] config.tcl]
lassign $argv cell corner netlist spicelib outdir
file mkdir $outdir
# the decks include a snapshot of the netlist, so a netlist rebuilt while they run cannot mix in
set source_netlist $netlist
file copy -force $netlist $outdir/$cell.spice
set netlist [file normalize $outdir/$cell.spice]

# --- the .subckt line of the cell: pin order, and every node name the netlist uses
proc read_subckt {netlist cell} {
    set f [open $netlist]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set pins {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            foreach t $rest { if {[string first = $t] < 0} { lappend pins $t } }
        }
    }
    if {![llength $pins]} { error "no .subckt $cell in $netlist" }
    set nodes [lsort -unique [regexp -all -inline {\S+} [string tolower $text]]]
    return [list $pins $nodes]
}
lassign [read_subckt $netlist $cell] pins nodes
set roles [dict get $char::roles $cell]
foreach p $pins {
    set ok 0
    dict for {n r} $roles { if {[string equal -nocase $n $p]} { set ok 1 } }
    if {!$ok} { error "pin $p of $netlist has no role in the spec of $cell (cells/<family>/spec.tcl roles)" }
}
dict for {n r} $roles {
    if {[lsearch -nocase $pins $n] < 0} { error "netlist $netlist lacks pin $n" }
}
# the benches drive one input and load one output (body pins: char::body_ties)
foreach r {input output vddl vddh gnd} {
    if {[llength [char::pins_of $cell $r]] != 1} { error "$cell: the benches need exactly one pin of role $r (spec roles: $roles)" }
}
proc role {p} {
    dict for {n r} $::roles { if {[string equal -nocase $n $p]} { return $r } }
}

set c [char::corner $corner]
set vddh [dict get $c vddh]; set vddl [dict get $c vddl]
# the input's and the output's swing (their supplies' voltages)
set vinlev [char::supply_v $corner [char::in_role $cell]]
set voutlev [char::supply_v $corner [char::out_role $cell]]
set frac [expr {($::corners::slew_upper_pct - $::corners::slew_lower_pct) / 100.0}]
set slews [char::slews $corner $cell]; set loads [char::loads]
set settle [expr {[dict get $char::settle_ns $corner] * 1e-9}]
set vin  [expr {$vinlev * $::corners::input_threshold_pct / 100.0}]
set vout [expr {$voutlev * $::corners::output_threshold_pct / 100.0}]
set vlo  [expr {$voutlev * $::corners::slew_lower_pct / 100.0}]
set vhi  [expr {$voutlev * $::corners::slew_upper_pct / 100.0}]

file copy -force [file join [file dirname [info script]] .. tech spiceinit] $outdir/.spiceinit

proc e {x} { return [format %.9e $x] }
# transistors of the cell: list of {d g s b model} (X lines naming a sky130_fd_pr__ device)
proc read_devices {netlist cell} {
    set f [open $netlist]; set text [read $f]; close $f
    regsub -all {\n\+} $text { } text
    set devs {}; set in 0
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s" $line]} { set in 1; continue }
        if {[regexp -nocase {^\s*\.ends} $line]} { set in 0 }
        if {$in && [regexp -nocase {^\s*x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)} $line -> d g s b m]} {
            lappend devs [list $d $g $s $b $m]
        }
    }
    return $devs
}
set devices [read_devices $netlist $cell]

# a node of char::ic_low: a net name, {gate_of <node> [type]} or {drain_with_gate <node> [type]}
proc resolve {spec} {
    if {[llength $spec] == 1} { return $spec }
    lassign $spec op sub type
    set net [resolve $sub]
    if {$net eq ""} { return "" }
    set found {}
    foreach dv $::devices {
        lassign $dv d g s b m
        if {$type ne "" && ![string match -nocase "*__${type}*" $m]} continue
        switch $op {
            gate_of {
                if {[string equal -nocase $d $net] || [string equal -nocase $s $net]} { lappend found $g }
            }
            drain_with_gate {
                if {[string equal -nocase $g $net]} {
                    foreach t [list $d $s] {
                        if {[lsearch -nocase $::pins $t] >= 0 && [role [lsearch -inline -nocase $::pins $t]] in {vddl vddh gnd}} continue
                        lappend found $t
                    }
                }
            }
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} { return "" }
    return [lindex $found 0]
}
# every net a device touches
set devnets {}
foreach dv $devices { lappend devnets {*}[lrange $dv 0 3] }
set devnets [lsort -unique [string tolower $devnets]]
set icnodes {}; set icproblems {}
foreach entry [dict get $char::ic_low $cell] {
    lassign $entry name spec lev
    set n [resolve $spec]
    if {$n eq ""} { lappend icproblems "$name: no unique net for {$spec}"; continue }
    if {[lsearch -exact $devnets [string tolower $name]] >= 0 && ![string equal -nocase $n $name]} {
        lappend icproblems "$name: the structure finds $n, but the netlist has a net named $name"
        continue
    }
    lappend icnodes $n $lev
}

# .nodeset entries of one copy (instance x<k>) in input state st (0 = A low); an inverted low node goes to VDDH
proc ic_lines {xname st} {
    global vddh vddl pins icnodes
    set out {}
    foreach {n lev} $icnodes {
        switch $lev { vddh {set hi $vddh} vddl {set hi $vddl} gnd {set hi 0} }
        if {$st} { set v [expr {$hi > 0 ? 0 : $vddh}] } else { set v $hi }
        set p [lsearch -inline -nocase $pins $n]
        if {$p ne ""} {
            if {[role $p] eq "output"} { lappend out "v(y_$xname)=$v" }
        } else {
            lappend out "v(x$xname.[string tolower $n])=$v"
        }
    }
    return $out
}

# instance line of copy k: pins by role; a body pin on the net of the supply it is tied to
proc inst {k st_a} {
    global cell pins
    set conn {}
    set ties [char::body_ties $cell]
    foreach p $pins {
        set r [role $p]
        if {$r in {nwell pwell}} { set r [role [dict get $ties [lsearch -inline -nocase [dict keys $ties] $p]]] }
        switch $r {
            input  { lappend conn a_$k }
            output { lappend conn y_$k }
            vddl   { lappend conn vl_$k }
            vddh   { lappend conn vh_$k }
            gnd    { lappend conn 0 }
        }
    }
    return "x$k [join $conn] $cell"
}

proc header {f title {abstol 1e-14} {extra {}}} {
    global cell corner c netlist spicelib
    puts $f "* $title: $cell at $corner (model section [dict get $c section]: [dict get $c speeds];\
             [dict get $c temp] C, VDDH [dict get $c vddh] V, VDDL [dict get $c vddl] V)"
    puts $f "* written by char/bench.tcl; netlist $::source_netlist (snapshot beside the deck)"
    puts $f ".lib $spicelib [dict get $c section]"
    puts $f ".include [file tail $netlist]"
    # options merged by name (a later value replaces an earlier one)
    set opts [dict create]
    foreach o [concat $char::spice_options abstol=$abstol $extra] {
        lassign [split $o =] k v
        dict set opts $k $v
    }
    puts $f ".option [join [lmap {k v} $opts {string cat $k = $v}]]"
    puts $f ".temp [dict get $c temp]"
    puts $f "vh vh 0 [dict get $c vddh]"
    puts $f "vl vl 0 [dict get $c vddl]"
}

# meters of copy k: supplies and input
# the reference capacitor on the input ramp (node a), through the same kind of charge meter as the pin's
proc ref_meter {f icsv savesv} {
    upvar $icsv ics $savesv saves
    puts $f "vma_ref a a_ref 0\nfqa_ref 0 qa_ref vma_ref 1\ncqa_ref qa_ref 0 $char::meter_c_input\ncref a_ref 0 ${char::cref_ff}f"
    lappend ics v(qa_ref)=0; lappend saves v(qa_ref)
}

# a deck's initial meter charges, latch state and saved vectors
proc deck_state {f ics nsets saves} {
    puts $f ".ic [join $ics]"
    if {[llength $nsets]} { puts $f ".nodeset [join $nsets]" }
    puts $f ".save [join $saves]"
}

proc meters {f k src_a} {
    puts $f "vmh_$k vh vh_$k 0\nfqh_$k 0 qh_$k vmh_$k 1\ncqh_$k qh_$k 0 $char::meter_c_supply"
    puts $f "vml_$k vl vl_$k 0\nfql_$k 0 ql_$k vml_$k 1\ncql_$k ql_$k 0 $char::meter_c_supply"
    puts $f "vma_$k $src_a a_$k 0\nfqa_$k 0 qa_$k vma_$k 1\ncqa_$k qa_$k 0 $char::meter_c_input"
}

set meta [dict create cell $cell corner $corner netlist $source_netlist pins $pins icnodes $icnodes icproblems $icproblems vddh $vddh vddl $vddl \
          vinlev $vinlev voutlev $voutlev \
          slews $slews loads $loads vin $vin vout $vout vlo $vlo vhi $vhi \
          meter_c_supply $char::meter_c_supply meter_c_input $char::meter_c_input cref_ff $char::cref_ff]

# --- two ngspice sessions per corner: char_r.sp (every rising edge) and char_f.sp (every falling edge). Each
# loads its circuit once (model loading ~10 s a deck on this host) and a .control script runs every bench on
# it in turn, re-shaping the input ramp with `alter`. The circuit: one cell copy per table load (copy k: load
# k), all on the one input ramp, each with its meters, plus a reference capacitor on the ramp; the copies
# start from the DC state of the input level before the session's edge (.nodeset picks the latch state).
# Runs of session e (r or f):
#   t<i> (one per slew): the input holds init_hold_frac * settle, makes the edge and holds settle. The window
#     of the edge runs from `gap` before the ramp start to `settle` after the ramp end (nothing is read at a
#     ramp corner). Measurements are named _<e><k> -> t<i>_<e>.out.
#   cap: the edge at char::cap_point's slew, held cap_hold; copy cap_point's load -> cap_<e>.out.
#   leak: the input held at the level before the edge (r: A low = state 0, f: A high = state 1) for
#     leak_hold from its DC state; copy 0, abstol spice_abstol_leak -> leak_<e>.out.
# ngspice's messages (errors, warnings, a failed measurement) go to char_<e>.out, which char/read.tcl scans.
set gap [expr {$settle * $char::gap_frac}]
# the session's trtol (char::spice_options)
regexp {trtol=(\S+)} $char::spice_options -> trtol
set t1 [expr {$settle * $char::init_hold_frac}]
set lvl(r) [list 0 $vinlev]; set lvl(f) [list $vinlev 0]
# the input of session e: its level before the edge, the ramp at ts (to the other level)
proc ramp_pwl {e ts ramp} {
    global lvl
    lassign $lvl($e) v0 v1
    return "alter @va\[pwl\] = \[ 0 $v0 [e $ts] $v0 [e [expr {$ts + $ramp}]] $v1 \]"
}
foreach e {r f} { set runs($e) {} }
set i 0
foreach s $slews {
    set ramp [expr {$s * 1e-9 / $frac}]
    set te [expr {$t1 + $ramp + $settle}]
    # a ramp of slow_ramp_frac * settle or longer: trtol slow_trtol and a maximum step of (ramp + settle) /
    # max_step_div; a faster one: the session's trtol and (ramp + settle) / fast_step_div
    set slow [expr {$ramp >= $char::slow_ramp_frac * $settle}]
    set tmax [expr {($ramp + $settle) / ($slow ? $char::max_step_div : $char::fast_step_div)}]
    dict set meta deck t$i [dict create slew $s ramp $ramp ramp_start $t1 t0 [expr {$t1 - $gap}] te $te tmax $tmax slow $slow]
    foreach e {r f} dir {rise fall} other {fall rise} {
        set L [list "echo \"* timing run t$i, [expr {$e eq "r" ? "rising" : "falling"}] input: slew $s ns\" > t${i}_$e.out" \
            [ramp_pwl $e $t1 $ramp]]
        if {$slow} { lappend L "option trtol=$char::slow_trtol" }
        lappend L "tran [e $tmax] [e [expr {$te + $tmax}]] 0 [e $tmax]"
        for {set k 0} {$k < [llength $loads]} {incr k} {
            set x v(y_$k)
            set cp $e$k
            lappend L "meas tran d_$cp trig v(a) val=$vin td=[e $t1] $dir=1 targ $x val=$vout td=[e $t1] $dir=1"
            # the transition starts at the LAST crossing of the first threshold: an input edge coupled into X can
            # dip it past that threshold before the edge (lsdn_1: X pushed below 80 % of VDDL by a 17 ps fall of
            # A at 0.5 fF read a 10 ns instead of a 2.3 ns fall transition); after the edge X cannot cross it again
            # without crossing 50 % twice, which the glitch checks below fail
            if {$e eq "r"} {
                lappend L "meas tran t_$cp trig $x val=$vlo td=[e $t1] rise=LAST targ $x val=$vhi td=[e $t1] rise=1"
            } else {
                lappend L "meas tran t_$cp trig $x val=$vhi td=[e $t1] fall=LAST targ $x val=$vlo td=[e $t1] fall=1"
            }
            # glitch checks: these must FAIL to measure (no second crossing, none the other way)
            lappend L "meas tran n2_$cp when $x=$vout td=[e $t1] $dir=2" "meas tran no_$cp when $x=$vout td=[e $t1] $other=1"
            foreach {tag tt} [list 0 [expr {$t1 - $gap}] 1 $te] {
                foreach q {qh ql qa} { lappend L "meas tran ${q}${tag}_$cp find v(${q}_$k) at=[e $tt]" }
                lappend L "meas tran x${tag}_$cp find $x at=[e $tt]"
            }
        }
        foreach {tag tt} [list 0 [expr {$t1 - $gap}] 1 $te] { lappend L "meas tran qaref$e${tag} find v(qa_ref) at=[e $tt]" }
        if {$slow} { lappend L "option trtol=$trtol" }
        lappend runs($e) t${i}_$e $L
    }
    incr i
}

# --- pin capacitance run: the edge at cap_point's slew, held cap_hold; the input charge of the copy at
# cap_point's load (and of the reference capacitor) is read `gap` before the ramp, half way through the hold
# and at its end (char/read.tcl checks it settled over the second half).
lassign $char::cap_point ci_slew ci_load
set ramp [expr {[lindex $slews $ci_slew] * 1e-9 / $frac}]
set chold [expr {[dict get $char::cap_hold_ns $corner] * 1e-9}]
set tmax [expr {($ramp + $chold) / $char::cap_step_div}]
dict set meta cap [dict create slew [lindex $slews $ci_slew] load [lindex $loads $ci_load] ramp $ramp hold $chold \
    ramp_start $t1 tmax $tmax]
foreach e {r f} {
    set L [list "echo \"* input pin capacitance run, [expr {$e eq "r" ? "rising" : "falling"}] input: slew [lindex $slews $ci_slew] ns, load [lindex $loads $ci_load] pF, hold [e $chold] s\" > cap_$e.out" \
        [ramp_pwl $e $t1 $ramp] "tran [e $tmax] [e [expr {$t1 + $ramp + $chold + $tmax}]] 0 [e $tmax]"]
    foreach {tag tt} [list 0 [expr {$t1 - $gap}] h [expr {$t1 + $ramp + 0.5 * $chold}] 1 [expr {$t1 + $ramp + $chold}]] {
        lappend L "meas tran qa${tag}_c$e find v(qa_$ci_load) at=[e $tt]"
        lappend L "meas tran qaref${tag}_c$e find v(qa_ref) at=[e $tt]"
    }
    lappend L "meas tran x1_c$e find v(y_$ci_load) at=[e [expr {$t1 + $ramp + $chold}]]"
    lappend runs($e) cap_$e $L
}

# --- leakage run: copy 0 holds the session's first level from its DC state for leak_hold
set hold [expr {[dict get $char::leak_hold_ns $corner] * 1e-9}]
set tmax [expr {$hold / $char::leak_step_div}]
dict set meta leak [dict create hold $hold tmax $tmax]
foreach e {r f} st {0 1} {
    set L [list "echo \"* leakage run: A [expr {$st ? "high" : "low"}] held [e $hold] s\" > leak_$e.out" \
        [ramp_pwl $e [expr {2 * $hold}] $hold] "option abstol=$char::spice_abstol_leak" \
        "tran [e $tmax] [e [expr {$hold + $tmax}]] 0 [e $tmax]"]
    foreach {tag fr} {a 0.8 b 0.9 c 1.0} {
        foreach q {qh ql qa} { lappend L "meas tran ${q}${tag}_$st find v(${q}_0) at=[e [expr {$fr * $hold}]]" }
    }
    lappend L "meas tran x_$st find v(y_0) at=[e $hold]"
    lappend runs($e) leak_$e $L
}

# --- the session decks: the circuit, then the runs (char_<e>.alt.sp: the same with spice_fallback)
foreach e {r f} st {0 1} {
  foreach {name extra} [list char_$e {} char_$e.alt $char::spice_fallback] {
    set f [open $outdir/$name.sp w]
    header $f "characterization session, [expr {$e eq "r" ? "rising" : "falling"}] input (timing, energy and input charge per slew;\
        pin capacitance; leakage)" $char::spice_abstol_timing $extra
    # the input ramp (re-shaped by each run)
    lassign $lvl($e) v0 v1
    puts $f "va a 0 pwl(0 $v0 1 $v0 2 $v1)"
    set ics {}; set nsets {}; set saves {v(a)}
    set k 0
    foreach l $loads {
        meters $f $k a
        puts $f [inst $k $st]
        puts $f "cl_$k y_$k 0 ${l}p"
        lappend ics v(qh_$k)=0 v(ql_$k)=0 v(qa_$k)=0
        lappend nsets {*}[ic_lines $k $st]
        lappend saves v(y_$k) v(qh_$k) v(ql_$k) v(qa_$k)
        incr k
    }
    # reference capacitor on the input ramp, through the same kind of meter
    ref_meter $f ics saves
    deck_state $f $ics $nsets $saves
    puts $f ".control"
    foreach {run L} $runs($e) {
        foreach l $L {
            if {[string match "meas *" $l]} { append l " >> $run.out" }
            # the fallback deck keeps its own trtol in every run
            if {[llength $extra] && [string match "option trtol=*" $l]} continue
            puts $f $l
        }
    }
    puts $f "rusage all\nquit\n.endc\n.end"
    close $f
  }
}

set f [open $outdir/meta.tcl w]
puts $f "set meta {$meta}"
close $f
