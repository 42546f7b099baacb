# Independent measurement of the Liberty entries of one cell at one Liberty corner (written apart from
# char/: own decks, own stimulus, own step control, own reader). Table points are taken from the
# Liberty's own axes; the values are never read here (the checker compares them).
# usage: tclsh libcheck_run.tcl <liberty> <netlist> <cell> <corner> <outdir>   -> <outdir>/meas.tsv
#
# Method
#  - A driven by an ideal linear ramp 0 <-> VDDL whose 20-80 % time is the table's input transition
#    (x slew_derate_from_library / (upper-lower threshold fraction) = full ramp); X loaded by an ideal
#    capacitor of the table's load. One cell copy per table point, all in one circuit.
#  - The latch is set by its own dynamics: a full preroll cycle (rise, hold, fall, hold) precedes the
#    measured rise and fall (no .ic, no internal node names).
#  - Step control: ngspice's own control does not resolve the latch flip (see sim_common.tcl), so
#    every measured edge gets dense breakpoints (a dummy PWL source): pass 1 puts 500 of them over
#    [ramp start, ramp end + fine]; passes 2 and 3 add denser ones over each output edge found by the
#    pass before (spacing / 20 per pass, down to 1/100 of the edge's 20-80 % time). The report gives the pass 2 -> pass 3 change of
#    every figure (the measurement noise); the values are pass 3's.
#  - Charges by in-circuit meters (0 V source -> unity CCCS into 1 pF); a 10 fF reference capacitor on
#    a copy of one input ramp must read back 10 fF.
#  - Energies per edge (rise_power / fall_power definition stated in the Liberty header): VDDH + VDDL
#    energy from the ramp start to the next ramp start, minus static power of the state before / after
#    X's 50 % crossing for the time spent in it, minus C_load * VDDH^2 / 2.
#  - Pin capacitance: charge into A from the ramp start to the next ramp start / VDDL (rise and fall).
#  - Leakage: A held low / high (after a preroll cycle) for `hold`, mean power of the last 10 %.
source [file join [file dirname [info script]] sim_common.tcl]
source [file join [file dirname [info script]] libread.tcl]
lassign $argv libf netlist cell corner outdir
file mkdir $outdir
set netlist [file normalize $netlist]
set spicelib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

# per Liberty corner: fine = time after the ramp end that holds the output edge (dense breakpoints);
# settle = hold before every measured edge and energy window (ramp start to next ramp start); leakage
# hold. The cell has slow internal nodes (the diode-connected pull-ups): at tt 27 C figures measured
# after a 15 us hold moved by up to 12 % (energy), 11 % (transition), 6 % (delay) against a 150 us hold,
# and by 5.5 / 5.5 / 2.7 % more against 1.5 ms; at ss 0.3 V 2 ms and 20 ms agreed within 0.1 %.
# Measured from steady state: settle 20 ms at both corners (against 60 ms at tt: delays, transitions,
# capacitance < 0.01 %, energies < 0.6 %). Worst delay from the sign-off sim: 0.5 us at tt 0.5 V, 107 us at ss 0.3 V (27 C).
namespace eval lc {
    variable plan [dict create \
        tt_027C_1v80_0v50 {fine 3e-6   settle 20e-3  hold 100e-3} \
        ss_027C_1v80_0v30 {fine 400e-6 settle 20e-3  hold 100e-3} ]
    variable bp_pass1 500      ;# breakpoints over [ramp start, ramp end + fine] of each measured edge
    variable max_passes 6      ;# pass 1, passes refining each output edge, then one check pass
    variable refine 200        ;# each refining pass: spacing over the output edge / 200 at most ...
    variable bp_edge 100       ;# ... down to 1/100 of the output edge's 20-80 % time
    variable sparse 200        ;# max step = settle / sparse elsewhere
}
set cd [dict get $corners::liberty $corner]
set section [dict get $cd section]; set temp [dict get $cd temp]
set vddh [dict get $cd vddh]; set vddl [dict get $cd vddl]
foreach {k v} [dict get $lc::plan $corner] { set $k $v }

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
set m1 [expr {$n1/2}]; set m2 [expr {$n2/2}]
# P0 fastest slew / mid load (pin capacitance point), P1 fast slew / heavy load, P2 the middle (re-sim
# point), P3 slow slew / light load: P1 and P3 are far from the diagonal, so a transposed table or a
# swapped axis shows
set pts [list [list 0 $m2] [list 1 [expr {$n2-2}]] [list $m1 $m2] [list [expr {$n1-2}] 1]]
set lo [expr {$corners::slew_lower_pct/100.0}]; set hi [expr {$corners::slew_upper_pct/100.0}]
set derate [lib::attr $lk slew_derate_from_library 1]

