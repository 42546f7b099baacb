# lsclk family: cut-path Wilson-mirror clock up-shifter (VDDL 0.3-0.5 V in, VDDH 1.8 V out), the lightest load on
# the VDDL clock net. One Magic Tcl proc per cell. `lsclk_1 OUTDIR ?SIZES?` paints, labels and writes
# OUTDIR/lsclk_1.{mag,gds,lef} plus OUTDIR/lsclk_1.geom.tcl (named coordinates the sign-off damage cases use).
# Needs tech/template.tcl and cells/devices.tcl sourced; reads SIZES (default cells/lsclk/lsclk_1.sizes.tcl next to
# this file) every call. Sizes are never hard-coded: w per finger = w/nf, any l; the cell width follows, rounded up
# to an ODD number of sites (the centred VDDL met2 pin then sits on a met2 track). Circuit and net names:
# cells/lsclk/spec.tcl.
# Limits of this floorplan (the proc stops with a message naming the limit; tests/cases/lsclk/layout_limits.tsv
# holds cases just inside and one grid step past several of them): MP1 MP3 MNK1 MN1 MPO MNO MPB MNB MND MPD MPA3
# nf = 1, the stacks one finger per gate, MNK nf = 2, MN2 MNH2 MNE MPE MNX MPX nf 1 or 2, MP2 nf <= 4, MNA MPA nf <= 2;
# the buffer's pfets hvt, its nfets standard Vt; the top half row's nfets (MNO MNB the MNS1 stack MNC MNCY MND)
# w <= 0.525 (the tracks T1, T2 and the pad row between the Y track and them), its pfets w <= 1.235; MP1 in the top
# row (w <= 0.52); MNK and MNK1 per finger under the VDDL track's reach of their pad.
#
# Floorplan (x left to right; y: VGND rail 0, VDDH rail 2.72, VGND rail 5.44):
#
#   y 5.44 ==================================== VGND ===================================================
#          ptap MP1 MP3   | MN2 (AB -> Y)       |        | MNH2 (AB -> F2)  | MNO MNB  MNS1A-C  MNC-MNCY MND   ptap
#                         |                     |        |                  | MPO MPB  (ntap)   MPCY-MPC MPD MPA3
#   y 2.72 ==================================== VDDH ===================================================
#          MP2 ntap       |                     | MPA    |                  |   (ptap, ntap)          MNE/MPE MNX/MPX
#          ptap           | MNK1 MNK MN1        | MNA    |                  |                         (S4 drop)
#   y 0    ==================================== VGND ===================================================
#          |<- L seg (VDDH well) ->|<- gap1 ->|<- island (VDDL well) ->|<- gap2 ->|<- R seg (VDDH well) ---->|
#
#   L seg  the Wilson mirror: MP1 [VDDH | M | N1] and MP3 [M | N1 | Y] in the top row, the diode MP2 in the bottom row
#          (M: its drain column up through the rail band to the M row under the top pfets), the VDDH ntap, VGND ptaps
#   gap1   (p substrate, >= nw_s wide) bottom row, left to right: the cascode MNK1 [N1 | VDDL | N0] (its N1 column
#          rises through the rail band to the N1 top track: the N1 crossing), stage 1's cascode MNK [N0 | VDDL | F1 |
#          VDDL | N0] (one VDDL bar and pad for both), the input device MN1 [N0 | A | VGND] beside MNA: N0 is li1
#          rows between neighbouring columns; A is one poly bar over MN1, MNA and MPA with one contact, the A pin
#          (on the hd grid) on it; top row MN2 [VGND | AB | Y | AB | VGND] right of the N1 crossing. MNK's F1
#          column rises into the top half to the F1 track.
#   island (own VDDL well): MPA [VDDL | A | AB] with the single VDDL ntap above it; MNA [VGND | A | AB] below it, on
#          MN1's diffusion (the VGND column shared, the A contact over it)
#   gap2   (p substrate) top row MNH2 [VGND | AB | F2 (| AB | VGND)] on the AB row; right of it the F1 riser (F1
#          track -> li1 up to the top nfet row and along it into MNO's F1 column) and the Y jog (met1 from the Y
#          track up to the top pad row)
#   R seg  (VDDH well) top half row, pfets above the rail, nfets at the top, one pad row between: stage 1 MPO/MNO
#          (Y -> S1, MNO's source F1), stage 2 MPB/MNB (S1 -> S2, MNB's source F2), the S1/S2 latch MNS1A-C (one
#          n stack [S1 | S2 | S3 | Y | VGND], uncontacted between its gates), stage 3 (p stack [VDDH | Y | S2 | S3],
#          n stack [VGND | Y | S2 | S3]), the latch inverter MND/MPD (S3 -> S4) and the keeper MPA3 [VDDH | S4 |
#          S3]; S4 drops through the rail band (the VDDH strip split there) to the bottom half row: MNE/MPE (S4 -> S5)
#          and the drive MNX/MPX (S5 -> X).
# met1 tracks: bottom half (gap1 and the island) VDDL (MNK1 MNK MPA -> the met2 pin at the cell centre), the N0 link
#   inside MNK; top half Y (just above the rail, L seg -> gap2), N1 top (MP3's pad -> the N1
#   crossing), F1 (MNK -> the F1 riser), and in the R seg T1 (S1: stage 1 -> the S1/S2 latch; S3: the latch's S3
#   pad -> stage 3 -> MPA3), T2 (S2), T3 (Y, the pad row), T4 (F2: MNH2 -> MNB). A, AB and every short link are li1.
#   A is a poly bar and one contact (the pin): beside it only quiet nets, N0 (the cascoded drain), VDDL, VGND, and
#   AB (the inverter's own output, crossed once by the bar).
# Pins: A and X on the hd li1 grid with router access (signoff/pinaccess.py), VDDL met2 inside the cell, VDDH and
# VGND the met1 rails. Internal nets carry plain li1 labels (as the hand CDL names them) where they have li1.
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
# A series stack on one diffusion x0.., yb..yb+w: one gate per entry of kinds (kit device names) and ls (lengths),
# gapw of diffusion between two gates (wide enough for a gate pad between them), a contact column at each end and
# one in the middle of each gap (the inner nodes are not wired; their contacts carry their names). Endcaps on both
# sides; the gates' pads are the caller's (lsclk::gate_pad). Returns a dict as dev::mos does (cols: every column,
# left to right; nf: the number of gates; kind, l: the first gate's).
proc lsclk::stack {kinds x0 yb w ls gapw {ctop ""} {cbot ""}} {
    set con [dev::r con]
    set pol [string index [lindex $kinds 0] 0]
    set diff [expr {$pol eq "n" ? "ndiff" : "pdiff"}]
    set dc [expr {$pol eq "n" ? "ndc" : "pdc"}]
    set e [expr {[dev::r con_diff1] + $con + [dev::r con_gate]}]
    set gates {}
    set x [expr {$x0 + $e}]
    foreach k $kinds l $ls {
        lappend gates [list $x [expr {$x + $l}]]
        set x [expr {$x + $l + $gapw}]
    }
    set x1 [expr {$x - $gapw + $e}]
    set yt [expr {$yb + $w}]
    if {$w < $con + 2 * [dev::r con_diff]} { error "lsclk::stack w=$w too narrow for a contact" }
    dev::rect $diff $x0 $yb $x1 $yt
    foreach k $kinds g $gates {
        dev::rect [dict get $::dev::mtype $k] [lindex $g 0] $yb [lindex $g 1] $yt
        dev::rect poly [lindex $g 0] $yt [lindex $g 1] [expr {$yt + [dev::r endcap]}]
        dev::rect poly [lindex $g 0] [expr {$yb - [dev::r endcap]}] [lindex $g 1] $yb
    }
    set cols {}; set lis {}
    set xs [list [expr {$x0 + [dev::r con_diff1] + $con / 2.0}]]
    for {set i 0} {$i < [llength $gates] - 1} {incr i} {
        lappend xs [expr {([lindex $gates $i 1] + [lindex $gates $i+1 0]) / 2.0}]
    }
    lappend xs [expr {$x1 - [dev::r con_diff1] - $con / 2.0}]
    if {$gapw < $con + 2 * [dev::r con_gate] - 1e-9} { error "lsclk::stack gap $gapw too short for a contact" }
    foreach xc $xs {
        set cy1 [expr {$yb + [dev::r con_diff]}]; set cy2 [expr {$yt - [dev::r con_diff]}]
        if {$ctop ne "" && $cy2 > $ctop} { set cy2 $ctop }
        if {$cbot ne "" && $cy1 < $cbot} { set cy1 $cbot }
        dev::rect $dc [expr {$xc - $con / 2.0}] $cy1 [expr {$xc + $con / 2.0}] $cy2
        set li [list [expr {$xc - [dev::r li_w] / 2.0}] [expr {$cy1 - [dev::r li_con1]}] \
                     [expr {$xc + [dev::r li_w] / 2.0}] [expr {$cy2 + [dev::r li_con1]}]]
        dev::rect locali {*}$li
        lappend cols $xc; lappend lis $li
    }
    return [dict create x0 $x0 x1 $x1 yb $yb yt $yt cols $cols gates $gates pol $pol li $lis \
                kind [lindex $kinds 0] w $w l [lindex $ls 0] nf [llength $kinds]]
}
# One gate {gl gr} of a device whose diffusion edge (where the gate leaves it) is at y0, to a poly contact
# centred at (px, py): the gate's poly on to py, a bar of the pad's height along py to px, the contact (li1 ldir).
# Returns the pad's li1 rectangle.
proc lsclk::gate_pad {g y0 px py {ldir h}} {
    lassign $g gl gr
    set h [expr {[dev::r con] / 2.0 + [dev::r pc_poly1]}]
    dev::rect poly $gl $y0 $gr $py
    dev::rect poly [expr {min($gl, $px - [dev::r con] / 2.0 - [dev::r pc_poly])}] [expr {$py - $h}] \
        [expr {max($gr, $px + [dev::r con] / 2.0 + [dev::r pc_poly])}] [expr {$py + $h}]
    return [dev::pcon $px $py v $ldir]
}
# li1 rectangle {x1 y1 x2 y2} stretched to reach y (a column's li1 extended up or down)
proc lsclk::li_to {li x y} {
    set h [expr {[dev::r mcon] / 2.0}]
    dev::li_v $x [expr {min($y - $h, [lindex $li 1])}] [expr {max($y + $h, [lindex $li 3])}]
}

