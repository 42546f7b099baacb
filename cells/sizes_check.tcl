#!/usr/bin/env tclsh
# Consistency gates of a cell's sizes (cells/sizing.mk). Each writes a report (key value lines,
# last line RESULT PASS/FAIL) and exits 0 once the report is written.
#   tclsh sizes_check.tcl cmp <committed.sizes.tcl> <regenerated.sizes.tcl> <rpt> ?<committed.rpt> <regenerated.rpt>?
#       the committed sizes file must equal the one the sweep regenerates (text, line by line); the
#       committed sizing.rpt is compared for information only
#   tclsh sizes_check.tcl cdl <cell.cdl> <sizes.tcl> <cell> <rpt>
#       every M-line of the hand CDL equals its device in the sizes file: name M<dev>, nets d g s b,
#       model = dev, m = nf, w = w/nf (per finger), l; no device missing or extra
#   tclsh sizes_check.tcl cases <cases.tsv> <sizes.tcl> <cell.cdl> <cell> <workdir> <rpt>
#       perturbed copies (one field of one device, both files) must give the expected verdict

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc write_rpt {rpt lines} { spit $rpt "[join $lines \n]\n" }

# returns list of differences (empty = equal)
proc cmp_sizes {a b} {
    set la [split [string trimright [slurp $a] \n] \n]
    set lb [split [string trimright [slurp $b] \n] \n]
    set d {}
    for {set i 0} {$i < max([llength $la],[llength $lb])} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} { lappend d "line [expr {$i+1}]: '[string trim [lindex $la $i]]' vs '[string trim [lindex $lb $i]]'" }
    }
    return $d
}

proc sizes_of {f cell} {
    set ::sizes [dict create]
    source $f
    return [dict get $::sizes $cell]
}

# returns list of differences between CDL M-lines and the sizes dict
proc cmp_cdl {cdl sizesf cell} {
    set sz [sizes_of $sizesf $cell]
    set lines {}
    foreach l [split [slurp $cdl] \n] {
        if {[string match "+*" $l] && [llength $lines]} { lset lines end "[lindex $lines end] [string range $l 1 end]" } else { lappend lines $l }
    }
    set d {}; set seen {}; set insub 0
    foreach l $lines {
        set t [string trim $l]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $t -> n]} { set insub [string equal $n $cell]; continue }
        if {[regexp -nocase {^\.ends} $t]} { set insub 0; continue }
        if {!$insub || ![string match -nocase m* $t]} continue
        set w [regexp -all -inline {\S+} $t]
        lassign $w name dn gn sn bn model
        set p [dict create m 1]
        foreach kv [lrange $w 6 end] { if {[regexp {^(\w+)=(\S+)$} $kv -> k v]} { dict set p [string tolower $k] $v } }
        set dev [string range $name 1 end]
        lappend seen $dev
        if {![dict exists $sz $dev]} { lappend d "$name: no device $dev in the sizes"; continue }
        set s [dict get $sz $dev]
        if {[list $dn $gn $sn $bn] ne [list [dict get $s d] [dict get $s g] [dict get $s s] [dict get $s b]]} {
            lappend d "$name nets $dn $gn $sn $bn vs [dict get $s d] [dict get $s g] [dict get $s s] [dict get $s b]"
        }
        regsub {^sky130_fd_pr__} $model {} model
        if {$model ne [dict get $s dev]} { lappend d "$name model $model vs [dict get $s dev]" }
        if {[dict get $p m] != [dict get $s nf]} { lappend d "$name m [dict get $p m] vs nf [dict get $s nf]" }
        set wf [expr {double([dict get $s w])/[dict get $s nf]}]
        if {![dict exists $p w] || abs([dict get $p w] - $wf) > 1e-9} { lappend d "$name w [expr {[dict exists $p w] ? [dict get $p w] : "none"}] vs [format %.4g $wf] per finger" }
        if {![dict exists $p l] || abs([dict get $p l] - [dict get $s l]) > 1e-9} { lappend d "$name l [expr {[dict exists $p l] ? [dict get $p l] : "none"}] vs [dict get $s l]" }
    }
    dict for {dev -} $sz { if {[lsearch -exact $seen $dev] < 0} { lappend d "device $dev missing from the CDL" } }
    if {[llength $seen] != [llength [lsort -unique $seen]]} { lappend d "duplicate M-lines" }
    return $d
}

