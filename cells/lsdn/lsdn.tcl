# lsdn family: down-shifter VDDH (1.8 V) -> VDDL (0.3-0.5 V), powered by VDDL, a VDDL-region cell
# (tech/template.tcl group region). One Magic Tcl proc per cell. `lsdn_1 OUTDIR ?SIZES?` paints, labels and writes
# OUTDIR/lsdn_1.{mag,gds,lef} plus OUTDIR/lsdn_1.geom.tcl (named coordinates the sign-off damage cases use).
# Needs tech/template.tcl and cells/devices.tcl sourced; reads SIZES (default cells/lsdn/lsdn_1.sizes.tcl) every
# call. Sizes are never hard-coded; the cell width follows the longer L, rounded up to an odd number of sites.
#
# Floorplan (hd-style double row; y: VGND rail 0, VDDH rail 2.72 (unused here), VGND rail 5.44):
#   bottom half row  MNA (nfet, A -> AB) at the bottom, its gate pad A between the rows on the hd pin grid,
#                    MPA (pfet, A -> AB) in the region's VDDL n-well band, below the VDDH rail
#   top half row     mirrored: MPX (pfet, AB -> X) in the band above the rail, MNX (nfet) at the top, its gate pad
#                    AB between them
#   columns          left: the sources (MNA/MNX to the VGND strips; MPA and MPX joined by one li1 column under the
#                    VDDH rail: VDDL, with the mcon of the VDDL met1 track); right: the drains (AB below, X above)
#   AB               MPA's drain column, an li1 row just above MPA, then an li1 column up over MPX's gate (between
#                    its source and drain columns, its pad li_s from the drain column: so MNX/MPX need l >= 0.48) to MNX/MPX's pad
#   X                MNX/MPX's drain column, widened to the nearest hd pin-grid x at a grid y by the pad row
#   VDDL             met1 track (tech/template.tcl region vddl_y) from the source column to the via1 and met2 pin
#                    at the cell centre
# No taps: the n well is pin VPB, the p substrate pin VNB (kit convention), tied by the region's tap cells.
# Limits (the proc stops with a message naming the limit): every nf = 1; MNA/MPA and MNX/MPX each share one
# gate (equal l within a pair); MNX/MPX l >= 0.48; MPA top <= the VDDH rail less an endcap and half poly_s
# (its poly keeps poly_s from MPX's); A pad on a pin-grid point.
set ::lsdn_dir [file dirname [file normalize [info script]]]

