#!/usr/bin/env tclsh
# lsclk_1 sizing sweep (owner: circuit/sizing). Derives cells/lsclk/lsclk_1.sizes.tcl from ngspice runs.
#   tclsh cells/lsclk/sweep.tcl ?-out DIR? ?-jobs N?      writes DIR/sizing.rpt, DIR/lsclk_1.sizes.tcl
#   tclsh cells/lsclk/sweep.tcl -out DIR -cases TSV       the pass/fail judges on synthetic records
#                                                         (tests/cases/lsclk/sizing_switch_cases.tsv)
#   tclsh cells/lsclk/sweep.tcl -out DIR -check SIZES -rpt SIZING_RPT ?-jobs N?   step 4 alone on the committed sizes
#                                                         (DIR/check.rpt)
# On the sizing engine cells/sizing.tcl (the CLI, settings, ngspice runner, parsers, Ion/Ioff decks, charge-metered
# benches and judges, merged decks, the slowest-edge passes, the -check head and tail): this file lays the lsclk
# bench and the VDDL chain bench over it and holds lsclk's search and verification.
# Circuit (cells/lsclk/spec.tcl; the form B2 of cells/lsclk/study.md, its input device cascoded and shared by the
# mirror and stage 1's foot; device names fixed, the layout is drawn from them): VDDL inverter MNA/MPA (A -> AB); lvt
# input nfet MN1 (gate A, drain N0) under the cascodes MNK1 (gate VDDL, N0 -> N1) and MNK (gate VDDL, N0 -> F1); lvt
# MN2 (gate AB, drain Y); Wilson mirror MP2 (diode VDDH -> M), MP1 (gate M, VDDH -> N1), MP3 (gate N1, M -> Y). The
# cut-path VDDH buffer: stage 1 Y -> S1 (MPO; MNO footed by MN1 through the cascode MNK), stage 2 S1 -> S2 (MPB; MNB footed by MNH2, gate AB), the S1/S2 latch MNS1A-C (gates S2, S3,
# Y), stage 3 S2 -> S3 clocked by Y (head MPCY and MPC, MNC and foot MNCY), the S3/S4 latch (MND/MPD with the keeper
# MPA3, gate S4), S4 -> S5 (MNE/MPE, the sharpening stage) and the drive S5 -> X (MNX/MPX). X = A.
# Method (the subthreshold computing thesis, sections "Sizing strategy for the full custom cell library" and
# "Device sizing", recomputed for SKY130):
#   1. per device flavour, Ion/Ioff against L at VDDL 0.3 V and VDDH 1.8 V (tt 27 C, W 1 um; the engine's
#      deck and knee rule); every grid geometry checked for model-bin artefacts across the sections.
#   2. the VDDL inverter MNA/MPA from the PUN/PDN leakage balance: worst-corner min(Ion_n/Ioff_p, Ion_p/Ioff_n)
#      over every section, 27/50 C, VDDL 0.3/0.5 V; per MPA geometry the shortest MNA reaching INV_MIN_RATIO
#      (the smallest gate area: the inverter is most of A's capacitance) goes on to step 3.
#   3. transient search over small candidate sets, coordinate by coordinate, at the target condition (tt 27 C,
#      VDDL 0.3 V; 0.5 V too for the static and Cin targets), every other device at the reference REF (the committed
#      starting point) or at the pick of an earlier coordinate. A candidate must switch; it is ranked by the targets
#      it misses (cells/lsclk/spec.tcl: Cin, static current, delay, duty-cycle distortion, kickback, energy; a buffer
#      candidate also the slew-energy ratio), then by the energy per cycle (charge meters), then by gate area.
#      Candidates past the layout limits (LAY_*, fits) or with a device on a model-bin artefact are never used.
#      3a the input side: (1) inverter candidates x MN1 L with 1 us ramps: static current, Cin from A's charge meter
#      at tt 27 C and where Cin peaks (ff/fs 50 C); (2) those with the fewest misses behind the VDDL chain
#      (char/vddl_chain.sp: delay, DCD, kickback, energy with a real VDDL edge); (3) the input cascode MNK1; (4) stage
#      1's cascode MNK (its foot is MN1); (3) and (4) behind the chain.
#      3b the Wilson mirror (K = MP2/MP1 by MP1's L, MP3's L; MP3 hvt) behind the chain.
#      3c the cut-path buffer, each a set of buffer candidates: (1) the sharpening stage MNE/MPE and the drive MNX/MPX,
#      (2) the stage-1/2 feet (MNH2's W, nf, L; MNO's L), (3) the latch keeper MPA3 (its L). Each candidate with the
#      slowest input edge (one pass) at SLOW_SECTIONS, VDDL 0.3 V, X into corners::max_capacitance_pf: X crosses 50 %
#      once per input edge and its 20-80 % transition <= X_TRAN, or it fails; then behind the chain (the targets) and
#      with ideal ramps of the Liberty table's fastest and slowest input slews (char/config.tcl index_1) at the two
#      Liberty corners: the energy per edge at the slowest slew over that at the fastest (the spec's
#      slew_energy_ratio, a miss past its limit).
#   4. the pick at EVERY sizing condition (tt ss ff sf fs x 27 50 C x VDDL 0.3 0.5, 1 us input edges, X
#      loaded with 5 fF and corners::max_capacitance_pf): switching, X 20-80 % transition <= X_TRAN, delays,
#      energy, static current per input state; at COLD_TEMP (-40 C, milliseconds at 0.3 V) switching (X transition
#      <= X_TRAN too) with a hold COLD_HOLD, X's edges measured in a second pass among breakpoints (as the slowest
#      edge's); with the slowest input edge corners::max_transition_ns at 27 C (two passes, as cells/lsup step 6); behind
#      the VDDL driver chain (20 x char/vddl_chain.sp inverters, load 5 fF + hd inv_1) at all 30 conditions: Cin,
#      kickback (A's reversal while X switches, % of VDDL, and whether A recrosses 50 %), delays, duty-cycle
#      distortion, energy per cycle; with the slowest edge and behind the chain X must cross 50 % exactly once per
#      input edge (the characterizer's "extra output crossing"); and the energy per edge at the Liberty table's
#      fastest and slowest input slews at both Liberty corners and their ratio (step 4e).
# One ngspice thread per run (.spiceinit next to the decks, OMP_NUM_THREADS=1); at most JOBS decks at once.

set CELL lsclk_1
source [file join [file dirname [file dirname [file normalize [info script]]]] sizing.tcl]
# the Liberty set-up (index_1: each Liberty corner's input slews; settle_ns: the window after an edge)
source [file join $TOP char config.tcl]

# ---------------------------------------------------------------- lsclk settings (every number named once)
set TARGETS   [lib::spec $CELL targets]       ;# {figure condition op limit}: the targets of cells/lsclk/spec.tcl
set COLD_TEMP -40      ;# C, the schematic-only cold condition of the spec (sizing_temps)
set COLD_HOLD 40e-3    ;# s, hold at COLD_TEMP: 0.3 V delays reach milliseconds there (sf: the VDDL pfet slow)
set COLD_MAXSTEP 20e-6 ;# s, max step at COLD_TEMP (X's edges among breakpoints of a second pass, as the slowest edge's)
set BP_DT_COLD 1e-6    ;# s, breakpoint spacing of that second pass: against 100 ns (BP_DT) X's transitions moved <= 0.25 %,
                       ;# delays <= 0.02 % (sf -40 C, both VDDL and loads, the earlier form), at a third of the CPU
set BP_WIN_COLD 100e-6 ;# s, half width of that second pass's breakpoint windows (the engine's BP_WIN at 27 C): at COLD_TEMP
                       ;# the rise at ss 0.3 V moved by 20.5 us between the passes (a trial pick, MNA 0.5 MPA 0.42/0.15: pass 1
                       ;# 5.1577 ms at 5 fF and 5.1704 ms at 50 fF, pass 2 5.1782 ms at both), past BP_WIN; X's edges are
                       ;# still measured among breakpoints BP_DT_COLD apart
set EDGE_TEMPS [list $T_REF $COLD_TEMP]   ;# the pass-1 edges the report records (edges_lines)
set T_HOLD    1e-3     ;# s, hold at 27/50 C (as cells/lsup: static currents settle)
set DELAY_MAX [expr {$T_HOLD/4.0}]
set CHAIN_SP  [file join $TOP char vddl_chain.sp]
set CHAIN_IN_EDGE 1e-6 ;# s, full ramp of the ideal edge into the chain's first inverter
set CHAIN_HOLD 1e-3    ;# s, chain bench hold at 27/50 C: the chain's delay is 30 us (tt 27 C 0.3 V) to 80 us (ss)
set CHAIN_COLD_HOLD 200e-3 ;# s, at COLD_TEMP: the chain takes 23 ms (ss) to 54 ms (sf) at 0.3 V
set CHAIN_GROUP 2      ;# variants per chain deck
set CHAIN_STEPS 2000   ;# max step = hold / CHAIN_STEPS (A's reversal is read from these samples)
set CHAIN_OPTS $EDGE_OPTS ;# the chain decks: the buffer benches' truncation control (X's 50 % crossings per edge are read
                       ;# there; with the default control a 0.7 us step over the S3/S4 latch's flip made a false second X
                       ;# crossing at ss and ff 50 C 0.3 V, gone with EDGE_OPTS and with a 10 x smaller max step alike, the
                       ;# delays of both within 0.05 %; it costs twice the CPU; decks of 2 variants, CHAIN_GROUP)
set COLD_CHAIN_OPTS "gmin=1e-18 method=gear chgtol=1e-18 trtol=2 reltol=1e-4 abstol=1e-14"
                       ;# the chain decks at COLD_TEMP: EDGE_OPTS with chgtol 1e-18 (1e-20 stopped every section's deck
                       ;# with 'timestep too small' in the reference meter's branch at 0.19 ms, ss -40 C)
set KICK_START 0.1     ;# A's reversal counts from its 10 % (rise) / 90 % (fall) crossing: the dip before it
                       ;# is the chain's own inverter (its input's Miller charge), not the cell's kickback
set CIN_REF   2e-15    ;# F, the known capacitor of the chain deck: a copy of V(A) charges it through the
                       ;# same kind of meter (Cin's meter verified at A's own waveform, within METER_TOL)
set GROUP     4        ;# variants per search deck (decks of many instances cost more than their load time)
set LGRID {0.15 0.18 0.2 0.25 0.35 0.5 0.75 1.0 1.25 1.5 2.0}   ;# the engine's grid with 0.2 and 1.25 (candidates here)
# the Liberty corners' slews (step 3c, step 4e): corner -> {section vl slews}; slews = the first and the last point of
# the cell's index_1 (20-80 % of VDDL, ns: char::slews), the corner's section and VDDL from tech/corners.tcl
set SLEW_CORNERS [dict create]
dict for {c cd} $::corners::liberty {
    set sl [char::slews $c $CELL]
    dict set SLEW_CORNERS $c [list [dict get $cd section] [dict get $cd vddl] [list [lindex $sl 0] [lindex $sl end]]]
}
set SLEW_HOLD [expr {[lindex [lsort -real [dict values $char::settle_ns]] end]*1e-9}]
                       ;# s, hold after each ramp of the slew benches: the Liberty bench's settle window (char/config.tcl
                       ;# settle_ns), over which its internal energy is integrated
set SLEW_RATIO_FIG slew_energy_ratio   ;# the spec's target it is judged on (condition lib: every Liberty corner)

# ---- layout limits (the floorplan of cells/lsclk/lsclk.tcl draws any sizes inside these; the sweep never picks, and
# the check fails, sizes past them)
set LAY_NF_MIN 1        ;# fingers per device: 1 or 2 (half rows 2.7 um tall)
set LAY_NF_MAX 2
set LAY_W_MIN  0.42     ;# um per finger, the kit's narrowest for these flavours
set LAY_BUF_N  {MNE MNX}   ;# the bottom half row's buffer nfets ...
set LAY_BUF_NWF_MAX 0.65  ;# ... at most this many um per finger (ndiff 0.34 from the VDDH well)
set LAY_TOP_N  {MNO MNB MNS1A MNS1B MNS1C MNC MNCY MND}   ;# the top half row's nfets ...
set LAY_TOP_NWF_MAX 0.525 ;# ... at most this (the tracks T1, T2 and the pad row between the Y track and them)
set LAY_NF_ONE {MNA MPA MN1 MNK1 MP1 MP3 MPO MNO MPB MNB MNS1A MNS1B MNS1C MPCY MPC MNC MNCY MPA3 MND MPD}   ;# one finger
set LAY_NF_TWO {MNK}      ;# two fingers (its N0 columns on both sides of F1)
set LAY_CASC   {MNK1 MNK} ;# the cascodes: their VDDL pad under the VDDL track ...
set LAY_CASC_WF_MAX 1.14  ;# ... at most this many um per finger
set LAY_TOPLVT {MN2 MNH2} ;# the top row's lvt nfets beside the VDDL well: one w per finger (their AB pads on one row) ...
set LAY_TOPLVT_WF_MAX 0.84 ;# ... at most this (the widest drawn and checked)
set LAY_PAIRS  {{MN1 MNA}} ;# two devices on one diffusion: one W and flavour
set LAY_PWF_MAX 1.2     ;# um per finger of every pfet
set LAY_LVT    {MNA MN1 MNK1 MN2 MNK MNH2}   ;# the only devices that may be lvt (the well-less gaps beside the
                        ;# VDDL island), nfet_01v8_lvt or nfet_01v8 ...
