# lsclk study: the discussion of study.md (sourced by cells/lsclk/study_report.tcl). Every number it prints is read
# from R (the run named in study.md's first lines); the words state the rules the choice follows.

set C03 tt_027C_1v80_0v30; set S03 ss_027C_1v80_0v30; set C05 tt_027C_1v80_0v50
# A's extraction penalty on Cin (reports/acceptance.md, tt 0.3 V 27 C: 3.208 fF extracted, against this run's schematic A)
set CIN_EXT_A 3.208
set TPD_EXT_A {7.638 6.853}   ;# us, reports/acceptance.md tt 0.3 V 27 C, lsclk_1 extracted (rise/fall), the layout before the redraw
set E_EXT_A 6303              ;# fJ, the same
set cin_sch_a [gg A $C03 cin_r 1e15 %.6g]
set CIN_ADD [expr {$cin_sch_a eq "NA" ? "NA" : $CIN_EXT_A - $cin_sch_a}]
# form B2s as first drawn (this study's sizes) on its extraction: Cin (fF, the larger edge, as the spec's cin_fF reads it) at the two
# Liberty corners, measured by the sign-off bench (its own ngspice run; not part of this study's runs): rise and fall
set CIN_EXT_S_RF {tt_027C_1v80_0v50 {1.96103 1.96122} ss_027C_1v80_0v30 {1.80729 1.80871}}
set CIN_EXT_S [dict create]
dict for {c rf} $CIN_EXT_S_RF { dict set CIN_EXT_S $c [tcl::mathfunc::max {*}$rf] }
set CIN_EXT_S_RUN "the sign-off bench on the extracted lsclk_1 (`make build/signoff/sim/lsclk_1.run.rpt`: its own ngspice run at the Liberty\
 corners; the Cin figures are those of its measurement step, build/signoff/sim/run/lsclk_1/meas.tsv), branch lsclk-b4, layout of commit\
 0366bbf, made for this study by `make build/signoff/sim/run/lsclk_1/meas.tsv` in a work tree whose layout sources are that commit's\
 (2026-12-18, one ngspice session, one thread)"
