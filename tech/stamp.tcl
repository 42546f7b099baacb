#!/usr/bin/env tclsh
# The freshness gate of a committed release report: a family's sizing (cells/sizing.mk: make sizing writes
# cells/<F>/sizing.rpt and the sizes) and the acceptance session's (signoff/sim.mk: make acceptance writes
# reports/acceptance.md and the measurements reports/acceptance/<device>.meas.tsv). make check does not run the
# sweep or the session: the committed report carries the sha256 of everything the run reads and of the files it
# wrote (its outputs), and CI recomputes both. Each mode but strip writes a report (key value lines, last line
# RESULT PASS/FAIL) and exits 0 once the report is written.
#   tclsh tech/stamp.tcl [options] stamp <report> <outputs> -- <inputs>
#       puts into a freshly made report, before its RESULT line (at its end when it has none), `inputs_sha256
#       <hex> files <n>` and one `<key>_sha256_<name> <hex>` per output (<name>: the file name up to its first dot)
#   tclsh tech/stamp.tcl [options] check <committed report> <rpt> <committed outputs> -- <inputs>
#       PASS when the inputs' hash and each output's hash equal the committed report's lines
#   tclsh tech/stamp.tcl [options] cases <cases.tsv> <committed report> <workdir> <rpt> <committed outputs> -- <inputs>
#       the check on damaged copies (tests/cases/sizing_hash_cases.tsv, tests/cases/acceptance_stamp_cases.tsv)
#       must give each case's verdict
#   tclsh tech/stamp.tcl [options] strip <report> <out>
#       the report less its stamp lines and its `Made by` line (what a regenerated report is compared with)
# options: -key <word> (the outputs' key, default sizes), -stale <text> (what to do when stale), -run <text> (stamp:
# a line `Made by <text>` after the report's first line: the run that made it), -mask <name>=<regexp> (any number:
# the lines of input <name> that match <regexp> are left out of its sha256; cells/sizing.mk masks the library's
# `variable cells` list line in cells/library.tcl, which no sweep reads: adding a cell to the list leaves the
# sizing stamps fresh, any other change of the file does not; check reports each mask as `input_mask` lines)
# inputs: files under the build folder ($BUILD, default <repository>/build) are named BUILD/<path>, under the
# repository by their path from it, files of the kit by their path from PDK_ROOT (PDK_ROOT/...), so that the hash does
# not depend on where any of them lives. The inputs' hash is the sha256 of the sorted `<sha256>  <name>` lines of the
# files (sha256sum's format; sha256sum: the kit's 3 MB take 10 s in tcllib).

