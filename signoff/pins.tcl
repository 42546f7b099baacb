# The pins of a listed cell that have the given roles (its spec's `roles`, cells/<family>/spec.tcl), in the
# spec's order, one line: for make recipes and scripts that must not assume pin names.
#   tclsh signoff/pins.tcl <cell> <role>...      e.g. tclsh signoff/pins.tcl lsup_1 input output vddl
source [file join [file dirname [info script]] .. cells library.tcl]
set cell [lindex $argv 0]
set r {}
dict for {p ro} [lib::spec $cell roles] { if {$ro in [lrange $argv 1 end]} { lappend r $p } }
puts $r
