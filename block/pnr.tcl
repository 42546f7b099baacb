# openroad -exit block/pnr.tcl : places and routes the relay_counter block.
# Inputs (env): TECH_LEF HD_LEF SITE_LEF LS_LEFS (every listed cell's LEF) HD_LIB RS_LIB NETLIST SDC
#               TOPMOD OUT THREADS PLATFORM_DIR BLOCK_DIR TEMPLATE_TCL (tech/template.tcl)
#               LIBRARY_TCL (cells/library.tcl: which listed cells are VDDL-region cells, well taps, body pins)
#               UTIL (core utilization %), DENSITY (placement), HOLD_MARGIN (ns),
#               LS_MASTERS (the library's cells, cells/library.tcl: every double-height master),
#               DAMAGE (empty; for the gates' edge cases in block/block.mk only: keep_dh_rows,
#               ls_shift_<n>: the last level shifter placed n sites right of its VDDL-aligned place, or
#               region_strap_over_<nm> / _under_<nm>: the region's met3 VDDL strap nm taller / shorter than the
#               region pins' common y span, or region_gap: the region row's right edge tap one site off)
# Outputs in $OUT: relay_counter.{odb,def}, relay_counter.pwr.v (powered netlist), relay_counter.lvs.v
#   (powered, without the device-less tap/fill cells), pnr.rpt (key value lines), route_drc.rpt,
#   power-grid error files.
# The floorplan follows ../shared/notes/block-flow.md: our double-height SITE is added with
# -additional_sites; the double-height rows are removed before tapcell and pdngen (pdngen draws wrong
# followpin polarity while they exist) and recreated only under our placed cells. The level shifters
# with their own VDDL well (no `region` in their spec) stand in one column whose VDDL pins all lie under
# one met4 VDDL strap. The VDDL-region cells of the netlist (spec `region vddl`: lsdn_1, the results' cell)
# stand in one VDDL region row built by the region rule (tech/template.tcl group region): the edge tap R0,
# the region cells with inner taps at most tap_pitch apart (at least one), the edge tap MY, abutting; the
# edge tap is the well tap whose n-well leaves the region's edge gap on its x = 0 side, the inner tap the
# one whose well reaches both edges (read from their LEFs). A met3 VDDL strap runs along the region row
# over the cells' met2 VDDL pins (a macro grid drops via2 on each) and meets the met4 VDDL strap.
set out     $::env(OUT)
set top     $::env(TOPMOD)
set lsms    $::env(LS_MASTERS)
set_thread_count $::env(THREADS)
source $::env(TEMPLATE_TCL)   ;# tpl arch rail_w: the met1 rail width of hd and of our cells

set rpt [open $out/pnr.rpt w]
set fails {}
proc rpt {k v} { global rpt; puts $rpt "$k $v"; flush $rpt; puts "RPT $k $v" }
proc gate {k v ok} { global fails; rpt $k $v; if {!$ok} { lappend fails "$k $v" } }

read_lef $::env(TECH_LEF)
read_lef $::env(HD_LEF)
read_lef $::env(SITE_LEF)
foreach f $::env(LS_LEFS) { read_lef $f }
read_liberty $::env(HD_LIB)
read_liberty $::env(RS_LIB)
read_verilog $::env(NETLIST)
link_design $top
read_sdc $::env(SDC)

set db    [ord::get_db]
set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
# every listed cell: a double-height master on one common SITE
set dh_site ""
foreach lsm $lsms {
    set m [$db findMaster $lsm]
    if {$m eq "NULL"} { error "no master $lsm in $::env(LS_LEFS)" }
    if {$dh_site eq ""} { set dh_site [$m getSite] }
    if {[[$m getSite] getName] ne [$dh_site getName]} {
        error "$lsm is on SITE [[$m getSite] getName], not [$dh_site getName]"
    }
}
set dh_name [$dh_site getName]
rpt dh_site $dh_name
# the netlist's instances of listed cells, by name: the column's (their own VDDL well) and the VDDL-region
# cells (spec `region vddl`), placed in the region row with the region's tap cells (spec `kind welltap`)
source $::env(LIBRARY_TCL)
set region_masters [lib::region]
set tap_masters    [lib::taps]
set ls_insts {}
foreach inst [$block getInsts] { if {[[$inst getMaster] getName] in $lsms} { lappend ls_insts $inst } }
set ls_insts [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $ls_insts]
rpt ls_instances [llength $ls_insts]
set col_insts {}; set rgn_cells {}
foreach inst $ls_insts {
    if {[[$inst getMaster] getName] in $region_masters} { lappend rgn_cells $inst } else { lappend col_insts $inst }
}
rpt column_instances [llength $col_insts]
rpt region_cell_instances [llength $rgn_cells]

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
if {[llength $dh_rows] < [llength $col_insts] + 1} { error "too few double-height rows" }
source $::env(PLATFORM_DIR)/make_tracks.tcl


