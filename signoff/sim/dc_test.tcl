# The stated DC tests (gate.reduced_swing: a cell with no logic gets a DC test instead of the sign-off sim), on
# the extraction, at tt 27 C, VDDH 1.8 V, VDDL at each sign-off VDDL (tech/corners.tcl), one ngspice run per test:
#   tap <tap> <outdir>      a well tap (spec `kind welltap`): (1) its own extraction with VDDL, VDDH, VGND applied:
#                           no current from any supply above dc::tap_leak (its supplies share no path); (2) a
#                           region row <tap> | <every listed region cell with logic> | <tap> MY, assembled from the
#                           cells' own .mag and extracted flat by Magic, every VDDL/VDDH/VGND pin on its supply (as
#                           the router ties them) and no body pin tied by the bench: every pfet's body within
#                           dc::well_mv of VDDL (the tap ties the band), no VDDH current above dc::tap_leak and the
#                           row's VDDL current within dc::tap_leak of the same cells' own (their bodies tied by the
#                           bench), each input state. Its damaged rows (the tap's VDDL ntap contacts removed: all of
#                           them, and one of them: just inside) run the same test.
#   off <cell> <outdir>     a VDDL-powered cell with a VDDH input (spec input_level / output_power): the VDDH side
#                           off (VDDH = 0): the input held at 0 V, and the input driven by an hd inv_1 whose VPWR is
#                           0 V (its input at 0 V): X within dc::off_x_frac of VDDL from 0 and no VDDL current above
#                           dc::off_leak (no crowbar)
#   cases <cases.tsv> <meas.tsv> <outdir>   the checker on edited copies of a measurement (just past / inside)
#   cells tap|row|off       the cells each test runs for (signoff/sim.mk)
# Each test writes <outdir>/meas.tsv (figures) and <outdir>/dc.rpt (verdicts, RESULT PASS|FAIL).
source [file join [file dirname [info script]] sim_common.tcl]

namespace eval dc {
    variable top [file normalize [file join [file dirname [info script]] .. ..]]
    variable section tt
    variable temp 27
    variable tap_leak 1e-12      ;# A: a tap adds no supply-to-supply current above 1 pA (a row of 28 um, a tap pitch)
    variable well_mv 1.0         ;# mV: every pfet body of the row within 1 mV of VDDL (a floating band settles where
                                 ;# its junction leakages balance, tens of mV off)
    variable off_x_frac 0.10     ;# VDDH off: X within 10 % of VDDL from 0 (X defined: issue 7 item 3)
    variable off_leak 100e-12    ;# A: VDDH off: no crowbar above 100 pA from VDDL (issue 7 item 3)
}

