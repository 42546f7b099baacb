# Figure targets of a cell (its spec's `targets`, cells/<family>/spec.tcl) against what the build measured:
# the sign-off simulation report (build/signoff/sim/<cell>.rpt), the cell's LEF (area) and the library's Liberty
# (one file per Liberty corner, build/views/relay_shift__<corner>.lib). One line per target and condition; a miss
# is a row of tests/UNMET.tsv (tests/test_unmet.py holds the list to this).
#   tclsh signoff/targets.tcl report <cell> <signoff.rpt> <cell.lef> <out.rpt> [<liberty> ...]
#                 each <liberty> named <anything>__<corner>.lib (the build's relay_shift__<corner>.lib): the file
#                 of that Liberty corner (a corner of tech/corners.tcl with no file given: its figure NA)
#   tclsh signoff/targets.tcl cases <cases.tsv> <out.rpt>      the judge on synthetic figures (just past / inside)
#   tclsh signoff/targets.tcl libcells                         the listed cells with a Liberty figure among their
#                                                              targets (their report reads the Liberty: make)
# Conditions: a sign-off condition of the sim report; * every one of them; - none (the LEF); lib every Liberty
# corner (tech/corners.tcl, corners::liberty).
# Figures (from the sign-off report's lines `<cond>.<key> ...`):
#   cin_fF       max of cin_rise, cin_fall (fF)
#   static_pA    max over the input states of the static current from VDDH and from VDDL (istat_A0/A1, pA)
#   energy_fJ    energy_cycle (fJ)
#   delay_us     max of tpd_rise, tpd_fall (us)
#   dcd_us       |tpd_rise - tpd_fall| (us)
#   kickback_pct max of A's reversal on the rising and the falling edge (% of VDDL); a recrossing of 50 % of
#                VDDL is a miss whatever the size ("never recrosses 50 %")
#   area_um2     LEF SIZE w x h (condition -)
# Figures from the Liberty of the condition's corner:
#   slew_energy_ratio  the cell's internal_power groups of every output pin (each related pin): every rise_power
#                and fall_power table, each load (index_2) column: energy at the last index_1 (the slowest input
#                slew) / at the first (the fastest); the greatest over tables and loads. Not measured (NA, a
#                miss, the report says why): no file, a file that does not parse, no such cell, no internal_power
#                group, a group without its rise_power or fall_power, a table whose template is not
#                input_transition_time x total_output_net_capacitance, whose index_1 does not rise (fewer
#                than 2 points), whose values do not parse or whose rows / columns do not match index_1 /
#                index_2, or an energy at the fastest slew <= 0 (the ratio has no meaning).
# Output lines: `target <cell> <figure> <cond> <op> <limit> measured <value> met yes|no` (NA = not measured:
# a miss; a Liberty figure not measured is followed by `# NA <figure> <cond>: <why>`), then RESULT PASS (the
# report was made; a miss is not a failure of this report).
source [file join [file dirname [info script]] .. cells library.tcl]
source [file join [file dirname [info script]] .. tech corners.tcl]
source [file join [file dirname [info script]] .. char libparse.tcl]

