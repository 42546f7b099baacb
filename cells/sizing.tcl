# The sizing engine of every family (cells/sizing.mk): each cells/<family>/sweep.tcl sets CELL (its first listed
# cell), sources this file and keeps only its own search. Method: the subthreshold computing thesis, sections
# "Sizing strategy for the full custom cell library" (Ion/Ioff against L, the knee, the PUN/PDN leakage balance,
# non-minimum L) and "Device sizing" (the sizing flow, simulated at every corner), recomputed for SKY130.
#   tclsh cells/<F>/sweep.tcl ?-out DIR? ?-jobs N?      the full sweep (make sizing: -out build/sizing/<F> -jobs 2):
#                                                        DIR/sizing.rpt, DIR/<cell>.sizes.tcl, decks, logs
#   tclsh cells/<F>/sweep.tcl -out DIR -cases TSV       the family's pass/fail judges on synthetic records (switch_cases.rpt)
#   tclsh cells/<F>/sweep.tcl -out DIR -check SIZES -rpt SIZING_RPT ?-jobs N?
#                                                        the verification steps alone on the committed sizes: DIR/check.rpt
# Here: the CLI, the shared settings (every number named once; a family sets its own after sourcing), the ngspice
# runner (JOBS at once, one thread each: .spiceinit next to the decks, OMP_NUM_THREADS=1), the parsers, step 1's
# Ion/Ioff decks, knee and balance rules and artefact check, the charge-metered buffer bench (buf_deck: one instance
# per variant, VDDL and load, built by the family's bench_inst), its judges, one model load per section for the
# verification steps (merge_decks), the slowest input edge in two passes, the report lines, the sizes file, and the
# -check head and tail. A family's sweep provides:
#   CELL                        set before sourcing this file (pins and the output's supply come from its spec)
#   bench_inst {k vn vl cl tr}  one instance k of the cell variant <family>_<vn> in a bench (sources, meters, A, X)
#   A_SUPPLY                    the supply A swings to (default VDDL; X's is the spec's output_power)
#   BUF_QS, DRIFT_QS            extra figures a family's bench measures (lappend), the settling pairs
#   its search, its verification step(s), the report lines of both, fits (its layout limits)

set TOP [file dirname [file dirname [file normalize [info script]]]]
source [file join $TOP tech corners.tcl]
source [file join $TOP cells library.tcl]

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
set HD_SPICE [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]

# the cell (cells/<family>/spec.tcl): .subckt pins, the supply A swings to (input_level) and X's (output_power)
set PINS      [lib::spec $CELL pins]
set A_SUPPLY  [dict get [lib::spec $CELL input_level] A]
set X_SUPPLY  [dict get [lib::spec $CELL output_power] X]
# the method the reports cite (their first line)
set METHOD {the subthreshold computing thesis, sections "Sizing strategy for the full custom cell library" and "Device sizing"}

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
set BUF_QS    {tr tf sr sf xr xf xh xl ih ih2 il il2 ilh ill qh0 qh1 ql0 ql1}   ;# the figures buf_read reads
                       ;# (a family's bench_inst/bench_static measuring more adds them)
set BUF_INCLUDES {}    ;# files the buffer decks include (the hd cells when a family's bench holds one)
set DRIFT_QS  {ih ih2 il il2}   ;# the static-current settling pairs {last window, the one before} (drift)
set GROUP     8        ;# at most this many variants per buffer deck (a deck loads the models in ~4 s, each
                       ;# instance and temperature adds ~1 s)

