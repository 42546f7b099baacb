# Clock Cin gate (issue 5 item 4): the Liberty capacitance of each listed cell's input against a charge
# measurement made apart from the characterizer (char/ is not read; only the operating spec tech/corners.tcl
# and the library list cells/library.tcl with each cell's spec). One number per line, each with its reason.
source [file join [file dirname [info script]] .. .. tech corners.tcl]
source [file join [file dirname [info script]] .. .. cells library.tcl]

namespace eval cin {
    # THE TOLERANCE: the measured input capacitance (rise and fall, and their mean) must be within 5 % of the
    # Liberty's rise_capacitance / fall_capacitance / capacitance. Both figures are the charge the input
    # source delivers over one settled edge / VDDL on the same extracted netlist, a state function of the
    # two settled states, so they differ only by the two methods' meters and windows (~0.1-1 %); 5 % leaves
    # room for that and still catches every real error of the Liberty figure (a halved or doubled value, a
    # wrong netlist or a missing parasitic) by a factor of 10 or more. The issue's own figure.
    variable tol_rel 0.05

    # input ramp 0 -> VIN and back (VIN: the supply the cell's spec names as its input's level, VDDL for an
    # up-shifter, VDDH for lsdn), 0-100 % time (s): a ramp, never an ideal step (INTEG of an ideal 0.1 ns
    # step read a 10 fF capacitor as 60 fF here). 1 us is 20-1000x faster than the VDDL chain's edges; the
    # settled charge does not depend on the ramp, so one ramp serves every corner.
    variable ramp_s 1.0e-6
    # each input level is held this long (s) after its ramp: the edge's charge is read at the end of the hold.
    # After a falling edge at VDDL 0.3 V ss, lsclk_1's input first gives 3 % of the edge's charge back and takes
    # it again over ~20 ms (slow internal nodes coupling into A); a 3 ms hold read 3 % high. With 60 ms the
    # charge at half and at the end of the hold agree within 0.02 % (both cells, both corners). The reader
    # checks that the meter moved by under settle_rel of the edge's charge over the second half of each hold.
    variable hold_s 60.0e-3
    variable settle_rel 0.002
    # one full input cycle precedes the measured one, so the measured edges start from states the cell reached
    # by switching (a latch's DC operating point is not trusted to pick the state of the input level)
    variable pre_cycles 1
    # maximum time step (s): hold_s / 3000 (the ramp's corners are breakpoints)
    variable max_step_div 3000.0
    # charge meter: a 0 V source in series with the driven pin drives a unity CCCS into meter_c (F), so
    # v(meter) = Q / meter_c; 1 fF reads 1-10 fF x 0.3-0.5 V as 0.3-5 V
    variable meter_c 1.0e-15
    # calibration: a reference capacitor driven by the same ramp through its own meter in the same run; the
    # cell's charge is scaled by cref / (what the meter read on it). The raw meter must read it within
    # cref_read_tol (a meter that far off is broken, not calibrated)
    variable cref_f 10.0e-15
    variable cref_read_tol 0.01
    # the cell's output must follow the input at the end of each hold (fraction of its supply, the spec's
    # output_power, from its rail)
    variable out_rail_frac 0.1
    # ngspice options: gmin 1e-18 (the default 1e-12 ruins 0.3 V levels), gear (no trapezoidal ringing)
    variable spice_options "gmin=1e-18 method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-20"
}

# the Liberty corners: name -> {section temp vddh vddl}
proc cin::corners {} { return [dict keys $::corners::liberty] }
proc cin::corner {name} { return [dict get $::corners::liberty $name] }
# the pin of a cell with a role (spec roles)
proc cin::pin {cell role} {
    dict for {p r} [lib::spec $cell roles] { if {$r eq $role} { return $p } }
    error "$cell: no pin of role $role"
}

# the voltage (V) at a Liberty corner of the supply a cell's spec names for a pin under <key> (input_level of the
# input, output_power of the output): the pin's swing
proc cin::level {cell corner role key} {
    set p [pin $cell $role]
    set sup [dict get [lib::spec $cell $key] $p]
    return [dict get [corner $corner] [dict get [lib::spec $cell roles] $sup]]
}
# the bench net of each pin role; a body pin (role nwell / pwell) on the net of the supply the spec's `body`
# ties it to
proc cin::net {cell role} {
    set nets {input a output x vddl vl vddh vh gnd 0}
    if {$role in {nwell pwell}} {
        set roles [lib::spec $cell roles]
        set p [pin $cell $role]
        return [dict get $nets [dict get $roles [dict get [lib::spec $cell body] $p]]]
    }
    if {![dict exists $nets $role]} { error "$cell: no bench net for role $role" }
    return [dict get $nets $role]
}

if {[info exists argv0] && [file tail $argv0] eq "cin_config.tcl"} {
    switch [lindex $argv 0] {
        corners { puts [cin::corners] }
    }
}
