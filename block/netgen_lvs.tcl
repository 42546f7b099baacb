# netgen -batch source block/netgen_lvs.tcl
# env: LAY (extracted SPICE), TOP, HD_SPICE (kit hd SPICE), LS_CDL (our hand CDL of the level
#      shifter), SCH_V (OpenROAD powered Verilog of the block), SETUP (kit netgen setup), OUT (log)
set lay [readnet spice $::env(LAY)]
set sch [readnet spice $::env(HD_SPICE)]
readnet spice $::env(LS_CDL) $sch
readnet verilog $::env(SCH_V) $sch
lvs "$lay $::env(TOP)" "$sch $::env(TOP)" $::env(SETUP) $::env(OUT) -json
