# Power grid of the relay_counter block (sourced by block/pnr.tcl after the level shifters are placed
# FIRM and while no double-height row exists). Nets: VDDH (hd VPWR/VPB, our VDDH), VGND (hd VGND/VNB,
# our VGND), VDDL (our met2 VDDL pins only).
#   met1 followpins on the hd rails (VDDH/VGND), met4 VDDH/VGND straps, one met4 VDDL strap centred
#   on the column's level shifters' VDDL pins ($vddl_cx, dbu) and a macro grid on those instances
#   that drops via2+via3 from the strap onto each met2 VDDL pin; along the VDDL region row a met3 VDDL
#   strap and a macro grid dropping via2 onto the region cells' met2 VDDL pins.
# Strap sizes (strap_w, strap_pitch) are set by block/pnr.tcl, which also checks every VDDL pin
# lies under the VDDL strap.
# the net of each supply pin (every cell): hd VPWR and our VDDH on VDDH, VGND on VGND, our VDDL on VDDL
set supply_net {VPWR VDDH VDDH VDDH VGND VGND VDDL VDDL}
# the VDDL-region cells' body pins first (OpenROAD: the first rule matching a pin wins): each on the net of
# the supply pin its spec names (spec body, e.g. VPB -> VDDL: the region's n well is VDDL's, not VDDH's)
foreach inst $rgn_insts {
    set m [[$inst getMaster] getName]
    if {![lib::has $m body]} continue
    foreach {bp sp} [lib::spec $m body] {
        # -power / -ground as the supply pin's LEF USE
        set use [expr {[[[$inst getMaster] findMTerm $sp] getSigType] eq "GROUND" ? "-ground" : "-power"}]
        add_global_connection -net [dict get $supply_net $sp] -inst_pattern "^[regsub -all {[][\\.^$*+?(){}|]} [$inst getName] {\\&}]\$" \
            -pin_pattern "^$bp\$" $use
    }
}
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

define_pdn_grid -macro -name ls_grid -voltage_domains CORE -instances [lmap i $col_insts {$i getName}] -halo 0
add_pdn_connect -grid ls_grid -layers {met2 met4}

# the VDDL region row: one met3 VDDL strap along it ($vddl_ry, dbu: centred on the region cells' met2 pins in
# y, each pin holding it), joined to the met4 VDDL strap where they cross, and a macro grid on the region's
# instances that drops via2 from the met3 strap onto each met2 VDDL pin
if {[llength $rgn_insts]} {
    set core_ly [expr {double($cy0) / $dbu}]
    add_pdn_stripe -grid core -layer met3 -width $rstrap_w -pitch [expr {2.0 * ($cy1 - $cy0) / $dbu}] \
        -offset [mgrid [expr {double($vddl_ry) / $dbu - $core_ly}]] -number_of_straps 1 -nets {VDDL}
    add_pdn_connect -grid core -layers {met3 met4}
    define_pdn_grid -macro -name region_grid -voltage_domains CORE -instances [lmap i $rgn_insts {$i getName}] -halo 0
    add_pdn_connect -grid region_grid -layers {met2 met3}
}
