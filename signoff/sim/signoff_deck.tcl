# Writes a sign-off session: ONE ngspice session (session.sp) holding every device under test (DUT) side by
# side, each behind its own 20-inverter driver chain, all driven by the same bit source (one toggle rate) and
# loaded alike (5 fF + one hd inv_1 receiver on the output's own supply). The session sources one circuit per
# model section, VDDL and input level (the model section is a .lib choice, so it needs its own circuit; the DUTs
# whose input chain runs on VDDH are a circuit of their own, <section>_<vddl>_vddh.cir, so that only they pay for
# the time points their chain's sub-ns edges need) and runs it at every sign-off temperature (option temp): per condition a function run (bit pattern through the chains,
# fine steps) and a static run (long holds, coarse steps). Each DUT writes its own waveform tables into its
# own folder (<outdir>/<tag>/<condition>.fn.dat, .st.dat) with a plan.tsv for signoff_meas.tcl.
# usage: tclsh signoff_deck.tcl <chain.sp> <outdir> [-conds c1,c2] [-runs fn|fn,st] <dut>...
#   <dut> is one of
#     cell:<cell>:<netlist>   a cell of the library list; pins mapped by the roles of its spec
#                             (cells/<family>/spec.tcl), its chain on the supply of its input's level
#     kit:<name>:<netlist>    a kit cell of signoff/sim/kitcells.tcl (pin map and supplies there); netlist =
#                             the local copy that kitcells.tcl writes from the kit's own spice view
#     ref:none                kickback reference: the chain alone, nothing on A
#     ref:cap                 kickback reference: the chain into a plain capacitor of sim::kick_ref_cap
#   -conds   only these conditions (default: every sign-off condition)
#   -runs    fn = function runs only (no static run), default fn,st (references: function runs only)
# DUT k's nets carry the suffix _k (a_k, x_k, ...); its plan.tsv names the suffix, which signoff_meas.tcl strips.
source [file join [file dirname [info script]] sim_common.tcl]
source [file join [file dirname [info script]] kitcells.tcl]
set opts [lassign $argv chain outdir]
set only {}; set runs {fn st}; set duts {}
while {[llength $opts]} {
    set opts [lassign $opts o]
    switch -glob -- $o {
        -conds { set opts [lassign $opts v]; set only [split $v ,] }
        -runs  { set opts [lassign $opts v]; set runs [split $v ,] }
        cell:* - kit:* - ref:* { lappend duts $o }
        default { error "signoff_deck.tcl: unknown argument $o" }
    }
}
if {![llength $duts]} { error "signoff_deck.tcl: no device under test" }
file mkdir $outdir
set chain [file normalize $chain]
set spicelib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
set hdspice  $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

# the chain subckt (char/vddl_chain.sp): map its pins by name; sup = the chain's supply net
set cpins [sim::subckt_pins $chain vddl_chain20]
proc chain_nets {in out sup} {
    global cpins
    set m [dict create]
    foreach p $cpins {
        switch -regexp -- [string tolower $p] {
            {^(in|a|i|in0)$}            { dict set m [string toupper $p] $in }
            {^(out|y|x|z|o|out20)$}     { dict set m [string toupper $p] $out }
            {^(vddl|vdd|vpwr|vpb|vccl)$} { dict set m [string toupper $p] $sup }
            {^(vgnd|gnd|vss|vnb|0)$}    { dict set m [string toupper $p] 0 }
        }
    }
    return [sim::connect $cpins $m]
}

