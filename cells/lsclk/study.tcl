#!/usr/bin/env tclsh
# lsclk study: forms of the VDDL -> VDDH clock up-shifter at schematic level, side by side.
#   tclsh cells/lsclk/study.tcl -out DIR ?-jobs N?     (make lsclk-study: -out build/study/lsclk -jobs 4)
# writes DIR/study.md (committed as cells/lsclk/study.md), DIR/study.tsv (every figure), the decks and logs.
# Reads, never writes: cells/sizing.tcl (the engine: CLI, ngspice runner, parsers, step-1 Ion/Ioff decks, knee rule,
# leakage balance), char/vddl_chain.sp, tech/corners.tcl, cells/lsclk/spec.tcl (the targets) and
# cells/lsclk/lsclk_1.sizes.tcl (only to say whether lsclk_1 as drawn today is form B2s: no form is read from it),
# cells/lsclk/sweep.tcl (only its INV_MIN_RATIO, the leakage-balance limit the report compares the inverters with).
# Forms (device tables in study.md; device names of lsclk_1 kept where a device is the same):
#   A  lsclk_1 as drawn before its redraw (commit 2bdd569; its sizes frozen below, SZ_A): Wilson mirror + Schmitt first
#      stage + three inverters.
#   B  cut-path buffer: form A's input side and Wilson mirror; every VDDH stage that sees a slow edge has the network
#      that would oppose that edge cut, either by a VDDL-gated foot (stage 1: A; stage 2: AB, so their only
#      crowbar path runs through an nfet whose gate is at VDDL: nA, the input's own current scale) or by a series
#      pair clocked by a node that has settled before the stage's input moves (stage 3 by the mirror output Y, the drive
#      by S1); S3/X and S1/S2 regenerate through assists that conduct only in the direction and window their clocks allow;
#      a cascode (gate VDDL) keeps the A-gated foot's drain still.
#   B2 B refined: stages 1-2, the S1/S2 latch and the cascode as B; a small Y-clocked stage 3 into a latch S3/S4 whose
#      keeper holds S3 until S2 switches; then two plain inverters to X (their input is the latch's edge).
#   B2c, B2s  B2's input side refined for the Cin target (B2's buffer): B2c cascodes the mirror's input (MNK1) and
#      shrinks MNH and MNA; B2s is B2c with MN1 as stage 1's foot too (MNH gone), the form lsclk_1 is drawn in now.
#   D, E  B without the S1/S2 assist, with an hvt (D) or lvt (E) head on the drive: the two sides of one trade-off.
#   C  hybrid buffer after Luo, Huang and Chu (IEEE TCAS-I 2014, "A wide-range level shifter using a modified Wilson
#      current mirror hybrid buffer"): the Wilson mirror output Y into a first VDDH gate whose pull-down also needs the
#      VDDL input A (a gate mixing both domains), then plain inverters. Reconstructed from the paper's public abstract
#      (a modified Wilson mirror with generic CMOS gates); the device level is ours, recomputed for SKY130.
# Every ngspice run: one thread (.spiceinit beside the decks, OMP_NUM_THREADS=1), gmin 1e-18, method=gear, an explicit
# maximum step; at most JOBS runs at once. No randomness.

set CELL lsclk_1
set T0_WALL [clock milliseconds]
source [file join [file dirname [file dirname [file normalize [info script]]]] sizing.tcl]
# the leakage balance's worst condition of a VDDL inverter (the engine's inv_score, and where it is reached)
proc inv_worst {n p} {
    set sc 1e99; set at ""
    foreach s $::SECTIONS { foreach T $::TEMPS { foreach V $::VDDLS {
        set a [expr {[cur $s $T $V {*}$n on]/[cur $s $T $V {*}$p off]}]
        set b [expr {[cur $s $T $V {*}$p on]/[cur $s $T $V {*}$n off]}]
        if {$a < $sc} { set sc $a; set at "$s $T C VDDL $V V, Ion_n/Ioff_p" }
        if {$b < $sc} { set sc $b; set at "$s $T C VDDL $V V, Ion_p/Ioff_n" }
    }}}
    return $at
}
# the sizing sweep's limit on that score (cells/lsclk/sweep.tcl step 2, INV_MIN_RATIO), read from the sweep
set INV_MIN NA
if {![catch {set fh [open [file join $TOP cells lsclk sweep.tcl]]; set txt [read $fh]; close $fh}]} { regexp {\nset INV_MIN_RATIO ([0-9.]+)} $txt -> INV_MIN }

# ---------------------------------------------------------------- settings (every number named once)
set STUDY_CONDS {
    tt_027C_1v80_0v30 {sec tt T 27 vl 0.3 hold 400e-6 shold 100e-3}
    ss_027C_1v80_0v30 {sec ss T 27 vl 0.3 hold 2e-3   shold 100e-3}
    tt_027C_1v80_0v50 {sec tt T 27 vl 0.5 hold 40e-6  shold 10e-3}
}                      ;# condition -> model section, temperature, VDDL, chain-bench hold (s: the chain's delay and the
                       ;# cell's settle well inside), static-bench hold (s: as the acceptance session, 100 ms at 0.3 V)
set STEPS_CHAIN 4000   ;# chain bench: max step = hold / STEPS_CHAIN
set STEPS_STATIC 1000  ;# static bench: max step = hold / STEPS_STATIC
set T_ON      10e-6    ;# s, the chain's (or the ideal source's) first edge
set CH_EDGE   1e-6     ;# s, full ramp of the ideal edge into the chain's first inverter
set CREF_S    10e-15   ;# F, the known capacitor every deck reads through the same kind of meter
set CREF_TOL  0.005    ;# its reading must be within 0.5 %
set MET_C     1e-13    ;# F, charge meter capacitor (v = Q / MET_C)
set SLEW_CORNERS {
    ss_027C_1v80_0v30 {sec ss T 27 vl 0.3 slews {1000 1209000 5000000} hold 3e-3}
    tt_027C_1v80_0v50 {sec tt T 27 vl 0.5 slews {10 10000} hold 60e-6}
}                      ;# Liberty corners: the table's 20-80 % slew axis ends (ns, char/config.tcl: first and last
                       ;# index_1 point; ss also 1.209 ms, the next point) and the hold after each ramp
set SLEW_RATIO_MAX 3.0 ;# the new spec target: energy per edge at the slowest slew <= 3 x at the fastest
set SLEW_STEPS 2000    ;# slew bench: max step = min(hold / SLEW_STEPS, ramp / 20)
set VMIN_GRID {0.30 0.28 0.26 0.24 0.22 0.20 0.18 0.16 0.14 0.12 0.10 0.08}   ;# V, the lowest-VDDL grid (tt and ss, 27 C)
set VMIN_EDGE 10e-6    ;# s, full ramp of the ideal input of the grid bench
set VMIN_HOLD 50e-3    ;# s, hold per level of the grid bench (a fail = X not past 20/80 % at the end of a hold)
set VMIN_STEPS 2000
set KICK_FROM 0.1      ;# A's reversal counts from its 10 % (rise) / 90 % (fall) crossing (as cells/lsclk/sweep.tcl)
set SITE_W 0.46        ;# um, our site's width (relay_dh 0.46 x 5.44)
set SITES_A 33         ;# lsclk_1's drawn width in sites
set PITCH_X 0.36       ;# um, per finger beside its gate length in the site estimate (contacted diffusion)
set TARGETS [lib::spec $CELL targets]
set RETRY_DIVS {1.1 1.2 1.3 1.4} ;# a stopped chain or slew deck runs again at max step / each of these, in turn (a count, not a time)
set JOBS_MAX 4
if {$JOBS > $JOBS_MAX} { set JOBS $JOBS_MAX }

