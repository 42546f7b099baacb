# lsup family: diode-limited cross-coupled up-shifter (VDDL 0.3-0.5 V in, VDDH 1.8 V out).
# One Magic Tcl proc per cell. `lsup_1 OUTDIR ?SIZES?` paints, labels and writes OUTDIR/lsup_1.{mag,gds,
# lef} plus OUTDIR/lsup_1.geom.tcl (named coordinates the sign-off damage cases use).
# Needs tech/template.tcl and cells/devices.tcl sourced; reads SIZES (default cells/lsup/lsup_1.sizes.tcl
# next to this file) every call. Sizes are never hard-coded: w per finger = w/nf, any l; the cell width
# follows, rounded up to an ODD number of sites (the centred VDDL met2 pin then sits on a met2 track).
# The output is one inverter MNO/MPO (QB -> X) or, when the sizes hold MNB/MPB and MNX/MPX, the buffer
# MNO/MPO (QB -> S1) -> MNB/MPB (S1 -> S2) -> MNX/MPX (S2 -> X, the drive), or, when they also hold
# MNC/MPC and MND/MPD, the five-stage buffer MNO/MPO -> MNB/MPB -> MNC/MPC (S2 -> S3) -> MND/MPD (S3 -> S4)
# -> MNX/MPX (S4 -> X). Any other set of output stages stops the build.
# Limits of this floorplan (the proc stops with a message naming the limit; tests/cases/layout_limits.tsv
# holds cases at and one grid step past several of them): MPA nf = 1, MD/MP nf = 1, MNA nf <= 2;
# MD/MP w <= 0.76; MN2 w/nf <= 1.19; output stages: n and p of a stage the same nf, 1 or 2; pfets hvt;
# nfet w/nf <= 0.67 (ndiff to the VDDH well); bottom-row pfet w/nf <= 2.96 - its pdiff bottom (the pdiff may
# run under the VDDH rail up to the rail's top edge 2.72 + 0.24; pdiff bottom 1.485, higher when the stage's
# nfet is wider than 0.48: pdiff bottom = nfet top + 0.615), e.g. 1.475 / 1.40 beside a 0.42 / 0.65 nfet;
# buffered: MNO/MPO nf = 1 (top half row), MPO w/nf <= 3.955 - 2.72 = 1.235 (a bottom pfet whose endcap
# would meet MPO's moves right of MPO). Pfet contacts stay 0.335 off the VDDH rail centre.
# Device flavours are free (kit names, see dev::mtype).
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
#   R seg  (VDDH well, reaches the right edge): one stage: MPO over MNO in the bottom half row, VDDH ntap
#                                               and VGND ptap in the top half. Buffer: MPO/MNO mirrored in
#                                               the top half row (pfet over the rail, nfet at the top), its
#                                               drain S1 one li1 column down through the rail band to the
#                                               bottom half row: MNB/MPB (MNC/MPC, MND/MPD) then MNX/MPX,
#                                               pfet over nfet, gate pads between them, each stage's drain
#                                               column feeding the next one's pad by one li1 row; VDDH ntap
#                                               under MPO (or right of it),
#                                               VGND ptap right of MNO
# met1 tracks: bottom half QB_bot, VDDL (to the met2 pin at the cell centre), Q_bot;
#              top half QB_top, AB, Q_top. Only li1 crosses the VDDH rail.
# Pins: A and X have their hd-grid point where an mcon + met1 pad keeps met1 spacing (router access,
# signoff/pinaccess.py): A below the QB_bot track in the band above the VGND rail, X on the drive's
# drain column. Internal nets carry plain li1 labels (Q QB AB N1 N2, S1 S2, S3 S4).
set ::lsup_dir [file dirname [file normalize [info script]]]

namespace eval lsup {}

