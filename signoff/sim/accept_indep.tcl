# Independent check of the acceptance session's figures, written apart from signoff_deck.tcl and
# signoff_meas.tcl (own deck, own step control, own reader: trapezoid integration of ammeter currents where the
# session uses charge meters, own crossing and reversal code). One cell at one condition (tt 0.3 V 27 C, the
# headline), every figure type of the acceptance report: delay rise/fall (each checked edge and the worst),
# DCD, Cin rise/fall, energy per cycle, delay after a long idle rise/fall, static current per input state from
# VDDH and from VDDL, kickback rise/fall with its recross, swing (X at the end of every checked window).
#   tclsh accept_indep.tcl run   <netlist> <cell> <chain.sp> <cond> <outdir>    -> <outdir>/indep.tsv
#   tclsh accept_indep.tcl check <session meas.tsv> <indep.tsv> <report>
#   tclsh accept_indep.tcl cases <cases.tsv> <session meas.tsv> <indep.tsv> <outdir>   (prints the report)
# The stimulus is the session's (its windows and bit pattern: sim::window, sim::preroll, sim::bits,
# sim::hold_bits, sim::idle_windows; a cell's slow internal nodes make its figures depend on the time since the
# last edge), and the cell's pins and supplies are read from its spec as the session reads them (sim::pin,
# sim::level_role, sim::positive, sim::subckt_pins, sim::body_role: a body pin on the supply its spec ties it to);
# the deck, its step control and every measurement are its own.
source [file join [file dirname [info script]] sim_common.tcl]

namespace eval ind {
    variable fn_fine 2        ;# function run: max step T / (fn_fine x the session's steps, sim::fn_steps: T / 4000 where the session
                              ;# takes T / 2000), twice as fine as the session's;
                              ;# lsclk_1 at tt 0.3 V: energy per cycle 5.84 / 6.31 / 6.49 pJ at T/1000, T/2000, T/4000
    variable st_steps 500     ;# static run: max step hold / 500 ...
    variable idle_bp 400      ;# ... and a breakpoint every T / 400 over L + sim::idle_windows x T after each hold's edge
    # an input at VDDH (its chain on VDDH: a sub-ns edge a few ns after the bit): a breakpoint every edge_bp_step
    # over edge_bp_span after every bit edge of both runs; without them the trapezoid integration read the 10 fF
    # reference as 7.98 fF (one step across the edge, lsdn_1 at tt 0.3 V 27 C). The reader fails when A's
    # 50 % crossing falls outside the span.
    variable edge_bp_step 20e-12
    variable edge_bp_span 20e-9
    variable settle_bp 10000  ;# ... then one every T / 10000 up to T / 50 after the edge: the 1.8 V edge's kick into the
                              ;# cell's VDDL nodes sets its slow edge (lsdn_1 at tt 0.3 V: idle fall delay -2 % without)
    variable settle_span 0.02
    # Tolerances against the session, per figure (rel: relative; abs_*: an absolute floor for figures that may
    # be ~0; the DCD, a difference of the two delays, gets the delays' tolerance on their sum). The session's own step (T/1000) moved delays 0.15 %, Cin 0.1 %, energy 1.7-2.8 %, kickback 2.3 %
    # against T/10000 (sim_common.tcl); the session integrates charge by meters, this deck by trapezoids. Each
    # stays far below a factor of 2; a swapped edge or input state is caught wherever the two differ by more
    # than the tolerance (tests/cases/accept_indep_cases.tsv shows both sides). The kickback's floor is 0.001 x VDDL
    # (0.3 mV at 0.3 V): with the cut-path lsclk_1 (a falling kickback of 0.96 mV) 0.002 x VDDL let a halved reading
    # pass; measured against the session: lsclk_1 0.22 and 0.09 mV, lsup_1 under 0.02 mV.
    variable tol [dict create \
        tpd      {rel 0.02} \
        dcd      {rel_tpd_sum 0.02} \
        cin      {rel 0.02} \
        energy   {rel 0.10} \
        idle     {rel 0.03} \
        istat    {rel 0.05 abs 2e-14} \
        kickback {rel 0.10 abs_va 0.001} \
        swing    {abs_vx 0.02} ]
    variable cref 10e-15      ;# reference capacitor on a copy of V(A): the integration must read it ...
    variable cref_tol 0.005   ;# ... within 0.5 %
}

