# Tolerances of the independent Liberty check (reasons in libcheck_check.tcl); shared with libcases.tcl.
namespace eval tol {
    variable rel   [dict create delay 0.03 transition 0.05 power 0.05 capacitance 0.03 leakage 0.03 ratio 0.10]
    # floors: delays near zero (an output that switches near the input's 50 % point) are judged on
    # 1 % of the input transition; transitions 2 ps; capacitance 0.01 fF; leakage 0.1 fW; energies near zero
    # (an edge whose supply energy nearly equals the C_load * VOUT^2 / 2 taken off it) on 1 % of the point's
    # C_load * VOUT^2 (`escale`): it scales with the cell. A fixed 1 fJ floor let a factor of 2 through on
    # every energy of lsdn_1 (0.04-3 fJ; lsup_1's are ~100 fJ); the two methods differ there by 0.02 % of
    # C_load * VOUT^2 at most (lsdn_1 ss off point: Liberty -0.0430 fJ, this deck -0.0427 fJ, C_load * VOUT^2
    # 2.1 fJ; 0.1 % when char/ ran its fallback step control), a tenth of the floor or less.
    variable floor_delay_frac_of_slew 0.01
    variable floor_power_frac_of_cv2 0.01
    # leakage 0.1 fW (was 1 fW: lsdn_1's A-high leakage at ss is 21 fW, where 1 fW is 4.7 % and a case 3.1 % past
    # the relative limit passed; its two independent measurements agree within 0.01 %, 0.002 fW)
    # the slew_energy_ratio (last / first energy of a power table at load index 0; reasons in libcheck_check.tcl):
    # no floor (a ratio is only formed from energies > 0)
    variable floor [dict create transition 2e-12 capacitance 1e-17 leakage 1e-16 ratio 0.0]
}
# the allowed |lib - measured| for an entry of this type (slew: the point's input transition, for delays;
# escale: the point's C_load * VOUT^2, for energies)
proc tol::limit {type measv slew {escale 0}} {
    variable rel; variable floor; variable floor_delay_frac_of_slew; variable floor_power_frac_of_cv2
    switch $type {
        delay { set fl [expr {$floor_delay_frac_of_slew*$slew}] }
        power {
            if {!($escale > 0)} { error "tol::limit power: no C_load * VOUT^2 given" }
            set fl [expr {$floor_power_frac_of_cv2*$escale}]
        }
        default { set fl [dict get $floor $type] }
    }
    return [expr {max([dict get $rel $type]*abs($measv), $fl)}]
}
# the energy scale of a measured point k of a measurement dict m (libcheck_run.tcl): C_load * VOUT^2
proc tol::escale {m k} { return [expr {[dict get $m $k.load]*[dict get $m vout]**2}] }
# validity of the measurement (not tolerances of the Liberty): each measured output edge must hold at
# least min_edge_points time points inside its 20-80 % crossings (libcheck_run.tcl: its runs put 24-47
# there, transitions within 0.18 % of the old refined runs; with 12-22 points, at reltol 1e-5, within
# 0.7 %; ngspice's default step control put 0-1 points there and read transitions 200x too long); the leakage of the copies (same
# cell, same input state) must agree within leak_copies_frac, a tenth of the leakage tolerance
namespace eval tol {
    variable min_edge_points 10
    variable leak_copies_frac 0.003
}
