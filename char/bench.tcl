# Characterizer, part 1: writes the ngspice decks of one cell at one Liberty corner.
#   tclsh char/bench.tcl <cell> <corner> <netlist.spice> <spicelib> <outdir>
# Writes <outdir>/.spiceinit, <cell>.spice (snapshot of the netlist), t<i>.sp (one deck per input slew
# index i: per table load one copy with a rising and one with a falling input, plus a reference
# capacitor on each input), leak.sp (one copy per input state), cap.sp (the input's settled charge of a
# rising and a falling edge) and meta.tcl (exact axes, times, levels).
# Methods (so an independent deck can reproduce every figure):
#  - input A: ideal PWL ramp 0 -> VDDL (rising copies) or VDDL -> 0 (falling copies); its 20-80 % time
#    is the table slew (ramp 0-100 % = slew / 0.6). Each copy starts from the DC operating point of its
#    input level (latch state picked by .nodeset), holds init_hold_frac * settle, ramps, settles.
#  - delay: A crossing input_threshold_pct of VDDL -> X crossing output_threshold_pct of VDDH.
#  - transition: X between slew_lower_pct and slew_upper_pct of VDDH (not derated).
#  - charge meters: a 0 V source in series with each supply and the input of each copy; a unity CCCS
#    integrates its current into a capacitor (v = Q / Cm).
#  - energy of an edge: VDDH * dQ(VDDH) + VDDL * dQ(VDDL) from the ramp start to the window end
#    (ramp start + ramp + settle); char/read.tcl removes static power and the load's share.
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
# the benches drive one input and load one output
foreach r {input output vddl vddh gnd} {
    if {[llength [char::pins_of $cell $r]] != 1} { error "$cell: the benches need exactly one pin of role $r (spec roles: $roles)" }
}
proc role {p} {
    dict for {n r} $::roles { if {[string equal -nocase $n $p]} { return $r } }
}

set c [char::corner $corner]
set vddh [dict get $c vddh]; set vddl [dict get $c vddl]
set frac [expr {($::corners::slew_upper_pct - $::corners::slew_lower_pct) / 100.0}]
set slews [char::slews $corner]; set loads [char::loads]
set settle [expr {[dict get $char::settle_ns $corner] * 1e-9}]
set vin  [expr {$vddl * $::corners::input_threshold_pct / 100.0}]
set vout [expr {$vddh * $::corners::output_threshold_pct / 100.0}]
set vlo  [expr {$vddh * $::corners::slew_lower_pct / 100.0}]
set vhi  [expr {$vddh * $::corners::slew_upper_pct / 100.0}]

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
            if {[role $p] eq "output"} { lappend out "v(x_$xname)=$v" }
        } else {
            lappend out "v(x$xname.[string tolower $n])=$v"
        }
    }
    return $out
}

