# lsdn family spec (read through cells/library.tcl): the down-shifter VDDH -> VDDL, a VDDL-region cell.
# One `lib::def <family|cell> key value` per entry, a comment per entry; a drive's own entries
# (lib::def lsdn_2 ...) are laid over the family's.
# Circuit (device names as in cells/lsdn/lsdn_1.sizes.tcl and the hand CDL): two VDDL inverters.
#   MNA/MPA  first inverter A -> AB, powered by VDDL, its gates taking the 1.8 V input directly (A high puts
#            +1.5 V on MPA's gate-source: off far below its subthreshold floor; A low turns MNA fully off)
#   MNX/MPX  second inverter AB -> X (X = A, rail to rail 0 .. VDDL)
# A VDDL-region cell (tech/template.tcl, group region): its pfets sit in the region's shared VDDL n-well band,
# which it does not tap itself; the well is pin VPB and the p substrate pin VNB (the kit's convention),
# tied to VDDL and VGND by the region's tap cells (tapl_1, tapledge_1).
lib::def lsdn what   {VDDH -> VDDL down-shifter: two VDDL inverters, the first taking the 1.8 V input}
lib::def lsdn pins   {A VDDL VDDH VGND VNB VPB X}    ;# .subckt pin order of the hand CDL
lib::def lsdn roles  {A input X output VDDL vddl VDDH vddh VGND gnd VNB pwell VPB nwell}
                                                     ;# role of each pin (benches, Liberty); pwell/nwell: body pins
lib::def lsdn body   {VPB VDDL VNB VGND}             ;# body pin -> the supply pin the region's taps tie it to
lib::def lsdn region vddl                            ;# lives only inside a VDDL region (tech/template.tcl region rule)
lib::def lsdn function {X A}                         ;# Liberty function of each output
lib::def lsdn level_shifter HL                       ;# level_shifter_type
lib::def lsdn input_level {A VDDH}                   ;# input_signal_level of each input (its supply pin)
lib::def lsdn output_power {X VDDL}                  ;# related_power_pin of each output
lib::def lsdn differential 0                         ;# no cross-coupled pair: no contention_condition
lib::def lsdn feedback {gate AB drain X}             ;# inner-node cut damage: the pfet whose gate is AB and whose
                                                     ;# drain is X (MPX, the second inverter) loses its gate contact(s)
lib::def lsdn damages {only_contact_poly only_contact_diff only_contact_mcon pin_swap feedback_cut}
                                                     ;# damaged copies made from the .mag, each must fail LVS
                                                     ;# (feedback_cut also the sign-off sim)
lib::def lsdn block_role result                      ;# what the block sends through it (block/): results back to VDDL
lib::def lsdn ic_low {}                              ;# one stable state per input level: no .nodeset needed
lib::def lsdn targets {
    {delay_us     tt_027C_1v80_0v30 <= 2}
    {dcd_us       tt_027C_1v80_0v30 <= 1}
    {static_pA    tt_027C_1v80_0v30 <= 20}
    {cin_fF       *                 <= 2.0}
    {area_um2     -                 <= 12}
}                                                    ;# issue 7 targets on the extraction, {figure condition op limit}
                                                     ;# (condition: a sign-off condition, * every one, - none): delay
                                                     ;# and |tpLH - tpHL|, static current per input state from VDDL and
                                                     ;# VDDH each, A's (1.8 V side) pin capacitance, area; a miss is a
                                                     ;# row of tests/UNMET.tsv
lib::def lsdn sizing_temps {-40 27 50}               ;# temperatures of the sweep's every-condition check
                                                     ;# (x corners::sizing_sections x corners::vddl_list); -40 C at its
                                                     ;# own hold (issue 7: switching in schematic at -40 C)
lib::def lsdn sizing_candidates 10                   ;# output-stage candidates the sweep simulates and judges at least
                                                     ;# (tests/test_sizing.py: one past a target limit never passes)