# the figures read from the Liberty (not from the sign-off report or the LEF)
set lib_figures {slew_energy_ratio}
proc lib_corners {} { return [lsort [dict keys $::corners::liberty]] }
# 1 when a target of the cell's spec is a Liberty figure
proc reads_lib {cell} {
    if {![lib::has $cell targets]} { return 0 }
    foreach t [lib::spec $cell targets] { if {[lindex $t 0] in $::lib_figures} { return 1 } }
    return 0
}

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
# the sign-off report as dict key -> rest of line
proc read_rpt {f} {
    set d [dict create]
    foreach l [split [slurp $f] \n] {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        dict set d [lindex $l 0] [lrange $l 1 end]
    }
    return $d
}
# the first number of a report value, scaled (unit of the report -> unit of the figure), or NA
proc num {d key {scale 1.0}} {
    if {![dict exists $d $key]} { return NA }
    set v [lindex [dict get $d $key] 0]
    if {![string is double -strict $v]} { return NA }
    return [expr {$v * $scale}]
}
proc vmax {args} { if {"NA" in $args} { return NA }; return [tcl::mathfunc::max {*}$args] }
# the value after a word in a report value (e.g. `VDDH 0.0162 nA VDDL ...` after VDDH)
proc after {d key word {scale 1.0}} {
    if {![dict exists $d $key]} { return NA }
    set v [dict get $d $key]
    set i [lsearch -exact $v $word]
    if {$i < 0 || ![string is double -strict [lindex $v $i+1]]} { return NA }
    return [expr {[lindex $v $i+1] * $scale}]
}
# unit scale of a value `x unit` to the figure's unit
proc to {d key unit} {
    if {![dict exists $d $key]} { return NA }
    set u [lindex [dict get $d $key] 1]
    set s [dict create ns 1e-9 us 1e-6 ms 1e-3 s 1.0 fF 1e-15 pF 1e-12 fJ 1e-15 pJ 1e-12 pA 1e-12 nA 1e-9 uA 1e-6]
    if {![dict exists $s $u] || ![dict exists $s $unit]} { return NA }
    return [num $d $key [expr {[dict get $s $u] / [dict get $s $unit]}]]
}

