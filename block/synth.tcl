# yosys -c block/synth.tcl : maps block/relay_counter.v onto sky130_fd_sc_hd (tt Liberty) with the
# flow's don't-use list (platforms/sky130hd/config.mk DONT_USE_CELLS: no lpflow, no probe cells);
# our level shifters stay black boxes taken from our Liberty (every listed cell is in it).
# env: HD_LIB (hd Liberty), RS_LIB (our Liberty), DONT_USE_MK (platform config.mk), SRC, OUT, TOPMOD,
#      CELL_MACROS ("NAME=cell ...": Verilog macros naming the cell of each block role, defined for SRC,
#      e.g. RS_CLOCK_CELL=lsclk_1 RS_ENABLE_CELL=lsup_1; block/block.mk resolves them from cells/library.tcl)
yosys -import
set hd  $::env(HD_LIB)
set rs  $::env(RS_LIB)

# DONT_USE_CELLS from the flow platform's config.mk
set fh [open $::env(DONT_USE_MK)]; set mk [read $fh]; close $fh
set dont_use {}
set on 0
foreach line [split $mk \n] {
    if {[regexp {DONT_USE_CELLS\s*\+?=} $line]} { set on 1; set line [regsub {.*DONT_USE_CELLS\s*\+?=} $line ""] }
    if {!$on} continue
    foreach w [regsub -all {\\} $line " "] { lappend dont_use $w }
    if {![regexp {\\\s*$} $line]} { set on 0 }
}
if {[llength $dont_use] < 10} { error "no DONT_USE_CELLS found in $::env(DONT_USE_MK)" }
set du {}
foreach c $dont_use { lappend du -dont_use $c }
puts "DONT_USE [llength $dont_use] cells"

read_liberty -lib -ignore_miss_dir -setattr blackbox $hd
read_liberty -lib -ignore_miss_dir -setattr blackbox $rs
set defs {}
foreach m $::env(CELL_MACROS) {
    if {![regexp {^[A-Z_]+=[A-Za-z0-9_]+$} $m]} { error "bad CELL_MACROS entry '$m'" }
    lappend defs -D$m
}
puts "CELL_MACROS $::env(CELL_MACROS)"
read_verilog {*}$defs $::env(SRC)
hierarchy -check -top $::env(TOPMOD)
synth -top $::env(TOPMOD) -flatten
dfflibmap -liberty $hd {*}$du
opt
abc -liberty $hd {*}$du
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean -purge
tee -o $::env(OUT).stat stat -liberty $hd
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