# ---------------------------------------------------------------- the forms
# form A: lsclk_1 as drawn before its redraw, frozen here (cells/lsclk/lsclk_1.sizes.tcl at commit 2bdd569, exactly;
# that file now holds the redrawn cell, form B2s below). Why each size: cells/lsclk/sizing.rpt of that commit.
set SZ_A_COMMIT 2bdd569
set SZ_A [dict create \
    MNA  {dev nfet_01v8_lvt w 0.42 l 0.5  nf 1 d AB g A  s VGND b VGND} \
    MPA  {dev pfet_01v8     w 0.42 l 0.15 nf 1 d AB g A  s VDDL b VDDL} \
    MN1  {dev nfet_01v8_lvt w 0.42 l 0.2  nf 1 d N1 g A  s VGND b VGND} \
    MN2  {dev nfet_01v8_lvt w 1.68 l 0.5  nf 2 d Y  g AB s VGND b VGND} \
    MP2  {dev pfet_01v8     w 1.68 l 0.5  nf 2 d M  g M  s VDDH b VDDH} \
    MP1  {dev pfet_01v8     w 0.42 l 1.25 nf 1 d N1 g M  s VDDH b VDDH} \
    MP3  {dev pfet_01v8_hvt w 0.42 l 0.75 nf 1 d Y  g N1 s M    b VDDH} \
    MNO  {dev nfet_01v8     w 0.42 l 0.15 nf 1 d SN g Y  s VGND b VGND} \
    MNO2 {dev nfet_01v8     w 0.42 l 0.15 nf 1 d S1 g Y  s SN   b VGND} \
    MNF  {dev nfet_01v8     w 0.42 l 4.0  nf 1 d VDDH g S1 s SN b VGND} \
    MPO  {dev pfet_01v8_hvt w 0.42 l 1.0  nf 1 d SP g Y  s VDDH b VDDH} \
    MPO2 {dev pfet_01v8_hvt w 0.42 l 0.25 nf 1 d S1 g Y  s SP   b VDDH} \
    MPF  {dev pfet_01v8_hvt w 0.42 l 4.0  nf 1 d VGND g S1 s SP b VDDH} \
    MNB  {dev nfet_01v8     w 0.42 l 0.5  nf 1 d S2 g S1 s VGND b VGND} \
    MPB  {dev pfet_01v8_hvt w 0.84 l 0.5  nf 1 d S2 g S1 s VDDH b VDDH} \
    MNC  {dev nfet_01v8     w 0.84 l 0.5  nf 2 d S3 g S2 s VGND b VGND} \
    MPC  {dev pfet_01v8_hvt w 1.68 l 0.5  nf 2 d S3 g S2 s VDDH b VDDH} \
    MNX  {dev nfet_01v8     w 1.16 l 0.18 nf 2 d X  g S3 s VGND b VGND} \
    MPX  {dev pfet_01v8_hvt w 2.32 l 0.2  nf 2 d X  g S3 s VDDH b VDDH} ]
