# lsclk study report: sourced by cells/lsclk/study.tcl after its runs (or with STUDY_REPORT_ONLY=1 on the saved
# figures DIR/study_data.tcl); writes DIR/study.md. Every figure comes from R (the runs); the text around the tables
# is written against the figures of the run named in the first lines, which it prints beside each claim.

if {![info exists RPT]} { set RPT $::rpt }
if {![info exists INV_AT_S]} { set INV_AT_S NA }
proc e_fj {x} { if {$x eq "NA" || $x eq ""} { return NA }; return [format %.0f [expr {$x*1e15}]] }
proc gg {f c q {k 1} {fm %.3g}} {
    if {![dict exists $::R $f $c $q]} { return NA }
    set v [dict get $::R $f $c $q]
    if {$v eq "NA" || $v eq ""} { return NA }
    return [format $fm [expr {$v*$k}]]
}
proc fmt3 {x} { if {$x eq "NA" || $x eq ""} { return NA }; return [format %.3g $x] }
proc yn {x} { return [expr {$x eq "NA" ? "NA" : ($x ? "yes" : "no")}] }
set CONDS [dict keys $STUDY_CONDS]
set md {}
proc m {args} { lappend ::md [join $args " "] }

m "# lsclk study: forms of the clock up-shifter at schematic level"
m ""
m "Every figure in this file: $RUN."
set ca [dict get $R A tt_027C_1v80_0v30 cin_r]; set ta [dict get $R A tt_027C_1v80_0v30 tpr]; set ea [dict get $R A tt_027C_1v80_0v30 e_cyc]
m "Schematic netlists only (no layout, no extraction: at tt 0.3 V reports/acceptance.md's extracted lsclk_1, the layout before"
m "the redraw, i.e. form A, has Cin 3.208 fF, rise delay 7.638 us and 6303 fJ per cycle, against [format %.3g [expr {$ca*1e15}]] fF, [format %.3g [expr {$ta*1e6}]] us and [format %.0f [expr {$ea*1e15}]] fJ for"
m "form A here; the extracted Cin of form B2s as first drawn, from a sign-off bench run, and the sweep-sized lsclk_1's from the committed session, is in the section on the pick's input side); ngspice 45, sky130A combined models, VDDH 1.8 V, 27 C. Every figure of the run,"
m "unrounded: build/study/lsclk/study.tsv. This study changes neither lsclk_1 nor its sizes."
m ""
m "Form A is lsclk_1 as drawn before its redraw (cells/lsclk/lsclk_1.sizes.tcl at commit $SZ_A_COMMIT, frozen in"
m "cells/lsclk/study.tcl). lsclk_1 has since been redrawn in form B2s (below); this run compared form B2s with"
m "cells/lsclk/lsclk_1.sizes.tcl device by device: [expr {[llength $DRAWN_DIFF] ? "they differ: [join $DRAWN_DIFF {; }]" : "equal (every device's flavour, W, L, fingers and nodes)"}]."
m ""
m "## Method"
m ""
m "- Sizing: the subthreshold computing thesis, sections \"Sizing strategy for the full custom cell library\" (Ion/Ioff"
m "  against channel length, a length at the knee, PUN/PDN leakage balance) and \"Device sizing\" (simulate the sizing at"
m "  the corners), recomputed for SKY130 by the shared engine cells/sizing.tcl: this run re-ran its step 1 (Ion/Ioff of"
m "  every flavour and L at tt 27 C, W 1 um; knee = the shortest L reaching 80 % of the best ratio for L <= 1 um):"
foreach l $RPT { if {[string match knee_L_* $l]} { m "  - `$l`" } }
m "  The VDDL inverter MNA/MPA (form A's, kept in forms A-E) from the leakage balance: worst-corner"
m "  min(Ion_n/Ioff_p, Ion_p/Ioff_n) over tt ss ff sf fs x 27/50 C x 0.3/0.5 V = [format %.3g $INV_SCORE] (this run);\
 forms B2c and B2s (MNA [dict get $FORMS B2s MNA w]/[dict get $FORMS B2s MNA l]): [expr {[info exists INV_SCORE_S] ? [format %.3g $INV_SCORE_S] : "NA"}] (this run; worst at $INV_AT_S),\
 [expr {[info exists INV_SCORE_S] && $INV_MIN ne "NA" ? ($INV_SCORE_S >= $INV_MIN ? "within" : "below") : "against"}] the sizing sweep's step-2 limit of $INV_MIN (cells/lsclk/sweep.tcl, INV_MIN_RATIO)."
m "  Forms A-E keep form A's input side and Wilson mirror (MNA MPA MN1 MN2 MP2 MP1 MP3, same sizes): they"
m "  differ in the VDDH buffer only, so their comparison is the buffer's. B2c and B2s keep B2's buffer and change its"
m "  input side (for the Cin target): they are compared with B2 apart, after the pick."
m "- Conditions: tt 0.3 V, ss 0.3 V, tt 0.5 V at 27 C (VDDH 1.8 V). Chain bench: an ideal 1 us edge into the 20-inverter"
m "  chain char/vddl_chain.sp on its own VDDL source, its output into A through A's charge meter; X loaded with 5 fF and one"
m "  hd inv_1 (the receiver) on its own metered VDDH; holds per condition: [join [lmap {c cd} $STUDY_CONDS {format "%s %s s" $c [dict get $cd hold]}] {, }]."
m "- Energy: in-circuit charge meters (a 0 V source in series, its current integrated by a unity CCCS on 100 fF). Per"
m "  edge = VDDH x Q(VDDH) + VDDL x Q(VDDL) over the edge's window less the static power of the state before A's 50 %"
m "  crossing and of the state after it (static currents from the static bench); per cycle = rise + fall. The"
m "  receiver's VDDH charge is given apart (a slow X edge is paid there). A's own charge (Cin x VDDL^2, under 1 fJ) is"
m "  the chain's and not included."
m "- Delay: A 50 % -> X 50 %, first X crossing of the edge's window; DCD = |rise - fall|. Cin = charge into A over the"
m "  edge / A's swing. Kickback: A's largest reversal (from its 10 % / 90 % crossing on) while the cell switches, % of VDDL;"
m "  recross = A back through 50 %. X crossing 50 % more than once per edge is flagged."
m "- Static current per input state: ideal A, holds of 100 ms (0.3 V) / 10 ms (0.5 V), mean supply current over the"
m "  last 10 % of each hold; settling: change against the 10 % before (given when over 10 %)."
m "- Slew: at the two Liberty corners, ideal ramps of the Liberty table's first and last 20-80 % slews (char/config.tcl"
m "  index_1; ss also the 1.209 ms point): energy per edge as above (cell, and receiver apart), X's 20-80 % transition;"
m "  every form twice, X into 5 fF + inv_1 and into [format %g [expr {$CMAX*1e15}]] fF + inv_1 (the Liberty max_capacitance: X's transitions only)."
m "  The chain and slew decks use the engine's finer truncation control (EDGE_OPTS of cells/sizing.tcl) so that sub-ns X"
m "  edges are resolved."
m "- Lowest VDDL: a grid, not a bisection: VDDL = [join $VMIN_GRID {, }] V at tt and ss 27 C, ideal [expr {$VMIN_EDGE*1e6}] us ramps and"
m "  [expr {$VMIN_HOLD*1e3}] ms holds (not behind the chain, which has its own floor); a point switches when X is past 80 % / 20 %"
m "  of VDDH at the end of each hold with one crossing per edge; the figure is the lowest grid VDDL from which every"
m "  point up to 0.30 V switches (so a finer grid could move it down by less than 0.02 V)."
m "- Step control: gmin 1e-18, method=gear, explicit maximum step: chain bench hold/$STEPS_CHAIN, static bench hold/$STEPS_STATIC,"
m "  slew bench min(hold/$SLEW_STEPS, ramp/20), grid hold/$VMIN_STEPS. The tt 0.3 V chain bench ran again at half its"
m "  maximum step: the largest change of a delay, Cin or cycle energy of any form is given below."
m "- Area: gate area = sum of W x L. Sites: proportional to the devices' summed x extent, sum over devices of"
m "  nf x (L + $PITCH_X um) + $PITCH_X um (gate plus a contacted diffusion per finger), scaled so that form A (lsclk_1"
m "  as drawn before the redraw) is its drawn $SITES_A sites of $SITE_W x 5.44 um; a first estimate, not a floorplan."
m ""
m "### The measurement method on a known capacitor"
m ""
m "A 10 fF capacitor read through the same meter ([expr {$S0_OK ? "every reading within 0.5 %" : "NOT every reading within 0.5 %"}]):"
foreach l $S0_LINES { m "- $l" }
m "Every bench deck also reads a 10 fF reference charged by a copy of an instance's A (the real chain or ramp waveform):"
set worst 0
foreach rl $REF_LINES {
    lassign $rl n cr cf
    foreach x [list $cr $cf] { if {$x ne "NA"} { set worst [expr {max($worst, abs($x-$CREF_S)/$CREF_S)}] } else { set worst 1 } }
}
m "largest deviation over [llength $REF_LINES] decks and both edges: [format %.3f [expr {100*$worst}]] %."
set sd 0; set sdq ""
foreach f $FORM_NAMES {
    foreach q {tpr tpf cin_r cin_f e_cyc} {
        set a [gg $f tt_027C_1v80_0v30 $q 1 %.10g]; set b [gg $f tt_027C_1v80_0v30_step2 $q 1 %.10g]
        if {$a ne "NA" && $b ne "NA" && $a != 0} {
            set x [expr {abs($b-$a)/abs($a)}]
            if {$x > $sd} { set sd $x; set sdq "$f $q" }
        }
    }
}
m "Half the maximum step (tt 0.3 V chain bench): largest change [format %.2f [expr {100*$sd}]] % ($sdq)."
if {![info exists RETRIES]} { set RETRIES {} }
if {![info exists SPLITS]} { set SPLITS {} }
if {![info exists STOPS]} { set STOPS {} }
if {![info exists STOP_AT]} { set STOP_AT {} }
proc at_us {n} {
    set t [expr {[dict exists $::STOPS $n] ? " at [format %.4g [expr {[dict get $::STOPS $n]*1e6}]] us" : ""}]
    if {[dict exists $::STOP_AT $n]} { append t ", at [dict get $::STOP_AT $n]" }
    return $t
}
if {[dict size $SPLITS]} {
    m ""
    m "Decks that ngspice stopped with \"timestep too small\" at a sub-ns edge (with the engine's finer truncation"
    m "control; cells/sizing.tcl notes the same for its chain decks) ran again as one deck per form, with the same options and"
    m "maximum step; a per-form deck that stopped too ran again at a smaller maximum step (the nominal one divided by the"
    m "figure given) until one finished. Each form's figures above and below are those of its own deck's finished run:"
    set unfinished {}
    dict for {n parts} $SPLITS {
        set pl {}
        dict for {f nf} $parts {
            set rr [lsearch -all -inline -index 0 -exact $RETRIES $nf]
            if {![llength $rr]} { lappend pl "$f finished"; continue }
            set fin [lsearch -inline -index 2 -exact $rr finished]
            set tried [join [lmap r $rr {format "/ %.3g %s" [lindex $r 1] [lindex $r 2]}] {, }]
            lappend pl "$f stopped[at_us $nf], then max step $tried"
            if {$fin eq ""} { lappend unfinished $nf }
        }
        m "- $n (stopped[at_us $n]): one deck per form: [join $pl {; }]."
    }
    # a per-form deck none of whose runs finished keeps the stopped run's figures (NA where ngspice had not reached a measurement)
    foreach n $unfinished {
        m "- $n: NO run finished at any of these steps: that form's figures of this bench are those of the stopped run (NA where"
        m "  ngspice had not reached a measurement, and a figure measured before the stop is of a run that did not finish)."
    }
}
m ""

# ---------------------------------------------------------------- forms
set WHY [dict create \
    MNA "VDDL inverter pull-down (A -> AB), form A's: lvt long L, the leakage balance's pick with the smallest gate area (it is most of A's capacitance)" \
    MPA "VDDL inverter pull-up in its own VDDL well; off current matched to MNA's (leakage balance)" \
    MN1 "mirror input, gate A: lvt (at Vgs 0.3 V only lvt gives nA per um); L 0.2 below the 0.3 V knee (0.75) because A's capacitance caps its area" \
    MN2 "pulls Y down while A is low (gate AB, not on A); lvt, L 0.5" \
    MP2 "mirror diode (VDDH -> M); MP2/MP1 = K = 10 by MP1's length" \
    MP1 "mirrors MP2's current / K into N1" \
    MP3 "Wilson feedback (gate N1, M -> Y): no branch current once Y has switched; hvt" \
    MNO "stage-1 pull-down on Y; L 0.5 for low leakage (stacked on MNH)" \
    MNO2 "Schmitt stack (form A)" MPO2 "Schmitt stack (form A)" MNF "Schmitt feedback, L 4 (form A)" MPF "Schmitt feedback, L 4 (form A)" \
    MNH "VDDL-gated foot on A: stage 1's only crowbar path while Y crawls runs through it (nA, the input's own current scale); off, it sits under MNO (both off while A is low), so its Ioff does not count and the shortest L gives the most Ion per gate area (A's capacitance)" \
    MNH2 "VDDL-gated foot on AB: cuts stage 2's pull-down while A is high (S1 falls at nA then); its width sets the 0.3 V fall delay (load on AB, not on A)" \
    MPCY "stage-3 head gated by Y (settled before S2 moves): same size as MPC in series" \
    MNCY "stage-3 foot gated by Y: same size as MNC in series" \
    MPA3 "assist gated by X under stage 3's Y head: S3/X regenerate only in the direction the clock allows; minimum W, L at the pfet_01v8 1.8 V knee" \
    MNA3 "assist gated by X above stage 3's Y foot; minimum W, L at the nfet_01v8 1.8 V knee" \
    MNXN "drive foot gated by S1 (low once S1 has fallen on A's rise): no crowbar in the drive on X's rise; L at the nfet_01v8 knee" \
    MNB "stage 2 pull-down (form A's size in A and C; 0.42/0.15 in B, B2, B2c, B2s, D and E to keep S1's load small: S1 falls at nA)" \
    MPB "stage 2 pull-up (form A's size in A and C; hvt 0.42/0.25 in B, B2, B2c, B2s, D and E: S1's load, and hvt W 0.42 avoids the L 0.4-0.5 leakage bin)" \
    MNC "stage 3 pull-down (form A's)" MPC "stage 3 pull-up (form A's)" MNX "drive (form A's)" MPX "drive (form A's)" ]
set WHY_F [dict create \
    A,MPO "Schmitt stack (form A)" \
    B,MPXN "drive head gated by S1 (high early on A's fall: no crowbar in the drive on X's fall), hvt, L 0.2 (form A's drive length, at the hvt 1.8 V knee of form A's sizing grid; this run's coarser grid puts it at 0.18): with the S1/S2 latch S1 falls fast, so the head opens fully before S3 falls" \
    D,MPXN "drive head gated by S1, hvt L 0.2 (as B): opens only as S1 falls at MNH's nA, so X rises slowly (the receiver pays)" \
    E,MPXN "drive head gated by S1, lvt L 0.35: opens while S1 is still near 1 V, a fast X rise, but the drive conducts through while S3 falls" \
    B,MPO "stage-1 pull-up on Y, hvt L 1.0: long L keeps S1-high leakage against the stacked-off MNO/MNH small; hvt W 0.42 avoids the L 0.4-0.5 leakage bin" \
    C,MNH "VDDL-gated foot on A, lvt 0.42/0.2: MN1's size (the gate area the input side already spends per device on A)" \
    C,MPO "stage-1 pull-up on Y, hvt L 1.0 (as B)" D,MPO "stage-1 pull-up on Y, hvt L 1.0 (as B)" E,MPO "stage-1 pull-up on Y, hvt L 1.0 (as B)" \
    B,MNS1A "S1 pull-down assist gated by S2: S1/S2 regenerate on A's rise; minimum W, L at the nfet_01v8 1.8 V knee" \
    B,MNS1B "assist clock gated by S3: the assist is off in the A-high state and all through A's fall (S3 low until S2 has fallen)" \
    B,MNS1C "assist clock gated by Y: off as soon as Y falls on A's fall, before MPO opens" \
    B,MNK "cascode on the foot (gate VDDL): MNH's drain F0 stays near ground (it cannot rise past VDDL less a threshold), so F1's fast fall when the S1/S2 latch snaps does not couple into A through MNH's gate-drain overlap (kickback); twice MNH's width so that it limits the foot's nA less" \
    B2,MPCY "stage-3 head gated by Y: cuts S3's pull-up while A rises (S2 may creep at nA at the slowest slews); minimum W, hvt at its 1.8 V knee (0.18): S3 now loads only the S3/S4 latch, so stage 3 need not be wide" \
    B2,MPC "stage 3 pull-up (gate S2): minimum W, hvt at its 1.8 V knee (0.18): S3 now loads only the S3/S4 latch. Not standard Vt: a standard-Vt pull-up starts S3 earlier while S2 is still high on A's fall, the window in which the S1/S2 assist's S2 and S3 gates are both on, and in our exploration left double X crossings on the grid at low VDDL; off, it sits under the Y head" \
    B2,MNC "stage 3 pull-down (gate S2); minimum W, L at the nfet_01v8 1.8 V knee (0.18): S2's load kept small (S2 falls at nA)" \
    B2,MNCY "stage-3 foot gated by Y: cuts S3's pull-down while S2 falls at nA on A's fall; minimum W, L at the knee" \
    B2,MPA3 "S3 keeper gated by S4, source on VDDH (not under the Y head): holds S3 high through A's rise until S2 has switched, so S3 cannot droop while S2 creeps at the slowest slews and the S1/S2 latch's S3-clocked assist stays armed; on A's fall the latch's pull-up. Minimum W and a long L (1.0): a keeper against nA that stage 3's pull-down must overcome quickly" \
    B2,MND "S3 -> S4, the latch's small inverter (form A's stage-2 nfet size, 0.42/0.5): its input S3 creeps only at the latch's start, where its pull-up is strongly on and its nfet in subthreshold (nA)" \
    B2,MPD "S3 -> S4 pull-up (form A's stage-2 pfet size, hvt 0.84/0.5: leakage; hvt W 0.84 is outside the 0.42 / L 0.4-0.5 bin)" \
    B2,MNE "S4 -> S5 (form A's stage-3 nfet, 0.84/0.5 x 2): S4 is the latch's edge, so this inverter and the drive see a sharp input and conduct through only for it" \
    B2,MPE "S4 -> S5 (form A's stage-3 pfet, hvt 1.68/0.5 x 2)" \
    B2,MNX "drive (form A's, gate S5): within X_TRAN into 50 fF at both Liberty corners without series clocks" \
    B2,MPX "drive (form A's, gate S5)" \
    B2,MNK "cascode on the foot (gate VDDL), as B's but twice as wide (2.24/0.15 x 2): F0 sits lower, so the foot's nA (and the rise delay) is less limited by it; its gate is on VDDL, not A, so Cin does not grow. B's reason for it holds: without it the S1/S2 latch's snap reaches A through MNH's overlap" \
    B2,MNH "VDDL-gated foot on A, as B (drain F0 under the cascode MNK; lvt, the shortest L: the most Ion per gate area on A)" \
    B2,MPO "stage-1 pull-up on Y, hvt L 1.0 (as B)" \
    B2c,MNA "VDDL inverter pull-down, lvt 0.42/0.35 (form A's 0.42/0.5 shortened): MNA's gate is part of A's capacitance, L 0.35 takes 30 % of its gate area off A; the leakage balance's score for this pair is printed under Method (this run)" \
    B2c,MN1 "mirror input, gate A, lvt 0.42/0.2 (form A's size); its drain is now N0, under the cascode MNK1, not N1" \
    B2c,MNK1 "cascode (gate VDDL) between MN1's drain N0 and the mirror's input N1: N0 cannot rise past VDDL less a threshold, so N1's 1.8 V swing no longer reaches A through MN1's gate-drain overlap (Miller charge on A). lvt (its gate is at VDDL), the shortest L, twice MN1's width so that it limits MN1's nA little; its gate is on VDDL, so it adds nothing to Cin" \
    B2c,MNH "VDDL-gated foot on A, as B2's but lvt 0.42/0.15 (B2: 0.56/0.15): the minimum width, a quarter less gate on A for a quarter less of the foot's width" \
    B2c,MPA3 "S3 keeper gated by S4, as B2's but hvt (0.42/1.0): the layout's buffer has one hvt pfet band, and an hvt keeper is weaker still against stage 3's pull-down" \
    B2s,MN1 "mirror input and stage 1's foot at once, gate A, lvt 0.42/0.2 (form A's size): its drain N0 feeds the mirror's input through MNK1 and stage 1's MNO through MNK. B2c's separate foot MNH is gone: one gate on A fewer" \
    B2s,MNO "stage-1 pull-down on Y; L 0.5 for low leakage (stacked on the cascode MNK and MN1, its foot)" \
    B2s,MNK "cascode on stage 1's foot (gate VDDL), B2's size (2.24/0.15 x 2), its source now on N0 (MN1's drain): N0 stays below VDDL less a threshold, so F1's fast fall when the S1/S2 latch snaps does not reach A through MN1's overlap; with MNK1 it also keeps the mirror's N1 and stage 1's F1 apart" \
    B,MNH "VDDL-gated foot on A (drain F0 under the cascode MNK): stage 1's only crowbar path while Y crawls runs through it (nA, the input's own current scale); off, it sits under MNO (both off while A is low), so its Ioff does not count and the shortest L gives the most Ion per gate area (A's capacitance)" ]
set TOPO [dict create \
    A "lsclk_1 as drawn before its redraw (cells/lsclk/lsclk_1.sizes.tcl at commit $SZ_A_COMMIT, exactly; frozen in cells/lsclk/study.tcl, whatever that file holds now): the VDDL inverter makes AB; the small lvt MN1 (gate A) pulls N1 and the Wilson mirror (MP2 diode, MP1, MP3) charges Y at K x MN1's current; MN2 (gate AB) pulls Y down. Y feeds a Schmitt trigger (stacks MNO/MNO2, MPO/MPO2, feedback MNF/MPF) and three inverters. While Y crawls at nA through the Schmitt's thresholds its stacks conduct against its own feedback: that is the energy." \
    B "Ours (the cut-path buffer). The same input side and mirror; then a buffer in which no stage ever has both networks conducting while its input moves slowly. Stage 1 (Y -> S1): pull-up MPO on Y, pull-down MNO on Y in series with the VDDL-gated foot MNH on A, so the only crowbar path while Y rises runs through an nfet at VDDL gate drive (nA, the scale of the current moving Y: it does not grow with the input slew); on A's fall the foot is off before Y moves. Stage 2 (S1 -> S2): pull-down footed by MNH2 on AB, cut while A is high. Stage 3 (S2 -> S3): head MPCY and foot MNCY gated by Y, which has settled before S2 moves in either direction. Drive (S3 -> X): head MPXN and foot MNXN gated by S1. Two latches make the edges: S3/X through MPA3/MNA3 (gated by X, under stage 3's clocks) and, on A's rise, S1/S2 through MNS1A-C (gated by S2, S3 and Y: it conducts only between S2's rise and S3's fall). Each assist acts only in the direction and window its clocks allow, so no latch fights its input. When the S1/S2 latch snaps, S1 and F1 fall fast; the cascode MNK (gate VDDL) keeps the foot's drain F0 still, so that fall does not reach A through MNH's overlap." \
    C "After Luo, Huang and Chu (IEEE TCAS-I 2014, a wide-range level shifter from a modified Wilson current mirror and a hybrid buffer of generic CMOS gates), recomputed for SKY130 by us: the public abstract gives the structure (a modified Wilson mirror and a hybrid buffer), not the device level, which is our reconstruction. The first VDDH gate is the hybrid: its pull-down needs both Y (VDDH) and the VDDL input A (MNO in series with MNH), its pull-up is MPO on Y; then form A's three inverters. S1's rise is cut by A directly (the fast edge); its fall moves at MNH's nA into a plain inverter." \
    B2c "B2 with its input side refined for the Cin target (the buffer is B2's). A cascode MNK1 (gate VDDL) now sits between MN1's drain N0 and the mirror's input N1: in B2, MN1's drain was N1 itself, whose 1.8 V swing reached A through MN1's gate-drain overlap (Miller charge, counted in Cin). The foot MNH is narrower (0.42 against 0.56) and the VDDL inverter's MNA shorter (L 0.35 against 0.5): less gate on A. The keeper MPA3 is hvt (B2: standard Vt), because the layout's buffer has one hvt pfet band. Gates on A: MNA, MPA, MN1, MNH, as in B2." \
    B2s "B2c with MN1 as stage 1's foot too: MNH is gone and the cascode MNK's source moves from F0 to N0, so MN1 (gate A) sinks both the mirror's input current (through MNK1) and stage 1's pull-down (through MNK). Gates on A: MNA, MPA and MN1 only, one fewer than B2 and B2c. The price is that stage 1's pull-down on A's rise shares MN1's nA with the mirror, where B2 and B2c give it a foot of its own. This is the form lsclk_1 is drawn in now (device names as in cells/lsclk/lsclk_1.cdl; the comparison with cells/lsclk/lsclk_1.sizes.tcl is at the top of this file)." \
    B2 "B refined (the X edges). Stages 1 and 2, the S1/S2 latch (MNS1A-C) and the cascode are B's (the cascode twice as wide). Stage 3 (S2 -> S3, head MPCY and foot MNCY gated by Y) is made small (minimum widths, L at the 1.8 V knees) because S3 now drives only a latch: S3 and S4 (MND/MPD, a small inverter) are cross-coupled through the keeper MPA3 (gate S4, from VDDH). Then form A's last two inverters (S4 -> S5 -> X: MNE/MPE, MNX/MPX) with no series clocks: their input S4 switches only when the S3/S4 latch snaps, so the drive sees a sharp edge in both directions, at every slew. MPA3 also holds S3 high through A's rise until S2 has switched: in B, S3 sat under the Y-gated head, Y turned it off, and at the slowest slews S3 drooped while S2 crept, disarming the S1/S2 latch's S3-clocked assist. B's drive clocks (MPXN, MNXN) and the S3 pull-down assist MNA3 are gone ([dict size [dict get $FORMS B2]] devices against B's [dict size [dict get $FORMS B]])." \
    D "B without the S1/S2 latch (MNS1A-C) and its cascode (MNK): the buffer never conducts through, but S1 falls at MNH's nA, the drive's head opens only as fast, and X rises slowly: the hd receiver conducts through instead. Kept to show that trade-off with measured figures." \
    E "D with an lvt head MPXN (L 0.35) on the drive: the head opens while S1 is still near 1 V, X rises fast, and the drive conducts through while S3 falls. The other side of D's trade-off." ]

m "## The forms"
m ""
m "A is lsclk_1 as drawn before its redraw; B is ours as first committed (its row kept as measured); B2 is B refined so that"
m "X's edges pass the hd transition limit; C the published hybrid form recomputed; D and E are B without its S1/S2 latch and"
m "cascode, kept because they show, with measured figures, the two ways a cut-path buffer fails without it. The pick of the"
m "buffer is made among A-E (below). B2c and B2s are B2 with its input side refined for the Cin target (B2's buffer); B2s is"
m "the form lsclk_1 is drawn in now. They are compared with B2 in their own section, after the pick."
m ""
foreach f $FORM_NAMES {
    set sz [dict get $FORMS $f]
    m "### Form $f"
    m ""
    m [dict get $TOPO $f]
    m ""
    m "| device | flavour | W/L (um) x nf | d g s b | why this size |"
    m "|---|---|---|---|---|"
    dict for {dv p} $sz {
        set why [expr {[dict exists $WHY_F $f,$dv] ? [dict get $WHY_F $f,$dv] : ([dict exists $WHY $dv] ? [dict get $WHY $dv] : "")}]
        # a refined form keeps its parent's reason for a device it does not name its own reason for (B2 <- B,
        # B2c <- B2 <- B, B2s <- B2c <- B2 <- B), said as the form it comes from
        set anc [expr {[dict exists {B2 B B2c {B2 B} B2s {B2c B2 B}} $f] ? [dict get {B2 B B2c {B2 B} B2s {B2c B2 B}} $f] : {}}]
        if {![dict exists $WHY_F $f,$dv]} {
            foreach a $anc {
                if {![dict exists $WHY_F $a,$dv]} continue
                set why [dict get $WHY_F $a,$dv]
                # a reason that already names the form it comes from keeps that name
                if {![regexp {\(as [A-Za-z0-9]+\)$} $why]} { append why " (as $a)" }
                break
            }
        }
        if {$f eq "A" && [lsearch {MNO MPO MNO2 MPO2 MNF MPF MNB MPB MNC MPC MNX MPX} $dv] >= 0} { set why "form A (cells/lsclk/sizing.rpt of commit $SZ_A_COMMIT gives why)" }
        m "| $dv | [dict get $p dev] | [dict get $p w]/[dict get $p l] x [dict get $p nf] | [dict get $p d] [dict get $p g] [dict get $p s] [dict get $p b] | $why |"
    }
    m ""
    m "[dict size $sz] devices, gate area [format %.3f [dict get $R $f area gate_um2]] um2, about [dict get $R $f area sites] sites ([format %.1f [dict get $R $f area cell_um2]] um2)."
    m ""
}

# ---------------------------------------------------------------- results
m "## Results behind the 20-inverter chain"
m ""
m "E = the cell's energy per cycle (VDDH + VDDL, static part removed), VDDH/VDDL apart; rx = the receiver's (hd inv_1) VDDH"
m "energy per cycle; r/f = A rising / falling. Static currents in pA. 'ok' = X swings past 80 %/20 % of VDDH and crosses 50 %"
m "once per edge."
m ""
foreach c $CONDS {
    m "### $c"
    m ""
    m "| form | ok | E (fJ) | E VDDH/VDDL (fJ) | E rise/fall (fJ) | rx (fJ) | tpd r/f (us) | DCD (us) | Cin r/f (fF) | kickback r/f (%), recross | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) |"
    m "|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach f $FORM_NAMES {
        set tr [gg $f $c tpr 1e6]; set tf [gg $f $c tpf 1e6]
        set dcd [expr {$tr ne "NA" && $tf ne "NA" ? [format %.3g [expr {abs($tr-$tf)}]] : "NA"}]
        set drift ""
        foreach q {h0 l0 h1 l1} { set dd [gg $f $c drift_$q 1 %.10g]; if {$dd ne "NA" && $dd > 0.1} { append drift " (settling $q [format %.0f [expr {100*$dd}]] %)" } }
        m "| $f | [yn [gg $f $c ok 1 %d]] | [e_fj [gg $f $c e_cyc 1 %.6g]] | [e_fj [gg $f $c eh_cyc 1 %.6g]]/[e_fj [gg $f $c el_cyc 1 %.6g]] |\
 [e_fj [gg $f $c e_r 1 %.6g]]/[e_fj [gg $f $c e_f 1 %.6g]] | [e_fj [gg $f $c erx_cyc 1 %.6g]] | $tr/$tf | $dcd |\
 [gg $f $c cin_r 1e15]/[gg $f $c cin_f 1e15] | [gg $f $c kick_r]/[gg $f $c kick_f], [yn [gg $f $c rx_r 1 %d]]/[yn [gg $f $c rx_f 1 %d]] |\
 [gg $f $c stat_h0 1e12]/[gg $f $c stat_l0 1e12] | [gg $f $c stat_h1 1e12]/[gg $f $c stat_l1 1e12]$drift |"
    }
    m ""
}
m "## Energy per edge against the input slew (Liberty corners)"
m ""
m "Ideal ramps on A (20-80 % slew as the Liberty axis), the cell's energy per edge rise/fall (fJ, static removed), the"
m "receiver's apart, X's 20-80 % transition rise/fall (ns). Ratio = energy per edge at the slowest slew / at the fastest,"
m "the worse edge, for the cell alone and for cell + receiver (the new target: <= [format %g $SLEW_RATIO_MAX] at every Liberty corner)."
m ""
set SLEWOK [dict create]
foreach {c cd} $SLEW_CORNERS {
    set sl [dict get $cd slews]
    m "### $c"
    m ""
    set h "| form |"; set u "|---|"
    foreach s $sl { append h " $s ns: cell r/f (fJ) | rx r/f (fJ) | X 20-80 r/f (ns) |"; append u "---|---|---|" }
    append h " ratio cell | ratio cell+rx | <= [format %g $SLEW_RATIO_MAX] |"; append u "---|---|---|"
    m $h; m $u
    set s0 [lindex $sl 0]; set s1 [lindex $sl end]
    foreach f $FORM_NAMES {
        set line "| $f |"
        foreach s $sl {
            set okk [gg $f $c slew_${s}_ok 1 %d]
            append line " [e_fj [gg $f $c slew_${s}_er 1 %.6g]]/[e_fj [gg $f $c slew_${s}_ef 1 %.6g]][expr {$okk eq "1" ? "" : " (X did not swing)"}] |"
            append line " [e_fj [gg $f $c slew_${s}_rxr 1 %.6g]]/[e_fj [gg $f $c slew_${s}_rxf 1 %.6g]] | [gg $f $c slew_${s}_sr 1e9]/[gg $f $c slew_${s}_sf 1e9] |"
        }
        set rc NA; set rt NA
        set q [list [gg $f $c slew_${s0}_er 1 %.10g] [gg $f $c slew_${s0}_ef 1 %.10g] [gg $f $c slew_${s1}_er 1 %.10g] [gg $f $c slew_${s1}_ef 1 %.10g] \
               [gg $f $c slew_${s0}_rxr 1 %.10g] [gg $f $c slew_${s0}_rxf 1 %.10g] [gg $f $c slew_${s1}_rxr 1 %.10g] [gg $f $c slew_${s1}_rxf 1 %.10g]]
        if {[lsearch $q NA] < 0} {
            lassign $q a0 b0 a1 b1 ra0 rb0 ra1 rb1
            set rc [expr {max($a1/$a0, $b1/$b0)}]
            set rt [expr {max(($a1+$ra1)/($a0+$ra0), ($b1+$rb1)/($b0+$rb0))}]
        }
        dict set SLEWOK $f $c [expr {$rt ne "NA" && $rt <= $SLEW_RATIO_MAX}]
        dict set SLEWR $f $c [list $rc $rt]
        append line " [expr {$rc eq "NA" ? "NA" : [format %.2f $rc]}] | [expr {$rt eq "NA" ? "NA" : [format %.2f $rt]}] | [expr {[dict get $SLEWOK $f $c] ? "yes" : "no"}] |"
        m $line
    }
    m ""
}
m "## X's 20-80 % transitions (the hd max_transition gate)"
m ""
m "The slew bench's ramps again, each form also into the Liberty maximum load: X loaded with 5 fF + one hd inv_1 (as above)"
m "and with [format %g [expr {$CMAX*1e15}]] fF (corners::max_capacitance_pf) + one hd inv_1. X's 20-80 % rise/fall (ns) at the fastest and the slowest"
m "slew of each Liberty corner. Limits: the hd inputs' max_transition [format %g [expr {$HD_TRAN*1e9}]] ns (corners::hd_max_transition_ns), and at schematic"
m "level X_TRAN = [format %g [expr {$X_TRAN*1e9}]] ns (cells/sizing.tcl: the hd limit over the extraction margin [format %g $EXT_RATIO], the limit the sizing sweep holds every drive to)."
m ""
set h "| form |"; set u "|---|"
foreach {c cd} $SLEW_CORNERS {
    set sl [dict get $cd slews]
    foreach s [list [lindex $sl 0] [lindex $sl end]] {
        foreach cl [list 5 [format %g [expr {$CMAX*1e15}]]] { append h " $c $s ns $cl fF r/f |"; append u "---|" }
    }
}
append h " worst (ns) | <= X_TRAN | <= hd 1.5 ns |"; append u "---|---|---|"
m $h; m $u
set XT [dict create]
foreach f $FORM_NAMES {
    set line "| $f |"; set w 0; set na 0
    foreach {c cd} $SLEW_CORNERS {
        set sl [dict get $cd slews]
        foreach s [list [lindex $sl 0] [lindex $sl end]] {
            foreach pre {"" m} {
                set a [gg $f $c slew_${s}_${pre}sr 1e9]; set b [gg $f $c slew_${s}_${pre}sf 1e9]
                append line " $a/$b |"
                foreach x [list $a $b] { if {$x eq "NA"} { set na 1 } else { set w [expr {max($w,$x)}] } }
            }
        }
    }
    set w [expr {$na ? "NA" : $w}]
    dict set XT $f $w
    append line " [fmt3 $w] | [expr {$w ne "NA" && $w <= $X_TRAN*1e9 ? "yes" : "no"}] | [expr {$w ne "NA" && $w <= $HD_TRAN*1e9 ? "yes" : "no"}] |"
    m $line
}
m ""
m "## Lowest VDDL and area"
m ""
m "| form | lowest VDDL tt 27 C (V) | lowest VDDL ss 27 C (V) | grid points that switch (tt; ss) | devices | gate area (um2) | sites (est.) | cell area (um2, est.) |"
m "|---|---|---|---|---|---|---|---|"
foreach f $FORM_NAMES {
    set pts {}
    foreach sec {tt ss} { set p {}; foreach vl $VMIN_GRID { lappend p [expr {[dict get $R $f vmin_$sec $vl] ? $vl : "-"}] }; lappend pts [join $p " "] }
    m "| $f | [dict get $R $f vmin lo_tt] | [dict get $R $f vmin lo_ss] | [join $pts {; }] | [dict get $R $f area ndev] | [format %.3f [dict get $R $f area gate_um2]] | [dict get $R $f area sites] | [format %.1f [dict get $R $f area cell_um2]] |"
}
m ""
set f [open [file join $OUT study_tables.md] w]; puts $f [join $md \n]; close $f
# the discussion (study_text.tcl: written against these figures, printing them where it cites them)
if {[file exists [file join $TOP cells lsclk study_text.tcl]]} { source [file join $TOP cells lsclk study_text.tcl] }
set f [open [file join $OUT study.md] w]; puts $f [join $md \n]; close $f
