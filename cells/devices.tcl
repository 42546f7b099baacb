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

# paint one rectangle (um)
proc dev::rect {layer x1 y1 x2 y2} {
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
# narrower than vt_s is dropped (the hole then opens to that side). Returns the rectangles.
proc dev::band_hole {x1 x2 y1 y2 hx1 hy1 hx2 hy2} {
    set s [r vt_s]
    set out {}
    if {$hx1 - $x1 >= $s} { lappend out [list $x1 $y1 $hx1 $y2] } else { set hx1 $x1 }
    if {$x2 - $hx2 >= $s} { lappend out [list $hx2 $y1 $x2 $y2] } else { set hx2 $x2 }
    lappend out [list $hx1 $y1 $hx2 $hy1] [list $hx1 $hy2 $hx2 $y2]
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