set LAY_LVT_WF_MAX 1.2  ;# ... up to this many um per finger there
set LAY_BUF_P  {MPO MPB MPCY MPC MPA3 MPD MPE MPX}   ;# the buffer's pfets: pfet_01v8_hvt (one HVTP band)
set LAY_FLAVOUR [dict create MP1 pfet_01v8 MP2 pfet_01v8 MP3 pfet_01v8_hvt MPA pfet_01v8]   ;# the mirror's and the
                        ;# VDDL inverter's pfets: their flavours are the floorplan's
set LAY_STACKS {{MNS1A MNS1B MNS1C} {MNC MNCY} {MPCY MPC}}   ;# series devices drawn on one diffusion: one W and nf per stack
# the reasons sizes sz break the layout limits (empty: within them)
proc lay_why {sz} {
    global LAY_NF_MIN LAY_NF_MAX LAY_W_MIN LAY_BUF_N LAY_BUF_NWF_MAX LAY_PWF_MAX LAY_LVT LAY_LVT_WF_MAX LAY_BUF_P LAY_FLAVOUR LAY_STACKS
    global LAY_TOP_N LAY_TOP_NWF_MAX LAY_NF_ONE LAY_NF_TWO LAY_CASC LAY_CASC_WF_MAX LAY_TOPLVT LAY_TOPLVT_WF_MAX LAY_PAIRS
    set why {}
    dict for {m p} $sz {
        set fl [dict get $p dev]; set nf [dict get $p nf]
        if {![string is integer -strict $nf] || $nf < $LAY_NF_MIN || $nf > $LAY_NF_MAX} { lappend why "$m nf $nf"; continue }
        set wf [expr {double([dict get $p w])/$nf}]
        if {$wf < $LAY_W_MIN - 1e-9} { lappend why "$m w/nf $wf < $LAY_W_MIN" }
        if {[string match *lvt $fl] && ($m ni $LAY_LVT || ![string match nfet* $fl])} { lappend why "$m $fl (lvt only $LAY_LVT)" }
        if {[string match p* $fl] && $wf > $LAY_PWF_MAX + 1e-9} { lappend why "$m w/nf $wf > $LAY_PWF_MAX" }
        if {$m in $LAY_BUF_N && $wf > $LAY_BUF_NWF_MAX + 1e-9} { lappend why "$m w/nf $wf > $LAY_BUF_NWF_MAX" }
        if {$m in $LAY_LVT && $wf > $LAY_LVT_WF_MAX + 1e-9} { lappend why "$m w/nf $wf > $LAY_LVT_WF_MAX" }
        if {$m in $LAY_TOP_N && $wf > $LAY_TOP_NWF_MAX + 1e-9} { lappend why "$m w/nf $wf > $LAY_TOP_NWF_MAX" }
        if {$m in $LAY_NF_ONE && $nf != 1} { lappend why "$m nf $nf (one finger)" }
        if {$m in $LAY_NF_TWO && $nf != 2} { lappend why "$m nf $nf (two fingers)" }
        if {$m in $LAY_CASC && $wf > $LAY_CASC_WF_MAX + 1e-9} { lappend why "$m w/nf $wf > $LAY_CASC_WF_MAX" }
        if {$m in $LAY_TOPLVT && $wf > $LAY_TOPLVT_WF_MAX + 1e-9} { lappend why "$m w/nf $wf > $LAY_TOPLVT_WF_MAX" }
        if {$m in $LAY_BUF_P && $fl ne "pfet_01v8_hvt"} { lappend why "$m $fl (buffer pfets pfet_01v8_hvt)" }
        if {[dict exists $LAY_FLAVOUR $m] && $fl ne [dict get $LAY_FLAVOUR $m]} { lappend why "$m $fl (not [dict get $LAY_FLAVOUR $m])" }
    }
    foreach st $LAY_STACKS {
        set ws [lsort -unique [lmap m $st { expr {[dict exists $sz $m] ? "[dict get $sz $m w]/[dict get $sz $m nf]" : "none"} }]]
        if {[llength $ws] != 1 || $ws eq "none"} { lappend why "stack [join $st =] W/nf [join $ws ,]" }
    }
    foreach pr [concat $LAY_PAIRS [list $LAY_TOPLVT]] {
        set ws [lsort -unique [lmap m $pr { expr {[dict exists $sz $m] ? [format %.4f [expr {double([dict get $sz $m w])/[dict get $sz $m nf]}]] : "none"} }]]
        if {[llength $ws] != 1 || $ws eq "none"} { lappend why "one row or diffusion [join $pr =] w/nf [join $ws ,]" }
    }
    foreach pr $LAY_PAIRS {
        set fs [lsort -unique [lmap m $pr { expr {[dict exists $sz $m] ? [dict get $sz $m dev] : "none"} }]]
        if {[llength $fs] != 1} { lappend why "one diffusion [join $pr =] flavours [join $fs ,]" }
    }
    return $why
}
proc fits {sz} { return [expr {![llength [lay_why $sz]]}] }
# extra device geometries of step 1 (the engine's grid plus this cell's devices)
dict set WCONF nfet_01v8_lvt {{0.42 1} {0.56 1} {0.84 1} {0.84 2} {1.0 1} {1.12 2} {1.68 2} {2.0 2} {2.24 2} {2.4 2}}
dict set WCONF nfet_01v8 {{0.42 1} {0.58 1} {0.84 1} {0.84 2} {1.0 1} {1.16 2} {1.3 2}}
dict set WCONF pfet_01v8 {{0.42 1} {0.55 1} {0.84 1} {0.84 2} {1.0 1} {1.68 2}}
dict set WCONF pfet_01v8_hvt {{0.42 1} {0.55 1} {0.84 1} {0.84 2} {1.0 1} {1.68 2} {2.32 2} {2.4 2}}
set INV_MIN_RATIO 2.0  ;# worst-corner min(Ion_n/Ioff_p, Ion_p/Ioff_n) an inverter candidate must reach (step 2)

# ---- the devices: name -> {drain gate source body} (cells/lsclk/spec.tcl), in the sizes file's order
set NETS {
    MNA {AB A VGND VGND}   MPA {AB A VDDL VDDL}   MN1 {N0 A VGND VGND}   MNK1 {N1 VDDL N0 VGND}
    MN2 {Y AB VGND VGND}   MP2 {M M VDDH VDDH}    MP1 {N1 M VDDH VDDH}   MP3 {Y N1 M VDDH}
    MPO {S1 Y VDDH VDDH}   MNO {S1 Y F1 VGND}     MNK {F1 VDDL N0 VGND}
    MPB {S2 S1 VDDH VDDH}  MNB {S2 S1 F2 VGND}    MNH2 {F2 AB VGND VGND}
    MNS1A {S1 S2 G1 VGND}  MNS1B {G1 S3 G2 VGND}  MNS1C {G2 Y VGND VGND}
    MPCY {H3 Y VDDH VDDH}  MPC {S3 S2 H3 VDDH}    MNC {S3 S2 F3 VGND}    MNCY {F3 Y VGND VGND}
    MPA3 {S3 S4 VDDH VDDH} MND {S4 S3 VGND VGND}  MPD {S4 S3 VDDH VDDH}
    MNE {S5 S4 VGND VGND}  MPE {S5 S4 VDDH VDDH}  MNX {X S5 VGND VGND}   MPX {X S5 VDDH VDDH}
}
# the reference sizes {flavour L W nf} while a coordinate is searched: the starting point until a step picks (this
# sweep's picks for the earlier form with a separate foot MNH on A, its MNH taken out and MNK's source on N0)
set REF {
    MNA {nfet_01v8_lvt 0.5 0.42 1}  MPA {pfet_01v8 0.15 0.42 1}  MN1 {nfet_01v8_lvt 0.2 0.42 1}
    MNK1 {nfet_01v8_lvt 0.15 0.84 1}  MN2 {nfet_01v8_lvt 0.5 1.68 2}  MP2 {pfet_01v8 0.5 1.68 2}
    MP1 {pfet_01v8 1.25 0.42 1}  MP3 {pfet_01v8_hvt 0.75 0.42 1}
    MPO {pfet_01v8_hvt 1.0 0.42 1}  MNO {nfet_01v8 0.25 0.42 1}  MNK {nfet_01v8_lvt 0.15 2.24 2}
    MPB {pfet_01v8_hvt 0.25 0.42 1}  MNB {nfet_01v8 0.15 0.42 1}  MNH2 {nfet_01v8_lvt 0.2 1.68 2}
    MNS1A {nfet_01v8 0.18 0.42 1}  MNS1B {nfet_01v8 0.18 0.42 1}  MNS1C {nfet_01v8 0.18 0.42 1}
    MPCY {pfet_01v8_hvt 0.18 0.42 1}  MPC {pfet_01v8_hvt 0.18 0.42 1}  MNC {nfet_01v8 0.18 0.42 1}  MNCY {nfet_01v8 0.18 0.42 1}
    MPA3 {pfet_01v8_hvt 0.75 0.42 1}  MND {nfet_01v8 0.5 0.42 1}  MPD {pfet_01v8_hvt 0.5 0.84 1}
    MNE {nfet_01v8 0.5 0.84 2}  MPE {pfet_01v8_hvt 0.5 1.68 2}  MNX {nfet_01v8 0.18 1.16 2}  MPX {pfet_01v8_hvt 0.2 2.32 2}
}
# the sizes dict of geometries g (device -> {flavour L W nf}) with the nets of NETS
proc lsclk_build {g} {
    set z [dict create]
    dict for {m n} $::NETS { dict set z $m [dev {*}[dict get $g $m] {*}$n] }
    return $z
}

# ---- the lsclk bench (the engine's buffer bench, cells/sizing.tcl); the Wilson mirror has one state per input level:
# no .ic but X and the meters; A's meter and X's crossings per input edge read too
lappend BUF_QS qa0 qa1 qa2 xa1 xa2 xb1 xb2 qhm qlm
proc bench_inst {k vn vl cl tr} {
    global VDDH T_START T_HOLD METER_C
    set t "vh$k hs$k 0 $VDDH\nvmh$k hs$k vh$k 0\nfqh$k 0 qh$k vmh$k 1\ncqh$k qh$k 0 $METER_C\n"
    append t "vl$k ls$k 0 $vl\nvml$k ls$k vl$k 0\nfql$k 0 ql$k vml$k 1\ncql$k ql$k 0 $METER_C\n"
    append t "va$k as$k 0 pulse(0 $vl $T_START $tr $tr $T_HOLD [expr {3*$T_HOLD+2*$tr}])\n"
    append t "vma$k as$k a$k 0\nfqa$k 0 qa$k vma$k 1\ncqa$k qa$k 0 $METER_C\n"
    append t "xc$k a$k vl$k vh$k 0 x$k lsclk_$vn\ncl$k x$k 0 $cl\n"
    append t ".ic v(x$k)=0 v(qh$k)=0 v(ql$k)=0 v(qa$k)=0\n"
    return $t
}
# the engine's static measures plus A's meter at the window borders (Cin with the ideal ramp: steps 3) and the supply
# meters where A starts to fall (qhm, qlm: the energy per edge, steps 3c and 4e)
rename bench_static bench_static_base
proc bench_static {k t1 tend w} {
    global T_START
    set t [bench_static_base $k $t1 $tend $w]
    append t "meas tran qa0_$k find v(qa$k) at=$T_START\nmeas tran qa1_$k find v(qa$k) at=$t1\nmeas tran qa2_$k find v(qa$k) at=$tend\n"
    append t "meas tran qhm_$k find v(qh$k) at=$t1\nmeas tran qlm_$k find v(ql$k) at=$t1\n"
    append t [crossings $k $T_START $t1 $tend]
    return $t
}
# X's 50 % crossings per input edge (the characterizer's reader flags an "extra output crossing"): in the rise
# window t0..t1 (A rises at t0, starts to fall at t1) xa1 = X's first rising crossing, xa2 = a second crossing
# of either sign; in the fall window t1..tend xb1 = the first falling one, xb2 = a second (a failed meas =
# none: ngspice reports "out of interval")
proc crossings {k t0 t1 tend} {
    set hh [expr {$::VDDH/2.0}]
    set t "meas tran xa1_$k when v(x$k)=$hh rise=1 from=$t0 to=$t1\nmeas tran xa2_$k when v(x$k)=$hh cross=2 from=$t0 to=$t1\n"
    append t "meas tran xb1_$k when v(x$k)=$hh fall=1 from=$t1 to=$tend\nmeas tran xb2_$k when v(x$k)=$hh cross=2 from=$t1 to=$tend\n"
    return $t
}
# X crossed 50 % exactly once per input edge: rising once while A is high, falling once while A is low
proc once_ok {d} {
    return [expr {[dict exists $d xa1] && [dict exists $d xb1] && ![dict exists $d xa2] && ![dict exists $d xb2]}]
}
# the slowest-edge judge (slow_judge) with the extra-crossing judge
proc slow_once {d} { return [expr {[slow_judge $d] && [once_ok $d]}] }


# ---------------------------------------------------------------- targets (cells/lsclk/spec.tcl)
# the limit of figure fig at condition cond (a sign-off condition name like tt_027C_1v80_0v30): {op limit}
# of the first target row whose condition is cond, * (every condition) or lib (cond one of the Liberty corners of
# tech/corners.tcl), {} when none applies
proc target_of {fig cond} {
    foreach t $::TARGETS {
        lassign $t f c op lim
        if {$f eq $fig && ($c eq "*" || $c eq $cond || ($c eq "lib" && [dict exists $::corners::liberty $cond]))} { return [list $op $lim] }
    }
    return {}
}
# 1 = value meets the target (or no target applies), 0 = missed; value NA misses
proc target_ok {fig cond value} {
    set t [target_of $fig $cond]
    if {![llength $t]} { return 1 }
    if {$value eq "NA" || $value eq ""} { return 0 }
    lassign $t op lim
    switch -- $op {
        <= { return [expr {$value <= $lim}] }
        >= { return [expr {$value >= $lim}] }
        default { error "target op $op" }
    }
}