set TOP [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc write_rpt {rpt lines} { spit $rpt "[join $lines \n]\n" }

# the name an input is hashed under
proc name_of {f} {
    global TOP
    set f [file normalize $f]
    set build [file normalize [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : [file join $TOP build]}]]
    foreach {root tag} [list $build BUILD/ $TOP "" [file normalize $::env(PDK_ROOT)] PDK_ROOT/] {
        if {[string first $root/ $f] == 0} { return $tag[string range $f [string length $root/] end] }
    }
    error "input $f lies neither in the build folder, the repository nor PDK_ROOT"
}
# sha256 of each file: dict path -> hex
proc sums {files} {
    set d [dict create]
    if {![llength $files]} { return $d }
    foreach line [split [string trim [exec sha256sum -- {*}$files]] \n] {
        regexp {^([0-9a-f]{64})\s+\*?(.*)$} $line -> h f
        dict set d $f $h
    }
    return $d
}
proc sha_text {t} {
    set f [file tempfile tmp]; puts -nonewline $f $t; close $f
    set h [lindex [exec sha256sum -- $tmp] 0]; file delete $tmp
    return $h
}
# the sha256 of a file less its lines matching re (-mask); an error when no line matches (the mask must name
# something: a list line moved or renamed would otherwise leave the whole file hashed under a mask that hides nothing)
proc masked_sum {f re} {
    set keep {}; set n 0
    foreach l [split [slurp $f] \n] { if {[regexp -- $re $l]} { incr n } else { lappend keep $l } }
    if {$n == 0} { error "-mask: no line of $f matches {$re}" }
    return [sha_text [join $keep \n]]
}
# pairs: name path ...; returns {hash lines} (lines: `<sha256>  <name>`, sorted by name)
proc inputs_hash {pairs} {
    if {![dict size $pairs]} { error "no inputs" }
    set s [sums [dict values $pairs]]
    dict for {n re} $::MASK {
        if {[dict exists $pairs $n]} { dict set s [dict get $pairs $n] [masked_sum [dict get $pairs $n] $re] }
    }
    set lines {}
    foreach n [lsort [dict keys $pairs]] { lappend lines "[dict get $s [dict get $pairs $n]]  $n" }
    return [list [sha_text "[join $lines \n]\n"] $lines]
}
# an output's name: its file name up to the first dot (cells/<F>/<cell>.sizes.tcl, reports/acceptance/<tag>.meas.tsv)
proc cell_of {f} { return [lindex [split [file tail $f] .] 0] }
set KEY sizes; set STALE "run make sizing and commit cells/<family>/sizing.rpt and the sizes"; set RUN ""; set MASK [dict create]
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv o v]
    switch -- $o {
        -key { set KEY $v } -stale { set STALE $v } -run { set RUN $v }
        -mask { if {![regexp {^([^=]+)=(.+)$} $v -> mn mre]} { error "stamp.tcl: -mask wants <name>=<regexp>" }; dict set MASK $mn $mre }
        default { error "stamp.tcl: unknown option $o" }
    }
}
# the committed report's stamp: dict inputs_sha256 / sizes_sha256_<cell> -> hex
proc stamp_of {rpt} {
    set d [dict create]
    foreach l [split [slurp $rpt] \n] {
        if {[regexp "^(inputs_sha256|${::KEY}_sha256_\\S+)\\s+(\[0-9a-f\]{64})(\\s|\$)" $l -> k h]} { dict set d $k $h }
    }
    return $d
}
# the check on report rpt, sizes files (cell -> path) and inputs (name -> path): {verdict why lines}
proc check {rpt sizes pairs} {
    set st [stamp_of $rpt]
    lassign [inputs_hash $pairs] h lines
    set why {}
    set out [list "inputs [llength $lines]" "inputs_sha256 $h"]
    if {![dict exists $st inputs_sha256]} {
        lappend why "no inputs_sha256 line in $rpt"
        lappend out "inputs_fresh no"
    } else {
        set ok [expr {[dict get $st inputs_sha256] eq $h}]
        lappend out "committed_inputs_sha256 [dict get $st inputs_sha256]" "inputs_fresh [expr {$ok ? "yes" : "no"}]"
        if {!$ok} { lappend why "stale: the run's inputs changed since $rpt was made" }
    }
    set s [sums [dict values $sizes]]
    dict for {c f} $sizes {
        set k ${::KEY}_sha256_$c
        set ok [expr {[dict exists $st $k] && [dict get $st $k] eq [dict get $s $f]}]
        lappend out "${::KEY}_equal_run_$c [expr {$ok ? "yes" : "no"}]"
        if {![dict exists $st $k]} { lappend why "no $k line in $rpt" } elseif {!$ok} { lappend why "$f is not the file the run wrote" }
    }
    foreach l $lines { lappend out "input $l" }
    dict for {n re} $::MASK { if {[dict exists $pairs $n]} { lappend out "input_mask $n lines matching {$re} not hashed" } }
    return [list [expr {[llength $why] ? "FAIL" : "PASS"}] $why $out]
}
# a report's lines less its stamp and `Made by` lines
proc stripped {text} {
    set out {}
    foreach l [split [string trimright $text \n] \n] {
        if {[regexp "^(inputs_sha256|${::KEY}_sha256_\\S+)\\s" $l] || [string match "Made by *" $l]} continue
        lappend out $l
    }
    return $out
}
# args: ... -- inputs  ->  {before-list pairs}
proc split_inputs {args} {
    set i [lsearch -exact $args --]
    if {$i < 0} { error "no -- before the inputs" }
    set pairs [dict create]
    foreach f [lrange $args $i+1 end] { dict set pairs [name_of $f] [file normalize $f] }
    return [list [lrange $args 0 $i-1] $pairs]
}
proc sizes_dict {files} {
    set d [dict create]
    foreach f $files { dict set d [cell_of $f] [file normalize $f] }
    return $d
}