# the input side and the Wilson mirror (form A's devices, unchanged in forms A-E: their comparison is the buffer)
set CORE [dict create]
foreach m {MNA MPA MN1 MN2 MP2 MP1 MP3} { dict set CORE $m [dict get $SZ_A $m] }
proc d {fl w l nf dd g s b} { return [dict create dev $fl w $w l $l nf $nf d $dd g $g s $s b $b] }
# lsclk_1's three inverters after its first stage (S1 -> S2 -> S3 -> X)
set TAIL [dict create]
foreach m {MNB MPB MNC MPC MNX MPX} { dict set TAIL $m [dict get $SZ_A $m] }
# form C: hybrid first gate (pull-down needs Y and A), then lsclk_1's three inverters
set SZ_C $CORE
dict set SZ_C MPO [d pfet_01v8_hvt 0.42 1.0 1 S1 Y VDDH VDDH]
dict set SZ_C MNO [d nfet_01v8     0.42 0.5 1 S1 Y F1 VGND]
dict set SZ_C MNH [d nfet_01v8_lvt 0.42 0.2 1 F1 A VGND VGND]
set SZ_C [dict merge $SZ_C $TAIL]
# the cut-path buffer (forms B, D, E): C's first gate (foot MNH on A), stage 2 footed by AB (MNH2), stage 3 clocked by Y
# (MPCY/MNCY), the drive clocked by S1 (MPXN/MNXN), and the S3/X pair made a latch by two assists gated by X
# (MPA3/MNA3) under stage 3's clocks
set CUT $CORE
dict set CUT MPO  [d pfet_01v8_hvt 0.42 1.0  1 S1 Y  VDDH VDDH]
dict set CUT MNO  [d nfet_01v8     0.42 0.5  1 S1 Y  F1   VGND]
dict set CUT MNH  [d nfet_01v8_lvt 0.56 0.15 1 F1 A  VGND VGND]
dict set CUT MPB  [d pfet_01v8_hvt 0.42 0.25 1 S2 S1 VDDH VDDH]
dict set CUT MNB  [d nfet_01v8     0.42 0.15 1 S2 S1 F2   VGND]
dict set CUT MNH2 [d nfet_01v8_lvt 1.68 0.2  2 F2 AB VGND VGND]
dict set CUT MPCY [d pfet_01v8_hvt 1.68 0.5  2 H3 Y  VDDH VDDH]
dict set CUT MPC  [d pfet_01v8_hvt 1.68 0.5  2 S3 S2 H3   VDDH]
dict set CUT MPA3 [d pfet_01v8     0.42 0.35 1 S3 X  H3   VDDH]
dict set CUT MNC  [d nfet_01v8     0.84 0.5  2 S3 S2 F3   VGND]
dict set CUT MNA3 [d nfet_01v8     0.42 0.18 1 S3 X  F3   VGND]
dict set CUT MNCY [d nfet_01v8     0.84 0.5  2 F3 Y  VGND VGND]
dict set CUT MPXN [d pfet_01v8_hvt 1.68 0.2  2 HX S1 VDDH VDDH]
dict set CUT MPX  [d pfet_01v8_hvt 2.32 0.2  2 X  S3 HX   VDDH]
dict set CUT MNX  [d nfet_01v8     1.16 0.18 2 X  S3 FX   VGND]
dict set CUT MNXN [d nfet_01v8     0.42 0.18 1 FX S1 VGND VGND]
# form B: the cut-path buffer with S1/S2 made a latch on A's rise: S1's pull-down assist MNS1A (gate S2) in series
# with MNS1B (gate S3) and MNS1C (gate Y): it conducts only between S2's rise and S3's fall on A's rise (on A's fall S3
# is low and Y falls first), so it never fights MPO
set SZ_B $CUT
dict set SZ_B MNS1A [d nfet_01v8 0.42 0.18 1 S1 S2 G1 VGND]
dict set SZ_B MNS1B [d nfet_01v8 0.42 0.18 1 G1 S3 G2 VGND]
dict set SZ_B MNS1C [d nfet_01v8 0.42 0.18 1 G2 Y VGND VGND]
# and a cascode MNK (gate VDDL) on the foot's drain: F1 falls fast when that latch snaps; MNH's drain F0 stays low,
# so the snap does not couple into A through MNH's gate-drain overlap
dict set SZ_B MNH  [d nfet_01v8_lvt 0.56 0.15 1 F0 A    VGND VGND]
dict set SZ_B MNK  [d nfet_01v8_lvt 1.12 0.15 2 F1 VDDL F0   VGND]
# form B2: B refined so that X's edges are made by a latch ahead of the drive, not by X itself. In B, X's fall at ss 0.3 V
# starts while S3 creeps up at stage 3's subthreshold current (S2 falls at MNH2's nA) and the drive's nfet already moves X;
# the X-gated assists engage only after X has fallen by a pfet threshold, past its 80 % point. B2 keeps B's stages 1 and
# 2, the S1/S2 latch and the cascode, makes stage 3 small (S3 now loads only the latch), and puts a latch S3/S4 (S4 a small
# inverter of S3; MPA3, gate S4, holds S3 high from VDDH until S2 switches, so S3 cannot droop while S2 creeps at the
# slowest slews) ahead of lsclk_1's two last inverters (S4 -> S5 -> X, plain: their input is the latch's edge). The
# drive's S1-gated head and foot (MPXN, MNXN) and the S3 pull-down assist (MNA3) go.
set SZ_B2 $SZ_B
foreach m {MPXN MNXN MNA3} { dict unset SZ_B2 $m }
dict set SZ_B2 MPCY [d pfet_01v8_hvt 0.42 0.18 1 H3 Y  VDDH VDDH]
dict set SZ_B2 MPC  [d pfet_01v8_hvt 0.42 0.18 1 S3 S2 H3   VDDH]
dict set SZ_B2 MNC  [d nfet_01v8     0.42 0.18 1 S3 S2 F3   VGND]
dict set SZ_B2 MNCY [d nfet_01v8     0.42 0.18 1 F3 Y  VGND VGND]
dict set SZ_B2 MPA3 [d pfet_01v8     0.42 1.0  1 S3 S4 VDDH VDDH]
dict set SZ_B2 MND  [d nfet_01v8     0.42 0.5  1 S4 S3 VGND VGND]
dict set SZ_B2 MPD  [d pfet_01v8_hvt 0.84 0.5  1 S4 S3 VDDH VDDH]
dict set SZ_B2 MNE  [d nfet_01v8     0.84 0.5  2 S5 S4 VGND VGND]
dict set SZ_B2 MPE  [d pfet_01v8_hvt 1.68 0.5  2 S5 S4 VDDH VDDH]
dict set SZ_B2 MNX  [d nfet_01v8     1.16 0.18 2 X  S5 VGND VGND]
dict set SZ_B2 MPX  [d pfet_01v8_hvt 2.32 0.2  2 X  S5 VDDH VDDH]
# and a cascode twice B's width (the foot's current, so the rise delay, is less limited by it)
dict set SZ_B2 MNK  [d nfet_01v8_lvt 2.24 0.15 2 F1 VDDL F0 VGND]
# B2's input side refined for the spec's Cin target (B2's buffer kept; measured beside B2 in their own section of the
# report). Form B2c: a cascode MNK1 (gate VDDL) between MN1's drain N0 and the mirror's input N1, so that N1's 1.8 V
# swing no longer reaches A through MN1's gate-drain overlap; the foot MNH and the inverter's MNA smaller (less gate on
# A); the keeper MPA3 hvt (the layout's buffer has one hvt pfet band).
proc after_dev {sz after m p} {
    set o [dict create]
    dict for {k v} $sz { dict set o $k $v; if {$k eq $after} { dict set o $m $p } }
    return $o
}
set SZ_B2c $SZ_B2
dict set SZ_B2c MNA  [d nfet_01v8_lvt 0.42 0.35 1 AB A    VGND VGND]
dict set SZ_B2c MN1  [d nfet_01v8_lvt 0.42 0.2  1 N0 A    VGND VGND]
set SZ_B2c [after_dev $SZ_B2c MN1 MNK1 [d nfet_01v8_lvt 0.84 0.15 1 N1 VDDL N0 VGND]]
dict set SZ_B2c MNH  [d nfet_01v8_lvt 0.42 0.15 1 F0 A    VGND VGND]
dict set SZ_B2c MPA3 [d pfet_01v8_hvt 0.42 1.0  1 S3 S4   VDDH VDDH]
# form B2s: B2c with MN1 as stage 1's foot too: MNH gone, the cascode MNK's source on N0 (MN1 is the mirror's input
# device and stage 1's foot, each through its own cascode): one gate on A fewer. The form lsclk_1 is drawn in now.
set SZ_B2s $SZ_B2c
dict unset SZ_B2s MNH
dict set SZ_B2s MNK  [d nfet_01v8_lvt 2.24 0.15 2 F1 VDDL N0 VGND]
# form D: the cut-path buffer alone (S1 falls at MNH's nA: the drive's head opens late, X rises slowly)
set SZ_D $CUT
# form E: D with an lvt head on the drive (opens while S1 is still near 1 V: a fast X rise, crowbar in the drive)
set SZ_E $CUT
dict set SZ_E MPXN [d pfet_01v8_lvt 1.68 0.35 2 HX S1 VDDH VDDH]
set FORMS [dict create A $SZ_A B $SZ_B B2 $SZ_B2 B2c $SZ_B2c B2s $SZ_B2s C $SZ_C D $SZ_D E $SZ_E]
set FORM_NAMES {A B B2 B2c B2s C D E}
set PICK_FORMS {A B B2 C D E}   ;# the buffer's pick is made among these (B2c, B2s: its input side, compared apart)
set REFINED {B2 B2c B2s}        ;# the pick and its two input-side refinements, side by side
# lsclk_1 as drawn today against form B2s, device by device (read only for this line of the report)
set DRAWN_DIFF {}
if {[catch {read_sizes [file join $TOP cells lsclk lsclk_1.sizes.tcl] lsclk_1} drawn_sz]} {
    lappend DRAWN_DIFF "cells/lsclk/lsclk_1.sizes.tcl not read: $drawn_sz"
} else {
    foreach m [lsort -unique [concat [dict keys $drawn_sz] [dict keys $SZ_B2s]]] {
        if {![dict exists $drawn_sz $m] || ![dict exists $SZ_B2s $m]} { lappend DRAWN_DIFF "$m only in [expr {[dict exists $drawn_sz $m] ? "lsclk_1" : "B2s"}]"; continue }
        foreach q {dev w l nf d g s b} {
            set x [dict get $drawn_sz $m $q]; set y [dict get $SZ_B2s $m $q]
            if {[string is double -strict $x] && [string is double -strict $y] ? $x != $y : $x ne $y} { lappend DRAWN_DIFF "$m $q: lsclk_1 $x, B2s $y" }
        }
    }
}
# (exploration only: a Tcl file adding variants to FORMS and FORM_NAMES; the committed study uses none)
if {[info exists ::env(STUDY_EXTRA)]} { source $::env(STUDY_EXTRA) }
if {[info exists ::env(STUDY_FORMS)]} { set FORM_NAMES $::env(STUDY_FORMS) }

