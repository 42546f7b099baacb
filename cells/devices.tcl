# Shared Magic drawing procs for Relay-Shift cells: one proc per device, contact and tap.
# Every coordinate is in um (the caller runs `units internal; snap internal; units microns`).
# Rule numbers come from tech/template.tcl (dict ::template rules). Transistors are drawn hd style:
# diffusion horizontal, gates vertical poly, one li1 column per source/drain contact strip.
namespace eval dev {
    # kit device name -> Magic device type (sky130A.tech "active" section)
    variable mtype [dict create \
        nfet_01v8     nmos \
        nfet_01v8_lvt nmoslvt \
        pfet_01v8     pmos \
        pfet_01v8_lvt pmoslvt \
        pfet_01v8_hvt pmoshvt ]
}

# snap to the 5 nm grid and format for Magic
proc dev::g {v} { set q [tpl rules grid]; return [format %.3f [expr {round($v / $q) * $q}]] }
proc dev::r {key} { return [tpl rules $key] }

# paint one rectangle (um); nothing while ::dev::dry is set (a family proc's trial placement)
proc dev::rect {layer x1 y1 x2 y2} {
    if {[info exists ::dev::dry] && $::dev::dry} return
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

# x extent of one device strip: end regions con_diff1 + con + con_gate, inner S/D regions
# con_gate + con + con_gate, nf gates of length l
proc dev::mos_width {l nf} {
    set e [expr {[r con_diff1] + [r con] + [r con_gate]}]
    set m [expr {2 * [r con_gate] + [r con]}]
    return [expr {2 * $e + $nf * $l + ($nf - 1) * $m}]
}

# Draws a transistor: diffusion x0..x0+mos_width, y yb..yb+w, nf gates. Returns a dict:
#   x0 x1 yb yt, cols (S/D column centres, left to right: S D S D ...), gates ({gl gr} each),
#   pol (n|p), li ({x1 y1 x2 y2} li1 of each column). Poly is drawn over the diffusion only plus an
#   endcap on the side(s) listed in caps (n = above, s = below); gate pads are added by dev::gate_bar.
#   ctop / cbot (optional): highest contact top / lowest contact bottom; the contact columns stop there,
#   the diffusion goes on (a wide pfet beside a rail whose li1 strip its drain li1 must clear).
proc dev::mos {kind x0 yb w l nf {caps {n s}} {ctop ""} {cbot ""}} {
    variable mtype
    set t [dict get $mtype $kind]
    set pol [string index $kind 0]
    set diff [expr {$pol eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$pol eq "n" ? "ndc" : "pdc"}]
    set wx [mos_width $l $nf]
    set x1 [expr {$x0 + $wx}]
    set yt [expr {$yb + $w}]
    if {$w < [r con] + 2 * [r con_diff]} { error "dev::mos $kind w=$w too narrow for a contact" }
    rect $diff $x0 $yb $x1 $yt
    set e [expr {[r con_diff1] + [r con] + [r con_gate]}]
    set pitch [expr {$l + 2 * [r con_gate] + [r con]}]
    set cols {}; set gates {}; set lis {}
    for {set i 0} {$i <= $nf} {incr i} {
        set xc [expr {$x0 + [r con_diff1] + [r con] / 2.0 + $i * $pitch}]
        lappend cols $xc
        set cy1 [expr {$yb + [r con_diff]}]
        set cy2 [expr {$yt - [r con_diff]}]
        if {$ctop ne "" && $cy2 > $ctop} { set cy2 $ctop }
        if {$cbot ne "" && $cy1 < $cbot} { set cy1 $cbot }
        if {$cy2 - $cy1 < [r con] - 1e-9} { error "dev::mos $kind: no room for a contact between $cbot and $ctop" }
        rect $dc [expr {$xc - [r con] / 2.0}] $cy1 [expr {$xc + [r con] / 2.0}] $cy2
        set li [list [expr {$xc - [r li_w] / 2.0}] [expr {$cy1 - [r li_con1]}] \
                     [expr {$xc + [r li_w] / 2.0}] [expr {$cy2 + [r li_con1]}]]
        rect locali {*}$li
        lappend lis $li
        if {$i < $nf} {
            set gl [expr {$x0 + $e + $i * $pitch}]
            set gr [expr {$gl + $l}]
            rect $t $gl $yb $gr $yt
            lappend gates [list $gl $gr]
            if {"n" in $caps} { rect poly $gl $yt $gr [expr {$yt + [r endcap]}] }
            if {"s" in $caps} { rect poly $gl [expr {$yb - [r endcap]}] $gr $yb }
        }
    }
    return [dict create x0 $x0 x1 $x1 yb $yb yt $yt cols $cols gates $gates pol $pol li $lis \
                kind $kind w $w l $l nf $nf]
}

# Poly contact centred at (cx, cy): cut 0.17, poly 0.05 around (0.08 in the `pdir` direction),
# li1 0.08 past the cut in the `ldir` direction (h or v). Returns the li1 rectangle.
proc dev::pcon {cx cy {pdir v} {ldir h}} {
    set h [expr {[r con] / 2.0}]
    set px [expr {$h + ($pdir eq "h" ? [r pc_poly1] : [r pc_poly])}]
    set py [expr {$h + ($pdir eq "v" ? [r pc_poly1] : [r pc_poly])}]
    rect poly [expr {$cx - $px}] [expr {$cy - $py}] [expr {$cx + $px}] [expr {$cy + $py}]
    rect pc [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    set lx [expr {$h + ($ldir eq "h" ? [r li_con1] : 0)}]
    set ly [expr {$h + ($ldir eq "v" ? [r li_con1] : 0)}]
    set li [list [expr {$cx - $lx}] [expr {$cy - $ly}] [expr {$cx + $lx}] [expr {$cy + $ly}]]
    rect locali {*}$li
    return $li
}

# Gate bar: joins every gate of device d on side (n|s) with a poly bar and puts one poly contact
# whose cut centre is at x = cx, `gap` um past the diffusion edge. Returns {cy li-rect}.
proc dev::gate_bar {d side cx gap {ldir h}} {
    set h [expr {[r con] / 2.0}]
    if {$side eq "n"} {
        set cy [expr {[dict get $d yt] + $gap + $h}]
    } else {
        set cy [expr {[dict get $d yb] - $gap - $h}]
    }
    set py [expr {$h + [r pc_poly1]}]
    set bx1 [expr {$cx - $h - [r pc_poly]}]
    set bx2 [expr {$cx + $h + [r pc_poly]}]
    foreach gt [dict get $d gates] {
        lassign $gt gl gr
        set bx1 [expr {min($bx1, $gl)}]; set bx2 [expr {max($bx2, $gr)}]
        if {$side eq "n"} {
            rect poly $gl [dict get $d yt] $gr [expr {$cy - $py}]
        } else {
            rect poly $gl [expr {$cy + $py}] $gr [dict get $d yb]
        }
    }
    rect poly $bx1 [expr {$cy - $py}] $bx2 [expr {$cy + $py}]
    set li [pcon $cx $cy v $ldir]
    return [list $cy $li]
}

# Substrate tap (p = ptap to VGND, n = ntap to a well) of size tw x th centred at (cx, cy), with one
# contact at the centre and li1 over it (0.08 past the cut vertically). Returns the li1 rectangle.
proc dev::tap {pol cx cy {tw ""} {th ""}} {
    if {$tw eq ""} { set tw [r tap_w] }
    if {$th eq ""} { set th [r tap_w] }
    set t  [expr {$pol eq "n" ? "nsd" : "psd"}]
    set tc [expr {$pol eq "n" ? "nsc" : "psc"}]
    rect $t [expr {$cx - $tw / 2.0}] [expr {$cy - $th / 2.0}] [expr {$cx + $tw / 2.0}] [expr {$cy + $th / 2.0}]
    set h [expr {[r con] / 2.0}]
    rect $tc [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    set li [list [expr {$cx - $h}] [expr {$cy - $h - [r li_con1]}] [expr {$cx + $h}] [expr {$cy + $h + [r li_con1]}]]
    rect locali {*}$li
    return $li
}

# mcon (li1 -> met1) centred at (cx, cy); the caller draws the li1 and met1 around it.
proc dev::mcon {cx cy} {
    set h [expr {[r mcon] / 2.0}]
    rect mcon [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
}

# via1 (met1 -> met2) centred at (cx, cy), Magic contact area 0.26 x 0.26.
proc dev::via1 {cx cy} {
    set h [expr {[r via1] / 2.0}]
    rect via1 [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
}

# li1 vertical wire centred at x from y1 to y2 (li_w wide)
proc dev::li_v {x y1 y2} {
    set h [expr {[r li_w] / 2.0}]
    rect locali [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}
# li1 horizontal wire centred at y from x1 to x2
proc dev::li_h {y x1 x2} {
    set h [expr {[r li_w] / 2.0}]
    rect locali $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}
# met1 horizontal track centred at y from x1 to x2 (width w)
proc dev::m1_h {y x1 x2 w} {
    rect metal1 $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}
# li1 stub from a column at x up/down to a met1 track at y with an mcon there
proc dev::li_mcon {x y} {
    set h [expr {[r mcon] / 2.0}]
    rect locali [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    mcon $x $y
}
# extends a column's li1 rectangle {x1 y1 x2 y2} (centred at x) to reach an mcon at (x, y)
proc dev::col_mcon {li x y} {
    set h [expr {[r mcon] / 2.0}]
    li_v $x [expr {min($y - $h, [lindex $li 1])}] [expr {max($y + $h, [lindex $li 3])}]
    mcon $x $y
}

# ---------- cell-level helpers shared by the families (moved from cells/lsup/lsup.tcl) ----------

# One poly bar between an nfet (below) and a pfet (above) joining all their gates, with a poly contact
# at (cx, cy); gates are extended to the bar. Returns the pad's li1 rectangle. (Either order of the two
# devices: the first one's gates run up from its top edge, the second one's down from its bottom edge.)
proc dev::pair_bar {dn dp cx cy} {
    set h [expr {[r con] / 2.0 + [r pc_poly1]}]
    set x1 [expr {$cx - [r con] / 2.0 - [r pc_poly]}]
    set x2 [expr {$cx + [r con] / 2.0 + [r pc_poly]}]
    foreach g [dict get $dn gates] {
        rect poly [lindex $g 0] [dict get $dn yt] [lindex $g 1] [expr {$cy - $h}]
        set x1 [expr {min($x1, [lindex $g 0])}]; set x2 [expr {max($x2, [lindex $g 1])}]
    }
    foreach g [dict get $dp gates] {
        rect poly [lindex $g 0] [expr {$cy + $h}] [lindex $g 1] [dict get $dp yb]
        set x1 [expr {min($x1, [lindex $g 0])}]; set x2 [expr {max($x2, [lindex $g 1])}]
    }
    rect poly $x1 [expr {$cy - $h}] $x2 [expr {$cy + $h}]
    return [pcon $cx $cy v h]
}

# MASKHINTS values: separate integers in internal units (5 nm), cell-flow.md
proc dev::mask_hint_units {rects} {
    set out {}
    foreach rc $rects { foreach v $rc { lappend out [expr {round($v / [r grid])}] } }
    return [join $out " "]
}

# Magic ORs MASKHINTS rectangles after its own implant generation (which bridges gaps < 0.38 between
# the implants it grows around diffusions and taps, but not between those and a hint). This stretches a
# hint rectangle to touch any generated implant (or other hint) that lies closer than vt_s beside it.
proc dev::bridge_hints {hints autos} {
    set s [r vt_s]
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

# A rail's li1 strip (rail_li_w tall, centred at y) from x1 to x2 with mcons on the hd rail grid
# (x = mcon_x0 + k site_w) wherever one fits inside the strip; W is the cell width.
proc dev::strip {y x1 x2 W} {
    set T [dict get $::template arch]
    set h [expr {[dict get $T rail_li_w] / 2.0}]
    rect locali $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
    set m [r mcon]
    for {set x [dict get $T mcon_x0]} {$x + $m <= $W + 1e-9} {set x [expr {$x + [dict get $T site_w]}]} {
        if {$x >= $x1 - 1e-9 && $x + $m <= $x2 + 1e-9} { mcon [expr {$x + $m / 2.0}] $y }
    }
}

# A port: label NAME on layer over the rectangle, port index, class, use (and shape, e.g. abutment)
proc dev::mkport {name layer x1 y1 x2 y2 idx class use {shape {}}} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    magic::label $name c $layer
    magic::select area label
    magic::port make $idx
    magic::port class $class
    magic::port use $use
    if {$shape ne ""} { magic::port shape $shape }
}

# An implant band x1..x2, y1..y2 with a hole hx1..hx2, hy1..hy2 (a tap's own implant); a side piece
# narrower than vt_s is dropped (the hole then opens to that side); with open_ends 1 the piece above or
# below the hole is dropped too when it is thinner than vt_s. Returns the rectangles.
proc dev::band_hole {x1 x2 y1 y2 hx1 hy1 hx2 hy2 {open_ends 0}} {
    set s [r vt_s]
    set out {}
    if {$hx1 - $x1 >= $s} { lappend out [list $x1 $y1 $hx1 $y2] } else { set hx1 $x1 }
    if {$x2 - $hx2 >= $s} { lappend out [list $hx2 $y1 $x2 $y2] } else { set hx2 $x2 }
    if {!$open_ends || $hy1 - $y1 >= $s} { lappend out [list $hx1 $y1 $hx2 $hy1] }
    if {!$open_ends || $y2 - $hy2 >= $s} { lappend out [list $hx1 $hy2 $hx2 $y2] }
    return $out
}

# Rectangles {x1 y1 x2 y2} minus one rectangle hole: each rectangle that overlaps the hole is split into the
# (up to four) pieces around it. (Keeps an ntap's own implant hole open after dev::bridge_hints stretched
# a band piece across it.)
proc dev::rects_minus {rects hole} {
    lassign $hole hx1 hy1 hx2 hy2
    set out {}
    foreach rc $rects {
        lassign $rc x1 y1 x2 y2
        if {$x2 <= $hx1 || $x1 >= $hx2 || $y2 <= $hy1 || $y1 >= $hy2} { lappend out $rc; continue }
        if {$y1 < $hy1} { lappend out [list $x1 $y1 $x2 $hy1] }
        if {$y2 > $hy2} { lappend out [list $x1 $hy2 $x2 $y2] }
        set cy1 [expr {max($y1, $hy1)}]; set cy2 [expr {min($y2, $hy2)}]
        if {$x1 < $hx1} { lappend out [list $x1 $cy1 $hx1 $cy2] }
        if {$x2 > $hx2} { lappend out [list $hx2 $cy1 $x2 $cy2] }
    }
    return $out
}

# ---------- cell-level pieces shared by lsup_1 (cells/lsup/lsup.tcl) and lsclk_1 (cells/lsclk/lsclk.tcl) ----------

# X pin stub: picks the X pin point (X_x, X_y) on the hd grid and draws the li1 row widening the drive's drain
# column xd to it. dn / dp: the drive's nfet and pfet; X_cands: the grid x to try (nearest xd first); grid y
# between the drain column's nfet and pfet contacts where a met1 pad (0.23 tall, 0.29 wide) keeps m1_s from
# the rails, nearest the middle between nfet and pfet first. The row keeps li_s from the drive's source columns
# and from its gate pad (centre dpx dpy) with the li1 row reaching it from px0. Returns {X_x X_y}.
proc dev::x_pin_stub {dn dp xd dpx dpy px0 X_cands} {
    set T [dict get $::template arch]
    set li_w [r li_w]; set li_s [r li_s]; set con [r con]; set li_con1 [r li_con1]; set mcon [r mcon]
    set pin_y0 [dict get $T pin_y0]; set pin_dy [dict get $T pin_dy]
    set rh [expr {[dict get $T rail_w] / 2.0}]
    set ylo [expr {[dict get $T vgnd_y0] + $rh + [r m1_s] + $mcon / 2.0 + [r m1_mcon]}]
    set yhi [expr {[dict get $T vddh_y] - $rh - [r m1_s] - $mcon / 2.0 - [r m1_mcon]}]
    set cl_lo [lindex [dict get $dn li] 1 1]; set cl_hi [lindex [dict get $dp li] 1 3]
    # li1 of other nets near the stub: the drive's source columns, its gate pad and the row to it
    set obst {}
    foreach m [list $dn $dp] {
        for {set i 0} {$i < [llength [dict get $m cols]]} {incr i 2} { lappend obst [lindex [dict get $m li] $i] }
    }
    lappend obst [list $px0 [expr {$dpy - $con / 2.0}] [expr {$dpx + $con / 2.0 + $li_con1}] [expr {$dpy + $con / 2.0}]]
    set X_y ""; set X_x ""
    set band [expr {([dict get $dn yt] + [dict get $dp yb]) / 2.0}]
    set cands {}
    for {set j 0} {$pin_y0 + $j * $pin_dy < $yhi + 1e-9} {incr j} {
        set y [expr {$pin_y0 + $j * $pin_dy}]
        if {$y < $ylo - 1e-9 || $y - $li_w / 2.0 < $cl_lo - 1e-9 || $y + $li_w / 2.0 > $cl_hi + 1e-9} continue
        lappend cands [list [expr {abs($y - $band)}] $y]
    }
    foreach gx [lsort -real -increasing -command {apply {{a b} {upvar xd xd; expr {abs($a - $xd) < abs($b - $xd) ? -1 : 1}}}} $X_cands] {
        foreach c [lsort -real -index 0 $cands] {
            set y [lindex $c 1]
            set sx1 [expr {min($xd, $gx) - $li_w / 2.0}]; set sx2 [expr {max($xd, $gx) + $li_w / 2.0}]
            set sy1 [expr {$y - $li_w / 2.0}]; set sy2 [expr {$y + $li_w / 2.0}]
            set ok 1
            foreach o $obst {
                lassign $o a1 b1 a2 b2
                set dx [expr {max(0, $a1 - $sx2, $sx1 - $a2)}]; set dy [expr {max(0, $b1 - $sy2, $sy1 - $b2)}]
                if {hypot($dx, $dy) < $li_s - 1e-9} { set ok 0; break }
            }
            if {$ok} { set X_x $gx; set X_y $y; break }
        }
        if {$X_y ne ""} break
    }
    rect locali [expr {min($xd, $X_x) - $li_w / 2.0}] [expr {$X_y - $li_w / 2.0}] \
        [expr {max($xd, $X_x) + $li_w / 2.0}] [expr {$X_y + $li_w / 2.0}]
    return [list $X_x $X_y]
}

# VDDH ntap of a one-stage R seg (array Dvar in the caller, bottom stages bstages of dict R): above every
# R-seg pfet (diff_s clear, at least on the rail) at x gR, not left of ntR_min, tap_edge from the right edge W.
# Returns {cx cy}.
proc dev::rseg_ntap_above {Dvar R bstages ntR_min gR W} {
    upvar 1 $Dvar D
    set tap_w [r tap_w]; set diff_s [r diff_s]
    set ntap_y1 [expr {[tpl arch vddh_y] - $tap_w / 2.0}]
    set pyt 0
    foreach st $bstages { set pyt [expr {max($pyt, [dict get $D([dict get $R $st p]) yt])}] }
    set cy [expr {max($pyt + $diff_s, $ntap_y1) + $tap_w / 2.0}]
    set cx [expr {max($ntR_min, min($gR, $W - [tpl arch tap_edge] - $tap_w / 2.0))}]
    return [list $cx $cy]
}

# VGND ptap centred at (cx, cy) with its li1 on to the nearer VGND rail (down to y 0 below the VDDH rail,
# up to the cell top above it). Returns the tap's entry {p cx cy} for the implant list.
proc dev::vgnd_ptap {cx cy} {
    tap p $cx $cy
    if {$cy < [tpl arch vddh_y]} { li_v $cx 0 $cy } else { li_v $cx $cy [tpl arch site_h] }
    return [list p $cx $cy]
}

# VDDL supply: met1 track (tw wide, at y) from the MPA source column x mpa_s to the cell centre xc (ext past the
# column's mcon), a via1 there and the met2 pin on it (vddl_m2_h tall, vddl_m2_rail from the rail bands; m2w wide,
# default vddl_m2_w). Returns the met2 pin's bottom y.
proc dev::vddl_pin {y xc mpa_s ext tw {m2w ""}} {
    set T [dict get $::template arch]
    if {$m2w eq ""} { set m2w [dict get $T vddl_m2_w] }
    set vh [expr {[r via1] / 2.0}]
    set rh [expr {[dict get $T rail_w] / 2.0}]
    set h [dict get $T vddl_m2_h]
    m1_h $y [expr {min($xc - $vh, $mpa_s - $ext)}] [expr {max($xc + $vh, $mpa_s + $ext)}] $tw
    set ve [r via1_m1_ext]
    rect metal1 [expr {$xc - $vh - $ve}] [expr {$y - $vh}] [expr {$xc + $vh + $ve}] [expr {$y + $vh}]
    via1 $xc $y
    set m2h [expr {$m2w / 2.0}]
    set m2lo [expr {[dict get $T vgnd_y0] + $rh + [dict get $T vddl_m2_rail]}]
    set m2hi [expr {[dict get $T vddh_y] - $rh - [dict get $T vddl_m2_rail]}]
    if {$m2hi - $m2lo < $h} { error "no room for the VDDL met2 pin" }
    set m2y1 [expr {min(max($y - $h / 2.0, $m2lo), $m2hi - $h)}]
    rect metal2 [expr {$xc - $m2h}] $m2y1 [expr {$xc + $m2h}] [expr {$m2y1 + $h}]
    return $m2y1
}

# The three n wells: the L seg's (from past the left edge to xLw), the R seg's (xRw to past the right edge W),
# both nw_y0..nw_y1, and the VDDL island's xI0..xI1 from ndiff_nw above MNA's top yMNA (at least nw_y0) to yI1.
proc dev::wells {xLw xRw W xI0 xI1 yI1 yMNA} {
    set T [dict get $::template arch]
    set nw_y0 [dict get $T nw_y0]; set nw_y1 [dict get $T nw_y1]; set nw_ovh [dict get $T nw_ovh]
    rect nwell [expr {-$nw_ovh}] $nw_y0 $xLw $nw_y1
    rect nwell $xRw $nw_y0 [expr {$W + $nw_ovh}] $nw_y1
    rect nwell $xI0 [expr {max($nw_y0, $yMNA + [r ndiff_nw])}] $xI1 $yI1
}

# The ports of a shifter cell: A and X (li1, li_w square at their pin points), VDDL (the met2 pin at xc from
# m2y1), VDDH and the two VGND rails (met1, abutment).
proc dev::ports {A_px A_y X_x X_y xc m2y1 W} {
    set T [dict get $::template arch]
    set rh [expr {[dict get $T rail_w] / 2.0}]
    set m2h [expr {[dict get $T vddl_m2_w] / 2.0}]
    set vddh_y [dict get $T vddh_y]; set vgnd_y0 [dict get $T vgnd_y0]; set vgnd_y1 [dict get $T vgnd_y1]
    set lb [expr {[r li_w] / 2.0}]
    mkport A locali [expr {$A_px - $lb}] [expr {$A_y - $lb}] [expr {$A_px + $lb}] [expr {$A_y + $lb}] 1 input signal
    mkport X locali [expr {$X_x - $lb}] [expr {$X_y - $lb}] [expr {$X_x + $lb}] [expr {$X_y + $lb}] 2 output signal
    mkport VDDL metal2 [expr {$xc - $m2h}] $m2y1 [expr {$xc + $m2h}] [expr {$m2y1 + [dict get $T vddl_m2_h]}] 3 inout power
    mkport VDDH metal1 0 [expr {$vddh_y - $rh}] $W [expr {$vddh_y + $rh}] 4 inout power abutment
    mkport VGND metal1 0 [expr {$vgnd_y0 - $rh}] $W [expr {$vgnd_y0 + $rh}] 5 inout ground abutment
    mkport VGND metal1 0 [expr {$vgnd_y1 - $rh}] $W [expr {$vgnd_y1 + $rh}] 5 inout ground abutment
}

# Label points of the stage nets S1 S2 ...: the drain column of each stage (dict R: xd) where it meets the next
# stage's gate pad row (cy). Returns {name {x y} ...}.
proc dev::stage_nets {R stages} {
    set nets {}
    for {set i 1} {$i < [llength $stages]} {incr i} {
        lappend nets S$i [list [dict get $R [lindex $stages $i-1] xd] [dict get $R [lindex $stages $i] cy]]
    }
    return $nets
}

# Internal nets: plain (non-port) li1 labels at the points of nets {name {x y} ...}, so extraction keeps names.
proc dev::net_labels {nets} {
    foreach {name pt} $nets {
        lassign $pt x y
        box values [g $x]um [g $y]um [g $x]um [g $y]um
        magic::label $name c locali
    }
}

# Implant hints common to the shifter cells: the nsdm edge bands (top and bottom, full width W) and the L seg's
# tap-cell psdm profile around its VGND ptaps (centres ptb_cy, ptt_cy). Returns {nd pd}.
proc dev::edge_hints {W H ptb_cy ptt_cy} {
    set T [dict get $::template arch]
    set g [r sdm_grow]; set tap_w [r tap_w]; set ne [dict get $T nsdm_edge]
    set nd {}; set pd {}
    lappend nd [list 0 [expr {-$ne}] $W $ne]
    lappend nd [list 0 [expr {$H - $ne}] $W [expr {$H + $ne}]]
    set tL2 [expr {[dict get $T edge_diff] + $tap_w + $g}]
    lappend pd [list 0 $ne $tL2 [expr {$ptb_cy + $tap_w / 2.0 + $g}]]
    lappend pd [list 0 [expr {$ptt_cy - $tap_w / 2.0 - $g}] $tL2 [expr {$H - $ne}]]
    return [list $nd $pd]
}

# nsdm hints of the lvt nfets at ndiff_lvt_y0 from the edges, joined to the edge band: one rectangle over MN1
# and MNA (bottom, their diffusions only diff_s apart), one over MN2 (top). Returns the rectangles.
proc dev::lvt_nsdm {dMN1 dMNA dMN2 H} {
    set g [r sdm_grow]; set ne [tpl arch nsdm_edge]; set y0 [tpl arch ndiff_lvt_y0]
    return [list [list [expr {[dict get $dMN1 x0] - $g}] [expr {-$ne}] [expr {[dict get $dMNA x1] + $g}] $y0] \
                 [list [expr {[dict get $dMN2 x0] - $g}] [expr {$H - $y0}] [expr {[dict get $dMN2 x1] + $g}] [expr {$H + $ne}]]]
}

# nsdm hints of the R seg's bottom row (array Dvar, stages bstages of dict R): the hd profile (top nsdm_row_top)
# from the R seg's first nfet to the right edge W; taller only up to the rightmost nfet whose nsdm rises above
# it, which keeps vt_s from the edge (a kit tap cell's nsdm at 1.395 stays vt_s away). Returns the rectangles.
proc dev::rseg_nsdm {Dvar R bstages W} {
    upvar 1 $Dvar D
    set g [r sdm_grow]; set ne [tpl arch nsdm_edge]; set top [tpl arch nsdm_row_top]
    set out {}
    set xRd 1e9
    foreach st $bstages { set xRd [expr {min($xRd, [dict get $D([dict get $R $st n]) x0] - $g)}] }
    set nyt 0
    set nx1 0
    foreach st $bstages {
        set n [dict get $R $st n]
        if {[dict get $D($n) yt] + $g <= $top + 1e-9} continue   ;# inside the hd profile
        set nyt [expr {max($nyt, [dict get $D($n) yt])}]; set nx1 [expr {max($nx1, [dict get $D($n) x1] + $g)}]
    }
    lappend out [list $xRd [expr {-$ne}] $W $top]
    if {$nyt + $g > $top + 1e-9} {
        if {$W - $nx1 < [r vt_s] - 1e-9} { error "R seg nfets too wide near the right edge (nsdm)" }
        lappend out [list $xRd [expr {-$ne}] $nx1 [expr {$nyt + $g}]]
    }
    return $out
}

# The implants Magic grows itself around every device of array Dvar (diffusion + sdm_grow; an hvt gate +
# vt_gate) and every tap {pol cx cy} of taps. Returns {an ap ah} (nsdm, psdm, hvtp rectangles).
proc dev::auto_implants {Dvar taps} {
    upvar 1 $Dvar D
    set g [r sdm_grow]; set tap_w [r tap_w]; set vt_gate [r vt_gate]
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
    return [list $an $ap $ah]
}

# Cell properties (cell-flow.md): FIXED_BBOX W x H, the MASKHINTS bands nd pd hv (one argument per integer in
# internal units: a single quoted list is accepted in memory, so the GDS of this session has the bands, but it
# is saved EMPTY in the .mag and lost on reload), and the LEF class, site and symmetry.
proc dev::cell_props {W H nd pd hv} {
    select top cell
    units internal
    property FIXED_BBOX "0 0 [expr {round($W * 200)}] [expr {round($H * 200)}]"
    property MASKHINTS_NSDM {*}[mask_hint_units $nd]
    property MASKHINTS_PSDM {*}[mask_hint_units $pd]
    if {[llength $hv]} { property MASKHINTS_HVTP {*}[mask_hint_units $hv] }
    property MASKHINTS_STDCELL 0 0 [expr {round($W * 200)}] [expr {round($H * 200)}]
    property LEFclass CORE
    property LEFsite [tpl arch site_name]
    property LEFsymmetry "X Y"
    units microns
}

# Geometry record for the sign-off damage cases: OUTDIR/CELL.geom.tcl with the caller's variables named in keys
# and every device of array Dvar (without its li1 list); src names the proc's file in the header line.
proc dev::write_geom {outdir cell src keys Dvar} {
    upvar 1 $Dvar D
    set f [open $outdir/$cell.geom.tcl w]
    puts $f "# written by $cell ($src): named coordinates (um)"
    foreach k $keys {
        puts $f "dict set ::geom $cell $k [uplevel 1 [list set $k]]"
    }
    foreach k [lsort [array names D]] {
        puts $f "dict set ::geom $cell dev $k {[dict remove $D($k) li]}"
    }
    close $f
}

# Writes the cell: OUTDIR/CELL.mag, .gds and .lef (the working directory is restored).
proc dev::cell_write {outdir cell} {
    select clear
    set here [pwd]
    cd $outdir
    save $cell
    gds write $cell.gds
    lef write $cell.lef -toplayer
    cd $here
}

# Size of device NAME of CELL from the sizes dict ::sizes: {kind w-per-finger l nf}.
proc dev::size {cell name} {
    if {![dict exists $::sizes $cell $name]} { error "$cell layout: no size for $name in the sizes file" }
    set d [dict get $::sizes $cell $name]
    set nf [dict get $d nf]
    return [list [dict get $d dev] [expr {double([dict get $d w]) / $nf}] [dict get $d l] $nf]
}

# Starts drawing CELL: OUTDIR made, the old OUTDIR/CELL.mag removed, the cell loaded and emptied.
proc dev::cell_begin {outdir cell} {
    file mkdir $outdir
    file delete -force $outdir/$cell.mag
    load $cell -silent
    box values 0 0 0 0
    select top cell
    catch {erase *}
}

# Output stages of CELL (stages, dict sdev: stage -> {nfet pfet}; arrays nfvar, kindvar in the caller): n and
# p of a stage the same nf, 1 or 2, and the pfet hvt (the R seg HVTP band covers it); else an error.
proc dev::check_stages {cell stages sdev nfvar kindvar} {
    upvar 1 $nfvar nf $kindvar kind
    foreach st $stages {
        lassign [dict get $sdev $st] mn mp
        if {$nf($mn) != $nf($mp) || $nf($mn) < 1 || $nf($mn) > 2} {
            error "$cell layout supports $mn/$mp with equal nf of 1 or 2 (nf=$nf($mn)/$nf($mp))"
        }
        if {![string match *hvt $kind($mp)]} { error "$cell layout needs an hvt $mp (the R seg HVTP band covers it)" }
    }
}

# One bottom-row output stage (R seg): nfet mn at ndiff_y0 and pfet mp at yb, both with their drain column
# offN / offP right of their left edge at x xd, into array Dvar (sizes from arrays kind w l nf in the
# caller); the nfet's ndiff keeps ndiff_nw from the VDDH well, the pfet's pdiff may run under the VDDH rail
# up to its top edge (its contacts stop at ptop, clear of the rail's li1 strip); else an error.
proc dev::bottom_stage {Dvar mn mp xd offN offP yb ptop} {
    upvar 1 $Dvar D kind kind w w l l nf nf
    set T [dict get $::template arch]
    set ndiff_y0 [dict get $T ndiff_y0]; set nw_y0 [dict get $T nw_y0]; set ndiff_nw [r ndiff_nw]
    set vddh_y [dict get $T vddh_y]; set rail_w [dict get $T rail_w]
    set D($mn) [mos $kind($mn) [expr {$xd - $offN}] $ndiff_y0 $w($mn) $l($mn) $nf($mn) {s}]
    if {[dict get $D($mn) yt] + $ndiff_nw > $nw_y0 + 1e-9} {
        error "$mn too wide: ndiff to the VDDH well (w/nf <= [format %.3f [expr {$nw_y0 - $ndiff_nw - $ndiff_y0}]])"
    }
    if {$yb + $w($mp) > $vddh_y + $rail_w / 2.0 + 1e-9} {
        error "$mp too wide per finger: pdiff past the VDDH rail top edge (w/nf <= [format %.3f [expr {$vddh_y + $rail_w / 2.0 - $yb}]])"
    }
    set D($mp) [mos $kind($mp) [expr {$xd - $offP}] $yb $w($mp) $l($mp) $nf($mp) {n} $ptop]
}

# (check) the endcap (below it) of each top-row pfet in top_p keeps poly_s from the endcap of any bottom-row
# pfet (stages bstages of dict R) under it (array Dvar); else an error.
proc dev::top_endcap_check {Dvar top_p R bstages} {
    upvar 1 $Dvar D
    set ec [r endcap]
    foreach tp $top_p {
        foreach st $bstages {
            set mp [dict get $R $st p]
            if {[dict get $D($mp) x0] < [dict get $D($tp) x1] && [dict get $D($mp) x1] > [dict get $D($tp) x0]} {
                set lim [expr {[dict get $D($mp) yt] + 2 * $ec + [r poly_s]}]
                if {[dict get $D($tp) yb] < $lim - 1e-9} {
                    error "$tp too wide per finger: its poly meets $mp's (w/nf <= [format %.3f [expr {[dict get $D($tp) yt] - $lim}]])"
                }
            }
        }
    }
}

# X pin point candidates for the drive's drain column at x xdL: the hd grid x nearest it, then the one at or
# right of it (sorted, unique).
proc dev::x_pin_cands {xdL} {
    set x0 [tpl arch pin_x0]; set sw [tpl arch site_w]
    return [lsort -unique -real [list [expr {$x0 + $sw * round(($xdL - $x0) / $sw)}] \
                                      [expr {$x0 + $sw * ceil(($xdL - $x0) / $sw - 1e-9)}]]]
}

# Cell right end xmax pushed so that a bottom-row R-seg nfet (array Dvar, stages bstages of dict R) whose nsdm
# (ndiff + sdm_grow) rises above the hd profile (nsdm_row_top) keeps it vt_s from the right edge (a kit tap
# cell's nsdm starts at 1.395 right of it). Returns the new xmax.
proc dev::rseg_nsdm_xmax {Dvar R bstages xmax} {
    upvar 1 $Dvar D
    foreach st $bstages {
        set n [dict get $R $st n]
        if {[dict get $D($n) yt] + [r sdm_grow] > [tpl arch nsdm_row_top] + 1e-9} {
            set xmax [expr {max($xmax, [dict get $D($n) x1] + [r sdm_grow] + [r vt_s])}]
        }
    }
    return $xmax
}

# Number of sites for a cell reaching xmax, rounded up to an odd number (the centre, the VDDL met2 pin, then
# falls on a met2 track x = pin_x0 + k site_w).
proc dev::odd_sites {xmax} {
    set n [expr {int(ceil($xmax / [tpl arch site_w] - 1e-9))}]
    if {$n % 2 == 0} { incr n }
    return $n
}

# met1 rails (VGND bottom and top, VDDH in the middle) across the width W, with the VGND rails' li1 strips
# and their mcons on the hd grid (the VDDH strip is the caller's: it has gaps).
proc dev::rails {W} {
    set T [dict get $::template arch]
    set rh [expr {[dict get $T rail_w] / 2.0}]
    foreach y [list [dict get $T vgnd_y0] [dict get $T vgnd_y1] [dict get $T vddh_y]] { rect metal1 0 [expr {$y - $rh}] $W [expr {$y + $rh}] }
    strip [dict get $T vgnd_y0] 0 $W $W
    strip [dict get $T vgnd_y1] 0 $W $W
}

# The VDDL island's devices (array Dvar): MNA (size list mna {kind w l nf}) in the bottom row and MPA (mpa)
# above it, both from x ab_x - s_off (their AB drain column at ab_x), MPA moved up when MNA leaves no room
# for the A pad between them (licon.9), the VDDL ntap above MPA inside the island well. Returns
# {A_cy xI0 xI1 mpa_s vt_cx vt_cy vt_li yI1}: the A pad row, the well's x extent, MPA's source column,
# the ntap centre and li1, the well's top. A_cy0 (optional): the A pad row when it is higher than the lowest one.
proc dev::island {Dvar ab_x s_off mna mpa {A_cy0 ""}} {
    upvar 1 $Dvar D
    set T [dict get $::template arch]
    set con [r con]; set tap_w [r tap_w]; set nw_pdiff [r nw_pdiff]; set nw_ntap [r nw_ntap]; set diff_s [r diff_s]
    set ntap_y1 [expr {[dict get $T vddh_y] - $tap_w / 2.0}]
    lassign $mna k w l nf
    set D(MNA) [mos $k [expr {$ab_x - $s_off}] [dict get $T ndiff_lvt_y0] $w $l $nf {s}]
    set A_cy [expr {[dict get $D(MNA) yt] + [dict get $T gate_pad_n] + $con / 2.0}]
    if {$A_cy0 ne ""} {
        if {$A_cy0 < $A_cy - 1e-9} { error "dev::island: A pad row $A_cy0 under MNA's pad clearance ($A_cy)" }
        set A_cy $A_cy0
    }
    set mpa_yb [expr {max([dict get $T pdiff_y0], $A_cy + $con / 2.0 + [r pc_pdiff])}]
    lassign $mpa k w l nf
    set D(MPA) [mos $k [expr {$ab_x - $s_off}] $mpa_yb $w $l $nf {n}]
    set xI0 [expr {[dict get $D(MPA) x0] - $nw_pdiff}]
    set xI1 [expr {[dict get $D(MPA) x1] + $nw_pdiff}]
    set mpa_s [lindex [dict get $D(MPA) cols] 1]
    set vt_cx [expr {min(max($mpa_s, $xI0 + $nw_ntap + $tap_w / 2.0), $xI1 - $nw_ntap - $tap_w / 2.0)}]
    set vt_cy [expr {max([dict get $D(MPA) yt] + $diff_s, $ntap_y1) + $tap_w / 2.0}]
    set vt_li [tap n $vt_cx $vt_cy]
    set yI1 [expr {$vt_cy + $tap_w / 2.0 + $nw_ntap}]
    return [list $A_cy $xI0 $xI1 $mpa_s $vt_cx $vt_cy $vt_li $yI1]
}

# A input route: the island's A pad (on the MNA/MPA gate bar, pad_off left of the AB column ab_x, row A_cy);
# MN1's gate pad at (mn1_sr, A_py) by li1 to the vertical at A_x, which runs from A_py (up to ytop) down into
# the free met1 band above the VGND rail to the pin point (A_px, A_y) on the hd grid: a met1 pad on an mcon
# there (0.29 x 0.23) keeps m1_s from the rail and from the track at y_trk (named trk; router access,
# DRT-0073), the pin x li_s clear of MN1's source column and of AB. Returns {A_px A_y}.
proc dev::a_pin_route {dMNA dMPA ab_x pad_off mn1_sr A_x A_py A_cy ytop y_trk trk} {
    set T [dict get $::template arch]
    set li_w [r li_w]; set li_s [r li_s]; set mcon [r mcon]
    set pin_x0 [dict get $T pin_x0]; set site_w [dict get $T site_w]; set pin_y0 [dict get $T pin_y0]; set pin_dy [dict get $T pin_dy]
    set rh [expr {[dict get $T rail_w] / 2.0}]
    set A_cx [expr {$ab_x - $pad_off}]
    pair_bar $dMNA $dMPA $A_cx $A_cy
    li_h $A_py $mn1_sr $A_x
    set A_y [expr {$pin_y0 + $pin_dy * ceil(([dict get $T vgnd_y0] + $rh + [r m1_s] + $mcon / 2.0 + [r m1_mcon] - $pin_y0) / $pin_dy - 1e-9)}]
    if {$A_y + $mcon / 2.0 + [r m1_mcon] + [r m1_s] > $y_trk - [dict get $T track_w] / 2.0 + 1e-9} { error "no room for the A pin pad below the $trk track" }
    set a_lo [expr {$mn1_sr + $li_w / 2.0 + $li_s + $li_w / 2.0}]   ;# li1 stub centre range at A_y
    set a_hi [expr {$ab_x - $li_w / 2.0 - $li_s - $li_w / 2.0}]
    set A_px ""
    foreach k [list [expr {floor(($A_x - $pin_x0) / $site_w + 1e-9)}] [expr {ceil(($A_x - $pin_x0) / $site_w - 1e-9)}]] {
        set x [expr {$pin_x0 + $k * $site_w}]
        if {$x > $a_lo - 1e-9 && $x < $a_hi + 1e-9} { set A_px $x; break }
    }
    if {$A_px eq ""} { error "no hd grid x for the A pin between MN1 and MNA" }
    li_v $A_x [expr {$A_y - $li_w / 2.0}] $ytop
    rect locali [expr {$A_x - $li_w / 2.0}] [expr {$A_py - $li_w / 2.0}] [expr {$A_x + $li_w / 2.0}] [expr {$A_py + $li_w / 2.0}]
    li_h $A_y [expr {min($A_x, $A_px) - $li_w / 2.0}] [expr {max($A_x, $A_px) + $li_w / 2.0}]
    li_h $A_cy [expr {$A_x - $li_w / 2.0}] $A_cx
    return [list $A_px $A_y]
}

# MPA's source column (VDDL, x mpa_s) up to the VDDL ntap (li1 vt_li) above it, and its mcon on the VDDL
# track at y_VL.
proc dev::vddl_source {dMPA mpa_s vt_li y_VL} {
    set li_w [r li_w]
    li_v $mpa_s [lindex [dict get $dMPA li] 1 1] [lindex $vt_li 3]
    rect locali [expr {min($mpa_s - $li_w / 2.0, [lindex $vt_li 0])}] [lindex $vt_li 1] \
        [expr {max($mpa_s + $li_w / 2.0, [lindex $vt_li 2])}] [lindex $vt_li 3]
    col_mcon [lindex [dict get $dMPA li] 1] $mpa_s $y_VL
}

# A gap2 crossing: li1 vertical at x between the met1 tracks at y1 and y2, an mcon on each.
proc dev::crossing {x y1 y2} {
    li_v $x [expr {$y1 - [r mcon] / 2.0}] [expr {$y2 + [r mcon] / 2.0}]
    mcon $x $y1; mcon $x $y2
}

# Wiring of the R seg's bottom-row stages bstages (dict R: xd cy cx n p, optional dc = drain column index,
# default 1, and sc = source column indices, default every second from 0; array Dvar): each stage's gate bar
# and pad, its n drain column joined to its p drain column, sources n down to VGND and p up to the VDDH strip,
# and its input: the previous stage's drain column (stage prev first, "" for none) by one li1 row to its pad.
proc dev::rseg_bottom_wiring {Dvar R bstages prev} {
    upvar 1 $Dvar D
    set li_w [r li_w]
    set top [expr {[tpl arch vddh_y] + [tpl arch rail_li_w] / 2.0}]
    foreach st $bstages {
        set cy [dict get $R $st cy]; set cx [dict get $R $st cx]
        set mn [dict get $R $st n]; set mp [dict get $R $st p]
        pair_bar $D($mn) $D($mp) $cx $cy
        set dci [expr {[dict exists $R $st dc] ? [dict get $R $st dc] : 1}]
        set x1 [expr {min([lindex [dict get $D($mn) li] $dci 0], [lindex [dict get $D($mp) li] $dci 0])}]
        set x2 [expr {max([lindex [dict get $D($mn) li] $dci 2], [lindex [dict get $D($mp) li] $dci 2])}]
        rect locali $x1 [lindex [dict get $D($mn) li] $dci 1] $x2 [lindex [dict get $D($mp) li] $dci 3]
        if {[dict exists $R $st sc]} {
            set sci [dict get $R $st sc]
        } else {
            set sci {}
            for {set i 0} {$i < [llength [dict get $D($mn) cols]]} {incr i 2} { lappend sci $i }
        }
        foreach i $sci {
            li_v [lindex [dict get $D($mn) cols] $i] 0 [lindex [dict get $D($mn) li] $i 3]
            li_v [lindex [dict get $D($mp) cols] $i] [lindex [dict get $D($mp) li] $i 1] $top
        }
        if {$prev ne ""} { li_h $cy [expr {[dict get $R $prev xd] - $li_w / 2.0}] $cx }
        set prev $st
    }
}

# Sets, in the calling cell proc, one variable per number of the template's arch group and per design rule the
# family procs use, plus H (cell height), e (edge_diff) and ntap_y1 (bottom of a VDDH ntap centred on the rail).
proc dev::cell_vars {} {
    uplevel 1 {
        set T [dict get $::template arch]
        foreach k [dict keys $T] { set $k [dict get $T $k] }
        foreach k {nw_s nw_pdiff nw_ntap ndiff_nw diff_s con li_w li_s li_con1 vt_gate mcon m1_mcon1 tap_w sdm_grow} {
            set $k [tpl rules $k]
        }
        set H $site_h
        set e $edge_diff
        set ntap_y1 [expr {$vddh_y - $tap_w / 2.0}]
    }
}

# The A input's start at MN1 (dict dMN1): its right source column mn1_sr carries the gate pad, the A li1
# vertical A_x runs li_w + li_s right of it, the pad centred on a pin-grid y A_py at least gate_pad_n above
# MN1 (the A pin point sits on the pad's li1 row). Returns {mn1_sr A_x A_py}.
proc dev::a_start {dMN1} {
    set T [dict get $::template arch]
    set pin_y0 [dict get $T pin_y0]; set pin_dy [dict get $T pin_dy]
    set mn1_sr [lindex [dict get $dMN1 cols] end]
    set A_x [expr {$mn1_sr + [r li_w] + [r li_s]}]
    set A_py [expr {$pin_y0 + $pin_dy * ceil(([dict get $dMN1 yt] + [dict get $T gate_pad_n] + [r con] / 2.0 - $pin_y0) / $pin_dy - 1e-9)}]
    return [list $mn1_sr $A_x $A_py]
}

# Lowest bottom y of an R-seg VDDH ntap (half width th) centred at x cx: on the VDDH rail (ntap_y1), raised to
# diff_s above every bottom-row pfet (stages bstages of dict R, array Dvar) it comes within diff_s of in x.
proc dev::ntap_floor {Dvar R bstages cx th} {
    upvar 1 $Dvar D
    set diff_s [r diff_s]
    set yb0 [expr {[tpl arch vddh_y] - [r tap_w] / 2.0}]
    foreach st $bstages {
        set d [dict get $R $st p]
        if {[dict get $D($d) x0] - $diff_s < $cx + $th && [dict get $D($d) x1] + $diff_s > $cx - $th} {
            set yb0 [expr {max($yb0, [dict get $D($d) yt] + $diff_s)}]
        }
    }
    return $yb0
}

# gap1's gate pads: MN1's (dict dMN1) on its right source column mn1_sr at the row A_py (the A pad), MN2's
# (dMN2, below it) on its right source column gate_pad_n under its ndiff (the AB pad). Returns
# {A_py mn2_sr ab_py} (the pad rows as drawn, MN2's pad column).
proc dev::gap1_pads {dMN1 dMN2 mn1_sr A_py} {
    lassign [gate_bar $dMN1 n $mn1_sr [expr {$A_py - [r con] / 2.0 - [dict get $dMN1 yt]}]] A_py li
    set mn2_sr [lindex [dict get $dMN2 cols] end]
    lassign [gate_bar $dMN2 s $mn2_sr [tpl arch gate_pad_n]] ab_py li
    return [list $A_py $mn2_sr $ab_py]
}

# Cell width (um) for a cell reaching xmax: dev::odd_sites sites of site_w.
proc dev::cell_width {xmax} {
    return [g [expr {[tpl arch site_w] * [odd_sites $xmax]}]]
}

# ---------- VDDL region cells (tech/template.tcl group region): tapl_1, tapledge_1, lsdn_1 ----------

# The region's n-well band nw_y0..nw_y1 from x x0 to nw_ovh past the right edge W (x0 "" = nw_ovh past the left
# edge too): tied to VDDL by the region's taps, shared by abutting region cells.
proc dev::region_well {W {x0 ""}} {
    set T [dict get $::template arch]
    if {$x0 eq ""} { set x0 [expr {-[dict get $T nw_ovh]}] }
    rect nwell $x0 [dict get $T nw_y0] [expr {$W + [dict get $T nw_ovh]}] [dict get $T nw_y1]
}

# A region tap: pol n (VDDL ntap, ntap_w x ntap_h, two contacts con + con_s apart) or p (VGND ptap, ptap_w x
# ptap_h, one contact) centred at (cx, cy), li1 over its contacts (li_con1 past the end ones). Returns
# {li-rect contact-centres-y}.
proc dev::region_tap {pol cx cy} {
    set R [dict get $::template region]
    set h [expr {[r con] / 2.0}]
    if {$pol eq "n"} {
        set tw [dict get $R ntap_w]; set th [dict get $R ntap_h]
        set p [expr {([r con] + [r con_s]) / 2.0}]
        set ys [list [expr {$cy - $p}] [expr {$cy + $p}]]
        set t nsd; set tc nsc
    } else {
        set tw [dict get $R ptap_w]; set th [dict get $R ptap_h]
        set ys [list $cy]; set t psd; set tc psc
    }
    rect $t [expr {$cx - $tw / 2.0}] [expr {$cy - $th / 2.0}] [expr {$cx + $tw / 2.0}] [expr {$cy + $th / 2.0}]
    foreach y $ys { rect $tc [expr {$cx - $h}] [expr {$y - $h}] [expr {$cx + $h}] [expr {$y + $h}] }
    set li [list [expr {$cx - $h}] [expr {[lindex $ys 0] - $h - [r li_con1]}] [expr {$cx + $h}] [expr {[lindex $ys end] + $h + [r li_con1]}]]
    rect locali {*}$li
    return [list $li $ys]
}

# VGND ptaps of a region tap cell at x cx, ptap_edge from the bottom and top edges, li1 to the VGND strips.
# Returns their centres y {bottom top}.
proc dev::region_ptaps {cx} {
    set T [dict get $::template arch]; set H [dict get $T site_h]
    set cy [expr {[dict get $T ptap_edge] + [tpl region ptap_h] / 2.0}]
    region_tap p $cx $cy
    li_v $cx 0 $cy
    region_tap p $cx [expr {$H - $cy}]
    li_v $cx [expr {$H - $cy}] $H
    return [list $cy [expr {$H - $cy}]]
}

# The VDDL ntap of a region tap cell at x cx (ntap_y): li1 down to the cell's VDDL met1 track (vddl_y), the
# track on to the met2 pin's via1 at the centre xc, the met2 pin (dev::vddl_pin, m2w wide). Returns the pin's bottom y.
proc dev::region_vddl_tap {cx xc W {m2w ""}} {
    set R [dict get $::template region]
    set y [dict get $R vddl_y]
    lassign [region_tap n $cx [dict get $R ntap_y]] li
    li_v $cx [expr {$y - [r mcon] / 2.0}] [lindex $li 3]
    mcon $cx $y
    set tw [tpl arch track_w]
    set ext [expr {[r mcon] / 2.0 + [r m1_mcon1]}]
    return [vddl_pin $y $xc $cx $ext $tw $m2w]
}

# Implant hints of a region cell of width W (hd double-row profile): nsdm bands at the bottom and top edges (up to
# nsdm_row_top from each edge) and the psdm band psdm_row_bot..H - psdm_row_bot. A tap cell (ntap = its region
# ntap's centre y) has the hd tap-cell profile instead: nsdm only nsdm_edge around each edge with the VGND ptaps'
# psdm across the cell between (ptaps {cx cy ...}), and the psdm band open for the ntap's own nsdm across the cell
# (a band piece thinner than vt_s beside that opening is dropped). Returns {nd pd}.
proc dev::region_hints {W {ntap ""} {ptaps {}}} {
    set T [dict get $::template arch]; set H [dict get $T site_h]
    set g [r sdm_grow]; set ne [dict get $T nsdm_edge]
    set nt [dict get $T nsdm_row_top]; set pb [dict get $T psdm_row_bot]
    if {$ntap eq ""} {
        set nd [list [list 0 [expr {-$ne}] $W $nt] [list 0 [expr {$H - $nt}] $W [expr {$H + $ne}]]]
        return [list $nd [list [list 0 $pb $W [expr {$H - $pb}]]]]
    }
    set nd [list [list 0 [expr {-$ne}] $W $ne] [list 0 [expr {$H - $ne}] $W [expr {$H + $ne}]]]
    set pd {}
    foreach {cx cy} $ptaps {
        set ph [expr {[tpl region ptap_h] / 2.0 + $g}]
        if {$cy < $H / 2.0} { lappend pd [list 0 $ne $W [expr {$cy + $ph}]] } else { lappend pd [list 0 [expr {$cy - $ph}] $W [expr {$H - $ne}]] }
    }
    set hh [expr {[tpl region ntap_h] / 2.0 + $g}]
    lappend nd [list 0 [expr {$ntap - $hh}] $W [expr {$ntap + $hh}]]
    lappend pd {*}[band_hole 0 $W $pb [expr {$H - $pb}] 0 [expr {$ntap - $hh}] $W [expr {$ntap + $hh}] 1]
    return [list $nd $pd]
}

# The VDDH rail's tie in a region tap cell of width W: an li1 pad (li_w x vddh_tie) and an mcon under the rail, at
# the first hd rail-mcon x whose pad starts at least xmin from the left edge and keeps li_s from every li1 rectangle
# of avoid ({x1 y1 x2 y2} ...). The rail crosses the region unused; the kit deck's floating-metal check (m1.x) wants
# every met1 shape on an mcon or a via (the kit's fill cells tie their rails the same way). A region row's rail is
# one shape through all its cells, so the taps' ties serve the whole row. Returns the pad's x.
proc dev::region_vddh_tie {W avoid {xmin 0}} {
    set T [dict get $::template arch]
    set hx [expr {[r li_w] / 2.0}]; set h [expr {[tpl region vddh_tie] / 2.0}]; set y [dict get $T vddh_y]; set m [r mcon]
    for {set x [expr {[dict get $T mcon_x0] + $m / 2.0}]} {$x + $m / 2.0 <= $W + 1e-9} {set x [expr {$x + [dict get $T site_w]}]} {
        if {$x - $hx < $xmin - 1e-9} continue
        set ok 1
        foreach a $avoid {
            lassign $a ax1 ay1 ax2 ay2
            if {$ax1 < $x + $hx + [r li_s] - 1e-9 && $ax2 > $x - $hx - [r li_s] + 1e-9 &&
                $ay1 < $y + $h + [r li_s] - 1e-9 && $ay2 > $y - $h - [r li_s] + 1e-9} { set ok 0; break }
        }
        if {$ok} {
            rect locali [expr {$x - $hx}] [expr {$y - $h}] [expr {$x + $hx}] [expr {$y + $h}]
            mcon $x $y
            return [g $x]
        }
    }
    error "no room for the VDDH rail's tie pad"
}

# The supply ports of a region cell of width W: VDDL (met2 pin at xc from m2y1), VDDH and the two VGND rails
# (met1, abutment), numbered from idx; m2w: the met2 pin's width (default vddl_m2_w).
proc dev::region_supply_ports {xc m2y1 W idx {m2w ""}} {
    set T [dict get $::template arch]
    set rh [expr {[dict get $T rail_w] / 2.0}]
    if {$m2w eq ""} { set m2w [dict get $T vddl_m2_w] }
    set m2h [expr {$m2w / 2.0}]
    # (the VDDL label box is the pin's top m2w square, clear of a li1 pin label under the pin's lower part; the
    # LEF pin is still the whole met2 shape)
    set m2y2 [expr {$m2y1 + [dict get $T vddl_m2_h]}]
    mkport VDDL metal2 [expr {$xc - $m2h}] [expr {$m2y2 - $m2w}] [expr {$xc + $m2h}] $m2y2 $idx inout power
    mkport VDDH metal1 0 [expr {[dict get $T vddh_y] - $rh}] $W [expr {[dict get $T vddh_y] + $rh}] [incr idx] inout power abutment
    incr idx
    mkport VGND metal1 0 [expr {[dict get $T vgnd_y0] - $rh}] $W [expr {[dict get $T vgnd_y0] + $rh}] $idx inout ground abutment
    mkport VGND metal1 0 [expr {[dict get $T vgnd_y1] - $rh}] $W [expr {[dict get $T vgnd_y1] + $rh}] $idx inout ground abutment
    return [incr idx]
}
