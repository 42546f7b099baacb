#!/usr/bin/env tclsh
# lsup_1 sizing sweep (owner: circuit/sizing). Derives cells/lsup/lsup_1.sizes.tcl from ngspice runs.
#   tclsh cells/lsup/sweep.tcl ?-out DIR? ?-jobs N?      (make sizing: -out build/sizing -jobs 2)
#   tclsh cells/lsup/sweep.tcl -out DIR -cases TSV       the pass/fail judge (switching + X transition) on synthetic records
#                                                         (tests/cases/sizing_switch_cases.tsv)
#   tclsh cells/lsup/sweep.tcl -out DIR -check SIZES -rpt SIZING_RPT ?-jobs N?
#                                     steps 5 and 6 alone (lsup_verify) on the committed sizes file SIZES: DIR/check.rpt
#                                     with the sizing.rpt lines of those steps (step 6's breakpoints around the pass-1
#                                     edges that SIZING_RPT, the committed report, records); decks in DIR/check
# Method (thesis 000_9d647c86cb0bcad5.txt lines 1728-1758 and 3065-3099, recomputed for SKY130):
#   1. per device flavour, Ion/Ioff against L (Ion at Vgs=Vds=V, Ioff at Vgs=0, Vds=V), tt 27 C, W=1 um,
#      at VDDL (0.3 V, every flavour) and at VDDH (1.8 V, the supply of the VDDH-side devices); the knee
#      (smallest L reaching KNEE_FRAC of the best ratio up to L_CAP) sets L of the input pair and the VDDL
#      inverter nfet (VDDL knee) and of the output nfet (VDDH knee), and is a candidate L of the cross
#      pfets; every grid geometry is checked for model-bin artefacts across the sections (never used).
#   2. widths from the PUN/PDN leakage balance: the VDDL inverter's pfet (flavour, L, W) and nfet width
#      maximise the worst-corner min(Ion_n/Ioff_p, Ion_p/Ioff_n) (the balance of the thesis taken over every
#      section, temperature and VDDL); 2:1 pfet:nfet where the ratio is free (output inverter).
#   3. input pair against diode + cross pfets (contention): transient search over a small candidate set at
#      every condition, the core driving a reference first buffer stage; among those that switch
#      everywhere, the lowest worst energy per cycle (charge meters), then the smallest gate area.
#   4. the VDDH output buffer of five inverters MNO/MPO (QB -> S1, current-limited first stage), MNB/MPB
#      (S1 -> S2), MNC/MPC (S2 -> S3), MND/MPD (S3 -> S4), MNX/MPX (S4 -> X, the drive), one stage at a time
#      at VDDL_LOW, T_REF, every section, X loaded with corners::max_capacitance_pf: pass = switches and X's
#      20-80 % transition <= X_TRAN (corners::hd_max_transition_ns less the extraction margin EXT_RATIO);
#      cost = worst energy per cycle; the drive's L is the VDDH knee of step 1, 2:1 pfet:nfet where free;
#      candidates past the layout limits of cells/lsup/lsup.tcl or on a model-bin artefact are never used.
#   5. the chosen sizes at EVERY sizing condition (tt ss ff sf fs x 27 50 C x VDDL 0.3 0.5, VDDH 1.8) with
#      5 fF and the max load on X: delays, X transitions, energy per cycle, static current per input state
#      into sizing.rpt; failures reported. Energy = VDDH x Q(VDDH) + VDDL x Q(VDDL) over one full input
#      cycle from in-circuit charge meters, each deck verifying its meter on a known capacitor.
#   6. the chosen sizes with the slowest input edge the Liberty allows (corners::max_transition_ns, 20-80 %)
#      at every section, T_REF, both VDDL, both loads: X's transition stays <= X_TRAN (the cell is still
#      the only thing between a millisecond VDDL edge and an hd input).
# Steps 5 and 6 run as one deck per section (merge_decks: one model load for all their benches); -check runs them
# alone on the committed sizes. One ngspice thread per run (.spiceinit next to the decks, OMP_NUM_THREADS=1); many
# points per deck; at most JOBS decks at once. Writes DIR/lsup_1.sizes.tcl, DIR/sizing.rpt, DIR/ionioff.tsv, decks, logs.

set HERE [file dirname [file normalize [info script]]]
set TOP  [file dirname [file dirname $HERE]]
source [file join $TOP tech corners.tcl]

# ---------------------------------------------------------------- settings (every number named once)
set OUT  [file join $TOP build sizing]
set JOBS 2
foreach {k v} $argv {
    switch -- $k {
        -out  { set OUT [file normalize $v] }
        -jobs { set JOBS $v }
        -cases { set CASES [file normalize $v] }
        -check { set CHECK [lmap f $v {file normalize $f}] }
        -rpt   { set CHECK_RPT [file normalize $v] }
        default { puts stderr "usage: sweep.tcl ?-out DIR? ?-jobs N? ?-cases TSV? ?-check SIZES -rpt SIZING_RPT?"; exit 2 }
    }
}
# the -check mode writes DIR/check.rpt and keeps its decks in DIR/check
set RPT_DIR $OUT
if {[info exists CHECK]} { set OUT [file join $OUT check] }
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set LIB [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file exists $LIB]} { puts stderr "nokit: $LIB missing"; exit 1 }

set VDDH      $::corners::vddh_nom
set VDDLS     $::corners::vddl_list            ;# {0.5 0.3}
set VDDL_LOW  $::corners::vddl_min             ;# 0.3: the low supply of the Ion/Ioff method
set SECTIONS  $::corners::sizing_sections      ;# tt ss ff sf fs
set TEMPS     $::corners::sizing_temps         ;# 27 50
set T_REF     27                               ;# temperature of the L (knee) choice
set FLAVOURS  {nfet_01v8_lvt nfet_01v8 pfet_01v8_lvt pfet_01v8 pfet_01v8_hvt}
set LGRID     {0.15 0.18 0.25 0.35 0.5 0.75 1.0 1.5 2.0}
set LMIN      [dict create nfet_01v8_lvt 0.15 nfet_01v8 0.15 pfet_01v8_lvt 0.35 pfet_01v8 0.15 pfet_01v8_hvt 0.15]
set W_REF     1.0      ;# um, per-um currents of step 1
set WMIN      0.42     ;# um, narrowest finger (kit minimum for these flavours)
set L_CAP     1.0      ;# um, longest L considered for the knee (gate area / input capacitance bound)
set KNEE_FRAC 0.8      ;# knee = smallest L whose Ion/Ioff reaches this fraction of the best ratio
set I_FLOOR   1e-16    ;# A: currents below this are at the gmin floor (gmin 1e-18 S) -> not measurable
set W_DEV_MAX 4.0      ;# um, total width of one device (keeps the cell small)
set CLOAD     5e-15    ;# F on X
set T_EDGE    1e-6     ;# s, ideal input edge (10-90 of the ramp = 0.8 of it)
set T_HOLD    1e-3     ;# s, each input level is held this long (0.3 V ss 27 C delays are tens of us)
set T_START   20e-6    ;# s, A rises here
set MAXSTEP   1e-6     ;# s, explicit maximum step (notes/ngspice.md); 0.5 us moved delays < 2 %
set SWING_LO  [expr {$::corners::slew_lower_pct/100.0}]   ;# X must pass both slew thresholds
set SWING_HI  [expr {$::corners::slew_upper_pct/100.0}]
set CMAX      [expr {$::corners::max_capacitance_pf*1e-12}]   ;# F, the largest load X may drive (Liberty limit)
set HD_TRAN   [expr {$::corners::hd_max_transition_ns*1e-9}]  ;# s, X's 20-80 % transition limit (hd inputs)
set EXT_RATIO 3.0      ;# extraction margin: the extracted lsup_1 (3-stage buffer, build/signoff/ext) gave X
                       ;# 20-80 % transitions up to 2.81 x this bench's (tt 27 C 0.3 V fall, 0.5 fF; 1.5-2.5 x
                       ;# elsewhere at 1 us input edges): the schematic must reach HD_TRAN / EXT_RATIO
set X_TRAN    [expr {$HD_TRAN/$EXT_RATIO}]                   ;# s, X's transition limit at schematic level
set T_SLOW    [expr {$::corners::max_transition_ns*1e-9}]    ;# s, slowest 20-80 % input edge (Liberty limit)
set MAXSTEP_SLOW 10e-6 ;# s, max step of the slow-edge bench's first pass, which only locates X's edges:
                       ;# ngspice's step control may cross a whole latch flip in one step there (sf 27 C 0.5 V:
                       ;# QB 0.03 -> 0.83 V and X 1.8 -> 0 V in one 0.47 us step, 'transition' 282 ns)
set BP_WIN    20e-6    ;# s, the second pass puts breakpoints (a dummy PWL source) over +- BP_WIN around each
set BP_DT     100e-9   ;# X edge of the first pass, BP_DT apart: the flip moved by up to 11 us between passes;
                       ;# 10 ns spacing gave the same transitions within 0.1 % (sf 27 C, both VDDL and loads)
set EDGE_OPTS "gmin=1e-18 method=gear chgtol=1e-20 trtol=2 reltol=1e-4 abstol=1e-14"  ;# buffer benches
set METER_C   1e-13    ;# F, charge meter capacitor: 10 fC - 1 pC read as 0.1 - 10 V
set CREF      10e-15   ;# F, the known capacitor every buffer deck verifies its meter on
set T_QREF    10e-6    ;# s after the reference edge ends: the meter reading of CREF
set METER_TOL 1e-3     ;# the meter must read CREF * VDDH within 0.1 %
set GROUP     8        ;# at most this many variants per buffer deck (a deck loads the models in ~4 s, each
                       ;# instance and temperature adds ~1 s)

file mkdir $OUT
if {![info exists CASES]} {
    # (the -cases mode runs no ngspice and never touches this file: make -j may run both at once)
    file copy -force [file join [file dirname [info script]] .. .. tech spiceinit] [file join $OUT .spiceinit.tmp]
    file rename -force [file join $OUT .spiceinit.tmp] [file join $OUT .spiceinit]
}
set ::env(OMP_NUM_THREADS) 1

proc fmt {x} { return [format %.4g $x] }
proc fmtr {x {f %.4g}} { if {$x eq ""} { return floor }; return [format $f $x] }   ;# a ratio or "floor"

# ---------------------------------------------------------------- ngspice runner (JOBS at once)
# decks: list of deck file names inside OUT. Returns dict deck -> stdout text (also in deck.log).
proc run_decks {decks} {
    global OUT JOBS
    set ::rd_pending $decks
    set ::rd_out [dict create]
    set ::rd_running 0
    set ::rd_buf [dict create]
    proc rd_start {} {
        while {$::rd_running < $::JOBS && [llength $::rd_pending]} {
            set d [lindex $::rd_pending 0]
            set ::rd_pending [lrange $::rd_pending 1 end]
            set ch [open "|ngspice -b [file join $::OUT $d] 2>@1" r]
            fconfigure $ch -blocking 0
            dict set ::rd_buf $ch [list $d ""]
            incr ::rd_running
            fileevent $ch readable [list rd_read $ch]
        }
        if {$::rd_running == 0} { set ::rd_done 1 }
    }
    proc rd_read {ch} {
        lassign [dict get $::rd_buf $ch] d txt
        append txt [read $ch]
        dict set ::rd_buf $ch [list $d $txt]
        if {[eof $ch]} {
            fconfigure $ch -blocking 1
            catch {close $ch}
            set lf [open [file join $::OUT $d.log] w]; puts -nonewline $lf $txt; close $lf
            dict set ::rd_out $d $txt
            incr ::rd_running -1
            rd_start
        }
    }
    set cwd [pwd]
    cd $OUT
    rd_start
    if {$::rd_running} { vwait ::rd_done }
    cd $cwd
    return $::rd_out
}