proc ind::slurp {p} { set h [open $p]; set t [read $h]; close $h; return $t }
# pwl text of segments {bit duration}, edges of `edge` s; returns {pwl stop edge-start-times}
proc ind::pwl {segs edge} {
    set t 0.0; set prev 0; set p "0 0"; set starts {}
    foreach s $segs {
        lassign $s v d
        lappend starts $t
        if {$v != $prev} { append p [format " %.9e %d %.9e %d" $t $prev [expr {$t+$edge}] $v]; set prev $v }
        set t [expr {$t+$d}]
    }
    append p [format " %.9e %d" $t $prev]
    return [list $p $t $starts]
}
# a wrdata table (wr_singlescale, wr_vecnames) as a list of columns
proc ind::table {p ncol} {
    set f [open $p]; gets $f; set data [read $f]; close $f
    set cols [lrepeat $ncol {}]
    set i 0
    foreach v $data { lset cols [expr {$i % $ncol}] end+1 $v; incr i }
    return $cols
}
# crossings of level by ys: list of {t dir}
proc ind::crossings {ts ys level} {
    set r {}
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
        set ya [lindex $ys $i-1]; set yb [lindex $ys $i]
        if {($ya < $level) == ($yb < $level)} continue
        set ta [lindex $ts $i-1]; set tb [lindex $ts $i]
        lappend r [list [expr {$ta + ($level-$ya)*($tb-$ta)/($yb-$ya)}] [expr {$yb > $ya ? "rise" : "fall"}]]
    }
    return $r
}
proc ind::first {cr dir t0 t1} {
    foreach c $cr { lassign $c t d; if {$t >= $t0 && $t <= $t1 && $d eq $dir} { return $t } }
    return ""
}
proc ind::value {ts ys t} {
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $ts $i] >= $t} {
            set ta [lindex $ts $i-1]; set tb [lindex $ts $i]; set ya [lindex $ys $i-1]; set yb [lindex $ys $i]
            return [expr {$tb == $ta ? $yb : $ya + ($yb-$ya)*($t-$ta)/($tb-$ta)}]
        }
    }
    return [lindex $ys end]
}
proc ind::integ {ts ys t0 t1} {
    set s 0.0; set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $ts $i-1]; set tb [lindex $ts $i]
        if {$tb <= $t0} continue
        if {$ta >= $t1} break
        set ya [lindex $ys $i-1]; set yb [lindex $ys $i]
        set a [expr {max($ta,$t0)}]; set b [expr {min($tb,$t1)}]
        set fa [expr {$ya + ($yb-$ya)*($a-$ta)/($tb-$ta)}]; set fb [expr {$ya + ($yb-$ya)*($b-$ta)/($tb-$ta)}]
        set s [expr {$s + 0.5*($fa+$fb)*($b-$a)}]
    }
    return $s
}
proc ind::mean {ts ys t0 t1} { return [expr {[integ $ts $ys $t0 $t1]/($t1-$t0)}] }