file mkdir $OUT
if {![info exists CASES]} {
    # (the -cases mode runs no ngspice and never touches this file: make -j may run both at once)
    file copy -force [file join $TOP tech spiceinit] [file join $OUT .spiceinit.tmp]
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
# sz: dict device -> {dev .. w .. l .. nf .. d .. g .. s .. b ..} (the <cell>.sizes.tcl format)
proc cell_subckt {name sz} {
    set t ".subckt $name $::PINS\n"
    dict for {m p} $sz {
        set bb [dict get $p b]
        append t "X$m [dict get $p d] [dict get $p g] [dict get $p s] $bb sky130_fd_pr__[dict get $p dev]\
 w=[dict get $p w] l=[dict get $p l] nf=[dict get $p nf]\n"
    }
    append t ".ends $name\n"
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
# the level of supply pin sup (VDDL or VDDH) in an instance at VDDL vl
proc level {sup vl} { return [expr {$sup eq "VDDL" ? $vl : $::VDDH}] }
# delays A(50 % of its supply) -> X(50 % of its supply) of instance k; targ at the LAST crossing: a start-up glitch
# of X must not pass for the edge
proc bench_delays {k vl} {
    set hl [expr {[level $::A_SUPPLY $vl]/2.0}]; set hh [expr {[level $::X_SUPPLY $vl]/2.0}]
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
# pass/fail of one bench record: X swings past both slew thresholds at the end of each hold and
# both delays were measured
proc cell_ok {d} {
    global VDDH SWING_LO SWING_HI
    foreach q {tr tf xh xl} { if {![dict exists $d $q]} { return 0 } }
    if {[dict get $d xh] < $SWING_HI*$VDDH} { return 0 }
    if {[dict get $d xl] > $SWING_LO*$VDDH} { return 0 }
    return 1
}

# ---------------------------------------------------------------- the buffer bench (every family's search and verification)
# The cell with its output buffer, X's figures: X's 20-80 % transition (last crossings) and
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
    global VDDH T_EDGE T_START MAXSTEP OUT LIB EDGE_OPTS T_QREF CELL BUF_INCLUDES
    set t "* $CELL output buffer bench $section\n.lib $LIB $section\n.option $EDGE_OPTS\n"
    foreach inc $BUF_INCLUDES { append t ".include $inc\n" }
    set recs {}
    set k 0
    dict for {vn sz} $variants { append t [cell_subckt [lib::family $CELL]_$vn $sz] }
    set tr [expr {$edge eq "" ? $T_EDGE/0.8 : $edge}]
    if {$maxstep eq ""} { set maxstep $MAXSTEP }
    dict for {vn sz} $variants { foreach vl $vddls { foreach cl $loads {
        incr k
        lappend recs [list $k $vn $vl $cl]
        append t [bench_inst $k $vn $vl $cl $tr]
    }}}
    append t [bench_ref $tr]
    lassign [bench_times $tr] t1 tend w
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
            set xs [level $::X_SUPPLY $vl]   ;# X's thresholds: its supply's slew thresholds and 50 %
            set lo [expr {$::SWING_LO*$xs}]; set hi [expr {$::SWING_HI*$xs}]; set hh [expr {$xs/2.0}]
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
                set x [bench_figures $vals $k $vl $::BUF_QS]
                # switching share: the cycle's energy less 2 holds of the static power measured at their ends
                if {[dict exists $x e] && [dict exists $x ih] && [dict exists $x il] && [dict exists $x ilh] && [dict exists $x ill]} {
                    dict set x esw [expr {[dict get $x e] - $::T_HOLD*($VDDH*(abs([dict get $x ih])+abs([dict get $x il]))\
                        + $vl*(abs([dict get $x ilh])+abs([dict get $x ill])))}]
                }
                dict set x vl $vl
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
    foreach q $::DRIFT_QS { if {![dict exists $d $q]} { return 1e99 } }
    set r 0
    foreach {a b} $::DRIFT_QS {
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
# with the slowest input edge (lsup's step 6) the delay from A's 50 % point may be negative or longer than
# DELAY_MAX (the latch flips wherever the ramp crosses its trip point): X must still swing past both
# thresholds, both edges and the static currents must be measured and settled, transitions <= X_TRAN
proc slow_judge {d} {
    global X_TRAN DRIFT_MAX
    if {![cell_ok $d] || [drift $d] > $DRIFT_MAX} { return 0 }
    foreach q {sr sf} { if {![dict exists $d $q] || [dict get $d $q] > $X_TRAN} { return 0 } }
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
set T_SLOW_RAMP [expr {$T_SLOW/($SWING_HI-$SWING_LO)}]   ;# s, full ramp of the slowest input edge (lsup's step 6)

# ---------------------------------------------------------------- one model load per section (the verification steps)
# The committed sizes are verified (lsup's steps 5 and 6, lsclk's and lsdn's step 4) by several benches per section that share one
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
set RETRY_DIVS {1.1 1.2 1.3 1.4}   ;# run_merged: a stopped merged deck runs again at max step / each of these, in turn
set RETRIES {}
proc run_merged {sets} {
    set groups [dict create]
    foreach {prefix recs} $sets { foreach rc $recs { foreach d [dict keys $rc] {
        if {![regexp {^[^_]+_([^_]+)_\d+\.sp$} $d -> s]} { error "run_merged: deck name $d" }
        dict lappend groups ${prefix}_$s.sp $d
    }}}
    dict for {m subs} $groups { merge_decks $m $subs }
    set out [dict create]
    set runs [run_decks [dict keys $groups]]
    # a merged deck ngspice stopped ("timestep too small" at a latch's sub-ns flip under the finer truncation control)
    # runs again with every tran line's maximum step divided by RETRY_DIVS[i], in turn (a count, not a time), until one
    # finishes; the finished run replaces it and ::RETRIES records it (the report's retried_deck lines); none: its
    # measurements stay missing (a failure, never a pass)
    dict for {m txt} $runs {
        if {![regexp {Timestep too small|simulation\(s\) aborted} $txt]} continue
        set f [open [file join $::OUT $m]]; set deck [read $f]; close $f
        set fixed 0
        foreach k $::RETRY_DIVS {
            set lines {}
            foreach l [split $deck \n] {
                if {[regexp {^(\s*\.?tran)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $l -> w a b c d rest]} {
                    set l "$w [expr {$a/$k}] $b $c [expr {$d/$k}]$rest"
                }
                lappend lines $l
            }
            set m2 [file rootname $m]_retry.sp
            set f [open [file join $::OUT $m2] w]; puts -nonewline $f [join $lines \n]; close $f
            set t2 [dict get [run_decks [list $m2]] $m2]
            if {[regexp {Timestep too small|simulation\(s\) aborted} $t2]} { lappend ::RETRIES "$m max_step/$k stopped"; continue }
            dict set runs $m $t2
            lappend ::RETRIES "$m max_step/$k finished"
            set fixed 1
            break
        }
    }
    dict for {m txt} $runs {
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
# ---- -check (lsup's steps 5 and 6, lsclk's and lsdn's step 4): the report's head; returns {sizes edges} (edges {} when the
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
    r [verdict $why]
    set f [open [file join $::RPT_DIR check.rpt] w]; puts $f [join $::rpt \n]; close $f
    exit 0
}
set CHECKING [info exists CHECK]

# ---------------------------------------------------------------- the verdict, step 1's lines, the sizes file
# the report's last line from the failures why
proc verdict {why} { return [expr {[llength $why] ? "RESULT FAIL [join $why {; }]" : "RESULT PASS"}] }
# the failures of a sweep or -check run: the failed conditions (::failed), bad meter readings (::meter_fails), a
# family's own (extra: reasons), the sizes sz past the family's layout limits (fits)
proc verdict_why {sz {extra {}}} {
    set why {}
    if {[llength $::failed]} { lappend why "fails at [join $::failed ,]" }
    if {[llength $::meter_fails]} { lappend why "charge meter off on the reference at [join [lrange $::meter_fails 0 4] ,]" }
    lappend why {*}$extra
    if {![fits $sz]} { lappend why "sizes past the layout limits" }
    return $why
}
# step 1's runs: Ion/Ioff of every grid geometry (dev_run), the model-bin artefacts, the full table OUT/ionioff.tsv
proc step1 {} {
    global SECTIONS TEMPS VDDLS VDDH OUT
    dev_run
    find_artefacts
    set tf [open [file join $OUT ionioff.tsv] w]
    puts $tf "section\ttemp_C\tV\tflavour\tL_um\tW_um\tnf\tIon_A\tIoff_A\tIon_over_Ioff\tartefact"
    foreach s $SECTIONS { foreach T $TEMPS { foreach V [concat $VDDLS $VDDH] { foreach gk [geoms] {
        lassign $gk fl L W nf
        puts $tf [join [list $s $T $V $fl $L $W $nf [fmt [cur $s $T $V $fl $L $W $nf on]] \
            [fmt [cur $s $T $V $fl $L $W $nf off]] [fmtr [ratio $s $T $V $fl $L $W $nf]] \
            [expr {[clean $fl $L $W $nf] ? "-" : "yes"}]] \t]
    }}}}
    close $tf
}
# step 1's report lines at each supply of Vs: Ion/Ioff against L per flavour (tt T_REF, W_REF) and its knee (KNEE(fl,V))
proc knee_lines {Vs} {
    global FLAVOURS LGRID LMIN T_REF W_REF KNEE
    foreach V $Vs {
        set vt [format "%dv%02d" [expr {int($V)}] [expr {round(fmod($V,1)*100)}]]
        foreach fl $FLAVOURS {
            set line "ionioff_vs_L_${vt}_$fl"
            foreach L $LGRID {
                if {$L < [dict get $LMIN $fl]} continue
                append line " $L:[fmtr [ratio tt $T_REF $V $fl $L $W_REF 1] %.3g]"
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
}
# one line per model-bin artefact of step 1
proc artefact_lines {} {
    foreach k [lsort [array names ::ART]] { lassign [split $k ,] fl L W nf; r "artefact_${fl}_L${L}_W${W}_nf$nf $::ART($k)" }
}
# a figure x (times k) as the report prints it, NA when not measured
proc fm {x {k 1}} { if {$x eq "" || $x eq "NA"} { return NA }; return [format %.4g [expr {$x*$k}]] }
# OUT/<cell>.sizes.tcl: the comment lines head, then the sizes sz (the committed cells/<family>/<cell>.sizes.tcl
# must equal it). One space between a device's name and its opening brace: sizes_check.tcl's cases find a device by
# its name and that space, so MNO never matches the line of MNO2.
proc write_sizes {cell sz head} {
    set f [open [file join $::OUT $cell.sizes.tcl] w]
    foreach l $head { puts $f "# $l" }
    puts $f "dict set ::sizes $cell \{"
    dict for {m p} $sz {
        puts $f [format "    %s \{dev %-13s w %-4s l %-4s nf %s d %-2s g %-2s s %-4s b %s\}" $m {*}[lmap k {dev w l nf d g s b} { dict get $p $k }]]
    }
    puts $f "\}"
    close $f
}
# the sweep's end: the verdict line, OUT/sizing.rpt, OUT/runtime.rpt (wall time since ::t_start, JOBS)
proc finish {why} {
    foreach rt $::RETRIES { r "retried_deck $rt" }
    r [verdict $why]
    file delete [file join $::OUT sizing.rpt.partial]
    set f [open [file join $::OUT sizing.rpt] w]; puts $f [join $::rpt \n]; close $f
    set f [open [file join $::OUT runtime.rpt] w]
    puts $f "sweep_wall_s [format %.1f [expr {([clock milliseconds]-$::t_start)/1000.0}]]\njobs $::JOBS"
    close $f
}
