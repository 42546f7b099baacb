# openroad -exit block/pnr.tcl : places and routes the relay_counter block.
# Inputs (env): TECH_LEF HD_LEF SITE_LEF LS_LEF HD_LIB RS_LIB NETLIST SDC TOPMOD OUT THREADS PLATFORM_DIR
#               BLOCK_DIR TEMPLATE_TCL (tech/template.tcl)
#               UTIL (core utilization %), DENSITY (placement), HOLD_MARGIN (ns), LS_MASTER (lsup_1),
#               DAMAGE (empty; keep_dh_rows only for the gate's edge case in block/block.mk)
# Outputs in $OUT: relay_counter.{odb,def}, relay_counter.pwr.v (powered netlist), relay_counter.lvs.v
#   (powered, without the device-less tap/fill cells), pnr.rpt (key value lines), route_drc.rpt,
#   power-grid error files.
# The floorplan follows ../shared/notes/block-flow.md: our double-height SITE is added with
# -additional_sites; the double-height rows are removed before tapcell and pdngen (pdngen draws wrong
# followpin polarity while they exist) and recreated only in the column under the VDDL strap.
set out     $::env(OUT)
set top     $::env(TOPMOD)
set lsm     $::env(LS_MASTER)
set_thread_count $::env(THREADS)
source $::env(TEMPLATE_TCL)   ;# tpl arch rail_w: the met1 rail width of hd and of our cells

set rpt [open $out/pnr.rpt w]
set fails {}
proc rpt {k v} { global rpt; puts $rpt "$k $v"; flush $rpt; puts "RPT $k $v" }
proc gate {k v ok} { global fails; rpt $k $v; if {!$ok} { lappend fails "$k $v" } }

read_lef $::env(TECH_LEF)
read_lef $::env(HD_LEF)
read_lef $::env(SITE_LEF)
read_lef $::env(LS_LEF)
read_liberty $::env(HD_LIB)
read_liberty $::env(RS_LIB)
read_verilog $::env(NETLIST)
link_design $top
read_sdc $::env(SDC)

set db    [ord::get_db]
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set ls_master [$db findMaster $lsm]
if {$ls_master eq "NULL"} { error "no master $lsm in $::env(LS_LEF)" }
set dh_site [$ls_master getSite]
set dh_name [$dh_site getName]
rpt dh_site $dh_name
set ls_insts {}
foreach inst [$block getInsts] { if {[[$inst getMaster] getName] eq $lsm} { lappend ls_insts $inst } }
rpt ls_instances [llength $ls_insts]

# ---- floorplan --------------------------------------------------------------------------------
initialize_floorplan -utilization $::env(UTIL) -aspect_ratio 1 -core_space 4 \
    -site unithd -additional_sites $dh_name
set core [$block getCoreArea]
set cx0 [$core xMin]; set cy0 [$core yMin]; set cx1 [$core xMax]; set cy1 [$core yMax]
# remember the double-height rows (origin y -> orientation), then remove them
# (DAMAGE=keep_dh_rows, a gate edge case only: keep them, as a naive flow would)
set damage [expr {[info exists ::env(DAMAGE)] ? $::env(DAMAGE) : ""}]
rpt damage [expr {$damage eq "" ? "none" : $damage}]
set dh_rows {}
foreach row [$block getRows] {
    if {[[$row getSite] getName] eq $dh_name} {
        set o [$row getOrigin]
        lappend dh_rows [list [lindex $o 1] [$row getOrient]]
        if {$damage ne "keep_dh_rows"} { odb::dbRow_destroy $row }
    }
}
set dh_rows [lsort -integer -index 0 $dh_rows]
rpt dh_rows_from_floorplan [llength $dh_rows]
if {[llength $dh_rows] < [llength $ls_insts]} { error "too few double-height rows" }
source $::env(PLATFORM_DIR)/make_tracks.tcl


