# STA gate cases: OpenSTA times the tiny netlist with a perturbed copy of a Liberty (made by the Liberty
# gate cases, build/char/libcases/<lib>__<case>.lib) and char/stacheck.tcl compares the reported arc with
# the unperturbed Liberty: delay or transition 1.1 % off must fail, 0.9 % off must pass.
#   tclsh char/stacases.tcl <report> <cases.tsv> <casedir> <hd.lib> <netlist.v> <lib> ...
source [file join [file dirname [info script]] config.tcl]
lassign $argv rpt casefile casedir hd net
set libs [lrange $argv 5 end]
set here [file dirname [info script]]
set cf [open $casefile]; set lines [split [read $cf] \n]; close $cf
set out {}; set fails {}
foreach lib $libs {
    set name [file rootname [file tail $lib]]
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] cname type rf ra tf ta expect
        # only the cases that perturb what STA reports, relative to the regenerated file
        if {$type ni {delay transition} || $rf != 1 || $ra != 0} continue
        set plib $casedir/${name}__${cname}.lib
        if {![file exists $plib]} { lappend fails "$plib missing"; continue }
        set pre $casedir/sta_${name}__${cname}
        set env(STA_CORNERS) [file join $here .. tech corners.tcl]
        set env(STA_HD) $hd; set env(STA_LIB) $plib; set env(STA_NET) $net; set env(STA_OUT) $pre.paths
        catch {exec sta -no_init -no_splash -exit [file join $here sta.tcl] > $pre.log 2>@1}
        catch {exec tclsh [file join $here stacheck.tcl] $pre.rpt $pre.log $pre.paths $lib lsup_1}
        set got FAIL
        if {[file exists $pre.rpt]} {
            set h [open $pre.rpt]; set r [lindex [split [string trim [read $h]] \n] end]; close $h
            if {$r eq "RESULT PASS"} { set got PASS }
        }
        lappend out "$name\t$cname\t$expect\t$got"
        if {$got ne $expect} { lappend fails "$name $cname: expected $expect, got $got" }
    }
}
set f [open $rpt.tmp w]
puts $f "# STA run on perturbed Liberty copies, arc checked against the regenerated Liberty (cases: $casefile)"
puts $f "# columns: lib case expected got"
foreach l $out { puts $f $l }
if {![llength $out]} { lappend fails "no cases ran" }
if {[llength $fails]} {
    foreach w $fails { puts $f "# FAIL $w" }
    puts $f "RESULT FAIL [lindex $fails 0]"
} else { puts $f "RESULT PASS" }
close $f
file rename -force $rpt.tmp $rpt