# ---- the level-shifter column -----------------------------------------------------------------
# stacked in consecutive double rows around the core centre, placed FIRM BEFORE the tap cells:
# tapcell leaves out the taps that would fall under a placed FIRM cell (block-flow.md), which is
# right for our cells: each carries its own VGND, VDDH and VDDL taps. The cells differ in width and in
# where their VDDL pin is: each instance is placed (on the site grid) so that its VDDL met2 pin is
# centred as near the core centre as the grid allows, so one met4 VDDL strap covers every pin.
# VDDL met2 pin span of a master along x (or y) {lo hi} (dbu, master coordinates; the LEF pin may also
# list its n-well: met2 only). Rows are R0/MX, which keep the master's x.
proc vddl_span {m {axis x}} {
    set mt [$m findMTerm VDDL]
    if {$mt eq "NULL"} { error "[$m getName] has no VDDL pin" }
    set xs {}
    foreach mp [$mt getMPins] {
        foreach g [$mp getGeometry] {
            if {[[$g getTechLayer] getName] eq "met2"} {
                if {$axis eq "x"} { lappend xs [$g xMin] [$g xMax] } else { lappend xs [$g yMin] [$g yMax] }
            }
        }
    }
    if {![llength $xs]} { error "[$m getName] VDDL pin has no met2 shape" }
    set xs [lsort -integer $xs]
    return [list [lindex $xs 0] [lindex $xs end]]
}
# the placed VDDL met2 pin of an instance along x or y {lo hi} (dbu, block coordinates; any orientation)
proc vddl_pin_box {inst axis} {
    set m [$inst getMaster]
    lassign [vddl_span $m $axis] a b
    lassign [$inst getLocation] lx ly
    set o [$inst getOrient]
    if {$axis eq "x"} {
        if {$o in {MY R180}} { return [list [expr {$lx + [$m getWidth] - $b}] [expr {$lx + [$m getWidth] - $a}]] }
        return [list [expr {$lx + $a}] [expr {$lx + $b}]]
    }
    if {$o in {MX R180}} { return [list [expr {$ly + [$m getHeight] - $b}] [expr {$ly + [$m getHeight] - $a}]] }
    return [list [expr {$ly + $a}] [expr {$ly + $b}]]
}
proc um {v} { global dbu; expr {double($v) / $dbu} }
proc rpt_inst {inst} {
    set b [$inst getBBox]
    rpt ls_inst_[$inst getName] "[[$inst getMaster] getName] [um [$b xMin]] [um [$b yMin]] [um [$b xMax]] [um [$b yMax]] [$inst getOrient]"
}
set site_w [$dh_site getWidth]
set nls    [llength $col_insts]
set mid    [expr {([llength $dh_rows] - $nls) / 2}]
set col_rows [lrange $dh_rows $mid [expr {$mid + $nls - 1}]]
set centre [expr {($cx0 + $cx1) / 2}]
set i 0
set ls_x {}
foreach inst $col_insts {
    set m [$inst getMaster]
    lassign [vddl_span $m] p0 p1
    set x [expr {$cx0 + round(double($centre - ($p0 + $p1) / 2 - $cx0) / $site_w) * $site_w}]
    if {$x < $cx0 || $x + [$m getWidth] > $cx1} { error "no room for [$inst getName] in the level-shifter column" }
    if {[regexp {^ls_shift_(\d+)$} $damage -> nsh] && $inst eq [lindex $col_insts end]} {
        set x [expr {$x + $nsh * $site_w}]
    }
    lassign [lindex $col_rows $i] y orient
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    lappend ls_x $x
    rpt_inst $inst
    incr i
}
rpt column_x_um [join [lmap x $ls_x {um $x}] ,]