# parses "name = value" lines of an ngspice print/meas output between "echo" markers.
# returns dict marker -> dict name -> value (a failed meas has no entry)
proc parse_blocks {txt} {
    set res [dict create]
    set cur ""
    foreach line [split $txt \n] {
        if {[regexp {^@@ (.*)$} $line -> m]} { set cur [string trim $m]; dict set res $cur [dict create]; continue }
        if {$cur eq ""} continue
        if {[regexp {^\s*([A-Za-z_][\w().#]*)\s*=\s*([-+0-9.eE]+)} $line -> k v]} {
            set k [string tolower $k]
            regsub {^i\((.*)\)$} $k {\1} k
            dict set res $cur $k $v
        }
    }
    return $res
}

proc deck_head {title section} {
    global LIB
    return "* $title\n.lib $LIB $section\n.option gmin=1e-18 method=gear\n"
}

# ---------------------------------------------------------------- cell netlist and transient bench
# sz: dict device -> {dev .. w .. l .. nf .. d .. g .. s .. b ..} (the lsup_1.sizes.tcl format)
proc cell_subckt {name sz} {
    set t ".subckt $name A VDDL VDDH VGND X\n"
    dict for {m p} $sz {
        set bb [dict get $p b]
        append t "X$m [dict get $p d] [dict get $p g] [dict get $p s] $bb sky130_fd_pr__[dict get $p dev]\
 w=[dict get $p w] l=[dict get $p l] nf=[dict get $p nf]\n"
    }
    append t ".ends $name\n"
    return $t
}

# ---- bench pieces shared by the cell bench (cell_deck) and the output buffer bench (buf_deck)
# One instance k of lsup_<vn> at VDDL vl with cl (F) on X: own VDDH and VDDL sources, each behind a charge
# meter (0 V source + unity CCCS into METER_C), A a pulse of full ramp tr rising at T_START and falling
# T_HOLD later, the latch and the meters starting at 0.
proc bench_inst {k vn vl cl tr} {
    global VDDH T_START T_HOLD METER_C
    set t "vh$k hs$k 0 $VDDH\nvmh$k hs$k vh$k 0\nfqh$k 0 qh$k vmh$k 1\ncqh$k qh$k 0 $METER_C\n"
    append t "vl$k ls$k 0 $vl\nvml$k ls$k vl$k 0\nfql$k 0 ql$k vml$k 1\ncql$k ql$k 0 $METER_C\n"
    append t "va$k a$k 0 pulse(0 $vl $T_START $tr $tr $T_HOLD [expr {3*$T_HOLD+2*$tr}])\n"
    append t "xc$k a$k vl$k vh$k 0 x$k lsup_$vn\ncl$k x$k 0 $cl\n"
    append t ".ic v(xc$k.q)=0 v(x$k)=0 v(qh$k)=0 v(ql$k)=0\n"
    return $t
}
# the deck's meter check: CREF charged to VDDH by the same pulse through the same kind of meter
proc bench_ref {tr} {
    global VDDH T_START T_HOLD METER_C CREF
    set t "vref rs 0 pulse(0 $VDDH $T_START $tr $tr $T_HOLD [expr {3*$T_HOLD+2*$tr}])\nvmr rs rr 0\n"
    append t "fqr 0 qr vmr 1\ncqr qr 0 $METER_C\ncref rr 0 $CREF\n.ic v(qr)=0\n"
    return $t
}
# {t1 tend w}: A starts to fall at t1, the cycle ends at tend, w = the static-current window (10 % of a hold)
proc bench_times {tr} {
    global T_START T_HOLD
    set t1 [expr {$T_START + $tr + $T_HOLD}]
    set tend [expr {$t1 + $tr + $T_HOLD}]
    return [list $t1 $tend [expr {0.1*$T_HOLD}]]
}
# delays A(50 % VDDL) -> X(50 % VDDH) of instance k; targ at the LAST crossing: a start-up glitch of X
# must not pass for the edge
proc bench_delays {k vl} {
    global VDDH
    set hl [expr {$vl/2.0}]; set hh [expr {$VDDH/2.0}]
    set t "meas tran tr_$k trig v(a$k) val=$hl rise=1 targ v(x$k) val=$hh rise=last\n"
    append t "meas tran tf_$k trig v(a$k) val=$hl fall=1 targ v(x$k) val=$hh fall=last\n"
    return $t
}
# X at the end of each hold, the mean supply currents over the last two windows of each hold, the
# supply meters at the start and at the end of the cycle
proc bench_static {k t1 tend w} {
    global T_START
    set t "meas tran xh_$k find v(x$k) at=$t1\nmeas tran xl_$k find v(x$k) at=$tend\n"
    append t "meas tran ih_$k avg i(vh$k) from=[expr {$t1-$w}] to=$t1\n"
    append t "meas tran ih2_$k avg i(vh$k) from=[expr {$t1-2*$w}] to=[expr {$t1-$w}]\n"
    append t "meas tran il_$k avg i(vh$k) from=[expr {$tend-$w}] to=$tend\n"
    append t "meas tran il2_$k avg i(vh$k) from=[expr {$tend-2*$w}] to=[expr {$tend-$w}]\n"
    append t "meas tran ilh_$k avg i(vl$k) from=[expr {$t1-$w}] to=$t1\n"
    append t "meas tran ill_$k avg i(vl$k) from=[expr {$tend-$w}] to=$tend\n"
    append t "meas tran qh0_$k find v(qh$k) at=$T_START\nmeas tran qh1_$k find v(qh$k) at=$tend\n"
    append t "meas tran ql0_$k find v(ql$k) at=$T_START\nmeas tran ql1_$k find v(ql$k) at=$tend\n"
    return $t
}
# the charge the meter read on CREF in one echo block (C), NA when not measured
proc meter_reading {vals} {
    global METER_C
    return [expr {[dict exists $vals qref] ? [dict get $vals qref]*$METER_C : "NA"}]
}
# the figures qs of instance k measured in one echo block (a failed meas has none), with e = the energy
# per cycle (J) VDDH x Q(VDDH) + VDDL x Q(VDDL) from the supply meters when they were read
proc bench_figures {vals k vl qs} {
    global METER_C VDDH
    set d [dict create]
    foreach q $qs {
        if {[dict exists $vals ${q}_$k]} { dict set d $q [dict get $vals ${q}_$k] }
    }
    if {[dict exists $d qh1] && [dict exists $d qh0] && [dict exists $d ql1] && [dict exists $d ql0]} {
        dict set d e [expr {$METER_C*($VDDH*([dict get $d qh1]-[dict get $d qh0]) + $vl*([dict get $d ql1]-[dict get $d ql0]))}]
    }
    return $d
}

# One deck per section: every variant at every VDDL as its own instance (own VDDH/VDDL sources),
# A rises at T_START and falls T_HOLD later; run at each temperature. Measures per instance:
#   tr/tf  A(50 % VDDL) -> X(50 % VDDH) rise / fall delay
#   xh/xl  X at the end of the high / low hold;  ih/il  mean VDDH current over the last 10 % of the
#   high / low hold (static, A=1 / A=0) and ih2/il2 over the 10 % before (settling check); ilh/ill VDDL
# variants: dict vname -> sizes dict.  Returns list of instance records {k vname vddl}.
proc cell_deck {deck section variants} {
    global VDDLS TEMPS CLOAD T_EDGE T_START MAXSTEP OUT
    set t [deck_head "lsup_1 sizing bench $section" $section]
    set recs {}
    set k 0
    dict for {vn sz} $variants {
        append t [cell_subckt lsup_$vn $sz]
    }
    set tr [expr {$T_EDGE/0.8}]
    dict for {vn sz} $variants {
        foreach vl $VDDLS {
            incr k
            lappend recs [list $k $vn $vl]
            append t [bench_inst $k $vn $vl $CLOAD $tr]
        }
    }
    append t [bench_ref $tr]
    lassign [bench_times $tr] t1 tend w
    append t ".control\n"
    foreach T $TEMPS {
        append t "option temp=$T\ntran [expr {$MAXSTEP}] $tend 0 $MAXSTEP\necho @@ $section $T\n"
        append t "meas tran qref find v(qr) at=[expr {$T_START + $tr + $::T_QREF}]\n"
        foreach r $recs {
            lassign $r k vn vl
            append t [bench_delays $k $vl]
            append t [bench_static $k $t1 $tend $w]
        }
    }
    append t ".endc\n.end\n"
    set f [open [file join $OUT $deck] w]; puts -nonewline $f $t; close $f
    return $recs
}

# Runs the cell benches for all sections; returns dict "vname sec T vddl" -> dict of figures
proc cell_run {tag variants} {
    global SECTIONS
    set decks {}
    foreach s $SECTIONS {
        set recs($s) [cell_deck ${tag}_$s.sp $s $variants]
        lappend decks ${tag}_$s.sp
    }
    set out [run_decks $decks]
    set res [dict create]
    foreach s $SECTIONS {
        set blocks [parse_blocks [dict get $out ${tag}_$s.sp]]
        dict for {mark vals} $blocks {
            lassign $mark sec T
            dict set res [list meter $sec $T ${tag}_$s.sp] [meter_reading $vals]
            foreach r $recs($s) {
                lassign $r k vn vl
                dict set res [list $vn $sec $T $vl] [bench_figures $vals $k $vl {tr tf xh xl ih ih2 il il2 ilh ill qh0 qh1 ql0 ql1}]
            }
        }
    }
    return $res
}

# pass/fail of one bench record: X swings past both slew thresholds at the end of each hold and
# both delays were measured
proc cell_ok {d} {
    global VDDH SWING_LO SWING_HI
    foreach q {tr tf xh xl} { if {![dict exists $d $q]} { return 0 } }
    if {[dict get $d xh] < $SWING_HI*$VDDH} { return 0 }
    if {[dict get $d xl] > $SWING_LO*$VDDH} { return 0 }
    return 1
}

# ---------------------------------------------------------------- output buffer bench (steps 4-5)
# Like cell_deck, with the figures of the VDDH output buffer: X's 20-80 % transition (last crossings) and
# the charge each supply delivers over one full cycle, read by an in-circuit charge meter (a 0 V source in
# series with the supply drives a unity CCCS into METER_C, v = Q / METER_C, ../shared/notes/ngspice.md).
# The meter is verified in every deck and at every temperature on a known capacitor CREF charged to VDDH
# through the same kind of meter (meter_ok). EDGE_OPTS: truncation-error control fine enough for sub-ns
# X edges among microsecond core edges (the default control let X edges through in one step: a 0.97 ns
# transition read 20 ns); these options moved every figure by < 0.3 % against reltol=1e-5.
# variants: dict vname -> sizes; loads in F; one instance per (variant, VDDL, load). Returns the records.
# edge: full input ramp (default the ideal T_EDGE / 0.8), maxstep: the explicit maximum step (default MAXSTEP),
# bps: breakpoint times (a dummy PWL source toggling at each: the step control cannot step over them)
proc buf_deck {deck section variants vddls loads temps {edge ""} {maxstep ""} {bps {}}} {
    global VDDH T_EDGE T_START MAXSTEP OUT LIB EDGE_OPTS T_QREF
    set t "* lsup_1 output buffer bench $section\n.lib $LIB $section\n.option $EDGE_OPTS\n"
    set recs {}
    set k 0
    dict for {vn sz} $variants { append t [cell_subckt lsup_$vn $sz] }
    set tr [expr {$edge eq "" ? $T_EDGE/0.8 : $edge}]
    if {$maxstep eq ""} { set maxstep $MAXSTEP }
    dict for {vn sz} $variants { foreach vl $vddls { foreach cl $loads {
        incr k
        lappend recs [list $k $vn $vl $cl]
        append t [bench_inst $k $vn $vl $cl $tr]
    }}}
    append t [bench_ref $tr]
    lassign [bench_times $tr] t1 tend w
    set lo [expr {$::SWING_LO*$VDDH}]; set hi [expr {$::SWING_HI*$VDDH}]; set hh [expr {$VDDH/2.0}]
    if {[llength $bps]} {
        set line "vbp bp 0 pwl(0 0"; set v 0; set prev 0.0; set cnt 0
        foreach b [lsort -real -unique $bps] {
            if {$b <= $prev*(1+1e-12) || $b >= $tend} continue
            set v [expr {1-$v}]
            append line [format " %.12e %d" $b $v]; set prev $b
            if {[incr cnt] % 6 == 0} { append t "$line\n"; set line "+" }
        }
        # (the source's last point lies past the run: one at its very end left the last time step a rounding short of
        # it, and every `find at=` the end failed, sf -40 C)
        append t [format "%s %.12e 0)\nrbp bp 0 1k\n" $line [expr {2*$tend}]]
    } elseif {[info exists ::BP_ALWAYS]} {
        # the verification decks (merge_decks): the same source, flat
        append t [format "vbp bp 0 pwl(0 0 %.12e 0)\nrbp bp 0 1k\n" [expr {2*$tend}]]
    }
    append t ".control\n"
    foreach T $temps {
        append t "option temp=$T\ntran $maxstep $tend 0 $maxstep\necho @@ $section $T\n"
        append t "meas tran qref find v(qr) at=[expr {$T_START + $tr + $T_QREF}]\n"
        foreach r $recs {
            lassign $r k vn vl cl
            append t [bench_delays $k $vl]
            append t "meas tran sr_$k trig v(x$k) val=$lo rise=last targ v(x$k) val=$hi rise=last\n"
            append t "meas tran sf_$k trig v(x$k) val=$hi fall=last targ v(x$k) val=$lo fall=last\n"
            append t "meas tran xr_$k when v(x$k)=$hh rise=last\nmeas tran xf_$k when v(x$k)=$hh fall=last\n"
            append t [bench_static $k $t1 $tend $w]
        }
    }
    append t ".endc\n.end\n"
    set f [open [file join $OUT $deck] w]; puts -nonewline $f $t; close $f
    return $recs
}

# Runs buffer benches: per section, the variants in decks of at most GROUP variants each. Returns dict
# "vname sec T vddl load" -> figures (tr tf sr sf xh xl ih ih2 il il2 ilh ill e: energy per cycle, J)
# and "meter sec T deck" -> charge the meter read on CREF (C).
# bps: dict section -> breakpoint times of that section's decks (buf_deck)
proc buf_run {tag variants vddls loads temps {edge ""} {maxstep ""} {bps {}}} {
    set recs [buf_make $tag $variants $vddls $loads $temps $edge $maxstep $bps]
    return [buf_read [run_decks [dict keys $recs]] $recs]
}
# buf_run in two halves, so that independent benches share one run_decks (no idle job slot between them):
# buf_make writes the decks and returns dict deck -> records; buf_read parses run_decks' output
proc buf_make {tag variants vddls loads temps {edge ""} {maxstep ""} {bps {}}} {
    global SECTIONS GROUP
    set recs [dict create]
    set names [dict keys $variants]
    foreach s $SECTIONS {
        set n [llength $names]
        set per [expr {int(ceil(double($n)/ceil(double($n)/$GROUP)))}]   ;# balanced decks
        for {set i 0} {$i < $n} {incr i $per} {
            set sub [dict create]
            foreach vn [lrange $names $i [expr {$i+$per-1}]] { dict set sub $vn [dict get $variants $vn] }
            set d ${tag}_${s}_[expr {$i/$per}].sp
            dict set recs $d [buf_deck $d $s $sub $vddls $loads $temps $edge $maxstep \
                [expr {[dict exists $bps $s] ? [dict get $bps $s] : {}}]]
        }
    }
    return $recs
}
proc buf_read {out recs} {
    global VDDH
    set res [dict create]
    dict for {d drecs} $recs {
        dict for {mark vals} [parse_blocks [dict get $out $d]] {
            lassign $mark sec T
            dict set res [list meter $sec $T $d] [meter_reading $vals]
            foreach r $drecs {
                lassign $r k vn vl cl
                set x [bench_figures $vals $k $vl {tr tf sr sf xr xf xh xl ih ih2 il il2 ilh ill qh0 qh1 ql0 ql1}]
                # switching share: the cycle's energy less 2 holds of the static power measured at their ends
                if {[dict exists $x e] && [dict exists $x ih] && [dict exists $x il] && [dict exists $x ilh] && [dict exists $x ill]} {
                    dict set x esw [expr {[dict get $x e] - $::T_HOLD*($VDDH*(abs([dict get $x ih])+abs([dict get $x il]))\
                        + $vl*(abs([dict get $x ilh])+abs([dict get $x ill])))}]
                }
                dict set res [list $vn $sec $T $vl $cl] $x
            }
        }
    }
    return $res
}
# every meter of a buf_run result read CREF * VDDH within METER_TOL: returns the list of bad readings
proc meter_bad {res} {
    global CREF VDDH METER_TOL
    set bad {}
    dict for {k v} $res {
        if {[lindex $k 0] ne "meter"} continue
        if {$v eq "NA" || abs($v - $CREF*$VDDH) > $METER_TOL*$CREF*$VDDH} { lappend bad "[lrange $k 1 end]:$v" }
    }
    return $bad
}

# ---------------------------------------------------------------- step 1: device Ion/Ioff decks
# W configurations {w nf} simulated for every flavour and L of the grid
set WCONF [dict create \
    nfet_01v8_lvt {{0.42 1} {0.84 2} {1.26 3} {1.0 1} {2.0 2} {3.0 3} {4.0 4}} \
    nfet_01v8     {{0.42 1} {0.58 1} {0.84 2} {1.0 1} {1.16 2}} \
    pfet_01v8_lvt {{0.42 1} {0.84 2} {1.0 1}} \
    pfet_01v8     {{0.42 1} {0.84 2} {1.0 1}} \
    pfet_01v8_hvt {{0.42 1} {0.55 1} {0.84 1} {0.84 2} {1.0 1} {1.16 1} {1.68 2} {2.32 2}} ]
# Ion: Vgs = Vds = V; Ioff: Vgs = 0, Vds = V; body at the source. V = each VDDL and VDDH.
proc dev_deck {deck section} {
    global FLAVOURS LGRID LMIN WCONF TEMPS VDDLS VDDH OUT
    set t [deck_head "device Ion/Ioff $section" $section]
    append t "vdd vdd 0 $VDDH\n"
    set n 0
    set names {}
    foreach fl $FLAVOURS {
        set p [string match p* $fl]
        foreach L $LGRID {
            if {$L < [dict get $LMIN $fl]} continue
            foreach wc [dict get $WCONF $fl] {
                lassign $wc W nf
                foreach st {on off} {
                    incr n
                    if {$p} {
                        set g [expr {$st eq "on" ? 0 : "vdd"}]
                        append t "vm$n vdd s$n 0\nxd$n 0 $g s$n vdd sky130_fd_pr__$fl w=$W l=$L nf=$nf\n"
                    } else {
                        set g [expr {$st eq "on" ? "vdd" : 0}]
                        append t "vm$n vdd d$n 0\nxd$n d$n $g 0 0 sky130_fd_pr__$fl w=$W l=$L nf=$nf\n"
                    }
                    lappend names [list $n $fl $L $W $nf $st]
                }
            }
        }
    }
    append t ".control\n"
    foreach T $TEMPS {
        append t "option temp=$T\n"
        foreach V [concat $VDDLS $VDDH] {
            append t "alter vdd $V\nop\necho @@ $section $T $V\n"
            for {set i 1} {$i <= $n} {incr i 10} {
                set l "print"
                for {set j $i} {$j < $i+10 && $j <= $n} {incr j} { append l " i(vm$j)" }
                append t "$l\n"
            }
        }
    }
    append t ".endc\n.end\n"
    set f [open [file join $OUT $deck] w]; puts -nonewline $f $t; close $f
    return $names
}

# Runs the device decks; fills the global array I(section,T,V,flavour,L,W,nf,on|off) = |current| (A)
proc dev_run {} {
    global SECTIONS I
    set decks {}
    foreach s $SECTIONS { set names($s) [dev_deck dev_$s.sp $s]; lappend decks dev_$s.sp }
    set out [run_decks $decks]
    foreach s $SECTIONS {
        set blocks [parse_blocks [dict get $out dev_$s.sp]]
        dict for {mark vals} $blocks {
            lassign $mark sec T V
            foreach r $names($s) {
                lassign $r n fl L W nf st
                if {![dict exists $vals vm$n]} { error "dev_$s: no current for vm$n at $mark" }
                set I($sec,$T,$V,$fl,$L,$W,$nf,$st) [expr {abs([dict get $vals vm$n])}]
            }
        }
    }
}

# ---------------------------------------------------------------- analysis helpers
set ART_TOL 1.5        ;# a geometry whose ss current exceeds tt (or ff falls below tt) by this factor
                       ;# at any bias/temperature is a model-bin artefact: never used
set INV_WMAX 2.0       ;# um, widest device of the VDDL inverter (it is also the driver-chain inverter)
set INV_TIE  0.9       ;# inverter choices within this fraction of the best worst-corner ratio tie
set COST_TIE 1.05      ;# cell choices within this factor of the lowest cost tie (then smallest area)
set DELAY_MAX [expr {$T_HOLD/4.0}]   ;# s, a candidate must settle well inside the hold
set DRIFT_MAX 0.1      ;# static current of the last 10 % of a hold within 10 % of the 10 % before (settled)

proc cur {sec T V fl L W nf st} {
    global I
    return $I($sec,$T,$V,$fl,$L,$W,$nf,$st)
}
proc ratio {sec T V fl L W nf} {
    global I_FLOOR
    set off [cur $sec $T $V $fl $L $W $nf off]
    if {$off < $I_FLOOR} { return "" }
    return [expr {[cur $sec $T $V $fl $L $W $nf on]/$off}]
}
# geometry key list of the device grid
proc geoms {} {
    global FLAVOURS LGRID LMIN WCONF
    set g {}
    foreach fl $FLAVOURS { foreach L $LGRID {
        if {$L < [dict get $LMIN $fl]} continue
        foreach wc [dict get $WCONF $fl] { lappend g [concat $fl $L $wc] }
    }}
    return $g
}
# artefact check of every grid geometry; fills ::ART(fl,L,W,nf) = why (absent when clean)
proc find_artefacts {} {
    global TEMPS VDDLS VDDH ART_TOL I_FLOOR ART
    foreach gk [geoms] {
        lassign $gk fl L W nf
        foreach T $TEMPS { foreach V [concat $VDDLS $VDDH] { foreach st {on off} {
            set tt [expr {max([cur tt $T $V $fl $L $W $nf $st], $I_FLOOR)}]
            set ss [expr {max([cur ss $T $V $fl $L $W $nf $st], $I_FLOOR)}]
            set ff [expr {max([cur ff $T $V $fl $L $W $nf $st], $I_FLOOR)}]
            if {$ss > $ART_TOL*$tt || $ff < $tt/$ART_TOL} {
                if {![info exists ART($fl,$L,$W,$nf)]} {
                    set ART($fl,$L,$W,$nf) "I$st ${T}C ${V}V: tt [fmt $tt] ss [fmt $ss] ff [fmt $ff] A"
                }
            }
        }}}
    }
}
proc clean {fl L W nf} { return [expr {![info exists ::ART($fl,$L,$W,$nf)]}] }

# knee of Ion/Ioff against L at supply V (tt, T_REF, W_REF): smallest L reaching KNEE_FRAC of the best
# measurable ratio with L <= L_CAP. Returns {L ratio best} or {} when no point is above the floor.
proc knee {fl V} {
    global LGRID LMIN L_CAP KNEE_FRAC T_REF W_REF
    set pts {}
    foreach L $LGRID {
        if {$L < [dict get $LMIN $fl] || $L > $L_CAP} continue
        if {![clean $fl $L $W_REF 1]} continue
        set r [ratio tt $T_REF $V $fl $L $W_REF 1]
        if {$r ne ""} { lappend pts $L $r }
    }
    if {![llength $pts]} { return {} }
    set best 0
    foreach {L r} $pts { if {$r > $best} { set best $r } }
    foreach {L r} $pts { if {$r >= $KNEE_FRAC*$best} { return [list $L $r $best] } }
}

# worst-corner balance of an inverter (nfet n = {fl L W nf}, pfet p): min over sections, temperatures
# and VDDLs of Ion_n/Ioff_p and Ion_p/Ioff_n
proc inv_score {n p} {
    global SECTIONS TEMPS VDDLS
    set sc 1e99
    foreach s $SECTIONS { foreach T $TEMPS { foreach V $VDDLS {
        set a [expr {[cur $s $T $V {*}$n on]/[cur $s $T $V {*}$p off]}]
        set b [expr {[cur $s $T $V {*}$p on]/[cur $s $T $V {*}$n off]}]
        set sc [expr {min($sc,$a,$b)}]
    }}}
    return $sc
}

proc dev {fl L W nf d g s b} { return [dict create dev $fl w $W l $L nf $nf d $d g $g s $s b $b] }
proc area {sz} {
    set a 0
    dict for {m p} $sz { set a [expr {$a + [dict get $p w]*[dict get $p l]}] }
    return $a
}
# static current drift of the last window against the one before (max of both input states)
proc drift {d} {
    foreach q {ih ih2 il il2} { if {![dict exists $d $q]} { return 1e99 } }
    set r 0
    foreach {a b} {ih ih2 il il2} {
        set x [expr {abs([dict get $d $a])}]; set y [expr {abs([dict get $d $b])}]
        set r [expr {max($r, abs($x-$y)/max($x,1e-18))}]
    }
    return $r
}
# one condition passes when X swings past both slew thresholds, both delays are <= DELAY_MAX and the
# static current has settled (its figure is valid)
proc judge {d} {
    global DELAY_MAX DRIFT_MAX
    return [expr {[cell_ok $d] && max([dict get $d tr],[dict get $d tf]) <= $DELAY_MAX && [drift $d] <= $DRIFT_MAX}]
}
# a buffered cell's condition also needs X's 20-80 % transitions measured and within X_TRAN
proc buf_judge {d} {
    global X_TRAN
    if {![judge $d]} { return 0 }
    foreach q {sr sf} { if {![dict exists $d $q] || [dict get $d $q] > $X_TRAN} { return 0 } }
    return 1
}
# with the slowest input edge (step 6) the delay from A's 50 % point may be negative or longer than
# DELAY_MAX (the latch flips wherever the ramp crosses its trip point): X must still swing past both
# thresholds, both edges and the static currents must be measured and settled, transitions <= X_TRAN
proc slow_judge {d} {
    global X_TRAN DRIFT_MAX
    if {![cell_ok $d] || [drift $d] > $DRIFT_MAX} { return 0 }
    foreach q {sr sf} { if {![dict exists $d $q] || [dict get $d $q] > $X_TRAN} { return 0 } }
    return 1
}
# worst figures of a variant over all conditions: {allpass worstdelay worststatic failed-conditions}
proc summarise {res vn} {
    global SECTIONS TEMPS VDDLS DELAY_MAX
    set ok 1; set wd 0; set wi 0; set we 0; set fails {}
    foreach s $SECTIONS { foreach T $TEMPS { foreach V $VDDLS {
        set d [dict get $res [list $vn $s $T $V]]
        if {![judge $d] || ![dict exists $d e]} {
            set ok 0; lappend fails ${s}_${T}C_${V}V; continue
        }
        set wd [expr {max($wd,[dict get $d tr],[dict get $d tf])}]
        set wi [expr {max($wi,abs([dict get $d ih]),abs([dict get $d il]))}]
        set we [expr {max($we,[dict get $d e])}]
    }}}
    return [list $ok $wd $wi $fails $we]
}

# layout limits of the buffered output (cells/lsup/lsup.tcl header, tests/cases/layout_limits.tsv)
set LAY_NF_MAX   2      ;# fingers of a bottom-row stage (MNO/MPO: 1, top half row)
set LAY_WN_MAX   0.67   ;# nfet w per finger: ndiff to the VDDH well
set LAY_PB_MIN   1.485  ;# lowest pdiff bottom of a bottom-row pfet
set LAY_PB_NOFF  0.615  ;# pdiff bottom >= the stage nfet's top + this
set LAY_N_Y0     0.295  ;# bottom-row nfet diff bottom
set LAY_VDDH_Y   2.72   ;# a bottom-row pfet's top stays under the VDDH rail centre
set LAY_MPO_TOP  3.955  ;# MPO (top half row): w <= this - max(2.72, bottom pfet top under it + 0.47)
set LAY_MPO_GAP  0.47
proc fits {sz} {
    global LAY_NF_MAX LAY_WN_MAX LAY_PB_MIN LAY_PB_NOFF LAY_N_Y0 LAY_VDDH_Y LAY_MPO_TOP LAY_MPO_GAP
    set ptop 0
    foreach st {B C D X} {
        if {![dict exists $sz MN$st]} continue
        set n [dict get $sz MN$st]; set p [dict get $sz MP$st]
        if {[dict get $n nf] != [dict get $p nf] || [dict get $n nf] > $LAY_NF_MAX} { return 0 }
        set wn [expr {double([dict get $n w])/[dict get $n nf]}]
        set wp [expr {double([dict get $p w])/[dict get $p nf]}]
        if {$wn > $LAY_WN_MAX} { return 0 }
        set pb [expr {max($LAY_PB_MIN, $LAY_N_Y0 + $wn + $LAY_PB_NOFF)}]
        if {$pb + $wp > $LAY_VDDH_Y + 1e-9} { return 0 }
        set ptop [expr {max($ptop, $pb + $wp)}]
    }
    if {[dict get $sz MNO nf] != 1 || [dict get $sz MPO nf] != 1 || [dict get $sz MNO w] > $LAY_WN_MAX} { return 0 }
    if {[dict get $sz MPO w] > $LAY_MPO_TOP - max($LAY_VDDH_Y, $ptop + $LAY_MPO_GAP) + 1e-9} { return 0 }
    return 1
}

# ---------------------------------------------------------------- report lines (key value ...; sizing.rpt, check.rpt)
set rpt {}
proc r {args} { lappend ::rpt [join $args " "] }
# a condition's name as the sign-off corners write it (tt_027C_1v80_0v30; -40 C: tt_m40C_...)
proc cname {s T V} {
    global VDDH
    if {$T < 0} { set tp m[format %02d [expr {-$T}]] } else { set tp [format %03d $T] }   ;# (not expr: "027" is octal there)
    return [format "%s_%sC_%sv%02d_%sv%02d" $s $tp [expr {int($VDDH)}] [expr {round(fmod($VDDH,1)*100)}] \
        [expr {int($V)}] [expr {round(fmod($V,1)*100)}]]
}
set T_SLOW_RAMP [expr {$T_SLOW/($SWING_HI-$SWING_LO)}]   ;# s, full ramp of the slowest input edge (step 6)

# ---------------------------------------------------------------- one model load per section (the verification steps)
# The committed sizes are verified (steps 5 and 6 here, cells/lsclk step 4) by several benches per section that share one
# netlist but for their sources' waveforms: merge_decks makes one deck of them (ngspice loads the models once, ~7 CPU-s
# of the ~15-20 a bench deck costs): the netlist of the sub-deck with the longest waveforms (the pass-2 breakpoint
# source), then each sub-deck's control lines after `echo @@@ <sub-deck>` and an `alter` of every pulse/pwl source whose
# waveform differs from the one in force (one tran per run as in the sub-deck; every tran starts from its own
# operating point). run_merged splits the output back per sub-deck (buf_read, chain_read read it as before).
proc deck_parts {txt} {
    set net {}; set ctl {}; set at 0
    set raw [string range $txt 0 [expr {[string first "\n.control\n" $txt]-1}]]
    foreach l [split $txt \n] {
        if {$l eq ".control"} { set at 1; continue }
        if {$l eq ".endc"} { set at 2; continue }
        if {$at == 1} { lappend ctl $l; continue }
        if {$at == 2} continue
        if {[string index $l 0] eq "+" && [llength $net]} { lset net end "[lindex $net end] [string range $l 1 end]"; continue }
        lappend net $l
    }
    return [list $net $ctl $raw]
}
set ALTER_MAX 4000     ;# characters: ngspice drops a longer `alter` line without a word (seen at ~12 k); a longer
                       ;# waveform is built as a vector, one `let` per value, and altered by the vector's name
proc merge_decks {deck subs} {
    global OUT ALTER_MAX
    set parts [dict create]; set base ""; set blen -1
    foreach s $subs {
        set f [open [file join $OUT $s]]; set txt [read $f]; close $f
        file delete [file join $OUT $s]
        dict set parts $s [deck_parts $txt]
        set n [string length [join [lindex [dict get $parts $s] 0] \n]]
        if {$n > $blen} { set base $s; set blen $n }
    }
    set bnet [lindex [dict get $parts $base] 0]
    set wave {^(v\S+)\s+\S+\s+\S+\s+(pulse|pwl)\((.*)\)\s*$}
    set state [dict create]
    foreach l $bnet { if {[regexp $wave $l -> n]} { dict set state $n $l } }
    set ctl {}
    foreach s [concat $base [lsearch -all -inline -exact -not $subs $base]] {
        lassign [dict get $parts $s] net c
        if {[llength $net] != [llength $bnet]} { error "merge_decks $deck: $s has another netlist" }
        lappend ctl "echo @@@ $s"
        foreach l $net b $bnet {
            if {$l eq $b && ![regexp $wave $l]} continue
            if {[string index $l 0] eq "*"} continue
            if {![regexp $wave $l -> n kind args] || ![regexp $wave $b -> bn] || $bn ne $n} {
                error "merge_decks $deck: $s differs from $base beyond a source waveform: $l"
            }
            if {[dict get $state $n] eq $l} continue
            set a "alter @$n\[$kind\] = \[ [string trim $args] \]"
            if {[string length $a] > $ALTER_MAX} {
                set vals [regexp -all -inline {\S+} $args]
                set vec w[incr ::nwave]
                lappend ctl "let $vec = vector([llength $vals])"
                set i 0
                foreach x $vals { lappend ctl "let $vec\[$i\] = $x"; incr i }
                set a "alter @$n\[$kind\] = $vec"
            }
            lappend ctl $a
            dict set state $n $l
        }
        lappend ctl {*}$c
    }
    set f [open [file join $OUT $deck] w]
    puts $f [lindex [dict get $parts $base] 2]
    puts $f ".control\n[join $ctl \n]\n.endc\n.end"
    close $f
}
# sets: prefix {recs ...} ...; recs: dict sub-deck -> records (buf_make, chain_make). The sub-decks of one prefix named
# <tag>_<section>_<i>.sp are merged into <prefix>_<section>.sp; all run (JOBS at once) and their output is split:
# returns dict sub-deck -> its output
proc run_merged {sets} {
    set groups [dict create]
    foreach {prefix recs} $sets { foreach rc $recs { foreach d [dict keys $rc] {
        if {![regexp {^[^_]+_([^_]+)_\d+\.sp$} $d -> s]} { error "run_merged: deck name $d" }
        dict lappend groups ${prefix}_$s.sp $d
    }}}
    dict for {m subs} $groups { merge_decks $m $subs }
    set out [dict create]
    dict for {m txt} [run_decks [dict keys $groups]] {
        set cur ""
        foreach l [split $txt \n] {
            if {[regexp {^@@@ (\S+)$} $l -> s]} { set cur $s; dict set out $s ""; continue }
            if {$cur ne ""} { dict append out $cur "$l\n" }
        }
    }
    return $out
}

# ---------------------------------------------------------------- slowest input edge: pass-1 edges and pass-2 windows
# edges: dict {vname sec T vddl load} -> {xr t xf t} (X's 50 % crossings of pass 1, as ngspice printed them); the
# report records them (pass1_edges_ lines) so that -check puts pass 2's breakpoints where the sweep put them
proc pass1_edges {res} {
    set e [dict create]
    dict for {key d} $res {
        if {[lindex $key 0] eq "meter"} continue
        foreach q {xr xf} { if {[dict exists $d $q]} { dict set e $key $q [dict get $d $q] } }
        if {![dict exists $e $key]} { dict set e $key {} }
    }
    return $e
}
# the windows of the edges at temperature T (all when T is ""): adds them to ::wins (key -> q -> {from to}) and returns
# their breakpoints, dt apart (default BP_DT), per section (buf_deck's bps)
proc edge_windows {edges {T ""} {dt ""}} {
    global BP_WIN BP_DT
    if {$dt eq ""} { set dt $BP_DT }
    set bps [dict create]
    dict for {key d} $edges {
        if {$T ne "" && [lindex $key 2] != $T} continue
        foreach q {xr xf} {
            if {![dict exists $d $q]} continue
            set tx [dict get $d $q]
            dict set ::wins $key $q [list [expr {$tx-$BP_WIN}] [expr {$tx+$BP_WIN}]]
            for {set b [expr {$tx-$BP_WIN}]} {$b <= $tx+$BP_WIN} {set b [expr {$b+$dt}]} { dict lappend bps [lindex $key 1] $b }
        }
    }
    return $bps
}
# an edge is resolved when pass 2 found it inside its breakpoint window
proc resolved {key d} {
    foreach q {xr xf} {
        if {![dict exists $d $q] || ![dict exists $::wins $key $q]} { return 0 }
        lassign [dict get $::wins $key $q] a b
        if {[dict get $d $q] < $a || [dict get $d $q] > $b} { return 0 }
    }
    return 1
}
proc load_tag {cl} { return [format %g [expr {$cl*1e15}]]fF }
# one condition's figures at CLOAD (d) and CMAX (dm), as the switch_ lines print them (delays signed: 1 us edges give
# positive ones, cells/lsclk's chain and slowest edge may not)
proc figline {d dm} {
    set cl [format %g [expr {$::CLOAD*1e15}]]; set cm [format %g [expr {$::CMAX*1e15}]]
    set line ""
    foreach {src q lab u k} [list d tr delay_rise us 1e6 d tf delay_fall us 1e6 \
            d sr xtran_rise_${cl}fF ns 1e9 d sf xtran_fall_${cl}fF ns 1e9 dm sr xtran_rise_${cm}fF ns 1e9 dm sf xtran_fall_${cm}fF ns 1e9 \
            d e energy_cycle_${cl}fF fJ 1e15 dm e energy_cycle_${cm}fF fJ 1e15 d esw energy_switch_${cl}fF fJ 1e15 \
            d ih istat_vddh_A1 pA 1e12 d il istat_vddh_A0 pA 1e12 d ilh istat_vddl_A1 pA 1e12 d ill istat_vddl_A0 pA 1e12 \
            d xh x_high V 1 d xl x_low V 1] {
        set dd [set $src]
        if {[dict exists $dd $q]} {
            set v [expr {[dict get $dd $q]*$k}]
            if {$q ni {tr tf}} { set v [expr {abs($v)}] }
            append line " ${lab}_$u [fmt $v]"
        } else { append line " ${lab}_$u NA" }
    }
    return $line
}
# report lines (the sweep's; -check reads them): pass1_edges_<condition> xr_<load> t xf_<load> t ... (NA: no crossing),
# conditions at EDGE_TEMPS, and pass 1's X transitions at CMAX (ns rise/fall) from its results res when given
set EDGE_TEMPS [list $T_REF]
proc edges_lines {edges {res {}}} {
    global SECTIONS VDDLS EDGE_TEMPS CLOAD CMAX
    if {$::CHECKING} return
    foreach T $EDGE_TEMPS { foreach s $SECTIONS { foreach V $VDDLS {
        if {![dict exists $edges [list final $s $T $V $CLOAD]]} continue
        set line "pass1_edges_[cname $s $T $V]"
        foreach cl [list $CLOAD $CMAX] {
            set d [dict get $edges [list final $s $T $V $cl]]
            foreach q {xr xf} { append line " ${q}_[load_tag $cl] [expr {[dict exists $d $q] ? [dict get $d $q] : "NA"}]" }
        }
        if {[dict exists $res [list final $s $T $V $CMAX]]} {
            set p1 [dict get $res [list final $s $T $V $CMAX]]
            append line " xtran_[load_tag $CMAX]_ns [expr {[dict exists $p1 sr] ? [fmt [expr {[dict get $p1 sr]*1e9}]] : "NA"}]/[expr {[dict exists $p1 sf] ? [fmt [expr {[dict get $p1 sf]*1e9}]] : "NA"}]"
        }
        r $line
    }}}
}
# the edges recorded in a report (edges_lines); {} when it holds none
proc edges_from_rpt {file} {
    global SECTIONS VDDLS EDGE_TEMPS CLOAD CMAX
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set rec [dict create]
    foreach l $lines { if {[regexp {^(pass1_edges_\S+)\s+(.*)$} $l -> k v]} { dict set rec $k $v } }
    set e [dict create]
    foreach T $EDGE_TEMPS { foreach s $SECTIONS { foreach V $VDDLS {
        set k pass1_edges_[cname $s $T $V]
        if {![dict exists $rec $k]} { return {} }
        foreach cl [list $CLOAD $CMAX] {
            set d [dict create]
            foreach q {xr xf} {
                set v [dict get [dict get $rec $k] ${q}_[load_tag $cl]]
                if {$v ne "NA"} { dict set d $q $v }
            }
            dict set e [list final $s $T $V $cl] $d
        }
    }}}
    return $e
}
# the sizes dict of cell from a sizes file (`dict set ::sizes <cell> {...}`)
proc read_sizes {file cell} {
    set ::sizes [dict create]
    source $file
    if {![dict exists $::sizes $cell]} { error "$file sets no sizes of $cell" }
    return [dict get $::sizes $cell]
}
# every reading of the charge meters in results ress (buf_read): count, and the bad ones into ::meter_fails
proc meters_of {ress} {
    set n 0
    foreach res $ress {
        set bad [meter_bad $res]
        if {[llength $bad]} { lappend ::meter_fails {*}$bad }
        foreach k [dict keys $res] { if {[lindex $k 0] eq "meter"} { incr n } }
    }
    return $n
}
# ---- steps 5 and 6 of sizes sz (the sweep's pick, or -check's committed file): per section one deck (merge_decks):
# step 5 at every sizing temperature and step 6 among breakpoints BP_DT apart over +- BP_WIN around the pass-1 edges
# `edges`: the sweep: {} = its pass 1 (step 6's first pass, which judges nothing: it only locates X's edges) runs first;
# -check: the committed report's. Returns {res6 res7a res7 edges} (res7a: pass 1's figures, {} when not run).
proc lsup_verify {sz edges} {
    global VDDLS CLOAD CMAX TEMPS T_REF T_SLOW_RAMP MAXSTEP_SLOW
    set fin [dict create final $sz]; set loads [list $CLOAD $CMAX]
    set ::BP_ALWAYS 1
    set res7a {}
    if {![llength $edges]} {
        set res7a [buf_run s7a $fin $VDDLS $loads [list $T_REF] $T_SLOW_RAMP $MAXSTEP_SLOW]
        set edges [pass1_edges $res7a]
    }
    set ::wins [dict create]
    set bps [edge_windows $edges]
    set rec6  [buf_make s6 $fin $VDDLS $loads $TEMPS]
    set rec7  [buf_make s7 $fin $VDDLS $loads [list $T_REF] $T_SLOW_RAMP $MAXSTEP_SLOW $bps]
    set out [run_merged [list v [list $rec6 $rec7]]]
    unset ::BP_ALWAYS
    return [list [buf_read $out $rec6] $res7a [buf_read $out $rec7] $edges]
}
# ---- the report lines of steps 5 and 6 (sizing.rpt, check.rpt); nmeter: the meter readings before these steps.
# Returns the failed conditions.
proc lsup_verify_report {sz res6 res7a res7 edges nmeter} {
    global VDDH T_EDGE CLOAD CMAX T_HOLD DRIFT_MAX X_TRAN HD_TRAN EXT_RATIO METER_C CREF METER_TOL SECTIONS TEMPS VDDLS \
        T_SLOW T_SLOW_RAMP T_REF MAXSTEP_SLOW BP_DT BP_WIN W_DEV_MAX meter_fails
    incr nmeter [meters_of [list $res6 $res7a $res7]]
    r "# step 5: every sizing condition (VDDH $VDDH V, ideal [fmt [expr {$T_EDGE*1e6}]] us input edges, X loaded with [fmt [expr {$CLOAD*1e15}]] fF and"
    r "# [fmt [expr {$CMAX*1e15}]] fF = corners::max_capacitance_pf): delay A(50 %) -> X(50 %) and static currents (at [fmt [expr {$CLOAD*1e15}]] fF; static per input state"
    r "# over the last 10 % of a [fmt [expr {$T_HOLD*1e6}]] us hold, drift against the 10 % before <= [expr {int($DRIFT_MAX*100)}] %), X 20-80 % transitions at both"
    r "# loads (limit X_TRAN = [fmt [expr {$X_TRAN*1e9}]] ns = corners::hd_max_transition_ns [fmt [expr {$HD_TRAN*1e9}]] ns / EXT_RATIO $EXT_RATIO), energy per cycle at both loads = VDDH x Q(VDDH) + VDDL x Q(VDDL)"
    r "# over one full input cycle (rise, [fmt [expr {$T_HOLD*1e6}]] us high, fall, [fmt [expr {$T_HOLD*1e6}]] us low; energy_switch = that less 2 holds of static power),"
    r "# Q from an in-circuit charge meter (0 V source + unity CCCS into [fmt [expr {$METER_C*1e12}]] pF) that read a [fmt [expr {$CREF*1e15}]] fF capacitor within"
    r "# [fmt [expr {$METER_TOL*100}]] % in every deck and at every temperature ($nmeter readings, steps [expr {$::CHECKING ? "5-6" : "3-6"}]); device speeds as measured (tech/corners.tcl, char/speeds.tcl)"
    r "meter_reference_fF [fmt [expr {$CREF*1e15}]] meter_readings $nmeter meter_failures [llength $meter_fails]"
    set failed {}
    set maxd 0; set maxi 0; set maxs 0; set maxe 0; set maxw 0
    foreach s $SECTIONS { foreach T $TEMPS { foreach V $VDDLS {
        set d  [dict get $res6 [list final $s $T $V $CLOAD]]
        set dm [dict get $res6 [list final $s $T $V $CMAX]]
        set sp [dict get $::corners::speeds $s]
        set name [cname $s $T $V]
        set ok [expr {[buf_judge $d] && [buf_judge $dm] && [dict exists $d e] && [dict exists $dm e]}]
        set line "switch_$name [expr {$ok ? "PASS" : "FAIL"}] nfet [dict get $sp nfet] pfet [dict get $sp pfet][figline $d $dm]"
        append line " istat_drift_pct [format %.2f [expr {min(100*[drift $d],1e6)}]]"
        r $line
        if {!$ok} { lappend failed $name } else {
            set maxd [expr {max($maxd,[dict get $d tr],[dict get $d tf])}]
            set maxi [expr {max($maxi,abs([dict get $d ih]),abs([dict get $d il]))}]
            set maxs [expr {max($maxs,[dict get $d sr],[dict get $d sf],[dict get $dm sr],[dict get $dm sf])}]
            set maxe [expr {max($maxe,[dict get $d e])}]
            set maxw [expr {max($maxw,[dict get $d esw])}]
        }
    }}}
    r "worst_delay_us [fmt [expr {$maxd*1e6}]]"
    # step 6 lines: slowslew_<condition>, figures as step 5 (delays signed: with a millisecond ramp the latch may
    # flip before A's 50 % point)
    r "# step 6: the slowest input edge, corners::max_transition_ns = [fmt [expr {$T_SLOW*1e3}]] ms 20-80 % (full ramp\
     [fmt [expr {$T_SLOW_RAMP*1e3}]] ms), every section, $T_REF C, VDDL $VDDLS, X loaded with [fmt [expr {$CLOAD*1e15}]] and\
     [fmt [expr {$CMAX*1e15}]] fF; pass 1 (max step [fmt [expr {$MAXSTEP_SLOW*1e6}]] us) locates X's edges, pass 2 measures them among breakpoints\
     [fmt [expr {$BP_DT*1e9}]] ns apart over +- [fmt [expr {$BP_WIN*1e6}]] us (pass1_edges lines: pass 1's X edges, the sweep's, and its unrefined\
     50 fF rise/fall transitions for comparison); energy per\
     cycle includes the first stage's crowbar over the ramp"
    r "slowslew_input_transition_ns [fmt [expr {$T_SLOW*1e9}]]"
    set maxss 0; set maxse 0
    foreach s $SECTIONS { foreach V $VDDLS {
        set T $T_REF
        set d  [dict get $res7 [list final $s $T $V $CLOAD]]
        set dm [dict get $res7 [list final $s $T $V $CMAX]]
        set sp [dict get $::corners::speeds $s]
        set name [cname $s $T $V]
        set ok [expr {[slow_judge $d] && [slow_judge $dm] && [dict exists $d e] && [dict exists $dm e]
            && [resolved [list final $s $T $V $CLOAD] $d] && [resolved [list final $s $T $V $CMAX] $dm]}]
        set line "slowslew_$name [expr {$ok ? "PASS" : "FAIL"}] nfet [dict get $sp nfet] pfet [dict get $sp pfet]"
        append line "[figline $d $dm] edges_in_window [expr {[resolved [list final $s $T $V $CLOAD] $d] && [resolved [list final $s $T $V $CMAX] $dm] ? "yes" : "no"}]"
        r $line
        if {!$ok} { lappend failed slowslew_$name } else {
            set maxss [expr {max($maxss,[dict get $d sr],[dict get $d sf],[dict get $dm sr],[dict get $dm sf])}]
            set maxse [expr {max($maxse,[dict get $d e])}]
        }
    }}
    r "worst_x_transition_ns [fmt [expr {$maxs*1e9}]] limit [fmt [expr {$X_TRAN*1e9}]] hd_limit [fmt [expr {$HD_TRAN*1e9}]] ext_ratio $EXT_RATIO"
    r "worst_x_transition_slowslew_ns [fmt [expr {$maxss*1e9}]] limit [fmt [expr {$X_TRAN*1e9}]]"
    r "worst_energy_cycle_slowslew_[format %g [expr {$CLOAD*1e15}]]fF_fJ [fmt [expr {$maxse*1e15}]]"
    r "worst_energy_cycle_[format %g [expr {$CLOAD*1e15}]]fF_fJ [fmt [expr {$maxe*1e15}]]"
    r "worst_energy_switch_[format %g [expr {$CLOAD*1e15}]]fF_fJ [fmt [expr {$maxw*1e15}]]"
    r "worst_static_vddh_pA [fmt [expr {$maxi*1e12}]]"
    r "cell_gate_area_um2 [format %.3f [area $sz]]"
    set wmax 0
    dict for {m p} $sz { set wmax [expr {max($wmax,[dict get $p w])}] }
    r "max_device_w_um $wmax limit $W_DEV_MAX"
    r "layout_limits_met [expr {[fits $sz] ? "yes" : "no"}]"
    edges_lines $edges $res7a
    return $failed
}
# the pass-1 edges of this run against those pass 2's windows came from: {same max_diff_s}
proc edges_match {edges res} {
    set mine [pass1_edges $res]
    set same 1; set worst 0.0
    dict for {key d} $edges {
        if {![dict exists $mine $key]} continue
        foreach q {xr xf} {
            set a [expr {[dict exists $d $q] ? [dict get $d $q] : "NA"}]
            set b [expr {[dict exists $mine $key $q] ? [dict get $mine $key $q] : "NA"}]
            if {$a eq $b || ($a ne "NA" && $b ne "NA" && $a == $b)} continue
            set same 0
            if {$a ne "NA" && $b ne "NA"} { set worst [expr {max($worst,abs($a-$b))}] } else { set worst Inf }
        }
    }
    return [list $same $worst]
}
# ---- -check (steps 5 and 6 here, step 4 of cells/lsclk): the report's head; returns {sizes edges} (edges {} when the
# committed report records none: the verification then runs a pass 1 of its own first)
proc check_head {cell steps} {
    global CHECK CHECK_RPT
    if {[llength $CHECK] != 1 || ![info exists CHECK_RPT]} { puts stderr "-check: one sizes file (the sweep sizes $cell) and -rpt"; exit 2 }
    set ::meter_fails {}
    r "# $cell sizing check ([file tail [file dirname [info script]]]/sweep.tcl -check): $steps of the sweep on the committed sizes, one"
    r "# deck per section and bench kind (merge_decks); pass 2's breakpoints around the pass-1 edges of the committed report"
    r "check_sizes [lindex $CHECK 0]"
    r "check_report $CHECK_RPT"
    set edges [edges_from_rpt $CHECK_RPT]
    r "breakpoints_from [expr {[llength $edges] ? "committed pass1_edges" : "this run's pass 1 (the committed report records none)"}]"
    return [list [read_sizes [lindex $CHECK 0] $cell] $edges]
}
# the tail: this run's pass 1 (res, when run) against the edges its pass 2 used (information), the verdict (why: the
# failures), RPT_DIR/check.rpt; exits. (cells/sizes_check.tcl figures compares the figures with the committed report's.)
proc check_tail {edges res why} {
    if {[llength $res]} {
        lassign [edges_match $edges $res] same dt
        r "edges_as_committed [expr {$same ? "yes" : "no"}] max_diff_s [fmt $dt]"
    }
    r [expr {[llength $why] ? "RESULT FAIL [join $why {; }]" : "RESULT PASS"}]
    set f [open [file join $::RPT_DIR check.rpt] w]; puts $f [join $::rpt \n]; close $f
    exit 0
}
set CHECKING [info exists CHECK]

if {[info exists ::SWEEP_LIB]} return
if {[info exists CASES]} {
    # name tr_s tf_s xh_V xl_V ih ih2 il il2 (A) sr_s sf_s (X 20-80 % transitions) expect ?judge?
    # (NA = not measured; judge: fast (default, 1 us input edges: buf_judge) or slow (step 6: slow_judge))
    set out {}; set fails {}; set n 0
    set f [open $CASES]
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] name tr tf xh xl ih ih2 il il2 sr sf expect kind
        set d [dict create]
        foreach q {tr tf xh xl ih ih2 il il2 sr sf} { if {[set $q] ne "NA"} { dict set d $q [set $q] } }
        set jp [expr {$kind eq "slow" ? "slow_judge" : "buf_judge"}]
        set got [expr {[$jp $d] ? "PASS" : "FAIL"}]
        incr n
        lappend out "case_$name [expr {$got eq $expect ? "ok" : "WRONG"}] verdict $got expect $expect"
        if {$got ne $expect} { lappend fails $name }
    }
    close $f
    lappend out "# judge: X >= [fmt [expr {$SWING_HI*$VDDH}]] V after the high hold, <= [fmt [expr {$SWING_LO*$VDDH}]] V after the low hold, delays <= [fmt $DELAY_MAX] s (fast judge; none in the slow judge), static drift <= [expr {int($DRIFT_MAX*100)}] %, X 20-80 % transitions <= [fmt $X_TRAN] s (corners::hd_max_transition_ns [fmt $HD_TRAN] s / EXT_RATIO $EXT_RATIO)"
    lappend out "cases $n"
    if {$n == 0} { lappend fails "no cases" }
    lappend out [expr {[llength $fails] ? "RESULT FAIL [join $fails ,]" : "RESULT PASS"}]
    set f [open [file join $OUT switch_cases.rpt] w]; puts $f [join $out \n]; close $f
    exit 0
}
if {$CHECKING} {
    # steps 5 and 6 alone on the committed sizes (make check; the full sweep is make sizing): RPT_DIR/check.rpt
    lassign [check_head lsup_1 "steps 5 and 6"] SZ edges
    lassign [lsup_verify $SZ $edges] res6 res7a res7 edges
    set failed [lsup_verify_report $SZ $res6 $res7a $res7 $edges 0]
    set why {}
    if {[llength $failed]} { lappend why "fails at [join $failed ,]" }
    if {[llength $meter_fails]} { lappend why "charge meter off on the reference at [join [lrange $meter_fails 0 4] ,]" }
    if {![fits $SZ]} { lappend why "sizes past the layout limits" }
    check_tail $edges $res7a $why
}
# ================================================================ main
set t_start [clock milliseconds]

# ---- step 1: Ion/Ioff against L, knee per flavour
dev_run
find_artefacts
set tf [open [file join $OUT ionioff.tsv] w]
puts $tf "section\ttemp_C\tV\tflavour\tL_um\tW_um\tnf\tIon_A\tIoff_A\tIon_over_Ioff\tartefact"
foreach s $SECTIONS { foreach T $TEMPS { foreach V [concat $VDDLS $VDDH] { foreach gk [geoms] {
    lassign $gk fl L W nf
    set rr [ratio $s $T $V $fl $L $W $nf]
    puts $tf [join [list $s $T $V $fl $L $W $nf [fmt [cur $s $T $V $fl $L $W $nf on]] \
        [fmt [cur $s $T $V $fl $L $W $nf off]] [fmtr $rr] \
        [expr {[clean $fl $L $W $nf] ? "-" : "yes"}]] \t]
}}}}
close $tf
r "# lsup_1 sizing sweep: cells/lsup/sweep.tcl (thesis 000_9d647c86cb0bcad5.txt 1728-1758, 3065-3099)"
r "# step 1: Ion/Ioff against L, tt ${T_REF} C, W=$W_REF um, Ion at Vgs=Vds=V, Ioff at Vgs=0, Vds=V, body at source;"
r "# at VDDL=$VDDL_LOW V for every flavour (the thesis's low supply) and at VDDH=$VDDH V, the supply of the"
r "# VDDH-side devices (MD MP MNO MPO). knee = smallest L reaching [expr {int($KNEE_FRAC*100)}] % of the best ratio for"
r "# L <= $L_CAP um; 'floor' = Ioff under [fmt $I_FLOOR] A (gmin floor, not measurable). Full table: ionioff.tsv"
foreach V [list $VDDL_LOW $VDDH] {
    set vt [format "%dv%02d" [expr {int($V)}] [expr {round(fmod($V,1)*100)}]]
    foreach fl $FLAVOURS {
        set line "ionioff_vs_L_${vt}_$fl"
        foreach L $LGRID {
            if {$L < [dict get $LMIN $fl]} continue
            set rr [ratio tt $T_REF $V $fl $L $W_REF 1]
            append line " $L:[fmtr $rr %.3g]"
        }
        r $line
        set k [knee $fl $V]
        set KNEE($fl,$V) [lindex $k 0]
        if {[llength $k]} {
            r "knee_L_${vt}_$fl [lindex $k 0] ratio [format %.3g [lindex $k 1]] best [format %.3g [lindex $k 2]]\
 Ion_nA_per_um [fmt [expr {1e9*[cur tt $T_REF $V $fl [lindex $k 0] $W_REF 1 on]}]]"
        } else {
            r "knee_L_${vt}_$fl none"
        }
    }
}
foreach k [lsort [array names ART]] { lassign [split $k ,] fl L W nf; r "artefact_${fl}_L${L}_W${W}_nf$nf $ART($k)" }
# the plot: Ion/Ioff (log) against L per flavour, one SVG per supply, knees marked (build output)
proc svg_plot {file V title} {
    global FLAVOURS LGRID LMIN T_REF W_REF KNEE
    set W 800; set H 400; set x0 70; set y0 30; set pw 520; set ph 320
    set lmin [lindex $LGRID 0]; set lmax [lindex $LGRID end]
    set pts [dict create]; set ymin 1e99; set ymax 0
    foreach fl $FLAVOURS { foreach L $LGRID {
        if {$L < [dict get $LMIN $fl]} continue
        set rr [ratio tt $T_REF $V $fl $L $W_REF 1]
        if {$rr eq ""} continue
        dict lappend pts $fl $L $rr
        set ymin [expr {min($ymin,$rr)}]; set ymax [expr {max($ymax,$rr)}]
    }}
    set ly0 [expr {int(floor(log10($ymin)))}]; set ly1 [expr {int(ceil(log10($ymax)))}]
    if {$ly1 <= $ly0} { set ly1 [expr {$ly0+1}] }
    set px [list apply {{L lmin lmax x0 pw} { expr {$x0 + $pw*(log($L)-log($lmin))/(log($lmax)-log($lmin))} }}]
    set py [list apply {{r ly0 ly1 y0 ph} { expr {$y0 + $ph*(1.0-(log10($r)-$ly0)/($ly1-$ly0))} }}]
    set t "<svg xmlns='http://www.w3.org/2000/svg' width='$W' height='$H' font-family='DejaVu Sans' font-size='11'>\n"
    append t "<text x='$x0' y='18' font-size='13'>$title</text>\n"
    append t "<rect x='$x0' y='$y0' width='$pw' height='$ph' fill='none' stroke='black'/>\n"
    for {set e $ly0} {$e <= $ly1} {incr e} {
        set y [{*}$py [expr {pow(10,$e)}] $ly0 $ly1 $y0 $ph]
        append t "<line x1='$x0' y1='$y' x2='[expr {$x0+$pw}]' y2='$y' stroke='#ddd'/><text x='[expr {$x0-8}]' y='[expr {$y+4}]' text-anchor='end'>1e[expr {int($e)}]</text>\n"
    }
    foreach L $LGRID {
        set x [{*}$px $L $lmin $lmax $x0 $pw]
        append t "<line x1='$x' y1='$y0' x2='$x' y2='[expr {$y0+$ph}]' stroke='#eee'/><text x='$x' y='[expr {$y0+$ph+14}]' text-anchor='middle'>$L</text>\n"
    }
    append t "<text x='[expr {$x0+$pw/2}]' y='[expr {$H-8}]' text-anchor='middle'>L (um), W = $W_REF um, tt $T_REF C, V = $V V</text>\n"
    append t "<text x='[expr {$x0+$pw+10}]' y='[expr {$y0+16+14*[llength $FLAVOURS]+6}]'>large dot: knee</text>\n"
    set col {#1f77b4 #d62728 #2ca02c #9467bd #ff7f0e}
    set i 0
    dict for {fl xy} $pts {
        set c [lindex $col $i]
        set prev {}
        foreach {L rr} $xy {
            set p [list [format %.2f [{*}$px $L $lmin $lmax $x0 $pw]] [format %.2f [{*}$py $rr $ly0 $ly1 $y0 $ph]]]
            if {[llength $prev]} {
                append t "<line x1='[lindex $prev 0]' y1='[lindex $prev 1]' x2='[lindex $p 0]' y2='[lindex $p 1]' stroke='$c' stroke-width='2'/>\n"
            }
            append t "<circle cx='[lindex $p 0]' cy='[lindex $p 1]' r='2' fill='$c'/>\n"
            set prev $p
        }
        if {[info exists KNEE($fl,$V)] && $KNEE($fl,$V) ne ""} {
            set kl $KNEE($fl,$V)
            foreach {L rr} $xy { if {$L == $kl} {
                append t "<circle cx='[{*}$px $L $lmin $lmax $x0 $pw]' cy='[{*}$py $rr $ly0 $ly1 $y0 $ph]' r='5' fill='$c'/>\n"
            }}
        }
        append t "<text x='[expr {$x0+$pw+10}]' y='[expr {$y0+16+14*$i}]' fill='$c'>$fl</text>\n"
        incr i
    }
    append t "</svg>\n"
    set f [open $file w]; puts -nonewline $f $t; close $f
}
foreach V [list $VDDL_LOW $VDDH] {
    set vt [format "%dv%02d" [expr {int($V)}] [expr {round(fmod($V,1)*100)}]]
    svg_plot [file join $OUT ionioff_$vt.svg] $V "Ion/Ioff against L at $V V (cells/lsup/sweep.tcl step 1)"
}
r "# plots: ionioff_0v30.svg, ionioff_1v80.svg (build/sizing)"


# ---- step 2: VDDL inverter (MNA/MPA) from the leakage balance over every corner
set nlvt nfet_01v8_lvt
set best 0; set cands {}
foreach nw [dict get $WCONF $nlvt] {
    lassign $nw W nf
    if {$W > $INV_WMAX || ![clean $nlvt $KNEE($nlvt,$VDDL_LOW) $W $nf]} continue
    set n [list $nlvt $KNEE($nlvt,$VDDL_LOW) $W $nf]
    foreach pfl {pfet_01v8_lvt pfet_01v8} { foreach L $LGRID {
        if {$L < [dict get $LMIN $pfl]} continue
        foreach pw [dict get $WCONF $pfl] {
            lassign $pw pW pnf
            if {$pW > $INV_WMAX || ![clean $pfl $L $pW $pnf]} continue
            set p [list $pfl $L $pW $pnf]
            set sc [inv_score $n $p]
            lappend cands [list $sc $n $p [expr {$W*$KNEE($nlvt,$VDDL_LOW) + $pW*$L}]]
            if {$sc > $best} { set best $sc }
        }
    }}
}
set pick {}
foreach c [lsort -real -index 3 [lsort -real -decreasing -index 0 $cands]] {
    if {[lindex $c 0] >= $INV_TIE*$best} { set pick $c; break }
}
lassign $pick inv_sc inv_n inv_p
set bal_tt [expr {[cur tt $T_REF $VDDL_LOW {*}$inv_p off]/[cur tt $T_REF $VDDL_LOW {*}$inv_n off]}]
r "# step 2: VDDL inverter: max over candidates of min(Ion_n/Ioff_p, Ion_p/Ioff_n) at the worst of\
 [llength $SECTIONS] sections x $TEMPS C x VDDL $VDDLS; smallest gate area within [expr {int($INV_TIE*100)}] % of the best"
r "inverter_best_ratio [format %.1f $best]"
r "inverter_pick nfet [join $inv_n /] pfet [join $inv_p /] worst_ratio [format %.1f $inv_sc]\
 Ioff_p_over_Ioff_n_tt [format %.2f $bal_tt]"

# ---- step 3: input pair against diode + cross pfets (contention), transient at every condition
set MN_CONF  {{1.0 1} {2.0 2} {3.0 3}}         ;# input pair W nf (L = nfet_01v8_lvt knee at VDDL)
set MD_CONF  {{0.55 1 1.0} {0.55 1 2.0}}        ;# diode hvt pfet W nf L (hvt knee is floor-limited)
set MP_LS    [lsort -real -unique [list [dict get $LMIN pfet_01v8_lvt] $KNEE(pfet_01v8_lvt,$VDDH)]]
set MP_W     0.42                               ;# cross pfets: narrowest (they only steer the latch)
# step 3 drives the reference first buffer stage (step 4a's reference MNO/MPO, its output S1 named X in
# this bench): the core sees the gate load it will drive; steps 4-5 add the rest of the buffer
set MNO_REF  [list nfet_01v8 [dict get $LMIN nfet_01v8] $WMIN 1]
set MPO_REF  [list pfet_01v8_hvt 1.0 $WMIN 1]

# the core (VDDL inverter, input pair, diodes, cross pfets) followed by output stages; stages: list of
# {nfet pfet} device lists, the first gated by QB, the last driving X (one stage: MNO/MPO QB -> X; three:
# MNO/MPO QB -> S1, MNB/MPB S1 -> S2, MNX/MPX S2 -> X; five: MNO/MPO QB -> S1, MNB/MPB S1 -> S2,
# MNC/MPC S2 -> S3, MND/MPD S3 -> S4, MNX/MPX S4 -> X)
proc build {n p mn md mp stages} {
    set z [dict create]
    dict set z MNA [dev {*}$n  AB A  VGND VGND]
    dict set z MPA [dev {*}$p  AB A  VDDL VDDL]
    dict set z MN1 [dev {*}$mn QB A  VGND VGND]
    dict set z MN2 [dev {*}$mn Q  AB VGND VGND]
    dict set z MD1 [dev {*}$md N1 N1 VDDH VDDH]
    dict set z MD2 [dev {*}$md N2 N2 VDDH VDDH]
    dict set z MP1 [dev {*}$mp QB Q  N1 VDDH]
    dict set z MP2 [dev {*}$mp Q  QB N2 VDDH]
    set names [dict get {1 {O} 3 {O B X} 5 {O B C D X}} [llength $stages]]
    set outs  [dict get {1 {X} 3 {S1 S2 X} 5 {S1 S2 S3 S4 X}} [llength $stages]]
    set in QB
    foreach st $names o $outs sd $stages {
        lassign $sd sn sp
        dict set z MN$st [dev {*}$sn $o $in VGND VGND]
        dict set z MP$st [dev {*}$sp $o $in VDDH VDDH]
        set in $o
    }
    return $z
}
set variants [dict create]
foreach mnc $MN_CONF { foreach mdc $MD_CONF { foreach mpl $MP_LS {
    lassign $mnc W nf; lassign $mdc dW dnf dL
    set mn [list $nlvt $KNEE($nlvt,$VDDL_LOW) $W $nf]
    set md [list pfet_01v8_hvt $dL $dW $dnf]
    set mp [list pfet_01v8_lvt $mpl $MP_W 1]
    set ok 1
    foreach d [list $mn $md $mp $MNO_REF $MPO_REF] { if {![clean {*}$d] || [lindex $d 2] > $W_DEV_MAX} { set ok 0 } }
    if {!$ok} continue
    dict set variants mn${W}_md${dL}_mp${mpl} [build $inv_n $inv_p $mn $md $mp [list [list $MNO_REF $MPO_REF]]]
}}}
set meter_fails {}
set nmeter5 0
set res3 [cell_run s3 $variants]
r "# step 3: contention search ([dict size $variants] variants x [llength $SECTIONS] sections x $TEMPS C x VDDL $VDDLS,\
 ideal [fmt [expr {$T_EDGE*1e6}]] us input edges, hold [fmt [expr {$T_HOLD*1e6}]] us), the core driving the reference"
r "# first buffer stage MNO [join $MNO_REF /] MPO [join $MPO_REF /] (its output loaded with [fmt [expr {$CLOAD*1e15}]] fF):"
r "# pass = its output past [expr {int($SWING_LO*100)}]/[expr {int($SWING_HI*100)}] % of VDDH at the end of each hold and delay <= [fmt [expr {$DELAY_MAX*1e6}]] us everywhere;"
r "# cost = the worst energy per cycle (VDDH + VDDL charge x supply over one full input cycle, charge meter as in"
r "# step 5): the contention charge, the first stage's crowbar while QB moves and 2 holds of static power;"
r "# pick the lowest cost, within [format %.0f [expr {($COST_TIE-1)*100}]] % the smallest gate area"
set bad [meter_bad $res3]
if {[llength $bad]} { lappend meter_fails {*}$bad }
dict for {vn sz} $variants {
    if {[lindex $vn 0] eq "meter"} continue
    lassign [summarise $res3 $vn] ok wd wi fails we
    set S($vn) [list $ok $wd $wi $fails $we]
    r "candidate_$vn pass $ok worst_delay_us [fmt [expr {$wd*1e6}]] worst_static_pA [fmt [expr {$wi*1e12}]]\
 worst_energy_cycle_fJ [fmt [expr {$we*1e15}]] area_um2 [format %.3f [area $sz]] [expr {[llength $fails] ? "fails [join $fails ,]" : ""}]"
}
proc pick {vars S} {
    upvar $S st
    global COST_TIE
    set best 1e99
    foreach vn [dict keys $vars] {
        lassign $st($vn) ok wd wi fails we
        if {$ok && $we < $best} { set best $we }
    }
    set p ""
    foreach vn [dict keys $vars] {
        lassign $st($vn) ok wd wi fails we
        if {!$ok || $we > $COST_TIE*$best} continue
        if {$p eq "" || [area [dict get $vars $vn]] < [area [dict get $vars $p]]} { set p $vn }
    }
    if {$p eq ""} {
        # nothing passes everywhere: keep the candidate failing the fewest conditions (reported)
        foreach vn [dict keys $vars] {
            if {$p eq "" || [llength [lindex $st($vn) 3]] < [llength [lindex $st($p) 3]]} { set p $vn }
        }
    }
    return $p
}
set core [pick $variants S]
r "core_pick $core"
set CORE [dict get $variants $core]
foreach m {MNO MPO} { dict unset CORE $m }

# ---- step 4: the VDDH output buffer MNO/MPO (QB -> S1) -> MNB/MPB (S1 -> S2) -> MNC/MPC (S2 -> S3) ->
# MND/MPD (S3 -> S4) -> MNX/MPX (S4 -> X).
# QB moves in microseconds at VDDL 0.3 V (nA input pair) and its high level is VDDH less a diode drop, so
# the first stage's crowbar current, integrated over QB's slow edges, dominates the energy per cycle, and
# its pull-up leaks while QB is high. Each stage's crowbar is bounded by its narrowest, longest device;
# every stage sharpens the edge by its gain until the drive gives X a 20-80 % transition <= X_TRAN.
# Search (coordinate by coordinate, each step keeping the picks before it), at the conditions of the
# slowest edges and the highest crowbar: VDDL = VDDL_LOW, T_REF, every section, X loaded with CMAX:
#   4a first stage: MNO nfet_01v8 W = WMIN, L its minimum; MPO hvt (QB high is
#      VDDH - diode drop: a standard pfet would leak), W = WMIN, long L (current limit and leakage)
#   4b middle stage: W = WMIN, pfet 2:1 (ratio free), L from the VDDH knee up (its crowbar current
#      while S1 moves in tens of ns)
#   4c sharpening pair MNC/MPC (S2 -> S3) and MND/MPD (S3 -> S4), one size for both: 2:1, L from the
#      minimum (smallest input load, fastest edge) up to 0.5 um, or wider at the minimum L. Five inversions
#      (two more than the gain of three stages gave): with the slowest VDDL edge QB crosses the first
#      stage's threshold over milliseconds, and three stages left X edges of up to 14.7 ns (fs 27 C, 5 ms)
#   4d drive: L = VDDH knee (thesis method: largest Ion/Ioff), 2:1 pfet:nfet, 1 or 2 fingers
# pass = switches (as step 3) and X's 20-80 % transitions <= X_TRAN at every search condition;
# cost = the worst energy per cycle (VDDH + VDDL charge x supply over one full input cycle, the charge
# meter's reading); pick the lowest cost, within COST_TIE the smallest gate area. The picks are then
# checked at EVERY sizing condition with CLOAD and CMAX (step 5).
set nsd nfet_01v8; set phv pfet_01v8_hvt
set LKN $KNEE($nsd,$VDDH)                        ;# nfet_01v8 knee at VDDH
set LKP $KNEE($phv,$VDDH)                        ;# pfet_01v8_hvt knee at VDDH
set MNO_LS [list [dict get $LMIN $nsd]]          ;# minimum: QB's load and MNO's share of the crowbar stay
                                                 ;# small (its VDDH knee, 0.18, cost 5-9 % more energy per
                                                 ;# cycle at every MPO L in rounds 2 and 3)
set MPO_LS {0.75 1.0 1.5 2.0}
set MB_LS  [lsort -real -unique [list $LKN 0.35 0.5 0.75 1.0]]
set MB_REF 0.5                                   ;# middle-stage L used while 4a runs (middle of MB_LS)
set DRV_CONF {{0.58 1.16 1} {0.84 1.68 2} {1.16 2.32 2}}   ;# drive nfet W, pfet W, fingers (2:1)
set DRV_REF [lindex $DRV_CONF end]               ;# the strongest drive while 4a and 4b run
set MC_LS  [lsort -real -unique [list [dict get $LMIN $nsd] $LKN 0.35 0.5]]   ;# sharpening pair L (2:1, W WMIN)
set MC_WIDE 0.58                                 ;# sharpening pair nfet W of the wider candidate (minimum L)
set MC_REF [dict get $LMIN $nsd]                 ;# sharpening pair L used while 4a and 4b run
proc bufcell {args} { return [build $::inv_n $::inv_p {*}[cell_core_devs] $args] }
# the chosen core's devices as build arguments
proc cell_core_devs {} {
    set g {}
    foreach m {MN1 MD1 MP1} {
        set p [dict get $::CORE $m]
        lappend g [list [dict get $p dev] [dict get $p l] [dict get $p w] [dict get $p nf]]
    }
    return $g
}
proc stage {nl nw pl pw nf} { return [list [list $::nsd $nl $nw $nf] [list $::phv $pl $pw $nf]] }
proc drv {conf} { lassign $conf wn wp nf; return [stage $::LKN $wn $::LKP $wp $nf] }
proc usable {sz} {
    dict for {m p} $sz { if {![clean [dict get $p dev] [dict get $p l] [dict get $p w] [dict get $p nf]]} { return 0 } }
    return [fits $sz]
}
# one search step: variants -> record lines, returns the pick
proc search5 {tag vars title} {
    global SECTIONS T_REF VDDL_LOW CMAX COST_TIE
    set res [buf_run $tag $vars [list $VDDL_LOW] [list $CMAX] [list $T_REF]]
    set bad [meter_bad $res]
    if {[llength $bad]} { lappend ::meter_fails {*}$bad }
    foreach k [dict keys $res] { if {[lindex $k 0] eq "meter"} { incr ::nmeter5 } }
    r "# $title ([dict size $vars] variants x [llength $SECTIONS] sections, $T_REF C, VDDL $VDDL_LOW V, X load [fmt [expr {$CMAX*1e15}]] fF)"
    set best 1e99
    foreach vn [dict keys $vars] {
        set ok 1; set we 0; set ws 0; set fails {}
        foreach s $SECTIONS {
            set d [dict get $res [list $vn $s $T_REF $VDDL_LOW $CMAX]]
            if {![buf_judge $d] || ![dict exists $d e]} { set ok 0; lappend fails $s }
            if {[dict exists $d e]} { set we [expr {max($we,[dict get $d e])}] }
            foreach q {sr sf} { if {[dict exists $d $q]} { set ws [expr {max($ws,[dict get $d $q])}] } else { set ws 1 } }
        }
        set st($vn) [list $ok $we $ws $fails]
        if {$ok && $we < $best} { set best $we }
        r "buffer_candidate_$vn pass $ok worst_energy_cycle_fJ [fmt [expr {$we*1e15}]] worst_x_transition_ns\
 [fmt [expr {$ws*1e9}]] area_um2 [format %.3f [area [dict get $vars $vn]]] [expr {[llength $fails] ? "fails [join $fails ,]" : ""}]"
    }
    set p ""
    foreach vn [dict keys $vars] {
        lassign $st($vn) ok we
        if {!$ok || $we > $COST_TIE*$best} continue
        if {$p eq "" || [area [dict get $vars $vn]] < [area [dict get $vars $p]]} { set p $vn }
    }
    if {$p eq ""} {
        # nothing passes: the fewest failing sections, then the fastest worst transition (reported)
        foreach vn [dict keys $vars] {
            if {$p eq "" || [llength [lindex $st($vn) 3]] < [llength [lindex $st($p) 3]]
                || ([llength [lindex $st($vn) 3]] == [llength [lindex $st($p) 3]] && [lindex $st($vn) 2] < [lindex $st($p) 2])} { set p $vn }
        }
    }
    return $p
}
# 4a: first stage
set CREFS [stage $MC_REF $WMIN $MC_REF [expr {2*$WMIN}] 1]   ;# the reference sharpening stage (C and D)
set v5 [dict create]
foreach nl $MNO_LS { foreach pl $MPO_LS {
    set z [bufcell [stage $nl $WMIN $pl $WMIN 1] [stage $MB_REF $WMIN $MB_REF [expr {2*$WMIN}] 1] $CREFS $CREFS [drv $DRV_REF]]
    if {[usable $z]} { dict set v5 o${nl}_$pl $z }
}}
set p5a [search5 s5a $v5 "step 4a: first stage MNO/MPO L (W $WMIN), middle stage L $MB_REF, C/D [join [lindex $CREFS 0] /], drive [join $DRV_REF /] at L $LKN/$LKP"]
r "first_stage_pick $p5a"
set oN [dict get $v5 $p5a MNO]; set oP [dict get $v5 $p5a MPO]
set O [stage [dict get $oN l] [dict get $oN w] [dict get $oP l] [dict get $oP w] 1]
# 4b: middle stage
set v5 [dict create]
foreach bl $MB_LS {
    set z [bufcell $O [stage $bl $WMIN $bl [expr {2*$WMIN}] 1] $CREFS $CREFS [drv $DRV_REF]]
    if {[usable $z]} { dict set v5 b$bl $z }
}
set p5b [search5 s5b $v5 "step 4b: middle stage MNB/MPB L (W $WMIN / [expr {2*$WMIN}])"]
r "middle_stage_pick $p5b"
set bN [dict get $v5 $p5b MNB]; set bP [dict get $v5 $p5b MPB]
set B [stage [dict get $bN l] [dict get $bN w] [dict get $bP l] [dict get $bP w] 1]
# 4c: sharpening pair (MNC/MPC = MND/MPD)
set v5 [dict create]
set cconf {}
foreach cl $MC_LS { lappend cconf [list $cl $WMIN] }
lappend cconf [list [dict get $LMIN $nsd] $MC_WIDE]
foreach c $cconf {
    lassign $c cl cw
    set cs [stage $cl $cw $cl [expr {2*$cw}] 1]
    set z [bufcell $O $B $cs $cs [drv $DRV_REF]]
    if {[usable $z]} { dict set v5 c${cl}_$cw $z }
}
set p5c [search5 s5c $v5 "step 4c: sharpening pair MNC/MPC = MND/MPD L and W (2:1, 1 finger)"]
r "sharpen_stage_pick $p5c"
set cN [dict get $v5 $p5c MNC]; set cP [dict get $v5 $p5c MPC]
set C [stage [dict get $cN l] [dict get $cN w] [dict get $cP l] [dict get $cP w] 1]
# 4d: drive
set v5 [dict create]
foreach c $DRV_CONF {
    set z [bufcell $O $B $C $C [drv $c]]
    if {[usable $z]} { dict set v5 x[join $c _] $z }
}
set p5d [search5 s5d $v5 "step 4d: drive MNX/MPX W (nfet/pfet/fingers) at L $LKN/$LKP (VDDH knees)"]
r "drive_pick $p5d"
set SZ [dict get $v5 $p5d]

# ---- chosen sizes with their Ion/Ioff (tt ${T_REF} C, at the device's own supply)
r "# chosen devices: Ion/Ioff of the device as sized, tt $T_REF C, at VDDL=$VDDL_LOW V and at VDDH=$VDDH V"
dict for {m p} $SZ {
    set g [list [dict get $p dev] [dict get $p l] [dict get $p w] [dict get $p nf]]
    set line "device_$m [dict get $p dev] w [dict get $p w] l [dict get $p l] nf [dict get $p nf]"
    foreach V [list $VDDL_LOW $VDDH] {
        set rr [ratio tt $T_REF $V {*}$g]
        append line " Ion_${V}V_A [fmt [cur tt $T_REF $V {*}$g on]] Ion/Ioff_${V}V [fmtr $rr]"
    }
    r $line
}

# ---- steps 5 and 6 (lsup_verify): the chosen sizes at every sizing condition, X loaded with CLOAD and with CMAX, and
# with the slowest input edge (corners::max_transition_ns 20-80 %, full ramp / (80-20 %)) at T_REF
set nmeter $::nmeter5
foreach k [dict keys $res3] { if {[lindex $k 0] eq "meter"} { incr nmeter } }
lassign [lsup_verify $SZ {}] res6 res7a res7 edges
set failed [lsup_verify_report $SZ $res6 $res7a $res7 $edges $nmeter]

# ---- the sizes file (the committed cells/lsup/lsup_1.sizes.tcl must equal this)
set f [open [file join $OUT lsup_1.sizes.tcl] w]
puts $f "# lsup_1 device sizes (um). GENERATED by cells/lsup/sweep.tcl (make sizing), do not edit by hand: the sizing"
puts $f "# test regenerates this file into build/sizing/ and compares. Why each size: cells/lsup/sizing.rpt."
puts $f "# w is the total width, nf the number of fingers (w/nf per finger)."
puts $f "# Circuit: VDDL inverter (MNA/MPA) makes AB; lvt input pair MN1 (gate A, drain QB) and MN2 (gate AB,"
puts $f "# drain Q); cross-coupled pfets MP1 (gate Q, drain QB) and MP2 (gate QB, drain Q) whose sources N1/N2"
puts $f "# are fed from VDDH through diode-connected hvt pfets MD1/MD2 that limit the contention. VDDH output"
puts $f "# buffer of five inverters: MNO/MPO (gate QB, output S1) is the current-limited first stage: QB moves in"
puts $f "# microseconds (milliseconds with the slowest VDDL edge) and its high level is VDDH less a diode drop, so a"
puts $f "# narrow long-L hvt pull-up bounds this stage's crowbar current and its leakage; MNB/MPB (S1 -> S2),"
puts $f "# MNC/MPC (S2 -> S3), MND/MPD (S3 -> S4) and the drive MNX/MPX (S4 -> X) sharpen the edge until X's 20-80 %"
puts $f "# transition is within the hd inputs' max_transition (corners::hd_max_transition_ns, with the extraction"
puts $f "# margin of cells/lsup/sweep.tcl EXT_RATIO) up to corners::max_capacitance_pf and corners::max_transition_ns. X = A."
puts $f "dict set ::sizes lsup_1 \{"
dict for {m p} $SZ {
    puts $f [format "    %s \{dev %-13s w %-4s l %-4s nf %s d %-2s g %-2s s %-4s b %s\}" $m [dict get $p dev] \
        [dict get $p w] [dict get $p l] [dict get $p nf] [dict get $p d] [dict get $p g] [dict get $p s] [dict get $p b]]
}
puts $f "\}"
close $f

set why {}
if {[llength $failed]} { lappend why "fails at [join $failed ,]" }
if {[llength $meter_fails]} { lappend why "charge meter off on the reference at [join [lrange $meter_fails 0 4] ,]" }
if {![fits $SZ]} { lappend why "sizes past the layout limits" }
if {[llength $why]} {
    r "RESULT FAIL [join $why {; }]"
} else {
    r "RESULT PASS"
}
set f [open [file join $OUT sizing.rpt] w]; puts $f [join $rpt \n]; close $f
set f [open [file join $OUT runtime.rpt] w]
puts $f "sweep_wall_s [format %.1f [expr {([clock milliseconds]-$t_start)/1000.0}]]\njobs $JOBS"
close $f
puts [join $rpt \n]
