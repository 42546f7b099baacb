# Gate cases of the Liberty check and the re-sim gate: each case makes a modified copy of one corner's
# Liberty (libmod.tcl) at test time, runs the gate's checker on it against the unchanged measurement
# and reads the verdict of one report line.
# usage: tclsh libcases.tcl <libcheck|resim> <cases.tsv> <outdir> <cell> <corner> <lib> <meas> [...]
# cases.tsv (tab separated): name, corner, modification, report line key, expected verdict
#   points are named as the measurement names them (libcheck_run.tcl: off, mid; first, last for a cell of
#   `targets.tcl libcells`, libcheck_pts.tcl). A case that names first or last (in its modification or its
#   report key, or keys a slew_energy_ratio line) applies to those cells only: for another cell its line says
#   n/a and it is not counted (the points are not measured there by design); for a listed cell it runs as
#   any case, and a point missing from the measurement stops the cases (no report: a failure)
#   modifications: none | set_meas <table> <point> <factor> (entry at the point = measured x factor) |
#   set_lim <table> <point> <f> (entry at the point = measured + f x the check's limit there, relative or floor) |
#   pin_meas <attr> <factor> | leak_meas <%IN%|!%IN%> <factor> (%IN% = the cell's input pin) | scale_mid <table> <factor> |
#   file <other corner> (that corner's Liberty in place of this one) | meas_set <key> <value> |
#   meas_from <key> <other key> <factor> (the measurement copy's key set to a value / to the other key's
#   value x factor; the Liberty unchanged: cases of the measurement's own validity checks) |
#   meas_drop <key> (the measurement copy without that line: a garbled measurement) |
#   scale_pt <table> <point> <factor> (the entry at the point's index x factor) |
#   set_pt <table> <point> <value> (the entry at the point's index set to value, Liberty units) |
#   swap_pts <table> <pointA> <pointB> (the entries at the two points' indices exchanged: min for max) |
#   swap_col <tableA> <tableB> <point> (the load column of the point's index exchanged between the two tables) |
#   set_ratio <table> <f> (the entry at last set so that the Liberty's last / first ratio = the measured one +
#   f x the ratio's limit there: the slew_energy_ratio check just past / inside its tolerance) |
#   any libmod.tcl operation;
#   prefixed by "clean " the modification applies to a clean copy whose checked entries equal the
#   measurement (so the verdict shows the damage alone, not the Liberty's own error);
#   prefixed by "every_corner " (before "clean ") the checker runs on every corner, the case's corner modified and
#   each other corner as it is (its clean copy for a clean case): one corner damaged while the other passes
#   expected verdict: ok | FAIL | DISTINCT <tableA> <tableB> <pK> <pL>: FAIL when the swapped / moved
#   values (tableA at pK, measured, against tableB at pL) differ by more than the tolerance of the
#   line, else ok (a swap or move of equal values is no error); pL a point: tableB measured there; pL
#   @T / @S / @L: tableB of the Liberty the damage is applied to (the clean copy), at pK's index
#   transposed / mirrored on the slew axis / mirrored on the load axis (where a transposed table or one
#   read from the wrong axis end takes pK's value from); a key ending in ".auto" takes the point where
#   tableA and tableB differ most. DISTINCT leakage leakage <%IN%|!%IN%> <%IN%|!%IN%>: the measured
#   leakage of the two input states
source [file join [file dirname [info script]] sim_common.tcl]
source [file join [file dirname [info script]] libread.tcl]
set here [file dirname [info script]]
set rest [lassign $argv gate casesf outdir cell]
# the cell's input pin (its spec's roles): `%IN%` in a case's modification or report key stands for it;
# every Liberty edit applies inside this cell's group (libmod.tcl -cell)
set pin_in [sim::pin $cell input]
set positive [sim::positive $cell]
source [file join [file dirname [info script]] libcheck_pts.tcl]
set ratio_cell [lcpts::ratio_cell $cell]
# 1 when a case names a point or line of the slew_energy_ratio check (first, last, slew_energy_ratio*)
proc names_ratio_item {mod key} {
    foreach w [concat $mod [split $key .]] {
        foreach x [split $w .] {
            if {$x in $lcpts::ratio_points || [string match {slew_energy_ratio*} $x]} { return 1 }
        }
    }
    return 0
}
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
        foreach p [dict get $m points] {
            lassign [split [dict get $m $p.index] ,] i j
            set sc [expr {[string match *power $t] ? $es : $ts}]
            exec tclsh $here/libmod.tcl $out $out -cell $cell set_at $t $i $j [expr {[dict get $m $p.$k]/$sc}]
        }
    }
    foreach {a v} [pin_caps $m] {
        exec tclsh $here/libmod.tcl $out $out -cell $cell pin_attr $pin_in $a [expr {$v/$cs}]
    }
    exec tclsh $here/libmod.tcl $out $out -cell $cell leak $pin_in [expr {[dict get $m leak_A1_W]/$ls}]
    exec tclsh $here/libmod.tcl $out $out -cell $cell leak !$pin_in [expr {[dict get $m leak_A0_W]/$ls}]
    return $out
}
# the measured pin capacitances (on the run's cin point): rise_capacitance fall_capacitance capacitance
proc pin_caps {m} {
    set cp [dict get $m cin_point]
    set cr [dict get $m $cp.rise.cin]; set cf [dict get $m $cp.fall.cin]
    return [list rise_capacitance $cr fall_capacitance $cf capacitance [expr {($cr+$cf)/2}]]
}
# the value (SI) of table t of the cell in Liberty file lib at point p's index moved by how (T S L; = not moved)
proc moved_value {lib m p t how ts es} {
    global cell
    set lk [lib::kids [lindex [lib::groups [lib::kids [lib::read $lib]] library] 0]]
    set cg [lindex [lib::groups $lk cell $cell] 0]
    set g {}
    foreach pin [lib::groups [lib::kids $cg] pin] {
        foreach grp [concat [lib::groups [lib::kids $pin] timing] [lib::groups [lib::kids $pin] internal_power]] {
            set g [concat $g [lib::groups [lib::kids $grp] $t]]
        }
    }
    set tab [lib::table $lk [lindex $g 0]]
    set n1 [llength [dict get $tab index_1]]; set n2 [llength [dict get $tab index_2]]
    lassign [split [dict get $m $p.index] ,] i j
    switch -- $how {
        = { }
        T { lassign [list $j $i] i j }
        S { set i [expr {$n1-1-$i}] }
        L { set j [expr {$n2-1-$j}] }
        default { error "moved point @$how: T, S or L" }
    }
    return [expr {[lib::at $tab $i $j]*([string match *power $t] ? $es : $ts)}]
}
# table -> measurement key (libcheck_run.tcl names its edges by A's edge: X rises with A for a buffer)
set er [expr {$positive ? "rise" : "fall"}]; set ef [expr {$positive ? "fall" : "rise"}]
set tabkey [list cell_rise $er.delay cell_fall $ef.delay rise_transition $er.transition fall_transition $ef.transition rise_power $er.energy fall_power $ef.energy]
set f [open $casesf]; set rows [split [string trim [read $f]] \n]; close $f
# the units of a corner's Liberty: ts (time), cs (capacitance), ls (leakage power), es (energy) in SI
proc units {lib} {
    set lk [lib::kids [lindex [lib::groups [lib::kids [lib::read $lib]] library] 0]]
    set ts [dict get {1ns 1e-9 1ps 1e-12 1us 1e-6} [string map {\" ""} [lib::attr $lk time_unit]]]
    set cu [lib::attr $lk capacitive_load_unit]
    set cs [expr {[lindex $cu 0]*[dict get {pf 1e-12 ff 1e-15} [string tolower [lindex $cu 1]]]}]
    set ls [dict get {1nW 1e-9 1pW 1e-12 1uW 1e-6} [string map {\" ""} [lib::attr $lk leakage_power_unit]]]
    return [list $ts $cs $ls $cs]
}
# one clean copy per corner serves every clean case of it
proc cleaned {corner} {
    global cleaned libs meas outdir
    if {![dict exists $cleaned $corner]} {
        lassign [units [dict get $libs $corner]] ts cs ls es
        dict set cleaned $corner [clean_copy [dict get $libs $corner] [sim::read_kv [dict get $meas $corner]] $outdir/clean_$corner.lib $ts $es $cs $ls]
    }
    return [dict get $cleaned $corner]
}
set cleaned [dict create]
puts "# $gate gate cases ($casesf): modified Liberty copies made now, verdict of one report line each"
set n 0; set bad 0
foreach row $rows {
    if {[string index $row 0] eq "#" || [string trim $row] eq ""} { continue }
    lassign [split $row \t] name corner mod key expect
    set mod [string map [list %IN% $pin_in] $mod]; set key [string map [list %IN% $pin_in] $key]
    set mod0 $mod
    if {!$ratio_cell && [names_ratio_item $mod $key]} {
        puts "case $name $corner \"$mod0\" $key n/a ($cell is not in targets.tcl libcells: no first / last points, no slew_energy_ratio line)"
        continue
    }
    set lib [dict get $libs $corner]; set m [sim::read_kv [dict get $meas $corner]]
    lassign [units $lib] ts cs ls es
    set out $outdir/$name.lib
    set every 0
    if {[lindex $mod 0] eq "every_corner"} { set every 1; set mod [lrange $mod 1 end] }
    set isclean [expr {[lindex $mod 0] eq "clean"}]
    if {$isclean} {
        set mod [lrange $mod 1 end]
        set lib [cleaned $corner]
    }
    # DISTINCT expectation (and ".auto" point)
    if {[lindex $expect 0] eq "DISTINCT"} {
        lassign [string map [list %IN% $pin_in] $expect] - ta tb pk pl
        if {$ta eq "leakage"} {
            set ty leakage
            set a [dict get $m [expr {$pk eq $pin_in ? "leak_A1_W" : "leak_A0_W"}]]
            set b [dict get $m [expr {$pl eq $pin_in ? "leak_A1_W" : "leak_A0_W"}]]
            set slew 0
        } else {
            set ty [dict get $tabtype $ta]
            if {[string match *.auto $key]} {
                set best -1
                foreach k [dict get $m points] {
                    set a [dict get $m $k.[dict get $tabkey $ta]]; set b [dict get $m $k.[dict get $tabkey $tb]]
                    set r [expr {abs($a-$b)/max(abs($a),abs($b))}]
                    if {$r > $best} { set best $r; set pk $k; set pl $k }
                }
                set key [string range $key 0 end-4]$pk
            }
            set a [dict get $m $pk.[dict get $tabkey $ta]]
            if {[string index $pl 0] eq "@"} {
                set b [moved_value $lib $m $pk $tb [string range $pl 1 end] $ts $es]
            } else { set b [dict get $m $pl.[dict get $tabkey $tb]] }
            set slew [dict get $m $pk.slew]
        }
        set lim [tol::limit $ty $a $slew [expr {$ty eq "power" ? [tol::escale $m $pk] : 0}]]
        set expect [expr {abs($a-$b) > $lim ? "FAIL" : "ok"}]
        set note " ($ta $pk [format %.4g $a] vs $tb $pl [format %.4g $b], limit [format %.3g $lim])"
    } else { set note "" }
    set op [lindex $mod 0]
    set measf [dict get $meas $corner]
    switch -- $op {
        none { file copy -force $lib $out }
        meas_set - meas_from - meas_drop {
            file copy -force $lib $out
            if {$op eq "meas_set"} { lassign $mod - mk; set v [join [lrange $mod 2 end] " "] } elseif {$op eq "meas_from"} { lassign $mod - mk src k; set v [expr {[dict get $m $src]*$k}] } else { lassign $mod - mk }
            if {![dict exists $m $mk]} { error "case $name: no $mk in $measf" }
            set fi [open $measf]; set lines [split [read $fi] \n]; close $fi
            set measf $outdir/$name.meas.tsv
            set fo [open $measf w]
            foreach line $lines {
                if {[lindex [split $line] 0] ne $mk} { puts $fo $line } elseif {$op ne "meas_drop"} { puts $fo "$mk $v" }
            }
            close $fo
        }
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
            set lim [tol::limit [dict get $tabtype $t] $v [dict get $m $p.slew] [tol::escale $m $p]]
            lassign [split [dict get $m $p.index] ,] i j
            exec tclsh $here/libmod.tcl $lib $out -cell $cell set_at $t $i $j [expr {($v + $f*$lim)/$sc}]
        }
        pin_meas {
            lassign $mod - a k
            set v [dict get [pin_caps $m] $a]
            exec tclsh $here/libmod.tcl $lib $out -cell $cell pin_attr $pin_in $a [expr {$v*$k/$cs}]
        }
        leak_meas {
            lassign $mod - w k
            set v [dict get $m [expr {$w eq $pin_in ? "leak_A1_W" : "leak_A0_W"}]]
            exec tclsh $here/libmod.tcl $lib $out -cell $cell leak $w [expr {$v*$k/$ls}]
        }
        scale_mid {
            lassign $mod - t k
            lassign [split [dict get $m mid.index] ,] i j
            exec tclsh $here/libmod.tcl $lib $out -cell $cell scale_at $t $i $j $k
        }
        scale_pt - set_pt {
            lassign $mod - t p k
            lassign [split [dict get $m $p.index] ,] i j
            exec tclsh $here/libmod.tcl $lib $out -cell $cell [expr {$op eq "scale_pt" ? "scale_at" : "set_at"}] $t $i $j $k
        }
        swap_pts {
            lassign $mod - t pa pb
            lassign [split [dict get $m $pa.index] ,] i1 j1
            lassign [split [dict get $m $pb.index] ,] i2 j2
            exec tclsh $here/libmod.tcl $lib $out -cell $cell swap_at $t $i1 $j1 $i2 $j2
        }
        swap_col {
            lassign $mod - ta tb p
            lassign [split [dict get $m $p.index] ,] i j
            exec tclsh $here/libmod.tcl $lib $out -cell $cell swap_col $ta $tb $j
        }
        set_ratio {
            lassign $mod - t f
            set ek [dict get $tabkey $t]
            set rm [expr {[dict get $m last.$ek]/[dict get $m first.$ek]}]
            set lim [tol::limit ratio $rm 0]
            # the Liberty's own entry at first (the clean copy's: the measured energy), in Liberty units
            set e0 [expr {[moved_value $lib $m first $t = $ts $es]/$es}]
            lassign [split [dict get $m last.index] ,] i j
            exec tclsh $here/libmod.tcl $lib $out -cell $cell set_at $t $i $j [expr {$e0*($rm + $f*$lim)}]
        }
        file { file copy -force [dict get $libs [lindex $mod 1]] $out }
        default { exec tclsh $here/libmod.tcl $lib $out -cell $cell {*}$mod }
    }
    set rpt $outdir/$name.rpt
    # the checker's corners: this one modified; with every_corner each other one as it is (clean for a clean case)
    set pairs [list $out $measf]
    if {$every} {
        set pairs {}
        dict for {c l} $libs {
            if {$c eq $corner} { lappend pairs $out $measf; continue }
            lappend pairs [expr {$isclean ? [cleaned $c] : $l}] [dict get $meas $c]
        }
    }
    if {$gate eq "resim"} {
        exec tclsh $here/resim_check.tcl $rpt $cell {*}$pairs
    } else {
        exec tclsh $here/libcheck_check.tcl $rpt $cell {*}$pairs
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