proc lsdn_1 {outdir {sizes_file ""}} {
    set cell lsdn_1
    if {$sizes_file eq ""} { set sizes_file [file join $::lsdn_dir $cell.sizes.tcl] }
    source $sizes_file
    dev::cell_vars
    dev::cell_begin $outdir $cell
    foreach n {MNA MPA MNX MPX} {
        lassign [dev::size $cell $n] kind($n) w($n) l($n) nf($n)
        if {$nf($n) != 1} { error "lsdn_1 layout supports $n nf=1 (nf=$nf($n))" }
    }
    foreach {n p} {MNA MPA MNX MPX} {
        if {abs($l($n) - $l($p)) > 1e-9} { error "lsdn_1 layout: $n and $p share one gate: equal l needed ($l($n) / $l($p))" }
    }
    set pc_p [tpl rules pc_pdiff]; set ec [tpl rules endcap]; set ps [tpl rules poly_s]
    set h [expr {$con / 2.0}]
    set lh [expr {$li_w / 2.0}]
    # lowest ndiff edge: lvt nfets keep their LVTN clear of the edge (ndiff_lvt_y0)
    foreach n {MNA MNX} { set y0($n) [expr {[string match *lvt $kind($n)] ? $ndiff_lvt_y0 : $ndiff_y0}] }
    # the poly of MPA (endcap above) and MPX (endcap below) keep poly_s across the VDDH rail's centre
    set p_top [expr {$vddh_y - $ec - $ps / 2.0}]

    # ---------- bottom half: MNA, the A pad, MPA ----------
    set D(MNA) [dev::mos $kind(MNA) $e $y0(MNA) $w(MNA) $l(MNA) 1 {s}]
    set A_y [dev::g [expr {$pin_y0 + $pin_dy * ceil(([dict get $D(MNA) yt] + $gate_pad_n + $h - $pin_y0) / $pin_dy - 1e-9)}]]
    set ybA [expr {max($pdiff_y0, $A_y + $h + $pc_p)}]
    if {$ybA + $w(MPA) > $p_top + 1e-9} {
        error "MPA too wide: its pdiff top [format %.3f [expr {$ybA + $w(MPA)}]] past [format %.3f $p_top] (w <= [format %.3f [expr {$p_top - $ybA}]])"
    }
    set D(MPA) [dev::mos $kind(MPA) $e $ybA $w(MPA) $l(MPA) 1 {n}]
    set xs [lindex [dict get $D(MNA) cols] 0]     ;# source column (both halves)
    set xd1 [lindex [dict get $D(MNA) cols] 1]    ;# AB drain column
    # A pad (li1 0.08 past the cut left and right): li_s from the AB column, its poly half poly_s from the cell
    # edge; the pin point (li_w square on the pin grid) inside the pad's li1
    set cmax [expr {$xd1 - $lh - $li_s - $h - $li_con1}]
    set cmin [expr {$ps / 2.0 + $h + [tpl rules pc_poly]}]
    set A_x ""
    for {set k 0} {$pin_x0 + $k * $site_w < $xd1} {incr k} {
        set p [expr {$pin_x0 + $k * $site_w}]
        set cx [expr {max($cmin, min($p, $cmax))}]
        if {abs($cx - $p) <= $li_con1 + 1e-9} { set A_x $p; set A_cx [dev::g $cx] }
    }
    if {$A_x eq ""} { error "lsdn_1 layout: no pin-grid x for the A pad between $cmin and $cmax" }
    dev::pair_bar $D(MNA) $D(MPA) $A_cx $A_y

    # ---------- top half (mirrored): MNX at the top, its pad AB, MPX in the band ----------
    set D(MNX) [dev::mos $kind(MNX) $e [expr {$H - $y0(MNX) - $w(MNX)}] $w(MNX) $l(MNX) 1 {n}]
    set cy2 [dev::g [expr {[dict get $D(MNX) yb] - $gate_pad_n - $h}]]
    set ytX [expr {min($H - $pdiff_y0, $cy2 - $h - $pc_p)}]
    set p_bot [expr {$H - $p_top}]
    if {$ytX - $w(MPX) < $p_bot - 1e-9} {
        error "MPX too wide: its pdiff bottom [format %.3f [expr {$ytX - $w(MPX)}]] under [format %.3f $p_bot] (w <= [format %.3f [expr {$ytX - $p_bot}]])"
    }
    set D(MPX) [dev::mos $kind(MPX) $e [expr {$ytX - $w(MPX)}] $w(MPX) $l(MPX) 1 {s}]
    set xd2 [lindex [dict get $D(MNX) cols] 1]    ;# X drain column
    # AB pad = the top of the AB li1 column over MPX's gate: li_s clear of MPX's source and drain columns
    set ab_x [dev::g [expr {max($xs + $lh + $li_s + $lh, [dict get $D(MPX) gates] eq "" ? 0 : 0)}]]
    set ab_x [dev::g [expr {max($ab_x, $xs + $li_w + $li_s)}]]
    # the AB pad's li1 (the gate contact, li_con1 past it left and right: dev::pair_bar) keeps li_s from the X
    # drain column
    set padh [expr {$h + [tpl rules li_con1]}]
    if {$ab_x + $padh + $li_s > $xd2 - $lh + 1e-9} {
        error "MNX/MPX l too short: the AB pad finds no room between MPX's source and drain columns (l >= [format %.3f [expr {$l(MPX) + $ab_x + $padh + $li_s + $lh - $xd2}]])"
    }
    dev::pair_bar $D(MPX) $D(MNX) $ab_x $cy2
    # (the pad's li1 is the AB column's top: drawn below)

    # ---------- cell width ----------
    set xmax [expr {max([dict get $D(MNA) x1], [dict get $D(MPA) x1], [dict get $D(MNX) x1], [dict get $D(MPX) x1]) + $e}]
    # X pin point: the pin-grid x at or right of the X drain column, its li1 li_s/2 inside the right edge
    set X_x [expr {$pin_x0 + $site_w * ceil(($xd2 - $pin_x0) / $site_w - 1e-9)}]
    set xmax [expr {max($xmax, $X_x + $lh + $li_s / 2.0)}]
    set W [dev::cell_width $xmax]
    set xc [expr {$W / 2.0}]

    # ---------- rails, well ----------
    dev::rails $W
    dev::region_well $W

    # ---------- wiring ----------
    # sources: MNA down to the bottom VGND strip, MNX up to the top one
    dev::li_v $xs 0 [lindex [dict get $D(MNA) li] 0 3]
    dev::li_v $xs [lindex [dict get $D(MNX) li] 0 1] $H
    # VDDL: MPA and MPX source columns joined under the VDDH rail, the VDDL track's mcon on it
    set vy [tpl region vddl_y]
    dev::li_v $xs [expr {min($vy - $mcon / 2.0, [lindex [dict get $D(MPA) li] 0 1])}] [lindex [dict get $D(MPX) li] 0 3]
    dev::mcon $xs $vy
    set ext [expr {$mcon / 2.0 + $m1_mcon1}]
    set m2y1 [dev::vddl_pin $vy $xc $xs $ext $track_w]
    # AB: MNA and MPA drains joined; an li1 row on top of MPA's drain column over to ab_x; up to the MNX/MPX pad
    set liA [lindex [dict get $D(MPA) li] 1]
    dev::li_v $xd1 [lindex [dict get $D(MNA) li] 1 1] [lindex $liA 3]
    set y_ab [expr {[lindex $liA 3] - $lh}]
    dev::li_h $y_ab [expr {$ab_x - $lh}] [expr {$xd1 + $lh}]
    if {[lindex [dict get $D(MPX) li] 1 1] - ($y_ab + $lh) < $li_s - 1e-9} { error "lsdn_1 layout: the AB row meets MPX's drain column" }
    dev::li_v $ab_x [expr {$y_ab - $lh}] [expr {$cy2 + $h + $li_con1}]
    # X: MNX and MPX drains joined; the pin point on a grid y between them, nearest the pad row, widened to X_x
    set liXn [lindex [dict get $D(MNX) li] 1]; set liXp [lindex [dict get $D(MPX) li] 1]
    dev::li_v $xd2 [lindex $liXp 1] [lindex $liXn 3]
    set X_y [dev::g [expr {$pin_y0 + $pin_dy * round(($cy2 - $pin_y0) / $pin_dy)}]]
    if {$X_y - $lh < [lindex $liXp 1] || $X_y + $lh > [lindex $liXn 3]} { error "lsdn_1 layout: no pin-grid y on the X column" }
    if {$X_x > $xd2 + 1e-9} { dev::li_h $X_y $xd2 [expr {$X_x + $lh}] }

    # ---------- ports and labels ----------
    dev::mkport A locali [expr {$A_x - $lh}] [expr {$A_y - $lh}] [expr {$A_x + $lh}] [expr {$A_y + $lh}] 1 input signal
    dev::mkport X locali [expr {$X_x - $lh}] [expr {$X_y - $lh}] [expr {$X_x + $lh}] [expr {$X_y + $lh}] 2 output signal
    set idx [dev::region_supply_ports $xc $m2y1 $W 3]
    # body pins (kit convention): VPB on the n-well band, VNB on the p well under the nfets
    set nw0 [tpl arch nw_y0]
    dev::rect pwell 0 0 $W [expr {$nw0 - [tpl rules ndiff_nw]}]
    dev::rect pwell 0 [expr {$H - $nw0 + [tpl rules ndiff_nw]}] $W $H
    # (label boxes clear of every other label: right of the devices, off the rails)
    set lx [expr {$W - $li_w}]
    dev::mkport VNB pwell [expr {$lx - 0.05}] [expr {$nw0 - [tpl rules ndiff_nw] - 0.15}] [expr {$lx + 0.05}] [expr {$nw0 - [tpl rules ndiff_nw] - 0.05}] $idx inout ground
    dev::mkport VPB nwell [expr {$lx - 0.05}] [expr {$nw0 + 0.05}] [expr {$lx + 0.05}] [expr {$nw0 + 0.15}] [incr idx] inout power
    dev::net_labels [list AB [list $ab_x $y_ab]]

    # ---------- implants: the region's hd double-row profile ----------
    lassign [dev::region_hints $W] nd pd
    set hv {}
    set pk [list $kind(MPA) $kind(MPX)]
    if {[llength [lsearch -all -glob $pk *hvt]] == 2} {
        lappend hv [list 0 $hvtp_row_bot $W [expr {$H - $hvtp_row_bot}]]
    } elseif {[llength [lsearch -all -glob $pk *hvt]] == 1} {
        error "lsdn_1 layout: MPA and MPX both hvt or neither (one HVTP band)"
    }
    lassign [dev::auto_implants D {}] an ap ah
    set nd [dev::bridge_hints $nd $an]
    set pd [dev::bridge_hints $pd $ap]
    set hv [dev::bridge_hints $hv $ah]
    dev::cell_props $W $H $nd $pd $hv

    dev::write_geom $outdir $cell cells/lsdn/lsdn.tcl {W H xs xd1 xd2 ab_x y_ab A_x A_y A_cx cy2 X_x X_y xc m2y1} D
    dev::cell_write $outdir $cell
    return [list $W $H]
}