set mode [lindex $argv 0]
switch -- $mode {
    cmp {
        lassign [lrange $argv 1 end] a b rpt ra rb
        set d [cmp_sizes $a $b]
        set r [list "# committed $a vs regenerated $b" "sizes_equal [expr {[llength $d] ? "no" : "yes"}]" "differences [llength $d]"]
        foreach x [lrange $d 0 9] { lappend r "diff $x" }
        if {$ra ne "" && [file exists $ra] && [file exists $rb]} {
            # information only (figures may move in the last digit on another machine): is the committed
            # short report the one this sweep wrote?
            lappend r "report_equal_info [expr {[llength [cmp_sizes $ra $rb]] ? "no (copy $rb to $ra)" : "yes"}]"
        }
        lappend r [expr {[llength $d] ? "RESULT FAIL committed sizes differ from the sweep's" : "RESULT PASS"}]
        write_rpt $rpt $r
    }
    cdl {
        lassign [lrange $argv 1 end] cdl sizesf cell rpt
        set d [cmp_cdl $cdl $sizesf $cell]
        set r [list "# hand CDL $cdl vs sizes $sizesf ($cell)" "cdl_equals_sizes [expr {[llength $d] ? "no" : "yes"}]" "differences [llength $d]"]
        foreach x $d { lappend r "diff $x" }
        lappend r [expr {[llength $d] ? "RESULT FAIL CDL differs from the sizes" : "RESULT PASS"}]
        write_rpt $rpt $r
    }
    cases {
        # cases.tsv: name device field delta expect   (field w|l|nf|dev|d|g|s|b; delta numeric added
        # to the sizes value, or a replacement word); each case perturbs the sizes copy only, and both
        # gates (cmp against the original, cdl against the original CDL) must give `expect`
        lassign [lrange $argv 1 end] cases sizesf cdl cell work rpt
        file mkdir $work
        set r [list "# sizes gate cases ($cases)"]
        set fails {}; set n 0
        foreach line [split [slurp $cases] \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            lassign [split $line \t] name dev field delta expect
            incr n
            set txt [slurp $sizesf]
            set pat "(\n\\s*$dev "
            append pat {\{[^\n]*\m} $field {\s+)(\S+)}
            if {![regexp $pat $txt -> pre old]} { lappend r "case_$name WRONG no field $field of $dev"; lappend fails $name; continue }
            if {[string is double -strict $delta] && $delta == 0} {
                set new $old
            } elseif {[string is double -strict $delta]} {
                set new [format %.6g [expr {$old + $delta}]]
                if {[string is integer -strict $old]} { set new [expr {int($old + $delta)}] }
            } else { set new $delta }
            regsub $pat $txt "\\1$new" txt2
            set cp [file join $work $name.sizes.tcl]
            spit $cp $txt2
            set d1 [cmp_sizes $sizesf $cp]
            set d2 [cmp_cdl $cdl $cp $cell]
            set v1 [expr {[llength $d1] ? "FAIL" : "PASS"}]
            set v2 [expr {[llength $d2] ? "FAIL" : "PASS"}]
            set ok [expr {$v1 eq $expect && $v2 eq $expect}]
            lappend r "case_$name [expr {$ok ? "ok" : "WRONG"}] $dev $field $old->$new cmp $v1 cdl $v2 expect $expect"
            if {!$ok} { lappend fails $name }
        }
        lappend r "cases $n"
        if {$n == 0} { lappend fails "no cases" }
        lappend r [expr {[llength $fails] ? "RESULT FAIL [join $fails ,]" : "RESULT PASS"}]
        write_rpt $rpt $r
    }
    default { puts stderr "usage: sizes_check.tcl cmp|cdl|cases ..."; exit 2 }
}
