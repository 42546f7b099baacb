# lsclk study: forms of the clock up-shifter at schematic level

Every figure in this file: commit fd64774, command `tclsh cells/lsclk/study.tcl -out build/study/lsclk -jobs 3`, 2026-12-18, 842 s wall, 2235 CPU-s (ngspice included), 3 ngspice at once, one thread each.
Schematic netlists only (no layout, no extraction: at tt 0.3 V reports/acceptance.md's extracted lsclk_1, the layout before
the redraw, i.e. form A, has Cin 3.208 fF, rise delay 7.638 us and 6303 fJ per cycle, against 1.72 fF, 3.65 us and 3824 fJ for
form A here; the extracted Cin of form B2s as first drawn, from a sign-off bench run, and the sweep-sized lsclk_1's from the committed session, is in the section on the pick's input side); ngspice 45, sky130A combined models, VDDH 1.8 V, 27 C. Every figure of the run,
unrounded: build/study/lsclk/study.tsv. This study changes neither lsclk_1 nor its sizes.

Form A is lsclk_1 as drawn before its redraw (cells/lsclk/lsclk_1.sizes.tcl at commit 2bdd569, frozen in
cells/lsclk/study.tcl). lsclk_1 has since been redrawn in form B2s (below); this run compared form B2s with
cells/lsclk/lsclk_1.sizes.tcl device by device: they differ: MN1 l: lsclk_1 0.25, B2s 0.2; MNA l: lsclk_1 0.25, B2s 0.35; MNK w: lsclk_1 1.12, B2s 2.24; MNO l: lsclk_1 0.25, B2s 0.5; MPA w: lsclk_1 0.84, B2s 0.42; MPA l: lsclk_1 0.18, B2s 0.15; MPA3 l: lsclk_1 0.75, B2s 1.0.

## Method

