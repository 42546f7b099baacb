# Cases of the sign-off measurement (signoff_meas.tcl, run unchanged) and of the independent check's reader
# (accept_indep.tcl ind::reader, unchanged) on SYNTHETIC waveform tables: each case writes the tables a session
# run writes (a plan.tsv and <condition>.fn.dat, .st.dat with the session's columns, or the independent deck's
# fn.dat / st.dat), with the checked edges of the function run built unequal (delay, kickback, X's level) in a
# known order, measures them with the project's own scripts and judges the figures with the gate's own checker.
# Each case must read back the worst it was built with (the larger delay or reversal, the lower high level, the
# higher low level) and give its expected verdict.
# usage: tclsh meas_cases.tcl <cases.tsv> <outdir>   (prints the report)
# cases.tsv (tab separated): name mode params figure op limit expect
#   mode  cell   the session's tables of a cell -> signoff_meas.tcl -> signoff_check.tcl (the sign-off report);
#                the figure is the report line <condition>.<figure> (its first number), judged `op limit` (in the
#                report's unit): got FAIL when the report fails or the figure misses the limit
#         ref    a kickback reference's tables (node a; the capacitor reference a2 clean) -> signoff_meas.tcl ->
#                kickref_check.tcl: got its RESULT; the figure is the meas key kickref_a_<dir>_V
#         indep  the same edges written twice: the session's tables (params before `|`) through signoff_meas.tcl
#                and the independent deck's (params after `|`) through ind::reader, then accept_indep.tcl check:
#                got its RESULT; the figure is a key both write (tpd_rise_s ...), read on the independent side
#   params (space separated key=v1,v2: the two checked edges of that kind, in time order; unset keys are equal
#   edges): tpd_rise, tpd_fall (s: A 50 % -> X 50 %), kick_rise, kick_fall (A's reversal while X switches, x
#   VDDL), xhigh, xlow (X's level at the end of the two checked windows where X is high / low, V)
#   expect PASS|FAIL
source [file join [file dirname [info script]] sim_common.tcl]
lassign $argv casesf outdir
file mkdir $outdir
set here [file dirname [info script]]

# the condition every case runs at (its window plan from sim::window, as signoff_deck.tcl writes it)
set cond tt_027C_1v80_0v50
set section tt; set temp 27; set vddh 1.8; set vddl 0.5
foreach {k v} [dict get $sim::window $section,$vddl] { set $k $v }
set Tp [expr {max($T, $hold/20.0)}]
# the synthetic chain: A's edge starts lat after its bit, ramps linearly over ramp; X's edge ramps over xramp and
# crosses 50 % of VDDH its delay after A's 50 % crossing
set lat [expr {0.4*$T}]; set ramp [expr {0.04*$T}]; set xramp [expr {0.008*$T}]
set dflt_tpd [expr {0.2*$T}]; set idle_tpd [expr {0.3*$T}]
set cin 2e-15

