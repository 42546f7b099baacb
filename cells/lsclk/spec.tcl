# lsclk family spec (read through cells/library.tcl): the clock up-shifter with the lightest VDDL load.
# One `lib::def <family|cell> key value` per entry, a comment per entry; a drive's own entries
# (lib::def lsclk_2 ...) are laid over the family's.
# Circuit (device names as in cells/lsclk/lsclk_1.sizes.tcl and the hand CDL; the form B2 of cells/lsclk/study.md,
# its input device cascoded and shared by the mirror and stage 1's foot; why this form: the study):
#   MNA/MPA  VDDL inverter A -> AB (MPA in its own VDDL well)
#   MN1      small lvt input nfet, gate A, drain N0 (with the VDDL inverter, the only gates on A); the cascodes
#            MNK1 (N0 -> N1, the mirror's input branch) and MNK (N0 -> F1, stage 1's foot), gates VDDL, keep the
#            1.8 V swings of N1 and F1 off A
#   MN2      lvt nfet, gate AB, drain Y (pulls Y down while A is low)
#   MP2      diode-connected pfet, VDDH -> M (gate = drain = M)
#   MP1      pfet, gate M, VDDH -> N1 (mirrors MP2's current into the input branch)
#   MP3      pfet, gate N1, M -> Y (the Wilson feedback: once Y has switched no branch current flows)
#   buffer   no VDDH stage conducts through while its input moves slowly: stage 1 Y -> S1 (MPO; MNO footed by MN1
#            through the cascode MNK: its only crowbar path carries the input's own nA), stage 2
#            S1 -> S2 (MPB; MNB footed by MNH2, gate AB), the S1/S2 latch MNS1A-C (gates S2, S3, Y), stage 3
#            S2 -> S3 clocked by Y (head MPCY, foot MNCY), the S3/S4 latch (MND/MPD, keeper MPA3 gate S4), then
#            MNE/MPE (S4 -> S5) and the drive MNX/MPX (S5 -> X). X = A
lib::def lsclk what   {VDDL -> VDDH clock up-shifter: cascoded Wilson current mirror with a small input device, cut-path VDDH buffer with two latches}
lib::def lsclk pins   {A VDDL VDDH VGND X}           ;# .subckt pin order of the hand CDL
lib::def lsclk roles  {A input X output VDDL vddl VDDH vddh VGND gnd}  ;# role of each pin (benches, Liberty)
lib::def lsclk function {X A}                        ;# Liberty function of each output
lib::def lsclk level_shifter LH                      ;# level_shifter_type (none: not a level shifter)
lib::def lsclk input_level {A VDDL}                  ;# input_signal_level of each input (its supply pin)
lib::def lsclk output_power {X VDDH}                 ;# related_power_pin of each output
lib::def lsclk differential 0                        ;# single-ended mirror: no contention_condition
lib::def lsclk feedback {gate N1 drain Y}            ;# feedback_cut damage: the pfet whose gate is N1 and whose
                                                     ;# drain is Y (MP3, the Wilson feedback) loses its gate contact(s)
lib::def lsclk damages {only_contact_poly only_contact_diff only_contact_mcon tap_vddl pin_swap feedback_cut}
                                                     ;# damaged copies made from the .mag, each must fail LVS
                                                     ;# (feedback_cut also the sign-off sim)
lib::def lsclk block_role clock                      ;# what the block sends through it (block/)
lib::def lsclk ic_low {
    {N1 N1 vddh}
    {S1 S1 vddh}
    {S2 S2 gnd}
    {S3 S3 vddh}
    {S4 S4 gnd}
    {S5 S5 vddh}
    {X  X  gnd}
}                                                    ;# the state with the input low (char/config.tcl says how each
                                                     ;# node is found; here by its net name): N1 moves at nA with no
                                                     ;# DC path once switched and S1/S2, S3/S4 are latches, so the
                                                     ;# operating point is picked by .nodeset. Y is left out: with A
                                                     ;# high it sits at the mirror's M (1.48 V at ss 0.3 V), not at
                                                     ;# VDDH, and a .nodeset of VDDH on it made the characterization
                                                     ;# decks' operating point fail (gmin and source stepping)
lib::def lsclk targets {
    {cin_fF       *                 <= 2.0}
    {static_pA    tt_027C_1v80_0v30 <= 100}
    {static_pA    tt_027C_1v80_0v50 <= 1000}
    {energy_fJ    tt_027C_1v80_0v30 <= 100}
    {delay_us     tt_027C_1v80_0v30 <= 5}
    {dcd_us       tt_027C_1v80_0v30 <= 1}
    {kickback_pct *                 <= 5}
    {area_um2     -                 <= 40}
    {slew_energy_ratio lib          <= 3}
}                                                    ;# targets on the extraction, {figure condition op
                                                     ;# limit} (condition: a sign-off condition, * every one, - none):
                                                     ;# Cin 2 fF (stretch 1), static current per input state from
                                                     ;# VDDH and VDDL each, energy per cycle (stretch 50 fJ), delay and
                                                     ;# duty-cycle distortion |tpLH - tpHL|, A's reversal while X
                                                     ;# switches (% of VDDL, never back through 50 %), area (the kit's
                                                     ;# lsbuf_lh_isowell_4: 40.04 um2); a miss is a row of UNMET.tsv.
                                                     ;# slew_energy_ratio (condition lib: every Liberty corner of
                                                     ;# tech/corners.tcl): energy per edge in the cell's Liberty
                                                     ;# (internal_power, each edge and load) at the slowest input
                                                     ;# slew of the table over that at its fastest
lib::def lsclk sizing_temps {-40 27 50}              ;# temperatures of the sweep's every-condition check
                                                     ;# (x corners::sizing_sections x corners::vddl_list):
                                                     ;# the clock cell must switch at -40 C too
lib::def lsclk sizing_buffer_candidates 9            ;# buffer candidates the sweep simulates and judges at least
                                                     ;# (cells/lsclk/sweep.tcl step 3c: 5 sharpening/drive sets, 5
                                                     ;# stage-1/2 feet, 4 latch keepers MPA3; a past-limit one never
                                                     ;# passes, tests/test_sizing.py)
