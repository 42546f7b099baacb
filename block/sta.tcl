# openroad -exit block/sta.tcl : static timing of the routed relay_counter block at one Liberty corner.
# env: CORNERS_TCL, CORNER (a key of corners::liberty), ODB, HD_LIB, RS_LIB, SDC, OUT, TOPMOD,
#      LS_CELLS (the library's cells), LIBRARY_TCL (cells/library.tcl: each cell's pin roles)
# The RC rule file is the one tech/corners.tcl pairs with the corner's model section; the SDC
# (clock, delays, transition, load, derates) is generated from corners.tcl by block/sdc.tcl.
# Writes $OUT/sta.rpt (key value lines, RESULT line), $OUT/sta_paths.rpt, $OUT/$TOPMOD.spef.
source $::env(CORNERS_TCL)
source $::env(LIBRARY_TCL)
set ls_cells $::env(LS_CELLS)
set corner $::env(CORNER)
set out    $::env(OUT)
set top    $::env(TOPMOD)
set section [dict get $corners::liberty $corner section]
set rcfile  [corners::rc_file $section]

set rpt [open $out/sta.rpt w]
set fails {}
proc rpt {k v} { global rpt; puts $rpt "$k $v"; flush $rpt; puts "RPT $k $v" }
rpt corner $corner
rpt section $section
rpt rc_file $rcfile
rpt hd_liberty $::env(HD_LIB)
rpt our_liberty $::env(RS_LIB)
rpt sdc $::env(SDC)