proc ind::run {netlist cell chain cond outdir} {
    variable fn_fine; variable st_steps; variable idle_bp; variable cref; variable edge_bp_step; variable edge_bp_span
    variable settle_bp; variable settle_span
    file mkdir $outdir
    if {![regexp {^([a-z]+)_(\d+)C_(\d)v(\d+)_(\d)v(\d+)$} $cond -> section temp vh1 vh2 vl1 vl2]} { error "condition $cond" }
    set temp [scan $temp %d]
    set vddh [expr {double("$vh1.$vh2")}]; set vddl [expr {double("$vl1.$vl2")}]
    foreach {k v} [dict get $sim::window $section,[expr {$vddl}]] { set $k $v }
    # pins by the roles of the spec; the input's and the output's supply by its levels
    set roles [lib::spec $cell roles]
    set netof [dict create input a output x vddl vddlm vddh vddhm gnd 0]
    set nets {}
    foreach p [sim::subckt_pins $netlist $cell] {
        set P [string toupper $p]
        if {[dict exists $roles $P] && [dict get $roles $P] in {nwell pwell}} { lappend nets [dict get $netof [sim::body_role $cell $P]] } \
        elseif {[dict exists $roles $P]} { lappend nets [dict get $netof [dict get $roles $P]] } \
        elseif {$P in {VPWR VPB}} { lappend nets vddhm } elseif {$P eq "VNB"} { lappend nets 0 } \
        else { error "pin $p of $cell has no role" }
    }
    set insup [sim::level_role $cell [sim::pin $cell input] input_level]
    set xsup [sim::level_role $cell [sim::pin $cell output] output_power]
    set va [expr {$insup eq "vddl" ? $vddl : $vddh}]; set vx [expr {$xsup eq "vddl" ? $vddl : $vddh}]
    set positive [sim::positive $cell]
    set fseg {}
    foreach b [concat $sim::preroll $sim::bits] { lappend fseg [list $b $T] }
    lappend fseg [list [lindex $sim::bits end] $L]
    lassign [pwl $fseg [expr {$T*1e-4}]] fpwl fstop
    set sseg {}
    foreach b $sim::preroll { lappend sseg [list $b [expr {max($T, $hold/20.0)}]] }
    lset sseg end 1 $hold
    foreach b $sim::hold_bits { lappend sseg [list $b $hold] }
    lassign [pwl $sseg [expr {$T*1e-4}]] spwl sstop starts
    set holds [lrange $starts end-[expr {[llength $sim::hold_bits]-1}] end]
    set bts {}
    foreach t0 $holds {
        for {set i 1} {$i*$T/$idle_bp <= $L+$sim::idle_windows*$T} {incr i} { lappend bts [expr {$t0+$i*$T/$idle_bp}] }
    }
    set bitedges {}
    if {$insup eq "vddh"} {
        set t 0.0; set pv 0
        foreach s $fseg { lassign $s b d; if {$b != $pv} { lappend bitedges $t }; set pv $b; set t [expr {$t+$d}] }
        foreach t0 [concat $bitedges $holds] {
            for {set i 1} {$i*$edge_bp_step <= $edge_bp_span*(1+1e-9)} {incr i} { lappend bts [expr {$t0+$i*$edge_bp_step}] }
            for {set i 1} {$edge_bp_span + $i*$T/$settle_bp <= $settle_span*$T} {incr i} { lappend bts [expr {$t0+$edge_bp_span+$i*$T/$settle_bp}] }
        }
    }
    set bp "0 0"; set bv 0; set nb 0; set tp 0.0
    foreach t [lsort -real $bts] {
        if {$t - $tp < 1e-12} continue
        set bv [expr {1-$bv}]; set tp $t; append bp [format " %.12e %d" $t $bv]
        if {[incr nb] % 6 == 0} { append bp "\n+" }
    }
    set cin [expr {$insup eq "vddl" ? "vl" : "vh"}]
    set o [open $outdir/indep.sp w]
    puts $o "* independent check of the acceptance figures: $cell at $cond (signoff/sim/accept_indep.tcl)"
    puts $o ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section"
    puts $o ".include [file normalize $chain]\n.include $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n.include [file normalize $netlist]"
    puts $o ".option gmin=1e-18 method=gear\n.temp $temp"
    puts $o "Vh vh 0 $vddh\nVl vl 0 $vddl\nVhr vhr 0 $vddh\nVlr vlr 0 $vddl"
    puts $o "* the cell's supplies and input through ammeters (0 V sources): their currents are integrated by the reader"
    puts $o "Vmh vh vddhm 0\nVml vl vddlm 0\nVma ach a 0"
    puts $o "Vb1 b1 0 pwl($fpwl)\nVb2 b2 0 pwl($spwl)\nVs s 0 1\nBc c 0 V=v($cin)*(v(s)*v(b1)+(1-v(s))*v(b2))"
    puts $o "Vbp bp 0 pwl($bp)\nRbp bp 0 1k"
    puts $o "Xch c ach $cin 0 vddl_chain20"
    puts $o "* reference capacitor on a copy of V(A) through its own ammeter\nEr r 0 a 0 1\nVmr r rc 0\nCr rc 0 $cref"
    puts $o "Xd $nets $cell\nCl x 0 5f\nXr x 0 0 [dict get {vddl vlr vddh vhr} $xsup] [dict get {vddl vlr vddh vhr} $xsup] y sky130_fd_sc_hd__inv_1"
    puts $o ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12"
    set fn_steps [expr {$fn_fine*[sim::fn_steps $section [expr {$vddl}]]}]
    # the function run's truncation control: trtol 1, chgtol 1e-20 (ngspice's defaults 7, 1e-14; reltol stays 1e-3), its
    # own choice, not the session's (sim::run_tol). lsclk_1's rising kickback at tt 0.3 V 27 C is a spike shorter than
    # the max step when its latches snap: with the defaults this deck read 2.72 mV; with trtol 1 chgtol 1e-20 4.734 mV,
    # reltol 1e-4 trtol 2 4.734, reltol 1e-5 trtol 1 4.736 (the session 4.732). The static run keeps the defaults
    # (with chgtol 1e-20 lsdn_1's static run aborted at its first hold edge: timestep too small).
    puts $o "option trtol=1 chgtol=1e-20"
    puts $o [format "alter vs dc=1\ntran %.6e %.6e 0 %.6e" [expr {$T/$fn_steps}] $fstop [expr {$T/$fn_steps}]]
    puts $o "wrdata fn.dat v(a) v(x) i(vma) i(vmh) i(vml) i(vmr)\ndestroy all"
    puts $o "option trtol=7 chgtol=1e-14"
    puts $o [format "alter vs dc=0\ntran %.6e %.6e 0 %.6e" [expr {$hold/$st_steps}] $sstop [expr {$hold/$st_steps}]]
    puts $o "wrdata st.dat v(a) v(x) i(vmh) i(vml)\ndestroy all\nquit\n.endc\n.end"
    close $o
    file copy -force [file join [file dirname [info script]] .. .. tech spiceinit] $outdir/.spiceinit
    catch {exec sh -c "cd $outdir && OMP_NUM_THREADS=1 ngspice -b indep.sp > indep.log 2>&1"}
    set o [open $outdir/indep.tsv w]
    puts $o "# independent figures of $cell at $cond (signoff/sim/accept_indep.tcl), SI units"
    puts $o "$cond.va $va\n$cond.vx $vx\n$cond.input_supply $insup"
    if {[catch {reader $o $cond $outdir $T $L $hold $holds $va $vx $vddh $vddl $positive $bitedges $edge_bp_span} err]} { puts $o "error [string map {\n { }} $err]" }
    close $o
}

