# Power grid of the relay_counter block (sourced by block/pnr.tcl after the level shifters are placed
# FIRM and while no double-height row exists). Nets: VDDH (hd VPWR/VPB, our VDDH), VGND (hd VGND/VNB,
# our VGND), VDDL (our met2 VDDL pins only).
#   met1 followpins on the hd rails (VDDH/VGND), met4 VDDH/VGND straps, one met4 VDDL strap centred
#   on the level shifters' VDDL pins ($vddl_cx, dbu) and a macro grid on the level-shifter instances
#   that drops via2+via3 from the strap onto each met2 VDDL pin.
# Strap sizes (strap_w, strap_pitch) are set by block/pnr.tcl, which also checks every VDDL pin
# lies under the VDDL strap.
add_global_connection -net VDDH -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDDH -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VDDH -inst_pattern {.*} -pin_pattern {^VDDH$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
add_global_connection -net VDDL -inst_pattern {.*} -pin_pattern {^VDDL$} -power
global_connect
set_voltage_domain -name CORE -power VDDH -ground VGND -secondary_power VDDL

# snap to the tech LEF's manufacturing grid
set mgrid_um [expr {double([[$db getTech] getManufacturingGrid]) / $dbu}]
proc mgrid {x} { global mgrid_um; format %.4f [expr {round($x / $mgrid_um) * $mgrid_um}] }
set core_lx [expr {double($cx0) / $dbu}]
set vddl_off [mgrid [expr {double($vddl_cx) / $dbu - $core_lx}]]
# VDDH straps a quarter pitch right of the VDDL strap, VGND half a pitch further
set hv_off [mgrid [expr {fmod($vddl_off + $strap_pitch / 4.0, $strap_pitch)}]]
define_pdn_grid -name core -voltage_domains CORE -pins {met4}
# followpins as wide as the hd rails, the same as our cell's (tech/template.tcl rail_w)
add_pdn_stripe -grid core -layer met1 -width [tpl arch rail_w] -followpins
add_pdn_stripe -grid core -layer met4 -width $strap_w -pitch $strap_pitch -offset $hv_off \
    -spacing [mgrid [expr {$strap_pitch / 2.0 - $strap_w}]] -nets {VDDH VGND}
add_pdn_stripe -grid core -layer met4 -width $strap_w -pitch [expr {2.0 * ($cx1 - $cx0) / $dbu}] \
    -offset $vddl_off -number_of_straps 1 -nets {VDDL}
add_pdn_connect -grid core -layers {met1 met4}

define_pdn_grid -macro -name ls_grid -voltage_domains CORE -instances [lmap i $ls_insts {$i getName}] -halo 0
add_pdn_connect -grid ls_grid -layers {met2 met4}
