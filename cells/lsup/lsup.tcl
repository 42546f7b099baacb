# lsup family: diode-limited cross-coupled up-shifter (VDDL 0.3-0.5 V in, VDDH 1.8 V out).
# One Magic Tcl proc per cell. `lsup_1 OUTDIR ?SIZES?` paints, labels and writes OUTDIR/lsup_1.{mag,gds,
# lef} plus OUTDIR/lsup_1.geom.tcl (named coordinates the sign-off damage cases use).
# Needs tech/template.tcl and cells/devices.tcl sourced; reads SIZES (default cells/lsup/lsup_1.sizes.tcl
# next to this file) every call. Sizes are never hard-coded: w per finger = w/nf, any l; the cell width
# follows (rounded up to the site). Limits of this floorplan (the proc stops with a message naming the
# limit; tests/cases/layout_limits.tsv holds cases at and one grid step past two of them): MPA/MNO/MPO
# nf = 1, MD/MP nf = 1, MNA nf <= 2; MD/MP w <= 0.76; MN2 w/nf <= 1.19; MNO w <= 0.67; MPO w <= 0.94 (less when a
# wide MNO pushes it up). Device flavours are free (kit names, see dev::mtype).
#
# Floorplan (x left to right; y: VGND rail 0, VDDH rail 2.72, VGND rail 5.44):
#   L seg  (VDDH well, reaches the left edge):  top row    MD1 (hvt diode, edge side) | MP1 (lvt)
#                                               bottom row MD2 (hvt diode, edge side) | MP2 (lvt)
#                                               VDDH ntap on the VDDH rail, VGND ptaps above/below
#   gap1   (p substrate, >= nw_s):              MN1 (bottom, gate A, drain QB), MN2 (top, gate AB, drain Q)
#   island (own VDDL well, >= nw_s from every VDDH well): MPA (VDDL pfet) with the VDDL ntap above it;
#                                               MNA below (drain columns first: AB is one li1 column at
#                                               the island's left; MNA's second drain goes up on its own)
#   gap2   (p substrate, >= nw_s):              li1 crossings of Q and QB between the two half rows
#   R seg  (VDDH well, reaches the right edge): MPO over MNO (output inverter, X), VDDH ntap, ptap
# met1 tracks: bottom half QB_bot, VDDL (to the met2 pin at the cell centre), Q_bot;
#              top half QB_top, AB, Q_top. Only li1 crosses the VDDH rail.
set ::lsup_dir [file dirname [file normalize [info script]]]

namespace eval lsup {}

# size lookup: device -> {kind w(per finger) l nf}
proc lsup::dev {cell name} {
    set d [dict get $::sizes $cell $name]
    set nf [dict get $d nf]
    return [list [dict get $d dev] [expr {double([dict get $d w]) / $nf}] [dict get $d l] $nf]
}

proc lsup::mask_hint_units {rects} {
    # MASKHINTS values: separate integers in internal units (5 nm), cell-flow.md
    set out {}
    foreach r $rects { foreach v $r { lappend out [expr {round($v / [tpl rules grid])}] } }
    return [join $out " "]
}

# Magic ORs MASKHINTS rectangles after its own implant generation (which bridges gaps < 0.38 between
# the implants it grows around diffusions and taps, but not between those and a hint). This stretches a
# hint rectangle to touch any generated implant (or other hint) that lies closer than vt_s beside it.
proc lsup::bridge_hints {hints autos} {
    set s [tpl rules vt_s]
    set out {}
    foreach h $hints {
        lassign $h x1 y1 x2 y2
        foreach a [concat $autos $hints] {
            lassign $a ax1 ay1 ax2 ay2
            if {$ay1 < $y2 && $ay2 > $y1} {
                if {$ax2 <= $x1 && $x1 - $ax2 < $s} { set x1 $ax2 }
                if {$ax1 >= $x2 && $ax1 - $x2 < $s} { set x2 $ax1 }
            }
            if {$ax1 < $x2 && $ax2 > $x1} {
                if {$ay2 <= $y1 && $y1 - $ay2 < $s} { set y1 $ay2 }
                if {$ay1 >= $y2 && $ay1 - $y2 < $s} { set y2 $ay1 }
            }
        }
        lappend out [list $x1 $y1 $x2 $y2]
    }
    return $out
}

# One poly bar between an nfet (below) and a pfet (above) joining all their gates, with a poly contact
# at (cx, cy); gates are extended to the bar. Returns the pad's li1 rectangle.
proc lsup::pair_bar {dn dp cx cy} {
    set h [expr {[tpl rules con] / 2.0 + [tpl rules pc_poly1]}]
    set x1 [expr {$cx - [tpl rules con] / 2.0 - [tpl rules pc_poly]}]
    set x2 [expr {$cx + [tpl rules con] / 2.0 + [tpl rules pc_poly]}]
    foreach g [dict get $dn gates] {
        dev::rect poly [lindex $g 0] [dict get $dn yt] [lindex $g 1] [expr {$cy - $h}]
        set x1 [expr {min($x1, [lindex $g 0])}]; set x2 [expr {max($x2, [lindex $g 1])}]
    }
    foreach g [dict get $dp gates] {
        dev::rect poly [lindex $g 0] [expr {$cy + $h}] [lindex $g 1] [dict get $dp yb]
        set x1 [expr {min($x1, [lindex $g 0])}]; set x2 [expr {max($x2, [lindex $g 1])}]
    }
    dev::rect poly $x1 [expr {$cy - $h}] $x2 [expr {$cy + $h}]
    return [dev::pcon $cx $cy v h]
}

