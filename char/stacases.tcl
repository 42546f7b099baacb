# STA gate cases: OpenSTA times each cell's tiny netlist with a perturbed copy of a Liberty (made by the
# Liberty gate cases, build/char/libcases/<lib>__<case>.lib) and char/stacheck.tcl compares the reported arc
# with the unperturbed Liberty: delay or transition 1.1 % off must fail, 0.9 % off must pass. Every listed
# cell is timed (its netlist <netdir>/<cell>.v from char/stanet.tcl).
#   tclsh char/stacases.tcl <report> <cases.tsv> <casedir> <hd.lib> <netdir> <lib> ...
source [file join [file dirname [info script]] config.tcl]
source [file join [file dirname [info script]] libspec.tcl]
lassign $argv rpt casefile casedir hd netdir
set libs [lrange $argv 5 end]
set here [file dirname [info script]]
set rows [char::case_rows $casefile]
set out {}; set fails {}
foreach cell $char::cells {
    set net $netdir/$cell.v
    if {![file exists $net]} { lappend fails "$net missing"; continue }
    foreach lib $libs {
        set name [file rootname [file tail $lib]]
        foreach row $rows {
            lassign $row cname type rf ra tf ta expect
            # only the cases that perturb what STA reports, relative to the regenerated file
            if {$type ni {delay transition} || $rf != 1 || $ra != 0} continue
            set plib $casedir/${name}__${cname}.lib
            if {![file exists $plib]} { lappend fails "$plib missing"; continue }
            set pre $casedir/sta_${cell}__${name}__${cname}
            set env(STA_CORNERS) [file join $here .. tech corners.tcl]
            set env(STA_HD) $hd; set env(STA_LIB) $plib; set env(STA_NET) $net; set env(STA_OUT) $pre.paths
            set env(STA_TOP) sta_$cell; set env(STA_PIN) [dict get [char::libspec $cell] out]; set env(STA_SLEW) [char::sta_in_slew $cell]
            catch {exec sta -no_init -no_splash -exit [file join $here sta.tcl] > $pre.log 2>@1}
            catch {exec tclsh [file join $here stacheck.tcl] $pre.rpt $pre.log $pre.paths $lib $cell}
            set got [expr {[char::result_line $pre.rpt] eq "RESULT PASS" ? "PASS" : "FAIL"}]
            lappend out "$name\t$cname\t$expect\t$got\t$cell"
            if {$got ne $expect} { lappend fails "$cell $name $cname: expected $expect, got $got" }
        }
    }
}
if {![llength $out]} { lappend fails "no cases ran" }
char::write_report $rpt [list \
    "# STA run on perturbed Liberty copies, arc checked against the regenerated Liberty (cases: $casefile)" \
    "# columns: lib case expected got cell"] $out $fails
