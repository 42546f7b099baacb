# Clock Cin gate, part 1: the ngspice deck of one cell at one Liberty corner, written apart from the
# characterizer (nothing of char/ is read).
#   tclsh signoff/cin/cin_deck.tcl <cell> <corner> <netlist.spice> <spicelib> <outdir>
# The extracted netlist's input is driven by a RAMP 0 <-> VIN (the supply of its level, the cell's spec
# input_level; signoff/cin/cin_config.tcl ramp_s) through an
# in-circuit charge meter (0 V source -> unity CCCS -> capacitor); a reference capacitor hangs on the same
# ramp through its own meter in the same run (the calibration). One full input cycle precedes the measured
# rising and falling edges; each edge's charge is read at the end of its hold (and half way through it, to
# prove it settled). Supplies by the cell's spec roles (body pins on the supply the spec's body ties them to);
# the output carries corners::output_load_pf.
source [file join [file dirname [info script]] cin_config.tcl]
lassign $argv cell corner netlist spicelib outdir
file mkdir $outdir
file copy -force $netlist $outdir/$cell.spice
file copy -force [file join [file dirname [info script]] .. .. tech spiceinit] $outdir/.spiceinit

# pin order of the netlist's .subckt line; each pin's role from the spec
set f [open $netlist]; set text [read $f]; close $f
regsub -all {\n\+} $text { } text
set pins {}
foreach line [split $text \n] {
    if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
        foreach t $rest { if {[string first = $t] < 0} { lappend pins $t } }
    }
}
if {![llength $pins]} { error "no .subckt $cell in $netlist" }
set roles [lib::spec $cell roles]
set conn {}
foreach p $pins {
    set r ""
    dict for {n rr} $roles { if {[string equal -nocase $n $p]} { set r $rr } }
    if {$r eq ""} { error "$cell: pin $p has no role in its spec" }
    lappend conn [cin::net $cell $r]
}

set c [cin::corner $corner]
set vddl [dict get $c vddl]; set vddh [dict get $c vddh]
# the input's swing and the output's
set vin [cin::level $cell $corner input input_level]; set vout [cin::level $cell $corner output output_power]
set ramp $cin::ramp_s; set hold $cin::hold_s
set T [expr {$ramp + $hold}]
proc e {x} { return [format %.9e $x] }
# input: low for one hold, then pre_cycles + 1 full cycles (up, hold, down, hold)
set pwl [list 0 0]
set t $hold
for {set k 0} {$k <= $cin::pre_cycles} {incr k} {
    if {$k == $cin::pre_cycles} { set t_r $t }
    lappend pwl [e $t] 0 [e [expr {$t + $ramp}]] $vin
    set t [expr {$t + $T}]
    if {$k == $cin::pre_cycles} { set t_f $t }
    lappend pwl [e $t] $vin [e [expr {$t + $ramp}]] 0
    set t [expr {$t + $T}]
}
set t_end $t
set tmax [expr {$hold / $cin::max_step_div}]

set f [open $outdir/cin.sp w]
puts $f "* Cin gate: $cell at $corner (section [dict get $c section], [dict get $c temp] C, VDDH $vddh V, VDDL $vddl V)"
puts $f "* written by signoff/cin/cin_deck.tcl (apart from char/); netlist $netlist (snapshot beside the deck)"
puts $f ".lib $spicelib [dict get $c section]"
puts $f ".include $cell.spice"
puts $f ".option $cin::spice_options"
puts $f ".temp [dict get $c temp]"
puts $f "vh vh 0 $vddh"
puts $f "vl vl 0 $vddl"
puts $f "vin in 0 pwl([join $pwl { }])"
puts $f "* the cell's input through a charge meter: v(qc) = Q / [e $cin::meter_c]"
puts $f "vmc in a 0"
puts $f "fmc 0 qc vmc 1"
puts $f "cmc qc 0 [e $cin::meter_c]"
puts $f "xdut [join $conn] $cell"
puts $f "cload x 0 [e [expr {$::corners::output_load_pf * 1e-12}]]"
puts $f "* the reference capacitor on the same ramp through its own meter"
puts $f "vmr in r 0"
puts $f "fmr 0 qr vmr 1"
puts $f "cmr qr 0 [e $cin::meter_c]"
puts $f "cref r 0 [e $cin::cref_f]"
puts $f ".ic v(qc)=0 v(qr)=0"
puts $f ".save v(in) v(x) v(qc) v(qr)"
puts $f ".tran [e $tmax] [e [expr {$t_end + $tmax}]] 0 [e $tmax]"
# the measured rising edge: from t_r (ramp start) to t_f (end of its hold); falling: t_f to t_end
foreach {tag t} [list r0 $t_r rh [expr {$t_r + $ramp + 0.5 * $hold}] r1 $t_f \
                      fh [expr {$t_f + $ramp + 0.5 * $hold}] f1 $t_end] {
    puts $f ".meas tran qc_$tag find v(qc) at=[e $t]"
    puts $f ".meas tran qr_$tag find v(qr) at=[e $t]"
    puts $f ".meas tran x_$tag find v(x) at=[e $t]"
}
puts $f ".end"
close $f
set f [open $outdir/meta.tcl w]
puts $f [list set meta [dict create cell $cell corner $corner netlist $netlist vddl $vddl vddh $vddh vin $vin vout $vout \
    ramp $ramp hold $hold t_r $t_r t_f $t_f t_end $t_end meter_c $cin::meter_c cref_f $cin::cref_f]]
close $f