proc lsup_1 {outdir {sizes_file ""}} {
    set cell lsup_1
    if {$sizes_file eq ""} { set sizes_file [file join $::lsup_dir $cell.sizes.tcl] }
    source $sizes_file
    set T [dict get $::template arch]
    foreach k [dict keys $T] { set $k [dict get $T $k] }
    foreach k {nw_s nw_pdiff nw_ntap ndiff_nw diff_s con li_w li_s li_con1 vt_gate mcon m1_mcon1 tap_w sdm_grow} {
        set $k [tpl rules $k]
    }
    set H $site_h
    set e $edge_diff
    set ntap_y1 [expr {$vddh_y - $tap_w / 2.0}]  ;# bottom of a VDDH ntap centred on the VDDH rail

    set taps {}
    file mkdir $outdir
    file delete -force $outdir/$cell.mag
    load $cell -silent
    box values 0 0 0 0
    select top cell
    catch {erase *}

    # ---------- devices ----------
    foreach n {MNA MPA MN1 MN2 MD1 MD2 MP1 MP2 MNO MPO} {
        lassign [lsup::dev $cell $n] kind($n) w($n) l($n) nf($n)
        set wx($n) [dev::mos_width $l($n) $nf($n)]
    }
    set pt_top [expr {$H - $pdiff_y0}]       ;# top-row pdiff top (mirror of pdiff_y0)
    set nt_top [expr {$H - $ndiff_y0}]       ;# top-row ndiff top

    # L seg
    foreach n {MD1 MD2 MP1 MP2} { if {$nf($n) != 1} { error "lsup_1 layout supports $n nf=1 (nf=$nf($n))" } }
    set D(MD1) [dev::mos $kind(MD1) $e [expr {$pt_top - $w(MD1)}] $w(MD1) $l(MD1) $nf(MD1) {s}]
    set D(MD2) [dev::mos $kind(MD2) $e $pdiff_y0 $w(MD2) $l(MD2) $nf(MD2) {n}]
    set D(MP1) [dev::mos $kind(MP1) [expr {[dict get $D(MD1) x1] + $diff_s}] [expr {$pt_top - $w(MP1)}] \
                    $w(MP1) $l(MP1) $nf(MP1) {s}]
    set D(MP2) [dev::mos $kind(MP2) [expr {[dict get $D(MD2) x1] + $diff_s}] $pdiff_y0 \
                    $w(MP2) $l(MP2) $nf(MP2) {n}]
    set xLw [expr {max([dict get $D(MP1) x1], [dict get $D(MP2) x1]) + $nw_pdiff}]
    foreach n {MD2 MP2} {
        if {[dict get $D($n) yt] > $ntap_y1 - $diff_s} { error "$n too wide for the bottom half row" }
    }
    foreach n {MD1 MP1} {
        if {[dict get $D($n) yb] < $ntap_y1 + $tap_w + $diff_s} { error "$n too wide for the top half row" }
    }

    # gap1: MN1 bottom, MN2 top
    set xg1 [expr {$xLw + $ndiff_nw}]
    set D(MN1) [dev::mos $kind(MN1) $xg1 $ndiff_lvt_y0 $w(MN1) $l(MN1) $nf(MN1) {s}]
    set D(MN2) [dev::mos $kind(MN2) $xg1 [expr {$H - $ndiff_lvt_y0 - $w(MN2)}] $w(MN2) $l(MN2) $nf(MN2) {n}]
    # A: MN1 gate pad on its right source column, then an li1 vertical on the pin grid
    set mn1_sr [lindex [dict get $D(MN1) cols] end]
    set A_x [expr {$mn1_sr + $li_w + $li_s}]   ;# A vertical, li_s clear of MN1's source column
    # MN1 gate pad centred on a pin-grid y (the A pin point sits on the pad's li1 row)
    set A_py [expr {$pin_y0 + $pin_dy * ceil(([dict get $D(MN1) yt] + $gate_pad_n + $con / 2.0 - $pin_y0) / $pin_dy - 1e-9)}]
    set xI0 [expr {max($xLw + $nw_s, [dict get $D(MN1) x1] + $ndiff_nw, [dict get $D(MN2) x1] + $ndiff_nw)}]

    # island: MPA (VDDL pfet, one finger) with the VDDL ntap above it; MNA below it. Both start with a
    # drain column (AB) on one x: AB is one straight li1 column at the island's left side, sources to
    # the right (MNA: D S D ..., MPA: D S). One poly bar between the rows joins every gate of both (A),
    # its contact left of the AB column.
    if {$nf(MPA) != 1} { error "lsup_1 layout supports MPA nf=1 (nf=$nf(MPA))" }
    if {$nf(MNA) > 2} { error "lsup_1 layout supports MNA nf<=2 (nf=$nf(MNA))" }
    set s_off [expr {[tpl rules con_diff1] + $con / 2.0}]
    set pad_off [expr {$li_w / 2.0 + $li_s + $con / 2.0 + $li_con1}]  ;# A pad centre left of the AB column
    # (the A pad's poly stays poly_s clear of MN1's gate-pad poly: + con + 2 pc_poly + poly_s)
    set ab_x [expr {max($mn1_sr + $pad_off + $con + 2 * [tpl rules pc_poly] + [tpl rules poly_s], \
                        [dict get $D(MN1) x1] + $diff_s + $s_off, \
                        $xI0 + $nw_pdiff + $s_off)}]
    set D(MNA) [dev::mos $kind(MNA) [expr {$ab_x - $s_off}] $ndiff_lvt_y0 $w(MNA) $l(MNA) $nf(MNA) {s}]
    # A pad between the rows; MPA moves up when MNA leaves no room for it (licon.9)
    set A_cy [expr {[dict get $D(MNA) yt] + $gate_pad_n + $con / 2.0}]
    set mpa_yb [expr {max($pdiff_y0, $A_cy + $con / 2.0 + [tpl rules pc_pdiff])}]
    set D(MPA) [dev::mos $kind(MPA) [expr {$ab_x - $s_off}] $mpa_yb $w(MPA) $l(MPA) $nf(MPA) {n}]
    set xI0 [expr {[dict get $D(MPA) x0] - $nw_pdiff}]
    set xI1 [expr {[dict get $D(MPA) x1] + $nw_pdiff}]
    # VDDL ntap above MPA
    set mpa_s [lindex [dict get $D(MPA) cols] 1]
    set vt_cx [expr {min(max($mpa_s, $xI0 + $nw_ntap + $tap_w / 2.0), $xI1 - $nw_ntap - $tap_w / 2.0)}]
    set vt_cy [expr {max([dict get $D(MPA) yt] + $diff_s, $ntap_y1) + $tap_w / 2.0}]
    set vt_li [dev::tap n $vt_cx $vt_cy]
    lappend taps [list n $vt_cx $vt_cy]
    set yI1 [expr {$vt_cy + $tap_w / 2.0 + $nw_ntap}]

    # gap2 crossings (right of every island/MNA li1 vertical), R seg
    set abR [lindex [dict get $D(MNA) cols] [expr {[llength [dict get $D(MNA) cols]] > 2 ? 2 : 0}]]
    # the second MNA drain column must clear the MPA source column and the VDDL ntap's li1
    if {$abR > $ab_x && $abR - $li_w / 2.0 - $li_s < max([lindex [dict get $D(MPA) li] 1 2], $vt_cx + $con / 2.0)} {
        error "MNA l too short for its second drain column beside MPA"
    }
    # two li1 verticals right of the island, each li_w + li_s clear of the second MNA drain column
    set xq1 [expr {$xI1 + $cross_x0}]
    if {$abR > $ab_x && abs($xq1 - $abR) < $li_w + $li_s} { set xq1 [expr {$abR + $li_w + $li_s}] }
    set xq2 [expr {$xq1 + $cross_dx}]
    if {$abR > $ab_x && abs($xq2 - $abR) < $li_w + $li_s} { set xq2 [expr {$abR + $li_w + $li_s}] }
    set xRw [expr {max($xI1 + $nw_s, $xq2 + $li_w + $li_s)}]
    if {$nf(MPO) != 1 || $nf(MNO) != 1} { error "lsup_1 layout supports MNO/MPO nf=1" }
    set offP [expr {$s_off + $l(MPO) + 2 * [tpl rules con_gate] + $con}]
    set offO [expr {$s_off + $l(MNO) + 2 * [tpl rules con_gate] + $con}]
    set x_col [expr {max($xRw + $nw_pdiff + $offP, $xI1 + $offO, [dict get $D(MNA) x1] + $diff_s + $offO, \
                         $abR + $li_w + $li_s + $offP - $s_off)}]
    set D(MNO) [dev::mos $kind(MNO) [expr {$x_col - $offO}] $ndiff_y0 $w(MNO) $l(MNO) $nf(MNO) {s}]
    set R_cy0 [expr {[dict get $D(MNO) yt] + $gate_pad_n + $con / 2.0}]  ;# lowest QB pad centre
    set mpo_yb [expr {max($pdiff_y0, $R_cy0 + $con / 2.0 + [tpl rules pc_pdiff])}]
    set D(MPO) [dev::mos $kind(MPO) [expr {$x_col - $offP}] $mpo_yb $w(MPO) $l(MPO) $nf(MPO) {n}]
    set mpo_top [expr {$vddh_y - $rail_li_w / 2.0 - $li_s - $li_con1 + [tpl rules con_diff]}]
    if {[dict get $D(MPO) yt] > $mpo_top + 1e-9} {
        error "MPO too wide: its drain li1 meets the VDDH li1 strip (w/nf <= [format %.3f [expr {$mpo_top - $mpo_yb}]])"
    }
    if {[dict get $D(MNO) yt] + $ndiff_nw > $nw_y0 + 1e-9} {
        error "MNO too wide: ndiff to the VDDH well (w/nf <= [format %.3f [expr {$nw_y0 - $ndiff_nw - $ndiff_y0}]])"
    }
    set gR [expr {([lindex [dict get $D(MPO) gates] 0 0] + [lindex [dict get $D(MPO) gates] 0 1]) / 2.0}]
    set xmax [expr {max([dict get $D(MPO) x1], [dict get $D(MNO) x1]) + $e}]
    set W [expr {$site_w * ceil($xmax / $site_w - 1e-9)}]
    set W [dev::g $W]
    set xc [expr {$W / 2.0}]                  ;# VDDL met2 pin centre: MY mirroring keeps it in place
    set vh [expr {[tpl rules via1] / 2.0}]

    # ---------- rails (met1) and their li1 strips, mcons on the hd grid ----------
    set rh [expr {$rail_w / 2.0}]
    set lh [expr {$rail_li_w / 2.0}]
    foreach y [list $vgnd_y0 $vgnd_y1 $vddh_y] { dev::rect metal1 0 [expr {$y - $rh}] $W [expr {$y + $rh}] }
    proc ::lsup::strip {y x1 x2 W} {
        set T [dict get $::template arch]
        set h [expr {[dict get $T rail_li_w] / 2.0}]
        dev::rect locali $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
        set m [tpl rules mcon]
        for {set x [dict get $T mcon_x0]} {$x + $m <= $W + 1e-9} {set x [expr {$x + [dict get $T site_w]}]} {
            if {$x >= $x1 - 1e-9 && $x + $m <= $x2 + 1e-9} { dev::mcon [expr {$x + $m / 2.0}] $y }
        }
    }
    lsup::strip $vgnd_y0 0 $W $W
    lsup::strip $vgnd_y1 0 $W $W

    # ---------- L seg wiring ----------
    # VDDH ntap on the rail at the MD source columns; li1 strip from the left edge
    set md_s [lindex [dict get $D(MD1) cols] 0]
    set ntL_cx [expr {$tap_edge + $tap_w / 2.0}]
    dev::tap n $ntL_cx $vddh_y
    lappend taps [list n $ntL_cx $vddh_y]
    dev::li_v $md_s [lindex [dict get $D(MD2) li] 0 1] [lindex [dict get $D(MD1) li] 0 3]
    lsup::strip $vddh_y 0 [expr {$tap_edge + $tap_w}] $W
    # diodes: gate pads facing away from the rail, tied to the drain (N1, N2)
    foreach {md mp side} {MD1 MP1 n MD2 MP2 s} {
        set g0 [lindex [dict get $D($md) gates] 0]
        set gcx [expr {([lindex $g0 0] + [lindex $g0 1]) / 2.0}]
        lassign [dev::gate_bar $D($md) $side $gcx $gate_pad_p] cy li
        set mdd [lindex [dict get $D($md) cols] end]
        dev::li_h $cy $gcx $mdd
        dev::li_v $mdd [expr {min($cy - $li_w / 2.0, [lindex [dict get $D($md) li] end 1])}] \
                       [expr {max($cy + $li_w / 2.0, [lindex [dict get $D($md) li] end 3])}]
        # N1/N2: diode drain column joined to the lvt pfet's source column
        set mps [lindex [dict get $D($mp) cols] 0]
        set yb [expr {max([lindex [dict get $D($md) li] end 1], [lindex [dict get $D($mp) li] 0 1])}]
        set yt [expr {min([lindex [dict get $D($md) li] end 3], [lindex [dict get $D($mp) li] 0 3])}]
        dev::rect locali [expr {$mdd - $li_w / 2.0}] $yb [expr {$mps + $li_w / 2.0}] $yt
        set pcy($md) $cy
        # lvt pfet gate pad, same side
        set g0 [lindex [dict get $D($mp) gates] 0]
        set pg($mp) [expr {([lindex $g0 0] + [lindex $g0 1]) / 2.0}]
        lassign [dev::gate_bar $D($mp) $side $pg($mp) $gate_pad_p] pcy($mp) li
    }
    # VGND ptaps of the L seg, ptap_edge from the top/bottom edges
    set ptL_cx [expr {$e + $tap_w / 2.0}]
    set ptb_cy [expr {$ptap_edge + $tap_w / 2.0}]
    set ptt_cy [expr {$H - $ptb_cy}]
    foreach cy [list $ptb_cy $ptt_cy] {
        set li [dev::tap p $ptL_cx $cy]
        lappend taps [list p $ptL_cx $cy]
        if {$cy < $vddh_y} { dev::li_v $ptL_cx 0 $cy } else { dev::li_v $ptL_cx $cy $H }
    }

    # ---------- met1 track heights ----------
    set y_QBb $pcy(MP2)                          ;# QB bottom: MP2 gate pad, MN1 drain, MNO/MPO gate pad
    set y_QBt [expr {$vddh_y + $rh + [tpl rules m1_s] + $track_w / 2.0}] ;# QB top: MP1 drain
    set y_Qt  $pcy(MP1)                          ;# Q top: MP1 gate pad, MN2 drain
    set y_Qb  [expr {$vddh_y - $rh - [tpl rules m1_s] - $track_w / 2.0}] ;# Q bottom: MP2 drain
    set tr_s  [expr {$track_w + [tpl rules m1_s]}]   ;# met1 track pitch
    # VDDL track between QB_bot and Q_bot, its mcon on the MPA source li1_s above the A pad's li1
    set y_VL  [dev::g [expr {max(($y_QBb + $y_Qb) / 2.0, $A_cy + $con / 2.0 + $li_s + $mcon / 2.0)}]]
    if {$y_VL < $y_QBb + $tr_s - 1e-9 || $y_VL > $y_Qb - $tr_s + 1e-9} { error "MNA too wide: no room for the VDDL track" }

    # ---------- gap1 wiring ----------
    foreach n {MN1 MN2} {
        set cols [dict get $D($n) cols]
        for {set i 0} {$i < [llength $cols]} {incr i 2} {
            set x [lindex $cols $i]
            if {$n eq "MN1"} { dev::li_v $x 0 [lindex [dict get $D($n) li] $i 3] } \
            else             { dev::li_v $x [lindex [dict get $D($n) li] $i 1] $H }
        }
    }
    lassign [dev::gate_bar $D(MN1) n $mn1_sr [expr {$A_py - $con / 2.0 - [dict get $D(MN1) yt]}]] A_py li
    set mn2_sr [lindex [dict get $D(MN2) cols] end]
    lassign [dev::gate_bar $D(MN2) s $mn2_sr $gate_pad_n] ab_py li
    set y_AB [dev::g [expr {min($ab_py, $y_Qt - $tr_s)}]]
    if {$y_AB < $y_QBt + $tr_s - 1e-9} {
        error "MN2 too wide per finger: its gate pad meets the QB top track (w/nf <= [format %.3f [expr {$H - $ndiff_lvt_y0 - $y_QBt - $tr_s - $gate_pad_n - $con / 2.0}]])"
    }
    if {$ab_py > $y_AB} { dev::li_v $mn2_sr [expr {$y_AB - $mcon / 2.0}] $ab_py }
    if {[dict get $D(MN1) yt] + $gate_pad_n + $con + $li_s > $y_AB - $mcon / 2.0} { error "MN1 too wide per finger: meets the AB pad" }
    # MN1 drains (QB) and MN2 drains (Q) to their tracks
    for {set i 1} {$i < [llength [dict get $D(MN1) cols]]} {incr i 2} {
        dev::col_mcon [lindex [dict get $D(MN1) li] $i] [lindex [dict get $D(MN1) cols] $i] $y_QBb
    }
    for {set i 1} {$i < [llength [dict get $D(MN2) cols]]} {incr i 2} {
        dev::col_mcon [lindex [dict get $D(MN2) li] $i] [lindex [dict get $D(MN2) cols] $i] $y_Qt
    }

    # ---------- island wiring ----------
    # A pad between MNA and MPA, left of the AB column, on the shared gate bar
    set A_cx [expr {$ab_x - $pad_off}]
    lsup::pair_bar $D(MNA) $D(MPA) $A_cx $A_cy
    # A route: MN1 pad -> A_x vertical (pin) -> island pad
    # A pin point: the pin-grid x nearest the pad row (the row reaches it, over MN1's poly bar)
    set A_px [expr {$pin_x0 + $site_w * round(($mn1_sr - $pin_x0) / $site_w)}]
    dev::li_h $A_py [expr {min($mn1_sr, $A_px - $li_w / 2.0)}] [expr {max($A_x, $A_px + $li_w / 2.0)}]
    dev::li_v $A_x $A_cy $A_py
    dev::rect locali [expr {$A_x - $li_w / 2.0}] [expr {$A_py - $li_w / 2.0}] [expr {$A_x + $li_w / 2.0}] [expr {$A_py + $li_w / 2.0}]
    dev::li_h $A_cy [expr {$A_x - $li_w / 2.0}] $A_cx
    # MNA sources (odd columns) to VGND; MNA's other drain column straight up to the AB track
    set mcols [dict get $D(MNA) cols]
    for {set i 1} {$i < [llength $mcols]} {incr i 2} { dev::li_v [lindex $mcols $i] 0 [lindex [dict get $D(MNA) li] $i 3] }
    if {$abR > $ab_x} {
        dev::li_v $abR [lindex [dict get $D(MNA) li] 2 1] [expr {$y_AB + $mcon / 2.0}]
        dev::mcon $abR $y_AB
    }
    # MPA source (VDDL) to the VDDL ntap above and the VDDL track
    dev::li_v $mpa_s [lindex [dict get $D(MPA) li] 1 1] [lindex $vt_li 3]
    dev::rect locali [expr {min($mpa_s - $li_w / 2.0, [lindex $vt_li 0])}] [lindex $vt_li 1] \
        [expr {max($mpa_s + $li_w / 2.0, [lindex $vt_li 2])}] [lindex $vt_li 3]
    dev::col_mcon [lindex [dict get $D(MPA) li] 1] $mpa_s $y_VL
    # AB: one straight li1 column joining the MNA and MPA drains, up to the AB track
    dev::li_v $ab_x [lindex [dict get $D(MNA) li] 0 1] [expr {$y_AB + $mcon / 2.0}]
    dev::mcon $ab_x $y_AB
    dev::li_mcon $mn2_sr $y_AB

    # ---------- gap2 crossings ----------
    dev::li_v $xq1 [expr {$y_QBb - $mcon / 2.0}] [expr {$y_QBt + $mcon / 2.0}]
    dev::mcon $xq1 $y_QBb; dev::mcon $xq1 $y_QBt
    dev::li_v $xq2 [expr {$y_Qb - $mcon / 2.0}] [expr {$y_Qt + $mcon / 2.0}]
    dev::mcon $xq2 $y_Qb; dev::mcon $xq2 $y_Qt

    # ---------- R seg wiring ----------
    set R_cy [dev::g [expr {max($y_QBb, $R_cy0)}]]
    # X: drains of MNO/MPO in one li1 column; the X pin point (hd grid) sits between the rows, the
    # column widened to it when the grid misses the column; the QB pad goes left of that
    set x_x1 [expr {min([lindex [dict get $D(MNO) li] 1 0], [lindex [dict get $D(MPO) li] 1 0])}]
    set x_x2 [expr {max([lindex [dict get $D(MNO) li] 1 2], [lindex [dict get $D(MPO) li] 1 2])}]
    set xcol [expr {($x_x1 + $x_x2) / 2.0}]
    set X_x [expr {$pin_x0 + $site_w * round(($xcol - $pin_x0) / $site_w)}]
    # X pin point: a grid y between the rows (li1 of MNO/MPO sources li_s away)
    set xy_lo [expr {[lindex [dict get $D(MNO) li] 0 3] + $li_s + $li_w / 2.0}]
    set xy_hi [expr {[lindex [dict get $D(MPO) li] 0 1] - $li_s - $li_w / 2.0}]
    set X_y [expr {$pin_y0 + $pin_dy * floor(($xy_hi - $pin_y0) / $pin_dy + 1e-9)}]
    if {$X_y < $xy_lo - 1e-9} { error "no hd grid y for the X pin between MNO and MPO" }
    set xw1 [expr {min($X_x - $li_w / 2.0, $x_x1)}]
    set xw2 [expr {max($X_x + $li_w / 2.0, $x_x2)}]
    dev::rect locali $xw1 [expr {$X_y - $li_w / 2.0}] $xw2 [expr {$X_y + $li_w / 2.0}]
    set R_cx [expr {min($x_col - $li_w / 2.0 - $li_s - $con / 2.0 - $li_con1, $xw1 - $li_s - $con / 2.0 - $li_con1)}]
    lsup::pair_bar $D(MNO) $D(MPO) $R_cx $R_cy
    dev::mcon $R_cx $R_cy
    dev::li_v [lindex [dict get $D(MNO) cols] 0] 0 [lindex [dict get $D(MNO) li] 0 3]
    set mpo_s [lindex [dict get $D(MPO) cols] 0]
    dev::li_v $mpo_s [lindex [dict get $D(MPO) li] 0 1] [expr {$vddh_y + $lh}]
    dev::rect locali $x_x1 [lindex [dict get $D(MNO) li] 1 1] $x_x2 [lindex [dict get $D(MPO) li] 1 3]
    # VDDH ntap of the R seg above MPO, li1 strip to the right edge
    set ntR_cy [expr {max([dict get $D(MPO) yt] + $diff_s, $ntap_y1) + $tap_w / 2.0}]
    set ntR_cx [expr {max($xRw + $nw_ntap + $tap_w / 2.0, min($gR, $W - $tap_edge - $tap_w / 2.0))}]
    set li [dev::tap n $ntR_cx $ntR_cy]
    lappend taps [list n $ntR_cx $ntR_cy]
    dev::li_v $ntR_cx $vddh_y [lindex $li 3]
    lsup::strip $vddh_y [expr {$mpo_s - $li_w / 2.0}] $W $W
    # VGND ptap of the R seg (top half row, p region)
    set li [dev::tap p $ntR_cx $ptt_cy]
    lappend taps [list p $ntR_cx $ptt_cy]
    dev::li_v $ntR_cx $ptt_cy $H

    # ---------- met1 tracks ----------
    set tw $track_w
    set ext [expr {$mcon / 2.0 + $m1_mcon1}]
    dev::m1_h $y_QBb [expr {$pg(MP2) - $ext}] [expr {$xq1 + $ext}] $tw
    # QB to the R seg pad (a jog up at the gap2 crossing when MNO pushes the pad up)
    dev::rect metal1 [expr {$xq1 - $ext}] [expr {min($y_QBb, $R_cy) - $tw / 2.0}] \
        [expr {$R_cx + $ext}] [expr {max($y_QBb, $R_cy) + $tw / 2.0}]
    if {$R_cy > $y_QBb && max($xc + $vh, $mpa_s + $ext) + [tpl rules m1_s] > $xq1 - $ext \
            && $R_cy + $tw / 2.0 + [tpl rules m1_s] > $y_VL - $tw / 2.0} { error "MNO too wide: QB jog meets the VDDL track" }
    dev::mcon $pg(MP2) $y_QBb
    set mp2_d [lindex [dict get $D(MP2) cols] end]
    dev::col_mcon [lindex [dict get $D(MP2) li] end] $mp2_d $y_Qb
    dev::m1_h $y_Qb [expr {$mp2_d - $ext}] [expr {$xq2 + $ext}] $tw
    set mp1_d [lindex [dict get $D(MP1) cols] end]
    dev::li_v $mp1_d [expr {$y_QBt - $mcon / 2.0}] [lindex [dict get $D(MP1) li] end 3]
    dev::mcon $mp1_d $y_QBt
    dev::m1_h $y_QBt [expr {$mp1_d - $ext}] [expr {$xq1 + $ext}] $tw
    dev::mcon $pg(MP1) $y_Qt
    dev::m1_h $y_Qt [expr {$pg(MP1) - $ext}] [expr {$xq2 + $ext}] $tw
    dev::m1_h $y_AB [expr {$mn2_sr - $ext}] [expr {$abR + $ext}] $tw
    # VDDL: track from the MPA source to the cell centre, via1 to the met2 pin
    dev::m1_h $y_VL [expr {min($xc - $vh, $mpa_s - $ext)}] [expr {max($xc + $vh, $mpa_s + $ext)}] $tw
    set ve [tpl rules via1_m1_ext]
    dev::rect metal1 [expr {$xc - $vh - $ve}] [expr {$y_VL - $vh}] [expr {$xc + $vh + $ve}] [expr {$y_VL + $vh}]
    dev::via1 $xc $y_VL
    set m2h [expr {$vddl_m2_w / 2.0}]
    set m2lo [expr {$vgnd_y0 + $rh + $vddl_m2_rail}]
    set m2hi [expr {$vddh_y - $rh - $vddl_m2_rail}]
    if {$m2hi - $m2lo < $vddl_m2_h} { error "no room for the VDDL met2 pin" }
    set m2y1 [expr {min(max($y_VL - $vddl_m2_h / 2.0, $m2lo), $m2hi - $vddl_m2_h)}]
    dev::rect metal2 [expr {$xc - $m2h}] $m2y1 [expr {$xc + $m2h}] [expr {$m2y1 + $vddl_m2_h}]

    # ---------- wells ----------
    dev::rect nwell [expr {-$nw_ovh}] $nw_y0 $xLw $nw_y1
    dev::rect nwell $xRw $nw_y0 [expr {$W + $nw_ovh}] $nw_y1
    dev::rect nwell $xI0 [expr {max($nw_y0, [dict get $D(MNA) yt] + $ndiff_nw)}] $xI1 $yI1

    # ---------- labels and ports ----------
    proc ::lsup::mkport {name layer x1 y1 x2 y2 idx class use {shape {}}} {
        box values [dev::g $x1]um [dev::g $y1]um [dev::g $x2]um [dev::g $y2]um
        magic::label $name c $layer
        magic::select area label
        magic::port make $idx
        magic::port class $class
        magic::port use $use
        if {$shape ne ""} { magic::port shape $shape }
    }
    # pin grid points
    set A_y $A_py
    set lb [expr {$li_w / 2.0}]
    lsup::mkport A locali [expr {$A_px - $lb}] [expr {$A_y - $lb}] [expr {$A_px + $lb}] [expr {$A_y + $lb}] 1 input signal
    lsup::mkport X locali [expr {$X_x - $lb}] [expr {$X_y - $lb}] [expr {$X_x + $lb}] [expr {$X_y + $lb}] 2 output signal
    lsup::mkport VDDL metal2 [expr {$xc - $m2h}] $m2y1 [expr {$xc + $m2h}] [expr {$m2y1 + $vddl_m2_h}] 3 inout power
    lsup::mkport VDDH metal1 0 [expr {$vddh_y - $rh}] $W [expr {$vddh_y + $rh}] 4 inout power abutment
    lsup::mkport VGND metal1 0 [expr {$vgnd_y0 - $rh}] $W [expr {$vgnd_y0 + $rh}] 5 inout ground abutment
    lsup::mkport VGND metal1 0 [expr {$vgnd_y1 - $rh}] $W [expr {$vgnd_y1 + $rh}] 5 inout ground abutment

    # ---------- implants: hd-style bands at the edges (MASKHINTS), cell-flow.md ----------
    set nd {}; set pd {}; set hv {}
    set g $sdm_grow                             ;# Magic's own tap/diff implant growth
    lappend nd [list 0 [expr {-$nsdm_edge}] $W $nsdm_edge]
    lappend nd [list 0 [expr {$H - $nsdm_edge}] $W [expr {$H + $nsdm_edge}]]
    # psdm band 1.355..4.085 (hd logic profile at the edge) with a hole for an ntap's own nsdm
    # (a side piece narrower than vt_s is dropped: the hole then opens to that side)
    proc ::lsup::band_hole {x1 x2 y1 y2 hx1 hy1 hx2 hy2} {
        set s [tpl rules vt_s]
        set out {}
        if {$hx1 - $x1 >= $s} { lappend out [list $x1 $y1 $hx1 $y2] } else { set hx1 $x1 }
        if {$x2 - $hx2 >= $s} { lappend out [list $hx2 $y1 $x2 $y2] } else { set hx2 $x2 }
        lappend out [list $hx1 $y1 $hx2 $hy1] [list $hx1 $hy2 $hx2 $y2]
        return $out
    }
    set tL2 [expr {$e + $tap_w + $g}]
    # L seg: tap-cell profile (psdm around the VGND ptaps) at the bottom/top
    lappend pd [list 0 $nsdm_edge $tL2 [expr {$ptb_cy + $tap_w / 2.0 + $g}]]
    lappend pd [list 0 [expr {$ptt_cy - $tap_w / 2.0 - $g}] $tL2 [expr {$H - $nsdm_edge}]]
    set pL2 [expr {$xLw - $nw_pdiff + $g}]
    lappend pd {*}[lsup::band_hole 0 $pL2 $psdm_row_bot [expr {$H - $psdm_row_bot}] \
        [expr {$ntL_cx - $tap_w / 2.0 - $g}] [expr {$vddh_y - $tap_w / 2.0 - $g}] \
        [expr {$ntL_cx + $tap_w / 2.0 + $g}] [expr {$vddh_y + $tap_w / 2.0 + $g}]]
    set hvL [expr {max([lindex [dict get $D(MD1) gates] end 1], [lindex [dict get $D(MD2) gates] end 1]) + $vt_gate}]
    lappend hv [list 0 $hvtp_row_bot $hvL [expr {$H - $hvtp_row_bot}]]
    # lvt nfets sit ndiff_lvt_y0 from the edge: their nsdm joins the edge band
    # (one rectangle over MN1 and MNA: their diffusions are only diff_s apart)
    lappend nd [list [expr {[dict get $D(MN1) x0] - $g}] [expr {-$nsdm_edge}] \
                     [expr {[dict get $D(MNA) x1] + $g}] $ndiff_lvt_y0]
    lappend nd [list [expr {[dict get $D(MN2) x0] - $g}] [expr {$H - $ndiff_lvt_y0}] \
                     [expr {[dict get $D(MN2) x1] + $g}] [expr {$H + $nsdm_edge}]]
    # R seg: logic profile at the bottom, psdm band with the ntap hole, ptap profile at the top
    set xRd [expr {[dict get $D(MNO) x0] - $g}]
    lappend nd [list $xRd [expr {-$nsdm_edge}] $W [expr {max($nsdm_row_top, [dict get $D(MNO) yt] + $g)}]]
    lappend pd {*}[lsup::band_hole [expr {[dict get $D(MPO) x0] - $g}] $W $psdm_row_bot [expr {$H - $psdm_row_bot}] \
        [expr {$ntR_cx - $tap_w / 2.0 - $g}] [expr {$ntR_cy - $tap_w / 2.0 - $g}] \
        [expr {$ntR_cx + $tap_w / 2.0 + $g}] [expr {$ntR_cy + $tap_w / 2.0 + $g}]]
    lappend pd [list [expr {$ntR_cx - $tap_w / 2.0 - $g}] [expr {$ptt_cy - $tap_w / 2.0 - $g}] $W [expr {$H - $nsdm_edge}]]
    lappend hv [list [expr {[lindex [dict get $D(MPO) gates] 0 0] - $vt_gate}] $hvtp_row_bot $W [expr {$H - $hvtp_row_bot}]]

    # implants Magic grows itself (diffusion/tap + 0.125; hvt gate + vt_gate)
    set an {}; set ap {}; set ah {}
    foreach n [array names D] {
        set r [list [expr {[dict get $D($n) x0] - $g}] [expr {[dict get $D($n) yb] - $g}] \
                    [expr {[dict get $D($n) x1] + $g}] [expr {[dict get $D($n) yt] + $g}]]
        if {[dict get $D($n) pol] eq "n"} { lappend an $r } else { lappend ap $r }
        if {[string match *hvt [dict get $D($n) kind]]} {
            foreach gt [dict get $D($n) gates] {
                lappend ah [list [expr {[lindex $gt 0] - $vt_gate}] [expr {[dict get $D($n) yb] - $vt_gate}] \
                                 [expr {[lindex $gt 1] + $vt_gate}] [expr {[dict get $D($n) yt] + $vt_gate}]]
            }
        }
    }
    foreach t $taps {
        lassign $t pol cx cy
        set r [list [expr {$cx - $tap_w / 2.0 - $g}] [expr {$cy - $tap_w / 2.0 - $g}] \
                    [expr {$cx + $tap_w / 2.0 + $g}] [expr {$cy + $tap_w / 2.0 + $g}]]
        if {$pol eq "n"} { lappend an $r } else { lappend ap $r }
    }
    set nd [lsup::bridge_hints $nd $an]
    set pd [lsup::bridge_hints $pd $ap]
    set hv [lsup::bridge_hints $hv $ah]

    select top cell
    units internal     ;# FIXED_BBOX and MASKHINTS in internal units (5 nm), cell-flow.md
    property FIXED_BBOX "0 0 [expr {round($W * 200)}] [expr {round($H * 200)}]"
    property MASKHINTS_NSDM [lsup::mask_hint_units $nd]
    property MASKHINTS_PSDM [lsup::mask_hint_units $pd]
    property MASKHINTS_HVTP [lsup::mask_hint_units $hv]
    property MASKHINTS_STDCELL "0 0 [expr {round($W * 200)}] [expr {round($H * 200)}]"
    property LEFclass CORE
    property LEFsite $site_name
    property LEFsymmetry "X Y"
    units microns

    # ---------- geometry record for sign-off damage cases ----------
    set f [open $outdir/$cell.geom.tcl w]
    puts $f "# written by lsup_1 (cells/lsup/lsup.tcl): named coordinates (um)"
    foreach k {W H xLw xI0 xI1 xRw y_QBb y_Qb y_VL y_QBt y_AB y_Qt xc xq1 xq2 A_x A_px A_y X_x X_y track_w} {
        puts $f "dict set ::geom $cell $k [set $k]"
    }
    foreach k [lsort [array names D]] {
        puts $f "dict set ::geom $cell dev $k {[dict remove $D($k) li]}"
    }
    close $f

    # ---------- write ----------
    select clear
    set here [pwd]
    cd $outdir
    save $cell
    gds write $cell.gds
    lef write $cell.lef -toplayer
    cd $here
    return [list $W $H]
}