read_liberty $::env(HD_LIB)
read_liberty $::env(RS_LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
extract_parasitics -ext_model_file $rcfile
write_spef $out/$top.spef
read_spef $out/$top.spef
# every net timed with the extracted RC
set pa [sta::with_output_to_variable v0 { report_parasitic_annotation }]
set unann 0
regexp {Found (\d+) unannotated drivers} $v0 -> unann
rpt unannotated_drivers $unann
if {$unann} { lappend fails "$unann drivers without extracted parasitics" }

# what the timer uses: clock, derates, limits of the level shifter's pins
foreach clk [all_clocks] {
    rpt clock "[get_name $clk] period [get_property $clk period] sources [get_full_name [get_property $clk sources]]"
}
# every listed cell's instances; the arcs are timed through those of the cells with logic (the well taps,
# spec kind welltap, have none)
set ls_insts {}
foreach c $ls_cells {
    set ci [get_cells -quiet -filter "ref_name == $c" *]
    rpt ls_instances_$c [llength $ci]
    foreach i $ci { if {$c in [lib::logic]} { lappend ls_insts $i }; rpt cell_of_[get_full_name $i] $c }
}
rpt ls_instances [llength $ls_insts]
# Liberty limits of every listed cell in the Liberty file the timer read (pin value, else library
# default): max_transition of each input pin, max_capacitance of each output pin (pin roles from the
# cell's spec); a cell or pin absent from the Liberty is reported "missing" (spec_check fails it)
proc lib_group {text kind name} {
    # body of the first group "kind (name) { ... }" in a Liberty text
    set re [string map [list KIND $kind NAME $name] {KIND\s*\(\s*"?NAME"?\s*\)\s*\{}]
    if {![regexp -indices $re $text m]} { return "" }
    set s [lindex $m 1]; set d 1; set n [string length $text]
    for {set k [expr {$s + 1}]} {$d > 0 && $k < $n} {incr k} {
        switch -- [string index $text $k] { "\{" { incr d } "\}" { incr d -1 } }
    }
    return [string range $text $s $k]
}
proc lib_attr {text attr} {
    set re [string map [list ATTR $attr] {(?:^|[\s;\{])ATTR\s*:\s*([-+0-9.eE]+)}]
    if {[regexp $re $text -> v]} { return $v }
    return ""
}
set fh [open $::env(RS_LIB)]; set lib [read $fh]; close $fh
set dmt [lib_attr $lib default_max_transition]
set dmc [lib_attr $lib default_max_capacitance]
rpt lib_default_max_transition $dmt
rpt lib_default_max_capacitance $dmc
foreach c $ls_cells {
    set cell [lib_group $lib cell $c]
    foreach {pin role} [lib::spec $c roles] {
        switch -- $role {
            input  { set attr max_transition;  set def $dmt }
            output { set attr max_capacitance; set def $dmc }
            default { continue }
        }
        set pg [expr {$cell eq "" ? "" : [lib_group $cell pin $pin]}]
        if {$pg eq ""} { set v missing } else { set v [lib_attr $pg $attr]; if {$v eq ""} { set v $def } }
        rpt lib_${c}_${pin}_$attr $v
    }
}
report_check_types -max_capacitance -max_slew -verbose > $out/sta_limits.rpt

# timing paths and the arcs through the level shifters
set fh [open $out/sta_paths.rpt w]; close $fh
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3 >> $out/sta_paths.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3 >> $out/sta_paths.rpt
foreach inst $ls_insts {
    set n [get_full_name $inst]
    report_checks -through [get_pins $n/X] -path_delay max -format full_clock_expanded -fields {input_pins} -digits 3 >> $out/sta_paths.rpt
    report_dcalc -from [get_pins $n/A] -to [get_pins $n/X] -digits 3 >> $out/sta_paths.rpt
    # one arc A -> X on a timed path (data or clock)
    set paths [find_timing_paths -through [get_pins $n/X] -path_delay max]
    set clkpins [sta::with_output_to_variable v { report_checks -through [get_pins $n/X] -format full_clock_expanded -fields {input_pins} }]
    set arc [expr {[llength $paths] > 0 || [string match "*$n/X*" $v]}]
    # the arc is also seen as part of the clock network of the registers
    if {!$arc} {
        set v [sta::with_output_to_variable v2 { report_checks -format full_clock_expanded -fields {input_pins} }]
        set arc [expr {[string match "*$n/A*" $v2] && [string match "*$n/X*" $v2]}]
    }
    rpt arc_through_${n} [expr {$arc ? "A->X" : "none"}]
    if {!$arc} { lappend fails "no timed arc through $n" }
}
set clk_arc [sta::with_output_to_variable v3 { report_checks -path_delay max -format full_clock_expanded -fields {input_pins} }]
foreach inst $ls_insts {
    set n [get_full_name $inst]
    if {[string match "*$n/X*" $v3]} { rpt clock_path_through $n }
}
# the level shifter the clock enters through: its input pin is on the clock's source port net
set clk_in {}
foreach clk [all_clocks] {
    foreach src [get_property $clk sources] {
        # the top-level net of the port carries the port's name
        set pnet [get_full_name $src]
        foreach inst $ls_insts {
            foreach {pin role} [lib::spec [get_property $inst ref_name] roles] {
                if {$role ne "input"} continue
                set ipin [get_pins -quiet [get_full_name $inst]/$pin]
                if {$ipin ne "" && [get_full_name [get_nets -quiet -of_objects $ipin]] eq $pnet} {
                    lappend clk_in [get_full_name $inst] [get_property $inst ref_name]
                }
            }
        }
    }
}
rpt clock_instance [expr {[llength $clk_in] ? [lindex $clk_in 0] : "none"}]
rpt clock_cell [expr {[llength $clk_in] ? [lindex $clk_in 1] : "none"}]
if {[llength $clk_in] != 2} { lappend fails "the clock enters through [expr {[llength $clk_in] / 2}] level shifters, not one" }

# constraint completeness
set chk [sta::with_output_to_variable v4 { check_setup -verbose -no_clock -unconstrained_endpoints -no_input_delay -no_output_delay -multiple_clock -loops -generated_clocks }]
set fh [open $out/sta_check_setup.rpt w]; puts $fh $v4; close $fh
set unclocked 0; set unconstrained 0
foreach line [split $v4 \n] {
    if {[regexp {(\d+) unclocked register} $line -> k]} { set unclocked $k }
    if {[regexp {(\d+) unconstrained endpoints} $line -> k]} { set unconstrained $k }
}
rpt unclocked_register_pins $unclocked
rpt unconstrained_endpoints $unconstrained
rpt check_setup_lines [llength [lsearch -all -inline -not -exact [split [string trim $v4] \n] ""]]
if {$unclocked} { lappend fails "unclocked registers" }
if {$unconstrained} { lappend fails "unconstrained endpoints" }
if {[llength [all_clocks]] != 1} { lappend fails "clocks [llength [all_clocks]]" }

set ws  [worst_slack -max]
set wh  [worst_slack -min]
rpt worst_setup_slack_ns [format %.4f $ws]
rpt worst_hold_slack_ns  [format %.4f $wh]
if {$ws < 0} { lappend fails "setup slack $ws" }
if {$wh < 0} { lappend fails "hold slack $wh" }
set vs [sta::max_slew_violation_count]
set vc [sta::max_capacitance_violation_count]
rpt max_slew_violations $vs
rpt max_capacitance_violations $vc
if {$vs} { lappend fails "max slew violations $vs" }
if {$vc} { lappend fails "max capacitance violations $vc" }
puts $rpt [expr {[llength $fails] ? "RESULT FAIL [join $fails {; }]" : "RESULT PASS"}]
close $rpt
