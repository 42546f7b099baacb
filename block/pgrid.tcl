# Power-grid connectivity gate, shared by block/pnr.tcl and block/pgrid_def.tcl:
# check_power_grid -net for each supply; a net passes when the command raises no error (every
# instance supply pin and every grid shape reaches the net's block terminals).
proc pgrid_check {out nets} {
    set res {}
    foreach net $nets {
        set f [catch {check_power_grid -net $net -error_file $out/pgrid_$net.rpt} msg]
        if {$f} { puts "check_power_grid $net: $msg" }
        lappend res $net [expr {$f ? "FAIL" : "PASS"}]
    }
    return $res
}