proc dc::slurp {p} { set h [open $p]; set t [read $h]; close $h; return $t }
proc dc::spit {p t} { set h [open $p w]; puts -nonewline $h $t; close $h }
proc dc::header {} {
    variable section; variable temp
    return ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $section\n$sim::options\n.temp $temp\n"
}
# ngspice in dir on deck; returns the log
proc dc::run {dir deck} {
    file copy -force [file join $dc::top tech spiceinit] $dir/.spiceinit
    catch {exec sh -c "cd $dir && OMP_NUM_THREADS=1 ngspice -b $deck > [file rootname $deck].log 2>&1"}
    return [slurp $dir/[file rootname $deck].log]
}
# ---- the region row: .mag of <tap> | cells | <tap> MY from FIXED_BBOX widths; Magic flattens and extracts it
proc dc::bbox {mag} {
    if {![regexp -line {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} [slurp $mag] -> x0 y0 x1 y1]} { error "no FIXED_BBOX in $mag" }
    return [list $x0 $y0 $x1 $y1]
}
# writes <dir>/<name>.mag (the row) beside copies of the cells' .mag; returns the instance names
proc dc::row_mag {dir name tap cells} {
    file mkdir $dir
    set mag "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    set x 0; set insts {}
    set n [dict create]
    set seq [concat [list [list $tap R0]] [lmap c $cells {list $c R0}] [list [list $tap MY]]]
    foreach e $seq {
        lassign $e c o
        set src [file join $dc::top build cells $c $c.mag]
        if {![file exists $dir/$c.mag]} { file copy -force $src $dir/$c.mag }
        lassign [bbox $src] x0 y0 x1 y1
        set w [expr {$x1 - $x0}]
        dict incr n $c 0
        set inst ${c}_[dict get $n $c]; dict incr n $c
        set tr [expr {$o eq "MY" ? "-1 0 [expr {$x + $w}] 0 1 0" : "1 0 $x 0 1 0"}]
        append mag "use $c $inst\ntimestamp 0\ntransform $tr\nbox $x0 $y0 $x1 $y1\n"
        lappend insts $inst
        set x [expr {$x + $w}]
    }
    append mag "<< end >>\n"
    spit $dir/$name.mag $mag
    return $insts
}
# the tap's copy in dir with its VDDL ntap contacts (nsubdiffcont) cut: all of them, or all but `keep`. Only the
# cut goes: its area stays ntap diffusion and local interconnect (as a contact erased from the tap, not the tap)
proc dc::cut_ntap {dir tap keep} {
    set lines [split [slurp $dir/$tap.mag] \n]
    set kept 0; set cuts {}; set in 0; set mid {}
    foreach l $lines {
        if {[string match "<< *" $l]} { set in [expr {$l eq "<< nsubdiffcont >>"}] }
        if {$in && [string match "rect *" $l]} {
            if {$kept < $keep} { incr kept; lappend mid $l } else { lappend cuts $l }
            continue
        }
        lappend mid $l
    }
    if {![llength $cuts]} { error "$tap: no VDDL ntap contact to cut" }
    set out {}
    foreach l $mid {
        lappend out $l
        if {$l in {"<< nsubdiff >>" "<< locali >>"}} { foreach c $cuts { lappend out $c } }
    }
    if {[llength $out] != [llength $mid] + 2*[llength $cuts]} { error "$tap: no nsubdiff or locali section to keep the cut's area in" }
    spit $dir/$tap.mag [join $out \n]
    return [llength $cuts]
}
# Magic: flatten the row and extract it (ext2spice lvs: devices and nets); returns {spice ext}
proc dc::extract_flat {dir name} {
    set s "load $name\nflatten ${name}_flat\nload ${name}_flat\nselect top cell\nextract path $dir\nextract all\n"
    append s "cd $dir\next2spice lvs\next2spice -o ${name}_flat.spice\nputs \"dc_test: extracted\"\nquit -noprompt\n"
    spit $dir/extract.tcl $s
    catch {exec sh -c "cd $dir && magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl > extract.log 2>&1 < /dev/null"}
    if {![file exists $dir/${name}_flat.spice] || ![file exists $dir/${name}_flat.ext]} { error "Magic did not extract $dir/$name (extract.log)" }
    return [list $dir/${name}_flat.spice $dir/${name}_flat.ext]
}
# nets of the flat extraction: dict net -> aliases (instance.pin names: the node's own and its equiv lines)
proc dc::aliases {ext} {
    set a [dict create]
    foreach l [split [slurp $ext] \n] {
        if {[regexp {^(node|substrate) "([^"]+)"} $l -> - n]} { dict lappend a $n $n }
        if {[regexp {^equiv "([^"]+)" "([^"]+)"} $l -> n m]} { dict lappend a $n $m }
    }
    return $a
}
# the bench net of each extracted net: a supply pin on it puts it on that supply (two supplies: a short, an
# error), an input pin on the input node, an output pin on its own node; body pins are NOT tied (the taps must)
proc dc::row_nets {aliases} {
    set map [dict create]
    dict for {net al} $aliases {
        set on {}
        foreach x $al {
            if {![regexp {^(.+)_(\d+)\.([^.]+)$} $x -> cell k pin]} continue
            if {![dict exists [lib::spec $cell roles] $pin]} continue
            set ro [dict get [lib::spec $cell roles] $pin]
            switch -- $ro {
                vddl { lappend on vddl } vddh { lappend on vddh } gnd { lappend on 0 }
                input { lappend on in_${cell}_$k } output { lappend on out_${cell}_$k }
            }
        }
        set on [lsort -unique $on]
        if {[llength $on] > 1} { error "net $net joins [join $on { and }]: a short in the row" }
        dict set map $net [expr {[llength $on] ? [lindex $on 0] : "n_[regsub -all {[^A-Za-z0-9_]} $net _]"}]
    }
    return $map
}

# ---- test 1: a well tap (its own extraction, and its region rows with every listed region cell with logic), in
# one ngspice deck: the tap alone, each row (its own supply meters, nets prefixed by the row's name) and the row's
# logic cells alone (their bodies tied by the bench), one operating point per sign-off VDDL and input state
proc dc::tap {tap outdir} {
    file mkdir $outdir
    set logic [lmap c [lib::region] { expr {$c in [lib::logic] ? $c : [continue]} }]
    set nt [ntaps_of $tap]
    if {$nt < 2} { error "$tap has $nt VDDL ntap contact(s): the just-inside row (one cut, one left) needs two" }
    set m [dict create tap $tap row_cells [join $logic ,] ntap_contacts $nt]
    set incl {}; set lines {}; set ins {}; set prints {}
    # (1) the tap alone, its supplies metered
    set net [file join $dc::top build signoff ext $tap.spice]
    lappend incl ".include $net"
    set roles [lib::spec $tap roles]
    set conn [lmap p [sim::subckt_pins $net $tap] { dict get {vddl t_vddl vddh t_vddh gnd t_vgnd} [dict get $roles $p] }]
    lappend lines "Vtml vl t_vddl 0" "Vtmh vh t_vddh 0" "Vtmg 0 t_vgnd 0" "XT $conn $tap"
    lappend prints i(vtml) i(vtmh) i(vtmg)
    # (2) the region rows: intact, one ntap contact of the tap cut (just inside), every one cut (the fault)
    set rows {}
    foreach {r keep} [list row 0 row_one [expr {$nt - 1}] row_none 0] {
        set dir $outdir/$r
        file delete -force $dir
        set insts [row_mag $dir $r $tap $logic]
        if {$r ne "row"} { dict set m $r.contacts_cut [cut_ntap $dir $tap $keep] }
        dict set m $r.instances [join $insts ,]
        if {[catch {row_parts $dir $r $logic} parts]} { dict set m $r.error [string map {\n { }} $parts]; continue }
        lappend rows $r
        dict set W $r [dict get $parts wells]
        dict set m $r.wells [join [dict get $parts wells] ,]
        lappend lines "V${r}_ml vl ${r}_vddl 0" "V${r}_mh vh ${r}_vddh 0" {*}[dict get $parts lines]
        lappend ins {*}[dict get $parts ins]
        lappend prints i(v${r}_ml) i(v${r}_mh) {*}[lmap w [dict get $parts wells] {string cat v( $w )}]
    }
    # (3) the same cells alone, bodies tied by the bench (spec body), their own supplies metered
    foreach c $logic {
        set cn [file join $dc::top build signoff ext $c.spice]
        lappend incl ".include $cn"
        set ro [lib::spec $c roles]
        set conn {}
        foreach p [sim::subckt_pins $cn $c] {
            set x [dict get $ro $p]
            if {$x in {nwell pwell}} { set x [sim::body_role $c $p] }
            lappend conn [dict get [dict create vddl a_vddl vddh a_vddh gnd 0 input a_in_${c}_0 output a_out_$c] $x]
        }
        lappend lines "XA_$c [join $conn] $c"
        lappend ins a_in_${c}_0
    }
    lappend lines "Vaml vl a_vddl 0" "Vamh vh a_vddh 0"
    lappend prints i(vaml) i(vamh)
    # every input at its own level (its spec's input_level) when sel = 1, at 0 V when sel = 0
    set k 0
    foreach n [lsort -unique $ins] {
        regexp {in_(.+)_\d+$} $n -> c
        set lv [dict get {vddl vl vddh vh} [sim::level_role $c [sim::pin $c input] input_level]]
        lappend lines "B[incr k] $n 0 V=v(sel)*v($lv)"
    }
    set d "* DC test of well tap $tap: alone, region rows [join $rows {, }] (flat extractions) and their cells alone (signoff/sim/dc_test.tcl)\n"
    append d "[header][join $incl \n]\nVL vl 0 0.3\nVH vh 0 $corners::vddh_nom\nVsel sel 0 0\n[join $lines \n]\n.control\n"
    set nops 0
    foreach v $corners::signoff_vddl {
        foreach st {0 1} {
            append d "alter VL dc=$v\nalter Vsel dc=$st\nop\n"
            foreach x $prints { append d "print $x\n" }
            append d "echo dc_op_done\n"
            incr nops
        }
    }
    append d "quit\n.endc\n.end\n"
    spit $outdir/dc.sp $d
    set ops [printed_all [run $outdir dc.sp]]
    if {[llength $ops] < $nops} { error "ngspice gave [llength $ops] of $nops operating points ($outdir/dc.log)" }
    set i 0
    foreach v $corners::signoff_vddl {
        foreach st {0 1} {
            set o [lindex $ops $i]; incr i
            set vn [sim::vname $v]
            if {$st == 0} { foreach s {vtml vtmh vtmg} n {vddl vddh vgnd} { dict set m alone.$vn.i_${n}_A [dict get $o i($s)] } }
            foreach r $rows {
                set p $r.$vn.A$st
                dict set m $p.i_vddl_A [dict get $o i(v${r}_ml)]
                dict set m $p.i_vddh_A [dict get $o i(v${r}_mh)]
                dict set m $p.i_vddl_own_A [dict get $o i(vaml)]
                dict set m $p.i_vddh_own_A [dict get $o i(vamh)]
                set worst 0.0
                foreach w [dict get $W $r] { set off [expr {abs([dict get $o [string tolower v($w)]] - $v)}]; if {$off > $worst} { set worst $off } }
                dict set m $p.well_off_V $worst
            }
        }
    }
    return $m
}
# the number of VDDL ntap contacts in the tap's layout
proc dc::ntaps_of {tap} {
    set n 0; set in 0
    foreach l [split [slurp [file join $dc::top build cells $tap $tap.mag]] \n] {
        if {[string match "<< *" $l]} { set in [expr {$l eq "<< nsubdiffcont >>"}] }
        if {$in && [string match "rect *" $l]} { incr n }
    }
    return $n
}
# print lines of each op, in order: list of dicts
proc dc::printed_all {log} {
    set r {}; set cur [dict create]
    foreach l [split $log \n] {
        if {[string match "*dc_op_done*" $l]} { lappend r $cur; set cur [dict create]; continue }
        if {[regexp {^(\S+)\s+=\s+(\S+)} $l -> k v]} { dict set cur [string tolower $k] $v }
    }
    if {[dict size $cur]} { lappend r $cur }
    return $r
}
# one region row's part of the deck: its flat extraction's devices with the nets on the bench (prefix <name>_:
# supplies <name>_vddl / <name>_vddh (the row's meters), inputs <name>_in_<cell>_<k>, other nets apart); returns
# dict lines, wells (every pfet's body net), ins (the input nets)
proc dc::row_parts {dir name logic} {
    lassign [extract_flat $dir $name] sp ext
    set map [row_nets [aliases $ext]]
    set lines {}; set wells {}
    set txt [regsub -all {\n\+} [slurp $sp] " "]
    foreach l [split $txt \n] {
        if {![regexp {^X\S*\s} $l]} continue
        set w [split [regsub -all {\s+} [string trim $l] " "] " "]
        lassign $w nm d g s b model
        set nets [lmap n [list $d $g $s $b] {
            set x [expr {[dict exists $map $n] ? [dict get $map $n] : "n_[regsub -all {[^A-Za-z0-9_]} $n _]"}]
            expr {$x eq "0" ? 0 : "${name}_$x"}
        }]
        if {[string match *pfet* $model]} { lappend wells [lindex $nets 3] }
        lappend lines "X${name}_$nm [join $nets] [join [lrange $w 5 end]]"
    }
    if {![llength $wells]} { error "no pfet in the row: nothing to test the band on" }
    set ins [lsort -unique [lmap n [dict values $map] { expr {[string match in_* $n] ? "${name}_$n" : [continue]} }]]
    return [dict create lines $lines wells [lsort -unique $wells] ins $ins]
}

# ---- test 2: the VDDH side off, at a VDDL-powered cell with a VDDH input
proc dc::off {cell outdir} {
    file mkdir $outdir
    set net [file join $dc::top build signoff ext $cell.spice]
    set ro [lib::spec $cell roles]
    set hd $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    set d "* DC test: $cell with its VDDH side off (signoff/sim/dc_test.tcl)\n[header].include $net\n.include $hd\n"
    append d "VL vl 0 0.3\nVHOFF vhoff 0 0\n"
    # two copies, each on its own VDDL meter: input held at 0 V (held); input from an hd inv_1 with VPWR = VPB = 0 V
    # and its input at 0 V (drv)
    foreach k {held drv} {
        set conn {}
        foreach p [sim::subckt_pins $net $cell] {
            set r [dict get $ro $p]
            if {$r in {nwell pwell}} { set r [sim::body_role $cell $p] }
            lappend conn [dict get [dict create vddl vddl_$k vddh vhoff gnd 0 input a_$k output x_$k] $r]
        }
        append d "Vm$k vl vddl_$k 0\nX$k [join $conn] $cell\nCl$k x_$k 0 $sim::cload\n"
    }
    append d "Vheld a_held 0 0\nXinv 0 0 0 vhoff vhoff a_drv sky130_fd_sc_hd__inv_1\n"
    append d ".control\n"
    foreach v $corners::signoff_vddl {
        append d "alter VL dc=$v\nop\nprint v(x_held) v(x_drv) v(a_drv) i(vmheld) i(vmdrv)\necho dc_op_done\n"
    }
    append d "quit\n.endc\n.end\n"
    spit $outdir/off.sp $d
    set ops [printed_all [run $outdir off.sp]]
    set m [dict create cell $cell]
    foreach v $corners::signoff_vddl o $ops {
        set p [sim::vname $v]
        if {$o eq ""} { dict set m $p.error "no operating point"; continue }
        dict set m $p.vddl $v
        foreach k {held drv} {
            dict set m $p.$k.x_V [dict get $o v(x_$k)]
            dict set m $p.$k.i_vddl_A [dict get $o i(vm$k)]
        }
        dict set m $p.drv.a_V [dict get $o v(a_drv)]
    }
    return $m
}

# ---- the checker: a measurement dict -> report lines and failures
proc dc::judge {m} {
    variable tap_leak; variable well_mv; variable off_x_frac; variable off_leak
    set lines {}; set bad {}
    set f {x {format %.4g $x}}
    if {[dict exists $m tap]} {
        lappend lines "# DC test of well tap [dict get $m tap]: its extraction alone, and region rows [dict get $m tap] | [dict get $m row_cells] | [dict get $m tap] MY (flat extraction), tt [set dc::temp] C, VDDH $corners::vddh_nom V"
        lappend lines "# limits: every supply current of the tap alone <= [expr {$tap_leak*1e12}] pA; in the row every pfet body within $well_mv mV of VDDL, VDDH current <= [expr {$tap_leak*1e12}] pA, VDDL current within [expr {$tap_leak*1e12}] pA of the same cells alone (bodies tied by the bench), each input state"
        foreach v $corners::signoff_vddl {
            set p alone.[sim::vname $v]
            foreach n {vddl vddh vgnd} {
                set i [sim::num $m $p.i_${n}_A]
                set ok [expr {$i ne "" && abs($i) <= $tap_leak}]
                lappend lines "$p.i_$n [expr {$i eq "" ? "NA" : [format %.4g [expr {$i*1e12}]]}] pA [expr {$ok ? "ok" : "FAIL"}]"
                if {!$ok} { lappend bad $p.i_$n }
            }
        }
        foreach r {row row_one row_none} {
            if {![dict exists $m $r.instances]} continue
            set expect [expr {$r eq "row_none" ? "FAIL" : "PASS"}]
            set rb {}
            if {[dict exists $m $r.error]} { lappend rb "error: [dict get $m $r.error]" }
            foreach v $corners::signoff_vddl {
                foreach st {0 1} {
                    set p $r.[sim::vname $v].A$st
                    set w [sim::num $m $p.well_off_V]
                    set ih [sim::num $m $p.i_vddh_A]; set il [sim::num $m $p.i_vddl_A]; set io [sim::num $m $p.i_vddl_own_A]
                    if {$w eq "" || $ih eq "" || $il eq "" || $io eq ""} { lappend rb "$p not measured"; continue }
                    set okw [expr {$w*1e3 <= $well_mv}]; set okh [expr {abs($ih) <= $tap_leak}]; set okl [expr {abs($il-$io) <= $tap_leak}]
                    lappend lines [format "%s.well_off %.4g mV %s  i_vddh %.4g pA %s  i_vddl %.4g pA (cells alone %.4g pA) %s" $p [expr {$w*1e3}] \
                        [expr {$okw ? "ok" : "FAIL"}] [expr {$ih*1e12}] [expr {$okh ? "ok" : "FAIL"}] [expr {$il*1e12}] [expr {$io*1e12}] [expr {$okl ? "ok" : "FAIL"}]]
                    if {!$okw} { lappend rb $p.well_off }
                    if {!$okh} { lappend rb $p.i_vddh }
                    if {!$okl} { lappend rb $p.i_vddl }
                }
            }
            set got [expr {[llength $rb] ? "FAIL" : "PASS"}]
            set what [dict get {row "intact" row_one "one VDDL ntap contact of the tap cut, the rest left (just inside)" row_none "every VDDL ntap contact of the tap cut (the fault: the band floats)"} $r]
            lappend lines "$r.verdict $got expected $expect ($what)[expr {[llength $rb] ? ": [join $rb {, }]" : ""}]"
            if {$got ne $expect} { lappend bad "$r ($got, expected $expect)" }
        }
    } else {
        lappend lines "# DC test of [dict get $m cell] with its VDDH side off (VDDH = 0 V): input held at 0 V (held), input from an hd inv_1 with VPWR = VPB = 0 V, its input at 0 V (drv); tt [set dc::temp] C"
        lappend lines "# limits: X within [expr {$off_x_frac*100}] % of VDDL from 0, VDDL current <= [expr {$off_leak*1e12}] pA"
        foreach v $corners::signoff_vddl {
            set p [sim::vname $v]
            foreach k {held drv} {
                set x [sim::num $m $p.$k.x_V]; set i [sim::num $m $p.$k.i_vddl_A]
                if {$x eq "" || $i eq ""} { lappend bad "$p.$k not measured"; lappend lines "$p.$k NA FAIL"; continue }
                set okx [expr {abs($x) <= $off_x_frac*$v}]; set oki [expr {abs($i) <= $off_leak}]
                lappend lines [format "%s.%s x %.4g mV (%.3g %% of VDDL) %s  i_vddl %.4g pA %s%s" $p $k [expr {$x*1e3}] [expr {100*$x/$v}] \
                    [expr {$okx ? "ok" : "FAIL"}] [expr {$i*1e12}] [expr {$oki ? "ok" : "FAIL"}] \
                    [expr {$k eq "drv" && [sim::num $m $p.drv.a_V] ne "" ? [format "  (A from the unpowered inv_1: %.4g mV)" [expr {[dict get $m $p.drv.a_V]*1e3}]] : ""}]]
                if {!$okx} { lappend bad $p.$k.x }
                if {!$oki} { lappend bad $p.$k.i_vddl }
            }
        }
    }
    return [list $lines $bad]
}
proc dc::write {m outdir title} {
    set h [open $outdir/meas.tsv w]
    dict for {k v} $m { puts $h "$k $v" }
    close $h
    lassign [judge $m] lines bad
    set h [open $outdir/dc.rpt.tmp w]
    puts $h "# $title"
    foreach l $lines { puts $h $l }
    puts $h [expr {[llength $bad] ? "RESULT FAIL [join $bad {, }]" : "RESULT PASS"}]
    close $h
    file rename -force $outdir/dc.rpt.tmp $outdir/dc.rpt
}
# cases: `name <TAB> key=value[;key=value] <TAB> expect` edits of a measurement, judged again
proc dc::cases {casesf measf outdir} {
    file mkdir $outdir
    set m0 [sim::read_kv $measf]
    set n 0; set wrong 0
    puts "# DC test cases ($casesf) on edited copies of $measf"
    foreach row [split [slurp $casesf] \n] {
        if {$row eq "" || [string index $row 0] eq "#"} continue
        lassign [split $row \t] name edit expect
        set m $m0
        # a case for the other kind of test (a tap's keys on an off test) does not apply
        set applies 1
        foreach e [split $edit ";"] {
            if {$e eq "none"} continue
            lassign [split $e =] k v
            if {![dict exists $m $k]} { set applies 0; break }
            # =@key copies another figure of the same measurement
            if {[string index $v 0] eq "@"} {
                if {![dict exists $m0 [string range $v 1 end]]} { set applies 0; break }
                set v [dict get $m0 [string range $v 1 end]]
            }
            dict set m $k $v
        }
        if {!$applies} continue
        lassign [judge $m] - bad
        set got [expr {[llength $bad] ? "FAIL" : "PASS"}]
        incr n
        if {$got ne $expect} { incr wrong }
        puts "case $name ($edit): expect $expect got $got [expr {$got eq $expect ? "right" : "WRONG"}]"
    }
    puts [expr {$n == 0 ? "RESULT FAIL no cases" : ($wrong ? "RESULT FAIL $wrong of $n cases wrong" : "RESULT PASS $n cases")}]
}

switch -- [lindex $argv 0] {
    tap {
        lassign [lrange $argv 1 2] cell outdir
        dc::write [dc::tap $cell $outdir] $outdir "DC test of $cell (signoff/sim/dc_test.tcl tap)"
    }
    off {
        lassign [lrange $argv 1 2] cell outdir
        dc::write [dc::off $cell $outdir] $outdir "DC test of $cell with its VDDH side off (signoff/sim/dc_test.tcl off)"
    }
    cases { dc::cases {*}[lrange $argv 1 3] }
    cells {
        # the cells each test runs for: the well taps, the region cells with logic their rows hold, and the
        # VDDL-powered cells with a VDDH input
        switch -- [lindex $argv 1] {
            tap { puts [lib::taps] }
            row { puts [lmap c [lib::region] { expr {$c in [lib::logic] ? $c : [continue]} }] }
            off { puts [lmap c [lib::logic] { expr {[sim::level_role $c [sim::pin $c input] input_level] eq "vddh" && [sim::level_role $c [sim::pin $c output] output_power] eq "vddl" ? $c : [continue]} }] }
            default { puts stderr "dc_test.tcl cells tap|row|off"; exit 2 }
        }
    }
    default { puts stderr "usage: dc_test.tcl tap <cell> <outdir> | off <cell> <outdir> | cases <cases.tsv> <meas.tsv> <outdir> | cells tap|row|off"; exit 2 }
}