- Sizing: the subthreshold computing thesis, sections "Sizing strategy for the full custom cell library" (Ion/Ioff
  against channel length, a length at the knee, PUN/PDN leakage balance) and "Device sizing" (simulate the sizing at
  the corners), recomputed for SKY130 by the shared engine cells/sizing.tcl: this run re-ran its step 1 (Ion/Ioff of
  every flavour and L at tt 27 C, W 1 um; knee = the shortest L reaching 80 % of the best ratio for L <= 1 um):
  - `knee_L_0v30_nfet_01v8_lvt 0.75 ratio 5.55e+03 best 6.24e+03 Ion_nA_per_um 2.15`
  - `knee_L_0v30_nfet_01v8 1.0 ratio 4.78e+03 best 4.78e+03 Ion_nA_per_um 0.1626`
  - `knee_L_0v30_pfet_01v8_lvt 0.75 ratio 1.03e+03 best 1.14e+03 Ion_nA_per_um 26.46`
  - `knee_L_0v30_pfet_01v8 0.25 ratio 6.71e+03 best 7.09e+03 Ion_nA_per_um 0.01132`
  - `knee_L_0v30_pfet_01v8_hvt 0.15 ratio 6.72e+03 best 8.02e+03 Ion_nA_per_um 0.007121`
  - `knee_L_1v80_nfet_01v8_lvt 0.25 ratio 8.19e+08 best 8.19e+08 Ion_nA_per_um 3.987e+05`
  - `knee_L_1v80_nfet_01v8 0.18 ratio 1.97e+10 best 1.97e+10 Ion_nA_per_um 4.119e+05`
  - `knee_L_1v80_pfet_01v8_lvt 1.0 ratio 2.22e+06 best 2.22e+06 Ion_nA_per_um 5.694e+04`
  - `knee_L_1v80_pfet_01v8 0.35 ratio 3.55e+11 best 3.55e+11 Ion_nA_per_um 6.62e+04`
  - `knee_L_1v80_pfet_01v8_hvt 0.18 ratio 1.15e+11 best 1.15e+11 Ion_nA_per_um 1.205e+05`
  The VDDL inverter MNA/MPA (form A's, kept in forms A-E) from the leakage balance: worst-corner
  min(Ion_n/Ioff_p, Ion_p/Ioff_n) over tt ss ff sf fs x 27/50 C x 0.3/0.5 V = 2.11 (this run); forms B2c and B2s (MNA 0.42/0.35): 1.37 (this run; worst at fs 50 C VDDL 0.3 V, Ion_n/Ioff_p), below the sizing sweep's step-2 limit of 2.0 (cells/lsclk/sweep.tcl, INV_MIN_RATIO).
  Forms A-E keep form A's input side and Wilson mirror (MNA MPA MN1 MN2 MP2 MP1 MP3, same sizes): they
  differ in the VDDH buffer only, so their comparison is the buffer's. B2c and B2s keep B2's buffer and change its
  input side (for the Cin target): they are compared with B2 apart, after the pick.
- Conditions: tt 0.3 V, ss 0.3 V, tt 0.5 V at 27 C (VDDH 1.8 V). Chain bench: an ideal 1 us edge into the 20-inverter
  chain char/vddl_chain.sp on its own VDDL source, its output into A through A's charge meter; X loaded with 5 fF and one
  hd inv_1 (the receiver) on its own metered VDDH; holds per condition: tt_027C_1v80_0v30 400e-6 s, ss_027C_1v80_0v30 2e-3 s, tt_027C_1v80_0v50 40e-6 s.
- Energy: in-circuit charge meters (a 0 V source in series, its current integrated by a unity CCCS on 100 fF). Per
  edge = VDDH x Q(VDDH) + VDDL x Q(VDDL) over the edge's window less the static power of the state before A's 50 %
  crossing and of the state after it (static currents from the static bench); per cycle = rise + fall. The
  receiver's VDDH charge is given apart (a slow X edge is paid there). A's own charge (Cin x VDDL^2, under 1 fJ) is
  the chain's and not included.
- Delay: A 50 % -> X 50 %, first X crossing of the edge's window; DCD = |rise - fall|. Cin = charge into A over the
  edge / A's swing. Kickback: A's largest reversal (from its 10 % / 90 % crossing on) while the cell switches, % of VDDL;
  recross = A back through 50 %. X crossing 50 % more than once per edge is flagged.
- Static current per input state: ideal A, holds of 100 ms (0.3 V) / 10 ms (0.5 V), mean supply current over the
  last 10 % of each hold; settling: change against the 10 % before (given when over 10 %).
- Slew: at the two Liberty corners, ideal ramps of the Liberty table's first and last 20-80 % slews (char/config.tcl
  index_1; ss also the 1.209 ms point): energy per edge as above (cell, and receiver apart), X's 20-80 % transition;
  every form twice, X into 5 fF + inv_1 and into 50 fF + inv_1 (the Liberty max_capacitance: X's transitions only).
  The chain and slew decks use the engine's finer truncation control (EDGE_OPTS of cells/sizing.tcl) so that sub-ns X
  edges are resolved.
- Lowest VDDL: a grid, not a bisection: VDDL = 0.30, 0.28, 0.26, 0.24, 0.22, 0.20, 0.18, 0.16, 0.14, 0.12, 0.10, 0.08 V at tt and ss 27 C, ideal 10.0 us ramps and
  50.0 ms holds (not behind the chain, which has its own floor); a point switches when X is past 80 % / 20 %
  of VDDH at the end of each hold with one crossing per edge; the figure is the lowest grid VDDL from which every
  point up to 0.30 V switches (so a finer grid could move it down by less than 0.02 V).
- Step control: gmin 1e-18, method=gear, explicit maximum step: chain bench hold/4000, static bench hold/1000,
  slew bench min(hold/2000, ramp/20), grid hold/2000. The tt 0.3 V chain bench ran again at half its
  maximum step: the largest change of a delay, Cin or cycle energy of any form is given below.
- Area: gate area = sum of W x L. Sites: proportional to the devices' summed x extent, sum over devices of
  nf x (L + 0.36 um) + 0.36 um (gate plus a contacted diffusion per finger), scaled so that form A (lsclk_1
  as drawn before the redraw) is its drawn 33 sites of 0.46 x 5.44 um; a first estimate, not a floorplan.

### The measurement method on a known capacitor

A 10 fF capacitor read through the same meter (every reading within 0.5 %):
- 0.3 V ramp of 1e-6 s, rise: read 10.0000 fF (+0.000 %)
- 0.3 V ramp of 1e-6 s, fall: read 10.0000 fF (-0.000 %)
- 1.8 V ramp of 1e-6 s, rise: read 10.0000 fF (+0.000 %)
- 1.8 V ramp of 1e-6 s, fall: read 10.0000 fF (-0.000 %)
- 0.3 V ramp of 8.333e-3 s, rise: read 10.0000 fF (+0.000 %)
- 0.3 V ramp of 8.333e-3 s, fall: read 10.0000 fF (-0.000 %)
Every bench deck also reads a 10 fF reference charged by a copy of an instance's A (the real chain or ramp waveform):
largest deviation over 37 decks and both edges: 0.000 %.
Half the maximum step (tt 0.3 V chain bench): largest change 0.03 % (A tpr).

Decks that ngspice stopped with "timestep too small" at a sub-ns edge (with the engine's finer truncation
control; cells/sizing.tcl notes the same for its chain decks) ran again as one deck per form, with the same options and
maximum step; a per-form deck that stopped too ran again at a smaller maximum step (the nominal one divided by the
figure given) until one finished. Each form's figures above and below are those of its own deck's finished run:
- chain_ss_027C_1v80_0v30.sp (stopped at 129.4 us, at form B2's X rise): one deck per form: A finished; B finished; B2 finished; B2c finished; B2s finished; C finished; D finished; E finished.
- slew_ss_027C_1v80_0v30_1000.sp (stopped at 81.15 us, at form B2c's X rise): one deck per form: A finished; B finished; B2 finished; B2c finished; B2s finished; C finished; D finished; E finished.
- slew_ss_027C_1v80_0v30_1209000.sp (stopped at 1820 us, at form B2s's X rise): one deck per form: A finished; B finished; B2 finished; B2c finished; B2s finished; C finished; D finished; E finished.
- slew_ss_027C_1v80_0v30_5000000.sp (stopped at 5772 us, at form B2c's X rise): one deck per form: A finished; B finished; B2 finished; B2c finished; B2s finished; C finished; D finished; E finished.

## The forms

A is lsclk_1 as drawn before its redraw; B is ours as first committed (its row kept as measured); B2 is B refined so that
X's edges pass the hd transition limit; C the published hybrid form recomputed; D and E are B without its S1/S2 latch and
cascode, kept because they show, with measured figures, the two ways a cut-path buffer fails without it. The pick of the
buffer is made among A-E (below). B2c and B2s are B2 with its input side refined for the Cin target (B2's buffer); B2s is
the form lsclk_1 is drawn in now. They are compared with B2 in their own section, after the pick.

### Form A

lsclk_1 as drawn before its redraw (cells/lsclk/lsclk_1.sizes.tcl at commit 2bdd569, exactly; frozen in cells/lsclk/study.tcl, whatever that file holds now): the VDDL inverter makes AB; the small lvt MN1 (gate A) pulls N1 and the Wilson mirror (MP2 diode, MP1, MP3) charges Y at K x MN1's current; MN2 (gate AB) pulls Y down. Y feeds a Schmitt trigger (stacks MNO/MNO2, MPO/MPO2, feedback MNF/MPF) and three inverters. While Y crawls at nA through the Schmitt's thresholds its stacks conduct against its own feedback: that is the energy.

| device | flavour | W/L (um) x nf | d g s b | why this size |
|---|---|---|---|---|
| MNA | nfet_01v8_lvt | 0.42/0.5 x 1 | AB A VGND VGND | VDDL inverter pull-down (A -> AB), form A's: lvt long L, the leakage balance's pick with the smallest gate area (it is most of A's capacitance) |
| MPA | pfet_01v8 | 0.42/0.15 x 1 | AB A VDDL VDDL | VDDL inverter pull-up in its own VDDL well; off current matched to MNA's (leakage balance) |
| MN1 | nfet_01v8_lvt | 0.42/0.2 x 1 | N1 A VGND VGND | mirror input, gate A: lvt (at Vgs 0.3 V only lvt gives nA per um); L 0.2 below the 0.3 V knee (0.75) because A's capacitance caps its area |
| MN2 | nfet_01v8_lvt | 1.68/0.5 x 2 | Y AB VGND VGND | pulls Y down while A is low (gate AB, not on A); lvt, L 0.5 |
| MP2 | pfet_01v8 | 1.68/0.5 x 2 | M M VDDH VDDH | mirror diode (VDDH -> M); MP2/MP1 = K = 10 by MP1's length |
| MP1 | pfet_01v8 | 0.42/1.25 x 1 | N1 M VDDH VDDH | mirrors MP2's current / K into N1 |
| MP3 | pfet_01v8_hvt | 0.42/0.75 x 1 | Y N1 M VDDH | Wilson feedback (gate N1, M -> Y): no branch current once Y has switched; hvt |
| MNO | nfet_01v8 | 0.42/0.15 x 1 | SN Y VGND VGND | form A (cells/lsclk/sizing.rpt of commit 2bdd569 gives why) |
| MNO2 | nfet_01v8 | 0.42/0.15 x 1 | S1 Y SN VGND | form A (cells/lsclk/sizing.rpt of commit 2bdd569 gives why) |
| MNF | nfet_01v8 | 0.42/4.0 x 1 | VDDH S1 SN VGND | form A (cells/lsclk/sizing.rpt of commit 2bdd569 gives why) |
| MPO | pfet_01v8_hvt | 0.42/1.0 x 1 | SP Y VDDH VDDH | form A (cells/lsclk/sizing.rpt of commit 2bdd569 gives why) |
| MPO2 | pfet_01v8_hvt | 0.42/0.25 x 1 | S1 Y SP VDDH | form A (cells/lsclk/sizing.rpt of commit 2bdd569 gives why) |
| MPF | pfet_01v8_hvt | 0.42/4.0 x 1 | VGND S1 SP VDDH | form A (cells/lsclk/sizing.rpt of commit 2bdd569 gives why) |
| MNB | nfet_01v8 | 0.42/0.5 x 1 | S2 S1 VGND VGND | form A (cells/lsclk/sizing.rpt of commit 2bdd569 gives why) |
| MPB | pfet_01v8_hvt | 0.84/0.5 x 1 | S2 S1 VDDH VDDH | form A (cells/lsclk/sizing.rpt of commit 2bdd569 gives why) |
| MNC | nfet_01v8 | 0.84/0.5 x 2 | S3 S2 VGND VGND | form A (cells/lsclk/sizing.rpt of commit 2bdd569 gives why) |
| MPC | pfet_01v8_hvt | 1.68/0.5 x 2 | S3 S2 VDDH VDDH | form A (cells/lsclk/sizing.rpt of commit 2bdd569 gives why) |
| MNX | nfet_01v8 | 1.16/0.18 x 2 | X S3 VGND VGND | form A (cells/lsclk/sizing.rpt of commit 2bdd569 gives why) |
| MPX | pfet_01v8_hvt | 2.32/0.2 x 2 | X S3 VDDH VDDH | form A (cells/lsclk/sizing.rpt of commit 2bdd569 gives why) |

19 devices, gate area 9.451 um2, about 33 sites (82.6 um2).

### Form B

Ours (the cut-path buffer). The same input side and mirror; then a buffer in which no stage ever has both networks conducting while its input moves slowly. Stage 1 (Y -> S1): pull-up MPO on Y, pull-down MNO on Y in series with the VDDL-gated foot MNH on A, so the only crowbar path while Y rises runs through an nfet at VDDL gate drive (nA, the scale of the current moving Y: it does not grow with the input slew); on A's fall the foot is off before Y moves. Stage 2 (S1 -> S2): pull-down footed by MNH2 on AB, cut while A is high. Stage 3 (S2 -> S3): head MPCY and foot MNCY gated by Y, which has settled before S2 moves in either direction. Drive (S3 -> X): head MPXN and foot MNXN gated by S1. Two latches make the edges: S3/X through MPA3/MNA3 (gated by X, under stage 3's clocks) and, on A's rise, S1/S2 through MNS1A-C (gated by S2, S3 and Y: it conducts only between S2's rise and S3's fall). Each assist acts only in the direction and window its clocks allow, so no latch fights its input. When the S1/S2 latch snaps, S1 and F1 fall fast; the cascode MNK (gate VDDL) keeps the foot's drain F0 still, so that fall does not reach A through MNH's overlap.

| device | flavour | W/L (um) x nf | d g s b | why this size |
|---|---|---|---|---|
| MNA | nfet_01v8_lvt | 0.42/0.5 x 1 | AB A VGND VGND | VDDL inverter pull-down (A -> AB), form A's: lvt long L, the leakage balance's pick with the smallest gate area (it is most of A's capacitance) |
| MPA | pfet_01v8 | 0.42/0.15 x 1 | AB A VDDL VDDL | VDDL inverter pull-up in its own VDDL well; off current matched to MNA's (leakage balance) |
| MN1 | nfet_01v8_lvt | 0.42/0.2 x 1 | N1 A VGND VGND | mirror input, gate A: lvt (at Vgs 0.3 V only lvt gives nA per um); L 0.2 below the 0.3 V knee (0.75) because A's capacitance caps its area |
| MN2 | nfet_01v8_lvt | 1.68/0.5 x 2 | Y AB VGND VGND | pulls Y down while A is low (gate AB, not on A); lvt, L 0.5 |
| MP2 | pfet_01v8 | 1.68/0.5 x 2 | M M VDDH VDDH | mirror diode (VDDH -> M); MP2/MP1 = K = 10 by MP1's length |
| MP1 | pfet_01v8 | 0.42/1.25 x 1 | N1 M VDDH VDDH | mirrors MP2's current / K into N1 |
| MP3 | pfet_01v8_hvt | 0.42/0.75 x 1 | Y N1 M VDDH | Wilson feedback (gate N1, M -> Y): no branch current once Y has switched; hvt |
| MPO | pfet_01v8_hvt | 0.42/1.0 x 1 | S1 Y VDDH VDDH | stage-1 pull-up on Y, hvt L 1.0: long L keeps S1-high leakage against the stacked-off MNO/MNH small; hvt W 0.42 avoids the L 0.4-0.5 leakage bin |
| MNO | nfet_01v8 | 0.42/0.5 x 1 | S1 Y F1 VGND | stage-1 pull-down on Y; L 0.5 for low leakage (stacked on MNH) |
| MNH | nfet_01v8_lvt | 0.56/0.15 x 1 | F0 A VGND VGND | VDDL-gated foot on A (drain F0 under the cascode MNK): stage 1's only crowbar path while Y crawls runs through it (nA, the input's own current scale); off, it sits under MNO (both off while A is low), so its Ioff does not count and the shortest L gives the most Ion per gate area (A's capacitance) |
| MPB | pfet_01v8_hvt | 0.42/0.25 x 1 | S2 S1 VDDH VDDH | stage 2 pull-up (form A's size in A and C; hvt 0.42/0.25 in B, B2, B2c, B2s, D and E: S1's load, and hvt W 0.42 avoids the L 0.4-0.5 leakage bin) |
| MNB | nfet_01v8 | 0.42/0.15 x 1 | S2 S1 F2 VGND | stage 2 pull-down (form A's size in A and C; 0.42/0.15 in B, B2, B2c, B2s, D and E to keep S1's load small: S1 falls at nA) |
| MNH2 | nfet_01v8_lvt | 1.68/0.2 x 2 | F2 AB VGND VGND | VDDL-gated foot on AB: cuts stage 2's pull-down while A is high (S1 falls at nA then); its width sets the 0.3 V fall delay (load on AB, not on A) |
| MPCY | pfet_01v8_hvt | 1.68/0.5 x 2 | H3 Y VDDH VDDH | stage-3 head gated by Y (settled before S2 moves): same size as MPC in series |
| MPC | pfet_01v8_hvt | 1.68/0.5 x 2 | S3 S2 H3 VDDH | stage 3 pull-up (form A's) |
| MPA3 | pfet_01v8 | 0.42/0.35 x 1 | S3 X H3 VDDH | assist gated by X under stage 3's Y head: S3/X regenerate only in the direction the clock allows; minimum W, L at the pfet_01v8 1.8 V knee |
| MNC | nfet_01v8 | 0.84/0.5 x 2 | S3 S2 F3 VGND | stage 3 pull-down (form A's) |
| MNA3 | nfet_01v8 | 0.42/0.18 x 1 | S3 X F3 VGND | assist gated by X above stage 3's Y foot; minimum W, L at the nfet_01v8 1.8 V knee |
| MNCY | nfet_01v8 | 0.84/0.5 x 2 | F3 Y VGND VGND | stage-3 foot gated by Y: same size as MNC in series |
| MPXN | pfet_01v8_hvt | 1.68/0.2 x 2 | HX S1 VDDH VDDH | drive head gated by S1 (high early on A's fall: no crowbar in the drive on X's fall), hvt, L 0.2 (form A's drive length, at the hvt 1.8 V knee of form A's sizing grid; this run's coarser grid puts it at 0.18): with the S1/S2 latch S1 falls fast, so the head opens fully before S3 falls |
| MPX | pfet_01v8_hvt | 2.32/0.2 x 2 | X S3 HX VDDH | drive (form A's) |
| MNX | nfet_01v8 | 1.16/0.18 x 2 | X S3 FX VGND | drive (form A's) |
| MNXN | nfet_01v8 | 0.42/0.18 x 1 | FX S1 VGND VGND | drive foot gated by S1 (low once S1 has fallen on A's rise): no crowbar in the drive on X's rise; L at the nfet_01v8 knee |
| MNS1A | nfet_01v8 | 0.42/0.18 x 1 | S1 S2 G1 VGND | S1 pull-down assist gated by S2: S1/S2 regenerate on A's rise; minimum W, L at the nfet_01v8 1.8 V knee |
| MNS1B | nfet_01v8 | 0.42/0.18 x 1 | G1 S3 G2 VGND | assist clock gated by S3: the assist is off in the A-high state and all through A's fall (S3 low until S2 has fallen) |
| MNS1C | nfet_01v8 | 0.42/0.18 x 1 | G2 Y VGND VGND | assist clock gated by Y: off as soon as Y falls on A's fall, before MPO opens |
| MNK | nfet_01v8_lvt | 1.12/0.15 x 2 | F1 VDDL F0 VGND | cascode on the foot (gate VDDL): MNH's drain F0 stays near ground (it cannot rise past VDDL less a threshold), so F1's fast fall when the S1/S2 latch snaps does not couple into A through MNH's gate-drain overlap (kickback); twice MNH's width so that it limits the foot's nA less |

27 devices, gate area 8.317 um2, about 37 sites (92.6 um2).

### Form B2

B refined (the X edges). Stages 1 and 2, the S1/S2 latch (MNS1A-C) and the cascode are B's (the cascode twice as wide). Stage 3 (S2 -> S3, head MPCY and foot MNCY gated by Y) is made small (minimum widths, L at the 1.8 V knees) because S3 now drives only a latch: S3 and S4 (MND/MPD, a small inverter) are cross-coupled through the keeper MPA3 (gate S4, from VDDH). Then form A's last two inverters (S4 -> S5 -> X: MNE/MPE, MNX/MPX) with no series clocks: their input S4 switches only when the S3/S4 latch snaps, so the drive sees a sharp edge in both directions, at every slew. MPA3 also holds S3 high through A's rise until S2 has switched: in B, S3 sat under the Y-gated head, Y turned it off, and at the slowest slews S3 drooped while S2 crept, disarming the S1/S2 latch's S3-clocked assist. B's drive clocks (MPXN, MNXN) and the S3 pull-down assist MNA3 are gone (28 devices against B's 27).

| device | flavour | W/L (um) x nf | d g s b | why this size |
|---|---|---|---|---|
| MNA | nfet_01v8_lvt | 0.42/0.5 x 1 | AB A VGND VGND | VDDL inverter pull-down (A -> AB), form A's: lvt long L, the leakage balance's pick with the smallest gate area (it is most of A's capacitance) |
| MPA | pfet_01v8 | 0.42/0.15 x 1 | AB A VDDL VDDL | VDDL inverter pull-up in its own VDDL well; off current matched to MNA's (leakage balance) |
| MN1 | nfet_01v8_lvt | 0.42/0.2 x 1 | N1 A VGND VGND | mirror input, gate A: lvt (at Vgs 0.3 V only lvt gives nA per um); L 0.2 below the 0.3 V knee (0.75) because A's capacitance caps its area |
| MN2 | nfet_01v8_lvt | 1.68/0.5 x 2 | Y AB VGND VGND | pulls Y down while A is low (gate AB, not on A); lvt, L 0.5 |
| MP2 | pfet_01v8 | 1.68/0.5 x 2 | M M VDDH VDDH | mirror diode (VDDH -> M); MP2/MP1 = K = 10 by MP1's length |
| MP1 | pfet_01v8 | 0.42/1.25 x 1 | N1 M VDDH VDDH | mirrors MP2's current / K into N1 |
| MP3 | pfet_01v8_hvt | 0.42/0.75 x 1 | Y N1 M VDDH | Wilson feedback (gate N1, M -> Y): no branch current once Y has switched; hvt |
| MPO | pfet_01v8_hvt | 0.42/1.0 x 1 | S1 Y VDDH VDDH | stage-1 pull-up on Y, hvt L 1.0 (as B) |
| MNO | nfet_01v8 | 0.42/0.5 x 1 | S1 Y F1 VGND | stage-1 pull-down on Y; L 0.5 for low leakage (stacked on MNH) |
| MNH | nfet_01v8_lvt | 0.56/0.15 x 1 | F0 A VGND VGND | VDDL-gated foot on A, as B (drain F0 under the cascode MNK; lvt, the shortest L: the most Ion per gate area on A) |
| MPB | pfet_01v8_hvt | 0.42/0.25 x 1 | S2 S1 VDDH VDDH | stage 2 pull-up (form A's size in A and C; hvt 0.42/0.25 in B, B2, B2c, B2s, D and E: S1's load, and hvt W 0.42 avoids the L 0.4-0.5 leakage bin) |
| MNB | nfet_01v8 | 0.42/0.15 x 1 | S2 S1 F2 VGND | stage 2 pull-down (form A's size in A and C; 0.42/0.15 in B, B2, B2c, B2s, D and E to keep S1's load small: S1 falls at nA) |
| MNH2 | nfet_01v8_lvt | 1.68/0.2 x 2 | F2 AB VGND VGND | VDDL-gated foot on AB: cuts stage 2's pull-down while A is high (S1 falls at nA then); its width sets the 0.3 V fall delay (load on AB, not on A) |
| MPCY | pfet_01v8_hvt | 0.42/0.18 x 1 | H3 Y VDDH VDDH | stage-3 head gated by Y: cuts S3's pull-up while A rises (S2 may creep at nA at the slowest slews); minimum W, hvt at its 1.8 V knee (0.18): S3 now loads only the S3/S4 latch, so stage 3 need not be wide |
| MPC | pfet_01v8_hvt | 0.42/0.18 x 1 | S3 S2 H3 VDDH | stage 3 pull-up (gate S2): minimum W, hvt at its 1.8 V knee (0.18): S3 now loads only the S3/S4 latch. Not standard Vt: a standard-Vt pull-up starts S3 earlier while S2 is still high on A's fall, the window in which the S1/S2 assist's S2 and S3 gates are both on, and in our exploration left double X crossings on the grid at low VDDL; off, it sits under the Y head |
| MPA3 | pfet_01v8 | 0.42/1.0 x 1 | S3 S4 VDDH VDDH | S3 keeper gated by S4, source on VDDH (not under the Y head): holds S3 high through A's rise until S2 has switched, so S3 cannot droop while S2 creeps at the slowest slews and the S1/S2 latch's S3-clocked assist stays armed; on A's fall the latch's pull-up. Minimum W and a long L (1.0): a keeper against nA that stage 3's pull-down must overcome quickly |
| MNC | nfet_01v8 | 0.42/0.18 x 1 | S3 S2 F3 VGND | stage 3 pull-down (gate S2); minimum W, L at the nfet_01v8 1.8 V knee (0.18): S2's load kept small (S2 falls at nA) |
| MNCY | nfet_01v8 | 0.42/0.18 x 1 | F3 Y VGND VGND | stage-3 foot gated by Y: cuts S3's pull-down while S2 falls at nA on A's fall; minimum W, L at the knee |
| MPX | pfet_01v8_hvt | 2.32/0.2 x 2 | X S5 VDDH VDDH | drive (form A's, gate S5) |
| MNX | nfet_01v8 | 1.16/0.18 x 2 | X S5 VGND VGND | drive (form A's, gate S5): within X_TRAN into 50 fF at both Liberty corners without series clocks |
| MNS1A | nfet_01v8 | 0.42/0.18 x 1 | S1 S2 G1 VGND | S1 pull-down assist gated by S2: S1/S2 regenerate on A's rise; minimum W, L at the nfet_01v8 1.8 V knee (as B) |
| MNS1B | nfet_01v8 | 0.42/0.18 x 1 | G1 S3 G2 VGND | assist clock gated by S3: the assist is off in the A-high state and all through A's fall (S3 low until S2 has fallen) (as B) |
| MNS1C | nfet_01v8 | 0.42/0.18 x 1 | G2 Y VGND VGND | assist clock gated by Y: off as soon as Y falls on A's fall, before MPO opens (as B) |
| MNK | nfet_01v8_lvt | 2.24/0.15 x 2 | F1 VDDL F0 VGND | cascode on the foot (gate VDDL), as B's but twice as wide (2.24/0.15 x 2): F0 sits lower, so the foot's nA (and the rise delay) is less limited by it; its gate is on VDDL, not A, so Cin does not grow. B's reason for it holds: without it the S1/S2 latch's snap reaches A through MNH's overlap |
| MND | nfet_01v8 | 0.42/0.5 x 1 | S4 S3 VGND VGND | S3 -> S4, the latch's small inverter (form A's stage-2 nfet size, 0.42/0.5): its input S3 creeps only at the latch's start, where its pull-up is strongly on and its nfet in subthreshold (nA) |
| MPD | pfet_01v8_hvt | 0.84/0.5 x 1 | S4 S3 VDDH VDDH | S3 -> S4 pull-up (form A's stage-2 pfet size, hvt 0.84/0.5: leakage; hvt W 0.84 is outside the 0.42 / L 0.4-0.5 bin) |
| MNE | nfet_01v8 | 0.84/0.5 x 2 | S5 S4 VGND VGND | S4 -> S5 (form A's stage-3 nfet, 0.84/0.5 x 2): S4 is the latch's edge, so this inverter and the drive see a sharp input and conduct through only for it |
| MPE | pfet_01v8_hvt | 1.68/0.5 x 2 | S5 S4 VDDH VDDH | S4 -> S5 (form A's stage-3 pfet, hvt 1.68/0.5 x 2) |

28 devices, gate area 7.943 um2, about 36 sites (90.1 um2).

### Form B2c

B2 with its input side refined for the Cin target (the buffer is B2's). A cascode MNK1 (gate VDDL) now sits between MN1's drain N0 and the mirror's input N1: in B2, MN1's drain was N1 itself, whose 1.8 V swing reached A through MN1's gate-drain overlap (Miller charge, counted in Cin). The foot MNH is narrower (0.42 against 0.56) and the VDDL inverter's MNA shorter (L 0.35 against 0.5): less gate on A. The keeper MPA3 is hvt (B2: standard Vt), because the layout's buffer has one hvt pfet band. Gates on A: MNA, MPA, MN1, MNH, as in B2.

| device | flavour | W/L (um) x nf | d g s b | why this size |
|---|---|---|---|---|
| MNA | nfet_01v8_lvt | 0.42/0.35 x 1 | AB A VGND VGND | VDDL inverter pull-down, lvt 0.42/0.35 (form A's 0.42/0.5 shortened): MNA's gate is part of A's capacitance, L 0.35 takes 30 % of its gate area off A; the leakage balance's score for this pair is printed under Method (this run) |
| MPA | pfet_01v8 | 0.42/0.15 x 1 | AB A VDDL VDDL | VDDL inverter pull-up in its own VDDL well; off current matched to MNA's (leakage balance) |
| MN1 | nfet_01v8_lvt | 0.42/0.2 x 1 | N0 A VGND VGND | mirror input, gate A, lvt 0.42/0.2 (form A's size); its drain is now N0, under the cascode MNK1, not N1 |
| MNK1 | nfet_01v8_lvt | 0.84/0.15 x 1 | N1 VDDL N0 VGND | cascode (gate VDDL) between MN1's drain N0 and the mirror's input N1: N0 cannot rise past VDDL less a threshold, so N1's 1.8 V swing no longer reaches A through MN1's gate-drain overlap (Miller charge on A). lvt (its gate is at VDDL), the shortest L, twice MN1's width so that it limits MN1's nA little; its gate is on VDDL, so it adds nothing to Cin |
| MN2 | nfet_01v8_lvt | 1.68/0.5 x 2 | Y AB VGND VGND | pulls Y down while A is low (gate AB, not on A); lvt, L 0.5 |
| MP2 | pfet_01v8 | 1.68/0.5 x 2 | M M VDDH VDDH | mirror diode (VDDH -> M); MP2/MP1 = K = 10 by MP1's length |
| MP1 | pfet_01v8 | 0.42/1.25 x 1 | N1 M VDDH VDDH | mirrors MP2's current / K into N1 |
| MP3 | pfet_01v8_hvt | 0.42/0.75 x 1 | Y N1 M VDDH | Wilson feedback (gate N1, M -> Y): no branch current once Y has switched; hvt |
| MPO | pfet_01v8_hvt | 0.42/1.0 x 1 | S1 Y VDDH VDDH | stage-1 pull-up on Y, hvt L 1.0 (as B) |
| MNO | nfet_01v8 | 0.42/0.5 x 1 | S1 Y F1 VGND | stage-1 pull-down on Y; L 0.5 for low leakage (stacked on MNH) |
| MNH | nfet_01v8_lvt | 0.42/0.15 x 1 | F0 A VGND VGND | VDDL-gated foot on A, as B2's but lvt 0.42/0.15 (B2: 0.56/0.15): the minimum width, a quarter less gate on A for a quarter less of the foot's width |
| MPB | pfet_01v8_hvt | 0.42/0.25 x 1 | S2 S1 VDDH VDDH | stage 2 pull-up (form A's size in A and C; hvt 0.42/0.25 in B, B2, B2c, B2s, D and E: S1's load, and hvt W 0.42 avoids the L 0.4-0.5 leakage bin) |
| MNB | nfet_01v8 | 0.42/0.15 x 1 | S2 S1 F2 VGND | stage 2 pull-down (form A's size in A and C; 0.42/0.15 in B, B2, B2c, B2s, D and E to keep S1's load small: S1 falls at nA) |
| MNH2 | nfet_01v8_lvt | 1.68/0.2 x 2 | F2 AB VGND VGND | VDDL-gated foot on AB: cuts stage 2's pull-down while A is high (S1 falls at nA then); its width sets the 0.3 V fall delay (load on AB, not on A) |
| MPCY | pfet_01v8_hvt | 0.42/0.18 x 1 | H3 Y VDDH VDDH | stage-3 head gated by Y: cuts S3's pull-up while A rises (S2 may creep at nA at the slowest slews); minimum W, hvt at its 1.8 V knee (0.18): S3 now loads only the S3/S4 latch, so stage 3 need not be wide (as B2) |
| MPC | pfet_01v8_hvt | 0.42/0.18 x 1 | S3 S2 H3 VDDH | stage 3 pull-up (gate S2): minimum W, hvt at its 1.8 V knee (0.18): S3 now loads only the S3/S4 latch. Not standard Vt: a standard-Vt pull-up starts S3 earlier while S2 is still high on A's fall, the window in which the S1/S2 assist's S2 and S3 gates are both on, and in our exploration left double X crossings on the grid at low VDDL; off, it sits under the Y head (as B2) |
| MPA3 | pfet_01v8_hvt | 0.42/1.0 x 1 | S3 S4 VDDH VDDH | S3 keeper gated by S4, as B2's but hvt (0.42/1.0): the layout's buffer has one hvt pfet band, and an hvt keeper is weaker still against stage 3's pull-down |
| MNC | nfet_01v8 | 0.42/0.18 x 1 | S3 S2 F3 VGND | stage 3 pull-down (gate S2); minimum W, L at the nfet_01v8 1.8 V knee (0.18): S2's load kept small (S2 falls at nA) (as B2) |
| MNCY | nfet_01v8 | 0.42/0.18 x 1 | F3 Y VGND VGND | stage-3 foot gated by Y: cuts S3's pull-down while S2 falls at nA on A's fall; minimum W, L at the knee (as B2) |
| MPX | pfet_01v8_hvt | 2.32/0.2 x 2 | X S5 VDDH VDDH | drive (form A's, gate S5) (as B2) |
| MNX | nfet_01v8 | 1.16/0.18 x 2 | X S5 VGND VGND | drive (form A's, gate S5): within X_TRAN into 50 fF at both Liberty corners without series clocks (as B2) |
| MNS1A | nfet_01v8 | 0.42/0.18 x 1 | S1 S2 G1 VGND | S1 pull-down assist gated by S2: S1/S2 regenerate on A's rise; minimum W, L at the nfet_01v8 1.8 V knee (as B) |
| MNS1B | nfet_01v8 | 0.42/0.18 x 1 | G1 S3 G2 VGND | assist clock gated by S3: the assist is off in the A-high state and all through A's fall (S3 low until S2 has fallen) (as B) |
| MNS1C | nfet_01v8 | 0.42/0.18 x 1 | G2 Y VGND VGND | assist clock gated by Y: off as soon as Y falls on A's fall, before MPO opens (as B) |
| MNK | nfet_01v8_lvt | 2.24/0.15 x 2 | F1 VDDL F0 VGND | cascode on the foot (gate VDDL), as B's but twice as wide (2.24/0.15 x 2): F0 sits lower, so the foot's nA (and the rise delay) is less limited by it; its gate is on VDDL, not A, so Cin does not grow. B's reason for it holds: without it the S1/S2 latch's snap reaches A through MNH's overlap (as B2) |
| MND | nfet_01v8 | 0.42/0.5 x 1 | S4 S3 VGND VGND | S3 -> S4, the latch's small inverter (form A's stage-2 nfet size, 0.42/0.5): its input S3 creeps only at the latch's start, where its pull-up is strongly on and its nfet in subthreshold (nA) (as B2) |
| MPD | pfet_01v8_hvt | 0.84/0.5 x 1 | S4 S3 VDDH VDDH | S3 -> S4 pull-up (form A's stage-2 pfet size, hvt 0.84/0.5: leakage; hvt W 0.84 is outside the 0.42 / L 0.4-0.5 bin) (as B2) |
| MNE | nfet_01v8 | 0.84/0.5 x 2 | S5 S4 VGND VGND | S4 -> S5 (form A's stage-3 nfet, 0.84/0.5 x 2): S4 is the latch's edge, so this inverter and the drive see a sharp input and conduct through only for it (as B2) |
| MPE | pfet_01v8_hvt | 1.68/0.5 x 2 | S5 S4 VDDH VDDH | S4 -> S5 (form A's stage-3 pfet, hvt 1.68/0.5 x 2) (as B2) |

29 devices, gate area 7.985 um2, about 37 sites (92.6 um2).

### Form B2s

B2c with MN1 as stage 1's foot too: MNH is gone and the cascode MNK's source moves from F0 to N0, so MN1 (gate A) sinks both the mirror's input current (through MNK1) and stage 1's pull-down (through MNK). Gates on A: MNA, MPA and MN1 only, one fewer than B2 and B2c. The price is that stage 1's pull-down on A's rise shares MN1's nA with the mirror, where B2 and B2c give it a foot of its own. This is the form lsclk_1 is drawn in now (device names as in cells/lsclk/lsclk_1.cdl; the comparison with cells/lsclk/lsclk_1.sizes.tcl is at the top of this file).

| device | flavour | W/L (um) x nf | d g s b | why this size |
|---|---|---|---|---|
| MNA | nfet_01v8_lvt | 0.42/0.35 x 1 | AB A VGND VGND | VDDL inverter pull-down, lvt 0.42/0.35 (form A's 0.42/0.5 shortened): MNA's gate is part of A's capacitance, L 0.35 takes 30 % of its gate area off A; the leakage balance's score for this pair is printed under Method (this run) (as B2c) |
| MPA | pfet_01v8 | 0.42/0.15 x 1 | AB A VDDL VDDL | VDDL inverter pull-up in its own VDDL well; off current matched to MNA's (leakage balance) |
| MN1 | nfet_01v8_lvt | 0.42/0.2 x 1 | N0 A VGND VGND | mirror input and stage 1's foot at once, gate A, lvt 0.42/0.2 (form A's size): its drain N0 feeds the mirror's input through MNK1 and stage 1's MNO through MNK. B2c's separate foot MNH is gone: one gate on A fewer |
| MNK1 | nfet_01v8_lvt | 0.84/0.15 x 1 | N1 VDDL N0 VGND | cascode (gate VDDL) between MN1's drain N0 and the mirror's input N1: N0 cannot rise past VDDL less a threshold, so N1's 1.8 V swing no longer reaches A through MN1's gate-drain overlap (Miller charge on A). lvt (its gate is at VDDL), the shortest L, twice MN1's width so that it limits MN1's nA little; its gate is on VDDL, so it adds nothing to Cin (as B2c) |
| MN2 | nfet_01v8_lvt | 1.68/0.5 x 2 | Y AB VGND VGND | pulls Y down while A is low (gate AB, not on A); lvt, L 0.5 |
| MP2 | pfet_01v8 | 1.68/0.5 x 2 | M M VDDH VDDH | mirror diode (VDDH -> M); MP2/MP1 = K = 10 by MP1's length |
| MP1 | pfet_01v8 | 0.42/1.25 x 1 | N1 M VDDH VDDH | mirrors MP2's current / K into N1 |
| MP3 | pfet_01v8_hvt | 0.42/0.75 x 1 | Y N1 M VDDH | Wilson feedback (gate N1, M -> Y): no branch current once Y has switched; hvt |
| MPO | pfet_01v8_hvt | 0.42/1.0 x 1 | S1 Y VDDH VDDH | stage-1 pull-up on Y, hvt L 1.0 (as B) |
| MNO | nfet_01v8 | 0.42/0.5 x 1 | S1 Y F1 VGND | stage-1 pull-down on Y; L 0.5 for low leakage (stacked on the cascode MNK and MN1, its foot) |
| MPB | pfet_01v8_hvt | 0.42/0.25 x 1 | S2 S1 VDDH VDDH | stage 2 pull-up (form A's size in A and C; hvt 0.42/0.25 in B, B2, B2c, B2s, D and E: S1's load, and hvt W 0.42 avoids the L 0.4-0.5 leakage bin) |
| MNB | nfet_01v8 | 0.42/0.15 x 1 | S2 S1 F2 VGND | stage 2 pull-down (form A's size in A and C; 0.42/0.15 in B, B2, B2c, B2s, D and E to keep S1's load small: S1 falls at nA) |
| MNH2 | nfet_01v8_lvt | 1.68/0.2 x 2 | F2 AB VGND VGND | VDDL-gated foot on AB: cuts stage 2's pull-down while A is high (S1 falls at nA then); its width sets the 0.3 V fall delay (load on AB, not on A) |
| MPCY | pfet_01v8_hvt | 0.42/0.18 x 1 | H3 Y VDDH VDDH | stage-3 head gated by Y: cuts S3's pull-up while A rises (S2 may creep at nA at the slowest slews); minimum W, hvt at its 1.8 V knee (0.18): S3 now loads only the S3/S4 latch, so stage 3 need not be wide (as B2) |
| MPC | pfet_01v8_hvt | 0.42/0.18 x 1 | S3 S2 H3 VDDH | stage 3 pull-up (gate S2): minimum W, hvt at its 1.8 V knee (0.18): S3 now loads only the S3/S4 latch. Not standard Vt: a standard-Vt pull-up starts S3 earlier while S2 is still high on A's fall, the window in which the S1/S2 assist's S2 and S3 gates are both on, and in our exploration left double X crossings on the grid at low VDDL; off, it sits under the Y head (as B2) |
| MPA3 | pfet_01v8_hvt | 0.42/1.0 x 1 | S3 S4 VDDH VDDH | S3 keeper gated by S4, as B2's but hvt (0.42/1.0): the layout's buffer has one hvt pfet band, and an hvt keeper is weaker still against stage 3's pull-down (as B2c) |
| MNC | nfet_01v8 | 0.42/0.18 x 1 | S3 S2 F3 VGND | stage 3 pull-down (gate S2); minimum W, L at the nfet_01v8 1.8 V knee (0.18): S2's load kept small (S2 falls at nA) (as B2) |
| MNCY | nfet_01v8 | 0.42/0.18 x 1 | F3 Y VGND VGND | stage-3 foot gated by Y: cuts S3's pull-down while S2 falls at nA on A's fall; minimum W, L at the knee (as B2) |
| MPX | pfet_01v8_hvt | 2.32/0.2 x 2 | X S5 VDDH VDDH | drive (form A's, gate S5) (as B2) |
| MNX | nfet_01v8 | 1.16/0.18 x 2 | X S5 VGND VGND | drive (form A's, gate S5): within X_TRAN into 50 fF at both Liberty corners without series clocks (as B2) |
| MNS1A | nfet_01v8 | 0.42/0.18 x 1 | S1 S2 G1 VGND | S1 pull-down assist gated by S2: S1/S2 regenerate on A's rise; minimum W, L at the nfet_01v8 1.8 V knee (as B) |
| MNS1B | nfet_01v8 | 0.42/0.18 x 1 | G1 S3 G2 VGND | assist clock gated by S3: the assist is off in the A-high state and all through A's fall (S3 low until S2 has fallen) (as B) |
| MNS1C | nfet_01v8 | 0.42/0.18 x 1 | G2 Y VGND VGND | assist clock gated by Y: off as soon as Y falls on A's fall, before MPO opens (as B) |
| MNK | nfet_01v8_lvt | 2.24/0.15 x 2 | F1 VDDL N0 VGND | cascode on stage 1's foot (gate VDDL), B2's size (2.24/0.15 x 2), its source now on N0 (MN1's drain): N0 stays below VDDL less a threshold, so F1's fast fall when the S1/S2 latch snaps does not reach A through MN1's overlap; with MNK1 it also keeps the mirror's N1 and stage 1's F1 apart |
| MND | nfet_01v8 | 0.42/0.5 x 1 | S4 S3 VGND VGND | S3 -> S4, the latch's small inverter (form A's stage-2 nfet size, 0.42/0.5): its input S3 creeps only at the latch's start, where its pull-up is strongly on and its nfet in subthreshold (nA) (as B2) |
| MPD | pfet_01v8_hvt | 0.84/0.5 x 1 | S4 S3 VDDH VDDH | S3 -> S4 pull-up (form A's stage-2 pfet size, hvt 0.84/0.5: leakage; hvt W 0.84 is outside the 0.42 / L 0.4-0.5 bin) (as B2) |
| MNE | nfet_01v8 | 0.84/0.5 x 2 | S5 S4 VGND VGND | S4 -> S5 (form A's stage-3 nfet, 0.84/0.5 x 2): S4 is the latch's edge, so this inverter and the drive see a sharp input and conduct through only for it (as B2) |
| MPE | pfet_01v8_hvt | 1.68/0.5 x 2 | S5 S4 VDDH VDDH | S4 -> S5 (form A's stage-3 pfet, hvt 1.68/0.5 x 2) (as B2) |

28 devices, gate area 7.922 um2, about 36 sites (90.1 um2).

### Form C

After Luo, Huang and Chu (IEEE TCAS-I 2014, a wide-range level shifter from a modified Wilson current mirror and a hybrid buffer of generic CMOS gates), recomputed for SKY130 by us: the public abstract gives the structure (a modified Wilson mirror and a hybrid buffer), not the device level, which is our reconstruction. The first VDDH gate is the hybrid: its pull-down needs both Y (VDDH) and the VDDL input A (MNO in series with MNH), its pull-up is MPO on Y; then form A's three inverters. S1's rise is cut by A directly (the fast edge); its fall moves at MNH's nA into a plain inverter.

| device | flavour | W/L (um) x nf | d g s b | why this size |
|---|---|---|---|---|
| MNA | nfet_01v8_lvt | 0.42/0.5 x 1 | AB A VGND VGND | VDDL inverter pull-down (A -> AB), form A's: lvt long L, the leakage balance's pick with the smallest gate area (it is most of A's capacitance) |
| MPA | pfet_01v8 | 0.42/0.15 x 1 | AB A VDDL VDDL | VDDL inverter pull-up in its own VDDL well; off current matched to MNA's (leakage balance) |
| MN1 | nfet_01v8_lvt | 0.42/0.2 x 1 | N1 A VGND VGND | mirror input, gate A: lvt (at Vgs 0.3 V only lvt gives nA per um); L 0.2 below the 0.3 V knee (0.75) because A's capacitance caps its area |
| MN2 | nfet_01v8_lvt | 1.68/0.5 x 2 | Y AB VGND VGND | pulls Y down while A is low (gate AB, not on A); lvt, L 0.5 |
| MP2 | pfet_01v8 | 1.68/0.5 x 2 | M M VDDH VDDH | mirror diode (VDDH -> M); MP2/MP1 = K = 10 by MP1's length |
| MP1 | pfet_01v8 | 0.42/1.25 x 1 | N1 M VDDH VDDH | mirrors MP2's current / K into N1 |
| MP3 | pfet_01v8_hvt | 0.42/0.75 x 1 | Y N1 M VDDH | Wilson feedback (gate N1, M -> Y): no branch current once Y has switched; hvt |
| MPO | pfet_01v8_hvt | 0.42/1.0 x 1 | S1 Y VDDH VDDH | stage-1 pull-up on Y, hvt L 1.0 (as B) |
| MNO | nfet_01v8 | 0.42/0.5 x 1 | S1 Y F1 VGND | stage-1 pull-down on Y; L 0.5 for low leakage (stacked on MNH) |
| MNH | nfet_01v8_lvt | 0.42/0.2 x 1 | F1 A VGND VGND | VDDL-gated foot on A, lvt 0.42/0.2: MN1's size (the gate area the input side already spends per device on A) |
| MNB | nfet_01v8 | 0.42/0.5 x 1 | S2 S1 VGND VGND | stage 2 pull-down (form A's size in A and C; 0.42/0.15 in B, B2, B2c, B2s, D and E to keep S1's load small: S1 falls at nA) |
| MPB | pfet_01v8_hvt | 0.84/0.5 x 1 | S2 S1 VDDH VDDH | stage 2 pull-up (form A's size in A and C; hvt 0.42/0.25 in B, B2, B2c, B2s, D and E: S1's load, and hvt W 0.42 avoids the L 0.4-0.5 leakage bin) |
| MNC | nfet_01v8 | 0.84/0.5 x 2 | S3 S2 VGND VGND | stage 3 pull-down (form A's) |
| MPC | pfet_01v8_hvt | 1.68/0.5 x 2 | S3 S2 VDDH VDDH | stage 3 pull-up (form A's) |
| MNX | nfet_01v8 | 1.16/0.18 x 2 | X S3 VGND VGND | drive (form A's) |
| MPX | pfet_01v8_hvt | 2.32/0.2 x 2 | X S3 VDDH VDDH | drive (form A's) |

16 devices, gate area 6.154 um2, about 24 sites (60.1 um2).

### Form D

B without the S1/S2 latch (MNS1A-C) and its cascode (MNK): the buffer never conducts through, but S1 falls at MNH's nA, the drive's head opens only as fast, and X rises slowly: the hd receiver conducts through instead. Kept to show that trade-off with measured figures.

| device | flavour | W/L (um) x nf | d g s b | why this size |
|---|---|---|---|---|
| MNA | nfet_01v8_lvt | 0.42/0.5 x 1 | AB A VGND VGND | VDDL inverter pull-down (A -> AB), form A's: lvt long L, the leakage balance's pick with the smallest gate area (it is most of A's capacitance) |
| MPA | pfet_01v8 | 0.42/0.15 x 1 | AB A VDDL VDDL | VDDL inverter pull-up in its own VDDL well; off current matched to MNA's (leakage balance) |
| MN1 | nfet_01v8_lvt | 0.42/0.2 x 1 | N1 A VGND VGND | mirror input, gate A: lvt (at Vgs 0.3 V only lvt gives nA per um); L 0.2 below the 0.3 V knee (0.75) because A's capacitance caps its area |
| MN2 | nfet_01v8_lvt | 1.68/0.5 x 2 | Y AB VGND VGND | pulls Y down while A is low (gate AB, not on A); lvt, L 0.5 |
| MP2 | pfet_01v8 | 1.68/0.5 x 2 | M M VDDH VDDH | mirror diode (VDDH -> M); MP2/MP1 = K = 10 by MP1's length |
| MP1 | pfet_01v8 | 0.42/1.25 x 1 | N1 M VDDH VDDH | mirrors MP2's current / K into N1 |
| MP3 | pfet_01v8_hvt | 0.42/0.75 x 1 | Y N1 M VDDH | Wilson feedback (gate N1, M -> Y): no branch current once Y has switched; hvt |
| MPO | pfet_01v8_hvt | 0.42/1.0 x 1 | S1 Y VDDH VDDH | stage-1 pull-up on Y, hvt L 1.0 (as B) |
| MNO | nfet_01v8 | 0.42/0.5 x 1 | S1 Y F1 VGND | stage-1 pull-down on Y; L 0.5 for low leakage (stacked on MNH) |
| MNH | nfet_01v8_lvt | 0.56/0.15 x 1 | F1 A VGND VGND | VDDL-gated foot on A: stage 1's only crowbar path while Y crawls runs through it (nA, the input's own current scale); off, it sits under MNO (both off while A is low), so its Ioff does not count and the shortest L gives the most Ion per gate area (A's capacitance) |
| MPB | pfet_01v8_hvt | 0.42/0.25 x 1 | S2 S1 VDDH VDDH | stage 2 pull-up (form A's size in A and C; hvt 0.42/0.25 in B, B2, B2c, B2s, D and E: S1's load, and hvt W 0.42 avoids the L 0.4-0.5 leakage bin) |
| MNB | nfet_01v8 | 0.42/0.15 x 1 | S2 S1 F2 VGND | stage 2 pull-down (form A's size in A and C; 0.42/0.15 in B, B2, B2c, B2s, D and E to keep S1's load small: S1 falls at nA) |
| MNH2 | nfet_01v8_lvt | 1.68/0.2 x 2 | F2 AB VGND VGND | VDDL-gated foot on AB: cuts stage 2's pull-down while A is high (S1 falls at nA then); its width sets the 0.3 V fall delay (load on AB, not on A) |
| MPCY | pfet_01v8_hvt | 1.68/0.5 x 2 | H3 Y VDDH VDDH | stage-3 head gated by Y (settled before S2 moves): same size as MPC in series |
| MPC | pfet_01v8_hvt | 1.68/0.5 x 2 | S3 S2 H3 VDDH | stage 3 pull-up (form A's) |
| MPA3 | pfet_01v8 | 0.42/0.35 x 1 | S3 X H3 VDDH | assist gated by X under stage 3's Y head: S3/X regenerate only in the direction the clock allows; minimum W, L at the pfet_01v8 1.8 V knee |
| MNC | nfet_01v8 | 0.84/0.5 x 2 | S3 S2 F3 VGND | stage 3 pull-down (form A's) |
| MNA3 | nfet_01v8 | 0.42/0.18 x 1 | S3 X F3 VGND | assist gated by X above stage 3's Y foot; minimum W, L at the nfet_01v8 1.8 V knee |
| MNCY | nfet_01v8 | 0.84/0.5 x 2 | F3 Y VGND VGND | stage-3 foot gated by Y: same size as MNC in series |
| MPXN | pfet_01v8_hvt | 1.68/0.2 x 2 | HX S1 VDDH VDDH | drive head gated by S1, hvt L 0.2 (as B): opens only as S1 falls at MNH's nA, so X rises slowly (the receiver pays) |
| MPX | pfet_01v8_hvt | 2.32/0.2 x 2 | X S3 HX VDDH | drive (form A's) |
| MNX | nfet_01v8 | 1.16/0.18 x 2 | X S3 FX VGND | drive (form A's) |
| MNXN | nfet_01v8 | 0.42/0.18 x 1 | FX S1 VGND VGND | drive foot gated by S1 (low once S1 has fallen on A's rise): no crowbar in the drive on X's rise; L at the nfet_01v8 knee |

23 devices, gate area 7.922 um2, about 33 sites (82.6 um2).

### Form E

D with an lvt head MPXN (L 0.35) on the drive: the head opens while S1 is still near 1 V, X rises fast, and the drive conducts through while S3 falls. The other side of D's trade-off.

| device | flavour | W/L (um) x nf | d g s b | why this size |
|---|---|---|---|---|
| MNA | nfet_01v8_lvt | 0.42/0.5 x 1 | AB A VGND VGND | VDDL inverter pull-down (A -> AB), form A's: lvt long L, the leakage balance's pick with the smallest gate area (it is most of A's capacitance) |
| MPA | pfet_01v8 | 0.42/0.15 x 1 | AB A VDDL VDDL | VDDL inverter pull-up in its own VDDL well; off current matched to MNA's (leakage balance) |
| MN1 | nfet_01v8_lvt | 0.42/0.2 x 1 | N1 A VGND VGND | mirror input, gate A: lvt (at Vgs 0.3 V only lvt gives nA per um); L 0.2 below the 0.3 V knee (0.75) because A's capacitance caps its area |
| MN2 | nfet_01v8_lvt | 1.68/0.5 x 2 | Y AB VGND VGND | pulls Y down while A is low (gate AB, not on A); lvt, L 0.5 |
| MP2 | pfet_01v8 | 1.68/0.5 x 2 | M M VDDH VDDH | mirror diode (VDDH -> M); MP2/MP1 = K = 10 by MP1's length |
| MP1 | pfet_01v8 | 0.42/1.25 x 1 | N1 M VDDH VDDH | mirrors MP2's current / K into N1 |
| MP3 | pfet_01v8_hvt | 0.42/0.75 x 1 | Y N1 M VDDH | Wilson feedback (gate N1, M -> Y): no branch current once Y has switched; hvt |
| MPO | pfet_01v8_hvt | 0.42/1.0 x 1 | S1 Y VDDH VDDH | stage-1 pull-up on Y, hvt L 1.0 (as B) |
| MNO | nfet_01v8 | 0.42/0.5 x 1 | S1 Y F1 VGND | stage-1 pull-down on Y; L 0.5 for low leakage (stacked on MNH) |
| MNH | nfet_01v8_lvt | 0.56/0.15 x 1 | F1 A VGND VGND | VDDL-gated foot on A: stage 1's only crowbar path while Y crawls runs through it (nA, the input's own current scale); off, it sits under MNO (both off while A is low), so its Ioff does not count and the shortest L gives the most Ion per gate area (A's capacitance) |
| MPB | pfet_01v8_hvt | 0.42/0.25 x 1 | S2 S1 VDDH VDDH | stage 2 pull-up (form A's size in A and C; hvt 0.42/0.25 in B, B2, B2c, B2s, D and E: S1's load, and hvt W 0.42 avoids the L 0.4-0.5 leakage bin) |
| MNB | nfet_01v8 | 0.42/0.15 x 1 | S2 S1 F2 VGND | stage 2 pull-down (form A's size in A and C; 0.42/0.15 in B, B2, B2c, B2s, D and E to keep S1's load small: S1 falls at nA) |
| MNH2 | nfet_01v8_lvt | 1.68/0.2 x 2 | F2 AB VGND VGND | VDDL-gated foot on AB: cuts stage 2's pull-down while A is high (S1 falls at nA then); its width sets the 0.3 V fall delay (load on AB, not on A) |
| MPCY | pfet_01v8_hvt | 1.68/0.5 x 2 | H3 Y VDDH VDDH | stage-3 head gated by Y (settled before S2 moves): same size as MPC in series |
| MPC | pfet_01v8_hvt | 1.68/0.5 x 2 | S3 S2 H3 VDDH | stage 3 pull-up (form A's) |
| MPA3 | pfet_01v8 | 0.42/0.35 x 1 | S3 X H3 VDDH | assist gated by X under stage 3's Y head: S3/X regenerate only in the direction the clock allows; minimum W, L at the pfet_01v8 1.8 V knee |
| MNC | nfet_01v8 | 0.84/0.5 x 2 | S3 S2 F3 VGND | stage 3 pull-down (form A's) |
| MNA3 | nfet_01v8 | 0.42/0.18 x 1 | S3 X F3 VGND | assist gated by X above stage 3's Y foot; minimum W, L at the nfet_01v8 1.8 V knee |
| MNCY | nfet_01v8 | 0.84/0.5 x 2 | F3 Y VGND VGND | stage-3 foot gated by Y: same size as MNC in series |
| MPXN | pfet_01v8_lvt | 1.68/0.35 x 2 | HX S1 VDDH VDDH | drive head gated by S1, lvt L 0.35: opens while S1 is still near 1 V, a fast X rise, but the drive conducts through while S3 falls |
| MPX | pfet_01v8_hvt | 2.32/0.2 x 2 | X S3 HX VDDH | drive (form A's) |
| MNX | nfet_01v8 | 1.16/0.18 x 2 | X S3 FX VGND | drive (form A's) |
| MNXN | nfet_01v8 | 0.42/0.18 x 1 | FX S1 VGND VGND | drive foot gated by S1 (low once S1 has fallen on A's rise): no crowbar in the drive on X's rise; L at the nfet_01v8 knee |

23 devices, gate area 8.174 um2, about 33 sites (82.6 um2).

## Results behind the 20-inverter chain

E = the cell's energy per cycle (VDDH + VDDL, static part removed), VDDH/VDDL apart; rx = the receiver's (hd inv_1) VDDH
energy per cycle; r/f = A rising / falling. Static currents in pA. 'ok' = X swings past 80 %/20 % of VDDH and crosses 50 %
once per edge.

### tt_027C_1v80_0v30

| form | ok | E (fJ) | E VDDH/VDDL (fJ) | E rise/fall (fJ) | rx (fJ) | tpd r/f (us) | DCD (us) | Cin r/f (fF) | kickback r/f (%), recross | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| A | yes | 3824 | 3823/0 | 3273/551 | 3 | 3.65/4.29 | 0.64 | 1.72/1.72 | 0.609/0.329, no/no | 3.25/0.195 | 3.2/2.65 |
| B | yes | 201 | 200/1 | 106/95 | 22 | 15.7/7.81 | 7.89 | 2.18/2.22 | 1.91/0.489, no/no | 3.61/0.195 | 4.01/2.65 |
| B2 | yes | 204 | 203/1 | 97/106 | 3 | 7.58/5.05 | 2.53 | 2.18/2.23 | 2.86/0.801, no/no | 4.18/0.195 | 5.73/2.65 |
| B2c | yes | 208 | 208/1 | 96/112 | 3 | 11.9/5.36 | 6.54 | 1.71/1.76 | 1.01/0.708, no/no | 3.79/0.191 | 5.5/2.65 |
| B2s | yes | 222 | 222/1 | 98/124 | 3 | 18/6.44 | 11.6 | 1.38/1.37 | 1.25/0.602, no/no | 3.89/0.191 | 5.5/2.65 |
| C | yes | 3710 | 3710/0 | 3605/106 | 5 | 9.79/4.08 | 5.71 | 2.1/2.11 | 2.31/0.942, no/no | 2.33/0.195 | 2.97/2.65 |
| D | yes | 191 | 190/1 | 99/92 | 194 | 10/7.6 | 2.4 | 2.18/2.18 | 1.4/0.9, no/no | 3.59/0.195 | 4.01/2.65 |
| E | yes | 255 | 254/1 | 164/90 | 25 | 11/7.66 | 3.34 | 2.18/2.18 | 1.2/0.833, no/no | 3.59/0.195 | 4.01/2.65 |

### ss_027C_1v80_0v30

| form | ok | E (fJ) | E VDDH/VDDL (fJ) | E rise/fall (fJ) | rx (fJ) | tpd r/f (us) | DCD (us) | Cin r/f (fF) | kickback r/f (%), recross | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| A | yes | 13434 | 13433/0 | 12874/560 | 6 | 17.9/11.1 | 6.8 | 1.67/1.67 | 0.556/0.305, no/no | 2.49/0.0631 | 2.63/0.259 |
| B | yes | 193 | 193/1 | 102/92 | 16 | 87.8/21.3 | 66.5 | 2.11/2.13 | 0.417/0.48, no/no | 2.67/0.0631 | 3.8/0.259 |
| B2 | yes | 214 | 214/1 | 98/117 | 6 | 39.6/13.7 | 25.9 | 2.11/2.15 | 2.57/0.734, no/no | 3.29/0.0631 | 5.71/0.259 |
| B2c | yes | 219 | 218/1 | 96/123 | 6 | 72.4/14.1 | 58.3 | 1.63/1.66 | 1.02/0.672, no/no | 3.31/0.0559 | 5.21/0.259 |
| B2s | yes | 231 | 230/1 | 100/131 | 6 | 111/15.8 | 95.2 | 1.3/1.3 | 1.07/0.607, no/no | 3.42/0.0559 | 5.21/0.259 |
| C | yes | 10069 | 10068/0 | 9958/111 | 9 | 47.5/10.6 | 36.9 | 2.04/2.03 | 1.28/0.826, no/no | 1.21/0.0631 | 2.36/0.259 |
| D | yes | 189 | 188/1 | 100/89 | 361 | 54.7/20.7 | 34 | 2.11/2.12 | 0.709/0.851, no/no | 2.65/0.0631 | 3.8/0.259 |
| E | yes | 362 | 361/1 | 274/88 | 19 | 58/20.9 | 37.1 | 2.11/2.12 | 0.61/0.787, no/no | 2.65/0.0631 | 3.8/0.259 |

### tt_027C_1v80_0v50

| form | ok | E (fJ) | E VDDH/VDDL (fJ) | E rise/fall (fJ) | rx (fJ) | tpd r/f (us) | DCD (us) | Cin r/f (fF) | kickback r/f (%), recross | static A=0 VDDH/VDDL (pA) | static A=1 VDDH/VDDL (pA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| A | yes | 527 | 526/1 | 454/73 | 2 | 0.282/0.142 | 0.14 | 1.8/1.77 | 0.56/0.112, no/no | 3.25/0.212 | 3.2/3.39 |
| B | yes | 211 | 210/2 | 115/97 | 4 | 0.701/0.234 | 0.467 | 2.28/2.26 | 0.727/0.147, no/no | 3.61/0.212 | 4/3.39 |
| B2 | yes | 199 | 198/2 | 118/81 | 2 | 0.339/0.198 | 0.141 | 2.28/2.26 | 1.32/0.224, no/no | 4.18/0.212 | 5.72/3.39 |
| B2c | yes | 193 | 191/2 | 103/90 | 2 | 0.373/0.196 | 0.177 | 1.86/1.86 | 0.966/0.191, no/no | 3.91/0.211 | 5.5/3.39 |
| B2s | yes | 323 | 321/2 | 233/91 | 2 | 0.416/0.19 | 0.226 | 1.51/1.49 | 0.996/0.217, no/no | 4.01/0.211 | 5.5/3.39 |
| C | yes | 148 | 147/1 | 86/62 | 2 | 0.279/0.139 | 0.14 | 2.21/2.17 | 1.03/0.238, no/no | 2.33/0.212 | 2.96/3.39 |
| D | yes | 200 | 198/2 | 107/93 | 6 | 0.62/0.23 | 0.39 | 2.28/2.25 | 0.871/0.222, no/no | 3.59/0.212 | 4/3.39 |
| E | yes | 206 | 205/2 | 113/93 | 4 | 0.644/0.232 | 0.412 | 2.28/2.25 | 0.768/0.227, no/no | 3.59/0.212 | 4/3.39 |

## Energy per edge against the input slew (Liberty corners)

Ideal ramps on A (20-80 % slew as the Liberty axis), the cell's energy per edge rise/fall (fJ, static removed), the
receiver's apart, X's 20-80 % transition rise/fall (ns). Ratio = energy per edge at the slowest slew / at the fastest,
the worse edge, for the cell alone and for cell + receiver (the new target: <= 3 at every Liberty corner).

### ss_027C_1v80_0v30

| form | 1000 ns: cell r/f (fJ) | rx r/f (fJ) | X 20-80 r/f (ns) | 1209000 ns: cell r/f (fJ) | rx r/f (fJ) | X 20-80 r/f (ns) | 5000000 ns: cell r/f (fJ) | rx r/f (fJ) | X 20-80 r/f (ns) | ratio cell | ratio cell+rx | <= 3 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 12830/560 | 4/5 | 0.084/0.099 | 153149/6216 | 5/7 | 0.0881/0.112 | 318926/16195 | 10/13 | 0.0888/0.115 | 28.93 | 28.71 | no |
| B | 102/92 | 4/14 | 1.31/136 | 112/91 | 13/19 | 8.94/358 | 134/108 | 165/28 | 171/677 | 1.31 | 2.82 | yes |
| B2 | 98/117 | 4/5 | 0.0677/0.063 | 104/143 | 5/7 | 0.0677/0.0633 | 123/190 | 10/13 | 0.0677/0.0635 | 1.62 | 1.66 | yes |
| B2c | 96/124 | 3/5 | 0.0677/0.105 | 98/149 | 4/7 | 0.0677/0.107 | 111/192 | 9/13 | 0.0677/0.108 | 1.55 | 1.6 | yes |
| B2s | 100/131 | 3/5 | 0.0677/0.105 | 100/148 | 4/7 | 0.0677/0.107 | 111/183 | 8/13 | 0.0677/0.108 | 1.4 | 1.44 | yes |
| C | 9848/111 | 6/5 | 2.43/0.229 | 49034/498 | 10/7 | 5.69/0.568 | 149798/1326 | 22/14 | 11.6/0.914 | 15.21 | 15.2 | no |
| D | 101/89 | 344/14 | 392/136 | 109/87 | 1369/19 | 1.67e+03/350 | 130/105 | 4466/27 | 5.62e+03/668 | 1.3 | 10.33 | no |
| E | 273/88 | 7/14 | 6.91/140 | 674/87 | 10/19 | 17.2/364 | 1538/104 | 16/27 | 35.6/695 | 5.63 | 5.54 | no |

### tt_027C_1v80_0v50

| form | 10 ns: cell r/f (fJ) | rx r/f (fJ) | X 20-80 r/f (ns) | 10000 ns: cell r/f (fJ) | rx r/f (fJ) | X 20-80 r/f (ns) | ratio cell | ratio cell+rx | <= 3 |
|---|---|---|---|---|---|---|---|---|---|
| A | 454/74 | -2/5 | 0.064/0.0441 | 1459/131 | -2/5 | 0.0675/0.0612 | 3.21 | 3.22 | no |
| B | 115/97 | -2/6 | 0.17/0.673 | 110/94 | -2/9 | 0.166/2.8 | 0.97 | 1.01 | yes |
| B2 | 118/81 | -2/5 | 0.058/0.0415 | 102/80 | -2/5 | 0.0579/0.046 | 0.98 | 0.99 | yes |
| B2c | 103/91 | -2/5 | 0.058/0.0416 | 97/87 | -2/5 | 0.0579/0.0478 | 0.96 | 0.96 | yes |
| B2s | 231/92 | -2/5 | 0.0583/0.042 | 97/96 | -2/5 | 0.0579/0.0471 | 1.05 | 1.05 | yes |
| C | 87/62 | -2/5 | 0.121/0.0416 | 491/65 | -2/5 | 0.364/0.07 | 5.65 | 5.77 | no |
| D | 107/94 | 0/6 | 1.32/0.673 | 100/90 | 23/9 | 11/2.86 | 0.96 | 1.14 | yes |
| E | 114/93 | -2/6 | 0.276/0.657 | 112/89 | -1/9 | 0.709/2.84 | 0.98 | 0.99 | yes |

## X's 20-80 % transitions (the hd max_transition gate)

The slew bench's ramps again, each form also into the Liberty maximum load: X loaded with 5 fF + one hd inv_1 (as above)
and with 50 fF (corners::max_capacitance_pf) + one hd inv_1. X's 20-80 % rise/fall (ns) at the fastest and the slowest
slew of each Liberty corner. Limits: the hd inputs' max_transition 1.5 ns (corners::hd_max_transition_ns), and at schematic
level X_TRAN = 0.5 ns (cells/sizing.tcl: the hd limit over the extraction margin 3, the limit the sizing sweep holds every drive to).

| form | ss_027C_1v80_0v30 1000 ns 5 fF r/f | ss_027C_1v80_0v30 1000 ns 50 fF r/f | ss_027C_1v80_0v30 5000000 ns 5 fF r/f | ss_027C_1v80_0v30 5000000 ns 50 fF r/f | tt_027C_1v80_0v50 10 ns 5 fF r/f | tt_027C_1v80_0v50 10 ns 50 fF r/f | tt_027C_1v80_0v50 10000 ns 5 fF r/f | tt_027C_1v80_0v50 10000 ns 50 fF r/f | worst (ns) | <= X_TRAN | <= hd 1.5 ns |
|---|---|---|---|---|---|---|---|---|---|---|---|
| A | 0.084/0.099 | 0.36/0.202 | 0.0888/0.115 | 0.361/0.216 | 0.064/0.0441 | 0.299/0.152 | 0.0675/0.0612 | 0.3/0.161 | 0.361 | yes | yes |
| B | 1.31/136 | 12.6/133 | 171/677 | 1.18e+03/699 | 0.17/0.673 | 0.771/1.04 | 0.166/2.8 | 0.803/3.4 | 1.18e+03 | no | no |
| B2 | 0.0677/0.063 | 0.352/0.179 | 0.0677/0.0635 | 0.352/0.179 | 0.058/0.0415 | 0.296/0.151 | 0.0579/0.046 | 0.296/0.153 | 0.352 | yes | yes |
| B2c | 0.0677/0.105 | 0.352/0.201 | 0.0677/0.108 | 0.352/0.203 | 0.058/0.0416 | 0.296/0.151 | 0.0579/0.0478 | 0.296/0.154 | 0.352 | yes | yes |
| B2s | 0.0677/0.105 | 0.352/0.201 | 0.0677/0.108 | 0.352/0.203 | 0.0583/0.042 | 0.296/0.151 | 0.0579/0.0471 | 0.296/0.154 | 0.352 | yes | yes |
| C | 2.43/0.229 | 3.58/0.357 | 11.6/0.914 | 13.6/1.32 | 0.121/0.0416 | 0.32/0.151 | 0.364/0.07 | 0.642/0.165 | 13.6 | no | no |
| D | 392/136 | 1.59e+03/134 | 5.62e+03/668 | 1.74e+04/693 | 1.32/0.673 | 5.38/1.04 | 11/2.86 | 43.3/3.47 | 1.74e+04 | no | no |
| E | 6.91/140 | 11.4/133 | 35.6/695 | 47/696 | 0.276/0.657 | 1.19/1.02 | 0.709/2.84 | 1.82/3.37 | 696 | no | no |

## Lowest VDDL and area

| form | lowest VDDL tt 27 C (V) | lowest VDDL ss 27 C (V) | grid points that switch (tt; ss) | devices | gate area (um2) | sites (est.) | cell area (um2, est.) |
|---|---|---|---|---|---|---|---|
| A | 0.08 | 0.08 | 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 0.12 0.1 0.08; 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 0.12 0.1 0.08 | 19 | 9.451 | 33 | 82.6 |
| B | 0.08 | 0.08 | 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 0.12 0.1 0.08; 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 0.12 0.1 0.08 | 27 | 8.317 | 37 | 92.6 |
| B2 | 0.12 | 0.08 | 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 0.12 - 0.08; 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 0.12 0.1 0.08 | 28 | 7.943 | 36 | 90.1 |
| B2c | 0.14 | 0.10 | 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 - 0.1 -; 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 0.12 0.1 - | 29 | 7.985 | 37 | 92.6 |
| B2s | 0.20 | 0.14 | 0.3 0.28 0.26 0.24 0.22 0.2 - 0.16 0.14 0.12 - -; 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 - - - | 28 | 7.922 | 36 | 90.1 |
| C | 0.08 | 0.08 | 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 0.12 0.1 0.08; 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 0.12 0.1 0.08 | 16 | 6.154 | 24 | 60.1 |
| D | 0.08 | 0.08 | 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 0.12 0.1 0.08; 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 0.12 0.1 0.08 | 23 | 7.922 | 33 | 82.6 |
| E | 0.08 | 0.08 | 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 0.12 0.1 0.08; 0.3 0.28 0.26 0.24 0.22 0.2 0.18 0.16 0.14 0.12 0.1 0.08 | 23 | 8.174 | 33 | 82.6 |

## Against the targets (schematic figures; the spec's targets are on the extraction)

Forms A-E (the buffer's comparison; B2c and B2s in their own section below). Cin on the extraction is estimated as the
schematic Cin plus form A's extraction penalty (reports/acceptance.md tt 0.3 V, lsclk_1 as drawn before the redraw:
3.208 fF extracted against 1.72 fF here: +1.48 fF, most of it wiring and
overlap on A that a similar layout of another form would also carry). E+rx = the cell's energy per cycle plus the
receiver's. The slew ratio is cell + receiver, the worse Liberty corner.

| form | all ok | X 20-80 worst (ns) (<= 0.5) | E+rx tt 0.3 V (fJ) (<= 100; issue <= 600) | E+rx ss 0.3 V (fJ) | E+rx tt 0.5 V (fJ) | slew ratio (<= 3) | Cin tt 0.3 V sch / est. ext (fF) (<= 2.0) | tpd max tt 0.3 V (us) (<= 5) | DCD tt 0.3 V (us) (<= 1) | kickback max (%) (<= 5) | static max 0.3 V / 0.5 V (pA) (<= 100 / 1000) | lowest VDDL tt/ss (V) | sites (<= 40 um2 = 16 sites) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A | yes | 0.361 | 3827 | 13440 | 529 | 28.71 | 1.72 / 3.21 | 4.29 | 0.636 | 0.609 | 3.25 / 3.39 | 0.08/0.08 | 33 (83 um2) |
| B | yes | 1.18e+03 | 223 | 210 | 215 | 2.82 | 2.18 / 3.66 | 15.7 | 7.89 | 1.91 | 4.01 / 4 | 0.08/0.08 | 37 (93 um2) |
| B2 | yes | 0.352 | 207 | 221 | 202 | 1.66 | 2.18 / 3.66 | 7.58 | 2.53 | 2.86 | 5.73 / 5.72 | 0.12/0.08 | 36 (90 um2) |
| C | yes | 13.6 | 3716 | 10077 | 151 | 15.2 | 2.1 / 3.59 | 9.79 | 5.71 | 2.31 | 2.97 / 3.39 | 0.08/0.08 | 24 (60 um2) |
| D | yes | 1.74e+04 | 385 | 550 | 206 | 10.33 | 2.18 / 3.66 | 10.1 | 2.45 | 1.4 | 4.01 / 4 | 0.08/0.08 | 33 (83 um2) |
| E | yes | 696 | 280 | 381 | 210 | 5.54 | 2.18 / 3.66 | 11 | 3.36 | 1.2 | 4.01 / 4 | 0.08/0.08 | 33 (83 um2) |

## The pick: form B2

Among forms A-E (the buffer; B2c and B2s change B2's input side and are compared with it in the next section).

Rule, in order: X switches with one crossing per edge at every condition and slew of this run; then X's 20-80 %
transitions within X_TRAN (0.5 ns) at both Liberty corners, both slews, 5 fF and 50 fF (a gate of the library: the
sizing sweep holds every drive to it; this step is new in this revision of the study, which now measures it); then the new
slew target (energy per edge at the slowest Liberty slew <= 3 x at the fastest, cell + receiver, at both
Liberty corners); then the lowest energy per cycle (cell + receiver) at tt 0.3 V; then the lowest Cin.
Forms that switch everywhere: A, B, B2, C, D, E. Of those with X within X_TRAN: A, B2. Of those within the slew target: B2.

- Energy: form B2 takes 207 fJ per cycle at tt 0.3 V (cell 204 + receiver 3), against 3827 fJ for form A (lsclk_1 before the redraw) on the same schematic bench (18 x less); 221 fJ at ss 0.3 V (A: 13440), 202 fJ at tt 0.5 V (A: 529).
- Slew, ss_027C_1v80_0v30: from 1000 ns to 5000000 ns form B2's energy per edge (cell + receiver) grows 1.66 x at worst (rise 101 -> 133 fJ, fall 122 -> 203 fJ); form A grows 28.7 x (rise 12829 -> 318926 fJ).
- Slew, tt_027C_1v80_0v50: from 10 ns to 10000 ns form B2's energy per edge (cell + receiver) grows 0.99 x at worst (rise 116 -> 100 fJ, fall 86 -> 84 fJ); form A grows 3.2 x (rise 454 -> 1459 fJ).
- Margin: at the slowest ss slew the pick's rise costs 123 fJ in the cell and 10 fJ in the receiver (X's 20-80 % rise 0.0677 ns there): the cell alone grows 1.62 x, cell + receiver 1.66 x against the limit 3 x (a schematic figure).
- Why it works: in form B2 no VDDH stage has both networks on while its input moves slowly. Where a slow input
  cannot be avoided (stages 1 and 2) the only path through the stage is a VDDL-gated nfet, whose current is the
  input's own (nA) scale; the later stages are cut by clocks that settled before their input moves, and the sharp
  edges come from latches whose assists only act in the direction and window their clocks allow. Forms D and E show
  the two ways it fails without the S1/S2 latch: D's drive opens late and X rises slowly (the receiver pays: 4466 fJ per rise at the slowest ss slew), E's opens early and the drive conducts through (1538 fJ per rise there). Form C (the hybrid first gate alone) cuts only S1's rise: its rise still costs 3605 fJ at tt 0.3 V.
- Why B2 and not B: B fails the X-transition step (worst 1.18e+03 ns against X_TRAN 0.5 ns; B2's worst is 0.352 ns); by energy the two are alike (223 and 207 fJ per cycle at tt 0.3 V).
- Costs: 28 devices against form A's 19; Cin 2.18 fF against 1.72 fF (the foot MNH adds a gate on A); delay 7.58/5.05 us against 3.65/4.29 us at tt 0.3 V (S1 falls at MNH's nA, through the cascode, before the S1/S2 latch takes over).

### What made form B's X edges slow, and how B2 removes it (measured)

Ideal ramps at ss_027C_1v80_0v30, X into 5 fF + inv_1; node levels when X passes its first slew threshold (80 % of VDDH falling,
20 % rising), from the slew bench of this run.

- B's X fall at the fastest slew (1000 ns): 20-80 % 136 ns, of which 134 ns from 80 % to 50 %. When X passed 80 %, S3 (the drive's input) was at 0.444 V and S2 at 0.994 V: S2 falls only at stage 2's footed current (MNH2, gate AB at VDDL: nA) and stage 3's hvt pull-up MPC conducts below its threshold while S2 is near 1 V, so S3 creeps up for microseconds; S3 is also the gate of the wide drive nfet MNX, which at that S3 level already moves X in subthreshold. The S3/X latch's assist MPA3 is gated by X itself: it engages only once X has fallen by a pfet threshold, i.e. after X's 80 % point, so the start of X's fall is set by S3's creep, not by the latch (the rest of the edge is fast). Into 50 fF the same edge took 133 ns.
- B's X rise at the slowest slew (5000000 ns): 20-80 % 171 ns (1.18e+03 ns into 50 fF). When X passed 20 %, S1 was at 1.012 V, S2 at 0.637 V and S3 at 0.002 V: with A creeping, S1 stalls partway and S2 creeps up under MPB's subthreshold current; S3 sits under the Y-gated head (off once Y is up), so MNC's subthreshold current lets it droop, which disarms the S1/S2 latch's assist (clocked by S3) and lets X rise while the drive's head (gate S1, stalled partway) is only half on.
- B2: S3 drives only the small inverter MND/MPD (S4), which with the keeper MPA3 (gate S4, from VDDH) makes S3/S4 a latch; X is driven through two plain inverters from S4. When B2's X passed 80 % falling at the fastest ss slew, S3 was at 1.146 V, S4 at 0.239 V and S5 at 1.065 V: the latch had already switched before the drive moved X, so the drive sees the latch's edge (X fall 0.063 ns, 0.179 ns into 50 fF). At the slowest slew MPA3 holds S3 high until S2 switches: when X passed 20 % rising, S2 had switched (S2 at 1.800 V, S1 at 0.218 V) and S3 had fallen (0.014 V), against B's 0.637 V on S2 there: X rise 0.0677 ns, 0.352 ns into 50 fF.

## The input side of the pick, refined for the Cin target

Form B2 is the pick of the buffer (above). The spec's Cin target is <= 2.0 fF on the extraction at every sign-off
condition; B2's schematic Cin alone is 2.283 fF at worst (tt_027C_1v80_0v50, larger edge), past the target before any wiring.
Forms B2c and B2s keep B2's buffer and change only
its input side (device tables under The forms): B2c cascodes the mirror's input (MNK1) and shrinks MNH and MNA; B2s is B2c
with MN1 as stage 1's foot too (MNH gone), the form lsclk_1 is drawn in now. Every figure of this section's tables is
from this run (the same benches as above); the extracted Cin of the drawn B2s is from a run of the sign-off bench, named where it is given.

Gates on A: B2 MNA/MPA/MN1/MNH; B2c MNA/MPA/MN1/MNH; B2s MNA/MPA/MN1.

### Cin and delays (schematic, behind the 20-inverter chain)

| form | Cin tt_027C_1v80_0v30 r/f (fF) | Cin ss_027C_1v80_0v30 r/f (fF) | Cin tt_027C_1v80_0v50 r/f (fF) | tpd tt_027C_1v80_0v30 r/f (us) | tpd ss_027C_1v80_0v30 r/f (us) | tpd tt_027C_1v80_0v50 r/f (us) | DCD tt_027C_1v80_0v30 (us) | DCD ss_027C_1v80_0v30 (us) | DCD tt_027C_1v80_0v50 (us) |
|---|---|---|---|---|---|---|---|---|---|
| B2 | 2.18/2.23 | 2.11/2.15 | 2.28/2.26 | 7.58/5.05 | 39.6/13.7 | 0.339/0.198 | 2.53 | 25.9 | 0.141 |
| B2c | 1.71/1.76 | 1.63/1.66 | 1.86/1.86 | 11.9/5.36 | 72.4/14.1 | 0.373/0.196 | 6.55 | 58.3 | 0.177 |
| B2s | 1.38/1.37 | 1.3/1.3 | 1.51/1.49 | 18/6.44 | 111/15.8 | 0.416/0.19 | 11.6 | 94.9 | 0.226 |

### Energy, kickback, static current, lowest VDDL, slew ratio, X's transitions

E = the cell's energy per cycle, E+rx with the receiver's (fJ); kickback = A's largest reversal over the three conditions (%
of VDDL) and whether A ever went back through 50 %; slew ratio = cell + receiver, the worse Liberty corner; X worst = X's
largest 20-80 % transition over both Liberty corners, both slews, 5 and 50 fF (X_TRAN 0.5 ns).

| form | all ok | E / E+rx tt_027C_1v80_0v30 (fJ) | E / E+rx ss_027C_1v80_0v30 (fJ) | E / E+rx tt_027C_1v80_0v50 (fJ) | kickback max (%), recross | static max 0.3 V / 0.5 V (pA) | lowest VDDL tt/ss (V) | slew ratio | X worst (ns) | <= X_TRAN | devices, gate area (um2), sites (est.) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| B2 | yes | 204 / 207 | 214 / 221 | 199 / 202 | 2.86, no | 5.73 / 5.72 | 0.12/0.08 | 1.66 | 0.352 | yes | 28, 7.943, 36 |
| B2c | yes | 208 / 212 | 219 / 225 | 193 / 195 | 1.02, no | 5.5 / 5.5 | 0.14/0.10 | 1.6 | 0.352 | yes | 29, 7.985, 37 |
| B2s | yes | 222 / 226 | 231 / 237 | 323 / 325 | 1.25, no | 5.5 / 5.5 | 0.20/0.14 | 1.44 | 0.352 | yes | 28, 7.922, 36 |

### Cin on the extraction

Two penalties, each the extracted Cin less the schematic Cin of the same form at the same condition (Cin: the larger of
the rise and fall edge, as the spec's cin_fF target reads it):

- Form A's, for forms A-E, as this study has always used it: reports/acceptance.md tt 0.3 V, lsclk_1 as drawn before the
  redraw, 3.208 fF extracted against this run's 1.72 fF: +1.48 fF (the estimate in the targets table above).
- Form B2s's, measured on the built cell: form B2s as first drawn (this study's sizes) on its extraction, measured by the sign-off bench on the extracted lsclk_1 (`make build/signoff/sim/lsclk_1.run.rpt`: its own ngspice run at the Liberty corners; the Cin figures are those of its measurement step, build/signoff/sim/run/lsclk_1/meas.tsv), branch lsclk-b4, layout of commit 0366bbf, made for this study by `make build/signoff/sim/run/lsclk_1/meas.tsv` in a work tree whose layout sources are that commit's (2026-12-18, one ngspice session, one thread). tt_027C_1v80_0v50: 1.961 fF extracted (rise/fall 1.961/1.961) against this run's schematic 1.505 fF, +0.456 fF; ss_027C_1v80_0v30: 1.809 fF extracted (rise/fall 1.807/1.809) against this run's schematic 1.302 fF, +0.507 fF.
  The larger, +0.507 fF, is what the estimates below add. It is form B2s's own layout's: forms B2 and B2c were not drawn,
  so for them it is an estimate (their layouts would carry one more gate on A, MNH, and its wiring).

| form | estimate | tt_027C_1v80_0v30 sch -> ext (fF) | ss_027C_1v80_0v30 sch -> ext (fF) | tt_027C_1v80_0v50 sch -> ext (fF) | worst ext (fF) | <= 2.0 |
|---|---|---|---|---|---|---|
| B2 | + form A's penalty (+1.48) | 2.23 -> 3.72 | 2.15 -> 3.64 | 2.28 -> 3.77 | 3.767 | no |
| B2 | + B2s's measured penalty (+0.507) | 2.23 -> 2.74 | 2.15 -> 2.66 | 2.28 -> 2.79 | 2.79 | no |
| B2c | + form A's penalty (+1.48) | 1.76 -> 3.24 | 1.66 -> 3.15 | 1.86 -> 3.35 | 3.347 | no |
| B2c | + B2s's measured penalty (+0.507) | 1.76 -> 2.27 | 1.66 -> 2.17 | 1.86 -> 2.37 | 2.37 | no |
| B2s | + form A's penalty (+1.48) | 1.38 -> 2.86 | 1.3 -> 2.79 | 1.51 -> 2.99 | 2.989 | no |
| B2s | + B2s's measured penalty (+0.507) | 1.38 -> 1.88 | 1.3 -> 1.809 (measured) | 1.51 -> 1.961 (measured) | 1.961 | yes |

### Why B2s is the one drawn, and what it costs

- The Cin target: with the drawn cell's own penalty, B2s is within 2.0 fF at every condition of this run (worst: B2 2.79 fF, B2c 2.37 fF, B2s 1.961 fF). B2s's margin is 0.039 fF. With form A's old penalty none of the three would be within it even at tt 0.3 V (form A's layout carried 1.48 fF on A, the redrawn layout 0.456 and 0.507 fF at tt_027C_1v80_0v50 and ss_027C_1v80_0v30).
- Where the schematic Cin went (tt 0.3 V, larger edge): B2 2.235 fF; B2c 1.76 fF (0.475 fF less, with MN1's drain off N1's 1.8 V swing by the cascode MNK1, MNH 0.42 wide instead of 0.56, MNA L 0.35 instead of 0.5); B2s 1.377 fF (0.382 fF less than B2c, with MNH gone). Kickback: largest reversal of A B2 2.86 %, B2c 1.02 %, B2s 1.25 % of VDDL.
- Delay: B2s's rise delay against B2's, tt_027C_1v80_0v30 7.58 -> 18 us (2.37 x); ss_027C_1v80_0v30 39.6 -> 111 us (2.80 x); tt_027C_1v80_0v50 0.339 -> 0.416 us (1.23 x); fall at tt 0.3 V 5.05 -> 6.44 us. DCD at tt 0.3 V 2.53 -> 11.6 us. In B2s stage 1's pull-down on A's rise runs through MN1, which at the same time sinks the mirror's input current, where B2 and B2c give it a foot of its own (MNH) (the circuit's reason; this run keeps no internal node of the chain bench to show it). The delay target (<= 5 us at tt 0.3 V, DCD <= 1 us) on the schematic: missed by B2, B2c, B2s (largest delay B2 7.58 us, B2c 11.9 us, B2s 18 us).
- Energy per cycle (cell + receiver), B2 -> B2s: tt_027C_1v80_0v30 207 -> 226 fJ (1.09 x; B2c 212); ss_027C_1v80_0v30 221 -> 237 fJ (1.07 x; B2c 225); tt_027C_1v80_0v50 202 -> 325 fJ (1.61 x; B2c 195).
  At tt_027C_1v80_0v50 most of the step is A's rise: the cell's rise 118 -> 233 fJ behind the chain, and on the slew bench's ideal ramps 118 -> 231 fJ at 10 ns, 102 -> 97 fJ at 10000 ns. What in B2s spends it is not traced in this study (its benches keep A, X and the supplies' charge, not the internal nodes of the chain bench).
- Slew ratio B2 1.66, B2c 1.6, B2s 1.44 (<= 3); X worst B2 0.352 ns, B2c 0.352 ns, B2s 0.352 ns (X_TRAN 0.5 ns): the buffer is B2's in all three.
- Lowest VDDL on the grid (tt/ss 27 C; the lowest point from which every point up to 0.30 V switches): B2 0.12/0.08 V (the grid point below it that failed: tt 0.10 V: X crossed 50 % twice on A's fall); B2c 0.14/0.10 V (the grid point below it that failed: tt 0.12 V: X crossed 50 % twice on A's fall; ss 0.08 V: X not past 80 % at the end of A's high hold); B2s 0.20/0.14 V (the grid point below it that failed: tt 0.18 V: X crossed 50 % twice on A's fall; ss 0.12 V: X not past 80 % at the end of A's high hold).
- The VDDL inverter: B2c and B2s's MNA 0.42/0.35 (with MPA 0.42/0.15) scores 1.37 on the leakage balance (worst at fs 50 C VDDL 0.3 V, Ion_n/Ioff_p), below the sizing sweep's step-2 limit of 2.0; form A's MNA 0.42/0.5, which B2 keeps, scores 2.11.
- So B2s is drawn for the Cin target, the one of the three that meets it on the built cell's penalty, and pays in rise delay at 0.3 V (7.58 -> 18 us at tt 0.3 V, 2.37 x, against a delay target B2 missed already), energy at tt_027C_1v80_0v50 (1.61 x), the lowest VDDL at tt (0.12 -> 0.20 V), the lowest VDDL at ss (0.08 -> 0.14 V), a VDDL inverter below the sweep's leakage-balance limit (1.37 against 2.0).

### lsclk_1 as sized by the sweep (read from the committed files, not run by this study)

- The sizing sweep (cells/lsclk/sizing.rpt, the thesis's method) kept form B2s and sized it; its VDDL inverter from the leakage balance (>= 2.0; B2s's inverter at this study's sizes scores 1.37) is MNA 0.42/0.25 with MPA 0.84/0.18, MN1 0.42/0.25, MNK 1.12/0.15 x 2; the -40 C switching condition ruled out the smaller inverters.
- Its extracted Cin (reports/acceptance.md, Made by `make acceptance` on commit 0df1ed7, 2026-12-18, ngspice session 1158 s (one process, one thread)): tt_027C_1v80_0v50 2.280; tt_050C_1v80_0v50 2.341; tt_027C_1v80_0v30 2.197; tt_050C_1v80_0v30 2.244; ss_027C_1v80_0v50 2.192; ss_050C_1v80_0v50 2.244; ss_027C_1v80_0v30 2.142; ss_050C_1v80_0v30 2.178 fF: over 2.0 fF at every sign-off condition (tests/UNMET.tsv), where B2s at this study's sizes, its inverter under the balance limit, measured 1.961 fF at worst.

## The floor: what no form here reaches in SKY130 at schematic level

- Energy <= 100 fJ per cycle at tt 0.3 V: the best here is form B2's 207 fJ (cell + receiver); the lowest of any form and condition is 151 fJ (form C, tt_027C_1v80_0v50), a 1.8 V swing on 46 fF equivalent. The 5 fF load alone costs 16 fJ per cycle; the rest is the receiver's input, X's junctions and the buffer's internal nodes, which must
  swing 1.8 V in four VDDH stages to end in an hd-compatible edge. 100 fJ is 31 fF of switched capacitance at 1.8 V: no
  form here reaches it; the floor we show is the figure above. The issue's <= 600 fJ: form B2's largest cell + receiver energy per cycle over the three conditions is 221 fJ (met on the schematic; the extraction adds capacitance).
- Cin <= 2.0 fF on the extraction: form A's schematic Cin is already 1.72 fF, and extraction added 1.48 fF to form A's layout; forms A-E carry form A's input side (MN1 + the VDDL inverter) and the forms with the foot add MNH. Reaching 2.0 fF extracted needs a smaller input side (and a layout that keeps A short), not a different buffer: the section above on the pick's input side measures two such input sides (B2c, B2s) and the drawn B2s's extraction.
- Delay <= 5 us and DCD <= 1 us at tt 0.3 V (form A extracted: 7.638/6.853 us in reports/acceptance.md): the Wilson mirror's Y moves at K x MN1's
  current; form A reaches 3.65/4.29 us here (DCD 0.636 us), form B2 7.58/5.05 us (DCD 2.53 us). In the cut-path forms the rise waits for S1 to fall at the foot's nA (MNH, gate A, through the cascode) until the S1/S2 latch takes over; a wider foot is more Cin, a foot without the cascode lets the latch's snap reach A (B's reason for the cascode). Faster needs more input current, i.e. more Cin: the two targets pull against each other at 0.3 V.
- Area <= 40 um2: form A (lsclk_1 as drawn before the redraw) is 33 sites (82.6 um2) with 19 devices; the estimate puts form B2 at 36 sites. In our double-height 5.44 um site with a VDDL island for MPA, 40 um2 is about 16 sites.

## What form B2 implies for the layout

- 28 devices: 12 pfets and 16 nfets. The VDDL island holds MPA alone (as in form A: its body on VDDL);
  every other pfet (MP2, MP1, MP3, MPO, MPB, MPCY, MPC, MPA3, MPX, MPD, MPE) sits in the VDDH well; the nfets in the p substrate on VGND.
- Gates on A: MNA, MPA, MN1, MNH (A's capacitance: keep A's route to these gates only, short, in the VDDL corner of the cell).
  Gates on AB (0 .. VDDL): MN2, MNH2.
- Nodes that swing to 1.8 V: N1, Y, S1, S2, S3, S4, X, S5 and the clocked-stage middles (F1, F0, F2, H3, F3, G1, G2; F1 sits near
  Y - Vt while Y rises and falls fast when the S1/S2 latch snaps; the cascode keeps F0, MNH's drain, near ground); M stays within a diode drop of VDDH. Y, N1 and S1 are driven
  by nA and are the nodes most exposed to coupling, A the node whose kickback counts: route A away from Y, N1, S1, S2,
  S3 and X (the fast one). A's own gates see N1 (MN1's drain, 0 .. 1.8 V) and, through the cascode, F0: keep N1's
  wire short and off A's route, since its swing reaches A through MN1's overlap.
- The drive (MPX/MNX) sits next to X at the cell's far side from A, as in form A.

## Not measured in this study

- No layout, extraction or LVS of forms B-E or B2c: every figure of this run is schematic. B2s is drawn (lsclk_1 now):
  of its extraction this study uses only Cin at the two Liberty corners, from a sign-off bench run named where it is given. Cin, delay and energy will
  grow on the extraction (form A, lsclk_1 as drawn before the redraw, in reports/acceptance.md, tt 0.3 V: Cin 3.21 fF, 7.638/6.853 us, 6303 fJ against this run's 1.72 fF, 3.65/4.29 us, 3824 fJ).
- Only tt/ss at 27 C: no 50 C, no -40 C, no ff/sf/fs sections, no mismatch (the sizing check and the acceptance session
  cover those for a cell that is built); the slew test at the two Liberty corners only (tt 0.3 V is not one).
- X's transitions are checked at the two Liberty corners only, at their fastest and slowest slews, into 5 fF and
  50 fF (each with one inv_1), with ideal ramps: not behind the chain at 50 fF, not at the other sizing
  conditions (ff/sf/fs, 50 C, -40 C), which the sizing sweep's step 4 would check for a cell that is built.
- Form B2 fails the lowest-VDDL grid's test (X past 80 %/20 % with one 50 % crossing per edge) at tt 27 C, VDDL 0.10 V (X crossed 50 % twice on A's fall) (below the Liberty range, 0.3-0.5 V); why the circuit does so there is not traced in this study (the grid's decks keep X only).
- Form B2c fails the lowest-VDDL grid's test (X past 80 %/20 % with one 50 % crossing per edge) at tt 27 C, VDDL 0.12 V (X crossed 50 % twice on A's fall), 0.08 V (X not past 80 % at the end of A's high hold) (below the Liberty range, 0.3-0.5 V); why the circuit does so there is not traced in this study (the grid's decks keep X only).
- Form B2c fails the lowest-VDDL grid's test (X past 80 %/20 % with one 50 % crossing per edge) at ss 27 C, VDDL 0.08 V (X not past 80 % at the end of A's high hold) (below the Liberty range, 0.3-0.5 V); why the circuit does so there is not traced in this study (the grid's decks keep X only).
- Form B2s fails the lowest-VDDL grid's test (X past 80 %/20 % with one 50 % crossing per edge) at tt 27 C, VDDL 0.18 V (X crossed 50 % twice on A's fall), 0.10 V (X not past 80 % at the end of A's high hold), 0.08 V (X not past 80 % at the end of A's high hold, X crossed 50 % twice on A's rise) (below the Liberty range, 0.3-0.5 V); why the circuit does so there is not traced in this study (the grid's decks keep X only).
- Form B2s fails the lowest-VDDL grid's test (X past 80 %/20 % with one 50 % crossing per edge) at ss 27 C, VDDL 0.12 V (X not past 80 % at the end of A's high hold), 0.10 V (X not past 80 % at the end of A's high hold), 0.08 V (X not past 80 % at the end of A's high hold) (below the Liberty range, 0.3-0.5 V); why the circuit does so there is not traced in this study (the grid's decks keep X only).
- The lowest VDDL is from ideal ramps on a grid (0.02 V steps, down to 0.08 V), not behind the driver chain and
  not a bisection; a form at the grid's bottom switches there, its floor may be lower.
- Form C is our device-level reconstruction of the published structure from its public abstract; the subthreshold
  level converter of Wooters, Calhoun and Blalock (IEEE TCAS-II 2010) was not built.
- Static currents at 27 C only, after 100 ms / 10 ms holds; the ss 0.3 V settling check is printed where it exceeds 10 %.
- The area is an estimate by the devices' summed x extent against form A's 33 sites (lsclk_1 as drawn before the redraw), not a floorplan.
