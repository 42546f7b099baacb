# lsclk family: Wilson current-mirror clock up-shifter (VDDL 0.3-0.5 V in, VDDH 1.8 V out), the lightest
# load on the VDDL clock net. One Magic Tcl proc per cell. `lsclk_1 OUTDIR ?SIZES?` paints, labels and writes
# OUTDIR/lsclk_1.{mag,gds,lef} plus OUTDIR/lsclk_1.geom.tcl (named coordinates the sign-off damage cases use).
# Needs tech/template.tcl and cells/devices.tcl sourced; reads SIZES (default cells/lsclk/lsclk_1.sizes.tcl
# next to this file) every call. Sizes are never hard-coded: w per finger = w/nf, any l; the cell width
# follows, rounded up to an ODD number of sites (the centred VDDL met2 pin then sits on a met2 track).
# Circuit and net names: cells/lsclk/spec.tcl. Output: the Schmitt first stage (Y -> S1: stacks MNO/MNO2 with
# middle SN and MPO/MPO2 with middle SP, feedback MNF gate S1 VDDH -> SN and MPF gate S1 SP -> VGND), then any of
# MNB/MPB, MNC/MPC, MND/MPD in that order, then the drive MNX/MPX (-> X).
# Limits of this floorplan (the proc stops with a message naming the limit; tests/cases/lsclk/layout_limits.tsv
# holds cases just inside and one grid step past several of them): MP1, MP3 nf = 1, MPA and MNA nf <= 2, MP2 nf <= 4;
# MP1 MP2 one flavour (standard, lvt or hvt), MP3 the same or hvt beside standard-Vt MP1 MP2 (MP1 then in
# the top row); MP1 in the top row up to w 0.52 (its gate pad M sits between
# it and the VDDH rail's li1 strip), wider in the bottom row (low mode) up to 1.475 (pdiff to the rail's top
# edge); MP2 w/nf up to the rail's top edge with its endcap poly_s from MP1's gate bar (1.17 beside a 0.42
# MP1); bottom-row MP1/MP2 w/nf + MP3 w <= 2.0 where they overlap (endcaps); MP3 w <= 1.475;
# MN2 w/nf: its ndiff ndiff_nw above the VDDL well and its gate-pad contact licon.14 above the VDDL ntap
# (1.495 beside a 0.84 MPA); output stages (n and p of a stage the same nf, 1 or 2; pfets hvt): bottom nfet
# w/nf <= 0.67, bottom pfet pdiff up to the rail's top edge; the Schmitt first stage (top half row, all six
# devices nf = 1, pfets hvt): nfets w <= 0.67 (ndiff_nw above the VDDH well), pfets w <= 1.235 (pdiff down to
# the rail centre, beside nfets up to 0.42; less beside wider ones: the pad row moves down); MNF's VDDH column
# passes over MPF's gate (li_w + li_s from both of its columns) when MPF l >= 0.40, else left of MPF.
#
# Floorplan (x left to right; y: VGND rail 0, VDDH rail 2.72, VGND rail 5.44), 33 sites with the sizes of
# cells/lsclk/lsclk_1.sizes.tcl (W 15.18, set by the top half row: MPF and MNF l 4.0; with feedback l 1.0 and
# MPO2 l 0.5 it was 27 sites, W 12.42, both half rows about equal):
#
#   y 5.44 ===================================== VGND =====================================================
#          ptap          MN2 (lvt, g AB, d Y)                           (Y pad) MNO2 MNO   MNF       ptap
#          MP1   MP3    |                    |                         |        MPO2  MPO    MPF         |
#   y 2.72 ===================================== VDDH =====================================================
#          MP2 (diode) ntap|                 | MPA + VDDL ntap         |        MPB MPC    MPX (drive)   |
#          ptap    MN1 (lvt, g A, d N1)      | MNA (g A, d AB)         |        MNB MNC    MNX           |
#   y 0    ===================================== VGND =====================================================
#          |<-- L seg (VDDH well) -->|<gap1>|<-- island (VDDL well) -->|<gap2>|<-- R seg (VDDH well) ---->|
#
#   L seg  (VDDH well, reaches the left edge; the Wilson mirror):
#                 top row    MP1 [VDDH | M | N1]  MP3 [M | N1 | Y]   (pfets above the VDDH rail; a MP1 wider than
#                            0.52 goes to the bottom row instead, [N1 | M | VDDH] left of MP2, its gate on the
#                            diode's gate bar, its drain down to the N1 bottom track, the M row on the rail band)
#                 bottom row MP2 [VDDH | M | M (| M | VDDH ...)] (the diode, its M columns joined under it); the VDDH ntap diff_s above MP2
#                 (under the M row) or, when MP2 is too wide for that, on the rail right of MP2
#                 M: MP2's drain column rises through the rail band to one li1 row under the top pfets (MP1's
#                 gate pad, MP3's source column); N1: one li1 row above the top pfets (MP1's drain column,
#                 MP3's gate pad = the feedback polycont, the only one joining MP3's gate to N1); lvt pfets keep
#                 their LVTN vt_s from the left edge (an hd neighbour's HVTP), VGND ptaps above/below
#   gap1   (p substrate, >= nw_s):   MN1 (bottom, gate A, drain N1; under the L seg when the mirror is
#                                    standard-Vt), MN2 (top, gate AB, drain Y)
#   island (own VDDL well, >= nw_s from every VDDH well): MPA (VDDL pfet) with the single VDDL ntap above it
#                                    (its contact the well's only tie); MNA below (AB one li1 column at the
#                                    island's left, up to MN2's gate pad row)
#   gap2   (p substrate, >= nw_s):   the N1 li1 crossing between the half rows; the li1 drop of the top
#                                    row's output to the bottom row
#   R seg  (VDDH well, reaches the right edge): the output stages. Top half row (mirrored: pfets above the
#                                    rail, nfets at the top, one pad row between): the Schmitt first stage O
#                                    alone, left to right: Y pad (fed by the Y track; its poly bar runs under
#                                    the S1 column to the four stack gates), S1 column, stacks
#                                    n [S1 | MNO2 | SN | MNO | VGND], p [S1 | MPO2 | SP | MPO | VDDH] (one strip
#                                    each when the pair has one w and flavour, else two joined by li1), S1 pad
#                                    (li1 row from the S1 column) on the feedback bar, n MNF [SN | VDDH] (its
#                                    VDDH column down over MPF's gate), p MPF [SP | VGND] (its VGND column up
#                                    right of MNF); bottom half row, left to right: B C D (present), the
#                                    drive MNX/MPX last; the first one (B) flipped, [drain] gate [source] with
#                                    its pad left of its drain column, sharing its source column with the next
#                                    stage's left source column when their w/nf, flavours, gate offsets and
#                                    pfet heights agree (else as the others). VDDH ntap under the top pfets or
#                                    beside the bottom ones, VGND ptap right of MNF (on MPF's VGND column when
#                                    it can).
# met1 tracks: bottom half N1_bot (MN1 drains -> crossing), VDDL (MPA source -> met2 pin at the cell centre);
#              top half Y (MP3 drain, MN2 drains, O's Y pad) and N1_top (MP3's pad -> crossing); in the R seg's
#              top half SN (MNO2/MNO's middle column -> MNF, on the n contact row, m1_s under the VGND rail)
#              and SP (MPO2/MPO's middle column -> MPF, on the top p contact row). AB is li1.
#              Only li1 crosses the VDDH rail.
# Pins: A and X on the hd li1 grid with router access (signoff/pinaccess.py), VDDL met2 inside the cell, VDDH
# and VGND the met1 rails. Internal nets carry plain li1 labels (N1 M Y AB, S1 S2 ..., SN SP), off the rail bands.
set ::lsclk_dir [file dirname [file normalize [info script]]]

namespace eval lsclk {}

# threshold flavour of a kit device name: lvt, hvt or std
proc lsclk::vt {kind} {
    if {[string match *lvt $kind]} { return lvt }
    if {[string match *hvt $kind]} { return hvt }
    return std
}
# Euclidean distance between two rectangles {x1 y1 x2 y2} (0 when they touch or overlap)
proc lsclk::rdist {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]; set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}
# columns of a device that are sources (the rightmost column is always a source: nf 1 [D S], nf 2 [S D S])
proc lsclk::is_src {d i} { return [expr {([llength [dict get $d cols]] - 1 - $i) % 2 == 0}] }

