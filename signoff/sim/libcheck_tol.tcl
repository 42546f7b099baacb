# Tolerances of the independent Liberty check (reasons in libcheck_check.tcl); shared with libcases.tcl.
namespace eval tol {
    variable rel   [dict create delay 0.03 transition 0.05 power 0.05 capacitance 0.03 leakage 0.03]
    # floors: delays near zero (an output that switches near the input's 50 % point) are judged on
    # 1 % of the input transition; transitions 2 ps; energies 1 fJ; capacitance 0.01 fF; leakage 1 fW
    variable floor_delay_frac_of_slew 0.01
    variable floor [dict create transition 2e-12 power 1e-15 capacitance 1e-17 leakage 1e-15]
}
# the allowed |lib - measured| for an entry of this type
proc tol::limit {type measv slew} {
    variable rel; variable floor; variable floor_delay_frac_of_slew
    if {$type eq "delay"} { set fl [expr {$floor_delay_frac_of_slew*$slew}] } else { set fl [dict get $floor $type] }
    return [expr {max([dict get $rel $type]*abs($measv), $fl)}]
}
# validity of the measurement (not tolerances of the Liberty): each measured output edge must hold at
# least min_edge_points time points inside its 20-80 % crossings (libcheck_run.tcl: its runs put 24-47
# there, transitions within 0.18 % of the old refined runs; with 12-22 points, at reltol 1e-5, within
# 0.7 %; ngspice's default step control put 0-1 points there and read transitions 200x too long); the leakage of the copies (same
# cell, same input state) must agree within leak_copies_frac, a tenth of the leakage tolerance
namespace eval tol {
    variable min_edge_points 10
    variable leak_copies_frac 0.003
}