# ---------------------------------------------------------------- chain bench (Cin, kickback, delays, energy)
# One deck per section; one instance per (variant, VDDL), run at each temperature of temps (one hold): an ideal edge into 20 VDDL inverters (char/vddl_chain.sp, own VDDL source), their
# output through the A meter (0 V source into a unity CCCS integrating on METER_C) into the cell; the cell's
# VDDH/VDDL behind charge meters; X loaded with CLOAD and one hd inv_1 on its own VDDH. The reference: a VCVS
# copy of V(A) charging CIN_REF through the same kind of meter. A rises after the chain's delay, falls one hold
# later; windows: T_START, one hold later, the end (2 holds).
proc chain_deck {deck section variants vddls temps hold steps} {
    global VDDH T_START METER_C OUT LIB CHAIN_OPTS CHAIN_SP HD_SPICE CLOAD CIN_REF CHAIN_IN_EDGE
    set t "* lsclk_1 chain bench $section [join $temps /] C\n.lib $LIB $section\n.option $CHAIN_OPTS\n"
    append t ".include $CHAIN_SP\n.include $HD_SPICE\n"
    dict for {vn sz} $variants { append t [cell_subckt lsclk_$vn $sz] }
    append t "vhr hr 0 $VDDH\n"
    set recs {}; set k 0
    set tend [expr {$T_START + 2*$hold + 2*$CHAIN_IN_EDGE}]
    dict for {vn sz} $variants { foreach vl $vddls {
        incr k
        lappend recs [list $k $vn $vl]
        append t "vc$k lc$k 0 $vl\nvi$k in$k 0 pulse(0 $vl $T_START $CHAIN_IN_EDGE $CHAIN_IN_EDGE $hold [expr {4*$hold}])\n"
        append t "xch$k in$k ad$k lc$k 0 vddl_chain20\n"
        append t "vma$k ad$k a$k 0\nfqa$k 0 qa$k vma$k 1\ncqa$k qa$k 0 $METER_C\n"
        append t "er$k ar$k 0 a$k 0 1\nvmr$k ar$k rr$k 0\nfqr$k 0 qr$k vmr$k 1\ncqr$k qr$k 0 $METER_C\ncr$k rr$k 0 $CIN_REF\n"
        append t "vh$k hs$k 0 $VDDH\nvmh$k hs$k vh$k 0\nfqh$k 0 qh$k vmh$k 1\ncqh$k qh$k 0 $METER_C\n"
        append t "vl$k ls$k 0 $vl\nvml$k ls$k vl$k 0\nfql$k 0 ql$k vml$k 1\ncql$k ql$k 0 $METER_C\n"
        append t "xc$k a$k vl$k vh$k 0 x$k lsclk_$vn\ncl$k x$k 0 $CLOAD\n"
        append t "xr$k x$k 0 0 hr hr xo$k sky130_fd_sc_hd__inv_1\n"
        append t ".ic v(x$k)=0 v(qa$k)=0 v(qr$k)=0 v(qh$k)=0 v(ql$k)=0\n"
    }}
    set ms [expr {$hold/$steps}]
    set b1 [expr {$T_START + $CHAIN_IN_EDGE + $hold}]
    set w [expr {0.1*$hold}]
    append t ".control\n"
    foreach T $temps {
        append t "option temp=$T\ntran $ms $tend 0 $ms\necho @@ $section $T\n"
        set vecs {}
        foreach r $recs {
            lassign $r k vn vl
            set hl [expr {$vl/2.0}]; set hh [expr {$VDDH/2.0}]
            append t "meas tran ta_$k when v(a$k)=$hl rise=1\nmeas tran tfa_$k when v(a$k)=$hl fall=1\n"
            append t "meas tran tr_$k trig v(a$k) val=$hl rise=1 targ v(x$k) val=$hh rise=last\n"
            append t "meas tran tf_$k trig v(a$k) val=$hl fall=1 targ v(x$k) val=$hh fall=last\n"
            append t "meas tran xh_$k find v(x$k) at=$b1\nmeas tran xl_$k find v(x$k) at=$tend\n"
            append t [crossings $k $T_START $b1 $tend]
            foreach {q at} [list 0 $T_START 1 $b1 2 $tend] {
                foreach m {qa qr qh ql} { append t "meas tran ${m}${q}_$k find v(${m}$k) at=$at\n" }
                append t "meas tran va${q}_$k find v(a$k) at=$at\n"
            }
            append t "meas tran ih_$k avg i(vh$k) from=[expr {$b1-$w}] to=$b1\nmeas tran il_$k avg i(vh$k) from=[expr {$tend-$w}] to=$tend\n"
            append t "meas tran ilh_$k avg i(vl$k) from=[expr {$b1-$w}] to=$b1\nmeas tran ill_$k avg i(vl$k) from=[expr {$tend-$w}] to=$tend\n"
            lappend vecs v(a$k)
        }
        append t "wrdata [file rootname $deck]_[string map {- m} $T].dat [join $vecs { }]\n"
    }
    append t ".endc\n.end\n"
    set f [open [file join $OUT $deck] w]; puts -nonewline $f $t; close $f
    return [list $recs $tend]
}
# A's reversal from the samples: for a rise from A's KICK_START crossing (10 %) on, the largest drop below
# A's running maximum; the edge recrosses when A falls back below 50 % after having crossed it (fall mirrored).
# Windows: the rise from T_START to half a hold after A's 50 % crossing (A settled, its fall not begun), the fall
# from there to the end.
# t, a: sample lists; t0..t1 the window; returns {reversal_V recrossed}
proc reversal {t a t0 t1 vl up} {
    global KICK_START
    set s [expr {$up ? 1.0 : -1.0}]
    set start [expr {$up ? $KICK_START*$vl : (1.0-$KICK_START)*$vl}]
    set half [expr {$vl/2.0}]
    set on 0; set m 0; set r 0; set crossed 0; set rx 0
    foreach ti $t ai $a {
        if {$ti < $t0 || $ti > $t1} continue
        if {!$on} {
            if {($up && $ai >= $start) || (!$up && $ai <= $start)} { set on 1; set m [expr {$s*$ai}] }
            continue
        }
        set v [expr {$s*$ai}]
        if {$v > $m} { set m $v }
        if {$m - $v > $r} { set r [expr {$m - $v}] }
        set past [expr {$up ? $ai > $half : $ai < $half}]
        if {$past} { set crossed 1 } elseif {$crossed} { set rx 1 }
    }
    return [list $r $rx]
}
# chain decks of every section (per section one deck, temps looped) written; returns dict deck -> info
# (at most CHAIN_GROUP variants per deck: every instance's edges set the time steps of the whole deck)
proc chain_make {tag variants vddls temps hold steps} {
    global SECTIONS CHAIN_GROUP
    set info [dict create]
    set names [dict keys $variants]
    foreach s $SECTIONS {
        for {set i 0} {$i < [llength $names]} {incr i $CHAIN_GROUP} {
            set sub [dict create]
            foreach vn [lrange $names $i [expr {$i+$CHAIN_GROUP-1}]] { dict set sub $vn [dict get $variants $vn] }
            set d ${tag}_${s}_[expr {$i/$CHAIN_GROUP}].sp
            dict set info $d [list $s $temps $hold {*}[chain_deck $d $s $sub $vddls $temps $hold $steps]]
        }
    }
    return $info
}
# parses chain decks: dict "vn sec T vl" -> figures: tr tf (s) cin_r cin_f (F) cref_r cref_f (F, the reference's
# reading) kick_r kick_f (fraction of VDDL) rx_r rx_f (0/1) e esw (J) ih il ilh ill (A) xh xl (V)
proc chain_read {out info} {
    global OUT METER_C VDDH T_START
    set res [dict create]
    dict for {d inf} $info {
        lassign $inf s temps hold recs tend
        set blocks [parse_blocks [dict get $out $d]]
        foreach T $temps {
            set vals [expr {[dict exists $blocks "$s $T"] ? [dict get $blocks "$s $T"] : {}}]
            set tt {}; set av [dict create]
            set df [file join $OUT [file rootname $d]_[string map {- m} $T].dat]
            if {[file exists $df]} {
                set f [open $df]; set txt [read $f]; close $f
                foreach line [split $txt \n] {
                    set w [regexp -all -inline {\S+} $line]
                    if {[llength $w] < 2} continue
                    lappend tt [lindex $w 0]
                    set i 0
                    foreach {ti vi} $w { dict lappend av $i $vi; incr i }
                }
                if {![info exists ::KEEP_DAT]} { file delete $df }
            }
            set i 0
            foreach r $recs {
                lassign $r k vn vl
                set x [dict create]
                foreach q {ta tfa tr tf xh xl ih il ilh ill xa1 xa2 xb1 xb2} { if {[dict exists $vals ${q}_$k]} { dict set x $q [dict get $vals ${q}_$k] } }
                set have 1
                foreach q {qa0 qa1 qa2 qr0 qr1 qr2 qh0 qh2 ql0 ql2 va0 va1 va2} {
                    if {[dict exists $vals ${q}_$k]} { dict set x $q [dict get $vals ${q}_$k] } else { set have 0 }
                }
                if {$have} {
                    set dv1 [expr {[dict get $x va1]-[dict get $x va0]}]; set dv2 [expr {[dict get $x va2]-[dict get $x va1]}]
                    if {abs($dv1) > 0.5*$vl && abs($dv2) > 0.5*$vl} {
                        foreach {n q0 q1 dv} [list cin_r qa0 qa1 $dv1 cin_f qa1 qa2 $dv2 cref_r qr0 qr1 $dv1 cref_f qr1 qr2 $dv2] {
                            dict set x $n [expr {([dict get $x $q1]-[dict get $x $q0])*$METER_C/$dv}]
                        }
                    }
                    dict set x e [expr {$METER_C*($VDDH*([dict get $x qh2]-[dict get $x qh0]) + $vl*([dict get $x ql2]-[dict get $x ql0]))}]
                    if {[dict exists $x ih] && [dict exists $x il] && [dict exists $x ilh] && [dict exists $x ill]} {
                        dict set x esw [expr {[dict get $x e] - $hold*($VDDH*(abs([dict get $x ih])+abs([dict get $x il]))\
                            + $vl*(abs([dict get $x ilh])+abs([dict get $x ill])))}]
                    }
                }
                if {[dict exists $av $i] && [dict exists $x ta] && [dict exists $x tfa]} {
                    set a [dict get $av $i]
                    lassign [reversal $tt $a $T_START [expr {[dict get $x ta]+$hold/2}] $vl 1] kr rxr
                    lassign [reversal $tt $a [expr {[dict get $x ta]+$hold/2}] $tend $vl 0] kf rxf
                    dict set x kick_r [expr {$kr/$vl}]; dict set x rx_r $rxr
                    dict set x kick_f [expr {$kf/$vl}]; dict set x rx_f $rxf
                }
                dict set res [list $vn $s $T $vl] $x
                incr i
            }
        }
    }
    return $res
}
# the chain deck's reference reading is CIN_REF within METER_TOL on both edges: list of bad readings
proc chain_meter_bad {res} {
    global CIN_REF METER_TOL
    set bad {}
    dict for {k x} $res {
        foreach q {cref_r cref_f} {
            if {![dict exists $x $q] || abs([dict get $x $q]-$CIN_REF) > $METER_TOL*$CIN_REF} {
                lappend bad "[join $k _]:$q=[expr {[dict exists $x $q] ? [dict get $x $q] : "NA"}]"
            }
        }
    }
    return $bad
}
# the chain meters' bad readings (cbad) as a verdict reason
proc chain_why {} { return [expr {[llength $::cbad] ? [list "chain charge meter off on the reference at [join [lrange $::cbad 0 4] ,]"] : {}}] }
# chain record judge: X switched (levels at the end of each hold), both delays and both Cin measured, X crossed
# 50 % exactly once per input edge (once_ok; the windows split where the chain's input starts to fall)
proc chain_ok {d} {
    global VDDH SWING_LO SWING_HI
    foreach q {tr tf xh xl cin_r cin_f kick_r kick_f} { if {![dict exists $d $q]} { return 0 } }
    return [expr {[dict get $d xh] >= $SWING_HI*$VDDH && [dict get $d xl] <= $SWING_LO*$VDDH && [once_ok $d]}]
}