# ---- stimulus per point
set copies {}
set k 0
foreach p $pts {
    lassign $p i j
    set slew [expr {[lindex $slews $i]*$tscale}]
    set load [expr {[lindex $loads $j]*$cscale}]
    set tr [expr {$slew*$derate/($hi-$lo)}]
    set t_pr [expr {$settle/4}]
    set t_pf [expr {$t_pr+$tr+$settle}]
    set t_r  [expr {$t_pf+$tr+$settle}]
    set t_f  [expr {$t_r+$tr+$settle}]
    set t_end [expr {$t_f+$tr+$settle}]
    lappend copies [dict create k $k i $i j $j slew $slew load $load tr $tr t_pr $t_pr t_pf $t_pf t_r $t_r t_f $t_f t_end $t_end]
    incr k
}
set tstop [tcl::mathfunc::max {*}[lmap c $copies {dict get $c t_end}]]

proc write_deck {path copies regions} {
    global spicelib section netlist cell vddh vddl settle tstop
    set f [open $path w]
    puts $f "* libcheck deck $section: one $cell copy per table point (signoff/sim/libcheck_run.tcl)"
    puts $f ".lib $spicelib $section\n.include $netlist\n$sim::options"
    puts $f "VH vddh 0 $vddh\nVL vddl 0 $vddl"
    set pins [sim::subckt_pins $netlist $cell]
    set ics {}
    foreach c $copies {
        set k [dict get $c k]
        set tr [dict get $c tr]
        set pw "0 0"
        foreach {t v} [list [dict get $c t_pr] 0 [expr {[dict get $c t_pr]+$tr}] 1 [dict get $c t_pf] 1 [expr {[dict get $c t_pf]+$tr}] 0 \
                           [dict get $c t_r] 0 [expr {[dict get $c t_r]+$tr}] 1 [dict get $c t_f] 1 [expr {[dict get $c t_f]+$tr}] 0 $tstop 0] {
            append pw [format " %.12e %.9g" $t [expr {$v*$vddl}]]
        }
        puts $f "* copy $k: slew [dict get $c slew] s, load [dict get $c load] F"
        puts $f "Vin$k in$k 0 pwl($pw)"
        puts $f "Vma$k in$k a$k 0\nFqa$k 0 qa$k Vma$k 1\nCqa$k qa$k 0 $sim::cmeter"
        puts $f "Vmh$k vddh vh$k 0\nFqh$k 0 qh$k Vmh$k 1\nCqh$k qh$k 0 $sim::cmeter"
        puts $f "Vml$k vddl vl$k 0\nFql$k 0 ql$k Vml$k 1\nCql$k ql$k 0 $sim::cmeter"
        puts $f "Xc$k [sim::connect $pins [sim::benchmap $cell [dict create input a$k output x$k vddl vl$k vddh vh$k gnd 0]]] $cell"
        puts $f "Cl$k x$k 0 [dict get $c load]"
        lappend ics "v(qa$k)=0 v(qh$k)=0 v(ql$k)=0"
    }
    puts $f "* reference capacitor on a copy of the ramp of copy 0"
    puts $f "Eref ref 0 in0 0 1\nVmr ref refc 0\nCref refc 0 $sim::cref\nFqr 0 qr Vmr 1\nCqr qr 0 $sim::cmeter"
    puts $f ".ic [join $ics { }] v(qr)=0"
    # dense breakpoints: a dummy PWL source whose every corner is a time point
    set bts {}
    foreach r $regions {
        lassign $r t0 t1 n
        set d [expr {($t1-$t0)/$n}]
        for {set m 0} {$m <= $n} {incr m} { lappend bts [expr {$t0+$m*$d}] }
    }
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
proc write_leak {path} {
    global spicelib section netlist cell vddh vddl hold
    set f [open $path w]
    puts $f "* libcheck leakage deck $section (signoff/sim/libcheck_run.tcl)"
    puts $f ".lib $spicelib $section\n.include $netlist\n$sim::options"
    puts $f "VH vddh 0 $vddh\nVL vddl 0 $vddl"
    set tp [expr {$hold/20}]; set e [expr {$hold*1e-4}]
    # preroll 0 -> 1 -> 0, then A high for hold, low for hold
    set pw [format "0 0 %.9e 0 %.9e %g %.9e %g %.9e 0 %.9e 0 %.9e %g %.9e %g %.9e 0 %.9e 0" \
        $tp [expr {$tp+$e}] $vddl [expr {2*$tp}] $vddl [expr {2*$tp+$e}] [expr {3*$tp}] [expr {3*$tp+$e}] $vddl \
        [expr {3*$tp+$hold}] $vddl [expr {3*$tp+$hold+$e}] [expr {3*$tp+2*$hold}]]
    puts $f "Vin a 0 pwl($pw)"
    puts $f "Vmh vddh vh 0\nVml vddl vl 0"
    set pins [sim::subckt_pins $netlist $cell]
    puts $f "Xc [sim::connect $pins [sim::benchmap $cell [dict create input a output x vddl vl vddh vh gnd 0]]] $cell"
    puts $f "Cl x 0 5f\n.end"
    close $f
    return [list [expr {3*$tp}] [expr {3*$tp+$hold}] [expr {3*$tp+2*$hold}]]
}
proc run_session {dir name body} {
    set f [open $dir/$name.sp w]
    puts $f "* libcheck session\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n$body\nquit\n.endc\n.end"
    close $f
    set t0 [clock milliseconds]
    catch {exec sh -c "cd $dir && OMP_NUM_THREADS=1 ngspice -b $name.sp > $name.log 2>&1"}
    return [expr {([clock milliseconds]-$t0)/1000.0}]
}
file copy -force [file join [file dirname [info script]] .. .. tech spiceinit] $outdir/.spiceinit

# ---- leakage + pass 1
set lt [write_leak $outdir/leak.cir]
set regions {}
foreach c $copies {
    foreach e {t_r t_f} {
        set t0 [dict get $c $e]
        lappend regions [list $t0 [expr {$t0+[dict get $c tr]+$fine}] $lc::bp_pass1]
    }
}
set vecs {}
foreach c $copies { set k [dict get $c k]; lappend vecs v(a$k) v(x$k) v(qa$k) v(qh$k) v(ql$k) }
lappend vecs v(qr)
set tmax [expr {$settle/$lc::sparse}]
set nbp1 [write_deck $outdir/pass1.cir $copies $regions]
set rt1 [run_session $outdir s1 "source leak.cir\noption temp=$temp\ntran [expr {$hold/1000}] [lindex $lt 2] 0 [expr {$hold/1000}]\nwrdata leak.dat v(a) v(x) i(vmh) i(vml)\ndestroy all\nremcirc\nsource pass1.cir\noption temp=$temp\ntran $tmax $tstop 0 $tmax\nwrdata pass1.dat [join $vecs { }]"]

# ---- measure one pass
proc measure {dat copies leakP} {
    global vddh vddl lo hi positive
    set w [sim::read_wrdata $dat]
    set ts [dict get $w time]
    set r [dict create]
    foreach c $copies {
        set k [dict get $c k]
        set va [dict get $w v(a$k)]; set vx [dict get $w v(x$k)]
        set tr [dict get $c tr]
        foreach {edge dir t0 t1 sb sa} [list rise rise [dict get $c t_r] [dict get $c t_f] 0 1 fall fall [dict get $c t_f] [dict get $c t_end] 1 0] {
            set tA [sim::cross $ts $va [expr {$vddl/2}] $dir $t0 $t1]
            # X's edge in the direction the cell's function gives (xdir); the other direction must not
            # occur (a wrong-sense or glitching output). sense: X moved the same way as A, or opposite
            set odir [expr {$dir eq "rise" ? "fall" : "rise"}]
            set xdir [expr {$positive ? $dir : $odir}]; set xodir [expr {$positive ? $odir : $dir}]
            set tX [sim::cross $ts $vx [expr {$vddh/2}] $xdir $t0 $t1]
            set tXo [sim::cross $ts $vx [expr {$vddh/2}] $xodir $t0 $t1]
            if {$dir eq "rise"} { set l1 $lo; set l2 $hi } else { set l1 $hi; set l2 $lo }
            if {$xdir eq "rise"} { set k1 $lo; set k2 $hi } else { set k1 $hi; set k2 $lo }
            set x1 [sim::cross $ts $vx [expr {$k1*$vddh}] $xdir $t0 $t1]; set x2 [sim::cross $ts $vx [expr {$k2*$vddh}] $xdir $t0 $t1]
            set a1 [sim::cross $ts $va [expr {$l1*$vddl}] $dir $t0 $t1]; set a2 [sim::cross $ts $va [expr {$l2*$vddl}] $dir $t0 $t1]
            set xend [sim::at $ts $vx [expr {$t1*(1-1e-9)}]]
            set pre "p$k.$edge"
            set s_exp [expr {$positive ? "same" : "opposite"}]; set s_oth [expr {$positive ? "opposite" : "same"}]
            dict set r $pre.sense [expr {$tX ne "" && $tXo eq "" ? $s_exp : ($tX eq "" && $tXo ne "" ? $s_oth : "none")}]
            dict set r $pre.delay [expr {($tA ne "" && $tX ne "") ? $tX-$tA : "NA"}]
            dict set r $pre.transition [expr {($x1 ne "" && $x2 ne "") ? $x2-$x1 : "NA"}]
            dict set r $pre.input_transition [expr {($a1 ne "" && $a2 ne "") ? $a2-$a1 : "NA"}]
            dict set r $pre.x_end $xend
            dict set r $pre.t_x1 $x1; dict set r $pre.t_x2 $x2
            # energy from ramp start to next ramp start, static parts and C V^2/2 removed
            set qh [dict get $w v(qh$k)]; set ql [dict get $w v(ql$k)]; set qa [dict get $w v(qa$k)]
            set te [expr {$t1*(1-1e-12)}]
            set E [expr {($vddh*([sim::at $ts $qh $te]-[sim::at $ts $qh $t0]) + $vddl*([sim::at $ts $ql $te]-[sim::at $ts $ql $t0]))*$sim::cmeter}]
            if {$tX ne ""} {
                set Es [expr {[dict get $leakP $sb]*($tX-$t0) + [dict get $leakP $sa]*($te-$tX)}]
            } else { set Es [expr {[dict get $leakP $sb]*($te-$t0)}] }
            dict set r $pre.energy_supply $E
            dict set r $pre.energy [expr {$E-$Es-[dict get $c load]*$vddh*$vddh/2}]
            dict set r $pre.cin [expr {([sim::at $ts $qa $te]-[sim::at $ts $qa $t0])*$sim::cmeter/($dir eq "rise" ? $vddl : -$vddl)}]
            if {$k == 0} {
                set qr [dict get $w v(qr)]
                dict set r p0.$edge.cref [expr {([sim::at $ts $qr $te]-[sim::at $ts $qr $t0])*$sim::cmeter/($dir eq "rise" ? $vddl : -$vddl)}]
            }
        }
    }
    return $r
}
# leakage
set w [sim::read_wrdata $outdir/leak.dat]
set ts [dict get $w time]; set ih [dict get $w i(vmh)]; set il [dict get $w i(vml)]; set lx [dict get $w v(x)]
lassign $lt th0 th1 th2
set leakP [dict create]; set leak {}
foreach {state t0 t1} [list 1 $th0 $th1 0 $th1 $th2] {
    set len [expr {$t1-$t0}]
    set P  [expr {$vddh*[sim::mean $ts $ih [expr {$t1-0.1*$len}] $t1] + $vddl*[sim::mean $ts $il [expr {$t1-0.1*$len}] $t1]}]
    set PB [expr {$vddh*[sim::mean $ts $ih [expr {$t1-0.2*$len}] [expr {$t1-0.1*$len}]] + $vddl*[sim::mean $ts $il [expr {$t1-0.2*$len}] [expr {$t1-0.1*$len}]]}]
    dict set leakP $state $P
    lappend leak "leak_A${state}_W $P" "leak_A${state}_drift [expr {$P != 0 ? abs($P-$PB)/abs($P) : 0}]" "leak_A${state}_x_end [sim::at $ts $lx [expr {$t1*(1-1e-9)}]]"
}
set m1r [measure $outdir/pass1.dat $copies $leakP]

# ---- passes 2..n: denser breakpoints over each output edge found by the pass before
# the window of one output edge (copy k, rise|fall) found by the pass before: {a b d tx}, its X
# crossings widened by twice the edge's breakpoint spacing d on each side, tx = the crossings' distance;
# {} when that pass did not find the edge
proc edge_window {prev spacing k edge} {
    set x1 [dict get $prev p$k.$edge.t_x1]; set x2 [dict get $prev p$k.$edge.t_x2]
    if {$x1 eq "" || $x2 eq ""} { return {} }
    set d [dict get $spacing $k.$edge]
    return [list [expr {min($x1,$x2)-2*$d}] [expr {max($x1,$x2)+2*$d}] $d [expr {abs($x2-$x1)}]]
}
set spacing [dict create]
foreach c $copies {
    foreach edge {rise fall} { dict set spacing [dict get $c k].$edge [expr {([dict get $c tr]+$fine)/$lc::bp_pass1}] }
}
set prev $m1r; set mprev $m1r; set regs $regions; set nbp [list $nbp1]; set rts [list $rt1]
set cwin [dict create]
set checkpass 0
for {set pass 2} {$pass <= $lc::max_passes} {incr pass} {
    set refined 0
    foreach c $copies {
        set k [dict get $c k]
        foreach edge {rise fall} {
            set win [edge_window $prev $spacing $k $edge]
            if {![llength $win]} { continue }
            lassign $win a b d tx
            # target spacing: 1/bp_edge of the output edge; refine at most `refine` x per pass, and
            # not at all where the edge is resolved already
            set target [expr {$tx/$lc::bp_edge}]
            if {$d <= 2*$target} { continue }
            set dn [expr {max($target, $d/$lc::refine)}]
            lappend regs [list $a $b [expr {int(ceil(($b-$a)/$dn))}]]
            dict set spacing $k.$edge $dn
            incr refined
        }
    }
    if {!$refined} {
        # every edge resolved: one check pass, 4x denser over every output edge; its change against
        # the pass before is the reported noise
        if {$checkpass} { break }
        set checkpass 1
        foreach c $copies {
            set k [dict get $c k]
            foreach edge {rise fall} {
                set win [edge_window $prev $spacing $k $edge]
                if {![llength $win]} { continue }
                lassign $win a b d
                lappend regs [list $a $b [expr {int(ceil(4*($b-$a)/$d))}]]
                dict set cwin $k.$edge [list $a $b]
            }
        }
    }
    lappend nbp [write_deck $outdir/pass$pass.cir $copies $regs]
    lappend rts [run_session $outdir s$pass "source pass$pass.cir\noption temp=$temp\ntran $tmax $tstop 0 $tmax\nwrdata pass$pass.dat [join $vecs { }]"]
    set mprev $prev
    set prev [measure $outdir/pass$pass.dat $copies $leakP]
    if {$checkpass} { break }
}
set m2r $prev; set m1r $mprev
# An edge the check pass found outside its dense window was not resolved by that pass (a denser pass
# can move the edge by a few ns at 0.3 V): its figures stay those of the resolved pass before, and
# the report says so (p<k>.<edge>.check_pass_missed 1).
set missed {}
dict for {ke w} $cwin {
    lassign [split $ke .] k edge
    lassign $w a b
    set x1 [dict get $m2r p$k.$edge.t_x1]; set x2 [dict get $m2r p$k.$edge.t_x2]
    if {$x1 ne "" && $x2 ne "" && min($x1,$x2) >= $a && max($x1,$x2) <= $b} continue
    lappend missed p$k.$edge
    dict for {key v} $m1r { if {[string match p$k.$edge.* $key]} { dict set m2r $key $v } }
}
# ---- write
set o [open $outdir/meas.tsv.tmp w]
puts $o "# independent Liberty-point measurements of $cell at $corner (signoff/sim/libcheck_run.tcl), SI units"
puts $o "corner $corner\nsection $section\ndevices [sim::speeds $section]\ntemp $temp\nvddh $vddh\nvddl $vddl"
puts $o "netlist $netlist\nliberty_axes [file normalize $libf]"
puts $o "breakpoints_per_pass [join $nbp ,]\nruntime_per_pass_s [join $rts ,]"
puts $o "points [join [lmap c $copies {format %s,%s [dict get $c i] [dict get $c j]}] { }]"
foreach c $copies {
    set k [dict get $c k]
    puts $o "p$k.index [dict get $c i],[dict get $c j]\np$k.slew [dict get $c slew]\np$k.load [dict get $c load]"
}
foreach l $leak { puts $o $l }
foreach e $missed { puts $o "$e.check_pass_missed 1" }
dict for {key v} $m2r {
    if {[string match *.t_x? $key]} { continue }
    set v1 [dict get $m1r $key]
    set ch ""
    if {[string is double -strict $v] && [string is double -strict $v1] && $v != 0} { set ch [format %.3g [expr {abs($v-$v1)/abs($v)}]] }
    puts $o "$key $v"
    if {$ch ne ""} { puts $o "$key.pass_change $ch" }
}
close $o
file rename -force $outdir/meas.tsv.tmp $outdir/meas.tsv
