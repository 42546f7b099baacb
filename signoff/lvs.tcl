# netgen LVS of a Magic-extracted cell against its hand CDL; writes a short report.
#   tclsh signoff/lvs.tcl <layout.spice> <schematic.cdl> <cell> <outdir> [report]
# Writes <outdir>/<cell>.sch.spice (the CDL with its M-lines as kit device instances), <outdir>/setup.tcl
# (the kit's netgen setup, unchanged, plus the tolerance lines below), <outdir>/<cell>.log/.json/.out, and
# the report (default <outdir>/<cell>.rpt) ending in RESULT PASS only when netgen says
# "Circuits match uniquely", finds no property error, no bad net/element, matches every pin, and the
# pin set equals the .SUBCKT pins of the CDL. A CDL with no devices (a well tap) is checked without netgen
# (see below): no device on either side, the layout's pins exactly the CDL's.
#
# Why the CDL is rewritten: Magic extracts the kit devices as subcircuit instances (X... sky130_fd_pr__nfet_01v8)
# and the kit's netgen setup only knows those; an M-line with a short model (nfet_01v8) would be a different
# device class with other pin names and never match. The rewrite only renames: M<n> d g s b <m> p.. ->
# XM<n> d g s b sky130_fd_pr__<m> p..; nets, sizes and parameters are kept as written.
#
# Tolerance: the kit setup compares MOS W and L within 1 %, which misses a one-grid-step (5 nm) error on any
# device wider or longer than 0.5 um (e.g. W 2.0 +5 nm is 0.25 %). The gate is tightened (never loosened) to
# a relative 1e-4, i.e. one grid step is caught on any W or L up to 50 um.
package require json

lassign $argv lay cdl cell outdir rpt
if {$rpt eq ""} { set rpt [file join $outdir $cell.rpt] }
file mkdir $outdir
set kit [file join $::env(PDK_ROOT) [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]]
set kitsetup [file join $kit libs.tech netgen sky130A_setup.tcl]
set TOL 1e-4
set PINS_EXPECTED {}

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# ---- kit MOS device names (the ones the kit setup lists)
set kitdevs {}
foreach {- d} [regexp -all -inline {lappend devices (sky130_fd_pr__[a-z0-9_]+)} [slurp $kitsetup]] { lappend kitdevs $d }

# ---- CDL -> netgen spice
proc cdl2spice {cdl out kitdevs cell} {
    set lines {}
    foreach l [split [slurp $cdl] \n] {
        set l [string trimright $l "\r"]
        if {[string match "+*" $l] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else { lappend lines $l }
    }
    set o {}; set pins {}; set nm 0
    foreach l $lines {
        set t [string trim $l]
        if {$t eq "" || [string index $t 0] eq "*"} { lappend o $l; continue }
        set d [string first "\$" $t]
        if {$d > 0} { set t [string trim [string range $t 0 [expr {$d-1}]]] }
        if {[string match -nocase ".subckt *" $t] && [string equal -nocase [lindex $t 1] $cell]} {
            foreach p [lrange $t 2 end] { if {[string first = $p] < 0} { lappend pins $p } }
        }
        if {[string match -nocase {m*} $t]} {
            set w [regexp -all -inline {\S+} $t]
            set model [lindex $w 5]
            if {![string match sky130_fd_pr__* $model]} { set model sky130_fd_pr__$model }
            if {[lsearch -exact $kitdevs $model] < 0} { error "CDL device model [lindex $w 5] is not a kit MOS device: $t" }
            lappend o "X[lindex $w 0] [join [lrange $w 1 4]] $model [join [lrange $w 6 end]]"
            incr nm
            continue
        }
        lappend o $t
    }
    spit $out "[join $o \n]\n"
    return [list $pins $nm]
}

set sch [file join $outdir $cell.sch.spice]
lassign [cdl2spice $cdl $sch $kitdevs $cell] PINS_EXPECTED nmos

# ---- a cell with no devices (a well tap): netgen checks nothing ("no elements ... Not checked"), so the gate
# is done here, as strictly: the layout netlist holds no device (no element line anywhere), its .subckt pins
# are the CDL's (same names, same order after the extraction's reordering), every pin named once (a short
# merges two ports: Magic keeps one name), and the CDL holds no element line either
proc joined {f} {
    set o {}
    foreach l [split [slurp $f] \n] {
        set l [string trimright $l "\r"]
        if {[string match "+*" $l] && [llength $o]} { lset o end "[lindex $o end] [string range $l 1 end]" } else { lappend o $l }
    }
    return $o
}
if {$nmos == 0} {
    set fails {}
    set lpins {}; set nlay 0; set nsch 0; set found 0
    foreach l [joined $lay] {
        set t [string trim $l]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $t - n ps] && $n eq $cell} { set lpins $ps; set found 1; continue }
        if {[regexp -nocase {^[xmrcdqljkbevgfh]} $t]} { incr nlay }
    }
    foreach l [joined $cdl] {
        set t [string trim $l]
        if {[regexp -nocase {^[xmrcdqljkbevgfh]} $t]} { incr nsch }
    }
    set R [dict create cell $cell layout $lay schematic $cdl schematic_devices 0 tolerance_wl $TOL]
    dict set R final [expr {$found ? "no devices: pins and element counts compared (netgen checks nothing here)" : "no .subckt $cell in the layout netlist"}]
    dict set R devices_layout $nlay
    dict set R devices_schematic $nsch
    dict set R pins_layout [join $lpins]
    dict set R pins_schematic [join $PINS_EXPECTED]
    dict set R pins_expected [join $PINS_EXPECTED]
    dict set R badnets 0
    dict set R badelements [expr {$nlay + $nsch}]
    dict set R property_errors 0
    if {!$found} { lappend fails "no .subckt $cell in $lay" }
    if {$nlay} { lappend fails "layout holds $nlay device(s), the CDL none" }
    if {$nsch} { lappend fails "CDL holds $nsch element line(s)" }
    if {$lpins ne $PINS_EXPECTED} { lappend fails "pins differ: layout {$lpins} schematic {$PINS_EXPECTED}" }
    if {[llength [lsort -unique $lpins]] != [llength $lpins]} { lappend fails "a pin named twice in the layout" }
    set t ""
    dict for {k v} $R { append t "$k $v\n" }
    if {[llength $fails]} { append t "RESULT FAIL [join $fails {; }]\n" } else { append t "RESULT PASS\n" }
    spit $rpt $t
    puts -nonewline $t
    exit 0
}