# the function run's segments {bit length checked}, as signoff_deck.tcl plans them
proc fn_segs {} {
    global T L
    set s {}
    foreach v $sim::preroll { lappend s [list $v $T 0] }
    foreach v $sim::bits { lappend s [list $v $T 1] }
    lappend s [list [lindex $sim::bits end] $L 0]
    return $s
}
proc st_segs {} {
    global Tp hold
    set s {}
    foreach v [lrange $sim::preroll 0 end-1] { lappend s [list $v $Tp 0] }
    lappend s [list [lindex $sim::preroll end] $hold 0]
    foreach v $sim::hold_bits { lappend s [list $v $hold 1] }
    return $s
}
proc param {p key i dflt} {
    if {![dict exists $p $key]} { return $dflt }
    set l [split [dict get $p $key] ,]
    if {[llength $l] != 2} { error "$key: two edges, got [dict get $p $key]" }
    return [lindex $l $i]
}
# knots {t v ...} of A and X over a run of segments; checked edges take the case's figures in order
proc build {segs p} {
    global lat ramp xramp vddl vddh dflt_tpd
    set A [list 0.0 0.0]; set X [list 0.0 0.0]
    set t 0.0; set prev [lindex $segs 0 0]; set xlev 0.0
    set nth(rise) 0; set nth(fall) 0
    foreach s $segs {
        lassign $s v n chk
        if {$v != $prev} {
            set dir [expr {$v ? "rise" : "fall"}]
            set a0 [expr {$prev*$vddl}]; set a1 [expr {$v*$vddl}]
            set ts [expr {$t+$lat}]
            lappend A $ts $a0 [expr {$ts+$ramp}] $a1
            set tA [expr {$ts+0.5*$ramp}]
            if {$chk} {
                set i $nth($dir); incr nth($dir)
                set d [param $p tpd_$dir $i $dflt_tpd]
                set k [param $p kick_$dir $i 0]
                set x1 [expr {$v ? [param $p xhigh $i $vddh] : [param $p xlow $i 0.0]}]
            } else {
                set d $dflt_tpd; set k 0; set x1 [expr {$v*$vddh}]
            }
            set tX [expr {$tA+$d}]
            # X through 50 % of VDDH at tX on a linear ramp from its level to x1
            set f [expr {(0.5*$vddh-$xlev)/($x1-$xlev)}]
            set x0t [expr {$tX-$f*$xramp}]
            lappend X $x0t $xlev [expr {$x0t+$xramp}] $x1
            set xlev $x1
            # A's reversal while X switches: back by k x VDDL and on to its rail again
            if {$k > 0} {
                set back [expr {$v ? $a1-$k*$vddl : $a1+$k*$vddl}]
                lappend A $tX $a1 [expr {$tX+0.2*$ramp}] $back [expr {$tX+1.2*$ramp}] $a1
            }
        }
        set t [expr {$t+$n}]; set prev $v
    }
    lappend A $t [lindex $A end]; lappend X $t [lindex $X end]
    return [list $A $X $t]
}
# value of the knots at t (linear between them)
proc at {k t} {
    set n [expr {[llength $k]/2}]
    if {$t <= [lindex $k 0]} { return [lindex $k 1] }
    for {set i 1} {$i < $n} {incr i} {
        set tb [lindex $k [expr {2*$i}]]
        if {$t <= $tb} {
            set ta [lindex $k [expr {2*$i-2}]]; set ya [lindex $k [expr {2*$i-1}]]; set yb [lindex $k [expr {2*$i+1}]]
            return [expr {$tb == $ta ? $yb : $ya + ($yb-$ya)*($t-$ta)/($tb-$ta)}]
        }
    }
    return [lindex $k end]
}
# slope of the knots just after t
proc slope {k t} {
    set n [expr {[llength $k]/2}]
    for {set i 1} {$i < $n} {incr i} {
        set ta [lindex $k [expr {2*$i-2}]]; set tb [lindex $k [expr {2*$i}]]
        if {$t >= $ta && $t < $tb} { return [expr {([lindex $k [expr {2*$i+1}]]-[lindex $k [expr {2*$i-1}]])/($tb-$ta)}] }
    }
    return 0.0
}
# the sample times: every knot, and for a current column a sample just either side of each knot (the
# derivative of A steps there)
proc times {tend deriv args} {
    set ts {}
    foreach k $args { foreach {t v} $k { lappend ts $t; if {$deriv} { lappend ts [expr {$t-1e-9*$tend}] [expr {$t+1e-9*$tend}] } } }
    set r {}
    foreach t [lsort -real -unique $ts] { if {$t >= 0 && $t <= $tend} { lappend r $t } }
    if {[lindex $r end] < $tend} { lappend r $tend }
    return $r
}
proc write_table {path names rows} {
    set h [open $path w]
    puts $h " [join [lmap n $names {format %-20s $n}] {}]"
    foreach r $rows { puts $h " [join [lmap v $r {format %-20.12e $v}] {}]" }
    close $h
}
proc plan {dir header} {
    global cond section temp vddh vddl T L hold
    set h [open $dir/plan.tsv w]
    puts $h $header
    puts $h "# condition section temp vddh vddl T(s) L(s) hold(s) maxstep_fn maxstep_st fn segments(value,length_s,checked)... st segments..."
    puts $h "$cond $section $temp $vddh $vddl $T $L $hold [expr {$T/[sim::fn_steps $section $vddl]}] [expr {$hold/$sim::static_steps}] fn [join [lmap s [fn_segs] {join $s ,}] { }] st [join [lmap s [st_segs] {join $s ,}] { }]"
    close $h
}
# the session's tables of a cell (suffix _1 as signoff_deck.tcl names DUT 1's nets; charge meters: qa = Cin x V(A),
# qr = the reference capacitor x V(A), supply currents 0); with st also the static run (its idle edges plain)
proc session_cell {dir p st} {
    global cond vddl vddh cin idle_tpd
    file mkdir $dir
    plan $dir "# runs [expr {$st ? "fn,st" : "fn"}] ref 0 positive 1 suffix _1 insupply vddl xsupply vddh kind cell tag synth refnode a"
    lassign [build [fn_segs] $p] A X tend
    set cm $sim::cmeter
    set rows {}
    foreach t [times $tend 0 $A $X] {
        set a [at $A $t]
        lappend rows [list $t $a [at $X $t] $vddh 0 0 [expr {$cin*$a/$cm}] 0 0 [expr {$sim::cref*$a/$cm}]]
    }
    write_table $dir/$cond.fn.dat {time v(a_1) v(x_1) v(y_1) i(vmh_1) i(vml_1) v(qa_1) v(qh_1) v(ql_1) v(qr_1)} $rows
    if {$st} {
        lassign [build [st_segs] [dict create tpd_rise $idle_tpd,$idle_tpd tpd_fall $idle_tpd,$idle_tpd]] A X tend
        set rows {}
        foreach t [times $tend 0 $A $X] { lappend rows [list $t [at $A $t] [at $X $t] 0 0 0 0] }
        write_table $dir/$cond.st.dat {time v(a_1) v(x_1) i(vmh_1) i(vml_1) v(qh_1) v(ql_1)} $rows
    }
}
proc session_ref {dir p node} {
    global cond
    file mkdir $dir
    plan $dir "# runs fn ref 1 positive 1 suffix _6 insupply vddl xsupply vddh kind ref tag ref_$node refnode $node"
    lassign [build [fn_segs] $p] A X tend
    set rows {}
    foreach t [times $tend 0 $A] { lappend rows [list $t [at $A $t] 0 0] }
    write_table $dir/$cond.fn.dat {time v(a_6) v(qa_6) v(qr_6)} $rows
}
# the independent deck's tables (accept_indep.tcl run: fn.dat time A X Ia Ih Il Ir, st.dat time A X Ih Il; the
# ammeter currents Ia = Cin dA/dt, Ir = Cref dA/dt, supplies 0), read by its own ind::reader into indep.tsv
proc indep_tables {dir p} {
    global cin idle_tpd
    file mkdir $dir
    lassign [build [fn_segs] $p] A X tend
    set rows {}
    foreach t [times $tend 1 $A $X] {
        set s [slope $A $t]
        lappend rows [list $t [at $A $t] [at $X $t] [expr {$cin*$s}] 0 0 [expr {$sim::cref*$s}]]
    }
    write_table $dir/fn.dat {time v(a) v(x) i(vma) i(vmh) i(vml) i(vmr)} $rows
    lassign [build [st_segs] [dict create tpd_rise $idle_tpd,$idle_tpd tpd_fall $idle_tpd,$idle_tpd]] A X tend
    set rows {}
    foreach t [times $tend 0 $A $X] { lappend rows [list $t [at $A $t] [at $X $t] 0 0] }
    write_table $dir/st.dat {time v(a) v(x) i(vmh) i(vml)} $rows
}
# ind::reader of accept_indep.tcl, loaded into an interpreter of its own (its command switch at the end is given
# no mode: its usage line and exit are caught there)
proc indep_read {dir} {
    global cond T L hold Tp vddl vddh here
    set i [interp create]
    $i eval [list set ::argv {}]
    $i eval {rename exit __exit; proc exit {args} { return -code error __no_mode__ }; rename puts __puts
             proc puts {args} { if {[lindex $args 0] eq "stderr"} return; __puts {*}$args }}
    catch {$i eval [list source [file join $here accept_indep.tcl]]}
    $i eval {rename puts {}; rename __puts puts}
    set holds {}; set t 0.0
    foreach s [st_segs] { lassign $s v n chk; if {$chk} { lappend holds $t }; set t [expr {$t+$n}] }
    $i eval [list set path $dir/indep.tsv]
    $i eval {set o [open $path w]}
    $i eval [list set head "# independent figures of synthetic tables at $cond (signoff/sim/meas_cases.tcl, ind::reader)\n$cond.va $vddl\n$cond.vx $vddh\n$cond.input_supply vddl"]
    $i eval {puts $o $head}
    $i eval [list set rargs [list $cond $dir $T $L $hold $holds $vddl $vddh $vddh $vddl 1 {} 0]]
    set err ""
    if {[catch {$i eval {ind::reader $o {*}$rargs}} e]} {
        set err $e
        $i eval [list set e $e]
        $i eval {puts $o "error [string map {\n { }} $e]"}
    }
    $i eval {close $o}
    interp delete $i
    return $err
}
proc verdict_of {rpt} {
    set d [sim::read_kv $rpt]
    if {![dict exists $d RESULT]} { return NA }
    return [lindex [dict get $d RESULT] 0]
}
# the worst of the two checked edges the case was built with, for a measurement key
proc built_worst {p key} {
    global vddl vddh dflt_tpd
    switch -glob -- $key {
        tpd_rise_s - tpd_fall_s { set k [string range $key 0 end-2]; set l [list [param $p $k 0 $dflt_tpd] [param $p $k 1 $dflt_tpd]]; return [tcl::mathfunc::max {*}$l] }
        kickback_*_V - kickref_a_*_V { regexp {_(rise|fall)_V$} $key -> d; return [expr {$vddl*max([param $p kick_$d 0 0], [param $p kick_$d 1 0])}] }
        x_high_min_V { return [expr {min([param $p xhigh 0 $vddh], [param $p xhigh 1 $vddh])}] }
        x_low_max_V { return [expr {max([param $p xlow 0 0], [param $p xlow 1 0])}] }
        dcd_s { return [expr {abs([built_worst $p tpd_rise_s]-[built_worst $p tpd_fall_s])}] }
        default { error "no built worst for $key" }
    }
}
# the meas key of a report figure
proc meas_key {fig} {
    switch -- $fig {
        tpd_rise - tpd_fall - dcd { return ${fig}_s }
        kickback_rise - kickback_fall - x_high_min - x_low_max { return ${fig}_V }
        default { return $fig }
    }
}
proc pdict {s} {
    set d [dict create]
    foreach w $s { if {[regexp {^([a-z_]+)=(\S+)$} $w -> k v]} { dict set d $k $v } else { error "param $w" } }
    return $d
}

