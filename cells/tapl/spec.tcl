# tapl family spec (read through cells/library.tcl): the VDDL well tap inside a VDDL region (tech/template.tcl,
# group region). No devices: a VDDL ntap (two contacts) on the region's n-well band and VGND ptaps, VDDL on a met1
# track inside the cell to its met2 pin. LEF CLASS CORE WELLTAP (set by its Magic proc).
lib::def tapl what   {VDDL well tap inside a VDDL region: VDDL ntap on the region's n-well band, VGND ptaps, no devices}
lib::def tapl pins   {VDDL VDDH VGND}                ;# .subckt pin order of the hand CDL (no devices)
lib::def tapl roles  {VDDL vddl VDDH vddh VGND gnd}  ;# role of each pin
lib::def tapl kind   welltap                         ;# a cell with no logic: no timing views' arcs, a DC test instead
                                                     ;# of the sign-off sim (gate.reduced_swing)
lib::def tapl region vddl                            ;# lives only inside a VDDL region (tech/template.tcl region rule)
lib::def tapl damages {tap_contact_one tap_contact_only}
                                                     ;# damaged copies: one of the VDDL ntap's two contacts removed
                                                     ;# (just inside: still passes) and the only one left removed
                                                     ;# (fault.tapl_contact: fails LVS of a region row and Magic DRC)
lib::def tapl targets {
    {area_um2     -                 <= 2.51}
}                                                    ;# one site (0.46 x 5.44 = 2.50 um2), as the kit's tapvpwrvgnd_1