# ---- the level-shifter column -----------------------------------------------------------------
# stacked in consecutive double rows around the core centre, placed FIRM BEFORE the tap cells:
# tapcell leaves out the taps that would fall under a placed FIRM cell (block-flow.md), which is
# right for lsup_1: it carries its own VGND, VDDH and VDDL taps (and is wider than the tap pitch)
set site_w [$dh_site getWidth]
set ls_w   [$ls_master getWidth]
set ls_h   [$ls_master getHeight]
set nls    [llength $ls_insts]
set mid    [expr {([llength $dh_rows] - $nls) / 2}]
set col_rows [lrange $dh_rows $mid [expr {$mid + $nls - 1}]]
set centre [expr {($cx0 + $cx1 - $ls_w) / 2}]
set col_x [expr {$cx0 + (($centre - $cx0) / $site_w) * $site_w}]
if {$col_x < $cx0 || $col_x + $ls_w > $cx1} { error "no room for the level-shifter column" }
set i 0
foreach inst $ls_insts {
    lassign [lindex $col_rows $i] y orient
    $inst setOrient $orient
    $inst setLocation $col_x $y
    $inst setPlacementStatus FIRM
    incr i
}
rpt column_x_um [expr {double($col_x) / $dbu}]

# ---- tap cells (after the FIRM level shifters, see above) ---------------------------------------
set ::env(TAP_CELL_NAME) sky130_fd_sc_hd__tapvpwrvgnd_1
source $::env(PLATFORM_DIR)/tapcell.tcl
# VDDL pin centre (x) of the placed cells: all must agree (one strap)
# (the met2 shapes of the pin only: the LEF pin may also list its n-well)
set vddl_x {}
foreach inst $ls_insts {
    set mt [$ls_master findMTerm VDDL]
    if {$mt eq "NULL"} { error "$lsm has no VDDL pin" }
    set xs {}
    foreach mp [$mt getMPins] {
        foreach g [$mp getGeometry] {
            if {[[$g getTechLayer] getName] ne "met2"} continue
            # x in the block: R0/MX keep the master's x, MY/R180 mirror it
            set lx [[$inst getBBox] xMin]
            if {[$inst getOrient] in {R0 MX}} {
                lappend xs [expr {$lx + [$g xMin]}] [expr {$lx + [$g xMax]}]
            } else {
                lappend xs [expr {$lx + $ls_w - [$g xMax]}] [expr {$lx + $ls_w - [$g xMin]}]
            }
        }
    }
    if {![llength $xs]} { error "$lsm VDDL pin has no met2 shape" }
    set xs [lsort -integer $xs]
    lappend vddl_x [expr {([lindex $xs 0] + [lindex $xs end]) / 2}]
}
if {[llength [lsort -unique $vddl_x]] != 1} { error "VDDL pins not in one column: $vddl_x" }
set vddl_cx [lindex $vddl_x 0]
rpt vddl_strap_x_um [expr {double($vddl_cx) / $dbu}]

# ---- power grid (double-height rows absent) ----------------------------------------------------
source $::env(BLOCK_DIR)/pdn.tcl
pdngen
# recreate the double-height rows under the column only
set i 0
if {$damage eq "keep_dh_rows"} { set col_rows {} }
foreach r $col_rows {
    lassign $r y orient
    odb::dbRow_create $block DH_ROW_$i $dh_site $col_x $y $orient HORIZONTAL [expr {$ls_w / $site_w}] $site_w
    incr i
}
set ndh 0
foreach row [$block getRows] { if {[[$row getSite] getName] eq $dh_name} { incr ndh } }
rpt dh_rows_after_pdn $ndh