# ---- setup: kit file unchanged + tightened MOS tolerance
set extra "\n# ---- Relay-Shift: MOS W/L tolerance tightened to $TOL (relative); one 5 nm step must fail\n"
append extra "foreach dev \[list $kitdevs\] {\n"
append extra "  if {\[lsearch \$cells1 \$dev\] >= 0} { property \"-circuit1 \$dev\" tolerance {w $TOL} {l $TOL} }\n"
append extra "  if {\[lsearch \$cells2 \$dev\] >= 0} { property \"-circuit2 \$dev\" tolerance {w $TOL} {l $TOL} }\n}\n"
set setup [file join $outdir setup.tcl]
spit $setup "[slurp $kitsetup]$extra"

# ---- run netgen
set log [file join $outdir $cell.log]
set json [file join $outdir $cell.json]
file delete -force $log $json
set nout [file join $outdir $cell.out]
catch {exec netgen -batch lvs "$lay $cell" "$sch $cell" $setup $log -json >& $nout}
# netgen writes <log root>.json
set fails {}
set R [dict create cell $cell layout $lay schematic $cdl schematic_devices $nmos tolerance_wl $TOL]
set logt [expr {[file exists $log] ? [slurp $log] : ""}]
set outt [expr {[file exists $nout] ? [slurp $nout] : ""}]
if {$logt eq ""} { lappend fails "no netgen log" }
set final ""
regexp {Final result:\s*([^\n]*)} $logt - final
dict set R final [string trim $final]
if {[string trim $final] ne "Circuits match uniquely."} { lappend fails "final result '[string trim $final]'" }
if {[regexp {Property errors were found} $logt]} { lappend fails "property errors" }
if {[regexp {failed pin matching} $logt$outt]} { lappend fails "pin matching failed" }
if {[regexp {errors reading the setup file} $outt]} { lappend fails "setup file errors" }
set nprop 0; set nbn 0; set nbe 0
if {![file exists $json]} {
    lappend fails "no json"
} else {
    set top {}
    foreach c [json::json2dict [slurp $json]] {
        if {[dict exists $c name] && [lindex [dict get $c name] 0] eq $cell} { set top $c }
    }
    if {$top eq {}} { lappend fails "cell $cell not in json" } else {
        foreach k {badnets badelements properties} v {nbn nbe nprop} {
            if {[dict exists $top $k]} { foreach side [dict get $top $k] { incr $v [llength $side] } }
        }
        lassign [dict get $top devices] d1 d2
        set n1 0; set n2 0
        foreach e $d1 { incr n1 [lindex $e 1] }
        foreach e $d2 { incr n2 [lindex $e 1] }
        dict set R devices_layout $n1
        dict set R devices_schematic $n2
        dict set R nets_layout [lindex [dict get $top nets] 0]
        dict set R nets_schematic [lindex [dict get $top nets] 1]
        lassign [dict get $top pins] p1 p2
        dict set R pins_layout [join $p1]
        dict set R pins_schematic [join $p2]
        if {$p1 ne $p2} { lappend fails "pins differ: layout {$p1} schematic {$p2}" }
        if {[lsort $p1] ne [lsort $PINS_EXPECTED]} { lappend fails "layout pins {$p1} != CDL pins {$PINS_EXPECTED}" }
        if {$n1 != $n2} { lappend fails "device count $n1 != $n2" }
    }
}
dict set R pins_expected [join $PINS_EXPECTED]
dict set R badnets $nbn
dict set R badelements $nbe
dict set R property_errors $nprop
if {$nbn} { lappend fails "$nbn bad nets" }
if {$nbe} { lappend fails "$nbe bad elements" }
if {$nprop} { lappend fails "$nprop property errors" }
set t ""
dict for {k v} $R { append t "$k $v\n" }
if {[llength $fails]} { append t "RESULT FAIL [join $fails {; }]\n" } else { append t "RESULT PASS\n" }
spit $rpt $t
puts -nonewline $t
