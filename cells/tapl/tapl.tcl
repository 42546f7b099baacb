# tapl family: the VDDL well tap inside a VDDL region (tech/template.tcl group region). One Magic Tcl proc per
# cell. `tapl_1 OUTDIR ?SIZES?` paints, labels and writes OUTDIR/tapl_1.{mag,gds,lef} plus OUTDIR/tapl_1.geom.tcl
# (named coordinates the sign-off damage cases use). No devices, so no sizes (SIZES is ignored).
# Needs tech/template.tcl and cells/devices.tcl sourced.
#
# One site wide, the kit tap cell's width. From the bottom: VGND rail with its li1 strip; a VGND ptap ptap_edge
# above the edge (li1 down to the strip); the region's n-well band across the cell (nw_ovh past both edges: the
# band of the region cells on either side) with the VDDL ntap (two contacts) under the VDDL met1 pad (mcon + via1) and the VDDL
# met2 pin; the VDDH rail crosses, tied by an li1 pad + mcon (no connection); the top half mirrors the ptap. LEF CLASS CORE WELLTAP (a tap cell: the placer and tapcell see it so).
set ::tapl_dir [file dirname [file normalize [info script]]]

proc tapl_1 {outdir {sizes_file ""}} {
    set cell tapl_1
    dev::cell_vars
    dev::cell_begin $outdir $cell
    set W $site_w
    set xc [expr {$W / 2.0}]
    dev::rails $W
    dev::region_well $W
    lassign [dev::region_ptaps $xc] ptb_cy ptt_cy
    set m2y1 [dev::region_vddl_tap $xc $xc $W [tpl region tap_m2_w]]
    set vddh_tie_x [dev::region_vddh_tie $W {}]
    dev::region_supply_ports $xc $m2y1 $W 1 [tpl region tap_m2_w]
    lassign [dev::region_hints $W [tpl region ntap_y] [list $xc $ptb_cy $xc $ptt_cy]] nd pd
    dev::cell_props $W $H $nd $pd {}
    property LEFclass "CORE WELLTAP"
    set ntap_x $xc; set ntap_y [tpl region ntap_y]
    array set D {}
    dev::write_geom $outdir $cell cells/tapl/tapl.tcl {W H ntap_x ntap_y ptb_cy ptt_cy xc m2y1 vddh_tie_x} D
    dev::cell_write $outdir $cell
    return [list $W $H]
}