# the measured figure at one condition of the sign-off report d (LEF text lef for the area)
proc figure {d lef fig cond} {
    set p "$cond."
    switch -- $fig {
        cin_fF    { return [vmax [to $d ${p}cin_rise fF] [to $d ${p}cin_fall fF]] }
        energy_fJ { return [to $d ${p}energy_cycle fJ] }
        delay_us  { return [vmax [to $d ${p}tpd_rise us] [to $d ${p}tpd_fall us]] }
        dcd_us    {
            set r [to $d ${p}tpd_rise us]; set f [to $d ${p}tpd_fall us]
            if {"NA" in [list $r $f]} { return NA }
            return [expr {abs($r - $f)}]
        }
        static_pA {
            set v {}
            foreach st {A0 A1} {
                foreach sup {VDDH VDDL} {
                    set x [after $d ${p}istat_$st $sup]
                    if {$x eq "NA"} { return NA }
                    set w [dict get $d ${p}istat_$st]
                    set u [lindex $w [expr {[lsearch -exact $w $sup] + 2}]]
                    set sc [dict create pA 1.0 nA 1e3 uA 1e6]
                    if {![dict exists $sc $u]} { return NA }
                    lappend v [expr {$x * [dict get $sc $u]}]
                }
            }
            return [tcl::mathfunc::max {*}$v]
        }
        kickback_pct {
            set v {}
            foreach e {rise fall} {
                set x [after $d ${p}kickback_$e mV]
                if {$x eq "NA" || ![dict exists $d ${p}kickback_$e]} { return NA }
                set w [dict get $d ${p}kickback_$e]
                set pct [lindex $w [expr {[lsearch -exact $w %] - 1}]]
                set rc [lindex $w [expr {[lsearch -exact $w recross] + 1}]]
                if {![string is double -strict $pct] || $rc ni {yes no}} { return NA }
                if {$rc eq "yes"} { return recross }
                lappend v $pct
            }
            return [tcl::mathfunc::max {*}$v]
        }
        area_um2 {
            if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $lef -> w h]} { return NA }
            return [format %.4f [expr {$w * $h}]]
        }
        default { error "unknown target figure $fig" }
    }
}
# ---- Liberty figures
# the statements of one kind and name in a parsed Liberty body (libparse::read)
proc lgroups {body name} {
    return [lmap s $body { expr {[lindex $s 0] eq "group" && [lindex $s 1] eq $name ? $s : [continue]} }]
}
proc lattr {body name} {
    foreach s $body { if {[lindex $s 0] eq "attr" && [lindex $s 1] eq $name} { return [lindex $s 3] } }
    return ""
}
# the fields of a complex attribute (index_1, index_2: one list; values: one list per quoted row), or
# "\x00" when absent; an empty field is kept (it is no number)
proc lcattr {body name} {
    foreach s $body {
        if {[lindex $s 0] eq "cattr" && [lindex $s 1] eq $name} {
            return [lmap a [lindex $s 2] { lmap x [split $a ,] { string trim $x } }]
        }
    }
    return "\x00"
}
# 1 when every field of l is a finite decimal number (not Inf, NaN, hex or empty) and there is one at least
proc allnum {l} {
    foreach x $l { if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $x]} { return 0 } }
    return [llength $l]
}
# a Liberty file parsed once: {tree ""} or {"" why}
proc lib_tree {f} {
    if {[info exists ::libtrees($f)]} { return $::libtrees($f) }
    if {$f eq ""} {
        set r [list "" "no Liberty file given for this corner"]
    } elseif {![file isfile $f]} {
        set r [list "" "no Liberty file $f"]
    } elseif {[catch {libparse::read $f} tree]} {
        set r [list "" "$f does not parse ([lindex [split $tree \n] 0])"]
    } else {
        set r [list $tree ""]
    }
    return [set ::libtrees($f) $r]
}
# the greatest slowest-slew / fastest-slew energy of one table group (in library body lib): {ratio ""} or
# {NA why}
proc table_ratio {lib tg where} {
    lassign $tg - tname targs body
    set tpl [lgroups $lib power_lut_template]
    set tpl [lmap t $tpl { expr {[lindex $t 2 0] eq [lindex $targs 0] ? [lindex $t 3] : [continue]} }]
    if {[llength $tpl] != 1} { return [list NA "$where: [llength $tpl] power_lut_template named '[lindex $targs 0]' (one expected)"] }
    set tpl [lindex $tpl 0]
    set vars [list [lattr $tpl variable_1] [lattr $tpl variable_2]]
    if {$vars ne {input_transition_time total_output_net_capacitance}} {
        return [list NA "$where: template [lindex $targs 0] is '[join $vars { x }]', not input_transition_time x total_output_net_capacitance"]
    }
    foreach ax {index_1 index_2} {
        set v [lcattr $body $ax]
        if {$v eq "\x00"} { set v [lcattr $tpl $ax] }
        if {$v eq "\x00"} { return [list NA "$where: no $ax (table or template)"] }
        set v [concat {*}$v]
        if {![allnum $v]} { return [list NA "$where: $ax '[join $v {, }]' is not a list of numbers"] }
        set $ax $v
    }
    set n1 [llength $index_1]; set n2 [llength $index_2]
    if {$n1 < 2} { return [list NA "$where: index_1 has $n1 slew (a first and a last are needed)"] }
    for {set i 1} {$i < $n1} {incr i} {
        if {[lindex $index_1 $i] <= [lindex $index_1 $i-1]} { return [list NA "$where: index_1 does not rise ([join $index_1 {, }])"] }
    }
    set rows [lcattr $body values]
    if {$rows eq "\x00"} { return [list NA "$where: no values"] }
    if {[llength $rows] != $n1} { return [list NA "$where: [llength $rows] rows of values, index_1 has $n1"] }
    set i 0
    foreach r $rows {
        incr i
        if {[llength $r] != $n2} { return [list NA "$where: row $i of values has [llength $r] values, index_2 has $n2"] }
        if {![allnum $r]} { return [list NA "$where: row $i of values '[join $r {, }]' does not parse as numbers"] }
    }
    set worst ""
    for {set j 0} {$j < $n2} {incr j} {
        set e0 [lindex $rows 0 $j]; set e1 [lindex $rows end $j]
        if {$e0 <= 0} { return [list NA "$where: energy at the fastest slew [lindex $index_1 0] is $e0 at load [lindex $index_2 $j] (<= 0: no ratio)"] }
        set r [expr {double($e1) / $e0}]
        if {$worst eq "" || $r > $worst} { set worst $r }
    }
    return [list $worst ""]
}
# slew_energy_ratio of cell in Liberty file f: {value ""} or {NA why}
proc slew_energy_ratio {cell f} {
    lassign [lib_tree $f] tree why
    if {$why ne ""} { return [list NA $why] }
    set cells {}
    foreach l [lgroups $tree library] {
        set lib [lindex $l 3]
        foreach c [lgroups $lib cell] { if {[lindex $c 2] eq [list $cell]} { lappend cells [list $lib [lindex $c 3]] } }
    }
    if {[llength $cells] != 1} { return [list NA "[llength $cells] cells $cell in $f (one expected)"] }
    lassign [lindex $cells 0] lib cb
    set worst ""; set ngroups 0
    foreach pg [lgroups $cb pin] {
        set pb [lindex $pg 3]
        if {[lattr $pb direction] ni {output inout}} continue
        foreach ip [lgroups $pb internal_power] {
            incr ngroups
            set ib [lindex $ip 3]
            set rel [lattr $ib related_pin]
            foreach tn {rise_power fall_power} {
                set where "$cell pin [join [lindex $pg 2] ,] related_pin '$rel' $tn"
                set tgs [lgroups $ib $tn]
                if {[llength $tgs] != 1} { return [list NA "$where: [llength $tgs] tables in the internal_power group (one expected) in $f"] }
                lassign [table_ratio $lib [lindex $tgs 0] $where] r why
                if {$why ne ""} { return [list NA "$why in $f"] }
                if {$worst eq "" || $r > $worst} { set worst $r }
            }
        }
    }
    if {!$ngroups} { return [list NA "$cell has no internal_power group on an output pin in $f"] }
    return [list $worst ""]
}
# the Liberty file of each corner among a list of files named <anything>__<corner>.lib: dict corner -> file
# (a file named otherwise, for a corner that is no Liberty corner or for a corner already given: an error)
proc lib_files {files} {
    set d [dict create]
    foreach f $files {
        if {![regexp {__([^/]+)\.lib$} [file tail $f] -> c] || $c ni [lib_corners]} {
            error "$f: not named <library>__<Liberty corner>.lib (Liberty corners: [lib_corners])"
        }
        if {[dict exists $d $c]} { error "two Liberty files of corner $c: [dict get $d $c] and $f" }
        dict set d $c $f
    }
    return $d
}
# met yes|no of a measured value against op limit (NA and recross are misses)
proc judge {val op limit} {
    if {![string is double -strict $val]} { return no }
    switch -- $op {
        <= { return [expr {$val <= $limit + 1e-12 ? "yes" : "no"}] }
        >= { return [expr {$val >= $limit - 1e-12 ? "yes" : "no"}] }
        default { error "unknown op $op" }
    }
}
proc fmtv {v} { if {[string is double -strict $v]} { return [format %.4g $v] }; return $v }

