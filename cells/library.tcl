# The library is a list. Every gate (layout, DRC, LVS, extraction, damage, XOR, LEF, Liberty, Verilog,
# independent check, re-sim, sign-off sim, datasheet, block) runs for each cell listed here, from the same
# scripts; what differs per cell is read from the cell's own files:
#   cells/<family>/<family>.tcl        the Magic proc (one proc per cell, named as the cell)
#   cells/<family>/spec.tcl            the family's spec: pins, function, roles, feedback node, damages, targets
#   cells/<family>/<cell>.sizes.tcl    the sizes of one drive (from the family's sweep)
#   cells/<family>/<cell>.cdl          the hand CDL of one drive
# family = the cell name up to the first '_' (lsup_1 -> lsup). A new drive is a sizes file, a CDL and a
# list entry; a new family is its folder, its spec and a list entry.
#   tclsh cells/library.tcl cells                   the listed cells, one line
#   tclsh cells/library.tcl spec <cell> <key>       one entry of the cell's spec (error if absent)
#   tclsh cells/library.tcl where <key> <value>     the listed cells whose spec <key> is <value>
# From Tcl: `source cells/library.tcl`, then `lib::cells`, `lib::spec <cell> <key>`, `lib::has <cell> <key>`.
namespace eval lib {
    variable cells {lsup_1 lsclk_1 lsdn_1}
    variable dir [file dirname [file normalize [info script]]]
}

proc lib::cells {} { variable cells; return $cells }
proc lib::family {cell} { return [lindex [split $cell _] 0] }
proc lib::drive {cell} { return [lindex [split $cell _] end] }

# the spec dict of a cell: the family's spec.tcl (`lib::def <family> key value` lines), with the
# drive's own entries (`lib::def <cell> key value`, when the family spec sets any) laid over it
proc lib::specdict {cell} {
    variable dir
    set fam [family $cell]
    if {![info exists ::spec] || ![dict exists $::spec $fam]} {
        set f [file join $dir $fam spec.tcl]
        if {![file exists $f]} { error "no spec for $cell: $f missing" }
        uplevel #0 [list source $f]
    }
    set d [dict get $::spec $fam]
    if {[dict exists $::spec $cell]} { set d [dict merge $d [dict get $::spec $cell]] }
    return $d
}
# one entry of a family's (or a drive's) spec, as spec.tcl files write them: `lib::def lsup pins {...} ;# why`
proc lib::def {name key value} { dict set ::spec $name $key $value }
proc lib::has {cell key} { return [dict exists [specdict $cell] $key] }
proc lib::spec {cell key} {
    set d [specdict $cell]
    if {![dict exists $d $key]} { error "spec of $cell has no $key (cells/[family $cell]/spec.tcl)" }
    return [dict get $d $key]
}

if {[info exists argv0] && [file tail $argv0] eq "library.tcl"} {
    switch -- [lindex $argv 0] {
        cells { puts [lib::cells] }
        spec  { puts [lib::spec [lindex $argv 1] [lindex $argv 2]] }
        where {
            set r {}
            foreach c [lib::cells] {
                if {[lib::has $c [lindex $argv 1]] && [lib::spec $c [lindex $argv 1]] eq [lindex $argv 2]} { lappend r $c }
            }
            puts $r
        }
        default { puts stderr "usage: tclsh cells/library.tcl cells | spec <cell> <key> | where <key> <value>"; exit 2 }
    }
}