# ---------------------------------------------------------------- bench pieces
# one charge meter: a 0 V source from node a to node b, its current integrated on MET_C at node q
proc meter {name a b q} {
    return "v$name $a $b 0\nf$name 0 $q v$name 1\nc$name $q 0 $::MET_C\n"
}
# instance k of form f at VDDL vl, A from node src (through A's meter); X loaded with 5 fF + one hd inv_1 on VDDH
proc cell_inst {k f vl src {cload ""}} {
    if {$cload eq ""} { set cload $::CLOAD }
    set t "vh$k hs$k 0 $::VDDH\n[meter mh$k hs$k vh$k qh$k]vl$k ls$k 0 $vl\n[meter ml$k ls$k vl$k ql$k]"
    append t [meter ma$k $src a$k qa$k]
    append t "xc$k a$k vl$k vh$k 0 x$k lsclk_$f\ncl$k x$k 0 $cload\nxr$k x$k 0 0 hr$k hr$k xo$k sky130_fd_sc_hd__inv_1\n"
    append t "vhr$k hrs$k 0 $::VDDH\n[meter mr$k hrs$k hr$k qr$k]"
    append t ".ic v(x$k)=0 v(qh$k)=0 v(ql$k)=0 v(qa$k)=0 v(qr$k)=0\n"
    return $t
}
proc head {title sec {opts "gmin=1e-18 method=gear"}} {
    set t "* $title\n.lib $::LIB $sec\n.option $opts\n.include $::CHAIN_SP\n.include $::HD_SPICE\n"
    foreach f $::FORM_NAMES { append t [cell_subckt lsclk_$f [dict get $::FORMS $f]] }
    append t "vhr hr 0 $::VDDH\n"
    return $t
}
set CHAIN_SP [file join $TOP char vddl_chain.sp]
proc wdeck {name txt} { set f [open [file join $::OUT $name] w]; puts -nonewline $f $txt; close $f; return $name }
# the reference: a copy of node n (VCVS) charging CREF_S through the same kind of meter
proc ref_inst {n} { return "eref rs 0 $n 0 1\n[meter mref rs rr qref]cref rr 0 $::CREF_S\n.ic v(qref)=0\n" }
proc ref_meas {n t0 t1 t2} {
    set t ""
    foreach {q at} [list 0 $t0 1 $t1 2 $t2] { append t "meas tran qref$q find v(qref) at=$at\nmeas tran vref$q find v($n) at=$at\n" }
    return $t
}
proc ref_read {v} {
    foreach q {qref0 qref1 qref2 vref0 vref1 vref2} { if {![dict exists $v $q]} { return {NA NA} } }
    set r [expr {([dict get $v qref1]-[dict get $v qref0])*$::MET_C/([dict get $v vref1]-[dict get $v vref0])}]
    set f [expr {([dict get $v qref2]-[dict get $v qref1])*$::MET_C/([dict get $v vref2]-[dict get $v vref1])}]
    return [list $r $f]
}
proc getv {v q} { return [expr {[dict exists $v $q] ? [dict get $v $q] : "NA"}] }

# ---------------------------------------------------------------- step 0: the meter on a known capacitor
# CREF_S charged and discharged by ideal ramps through the meter: 0.3 V over 1 us, 1.8 V over 1 us, 0.3 V over
# 8.33 ms (the slowest Liberty slew); the reading must be CREF_S within CREF_TOL on every edge.
proc step0_deck {} {
    set t "* meter check on a known capacitor\n.lib $::LIB tt\n.option gmin=1e-18 method=gear\n"
    set k 0
    foreach {v r hold} {0.3 1e-6 100e-6 1.8 1e-6 100e-6 0.3 8.333e-3 2e-3} {
        incr k
        append t "vs$k s$k 0 pwl(0 0 10e-6 0 [expr {10e-6+$r}] $v [expr {10e-6+$r+$hold}] $v [expr {10e-6+2*$r+$hold}] 0)\n"
        append t "[meter m$k s$k c$k q$k]cc$k c$k 0 $::CREF_S\n.ic v(q$k)=0\n"
        set ::S0($k) [list $v $r $hold]
    }
    append t ".control\ntran 1e-6 [expr {20e-6+2*8.333e-3+4e-3}] 0 5e-6\necho @@ s0\n"
    foreach k [array names ::S0] {
        lassign $::S0($k) v r hold
        append t "meas tran q${k}_1 find v(q$k) at=[expr {10e-6+$r+$hold/2}]\nmeas tran q${k}_2 find v(q$k) at=[expr {10e-6+2*$r+$hold+$hold/2}]\n"
    }
    append t ".endc\n.end\n"
    return [wdeck s0.sp $t]
}

# ---------------------------------------------------------------- chain bench (delays, Cin, energy per edge, kickback)
# per condition one deck: every form behind its own 20-inverter chain (own VDDL source), A's meter between the chain's
# output and A; the reference reads a copy of form 1's A. The chain's input rises at T_ON, falls one hold later.
# forms: the forms of the deck (every form, or one: a deck split per form, named for it)
proc chain_deck {c cd {div 1} {forms ""}} {
    dict with cd {}
    set sub [expr {$forms eq "" ? "" : "_[join $forms -]"}]
    if {$forms eq ""} { set forms $::FORM_NAMES }
    set name chain_${c}${sub}[expr {$div == 1 ? "" : "_step$div"}].sp
    set t [head "chain bench $c" $sec $::EDGE_OPTS]
    set k 0
    set tend [expr {$::T_ON + 2*$hold + 2*$::CH_EDGE}]
    set b1 [expr {$::T_ON + $::CH_EDGE + $hold}]
    foreach f $forms {
        incr k
        append t "vc$k lc$k 0 $vl\nvi$k in$k 0 pulse(0 $vl $::T_ON $::CH_EDGE $::CH_EDGE $hold [expr {4*$hold}])\n"
        append t "xch$k in$k ad$k lc$k 0 vddl_chain20\n[cell_inst $k $f $vl ad$k]"
    }
    append t [ref_inst a1]
    set ms [expr {$hold/$::STEPS_CHAIN/$div}]
    append t ".control\noption temp=$T\ntran $ms $tend 0 $ms\necho @@ $c\n"
    append t [ref_meas a1 $::T_ON $b1 $tend]
    set hl [expr {$vl/2.0}]; set hh [expr {$::VDDH/2.0}]
    set lo [expr {$::SWING_LO*$::VDDH}]; set hi [expr {$::SWING_HI*$::VDDH}]
    set vecs {}
    for {set i 1} {$i <= $k} {incr i} {
        append t "meas tran ta_$i when v(a$i)=$hl rise=1\nmeas tran tfa_$i when v(a$i)=$hl fall=1\n"
        append t "meas tran xr1_$i when v(x$i)=$hh rise=1 from=$::T_ON to=$b1\nmeas tran xr2_$i when v(x$i)=$hh cross=2 from=$::T_ON to=$b1\n"
        append t "meas tran xf1_$i when v(x$i)=$hh fall=1 from=$b1 to=$tend\nmeas tran xf2_$i when v(x$i)=$hh cross=2 from=$b1 to=$tend\n"
        append t "meas tran sr_$i trig v(x$i) val=$lo rise=1 targ v(x$i) val=$hi rise=1\n"
        append t "meas tran sf_$i trig v(x$i) val=$hi fall=1 targ v(x$i) val=$lo fall=1\n"
        append t "meas tran xh_$i find v(x$i) at=$b1\nmeas tran xl_$i find v(x$i) at=$tend\n"
        foreach {q at} [list 0 $::T_ON 1 $b1 2 $tend] {
            foreach m {qa qh ql qr} { append t "meas tran ${m}${q}_$i find v(${m}$i) at=$at\n" }
            append t "meas tran va${q}_$i find v(a$i) at=$at\n"
        }
        lappend vecs v(a$i)
    }
    append t "wrdata [file rootname $name].dat [join $vecs { }]\n.endc\n.end\n"
    wdeck $name $t
    return [list $name [dict create c $c k $k hold $hold vl $vl b1 $b1 tend $tend forms $forms div $div]]
}