# --- the DUTs: tag, kind, the lines of its bench (nets suffixed _k), its plan header
set benches {}; set includes {}
set k 0
foreach d $duts {
    incr k
    set parts [split $d :]
    set kind [lindex $parts 0]; set name [lindex $parts 1]; set net [join [lrange $parts 2 end] :]
    set s _$k
    set lines {}
    # input supply (the chain's) and output supply (the receiver's and the swing's), as vddl/vddh
    switch -- $kind {
        cell {
            set net [file normalize $net]
            lappend includes $net
            set tag $name
            set insup [sim::level_role $name [sim::pin $name input] input_level]
            set xsup [sim::level_role $name [sim::pin $name output] output_power]
            set positive [sim::positive $name]
            set pins [sim::subckt_pins $net $name]
            set dut [sim::connect $pins [sim::benchmap $name [dict create input a$s output x$s vddl vddlc$s vddh vddhc$s gnd 0]]]
            lappend lines "Xdut$s $dut $name"
        }
        kit {
            set net [file normalize $net]
            lappend includes $net
            set tag [kit::tag $name]
            set insup [kit::get $name input_supply]; set xsup [kit::get $name output_supply]
            set positive 1
            set pins [sim::subckt_pins $net $name]
            set nets [dict create a a$s x x$s vddl vddlc$s vddh vddhc$s gnd 0]
            set dut [sim::connect $pins [dict map {p r} [kit::get $name pins] {dict get $nets $r}]]
            lappend lines "Xdut$s $dut $name"
        }
        ref {
            set tag ref_$name
            set insup vddl; set xsup vddh; set positive 1
            if {$name eq "cap"} { lappend lines "Ca$s a$s 0 $sim::kick_ref_cap" } elseif {$name ne "none"} { error "ref:$name: none or cap" }
        }
        default { error "signoff_deck.tcl: unknown kind in $d" }
    }
    # the chain: its input is the ideal bit source at its own supply's level
    set cin [expr {$insup eq "vddl" ? "cin" : "cinh"}]
    set lines [linsert $lines 0 "* DUT $k: $d (input chain on [string toupper $insup], output on [string toupper $xsup])" \
        "Xchain$s [chain_nets $cin ach$s $insup] vddl_chain20" \
        "* charge meters: 0 V source, its current integrated on 1 pF (V = Q/1pF)" \
        "Vma$s ach$s a$s 0\nFqa$s 0 qa$s Vma$s 1\nCqa$s qa$s 0 $sim::cmeter" \
        "Vmh$s vddh vddhc$s 0\nFqh$s 0 qh$s Vmh$s 1\nCqh$s qh$s 0 $sim::cmeter" \
        "Vml$s vddl vddlc$s 0\nFql$s 0 ql$s Vml$s 1\nCql$s ql$s 0 $sim::cmeter" \
        "* reference capacitor on a copy of V(A): the meter must read it back" \
        "Eref$s ref$s 0 a$s 0 1\nVmr$s ref$s refc$s 0\nCref$s refc$s 0 $sim::cref\nFqr$s 0 qr$s Vmr$s 1\nCqr$s qr$s 0 $sim::cmeter"]
    if {$kind in {cell kit}} {
        lappend lines "* load: 5 fF and one hd inv_1 receiver on its own supply at the output's level" \
            "Cl$s x$s 0 $sim::cload" "Xrcv$s x$s 0 0 ${xsup}r ${xsup}r y$s sky130_fd_sc_hd__inv_1"
    }
    lappend benches [list $tag $kind $s $insup $xsup $positive [join $lines \n]]
}
set includes [lsort -unique $includes]
# the circuits of a condition: the DUTs behind a VDDL chain, and those behind a VDDH chain (a VDDH -> VDDL cell,
# whose chain's ns edges need the breakpoints of sim::fast_bp_*): {file suffix, fast, benches} each, if any
set groups {}
foreach {sfx lvl} {"" vddl _vddh vddh} {
    set gb [lmap b $benches { expr {([lindex $b 3] eq "vddh") == ($lvl eq "vddh") ? $b : [continue]} }]
    if {[llength $gb]} { lappend groups [list $sfx [expr {$lvl eq "vddh"}] $gb] }
}