proc ind::reader {o cond outdir T L hold holds va vx vddh vddl positive bitedges span} {
    variable cref
    lassign [table $outdir/fn.dat 7] ts A X Ia Ih Il Ir
    puts $o "points_fn [llength $ts]"
    # the checked edges: A's 50 % crossings after the preroll (one per change of bit)
    set ca [crossings $ts $A [expr {$va/2}]]; set cx [crossings $ts $X [expr {$vx/2}]]
    set seq [concat $sim::preroll $sim::bits]
    set nedge 0; set nchk 0; set prev 0
    foreach b $seq { if {$b != $prev} { incr nedge } ; set prev $b }
    set prev [lindex $sim::preroll end]
    foreach b $sim::bits { if {$b != $prev} { incr nchk }; set prev $b }
    puts $o "a_crossings [llength $ca] expected $nedge"
    set edges [lrange $ca end-[expr {$nchk-1}] end]
    # an input at VDDH: each of A's crossings within the dense breakpoints after its bit edge
    foreach c $ca te $bitedges {
        if {$te ne "" && ([lindex $c 0] eq "" || [lindex $c 0] < $te || [lindex $c 0] > $te + $span)} { error "A's crossing [lindex $c 0] not within [format %g $span] s after its bit edge $te" }
    }
    foreach dir {rise fall} { set D($dir) {}; set K($dir) {}; set R($dir) 0 }
    set hmin ""; set lmax ""
    foreach e $edges {
        lassign $e ta dir
        set xdir [expr {($dir eq "rise") == $positive ? "rise" : "fall"}]
        set tx [first $cx $xdir [expr {$ta - $T/2}] [expr {$ta + $T}]]
        lappend D($dir) [expr {$tx eq "" ? "NA" : $tx - $ta}]
        # X settled at the end of the edge's window (three quarters of a window after A's edge)
        set xe [value $ts $X [expr {$ta + 0.75*$T}]]
        if {$xdir eq "rise"} { if {$hmin eq "" || $xe < $hmin} { set hmin $xe } } else { if {$lmax eq "" || $xe > $lmax} { set lmax $xe } }
        # kickback: after A first passes 10 % of its swing toward the end level, its largest move back
        # against the direction of travel (the extreme held at the rail), to the end of the window
        set up [expr {$dir eq "rise"}]
        set ext ""; set rev 0.0; set crossed 0
        set n [llength $ts]
        for {set i 0} {$i < $n} {incr i} {
            set t [lindex $ts $i]
            if {$t < $ta - $T/2} continue
            if {$t > $ta + 0.75*$T} break
            set v [lindex $A $i]
            if {$ext eq ""} { if {$up ? $v >= 0.1*$va : $v <= 0.9*$va} { set ext $v } else continue }
            if {$up} { set ext [expr {min(max($ext,$v),$va)}]; set rev [expr {max($rev,$ext-$v)}]; set past [expr {$v >= $va/2}] } \
            else     { set ext [expr {max(min($ext,$v),0.0)}]; set rev [expr {max($rev,$v-$ext)}]; set past [expr {$v <= $va/2}] }
            if {$past} { set crossed 1 } elseif {$crossed} { set R($dir) 1 }
        }
        lappend K($dir) $rev
    }
    foreach dir {rise fall} {
        set ok [expr {[llength $D($dir)] && "NA" ni $D($dir)}]
        set W($dir) [expr {$ok ? [tcl::mathfunc::max {*}$D($dir)] : "NA"}]
        puts $o "$cond.tpd_${dir}_s $W($dir)\n$cond.tpd_${dir}_all [join $D($dir) ,]"
        puts $o "$cond.kickback_${dir}_V [expr {[llength $K($dir)] ? [tcl::mathfunc::max {*}$K($dir)] : "NA"}]"
        puts $o "$cond.kickback_${dir}_V_all [join $K($dir) ,]\n$cond.kickback_${dir}_recross $R($dir)"
    }
    puts $o "$cond.dcd_s [expr {"NA" in [list $W(rise) $W(fall)] ? "NA" : abs($W(rise)-$W(fall))}]"
    puts $o "$cond.x_high_min_V [expr {$hmin eq "" ? "NA" : $hmin}]\n$cond.x_low_max_V [expr {$lmax eq "" ? "NA" : $lmax}]"
    # the clock cycle 0 -> 1 -> 0: the last rise of A followed by the last fall; windows from a quarter window
    # before each edge reaches A (the session samples there too)
    set last [lrange $edges end-1 end]
    if {[lindex $last 0 1] ne "rise" || [lindex $last 1 1] ne "fall"} { error "the checked bits do not end with a rise and a fall" }
    set q0 [expr {[lindex $last 0 0] - $T/4}]; set q1 [expr {[lindex $last 1 0] - $T/4}]; set q2 [expr {$q1 + $T}]
    # capacitance = charge / A's swing between the same two times
    set a0 [value $ts $A $q0]; set a1 [value $ts $A $q1]; set a2 [value $ts $A $q2]
    puts $o "$cond.cin_rise_F [expr {[integ $ts $Ia $q0 $q1]/($a1-$a0)}]\n$cond.cin_fall_F [expr {[integ $ts $Ia $q1 $q2]/($a2-$a1)}]"
    puts $o "$cond.cref_F [expr {[integ $ts $Ir $q0 $q1]/($a1-$a0)}]\ncref_nominal_F $cref"
    # the ammeters sit between each supply and the cell, + side on the supply: positive = into the cell
    set Q [expr {$vddh*[integ $ts $Ih $q0 $q2] + $vddl*[integ $ts $Il $q0 $q2]}]
    # static run: per state the mean current of the last 10 % of its hold; the idle edge at its start
    lassign [table $outdir/st.dat 5] ss SA SX SH SL
    set csa [crossings $ss $SA [expr {$va/2}]]; set csx [crossings $ss $SX [expr {$vx/2}]]
    foreach t0 $holds b $sim::hold_bits {
        set t1 [expr {$t0+$hold}]
        set ih [mean $ss $SH [expr {$t1-0.1*$hold}] $t1]; set il [mean $ss $SL [expr {$t1-0.1*$hold}] $t1]
        set P($b) [expr {$vddh*$ih + $vddl*$il}]
        set dir [expr {$b ? "rise" : "fall"}]; set xdir [expr {($b == 1) == $positive ? "rise" : "fall"}]
        set ta [first $csa $dir $t0 [expr {$t0+$L+$sim::idle_windows*$T}]]; set tx [first $csx $xdir $t0 [expr {$t0+$L+$sim::idle_windows*$T}]]
        puts $o "$cond.istat_vddh_A${b}_A $ih\n$cond.istat_vddl_A${b}_A $il\n$cond.x_hold_A${b}_V [value $ss $SX [expr {$t1-1e-6*$hold}]]"
        puts $o "$cond.tpd_${dir}_idle_s [expr {$ta ne "" && $tx ne "" ? $tx-$ta : "NA"}]"
    }
    puts $o "$cond.energy_cycle_J [expr {$Q - $P(1)*($q1-$q0) - $P(0)*($q2-$q1)}]"
}