set f [open $casesf]; set rows [split [string trim [read $f]] \n]; close $f
set wexp [open $outdir/expect.tsv w]
puts $wexp "bits_seq [join $sim::bits {}]\nx_expect [join $sim::bits {}]\nx_expect_hold [join $sim::hold_bits {}]"
close $wexp
puts "# sign-off measurement cases ($casesf): synthetic waveform tables at $cond (T [expr {$T*1e6}] us) through the unchanged"
puts "# signoff_meas.tcl / accept_indep.tcl reader and the gate's checker; each must read the worst it was built with"
set n 0; set bad 0
foreach row $rows {
    if {[string index $row 0] eq "#" || [string trim $row] eq ""} { continue }
    lassign [split $row \t] name mode params fig op limit expect
    set cd $outdir/$name
    file delete -force $cd; file mkdir $cd
    set why {}
    switch -- $mode {
        cell {
            set p [pdict $params]
            session_cell $cd/run $p 0
            exec tclsh $here/signoff_meas.tcl $cd/run $cd/meas.tsv
            exec tclsh $here/signoff_check.tcl $cd/meas.tsv $outdir/expect.tsv $cd/signoff.rpt "synthetic case $name"
            set m [sim::read_kv $cd/meas.tsv]; set r [sim::read_kv $cd/signoff.rpt]
            set key [meas_key $fig]
            set chk [verdict_of $cd/signoff.rpt]
            set v [expr {[dict exists $r $cond.$fig] ? [lindex [dict get $r $cond.$fig] 0] : "NA"}]
            set unit [expr {[dict exists $r $cond.$fig] ? [lindex [dict get $r $cond.$fig] 1] : ""}]
            set met [expr {[string is double -strict $v] && ($op eq "<=" ? $v <= $limit : $v >= $limit)}]
            set got [expr {$chk eq "PASS" && $met ? "PASS" : "FAIL"}]
            set info "sim $chk $fig $v $unit limit $op $limit"
        }
        ref {
            set p [pdict $params]
            session_ref $cd/ref_a $p a
            session_ref $cd/ref_a2 {} a2
            exec tclsh $here/signoff_meas.tcl $cd/ref_a $cd/ref_a.meas.tsv
            exec tclsh $here/signoff_meas.tcl $cd/ref_a2 $cd/ref_a2.meas.tsv
            exec tclsh $here/kickref_check.tcl $cd/kickref.rpt $cd/ref_a.meas.tsv $cd/ref_a2.meas.tsv
            set m [sim::read_kv $cd/ref_a.meas.tsv]
            set key $fig
            set got [verdict_of $cd/kickref.rpt]
            set info "reference limit [expr {$sim::kick_ref_max_frac*100}] % of VDDL"
        }
        indep {
            lassign [split $params |] ps pi
            set ps [pdict $ps]; set p [pdict $pi]
            session_cell $cd/run $ps 1
            exec tclsh $here/signoff_meas.tcl $cd/run $cd/meas.tsv
            indep_tables $cd/indep $p
            set err [indep_read $cd/indep]
            if {$err ne ""} { lappend why "reader: $err" }
            exec tclsh $here/accept_indep.tcl check $cd/meas.tsv $cd/indep/indep.tsv $cd/indep.rpt
            set m [sim::read_kv $cd/indep/indep.tsv]
            set key $fig
            set got [verdict_of $cd/indep.rpt]
            set sm [sim::read_kv $cd/meas.tsv]
            set info "session $fig [expr {[dict exists $sm $cond.$fig] ? [dict get $sm $cond.$fig] : "NA"}] ([built_worst $ps $fig] built)"
        }
        default { error "unknown mode $mode" }
    }
    # the worst the measurement read against the worst the edges were built with
    set want [built_worst $p $key]
    set read [expr {[dict exists $m $cond.$key] ? [dict get $m $cond.$key] : "NA"}]
    if {![string is double -strict $read] || abs($read-$want) > 1e-12 + 1e-5*abs($want)} { lappend why "read $read, built worst $want" }
    set all [expr {[dict exists $m $cond.${key}_all] ? [dict get $m $cond.${key}_all] : ([dict exists $m $cond.[string range $key 0 end-2]_all] ? [dict get $m $cond.[string range $key 0 end-2]_all] : "-")}]
    if {$got ne $expect} { lappend why "gave $got" }
    incr n
    if {[llength $why]} { incr bad }
    puts "case $name $mode $key read [format %.6g $read] built [format %.6g $want] edges $all ($params): $info expect $expect got $got [expr {[llength $why] ? "WRONG [join $why {; }]" : "right"}]"
}
if {$n == 0} { puts "RESULT FAIL no cases" } elseif {$bad} { puts "RESULT FAIL $bad of $n cases wrong" } else { puts "RESULT PASS $n cases" }
