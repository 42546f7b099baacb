# tapledge family: the VDDL well tap at a VDDL region's edge (tech/template.tcl group region). One Magic Tcl proc
# per cell. `tapledge_1 OUTDIR ?SIZES?` paints, labels and writes OUTDIR/tapledge_1.{mag,gds,lef} plus
# OUTDIR/tapledge_1.geom.tcl. No devices, so no sizes (SIZES is ignored). Needs tech/template.tcl and
# cells/devices.tcl sourced.
#
# Drawn for a region row's LEFT end (R0; MY at the right end): x = 0 is the outer side. From x = 0 to edge_gap no
# n well (the region's one gap to a VDDH well outside, whose band reaches nw_ovh past its own cell edge); from
# edge_gap the region's n-well band runs to nw_ovh past the inner (right) edge, shared with the region cell
# there. The VDDL ntap (two contacts, under the VDDL met1 track) sits nw_ntap inside the well;
# the track which runs to the via1 and met2 pin at the
# centre (odd sites: on a met2 track). VGND ptaps ptap_edge from the bottom and top edges in the gap. The VDDH rail crosses,
# tied by an li1 pad + mcon (no connection).
# LEF CLASS CORE WELLTAP (a tap cell).
set ::tapledge_dir [file dirname [file normalize [info script]]]

proc tapledge_1 {outdir {sizes_file ""}} {
    set cell tapledge_1
    dev::cell_vars
    dev::cell_begin $outdir $cell
    set gap [tpl region edge_gap]
    set th [expr {[tpl region ntap_w] / 2.0}]
    # the ntap nw_ntap inside the well, on the nearest pin-grid x at or right of that
    set ntap_x [expr {$gap + $nw_ntap + $th}]
    set ntap_x [dev::g [expr {$pin_x0 + $site_w * ceil(($ntap_x - $pin_x0) / $site_w - 1e-9)}]]
    set W [dev::cell_width [expr {max($ntap_x + $th + $e, $gap + [tpl rules nw_w] - $nw_ovh)}]]
    set xc [expr {$W / 2.0}]
    dev::rails $W
    dev::region_well $W $gap
    # VGND ptaps in the gap, on the pin-grid x right of the outer edge's first one
    set ptap_x [expr {$pin_x0 + $site_w}]
    lassign [dev::region_ptaps $ptap_x] ptb_cy ptt_cy
    set m2y1 [dev::region_vddl_tap $ntap_x $xc $W]
    # (the tie pad keeps li_s from the outer edge: an hd cell's VPWR li1 strip runs to its own edge there)
    set vddh_tie_x [dev::region_vddh_tie $W {} [tpl rules li_s]]
    dev::region_supply_ports $xc $m2y1 $W 1
    lassign [dev::region_hints $W [tpl region ntap_y] [list $ptap_x $ptb_cy $ptap_x $ptt_cy]] nd pd
    dev::cell_props $W $H $nd $pd {}
    property LEFclass "CORE WELLTAP"
    set ntap_y [tpl region ntap_y]
    array set D {}
    dev::write_geom $outdir $cell cells/tapledge/tapledge.tcl {W H gap ntap_x ntap_y ptap_x ptb_cy ptt_cy xc m2y1 vddh_tie_x} D
    dev::cell_write $outdir $cell
    return [list $W $H]
}