# ---------------------------------------------------------------- energy per edge against the input slew (steps 3c, 4e)
# At each Liberty corner (SLEW_CORNERS: its section and VDDL, 27 C) the buffer bench with ideal ramps of the corner's
# fastest and slowest index_1 slew (20-80 %: full ramp = slew / 0.6), a hold of SLEW_HOLD after each ramp, X loaded
# with CLOAD; max step MAXSTEP, or MAXSTEP_SLOW for the slowest Liberty edge (T_SLOW_RAMP: the charge meters integrate
# the supplies, no X edge is read there). Writes the decks: returns dict {corner fast|slow} -> buf_make records.
proc slew_make {tag variants} {
    global SLEW_CORNERS SECTIONS T_HOLD SLEW_HOLD SWING_HI SWING_LO CLOAD T_REF MAXSTEP MAXSTEP_SLOW T_SLOW_RAMP
    set keep [list $SECTIONS $T_HOLD]
    set T_HOLD $SLEW_HOLD
    set recs [dict create]
    dict for {c cd} $SLEW_CORNERS {
        lassign $cd sec vl slews
        set SECTIONS [list $sec]
        foreach which {fast slow} s $slews {
            set tr [expr {$s*1e-9/($SWING_HI-$SWING_LO)}]
            set ms [expr {$tr >= $T_SLOW_RAMP*(1-1e-9) ? $MAXSTEP_SLOW : $MAXSTEP}]
            dict set recs [list $c $which] [buf_make $tag[string index $which 0] $variants [list $vl] [list $CLOAD] [list $T_REF] $tr $ms]
        }
    }
    lassign $keep SECTIONS T_HOLD
    return $recs
}
# reads them (out: run_decks' or run_merged's output): dict "vn corner" -> {er_fast ef_fast er_slow ef_slow ratio_r
# ratio_f ratio} (J, the ratios slowest over fastest, ratio the worse edge; a figure not measured: NA) and the meter
# readings as buf_read gives them ("meter ..." keys, for meters)
proc slew_read {out recs} {
    global T_HOLD SLEW_HOLD SWING_HI SWING_LO
    set keep $T_HOLD; set T_HOLD $SLEW_HOLD
    set res [dict create]; set m [dict create]
    dict for {cw rc} $recs {
        lassign $cw c which
        set s [lindex [dict get $::SLEW_CORNERS $c] 2 [expr {$which eq "fast" ? 0 : 1}]]
        set tr [expr {$s*1e-9/($SWING_HI-$SWING_LO)}]
        dict for {key d} [buf_read $out $rc] {
            if {[lindex $key 0] eq "meter"} { dict set m [concat $key $which] $d; continue }
            lassign [edge_energy $d $tr $SLEW_HOLD] er ef
            dict set res [list [lindex $key 0] $c] er_$which $er
            dict set res [list [lindex $key 0] $c] ef_$which $ef
        }
    }
    set T_HOLD $keep
    dict for {k x} $res {
        foreach e {r f} {
            set a [dict get $x e${e}_fast]; set b [dict get $x e${e}_slow]
            dict set res $k ratio_$e [expr {$a eq "NA" || $b eq "NA" || $a <= 0 ? "NA" : $b/$a}]
        }
        set rr [dict get $res $k ratio_r]; set rf [dict get $res $k ratio_f]
        dict set res $k ratio [expr {$rr eq "NA" || $rf eq "NA" ? "NA" : max($rr,$rf)}]
    }
    return [list $res $m]
}
# the energy per edge (J) of one bench record d with full ramp tr and hold: the supplies' charge from A's start of
# rise to its start of fall (rise) and from there to the end (fall), each less the static power of the state before
# A's 50 % point and of the state after it (ih/ilh: A high, il/ill: A low, over the last 10 % of each hold)
proc edge_energy {d tr hold} {
    global METER_C VDDH
    foreach q {qh0 qhm qh1 ql0 qlm ql1 ih il ilh ill vl} { if {![dict exists $d $q]} { return {NA NA} } }
    foreach q {qh0 qhm qh1 ql0 qlm ql1 ih il ilh ill vl} { set $q [dict get $d $q] }
    set p1 [expr {$VDDH*abs($ih) + $vl*abs($ilh)}]
    set p0 [expr {$VDDH*abs($il) + $vl*abs($ill)}]
    set er [expr {$METER_C*($VDDH*($qhm-$qh0) + $vl*($qlm-$ql0)) - $p0*$tr/2 - $p1*($tr/2+$hold)}]
    set ef [expr {$METER_C*($VDDH*($qh1-$qhm) + $vl*($ql1-$qlm)) - $p1*$tr/2 - $p0*($tr/2+$hold)}]
    return [list $er $ef]
}
# the worst slew-energy ratio of variant vn over the Liberty corners: {ratio corner} (NA when one was not measured)
proc slew_worst {res vn} {
    set w ""; set wc none
    dict for {c cd} $::SLEW_CORNERS {
        set r [expr {[dict exists $res [list $vn $c]] ? [dict get $res [list $vn $c] ratio] : "NA"}]
        if {$r eq "NA"} { return [list NA $c] }
        if {$w eq "" || $r > $w} { set w $r; set wc $c }
    }
    return [list [expr {$w eq "" ? "NA" : $w}] $wc]
}