proc lsclk_1 {outdir {sizes_file ""}} {
    set cell lsclk_1
    if {$sizes_file eq ""} { set sizes_file [file join $::lsclk_dir $cell.sizes.tcl] }
    source $sizes_file
    dev::cell_vars   ;# arch numbers and rules as variables; H, e, ntap_y1 (bottom of a VDDH ntap centred on the rail)
    set th [expr {$tap_w / 2.0}]
    set taps {}
    dev::cell_begin $outdir $cell

    # ---------- devices ----------
    set devs {MNA MPA MN1 MNK1 MN2 MP2 MP1 MP3 MPO MNO MNK MPB MNB MNH2 MNS1A MNS1B MNS1C MPCY MPC MNC MNCY
              MPA3 MND MPD MNE MPE MNX MPX}
    foreach n [dict keys [dict get $::sizes $cell]] {
        if {$n ni $devs} { error "lsclk_1 layout draws no device $n (sizes give it)" }
    }
    foreach n $devs {
        lassign [dev::size $cell $n] kind($n) w($n) l($n) nf($n)
        set wx($n) [dev::mos_width $l($n) $nf($n)]
    }
    foreach n {MP1 MP3 MNK1 MN1 MPO MNO MPB MNB MND MPD MPA3 MNS1A MNS1B MNS1C MPCY MPC MNC MNCY} {
        if {$nf($n) != 1} { error "lsclk_1 layout supports $n nf=1 (nf=$nf($n))" }
    }
    if {$nf(MNK) != 2} { error "lsclk_1 layout supports MNK nf=2 (nf=$nf(MNK))" }
    foreach n {MN2 MNH2 MNE MPE MNX MPX} {
        if {$nf($n) < 1 || $nf($n) > 2} { error "lsclk_1 layout supports $n nf 1 or 2 (nf=$nf($n))" }
    }
    if {$nf(MP2) > 4} { error "lsclk_1 layout supports MP2 nf<=4 (nf=$nf(MP2))" }
    foreach n {MPA MNA} { if {$nf($n) > 2} { error "lsclk_1 layout supports $n nf<=2 (nf=$nf($n))" } }
    foreach {a b} {MNS1A MNS1B MNS1A MNS1C MPCY MPC MNCY MNC} {
        if {abs($w($a) - $w($b)) > 1e-9} { error "lsclk_1 layout draws $a and $b on one diffusion: one w (sizes give $w($a), $w($b))" }
    }
    foreach n {MPO MPB MPCY MPC MPA3 MPD MPE MPX} {
        if {![string match *hvt $kind($n)]} { error "lsclk_1 layout needs an hvt $n (the R seg HVTP band covers it)" }
    }
    foreach n {MNO MNB MNS1A MNS1B MNS1C MNC MNCY MND MNE MNX} {
        if {[lsclk::vt $kind($n)] ne "std"} { error "lsclk_1 layout needs a standard-Vt $n (the R seg nfets)" }
    }
    set pt_top [expr {$H - $pdiff_y0}]       ;# top-row pdiff top (mirror of pdiff_y0)
    set nt_top [expr {$H - $ndiff_y0}]       ;# top-row ndiff top
    set s_off [expr {[tpl rules con_diff1] + $con / 2.0}]            ;# column centre from the diffusion edge
    set g_off [expr {[tpl rules con_diff1] + $con + [tpl rules con_gate]}]  ;# first gate from the diffusion edge
    set ptop [expr {$vddh_y - $rail_li_w / 2.0 - $li_s - $li_con1}]  ;# highest bottom-row pfet contact top
    set pbot [expr {$vddh_y + $rail_li_w / 2.0 + $li_s + $li_con1}]  ;# lowest top-row pfet contact bottom
    set pc_h [expr {$con / 2.0 + [tpl rules pc_poly1]}]              ;# gate bar half height
    set ec [tpl rules endcap]; set ps [tpl rules poly_s]
    set cg [tpl rules con_gate]
    set m1s [tpl rules m1_s]
    set ext [expr {$mcon / 2.0 + $m1_mcon1}]                          ;# met1 past a track's end mcon
    set tr_s [expr {$track_w + $m1s}]                                 ;# met1 track pitch
    set lws [expr {$li_w + $li_s}]
    set pcn [tpl rules pc_ndiff]; set pcp [tpl rules pc_pdiff]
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
    # row beside MP3 (its pad row is the M row)
    set mp1_max [expr {$pt_top - ($vddh_y + $rail_li_w / 2.0 + $li_s + $con / 2.0 + $gate_pad_p + $con / 2.0)}]
    if {$w(MP1) > $mp1_max + 1e-9} {
        error "MP1 too wide for the top row: its gate pad meets the VDDH rail's li1 strip (w <= [format %.3f $mp1_max])"
    }
    if {$pt_top - $w(MP3) < $vddh_y - $rail_w / 2.0 - 1e-9} {
        error "MP3 too wide: pdiff past the VDDH rail bottom edge (w/nf <= [format %.3f [expr {$pt_top - $vddh_y + $rail_w / 2.0}]])"
    }
    set pad_dx [expr {$li_w / 2.0 + $li_s + $con / 2.0 + $li_con1}]  ;# gate pad centre off a column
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
    # top row: MP3 right of MP1, its source column (M) not left of MP2's M column (the
    # M row runs between)
    set D(MP3) [dev::mos $kind(MP3) [dev::g [expr {max($x3, $mp2_m - $s_off)}]] \
                    [expr {$pt_top - $w(MP3)}] $w(MP3) $l(MP3) 1 {s} "" $pbot]
    set sep [expr {max($diff_s, 2 * $ec + $ps)}]
    foreach n {MP2} {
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
    foreach n {MP2} {
        foreach gt [dict get $D($n) gates] { lappend keep [list d [list [lindex $gt 0] [dict get $D($n) yb] [lindex $gt 1] [expr {[dict get $D($n) yt] + $ec}]] $ptap_s] }
    }
    set g3 [lindex [dict get $D(MP3) gates] 0]
    lappend keep [list d [list [lindex $g3 0] [expr {[dict get $D(MP3) yb] - $ec}] [lindex $g3 1] [dict get $D(MP3) yt]] $ptap_s]
    lappend keep [list d [list $bar1_l [expr {$y_M - $pc_h}] $bar1_r [dict get $D(MP1) yb]] $ptap_s]
    lappend keep [list d [list [expr {$M_cx - $con / 2.0}] [expr {$y_M - $con / 2.0}] [expr {$M_cx + $con / 2.0}] [expr {$y_M + $con / 2.0}]] $pcn]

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


    # ---------- met1 track heights ----------
    set rh [expr {$rail_w / 2.0}]
    set lh [expr {$rail_li_w / 2.0}]
    set y_blo [expr {$vgnd_y0 + $rh + $m1s + $track_w / 2.0}]          ;# lowest bottom-half track
    set y_bhi [expr {$vddh_y - $rh - $m1s - $track_w / 2.0}]           ;# highest bottom-half track
    set y_Yt  [expr {$vddh_y + $rh + $m1s + $track_w / 2.0}]           ;# Y (T0): just above the VDDH rail
    set y_T1  [expr {$y_Yt + $tr_s}]                                   ;# F1 (gap1 -> gap2); S1, S3 in the R seg
    set ptb_cy [expr {$ptap_edge + $tap_w / 2.0}]
    set ptt_cy [expr {$H - $ptb_cy}]

    # ---------- gap1 (p substrate): bottom row MNK1 MNK MN1, top row MN2 ----------
    # every gap1 nfet sits ndiff_lvt_y0 from its edge (an lvt nfet's LVTN stays vt_s/2 from the edge); MNK1 starts
    # ndiff_nw right of the L seg well
    set y0g $ndiff_lvt_y0
    set xg1 [expr {$xLw + $ndiff_nw}]
    foreach n {MNK1 MNK MN1} {
        if {$y0g + $w($n) > $vddh_y - $rh - 1e-9} { error "$n too wide per finger: ndiff into the VDDH rail band (w/nf <= [format %.3f [expr {$vddh_y - $rh - $y0g}]])" }
    }
    # MNK1 [N1 | VDDL | N0]: its N1 column is the N1 crossing (up through the rail band to the N1 top track)
    set D(MNK1) [dev::mos $kind(MNK1) $xg1 $y0g $w(MNK1) $l(MNK1) 1 {s}]
    set x_n1 [lindex [dict get $D(MNK1) cols] 0]
    set x_n0k [lindex [dict get $D(MNK1) cols] 1]
    # MNK [N0 | VDDL | F1 | VDDL | N0]: its F1 column rises into the top half
    set D(MNK) [dev::mos $kind(MNK) [expr {[dict get $D(MNK1) x1] + $diff_s}] $y0g $w(MNK) $l(MNK) 2 {s}]
    set kcols [dict get $D(MNK) cols]
    set x_f1 [lindex $kcols 1]
    # MN1 [N0 | A | VGND] and MNA [VGND | A | AB] on one diffusion, their VGND column shared and on the hd pin grid
    # (the A contact, the pin, over it); MPA [VDDL | A | AB] above MNA in its own VDDL well, the AB columns on one x.
    # MN1 as far left as MNK and the VDDL well (nw_s from the L seg's, ndiff_nw right of MNK1/MNK where they reach
    # its height) allow
    if {$nf(MNA) != 1 || $nf(MPA) != 1} { error "lsclk_1 layout supports MNA and MPA nf=1 (nf=$nf(MNA), $nf(MPA))" }
    if {abs($w(MN1) - $w(MNA)) > 1e-9 || $kind(MN1) ne $kind(MNA)} {
        error "lsclk_1 layout draws MN1 and MNA on one diffusion: one w and flavour (sizes give $kind(MN1) $w(MN1), $kind(MNA) $w(MNA))"
    }
    set sh_off [expr {$wx(MN1) - $s_off}]                                 ;# MN1's x0 -> the shared column
    set pA [expr {$l(MNA) + 2 * $cg + $con}]                              ;# shared column -> the AB column
    set wI [expr {$pA - ($wx(MPA) - $s_off) - $nw_pdiff}]                 ;# shared column -> the VDDL well's left edge
    set xsh [expr {max([dict get $D(MNK) x1] + $diff_s + $sh_off, $xLw + $nw_s - $wI)}]
    foreach n {MNK1 MNK} {
        if {[dict get $D($n) yt] + $ndiff_nw > $nw_y0 + 1e-9} { set xsh [expr {max($xsh, [dict get $D($n) x1] + $ndiff_nw - $wI)}] }
    }
    set xsh [expr {$pin_x0 + $site_w * ceil(($xsh - $pin_x0) / $site_w - 1e-9)}]
    set D(MN1) [dev::mos $kind(MN1) [dev::g [expr {$xsh - $sh_off}]] $y0g $w(MN1) $l(MN1) 1 {s}]
    set x_n0 [lindex [dict get $D(MN1) cols] 0]
    # the A row (the hd pin grid's first y clear of MN1's and MNA's pad clearance): one poly bar and contact
    set A_row [expr {$pin_y0 + $pin_dy * ceil(([dict get $D(MN1) yt] + $gate_pad_n + $con / 2.0 - $pin_y0) / $pin_dy - 1e-9)}]
    # VDDL track: above the VDDL pad of MNK1 and MNK (their one bar, up to it), under the rail band
    set y_VL [expr {$y_bhi}]
    set cyVp [expr {max([dict get $D(MNK1) yt], [dict get $D(MNK) yt]) + $gate_pad_n + $con / 2.0}]
    # MN2 (top row) right of the N1 crossing (its source column li_s clear of the crossing's top pad) and with its
    # drain columns (down to the Y track) li_s clear of MNK's F1 riser
    set D(MN2) ""
    set x2 [expr {max($xg1, $x_n1 + $li_w / 2.0 + $li_s + $li_w / 2.0 - $s_off)}]
    for {set k 0} {$k < 400} {incr k} {
        set ok 1
        set wx2 [dev::mos_width $l(MN2) $nf(MN2)]
        set p2 [expr {$l(MN2) + 2 * $cg + $con}]
        for {set i 0} {$i <= $nf(MN2)} {incr i} {
            if {($nf(MN2) - $i) % 2 == 0} continue   ;# a source column (up to the rail)
            set cx [expr {$x2 + $s_off + $i * $p2}]
            if {abs($cx - $x_f1) < $lws - 1e-9} { set ok 0 }
        }
        if {$ok} break
        set x2 [expr {$x2 + [tpl rules grid]}]
    }
    set D(MN2) [dev::mos $kind(MN2) [dev::g $x2] [expr {$H - $ndiff_lvt_y0 - $w(MN2)}] $w(MN2) $l(MN2) $nf(MN2) {n}]
    set mn2_dr 0
    for {set i 0} {$i < [llength [dict get $D(MN2) cols]]} {incr i} {
        if {![lsclk::is_src $D(MN2) $i]} { set mn2_dr [expr {max($mn2_dr, [lindex [dict get $D(MN2) cols] $i])}] }
    }
    # ---------- island: MNA beside MN1 (shared VGND column), MPA above it in its own VDDL well, the VDDL ntap above ----------
    set D(MNA) [dev::mos $kind(MNA) [expr {$xsh - $s_off}] $y0g $w(MNA) $l(MNA) 1 {s}]
    set ab_x [lindex [dict get $D(MNA) cols] 1]
    if {$ab_x < $mn2_dr + $lws - 1e-9} { error "lsclk_1 layout: MN2's drain columns meet the AB column" }
    set A_cx $xsh; set A_cy $A_row
    set D(MPA) [dev::mos $kind(MPA) [expr {$ab_x + $s_off - $wx(MPA)}] [expr {max($pdiff_y0, $A_cy + $con / 2.0 + $pcp)}] \
                    $w(MPA) $l(MPA) 1 {n}]
    set mpa_s [lindex [dict get $D(MPA) cols] 0]
    set xI0 [expr {[dict get $D(MPA) x0] - $nw_pdiff}]
    set xI1 [expr {[dict get $D(MPA) x1] + $nw_pdiff}]
    set vt_cx [expr {min(max($mpa_s, $xI0 + $nw_ntap + $th), $xI1 - $nw_ntap - $th)}]
    set vt_cy [expr {max([dict get $D(MPA) yt] + $diff_s, $vddh_y - $th) + $th}]
    set vt_li [dev::tap n $vt_cx $vt_cy]
    set yI1 [expr {$vt_cy + $th + $nw_ntap}]
    lappend taps [list n $vt_cx $vt_cy]
    # (the VDDL track on MPA's source column, no higher than the region cells' (its met2 pin's via1 and the pin's
    # enclosure of it stay clear of the rail band))
    set y_VL [dev::g [expr {min($y_VL, [lindex [dict get $D(MPA) li] 0 3] - $mcon / 2.0, [tpl region vddl_y])}]]
    # (MNK1's and MNK's VDDL pad, gate_pad_n over the taller, reaches the track from under it)
    if {$cyVp + $con / 2.0 + $li_con1 > $y_VL + $mcon / 2.0 + 1e-9} { error "MNK or MNK1 too wide per finger: the VDDL pad passes the VDDL track" }
    if {$y_VL - $mcon / 2.0 < $cyVp - $con / 2.0 - 1e-9} { error "MPA too narrow: the VDDL track under the VDDL pad" }
    # MN2's gate pad (AB) under its right source column; MN2 clear of the island well's top
    set mn2_sr [lindex [dict get $D(MN2) cols] end]
    if {[dict get $D(MN2) yb] - $ndiff_nw < $yI1 - 1e-9 && [dict get $D(MN2) x1] + $ndiff_nw > $xI0} {
        error "MN2 too wide per finger: its ndiff meets the VDDL well"
    }

    # ---------- MNH2 (AB -> F2) in the top row right of MN2, over the island ----------
    set D(MNH2) [dev::mos $kind(MNH2) [expr {[dict get $D(MN2) x1] + $diff_s}] [expr {$H - $ndiff_lvt_y0 - $w(MNH2)}] \
                     $w(MNH2) $l(MNH2) $nf(MNH2) {n}]
    if {[dict get $D(MNH2) yb] - $ndiff_nw < $yI1 - 1e-9} { error "MNH2 too wide per finger: its ndiff meets the VDDL well" }
    # [VGND | AB | F2] (nf 1) or [VGND | AB | F2 | AB | VGND] (nf 2): its pad on its left (VGND) column
    set x_f2 [lindex [dict get $D(MNH2) cols] 1]
    set mh2_pad [lindex [dict get $D(MNH2) cols] 0]

    # ---------- gap2 and the R seg ----------
    # R seg well: nw_s from the island well, ndiff_nw right of MNH2
    set xRw [expr {max($xI1 + $nw_s, [dict get $D(MNH2) x1] + $ndiff_nw)}]
    # the F1 riser (li1 from the F1 track up to the top nfet row) li_s right of MNH2's right column, the Y jog (met1
    # from the Y track up to the pad row) m1_s right of the F1 track's end
    # (and li_s right of the AB row: MN2's pad, the island's AB columns, MNH2's pad)
    set ab_x2 [expr {max($ab_x, $mn2_sr, $mh2_pad) + $li_w / 2.0}]
    set x_r1 [dev::g [expr {max([lindex [dict get $D(MNH2) li] end 2], $ab_x2) + $li_s + $li_w / 2.0}]]
    set x_yj [dev::g [expr {$x_r1 + $ext + $m1s + $track_w / 2.0}]]
    # top half row of the R seg: nfets hang from nt_top, one pad row (T3) under them, pfets hang from ytp under it
    set ynt $nt_top
    set nbot 1e9
    foreach n {MNO MNB MNS1A MNC MND} {
        if {$ynt - $w($n) - $ndiff_nw < $nw_y1 - 1e-9} {
            error "$n too wide: ndiff to the VDDH well (w/nf <= [format %.3f [expr {$ynt - $nw_y1 - $ndiff_nw}]])"
        }
        set nbot [expr {min($nbot, $ynt - $w($n))}]
    }
    set y_T3 [dev::g [expr {$nbot - $gate_pad_n - $con / 2.0}]]
    set ytp [expr {min($pt_top, $y_T3 - $con / 2.0 - $pcp)}]
    set y_T2 [expr {$y_T3 - $tr_s}]
    if {$y_T2 < $y_T1 + $tr_s - 1e-9} { error "top R seg nfets too wide: no room for the T2 track between T1 and the pad row (w <= [format %.3f [expr {$ynt - ($y_T1 + 2 * $tr_s + $gate_pad_n + $con / 2.0)}]])" }
    set y_T4 [dev::g [expr {min($ynt - [tpl rules con_diff] - $mcon / 2.0 - $m1_mcon1, $H - $rh - $m1s - $track_w / 2.0)}]]
    if {$y_T4 - $track_w / 2.0 < $y_T3 + $track_w / 2.0 + $m1s - 1e-9} { error "top R seg nfets too narrow for the T4 track" }
    foreach n {MPO MPB MPCY MPD MPA3} {
        if {$ytp - $w($n) < $vddh_y - 1e-9} {
            error "$n too wide per finger: pdiff past the VDDH rail centre (w/nf <= [format %.3f [expr {$ytp - $vddh_y}]])"
        }
        if {$ytp - $w($n) + [tpl rules con_diff] + $mcon / 2.0 - $li_con1 > $y_T1 + 1e-9} { error "$n too narrow: its contacts miss the T1 track" }
    }
    # a top stage: nfet (mn, nf 1, [src | g | drain]) hanging from ynt and pfet (mp) from ytp, drain columns at xd
    proc ::lsclk::top_pair {Dvar mn mp xd ynt ytp pbot} {
        upvar 1 $Dvar D kind kind w w l l
        set s_off [expr {[dev::r con_diff1] + [dev::r con] / 2.0}]
        set offN [expr {$s_off + $l($mn) + 2 * [dev::r con_gate] + [dev::r con]}]
        set offP [expr {$s_off + $l($mp) + 2 * [dev::r con_gate] + [dev::r con]}]
        set D($mn) [dev::mos $kind($mn) [expr {$xd - $offN}] [expr {$ynt - $w($mn)}] $w($mn) $l($mn) 1 {n}]
        set D($mp) [dev::mos $kind($mp) [expr {$xd - $offP}] [expr {$ytp - $w($mp)}] $w($mp) $l($mp) 1 {s} "" $pbot]
    }
    proc ::lsclk::off {l} { return [expr {[dev::r con_diff1] + [dev::r con] / 2.0 + $l + 2 * [dev::r con_gate] + [dev::r con]}] }
    # C1 stage 1 MNO/MPO [F1 | Y | S1] / [VDDH | Y | S1]: its pad (Y, on T3) right of the Y jog
    set pad_dx [expr {$li_w / 2.0 + $li_s + $con / 2.0 + $li_con1}]
    set xd1 [expr {max($xRw + $nw_pdiff + [lsclk::off $l(MPO)], $x_r1 + $lws + [lsclk::off $l(MNO)] - $s_off, \
                       $x_yj + $ext + $m1s + $ext + $pad_dx)}]
    set xd1 [dev::g $xd1]
    lsclk::top_pair D MNO MPO $xd1 $ynt $ytp $pbot
    # C2 stage 2 MNB/MPB [F2 | S1 | S2] / [VDDH | S1 | S2]
    set xd2 [dev::g [expr {max([dict get $D(MNO) x1] + $diff_s + [lsclk::off $l(MNB)], [dict get $D(MPO) x1] + $diff_s + [lsclk::off $l(MPB)])}]]
    lsclk::top_pair D MNB MPB $xd2 $ynt $ytp $pbot
    # C3 the S1/S2 latch MNS1A-C: one n stack [S1 | S2 | S3 | Y | VGND], uncontacted between its gates (gap gw: a
    # pad between two gates keeps poly_s from both); its pads under it: S2 on T2, S3 on T1, Y on T3
    set gw [dev::g [expr {2 * ($ps + $con / 2.0 + [tpl rules pc_poly])}]]
    set x3 [expr {max([dict get $D(MNB) x1], [dict get $D(MPB) x1]) + $diff_s}]
    set D(MNS1) [lsclk::stack [list $kind(MNS1A) $kind(MNS1B) $kind(MNS1C)] $x3 [expr {$ynt - $w(MNS1A)}] $w(MNS1A) \
                     [list $l(MNS1A) $l(MNS1B) $l(MNS1C)] $gw]
    # the R seg's VDDH ntap on the rail under it (its top half row has no pfet there)
    set ntR_cx [dev::g [expr {([dict get $D(MNS1) x0] + [dict get $D(MNS1) x1]) / 2.0}]]
    set ntR_cy $vddh_y
    if {$ntR_cx - $th < [dict get $D(MPB) x1] + $diff_s - 1e-9} { error "lsclk_1 layout: no room for the R seg ntap beside MPB" }
    # C4 stage 3: p stack MPCY/MPC [VDDH | Y | S2 | S3] and n stack MNCY/MNC [VGND | Y | S2 | S3] (uncontacted
    # between their gates, gap gw: the S2 pad sits there)
    set x4 [expr {max([dict get $D(MNS1) x1] + $diff_s, $ntR_cx + $th + $diff_s)}]
    set D(MPC) [lsclk::stack [list $kind(MPCY) $kind(MPC)] $x4 [expr {$ytp - $w(MPC)}] $w(MPC) [list $l(MPCY) $l(MPC)] $gw "" $pbot]
    set D(MNC) [lsclk::stack [list $kind(MNCY) $kind(MNC)] $x4 [expr {$ynt - $w(MNC)}] $w(MNC) [list $l(MNCY) $l(MNC)] $gw]
    set x_s3 [lindex [dict get $D(MNC) cols] end]
    if {abs($x_s3 - [lindex [dict get $D(MPC) cols] end]) > 1e-6} { error "lsclk_1 layout: stage 3's stacks need one length per gate pair (MNCY=MPCY, MNC=MPC)" }
    # D the latch inverter MND/MPD [VGND | S3 | S4] / [VDDH | S3 | S4]
    set xdD [dev::g [expr {max([dict get $D(MNC) x1] + $diff_s + [lsclk::off $l(MND)], [dict get $D(MPC) x1] + $diff_s + [lsclk::off $l(MPD)])}]]
    lsclk::top_pair D MND MPD $xdD $ynt $ytp $pbot
    # the keeper MPA3 [VDDH | S4 | S3] (pfet only)
    set xdA [dev::g [expr {[dict get $D(MPD) x1] + $diff_s + [lsclk::off $l(MPA3)]}]]
    set xdA [expr {max($xdA, [dev::g [expr {[dict get $D(MND) x1] + $li_s + $pad_dx}]])}]
    set D(MPA3) [dev::mos $kind(MPA3) [expr {$xdA - [lsclk::off $l(MPA3)]}] [expr {$ytp - $w(MPA3)}] $w(MPA3) $l(MPA3) 1 {s} "" $pbot]
    # the top half row's VGND ptap right of MND, over MPA3
    set ptR_cx [dev::g [expr {max([dict get $D(MND) x1] + $diff_s + $th, $xdA - [lsclk::off $l(MPA3)] + $th)}]]
    # bottom half row of the R seg: S4 drops from MPD's drain column (x xdD) through the rail band, then MNE/MPE
    # (S4 -> S5) and the drive MNX/MPX (S5 -> X), [src | g | drain (| g | src)], their pads left of the drain
    # columns, S4 and S5 by li1 rows on the pad rows
    set bstages {E X}
    dict set sdev E {MNE MPE}; dict set sdev X {MNX MPX}
    dev::check_stages lsclk_1 $bstages $sdev nf kind
    set prevN ""; set prevP ""
    set R [dict create]
    foreach st $bstages {
        lassign [dict get $sdev $st] mn mp
        set offN [expr {$s_off + $l($mn) + 2 * $cg + $con}]
        set offP [expr {$s_off + $l($mp) + 2 * $cg + $con}]
        if {$prevN eq ""} {
            # the p source column (up to the strip) keeps li_s from the drop; the pad right of it
            set xd [expr {max($xdD + $li_w / 2.0 + $li_s + $li_w / 2.0 - $s_off + max($offN, $offP), $xdD + $lws + $pad_dx)}]
        } else {
            set xd [expr {max([dict get $D($prevN) x1] + $diff_s + $offN, [dict get $D($prevP) x1] + $diff_s + $offP)}]
        }
        set cy [expr {$ndiff_y0 + $w($mn) + $gate_pad_n + $con / 2.0}]
        if {$prevN ne "" && $nf($prevN) > 1} { set cy [expr {max($cy, [dict get $D($prevN) yt] + $gate_pad_n + $con / 2.0)}] }
        set cy [dev::g $cy]
        set yb [expr {max($pdiff_y0, $cy + $con / 2.0 + $pcp)}]
        if {$nf($mn) > 1 && $st ne [lindex $bstages end]} {
            set nxn [lindex [dict get $sdev [lindex $bstages [expr {[lsearch $bstages $st] + 1}]]] 0]
            set cyn [expr {$ndiff_y0 + max($w($nxn), $w($mn)) + $gate_pad_n + $con / 2.0}]
            set yb [expr {max($yb, $cyn + $li_w / 2.0 + $li_s + $li_con1 - [tpl rules con_diff])}]
        }
        # the drive with 2 fingers: the X pin point widens its drain column only a little; else on the pin grid
        if {$st eq [lindex $bstages end] && $nf($mn) > 1} {
            set dmax [expr {min($offN, $offP) - $s_off - $li_w - $li_s}]
            set gx [expr {$pin_x0 + $site_w * round(($xd - $pin_x0) / $site_w)}]
            set wlo [expr {$ndiff_y0 + $w($mn) - [tpl rules con_diff] + $li_con1 + $li_s + $li_w / 2.0}]
            set whi [expr {$yb + [tpl rules con_diff] - $li_con1 - $li_s - $li_w / 2.0}]
            set gy [expr {$pin_y0 + $pin_dy * ceil(($wlo - $pin_y0) / $pin_dy - 1e-9)}]
            set between [expr {$gy < $whi + 1e-9 && $gy > $vgnd_y0 + $rh + $m1s + $mcon / 2.0 + [tpl rules m1_mcon] - 1e-9 \
                               && $gy < $vddh_y - $rh - $m1s - $mcon / 2.0 - [tpl rules m1_mcon] + 1e-9}]
            if {abs($gx - $xd) > $dmax + 1e-9 && !$between} {
                set xd [expr {$pin_x0 + $site_w * ceil(($xd - $pin_x0) / $site_w - 1e-9)}]
            }
        }
        set xd [dev::g $xd]
        dev::bottom_stage D $mn $mp $xd $offN $offP $yb $ptop
        dict set R $st [dict create xd $xd cy $cy cx [expr {$xd - $pad_dx}] n $mn p $mp]
        set prevN $mn; set prevP $mp
    }
    set xdL [dict get $R X xd]
    set X_cands [dev::x_pin_cands $xdL]
    # the bottom half row's VGND ptap in the R seg, left of the drop (nothing else there)
    set ptRb_cx [dev::g [expr {$xRw + $th + $diff_s}]]
    # cell width: the rightmost device, tap and X pin candidate
    set xmax [expr {max([lindex $X_cands end] + $li_w / 2.0, $ptR_cx + $th) + $e}]
    foreach n [array names D] { set xmax [expr {max($xmax, [dict get $D($n) x1] + $e)}] }
    set xmax [dev::rseg_nsdm_xmax D $R $bstages $xmax]
    set W [dev::cell_width $xmax]
    set xc [expr {$W / 2.0}]                  ;# VDDL met2 pin centre: MY mirroring keeps it in place
    if {$xc < $mpa_s + $ext + 1e-9} { error "lsclk_1 layout: the cell centre (VDDL pin) left of MPA's source" }

    # ---------- rails (met1) and their li1 strips, mcons on the hd grid ----------
    dev::rails $W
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
    if {$sR1 + $li_s > $x_n1 - $li_w / 2.0 - 1e-9} { error "lsclk_1 layout: the L seg's right rail strip meets the N1 crossing" }
    if {$sL1 < $mp1_v + $li_w / 2.0 - 1e-9} { error "MP2 l too short: no left rail strip beside its M column" }
    dev::strip $vddh_y 0 $sL1 $W
    dev::strip $vddh_y $sR0 $sR1 $W
    # source columns: MP1's down, MP2's up to the strip
    dev::li_v $mp1_v $vddh_y [lindex [dict get $D(MP1) li] 0 3]
    for {set i 0} {$i < [llength [dict get $D(MP2) cols]]} {incr i 2} {
        dev::li_v [lindex [dict get $D(MP2) cols] $i] [lindex [dict get $D(MP2) li] $i 1] $vddh_y
    }
    # M: MP2's gate pad (the diode) under its M column, the column up through the rail band to the M row
    # under the top pfets: MP1's gate pad (right of MP1's source column) and MP3's source column
    lassign [dev::gate_bar $D(MP2) s $mp2_m $gate_pad_p v] cyM2 li
    dev::li_v $mp2_m $cyM2 [expr {$y_M + $li_w / 2.0}]
    # (nf 3, 4: MP2's other M columns down to one li1 row on the pad row, under its source columns)
    set mp2_mr $mp2_m
    for {set i 3} {$i < [llength [dict get $D(MP2) cols]]} {incr i 2} {
        set x [lindex [dict get $D(MP2) cols] $i]
        dev::li_v $x $cyM2 [lindex [dict get $D(MP2) li] $i 3]
        set mp2_mr $x
    }
    if {$mp2_mr > $mp2_m} { dev::li_h $cyM2 $mp2_m [expr {$mp2_mr + $li_w / 2.0}] }
    lassign [dev::gate_bar $D(MP1) s $M_cx $gate_pad_p h] y_M li
    set mrow_l [lindex $li 0]
    dev::rect locali [expr {min($mrow_l, $mp2_m - $li_w / 2.0)}] [expr {$y_M - $li_w / 2.0}] \
        [expr {max($mp3_m, $mp2_m) + $li_w / 2.0}] [expr {$y_M + $li_w / 2.0}]
    dev::li_v $mp3_m [expr {$y_M - $li_w / 2.0}] [lindex [dict get $D(MP3) li] 0 3]
    # N1: MP3's gate pad above it (the feedback polycont, its mcon on the N1 top track); MP1's drain column
    # by one li1 row to it
    lassign [dev::gate_bar $D(MP3) n $pg(MP3) $gate_pad_p h] cyN li
    set mp1_n [lindex [dict get $D(MP1) cols] 1]
    dev::li_v $mp1_n [lindex [dict get $D(MP1) li] 1 1] [expr {$cyN + $li_w / 2.0}]
    dev::li_h $cyN [expr {$mp1_n - $li_w / 2.0}] $pg(MP3)
    set mp3_y [lindex [dict get $D(MP3) cols] 1]
    # VGND ptaps of the L seg, ptap_edge from the top/bottom edges
    set ptL_cx [expr {$e + $tap_w / 2.0}]
    foreach cy [list $ptb_cy $ptt_cy] { lappend taps [dev::vgnd_ptap $ptL_cx $cy] }


    # ---------- gap1 wiring ----------
    # N1 crossing: MNK1's N1 column up through the rail band to the N1 top track (MP3's pad row)
    set y_N1t [dev::g [expr {$pt_top + $gate_pad_p + $con / 2.0}]]
    dev::li_v $x_n1 [lindex [dict get $D(MNK1) li] 0 1] [expr {$y_N1t + $mcon / 2.0}]
    dev::mcon $x_n1 $y_N1t
    dev::mcon $pg(MP3) $y_N1t
    dev::m1_h $y_N1t [expr {$pg(MP3) - $ext}] [expr {$x_n1 + $ext}] $track_w
    # MNK1's and MNK's gates on one VDDL bar, its pad over MNK's left N0 column, up to the VDDL track; MNK's F1
    # column up into the top half to the F1 track (T1); N0: li1 rows joining MNK1's, MNK's and MN1's N0 columns
    set kpad [lindex $kcols 0]
    set dV [dict create gates [concat [dict get $D(MNK1) gates] [dict get $D(MNK) gates]] yt [dict get $D(MNK) yt] yb [dict get $D(MNK) yb]]
    lassign [dev::gate_bar $dV n $kpad [expr {$cyVp - $con / 2.0 - [dict get $D(MNK) yt]}] h] cyK li
    dev::rect poly [lindex [dict get $D(MNK1) gates] 0 0] [dict get $D(MNK1) yt] [lindex [dict get $D(MNK1) gates] 0 1] $cyK
    lsclk::li_to $li $kpad $y_VL
    dev::mcon $kpad $y_VL
    dev::li_v $x_f1 [lindex [dict get $D(MNK) li] 1 1] [expr {$y_T1 + $mcon / 2.0}]
    dev::mcon $x_f1 $y_T1
    set y_n0 [expr {$y0g + [tpl rules con_diff] + $li_w / 2.0}]
    dev::li_h $y_n0 $x_n0k [lindex $kcols 0]
    dev::li_h $y_n0 [lindex $kcols 2] $x_n0
    # (MNK's two N0 columns by a met1 link over its F1 column, inside its contact columns, m1_s under the VDDL track)
    set y_lk [dev::g [expr {min($y_VL - $tr_s, [lindex [dict get $D(MNK) li] 0 3] - $li_con1 - $mcon / 2.0)}]]
    if {$y_lk - $track_w / 2.0 < $vgnd_y0 + $rh + $m1s - 1e-9 || $y_lk - $mcon / 2.0 < [dict get $D(MNK) yb] + [tpl rules con_diff] - $li_con1 - 1e-9} {
        error "MNK too narrow per finger for its N0 link"
    }
    foreach i {0 2} { dev::col_mcon [lindex [dict get $D(MNK) li] $i] [lindex $kcols $i] $y_lk }
    dev::m1_h $y_lk [expr {[lindex $kcols 0] - $ext}] [expr {[lindex $kcols 2] + $ext}] $track_w
    # the shared VGND column (MN1, MNA) down to the rail; A: one poly bar over MN1's, MNA's and MPA's gates, its one
    # contact over the shared column at the A pin (A_cx, A_row on the hd grid)
    dev::li_v $xsh 0 [lindex [dict get $D(MN1) li] 1 3]
    set A_px $A_cx; set A_y $A_cy
    dev::pair_bar [dict replace $D(MNA) gates [concat [dict get $D(MN1) gates] [dict get $D(MNA) gates]]] $D(MPA) $A_cx $A_cy
    # MN2: sources up to VGND, drains down to the Y track; its AB pad under its right source column
    set cols [dict get $D(MN2) cols]
    set mn2_dl ""
    for {set i 0} {$i < [llength $cols]} {incr i} {
        set x [lindex $cols $i]
        if {[lsclk::is_src $D(MN2) $i]} { dev::li_v $x [lindex [dict get $D(MN2) li] $i 1] $H; continue }
        if {$mn2_dl eq ""} { set mn2_dl $x }
        dev::col_mcon [lindex [dict get $D(MN2) li] $i] $x $y_Yt
    }
    lassign [dev::gate_bar $D(MN2) s $mn2_sr $gate_pad_n] y_AB li
    # ---------- island wiring: MPA's source up to the VDDL ntap (and the VDDL track), AB one column up to the AB row ----------
    dev::li_v $mpa_s [lindex [dict get $D(MPA) li] 0 1] [lindex $vt_li 3]
    dev::rect locali [expr {min($mpa_s - $li_w / 2.0, [lindex $vt_li 0])}] [lindex $vt_li 1] \
        [expr {max($mpa_s + $li_w / 2.0, [lindex $vt_li 2])}] [lindex $vt_li 3]
    dev::col_mcon [lindex [dict get $D(MPA) li] 0] $mpa_s $y_VL
    dev::li_v $ab_x [lindex [dict get $D(MNA) li] 1 1] [expr {$y_AB + $li_w / 2.0}]
    # ---------- MNH2 and the AB row (MN2's pad, the island's AB columns, MNH2's pad) ----------
    lassign [dev::gate_bar $D(MNH2) s $mh2_pad $gate_pad_n] y_AB2 li
    if {abs($y_AB2 - $y_AB) > 1e-6} { error "lsclk_1 layout: MN2 and MNH2 need one width per finger (their AB pads on one row)" }
    set ab_x1 [expr {min($ab_x, $mn2_sr, $mh2_pad) - $li_w / 2.0}]; set ab_x2 [expr {max($ab_x, $mn2_sr, $mh2_pad) + $li_w / 2.0}]
    if {[lindex $vt_li 0] < $ab_x2 && [lindex $vt_li 2] > $ab_x1 && [lindex $vt_li 3] + $li_s > $y_AB - $li_w / 2.0 + 1e-9} {
        error "MPA too wide: the VDDL ntap's li1 meets the AB row"
    }
    dev::li_h $y_AB $ab_x1 $ab_x2
    set cols [dict get $D(MNH2) cols]
    for {set i 0} {$i < [llength $cols]} {incr i 2} { dev::li_v [lindex $cols $i] [lindex [dict get $D(MNH2) li] $i 1] $H }
    dev::col_mcon [lindex [dict get $D(MNH2) li] 1] $x_f2 $y_T4
    # ---------- F1: the T1 track from MNK's F1 riser to the gap2 riser, li1 up to MNO's row and into its F1 column ----------
    set y_F1n [expr {([lindex [dict get $D(MNO) li] 0 1] + [lindex [dict get $D(MNO) li] 0 3]) / 2.0}]
    dev::mcon $x_r1 $y_T1
    dev::li_v $x_r1 [expr {$y_T1 - $mcon / 2.0}] [expr {$y_F1n + $li_w / 2.0}]
    dev::li_h $y_F1n [expr {$x_r1 - $li_w / 2.0}] [lindex [dict get $D(MNO) cols] 0]
    dev::m1_h $y_T1 [expr {$x_f1 - $ext}] [expr {$x_r1 + $ext}] $track_w
    # ---------- Y: T0 from MP3's drain over MN2's drains to the jog, up to T3 (the pad row) ----------
    dev::col_mcon [lindex [dict get $D(MP3) li] 1] $mp3_y $y_Yt
    dev::m1_h $y_Yt [expr {$mp3_y - $ext}] [expr {$x_yj + $track_w / 2.0}] $track_w
    dev::rect metal1 [expr {$x_yj - $track_w / 2.0}] [expr {$y_Yt - $track_w / 2.0}] [expr {$x_yj + $track_w / 2.0}] [expr {$y_T3 + $track_w / 2.0}]

    # ---------- R seg top half row ----------
    # C1, C2: pads on T3, drains joined through the pad row, pfet sources down to the strip
    foreach {mn mp xd} [list MNO MPO $xd1 MNB MPB $xd2] {
        set pli [dev::pair_bar $D($mp) $D($mn) [expr {$xd - $pad_dx}] $y_T3]
        dev::rect locali [expr {$xd - $li_w / 2.0}] [lindex [dict get $D($mp) li] 1 1] [expr {$xd + $li_w / 2.0}] [lindex [dict get $D($mn) li] 1 3]
        dev::li_v [lindex [dict get $D($mp) cols] 0] [expr {$vddh_y - $lh}] [lindex [dict get $D($mp) li] 0 3]
    }
    dev::mcon [expr {$xd1 - $pad_dx}] $y_T3                                ;# Y at stage 1's pad
    dev::li_h $y_T3 [expr {$xd1 - $li_w / 2.0}] [expr {$xd2 - $pad_dx}]    ;# S1 to stage 2's pad
    dev::col_mcon [lindex [dict get $D(MPO) li] 1] $xd1 $y_T1               ;# S1 on T1
    dev::col_mcon [lindex [dict get $D(MPB) li] 1] $xd2 $y_T2               ;# S2 on T2
    set x_f2b [lindex [dict get $D(MNB) cols] 0]
    dev::col_mcon [lindex [dict get $D(MNB) li] 0] $x_f2b $y_T4             ;# F2 on T4
    dev::m1_h $y_T4 [expr {$x_f2 - $ext}] [expr {$x_f2b + $ext}] $track_w
    # C3: the S1/S2 latch stack; S1 column down to T1, pads S2 (T2), S3 (T1), Y (T3), VGND column up
    set sc [dict get $D(MNS1) cols]; set sg [dict get $D(MNS1) gates]
    set yb3 [dict get $D(MNS1) yb]
    lsclk::li_to [lindex [dict get $D(MNS1) li] 0] [lindex $sc 0] $y_T1
    dev::mcon [lindex $sc 0] $y_T1
    dev::m1_h $y_T1 [expr {$xd1 - $ext}] [expr {[lindex $sc 0] + $ext}] $track_w
    set c1 [expr {([lindex $sg 0 1] + [lindex $sg 1 0]) / 2.0}]
    set c2 [expr {([lindex $sg 1 1] + [lindex $sg 2 0]) / 2.0}]
    lsclk::gate_pad [lindex $sg 0] $yb3 $c1 $y_T2
    dev::mcon $c1 $y_T2
    lsclk::gate_pad [lindex $sg 1] $yb3 $c2 $y_T1
    dev::mcon $c2 $y_T1
    lsclk::gate_pad [lindex $sg 2] $yb3 [lindex $sc end] $y_T3
    dev::mcon [lindex $sc end] $y_T3
    dev::li_v [lindex $sc end] [lindex [dict get $D(MNS1) li] end 1] $H
    # the R seg's VDDH ntap on the rail under C3
    dev::tap n $ntR_cx $ntR_cy
    lappend taps [list n $ntR_cx $ntR_cy]
    # C4: stage 3's stacks: the Y bar (pad on the source columns' x, on T3), the S2 bar (pad between the gates, on
    # T3, a met1 jog down to the S2 track on T2), S3 joined through the pad row and on T1
    set pg4 [dict get $D(MPC) gates]; set ng4 [dict get $D(MNC) gates]
    set x4l [lindex [dict get $D(MPC) cols] 0]
    dev::pair_bar [dict replace $D(MPC) gates [lrange $pg4 0 0]] [dict replace $D(MNC) gates [lrange $ng4 0 0]] $x4l $y_T3
    dev::mcon $x4l $y_T3
    set c4 [expr {(max([lindex $pg4 0 1], [lindex $ng4 0 1]) + min([lindex $pg4 1 0], [lindex $ng4 1 0])) / 2.0}]
    dev::pair_bar [dict replace $D(MPC) gates [lrange $pg4 1 1]] [dict replace $D(MNC) gates [lrange $ng4 1 1]] $c4 $y_T3
    dev::mcon $c4 $y_T3
    dev::rect metal1 [expr {$c4 - $track_w / 2.0}] [expr {$y_T2 - $track_w / 2.0}] [expr {$c4 + $track_w / 2.0}] [expr {$y_T3 + $ext}]
    dev::rect locali [expr {$x_s3 - $li_w / 2.0}] [lindex [dict get $D(MPC) li] end 1] [expr {$x_s3 + $li_w / 2.0}] [lindex [dict get $D(MNC) li] end 3]
    dev::mcon $x_s3 $y_T1
    dev::li_v $x4l [expr {$vddh_y - $lh}] [lindex [dict get $D(MPC) li] 0 3]
    dev::li_v [lindex [dict get $D(MNC) cols] 0] [lindex [dict get $D(MNC) li] 0 1] $H
    # tracks: Y on T3 (jog -> C4's Y pad), S2 on T2 (C2's drain -> C4's S2 pad), S3 on T1 (C3's S3 pad -> MPA3)
    dev::m1_h $y_T3 [expr {$x_yj - $track_w / 2.0}] [expr {$x4l + $ext}] $track_w
    dev::m1_h $y_T2 [expr {$xd2 - $ext}] [expr {$c4 + $ext}] $track_w
    set xa_d [lindex [dict get $D(MPA3) cols] 1]
    dev::col_mcon [lindex [dict get $D(MPA3) li] 1] $xa_d $y_T1
    dev::m1_h $y_T1 [expr {$c2 - $ext}] [expr {$xa_d + $ext}] $track_w
    # D: the latch inverter (S3 row from C4 to its pad), sources to the rails; its drain column S4 drops below
    dev::pair_bar $D(MPD) $D(MND) [expr {$xdD - $pad_dx}] $y_T3
    dev::li_h $y_T3 [expr {$x_s3 - $li_w / 2.0}] [expr {$xdD - $pad_dx}]
    dev::li_v [lindex [dict get $D(MPD) cols] 0] [expr {$vddh_y - $lh}] [lindex [dict get $D(MPD) li] 0 3]
    dev::li_v [lindex [dict get $D(MND) cols] 0] [lindex [dict get $D(MND) li] 0 1] $H
    set cyE [dict get $R E cy]
    dev::rect locali [expr {$xdD - $li_w / 2.0}] [expr {$cyE - $li_w / 2.0}] [expr {$xdD + $li_w / 2.0}] [lindex [dict get $D(MND) li] 1 3]
    # MPA3: its pad on T3 (S4 row from D's drain), source down to the strip
    lassign [dev::gate_bar $D(MPA3) n [expr {$xdA - $pad_dx}] [expr {$y_T3 - $con / 2.0 - [dict get $D(MPA3) yt]}] h] cyA li
    dev::li_h $y_T3 $xdD [expr {$xdA - $pad_dx}]
    dev::li_v [lindex [dict get $D(MPA3) cols] 0] [expr {$vddh_y - $lh}] [lindex [dict get $D(MPA3) li] 0 3]
    lappend taps [dev::vgnd_ptap $ptR_cx $ptt_cy]
    # ---------- R seg bottom half row: S4 row to E's pad, E -> X, the X pin, the VGND ptap ----------
    dev::li_h $cyE [expr {$xdD - $li_w / 2.0}] [dict get $R E cx]
    dev::rseg_bottom_wiring D $R $bstages ""
    set dpx [dict get $R X cx]; set dpy [dict get $R X cy]
    lassign [dev::x_pin_stub $D(MNX) $D(MPX) $xdL $dpx $dpy [expr {[dict get $R E xd] - $li_w / 2.0}] $X_cands] X_x X_y
    lappend taps [dev::vgnd_ptap $ptRb_cx $ptb_cy]
    # the R seg's VDDH strip in two pieces, split where S4 drops
    dev::strip $vddh_y $xRw [expr {$xdD - $li_w / 2.0 - $li_s}] $W
    dev::strip $vddh_y [expr {$xdD + $li_w / 2.0 + $li_s}] $W $W

    # ---------- VDDL: the track from MNK1's pad over MNK's and MPA's source to the met2 pin at the centre ----------
    dev::m1_h $y_VL [expr {$x_n0k - $ext}] [expr {max($xc, $mpa_s) + $ext}] $track_w
    set m2y1 [dev::vddl_pin $y_VL $xc $mpa_s $ext $track_w]

    # ---------- wells ----------
    dev::wells $xLw $xRw $W $xI0 $xI1 $yI1 [dict get $D(MNA) yt]

    # ---------- labels and ports ----------
    dev::ports $A_px $A_y $X_x $X_y $xc $m2y1 $W
    set ymid [expr {($ytp + $nbot) / 2.0}]
    set nets [list N1 [list $x_n1 [expr {($y_Yt + $y_T1) / 2.0}]] M [list $mp2_m $y_M] \
        Y [list $mn2_dl [expr {($y_Yt + [lindex [dict get $D(MN2) li] 0 1]) / 2.0}]] AB [list $ab_x $y_AB] \
        N0 [list $x_n0 [expr {([lindex [dict get $D(MN1) li] 0 1] + [lindex [dict get $D(MN1) li] 0 3]) / 2.0}]] \
        F1 [list $x_r1 [expr {($y_T1 + $y_F1n) / 2.0}]] \
        F2 [list $x_f2 [expr {([lindex [dict get $D(MNH2) li] 1 1] + [lindex [dict get $D(MNH2) li] 1 3]) / 2.0}]] \
        S1 [list $xd1 $ymid] S2 [list $xd2 $ymid] S3 [list $x_s3 $ymid] S4 [list $xdD $ymid] \
        S5 [list [dict get $R E xd] [dict get $R X cy]]]
    dev::net_labels $nets
    # the stacks' inner nodes on their contacts
    set inner {}
    foreach {name d i} {G1 MNS1 1 G2 MNS1 2 H3 MPC 1 F3 MNC 1} {
        lappend inner $name [list [lindex [dict get $D($d) cols] $i] [expr {([dict get $D($d) yb] + [dict get $D($d) yt]) / 2.0}]]
    }
    dev::net_labels $inner

    # ---------- implants: hd-style bands at the edges (MASKHINTS), cell-flow.md ----------
    set g $sdm_grow                             ;# Magic's own tap/diff implant growth
    lassign [dev::edge_hints $W $H $ptb_cy $ptt_cy] nd pd
    set hv {}
    # L seg: psdm band 1.355..4.085 (hd logic profile at the edge) with a hole for its ntap's own nsdm
    set pL2 [expr {$xLw - $nw_pdiff + $g}]
    lappend pd {*}[dev::band_hole 0 $pL2 $psdm_row_bot [expr {$H - $psdm_row_bot}] \
        [expr {$ntL_cx - $tap_w / 2.0 - $g}] [expr {$ntL_cy - $tap_w / 2.0 - $g}] \
        [expr {$ntL_cx + $tap_w / 2.0 + $g}] [expr {$ntL_cy + $tap_w / 2.0 + $g}] 1]
    if {$fl eq "hvt"} {
        set hvL 0
        foreach n {MP1 MP2 MP3} { set hvL [expr {max($hvL, [lindex [dict get $D($n) gates] end 1] + $vt_gate)}] }
        lappend hv [list 0 $hvtp_row_bot $hvL [expr {$H - $hvtp_row_bot}]]
    }
    # the gap nfets sit ndiff_lvt_y0 from the edges: their nsdm joins the edge band (bottom: MNK1 .. MNA; top: MN2,
    # MNH2)
    lappend nd [list [expr {[dict get $D(MNK1) x0] - $g}] [expr {-$nsdm_edge}] [expr {[dict get $D(MNA) x1] + $g}] $ndiff_lvt_y0]
    lappend nd [list [expr {[dict get $D(MN2) x0] - $g}] [expr {$H - $ndiff_lvt_y0}] [expr {[dict get $D(MNH2) x1] + $g}] [expr {$H + $nsdm_edge}]]
    # R seg: the bottom row's logic profile (E, X), psdm band with the ntap hole, ptap profiles
    lappend nd {*}[dev::rseg_nsdm D $R $bstages $W]
    set xRp 1e9; set xRg 1e9
    foreach mp {MPO MPB MPC MPD MPA3 MPE MPX} {
        set xRp [expr {min($xRp, [dict get $D($mp) x0])}]; set xRg [expr {min($xRg, [lindex [dict get $D($mp) gates] 0 0])}]
    }
    lappend pd {*}[dev::band_hole [expr {$xRp - $g}] $W $psdm_row_bot [expr {$H - $psdm_row_bot}] \
        [expr {$ntR_cx - $tap_w / 2.0 - $g}] [expr {$ntR_cy - $tap_w / 2.0 - $g}] \
        [expr {$ntR_cx + $tap_w / 2.0 + $g}] [expr {$ntR_cy + $tap_w / 2.0 + $g}] 1]
    lappend pd [list [expr {$ptR_cx - $tap_w / 2.0 - $g}] [expr {$ptt_cy - $tap_w / 2.0 - $g}] [expr {$ptR_cx + $tap_w / 2.0 + $g}] [expr {$H - $nsdm_edge}]]
    lappend pd [list [expr {$ptRb_cx - $tap_w / 2.0 - $g}] $nsdm_edge [expr {$ptRb_cx + $tap_w / 2.0 + $g}] [expr {$ptb_cy + $tap_w / 2.0 + $g}]]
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
    # (no met1 under the VDDL track: the DRC damage case widens it towards the nearest met1, the VDDH rail)
    dev::write_geom $outdir $cell cells/lsclk/lsclk.tcl \
        {W H xLw xI0 xI1 xRw y_VL y_Yt y_AB y_N1t y_T1 y_T2 y_T3 y_T4 xc A_px A_y X_x X_y track_w} D

    # ---------- write ----------
    dev::cell_write $outdir $cell
    return [list $W $H]
}