# ---------------------------------------------------------------- static bench (static current per input state)
# every form with an ideal A (1 us ramp) at the condition: A low for a hold, high for a hold; the mean supply currents
# over the last 10 % of each hold and over the 10 % before (settling check)
proc static_deck {c cd} {
    dict with cd {}
    set t [head "static bench $c" $sec]
    set k 0
    set r 1e-6
    set t1 [expr {$shold}]
    set tend [expr {2*$shold + $r}]
    foreach f $::FORM_NAMES {
        incr k
        append t "vsa$k sa$k 0 pwl(0 0 $t1 0 [expr {$t1+$r}] $vl)\n[cell_inst $k $f $vl sa$k]"
    }
    set ms [expr {$shold/$::STEPS_STATIC}]
    append t ".control\noption temp=$T\ntran $ms $tend 0 $ms\necho @@ $c\n"
    set w [expr {0.1*$shold}]
    for {set i 1} {$i <= $k} {incr i} {
        foreach {st e} [list 0 $t1 1 $tend] {
            foreach {s m} [list h vh$i l vl$i] {
                append t "meas tran i${s}${st}_$i avg i($m) from=[expr {$e-$w}] to=$e\n"
                append t "meas tran j${s}${st}_$i avg i($m) from=[expr {$e-2*$w}] to=[expr {$e-$w}]\n"
            }
            append t "meas tran x${st}_$i find v(x$i) at=$e\n"
        }
    }
    append t ".endc\n.end\n"
    set name static_$c.sp
    wdeck $name $t
    return [list $name [dict create c $c k $k]]
}

# the nodes of a form's devices
proc form_nodes {sz} {
    set n {}
    dict for {m p} $sz { foreach q {d g s} { if {[lsearch $n [dict get $p $q]] < 0} { lappend n [dict get $p $q] } } }
    return $n
}
# ---------------------------------------------------------------- slew bench (energy per edge vs the input slew)
# ideal A ramps of the given 20-80 % slew (full ramp = slew / 0.6): rises at T_ON, holds, falls, holds
proc slew_deck {c cd slew_ns {div 1} {forms ""}} {
    dict with cd {}
    set sub [expr {$forms eq "" ? "" : "_[join $forms -]"}]
    if {$forms eq ""} { set forms $::FORM_NAMES }
    set r [expr {$slew_ns*1e-9/($::SWING_HI-$::SWING_LO)}]
    set t [head "slew bench $c $slew_ns ns" $sec $::EDGE_OPTS]
    set t1 [expr {$::T_ON + $r + $hold}]
    set tend [expr {$t1 + $r + $hold}]
    set k 0
    foreach f $forms {
        incr k
        append t "vsa$k sa$k 0 pwl(0 0 $::T_ON 0 [expr {$::T_ON+$r}] $vl $t1 $vl [expr {$t1+$r}] 0)\n[cell_inst $k $f $vl sa$k]"
    }
    # the same forms again into the Liberty maximum load (CMAX in place of CLOAD, the receiver kept): X's transitions only
    set n [llength $forms]
    foreach f $forms {
        incr k
        append t "vsa$k sa$k 0 pwl(0 0 $::T_ON 0 [expr {$::T_ON+$r}] $vl $t1 $vl [expr {$t1+$r}] 0)\n[cell_inst $k $f $vl sa$k $::CMAX]"
    }
    append t [ref_inst sa1]
    set ms [expr {min($hold/$::SLEW_STEPS, $r/20.0)/$div}]
    append t ".control\noption temp=$T\ntran $ms $tend 0 $ms\necho @@ $c $slew_ns\n"
    append t [ref_meas sa1 $::T_ON $t1 $tend]
    set hl [expr {$vl/2.0}]; set hh [expr {$::VDDH/2.0}]
    for {set i 1} {$i <= $k} {incr i} {
        append t "meas tran xr1_$i when v(x$i)=$hh rise=1 from=$::T_ON to=$t1\nmeas tran xr2_$i when v(x$i)=$hh cross=2 from=$::T_ON to=$t1\n"
        append t "meas tran xf1_$i when v(x$i)=$hh fall=1 from=$t1 to=$tend\nmeas tran xf2_$i when v(x$i)=$hh cross=2 from=$t1 to=$tend\n"
        foreach {q at} [list 0 $::T_ON 1 $t1 2 $tend] {
            foreach m {qh ql qr} { append t "meas tran ${m}${q}_$i find v(${m}$i) at=$at\n" }
        }
        append t "meas tran xh_$i find v(x$i) at=$t1\nmeas tran xl_$i find v(x$i) at=$tend\n"
        set lo [expr {$::SWING_LO*$::VDDH}]; set hi [expr {$::SWING_HI*$::VDDH}]
        append t "meas tran sr_$i trig v(x$i) val=$lo rise=1 targ v(x$i) val=$hi rise=1\n"
        append t "meas tran sf_$i trig v(x$i) val=$hi fall=1 targ v(x$i) val=$lo fall=1\n"
        # what moves X's edge: the buffer's nodes when X passes its first slew threshold (80 % falling, 20 % rising)
        if {$i <= $n} {
            append t "meas tran sfa_$i trig v(x$i) val=$hi fall=1 targ v(x$i) val=$hh fall=1\n"
            set nodes [form_nodes [dict get $::FORMS [lindex $forms [expr {$i-1}]]]]
            foreach nd {S1 S2 S3 S4 S5} {
                if {[lsearch $nodes $nd] < 0} continue
                set ln [string tolower $nd]
                append t "meas tran at80f_${ln}_$i find v(xc$i.$ln) when v(x$i)=$hi fall=1\n"
                append t "meas tran at20r_${ln}_$i find v(xc$i.$ln) when v(x$i)=$lo rise=1\n"
            }
        }
    }
    append t ".endc\n.end\n"
    set name slew_${c}_${slew_ns}${sub}[expr {$div == 1 ? "" : "_step$div"}].sp
    wdeck $name $t
    return [list $name [dict create c $c k $k slew $slew_ns r $r t1 $t1 tend $tend vl $vl forms $forms div $div]]
}

# ---------------------------------------------------------------- lowest VDDL (grid)
proc vmin_deck {sec f} {
    set t [head "lowest VDDL grid $sec 27 C form $f" $sec]
    set r $::VMIN_EDGE; set h $::VMIN_HOLD
    set t1 [expr {$::T_ON + $r + $h}]; set tend [expr {$t1 + $r + $h}]
    set k 0; set recs {}
    foreach vl $::VMIN_GRID {
        incr k
        lappend recs [list $k $f $vl]
        append t "vsa$k sa$k 0 pwl(0 0 $::T_ON 0 [expr {$::T_ON+$r}] $vl $t1 $vl [expr {$t1+$r}] 0)\n[cell_inst $k $f $vl sa$k]"
    }
    set ms [expr {$h/$::VMIN_STEPS}]
    append t ".control\noption temp=27\ntran $ms $tend 0 $ms\necho @@ $sec\n"
    set hh [expr {$::VDDH/2.0}]
    foreach rr $recs {
        set i [lindex $rr 0]
        append t "meas tran xh_$i find v(x$i) at=$t1\nmeas tran xl_$i find v(x$i) at=$tend\n"
        append t "meas tran xr2_$i when v(x$i)=$hh cross=2 from=$::T_ON to=$t1\nmeas tran xf2_$i when v(x$i)=$hh cross=2 from=$t1 to=$tend\n"
        append t "meas tran xr1_$i when v(x$i)=$hh rise=1 from=$::T_ON to=$t1\n"
    }
    append t ".endc\n.end\n"
    set name vmin_${sec}_$f.sp
    wdeck $name $t
    return [list $name $recs]
}

