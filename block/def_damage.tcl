# tclsh block/def_damage.tcl IN.def OUT.def NET PNR_RPT CELL
# Damaged copy of a routed DEF: removes from special net NET every via (and DRC fill) whose centre lies
# on the VDDL strap (x within 1 um of the pnr report's vddl_strap_x_um) and inside the first placed
# instance of the listed cell CELL (the report's `ls_inst_<name> <cell> x0 y0 x1 y1 orient` lines, um):
# that one level shifter's VDDL via2+via3 stack onto its met2 pin is cut while the strap and every other
# level shifter stay as they were.
lassign $argv in out net pnr cell
set xum ""; set box {}
set fh [open $pnr]
foreach l [split [read $fh] \n] {
    if {[lindex $l 0] eq "vddl_strap_x_um"} { set xum [lindex $l 1] }
    if {[string match ls_inst_* [lindex $l 0]] && [lindex $l 1] eq $cell && ![llength $box]} { set box [lrange $l 2 5] }
}
close $fh
if {$xum eq ""} { error "no vddl_strap_x_um in $pnr" }
if {![llength $box]} { error "no placed instance of $cell in $pnr" }
lassign $box bx0 by0 bx1 by1
set fh [open $in]; set t [read $fh]; close $fh
regexp {UNITS DISTANCE MICRONS (\d+)} $t -> dbu
set x0 [expr {round($xum * $dbu)}]
# the special net statement: "- NET ... ;" inside SPECIALNETS
set s0 [string first "SPECIALNETS" $t]
set a [string first "\n    - $net " $t $s0]
if {$a < 0} { error "no special net $net" }
set b [string first ";" $t $a]
set stmt [string range $t $a $b]
set head [string range $stmt 0 [expr {[string first "+ ROUTED" $stmt] - 1}]]
set body [string range $stmt [string first "+ ROUTED" $stmt] end-1]
set tail [string range $stmt end end]
set elems {}
set elems [split [regsub -all {\s+NEW\s+} [string trim [string range $body 8 end]] "\x01"] "\x01"]
set y0 [expr {round($by0 * $dbu)}]; set y1 [expr {round($by1 * $dbu)}]
# via/fill elements on the strap inside the instance
proc hit {e} {
    global x0 y0 y1 dbu
    expr {[regexp {\(\s*(-?\d+)\s+(-?\d+)\s*\)} $e -> x y] && abs($x - $x0) <= $dbu
          && $y >= $y0 && $y <= $y1 && ([regexp {via} $e] || [regexp {DRCFILL} $e])}
}
set keep {}; set cut 0
foreach e $elems {
    if {[hit $e]} { incr cut; continue }
    lappend keep $e
}
if {!$cut} { error "no via of $net on x=$xum inside the $cell instance (y $by0 .. $by1 um)" }
set new "$head+ ROUTED [join $keep "\n      NEW "] $tail"
set t [string replace $t $a $b $new]
set fh [open $out w]; puts -nonewline $fh $t; close $fh
puts "cut $cut elements of $net at x=$xum um in the $cell instance (y $by0 .. $by1 um)"
