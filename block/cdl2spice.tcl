# tclsh block/cdl2spice.tcl OUT.spice CELL.cdl [CELL.cdl ...]
# One netgen schematic holding every given cell (block/block.mk: every listed cell's hand CDL). Each
# CDL's MOS lines become the kit device subcircuits Magic extracts (M<n> d g s b model p.. ->
# XM<n> d g s b sky130_fd_pr__model p..); continuation lines joined, `$` comments dropped, nets,
# sizes and parameters kept as written. (The same renaming as signoff/lvs.tcl for the cell LVS.)
proc cdl2spice {in} {
    set fh [open $in]; set t [read $fh]; close $fh
    set lines {}
    foreach l [split $t \n] {
        set l [string trimright $l "\r"]
        if {[string match "+*" $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set o [list "* from $in"]
    foreach l $lines {
        set s [string trim $l]
        set d [string first "\$" $s]
        if {$d > 0} { set s [string trim [string range $s 0 [expr {$d - 1}]]] }
        if {[string match -nocase {m*} $s]} {
            set w [regexp -all -inline {\S+} $s]
            set model [lindex $w 5]
            if {![string match sky130_fd_pr__* $model]} { set model sky130_fd_pr__$model }
            lappend o "X[lindex $w 0] [join [lrange $w 1 4]] $model [join [lrange $w 6 end]]"
        } else {
            lappend o $l
        }
    }
    return $o
}
set out [lindex $argv 0]
if {[llength $argv] < 2} { error "usage: cdl2spice.tcl OUT.spice CELL.cdl \[CELL.cdl ...\]" }
set o {}
foreach in [lrange $argv 1 end] { lappend o {*}[cdl2spice $in] }
set fh [open $out w]; puts $fh [join $o \n]; close $fh