# ---------------------------------------------------------------- A's reversal from the wrdata samples (as cells/lsclk/sweep.tcl)
proc reversal {t a t0 t1 vl up} {
    set s [expr {$up ? 1.0 : -1.0}]
    set start [expr {$up ? $::KICK_FROM*$vl : (1.0-$::KICK_FROM)*$vl}]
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
proc read_dat {file} {
    set tt {}; set av [dict create]
    if {![file exists $file]} { return [list {} {}] }
    set f [open $file]; set txt [read $f]; close $f
    foreach line [split $txt \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[llength $w] < 2} continue
        lappend tt [lindex $w 0]
        set i 0
        foreach {ti vi} $w { incr i; dict lappend av $i $vi }
    }
    return [list $tt $av]
}

# ================================================================ run
set ::env(OMP_NUM_THREADS) 1
set rpt_lines {}
set DRY [info exists ::env(STUDY_DRY)]
# step 1 (the engine's): Ion/Ioff against L per flavour, knee, artefacts; the leakage balance of the VDDL inverter
if {[info exists ::env(STUDY_REREAD)]} {
    # (report work only: every run's output re-read from the logs of a finished run, no ngspice)
    proc run_decks {decks} {
        set o [dict create]
        foreach n $decks { set fh [open [file join $::OUT $n.log]]; dict set o $n [read $fh]; close $fh }
        return $o
    }
}
if {!$DRY && ![info exists ::env(STUDY_REPORT_ONLY)]} { step1; knee_lines [list $VDDL_LOW $VDDH]
set INV_SCORE [inv_score [list nfet_01v8_lvt 0.5 0.42 1] [list pfet_01v8 0.15 0.42 1]]
# and the VDDL inverter of forms B2c and B2s (MNA shorter), read from the form, with where its worst ratio is
set INV_SCORE_S [inv_score [lmap q {dev l w nf} {dict get $SZ_B2s MNA $q}] [lmap q {dev l w nf} {dict get $SZ_B2s MPA $q}]]
set INV_AT_S [inv_worst [lmap q {dev l w nf} {dict get $SZ_B2s MNA $q}] [lmap q {dev l w nf} {dict get $SZ_B2s MPA $q}]] }

set decks {}
set info [dict create]
lappend decks [step0_deck]
foreach {c cd} $STUDY_CONDS {
    lassign [chain_deck $c $cd] n i; lappend decks $n; dict set info $n $i
    lassign [static_deck $c $cd] n i; lappend decks $n; dict set info $n $i
}
# step control: the tt 0.3 V chain bench again at half the maximum step
lassign [chain_deck tt_027C_1v80_0v30 [dict get $STUDY_CONDS tt_027C_1v80_0v30] 2] n i; lappend decks $n; dict set info $n $i
foreach {c cd} $SLEW_CORNERS {
    foreach s [dict get $cd slews] { lassign [slew_deck $c $cd $s] n i; lappend decks $n; dict set info $n $i }
}
foreach sec {tt ss} { foreach f $FORM_NAMES { lassign [vmin_deck $sec $f] n i; lappend decks $n; dict set info $n $i } }
# the longest decks first (JOBS at once)
set order {}
foreach n $decks { if {[string match slew_tt*_10.sp $n] || [string match slew_ss*_1000.sp $n] || [string match vmin_* $n] || [string match chain_ss* $n]} { lappend order $n } }
foreach n $decks { if {[lsearch $order $n] < 0} { lappend order $n } }
if {$DRY} { puts [join $order \n]; exit 0 }
# (the report alone, on the figures a run saved: STUDY_REPORT_ONLY=1)
if {[info exists ::env(STUDY_REPORT_ONLY)]} {
    source [file join $OUT study_data.tcl]
    source [file join $TOP cells lsclk study_report.tcl]
    puts "study: [file join $OUT study.md] (report only; $RUN)"
    exit 0
}
set OUTS [run_decks $order]
# a chain or slew deck that stops with "timestep too small" (ngspice's step control at a sub-ns latch edge: the engine notes the
# same with its finer truncation control; every form's sharp X edge is a chance of it, and one deck holds every form) runs
# again as one deck per form, with the same options and maximum step, JOBS at once; a per-form deck that stops too runs again
# at its maximum step / RETRY_DIVS[i], in turn, until one finishes. Each form's figures are then those of its own deck (the
# one that finished); the report names every such deck, where it stopped and the step it finished at
set RETRIES {}                ;# {per-form deck, divisor, finished|stopped}: its runs at a smaller maximum step
set SPLITS [dict create]      ;# stopped deck -> {form per-form-deck ...}
set STOPS [dict create]       ;# stopped deck -> the simulated time it stopped at (s)
proc stopped {txt} { return [regexp {Timestep too small|simulation\(s\) aborted} $txt] }
set STOP_AT [dict create]     ;# stopped deck -> the X edge it stopped at (an X 50 % crossing within STOP_NEAR of the stop)
set STOP_NEAR 1e-6            ;# s
proc stop_time {n txt} {
    if {![regexp {Timestep too small; time = ([0-9.eE+-]+)} $txt -> tm]} return
    dict set ::STOPS $n $tm
    set forms [dict get $::info $n forms]
    set best $::STOP_NEAR; set at ""
    foreach {- q i x} [regexp -all -inline -line {^(xr1|xf1)_([0-9]+)\s*=\s*(\S+)} $txt] {
        if {![string is double -strict $x] || abs($x - $tm) > $best} continue
        set best [expr {abs($x - $tm)}]
        set nf [llength $forms]
        set f [lindex $forms [expr {($i-1) % $nf}]]
        set at "form $f's X [expr {$q eq "xr1" ? "rise" : "fall"}][expr {$i > $nf ? " into [format %g [expr {$::CMAX*1e15}]] fF" : ""}]"
    }
    if {$at ne ""} { dict set ::STOP_AT $n $at }
}
proc build_deck {n div forms} {
    set inf [dict get $::info $n]
    set c [dict get $inf c]
    if {[string match chain_* $n]} { set r [chain_deck $c [dict get $::STUDY_CONDS $c] $div $forms] } else {
        set r [slew_deck $c [dict get $::SLEW_CORNERS $c] [dict get $inf slew] $div $forms]
    }
    dict set ::info [lindex $r 0] [lindex $r 1]
    return [lindex $r 0]
}
foreach n $order {
    if {![regexp {^(chain|slew)_} $n] || ![stopped [dict get $OUTS $n]]} continue
    stop_time $n [dict get $OUTS $n]
    set div0 [dict get $info $n div]
    set parts {}
    foreach f [dict get $info $n forms] { lappend parts $f [build_deck $n $div0 [list $f]] }
    set o [run_decks [dict values $parts]]
    dict for {f nf} $parts { dict set OUTS $nf [dict get $o $nf] }
    dict set SPLITS $n $parts
    dict for {f nf} $parts {
        if {![stopped [dict get $OUTS $nf]]} continue
        stop_time $nf [dict get $OUTS $nf]
        foreach k $RETRY_DIVS {
            set div [expr {$div0*$k}]
            set n2 [build_deck $n $div [list $f]]
            set o2 [run_decks [list $n2]]
            if {[stopped [dict get $o2 $n2]]} { lappend RETRIES [list $nf $div stopped]; continue }
            if {[file exists [file join $OUT [file rootname $n2].dat]]} { file copy -force [file join $OUT [file rootname $n2].dat] [file join $OUT [file rootname $nf].dat] }
            dict set OUTS $nf [dict get $o2 $n2]
            lappend RETRIES [list $nf $div finished]
            break
        }
    }
}
# the decks that hold the figures of deck n (itself, or its per-form decks)
proc decks_of {n} { return [expr {[dict exists $::SPLITS $n] ? [dict values [dict get $::SPLITS $n]] : [list $n]}] }

