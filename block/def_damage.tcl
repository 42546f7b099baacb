# tclsh block/def_damage.tcl IN.def OUT.def NET INST_X_UM
# Damaged copy of a routed DEF: removes from special net NET every via (and DRC fill) whose centre
# x lies within 1 um of INST_X_UM and whose y is the lowest such y: one level shifter's VDDL via2+via3
# stack onto its met2 pin is cut while the strap and the other level shifter stay as they were.
lassign $argv in out net xum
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
# via/fill elements near x0, grouped by y
set ys {}
foreach e $elems {
    if {[regexp {\(\s*(-?\d+)\s+(-?\d+)\s*\)} $e -> x y] && abs($x - $x0) <= $dbu
        && ([regexp {via} $e] || [regexp {DRCFILL} $e])} { lappend ys $y }
}
if {![llength $ys]} { error "no via of $net near x=$xum" }
set ycut [lindex [lsort -integer $ys] 0]
set keep {}; set cut 0
foreach e $elems {
    if {[regexp {\(\s*(-?\d+)\s+(-?\d+)\s*\)} $e -> x y] && abs($x - $x0) <= $dbu
        && ([regexp {via} $e] || [regexp {DRCFILL} $e]) && abs($y - $ycut) <= $dbu} { incr cut; continue }
    lappend keep $e
}
set new "$head+ ROUTED [join $keep "\n      NEW "] $tail"
set t [string replace $t $a $b $new]
set fh [open $out w]; puts -nonewline $fh $t; close $fh
puts "cut $cut elements of $net at y=[expr {double($ycut) / $dbu}] um"
