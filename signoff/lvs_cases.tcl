# LVS property cases: copies of the hand CDL with one device's W or L moved, each run through signoff/lvs.tcl.
#   tclsh signoff/lvs_cases.tcl <layout.lvs.spice> <cell.cdl> <cell> <cases.tsv> <outdir>
# cases.tsv (tab separated): name, device (a CDL M-line name, or widest / narrowest / longest / shortest),
# parameter (W or L), delta in um, expected RESULT (PASS or FAIL). One 5 nm grid step on any device must fail;
# the unchanged netlist (delta 0) and a sub-grid change below the relative tolerance must pass.
# Writes <outdir>/<name>/<cell>.cdl and <outdir>/<name>.rpt, and the summary <outdir>/cases.rpt
# (one line per case: name device param old new expect got; RESULT PASS when every case got what it expects).
# A CDL with no devices (a well tap) gets the cases of lvs_nodevice.tsv (same folder as cases.tsv) instead.
lassign $argv lay cdl cell tsv outdir
file mkdir $outdir
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
set here [file dirname [file normalize [info script]]]

# M-lines (continuations joined): index -> {name W L}
set lines [split [slurp $cdl] \n]
set devs {}
for {set i 0} {$i < [llength $lines]} {incr i} {
    set t [string trim [lindex $lines $i]]
    if {![string match -nocase {m*} $t]} continue
    set full $t
    for {set j [expr {$i+1}]} {$j < [llength $lines] && [string match "+*" [string trim [lindex $lines $j]]]} {incr j} {
        append full " " [string range [string trim [lindex $lines $j]] 1 end]
    }
    set w ""; set l ""
    regexp -nocase {\mW=([0-9.eE+-]+)} $full - w
    regexp -nocase {\mL=([0-9.eE+-]+)} $full - l
    lappend devs [list [lindex $full 0] $w $l $i]
}
proc pick {devs sel} {
    switch -- $sel {
        widest    { return [lindex [lsort -real -decreasing -index 1 $devs] 0] }
        narrowest { return [lindex [lsort -real -increasing -index 1 $devs] 0] }
        longest   { return [lindex [lsort -real -decreasing -index 2 $devs] 0] }
        shortest  { return [lindex [lsort -real -increasing -index 2 $devs] 0] }
        default   { foreach d $devs { if {[string equal -nocase [lindex $d 0] $sel]} { return $d } } }
    }
    error "no device $sel in CDL"
}
set sum ""; set bad {}
# a cell with no devices: the edits of tests/cases/lvs_nodevice.tsv (beside the property table) on copies of the
# layout netlist or the CDL, each through lvs.tcl's no-device check
if {![llength $devs]} {
    set tsv [file join [file dirname $tsv] lvs_nodevice.tsv]
    set ltxt [slurp $lay]; set ctxt [slurp $cdl]
    regexp -line -nocase "^\\.subckt $cell (.*)\$" $ltxt - lp
    set dev "XMADD [lindex $lp 0] [lindex $lp 1] [lindex $lp 0] [lindex $lp 0] sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"
    foreach row [split [slurp $tsv] \n] {
        if {[string trim $row] eq "" || [string index $row 0] eq "#"} continue
        lassign [split $row \t] name edit expect
        set l2 $ltxt; set c2 $ctxt
        switch -- $name {
            exact {}
            layout_device { regsub -line -nocase "^(\\.subckt $cell .*)\$" $l2 "\\1\n$dev" l2 }
            layout_pin_missing { regsub -line -nocase "^\\.subckt $cell .*\$" $l2 ".subckt $cell [join [lrange $lp 0 end-1]]" l2 }
            layout_pin_extra { regsub -line -nocase "^\\.subckt $cell .*\$" $l2 ".subckt $cell [join $lp] EXTRA" l2 }
            layout_pins_swapped { regsub -line -nocase "^\\.subckt $cell .*\$" $l2 ".subckt $cell [lindex $lp 1] [lindex $lp 0] [join [lrange $lp 2 end]]" l2 }
            cdl_device { regsub -line -nocase "^(\\.subckt $cell .*)\$" $c2 "\\1\nMADD [lindex $lp 0] [lindex $lp 1] [lindex $lp 0] [lindex $lp 0] nfet_01v8 m=1 w=0.42 l=0.15 mult=1" c2 }
            default { error "unknown no-device case $name" }
        }
        file mkdir [file join $outdir $name]
        spit [file join $outdir $name $cell.lvs.spice] $l2
        spit [file join $outdir $name $cell.cdl] $c2
        exec tclsh [file join $here lvs.tcl] [file join $outdir $name $cell.lvs.spice] [file join $outdir $name $cell.cdl] $cell [file join $outdir $name] [file join $outdir $name.rpt]
        set res [lindex [regexp -inline -line {^RESULT (.*)$} [slurp [file join $outdir $name.rpt]]] 1]
        set got [lindex $res 0]
        append sum "$name edit $edit expect $expect got $res\n"
        if {$got ne $expect} { lappend bad $name }
    }
    if {[llength $bad]} { append sum "RESULT FAIL cases not as expected: $bad\n" } else { append sum "RESULT PASS\n" }
    spit [file join $outdir cases.rpt] $sum
    puts -nonewline $sum
    exit 0
}
foreach row [split [slurp $tsv] \n] {
    if {[string trim $row] eq "" || [string index $row 0] eq "#"} continue
    lassign [split $row \t] name sel par delta expect
    set d [pick $devs $sel]
    lassign $d dname w l idx
    set old [expr {[string equal -nocase $par W] ? $w : $l}]
    set new [format %.6g [expr {$old + $delta}]]
    # the parameter may sit on the M-line or on a continuation line: edit the first occurrence from idx on
    set out $lines; set done 0
    for {set j $idx} {$j < [llength $out] && !$done} {incr j} {
        set s [lindex $out $j]
        if {$j > $idx && ![string match "+*" [string trim $s]]} break
        if {[regsub -nocase "\\m${par}=\[0-9.eE+-\]+" $s "${par}=$new" s2]} { lset out $j $s2; set done 1 }
    }
    if {!$done} { error "case $name: no $par= on device $dname" }
    file mkdir [file join $outdir $name]
    set ccdl [file join $outdir $name $cell.cdl]
    spit $ccdl [join $out \n]
    exec tclsh [file join $here lvs.tcl] $lay $ccdl $cell [file join $outdir $name] [file join $outdir $name.rpt]
    set res [lindex [regexp -inline -line {^RESULT (.*)$} [slurp [file join $outdir $name.rpt]]] 1]
    set got [lindex $res 0]
    append sum "$name $dname $par $old $new expect $expect got $res\n"
    # a FAIL counts only when netgen found the property error (not some other mismatch)
    if {$got ne $expect || ($got eq "FAIL" && ![string match "*property errors*" $res])} { lappend bad $name }
}
if {[llength $bad]} { append sum "RESULT FAIL cases not as expected: $bad\n" } else { append sum "RESULT PASS\n" }
spit [file join $outdir cases.rpt] $sum
puts -nonewline $sum