# ---------------------------------------------------------------- read
proc blocks_of {n} { set b [parse_blocks [dict get $::OUTS $n]]; return [lindex [dict values $b] 0] }
set R [dict create]     ;# R: form -> condition -> figure -> value
set NOTES {}
# step 0
set v [blocks_of s0.sp]
set S0_LINES {}
set S0_OK 1
foreach k [lsort [array names S0]] {
    lassign $S0($k) vv r hold
    foreach e {1 2} {
        if {![dict exists $v q${k}_$e]} { set S0_OK 0; lappend S0_LINES "edge $k/$e: no reading"; continue }
        set q [dict get $v q${k}_$e]
        set c [expr {($e == 1 ? $q : [dict get $v q${k}_1] - $q)*$MET_C/$vv}]
        set err [expr {($c-$CREF_S)/$CREF_S}]
        if {abs($err) > $CREF_TOL} { set S0_OK 0 }
        lappend S0_LINES [format "%s V ramp of %s s, %s: read %.4f fF (%+.3f %%)" $vv $r [expr {$e==1 ? "rise" : "fall"}] [expr {$c*1e15}] [expr {100*$err}]]
    }
}
# static
foreach {c cd} $STUDY_CONDS {
    set v [blocks_of static_$c.sp]
    set i 0
    foreach f $FORM_NAMES {
        incr i
        foreach st {0 1} {
            foreach s {h l} {
                set x [getv $v i${s}${st}_$i]; set y [getv $v j${s}${st}_$i]
                dict set R $f $c stat_${s}$st [expr {$x eq "NA" ? "NA" : abs($x)}]
                dict set R $f $c drift_${s}$st [expr {$x eq "NA" || $y eq "NA" ? "NA" : abs(abs($x)-abs($y))/max(abs($x),1e-18)}]
            }
            dict set R $f $c sx$st [getv $v x${st}_$i]
        }
    }
}
proc stat_p {f c st vl} {
    set h [dict get $::R $f $c stat_h$st]; set l [dict get $::R $f $c stat_l$st]
    if {$h eq "NA" || $l eq "NA"} { return 0.0 }
    return [expr {$::VDDH*$h + $vl*$l}]
}
# chain
set REF_LINES {}
proc chain_read {n {tag ""}} {
    set inf [dict get $::info $n]
    dict with inf {}
    set v [blocks_of $n]
    lassign [ref_read $v] cr cf
    lappend ::REF_LINES [list $n $cr $cf]
    lassign [read_dat [file join $::OUT [file rootname $n].dat]] tt av
    set i 0
    foreach f $forms {
        incr i
        set x [dict create]
        foreach q {ta tfa xr1 xr2 xf1 xf2 sr sf xh xl qa0 qa1 qa2 qh0 qh1 qh2 ql0 ql1 ql2 qr0 qr1 qr2 va0 va1 va2} { dict set x $q [getv $v ${q}_$i] }
        dict with x {}
        set ok [expr {$xr1 ne "NA" && $xf1 ne "NA" && $xr2 eq "NA" && $xf2 eq "NA" && $xh ne "NA" && $xh >= $::SWING_HI*$::VDDH && $xl <= $::SWING_LO*$::VDDH}]
        set o [dict create ok $ok once [expr {$xr2 eq "NA" && $xf2 eq "NA"}]]
        dict set o tpr [expr {$xr1 ne "NA" && $ta ne "NA" ? $xr1-$ta : "NA"}]
        dict set o tpf [expr {$xf1 ne "NA" && $tfa ne "NA" ? $xf1-$tfa : "NA"}]
        dict set o sr $sr; dict set o sf $sf
        if {$qa0 ne "NA" && $va1 ne "NA"} {
            dict set o cin_r [expr {($qa1-$qa0)*$::MET_C/($va1-$va0)}]
            dict set o cin_f [expr {($qa2-$qa1)*$::MET_C/($va2-$va1)}]
            set p0 [stat_p $f $c 0 $vl]; set p1 [stat_p $f $c 1 $vl]
            # energy per edge: the supplies' charge over the edge's window less the static power of the state before
            # A's 50 % crossing and of the state after it
            foreach {e w0 w1 qa qb tx sa sb} [list r $::T_ON $b1 0 1 $ta 0 1 f $b1 $tend 1 2 $tfa 1 0] {
                set qhh [expr {[set qh$qb]-[set qh$qa]}]; set qll [expr {[set ql$qb]-[set ql$qa]}]
                set st [expr {[set p$sa]*($tx-$w0) + [set p$sb]*($w1-$tx)}]
                set sth [expr {$::VDDH*([dict get $::R $f $c stat_h$sa]*($tx-$w0) + [dict get $::R $f $c stat_h$sb]*($w1-$tx))}]
                dict set o eh_$e [expr {$::VDDH*$qhh*$::MET_C - $sth}]
                dict set o el_$e [expr {$vl*$qll*$::MET_C - ($st - $sth)}]
                dict set o e_$e [expr {$::VDDH*$qhh*$::MET_C + $vl*$qll*$::MET_C - $st}]
            }
            dict set o erx_r [expr {$::VDDH*($qr1-$qr0)*$::MET_C}]; dict set o erx_f [expr {$::VDDH*($qr2-$qr1)*$::MET_C}]
            foreach q {eh el e erx} { dict set o ${q}_cyc [expr {[dict get $o ${q}_r] + [dict get $o ${q}_f]}] }
        }
        if {[dict exists $av $i] && $ta ne "NA" && $tfa ne "NA"} {
            set a [dict get $av $i]
            lassign [reversal $tt $a $::T_ON [expr {$ta+$hold/2}] $vl 1] kr rxr
            lassign [reversal $tt $a [expr {$ta+$hold/2}] $tend $vl 0] kf rxf
            dict set o kick_r [expr {100.0*$kr/$vl}]; dict set o kick_f [expr {100.0*$kf/$vl}]
            dict set o rx_r $rxr; dict set o rx_f $rxf
        }
        dict for {q val} $o { dict set ::R $f $c$tag $q $val }
    }
}
foreach {c cd} $STUDY_CONDS { foreach d [decks_of chain_$c.sp] { chain_read $d } }
foreach d [decks_of chain_tt_027C_1v80_0v30_step2.sp] { chain_read $d _step2 }
# slew
foreach {c cd} $SLEW_CORNERS {
    foreach s [dict get $cd slews] { foreach n [decks_of slew_${c}_$s.sp] {
        set inf [dict get $info $n]
        dict with inf {}
        set v [blocks_of $n]
        lassign [ref_read $v] cr cf
        lappend REF_LINES [list $n $cr $cf]
        set i 0
        foreach f $forms {
            incr i
            set x [dict create]
            foreach q {xr1 xr2 xf1 xf2 xh xl qh0 qh1 qh2 ql0 ql1 ql2 qr0 qr1 qr2 sr sf} { dict set x $q [getv $v ${q}_$i] }
            dict with x {}
            dict set R $f $c slew_${s}_sr $sr; dict set R $f $c slew_${s}_sf $sf
            # the same form into CMAX (instance i + the number of forms): X's 20-80 % transitions, its swing and crossings
            set j [expr {$i + [llength $forms]}]
            foreach q {sr sf xr1 xr2 xf1 xf2 xh xl} { dict set R $f $c slew_${s}_m$q [getv $v ${q}_$j] }
            dict set R $f $c slew_${s}_sfa [getv $v sfa_$i]
            foreach nd {s1 s2 s3 s4 s5} { foreach e {80f 20r} { if {[dict exists $v at${e}_${nd}_$i]} { dict set R $f $c slew_${s}_at${e}_$nd [dict get $v at${e}_${nd}_$i] } } }
            set ok [expr {$xr1 ne "NA" && $xf1 ne "NA" && $xh ne "NA" && $xh >= $SWING_HI*$VDDH && $xl <= $SWING_LO*$VDDH}]
            dict set R $f $c slew_${s}_ok $ok
            dict set R $f $c slew_${s}_once [expr {$xr2 eq "NA" && $xf2 eq "NA"}]
            if {$qh0 ne "NA" && $qh2 ne "NA"} {
                set p0 [stat_p $f $c 0 $vl]; set p1 [stat_p $f $c 1 $vl]
                set tm1 [expr {$T_ON + $r/2}]; set tm2 [expr {$t1 + $r/2}]
                dict set R $f $c slew_${s}_er [expr {$VDDH*($qh1-$qh0)*$MET_C + $vl*($ql1-$ql0)*$MET_C - $p0*($tm1-$T_ON) - $p1*($t1-$tm1)}]
                dict set R $f $c slew_${s}_ef [expr {$VDDH*($qh2-$qh1)*$MET_C + $vl*($ql2-$ql1)*$MET_C - $p1*($tm2-$t1) - $p0*($tend-$tm2)}]
                dict set R $f $c slew_${s}_rxr [expr {$VDDH*($qr1-$qr0)*$MET_C}]
                dict set R $f $c slew_${s}_rxf [expr {$VDDH*($qr2-$qr1)*$MET_C}]
            }
        }
    }}
}
# vmin
foreach sec {tt ss} { foreach fm $FORM_NAMES {
    set n vmin_${sec}_$fm.sp
    set v [blocks_of $n]
    foreach rr [dict get $info $n] {
        lassign $rr i f vl
        set xh [getv $v xh_$i]; set xl [getv $v xl_$i]
        set ok [expr {$xh ne "NA" && $xl ne "NA" && $xh >= $SWING_HI*$VDDH && $xl <= $SWING_LO*$VDDH && [getv $v xr2_$i] eq "NA" && [getv $v xf2_$i] eq "NA"}]
        dict set R $f vmin_$sec $vl $ok
        # which check a point failed
        set why {}
        if {$xh eq "NA" || $xh < $SWING_HI*$VDDH} { lappend why "X not past 80 % at the end of A's high hold" }
        if {$xl eq "NA" || $xl > $SWING_LO*$VDDH} { lappend why "X not below 20 % at the end of A's low hold" }
        if {[getv $v xr2_$i] ne "NA"} { lappend why "X crossed 50 % twice on A's rise" }
        if {[getv $v xf2_$i] ne "NA"} { lappend why "X crossed 50 % twice on A's fall" }
        dict set R $f vmin_why_$sec $vl [join $why ", "]
    }
    }
    foreach f $FORM_NAMES {
        # the lowest grid VDDL from which every grid point up to 0.30 V switches
        set m NA
        foreach vl $VMIN_GRID { if {[dict get $R $f vmin_$sec $vl]} { set m $vl } else { break } }
        dict set R $f vmin lo_$sec $m
    }
}