# instance line of copy k: pins by role
proc inst {k st_a} {
    global cell pins
    set conn {}
    foreach p $pins {
        switch [role $p] {
            input  { lappend conn a_$k }
            output { lappend conn x_$k }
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
# the reference capacitor on input copy e's ramp, through the same kind of charge meter as the pin's
proc ref_meter {f e icsv savesv} {
    upvar $icsv ics $savesv saves
    puts $f "vma_ref$e a_$e a_ref$e 0\nfqa_ref$e 0 qa_ref$e vma_ref$e 1\ncqa_ref$e qa_ref$e 0 $char::meter_c_input\ncref$e a_ref$e 0 ${char::cref_ff}f"
    lappend ics v(qa_ref$e)=0; lappend saves v(qa_ref$e)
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
          slews $slews loads $loads vin $vin vout $vout vlo $vlo vhi $vhi \
          meter_c_supply $char::meter_c_supply meter_c_input $char::meter_c_input cref_ff $char::cref_ff]

# --- timing/energy/capacitance decks: one per slew. Copy r<k> (load k) sees a rising ramp, copy f<k> a
# falling one; each copy starts from the DC operating point of its input level (.nodeset picks the latch
# state), holds for init_hold_frac * settle, ramps, and settles for `settle`. The window of each edge is
# t0 (ramp start) .. te = t0 + ramp + settle.
set i 0
foreach s $slews {
    set ramp [expr {$s * 1e-9 / $frac}]
    set t0 [expr {$settle * $char::init_hold_frac}]
    set te [expr {$t0 + $ramp + $settle}]
    set tmax [expr {($ramp + $settle) / $char::max_step_div}]
    dict set meta deck t$i [dict create slew $s ramp $ramp t0 $t0 te $te tmax $tmax]
  foreach {name extra} [list t$i {} t$i.alt $char::spice_fallback] {
    set f [open $outdir/$name.sp w]
    header $f "timing, energy and input charge, input slew $s ns" $char::spice_abstol_timing $extra
    puts $f "va_r a_r 0 pwl(0 0 [e $t0] 0 [e [expr {$t0 + $ramp}]] $vddl)"
    puts $f "va_f a_f 0 pwl(0 $vddl [e $t0] $vddl [e [expr {$t0 + $ramp}]] 0)"
    set ics {}; set nsets {}; set saves {v(a_r) v(a_f)}
    foreach e {r f} st {0 1} {
        set k 0
        foreach l $loads {
            meters $f $e$k a_$e
            puts $f [inst $e$k $st]
            puts $f "cl_$e$k x_$e$k 0 ${l}p"
            lappend ics v(qh_$e$k)=0 v(ql_$e$k)=0 v(qa_$e$k)=0
            lappend nsets {*}[ic_lines $e$k $st]
            lappend saves v(x_$e$k) v(qh_$e$k) v(ql_$e$k) v(qa_$e$k)
            incr k
        }
        # reference capacitor on the same input, through the same kind of meter
        ref_meter $f $e ics saves
    }
    deck_state $f $ics $nsets $saves
    # run one maximum step past the last measurement time
    puts $f ".tran [e $tmax] [e [expr {$te + $tmax}]] 0 [e $tmax]"
    for {set k 0} {$k < [llength $loads]} {incr k} {
        foreach e {r f} dir {rise fall} other {fall rise} {
            set cp $e$k
            set x v(x_$cp)
            puts $f ".meas tran d_$cp trig v(a_$e) val=$vin td=[e $t0] $dir=1 targ $x val=$vout td=[e $t0] $dir=1"
            if {$e eq "r"} {
                puts $f ".meas tran t_$cp trig $x val=$vlo td=[e $t0] rise=1 targ $x val=$vhi td=[e $t0] rise=1"
            } else {
                puts $f ".meas tran t_$cp trig $x val=$vhi td=[e $t0] fall=1 targ $x val=$vlo td=[e $t0] fall=1"
            }
            # glitch checks: these must FAIL to measure (no second crossing, none the other way)
            puts $f ".meas tran n2_$cp when $x=$vout td=[e $t0] $dir=2"
            puts $f ".meas tran no_$cp when $x=$vout td=[e $t0] $other=1"
            foreach {tag t} [list 0 $t0 1 $te] {
                foreach q {qh ql qa} { puts $f ".meas tran ${q}${tag}_$cp find v(${q}_$cp) at=[e $t]" }
                puts $f ".meas tran x${tag}_$cp find $x at=[e $t]"
            }
        }
    }
    foreach e {r f} {
        foreach {tag t} [list 0 $t0 1 $te] { puts $f ".meas tran qaref$e${tag} find v(qa_ref$e) at=[e $t]" }
    }
    puts $f ".end"
    close $f
  }
    incr i
}

# --- leakage deck: copy 0 holds A low, copy 1 holds A high
set hold [expr {[dict get $char::leak_hold_ns $corner] * 1e-9}]
set tmax [expr {$hold / $char::max_step_div}]
dict set meta leak [dict create hold $hold tmax $tmax]
set f [open $outdir/leak.sp w]
header $f "leakage per input state, hold [e $hold] s" $char::spice_abstol_leak
puts $f "va0 a0 0 0\nva1 a1 0 $vddl"
set ics {}; set nsets {}; set saves {}
foreach st {0 1} {
    meters $f $st a$st
    puts $f [inst $st $st]
    lappend ics v(qh_$st)=0 v(ql_$st)=0 v(qa_$st)=0
    lappend nsets {*}[ic_lines $st $st]
    lappend saves v(x_$st) v(qh_$st) v(ql_$st) v(qa_$st)
}
deck_state $f $ics $nsets $saves
puts $f ".tran [e $tmax] [e [expr {$hold + $tmax}]] 0 [e $tmax]"
foreach st {0 1} {
    foreach {tag fr} {a 0.8 b 0.9 c 1.0} {
        foreach q {qh ql qa} { puts $f ".meas tran ${q}${tag}_$st find v(${q}_$st) at=[e [expr {$fr * $hold}]]" }
    }
    puts $f ".meas tran x_$st find v(x_$st) at=[e $hold]"
}
puts $f ".end"
close $f

# --- pin capacitance deck: copy r ramps the input up from the DC state of the low level, copy f down from
# the high one (ramp and load of char::cap_point), each holding cap_hold; a reference capacitor on each ramp
# through the same kind of meter. The input's charge is read at the ramp start, half way through the hold and
# at its end (char/read.tcl checks it settled over the second half).
lassign $char::cap_point ci_slew ci_load
set ramp [expr {[lindex $slews $ci_slew] * 1e-9 / $frac}]
set chold [expr {[dict get $char::cap_hold_ns $corner] * 1e-9}]
set t0 [expr {$settle * $char::init_hold_frac}]
set th [expr {$t0 + $ramp + 0.5 * $chold}]
set te [expr {$t0 + $ramp + $chold}]
# the timing decks' maximum step at this slew (a step of hold / max_step_div aborted lsup_1 at ss on a meter branch)
set tmax [expr {($ramp + $settle) / $char::max_step_div}]
dict set meta cap [dict create slew [lindex $slews $ci_slew] load [lindex $loads $ci_load] ramp $ramp hold $chold t0 $t0 th $th te $te tmax $tmax]
foreach {name extra} [list cap {} cap.alt $char::spice_fallback] {
set f [open $outdir/$name.sp w]
header $f "input pin capacitance: settled charge of one edge, input slew [lindex $slews $ci_slew] ns, load [lindex $loads $ci_load] pF, hold [e $chold] s" $char::spice_abstol_timing $extra
puts $f "va_r a_r 0 pwl(0 0 [e $t0] 0 [e [expr {$t0 + $ramp}]] $vddl)"
puts $f "va_f a_f 0 pwl(0 $vddl [e $t0] $vddl [e [expr {$t0 + $ramp}]] 0)"
set ics {}; set nsets {}; set saves {}
foreach e {r f} st {0 1} {
    meters $f c$e a_$e
    puts $f [inst c$e $st]
    puts $f "cl_c$e x_c$e 0 [lindex $loads $ci_load]p"
    lappend ics v(qh_c$e)=0 v(ql_c$e)=0 v(qa_c$e)=0
    lappend nsets {*}[ic_lines c$e $st]
    lappend saves v(x_c$e) v(qa_c$e)
    ref_meter $f $e ics saves
}
deck_state $f $ics $nsets $saves
puts $f ".tran [e $tmax] [e [expr {$te + $tmax}]] 0 [e $tmax]"
foreach e {r f} {
    foreach {tag t} [list 0 $t0 h $th 1 $te] {
        puts $f ".meas tran qa${tag}_c$e find v(qa_c$e) at=[e $t]"
        puts $f ".meas tran qaref${tag}_c$e find v(qa_ref$e) at=[e $t]"
    }
    puts $f ".meas tran x1_c$e find v(x_c$e) at=[e $te]"
}
puts $f ".end"
close $f
}

set f [open $outdir/meta.tcl w]
puts $f "set meta {$meta}"
close $f
