# Gate cases of the Liberty check and the re-sim gate: each case makes a modified copy of one corner's
# Liberty (libmod.tcl) at test time, runs the gate's checker on it against the unchanged measurement
# and reads the verdict of one report line.
# usage: tclsh libcases.tcl <libcheck|resim> <cases.tsv> <outdir> <cell> <corner> <lib> <meas> [...]
# cases.tsv (tab separated): name, corner, modification, report line key, expected verdict
#   modifications: none | set_meas <table> <pK> <factor> (entry at point pK = measured x factor) |
#   set_lim <table> <pK> <f> (entry at point pK = measured + f x the check's limit there, relative or floor) |
#   pin_meas <attr> <factor> | leak_meas <%IN%|!%IN%> <factor> (%IN% = the cell's input pin) | scale_mid <table> <factor> |
#   file <other corner> (that corner's Liberty in place of this one) | any libmod.tcl operation;
#   prefixed by "clean " the modification applies to a clean copy whose checked entries equal the
#   measurement (so the verdict shows the damage alone, not the Liberty's own error)
#   expected verdict: ok | FAIL | DISTINCT <tableA> <tableB> <pK> <pL>: FAIL when the swapped / moved
#   values (tableA at pK against tableB at pL, measured) differ by more than the tolerance of the
#   line, else ok (a swap of equal values is no error); a key ending in ".auto" takes the point where
#   tableA and tableB differ most
source [file join [file dirname [info script]] sim_common.tcl]
source [file join [file dirname [info script]] libread.tcl]
set here [file dirname [info script]]
set rest [lassign $argv gate casesf outdir cell]
# the cell's input pin (its spec's roles): `%IN%` in a case's modification or report key stands for it;
# every Liberty edit applies inside this cell's group (libmod.tcl -cell)
set pin_in [sim::pin $cell input]
set positive [sim::positive $cell]
file mkdir $outdir
set libs [dict create]; set meas [dict create]
foreach {c l m} $rest { dict set libs $c $l; dict set meas $c $m }
source [file join [file dirname [info script]] libcheck_tol.tcl]
set tabtype {cell_rise delay cell_fall delay rise_transition transition fall_transition transition rise_power power fall_power power}
# a copy whose checked entries (table points, pin capacitances, leakage) equal the measurement
proc clean_copy {lib m out ts es cs ls} {
    global here tabkey cell pin_in
    file copy -force $lib $out
    foreach {t k} $tabkey {
        foreach p {p0 p1 p2 p3} {
            lassign [split [dict get $m $p.index] ,] i j
            set sc [expr {[string match *power $t] ? $es : $ts}]
            exec tclsh $here/libmod.tcl $out $out -cell $cell set_at $t $i $j [expr {[dict get $m $p.$k]/$sc}]
        }
    }
    set cr [dict get $m p0.rise.cin]; set cf [dict get $m p0.fall.cin]
    foreach {a v} [list rise_capacitance $cr fall_capacitance $cf capacitance [expr {($cr+$cf)/2}]] {
        exec tclsh $here/libmod.tcl $out $out -cell $cell pin_attr $pin_in $a [expr {$v/$cs}]
    }
    exec tclsh $here/libmod.tcl $out $out -cell $cell leak $pin_in [expr {[dict get $m leak_A1_W]/$ls}]
    exec tclsh $here/libmod.tcl $out $out -cell $cell leak !$pin_in [expr {[dict get $m leak_A0_W]/$ls}]
    return $out
}
# table -> measurement key (libcheck_run.tcl names its edges by A's edge: X rises with A for a buffer)
set er [expr {$positive ? "rise" : "fall"}]; set ef [expr {$positive ? "fall" : "rise"}]
set tabkey [list cell_rise $er.delay cell_fall $ef.delay rise_transition $er.transition fall_transition $ef.transition rise_power $er.energy fall_power $ef.energy]
set f [open $casesf]; set rows [split [string trim [read $f]] \n]; close $f
puts "# $gate gate cases ($casesf): modified Liberty copies made now, verdict of one report line each"
set n 0; set bad 0
foreach row $rows {
    if {[string index $row 0] eq "#" || [string trim $row] eq ""} { continue }
    lassign [split $row \t] name corner mod key expect
    set mod [string map [list %IN% $pin_in] $mod]; set key [string map [list %IN% $pin_in] $key]
    set mod0 $mod
    set lib [dict get $libs $corner]; set m [sim::read_kv [dict get $meas $corner]]
    set lk [lib::kids [lindex [lib::groups [lib::kids [lib::read $lib]] library] 0]]
    set ts [dict get {1ns 1e-9 1ps 1e-12 1us 1e-6} [string map {\" ""} [lib::attr $lk time_unit]]]
    set cu [lib::attr $lk capacitive_load_unit]
    set cs [expr {[lindex $cu 0]*[dict get {pf 1e-12 ff 1e-15} [string tolower [lindex $cu 1]]]}]
    set ls [dict get {1nW 1e-9 1pW 1e-12 1uW 1e-6} [string map {\" ""} [lib::attr $lk leakage_power_unit]]]
    set es $cs
    set out $outdir/$name.lib
    if {[lindex $mod 0] eq "clean"} {
        set mod [lrange $mod 1 end]
        set lib [clean_copy $lib $m $outdir/$name.clean.lib $ts $es $cs $ls]
    }
    # DISTINCT expectation (and ".auto" point)
    if {[lindex $expect 0] eq "DISTINCT"} {
        lassign $expect - ta tb pk pl
        set ty [dict get $tabtype $ta]
        if {[string match *.auto $key]} {
            set best -1
            foreach k {0 1 2 3} {
                set a [dict get $m p$k.[dict get $tabkey $ta]]; set b [dict get $m p$k.[dict get $tabkey $tb]]
                set r [expr {abs($a-$b)/max(abs($a),abs($b))}]
                if {$r > $best} { set best $r; set pk p$k; set pl p$k }
            }
            set key [string range $key 0 end-4]$pk
        }
        set a [dict get $m $pk.[dict get $tabkey $ta]]; set b [dict get $m $pl.[dict get $tabkey $tb]]
        set lim [tol::limit $ty $a [dict get $m $pk.slew]]
        set expect [expr {abs($a-$b) > $lim ? "FAIL" : "ok"}]
        set note " ($ta $pk [format %.4g $a] vs $tb $pl [format %.4g $b], limit [format %.3g $lim])"
    } else { set note "" }
    set op [lindex $mod 0]
    switch -- $op {
        none { file copy -force $lib $out }
        set_meas {
            lassign $mod - t p k
            set v [dict get $m $p.[dict get $tabkey $t]]
            set sc [expr {[string match *power $t] ? $es : $ts}]
            lassign [split [dict get $m $p.index] ,] i j
            exec tclsh $here/libmod.tcl $lib $out -cell $cell set_at $t $i $j [expr {$v*$k/$sc}]
        }
        set_lim {
            lassign $mod - t p f
            set v [dict get $m $p.[dict get $tabkey $t]]
            set sc [expr {[string match *power $t] ? $es : $ts}]
            set lim [tol::limit [dict get $tabtype $t] $v [dict get $m $p.slew]]
            lassign [split [dict get $m $p.index] ,] i j
            exec tclsh $here/libmod.tcl $lib $out -cell $cell set_at $t $i $j [expr {($v + $f*$lim)/$sc}]
        }
        pin_meas {
            lassign $mod - a k
            set cr [dict get $m p0.rise.cin]; set cf [dict get $m p0.fall.cin]
            set v [dict get [dict create rise_capacitance $cr fall_capacitance $cf capacitance [expr {($cr+$cf)/2}]] $a]
            exec tclsh $here/libmod.tcl $lib $out -cell $cell pin_attr $pin_in $a [expr {$v*$k/$cs}]
        }
        leak_meas {
            lassign $mod - w k
            set v [dict get $m [expr {$w eq $pin_in ? "leak_A1_W" : "leak_A0_W"}]]
            exec tclsh $here/libmod.tcl $lib $out -cell $cell leak $w [expr {$v*$k/$ls}]
        }
        scale_mid {
            lassign $mod - t k
            lassign [split [dict get $m p2.index] ,] i j
            exec tclsh $here/libmod.tcl $lib $out -cell $cell scale_at $t $i $j $k
        }
        file { file copy -force [dict get $libs [lindex $mod 1]] $out }
        default { exec tclsh $here/libmod.tcl $lib $out -cell $cell {*}$mod }
    }
    set rpt $outdir/$name.rpt
    if {$gate eq "resim"} {
        exec tclsh $here/resim_check.tcl $rpt $cell $out [dict get $meas $corner]
    } else {
        exec tclsh $here/libcheck_check.tcl $rpt $cell $out [dict get $meas $corner]
    }
    set got "missing"
    set fr [open $rpt]
    foreach line [split [read $fr] \n] {
        if {[string first $key $line] == 0} { set got [lindex $line end]; break }
    }
    close $fr
    incr n
    set ok [expr {$got eq $expect}]
    if {!$ok} { incr bad }
    puts "case $name $corner \"$mod0\" $key expect $expect$note got $got [expr {$ok ? "right" : "WRONG"}]"
}
if {$n == 0} { puts "RESULT FAIL no cases" } elseif {$bad} { puts "RESULT FAIL $bad of $n cases gave the wrong verdict" } else { puts "RESULT PASS $n cases" }