proc lsclk_1 {outdir {sizes_file ""}} {
    set cell lsclk_1
    if {$sizes_file eq ""} { set sizes_file [file join $::lsclk_dir $cell.sizes.tcl] }
    source $sizes_file
    dev::cell_vars   ;# arch numbers and rules as variables; H, e, ntap_y1 (bottom of a VDDH ntap on the rail)
    set th [expr {$tap_w / 2.0}]

    set taps {}
    dev::cell_begin $outdir $cell

    # ---------- devices ----------
    # output stages present in the sizes: O alone (MNO/MPO drive X), or O, then B C D (any, in order), X
    set stages {}; set sdev {}
    foreach {st mn mp} {O MNO MPO B MNB MPB C MNC MPC D MND MPD X MNX MPX} {
        set hn [dict exists $::sizes $cell $mn]; set hp [dict exists $::sizes $cell $mp]
        if {$hn != $hp} { error "lsclk_1 layout: $mn and $mp come as a pair (sizes give only one)" }
        if {$hn} { lappend stages $st; dict set sdev $st [list $mn $mp] }
    }
    if {[lindex $stages 0] ne "O" || [llength $stages] < 2 || [lindex $stages end] ne "X"} {
        error "lsclk_1 layout supports the buffered output O (B C D) X (sizes give: $stages)"
    }
    lassign [dict get $sdev [lindex $stages end]] mnL mpL   ;# the stage driving X
    set rdevs [concat {*}[dict values $sdev]]
    foreach n {MNO2 MNF MPO2 MPF} {
        if {![dict exists $::sizes $cell $n]} { error "lsclk_1 layout draws the Schmitt first stage: no $n in the sizes" }
    }
    foreach n [concat {MNA MPA MN1 MN2 MP1 MP2 MP3} $rdevs {MNO2 MNF MPO2 MPF}] {
        lassign [dev::size $cell $n] kind($n) w($n) l($n) nf($n)
        set wx($n) [dev::mos_width $l($n) $nf($n)]
    }
    set pt_top [expr {$H - $pdiff_y0}]       ;# top-row pdiff top (mirror of pdiff_y0)
    set nt_top [expr {$H - $ndiff_y0}]       ;# top-row ndiff top
    set s_off [expr {[tpl rules con_diff1] + $con / 2.0}]            ;# column centre from the diffusion edge
    set g_off [expr {[tpl rules con_diff1] + $con + [tpl rules con_gate]}]  ;# first gate from the diffusion edge
    set ptop [expr {$vddh_y - $rail_li_w / 2.0 - $li_s - $li_con1}]  ;# highest bottom-row pfet contact top
    set pbot [expr {$vddh_y + $rail_li_w / 2.0 + $li_s + $li_con1}]  ;# lowest top-row pfet contact bottom
    set pc_h [expr {$con / 2.0 + [tpl rules pc_poly1]}]              ;# gate bar half height
    set ec [tpl rules endcap]; set ps [tpl rules poly_s]

    # ---------- L seg: the Wilson mirror ----------
    foreach n {MP1 MP3} { if {$nf($n) != 1} { error "lsclk_1 layout supports $n nf=1 (nf=$nf($n))" } }
    if {$nf(MP2) > 4} { error "lsclk_1 layout supports MP2 nf<=4 (nf=$nf(MP2))" }
    set fl [lsort -unique [list [lsclk::vt $kind(MP1)] [lsclk::vt $kind(MP2)]]]
    set fl3 [lsclk::vt $kind(MP3)]
    if {[llength $fl] != 1 || ($fl3 ne $fl && !($fl eq "std" && $fl3 eq "hvt"))} {
        error "lsclk_1 layout needs MP1 MP2 MP3 of one flavour, or an hvt MP3 beside standard-Vt MP1 MP2 (sizes give: $kind(MP1) $kind(MP2) $kind(MP3))"
    }
    # lvt: the LVTN (gate + vt_gate) stays vt_s from the left edge (an hd neighbour's HVTP abuts there);
    # hvt: an HVTP band to the left edge like the hd cells'; standard: the gates sit g_off (> the 0.18
    # HVTP-to-gate spacing) inside the edge
    set xL0 [expr {$fl eq "lvt" ? [tpl rules vt_s] + $vt_gate - $g_off : $e}]
    # MP1's gate pad (M) under it keeps li_s from the VDDH rail's li1 strip: MP1 up to mp1_max sits in the top
    # row beside MP3 (its pad row is the M row); a wider MP1 goes to the bottom row, left of MP2, [N1 | M |
    # VDDH], its gate on the diode's gate bar (one pad for both), its drain column down to the N1 bottom
    # track, and the M row runs just above the rail's strip (low mode)
    set mp1_max [expr {$pt_top - ($vddh_y + $rail_li_w / 2.0 + $li_s + $con / 2.0 + $gate_pad_p + $con / 2.0)}]
    set low [expr {$w(MP1) > $mp1_max + 1e-9}]
    # (an hvt MP3 beside a standard-Vt mirror sits right of MP1, its own HVTP (Magic's, gate + vt_gate) far
    # from the left edge; in low mode MP3 would start at the edge)
    if {$low && $fl3 ne $fl} {
        error "an hvt MP3 beside a standard-Vt MP1 MP2 needs MP1 in the top row (MP1 w <= [format %.3f $mp1_max])"
    }
    if {$pt_top - $w(MP3) < $vddh_y - $rail_w / 2.0 - 1e-9} {
        error "MP3 too wide: pdiff past the VDDH rail bottom edge (w/nf <= [format %.3f [expr {$pt_top - $vddh_y + $rail_w / 2.0}]])"
    }
    set pad_dx [expr {$li_w / 2.0 + $li_s + $con / 2.0 + $li_con1}]  ;# gate pad centre off a column
    set bot_max [expr {$vddh_y + $rail_w / 2.0 - $pdiff_y0}]          ;# bottom-row pfet: pdiff to the rail's top edge
    if {!$low} {
        set D(MP1) [dev::mos $kind(MP1) $xL0 [expr {$pt_top - $w(MP1)}] $w(MP1) $l(MP1) 1 {n}]
        # MP1 gate pad: under MP1, right of its VDDH column (li_s clear of it)
        set mp1_v [lindex [dict get $D(MP1) cols] 0]
        set mp1_g [lindex [dict get $D(MP1) gates] 0]
        set M_cx [expr {max(([lindex $mp1_g 0] + [lindex $mp1_g 1]) / 2.0, $mp1_v + $pad_dx)}]
        set y_M [dev::g [expr {[dict get $D(MP1) yb] - $gate_pad_p - $con / 2.0}]]
        # bottom row: MP2 from xL0, contacts below ptop; pdiff up to the rail's top edge, its endcap poly_s
        # from MP1's gate bar, and (where they overlap in x) 2 endcaps + poly_s from MP3's pdiff
        set mp2_max [expr {min($vddh_y + $rail_w / 2.0, $y_M - $pc_h - $ps - $ec) - $pdiff_y0}]
        if {$w(MP2) > $mp2_max + 1e-9} {
            error "MP2 too wide per finger: pdiff past the VDDH rail top edge or its endcap meets MP1's gate bar (w/nf <= [format %.3f $mp2_max])"
        }
        set D(MP2) [dev::mos $kind(MP2) $xL0 $pdiff_y0 $w(MP2) $l(MP2) $nf(MP2) {n} $ptop]
        set mp2_m [lindex [dict get $D(MP2) cols] 1]
        set x3 [expr {[dict get $D(MP1) x1] + $diff_s}]
    } else {
        if {$w(MP1) > $bot_max + 1e-9} { error "MP1 too wide: pdiff past the VDDH rail top edge (w/nf <= [format %.3f $bot_max])" }
        set D(MP1) [dev::mos $kind(MP1) $xL0 $pdiff_y0 $w(MP1) $l(MP1) 1 {n} $ptop]
        set mp1_v [lindex [dict get $D(MP1) cols] 1]
        set y_M [dev::g [expr {$vddh_y + $rail_li_w / 2.0 + $li_s + $li_w / 2.0}]]
        if {$w(MP2) > $bot_max + 1e-9} {
            error "MP2 too wide per finger: pdiff past the VDDH rail top edge (w/nf <= [format %.3f $bot_max])"
        }
        set D(MP2) [dev::mos $kind(MP2) [expr {[dict get $D(MP1) x1] + $diff_s}] $pdiff_y0 $w(MP2) $l(MP2) $nf(MP2) {n} $ptop]
        set mp2_m [lindex [dict get $D(MP2) cols] 1]
        set M_cx $mp2_m
        set x3 $xL0
    }
    # top row: MP3 (right of MP1 when MP1 is there), its source column (M) not left of MP2's M column (the
    # M row runs between)
    set D(MP3) [dev::mos $kind(MP3) [dev::g [expr {max($x3, $mp2_m - $s_off)}]] \
                    [expr {$pt_top - $w(MP3)}] $w(MP3) $l(MP3) 1 {s} "" $pbot]
    set sep [expr {max($diff_s, 2 * $ec + $ps)}]
    foreach n [expr {$low ? {MP1 MP2} : {MP2}}] {
        if {[dict get $D($n) x1] + $diff_s > [dict get $D(MP3) x0] && [dict get $D($n) x0] - $diff_s < [dict get $D(MP3) x1] \
                && $pdiff_y0 + $w($n) + $sep > [dict get $D(MP3) yb] + 1e-9} {
            error "MP3 too wide against $n: their endcaps meet ($n w/nf + MP3 w <= [format %.3f [expr {$pt_top - $pdiff_y0 - $sep}]])"
        }
    }
    set mp3_m [lindex [dict get $D(MP3) cols] 0]
    if {$mp2_m - $li_w / 2.0 - $li_s < $mp1_v + $li_w / 2.0 - 1e-9} { error "MP2 l too short: its M column meets MP1's VDDH column" }
    # VDDH ntap: diff_s over MP2 (under the M row) or on the rail beside MP2, at the smallest x where its
    # diffusion keeps diff_s from the pfets, poly_tap from their poly, pc_ndiff from MP1's gate contact and
    # its li1 (contact height, li_con1 past the contact left and right, down to the rail's strip) li_s from
    # the li1 of other nets (M row and column, MP3's Y column); the placement with the smaller well wins
    set ptap_s [tpl rules poly_tap]; set pcn [tpl rules pc_ndiff]
    set bar1_r [expr {max($M_cx + $con / 2.0 + [tpl rules pc_poly], [lindex [dict get $D(MP1) gates] 0 1])}]
    set bar1_l [expr {min($M_cx - $con / 2.0 - [tpl rules pc_poly], [lindex [dict get $D(MP1) gates] 0 0])}]
    set mp3_y [lindex [dict get $D(MP3) cols] 1]
    set y_Yt0 [expr {$vddh_y + $rail_w / 2.0 + [tpl rules m1_s] + $track_w / 2.0}]
    set keep {}
    foreach n {MP1 MP2 MP3} {
        lappend keep [list d [list [dict get $D($n) x0] [dict get $D($n) yb] [dict get $D($n) x1] [dict get $D($n) yt]] $diff_s]
    }
    foreach n [expr {$low ? {MP1 MP2} : {MP2}}] {
        foreach gt [dict get $D($n) gates] { lappend keep [list d [list [lindex $gt 0] [dict get $D($n) yb] [lindex $gt 1] [expr {[dict get $D($n) yt] + $ec}]] $ptap_s] }
    }
    set g3 [lindex [dict get $D(MP3) gates] 0]
    lappend keep [list d [list [lindex $g3 0] [expr {[dict get $D(MP3) yb] - $ec}] [lindex $g3 1] [dict get $D(MP3) yt]] $ptap_s]
    if {!$low} {
        lappend keep [list d [list $bar1_l [expr {$y_M - $pc_h}] $bar1_r [dict get $D(MP1) yb]] $ptap_s]
        lappend keep [list d [list [expr {$M_cx - $con / 2.0}] [expr {$y_M - $con / 2.0}] [expr {$M_cx + $con / 2.0}] [expr {$y_M + $con / 2.0}]] $pcn]
    }
    set row_l [expr {min($M_cx - $con / 2.0 - $li_con1, $mp2_m - $li_w / 2.0)}]
    set row_r [expr {max($mp3_m, $mp2_m) + $li_w / 2.0}]
    lappend keep [list l [list $row_l [expr {$y_M - $li_w / 2.0}] $row_r [expr {$y_M + $li_w / 2.0}]] $li_s]
    lappend keep [list l [list [expr {$mp2_m - $li_w / 2.0}] [expr {$pdiff_y0 - $gate_pad_p - $con}] [expr {$mp2_m + $li_w / 2.0}] $y_M] $li_s]
    lappend keep [list l [list [expr {$mp3_y - $li_w / 2.0}] [expr {$y_Yt0 - $mcon / 2.0}] [expr {$mp3_y + $li_w / 2.0}] [dict get $D(MP3) yt]] $li_s]
    set best ""
    foreach cy0 [list [expr {max($vddh_y, [dict get $D(MP2) yt] + $diff_s + $th)}] $vddh_y] {
        set cy [dev::g $cy0]
        for {set cx [expr {$mp2_m + $pad_dx}]} {$cx < $mp2_m + 6.0} {set cx [expr {$cx + [tpl rules grid]}]} {
            set td [list [expr {$cx - $th}] [expr {$cy - $th}] [expr {$cx + $th}] [expr {$cy + $th}]]
            set tl [list [expr {$cx - $con / 2.0 - $li_con1}] [expr {$vddh_y - $rail_li_w / 2.0}] \
                         [expr {$cx + $con / 2.0 + $li_con1}] [expr {$cy + $con / 2.0}]]
            set ok 1
            foreach k $keep {
                lassign $k kk rc s
                set me [expr {$kk eq "d" ? $td : $tl}]
                if {[lsclk::rdist $me $rc] < $s - 1e-9} { set ok 0; break }
            }
            if {$ok} break
        }
        if {!$ok} continue
        set wl [expr {$cx + $th + $nw_ntap}]
        if {$best eq "" || $wl < [lindex $best 0] - 1e-9} { set best [list $wl $cx $cy] }
    }
    if {$best eq ""} { error "lsclk_1 layout: no place for the L seg's VDDH ntap" }
    lassign $best - ntL_cx ntL_cy
    set ntL_cx [dev::g $ntL_cx]
    set xLw [expr {max([dict get $D(MP1) x1], [dict get $D(MP2) x1], [dict get $D(MP3) x1]) + $nw_pdiff}]
    set xLw [expr {max($xLw, $ntL_cx + $th + $nw_ntap)}]
    set pg(MP3) [expr {([lindex [dict get $D(MP3) gates] 0 0] + [lindex [dict get $D(MP3) gates] 0 1]) / 2.0}]

    # gap1: MN1 bottom, MN2 top. MN2 keeps ndiff_nw from the L seg well. MN1 (bottom row) may tuck under
    # the L seg when its ndiff is ndiff_nw below the well and the mirror is standard-Vt (an lvt or hvt
    # mirror's implant would come within vt_s of MN1's LVTN): at the smallest x where its diffusion, gate
    # poly (up to its gate pad at the A row), pad contact and li1 keep their spacings from MP2 (pdiff, gate
    # bar, pad contact, pad and M column li1) and from the L seg's bottom ptap
    set xg1 [expr {$xLw + $ndiff_nw}]
    set xn1 $xg1
    if {$fl eq "std" && $ndiff_lvt_y0 + $w(MN1) + $ndiff_nw <= $nw_y0 + 1e-9} {
        set yt1 [expr {$ndiff_lvt_y0 + $w(MN1)}]
        set apy [expr {$pin_y0 + $pin_dy * ceil(($yt1 + $gate_pad_n + $con / 2.0 - $pin_y0) / $pin_dy - 1e-9)}]
        set cy2 [expr {$pdiff_y0 - $gate_pad_p - $con / 2.0}]   ;# MP2's gate pad row (dev::gate_bar)
        set bar2_l [expr {min($mp2_m - $con / 2.0 - [tpl rules pc_poly], [lindex [dict get $D([expr {$low ? "MP1" : "MP2"}]) gates] 0 0])}]
        set bar2_r [expr {max($mp2_m + $con / 2.0 + [tpl rules pc_poly], [lindex [dict get $D(MP2) gates] end 1])}]
        set ptb [expr {$ptap_edge + $tap_w / 2.0}]
        set k2 {}
        lappend k2 [list d [list [dict get $D(MP2) x0] [dict get $D(MP2) yb] [dict get $D(MP2) x1] [dict get $D(MP2) yt]] $diff_s]
        if {$low} {
            set r1 [list [dict get $D(MP1) x0] [dict get $D(MP1) yb] [dict get $D(MP1) x1] [dict get $D(MP1) yt]]
            set n1c [lindex [dict get $D(MP1) cols] 0]
            lappend k2 [list d $r1 $diff_s] [list p $r1 [tpl rules poly_diff]] [list c $r1 [tpl rules pc_pdiff]]
            lappend k2 [list l [list [expr {$n1c - $li_w / 2.0}] [expr {$cy2 - $mcon / 2.0}] [expr {$n1c + $li_w / 2.0}] $vddh_y] $li_s]
        }
        lappend k2 [list d [list $bar2_l [expr {$cy2 - $pc_h}] $bar2_r [dict get $D(MP2) yb]] [tpl rules poly_diff]]
        lappend k2 [list d [list [expr {$mp2_m - $con / 2.0}] [expr {$cy2 - $con / 2.0}] [expr {$mp2_m + $con / 2.0}] [expr {$cy2 + $con / 2.0}]] [tpl rules pc_ndiff]]
        lappend k2 [list d [list $e [expr {$ptb - $th}] [expr {$e + $tap_w}] [expr {$ptb + $th}]] $diff_s]
        lappend k2 [list p [list [dict get $D(MP2) x0] [dict get $D(MP2) yb] [dict get $D(MP2) x1] [dict get $D(MP2) yt]] [tpl rules poly_diff]]
        lappend k2 [list p [list $bar2_l [expr {$cy2 - $pc_h}] $bar2_r [dict get $D(MP2) yb]] $ps]
        lappend k2 [list c [list [dict get $D(MP2) x0] [dict get $D(MP2) yb] [dict get $D(MP2) x1] [dict get $D(MP2) yt]] [tpl rules pc_pdiff]]
        set mp2_mr [lindex [dict get $D(MP2) cols] [expr {[llength [dict get $D(MP2) cols]] >= 4 ? 3 : 1}]]
        lappend k2 [list l [list [expr {$mp2_m - $li_w / 2.0}] [expr {$cy2 - $con / 2.0 - $li_con1}] [expr {$mp2_mr + $li_w / 2.0}] $vddh_y] $li_s]
        lappend k2 [list l [list [expr {$e + $th - $con / 2.0}] 0 [expr {$e + $th + $con / 2.0}] [expr {$ptb + $con / 2.0 + $li_con1}]] $li_s]
        set wx1 [dev::mos_width $l(MN1) $nf(MN1)]
        for {set x [expr {$e + $tap_w + $diff_s}]} {$x < $xg1} {set x [expr {$x + [tpl rules grid]}]} {
            set sr [expr {$x + $wx1 - $s_off}]                ;# MN1's right (source) column: its gate pad
            set nd [list $x $ndiff_lvt_y0 [expr {$x + $wx1}] $yt1]
            set po [list [expr {$x + $g_off}] $yt1 [expr {$sr + $con / 2.0 + [tpl rules pc_poly]}] [expr {$apy + $pc_h}]]
            set pc [list [expr {$sr - $con / 2.0}] [expr {$apy - $con / 2.0}] [expr {$sr + $con / 2.0}] [expr {$apy + $con / 2.0}]]
            set li [list [expr {$x + $s_off - $li_w / 2.0}] 0 [expr {$sr + $con / 2.0 + $li_con1}] [expr {max($apy, $cy2) + $con / 2.0 + $li_con1}]]
            set ok 1
            foreach k $k2 {
                lassign $k kk rc s
                set me [dict get [dict create d $nd p $po c $pc l $li] $kk]
                if {[lsclk::rdist $me $rc] < $s - 1e-9} { set ok 0; break }
            }
            if {$ok} { set xn1 [dev::g $x]; break }
        }
    }
    set D(MN1) [dev::mos $kind(MN1) $xn1 $ndiff_lvt_y0 $w(MN1) $l(MN1) $nf(MN1) {s}]
    set D(MN2) [dev::mos $kind(MN2) $xg1 [expr {$H - $ndiff_lvt_y0 - $w(MN2)}] $w(MN2) $l(MN2) $nf(MN2) {n}]
    # A: MN1 gate pad on its right source column, then an li1 vertical on the pin grid
    # (A vertical A_x li_s clear of MN1's source column; the pad centred on a pin-grid y A_py: the A pin point
    # sits on the pad's li1 row)
    lassign [dev::a_start $D(MN1)] mn1_sr A_x A_py
    # the island well keeps nw_s from the L seg well; MN1 / MN2 push it right only when their ndiff is not
    # ndiff_nw below / above it (MN2 is checked against the island's top once that is known)
    set xI0 [expr {$xLw + $nw_s}]
    if {[dict get $D(MN1) yt] + $ndiff_nw > $nw_y0 + 1e-9} { set xI0 [expr {max($xI0, [dict get $D(MN1) x1] + $ndiff_nw)}] }
    # MN2's drain columns run down to the Y track beside the island: they stay li_w + li_s left of AB
    set mn2_dr 0
    for {set i 0} {$i < [llength [dict get $D(MN2) cols]]} {incr i} {
        if {![lsclk::is_src $D(MN2) $i]} { set mn2_dr [expr {max($mn2_dr, [lindex [dict get $D(MN2) cols] $i])}] }
    }

    # island: MPA (VDDL pfet, one finger) with the VDDL ntap above it; MNA below it. Both start with a
    # drain column (AB) on one x: AB is one straight li1 column at the island's left side, sources to
    # the right (MNA: D S D ..., MPA: D S). One poly bar between the rows joins every gate of both (A),
    # its contact left of the AB column.
    if {$nf(MPA) > 2} { error "lsclk_1 layout supports MPA nf<=2 (nf=$nf(MPA))" }
    if {$nf(MNA) > 2} { error "lsclk_1 layout supports MNA nf<=2 (nf=$nf(MNA))" }
    set s_off [expr {[tpl rules con_diff1] + $con / 2.0}]
    set pad_off [expr {$li_w / 2.0 + $li_s + $con / 2.0 + $li_con1}]  ;# A pad centre left of the AB column
    # (the A pad's poly stays poly_s clear of MN1's gate-pad poly: + con + 2 pc_poly + poly_s)
    # the A pin's hd grid x: the first one li_w + li_s right of MN1's source column; AB li_w + li_s right of it
    set A_px0 [expr {$pin_x0 + $site_w * ceil(($mn1_sr + $li_w + $li_s - $pin_x0) / $site_w - 1e-9)}]
    set ab_x [expr {max($mn1_sr + $pad_off + $con + 2 * [tpl rules pc_poly] + [tpl rules poly_s], $A_px0 + $li_w + $li_s, \
                        [dict get $D(MN1) x1] + $diff_s + $s_off, \
                        $xI0 + $nw_pdiff + $s_off, $mn2_dr + $li_w + $li_s)}]
    # MNA, then the A pad between the rows; MPA above (moved up when MNA leaves no room for the pad, licon.9),
    # the VDDL ntap above MPA
    lassign [dev::island D $ab_x $s_off [list $kind(MNA) $w(MNA) $l(MNA) $nf(MNA)] [list $kind(MPA) $w(MPA) $l(MPA) $nf(MPA)]] \
        A_cy xI0 xI1 mpa_s vt_cx vt_cy vt_li yI1
    lappend taps [list n $vt_cx $vt_cy]
    # MN2 (top row) over the island: its ndiff ndiff_nw above the VDDL well, its gate pad's contact (at its
    # rightmost column, gate_pad_n under its ndiff) pc_ndiff above the VDDL ntap
    set mn2_lim 1e9
    if {[dict get $D(MN2) x1] + $ndiff_nw > $xI0 + 1e-9} { set mn2_lim [expr {$H - $ndiff_lvt_y0 - $yI1 - $ndiff_nw}] }
    set mn2_pc [lindex [dict get $D(MN2) cols] end]
    if {abs($mn2_pc - $vt_cx) < $con / 2.0 + $tap_w / 2.0 + [tpl rules pc_ndiff] - 1e-9} {
        set mn2_lim [expr {min($mn2_lim, $H - $ndiff_lvt_y0 - ($vt_cy + $tap_w / 2.0 + [tpl rules pc_ndiff] + $con + $gate_pad_n))}]
    }
    if {$w(MN2) > $mn2_lim + 1e-9} {
        error "MN2 too wide per finger: its ndiff meets the VDDL well or its gate pad the VDDL ntap (w/nf <= [format %.3f $mn2_lim])"
    }

    # gap2 crossings (right of every island/MNA li1 vertical), R seg
    set abR [lindex [dict get $D(MNA) cols] [expr {[llength [dict get $D(MNA) cols]] > 2 ? 2 : 0}]]
    # the second MNA drain column must clear the MPA source column and the VDDL ntap's li1
    if {$abR > $ab_x + 1e-6 && $abR - $li_w / 2.0 - $li_s < max([lindex [dict get $D(MPA) li] 1 2], $vt_cx + $con / 2.0)} {
        error "MNA l too short for its second drain column beside MPA"
    }
    # the N1 li1 crossing right of the island, li_w + li_s clear of the second MNA drain column
    set xq1 [expr {$xI1 + $cross_x0}]
    if {$abR > $ab_x + 1e-6 && abs($xq1 - $abR) < $li_w + $li_s} { set xq1 [expr {$abR + $li_w + $li_s}] }
    # (clear of MN2's columns too: the crossing rises to the N1 top track, beside MN2's diffusion; and of
    # MNA's columns: its lower end, the N1 bottom track's mcon, sits just above MNA)
    set xq1 [expr {max($xq1, [lindex [dict get $D(MN2) cols] end] + $pad_dx, [lindex [dict get $D(MNA) cols] end] + $li_w + $li_s)}]
    set xRw [expr {max($xI1 + $nw_s, $xq1 + $li_w + $li_s)}]
    # R seg: the output stages. O = the Schmitt first stage (Y -> S1) in the TOP half row (mirrored: pfets above
    # the VDDH rail, nfets at the top, fed by the Y track), its S1 column handing S1 to the bottom half row
    # (the VDDH li1 strip starts right of the drop), which holds B C D (those present) and X = MNX/MPX (the
    # drive) left to right, nfet below, pfet above.
    # A bottom stage is [source] gate [drain] (nf 2: S G D G S, one drain column in the middle); n and p
    # drain columns share one x (xd); the gate pad sits left of the drain column between the rows, where
    # the source columns (n down to VGND, p up to VDDH) leave room; the previous stage's drain column
    # reaches it with one li1 row. (O's own arrangement: below.)
    set cg [tpl rules con_gate]
    dev::check_stages lsclk_1 $stages $sdev nf kind
    # The R seg is placed in trial passes (nothing painted, ::dev::dry): the first bottom stage drawn as usual
    # (pass 0) or flipped (pass 1: [drain] gate [source], its pad left of its drain column, its source column
    # shared with the next stage's left source column, one diffusion strip per polarity: only when their w/nf,
    # flavours and gate-to-drain offsets agree); the pass with the fewest sites wins (ties: pass 0), then the
    # R seg is placed for real.
    set tg_opts {0 1}
    set best_tg 0; set best_ns 1e9
    foreach pass [concat $tg_opts final] {
    if {$pass eq "final"} { set flipB $best_tg; set ::dev::dry 0 } else { set flipB $pass; set ::dev::dry 1 }
    if {[catch {
        set buffered 1
        set prevN ""; set prevP ""
        # top half row: the Schmitt first stage O (mirrored: pfets above the VDDH rail, nfets at the top, one pad
        # row between them). Left to right: the Y pad (its mcon on the Y track's jog), the S1 column (xT: MNO2's
        # and MPO2's drains, down to the y_S1t row just above the rail band's li1 strip, which runs left to the
        # li1 drop at x_drop, li_w + li_s right of gap2's li1 verticals, down to B's pad row: B C D X fill the
        # bottom row from the R well edge), the stacks n [S1 | Y MNO2 | SN | Y MNO | VGND] and
        # p [S1 | Y MPO2 | SP | Y MPO | VDDH] (one strip each when the two devices have one w and flavour, else
        # two strips joined by li1 at their SN / SP columns), one poly bar joining their four gates to the Y pad
        # (under the S1 column), then the S1 pad (one li1 row from the S1 column) with the feedback pair
        # n MNF [SN | S1 | VDDH] and p MPF [SP | S1 | VGND] right of it on one poly bar. MNF's VDDH column goes
        # straight down over MPF's gate to the rail's li1 strip, MPF's VGND column up right of MNF; SN and SP
        # are joined to the stacks by met1 rows on the contact rows (they cross the VGND / VDDH columns).
        set tstages {O}
        foreach n {MNO MNO2 MNF MPO MPO2 MPF} {
            if {$nf($n) != 1} { error "lsclk_1 layout supports the Schmitt first stage with nf=1 ($n nf=$nf($n))" }
        }
        foreach n {MPO MPO2 MPF} {
            if {![string match *hvt $kind($n)]} { error "lsclk_1 layout needs an hvt $n (the R seg HVTP band covers it)" }
        }
        set x_drop [dev::g [expr {max($xq1, $abR) + $li_w + $li_s}]]
        set y_S1t [expr {$pbot - $li_con1 + $li_w / 2.0}]
        # (the Y pad, pad_dx left of the S1 column, keeps li_s from gap2's N1 crossing and its met1 jog m1_s
        # from the N1 top track's end)
        set ext1 [expr {$mcon / 2.0 + $m1_mcon1}]
        set xT [dev::g [expr {max($x_drop, $xRw + $nw_pdiff + $s_off, \
                    $xq1 + $li_w / 2.0 + $li_s + $con / 2.0 + $li_con1 + $pad_dx, \
                    $xq1 + $ext1 + [tpl rules m1_s] + $track_w / 2.0 + $pad_dx)}]]
        set xdt $xT
        set ynt [expr {$H - $ndiff_y0}]
        foreach n {MNO2 MNO MNF} {
            if {$ynt - $w($n) - $ndiff_nw < $nw_y1 - 1e-9} {
                error "$n too wide: ndiff to the VDDH well (w/nf <= [format %.3f [expr {$ynt - $nw_y1 - $ndiff_nw}]])"
            }
        }
        set cyT [dev::g [expr {$ynt - max($w(MNO2), $w(MNO), $w(MNF)) - $gate_pad_n - $con / 2.0}]]
        set ytp [expr {min($H - $pdiff_y0, $cyT - $con / 2.0 - [tpl rules pc_pdiff])}]
        foreach n {MPO2 MPO MPF} {
            if {$ytp - $w($n) < $vddh_y - 1e-9} {
                error "$n too wide per finger: pdiff past the VDDH rail centre (w/nf <= [format %.3f [expr {$ytp - $vddh_y}]])"
            }
        }
        # stacks: one strip when the pair has one w and flavour, else two strips diff_s apart
        set D(MNO2) [dev::mos $kind(MNO2) [expr {$xdt - $s_off}] [expr {$ynt - $w(MNO2)}] $w(MNO2) $l(MNO2) 1 {n}]
        set D(MPO2) [dev::mos $kind(MPO2) [expr {$xdt - $s_off}] [expr {$ytp - $w(MPO2)}] $w(MPO2) $l(MPO2) 1 {s} "" $pbot]
        foreach {a b ytop cap cb} [list MNO2 MNO $ynt n "" MPO2 MPO $ytp s $pbot] {
            set sh($b) [expr {abs($w($a) - $w($b)) < 1e-9 && $kind($a) eq $kind($b)}]
            set x [expr {$sh($b) ? [lindex [dict get $D($a) cols] 1] - $s_off : [dict get $D($a) x1] + $diff_s}]
            if {$cb eq ""} {
                set D($b) [dev::mos $kind($b) $x [expr {$ytop - $w($b)}] $w($b) $l($b) 1 $cap]
            } else {
                set D($b) [dev::mos $kind($b) $x [expr {$ytop - $w($b)}] $w($b) $l($b) 1 $cap "" $cb]
            }
        }
        # right end of the Y bar (the stacks' gates); the S1 pad poly_s right of it
        set ybr 0
        foreach n {MNO2 MNO MPO2 MPO} { set ybr [expr {max($ybr, [lindex [dict get $D($n) gates] 0 1])}] }
        set cxS [dev::g [expr {$ybr + $ps + $con / 2.0 + [tpl rules pc_poly]}]]
        # feedback pair: MNF's VDDH column (its right column) li_w + li_s clear of the S1 pad's li1; it reaches
        # the rail's strip either over MPF's gate (li_w + li_s from both of MPF's columns) or left of MPF (MPF then
        # li_w + li_s right of it; the S1 pad keeps it more than li_w + li_s right of MPO's VDDH column): the
        # narrower one (over the gate needs MPF l >= 0.40). MPF's VGND column is li_w + li_s right of it either way.
        set lws [expr {$li_w + $li_s}]
        set xn [expr {max([dict get $D(MNO) x1] + $diff_s, $ybr + $ps - $g_off)}]
        set xn [expr {max($xn, $cxS + $con / 2.0 + $li_con1 + $li_s + $li_w / 2.0 - ($wx(MNF) - $s_off))}]
        set xp0 [expr {max([dict get $D(MPO) x1] + $diff_s, $ybr + $ps - $g_off)}]
        set c1n0 [expr {$xn + $wx(MNF) - $s_off}]
        set fbs {}
        if {$wx(MPF) - 2 * $s_off >= 2 * $lws - 1e-9} {
            set c1n $c1n0; set xp $xp0
            if {$c1n < $xp + $s_off + $lws} { set c1n [expr {$xp + $s_off + $lws}] }
            if {$c1n > $xp + $wx(MPF) - $s_off - $lws} { set xp [expr {$c1n - $wx(MPF) + $s_off + $lws}] }
            lappend fbs [list $c1n $xp]
        }
        lappend fbs [list $c1n0 [expr {max($xp0, $c1n0 + $lws - $s_off)}]]
        set best_fb ""
        foreach fb $fbs {
            lassign $fb c1n xp
            set r [expr {max($c1n + $s_off, $xp + $wx(MPF))}]
            if {$best_fb eq "" || $r < [lindex $best_fb 0] - 1e-9} { set best_fb [list $r $c1n $xp] }
        }
        lassign $best_fb - c1n xp
        set xn [expr {$c1n - $wx(MNF) + $s_off}]
        set D(MNF) [dev::mos $kind(MNF) [dev::g $xn] [expr {$ynt - $w(MNF)}] $w(MNF) $l(MNF) 1 {n}]
        set D(MPF) [dev::mos $kind(MPF) [dev::g $xp] [expr {$ytp - $w(MPF)}] $w(MPF) $l(MPF) 1 {s} "" $pbot]
        dict set R O [dict create xd $xdt cy $cyT cx [expr {$xdt - $pad_dx}] n MNO p MPO]
        set top_p {MPO2 MPO MPF}
        set top_n {MNO2 MNO MNF}
        set xO [dict get $R O xd]
        # the top stage hands its output to the bottom row at x_drop
        dict set R O xd $x_drop
        set bstages [lrange $stages [llength $tstages] end]   ;# bottom half row, left to right: (B) (C D) X
        set shared ""
        foreach st $bstages {
            lassign [dict get $sdev $st] mn mp
            set offN [expr {$s_off + $l($mn) + 2 * $cg + $con}]
            set offP [expr {$s_off + $l($mp) + 2 * $cg + $con}]
            set bi [lsearch $bstages $st]
            set flip 0
            if {$prevN eq "" && $flipB} {
                if {$nf($mn) != 1 || $bi + 1 >= [llength $bstages]} { error "no flip: $mn nf=$nf($mn)" }
                lassign [dict get $sdev [lindex $bstages $bi+1]] nxn nxp
                if {abs($w($mn) - $w($nxn)) > 1e-9 || abs($w($mp) - $w($nxp)) > 1e-9 \
                        || $kind($mn) ne $kind($nxn) || $kind($mp) ne $kind($nxp) || abs($l($mn) + $l($nxn) - $l($mp) - $l($nxp)) > 1e-9} {
                    error "no flip: $st and the next stage differ"
                }
                set flip 1
            }
            if {$prevN eq "" && !$flip} {
                set xd [expr {max($xRw + $nw_pdiff + $offP, $xI1 + $offN, [dict get $D(MNA) x1] + $diff_s + $offN, \
                                  $abR + $li_w + $li_s + $offP - $s_off)}]
                if {$buffered} {
                    set xd [expr {max($xd, $x_drop + $li_w + $li_s + max($offN, $offP) - $s_off)}]
                }
            } elseif {$flip} {
                # flipped [drain] gate [source]: the drain column (xd) is the left one, its pad pad_dx left of it
                # (x_drop's row reaches it from the left; its poly bar passes under the drain column)
                set xd [expr {max($xRw + $nw_pdiff + $s_off, $xI1 + $s_off, [dict get $D(MNA) x1] + $diff_s + $s_off, \
                                  $abR + $li_w + $li_s, $x_drop + $pad_dx)}]
                set offN $s_off; set offP $s_off
            } elseif {$shared ne ""} {
                set xd [expr {$shared + $offN - $s_off}]
            } else {
                set xd [expr {max([dict get $D($prevN) x1] + $diff_s + $offN, [dict get $D($prevP) x1] + $diff_s + $offP)}]
            }
            set xd0 $xd
            # rows first (they depend on the widths only): pad row above the nfet, pfet above the pad; the row
            # from the previous stage's drain column to this pad passes over that stage's right source columns
            # (nf 2): it keeps li_s from their li1 (gate_pad_n over its nfet, gate_pad_p under its pfet)
            set cy [expr {$ndiff_y0 + $w($mn) + $gate_pad_n + $con / 2.0}]
            if {$prevN ne "" && $nf($prevN) > 1} {
                set cy [expr {max($cy, [dict get $D($prevN) yt] + $gate_pad_n + $con / 2.0)}]
                if {$cy > [dict get $D($prevP) yb] + [tpl rules con_diff] - $li_con1 - $li_s - $li_w / 2.0 + 1e-9} {
                    error "$mn too wide against $prevN/$prevP: its gate pad row meets $prevP's source column"
                }
            }
            set cy [dev::g $cy]
            set yb [expr {max($pdiff_y0, $cy + $con / 2.0 + [tpl rules pc_pdiff])}]
            # (nf 2 with a next stage: the next pad row passes over this stage's right source columns, so this
            # pfet sits high enough above that row: gate_pad_n over the taller nfet, li_s under this pfet's li1)
            set bi [lsearch $bstages $st]
            if {$nf($mn) > 1 && $bi + 1 < [llength $bstages]} {
                set nxn [lindex [dict get $sdev [lindex $bstages $bi+1]] 0]
                set cyn [expr {$ndiff_y0 + max($w($nxn), $w($mn)) + $gate_pad_n + $con / 2.0}]
                set yb [expr {max($yb, $cyn + $li_w / 2.0 + $li_s + $li_con1 - [tpl rules con_diff])}]
            }
            # under a top-row pfet: this pfet's endcap must keep poly_s from its endcap, else it moves right of it
            foreach tp $top_p {
                if {[dict get $D($tp) yb] < $yb + $w($mp) + 2 * [tpl rules endcap] + [tpl rules poly_s] - 1e-9} {
                    set xd [expr {max($xd, [dict get $D($tp) x1] + $diff_s + $offP)}]
                }
            }
            # the drive with 2 fingers has source columns right of its drain column: the X pin point can widen
            # the drain column only a little (pitch - li_w - li_s) towards the nearest grid x; else the drain
            # column itself goes on the pin grid
            if {$st eq [lindex $stages end] && $nf($mn) > 1} {
                set dmax [expr {min($offN, $offP) - $s_off - $li_w - $li_s}]
                set gx [expr {$pin_x0 + $site_w * round(($xd - $pin_x0) / $site_w)}]
                # (no push when a pin-grid y lies between its nfet's and pfet's contacts, where no source column
                # runs: the stub then goes right from the drain column to the next grid x at that y)
                set wlo [expr {$ndiff_y0 + $w($mn) - [tpl rules con_diff] + $li_con1 + $li_s + $li_w / 2.0}]
                set whi [expr {$yb + [tpl rules con_diff] - $li_con1 - $li_s - $li_w / 2.0}]
                set gy [expr {$pin_y0 + $pin_dy * ceil(($wlo - $pin_y0) / $pin_dy - 1e-9)}]
                set between [expr {$gy < $whi + 1e-9 && $gy > $vgnd_y0 + $rail_w / 2.0 + [tpl rules m1_s] + $mcon / 2.0 + [tpl rules m1_mcon] - 1e-9 \
                                   && $gy < $vddh_y - $rail_w / 2.0 - [tpl rules m1_s] - $mcon / 2.0 - [tpl rules m1_mcon] + 1e-9}]
                if {abs($gx - $xd) > $dmax + 1e-9 && !$between} {
                    set xd [expr {$pin_x0 + $site_w * ceil(($xd - $pin_x0) / $site_w - 1e-9)}]
                }
            }
            set xd [dev::g $xd]
            if {$shared ne "" && (abs($xd - [dev::g $xd0]) > 1e-9 || abs($yb - [dict get $D($prevP) yb]) > 1e-9)} {
                error "no flip: $st moved off the shared strip"
            }
            set shared ""
            # nfet and pfet (a top-row pfet above the pfet moved it right of that one: endcap check above)
            dev::bottom_stage D $mn $mp $xd $offN $offP $yb $ptop
            # drain and source column indices (flipped: drain 0, source 1; else drain 1, sources 0 2)
            set dci [expr {$flip ? 0 : 1}]
            set sci [expr {$flip ? {1} : ($nf($mn) > 1 ? {0 2} : {0})}]
            dict set R $st [dict create xd $xd cy $cy cx [expr {$xd - $pad_dx}] n $mn p $mp dc $dci sc $sci]
            if {$flip} { set shared [lindex [dict get $D($mn) cols] 1] }
            set prevN $mn; set prevP $mp
        }
        if {$buffered} {
            # (check) a top pfet's endcap (below it) keeps poly_s from the endcap of any bottom pfet under it
            dev::top_endcap_check D $top_p $R $bstages
        }
        set gR [expr {([lindex [dict get $D(MPO) gates] 0 0] + [lindex [dict get $D(MPO) gates] 0 1]) / 2.0}]
        # X pin point candidates: the hd grid x nearest the X drain column, then the one at or right of it
        # (the li1 stub from the column to it is checked below)
        set xdL [dict get $R [lindex $stages end] xd]
        set X_cands [dev::x_pin_cands $xdL]
        set xmax [expr {max([dict get $D($mpL) x1], [dict get $D($mnL) x1], [lindex $X_cands end] + $li_w / 2.0) + $e}]
        foreach m [concat $top_n $top_p] { set xmax [expr {max($xmax, [dict get $D($m) x1] + $e)}] }
        set ntR_min [expr {$xRw + $nw_ntap + $tap_w / 2.0}]
        if {$buffered} {
            # R-seg VDDH ntap: under MPO (between the rail band and MPO, clear of the bottom pfets) when it
            # fits there, else right of MPO (then tap_edge from the right edge); VGND ptap right of MNO
            set th [expr {$tap_w / 2.0}]
            set cands [list [expr {max($ntR_min, $xO + $li_w + $li_s)}]]
            foreach st $bstages { lappend cands [expr {[dict get $D([dict get $R $st p]) x1] + $diff_s + $th}] }
            lappend cands [expr {max([dict get $D(MPF) x1] + $diff_s + $th, [lindex $cands 0])}]
            # (the top pfets' source columns run down to the rail strip, the bottom ones' up to it: the ntap's
            # li1 merges with one of them or keeps li_w + li_s from it)
            set scols {}
            # (top row: MPO's source column and MNF's VDDH column, which passes over MPF's gate)
            lappend scols [lindex [dict get $D(MPO) cols] 1] [lindex [dict get $D(MNF) cols] 1]
            foreach st $bstages {
                set bp [dict get $R $st p]
                foreach i [dict get $R $st sc] { lappend scols [lindex [dict get $D($bp) cols] $i] }
            }
            foreach sc $scols { lappend cands $sc }
            # (a gap left for it in the top row between B and O: every position there, and merges)
            set gapc {}
            set ntR_cx ""
            foreach cx [concat [lsort -real $gapc] [lsort -real $cands]] {
                if {$cx < [lindex $cands 0] - 1e-9 && [lsearch -real $gapc $cx] < 0} continue
                set clash 0
                # (its li1 is con + 2 li_con1 wide: it merges with a column within con/2 + li_con1 + li_w/2 of
                # its centre, else keeps li_s from it)
                set lw2 [expr {$con / 2.0 + $li_con1}]
                foreach sc $scols {
                    set dx [expr {abs($cx - $sc)}]
                    if {$dx > $lw2 + $li_w / 2.0 - 1e-9 && $dx < $lw2 + $li_s + $li_w / 2.0 - 1e-9} { set clash 1 }
                }
                if {$clash} continue
                set yb0 [dev::ntap_floor D $R $bstages $cx $th]
                set blocked 0
                foreach tp $top_p {
                    if {[dict get $D($tp) x0] - $diff_s < $cx + $th && [dict get $D($tp) x1] + $diff_s > $cx - $th \
                            && $yb0 + $tap_w > [dict get $D($tp) yb] - max($diff_s, [tpl rules endcap] + [tpl rules poly_tap]) + 1e-9} { set blocked 1 }
                }
                if {$blocked} continue
                # (its li1, up to the contact, keeps li_s from the S1 column's foot and the y_S1t row)
                if {[dev::g [expr {$yb0 + $th}]] + $con / 2.0 + $li_s > $y_S1t - $li_w / 2.0 + 1e-9 \
                        && $cx - $lw2 < $xO + $li_w / 2.0 + $li_s - 1e-9} continue
                set ntR_cx [dev::g $cx]; set ntR_cy [dev::g [expr {$yb0 + $th}]]
                set xmax [expr {max($xmax, $cx + $th + $tap_edge)}]
                break
            }
            # (on MPF's VGND column, which rises right of MNF, when that keeps diff_s from MNF, else li_w + li_s
            # right of it)
            set vgc [lindex [dict get $D(MPF) cols] 1]
            set ptR_cx [expr {max($ntR_min, [dict get $D(MNF) x1] + $diff_s + $th)}]
            if {abs($ptR_cx - $vgc) > $li_w - 1e-9 && abs($ptR_cx - $vgc) < $li_w + $li_s - 1e-9} {
                set ptR_cx [expr {$ptR_cx < $vgc ? $vgc : $vgc + $li_w + $li_s}]
            }
            set ptR_cx [dev::g $ptR_cx]
            set xmax [expr {max($xmax, $ptR_cx + $th + $e)}]
        }
        # a bottom nfet whose nsdm (ndiff + sdm_grow) rises above the hd profile (nsdm_row_top) keeps that nsdm
        # vt_s from the right edge: a kit tap cell's nsdm starts at 1.395 right of it
        set xmax [dev::rseg_nsdm_xmax D $R $bstages $xmax]

    } perr]} {
        set ::dev::dry 0
        if {$pass eq "final" || $pass == 0} { error $perr $::errorInfo }
        continue
    }
    if {$pass ne "final"} {
        set ns [dev::odd_sites $xmax]
        if {$ns < $best_ns} { set best_ns $ns; set best_tg $flipB }
    }
    }
    set ::dev::dry 0
    # odd number of sites: the centre (VDDL met2 pin) falls on a met2 track x = pin_x0 + k site_w
    set W [dev::cell_width $xmax]
    set xc [expr {$W / 2.0}]                  ;# VDDL met2 pin centre: MY mirroring keeps it in place
    set vh [expr {[tpl rules via1] / 2.0}]

    # ---------- rails (met1) and their li1 strips, mcons on the hd grid ----------
    set rh [expr {$rail_w / 2.0}]
    set lh [expr {$rail_li_w / 2.0}]
    dev::rails $W


    # ---------- met1 track heights ----------
    set rh [expr {$rail_w / 2.0}]
    set tr_s  [expr {$track_w + [tpl rules m1_s]}]   ;# met1 track pitch
    set y_N1b [dev::g [expr {$pdiff_y0 - $gate_pad_p - $con / 2.0}]]   ;# N1 bottom (MN1 drains -> crossing)
    set y_Yt  [expr {$vddh_y + $rh + [tpl rules m1_s] + $track_w / 2.0}] ;# Y: just above the VDDH rail
    set y_bhi [expr {$vddh_y - $rh - [tpl rules m1_s] - $track_w / 2.0}] ;# highest bottom-half track
    # VDDL track above N1_bot, its mcon on the MPA source li_s above the A pad's li1
    set y_VL  [dev::g [expr {max(($y_N1b + $y_bhi) / 2.0, $A_cy + $con / 2.0 + $li_s + $mcon / 2.0)}]]
    if {$y_VL < $y_N1b + $tr_s - 1e-9 || $y_VL > $y_bhi + 1e-9} { error "MNA too wide: no room for the VDDL track" }
    # N1 top: the row of MP3's gate pad (above the top pfets)
    set y_N1t [dev::g [expr {$pt_top + $gate_pad_p + $con / 2.0}]]
    set ptb_cy [expr {$ptap_edge + $tap_w / 2.0}]
    set ptt_cy [expr {$H - $ptb_cy}]

    # ---------- L seg wiring ----------
    # VDDH ntap on the rail right of MP2; the rail's li1 strip in two pieces, split where M rises: left
    # (MP1's and MP2's source column) and right (MP2's second source column, the ntap), each with rail mcons
    if {1} {
        # its li1 runs from the contact down to the strip only and li_con1 past it left and right (li.5:
        # two opposite sides), clear of the M row above
        dev::rect nsd [expr {$ntL_cx - $th}] [expr {$ntL_cy - $th}] [expr {$ntL_cx + $th}] [expr {$ntL_cy + $th}]
        dev::rect nsc [expr {$ntL_cx - $con / 2.0}] [expr {$ntL_cy - $con / 2.0}] [expr {$ntL_cx + $con / 2.0}] [expr {$ntL_cy + $con / 2.0}]
        dev::rect locali [expr {$ntL_cx - $con / 2.0 - $li_con1}] [expr {$vddh_y - $rail_li_w / 2.0}] \
            [expr {$ntL_cx + $con / 2.0 + $li_con1}] [expr {$ntL_cy + $con / 2.0}]
    }
    lappend taps [list n $ntL_cx $ntL_cy]
    set sL1 [expr {$mp2_m - $li_w / 2.0 - $li_s}]
    set sR0 [expr {$mp2_m + $li_w / 2.0 + $li_s}]
    set sR1 [expr {max($ntL_cx + $con / 2.0, [lindex [dict get $D(MP2) cols] end] + $li_w / 2.0)}]
    # the right piece reaches at least one rail mcon position (x = mcon_x0 + k site_w)
    set k [expr {ceil(($sR0 - $mcon_x0) / $site_w - 1e-9)}]
    set sR1 [expr {max($sR1, $mcon_x0 + $k * $site_w + $mcon)}]
    if {$sR1 + $li_s > $ab_x - $li_w / 2.0 - 1e-9} { error "lsclk_1 layout: the L seg's right rail strip meets gap1's li1" }
    if {$sL1 < $mp1_v + $li_w / 2.0 - 1e-9} { error "MP2 l too short: no left rail strip beside its M column" }
    dev::strip $vddh_y 0 $sL1 $W
    dev::strip $vddh_y $sR0 $sR1 $W
    # source columns: MP1's down (up in low mode), MP2's up to the strip
    if {!$low} { dev::li_v $mp1_v $vddh_y [lindex [dict get $D(MP1) li] 0 3] } \
    else       { dev::li_v $mp1_v [lindex [dict get $D(MP1) li] 1 1] $vddh_y }
    for {set i 0} {$i < [llength [dict get $D(MP2) cols]]} {incr i 2} {
        dev::li_v [lindex [dict get $D(MP2) cols] $i] [lindex [dict get $D(MP2) li] $i 1] $vddh_y
    }
    # M: MP2's gate pad (the diode) under its M column, the column up through the rail band to the M row
    # under the top pfets: MP1's gate pad (right of MP1's source column) and MP3's source column
    set dbar $D(MP2)
    if {$low} { dict set dbar gates [concat [dict get $D(MP1) gates] [dict get $D(MP2) gates]] }
    lassign [dev::gate_bar $dbar s $mp2_m $gate_pad_p v] cyM2 li
    dev::li_v $mp2_m $cyM2 [expr {$y_M + $li_w / 2.0}]
    # (nf 3, 4: MP2's other M columns down to one li1 row on the pad row, under its source columns)
    set mp2_mr $mp2_m
    for {set i 3} {$i < [llength [dict get $D(MP2) cols]]} {incr i 2} {
        set x [lindex [dict get $D(MP2) cols] $i]
        dev::li_v $x $cyM2 [lindex [dict get $D(MP2) li] $i 3]
        set mp2_mr $x
    }
    if {$mp2_mr > $mp2_m} { dev::li_h $cyM2 $mp2_m [expr {$mp2_mr + $li_w / 2.0}] }
    if {!$low} {
        lassign [dev::gate_bar $D(MP1) s $M_cx $gate_pad_p h] y_M li
        set mrow_l [lindex $li 0]
    } else {
        set mrow_l [expr {$mp2_m - $li_w / 2.0}]
    }
    dev::rect locali [expr {min($mrow_l, $mp2_m - $li_w / 2.0)}] [expr {$y_M - $li_w / 2.0}] \
        [expr {max($mp3_m, $mp2_m) + $li_w / 2.0}] [expr {$y_M + $li_w / 2.0}]
    dev::li_v $mp3_m [expr {$y_M - $li_w / 2.0}] [lindex [dict get $D(MP3) li] 0 3]
    # N1: MP3's gate pad above it (the feedback polycont, its mcon on the N1 top track); MP1's drain column
    # by one li1 row to it (MP1 in the top row) or down to the N1 bottom track (low mode)
    lassign [dev::gate_bar $D(MP3) n $pg(MP3) $gate_pad_p h] cyN li
    if {!$low} {
        set mp1_n [lindex [dict get $D(MP1) cols] 1]
        dev::li_v $mp1_n [lindex [dict get $D(MP1) li] 1 1] [expr {$cyN + $li_w / 2.0}]
        dev::li_h $cyN [expr {$mp1_n - $li_w / 2.0}] $pg(MP3)
    } else {
        set mp1_n [lindex [dict get $D(MP1) cols] 0]
        dev::col_mcon [lindex [dict get $D(MP1) li] 0] $mp1_n $y_N1b
    }
    set mp3_y [lindex [dict get $D(MP3) cols] 1]
    # VGND ptaps of the L seg, ptap_edge from the top/bottom edges
    set ptL_cx [expr {$e + $tap_w / 2.0}]
    foreach cy [list $ptb_cy $ptt_cy] { lappend taps [dev::vgnd_ptap $ptL_cx $cy] }

    # ---------- gap1 wiring ----------
    # sources (the rightmost column and every second one leftwards) to VGND: MN1 down, MN2 up
    foreach n {MN1 MN2} {
        set cols [dict get $D($n) cols]
        for {set i 0} {$i < [llength $cols]} {incr i} {
            if {![lsclk::is_src $D($n) $i]} continue
            set x [lindex $cols $i]
            if {$n eq "MN1"} { dev::li_v $x 0 [lindex [dict get $D($n) li] $i 3] } \
            else             { dev::li_v $x [lindex [dict get $D($n) li] $i 1] $H }
        }
    }
    lassign [dev::gap1_pads $D(MN1) $D(MN2) $mn1_sr $A_py] A_py mn2_sr ab_py
    # AB: one li1 row on MN2's gate pad row joins the pad and the island's AB column(s) (MN2's drain columns
    # stay li_w + li_s left of AB, its source columns run up); it keeps li_s from the VDDL ntap's li1
    set y_AB $ab_py
    # (MPA with two fingers [AB | VDDL | AB]: its second drain column rises straight to the AB row too)
    set abP [lindex [dict get $D(MPA) cols] [expr {$nf(MPA) > 1 ? 2 : 0}]]
    set ab_x1 [expr {min($ab_x, $mn2_sr) - $li_w / 2.0}]; set ab_x2 [expr {max($ab_x, $abR, $abP, $mn2_sr) + $li_w / 2.0}]
    if {[lindex $vt_li 0] < $ab_x2 && [lindex $vt_li 2] > $ab_x1 && [lindex $vt_li 3] + $li_s > $y_AB - $li_w / 2.0 + 1e-9} {
        error "MPA too wide: the VDDL ntap's li1 meets the AB row"
    }
    # MN1 drains (N1) and MN2 drains (Y) to their tracks
    set mn1_dl ""; set mn2_dl ""
    for {set i 0} {$i < [llength [dict get $D(MN1) cols]]} {incr i} {
        if {[lsclk::is_src $D(MN1) $i]} continue
        set x [lindex [dict get $D(MN1) cols] $i]
        if {$mn1_dl eq ""} { set mn1_dl $x }
        dev::col_mcon [lindex [dict get $D(MN1) li] $i] $x $y_N1b
    }
    for {set i 0} {$i < [llength [dict get $D(MN2) cols]]} {incr i} {
        if {[lsclk::is_src $D(MN2) $i]} continue
        set x [lindex [dict get $D(MN2) cols] $i]
        if {$mn2_dl eq ""} { set mn2_dl $x }
        dev::col_mcon [lindex [dict get $D(MN2) li] $i] $x $y_Yt
    }
    # ---------- island wiring ----------
    # A pad between MNA and MPA, left of the AB column, on the shared gate bar
    # A route: MN1 pad -> A_x vertical (up to the island pad's row) -> island pad, down to the A pin point
    # below the N1_bot track
    lassign [dev::a_pin_route $D(MNA) $D(MPA) $ab_x $pad_off $mn1_sr $A_x $A_py $A_cy [expr {max($A_py, $A_cy)}] $y_N1b N1_bot] A_px A_y
    # MNA sources (odd columns) to VGND; MNA's other drain column straight up to the AB track
    set mcols [dict get $D(MNA) cols]
    for {set i 1} {$i < [llength $mcols]} {incr i 2} { dev::li_v [lindex $mcols $i] 0 [lindex [dict get $D(MNA) li] $i 3] }
    if {$abR > $ab_x + 1e-6} {
        dev::li_v $abR [lindex [dict get $D(MNA) li] 2 1] [expr {$y_AB + $li_w / 2.0}]
    }
    # MPA source (VDDL) to the VDDL ntap above and the VDDL track
    dev::vddl_source $D(MPA) $mpa_s $vt_li $y_VL
    # AB: one straight li1 column joining the MNA and MPA drains, up to the AB track
    dev::li_v $ab_x [lindex [dict get $D(MNA) li] 0 1] [expr {$y_AB + $li_w / 2.0}]
    if {$abP > $ab_x + 1e-6} { dev::li_v $abP [lindex [dict get $D(MPA) li] 2 1] [expr {$y_AB + $li_w / 2.0}] }
    dev::li_h $y_AB $ab_x1 $ab_x2


    # ---------- gap2 crossing (N1) ----------
    dev::crossing $xq1 $y_N1b $y_N1t

    # ---------- R seg wiring ----------
    # each stage: gate pad, drain column (column 0 of a flipped stage), sources; input Y by met1 (top stage O)
    # or the previous stage's drain column by one li1 row
    dev::rseg_bottom_wiring D $R $bstages [lindex $tstages end]
    set R_cx [dict get $R O cx]; set R_cy [dict get $R O cy]
    dev::mcon $R_cx $R_cy
    if {$buffered} {
        # the Schmitt first stage (top half row): Y pad left of the S1 column, its poly bar under the column to
        # the four stack gates; S1 column (MNO2's and MPO2's drains) down to the y_S1t row, along it to x_drop and
        # down to B's pad row; one li1 row from the S1 column to the S1 pad of the feedback pair's bar
        set xdt [lindex [dict get $D(MNO2) cols] 0]
        dev::pair_bar $D(MPO2) $D(MNO2) $R_cx $R_cy
        dev::pair_bar $D(MPO) $D(MNO) $R_cx $R_cy
        dev::pair_bar $D(MPF) $D(MNF) $cxS $R_cy
        dev::li_h $R_cy [expr {$xdt - $li_w / 2.0}] $cxS
        set ylo [expr {$y_S1t - $li_w / 2.0}]
        dev::rect locali [expr {$x_drop - $li_w / 2.0}] [expr {[dict get $R [lindex $bstages 0] cy] - $li_w / 2.0}] \
            [expr {$x_drop + $li_w / 2.0}] [expr {$y_S1t + $li_w / 2.0}]
        dev::li_h $y_S1t [expr {$x_drop - $li_w / 2.0}] [expr {$xdt + $li_w / 2.0}]
        dev::rect locali [expr {$xdt - $li_w / 2.0}] [expr {min($ylo, [lindex [dict get $D(MPO2) li] 0 1])}] \
            [expr {$xdt + $li_w / 2.0}] [lindex [dict get $D(MNO2) li] 0 3]
        # MNO's source up to VGND, MPO's down to the VDDH strip; MNF's VDDH column down over MPF's gate to the
        # strip, MPF's VGND column up to the VGND rail's strip
        dev::li_v [lindex [dict get $D(MNO) cols] 1] [lindex [dict get $D(MNO) li] 1 1] $H
        dev::li_v [lindex [dict get $D(MPO) cols] 1] [expr {$vddh_y - $lh}] [lindex [dict get $D(MPO) li] 1 3]
        dev::li_v [lindex [dict get $D(MNF) cols] 1] [expr {$vddh_y - $lh}] [lindex [dict get $D(MNF) li] 1 3]
        dev::li_v [lindex [dict get $D(MPF) cols] 1] [lindex [dict get $D(MPF) li] 1 1] $H
        # SN / SP: two strips of a stack joined by li1 at their columns; the stack's column to the feedback
        # device's by a met1 row on the contact row (n: m1_s under the VGND rail; p: the top contact)
        foreach {a b} {MNO2 MNO MPO2 MPO} {
            if {$sh($b)} continue
            set la [lindex [dict get $D($a) li] 1]; set lb [lindex [dict get $D($b) li] 0]
            dev::rect locali [lindex $la 0] [expr {max([lindex $la 1], [lindex $lb 1])}] \
                [lindex $lb 2] [expr {min([lindex $la 3], [lindex $lb 3])}]
        }
        set y_SN [dev::g [expr {min($H - $rail_w / 2.0 - [tpl rules m1_s] - $track_w / 2.0, $ynt - [tpl rules con_diff] - $mcon / 2.0)}]]
        set y_SP [dev::g [expr {$ytp - [tpl rules con_diff] - $mcon / 2.0}]]
        foreach {a f y} [list MNO2 MNF $y_SN MPO2 MPF $y_SP] {
            set xa [lindex [dict get $D($a) cols] 1]; set xf [lindex [dict get $D($f) cols] 0]
            dev::col_mcon [lindex [dict get $D($a) li] 1] $xa $y
            dev::col_mcon [lindex [dict get $D($f) li] 0] $xf $y
            dev::m1_h $y [expr {$xa - $ext1}] [expr {$xf + $ext1}] $track_w
        }
        set strip_x1 [expr {$x_drop + $li_w / 2.0 + $li_s}]
    } else {
        set strip_x1 [expr {[lindex [dict get $D(MPO) cols] 0] - $li_w / 2.0}]
    }
    # X pin point: (X_x, X_y) on the hd grid, the drive's drain column widened right to it (dev::x_pin_stub)
    set xd [dict get $R [lindex $stages end] xd]
    set dpx [dict get $R [lindex $stages end] cx]; set dpy [dict get $R [lindex $stages end] cy]
    set px0 [expr {[dict get $R [lindex $stages end-1] xd] - $li_w / 2.0}]
    lassign [dev::x_pin_stub $D($mnL) $D($mpL) $xd $dpx $dpy $px0 $X_cands] X_x X_y
    # VDDH ntap of the R seg (one stage: above MPO, clear of every R-seg pfet), li1 strip to the right edge
    if {!$buffered} {
        lassign [dev::rseg_ntap_above D $R $bstages $ntR_min $gR $W] ntR_cx ntR_cy
        set ptR_cx $ntR_cx
    }
    # (its li1: contact height, li_con1 past the contact left and right, down to the rail strip)
    dev::rect nsd [expr {$ntR_cx - $th}] [expr {$ntR_cy - $th}] [expr {$ntR_cx + $th}] [expr {$ntR_cy + $th}]
    dev::rect nsc [expr {$ntR_cx - $con / 2.0}] [expr {$ntR_cy - $con / 2.0}] [expr {$ntR_cx + $con / 2.0}] [expr {$ntR_cy + $con / 2.0}]
    dev::rect locali [expr {$ntR_cx - $con / 2.0 - $li_con1}] [expr {$vddh_y - $rail_li_w / 2.0}] \
        [expr {$ntR_cx + $con / 2.0 + $li_con1}] [expr {max($vddh_y + $rail_li_w / 2.0, $ntR_cy + $con / 2.0)}]
    lappend taps [list n $ntR_cx $ntR_cy]
    dev::strip $vddh_y $strip_x1 $W $W
    # VGND ptap of the R seg (top half row, p region)
    lappend taps [dev::vgnd_ptap $ptR_cx $ptt_cy]


    # ---------- met1 tracks ----------
    set tw $track_w
    set ext [expr {$mcon / 2.0 + $m1_mcon1}]
    # N1: bottom track MN1 drains -> crossing; top track MP3's gate pad -> crossing
    dev::m1_h $y_N1b [expr {($low ? min($mn1_dl, $mp1_n) : $mn1_dl) - $ext}] [expr {$xq1 + $ext}] $tw
    dev::mcon $pg(MP3) $y_N1t
    dev::m1_h $y_N1t [expr {$pg(MP3) - $ext}] [expr {$xq1 + $ext}] $tw
    # Y: MP3's drain column, MN2's drains, on to the top stage's pad (a met1 jog up to its mcon)
    dev::col_mcon [lindex [dict get $D(MP3) li] 1] $mp3_y $y_Yt
    dev::m1_h $y_Yt [expr {$mp3_y - $ext}] [expr {$R_cx + $tw / 2.0}] $tw
    dev::rect metal1 [expr {$R_cx - $tw / 2.0}] [expr {$y_Yt - $tw / 2.0}] [expr {$R_cx + $tw / 2.0}] [expr {$R_cy + $ext}]
    # VDDL: track from the MPA source to the cell centre, via1 to the met2 pin
    set m2y1 [dev::vddl_pin $y_VL $xc $mpa_s $ext $tw]

    # ---------- wells ----------
    dev::wells $xLw $xRw $W $xI0 $xI1 $yI1 [dict get $D(MNA) yt]

    # ---------- labels and ports ----------
    dev::ports $A_px $A_y $X_x $X_y $xc $m2y1 $W
    # internal nets: plain (non-port) li1 labels, so extraction keeps their names
    # (off the rail bands: a port label's box must select that label alone, signoff/damage.tcl pin_swap);
    # S1 S2 (S3 S4): the drain column of each stage where it meets the next stage's gate pad row
    set nets [list N1 [list $xq1 [expr {($y_N1t + $y_Yt) / 2.0}]] M [list $mp2_m $y_M] \
        Y [list $mn2_dl [expr {($y_Yt + [lindex [dict get $D(MN2) li] 1 1]) / 2.0}]] AB [list $ab_x $y_AB]]
    lappend nets {*}[dev::stage_nets $R $stages]
    lappend nets SN [list [lindex [dict get $D(MNO2) cols] 1] $y_SN] SP [list [lindex [dict get $D(MPO2) cols] 1] $y_SP]
    dev::net_labels $nets

    # ---------- implants: hd-style bands at the edges (MASKHINTS), cell-flow.md ----------
    set g $sdm_grow                             ;# Magic's own tap/diff implant growth
    # nsdm edge bands; L seg: tap-cell profile (psdm around the VGND ptaps) at the bottom/top
    lassign [dev::edge_hints $W $H $ptb_cy $ptt_cy] nd pd
    set hv {}
    # psdm band 1.355..4.085 (hd logic profile at the edge) with a hole for an ntap's own nsdm
    # (a side piece narrower than vt_s is dropped: the hole then opens to that side)
    set pL2 [expr {$xLw - $nw_pdiff + $g}]
    lappend pd {*}[dev::band_hole 0 $pL2 $psdm_row_bot [expr {$H - $psdm_row_bot}] \
        [expr {$ntL_cx - $tap_w / 2.0 - $g}] [expr {$ntL_cy - $tap_w / 2.0 - $g}] \
        [expr {$ntL_cx + $tap_w / 2.0 + $g}] [expr {$ntL_cy + $tap_w / 2.0 + $g}] 1]
    # L seg HVTP band to the left edge when the mirror is hvt (an lvt mirror keeps its LVTN vt_s from the edge)
    if {$fl eq "hvt"} {
        set hvL 0
        foreach n {MP1 MP2 MP3} { set hvL [expr {max($hvL, [lindex [dict get $D($n) gates] end 1] + $vt_gate)}] }
        lappend hv [list 0 $hvtp_row_bot $hvL [expr {$H - $hvtp_row_bot}]]
    }
    # lvt nfets sit ndiff_lvt_y0 from the edge: their nsdm joins the edge band
    lappend nd {*}[dev::lvt_nsdm $D(MN1) $D(MNA) $D(MN2) $H]
    # R seg: logic profile at the bottom, psdm band with the ntap hole, ptap profile at the top
    lappend nd {*}[dev::rseg_nsdm D $R $bstages $W]
    # R seg bands start at its leftmost pfet (top or bottom row)
    set xRp 1e9; set xRg 1e9
    foreach st $stages {
        set mp [dict get $R $st p]
        set xRp [expr {min($xRp, [dict get $D($mp) x0])}]; set xRg [expr {min($xRg, [lindex [dict get $D($mp) gates] 0 0])}]
    }
    lappend pd {*}[dev::band_hole [expr {$xRp - $g}] $W $psdm_row_bot [expr {$H - $psdm_row_bot}] \
        [expr {$ntR_cx - $tap_w / 2.0 - $g}] [expr {$ntR_cy - $tap_w / 2.0 - $g}] \
        [expr {$ntR_cx + $tap_w / 2.0 + $g}] [expr {$ntR_cy + $tap_w / 2.0 + $g}] 1]
    lappend pd [list [expr {$ptR_cx - $tap_w / 2.0 - $g}] [expr {$ptt_cy - $tap_w / 2.0 - $g}] $W [expr {$H - $nsdm_edge}]]
    lappend hv [list [expr {$xRg - $vt_gate}] $hvtp_row_bot $W [expr {$H - $hvtp_row_bot}]]

    # implants Magic grows itself (diffusion/tap + 0.125; hvt gate + vt_gate)
    lassign [dev::auto_implants D $taps] an ap ah
    set nd [dev::bridge_hints $nd $an]
    set pd [dev::bridge_hints $pd $ap]
    # (bridging may stretch a band piece across an ntap's hole: keep every ntap's own nsdm free of psdm)
    foreach tp $taps {
        lassign $tp pol cx cy
        if {$pol ne "n"} continue
        set pd [dev::rects_minus $pd [list [expr {$cx - $tap_w / 2.0 - $g}] [expr {$cy - $tap_w / 2.0 - $g}] \
                                        [expr {$cx + $tap_w / 2.0 + $g}] [expr {$cy + $tap_w / 2.0 + $g}]]]
    }
    # (a piece left thinner than vt_s by that cut is dropped: the hole opens to that side)
    set pd [lmap rc $pd {expr {[lindex $rc 2] - [lindex $rc 0] < [tpl rules vt_s] - 1e-9 || [lindex $rc 3] - [lindex $rc 1] < [tpl rules vt_s] - 1e-9 ? [continue] : $rc}}]
    set hv [dev::bridge_hints $hv $ah]

    dev::cell_props $W $H $nd $pd $hv

    # ---------- geometry record for sign-off damage cases ----------
    # y_QBb: centre of the met1 track right below the VDDL track (here N1_bot), the DRC damage case's key
    set y_QBb $y_N1b
    dev::write_geom $outdir $cell cells/lsclk/lsclk.tcl \
        {W H xLw xI0 xI1 xRw y_QBb y_N1b y_VL y_Yt y_AB y_N1t xc xq1 A_x A_px A_y X_x X_y track_w} D

    # ---------- write ----------
    dev::cell_write $outdir $cell
    return [list $W $H]
}
