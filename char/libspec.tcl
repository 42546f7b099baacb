# What the Liberty view says of each cell, read from the cell's spec (cells/<family>/spec.tcl, through
# char/config.tcl): shared by the Liberty writer (char/liberty.tcl), its content gate (char/libcheck.tcl),
# the Verilog writer and the STA gate, so that no script names a cell or a pin.
#   char::libspec <cell> -> dict
#     in out        the input and the output pin (roles input / output)
#     fn            the output's Liberty function (spec function)
#     sense         timing_sense of the arc in -> out (positive_unate for X = A, negative_unate for X = !A)
#     lstype        level_shifter_type (spec level_shifter; "none": not a level shifter)
#     in_level      input_signal_level / related_power_pin of the input (spec input_level)
#     out_power     related_power_pin of the output (spec output_power)
#     gnd           the ground pin (role gnd): related_ground_pin of every signal pin
#     pg            {pin pg_type ...} every supply pin: vddh, vddl (primary_power), then gnd (primary_ground),
#                   then the body pins, nwell / pwell (as sky130_fd_sc_hd writes VPB / VNB), char::pgspec
#     bias          {supply body ...} related_bias_pin of each supply pin: the body pin tied to it (spec body)
#     in_range out_range  input_voltage_range / output_voltage_range of a level shifter: the range of the
#                   input's level supply (VDDL: corners vddl_min..vddl_max; VDDH: vddh_nom) and of the output's
#     pdf           power_down_function of the output: !p for each power pin a device of the cell connects to
#                   (its sizes, cells/<family>/<cell>.sizes.tcl: lsdn's VDDH is a rail crossing it, connected to
#                   nothing inside, so its output does not power down with VDDH), + the ground
#     main_rail     the pg_pin on the row's rail, std_cell_main_rail : true: the supply of role vddh, the one
#                   that abuts the hd rows' VPWR rail (VGND, the row's ground rail, is the only primary_ground
#                   pin, so it needs no tag; VDDL runs off the rails, on its own strap)
#     differential  1: a cross-coupled (differential) latch, which carries a contention_condition
#     contention    the contention_condition of a differential cell ("" otherwise): see char::contention
# Also char::bool_eval, a small evaluator of Liberty Boolean expressions (used by the gate and its cases).

proc char::libspec {cell} {
    set d [dict create]
    foreach r {input output gnd} k {in out gnd} {
        set p [char::pins_of $cell $r]
        if {[llength $p] != 1} { error "$cell: the Liberty writer needs one pin of role $r (spec roles)" }
        dict set d $k [lindex $p 0]
    }
    set in [dict get $d in]; set out [dict get $d out]
    set fns [lib::spec $cell function]
    if {![dict exists $fns $out]} { error "$cell: spec function names no function of $out" }
    set fn [dict get $fns $out]
    dict set d fn $fn
    if {$fn eq $in} {
        dict set d sense positive_unate
    } elseif {[regsub -all {\s} $fn {}] eq "!$in"} {
        dict set d sense negative_unate
    } else { error "$cell: function $out = $fn is neither $in nor !$in" }
    dict set d lstype [lib::spec $cell level_shifter]
    dict set d in_level [dict get [lib::spec $cell input_level] $in]
    dict set d out_power [dict get [lib::spec $cell output_power] $out]
    dict set d pg [char::pgspec $cell]
    dict set d main_rail [char::pin_of $cell vddh]
    set ties [char::body_ties $cell]
    dict set d bias [concat {*}[lmap {b sup} $ties {list $sup $b}]]
    dict set d in_range [char::vrange [char::in_role $cell]]
    dict set d out_range [char::vrange [char::out_role $cell]]
    # power_down_function: the power pins the cell's devices connect to (drain or source), then the ground
    set sz [file join $lib::dir [lib::family $cell] $cell.sizes.tcl]
    if {![info exists ::sizes] || ![dict exists $::sizes $cell]} { uplevel #0 [list source $sz] }
    set used {}
    dict for {dev dv} [dict get $::sizes $cell] { lappend used [dict get $dv d] [dict get $dv s] }
    set pdf {}
    foreach {p t} [dict get $d pg] {
        if {$t eq "primary_power" && $p in $used} { lappend pdf "!$p" }
        if {$t eq "primary_ground"} { set gndp $p }
    }
    lappend pdf $gndp
    dict set d pdf [join $pdf { + }]
    set dif [expr {[lib::has $cell differential] ? [lib::spec $cell differential] : 0}]
    dict set d differential $dif
    dict set d contention [expr {$dif ? [char::contention $out $fn] : ""}]
    return $d
}

# the pg_pins of any listed cell (a well tap too): {pin pg_type ...} the supply of role vddh, vddl
# (primary_power), gnd (primary_ground), then the body pins of role nwell / pwell (pg_type nwell / pwell)
proc char::pgspec {cell} {
    set pg {}
    foreach want {vddh vddl gnd nwell pwell} t {primary_power primary_power primary_ground nwell pwell} {
        dict for {p r} [dict get $char::roles $cell] { if {$r eq $want} { lappend pg $p $t } }
    }
    return $pg
}
# voltage_map of the body pins at a corner: {pin volts ...}, each the voltage of the supply the listed cells'
# specs tie it to (an error if two cells tie one body pin name to supplies of different voltages)
proc char::body_voltages {corner} {
    set bodyv [dict create]
    foreach cell $char::all_cells {
        foreach {b sup} [char::body_ties $cell] {
            set v [char::supply_v $corner [dict get $char::roles $cell $sup]]
            if {[dict exists $bodyv $b] && [dict get $bodyv $b] != $v} { error "body pin $b tied to supplies of different voltages" }
            dict set bodyv $b $v
        }
    }
    return $bodyv
}
# input/output_voltage_range of a level shifter's pin whose level is the supply of role <role>: {lo hi} V
proc char::vrange {role} {
    switch $role {
        vddl { return [list $::corners::vddl_min $::corners::vddl_max] }
        vddh { return [list $::corners::vddh_nom $::corners::vddh_nom] }
    }
    error "no voltage range of supply role $role"
}

# contention_condition of a cross-coupled (differential) shifter: the Liberty Reference's "clash of 0 and 1
# signals" is, in a cross-coupled latch, the input pull-down fighting the cross pfet that holds the latch's
# previous state; it lasts while the input asks for the other state than the one held, i.e. while the
# output differs from its function: (f * !X) + (!f * X). In a settled state it is false (X = f).
proc char::contention {out fn} {
    set fn [string trim $fn]
    if {[regexp {^!\s*(\w+)$} $fn -> v]} {
        set pos "!$v"; set neg $v
    } elseif {[regexp {^\w+$} $fn]} {
        set pos $fn; set neg "!$fn"
    } else {
        set pos "($fn)"; set neg "!($fn)"
    }
    return "($pos * !$out) + ($neg * $out)"
}

# value (0/1) of a Liberty Boolean expression (! ' * & + | ^ and parentheses; names are pins) for the pin
# values of dict <vals>; an error for a name not in <vals> or a malformed expression
proc char::bool_eval {ex vals} {
    set t ""
    foreach tok [regexp -all -inline {\w+|[!*&+|^()']|\S} $ex] {
        switch -- $tok {
            ! { append t " !" }
            * - & { append t " &&" }
            + - | { append t " ||" }
            ^ { append t " ^" }
            ( - ) { append t " $tok" }
            default {
                if {![dict exists $vals $tok]} { error "unknown name $tok in '$ex'" }
                append t " [dict get $vals $tok]"
            }
        }
    }
    return [expr "($t) ? 1 : 0"]
}