# ---- step 4 of sizes sz (the sweep's pick, or -check's committed file), in global variables res4a-res4g: per section
# one deck of the buffer benches (merge_decks: 4a ideal edges at 27/50 C; 4b the same at COLD_TEMP (hold COLD_HOLD);
# 4c the slowest input edge pass 1; 4f its pass 2), two of the VDDL chain (4d at 27/50 C, 4e at COLD_TEMP with its own
# step control COLD_CHAIN_OPTS) and, per
# Liberty corner, one of the slew benches (4g: the energy per edge at the fastest and the slowest index_1 slew). 4b and
# 4f run among breakpoints (BP_DT_COLD apart over +- BP_WIN_COLD, BP_DT apart over +- BP_WIN) around X's edges of a pass 1 (`edges`; the sweep: {} = pass-1 runs
# of its own first; -check: the committed report's): at COLD_TEMP with its max step of COLD_MAXSTEP, X's sub-ns fall
# at sf 0.3 V (5 ms after A) was stepped over as in the slow-edge pass 1 (a 106 ns 'transition' once a flat extra source
# was in the netlist, 0.096 ns without: the edge sat at the step control's mercy)
proc lsclk_verify {sz edges} {
    global VDDLS CLOAD CMAX TEMPS T_REF T_SLOW_RAMP MAXSTEP_SLOW T_HOLD COLD_HOLD COLD_TEMP COLD_MAXSTEP BP_DT_COLD CHAIN_HOLD \
        CHAIN_COLD_HOLD CHAIN_STEPS res4a res4b res4c res4d res4e res4f res4g meter4g
    set fin [dict create final $sz]; set loads [list $CLOAD $CMAX]
    set ::BP_ALWAYS 1
    if {![llength $edges]} {
        # the sweep: pass 1 of the slowest edge and of the cold bench locate X's edges
        set recp [buf_make s4p $fin $VDDLS $loads [list $T_REF] $T_SLOW_RAMP $MAXSTEP_SLOW]
        set keep_hold $T_HOLD; set T_HOLD $COLD_HOLD
        set recq [buf_make s4q $fin $VDDLS $loads [list $COLD_TEMP] "" $COLD_MAXSTEP]
        set out [run_decks [concat [dict keys $recp] [dict keys $recq]]]
        set edges [pass1_edges [buf_read $out $recq]]
        set T_HOLD $keep_hold
        set edges [dict merge [pass1_edges [buf_read $out $recp]] $edges]
    }
    set ::edges $edges
    set ::wins [dict create]
    set bps [edge_windows $edges $T_REF]
    set keepw $::BP_WIN; set ::BP_WIN $::BP_WIN_COLD
    set bpc [edge_windows $edges $COLD_TEMP $BP_DT_COLD]
    set ::BP_WIN $keepw
    set rec4a [buf_make s4a $fin $VDDLS $loads $TEMPS]
    set keep_hold $T_HOLD; set T_HOLD $COLD_HOLD
    set rec4b [buf_make s4b $fin $VDDLS $loads [list $COLD_TEMP] "" $COLD_MAXSTEP $bpc]
    set T_HOLD $keep_hold
    set rec4c [buf_make s4c $fin $VDDLS $loads [list $T_REF] $T_SLOW_RAMP $MAXSTEP_SLOW]
    set rec4f [buf_make s4f $fin $VDDLS $loads [list $T_REF] $T_SLOW_RAMP $MAXSTEP_SLOW $bps]
    set rec4g [slew_make s4g $fin]
    unset ::BP_ALWAYS
    set inf4d [chain_make s4d $fin $VDDLS $TEMPS $CHAIN_HOLD $CHAIN_STEPS]
    set keep_opts $::CHAIN_OPTS; set ::CHAIN_OPTS $::COLD_CHAIN_OPTS
    set inf4e [chain_make s4e $fin $VDDLS [list $COLD_TEMP] $CHAIN_COLD_HOLD $CHAIN_STEPS]
    set ::CHAIN_OPTS $keep_opts
    set out4 [run_merged [list v [list $rec4a $rec4b $rec4c $rec4f] w [list $inf4d] x [list $inf4e] y [dict values $rec4g]]]
    set res4a [buf_read $out4 $rec4a]
    set T_HOLD $COLD_HOLD
    set res4b [buf_read $out4 $rec4b]
    set T_HOLD $keep_hold
    set res4c [buf_read $out4 $rec4c]
    set res4f [buf_read $out4 $rec4f]
    set res4d [chain_read $out4 $inf4d]
    set res4e [chain_read $out4 $inf4e]
    lassign [slew_read $out4 $rec4g] res4g meter4g
}
# the report lines of step 4 from res4a-res4g and SZ (run at global level: sets failed, cbad; the meter counts
# nmeter, ncmeter go on from the search's)
# one switch_ line of the verification report (steps 4a and 4b): X past both slew thresholds, transitions and
# energies measured at both loads; cold = 1 also needs X's edges among the second pass's breakpoints
# (edges_in_window). A pass updates the worst transition (maxs) and figures (worst_add); a fail joins `failed`.
proc switch_line {res s T V cold} {
    global CLOAD CMAX failed maxs
    set d  [dict get $res [list final $s $T $V $CLOAD]]
    set dm [dict get $res [list final $s $T $V $CMAX]]
    set sp [dict get $::corners::speeds $s]
    set ok [expr {[buf_judge $d] && [buf_judge $dm] && [dict exists $d e] && [dict exists $dm e]}]
    set tail ""
    if {$cold} {
        set rs [expr {[resolved [list final $s $T $V $CLOAD] $d] && [resolved [list final $s $T $V $CMAX] $dm]}]
        set ok [expr {$ok && $rs}]
        set tail " edges_in_window [expr {$rs ? "yes" : "no"}]"
    }
    r "switch_[cname $s $T $V] [expr {$ok ? "PASS" : "FAIL"}] nfet [dict get $sp nfet] pfet [dict get $sp pfet][figline $d $dm] istat_drift_pct [format %.2f [expr {min(100*[drift $d],1e6)}]]$tail"
    if {!$ok} { lappend failed [cname $s $T $V] } else { set maxs [expr {max($maxs,[dict get $d sr],[dict get $d sf],[dict get $dm sr],[dict get $dm sf])}]; worst_add $d }
}
proc lsclk_verify_report {} { uplevel #0 {
    foreach res [list $res4a $res4b $res4c $res4f $meter4g] { meters $res }
    set cbad [concat $cmeter_fails [chain_meter_bad $res4d] [chain_meter_bad $res4e]]
    incr ncmeter [expr {2*([dict size $res4d] + [dict size $res4e])}]

    set failed {}
    set cl [format %g [expr {$CLOAD*1e15}]]; set cm [format %g [expr {$CMAX*1e15}]]
    r "# step 4a: every sizing condition (VDDH $VDDH V, ideal [fmt [expr {$T_EDGE*1e6}]] us input edges, X loaded with $cl fF and $cm fF ="
    r "# corners::max_capacitance_pf): delay A(50 %) -> X(50 %), static current per input state (last 10 % of a [fmt [expr {$T_HOLD*1e6}]] us hold,"
    r "# drift against the 10 % before <= [expr {int($DRIFT_MAX*100)}] %), X 20-80 % transitions (limit X_TRAN = [fmt [expr {$X_TRAN*1e9}]] ns = corners::hd_max_transition_ns"
    r "# [fmt [expr {$HD_TRAN*1e9}]] ns / EXT_RATIO $EXT_RATIO, the cells/lsup extraction margin), energy per cycle = VDDH x Q(VDDH) + VDDL x Q(VDDL) over"
    r "# rise, hold, fall, hold (energy_switch = that less 2 holds of static power) from in-circuit charge meters (0 V source + unity"
    r "# CCCS into [fmt [expr {$METER_C*1e12}]] pF) that read a [fmt [expr {$CREF*1e15}]] fF capacitor within [fmt [expr {$METER_TOL*100}]] % in every deck and at every temperature"
    # the worst figures of the switch_ lines (the datasheet's schematic worst case): delay, energy per cycle and
    # static VDDH current at CLOAD, each as the switch_ lines print it
    set WORST [dict create tr 0 e 0 ih 0]
    proc worst_add {d} {
        dict set ::WORST tr [expr {max([dict get $::WORST tr],[dict get $d tr],[dict get $d tf])}]
        dict set ::WORST e  [expr {max([dict get $::WORST e],abs([dict get $d e]))}]
        dict set ::WORST ih [expr {max([dict get $::WORST ih],abs([dict get $d ih]),abs([dict get $d il]))}]
    }
    set maxs 0
    foreach s $SECTIONS { foreach T $TEMPS { foreach V $VDDLS { switch_line $res4a $s $T $V 0 }}}
    r "# step 4b: $COLD_TEMP C (schematic only; 0.3 V edges take milliseconds): hold [fmt [expr {$COLD_HOLD*1e3}]] ms, max step\
     [fmt [expr {$COLD_MAXSTEP*1e6}]] us, X's edges among breakpoints [fmt [expr {$BP_DT_COLD*1e9}]] ns apart over +- [fmt [expr {$BP_WIN_COLD*1e6}]] us around those of\
     a first pass (pass1_edges_*_m40C_* lines); pass = as step 4a (X past both slew thresholds, X 20-80 % transitions <= X_TRAN,"
    r "# static settled) with delays <= a quarter of this hold"
    set DELAY_MAX [expr {$COLD_HOLD/4.0}]
    set keep_hold $T_HOLD; set T_HOLD $COLD_HOLD
    foreach s $SECTIONS { foreach V $VDDLS { switch_line $res4b $s $COLD_TEMP $V 1 }}
    set T_HOLD $keep_hold
    set DELAY_MAX [expr {$T_HOLD/4.0}]
    r "worst_x_transition_ns [fmt [expr {$maxs*1e9}]] limit [fmt [expr {$X_TRAN*1e9}]] hd_limit [fmt [expr {$HD_TRAN*1e9}]] ext_ratio $EXT_RATIO"
    r "worst_delay_us [fmt [expr {[dict get $WORST tr]*1e6}]]"
    r "worst_energy_cycle_[format %g [expr {$CLOAD*1e15}]]fF_fJ [fmt [expr {[dict get $WORST e]*1e15}]]"
    r "worst_static_vddh_pA [fmt [expr {[dict get $WORST ih]*1e12}]]"
    r "# step 4c: the slowest input edge, corners::max_transition_ns = [fmt [expr {$T_SLOW*1e3}]] ms 20-80 % (full ramp\
     [fmt [expr {$T_SLOW_RAMP*1e3}]] ms), every section, $T_REF C, VDDL $VDDLS, X loaded with $cl and $cm fF; pass 1 (max step\
     [fmt [expr {$MAXSTEP_SLOW*1e6}]] us) locates X's edges, pass 2 measures them among breakpoints [fmt [expr {$BP_DT*1e9}]] ns apart over +-\
     [fmt [expr {$BP_WIN*1e6}]] us (the cells/lsup step-6 method); delays signed"
    r "slowslew_input_transition_ns [fmt [expr {$T_SLOW*1e9}]]"
    set maxss 0
    foreach s $SECTIONS { foreach V $VDDLS {
        set T $T_REF
        set d  [dict get $res4f [list final $s $T $V $CLOAD]]
        set dm [dict get $res4f [list final $s $T $V $CMAX]]
        set sp [dict get $::corners::speeds $s]
        set rs [expr {[resolved [list final $s $T $V $CLOAD] $d] && [resolved [list final $s $T $V $CMAX] $dm]}]
        set ok [expr {[slow_once $d] && [slow_once $dm] && [dict exists $d e] && [dict exists $dm e] && $rs}]
        set o1 [expr {[once_ok $d] && [once_ok $dm] && [once_ok [dict get $res4c [list final $s $T $V $CLOAD]]] && [once_ok [dict get $res4c [list final $s $T $V $CMAX]]]}]
        if {!$o1} { set ok 0 }
        r "slowslew_[cname $s $T $V] [expr {$ok ? "PASS" : "FAIL"}] nfet [dict get $sp nfet] pfet [dict get $sp pfet][figline $d $dm] edges_in_window [expr {$rs ? "yes" : "no"}] one_crossing_per_edge [expr {$o1 ? "yes" : "no"}]"
        if {!$ok} { lappend failed slowslew_[cname $s $T $V] } else { set maxss [expr {max($maxss,[dict get $d sr],[dict get $d sf],[dict get $dm sr],[dict get $dm sf])}] }
    }}
    r "worst_x_transition_slowslew_ns [fmt [expr {$maxss*1e9}]] limit [fmt [expr {$X_TRAN*1e9}]]"
    r "# step 4d: behind the VDDL driver chain (char/vddl_chain.sp: an ideal [fmt [expr {$CHAIN_IN_EDGE*1e6}]] us edge into 20 inverters on their own VDDL),"
    r "# X loaded with $cl fF + one sky130_fd_sc_hd__inv_1; hold [fmt [expr {$CHAIN_HOLD*1e3}]] ms at $TEMPS C, [fmt [expr {$CHAIN_COLD_HOLD*1e3}]] ms at $COLD_TEMP C, max step hold/$CHAIN_STEPS,"
    r "# step control CHAIN_OPTS ($CHAIN_OPTS) at $TEMPS C, COLD_CHAIN_OPTS ($COLD_CHAIN_OPTS) at $COLD_TEMP C."
    r "# cin = charge into A over A's edge / A's swing (A's meter; a copy of V(A) read [fmt [expr {$CIN_REF*1e15}]] fF through the same kind of meter within"
    r "# [fmt [expr {$METER_TOL*100}]] %: $ncmeter readings, [llength $cbad] off); kickback = A's largest reversal after its [expr {int($KICK_START*100)}] % crossing, % of VDDL;"
    r "# recross = A back through 50 % after crossing it; energy as step 4a (energy_switch less 2 holds of static power; at $COLD_TEMP C"
    r "# the static current has not settled within the [fmt [expr {$CHAIN_COLD_HOLD*1e3}]] ms hold, so energy_switch there is indicative only)"
    set CH {}
    foreach s $SECTIONS { foreach T [concat $TEMPS $COLD_TEMP] { foreach V $VDDLS {
        set x [dict get [expr {$T == $COLD_TEMP ? $res4e : $res4d}] [list final $s $T $V]]
        set ok [chain_ok $x]
        set line "chain_[cname $s $T $V] [expr {$ok ? "PASS" : "FAIL"}]"
        foreach {q lab k} {cin_r cin_rise_fF 1e15 cin_f cin_fall_fF 1e15 kick_r kickback_rise_pct 100 kick_f kickback_fall_pct 100 \
                tr delay_rise_us 1e6 tf delay_fall_us 1e6 e energy_cycle_fJ 1e15 esw energy_switch_fJ 1e15} {
            append line " $lab [expr {[dict exists $x $q] ? [fmt [expr {[dict get $x $q]*$k}]] : "NA"}]"
        }
        append line " dcd_us [expr {[dict exists $x tr] && [dict exists $x tf] ? [fmt [expr {abs([dict get $x tr]-[dict get $x tf])*1e6}]] : "NA"}]"
        append line " recross [expr {[dict exists $x rx_r] && [dict exists $x rx_f] ? ([dict get $x rx_r] || [dict get $x rx_f] ? "yes" : "no") : "NA"}]"
        append line " one_crossing_per_edge [expr {[once_ok $x] ? "yes" : "no"}]"
        r $line
        dict set CH [cname $s $T $V] $x
        if {!$ok} { lappend failed chain_[cname $s $T $V] }
    }}}

    # ---- step 4e: the energy per edge against the input slew at the Liberty corners
    r "# step 4e: energy per edge at each Liberty corner's fastest and slowest input slew (char/config.tcl index_1, 20-80 % of VDDL;"
    r "# ideal ramps, $T_REF C, X loaded with $cl fF, a [fmt [expr {$SLEW_HOLD*1e3}]] ms hold after each ramp = the Liberty bench's settle window): the"
    r "# supplies' charge over each edge's window less the static power of the states before and after A's 50 % point;"
    r "# ratio = slowest over fastest, the worse edge (the spec's $SLEW_RATIO_FIG, judged on the extraction's Liberty; here a schematic figure)"
    set SLEWW [dict create]
    dict for {c cd} $SLEW_CORNERS {
        lassign $cd sec vl slews
        set x [expr {[dict exists $res4g [list final $c]] ? [dict get $res4g [list final $c]] : {}}]
        set line "slew_energy_$c fast_slew_ns [fmt [lindex $slews 0]] slow_slew_ns [fmt [lindex $slews 1]]"
        foreach {q lab} {er_fast energy_rise_fast_fJ ef_fast energy_fall_fast_fJ er_slow energy_rise_slow_fJ ef_slow energy_fall_slow_fJ} {
            append line " $lab [expr {[dict exists $x $q] && [dict get $x $q] ne "NA" ? [fmt [expr {[dict get $x $q]*1e15}]] : "NA"}]"
        }
        foreach {q lab} {ratio_r ratio_rise ratio_f ratio_fall ratio ratio} {
            append line " $lab [expr {[dict exists $x $q] && [dict get $x $q] ne "NA" ? [format %.3f [dict get $x $q]] : "NA"}]"
        }
        r $line
        dict set SLEWW $c [expr {[dict exists $x ratio] ? [dict get $x ratio] : "NA"}]
    }

    # ---- the targets (cells/lsclk/spec.tcl) on these schematic figures: the worst over the conditions each
    # applies to (* = every condition of step 4d); cin, kickback, delay, dcd and energy behind the chain, static from step 4a
    r "# targets of cells/lsclk/spec.tcl on the schematic (the sign-off sim measures them again on the extraction): worst value"
    r "# over the conditions a target names (* = all [dict size $CH] chain conditions; lib = the Liberty corners, step 4e); static current ="
    r "# the largest of VDDH/VDDL x A=0/1"
    set misses {}
    foreach tg $TARGETS {
        lassign $tg fig cond op lim
        if {$cond eq "-"} { r "target_$fig - not a schematic figure (layout)"; continue }
        set worst ""; set wc ""
        if {$fig eq $SLEW_RATIO_FIG} {
            dict for {c v} $SLEWW {
                if {![llength [target_of $fig $c]]} continue
                if {$v eq "NA"} { set worst NA; set wc $c; break }
                if {$worst eq "" || $v > $worst} { set worst $v; set wc $c }
            }
        }
        dict for {c x} [expr {$fig eq $SLEW_RATIO_FIG ? {} : $CH}] {
            if {$cond ne "*" && $c ne $cond} continue
            lassign [split $c _] s tp
            set v NA
            switch -- $fig {
                cin_fF { if {[dict exists $x cin_r] && [dict exists $x cin_f]} { set v [expr {max([dict get $x cin_r],[dict get $x cin_f])*1e15}] } }
                kickback_pct { if {[dict exists $x kick_r] && [dict exists $x kick_f]} {
                    set v [expr {100*max([dict get $x kick_r],[dict get $x kick_f])}]
                    if {[dict get $x rx_r] || [dict get $x rx_f]} { set v 1e9 } } }
                delay_us { if {[dict exists $x tr] && [dict exists $x tf]} { set v [expr {max([dict get $x tr],[dict get $x tf])*1e6}] } }
                dcd_us { if {[dict exists $x tr] && [dict exists $x tf]} { set v [expr {abs([dict get $x tr]-[dict get $x tf])*1e6}] } }
                energy_fJ { if {[dict exists $x esw]} { set v [expr {[dict get $x esw]*1e15}] } }
                static_pA {
                    regexp {^(\w+)_(\d+)C_1v80_(\d)v(\d+)$} $c -> s3 t3 v1 v2
                    set d [dict get $res4a [list final $s3 [scan $t3 %d] [expr {$v1 + $v2/100.0}] $CLOAD]]
                    if {[dict exists $d ih] && [dict exists $d il] && [dict exists $d ilh] && [dict exists $d ill]} {
                        set v [expr {1e12*max(abs([dict get $d ih]),abs([dict get $d il]),abs([dict get $d ilh]),abs([dict get $d ill]))}] }
                }
            }
            if {$v eq "NA"} { set worst NA; set wc $c; break }
            if {$worst eq "" || $v > $worst} { set worst $v; set wc $c }
        }
        if {$worst eq ""} { set worst NA; set wc none }
        set met [target_ok $fig $cond $worst]
        r "target_$fig [expr {$met ? "met" : "MISSED"}] worst [expr {$worst eq "NA" ? "NA" : ($worst >= 1e9 ? "recrossed" : [fmt $worst])}] at $wc limit $op $lim"
        if {!$met} { lappend misses $fig }
    }
    r "targets_missed [expr {[llength $misses] ? [join $misses ,] : "none"}]"
    r "meter_reference_fF [fmt [expr {$CREF*1e15}]] meter_readings $nmeter meter_failures [llength $meter_fails] chain_meter_readings $ncmeter chain_meter_failures [llength $cbad]"
    r "cell_gate_area_um2 [format %.3f [area $SZ]]"
    set wmax 0
    dict for {m p} $SZ { set wmax [expr {max($wmax,[dict get $p w])}] }
    r "max_device_w_um $wmax"
    r "layout_limits nf $LAY_NF_MIN-$LAY_NF_MAX w_per_finger_min $LAY_W_MIN buffer_nfets [join $LAY_BUF_N ,] buffer_nfet_w_per_finger_max $LAY_BUF_NWF_MAX\
 pfet_w_per_finger_max $LAY_PWF_MAX lvt_only [join $LAY_LVT ,] lvt_w_per_finger_max $LAY_LVT_WF_MAX buffer_pfets_hvt [join $LAY_BUF_P ,]\
 flavours [join [lmap {m f} $LAY_FLAVOUR {list $m=$f}] ,] one_w_per_stack [join [lmap s $LAY_STACKS {join $s =}] ,]\
 top_nfets [join $LAY_TOP_N ,] top_nfet_w_per_finger_max $LAY_TOP_NWF_MAX one_finger [join $LAY_NF_ONE ,] two_fingers [join $LAY_NF_TWO ,]\
 cascodes [join $LAY_CASC ,] cascode_w_per_finger_max $LAY_CASC_WF_MAX top_lvt [join $LAY_TOPLVT =] top_lvt_w_per_finger_max $LAY_TOPLVT_WF_MAX\
 one_diffusion [join [lmap s $LAY_PAIRS {join $s =}] ,]"
    set lw [lay_why $SZ]
    r "layout_limits_met [expr {[llength $lw] ? "no" : "yes"}][expr {[llength $lw] ? " past [join $lw {; }]" : ""}]"
    edges_lines $edges
}}
# the charge-meter readings of a bench result counted (nmeter) and the bad ones kept (meter_fails)
set meter_fails {}
set nmeter 0
proc meters {res} { incr ::nmeter [meters_of [list $res]] }
# ---------------------------------------------------------------- the -cases mode: every judge on synthetic records
# TSV: name judge fields expect; judge = fast (buf_judge: 1 us edges at 27/50 C), slow (slow_judge: the slowest
# input edge), cold (buf_judge at COLD_TEMP with its longer delay limit), chain (chain_ok),
# target:<figure>:<condition> (the target of cells/lsclk/spec.tcl; fields: value, and rx for kickback), or layout
# (fits: the layout limits LAY_* on the reference sizes REF with the fields' changes, DEV.key=value, key dev w l nf;
# no fields: REF itself); fields = k=v pairs separated by spaces (NA = not measured)
if {[info exists CASES]} {
    set DELAY_MAX_COLD [expr {$COLD_HOLD/4.0}]
    set out {}; set fails {}; set n 0
    set f [open $CASES]
    foreach line [split [read $f] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] name jd fields expect
        set d [dict create]
        foreach kv $fields { lassign [split $kv =] k v; if {$v ne "NA"} { dict set d $k $v } }
        switch -glob -- $jd {
            fast  { set ok [buf_judge $d] }
            slow  { set ok [slow_once $d] }
            cold  { set DELAY_MAX $DELAY_MAX_COLD; set ok [buf_judge $d]; set DELAY_MAX [expr {$T_HOLD/4.0}] }
            chain { set ok [chain_ok $d] }
            layout {
                set sz [lsclk_build $REF]
                dict for {k v} $d {
                    if {![regexp {^(\w+)\.(dev|w|l|nf)$} $k -> m q] || ![dict exists $sz $m]} { error "case $name: field $k" }
                    dict set sz $m $q $v
                }
                set ok [fits $sz]
            }
            target:* {
                lassign [split $jd :] - fig cond
                set v [expr {[dict exists $d value] ? [dict get $d value] : "NA"}]
                set ok [target_ok $fig $cond $v]
                if {$fig eq "kickback_pct" && (![dict exists $d rx] || [dict get $d rx])} { set ok 0 }
            }
            default { error "case $name: judge $jd" }
        }
        set got [expr {$ok ? "PASS" : "FAIL"}]
        incr n
        lappend out "case_$name [expr {$got eq $expect ? "ok" : "WRONG"}] judge $jd verdict $got expect $expect"
        if {$got ne $expect} { lappend fails $name }
    }
    close $f
    lappend out "# judges: X >= [fmt [expr {$SWING_HI*$VDDH}]] V after the high hold, <= [fmt [expr {$SWING_LO*$VDDH}]] V after the low hold;\
 delays <= [fmt $DELAY_MAX] s (fast), <= [fmt $DELAY_MAX_COLD] s (cold), none (slow); static drift <= [expr {int($DRIFT_MAX*100)}] %;\
 X 20-80 % transitions <= [fmt $X_TRAN] s (fast, slow, cold); chain: X switched, delays, Cin and A's reversal measured;\
 X crosses 50 % exactly once per input edge (slow, chain);\
 targets: cells/lsclk/spec.tcl [join $TARGETS {; }] (kickback also: A never recrosses 50 %; lib = the Liberty corners\
 [join [dict keys $::corners::liberty] {, }]); layout: nf $LAY_NF_MIN-$LAY_NF_MAX, w/nf >= $LAY_W_MIN, buffer nfets\
 [join $LAY_BUF_N ,] w/nf <= $LAY_BUF_NWF_MAX, pfets w/nf <= $LAY_PWF_MAX, lvt only [join $LAY_LVT ,] (w/nf <= $LAY_LVT_WF_MAX),\
 buffer pfets [join $LAY_BUF_P ,] pfet_01v8_hvt, [join [lmap {m f} $LAY_FLAVOUR {list $m $f}] {, }], one W per stack [join [lmap s $LAY_STACKS {join $s =}] {, }],\
 top-row nfets [join $LAY_TOP_N ,] w/nf <= $LAY_TOP_NWF_MAX, one finger [join $LAY_NF_ONE ,], two fingers [join $LAY_NF_TWO ,], cascodes\
 [join $LAY_CASC ,] w/nf <= $LAY_CASC_WF_MAX, [join $LAY_TOPLVT =] one w/nf <= $LAY_TOPLVT_WF_MAX, one W and flavour [join [lmap s $LAY_PAIRS {join $s =}] {, }]"
    lappend out "cases $n"
    if {$n == 0} { lappend fails "no cases" }
    lappend out [expr {[llength $fails] ? "RESULT FAIL [join $fails ,]" : "RESULT PASS"}]
    set f [open [file join $OUT switch_cases.rpt] w]; puts $f [join $out \n]; close $f
    exit 0
}

