# lsup family spec (read through cells/library.tcl): what the sign-off scripts need to know of every lsup
# drive. One `lib::def <family|cell> key value` per entry, a comment per entry; a drive's own entries
# (lib::def lsup_2 ...) are laid over the family's.
lib::def lsup what   {VDDL -> VDDH up-shifter: diode-limited cross-coupled latch, five-stage VDDH buffer}
lib::def lsup pins   {A VDDL VDDH VGND X}            ;# .subckt pin order of the hand CDL
lib::def lsup roles  {A input X output VDDL vddl VDDH vddh VGND gnd}  ;# role of each pin (benches, Liberty)
lib::def lsup function {X A}                         ;# Liberty function of each output
lib::def lsup level_shifter LH                       ;# level_shifter_type (none: not a level shifter)
lib::def lsup input_level {A VDDL}                   ;# input_signal_level of each input (its supply pin)
lib::def lsup output_power {X VDDH}                  ;# related_power_pin of each output
lib::def lsup differential 1                         ;# cross-coupled: the Liberty carries contention_condition
lib::def lsup feedback {gate Q drain QB}             ;# feedback_cut damage: the pfet whose gate is Q and whose
                                                     ;# drain is QB (MP1) loses its gate contact(s)
lib::def lsup damages {only_contact_poly only_contact_diff only_contact_mcon tap_vddl pin_swap feedback_cut}
                                                     ;# damaged copies made from the .mag, each must fail LVS
                                                     ;# (feedback_cut also the sign-off sim)
lib::def lsup block_role enable                      ;# what the block sends through it (block/)
lib::def lsup ic_low {
    {X  X                                                     gnd}
    {AB {drain_with_gate A pfet}                              vddl}
    {Q  {drain_with_gate {drain_with_gate A pfet} nfet}       gnd}
    {QB {gate_of {drain_with_gate {drain_with_gate A pfet} nfet} pfet} vddh}
}                                                    ;# latch state with the input low (char/config.tcl says how
                                                     ;# each node is found); empty for a cell with one state
lib::def lsup targets {
    {area_um2   -                 <= 40}
    {energy_fJ  tt_027C_1v80_0v30 <= 500}
}                                                    ;# figure targets beyond the gates, {figure condition op limit}
                                                     ;# (condition: a sign-off condition, * every one, - none);
                                                     ;# area 40 um2 = the kit's lsbuf_lh_isowell_4 (4x the drive);
                                                     ;# a miss is a row of tests/UNMET.tsv (tests/test_unmet.py)
lib::def lsup sizing_temps {27 50}                   ;# temperatures of the sweep's every-condition check
                                                     ;# (x corners::sizing_sections x corners::vddl_list)
lib::def lsup sizing_buffer_candidates 10            ;# buffer candidates the sweep simulates and judges at least
                                                     ;# (tests/test_sizing.py: a past-limit one never passes)