switch -- [lindex $argv 0] {
    report {
        set libargs [lassign [lrange $argv 1 end] cell simrpt leff out]
        # a well tap (no logic) has no sign-off sim: its targets are of its LEF
        set logic [expr {$cell in [lib::logic]}]
        set d [expr {$logic && [file exists $simrpt] ? [read_rpt $simrpt] : [dict create]}]
        set lef [expr {[file exists $leff] ? [slurp $leff] : ""}]
        set libs [lib_files $libargs]
        set conds [lsort -unique [lmap k [dict keys $d] {expr {[regexp {^([a-z]+_\d+C_\dv\d+_\dv\d+)\.result$} $k -> c] ? $c : [continue]}}]]
        set head "# figure targets of $cell (cells/[lib::family $cell]/spec.tcl) against [expr {$logic ? "$simrpt and " : "(a well tap: no sign-off sim) "}]$leff"
        if {[reads_lib $cell]} {
            append head " and the Liberty of each Liberty corner ([join [lmap c [lib_corners] {expr {[dict exists $libs $c] ? [dict get $libs $c] : "$c: none given"}}] {, }])"
        }
        set lines [list $head]
        foreach t [lib::spec $cell targets] {
            lassign $t fig cond op limit
            set cs [expr {$cond eq "*" ? $conds : $cond eq "lib" ? [lib_corners] : [list $cond]}]
            if {$cond eq "*" && ![llength $cs]} { set cs {none} }
            foreach c $cs {
                set why ""
                if {$c eq "none"} {
                    set v NA
                } elseif {$fig in $lib_figures} {
                    if {$c ni [lib_corners]} {
                        set v NA; set why "$c is not a Liberty corner of tech/corners.tcl"
                    } else {
                        lassign [$fig $cell [expr {[dict exists $libs $c] ? [dict get $libs $c] : ""}]] v why
                    }
                } else {
                    set v [figure $d $lef $fig $c]
                }
                lappend lines "target $cell $fig $c $op $limit measured [fmtv $v] met [judge $v $op $limit]"
                if {$why ne ""} { lappend lines "# NA $fig $c: $why" }
            }
        }
        lappend lines "RESULT PASS"
        set h [open $out.tmp w]; puts $h [join $lines \n]; close $h; file rename -force $out.tmp $out
    }
    cases {
        # case <TAB> figure <TAB> op <TAB> limit <TAB> report lines (`;` between lines) <TAB> expect yes|no
        # A Liberty figure (slew_energy_ratio) is judged at every Liberty corner of tech/corners.tcl, one line per
        # corner (`case_<name>@<corner>`), for the cell c_1: its input column holds `<corner>=<file>` entries
        # separated by `;` (file relative to the cases file's folder; `lib=<file>` for every Liberty corner, a later
        # entry overrides it for its corner; a corner without an entry has no file), its expect column `yes|no`
        # for every corner or `<corner>=yes|no` entries the same way, and a 7th column the words that the reason
        # of every corner not measured (NA) must hold: empty, no corner may be NA; not empty, one must be.
        lassign [lrange $argv 1 end] cases out
        set lines {}; set bad 0
        set cdir [file dirname [file normalize $cases]]
        foreach l [split [slurp $cases] \n] {
            if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
            lassign [split $l \t] name fig op limit body expect whyexp
            if {$fig in $lib_figures} {
                set files [dict create]; set exp [dict create]
                foreach {col var} {body files expect exp} {
                    foreach e [split [set $col] ";"] {
                        set e [string trim $e]
                        if {$e eq ""} continue
                        if {![regexp {^([^=]+)=(.*)$} $e -> k x]} {
                            if {$col ne "expect"} { error "case $name: '$e' is not <corner>=<file>" }
                            set k lib; set x $e
                        }
                        if {$col eq "body"} { set x [file join $cdir $x] }
                        foreach c [expr {$k eq "lib" ? [lib_corners] : [list $k]}] { dict set $var $c $x }
                    }
                }
                set nna 0
                foreach c [lib_corners] {
                    lassign [$fig c_1 [expr {[dict exists $files $c] ? [dict get $files $c] : ""}]] v why
                    set got [judge $v $op $limit]
                    set e [expr {[dict exists $exp $c] ? [dict get $exp $c] : "none"}]
                    set whyok [expr {$v ne "NA" || ($whyexp ne "" && [string first $whyexp $why] >= 0)}]
                    if {$v eq "NA"} { incr nna }
                    set ok [expr {$got eq $e && $whyok}]
                    if {!$ok} { incr bad }
                    lappend lines "case_${name}@$c [expr {$ok ? "ok" : "WRONG"}] measured [fmtv $v] met $got expect $e[expr {$why ne "" ? " because $why" : ""}]"
                }
                if {$whyexp ne "" && !$nna} {
                    incr bad
                    lappend lines "case_${name} WRONG: no corner NA, expected one because '$whyexp'"
                }
                continue
            }
            set d [dict create]; set lef ""
            foreach r [split $body ";"] {
                set r [string trim $r]
                if {[string match SIZE* $r]} { set lef "$r ;"; continue }
                dict set d [lindex $r 0] [lrange $r 1 end]
            }
            set v [figure $d $lef $fig c]
            set got [judge $v $op $limit]
            if {$got ne $expect} { incr bad }
            lappend lines "case_$name [expr {$got eq $expect ? "ok" : "WRONG"}] measured [fmtv $v] met $got expect $expect"
        }
        lappend lines [expr {$bad ? "RESULT FAIL $bad case(s) not as expected" : "RESULT PASS"}]
        set h [open $out w]; puts $h [join $lines \n]; close $h
    }
    libcells {
        # the listed cells with a Liberty figure among their targets (make: their reports read the Liberty)
        puts [lmap c [lib::cells] {expr {[reads_lib $c] ? $c : [continue]}}]
    }
    default { puts stderr "usage: targets.tcl report <cell> <signoff.rpt> <lef> <out> [<liberty> ...] | cases <tsv> <out> | libcells"; exit 2 }
}