if {$CHECKING} {
    # step 4 alone on the committed sizes (make check; the full sweep is make sizing): RPT_DIR/check.rpt
    lassign [check_head lsclk_1 "step 4"] SZ edges
    set ncmeter 0; set cmeter_fails {}
    lsclk_verify $SZ $edges
    lsclk_verify_report
    check_tail $::edges $res4c [verdict_why $SZ [chain_why]]
}

# ================================================================ main
if {[lsearch -exact $argv -out] < 0} { set OUT [file join $TOP build sizing_lsclk]; file mkdir $OUT
    file copy -force [file join $TOP tech spiceinit] [file join $OUT .spiceinit] }
set t_start [clock milliseconds]
set rpt {}
proc r {args} { lappend ::rpt [join $args " "]; set f [open [file join $::OUT sizing.rpt.partial] a]; puts $f [join $args " "]; close $f }
file delete [file join $OUT sizing.rpt.partial]

# ---- step 1: Ion/Ioff against L, knee per flavour (the engine's decks, this cell's geometries)
step1
r "# lsclk_1 sizing sweep: cells/lsclk/sweep.tcl ($METHOD)"
r "# step 1: Ion/Ioff against L, tt ${T_REF} C, W=$W_REF um, Ion at Vgs=Vds=V, Ioff at Vgs=0, Vds=V, body at source;"
r "# knee = smallest L reaching [expr {int($KNEE_FRAC*100)}] % of the best ratio for L <= $L_CAP um; 'floor' = Ioff under\
 [fmt $I_FLOOR] A (gmin floor). Full table: ionioff.tsv"
knee_lines [list $VDDL_LOW $VDDH]
artefact_lines

# ---- step 2: VDDL inverter candidates (MNA lvt nfet, MPA standard-Vt pfet) from the leakage balance
set INV_NL {0.15 0.18 0.25 0.35 0.5 0.75}        ;# MNA L (W = WMIN): up to the lvt 0.3 V knee
set INV_PC {{0.42 1} {0.84 1} {0.84 2}}           ;# MPA W nf
set INV_PL {0.15 0.18}                           ;# MPA L: pfet_01v8 at 0.3 V gives 0.3-2 nA at 0.15-0.18, < 0.16 nA
                                                 ;# from 0.25 on (step 1): AB, MN2's gate, would rise over microseconds
set ncand 0
set INVS {}
foreach pc $INV_PC { foreach pL $INV_PL {
    lassign $pc pW pnf
    set p [list pfet_01v8 $pL $pW $pnf]
    if {![clean {*}$p]} continue
    foreach nL $INV_NL {
        set n [list nfet_01v8_lvt $nL $WMIN 1]
        if {![clean {*}$n]} continue
        incr ncand
        set sc [inv_score $n $p]
        if {$sc >= $INV_MIN_RATIO} { lappend INVS [list $sc $n $p [expr {$WMIN*$nL + $pW*$pL}]]; break }
    }
}}
set INVS [lsort -real -index 3 $INVS]
r "# step 2: VDDL inverter: min(Ion_n/Ioff_p, Ion_p/Ioff_n) at the worst of [llength $SECTIONS] sections x $TEMPS C x VDDL $VDDLS\
 ($ncand clean pairs: MNA nfet_01v8_lvt W $WMIN L $INV_NL, MPA pfet_01v8 W/nf [join $INV_PC ,] L $INV_PL);"
r "# the on device holds the output within kT/q ln(ratio/(ratio-1)) of its rail against the off one: ratio >= $INV_MIN_RATIO keeps AB"
r "# within 19 mV (50 C) of VDDL or ground; per MPA geometry the shortest MNA reaching it (the smallest gate area)"
foreach c $INVS {
    lassign $c sc n p a
    r "inverter_candidate nfet [join $n /] pfet [join $p /] worst_ratio [format %.2f $sc] gate_area_um2 [format %.4f $a]\
 Ion_p_nA_tt_0.3V [fmt [expr {1e9*[cur tt $T_REF $VDDL_LOW {*}$p on]}]]"
}


# ---- step 3: transient search (tt 27 C; the cell at VDDL 0.3 and 0.5 V, 1 us input edges, and behind the chain)
set nsd nfet_01v8; set phv pfet_01v8_hvt; set pst pfet_01v8; set nlvt nfet_01v8_lvt
set LKN $KNEE($nsd,$VDDH); set LKP $KNEE($phv,$VDDH)
set BUF_MARGIN 0.8                               ;# step 3c reads X in one pass (max step MAXSTEP_SLOW): a buffer candidate is
                                                 ;# picked only with X's transition <= BUF_MARGIN x X_TRAN, a margin against
                                                 ;# step 4 (pass 2 among breakpoints), which decides
set SLOW_SECTIONS {ss sf}                        ;# the slowest X edges with the slowest input edge (the earlier form's runs)
set CIN_SECTIONS {ff fs}; set CIN_TEMP 50; set CIN_HOLD 100e-6   ;# step 3a: where A's capacitance peaked (the fast pfet)
set CIN_OPTS "gmin=1e-18 method=gear reltol=1e-4" ;# those Cin runs read no sub-ns edge: A's charge moved < 1e-5 against EDGE_OPTS
set CIN_GROUP 6                                  ;# variants per Cin deck (18 in one deck took twice the time of 2 x 9: every instance
                                                 ;# sets the time steps of the whole deck)
set MN1_LS  {0.15 0.2 0.25}                      ;# MN1 L, W = WMIN: A's load; the lvt 0.3 V current per um rises with L from
                                                 ;# 0.15 (halo) while the gate area on A grows
set MNK1_CONF {{0.42 1} {0.84 1} {1.12 1}}       ;# the input cascode MNK1 (nfet_01v8_lvt, L LMIN, gate VDDL: not on A) W nf
set MNK_CONF {{1.12 2} {1.68 2} {2.24 2}}        ;# stage 1's cascode MNK (nfet_01v8_lvt, L LMIN, gate VDDL: not on A) W nf
set MP1_LS  {1.0 1.25 1.5}                       ;# MP1 L (pfet_01v8 W WMIN): K = MP2/MP1 = 8, 10, 12 with MP2 1.68/0.5 x 2
set MP3_LS  {0.75 1.0}                           ;# MP3 L (pfet_01v8_hvt W WMIN; hvt W 0.42 at L 0.35-0.5: bin artefacts)
set MPA3_LS {0.75 1.0 1.5 2.0}                   ;# the S3/S4 latch keeper MPA3 L (pfet_01v8_hvt W WMIN: a keeper against nA)
set COND0 [cname tt $T_REF $VDDL_LOW]             ;# the target condition
set COLD_SEARCH_SECTIONS {ss sf fs}              ;# step 3's cold conditions (COLD_TEMP, VDDL_LOW): where the committed starting
                                                 ;# point's 0.3 V delays were the longest (pass 1 of step 4b: fs rise 9.95 ms, sf
                                                 ;# fall 5.88 ms, ss rise 5.15 ms against a limit of 10 ms)