# ---- placement ----------------------------------------------------------------------------------
global_placement -skip_io -density $::env(DENSITY)
place_pins -hor_layers met3 -ver_layers met2
global_placement -density $::env(DENSITY)
detailed_placement
# hold: the SDC clock uncertainty (corners.tcl) applies to hold too; fix it with delay cells
source $::env(PLATFORM_DIR)/setRC.tcl
estimate_parasitics -placement
rpt hold_slack_before_repair_ns [format %.3f [worst_slack -min]]
# hold delay cells only (the long-delay hd cells), the flow's don't-use list stays in force
set hold_only {}
foreach lc [get_lib_cells */sky130_fd_sc_hd__*] {
    set n [get_name $lc]
    if {[regexp {^sky130_fd_sc_hd__(buf|clkbuf|bufbuf|clkdlybuf4s[0-9]+|dlygate4sd[12]|dlymetal6s[24]s|inv|clkinv|bufinv)_} $n]} {
        lappend hold_only $lc
    }
}
set_dont_use $hold_only
# repair_timing stops at its buffer budget (100 % of the instances): call it until hold is met
for {set pass 0} {$pass < 6 && [worst_slack -min] < $::env(HOLD_MARGIN)} {incr pass} {
    catch {repair_timing -hold -hold_margin $::env(HOLD_MARGIN) -max_buffer_percent 100}
}
unset_dont_use $hold_only
detailed_placement
estimate_parasitics -placement
set nhold 0
foreach inst [$block getInsts] { if {[string match *dlygate* [[$inst getMaster] getName]]} { incr nhold } }
rpt hold_delay_cells $nhold
rpt hold_slack_placed_ns [format %.3f [worst_slack -min]]
rpt setup_slack_placed_ns [format %.3f [worst_slack -max]]
set pfail [catch {check_placement -verbose} msg]
gate check_placement [expr {$pfail ? "FAIL" : "PASS"}] [expr {!$pfail}]
filler_placement sky130_fd_sc_hd__fill_*
# cells added after pdngen (hold delay cells, fillers) get their supply pins connected too
global_connect
set pfail [catch {check_placement -verbose} msg]
gate check_placement_filled [expr {$pfail ? "FAIL" : "PASS"}] [expr {!$pfail}]
# the level shifters did not move
set moved 0
foreach inst $ls_insts { if {[lindex [$inst getLocation] 0] != $col_x} { incr moved } }
gate ls_moved $moved [expr {$moved == 0}]

# ---- routing ------------------------------------------------------------------------------------
set_routing_layers -signal met1-met5 -clock met1-met5
global_route -congestion_iterations 50
detailed_route -output_drc $out/route_drc.rpt -verbose 0 -or_seed 1
source $::env(BLOCK_DIR)/route_drc_count.tcl
set nviol [route_drc_count $out/route_drc.rpt]
gate route_drc_violations $nviol [expr {$nviol == 0}]

# ---- power-grid connectivity --------------------------------------------------------------------
source $::env(BLOCK_DIR)/pgrid.tcl
foreach {net r} [pgrid_check $out {VDDL VDDH VGND}] { gate check_power_grid_$net $r [expr {$r eq "PASS"}] }

# ---- figures and outputs ------------------------------------------------------------------------
set ninst 0; set nstd 0; set nphys 0
foreach inst [$block getInsts] {
    incr ninst
    set m [[$inst getMaster] getName]
    if {[regexp {__(tap|fill|decap)} $m]} { incr nphys } else { incr nstd }
}
set die [$block getDieArea]
rpt die_um "[expr {double([$die dx]) / $dbu}] x [expr {double([$die dy]) / $dbu}]"
rpt core_um "[expr {double($cx1 - $cx0) / $dbu}] x [expr {double($cy1 - $cy0) / $dbu}]"
rpt instances $ninst
rpt logic_instances $nstd
rpt physical_instances $nphys
write_db  $out/$top.odb
write_def $out/$top.def
write_verilog -include_pwr_gnd $out/$top.pwr.v
# device-less physical cells are dropped by Magic extraction: keep them out of the LVS netlist
set phys {}
foreach lib [$db getLibs] {
    foreach m [$lib getMasters] {
        if {[regexp {__(tapvpwrvgnd_1|fill_[0-9]+)$} [$m getName]]} { lappend phys [$m getName] }
    }
}
write_verilog -include_pwr_gnd -remove_cells $phys $out/$top.lvs.v
puts $rpt [expr {[llength $fails] ? "RESULT FAIL [join $fails {; }]" : "RESULT PASS"}]
close $rpt
