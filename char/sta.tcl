# STA gate, run by OpenSTA:  STA_LIB=<our.lib> STA_HD=<hd tt .lib> STA_NET=<netlist.v> STA_OUT=<paths file>
#   STA_TOP=<module> STA_PIN=<the cell's output pin> STA_CORNERS=<tech/corners.tcl>
#   STA_SLEW=<the input port's transition, ns: char/config.tcl sta_slew <cell>>  sta -no_init -exit char/sta.tcl
# Reads the kit's hd Liberty and one of ours, links the tiny netlist of one cell (char/stanet.tcl: the cell
# is instance u0), applies the SDC numbers of tech/corners.tcl and reports the rising and the falling path
# through the cell's output (u0/<STA_PIN>). char/stacheck.tcl then checks the log (no error or warning)
# and the reported arc against the Liberty table.
source $env(STA_CORNERS)
read_liberty $env(STA_HD)
read_liberty $env(STA_LIB)
read_verilog $env(STA_NET)
link_design $env(STA_TOP)
set per $::corners::clk_period_ns
create_clock -name vclk -period $per
set_clock_uncertainty -setup $::corners::clk_uncertainty_ns [get_clocks vclk]
set_clock_uncertainty -hold $::corners::clk_hold_uncertainty_ns [get_clocks vclk]
set_input_delay  [expr {$::corners::input_delay_frac * $per}]  -clock vclk [get_ports a]
set_output_delay [expr {$::corners::output_delay_frac * $per}] -clock vclk [get_ports y]
set_input_transition $env(STA_SLEW) [get_ports a] ;# a VDDL port's or a 1.8 V port's (char::sta_in_slew)
set_load $::corners::output_load_pf [get_ports y]
set_timing_derate -early $::corners::derate_early
set_timing_derate -late  $::corners::derate_late
report_checks -rise_through [get_pins u0/$env(STA_PIN)] -fields {slew cap input_pins} -digits 7 > $env(STA_OUT).rise
report_checks -fall_through [get_pins u0/$env(STA_PIN)] -fields {slew cap input_pins} -digits 7 > $env(STA_OUT).fall
puts "sta.tcl done"