proc lsup_1 {outdir {sizes_file ""}} {
    set cell lsup_1
    if {$sizes_file eq ""} { set sizes_file [file join $::lsup_dir $cell.sizes.tcl] }
    source $sizes_file
    dev::cell_vars   ;# arch numbers and rules as variables; H, e, ntap_y1 (bottom of a VDDH ntap on the rail)

    set taps {}
    dev::cell_begin $outdir $cell

    # ---------- devices ----------
    # output stages present in the sizes: O alone (MNO/MPO drive X), O B X or O B C D X (buffered output)
    set stages {}; set sdev {}
    foreach {st mn mp} {O MNO MPO B MNB MPB C MNC MPC D MND MPD X MNX MPX} {
        if {[dict exists $::sizes $cell $mn] && [dict exists $::sizes $cell $mp]} { lappend stages $st; dict set sdev $st [list $mn $mp] }
    }
    if {$stages ni {O {O B X} {O B C D X}}} {
        error "lsup_1 layout supports output stages O, O B X or O B C D X (sizes give: $stages)"
    }
    lassign [dict get $sdev [lindex $stages end]] mnL mpL   ;# the stage driving X
    set rdevs [concat {*}[dict values $sdev]]
    foreach n [concat {MNA MPA MN1 MN2 MD1 MD2 MP1 MP2} $rdevs] {
        lassign [dev::size $cell $n] kind($n) w($n) l($n) nf($n)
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
    # (A vertical A_x li_s clear of MN1's source column; the pad centred on a pin-grid y A_py: the A pin point
    # sits on the pad's li1 row)
    lassign [dev::a_start $D(MN1)] mn1_sr A_x A_py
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
    # MNA, then the A pad between the rows; MPA above (moved up when MNA leaves no room for the pad, licon.9),
    # the VDDL ntap above MPA
    lassign [dev::island D $ab_x $s_off [list $kind(MNA) $w(MNA) $l(MNA) $nf(MNA)] [list $kind(MPA) $w(MPA) $l(MPA) $nf(MPA)]] \
        A_cy xI0 xI1 mpa_s vt_cx vt_cy vt_li yI1
    lappend taps [list n $vt_cx $vt_cy]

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
    # R seg: the output stages. One stage (sizes without MNB..MPX): MNO/MPO (QB -> X) in the bottom half
    # row. Buffer: O = MNO/MPO (QB -> S1, the current-limited first stage) in the TOP half row (mirrored: pfet
    # above the VDDH rail, nfet at the top, fed by the QB_top track), its drain column S1 going straight
    # down through the rail band (the VDDH li1 strip starts right of it) to the bottom half row, which holds
    # B = MNB/MPB (S1 -> S2) and X = MNX/MPX (S2 -> X, the drive) left to right, nfet below, pfet above.
    # A bottom stage is [source] gate [drain] (nf 2: S G D G S, one drain column in the middle); n and p
    # drain columns share one x (xd); the gate pad sits left of the drain column between the rows, where
    # the source columns (n down to VGND, p up to VDDH) leave room; the previous stage's drain column
    # reaches it with one li1 row. The top stage O is [drain S1] gate [source], its pad right of the gate.
    set y_QBb0 [expr {$pdiff_y0 - $gate_pad_p - $con / 2.0}]   ;# QB bottom track = MP2 gate pad row
    set cg [tpl rules con_gate]
    set ptop [expr {$vddh_y - $rail_li_w / 2.0 - $li_s - $li_con1}]  ;# highest R-seg pfet contact top
    set pbot [expr {$vddh_y + $rail_li_w / 2.0 + $li_s + $li_con1}]  ;# lowest top-half pfet contact bottom
    set pad_dx [expr {$li_w / 2.0 + $li_s + $con / 2.0 + $li_con1}]  ;# gate pad centre off the drain column
    dev::check_stages lsup_1 $stages $sdev nf kind
    set buffered [expr {[llength $stages] > 1}]
    set prevN ""; set prevP ""
    if {$buffered} {
        if {$nf(MNO) != 1} { error "lsup_1 layout supports MNO/MPO nf=1 in the buffered output (top half row)" }
        # S1 column: li_w + li_s right of every li1 vertical of gap2, MPO's pdiff inside the R well
        set x_cross [dev::g [expr {max($xq1, $xq2, $abR) + $li_w + $li_s}]]
        set x_cross [dev::g [expr {max($x_cross, $xRw + $nw_pdiff + $s_off)}]]
        set D(MNO) [dev::mos $kind(MNO) [expr {$x_cross - $s_off}] [expr {$H - $ndiff_y0 - $w(MNO)}] $w(MNO) $l(MNO) 1 {n}]
        if {[dict get $D(MNO) yb] - $ndiff_nw < $nw_y1 - 1e-9} {
            error "MNO too wide: ndiff to the VDDH well (w/nf <= [format %.3f [expr {$H - $ndiff_y0 - $nw_y1 - $ndiff_nw}]])"
        }
        set cyO [dev::g [expr {[dict get $D(MNO) yb] - $gate_pad_n - $con / 2.0}]]
        set ytp [expr {min($H - $pdiff_y0, $cyO - $con / 2.0 - [tpl rules pc_pdiff])}]
        if {$ytp - $w(MPO) < $vddh_y - 1e-9} {
            error "MPO too wide per finger: pdiff past the VDDH rail centre (w/nf <= [format %.3f [expr {$ytp - $vddh_y}]])"
        }
        set D(MPO) [dev::mos $kind(MPO) [expr {$x_cross - $s_off}] [expr {$ytp - $w(MPO)}] $w(MPO) $l(MPO) 1 {s} "" $pbot]
        dict set R O [dict create xd $x_cross cy $cyO cx [expr {$x_cross + $pad_dx}] n MNO p MPO]
        set bstages [lrange $stages 1 end]   ;# bottom half row, left to right: B (C D) X
    } else {
        set bstages {O}
    }
    foreach st $bstages {
        lassign [dict get $sdev $st] mn mp
        set offN [expr {$s_off + $l($mn) + 2 * $cg + $con}]
        set offP [expr {$s_off + $l($mp) + 2 * $cg + $con}]
        if {$prevN eq ""} {
            set xd [expr {max($xRw + $nw_pdiff + $offP, $xI1 + $offN, [dict get $D(MNA) x1] + $diff_s + $offN, \
                              $abR + $li_w + $li_s + $offP - $s_off)}]
            if {$buffered} {
                set xd [expr {max($xd, $x_cross + $li_w + $li_s + max($offN, $offP) - $s_off)}]
            }
        } else {
            set xd [expr {max([dict get $D($prevN) x1] + $diff_s + $offN, [dict get $D($prevP) x1] + $diff_s + $offP)}]
        }
        # rows first (they depend on the widths only): pad row above the nfet, pfet above the pad
        set cy [expr {$ndiff_y0 + $w($mn) + $gate_pad_n + $con / 2.0}]
        if {$st eq "O"} { set cy [expr {max($cy, $y_QBb0)}] }
        set cy [dev::g $cy]
        set yb [expr {max($pdiff_y0, $cy + $con / 2.0 + [tpl rules pc_pdiff])}]
        # under the top stage MPO: this pfet's endcap must keep poly_s from MPO's, else it moves right of MPO
        if {$buffered && [dict get $D(MPO) yb] < $yb + $w($mp) + 2 * [tpl rules endcap] + [tpl rules poly_s] - 1e-9} {
            set xd [expr {max($xd, [dict get $D(MPO) x1] + $diff_s + $offP)}]
        }
        # the drive with 2 fingers has source columns right of its drain column: the X pin point can widen
        # the drain column only a little (pitch - li_w - li_s) towards the nearest grid x; else the drain
        # column itself goes on the pin grid
        if {$st eq [lindex $stages end] && $nf($mn) > 1} {
            set dmax [expr {min($offN, $offP) - $s_off - $li_w - $li_s}]
            set gx [expr {$pin_x0 + $site_w * round(($xd - $pin_x0) / $site_w)}]
            if {abs($gx - $xd) > $dmax + 1e-9} {
                set xd [expr {$pin_x0 + $site_w * ceil(($xd - $pin_x0) / $site_w - 1e-9)}]
            }
        }
        set xd [dev::g $xd]
        # nfet and pfet (a top-row MPO above the pfet moved it right of MPO: endcap check above)
        dev::bottom_stage D $mn $mp $xd $offN $offP $yb $ptop
        dict set R $st [dict create xd $xd cy $cy cx [expr {$xd - $pad_dx}] n $mn p $mp]
        set prevN $mn; set prevP $mp
    }
    if {$buffered} {
        # (check) the top MPO's endcap (below it) keeps poly_s from the endcap of any bottom pfet under it
        dev::top_endcap_check D {MPO} $R $bstages
    }
    set gR [expr {([lindex [dict get $D(MPO) gates] 0 0] + [lindex [dict get $D(MPO) gates] 0 1]) / 2.0}]
    # X pin point candidates: the hd grid x nearest the X drain column, then the one at or right of it
    # (the li1 stub from the column to it is checked below)
    set xdL [dict get $R [lindex $stages end] xd]
    set X_cands [dev::x_pin_cands $xdL]
    set xmax [expr {max([dict get $D($mpL) x1], [dict get $D($mnL) x1], [lindex $X_cands end] + $li_w / 2.0) + $e}]
    set ntR_min [expr {$xRw + $nw_ntap + $tap_w / 2.0}]
    if {$buffered} {
        # R-seg VDDH ntap: under MPO (between the rail band and MPO, clear of the bottom pfets) when it
        # fits there, else right of MPO (then tap_edge from the right edge); VGND ptap right of MNO
        set th [expr {$tap_w / 2.0}]
        set cands [list [expr {max($ntR_min, $x_cross + $li_w + $li_s)}]]
        foreach st $bstages { lappend cands [expr {[dict get $D([dict get $R $st p]) x1] + $diff_s + $th}] }
        lappend cands [expr {max([dict get $D(MPO) x1] + $diff_s + $th, [lindex $cands 0])}]
        set ntR_cx ""
        foreach cx [lsort -real $cands] {
            if {$cx < [lindex $cands 0] - 1e-9} continue
            set yb0 [dev::ntap_floor D $R $bstages $cx $th]
            set under [expr {$cx - $th < [dict get $D(MPO) x1] + $diff_s - 1e-9}]
            if {$under && $yb0 + $tap_w > [dict get $D(MPO) yb] - max($diff_s, [tpl rules endcap] + [tpl rules poly_tap]) + 1e-9} continue
            set ntR_cx [dev::g $cx]; set ntR_cy [dev::g [expr {$yb0 + $th}]]
            if {!$under} { set xmax [expr {max($xmax, $cx + $th + $tap_edge)}] }
            break
        }
        set ptR_cx [dev::g [expr {max($ntR_min, [dict get $D(MNO) x1] + $diff_s + $th)}]]
        set xmax [expr {max($xmax, $ptR_cx + $th + $e)}]
    }
    # a bottom nfet whose nsdm (ndiff + sdm_grow) rises above the hd profile (nsdm_row_top) keeps that nsdm
    # vt_s from the right edge: a kit tap cell's nsdm starts at 1.395 right of it
    set xmax [dev::rseg_nsdm_xmax D $R $bstages $xmax]
    # odd number of sites: the centre (VDDL met2 pin) falls on a met2 track x = pin_x0 + k site_w
    set W [dev::cell_width $xmax]
    set xc [expr {$W / 2.0}]                  ;# VDDL met2 pin centre: MY mirroring keeps it in place
    set vh [expr {[tpl rules via1] / 2.0}]

    # ---------- rails (met1) and their li1 strips, mcons on the hd grid ----------
    set rh [expr {$rail_w / 2.0}]
    set lh [expr {$rail_li_w / 2.0}]
    dev::rails $W

    # ---------- L seg wiring ----------
    # VDDH ntap on the rail at the MD source columns; li1 strip from the left edge
    set md_s [lindex [dict get $D(MD1) cols] 0]
    set ntL_cx [expr {$tap_edge + $tap_w / 2.0}]
    dev::tap n $ntL_cx $vddh_y
    lappend taps [list n $ntL_cx $vddh_y]
    dev::li_v $md_s [lindex [dict get $D(MD2) li] 0 1] [lindex [dict get $D(MD1) li] 0 3]
    dev::strip $vddh_y 0 [expr {$tap_edge + $tap_w}] $W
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
        set nlab($md) [list [expr {($mdd + $mps) / 2.0}] [expr {($yb + $yt) / 2.0}]]
        # lvt pfet gate pad, same side
        set g0 [lindex [dict get $D($mp) gates] 0]
        set pg($mp) [expr {([lindex $g0 0] + [lindex $g0 1]) / 2.0}]
        lassign [dev::gate_bar $D($mp) $side $pg($mp) $gate_pad_p] pcy($mp) li
    }
    # VGND ptaps of the L seg, ptap_edge from the top/bottom edges
    set ptL_cx [expr {$e + $tap_w / 2.0}]
    set ptb_cy [expr {$ptap_edge + $tap_w / 2.0}]
    set ptt_cy [expr {$H - $ptb_cy}]
    foreach cy [list $ptb_cy $ptt_cy] { lappend taps [dev::vgnd_ptap $ptL_cx $cy] }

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
    lassign [dev::gap1_pads $D(MN1) $D(MN2) $mn1_sr $A_py] A_py mn2_sr ab_py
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
    # A route: MN1 pad -> A_x vertical -> island pad, down to the A pin point below the QB_bot track
    lassign [dev::a_pin_route $D(MNA) $D(MPA) $ab_x $pad_off $mn1_sr $A_x $A_py $A_cy $A_py $y_QBb QB_bot] A_px A_y
    # MNA sources (odd columns) to VGND; MNA's other drain column straight up to the AB track
    set mcols [dict get $D(MNA) cols]
    for {set i 1} {$i < [llength $mcols]} {incr i 2} { dev::li_v [lindex $mcols $i] 0 [lindex [dict get $D(MNA) li] $i 3] }
    if {$abR > $ab_x} {
        dev::li_v $abR [lindex [dict get $D(MNA) li] 2 1] [expr {$y_AB + $mcon / 2.0}]
        dev::mcon $abR $y_AB
    }
    # MPA source (VDDL) to the VDDL ntap above and the VDDL track
    dev::vddl_source $D(MPA) $mpa_s $vt_li $y_VL
    # AB: one straight li1 column joining the MNA and MPA drains, up to the AB track
    dev::li_v $ab_x [lindex [dict get $D(MNA) li] 0 1] [expr {$y_AB + $mcon / 2.0}]
    dev::mcon $ab_x $y_AB
    dev::li_mcon $mn2_sr $y_AB

    # ---------- gap2 crossings ----------
    dev::crossing $xq1 $y_QBb $y_QBt
    dev::crossing $xq2 $y_Qb $y_Qt

    # ---------- R seg wiring ----------
    # each stage: gate pad, drain column, sources; input QB by met1 (below) or the previous drain column by li1
    dev::rseg_bottom_wiring D $R $bstages [expr {$buffered ? "O" : ""}]
    set R_cx [dict get $R O cx]; set R_cy [dict get $R O cy]
    dev::mcon $R_cx $R_cy
    if {$buffered} {
        # top stage O: gate pad right of the gate, drain S1 (column 0) straight down to the bottom band
        # (the S1 row to MNB/MPB's pad is drawn by the loop above), source n up to VGND, p down to VDDH
        dev::pair_bar $D(MPO) $D(MNO) $R_cx $R_cy
        dev::rect locali [expr {$x_cross - $li_w / 2.0}] [expr {[dict get $R B cy] - $li_w / 2.0}] \
            [expr {$x_cross + $li_w / 2.0}] [lindex [dict get $D(MNO) li] 0 3]
        dev::li_v [lindex [dict get $D(MNO) cols] 1] [lindex [dict get $D(MNO) li] 1 1] $H
        dev::li_v [lindex [dict get $D(MPO) cols] 1] [expr {$vddh_y - $lh}] [lindex [dict get $D(MPO) li] 1 3]
        set strip_x1 [expr {$x_cross + $li_w / 2.0 + $li_s}]
    } else {
        set strip_x1 [expr {[lindex [dict get $D(MPO) cols] 0] - $li_w / 2.0}]
    }
    # X pin point: (X_x, X_y) on the hd grid, the drive's drain column widened right to it (dev::x_pin_stub)
    set xd [dict get $R [lindex $stages end] xd]
    set dpx [dict get $R [lindex $stages end] cx]; set dpy [dict get $R [lindex $stages end] cy]
    set px0 [expr {[llength $stages] > 1 ? [dict get $R [lindex $bstages end-1] xd] - $li_w / 2.0 : $dpx - $con / 2.0 - $li_con1}]
    lassign [dev::x_pin_stub $D($mnL) $D($mpL) $xd $dpx $dpy $px0 $X_cands] X_x X_y
    # VDDH ntap of the R seg (one stage: above MPO, clear of every R-seg pfet), li1 strip to the right edge
    if {!$buffered} {
        lassign [dev::rseg_ntap_above D $R $bstages $ntR_min $gR $W] ntR_cx ntR_cy
        set ptR_cx $ntR_cx
    }
    set li [dev::tap n $ntR_cx $ntR_cy]
    lappend taps [list n $ntR_cx $ntR_cy]
    dev::li_v $ntR_cx $vddh_y [lindex $li 3]
    dev::strip $vddh_y $strip_x1 $W $W
    # VGND ptap of the R seg (top half row, p region)
    lappend taps [dev::vgnd_ptap $ptR_cx $ptt_cy]

    # ---------- met1 tracks ----------
    set tw $track_w
    set ext [expr {$mcon / 2.0 + $m1_mcon1}]
    dev::m1_h $y_QBb [expr {$pg(MP2) - $ext}] [expr {$xq1 + $ext}] $tw
    if {$buffered} {
        # QB to the top stage's pad: the QB_top track runs on to it, a met1 jog up to the pad's mcon
        dev::m1_h $y_QBt [expr {$xq1 - $ext}] [expr {$R_cx + $tw / 2.0}] $tw
        dev::rect metal1 [expr {$R_cx - $tw / 2.0}] [expr {$y_QBt - $tw / 2.0}] [expr {$R_cx + $tw / 2.0}] [expr {$R_cy + $ext}]
    } else {
        # QB to the R seg pad (a jog up at the gap2 crossing when MNO pushes the pad up)
        dev::rect metal1 [expr {$xq1 - $ext}] [expr {min($y_QBb, $R_cy) - $tw / 2.0}] \
            [expr {$R_cx + $ext}] [expr {max($y_QBb, $R_cy) + $tw / 2.0}]
        if {$R_cy > $y_QBb && max($xc + $vh, $mpa_s + $ext) + [tpl rules m1_s] > $xq1 - $ext \
                && $R_cy + $tw / 2.0 + [tpl rules m1_s] > $y_VL - $tw / 2.0} { error "MNO too wide: QB jog meets the VDDL track" }
    }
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
    set m2y1 [dev::vddl_pin $y_VL $xc $mpa_s $ext $tw]

    # ---------- wells ----------
    dev::wells $xLw $xRw $W $xI0 $xI1 $yI1 [dict get $D(MNA) yt]

    # ---------- labels and ports ----------
    dev::ports $A_px $A_y $X_x $X_y $xc $m2y1 $W
    # internal nets: plain (non-port) li1 labels, so extraction keeps their names; S1 S2 (S3 S4): the drain
    # column of each stage where it meets the next stage's gate pad row
    set nets [list Q [list $xq2 [expr {($y_Qb + $y_Qt) / 2.0}]] QB [list $xq1 [expr {($y_QBb + $y_QBt) / 2.0}]] \
        AB [list $ab_x $y_AB] N1 $nlab(MD1) N2 $nlab(MD2)]
    dev::net_labels [concat $nets [dev::stage_nets $R $stages]]

    # ---------- implants: hd-style bands at the edges (MASKHINTS), cell-flow.md ----------
    set g $sdm_grow                             ;# Magic's own tap/diff implant growth
    # nsdm edge bands; L seg: tap-cell profile (psdm around the VGND ptaps) at the bottom/top
    lassign [dev::edge_hints $W $H $ptb_cy $ptt_cy] nd pd
    set hv {}
    # psdm band 1.355..4.085 (hd logic profile at the edge) with a hole for an ntap's own nsdm
    # (a side piece narrower than vt_s is dropped: the hole then opens to that side)
    set pL2 [expr {$xLw - $nw_pdiff + $g}]
    lappend pd {*}[dev::band_hole 0 $pL2 $psdm_row_bot [expr {$H - $psdm_row_bot}] \
        [expr {$ntL_cx - $tap_w / 2.0 - $g}] [expr {$vddh_y - $tap_w / 2.0 - $g}] \
        [expr {$ntL_cx + $tap_w / 2.0 + $g}] [expr {$vddh_y + $tap_w / 2.0 + $g}]]
    set hvL [expr {max([lindex [dict get $D(MD1) gates] end 1], [lindex [dict get $D(MD2) gates] end 1]) + $vt_gate}]
    lappend hv [list 0 $hvtp_row_bot $hvL [expr {$H - $hvtp_row_bot}]]
    # lvt nfets sit ndiff_lvt_y0 from the edge: their nsdm joins the edge band
    lappend nd {*}[dev::lvt_nsdm $D(MN1) $D(MNA) $D(MN2) $H]
    # R seg: logic profile at the bottom, psdm band with the ntap hole, ptap profile at the top
    lappend nd {*}[dev::rseg_nsdm D $R $bstages $W]
    lappend pd {*}[dev::band_hole [expr {[dict get $D(MPO) x0] - $g}] $W $psdm_row_bot [expr {$H - $psdm_row_bot}] \
        [expr {$ntR_cx - $tap_w / 2.0 - $g}] [expr {$ntR_cy - $tap_w / 2.0 - $g}] \
        [expr {$ntR_cx + $tap_w / 2.0 + $g}] [expr {$ntR_cy + $tap_w / 2.0 + $g}]]
    lappend pd [list [expr {$ptR_cx - $tap_w / 2.0 - $g}] [expr {$ptt_cy - $tap_w / 2.0 - $g}] $W [expr {$H - $nsdm_edge}]]
    lappend hv [list [expr {[lindex [dict get $D(MPO) gates] 0 0] - $vt_gate}] $hvtp_row_bot $W [expr {$H - $hvtp_row_bot}]]

    # implants Magic grows itself (diffusion/tap + 0.125; hvt gate + vt_gate)
    lassign [dev::auto_implants D $taps] an ap ah
    set nd [dev::bridge_hints $nd $an]
    set pd [dev::bridge_hints $pd $ap]
    set hv [dev::bridge_hints $hv $ah]
    dev::cell_props $W $H $nd $pd $hv

    # ---------- geometry record for sign-off damage cases ----------
    dev::write_geom $outdir $cell cells/lsup/lsup.tcl \
        {W H xLw xI0 xI1 xRw y_QBb y_Qb y_VL y_QBt y_AB y_Qt xc xq1 xq2 A_x A_px A_y X_x X_y track_w} D

    # ---------- write ----------
    dev::cell_write $outdir $cell
    return [list $W $H]
}