# the forms the pick is made among, and the pick's refinements, as far as this run has them
set PFORMS {}; foreach f $PICK_FORMS { if {[lsearch $FORM_NAMES $f] >= 0} { lappend PFORMS $f } }
set RFORMS {}; foreach f $REFINED { if {[lsearch $FORM_NAMES $f] >= 0} { lappend RFORMS $f } }
proc num {x} { return [expr {$x eq "NA" ? 1e99 : $x}] }
proc slurp_txt {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# per form: every condition switched, once per edge
proc all_ok {f} {
    foreach c $::CONDS { if {[gg $f $c ok 1 %d] ne "1"} { return 0 } }
    foreach {c cd} $::SLEW_CORNERS { foreach s [dict get $cd slews] { if {[gg $f $c slew_${s}_ok 1 %d] ne "1"} { return 0 } } }
    return 1
}
proc worst_ratio {f} {
    set w 0
    foreach {c cd} $::SLEW_CORNERS {
        lassign [dict get $::SLEWR $f $c] rc rt
        if {$rt eq "NA"} { return NA }
        set w [expr {max($w, $rt)}]
    }
    return $w
}
proc e_tot {f c} {
    set a [gg $f $c e_cyc 1 %.10g]; set b [gg $f $c erx_cyc 1 %.10g]
    if {$a eq "NA" || $b eq "NA"} { return NA }
    return [expr {$a + $b}]
}

m "## Against the targets (schematic figures; the spec's targets are on the extraction)"
m ""
m "Forms A-E (the buffer's comparison; B2c and B2s in their own section below). Cin on the extraction is estimated as the"
m "schematic Cin plus form A's extraction penalty (reports/acceptance.md tt 0.3 V, lsclk_1 as drawn before the redraw:"
m "$CIN_EXT_A fF extracted against [format %.3g $cin_sch_a] fF here: +[format %.2f $CIN_ADD] fF, most of it wiring and"
m "overlap on A that a similar layout of another form would also carry). E+rx = the cell's energy per cycle plus the"
m "receiver's. The slew ratio is cell + receiver, the worse Liberty corner."
m ""
m "| form | all ok | X 20-80 worst (ns) (<= [format %g [expr {$X_TRAN*1e9}]]) | E+rx tt 0.3 V (fJ) (<= 100; issue <= 600) | E+rx ss 0.3 V (fJ) | E+rx tt 0.5 V (fJ) | slew ratio (<= 3) | Cin tt 0.3 V sch / est. ext (fF) (<= 2.0) | tpd max tt 0.3 V (us) (<= 5) | DCD tt 0.3 V (us) (<= 1) | kickback max (%) (<= 5) | static max 0.3 V / 0.5 V (pA) (<= 100 / 1000) | lowest VDDL tt/ss (V) | sites (<= 40 um2 = 16 sites) |"
m "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
set rows {}
foreach f $FORM_NAMES {
    set cin [gg $f $C03 cin_r 1e15 %.6g]
    set cext [expr {$cin eq "NA" || $CIN_ADD eq "NA" ? "NA" : [format %.2f [expr {$cin + $CIN_ADD}]]}]
    set tpd NA
    foreach q {tpr tpf} { set v [gg $f $C03 $q 1e6 %.6g]; if {$v ne "NA"} { set tpd [expr {$tpd eq "NA" ? $v : max($tpd,$v)}] } }
    set dcd [expr {[gg $f $C03 tpr 1e6 %.6g] ne "NA" && [gg $f $C03 tpf 1e6 %.6g] ne "NA" ? abs([gg $f $C03 tpr 1e6 %.6g]-[gg $f $C03 tpf 1e6 %.6g]) : "NA"}]
    set kick 0
    foreach c $CONDS { foreach q {kick_r kick_f} { set v [gg $f $c $q 1 %.6g]; if {$v ne "NA"} { set kick [expr {max($kick,$v)}] } } }
    set s03 0; set s05 0
    foreach c $CONDS { foreach q {stat_h0 stat_l0 stat_h1 stat_l1} {
        set v [gg $f $c $q 1e12 %.6g]; if {$v eq "NA"} continue
        if {[dict get $STUDY_CONDS $c vl] < 0.4} { set s03 [expr {max($s03,$v)}] } else { set s05 [expr {max($s05,$v)}] }
    }}
    set wr [worst_ratio $f]
    set ok [all_ok $f]
    set xt [dict get $XT $f]
    dict set SUM $f [dict create ok $ok e03 [e_tot $f $C03] wr $wr cin $cin tpd $tpd xt $xt dcd $dcd]
    if {[lsearch $PFORMS $f] >= 0} { m "| $f | [expr {$ok ? "yes" : "no"}] | [fmt3 $xt] | [e_fj [e_tot $f $C03]] | [e_fj [e_tot $f $S03]] | [e_fj [e_tot $f $C05]] | [expr {$wr eq "NA" ? "NA" : [format %.2f $wr]}] |\
 [expr {$cin eq "NA" ? "NA" : [format %.2f $cin]}] / $cext | [expr {$tpd eq "NA" ? "NA" : [format %.3g $tpd]}] | [expr {$dcd eq "NA" ? "NA" : [format %.3g $dcd]}] |\
 [format %.3g $kick] | [format %.3g $s03] / [format %.3g $s05] | [dict get $R $f vmin lo_tt]/[dict get $R $f vmin lo_ss] | [dict get $R $f area sites] ([format %.0f [dict get $R $f area cell_um2]] um2) |" }
    dict set SUM $f kick $kick; dict set SUM $f s03 $s03; dict set SUM $f s05 $s05
}
m ""

# ---------------------------------------------------------------- the choice (rule: switching everywhere; then the slew
# target; then the energy at the issue's condition (cell + receiver); then Cin)
set cands0 {}
foreach f $PFORMS { if {[dict get $SUM $f ok]} { lappend cands0 $f } }
# X's transitions within X_TRAN at both Liberty corners, both slews, 5 fF and 50 fF (the gate the sizing sweep applies)
set xtok {}
foreach f $cands0 { set xt [dict get $SUM $f xt]; if {$xt ne "NA" && $xt <= $X_TRAN*1e9} { lappend xtok $f } }
set cands [expr {[llength $xtok] ? $xtok : $cands0}]
set meet {}
foreach f $cands { set wr [dict get $SUM $f wr]; if {$wr ne "NA" && $wr <= $SLEW_RATIO_MAX} { lappend meet $f } }
set pool [expr {[llength $meet] ? $meet : $cands}]
set pick [lindex [lsort -command {apply {{a b} {
    set ea [num [dict get $::SUM $a e03]]; set eb [num [dict get $::SUM $b e03]]
    if {[llength $::meet] == 0} { set ea [num [dict get $::SUM $a wr]]; set eb [num [dict get $::SUM $b wr]] }
    if {$ea < $eb} { return -1 } elseif {$ea > $eb} { return 1 }
    return [expr {[num [dict get $::SUM $a cin]] < [num [dict get $::SUM $b cin]] ? -1 : 1}]
}}} $pool] 0]
set PICK $pick
m "## The pick: form $pick"
m ""
m "Among forms A-E (the buffer; B2c and B2s change B2's input side and are compared with it in the next section)."
m ""
m "Rule, in order: X switches with one crossing per edge at every condition and slew of this run; then X's 20-80 %"
m "transitions within X_TRAN ([format %g [expr {$X_TRAN*1e9}]] ns) at both Liberty corners, both slews, 5 fF and [format %g [expr {$CMAX*1e15}]] fF (a gate of the library: the"
m "sizing sweep holds every drive to it; this step is new in this revision of the study, which now measures it); then the new"
m "slew target (energy per edge at the slowest Liberty slew <= [format %g $SLEW_RATIO_MAX] x at the fastest, cell + receiver, at both"
m "Liberty corners); then the lowest energy per cycle (cell + receiver) at tt 0.3 V; then the lowest Cin."
m "Forms that switch everywhere: [join $cands0 {, }]. Of those with X within X_TRAN: [expr {[llength $xtok] ? [join $xtok {, }] : "none"}]. Of those within the slew target: [expr {[llength $meet] ? [join $meet {, }] : "none"}]."
set eA [e_tot A $C03]; set eP [e_tot $pick $C03]
m ""
m "- Energy: form $pick takes [e_fj $eP] fJ per cycle at tt 0.3 V (cell [e_fj [gg $pick $C03 e_cyc 1 %.10g]] + receiver\
 [e_fj [gg $pick $C03 erx_cyc 1 %.10g]]), against [e_fj $eA] fJ for form A (lsclk_1 before the redraw) on the same schematic bench\
 ([format %.0f [expr {$eA/$eP}]] x less); [e_fj [e_tot $pick $S03]] fJ at ss 0.3 V (A: [e_fj [e_tot A $S03]]), [e_fj [e_tot $pick $C05]] fJ at tt 0.5 V (A: [e_fj [e_tot A $C05]])."
foreach {c cd} $SLEW_CORNERS {
    set sl [dict get $cd slews]; set s0 [lindex $sl 0]; set s1 [lindex $sl end]
    lassign [dict get $SLEWR $pick $c] rc rt; lassign [dict get $SLEWR A $c] rca rta
    m "- Slew, $c: from $s0 ns to $s1 ns form $pick's energy per edge (cell + receiver) grows [format %.2f $rt] x at worst\
 (rise [e_fj [expr {[gg $pick $c slew_${s0}_er 1 %.10g]+[gg $pick $c slew_${s0}_rxr 1 %.10g]}]] -> [e_fj [expr {[gg $pick $c slew_${s1}_er 1 %.10g]+[gg $pick $c slew_${s1}_rxr 1 %.10g]}]] fJ,\
 fall [e_fj [expr {[gg $pick $c slew_${s0}_ef 1 %.10g]+[gg $pick $c slew_${s0}_rxf 1 %.10g]}]] -> [e_fj [expr {[gg $pick $c slew_${s1}_ef 1 %.10g]+[gg $pick $c slew_${s1}_rxf 1 %.10g]}]] fJ);\
 form A grows [format %.1f $rta] x (rise [e_fj [gg A $c slew_${s0}_er 1 %.10g]] -> [e_fj [gg A $c slew_${s1}_er 1 %.10g]] fJ)."
}
set sl [dict get $SLEW_CORNERS $S03 slews]; set s0 [lindex $sl 0]; set s1 [lindex $sl end]
lassign [dict get $SLEWR $pick $S03] rc rt
m "- Margin: at the slowest ss slew the pick's rise costs [e_fj [gg $pick $S03 slew_${s1}_er 1 %.10g]] fJ in the cell and\
 [e_fj [gg $pick $S03 slew_${s1}_rxr 1 %.10g]] fJ in the receiver (X's 20-80 % rise [gg $pick $S03 slew_${s1}_sr 1e9] ns there): the cell alone grows\
 [format %.2f $rc] x, cell + receiver [format %.2f $rt] x against the limit [format %g $SLEW_RATIO_MAX] x (a schematic figure)."
m "- Why it works: in form $pick no VDDH stage has both networks on while its input moves slowly. Where a slow input"
m "  cannot be avoided (stages 1 and 2) the only path through the stage is a VDDL-gated nfet, whose current is the"
m "  input's own (nA) scale; the later stages are cut by clocks that settled before their input moves, and the sharp"
m "  edges come from latches whose assists only act in the direction and window their clocks allow. Forms D and E show"
m "  the two ways it fails without the S1/S2 latch: D's drive opens late and X rises slowly (the receiver pays:\
 [e_fj [gg D $S03 slew_[lindex [dict get $SLEW_CORNERS $S03 slews] end]_rxr 1 %.10g]] fJ per rise at the slowest ss slew), E's opens early and the drive\
 conducts through ([e_fj [gg E $S03 slew_[lindex [dict get $SLEW_CORNERS $S03 slews] end]_er 1 %.10g]] fJ per rise there). Form C (the hybrid first gate alone)\
 cuts only S1's rise: its rise still costs [e_fj [gg C $C03 e_r 1 %.10g]] fJ at tt 0.3 V."
if {[dict exists $FORMS B2] && $pick eq "B2"} {
    m "- Why B2 and not B: B fails the X-transition step (worst [format %.3g [dict get $SUM B xt]] ns against X_TRAN\
 [format %g [expr {$X_TRAN*1e9}]] ns; B2's worst is [format %.3g [dict get $SUM B2 xt]] ns); by energy the two are alike\
 ([e_fj [e_tot B $C03]] and [e_fj [e_tot B2 $C03]] fJ per cycle at tt 0.3 V)."
}
m "- Costs: [dict get $R $pick area ndev] devices against form A's [dict get $R A area ndev]; Cin [gg $pick $C03 cin_r 1e15] fF against [gg A $C03 cin_r 1e15] fF (the foot MNH adds a gate on A);\
 delay [gg $pick $C03 tpr 1e6]/[gg $pick $C03 tpf 1e6] us against [gg A $C03 tpr 1e6]/[gg A $C03 tpf 1e6] us at tt 0.3 V (S1 falls at MNH's nA, through the cascode, before the S1/S2 latch takes over)."
if {[dict exists $FORMS B2]} {
    m ""
    m "### What made form B's X edges slow, and how B2 removes it (measured)"
    m ""
    m "Ideal ramps at $S03, X into 5 fF + inv_1; node levels when X passes its first slew threshold (80 % of VDDH falling,"
    m "20 % rising), from the slew bench of this run."
    m ""
    set fb [gg B $S03 slew_${s0}_sf 1e9]; set fba [gg B $S03 slew_${s0}_sfa 1e9]
    m "- B's X fall at the fastest slew ($s0 ns): 20-80 % $fb ns, of which $fba ns from 80 % to 50 %. When X passed 80 %,\
 S3 (the drive's input) was at [gg B $S03 slew_${s0}_at80f_s3 1 %.3f] V and S2 at [gg B $S03 slew_${s0}_at80f_s2 1 %.3f] V: S2 falls only at stage 2's footed current\
 (MNH2, gate AB at VDDL: nA) and stage 3's hvt pull-up MPC conducts below its threshold while S2 is near 1 V, so S3 creeps up for\
 microseconds; S3 is also the gate of the wide drive nfet MNX, which at that S3 level already moves X in subthreshold. The\
 S3/X latch's assist MPA3 is gated by X itself: it engages only once X has fallen by a pfet threshold, i.e. after X's 80 %\
 point, so the start of X's fall is set by S3's creep, not by the latch (the rest of the edge is fast). Into 50 fF the\
 same edge took [gg B $S03 slew_${s0}_msf 1e9] ns."
    m "- B's X rise at the slowest slew ($s1 ns): 20-80 % [gg B $S03 slew_${s1}_sr 1e9] ns ([gg B $S03 slew_${s1}_msr 1e9] ns into 50 fF). When X passed 20 %,\
 S1 was at [gg B $S03 slew_${s1}_at20r_s1 1 %.3f] V, S2 at [gg B $S03 slew_${s1}_at20r_s2 1 %.3f] V and S3 at [gg B $S03 slew_${s1}_at20r_s3 1 %.3f] V: with A creeping, S1 stalls partway\
 and S2 creeps up under MPB's subthreshold current; S3 sits under the Y-gated head (off once Y is up), so MNC's subthreshold current\
 lets it droop, which disarms the S1/S2 latch's assist (clocked by S3) and lets X rise while the drive's head (gate S1, stalled\
 partway) is only half on."
    m "- B2: S3 drives only the small inverter MND/MPD (S4), which with the keeper MPA3 (gate S4, from VDDH) makes S3/S4 a latch;\
 X is driven through two plain inverters from S4. When B2's X passed 80 % falling at the fastest ss slew, S3 was at\
 [gg B2 $S03 slew_${s0}_at80f_s3 1 %.3f] V, S4 at [gg B2 $S03 slew_${s0}_at80f_s4 1 %.3f] V and S5 at [gg B2 $S03 slew_${s0}_at80f_s5 1 %.3f] V: the latch had\
 already switched before the drive moved X, so the drive sees the latch's edge (X fall [gg B2 $S03 slew_${s0}_sf 1e9] ns, [gg B2 $S03 slew_${s0}_msf 1e9] ns into 50 fF).\
 At the slowest slew MPA3 holds S3 high until S2 switches: when X passed 20 % rising, S2 had switched (S2 at\
 [gg B2 $S03 slew_${s1}_at20r_s2 1 %.3f] V, S1 at [gg B2 $S03 slew_${s1}_at20r_s1 1 %.3f] V) and S3 had fallen ([gg B2 $S03 slew_${s1}_at20r_s3 1 %.3f] V), against B's\
 [gg B $S03 slew_${s1}_at20r_s2 1 %.3f] V on S2 there: X rise [gg B2 $S03 slew_${s1}_sr 1e9] ns, [gg B2 $S03 slew_${s1}_msr 1e9] ns into 50 fF."
}

# ---------------------------------------------------------------- the pick's input side, refined for the Cin target
if {[llength $RFORMS] == 3} {
# the spec's Cin limit (fF, every sign-off condition)
set CIN_LIM NA; set DLY_LIM NA; set DCD_LIM NA
foreach t $TARGETS {
    switch -- [lindex $t 0] { cin_fF { set CIN_LIM [lindex $t 3] } delay_us { set DLY_LIM [lindex $t 3] } dcd_us { set DCD_LIM [lindex $t 3] } }
}
proc cinmax {f c} {
    set a [gg $f $c cin_r 1e15 %.10g]; set b [gg $f $c cin_f 1e15 %.10g]
    if {$a eq "NA" || $b eq "NA"} { return NA }
    return [expr {max($a,$b)}]
}
proc f2 {x} { return [expr {$x eq "NA" ? "NA" : [format %.2f $x]}] }
proc f3 {x} { return [expr {$x eq "NA" ? "NA" : [format %.3f $x]}] }
proc more_less {a b} { return [expr {$a > $b ? "more" : ($a < $b ? "less" : "the same")}] }
lassign $RFORMS P0 P1 P2   ;# B2, B2c, B2s
m ""
m "## The input side of the pick, refined for the Cin target"
m ""
set w0 NA; set w0c ""
foreach c $CONDS { set x [cinmax $P0 $c]; if {$x ne "NA" && ($w0 eq "NA" || $x > $w0)} { set w0 $x; set w0c $c } }
m "Form $P0 is the pick of the buffer (above). The spec's Cin target is <= $CIN_LIM fF on the extraction at every sign-off"
m "condition; $P0's schematic Cin alone is [f3 $w0] fF at worst ($w0c, larger edge)[expr {$w0 ne "NA" && $CIN_LIM ne "NA" && $w0 > $CIN_LIM ? ", past the target before any wiring" : ", [f3 [expr {$CIN_LIM - $w0}]] fF under it before any wiring"}]."
m "Forms $P1 and $P2 keep $P0's buffer and change only"
m "its input side (device tables under The forms): $P1 cascodes the mirror's input (MNK1) and shrinks MNH and MNA; $P2 is $P1"
m "with MN1 as stage 1's foot too (MNH gone), the form lsclk_1 is drawn in now. Every figure of this section's tables is"
m "from this run (the same benches as above); the extracted Cin of the drawn $P2 is from a run of the sign-off bench, named where it is given."
m ""
# gates on A per form
foreach f $RFORMS {
    set ga {}
    dict for {dv p} [dict get $FORMS $f] { if {[dict get $p g] eq "A"} { lappend ga $dv } }
    dict set SUM $f gates_a $ga
}
m "Gates on A: [join [lmap f $RFORMS {format "%s %s" $f [join [dict get $SUM $f gates_a] /]}] {; }]."
m ""
m "### Cin and delays (schematic, behind the 20-inverter chain)"
m ""
set h "| form |"; set u "|---|"
foreach c $CONDS { append h " Cin $c r/f (fF) |"; append u "---|" }
foreach c $CONDS { append h " tpd $c r/f (us) |"; append u "---|" }
foreach c $CONDS { append h " DCD $c (us) |"; append u "---|" }
m $h; m $u
foreach f $RFORMS {
    set line "| $f |"
    foreach c $CONDS { append line " [gg $f $c cin_r 1e15]/[gg $f $c cin_f 1e15] |" }
    foreach c $CONDS { append line " [gg $f $c tpr 1e6]/[gg $f $c tpf 1e6] |" }
    foreach c $CONDS {
        set a [gg $f $c tpr 1e6 %.10g]; set b [gg $f $c tpf 1e6 %.10g]
        append line " [expr {$a eq "NA" || $b eq "NA" ? "NA" : [format %.3g [expr {abs($a-$b)}]]}] |"
    }
    m $line
}
m ""
m "### Energy, kickback, static current, lowest VDDL, slew ratio, X's transitions"
m ""
m "E = the cell's energy per cycle, E+rx with the receiver's (fJ); kickback = A's largest reversal over the three conditions (%"
m "of VDDL) and whether A ever went back through 50 %; slew ratio = cell + receiver, the worse Liberty corner; X worst = X's"
m "largest 20-80 % transition over both Liberty corners, both slews, 5 and [format %g [expr {$CMAX*1e15}]] fF (X_TRAN [format %g [expr {$X_TRAN*1e9}]] ns)."
m ""
set h "| form | all ok |"; set u "|---|---|"
foreach c $CONDS { append h " E / E+rx $c (fJ) |"; append u "---|" }
append h " kickback max (%), recross | static max 0.3 V / 0.5 V (pA) | lowest VDDL tt/ss (V) | slew ratio | X worst (ns) | <= X_TRAN | devices, gate area (um2), sites (est.) |"
append u "---|---|---|---|---|---|---|"
m $h; m $u
foreach f $RFORMS {
    set line "| $f | [expr {[all_ok $f] ? "yes" : "no"}] |"
    foreach c $CONDS { append line " [e_fj [gg $f $c e_cyc 1 %.10g]] / [e_fj [e_tot $f $c]] |" }
    set kick 0; set rx 0; set s03 0; set s05 0
    foreach c $CONDS {
        foreach q {kick_r kick_f} { set v [gg $f $c $q 1 %.6g]; if {$v ne "NA"} { set kick [expr {max($kick,$v)}] } }
        foreach q {rx_r rx_f} { if {[gg $f $c $q 1 %d] eq "1"} { set rx 1 } }
        foreach q {stat_h0 stat_l0 stat_h1 stat_l1} {
            set v [gg $f $c $q 1e12 %.6g]; if {$v eq "NA"} continue
            if {[dict get $STUDY_CONDS $c vl] < 0.4} { set s03 [expr {max($s03,$v)}] } else { set s05 [expr {max($s05,$v)}] }
        }
    }
    set wr [worst_ratio $f]; set xt [dict get $XT $f]
    dict set SUM $f kick $kick; dict set SUM $f wr $wr; dict set SUM $f xt $xt
    append line " [format %.3g $kick], [expr {$rx ? "yes" : "no"}] | [format %.3g $s03] / [format %.3g $s05] | [dict get $R $f vmin lo_tt]/[dict get $R $f vmin lo_ss] |"
    append line " [expr {$wr eq "NA" ? "NA" : [format %.2f $wr]}] | [fmt3 $xt] | [expr {$xt ne "NA" && $xt <= $X_TRAN*1e9 ? "yes" : "no"}] |"
    append line " [dict get $R $f area ndev], [format %.3f [dict get $R $f area gate_um2]], [dict get $R $f area sites] |"
    m $line
}
m ""
# ---- Cin on the extraction
m "### Cin on the extraction"
m ""
# the drawn B2s's penalty: its extracted Cin less this run's schematic Cin at the same condition (the larger edge both)
set PEN_S {}
dict for {c x} $CIN_EXT_S {
    set sc [cinmax $P2 $c]
    dict set PEN_S $c [expr {$sc eq "NA" ? "NA" : $x - $sc}]
}
set pen_s NA
dict for {c p} $PEN_S { if {$p ne "NA"} { set pen_s [expr {$pen_s eq "NA" ? $p : max($pen_s,$p)}] } }
m "Two penalties, each the extracted Cin less the schematic Cin of the same form at the same condition (Cin: the larger of"
m "the rise and fall edge, as the spec's cin_fF target reads it):"
m ""
m "- Form A's, for forms A-E, as this study has always used it: reports/acceptance.md tt 0.3 V, lsclk_1 as drawn before the"
m "  redraw, $CIN_EXT_A fF extracted against this run's [format %.3g $cin_sch_a] fF: +[format %.2f $CIN_ADD] fF (the estimate in the targets table above)."
set pl {}
dict for {c x} $CIN_EXT_S { lappend pl "$c: [f3 $x] fF extracted (rise/fall [join [lmap q [dict get $CIN_EXT_S_RF $c] {f3 $q}] /]) against this run's schematic [f3 [cinmax $P2 $c]] fF, +[f3 [dict get $PEN_S $c]] fF" }
m "- Form $P2's, measured on the built cell: form $P2 as first drawn (this study's sizes) on its extraction, measured by $CIN_EXT_S_RUN. [join $pl {; }]."
m "  The larger, +[f3 $pen_s] fF, is what the estimates below add. It is form $P2's own layout's: forms $P0 and $P1 were not drawn,"
m "  so for them it is an estimate (their layouts would carry one more gate on A, MNH, and its wiring)."
m ""
set h "| form | estimate |"; set u "|---|---|"
foreach c $CONDS { append h " $c sch -> ext (fF) |"; append u "---|" }
append h " worst ext (fF) | <= $CIN_LIM |"; append u "---|---|"
m $h; m $u
set CINV [dict create]
foreach f $RFORMS {
    foreach {lab pen} [list "+ form A's penalty (+[format %.2f $CIN_ADD])" $CIN_ADD "+ $P2's measured penalty (+[f3 $pen_s])" $pen_s] {
        set line "| $f | $lab |"; set w NA
        foreach c $CONDS {
            set sc [cinmax $f $c]
            set e [expr {$sc eq "NA" || $pen eq "NA" ? "NA" : $sc + $pen}]
            # the drawn form at a sign-off condition: the measured figure itself
            if {$f eq $P2 && $pen eq $pen_s && [dict exists $CIN_EXT_S $c]} { set e [dict get $CIN_EXT_S $c]; append line " [f2 $sc] -> [f3 $e] (measured) |" } else { append line " [f2 $sc] -> [f2 $e] |" }
            if {$e ne "NA"} { set w [expr {$w eq "NA" ? $e : max($w,$e)}] }
        }
        if {$pen eq $pen_s} { dict set CINV $f $w }
        append line " [f3 $w] | [expr {$w ne "NA" && $CIN_LIM ne "NA" && $w <= $CIN_LIM ? "yes" : "no"}] |"
        m $line
    }
}
m ""
# ---- why B2s, and what it costs
set meetc {}
foreach f $RFORMS { set w [dict get $CINV $f]; if {$w ne "NA" && $CIN_LIM ne "NA" && $w <= $CIN_LIM} { lappend meetc $f } }
m "### Why $P2 is the one drawn, and what it costs"
m ""
set ws [dict get $CINV $P2]
set oldok {}
foreach f $RFORMS { set x [cinmax $f $C03]; if {$x ne "NA" && $CIN_ADD ne "NA" && $CIN_LIM ne "NA" && $x + $CIN_ADD <= $CIN_LIM} { lappend oldok $f } }
m "- The Cin target: with the drawn cell's own penalty, [expr {[llength $meetc] ? "[join $meetc {, }] [expr {[llength $meetc] == 1 ? "is" : "are"}] within $CIN_LIM fF at every condition of this run" : "no form here is within $CIN_LIM fF at every condition of this run"}]\
 (worst: [join [lmap f $RFORMS {format "%s %s fF" $f [f3 [dict get $CINV $f]]}] {, }]).\
 [expr {$ws ne "NA" && $CIN_LIM ne "NA" ? ($ws <= $CIN_LIM ? "$P2's margin is [f3 [expr {$CIN_LIM - $ws}]] fF." : "$P2 misses by [f3 [expr {$ws - $CIN_LIM}]] fF.") : ""}]\
 With form A's old penalty [expr {[llength $oldok] ? "only [join $oldok {, }]" : "none"}] of the three would be within it even at tt 0.3 V (form A's layout carried [format %.2f $CIN_ADD] fF on A, the redrawn layout [join [lmap c [dict keys $PEN_S] {f3 [dict get $PEN_S $c]}] { and }] fF at [join [dict keys $PEN_S] { and }])."
set c1 [cinmax $P1 $C03]; set c0 [cinmax $P0 $C03]; set c2 [cinmax $P2 $C03]
m "- Where the schematic Cin went (tt 0.3 V, larger edge): $P0 [f3 $c0] fF; $P1 [f3 $c1] fF ([f3 [expr {abs($c0 - $c1)}]] fF [more_less $c1 $c0], with MN1's drain off N1's\
 1.8 V swing by the cascode MNK1, MNH 0.42 wide instead of 0.56, MNA L 0.35 instead of 0.5); $P2 [f3 $c2] fF ([f3 [expr {abs($c1 - $c2)}]] fF [more_less $c2 $c1] than $P1, with MNH gone).\
 Kickback: largest reversal of A [join [lmap f $RFORMS {format "%s %.3g %%" $f [dict get $SUM $f kick]}] {, }] of VDDL."
set d0 [gg $P0 $C03 tpr 1e6 %.10g]; set d2 [gg $P2 $C03 tpr 1e6 %.10g]
set dmiss {}
foreach f $RFORMS {
    set a [gg $f $C03 tpr 1e6 %.10g]; set b [gg $f $C03 tpf 1e6 %.10g]
    if {$a eq "NA" || $b eq "NA"} continue
    dict set SUM $f tpdmax [expr {max($a,$b)}]; dict set SUM $f dcd03 [expr {abs($a-$b)}]
    if {$DLY_LIM ne "NA" && max($a,$b) > $DLY_LIM} { lappend dmiss $f }
}
set f0 [gg $P0 $C03 tpf 1e6 %.10g]; set f2v [gg $P2 $C03 tpf 1e6 %.10g]
set dl {}
foreach c $CONDS {
    set a [gg $P0 $c tpr 1e6 %.10g]; set b [gg $P2 $c tpr 1e6 %.10g]
    if {$a ne "NA" && $b ne "NA"} { lappend dl [format "%s %.3g -> %.3g us (%.2f x)" $c $a $b [expr {$b/$a}]] }
}
m "- Delay: $P2's rise delay against $P0's, [join $dl {; }]; fall at tt 0.3 V\
 [format %.3g $f0] -> [format %.3g $f2v] us. [expr {$d2 ne "NA" && $f2v ne "NA" ? "DCD at tt 0.3 V [format %.3g [expr {abs($d0-$f0)}]] -> [format %.3g [expr {abs($d2-$f2v)}]] us." : ""}]\
 In $P2 stage 1's pull-down on A's rise runs through MN1, which at the same time sinks the mirror's input current, where $P0 and\
 $P1 give it a foot of its own (MNH) (the circuit's reason; this run keeps no internal node of the chain bench to show it).\
 The delay target (<= $DLY_LIM us at tt 0.3 V, DCD <= $DCD_LIM us) on the schematic: [expr {[llength $dmiss] ? "missed by [join $dmiss {, }]" : "met by all three"}]\
 (largest delay [join [lmap f $RFORMS {format "%s %s us" $f [expr {[dict exists $SUM $f tpdmax] ? [format %.3g [dict get $SUM $f tpdmax]] : "NA"}]}] {, }])."
set el {}; set worstc ""; set worstr 0
foreach c $CONDS {
    set a [e_tot $P0 $c]; set b [e_tot $P2 $c]; set b1 [e_tot $P1 $c]
    if {$a eq "NA" || $b eq "NA"} continue
    lappend el "$c [e_fj $a] -> [e_fj $b] fJ ([format %.2f [expr {$b/$a}]] x; $P1 [e_fj $b1])"
    if {$b/$a > $worstr} { set worstr [expr {$b/$a}]; set worstc $c }
}
m "- Energy per cycle (cell + receiver), $P0 -> $P2: [join $el {; }]."
if {$worstc ne "" && $worstr > 1.2} {
    # the edge that grew most at that condition, behind the chain and on the slew bench's ideal ramps
    set dr [expr {[gg $P2 $worstc e_r 1 %.10g] - [gg $P0 $worstc e_r 1 %.10g]}]
    set df [expr {[gg $P2 $worstc e_f 1 %.10g] - [gg $P0 $worstc e_f 1 %.10g]}]
    set ed [expr {$dr >= $df ? "r" : "f"}]; set edn [expr {$dr >= $df ? "rise" : "fall"}]
    set t "  At $worstc most of the step is A's $edn: the cell's $edn [e_fj [gg $P0 $worstc e_$ed 1 %.10g]] -> [e_fj [gg $P2 $worstc e_$ed 1 %.10g]] fJ behind the chain"
    if {[dict exists $SLEW_CORNERS $worstc]} {
        set sl [dict get $SLEW_CORNERS $worstc slews]
        set sq [expr {$ed eq "r" ? "er" : "ef"}]
        append t ", and on the slew bench's ideal ramps [join [lmap sv $sl {format "%s -> %s fJ at %s ns" [e_fj [gg $P0 $worstc slew_${sv}_$sq 1 %.10g]] [e_fj [gg $P2 $worstc slew_${sv}_$sq 1 %.10g]] $sv}] {, }]"
    }
    m "$t. What in $P2 spends it is not traced in this study (its benches keep A, X and the supplies' charge, not the internal nodes of the chain bench)."
}
m "- Slew ratio [join [lmap f $RFORMS {format "%s %s" $f [expr {[dict get $SUM $f wr] eq "NA" ? "NA" : [format %.2f [dict get $SUM $f wr]]}]}] {, }] (<= [format %g $SLEW_RATIO_MAX]);\
 X worst [join [lmap f $RFORMS {format "%s %s ns" $f [fmt3 [dict get $SUM $f xt]]}] {, }] (X_TRAN [format %g [expr {$X_TRAN*1e9}]] ns): the buffer is $P0's in all three."
# the lowest VDDL, and the grid point that set it (the highest one that failed)
set vl_l {}
foreach f $RFORMS {
    set w {}
    foreach sec {tt ss} {
        foreach vl $VMIN_GRID {
            if {![dict get $R $f vmin_$sec $vl]} {
                set why [expr {[dict exists $R $f vmin_why_$sec $vl] ? [dict get $R $f vmin_why_$sec $vl] : ""}]
                lappend w "$sec $vl V: $why"
                break
            }
        }
    }
    lappend vl_l "$f [dict get $R $f vmin lo_tt]/[dict get $R $f vmin lo_ss] V[expr {[llength $w] ? " (the grid point below it that failed: [join $w {; }])" : ""}]"
}
m "- Lowest VDDL on the grid (tt/ss 27 C; the lowest point from which every point up to 0.30 V switches): [join $vl_l {; }]."
set inv_below [expr {[info exists INV_SCORE_S] && $INV_MIN ne "NA" && $INV_SCORE_S < $INV_MIN}]
if {[info exists INV_SCORE_S]} {
    m "- The VDDL inverter: $P1 and $P2's MNA [dict get $FORMS $P2 MNA w]/[dict get $FORMS $P2 MNA l] (with MPA [dict get $FORMS $P2 MPA w]/[dict get $FORMS $P2 MPA l]) scores\
 [format %.3g $INV_SCORE_S] on the leakage balance (worst at $INV_AT_S), [expr {$inv_below ? "below" : "within"}] the sizing sweep's step-2 limit of $INV_MIN;\
 form A's MNA [dict get $FORMS A MNA w]/[dict get $FORMS A MNA l], which $P0 keeps, scores [format %.3g $INV_SCORE]."
}
set costs {}
if {$d2 ne "NA" && $d0 ne "NA" && $d2 > $d0} { lappend costs "rise delay at 0.3 V ([format %.3g $d0] -> [format %.3g $d2] us at tt 0.3 V, [format %.2f [expr {$d2/$d0}]] x[expr {[lsearch $dmiss $P0] >= 0 ? ", against a delay target $P0 missed already" : ""}])" }
if {$worstc ne "" && $worstr > 1.05} { lappend costs "energy at $worstc ([format %.2f $worstr] x)" }
foreach sec {tt ss} {
    set a [dict get $R $P0 vmin lo_$sec]; set b [dict get $R $P2 vmin lo_$sec]
    if {$a ne "NA" && $b ne "NA" && $b > $a} { lappend costs "the lowest VDDL at $sec ($a -> $b V)" }
}
if {$inv_below} { lappend costs "a VDDL inverter below the sweep's leakage-balance limit ([format %.3g $INV_SCORE_S] against $INV_MIN)" }
m "- So $P2 is drawn for the Cin target[expr {[lsearch $meetc $P2] >= 0 && [llength $meetc] == 1 ? ", the one of the three that meets it on the built cell's penalty" : ""}][expr {[llength $costs] ? ", and pays in [join $costs {, }]" : ""}]."
}
m ""
# ---- what the sizing sweep then made of it: the committed sizes and the committed session (read, not run here)
m "### lsclk_1 as sized by the sweep (read from the committed files, not run by this study)"
m ""
set szf [file join $TOP cells lsclk lsclk_1.sizes.tcl]; set accf [file join $TOP reports acceptance.md]; set mf [file join $TOP reports acceptance lsclk_1.meas.tsv]
if {[file exists $szf] && [file exists $accf] && [file exists $mf]} {
    unset -nocomplain ::sizes; source $szf
    set zz [dict get $::sizes lsclk_1]
    set made [lindex [lsearch -all -inline -regexp [split [slurp_txt $accf] \n] {^Made by}] 0]
    set cins {}
    foreach l [split [slurp_txt $mf] \n] { if {[regexp {^(\S+)\.cin_(rise|fall)_F\s+(\S+)} $l -> c e v]} { dict lappend cins $c $v } }
    set cl [lmap {c vs} $cins {format "%s %.3f" $c [expr {[tcl::mathfunc::max {*}$vs]*1e15}]}]
    m "- The sizing sweep (cells/lsclk/sizing.rpt, the thesis's method) kept form $P2 and sized it; its VDDL inverter from the leakage\
 balance (>= $INV_MIN; $P2's inverter at this study's sizes scores [format %.3g $INV_SCORE_S]) is MNA [dict get $zz MNA w]/[dict get $zz MNA l] with MPA\
 [dict get $zz MPA w]/[dict get $zz MPA l], MN1 [dict get $zz MN1 w]/[dict get $zz MN1 l], MNK [dict get $zz MNK w]/[dict get $zz MNK l] x [dict get $zz MNK nf]; the -40 C switching condition ruled out the smaller inverters."
    m "- Its extracted Cin (reports/acceptance.md, ${made}): [join $cl {; }] fF: over $CIN_LIM fF at every sign-off condition\
 (tests/UNMET.tsv), where $P2 at this study's sizes, its inverter under the balance limit, measured [f3 $ws] fF at worst."
} else {
    m "- (the committed sizes or session could not be read: nothing reported here)"
}
m ""
m "## The floor: what no form here reaches in SKY130 at schematic level"
m ""
set eload [expr {(5e-15)*$VDDH*$VDDH}]
set emin 1e99; set emin_at ""
foreach f $FORM_NAMES { foreach c $CONDS { set e [e_tot $f $c]; if {$e ne "NA" && $e < $emin} { set emin $e; set emin_at "form $f, $c" } } }
set emax_p 0
foreach c $CONDS { set e [e_tot $pick $c]; if {$e ne "NA"} { set emax_p [expr {max($emax_p,$e)}] } }
m "- Energy <= 100 fJ per cycle at tt 0.3 V: the best here is form $pick's [e_fj $eP] fJ (cell + receiver); the lowest of any form\
 and condition is [e_fj $emin] fJ ($emin_at), a 1.8 V swing on [format %.0f [expr {$emin/($VDDH*$VDDH)*1e15}]] fF equivalent. The 5 fF load alone costs\
 [e_fj $eload] fJ per cycle; the rest is the receiver's input, X's junctions and the buffer's internal nodes, which must"
m "  swing 1.8 V in four VDDH stages to end in an hd-compatible edge. 100 fJ is 31 fF of switched capacitance at 1.8 V: no"
m "  form here reaches it; the floor we show is the figure above. The issue's <= 600 fJ: form $pick's largest cell + receiver\
 energy per cycle over the three conditions is [e_fj $emax_p] fJ ([expr {$emax_p <= 600e-15 ? "met" : "missed"}] on the schematic; the extraction adds capacitance)."
m "- Cin <= 2.0 fF on the extraction: form A's schematic Cin is already [gg A $C03 cin_r 1e15] fF, and extraction added\
 [format %.2f $CIN_ADD] fF to form A's layout; forms A-E carry form A's input side (MN1 + the VDDL inverter) and the forms with\
 the foot add MNH. Reaching 2.0 fF extracted needs a smaller input side (and a layout that keeps A short), not a different buffer:\
 the section above on the pick's input side measures two such input sides (B2c, B2s) and the drawn B2s's extraction."
m "- Delay <= 5 us and DCD <= 1 us at tt 0.3 V (form A extracted: [join $TPD_EXT_A /] us in reports/acceptance.md): the Wilson mirror's Y moves at K x MN1's"
m "  current; form A reaches [gg A $C03 tpr 1e6]/[gg A $C03 tpf 1e6] us here (DCD [format %.3g [dict get $SUM A dcd]] us), form $pick [gg $pick $C03 tpr 1e6]/[gg $pick $C03 tpf 1e6] us (DCD\
 [format %.3g [dict get $SUM $pick dcd]] us). In the cut-path forms the rise waits for S1 to fall at the foot's nA (MNH, gate A,\
 through the cascode) until the S1/S2 latch takes over; a wider foot is more Cin, a foot without the cascode lets the latch's snap\
 reach A (B's reason for the cascode). Faster needs more input current, i.e. more Cin: the two targets pull against each other at 0.3 V."
m "- Area <= 40 um2: form A (lsclk_1 as drawn before the redraw) is 33 sites (82.6 um2) with [dict get $R A area ndev] devices; the estimate puts form $pick at\
 [dict get $R $pick area sites] sites. In our double-height 5.44 um site with a VDDL island for MPA, 40 um2 is about 16 sites."
m ""
m "## What form $pick implies for the layout"
m ""
set sz [dict get $FORMS $pick]
set np 0; set nn 0; set pl {}; set nl {}
dict for {dv p} $sz {
    if {[string match pfet* [dict get $p dev]]} { incr np; if {[dict get $p b] eq "VDDH"} { lappend pl $dv } } else { incr nn; lappend nl $dv }
}
set agates {}; set abgates {}
dict for {dv p} $sz { if {[dict get $p g] eq "A"} { lappend agates $dv }; if {[dict get $p g] eq "AB"} { lappend abgates $dv } }
m "- [dict size $sz] devices: $np pfets and $nn nfets. The VDDL island holds MPA alone (as in form A: its body on VDDL);"
m "  every other pfet ([join $pl {, }]) sits in the VDDH well; the nfets in the p substrate on VGND."
m "- Gates on A: [join $agates {, }] (A's capacitance: keep A's route to these gates only, short, in the VDDL corner of the cell)."
m "  Gates on AB (0 .. VDDL): [join $abgates {, }]."
set nodes {}
dict for {dv p} $sz { foreach q {d g s} { set nd [dict get $p $q]; if {[lsearch {A AB VDDL VDDH VGND M} $nd] < 0 && [lsearch $nodes $nd] < 0} { lappend nodes $nd } } }
set mids {}
foreach nd $nodes { if {[regexp {^[HFG][0-9X]$} $nd]} { lappend mids $nd } }
set main {}
foreach nd $nodes { if {[lsearch $mids $nd] < 0} { lappend main $nd } }
set drv {}
dict for {dv p} $sz { if {[dict get $p d] eq "X" || [dict get $p s] eq "X"} { lappend drv $dv } }
m "- Nodes that swing to 1.8 V: [join $main {, }] and the clocked-stage middles ([join $mids {, }]; F1 sits near"
m "  Y - Vt while Y rises and falls fast when the S1/S2 latch snaps; the cascode keeps F0, MNH's drain, near ground); M stays within a diode drop of VDDH. Y, N1 and S1 are driven"
m "  by nA and are the nodes most exposed to coupling, A the node whose kickback counts: route A away from Y, N1, S1, S2,"
m "  S3 and X (the fast one). A's own gates see N1 (MN1's drain, 0 .. 1.8 V) and, through the cascode, F0: keep N1's"
m "  wire short and off A's route, since its swing reaches A through MN1's overlap."
m "- The drive ([join $drv /]) sits next to X at the cell's far side from A, as in form A."
m ""
m "## Not measured in this study"
m ""
m "- No layout, extraction or LVS of forms B-E or B2c: every figure of this run is schematic. B2s is drawn (lsclk_1 now):"
m "  of its extraction this study uses only Cin at the two Liberty corners, from a sign-off bench run named where it is given. Cin, delay and energy will"
m "  grow on the extraction (form A, lsclk_1 as drawn before the redraw, in reports/acceptance.md, tt 0.3 V: Cin [format %.2f $CIN_EXT_A] fF, [join $TPD_EXT_A /] us, $E_EXT_A fJ against this run's\
 [gg A $C03 cin_r 1e15] fF, [gg A $C03 tpr 1e6]/[gg A $C03 tpf 1e6] us, [e_fj [gg A $C03 e_cyc 1 %.10g]] fJ)."
m "- Only tt/ss at 27 C: no 50 C, no -40 C, no ff/sf/fs sections, no mismatch (the sizing check and the acceptance session"
m "  cover those for a cell that is built); the slew test at the two Liberty corners only (tt 0.3 V is not one)."
m "- X's transitions are checked at the two Liberty corners only, at their fastest and slowest slews, into 5 fF and"
m "  [format %g [expr {$CMAX*1e15}]] fF (each with one inv_1), with ideal ramps: not behind the chain at 50 fF, not at the other sizing"
m "  conditions (ff/sf/fs, 50 C, -40 C), which the sizing sweep's step 4 would check for a cell that is built."
foreach fm [concat $pick [lsearch -all -inline -not -exact $RFORMS $pick]] { foreach sec {tt ss} {
    set bad {}
    foreach vl $VMIN_GRID { if {![dict get $R $fm vmin_$sec $vl]} { lappend bad $vl } }
    if {[llength $bad]} {
        set bw [lmap vl $bad {expr {[dict exists $R $fm vmin_why_$sec $vl] ? "$vl V ([dict get $R $fm vmin_why_$sec $vl])" : "$vl V"}}]
        m "- Form $fm fails the lowest-VDDL grid's test (X past 80 %/20 % with one 50 % crossing per edge) at $sec 27 C, VDDL\
 [join $bw {, }] (below the Liberty range, [format %g $::corners::vddl_min]-[format %g $::corners::vddl_max] V); why the circuit does so there is not traced in this study (the grid's\
 decks keep X only)."
    }
}}
m "- The lowest VDDL is from ideal ramps on a grid (0.02 V steps, down to [lindex $VMIN_GRID end] V), not behind the driver chain and"
m "  not a bisection; a form at the grid's bottom switches there, its floor may be lower."
m "- Form C is our device-level reconstruction of the published structure from its public abstract; the subthreshold"
m "  level converter of Wooters, Calhoun and Blalock (IEEE TCAS-II 2010) was not built."
m "- Static currents at 27 C only, after 100 ms / 10 ms holds; the ss 0.3 V settling check is printed where it exceeds 10 %."
m "- The area is an estimate by the devices' summed x extent against form A's 33 sites (lsclk_1 as drawn before the redraw), not a floorplan."