# ---- the VDDL region row (tech/template.tcl group region) ----------------------------------------
# The edge tap and the inner tap, told apart by their LEF n-well: the edge tap's well leaves the
# region's edge gap (edge_gap) free on its x = 0 side (its outer side, R0 at the row's left end, MY at
# its right end); the inner tap's well reaches past both its edges.
proc nwell_xmin {m} {
    set xs {}
    foreach mt [$m getMTerms] {
        foreach mp [$mt getMPins] {
            foreach g [$mp getGeometry] { if {[[$g getTechLayer] getName] eq "nwell"} { lappend xs [$g xMin] } }
        }
    }
    foreach g [$m getObstructions] { if {[[$g getTechLayer] getName] eq "nwell"} { lappend xs [$g xMin] } }
    if {![llength $xs]} { return "" }
    return [tcl::mathfunc::min {*}$xs]
}
set rgn_insts {}; set rgn_x {}
if {[llength $rgn_cells]} {
    set edge_tap ""; set inner_tap ""
    foreach t $tap_masters {
        set m [$db findMaster $t]
        if {$m eq "NULL"} { error "no master $t" }
        set nx [nwell_xmin $m]
        if {$nx eq ""} continue
        if {$nx >= round([tpl region edge_gap] * $dbu)} { set edge_tap $m } elseif {$nx < 0} { set inner_tap $m }
    }
    if {$edge_tap eq "" || $inner_tap eq ""} { error "the listed well taps ($tap_masters) hold no edge tap or no inner tap" }
    rpt region_edge_tap [$edge_tap getName]
    rpt region_inner_tap [$inner_tap getName]
    # the row, left to right: {master orient inst} (inst "" = a tap made here). One inner tap at least
    # (before the middle region cell), and one more wherever the next tap centre would lie farther than
    # tap_pitch from the last
    set pitch [expr {round([tpl region tap_pitch] * $dbu)}]
    set we [$edge_tap getWidth]; set wt [$inner_tap getWidth]
    set seq [list [list $edge_tap R0 ""]]
    set x $we; set last_c [expr {$we / 2}]
    set nmid [expr {max(1, [llength $rgn_cells] / 2)}]
    set k 0
    foreach c [concat $rgn_cells [list END]] {
        set w [expr {$c eq "END" ? $we : [[$c getMaster] getWidth]}]
        set next_c [expr {$c eq "END" ? $x + $we / 2 : $x + $w + $wt / 2}]
        if {$k == $nmid || $next_c - $last_c > $pitch} {
            lappend seq [list $inner_tap R0 ""]
            set last_c [expr {$x + $wt / 2}]; incr x $wt
        }
        if {$c ne "END"} { lappend seq [list [$c getMaster] R0 $c]; incr x $w }
        incr k
    }
    lappend seq [list $edge_tap MY ""]
    set row_w [expr {$x + $we}]
    # the double row: the first R0 double row above the column (else below it), the row centred on the core
    set below {}; set above {}
    for {set j 0} {$j < [llength $dh_rows]} {incr j} {
        lassign [lindex $dh_rows $j] y orient
        if {$orient ne "R0" || ($j >= $mid && $j < $mid + $nls)} continue
        if {$j >= $mid + $nls} { lappend above $y } else { lappend below $y }
    }
    set ry [expr {[llength $above] ? [lindex $above 0] : [lindex $below end]}]
    if {$ry eq ""} { error "no R0 double row free for the VDDL region row" }
    set rx [expr {$cx0 + round(double($centre - $row_w / 2 - $cx0) / $site_w) * $site_w}]
    if {$rx < $cx0 || $rx + $row_w > $cx1} { error "no room for the VDDL region row ([um $row_w] um)" }
    set x $rx; set nt 0
    foreach s $seq {
        lassign $s m o inst
        # (DAMAGE=region_gap, a gate edge case only: the right edge tap one site off, a gap before it)
        if {$damage eq "region_gap" && $s eq [lindex $seq end]} { incr x $site_w }
        if {$inst eq ""} {
            set inst [odb::dbInst_create $block $m region_tap_$nt]
            incr nt
        }
        $inst setOrient $o
        $inst setLocation $x $ry
        $inst setPlacementStatus FIRM
        lappend rgn_insts $inst; lappend rgn_x $x
        rpt_inst $inst
        incr x [$m getWidth]
    }
    if {$damage eq "region_gap"} { incr row_w $site_w }
    rpt region_row_um "[um $rx] [um $ry] [um [expr {$rx + $row_w}]] [um [expr {$ry + [$dh_site getHeight]}]] R0"
    rpt region_order [join [lmap s $seq {string cat [[lindex $s 0] getName] : [lindex $s 1]}] ,]
    # tap centres at most tap_pitch apart (tech/template.tcl region tap_pitch)
    set tc {}
    foreach inst $rgn_insts {
        if {[[$inst getMaster] getName] in $tap_masters} {
            set b [$inst getBBox]; lappend tc [expr {([$b xMin] + [$b xMax]) / 2}]
        }
    }
    set gap 0
    foreach a [lrange $tc 0 end-1] b [lrange $tc 1 end] { set gap [expr {max($gap, $b - $a)}] }
    gate region_tap_pitch_max_um [um $gap] [expr {$gap <= $pitch}]
}
# per listed cell: how many placed instances (block.every_cell: each must be >= 1), which are absent
set placed [concat $col_insts $rgn_insts]
set absent {}
foreach lsm $lsms {
    set n 0
    foreach inst $placed { if {[[$inst getMaster] getName] eq $lsm} { incr n } }
    rpt ls_instances_$lsm $n
    if {!$n} { lappend absent $lsm }
}
rpt ls_cells_absent [expr {[llength $absent] ? [join $absent ,] : "none"}]