set mode [lindex $argv 0]
if {$mode eq "strip"} { lassign [lrange $argv 1 end] in out; write_rpt $out [stripped [slurp $in]]; exit 0 }
lassign [split_inputs {*}[lrange $argv 1 end]] pos pairs
switch -- $mode {
    stamp {
        set rpt [lindex $pos 0]
        lassign [inputs_hash $pairs] h lines
        set add [list "inputs_sha256 $h files [llength $lines]"]
        dict for {c f} [sizes_dict [lrange $pos 1 end]] { lappend add "${KEY}_sha256_$c [dict get [sums [list $f]] $f]" }
        set out {}; set done 0
        foreach l [stripped [slurp $rpt]] {
            if {[string match "RESULT *" $l]} { lappend out {*}$add; set done 1 }
            lappend out $l
            if {[llength $out] == 1 && $RUN ne ""} { lappend out "Made by $RUN" }
        }
        if {!$done} { lappend out {*}$add }
        write_rpt $rpt $out
    }
    check {
        lassign $pos com rpt
        lassign [check $com [sizes_dict [lrange $pos 2 end]] $pairs] v why out
        set head [list "# the committed report $com against the inputs of its run now (sha256, tech/stamp.tcl)"]
        lappend out [expr {$v eq "PASS" ? "RESULT PASS" : "RESULT FAIL [join $why {; }] ($::STALE)"}]
        write_rpt $rpt [concat $head $out]
    }
    cases {
        # each case: a copy of the inputs, the committed report and the sizes files in <workdir>/<case>, one damage:
        #   none -          unchanged copies
        #   touch <name>    the input's time stamp moved, its bytes kept
        #   byte <name>     one byte of the input changed (its middle byte, to the next letter)
        #   sizes_byte -    one byte of the first output (a sizes file, a measurement) changed (also: out_byte)
        #   drop <key>      the report's line starting with <key> removed
        #   masked_line <name>  the first line of the input that its -mask matches gets ` ;# edited` appended
        # (a case naming an input that is not one of this run's is written `case_<name> n/a`, not judged)
        # (<F> in a name: the family of the sizes files)
        lassign $pos tsv com work rpt
        set sizes [sizes_dict [lrange $pos 4 end]]
        set out {}; set fails {}; set n 0
        foreach line [split [slurp $tsv] \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            lassign [split $line \t] name kind arg expect
            set arg [string map [list <F> [file tail [file dirname [lindex [dict values $sizes] 0]]]] $arg]
            if {$kind in {touch byte masked_line} && ![dict exists $pairs $arg]} {
                lappend out "case_$name n/a ($arg is not an input of this run)"
                continue
            }
            set d [file join $work $name]
            file delete -force $d; file mkdir $d
            set cp [dict create]
            dict for {nm f} $pairs {
                set t [file join $d inputs [string map {/ __} $nm]]
                file mkdir [file dirname $t]; file copy -force $f $t; dict set cp $nm $t
            }
            set cs [dict create]
            dict for {c f} $sizes { set t [file join $d [file tail $f]]; file copy -force $f $t; dict set cs $c $t }
            set cr [file join $d sizing.rpt]; file copy -force $com $cr
            switch -- $kind {
                none {}
                touch { file mtime [dict get $cp $arg] [expr {[file mtime [dict get $cp $arg]] + 3600}] }
                byte - sizes_byte - out_byte {
                    set t [expr {$kind eq "byte" ? [dict get $cp $arg] : [lindex [dict values $cs] 0]}]
                    set h [open $t rb]; set b [read $h]; close $h
                    set i [expr {[string length $b]/2}]
                    set c [string index $b $i]
                    set c2 [expr {$c eq "a" ? "b" : "a"}]
                    set h [open $t wb]; puts -nonewline $h [string replace $b $i $i $c2]; close $h
                }
                masked_line {
                    # the first line the input's -mask matches gets ` ;# edited` appended: not hashed, stays fresh
                    if {![dict exists $::MASK $arg]} { error "case $name: $arg has no -mask" }
                    set t [dict get $cp $arg]; set ls [split [slurp $t] \n]
                    set i [lsearch -regexp $ls [dict get $::MASK $arg]]
                    if {$i < 0} { error "case $name: no line of $arg matches its mask" }
                    lset ls $i "[lindex $ls $i] ;# edited"
                    spit $t [join $ls \n]
                }
                drop {
                    set keep {}
                    foreach l [split [slurp $cr] \n] { if {![string match "$arg*" $l]} { lappend keep $l } }
                    spit $cr [join $keep \n]
                }
                default { error "case $name: kind $kind" }
            }
            lassign [check $cr $cs $cp] got why
            file delete -force $d   ;# (the kit's copies: 3 MB a case)
            incr n
            lappend out "case_$name [expr {$got eq $expect ? "ok" : "WRONG"}] verdict $got expect $expect[expr {[llength $why] ? " ([join $why {; }])" : ""}]"
            if {$got ne $expect} { lappend fails $name }
        }
        lappend out "cases $n"
        if {$n == 0} { lappend fails "no cases" }
        lappend out [expr {[llength $fails] ? "RESULT FAIL [join $fails ,]" : "RESULT PASS"}]
        write_rpt $rpt [concat [list "# the hash gate on damaged copies ($tsv): a changed byte of any input or output file, or a missing stamp line, fails"] $out]
    }
    default { puts stderr "usage: stamp.tcl [-key K] [-stale T] [-run T] stamp|check|cases|strip ... -- <inputs>"; exit 2 }
}