# the reference geometries while a coordinate is searched (REF, then each step's pick); CH: variant -> its changes
set CUR $REF
set CH [dict create]
# the sizes of variant vn with changes ch (device -> {flavour L W nf}) on CUR
proc variant {vn ch} {
    dict set ::CH $vn $ch
    set g $::CUR
    dict for {m x} $ch { dict set g $m $x }
    return [lsclk_build $g]
}
# a pick's changes made the reference
proc take {vn} { dict for {m x} [dict get $::CH $vn] { dict set ::CUR $m $x } }
proc geo {m} { return [dict get $::CUR $m] }
proc gs {g} { return [join $g /] }
proc search_run {tag vars chain} {
    global SECTIONS VDDLS VDDL_LOW CLOAD T_REF CHAIN_HOLD CHAIN_STEPS COLD_SEARCH_SECTIONS COLD_TEMP COLD_HOLD COLD_MAXSTEP \
        CIN_SECTIONS CIN_TEMP CIN_HOLD T_HOLD EDGE_OPTS CIN_OPTS GROUP CIN_GROUP
    set keep $SECTIONS; set SECTIONS {tt}
    set decks {}
    if {$chain} {
        set info [chain_make $tag $vars [list $VDDL_LOW] [list $T_REF] $CHAIN_HOLD $CHAIN_STEPS]
        lappend decks {*}[dict keys $info]
    } else {
        set rec [buf_make $tag $vars $VDDLS [list $CLOAD] [list $T_REF]]
        # A's capacitance also where it is largest (fast devices, 50 C: step 4d of earlier runs), short holds
        set SECTIONS $CIN_SECTIONS
        set keepc [list $T_HOLD $EDGE_OPTS $GROUP]
        set T_HOLD $CIN_HOLD; set EDGE_OPTS $CIN_OPTS; set GROUP $CIN_GROUP
        set recc [buf_make ${tag}cin $vars $VDDLS [list $CLOAD] [list $CIN_TEMP]]
        lassign $keepc T_HOLD EDGE_OPTS GROUP
        lappend decks {*}[dict keys $rec] {*}[dict keys $recc]
    }
    # the cold search conditions (step 4b's bench, one pass): the candidate must switch there within step 4b's delay limit
    set SECTIONS $COLD_SEARCH_SECTIONS
    set keeph $T_HOLD; set T_HOLD $COLD_HOLD
    set recq [buf_make ${tag}q $vars [list $VDDL_LOW] [list $CLOAD] [list $COLD_TEMP] "" $COLD_MAXSTEP]
    set T_HOLD $keeph
    lappend decks {*}[dict keys $recq]
    set out [run_decks $decks]
    if {$chain} {
        set res [chain_read $out $info]
        set bad [chain_meter_bad $res]
        if {[llength $bad]} { lappend ::cmeter_fails {*}$bad }
        incr ::ncmeter [expr {2*[dict size $res]}]
    } else {
        set res [buf_read $out $rec]
        meters $res
        set T_HOLD $CIN_HOLD
        set rc [buf_read $out $recc]
        set T_HOLD $keeph
        meters $rc
        set res [dict merge $res $rc]
    }
    set T_HOLD $COLD_HOLD
    set rq [buf_read $out $recq]
    set T_HOLD $keeph
    meters $rq
    set res [dict merge $res $rq]
    set SECTIONS $keep
    return $res
}
# the figures of a variant at the target conditions and its target misses: {ok misses energy_J line}
# (ok = switched at both VDDL); ideal-edge records: Cin over the ramp, static, energy; chain records: all targets
proc search_eval {vn res chain} {
    global T_REF VDDL_LOW VDDLS CLOAD METER_C
    set ok 1; set miss {}; set line ""; set E 1e99
    foreach V [expr {$chain ? $VDDL_LOW : $VDDLS}] {
        set c [cname tt $T_REF $V]
        if {$chain} {
            set d [dict get $res [list $vn tt $T_REF $V]]
            if {![chain_ok $d] || ![dict exists $d esw]} { set ok 0; append line " switch_${V}V no"; continue }
            set cin [expr {max([dict get $d cin_r],[dict get $d cin_f])*1e15}]
            set kk [expr {100*max([dict get $d kick_r],[dict get $d kick_f])}]
            if {![target_ok kickback_pct $c $kk] || [dict get $d rx_r] || [dict get $d rx_f]} { lappend miss kick_$V }
            append line " kickback_${V}V_pct [fm $kk]"
        } else {
            set d [dict get $res [list $vn tt $T_REF $V $CLOAD]]
            if {![judge $d] || ![dict exists $d esw] || ![dict exists $d qa2]} { set ok 0; append line " switch_${V}V no"; continue }
            set cin [expr {1e15*$METER_C*max([dict get $d qa1]-[dict get $d qa0],[dict get $d qa1]-[dict get $d qa2])/$V}]
            foreach s $::CIN_SECTIONS {
                set dc [dict get $res [list $vn $s $::CIN_TEMP $V $CLOAD]]
                if {![dict exists $dc qa2]} { set ok 0; continue }
                set cin [expr {max($cin,1e15*$METER_C*max([dict get $dc qa1]-[dict get $dc qa0],[dict get $dc qa1]-[dict get $dc qa2])/$V)}]
            }
        }
        if {![target_ok cin_fF $c $cin]} { lappend miss cin_$V }
        set st [expr {max(abs([dict get $d ih]),abs([dict get $d il]),abs([dict get $d ilh]),abs([dict get $d ill]))*1e12}]
        if {![target_ok static_pA $c $st]} { lappend miss static_$V }
        append line " cin_${V}V_fF [fm $cin] static_max_${V}V_pA [fm $st]"
        if {$V == $VDDL_LOW} {
            set E [expr {[dict get $d esw]*1e15}]
            set dl [expr {max([dict get $d tr],[dict get $d tf])*1e6}]
            set dcd [expr {abs([dict get $d tr]-[dict get $d tf])*1e6}]
            set fl [list energy_fJ $E]
            if {$chain} { lappend fl delay_us $dl dcd_us $dcd }
            foreach {f v} $fl { if {![target_ok $f $c $v]} { lappend miss $f } }
            append line " delay_rise_us [fm [dict get $d tr] 1e6] delay_fall_us [fm [dict get $d tf] 1e6] energy_switch_fJ [fm $E]"
        }
    }
    # the cold search conditions: switched (step 4b's judge but X's transitions, which need its second pass) with delays
    # within a quarter of COLD_HOLD
    set keepd $::DELAY_MAX; set ::DELAY_MAX [expr {$::COLD_HOLD/4.0}]
    set wd 0; set wc ""
    foreach s $::COLD_SEARCH_SECTIONS {
        set d [dict get $res [list $vn $s $::COLD_TEMP $VDDL_LOW $CLOAD]]
        if {![judge $d]} { set ok 0; append line " switch_[cname $s $::COLD_TEMP $VDDL_LOW] no"; continue }
        set dl [expr {max([dict get $d tr],[dict get $d tf])}]
        if {$dl > $wd} { set wd $dl; set wc [cname $s $::COLD_TEMP $VDDL_LOW] }
    }
    set ::DELAY_MAX $keepd
    append line " delay_cold_max_us [fm $wd 1e6] at $wc"
    if {!$ok} { set E 1e99 }
    return [list $ok $miss $E $line]
}
# the variants (variant -> sizes) a search step may use: none with a device on a model-bin artefact (step 1) or past the
# layout limits (each skipped one reported)
proc usable {vars} {
    set use [dict create]
    dict for {vn sz} $vars {
        set c 1
        dict for {m p} $sz { if {![clean [dict get $p dev] [dict get $p l] [dict get $p w] [dict get $p nf]]} { set c 0 } }
        if {!$c} { r "candidate_$vn skipped: a device on a model-bin artefact"; continue }
        if {![fits $sz]} { r "candidate_$vn skipped: past the layout limits ([join [lay_why $sz] {; }])"; continue }
        dict set use $vn $sz
    }
    return $use
}
# runs and reports one search step: rows {vn ok nmisses energy_fJ area misses}; extra: dict vn -> misses found before
# (added to the count); variants with a device on a model-bin artefact (step 1) or past the layout limits are never used
proc search_rows {tag title vars chain {extra {}}} {
    set use [usable $vars]
    set res [search_run $tag $use $chain]
    r "# $title ([dict size $use] variants)"
    set rows {}
    dict for {vn sz} $use {
        lassign [search_eval $vn $res $chain] ok miss E line
        if {[dict exists $extra $vn]} { set miss [concat [dict get $extra $vn] $miss] }
        r "candidate_$vn switched [expr {$ok ? "yes" : "no"}] misses [expr {[llength $miss] ? [join $miss ,] : "none"}]$line gate_area_um2 [format %.3f [area $sz]]"
        lappend rows [list $vn $ok [llength $miss] $E [area $sz] $miss]
    }
    return $rows
}
# pick: switched, fewest target misses, lowest energy (within COST_TIE the smallest gate area)
proc choose {rows} {
    global COST_TIE
    set best ""
    foreach row [lsort -integer -decreasing -index 1 [lsort -integer -index 2 [lsort -real -index 3 $rows]]] {
        lassign $row vn ok nm E a
        if {$best eq ""} { set best $row; continue }
        lassign $best bvn bok bnm bE ba
        if {$ok == $bok && $nm == $bnm && $E <= $COST_TIE*$bE && $a < $ba} { set best $row }
    }
    return [lindex $best 0]
}
proc search_pick {tag title vars chain} { return [choose [search_rows $tag $title $vars $chain]] }
# one step of the buffer search (3c): each candidate (vars: variant -> sizes) with the slowest input edge, one pass, at
# SLOW_SECTIONS, T_REF, VDDL_LOW, and with step 4b's cold bench in two passes at COLD_SEARCH_SECTIONS, COLD_TEMP, VDDL_LOW,
# X into CMAX: pass = X crossed 50 % once per slowest input edge, switched at both and its 20-80 % transitions <= X_TRAN
# (buffer_candidate_ lines; the sharpening stage at the VDDH knees gave X a 0.58 ns fall into 50 fF at ss -40 C 0.3 V,
# 0.34 ns at most with the slowest edge at 27 C); the slew benches at the Liberty corners (the slew-energy ratio, a miss
# past the spec's limit); then behind the chain (search_rows). A candidate is picked only when it passed with X's
# transition <= BUF_MARGIN x X_TRAN; among those, fewest misses, lowest energy, then smallest gate area (choose)
proc buffer_step {tag title vars} {
    global SECTIONS SLOW_SECTIONS VDDL_LOW CMAX T_REF T_SLOW_RAMP MAXSTEP_SLOW X_TRAN BUF_MARGIN SLEW_RATIO_FIG
    set use [usable $vars]
    global COLD_SEARCH_SECTIONS COLD_TEMP COLD_HOLD COLD_MAXSTEP BP_WIN_COLD BP_DT_COLD T_HOLD DELAY_MAX
    set keep $SECTIONS; set SECTIONS $SLOW_SECTIONS
    set recs [buf_make ${tag}x $use [list $VDDL_LOW] [list $CMAX] [list $T_REF] $T_SLOW_RAMP $MAXSTEP_SLOW]
    # the cold conditions as step 4b judges them: 1 us edges, hold COLD_HOLD, pass 1 (X's edges located), then pass 2
    # among breakpoints BP_DT_COLD apart over +- BP_WIN_COLD around them
    set SECTIONS $COLD_SEARCH_SECTIONS
    set keeph $T_HOLD; set T_HOLD $COLD_HOLD
    set ::BP_ALWAYS 1
    set recc1 [buf_make ${tag}c $use [list $VDDL_LOW] [list $CMAX] [list $COLD_TEMP] "" $COLD_MAXSTEP]
    unset ::BP_ALWAYS
    set T_HOLD $keeph; set SECTIONS $keep
    set srecs [slew_make ${tag}y $use]
    set out [run_decks [concat [dict keys $recs] [dict keys $recc1] [join [lmap rc [dict values $srecs] {dict keys $rc}]]]]
    set res [buf_read $out $recs]
    meters $res
    lassign [slew_read $out $srecs] sres smet
    meters $smet
    set T_HOLD $COLD_HOLD
    set resc1 [buf_read $out $recc1]
    meters $resc1
    set ::wins [dict create]
    set keepw $::BP_WIN; set ::BP_WIN $BP_WIN_COLD
    set bpc [edge_windows [pass1_edges $resc1] $COLD_TEMP $BP_DT_COLD]
    set ::BP_WIN $keepw
    set SECTIONS $COLD_SEARCH_SECTIONS
    set ::BP_ALWAYS 1
    set recc2 [buf_make ${tag}w $use [list $VDDL_LOW] [list $CMAX] [list $COLD_TEMP] "" $COLD_MAXSTEP $bpc]
    unset ::BP_ALWAYS
    set resc [buf_read [run_decks [dict keys $recc2]] $recc2]
    set T_HOLD $keeph; set SECTIONS $keep
    meters $resc
    r "# $title; slowest input edge ([fmt [expr {$::T_SLOW*1e3}]] ms 20-80 %, one pass, max step [fmt [expr {$MAXSTEP_SLOW*1e6}]] us) at $SLOW_SECTIONS\
 $T_REF C $VDDL_LOW V, and step 4b's cold bench (1 us edges, two passes) at $COLD_SEARCH_SECTIONS $COLD_TEMP C $VDDL_LOW V, X load\
 [fmt [expr {$CMAX*1e15}]] fF: pass = X crosses 50 % once per slowest input edge, switches at both (cold: step 4b's judge, edges\
 resolved) and its 20-80 % transitions <= X_TRAN ([fmt [expr {$X_TRAN*1e9}]] ns); slew_energy_ratio = energy per edge at the slowest over the fastest index_1 slew, the worse edge and\
 Liberty corner (step 4e's bench; a miss past the spec's limit); ([dict size $use] candidates)"
    set extra [dict create]; set elig [dict create]
    dict for {vn sz} $use {
        set w 0; set o 1; set sw 1
        foreach s $SLOW_SECTIONS {
            set d [dict get $res [list $vn $s $T_REF $VDDL_LOW $CMAX]]
            if {![slow_once $d]} { set sw 0 }
            if {![once_ok $d]} { set o 0 }
            foreach q {sr sf} { set w [expr {[dict exists $d $q] ? max($w,[dict get $d $q]) : 1e99}] }
        }
        # the cold conditions (step 4b's judge with its delay limit, X's edges resolved in pass 2)
        set keepd $DELAY_MAX; set DELAY_MAX [expr {$COLD_HOLD/4.0}]
        set wc 0; set cw 1
        foreach s $COLD_SEARCH_SECTIONS {
            set key [list $vn $s $COLD_TEMP $VDDL_LOW $CMAX]
            set d [dict get $resc $key]
            if {![buf_judge $d] || ![resolved $key $d]} { set cw 0 }
            foreach q {sr sf} { set wc [expr {[dict exists $d $q] ? max($wc,[dict get $d $q]) : 1e99}] }
        }
        set DELAY_MAX $keepd
        set pass [expr {$sw && $cw && max($w,$wc) <= $X_TRAN}]
        set w27 $w; set w [expr {max($w,$wc)}]
        lassign [slew_worst $sres $vn] ratio rc
        if {![target_ok $SLEW_RATIO_FIG lib $ratio]} { dict set extra $vn [list $SLEW_RATIO_FIG] }
        dict set elig $vn [expr {$pass && $w <= $BUF_MARGIN*$X_TRAN}]
        r "buffer_candidate_$vn pass $pass worst_x_transition_ns [fmt [expr {$w*1e9}]] slowest_edge_x_transition_ns [fmt [expr {$w27*1e9}]]\
 cold_x_transition_ns [fmt [expr {$wc*1e9}]] cold_switched [expr {$cw ? "yes" : "no"}] one_crossing_per_edge [expr {$o ? "yes" : "no"}]\
 slew_energy_ratio [expr {$ratio eq "NA" ? "NA" : [format %.3f $ratio]}] at $rc gate_area_um2 [format %.3f [area $sz]]"
    }
    set rows [search_rows $tag "$title: behind the VDDL chain, tt $T_REF C VDDL $VDDL_LOW V (slew-energy misses carried)" $use 1 $extra]
    set rows [lmap row $rows { lassign $row vn ok; if {![dict get $elig $vn]} { lset row 1 0 }; set row }]
    return [choose $rows]
}

