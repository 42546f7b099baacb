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
#   tclsh sizes_check.tcl figures <check.rpt> <committed sizing.rpt> <rpt>
#       the figures of the sweep's verification steps run by -check on the committed sizes equal the committed report's
#       (lines FIG_KEYS, paired by key and order): same words, every number within one unit of its last printed digit
#   tclsh sizes_check.tcl figures-cases <cases.tsv> <check.rpt> <committed sizing.rpt> <rpt>
#       edited copies of the committed report (tests/cases/sizing_match_cases.tsv) must give the expected verdict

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

# ---- figures: the verification lines of a report, {key value} in order
set FIG_KEYS {switch_ slowslew_ chain_ worst_ target_ vddh_off_ slew_energy_ layout_limits_met}
proc fig_lines {txt} {
    set out {}
    foreach l [split $txt \n] {
        if {![regexp {^(\S+)\s+(.*)$} $l -> k v]} continue
        foreach p $::FIG_KEYS { if {[string match $p* $k] && $k ne "slowslew_input_transition_ns"} { lappend out [list $k $v]; break } }
    }
    return $out
}
# one unit of the last printed digit of a number as printed (1.45 -> 0.01, 4.272117e-03 -> 1e-09, 5189 -> 1)
proc last_digit {s} {
    regexp -nocase {^[-+]?(\d*)(?:\.(\d*))?(?:e([-+]?\d+))?$} $s -> ip fp ex
    if {$ex eq ""} { set ex 0 }
    return [expr {pow(10, [scan $ex %d] - [string length $fp])}]
}
# {lines identical worst_rel where problems}: each check line against the committed line of the same key and rank
proc cmp_figures {ctxt rtxt} {
    set com [dict create]; set seen [dict create]
    foreach kv [fig_lines $rtxt] { dict lappend com [lindex $kv 0] [lindex $kv 1] }
    set n 0; set same 0; set worst 0.0; set where -; set bad {}
    foreach kv [fig_lines $ctxt] {
        lassign $kv k v
        dict incr seen $k
        set i [dict get $seen $k]
        incr n
        if {![dict exists $com $k] || [llength [dict get $com $k]] < $i} { lappend bad "$k missing from the committed report"; continue }
        set c [lindex [dict get $com $k] $i-1]
        if {$c eq $v} { incr same; continue }
        set a [regexp -all -inline {\S+} $v]; set b [regexp -all -inline {\S+} $c]
        if {[llength $a] != [llength $b]} { lappend bad "$k: [llength $a] words against [llength $b]"; continue }
        foreach x $a y $b {
            if {$x eq $y} continue
            if {![string is double -strict $x] || ![string is double -strict $y]} { lappend bad "$k: $x against $y"; continue }
            set rd [expr {abs($x-$y)/max(abs($x),abs($y))}]
            if {$rd > $worst} { set worst $rd; set where "$k $x/$y" }
            if {abs($x-$y) > 1.0001*max([last_digit $x],[last_digit $y])} { lappend bad "$k: $x against $y" }
        }
    }
    dict for {k vs} $com {
        if {![dict exists $seen $k] || [dict get $seen $k] < [llength $vs]} { lappend bad "$k missing from the check" }
    }
    return [list $n $same $worst $where $bad]
}
proc figures_verdict {ctxt rtxt} {
    lassign [cmp_figures $ctxt $rtxt] n same worst where bad
    if {$n == 0} { lappend bad "no figures" }
    return [list [expr {[llength $bad] ? "FAIL" : "PASS"}] $n $same $worst $where $bad]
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
        # to the sizes value, or a replacement word; field line, delta drop: the device removed); each case
        # perturbs the sizes copy only, and both gates (cmp against the original, cdl against the original CDL) must give `expect`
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
            if {$field eq "line" && $delta eq "drop"} {
                # the device's whole line removed (a device missing: a truncated sizes file)
                set pat "\n\\s*$dev "
                append pat {\{[^\n]*}
                set old line; set new -
            } elseif {![regexp $pat $txt -> pre old]} { lappend r "case_$name WRONG no field $field of $dev"; lappend fails $name; continue }
            if {$field eq "line"} {
                if {![regsub $pat $txt "" txt2]} { lappend r "case_$name WRONG no device $dev"; lappend fails $name; continue }
            } elseif {[string is double -strict $delta] && $delta == 0} {
                set new $old
            } elseif {[string is double -strict $delta]} {
                set new [format %.6g [expr {$old + $delta}]]
                if {[string is integer -strict $old]} { set new [expr {int($old + $delta)}] }
            } else { set new $delta }
            if {$field ne "line"} { regsub $pat $txt "\\1$new" txt2 }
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
    figures {
        lassign [lrange $argv 1 end] chk com rpt
        lassign [figures_verdict [slurp $chk] [slurp $com]] v n same worst where bad
        set r [list "# the -check figures $chk against the committed $com (keys $FIG_KEYS; a number may differ by one unit of its last printed digit)"]
        lappend r "lines $n" "identical $same" "max_rel_diff [format %.3g $worst] at $where"
        foreach x [lrange $bad 0 9] { lappend r "diff $x" }
        lappend r [expr {$v eq "PASS" ? "RESULT PASS" : "RESULT FAIL [llength $bad] differences from the committed report"}]
        write_rpt $rpt $r
    }
    figures-cases {
        # cases.tsv: name kind key n expect; an edit of the committed report's first line starting with key:
        #   none  -              unchanged
        #   bump  <key> <n>      its first number moved by n units of its last printed digit
        #   word  <key> <w>      its verdict word (the first after the key) replaced by w
        #   drop  <key> -        the line removed
        #   short <key> -        its last two words removed
        lassign [lrange $argv 1 end] cases chk com rpt
        set ctxt [slurp $chk]
        set r [list "# the figures gate on edited copies of $com ($cases)"]
        set fails {}; set n 0
        foreach line [split [slurp $cases] \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            lassign [split $line \t] name kind key arg expect
            set out {}; set done 0
            foreach l [split [slurp $com] \n] {
                if {!$done && $kind ne "none" && [string match "$key*" $l]} {
                    set done 1
                    set w [regexp -all -inline {\S+} $l]
                    switch -- $kind {
                        drop { continue }
                        short { set l [join [lrange $w 0 end-2]] }
                        word { set l [join [lreplace $w 1 1 $arg]] }
                        bump {
                            for {set i 1} {$i < [llength $w]} {incr i} { if {[string is double -strict [lindex $w $i]]} break }
                            set x [lindex $w $i]
                            regexp -nocase {^[-+]?\d*(?:\.(\d*))?(e[-+]?\d+)?$} $x -> fp ex
                            set nx [expr {$x + $arg*[last_digit $x]}]
                            set nx [expr {$ex ne "" ? [format %.[string length $fp]e $nx] : [format %.[string length $fp]f $nx]}]
                            set l [join [lreplace $w $i $i $nx]]
                        }
                    }
                }
                lappend out $l
            }
            set got [lindex [figures_verdict $ctxt [join $out \n]] 0]
            incr n
            lappend r "case_$name [expr {$got eq $expect ? "ok" : "WRONG"}] verdict $got expect $expect"
            if {$got ne $expect} { lappend fails $name }
        }
        lappend r "cases $n"
        if {$n == 0} { lappend fails "no cases" }
        lappend r [expr {[llength $fails] ? "RESULT FAIL [join $fails ,]" : "RESULT PASS"}]
        write_rpt $rpt $r
    }
    default { puts stderr "usage: sizes_check.tcl cmp|cdl|cases|figures|figures-cases ..."; exit 2 }
}
