# Magic session for the layout limit cases of one cell (tests/cases/<family>/layout_limits.tsv, target
# `layout-limits` in cells/cells.mk): every case built and checked in this one session.
# Environment: LIM_TOP (the repo), LIM_CELL, LIM_CASES (the case table), LIM_DIR (output folder); LIM_BETWEEN
# "PYTHON CELLDIR TAP..." for a VDDL-region cell without taps (checked between the region's edge taps, as the
# DRC gate checks it; DRC_TAPLESS names it so its own nwell.4/LU count as info, signoff/drc_magic.tcl).
# Per case, in the emptied folder LIM_DIR/<case>: the cell built from its sizes file plus the case's overrides
# (<cell>.sizes.tcl, .mag, .gds, .lef, .geom.tcl), into an emptied cell database with the family's Tcl sourced
# afresh (what a fresh Magic sees); build.log gets "LIMIT-BUILT" or "LIMIT-STOP <message>" (the proc's own
# limit message); a built GDS gets Magic drc(full) (signoff/drc_magic.tcl, cell.magic) and a line
# `<case> <gds> <cell> <dir>/cell cell` in LIM_DIR/built.lst, the layouts of the one kit-deck run over every
# built case (signoff/array.py batch @built.lst; the case's items go to <dir>/cell.klayout). cells/limits_report.tcl writes the report.
units internal
snap internal
units microns
set top $::env(LIM_TOP)
set cell $::env(LIM_CELL)
set fam [lindex [split $cell _] 0]
set dir $::env(LIM_DIR)
set ::drcm_lib 1
source $top/signoff/drc_magic.tcl
set here [pwd]
file mkdir $dir
set lst [open $dir/built.lst w]
set h [open $::env(LIM_CASES)]
set rows [split [read $h] \n]
close $h

# builds one case into out; returns "" or the proc's error (the limit message)
proc build_case {out ovr} {
    global top cell fam
    drcm::clear
    foreach ns [list ::dev ::$fam] { if {[namespace exists $ns]} { namespace delete $ns } }
    unset -nocomplain ::sizes ::template ::geom
    units internal
    snap internal
    units microns
    source $top/tech/template.tcl
    source $top/cells/devices.tcl
    source $top/cells/$fam/$fam.tcl
    source $top/cells/$fam/$cell.sizes.tcl
    # overrides: DEVICE key value ...; a device name (M followed by capitals/digits, where a key is expected)
    # not in the sizes file is added (give all its keys: dev w l nf d g s b)
    set dev ""; set key ""
    foreach tok $ovr {
        if {$key eq "" && [regexp {^M[A-Z0-9]+$} $tok]} { set dev $tok; continue }
        if {$key eq ""} { set key $tok } else { dict set ::sizes $cell $dev $key $tok; set key "" }
    }
    set f [open $out/$cell.sizes.tcl w]
    puts $f "dict set ::sizes $cell {[dict get $::sizes $cell]}"
    close $f
    if {[catch {$cell $out $out/$cell.sizes.tcl} err]} { return $err }
    return ""
}

foreach row $rows {
    lassign [split $row \t] case expect ovr
    if {$case eq "" || [string index $case 0] eq "#"} continue
    set out $dir/$case
    file delete -force $out
    file mkdir $out
    set err [build_case $out $ovr]
    cd $here
    set f [open $out/build.log w]
    puts $f [expr {$err eq "" ? "LIMIT-BUILT" : "LIMIT-STOP $err"}]
    close $f
    if {$err eq "" && [file exists $out/$cell.gds] && [file size $out/$cell.gds] > 0} {
        if {[info exists ::env(LIM_BETWEEN)] && $::env(LIM_BETWEEN) ne ""} {
            # a VDDL-region cell without taps: checked between the region's edge taps (signoff/array.py between)
            lassign $::env(LIM_BETWEEN) py celldir
            exec $py $top/signoff/array.py between $out/$cell.gds $cell $out/between.gds $celldir {*}[lrange $::env(LIM_BETWEEN) 2 end]
            drcm::check $out/between.gds ${cell}_between $out/cell.magic magic_cell
            puts $lst "$case $out/between.gds ${cell}_between $out/cell cell"
        } else {
            drcm::check $out/$cell.gds $cell $out/cell.magic magic_cell
            puts $lst "$case $out/$cell.gds $cell $out/cell cell"
        }
        flush $lst
    }
}
close $lst
quit -noprompt
