# tclsh block/def_damage.tcl IN.def OUT.def NET PNR_RPT CELL
# tclsh block/def_damage.tcl IN.def OUT.def NET PNR_RPT all CELL [CELL ...]   (every placed instance of each)
# Damaged copy of a routed DEF: removes from special net NET the via that pdngen dropped onto the met2 VDDL
# pin of the first placed instance of the listed cell CELL: every via element starting on met2 whose centre
# lies on that instance's pin (the pnr report's `ls_inst_<name> <cell> x0 y0 x1 y1 orient` line gives the
# instance's box, `vddl_pin_x_um_<name> lo hi` its pin's x span, um). That one cell's VDDL is cut from the
# strap (the met4 strap's via2+via3 stack of a column cell, the met3 strap's via2 of a region cell) while
# the straps and every other cell stay as they were. With `all`: the via on the pin of every placed instance
# of each CELL.
lassign $argv in out net pnr cell
set every [expr {$cell eq "all"}]
set cells [expr {$every ? [lrange $argv 5 end] : [list $cell]}]
set pins [dict create]; set boxes {}
set fh [open $pnr]
foreach l [split [read $fh] \n] {
    if {[string match vddl_pin_x_um_* [lindex $l 0]]} { dict set pins [string range [lindex $l 0] 14 end] [lrange $l 1 2] }
    if {[string match ls_inst_* [lindex $l 0]] && [lindex $l 1] in $cells && ($every || ![llength $boxes])} {
        lappend boxes [string range [lindex $l 0] 8 end] [lindex $l 1] [lrange $l 2 5]
    }
}
close $fh
if {![llength $boxes]} { error "no placed instance of $cells in $pnr" }
set fh [open $in]; set t [read $fh]; close $fh
regexp {UNITS DISTANCE MICRONS (\d+)} $t -> dbu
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
# via elements from met2 with their centre on one of the instances' pins
set spots {}
foreach {inst c box} $boxes {
    if {![dict exists $pins $inst]} { error "no vddl_pin_x_um_$inst in $pnr" }
    lassign $box bx0 by0 bx1 by1
    lassign [dict get $pins $inst] px0 px1
    lappend spots [lmap v [list $px0 $px1 $by0 $by1] {expr {round($v * $dbu)}}]
}
proc hit {e} {
    global spots
    if {![regexp {^met2\s.*\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\S+)\s*$} [string trim $e] -> x y v] || ![regexp {via} $v]} { return 0 }
    foreach sp $spots {
        lassign $sp x0 x1 y0 y1
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} { return 1 }
    }
    return 0
}
set keep {}; set cut 0
foreach e $elems {
    if {[hit $e]} { incr cut; continue }
    lappend keep $e
}
set insts [lmap {i c bx} $boxes {set i}]
if {$cut < [llength $insts]} { error "$cut vias of $net from met2 found on the VDDL pins of [llength $insts] instances ($insts)" }
set new "$head+ ROUTED [join $keep "\n      NEW "] $tail"
set t [string replace $t $a $b $new]
set fh [open $out w]; puts -nonewline $fh $t; close $fh
puts "cut $cut via(s) of $net from met2 on the VDDL pins of $insts ($cells)"
