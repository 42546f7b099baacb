# Table points of the independent Liberty check: libcheck_run.tcl measures them, libcheck_check.tcl and
# libcases.tcl read which a cell must have (reasons for each point: the header of libcheck_run.tcl).
#   off   = (1, n2-2)        every logic cell
#   mid   = (n1/2, n2/2)     every logic cell
#   first = (0, 0)           the cells with a Liberty figure among their spec's targets (`tclsh signoff/targets.tcl
#   last  = (n1-1, 0)        libcells`): the two entries of each power table the slew_energy_ratio target reads at
#                            load index 0 (energy at the slowest input slew over that at the fastest)
namespace eval lcpts {
    variable targets [file normalize [file join [file dirname [info script]] .. targets.tcl]]
    variable ratio_points {first last}
}
# the cells of `targets.tcl libcells` (read once; a failure to read them is an error, never an empty list)
proc lcpts::ratio_cells {} {
    variable targets; variable cells
    if {![info exists cells]} { set cells [exec tclsh $targets libcells] }
    return $cells
}
# 1 when the cell gets the ratio points first and last
proc lcpts::ratio_cell {cell} { return [expr {$cell in [ratio_cells]}] }
# label -> {i j} (index pairs into the cell_rise table's own axes: slew i, load j) of an n1 x n2 table
proc lcpts::points {cell n1 n2} {
    set pts [list off [list 1 [expr {$n2-2}]] mid [list [expr {$n1/2}] [expr {$n2/2}]]]
    if {[ratio_cell $cell]} { lappend pts first {0 0} last [list [expr {$n1-1}] 0] }
    return $pts
}
# the labels of the points the cell must have measured
proc lcpts::labels {cell} { return [dict keys [points $cell 3 3]] }