# ---- the check: every figure of the independent run against the session's measurement of the same cell
# {name figure-class keys...}: a figure class names its tolerance
namespace eval ind {
    variable figures {
        {tpd_rise tpd tpd_rise_s} {tpd_fall tpd tpd_fall_s} {dcd dcd dcd_s}
        {cin_rise cin cin_rise_F} {cin_fall cin cin_fall_F} {energy energy energy_cycle_J}
        {tpd_rise_idle idle tpd_rise_idle_s} {tpd_fall_idle idle tpd_fall_idle_s}
        {istat_vddh_A0 istat istat_vddh_A0_A} {istat_vddl_A0 istat istat_vddl_A0_A}
        {istat_vddh_A1 istat istat_vddh_A1_A} {istat_vddl_A1 istat istat_vddl_A1_A}
        {kickback_rise kickback kickback_rise_V} {kickback_fall kickback kickback_fall_V}
        {x_high_min swing x_high_min_V} {x_low_max swing x_low_max_V}
    }
}
# returns {lines failures}
proc ind::compare {m x cond} {
    variable tol; variable figures; variable cref; variable cref_tol
    set lines {}; set bad {}
    set cr [sim::num $x $cond.cref_F]
    set ok [expr {$cr ne "" && abs($cr/$cref-1) <= $cref_tol}]
    lappend lines "reference_capacitor read [expr {$cr eq "" ? "NA" : [format %.5g [expr {$cr*1e15}]]}] fF of [expr {$cref*1e15}] fF (tolerance [expr {$cref_tol*100}] %) [expr {$ok ? "ok" : "FAIL"}]"
    if {!$ok} { lappend bad reference_capacitor }
    set va [sim::num $x $cond.va]
    # the kickback is a figure of a VDDL input (a weak subthreshold driver pushed back by the cell): an input at
    # VDDH (its spec's input_level) has none to check
    set nokick [expr {[dict exists $x $cond.input_supply] && [dict get $x $cond.input_supply] eq "vddh"}]
    foreach f $figures {
        lassign $f name cls key
        if {$cls eq "kickback" && $nokick} { lappend lines "$name n/a: input at VDDH (the kickback is a figure of a VDDL input)"; continue }
        set a [sim::num $m $cond.$key]; set b [sim::num $x $cond.$key]
        set t [dict get $tol $cls]
        set lim ""
        if {$a ne "" && $b ne ""} {
            set lim [expr {[dict exists $t rel] ? [dict get $t rel]*abs($b) : 0.0}]
            if {[dict exists $t abs]} { set lim [expr {max($lim, [dict get $t abs])}] }
            if {[dict exists $t abs_va]} { set lim [expr {max($lim, [dict get $t abs_va]*$va)}] }
            if {[dict exists $t abs_vx]} { set lim [expr {max($lim, [dict get $t abs_vx]*[sim::num $x $cond.vx])}] }
            if {[dict exists $t rel_tpd_sum]} { set lim [expr {max($lim, [dict get $t rel_tpd_sum]*([sim::num $x $cond.tpd_rise_s]+[sim::num $x $cond.tpd_fall_s]))}] }
        }
        set ok [expr {$lim ne "" && abs($a-$b) <= $lim}]
        lappend lines [format "%s session %s independent %s limit %s %s" $name [expr {$a eq "" ? "NA" : [format %.6g $a]}] \
            [expr {$b eq "" ? "NA" : [format %.6g $b]}] [expr {$lim eq "" ? "NA" : [format %.3g $lim]}] [expr {$ok ? "ok" : "FAIL"}]]
        if {!$ok} { lappend bad $name }
    }
    # recross verdicts must agree
    foreach dir [expr {$nokick ? {} : {rise fall}}] {
        set a [expr {[dict exists $m $cond.kickback_${dir}_recross] ? [dict get $m $cond.kickback_${dir}_recross] : "NA"}]
        set b [expr {[dict exists $x $cond.kickback_${dir}_recross] ? [dict get $x $cond.kickback_${dir}_recross] : "NA"}]
        set ok [expr {$a eq $b && $a in {0 1}}]
        lappend lines "kickback_${dir}_recross session $a independent $b [expr {$ok ? "ok" : "FAIL"}]"
        if {!$ok} { lappend bad kickback_${dir}_recross }
    }
    return [list $lines $bad]
}
proc ind::check {measf indf rpt} {
    set m [sim::read_kv $measf]; set x [sim::read_kv $indf]
    set cond [lindex [split [lindex [lsearch -inline -glob [dict keys $x] *.va] 0] .] 0]
    set o [open $rpt.tmp w]
    puts $o "# acceptance figures of $measf against the independent run $indf at $cond (signoff/sim/accept_indep.tcl)"
    if {[dict exists $x error]} { puts $o "error [dict get $x error]" }
    lassign [compare $m $x $cond] lines bad
    foreach l $lines { puts $o $l }
    puts $o [expr {[llength $bad] || [dict exists $x error] ? "RESULT FAIL [join $bad {, }]" : "RESULT PASS"}]
    close $o
    file rename -force $rpt.tmp $rpt
}
# cases: the session's measurement edited (tests/cases/accept_indep_cases.tsv: name edit expect), checked
# against the unedited independent run. Edits: `scale <key> <f>` (x f); `swap <k1> <k2>`; `swapstate` (the
# static currents of A=0 and A=1 exchanged, both supplies); `maxtomin <k1> <k2>` (the larger of the two
# replaced by the smaller: the best taken for the worst); `beststate` (per supply, the smaller state's static
# current for both states); `rel <key> <f>` (set to f x the independent value:
# just past / just inside a tolerance); `offx <key> <f>` (the independent value + f x X's supply); `offt <key>
# <f>` (the independent value + f x the sum of its two delays); `offa <key> <a>` (the independent value + a);
# `set <key> <value>`; `none`.
# a case that cannot apply to this cell ("" when it applies). The limit of a figure is max(rel x |value|, floor):
# a case on the relative side (rel) applies where rel x |value| reaches the floor, a case on the floor (offa) where
# it does not (offx, offt: offsets against a limit of their own, always); any other edit (a factor, a swap, the best for the worst) applies unless every figure it edits lies
# below the floor (no factor, edge or state can be told apart there: lsdn_1's static current from VDDH, to which
# nothing inside it connects). The kickback of an input at VDDH is no figure (its spec's input_level).
proc ind::floor {x cond cls} {
    variable tol
    set t [dict get $tol $cls]
    if {[dict exists $t abs]} { return [dict get $t abs] }
    if {[dict exists $t abs_va]} { return [expr {[dict get $t abs_va]*[sim::num $x $cond.va]}] }
    if {[dict exists $t abs_vx]} { return [expr {[dict get $t abs_vx]*[sim::num $x $cond.vx]}] }
    return 0.0
}
proc ind::na_case {x cond op args_} {
    variable tol; variable figures
    switch -- $op {
        none - offx - offt { return "" }
        swapstate - beststate { set keys {istat_vddh_A0_A istat_vddh_A1_A istat_vddl_A0_A istat_vddl_A1_A} }
        scale - rel - offa - set { set keys [list [lindex $args_ 0]] }
        swap - maxtomin { set keys [lrange $args_ 0 1] }
        default { return "" }
    }
    set nokick [expr {[dict exists $x $cond.input_supply] && [dict get $x $cond.input_supply] eq "vddh"}]
    set why {}
    foreach k $keys {
        set f [lsearch -inline -index 2 $figures $k]
        if {$f eq "" && [string match kickback_*_recross $k]} { set f {recross kickback} }
        if {$f eq ""} { return "" }
        set cls [lindex $f 1]
        if {$cls eq "kickback" && $nokick} { lappend why "$k: input at VDDH"; continue }
        if {$op eq "set"} { return "" }
        set t [dict get $tol $cls]; set b [sim::num $x $cond.$k]; set fl [floor $x $cond $cls]
        if {$b eq ""} { return "" }
        set rl [expr {[dict exists $t rel] ? [dict get $t rel]*abs($b) : 0.0}]
        switch -- $op {
            rel  { if {$rl < $fl} { lappend why "$k: the floor [format %.3g $fl] governs its limit, not [dict get $t rel] x [format %.3g $b]"; continue } }
            offa { if {$rl >= $fl} { lappend why "$k: [dict get $t rel] x [format %.3g $b] governs its limit, not the floor [format %.3g $fl]"; continue } }
            default { if {abs($b) < $fl} { lappend why "$k [format %.3g $b] below the floor [format %.3g $fl]"; continue } }
        }
        return ""
    }
    return [join $why {; }]
}
proc ind::cases {casesf measf indf outdir} {
    file mkdir $outdir
    set m0 [sim::read_kv $measf]; set x [sim::read_kv $indf]
    set cond [lindex [split [lindex [lsearch -inline -glob [dict keys $x] *.va] 0] .] 0]
    puts "# independent-check cases ($casesf) on edited copies of $measf at $cond"
    set n 0; set wrong 0
    foreach row [split [slurp $casesf] \n] {
        if {$row eq "" || [string index $row 0] eq "#"} continue
        lassign [split $row \t] name edit expect
        set m $m0
        set args_ [lassign $edit op]
        set na [na_case $x $cond $op $args_]
        if {$na ne ""} { puts "case $name ($edit): n/a for this cell: $na"; continue }
        switch -- $op {
            none {}
            scale { lassign $args_ k f; dict set m $cond.$k [expr {[dict get $m $cond.$k]*$f}] }
            swap  { lassign $args_ k1 k2; set v1 [dict get $m $cond.$k1]; dict set m $cond.$k1 [dict get $m $cond.$k2]; dict set m $cond.$k2 $v1 }
            swapstate {
                foreach sup {vddh vddl} {
                    set v0 [dict get $m $cond.istat_${sup}_A0_A]
                    dict set m $cond.istat_${sup}_A0_A [dict get $m $cond.istat_${sup}_A1_A]; dict set m $cond.istat_${sup}_A1_A $v0
                }
            }
            beststate { foreach sup {vddh vddl} { set v [expr {min([dict get $m $cond.istat_${sup}_A0_A], [dict get $m $cond.istat_${sup}_A1_A])}]; dict set m $cond.istat_${sup}_A0_A $v; dict set m $cond.istat_${sup}_A1_A $v } }
            maxtomin { lassign $args_ k1 k2; set v [expr {min([dict get $m $cond.$k1], [dict get $m $cond.$k2])}]; dict set m $cond.$k1 $v; dict set m $cond.$k2 $v }
            rel   { lassign $args_ k f; dict set m $cond.$k [expr {[dict get $x $cond.$k]*$f}] }
            offx  { lassign $args_ k f; dict set m $cond.$k [expr {[dict get $x $cond.$k] + $f*[dict get $x $cond.vx]}] }
            offa  { lassign $args_ k a; dict set m $cond.$k [expr {[dict get $x $cond.$k] + $a}] }
            offt  { lassign $args_ k f; dict set m $cond.$k [expr {[dict get $x $cond.$k] + $f*([dict get $x $cond.tpd_rise_s]+[dict get $x $cond.tpd_fall_s])}] }
            set   { lassign $args_ k v; dict set m $cond.$k $v }
            default { error "unknown edit $edit" }
        }
        lassign [compare $m $x $cond] lines bad
        set got [expr {[llength $bad] ? "FAIL" : "PASS"}]
        incr n
        if {$got ne $expect} { incr wrong }
        puts "case $name ($edit): expect $expect got $got [expr {[llength $bad] ? "([join $bad {, }])" : ""}] [expr {$got eq $expect ? "right" : "WRONG"}]"
    }
    puts [expr {$n == 0 ? "RESULT FAIL no cases" : ($wrong ? "RESULT FAIL $wrong of $n cases wrong" : "RESULT PASS $n cases")}]
}

switch -- [lindex $argv 0] {
    run   { ind::run {*}[lrange $argv 1 5] }
    check { ind::check {*}[lrange $argv 1 3] }
    cases { ind::cases {*}[lrange $argv 1 4] }
    default { puts stderr "usage: accept_indep.tcl run|check|cases ..."; exit 2 }
}
