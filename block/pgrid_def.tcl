# openroad -exit block/pgrid_def.tcl : the power-grid gate on a DEF (used for the damaged cases).
# env: TECH_LEF HD_LEF SITE_LEF LS_LEFS (every listed cell's LEF) DEF OUT (directory) ; writes $OUT/pgrid.rpt
source [file dirname [info script]]/pgrid.tcl
read_lef $::env(TECH_LEF)
read_lef $::env(HD_LEF)
read_lef $::env(SITE_LEF)
foreach f $::env(LS_LEFS) { read_lef $f }
read_def $::env(DEF)
set rpt [open $::env(OUT)/pgrid.rpt w]
set fails {}
foreach {net r} [pgrid_check $::env(OUT) {VDDL VDDH VGND}] {
    puts $rpt "check_power_grid_$net $r"
    if {$r ne "PASS"} { lappend fails $net }
}
puts $rpt [expr {[llength $fails] ? "RESULT FAIL check_power_grid [join $fails]" : "RESULT PASS"}]
close $rpt
