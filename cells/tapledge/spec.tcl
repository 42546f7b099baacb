# tapledge family spec (read through cells/library.tcl): the VDDL well tap at a VDDL region's edge
# (tech/template.tcl, group region). Its inner side carries the region's n-well band to the cell edge (shared with
# the region cell beside it); its outer side carries the region's one well gap to any VDDH n-well outside
# (an hd cell, a level shifter): so an hd or level-shifter cell may abut it there. Placed R0 at a row's left end,
# MY at its right end. No devices: a VDDL ntap (two contacts), VGND ptaps, VDDL on a met1 track to its met2 pin.
lib::def tapledge what   {VDDL well tap at a VDDL region's edge: the region's well gap to VDDH wells outside, VDDL ntap, VGND ptaps, no devices}
lib::def tapledge pins   {VDDL VDDH VGND}            ;# .subckt pin order of the hand CDL (no devices)
lib::def tapledge roles  {VDDL vddl VDDH vddh VGND gnd}  ;# role of each pin
lib::def tapledge kind   welltap                     ;# a cell with no logic (see cells/tapl/spec.tcl)
lib::def tapledge region vddl                        ;# a region cell: one at each end of every region row
lib::def tapledge damages {tap_contact_one tap_contact_only}
                                                     ;# as tapl_1's
lib::def tapledge targets {
    {area_um2     -                 <= 12.52}
}                                                    ;# five sites: the well gap (1.27 + the neighbour's 0.19 well
                                                     ;# overhang) and a tapped well 0.84 wide do not fit in three
