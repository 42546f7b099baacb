# STA gate, part 2: checks an OpenSTA run of char/sta.tcl and writes its report (sta_log_warnings and
# sta_log_errors count the log lines naming a warning or an error: each fails the gate).
#   tclsh char/stacheck.tcl <report> <sta log> <paths prefix> <our.lib> <cell>
# PASS when: the log holds no error or warning and ends with sta.tcl's last line; the rising and the
# falling path each go through <cell> (instance u0); and each reported arc delay equals the late derate
# (tech/corners.tcl) times the Liberty table interpolated (bilinear, extrapolated from the end
# segments, as OpenSTA does) at the reported input slew and load, within lib_rel_tol; the reported
# output slew equals the transition table likewise.
source [file join [file dirname [info script]] config.tcl]
source [file join [file dirname [info script]] libparse.tcl]
source [file join [file dirname [info script]] libspec.tcl]
lassign $argv rpt log paths lib cell
set fails {}
set sp [char::libspec $cell]
set pin_in [dict get $sp in]; set pin_out [dict get $sp out]

proc seg {axis x} {
    set n [llength $axis]
    for {set i 0} {$i < $n - 2} {incr i} { if {$x < [lindex $axis [expr {$i + 1}]]} break }
    set x0 [lindex $axis $i]; set x1 [lindex $axis [expr {$i + 1}]]
    return [list $i [expr {($x - $x0) / double($x1 - $x0)}]]
}
proc interp {tab x y} {
    lassign $tab i1 i2 rows
    lassign [seg $i1 $x] i u; lassign [seg $i2 $y] j v
    set a [lindex $rows $i $j]; set b [lindex $rows $i [expr {$j + 1}]]
    set c [lindex $rows [expr {$i + 1}] $j]; set d [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

set f [open $log]; set logtext [read $f]; close $f
set nwarn 0; set nerr 0
foreach line [split $logtext \n] {
    if {[regexp -nocase {warning} $line]} { incr nwarn }
    if {[regexp -nocase {error} $line]} { incr nerr }
    if {[regexp -nocase {error|warning} $line]} { lappend fails "sta: $line" }
}
if {[string first "sta.tcl done" $logtext] < 0} { lappend fails "sta did not finish char/sta.tcl" }

set tree [libparse::read $lib]
set out {}
foreach edge {rise fall} {
    if {![file exists $paths.$edge]} { lappend fails "no $edge path report"; continue }
    set f [open $paths.$edge]; set t [read $f]; close $f
    set sin ""; set got ""
    foreach line [split $t \n] {
        if {[regexp "^\\s+(\\S+)\\s+(\\S+)\\s+\\S+\\s+\[v^\]\\s+u0/$pin_in \\($cell\\)" $line -> sin]} {}
        if {[regexp "^\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+\\S+\\s+\[v^\]\\s+u0/$pin_out \\($cell\\)" $line -> cap slew delay]} { set got 1 }
    }
    if {$got eq "" || $sin eq ""} { lappend fails "$edge path does not go through u0 ($cell)"; continue }
    set want [expr {$::corners::derate_late * [interp [libparse::table $tree $cell cell_$edge] $sin $cap]}]
    set wslew [interp [libparse::table $tree $cell ${edge}_transition] $sin $cap]
    lappend out "${edge}_input_slew_ns $sin" "${edge}_load_pf $cap" \
        "${edge}_arc_delay_ns $delay" "${edge}_liberty_delay_x_derate_ns [format %.6g $want]" \
        "${edge}_arc_slew_ns $slew" "${edge}_liberty_slew_ns [format %.6g $wslew]"
    if {abs($delay - $want) > $char::lib_rel_tol * abs($want)} { lappend fails "$edge arc delay $delay, Liberty x derate $want" }
    if {abs($slew - $wslew) > $char::lib_rel_tol * abs($wslew)} { lappend fails "$edge arc slew $slew, Liberty $wslew" }
}
set out [linsert $out 0 "sta_log_warnings $nwarn" "sta_log_errors $nerr"]
char::write_report $rpt [list \
    "# OpenSTA reads $lib with the hd tt Liberty and times the tiny netlist through $cell (SDC from tech/corners.tcl)"] \
    $out $fails