# ---- tap cells (after the FIRM level shifters, see above) ---------------------------------------
set ::env(TAP_CELL_NAME) sky130_fd_sc_hd__tapvpwrvgnd_1
source $::env(PLATFORM_DIR)/tapcell.tcl
# the VDDL strap: centred between the outermost placed VDDL pins of the column; every pin's met2 span must
# lie inside the strap (pdn.tcl strap_w), so pdngen can drop a via2+via3 stack onto each
set strap_w     1.6                ;# met4 strap width (um), as platforms/sky130hd/pdn.tcl (used by pdn.tcl)
set strap_pitch 13.6               ;# VDDH/VGND pair pitch (um) (pdn.tcl)
set rstrap_w    0.8                ;# met3 VDDL strap width along the region row (um) (pdn.tcl): inside every
                                   ;# region cell's met2 pin in y, clear of the rails' via stacks
set mg [[$db getTech] getManufacturingGrid]
set spans {}
foreach inst $placed {
    lassign [vddl_pin_box $inst x] p0 p1
    if {$inst in $col_insts} { lappend spans [list $p0 $p1] }
    rpt vddl_pin_x_um_[$inst getName] "[um $p0] [um $p1]"
}
set lo [tcl::mathfunc::min {*}[lmap sp $spans {lindex $sp 0}]]
set hi [tcl::mathfunc::max {*}[lmap sp $spans {lindex $sp 1}]]
set vddl_cx [expr {(($lo + $hi) / 2 / $mg) * $mg}]
set half [expr {round($strap_w * $dbu) / 2}]
set outside 0
foreach sp $spans {
    if {[lindex $sp 0] < $vddl_cx - $half || [lindex $sp 1] > $vddl_cx + $half} { incr outside }
}
rpt vddl_strap_x_um [um $vddl_cx]
rpt vddl_strap_span_um "[um [expr {$vddl_cx - $half}]] [um [expr {$vddl_cx + $half}]]"
gate vddl_pins_outside_strap $outside [expr {$outside == 0}]
# the region's met3 strap: centred on the region cells' met2 pins in y; each pin must hold it in y
if {[llength $rgn_insts]} {
    set ys {}
    foreach inst $rgn_insts { lappend ys {*}[vddl_pin_box $inst y] }
    set plo [tcl::mathfunc::max {*}[lmap {a b} $ys {set a}]]
    set phi [tcl::mathfunc::min {*}[lmap {a b} $ys {set b}]]
    # (DAMAGE=region_strap_over_<nm> / _under_<nm>, gate edge cases only: the strap as tall as the pins' common
    # y span plus / minus nm)
    if {[regexp {^region_strap_(over|under)_(\d+)$} $damage -> sense nm]} {
        set rstrap_w [expr {double($phi - $plo + ($sense eq "over" ? 1 : -1) * $nm * $dbu / 1000) / $dbu}]
    }
    rpt region_vddl_strap_w_um $rstrap_w
    set rhalf [expr {round($rstrap_w * $dbu) / 2}]
    set vddl_ry [expr {(($plo + $phi) / 2 / $mg) * $mg}]
    set off 0
    foreach inst $rgn_insts {
        lassign [vddl_pin_box $inst y] a b
        if {$a > $vddl_ry - $rhalf || $b < $vddl_ry + $rhalf} { incr off }
    }
    rpt region_vddl_strap_y_um [um $vddl_ry]
    rpt region_vddl_strap_span_um "[um [expr {$vddl_ry - $rhalf}]] [um [expr {$vddl_ry + $rhalf}]]"
    gate region_pins_off_strap $off [expr {$off == 0}]
    incr outside $off
}
if {$outside} {
    # pdngen would stop (PDN-0233) or leave a pin unconnected: no block
    puts $rpt "RESULT FAIL [join $fails {; }]"
    close $rpt
    exit 0
}

