# tclsh block/site_lef.tcl TEMPLATE_TCL CELL_LEF OUT_LEF
# OpenROAD needs the double-height SITE before the cell LEF that names it. When the cell LEF does
# not define it, writes a LEF holding only that SITE, from tech/template.tcl (site_name, site_w,
# site_h); otherwise writes a LEF without it (nothing to add).
lassign $argv template_tcl cell_lef out
source $template_tcl
set name [tpl arch site_name]
set fh [open $cell_lef]; set t [read $fh]; close $fh
set fh [open $out w]
puts $fh "VERSION 5.7 ;\nBUSBITCHARS \"\[\]\" ;\nDIVIDERCHAR \"/\" ;"
if {![regexp -line "^\\s*SITE\\s+$name\\s*$" $t]} {
    puts $fh "# from tech/template.tcl (the cell LEF names SITE $name without defining it)"
    puts $fh "SITE $name\n  SYMMETRY Y ;\n  CLASS CORE ;\n  SIZE [tpl arch site_w] BY [tpl arch site_h] ;\nEND $name"
}
puts $fh "END LIBRARY"
close $fh