# pwl text of a breakpoints-only source: a corner at every time of the list (sorted; points closer than 1 ps to
# the previous one merged), ending at tend
proc bp_pwl {times tend} {
    set bpl "0 0"; set bv 0; set nbp 0; set tp 0.0
    foreach t [lsort -real $times] {
        if {$t - $tp < 1e-12} continue
        set bv [expr {1-$bv}]; set tp $t
        append bpl [format " %.12e %d" $t $bv]
        if {[incr nbp] % 6 == 0} { append bpl "\n+" }
    }
    append bpl [format " %.12e 0" [expr {max($tend, $tp + 1e-12)}]]
    return $bpl
}
# pwl text for a list of segments {value length_s checked}, edge of the ideal source `edge` s
proc pwl_of {segs edge} {
    set pwl "0 0"; set t 0.0; set prev 0
    foreach s $segs {
        lassign $s v n
        if {$v != $prev} { append pwl [format " %.9e %d %.9e %d" $t $prev [expr {$t+$edge}] $v] }
        set prev $v
        set t [expr {$t + $n}]
    }
    append pwl [format " %.9e %d" $t $prev]
    return [list $pwl $t]
}
# the session lines that start one run of a condition (what: function | static; sel: the bit source it takes;
# tmax the max step, tstop the stop time) on channel ch; returns the condition's name
proc run_head {ch section temp vddl what sel tmax tstop} {
    set cond [sim::condname $section $temp $corners::vddh_nom $vddl]
    set sp [dict get [sim::speeds $section] pfet]; set sn [dict get [sim::speeds $section] nfet]
    puts $ch "echo \"condition $cond section $section nfet $sn pfet $sp: $what run\""
    puts $ch "option temp=$temp [join [lmap {k v} [dict get $sim::run_tol $what] {string cat $k = $v}]]"
    puts $ch "alter vsel dc=$sel"
    puts $ch [format "tran %.6e %.6e 0 %.6e" $tmax $tstop $tmax]
    return $cond
}
set session [open $outdir/session.sp w]
puts $session "* sign-off session: [llength $duts] devices side by side in one ngspice session (generated by signoff/sim/signoff_deck.tcl)"
foreach b $benches { puts $session "*   [lindex $b 0] ([lindex $b 1])" }
puts $session ".control"
puts $session "set wr_singlescale\nset wr_vecnames\noption numdgt=12"
set plans [dict create]
foreach b $benches {
    lassign $b tag kind s insup xsup positive
    file mkdir $outdir/$tag
    set p [open $outdir/$tag/plan.tsv w]
    set r [expr {$kind eq "ref" ? "fn" : [join $runs ,]}]
    set refnode [expr {$tag eq "ref_cap" ? "a2" : "a"}]
    puts $p "# runs $r ref [expr {$kind eq "ref"}] positive $positive suffix $s insupply $insup xsupply $xsup kind $kind tag $tag refnode $refnode"
    puts $p "# condition section temp vddh vddl T(s) L(s) hold(s) maxstep_fn maxstep_st fn segments(value,length_s,checked)... st segments..."
    dict set plans $tag $p
}
foreach section $corners::signoff_sections {
    foreach vddl $corners::signoff_vddl {
        set want {}
        foreach temp $corners::signoff_temps {
            set cond [sim::condname $section $temp $corners::vddh_nom $vddl]
            if {![llength $only] || $cond in $only} { lappend want $temp }
        }
        if {![llength $want]} { continue }
        foreach {k v} [dict get $sim::window $section,$vddl] { set $k $v }
        set edge [expr {$T*$sim::input_edge_frac}]
        # run 1: function (fine steps)
        set fsegs {}
        foreach v $sim::preroll { lappend fsegs [list $v $T 0] }
        foreach v $sim::bits    { lappend fsegs [list $v $T 1] }
        lappend fsegs [list [lindex $sim::bits end] $L 0]
        lassign [pwl_of $fsegs $edge] fpwl ftstop
        set ftmax [expr {$T/[sim::fn_steps $section $vddl]}]
        # run 2: static holds (coarse steps)
        set Tp [expr {max($T, $hold/20.0)}]
        set ssegs {}
        foreach v [lrange $sim::preroll 0 end-1] { lappend ssegs [list $v $Tp 0] }
        lappend ssegs [list [lindex $sim::preroll end] $hold 0]
        foreach v $sim::hold_bits { lappend ssegs [list $v $hold 1] }
        lassign [pwl_of $ssegs $edge] spwl ststop
        set stmax [expr {$hold/$sim::static_steps}]
        # dense breakpoints over the slow-cycle edges (the starts of the two holds, L + idle_windows x T each)
        set bpts {}
        set tseg 0.0
        foreach s [lrange $ssegs 0 end-[llength $sim::hold_bits]] { set tseg [expr {$tseg+[lindex $s 1]}] }
        set hstarts {}
        foreach h [lrange $ssegs end-[expr {[llength $sim::hold_bits]-1}] end] {
            lappend hstarts $tseg
            set d [expr {$T/$sim::dense_steps}]
            set n [expr {int(ceil(($L+$sim::idle_windows*$T)/$d))}]
            for {set m 1} {$m <= $n} {incr m} { lappend bpts [expr {$tseg+$m*$d}] }
            set tseg [expr {$tseg+[lindex $h 1]}]
        }
        # one circuit per input level (groups): the DUTs behind VDDL chains, those behind VDDH chains
        foreach grp $groups {
            lassign $grp sfx fast gbenches
            set gtags [lmap b $gbenches {lindex $b 0}]
            set anyst [expr {"st" in $runs && [llength [lsearch -all -not -index 1 $gbenches ref]]}]
            set gbpts $bpts
            # a DUT whose input chain runs on VDDH: the chain's sub-ns edge resolved (sim::fast_bp_*) after every bit
            # edge of the function run (their own source, Vbpf: flattened before the static runs, whose quiet first
            # window they would only fill) and after the static run's hold edges
            set fbpts {}
            if {$fast} {
                set te {}; set t 0.0; set pv 0
                foreach s $fsegs { lassign $s v n; if {$v != $pv} { lappend te $t }; set pv $v; set t [expr {$t+$n}] }
                foreach t0 [concat $te $hstarts] {
                    set into [expr {$t0 in $hstarts ? "gbpts" : "fbpts"}]
                    set t1 [expr {$t0 + $edge + $sim::fast_bp_tail}]
                    for {set t [expr {$t0 + $sim::fast_bp_from*$edge}]} {$t <= $t1} {set t [expr {$t + $sim::fast_bp_step}]} { lappend $into $t }
                    set ds [expr {$T/$sim::fast_settle_steps}]
                    for {set t [expr {$t1 + $ds}]} {$t <= $t0 + $sim::fast_settle_frac*$T} {set t [expr {$t + $ds}]} { lappend $into $t }
                }
            }
            set bpl [bp_pwl $gbpts [expr {$tseg+$sim::idle_windows*$T}]]
            set bpfl [bp_pwl $fbpts $ftstop]
            set cir ${section}_[sim::vname $vddl]$sfx.cir
            set f [open $outdir/$cir w]
            puts $f "* sign-off circuit: section $section ([sim::speeds $section]), VDDL $vddl V, VDDH $corners::vddh_nom V, [llength $gbenches] devices"
            puts $f ".lib $spicelib $section"
            puts $f ".include $chain"
            # the receiver inv_1: from the kit's spice view, or from the kit copy when a kit cell is in the session
            if {![llength [lsearch -all -index 1 $benches kit]]} { puts $f ".include $hdspice" }
            foreach n $includes { puts $f ".include $n" }
            puts $f $sim::options
            puts $f "VH vddh 0 $corners::vddh_nom\nVL vddl 0 $vddl"
            puts $f "* the receivers' own supplies (their current is no DUT's)\nVHR vddhr 0 $corners::vddh_nom\nVLR vddlr 0 $vddl"
            puts $f "* ideal bits (0/1) -> chain inputs at VDDL (cin) and VDDH (cinh) level; sel = 1: function run bits, 0: static run bits"
            puts $f "Vfn bfn 0 pwl($fpwl)\nVst bst 0 pwl($spwl)\nVsel sel 0 1"
            puts $f "Bin cin 0 V=v(vddl)*(v(sel)*v(bfn)+(1-v(sel))*v(bst))"
            puts $f "Binh cinh 0 V=v(vddh)*(v(sel)*v(bfn)+(1-v(sel))*v(bst))"
            puts $f "* breakpoints only: every corner of this source is a time point of the static run's slow cycle"
            puts $f "Vbp bp 0 pwl($bpl)\nRbp bp 0 1k"
            if {$fast} { puts $f "* breakpoints only: the function run's VDDH chain edges (flattened before the static runs)\nVbpf bpf 0 pwl($bpfl)\nRbpf bpf 0 1k" }
            set ics {}
            foreach b $gbenches {
                puts $f [lindex $b 6]
                set s [lindex $b 2]
                lappend ics "v(qa$s)=0 v(qh$s)=0 v(ql$s)=0 v(qr$s)=0"
            }
            puts $f ".ic [join $ics "\n+ "]"
            puts $f ".end"
            close $f
            puts $session "source $cir"
            # the function runs of every temperature first, then the static runs (each tran starts from its own
            # operating point: the order changes no result; Vbpf's breakpoints are the function runs' only)
            foreach temp $want {
                set cond [run_head $session $section $temp $vddl function 1 $ftmax $ftstop]
                foreach b $gbenches {
                    lassign $b tag kind s
                    if {$kind eq "ref"} {
                        puts $session "wrdata $tag/$cond.fn.dat v(a$s) v(qa$s) v(qr$s)"
                    } else {
                        puts $session "wrdata $tag/$cond.fn.dat v(a$s) v(x$s) v(y$s) i(vmh$s) i(vml$s) v(qa$s) v(qh$s) v(ql$s) v(qr$s)"
                    }
                }
                puts $session "destroy all"
                foreach tag $gtags {
                    puts [dict get $plans $tag] "$cond $section $temp $corners::vddh_nom $vddl $T $L $hold $ftmax $stmax fn [join [lmap s $fsegs {join $s ,}] { }] st [join [lmap s $ssegs {join $s ,}] { }]"
                }
            }
            if {$anyst} {
                if {$fast} { puts $session "alter @vbpf\[pwl\] = \[ 0 0 1 0 \]" }
                foreach temp $want {
                    set cond [run_head $session $section $temp $vddl static 0 $stmax $ststop]
                    foreach b $gbenches {
                        lassign $b tag kind s
                        if {$kind ne "ref"} { puts $session "wrdata $tag/$cond.st.dat v(a$s) v(x$s) i(vmh$s) i(vml$s) v(qh$s) v(ql$s)" }
                    }
                    puts $session "destroy all"
                }
            }
            puts $session "remcirc"
        }
    }
}
puts $session "echo session-done\nquit\n.endc\n.end"
close $session
dict for {tag p} $plans { close $p }