# ---- power grid (double-height rows absent) ----------------------------------------------------
source $::env(BLOCK_DIR)/pdn.tcl
pdngen
# the region cells' body pins on the nets their spec ties them to (spec body: body pin -> supply pin)
foreach inst $rgn_insts {
    set m [[$inst getMaster] getName]
    if {![lib::has $m body]} continue
    foreach {bp sp} [lib::spec $m body] {
        set bn [[$inst findITerm $bp] getNet]; set sn [[$inst findITerm $sp] getNet]
        set bn [expr {$bn eq "NULL" ? "none" : [$bn getName]}]; set sn [expr {$sn eq "NULL" ? "none" : [$sn getName]}]
        gate body_[$inst getName]_$bp $bn [expr {$bn eq $sn && $bn ne "none"}]
    }
}
# the region cells' connections (every pin's net; a net that is a block port: its direction)
set ports {}
foreach inst $rgn_cells {
    foreach it [$inst getITerms] {
        set n [$it getNet]
        if {$n eq "NULL"} continue
        rpt net_of_[$inst getName]_[[$it getMTerm] getName] [$n getName]
        foreach bt [$n getBTerms] { dict set ports [$n getName] [$bt getIoType] }
    }
}
dict for {n io} $ports { rpt port_$n $io }
# recreate the double-height rows under our placed cells only
set i 0
foreach inst [expr {$damage eq "keep_dh_rows" ? {} : $placed}] {
    lassign [$inst getLocation] x y
    set w [[$inst getMaster] getWidth]
    set o [expr {[$inst getOrient] eq "MY" ? "R0" : [$inst getOrient]}]
    odb::dbRow_create $block DH_ROW_$i $dh_site $x $y $o HORIZONTAL [expr {$w / $site_w}] $site_w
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
foreach inst $placed x [concat $ls_x $rgn_x] {
    if {[lindex [$inst getLocation] 0] != $x || [$inst getPlacementStatus] ne "FIRM"} { incr moved }
}
gate ls_moved $moved [expr {$moved == 0}]
# nothing but the region's own cells inside the region row's box (the region rule decides what stands next to
# what: other cells only beyond its edge taps' outer sides)
if {[llength $rgn_insts]} {
    set foreign 0
    foreach inst [$block getInsts] {
        if {$inst in $rgn_insts} continue
        set b [$inst getBBox]
        if {[$b xMin] < $rx + $row_w && [$b xMax] > $rx && [$b yMin] < $ry + [$dh_site getHeight] && [$b yMax] > $ry} { incr foreign }
    }
    gate region_foreign_instances $foreign [expr {$foreign == 0}]
}

# ---- routing ------------------------------------------------------------------------------------
# (the edge cases of the placement and strap gates, DAMAGE ls_shift_<n> / region_*, stop before routing: their
# gates are decided by then; the power grid is still checked)
set route [expr {![regexp {^(ls_shift_|region_)} $damage]}]
if {$route} {
    set_routing_layers -signal met1-met5 -clock met1-met5
    global_route -congestion_iterations 50
    detailed_route -output_drc $out/route_drc.rpt -verbose 0 -or_seed 1
    source $::env(BLOCK_DIR)/route_drc_count.tcl
    set nviol [route_drc_count $out/route_drc.rpt]
    gate route_drc_violations $nviol [expr {$nviol == 0}]
} else { rpt route skipped_for_case }

# ---- power-grid connectivity --------------------------------------------------------------------
source $::env(BLOCK_DIR)/pgrid.tcl
foreach {net r} [pgrid_check $out {VDDL VDDH VGND}] { gate check_power_grid_$net $r [expr {$r eq "PASS"}] }
if {!$route} {
    puts $rpt [expr {[llength $fails] ? "RESULT FAIL [join $fails {; }]" : "RESULT PASS"}]
    close $rpt
    exit 0
}

# ---- figures and outputs ------------------------------------------------------------------------
set ninst 0; set nstd 0; set nphys 0
foreach inst [$block getInsts] {
    incr ninst
    set m [[$inst getMaster] getName]
    if {[regexp {__(tap|fill|decap)} $m] || $m in $tap_masters} { incr nphys } else { incr nstd }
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
# device-less physical cells (hd taps and fillers, our well taps: spec kind welltap) are dropped by Magic
# extraction: keep them out of the LVS netlist
set phys {}
foreach lib [$db getLibs] {
    foreach m [$lib getMasters] {
        if {[regexp {__(tapvpwrvgnd_1|fill_[0-9]+)$} [$m getName]] || [$m getName] in $tap_masters} { lappend phys [$m getName] }
    }
}
write_verilog -include_pwr_gnd -remove_cells $phys $out/$top.lvs.v
puts $rpt [expr {[llength $fails] ? "RESULT FAIL [join $fails {; }]" : "RESULT PASS"}]
close $rpt
