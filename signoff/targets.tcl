# Figure targets of a cell (its spec's `targets`, cells/<family>/spec.tcl) against what the build measured:
# the sign-off simulation report (build/signoff/sim/<cell>.rpt) and the cell's LEF (area). One line per
# target and condition; a miss is a row of tests/UNMET.tsv (tests/test_unmet.py holds the list to this).
#   tclsh signoff/targets.tcl report <cell> <signoff.rpt> <cell.lef> <out.rpt>
#   tclsh signoff/targets.tcl cases <cases.tsv> <out.rpt>      the judge on synthetic figures (just past / inside)
# Figures (from the sign-off report's lines `<cond>.<key> ...`):
#   cin_fF       max of cin_rise, cin_fall (fF)
#   static_pA    max over the input states of the static current from VDDH and from VDDL (istat_A0/A1, pA)
#   energy_fJ    energy_cycle (fJ)
#   delay_us     max of tpd_rise, tpd_fall (us)
#   dcd_us       |tpd_rise - tpd_fall| (us)
#   kickback_pct max of A's reversal on the rising and the falling edge (% of VDDL); a recrossing of 50 % of
#                VDDL is a miss whatever the size ("never recrosses 50 %")
#   area_um2     LEF SIZE w x h (condition -)
# Output lines: `target <cell> <figure> <cond> <op> <limit> measured <value> met yes|no` (NA = not measured:
# a miss), then RESULT PASS (the report was made; a miss is not a failure of this report).
source [file join [file dirname [info script]] .. cells library.tcl]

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
        lassign [lrange $argv 1 end] cell simrpt leff out
        # a well tap (no logic) has no sign-off sim: its targets are of its LEF
        set logic [expr {$cell in [lib::logic]}]
        set d [expr {$logic && [file exists $simrpt] ? [read_rpt $simrpt] : [dict create]}]
        set lef [expr {[file exists $leff] ? [slurp $leff] : ""}]
        set conds [lsort -unique [lmap k [dict keys $d] {expr {[regexp {^([a-z]+_\d+C_\dv\d+_\dv\d+)\.result$} $k -> c] ? $c : [continue]}}]]
        set lines [list "# figure targets of $cell (cells/[lib::family $cell]/spec.tcl) against [expr {$logic ? "$simrpt and " : "(a well tap: no sign-off sim) "}]$leff"]
        foreach t [lib::spec $cell targets] {
            lassign $t fig cond op limit
            set cs [expr {$cond eq "*" ? $conds : [list $cond]}]
            if {$cond eq "*" && ![llength $cs]} { set cs {none} }
            foreach c $cs {
                set v [expr {$c eq "none" ? "NA" : [figure $d $lef $fig $c]}]
                lappend lines "target $cell $fig $c $op $limit measured [fmtv $v] met [judge $v $op $limit]"
            }
        }
        lappend lines "RESULT PASS"
        set h [open $out.tmp w]; puts $h [join $lines \n]; close $h; file rename -force $out.tmp $out
    }
    cases {
        # case <TAB> figure <TAB> op <TAB> limit <TAB> report lines (`;` between lines) <TAB> expect yes|no
        lassign [lrange $argv 1 end] cases out
        set lines {}; set bad 0
        foreach l [split [slurp $cases] \n] {
            if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
            lassign [split $l \t] name fig op limit body expect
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
    default { puts stderr "usage: targets.tcl report <cell> <signoff.rpt> <lef> <out> | cases <tsv> <out>"; exit 2 }
}
