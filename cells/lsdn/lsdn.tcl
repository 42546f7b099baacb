# lsdn family: down-shifter VDDH (1.8 V) -> VDDL (0.3-0.5 V), powered by VDDL, a VDDL-region cell
# (tech/template.tcl group region). One Magic Tcl proc per cell. `lsdn_1 OUTDIR ?SIZES?` paints, labels and writes
# OUTDIR/lsdn_1.{mag,gds,lef} plus OUTDIR/lsdn_1.geom.tcl (named coordinates the sign-off damage cases use).
# Needs tech/template.tcl and cells/devices.tcl sourced; reads SIZES (default cells/lsdn/lsdn_1.sizes.tcl) every
# call. Sizes are never hard-coded; the cell width follows the longer L, rounded up to an odd number of sites.
#
# Floorplan (hd-style double row; y: VGND rail 0, VDDH rail 2.72 (unused here), VGND rail 5.44). Each device has its
# own l (the sweep picks them apart: a long-L lvt nfet beside a short wide pfet in one inverter):
#   bottom half row  MNA (nfet, A -> AB) at the bottom, its gate pad A between the rows on the hd pin grid,
#                    MPA (pfet, A -> AB) in the region's VDDL n-well band, below the VDDH rail; drains LEFT: the
#                    AB column at the left, the sources at each device's right (MNA down to VGND, MPA up: VDDL)
#   top half row     mirrored: MPX (pfet, AB -> X) in the band above the rail, MNX (nfet) at the top, their pad AB
#                    between them at the left (its npc half of npc_s from the edge); drains RIGHT, on one X column (each device's left end follows its l)
#   AB               one straight li1 column at the left, from MNA's drain up through the VDDH rail band to the
#                    MNX/MPX pad; MPX's source column keeps li_s from it (so MPX stands right of it)
#   VDDL             MPA's and MPX's source columns joined by an li1 jog under the VDDH rail; the VDDL met1 track
#                    (tech/template.tcl region vddl_y) from MPA's source column to the via1 and met2 pin at the
#                    cell centre
#   VDDH             the rail only, untouched: a region row's rail is one shape, tied by the row's tap cells
#   X                the X column, widened to the nearest hd pin-grid x at a grid y by the pad row
# No taps: the n well is pin VPB, the p substrate pin VNB (kit convention), tied by the region's tap cells.
# Limits (the proc stops with a message naming the limit): every nf = 1; MPA's pdiff top and MPX's pdiff bottom
# keep their poly poly_s apart across the VDDH rail's centre; the VDDL jog finds room under the rail. The width
# follows: three sites while MNX's l <= 0.54 and MPX's l <= 0.20, else five.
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
    set pc_p [tpl rules pc_pdiff]; set ec [tpl rules endcap]; set ps [tpl rules poly_s]
    set h [expr {$con / 2.0}]
    set lh [expr {$li_w / 2.0}]
    # lowest ndiff edge: lvt nfets keep their LVTN clear of the edge (ndiff_lvt_y0)
    foreach n {MNA MNX} { set y0($n) [expr {[string match *lvt $kind($n)] ? $ndiff_lvt_y0 : $ndiff_y0}] }
    # the poly of MPA (endcap above) and MPX (endcap below) keep poly_s across the VDDH rail's centre
    set p_top [expr {$vddh_y - $ec - $ps / 2.0}]

    # ---------- bottom half: MNA, the A pad, MPA (drains left) ----------
    set D(MNA) [dev::mos $kind(MNA) $e $y0(MNA) $w(MNA) $l(MNA) 1 {s}]
    set A_y [dev::g [expr {$pin_y0 + $pin_dy * ceil(([dict get $D(MNA) yt] + $gate_pad_n + $h - $pin_y0) / $pin_dy - 1e-9)}]]
    set ybA [expr {max($pdiff_y0, $A_y + $h + $pc_p)}]
    if {$ybA + $w(MPA) > $p_top + 1e-9} {
        error "MPA too wide: its pdiff top [format %.3f [expr {$ybA + $w(MPA)}]] past [format %.3f $p_top] (w <= [format %.3f [expr {$p_top - $ybA}]])"
    }
    set D(MPA) [dev::mos $kind(MPA) $e $ybA $w(MPA) $l(MPA) 1 {n}]
    set xab [lindex [dict get $D(MNA) cols] 0]    ;# the AB column (both devices' drains, left)
    set xsN [lindex [dict get $D(MNA) cols] 1]    ;# MNA source (VGND)
    set xsA [lindex [dict get $D(MPA) cols] 1]    ;# MPA source (VDDL)
    # A pad (li1 li_con1 past the cut left and right) li_s right of the AB column; the pin point (li_w square on
    # the pin grid) inside the pad's li1
    set cmin [expr {$xab + $lh + $li_s + $h + $li_con1}]
    set A_x [expr {$pin_x0 + $site_w * ceil(($cmin - $li_con1 - $pin_x0) / $site_w - 1e-9)}]
    set A_cx [dev::g [expr {max($cmin, $A_x - $li_con1)}]]
    dev::pair_bar $D(MNA) $D(MPA) $A_cx $A_y

    # ---------- top half (mirrored): MNX at the top, its pad AB at the left, MPX in the band (drains right) ----------
    # the X column: MNX from the left edge at least, MPX's source column li_w + li_s right of the AB column
    set offN [expr {[tpl rules con_diff1] + $con + 2 * [tpl rules con_gate] + $l(MNX) + $con / 2.0}]
    set offP [expr {[tpl rules con_diff1] + $con + 2 * [tpl rules con_gate] + $l(MPX) + $con / 2.0}]
    set s0 [expr {[tpl rules con_diff1] + $con / 2.0}]
    set xd2 [dev::g [expr {max($e + $offN, $xab + $li_w + $li_s - $s0 + $offP)}]]
    set D(MNX) [dev::mos $kind(MNX) [expr {$xd2 - $offN}] [expr {$H - $y0(MNX) - $w(MNX)}] $w(MNX) $l(MNX) 1 {n}]
    set cy2 [dev::g [expr {[dict get $D(MNX) yb] - $gate_pad_n - $h}]]
    set ytX [expr {min($H - $pdiff_y0, $cy2 - $h - $pc_p)}]
    set p_bot [expr {$H - $p_top}]
    if {$ytX - $w(MPX) < $p_bot - 1e-9} {
        error "MPX too wide: its pdiff bottom [format %.3f [expr {$ytX - $w(MPX)}]] under [format %.3f $p_bot] (w <= [format %.3f [expr {$ytX - $p_bot}]])"
    }
    set D(MPX) [dev::mos $kind(MPX) [expr {$xd2 - $offP}] [expr {$ytX - $w(MPX)}] $w(MPX) $l(MPX) 1 {s}]
    set xsX [lindex [dict get $D(MPX) cols] 0]    ;# MPX source (VDDL)
    set xsM [lindex [dict get $D(MNX) cols] 0]    ;# MNX source (VGND)
    # (the pad's cut keeps its npc npc_s/2 from the left edge: an MY copy on the left puts its pad there too)
    set ab_cx [dev::g [expr {max($xab, [tpl rules npc_s] / 2.0 + [tpl rules npc_con] + $h)}]]
    dev::pair_bar $D(MPX) $D(MNX) $ab_cx $cy2

    # ---------- cell width ----------
    set xmax [expr {max([dict get $D(MNA) x1], [dict get $D(MPA) x1], [dict get $D(MNX) x1], [dict get $D(MPX) x1]) + $e}]
    set xmax [expr {max($xmax, $A_cx + $h + [tpl rules pc_poly] + $ps / 2.0)}]
    # X pin point: the pin-grid x at or right of the X column, its li1 li_s/2 inside the right edge
    set X_x [expr {$pin_x0 + $site_w * ceil(($xd2 - $pin_x0) / $site_w - 1e-9)}]
    set xmax [expr {max($xmax, $X_x + $lh + $li_s / 2.0)}]
    set W [dev::cell_width $xmax]
    set xc [expr {$W / 2.0}]

    # ---------- rails, well ----------
    dev::rails $W
    dev::region_well $W

    # ---------- wiring ----------
    # sources to the VGND strips: MNA down, MNX up
    dev::li_v $xsN 0 [lindex [dict get $D(MNA) li] 1 3]
    dev::li_v $xsM [lindex [dict get $D(MNX) li] 0 1] $H
    # AB: one column from MNA's drain through MPA's drain and the rail band up to the MNX/MPX pad
    dev::li_v $xab [lindex [dict get $D(MNA) li] 0 1] [expr {$cy2 + $h}]
    set y_ab [expr {($A_y + $cy2) / 2.0}]
    # VDDL: MPA's source column up, MPX's source column down, an li1 jog between them under the VDDH rail (li_s
    # clear of the AB column, which the jog stays right of, and of the X column's bottom)
    set vy [tpl region vddl_y]
    set liA [lindex [dict get $D(MPA) li] 1]; set liX [lindex [dict get $D(MPX) li] 0]
    set yj [dev::g [expr {([lindex $liA 3] + [lindex $liX 1]) / 2.0}]]
    set jx1 [expr {min($xsA, $xsX) - $lh}]; set jx2 [expr {max($xsA, $xsX) + $lh}]
    if {$jx1 < $xab + $lh + $li_s - 1e-9} { error "lsdn_1 layout: the VDDL jog meets the AB column" }
    if {$jx2 + $li_s > $xd2 - $lh + 1e-9 && $yj + $lh + $li_s > [lindex [dict get $D(MPX) li] 1 1] + 1e-9} {
        error "lsdn_1 layout: the VDDL jog meets the X column"
    }
    dev::li_v $xsA [expr {min($vy - $mcon / 2.0, [lindex $liA 1])}] [expr {max($yj + $lh, [lindex $liA 3])}]
    dev::li_v $xsX [expr {min($yj - $lh, [lindex $liX 1])}] [lindex $liX 3]
    dev::li_h $yj $jx1 $jx2
    dev::mcon $xsA $vy
    set ext [expr {$mcon / 2.0 + $m1_mcon1}]
    set m2y1 [dev::vddl_pin $vy $xc $xsA $ext $track_w]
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
    dev::net_labels [list AB [list $xab $y_ab]]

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

    dev::write_geom $outdir $cell cells/lsdn/lsdn.tcl {W H xab xsN xsA xsX xsM xd2 yj y_ab A_x A_y A_cx ab_cx cy2 X_x X_y xc m2y1} D
    dev::cell_write $outdir $cell
    return [list $W $H]
}
