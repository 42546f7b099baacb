#!/usr/bin/env tclsh
# The freshness gate of a family's committed sizing (cells/sizing.mk). make check does not run the full sweep
# (make sizing does): the committed report cells/<F>/sizing.rpt carries the sha256 of everything the sweep reads and
# of the sizes files it wrote, and CI recomputes both. Each mode writes a report (key value lines, last line
# RESULT PASS/FAIL) and exits 0 once the report is written.
#   tclsh cells/sizing_hash.tcl stamp <sizing.rpt> <sizes files> -- <inputs>
#       puts into a freshly swept report, before its RESULT line, `inputs_sha256 <hex> files <n>` and one
#       `sizes_sha256_<cell> <hex>` per sizes file (the ones the sweep just wrote)
#   tclsh cells/sizing_hash.tcl check <committed sizing.rpt> <rpt> <committed sizes files> -- <inputs>
#       PASS when the inputs' hash and each sizes file's hash equal the committed report's lines
#   tclsh cells/sizing_hash.tcl cases <cases.tsv> <committed sizing.rpt> <workdir> <rpt> <committed sizes files> -- <inputs>
#       the check on damaged copies (tests/cases/sizing_hash_cases.tsv) must give each case's verdict
# inputs: files under the repository are named by their path from it, files of the kit by their path from PDK_ROOT
# (PDK_ROOT/...), so that the hash does not depend on where either lives. The inputs' hash is the sha256 of the
# sorted `<sha256>  <name>` lines of the files (sha256sum's format; sha256sum: the kit's 3 MB take 10 s in tcllib).

set TOP [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
proc write_rpt {rpt lines} { spit $rpt "[join $lines \n]\n" }

# the name an input is hashed under
proc name_of {f} {
    global TOP
    set f [file normalize $f]
    foreach {root tag} [list $TOP "" [file normalize $::env(PDK_ROOT)] PDK_ROOT/] {
        if {[string first $root/ $f] == 0} { return $tag[string range $f [string length $root/] end] }
    }
    error "input $f lies neither in the repository nor in PDK_ROOT"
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
# pairs: name path ...; returns {hash lines} (lines: `<sha256>  <name>`, sorted by name)
proc inputs_hash {pairs} {
    if {![dict size $pairs]} { error "no inputs" }
    set s [sums [dict values $pairs]]
    set lines {}
    foreach n [lsort [dict keys $pairs]] { lappend lines "[dict get $s [dict get $pairs $n]]  $n" }
    return [list [sha_text "[join $lines \n]\n"] $lines]
}
# the cell a sizes file sizes (cells/<F>/<cell>.sizes.tcl)
proc cell_of {f} { return [file rootname [file rootname [file tail $f]]] }
# the committed report's stamp: dict inputs_sha256 / sizes_sha256_<cell> -> hex
proc stamp_of {rpt} {
    set d [dict create]
    foreach l [split [slurp $rpt] \n] {
        if {[regexp {^(inputs_sha256|sizes_sha256_\S+)\s+([0-9a-f]{64})(\s|$)} $l -> k h]} { dict set d $k $h }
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
        if {!$ok} { lappend why "stale: the sweep's inputs changed since $rpt was made" }
    }
    set s [sums [dict values $sizes]]
    dict for {c f} $sizes {
        set k sizes_sha256_$c
        set ok [expr {[dict exists $st $k] && [dict get $st $k] eq [dict get $s $f]}]
        lappend out "sizes_equal_sweep_$c [expr {$ok ? "yes" : "no"}]"
        if {![dict exists $st $k]} { lappend why "no $k line in $rpt" } elseif {!$ok} { lappend why "$f is not the file the sweep wrote" }
    }
    foreach l $lines { lappend out "input $l" }
    return [list [expr {[llength $why] ? "FAIL" : "PASS"}] $why $out]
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
set stale_msg "run make sizing and commit cells/<family>/sizing.rpt and the sizes"

set mode [lindex $argv 0]
lassign [split_inputs {*}[lrange $argv 1 end]] pos pairs
switch -- $mode {
    stamp {
        set rpt [lindex $pos 0]
        lassign [inputs_hash $pairs] h lines
        set add [list "inputs_sha256 $h files [llength $lines]"]
        dict for {c f} [sizes_dict [lrange $pos 1 end]] { lappend add "sizes_sha256_$c [dict get [sums [list $f]] $f]" }
        set out {}
        foreach l [split [string trimright [slurp $rpt] \n] \n] {
            if {[regexp {^(inputs_sha256|sizes_sha256_\S+)\s} $l]} continue
            if {[string match "RESULT *" $l]} { lappend out {*}$add }
            lappend out $l
        }
        write_rpt $rpt $out
    }
    check {
        lassign $pos com rpt
        lassign [check $com [sizes_dict [lrange $pos 2 end]] $pairs] v why out
        set head [list "# the committed sizing report $com against the sweep's inputs now (sha256, cells/sizing_hash.tcl)"]
        lappend out [expr {$v eq "PASS" ? "RESULT PASS" : "RESULT FAIL [join $why {; }] ($::stale_msg)"}]
        write_rpt $rpt [concat $head $out]
    }
    cases {
        # each case: a copy of the inputs, the committed report and the sizes files in <workdir>/<case>, one damage:
        #   none -          unchanged copies
        #   touch <name>    the input's time stamp moved, its bytes kept
        #   byte <name>     one byte of the input changed (its middle byte, to the next letter)
        #   sizes_byte -    one byte of the first sizes file changed
        #   drop <key>      the report's line starting with <key> removed
        # (<F> in a name: the family of the sizes files)
        lassign $pos tsv com work rpt
        set sizes [sizes_dict [lrange $pos 4 end]]
        set out {}; set fails {}; set n 0
        foreach line [split [slurp $tsv] \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
            lassign [split $line \t] name kind arg expect
            set arg [string map [list <F> [file tail [file dirname [lindex [dict values $sizes] 0]]]] $arg]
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
                byte - sizes_byte {
                    set t [expr {$kind eq "byte" ? [dict get $cp $arg] : [lindex [dict values $cs] 0]}]
                    set h [open $t rb]; set b [read $h]; close $h
                    set i [expr {[string length $b]/2}]
                    set c [string index $b $i]
                    set c2 [expr {$c eq "a" ? "b" : "a"}]
                    set h [open $t wb]; puts -nonewline $h [string replace $b $i $i $c2]; close $h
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
        write_rpt $rpt [concat [list "# the hash gate on damaged copies ($tsv): a changed byte of any input or sizes file, or a missing stamp line, fails"] $out]
    }
    default { puts stderr "usage: sizing_hash.tcl stamp|check|cases ... -- <inputs>"; exit 2 }
}