# 3a (1): the input side (inverter x MN1 L) on the reference mirror and buffer
set vars [dict create]
set i 0
foreach c $INVS {
    lassign $c sc n p
    incr i
    foreach l $MN1_LS {
        set vn inv${i}_mn1L$l
        dict set vars $vn [variant $vn [list MNA $n MPA $p MN1 [list $nlvt $l $WMIN 1]]]
    }
}
set ncmeter 0; set cmeter_fails {}
set rows [search_rows s3a "step 3a (1): input side: inverter candidate x MN1 (nfet_01v8_lvt W $WMIN, L $MN1_LS), every other device\
 at REF (the committed starting point: MNK1 [gs [geo MNK1]], mirror MN2 [gs [geo MN2]] MP2 [gs [geo MP2]] MP1 [gs [geo MP1]] MP3 [gs [geo MP3]],\
 the cut-path buffer as REF); tt $T_REF C, VDDL $VDDLS, ideal [fmt [expr {$T_EDGE*1e6}]] us edges; Cin = A's charge over the 1 us ramp / VDDL,\
 the largest of tt $T_REF C and $CIN_SECTIONS $CIN_TEMP C (hold [fmt [expr {$CIN_HOLD*1e6}]] us); misses counted on Cin and static current" $vars 0]
# (2): the variants with the fewest misses of (1) behind the VDDL chain (delay, DCD, kickback, energy: the chain's edges)
set nmin 1000
foreach row $rows { lassign $row vn ok nm; if {$ok && $nm < $nmin} { set nmin $nm } }
set vars2 [dict create]; set extra [dict create]
foreach row $rows {
    lassign $row vn ok nm E a miss
    if {$ok && $nm == $nmin} { dict set vars2 $vn [dict get $vars $vn]; dict set extra $vn [lsearch -all -inline -not $miss energy_fJ] }
}
set p3a [choose [search_rows s3a2 "step 3a (2): those with the fewest misses of (1) behind the VDDL chain, tt $T_REF C, VDDL $VDDL_LOW V\
 (misses of (1) carried)" $vars2 1 $extra]]
r "input_pick $p3a"
take $p3a
# (3): the input cascode MNK1 (N0 -> N1, gate VDDL): N1's 1.8 V swing kept off A (MN1's overlap); its width sets how
# little of MN1's drain voltage it takes (the input branch's current, so Y's rise)
set vars [dict create]
foreach c $MNK1_CONF {
    lassign $c w nf
    set vn mnk1w${w}x$nf
    dict set vars $vn [variant $vn [list MNK1 [list $nlvt [dict get $LMIN $nlvt] $w $nf]]]
}
set p [choose [search_rows s3k "step 3a (3): input cascode MNK1 ($nlvt L [dict get $LMIN $nlvt], W/nf [join [lmap c $MNK1_CONF {join $c /}] {, }])\
 behind the VDDL chain, tt $T_REF C, VDDL $VDDL_LOW V" $vars 1]]
r "input_cascode_pick $p"
take $p
# (4): stage 1's cascode MNK (N0 -> F1, gate VDDL): its foot is MN1 itself, so F1 pulls S1 down at MN1's nA shared with
# the mirror's branch until the S1/S2 latch takes over; a wider cascode keeps N0 lower
set vars [dict create]
foreach c $MNK_CONF {
    lassign $c kw knf
    set vn mnkw${kw}x$knf
    dict set vars $vn [variant $vn [list MNK [list $nlvt [dict get $LMIN $nlvt] $kw $knf]]]
}
set p [choose [search_rows s3f "step 3a (4): stage 1's cascode MNK ($nlvt L [dict get $LMIN $nlvt], W/nf [join [lmap c $MNK_CONF {join $c /}] {, }]),\
 its foot MN1, behind the VDDL chain, tt $T_REF C, VDDL $VDDL_LOW V" $vars 1]]
r "stage1_cascode_pick $p"
take $p
# 3b: the Wilson mirror: K = MP2/MP1 by MP1's L (Y charges at K x MN1's current, N1 at 1/K of MN2's), MP3's L
set vars [dict create]
set mp2 [geo MP2]
foreach l1 $MP1_LS { foreach l3 $MP3_LS {
    if {$l3 != [lindex $MP3_LS 0] && $l1 != [lindex $MP1_LS 1]} continue   ;# MP3's longer L at the middle K only
    set vn k[format %.0f [expr {([lindex $mp2 2]/[lindex $mp2 1])/($WMIN/$l1)}]]_mp3L$l3
    dict set vars $vn [variant $vn [list MP1 [list $pst $l1 $WMIN 1] MP3 [list $phv $l3 $WMIN 1]]]
}}
set p [choose [search_rows s3b "step 3b: Wilson mirror: MP2 [gs $mp2] diode, MP1 ($pst W $WMIN) L $MP1_LS (K = MP2/MP1 W/L), MP3 ($phv W\
 $WMIN) L $MP3_LS (the longer at the middle K), MN2 [gs [geo MN2]]; behind the VDDL chain at tt $T_REF C VDDL $VDDL_LOW V (every target's bench)" $vars 1]]
r "mirror_pick $p"
take $p
# 3c (1): the sharpening stage MNE/MPE (S4 -> S5) and the drive MNX/MPX (S5 -> X): the drive at the VDDH knees (nfet LKN,
# hvt pfet LKP), pfet:nfet 2:1 where the pfet's finger limit allows (LAY_PWF_MAX); the sharpening stage at L 0.5 (low
# leakage: its input S4 is the latch's edge) or at the knees; a minimum drive (the judge on a real past-limit candidate)
set BUFS [dict create \
    d_e05w084_x116 [list MNE [list $nsd 0.5 0.84 2] MPE [list $phv 0.5 1.68 2] MNX [list $nsd $LKN 1.16 2] MPX [list $phv $LKP 2.32 2]] \
    d_eknee_x116   [list MNE [list $nsd $LKN $WMIN 1] MPE [list $phv $LKP 0.84 1] MNX [list $nsd $LKN 1.16 2] MPX [list $phv $LKP 2.32 2]] \
    d_e05w084_x130 [list MNE [list $nsd 0.5 0.84 2] MPE [list $phv 0.5 1.68 2] MNX [list $nsd $LKN 1.3 2] MPX [list $phv $LKP 2.4 2]] \
    d_e05w084_x084 [list MNE [list $nsd 0.5 0.84 2] MPE [list $phv 0.5 1.68 2] MNX [list $nsd $LKN 0.84 2] MPX [list $phv $LKP 1.68 2]] \
    d_e05w042_x042 [list MNE [list $nsd 0.5 $WMIN 1] MPE [list $phv 0.5 0.84 1] MNX [list $nsd $LKN $WMIN 1] MPX [list $phv $LKP 0.84 1]] ]
set vars [dict create]
dict for {vn ch} $BUFS { dict set vars $vn [variant $vn $ch] }
set p [buffer_step s3d "step 3c (1): sharpening stage MNE/MPE and drive MNX/MPX ([join [lmap {k v} $BUFS {list $k: [join [lmap {m g} $v {list $m [gs $g]}] { }]}] {, }])" $vars]
r "drive_pick $p"
take $p
# 3c (2): the stage-1/2 feet: MNH2 (gate AB: cuts stage 2's pull-down while A is high; its width sets the 0.3 V fall,
# a load on AB, not on A) and MNO's L (stage 1's pull-down on Y, stacked on the foot)
set mnh2 [geo MNH2]; set mno [geo MNO]
set FEET [dict create \
    f_h2w[lindex $mnh2 2]x[lindex $mnh2 3]L[lindex $mnh2 1]_moL[lindex $mno 1] {} \
    f_h2w0.84x1L0.2_moL[lindex $mno 1]  [list MNH2 [list $nlvt 0.2 0.84 1]] \
    f_h2w1.68x2L0.25_moL[lindex $mno 1] [list MNH2 [list $nlvt 0.25 1.68 2]] \
    f_h2w1.68x2L0.15_moL[lindex $mno 1] [list MNH2 [list $nlvt 0.15 1.68 2]] \
    f_h2w[lindex $mnh2 2]x[lindex $mnh2 3]L[lindex $mnh2 1]_moL0.25 [list MNO [list $nsd 0.25 $WMIN 1]] ]
set vars [dict create]
dict for {vn ch} $FEET { dict set vars $vn [variant $vn $ch] }
set p [buffer_step s3e "step 3c (2): stage-1/2 feet: MNH2 ($nlvt) W x nf L and MNO ($nsd W $WMIN) L: [join [dict keys $FEET] {, }]" $vars]
r "first_stage_pick $p"
take $p
# 3c (3): the S3/S4 latch keeper MPA3 (gate S4, VDDH -> S3): holds S3 high through A's rise until S2 has switched;
# stage 3's pull-down must overcome it
set vars [dict create]
foreach l $MPA3_LS {
    set vn k_mpa3L$l
    dict set vars $vn [variant $vn [list MPA3 [list $phv $l $WMIN 1]]]
}
set p [buffer_step s3g "step 3c (3): S3/S4 latch keeper MPA3 ($phv W $WMIN) L $MPA3_LS" $vars]
r "latch_stage_pick $p"
take $p
set SZ [lsclk_build $CUR]

# ---- the chosen devices with their Ion/Ioff (tt T_REF C, at VDDL_LOW and VDDH)
r "# chosen devices: Ion/Ioff of the device as sized, tt $T_REF C, at VDDL=$VDDL_LOW V and at VDDH=$VDDH V"
dict for {m p} $SZ {
    set g [list [dict get $p dev] [dict get $p l] [dict get $p w] [dict get $p nf]]
    set line "device_$m [dict get $p dev] w [dict get $p w] l [dict get $p l] nf [dict get $p nf]"
    foreach V [list $VDDL_LOW $VDDH] {
        if {[info exists I(tt,$T_REF,$V,[join $g ,],on)]} {
            append line " Ion_${V}V_A [fmt [cur tt $T_REF $V {*}$g on]] Ion/Ioff_${V}V [fmtr [ratio tt $T_REF $V {*}$g]]"
        }
    }
    r $line
}

# ---- step 4 (lsclk_verify, lsclk_verify_report): the pick at every condition
lsclk_verify $SZ {}
lsclk_verify_report

# ---- the sizes file (the committed cells/lsclk/lsclk_1.sizes.tcl must equal this)
set K [expr {([dict get $SZ MP2 w]/[dict get $SZ MP2 l])/([dict get $SZ MP1 w]/[dict get $SZ MP1 l])}]
write_sizes lsclk_1 $SZ [list \
    {lsclk_1 device sizes (um). GENERATED by cells/lsclk/sweep.tcl on the sizing engine cells/sizing.tcl (make sizing), do not} \
    {edit by hand: the sizing test regenerates this file and compares. Why each size: cells/lsclk/sizing.rpt; the engine's} \
    {constants (X_TRAN, EXT_RATIO, the benches' edges, holds and step control) live in cells/sizing.tcl, lsclk's own (the} \
    {layout limits LAY_*, the candidate sets, the chain and cold benches) in cells/lsclk/sweep.tcl.} \
    {w is the total width, nf the number of fingers (w/nf per finger).} \
    {Circuit (cut-path Wilson-mirror shifter, form B2 of cells/lsclk/study.md with a cascoded input device shared by the mirror} \
    {and stage 1's foot, cells/lsclk/spec.tcl): VDDL inverter MNA/MPA makes AB (MPA in its own VDDL well); lvt input nfet} \
    {MN1 (gate A, drain N0) pulls N1 through the cascode MNK1 and F1 through the cascode MNK (gates VDDL); lvt MN2 (gate AB)} \
    {pulls Y down; MP2 diode VDDH -> M, MP1 (gate M) mirrors it into N1, MP3 (gate N1) M -> Y} \
    "(K = MP2/MP1 = [format %.3g $K]). Buffer, every stage cut while its input moves slowly: stage 1 Y -> S1 (MPO; MNO footed" \
    {by MN1 through MNK), stage 2 S1 -> S2 (MPB; MNB footed by MNH2, gate AB), the S1/S2 latch MNS1A-C} \
    {(gates S2, S3, Y), stage 3 S2 -> S3 clocked by Y (MPCY/MPC, MNC/MNCY), the S3/S4 latch (MND/MPD, keeper MPA3), then} \
    {S4 -> S5 (MNE/MPE) and the drive S5 -> X (MNX/MPX). X = A. Steps: the VDDL inverter from the leakage balance (2), the} \
    {input side and cascodes (3a), the mirror (3b), the buffer for the slowest input edge and the targets (3c).}]

finish [verdict_why $SZ [chain_why]]
puts [join $rpt \n]
