# Runs the library's Verilog model (iverilog, specify delays on) on the sign-off bit pattern and writes
# the X it settles to after each window: the sequence the SPICE output must follow.
# usage: tclsh verilog_expect.tcl <model.v> <cell> <workdir> <out.tsv>
source [file join [file dirname [info script]] sim_common.tcl]
lassign $argv model cell workdir out
file mkdir $workdir
# 1 s windows: far longer than any delay the model can carry at these conditions
set seq [concat $sim::preroll $sim::bits $sim::hold_bits]
set tb [open $workdir/tb_$cell.v w]
# the cell's input and output pins by the roles of its spec
set pin_in [sim::pin $cell input]; set pin_out [sim::pin $cell output]
puts $tb "`timescale 1ns/1ps\nmodule tb;\n  reg A; wire X;\n  $cell dut (.$pin_in\(A), .$pin_out\(X));\n  initial begin"
foreach b $seq {
    puts $tb "    A = 1'b$b; #1000000000; \$display(\"AX %b %b\", A, X);"
}
puts $tb "    \$finish;\n  end\nendmodule"
close $tb
set log $workdir/iverilog.log
if {[catch {exec iverilog -gspecify -o $workdir/tb_$cell.vvp $workdir/tb_$cell.v $model >& $log} err]} {
    set f [open $out w]; puts $f "error iverilog: [string map {\n { }} $err]"; close $f
    exit 0
}
set res [exec vvp -n $workdir/tb_$cell.vvp]
set xs ""
foreach line [split $res \n] { if {[regexp {^AX (\S) (\S)} $line -> a x]} { append xs $x } }
set np [llength $sim::preroll]; set nb [llength $sim::bits]
set f [open $out w]
puts $f "# X of the Verilog model $model ($cell) after each window of the sign-off pattern"
puts $f "pattern [join $seq {}]"
puts $f "x_all $xs"
puts $f "bits_seq [join $sim::bits {}]"
puts $f "x_expect [string range $xs $np [expr {$np+$nb-1}]]"
puts $f "hold_bits [join $sim::hold_bits {}]"
puts $f "x_expect_hold [string range $xs [expr {$np+$nb}] end]"
close $f