# ---------------------------------------------------------------- area
proc gate_area {sz} { set a 0; dict for {m p} $sz { set a [expr {$a + [dict get $p w]*[dict get $p l]}] }; return $a }
proc xspan {sz} { set x 0; dict for {m p} $sz { set x [expr {$x + [dict get $p nf]*([dict get $p l]+$::PITCH_X) + $::PITCH_X}] }; return $x }
set XA [xspan $SZ_A]
foreach f $FORM_NAMES {
    set sz [dict get $FORMS $f]
    dict set R $f area gate_um2 [gate_area $sz]
    dict set R $f area ndev [dict size $sz]
    dict set R $f area sites [expr {int(ceil($SITES_A*[xspan $sz]/$XA))}]
    dict set R $f area cell_um2 [expr {[dict get $R $f area sites]*$SITE_W*5.44}]
}

# ---------------------------------------------------------------- report
proc f4 {x {k 1} {fmt %.4g}} { if {$x eq "" || $x eq "NA"} { return NA }; return [format $fmt [expr {$x*$k}]] }
proc g {f c q {k 1}} { if {![dict exists $::R $f $c $q]} { return NA }; return [f4 [dict get $::R $f $c $q] $k] }
set wall [expr {([clock milliseconds]-$T0_WALL)/1000.0}]
# CPU of this process and its waited-for children (ngspice): /proc/self/stat utime stime cutime cstime (ticks)
set cpu NA
if {![catch {set fh [open /proc/self/stat]; set st [read $fh]; close $fh}]} {
    # fields after the command name: state is field 3; utime stime cutime cstime are fields 14-17
    set rest [regexp -all -inline {\S+} [string range $st [expr {[string last ")" $st]+1}] end]]
    set ticks [expr {[lindex $rest 11]+[lindex $rest 12]+[lindex $rest 13]+[lindex $rest 14]}]
    set cpu [format %.0f [expr {$ticks/100.0}]]
}
set commit [exec git -C $TOP rev-parse --short HEAD]
set dirty [expr {[catch {exec git -C $TOP diff --quiet HEAD -- cells/lsclk/study.tcl cells/lsclk/study_report.tcl cells/lsclk/study_text.tcl cells/lsclk/study.mk cells/sizing.tcl cells/lsclk/lsclk_1.sizes.tcl cells/lsclk/spec.tcl cells/lsclk/sweep.tcl char/vddl_chain.sp tech/corners.tcl}] ? " (study sources differ from that commit)" : ""}]
# the command as it was run (the output folder relative to the work tree when inside it); `make lsclk-study` when make ran it
set out_rel [expr {[string first "$TOP/" "$OUT/"] == 0 ? [string range $OUT [expr {[string length $TOP]+1}] end] : $OUT}]
set cmd "tclsh cells/lsclk/study.tcl -out $out_rel -jobs $JOBS"
set cmd [expr {[info exists ::env(MAKELEVEL)] ? "`make lsclk-study` ($cmd)" : "`$cmd`"}]
set RUN "commit $commit$dirty, command $cmd, [clock format [clock seconds] -format %Y-%m-%d -gmt 1], [format %.0f $wall] s wall, $cpu CPU-s (ngspice included), $JOBS ngspice at once, one thread each"

# every figure, one line each (study.tsv)
set tsv [open [file join $OUT study.tsv] w]
puts $tsv "# $RUN"
dict for {f fd} $R { dict for {c cd} $fd { dict for {q v} $cd { puts $tsv "$f\t$c\t$q\t$v" } } }
close $tsv

set f [open [file join $OUT study_data.tcl] w]
puts $f [list set R $R]
puts $f [list set RUN $RUN]
puts $f [list set S0_LINES $S0_LINES]
puts $f [list set S0_OK $S0_OK]
puts $f [list set REF_LINES $REF_LINES]
puts $f [list set INV_SCORE $INV_SCORE]
puts $f [list set INV_SCORE_S $INV_SCORE_S]
puts $f [list set INV_AT_S $INV_AT_S]
puts $f [list set RPT $::rpt]
puts $f [list set RETRIES $RETRIES]
puts $f [list set SPLITS $SPLITS]
puts $f [list set STOPS $STOPS]
puts $f [list set STOP_AT $STOP_AT]
close $f
source [file join $TOP cells lsclk study_report.tcl]
puts "study: [file join $OUT study.md] ($RUN)"
