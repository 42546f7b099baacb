# magic -dnull -noconsole -rcfile $KIT/libs.tech/magic/sky130A.magicrc block/magic_ext.tcl
# env: GDS (merged block GDS), TOP, OUT (SPICE netlist; the .ext files go to the current directory)
# LVS extraction of the merged block: every cell from its own GDS, our level shifters included (real devices,
# not a black box), hierarchical, ports from the stream's pin labels.
gds readonly true
gds read $::env(GDS)
load $::env(TOP)
select top cell
extract no capacitance
extract no coupling
extract no resistance
extract all
ext2spice lvs
ext2spice -o $::env(OUT)
quit -noprompt
