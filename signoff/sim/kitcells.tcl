# The kit's own cells that the acceptance session runs beside ours (signoff/sim.mk `acceptance`), how each is
# powered and wired, and the local copy of their spice views the session includes (never committed: written
# into the build from the kit's file at PDK_ROOT each time).
#   tclsh signoff/sim/kitcells.tcl write <out.spice>   the copy: each cell below and the receiver inv_1,
#                                                      cut from the kit's spice view, with the patches below
#   tclsh signoff/sim/kitcells.tcl cells               the kit cells' subckt names, one line
#   tclsh signoff/sim/kitcells.tcl tags                their short names (the report's rows, the session's folders)
# From Tcl: source it, then kit::cells, kit::get <name> <key>, kit::tag <name>.
namespace eval kit {
    variable spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    variable receiver sky130_fd_sc_hd__inv_1
    # name -> pins (pin -> bench role: a = the chain's output, x = the loaded output, vddl / vddh = the
    # metered supplies, gnd), the input's and the output's supply, patches {from to} applied to the copy
    variable cells [dict create \
        sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 {
            pins {A a LOWLVPWR vddl VGND gnd VNB gnd VPB vddh VPWR vddh X x}
            input_supply vddl output_supply vddh
            patches {{a_424_82# VGND}}
            why {the kit's up-shifter, its low side (LOWLVPWR) on VDDL; the spice view leaves the lower ground
                 rail on the internal net a_424_82# with no path to VGND, where its CDL view (sky130_fd_sc_hd.cdl,
                 MI4/MI25 sources on VGND) has it on VGND (../shared/notes/ngspice.md): the copy joins them}
        } \
        sky130_fd_sc_hd__lpflow_inputiso0p_1 {
            pins {A a SLEEP gnd VGND gnd VNB gnd VPB vddl VPWR vddl X x}
            input_supply vddl output_supply vddl
            patches {}
            why {the kit's input isolation cell (X = A & !SLEEP) powered from VDDL with its input at VDDL,
                 SLEEP held at 0 (passing): its output swings 0 .. VDDL}
        } ]
}
proc kit::cells {} { variable cells; return [dict keys $cells] }
proc kit::get {name key} { variable cells; return [dict get $cells $name $key] }
# the short name the reports use: the subckt name less the library prefix
proc kit::tag {name} { return [regsub {^sky130_fd_sc_hd__(lpflow_)?} $name {}] }

# the text of one subckt of the kit's spice view
proc kit::cut {text name} {
    set lines {}; set in 0
    foreach l [split $text \n] {
        if {!$in && [regexp -nocase "^\\s*\\.subckt\\s+$name\\s" $l]} { set in 1 }
        if {$in} { lappend lines $l }
        if {$in && [regexp -nocase {^\s*\.ends} $l]} { return [join $lines \n] }
    }
    error "no .subckt $name in $kit::spice"
}
proc kit::write {out} {
    variable spice; variable receiver; variable cells
    set f [open $spice]; set text [read $f]; close $f
    set o [open $out.tmp w]
    puts $o "* Kit cells for the acceptance session, cut from $spice by signoff/sim/kitcells.tcl (a build copy: never committed)"
    foreach name [concat [list $receiver] [dict keys $cells]] {
        set sub [cut $text $name]
        if {[dict exists $cells $name]} {
            foreach p [dict get $cells $name patches] {
                lassign $p from to
                set n [regexp -all -- [string map {# \\#} $from] $sub]
                if {$n == 0} { error "patch $from -> $to: $from not in $name" }
                set sub [string map [list $from $to] $sub]
                puts $o "* patched: $name net $from -> $to ($n places): [join [dict get $cells $name why]]"
            }
        }
        puts $o $sub
    }
    close $o
    file rename -force $out.tmp $out
}

if {[info exists argv0] && [file tail $argv0] eq "kitcells.tcl"} {
    switch -- [lindex $argv 0] {
        write { kit::write [lindex $argv 1] }
        cells { puts [kit::cells] }
        tags  { puts [lmap c [kit::cells] {kit::tag $c}] }
        default { puts stderr "usage: tclsh signoff/sim/kitcells.tcl write <out.spice> | cells | tags"; exit 2 }
    }
}
