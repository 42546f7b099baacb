# A small Liberty reader for the verification checks (written apart from char/libparse.tcl).
# lib::read path -> group; group = {type args attrs children}: attrs a list of {name value} where a
# complex attribute (index_1 ("..."), values (...), voltage_map (a, b)) keeps its argument list as value.
namespace eval lib {}

proc lib::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    return [regexp -all -inline {"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+} $text]
}
proc lib::unq {t} { if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }; return $t }

proc lib::read {path} {
    set f [open $path]; set text [::read $f]; close $f
    variable toks [tokens $text]
    variable pos 0
    set top [list ROOT {} {} {}]
    set kids [body]
    return [list ROOT {} {} $kids]
}
# parses statements until '}' or end; returns a list of items {attr name value} or {group ...}
proc lib::body {} {
    variable toks; variable pos
    set items {}
    while {$pos < [llength $toks]} {
        set t [lindex $toks $pos]
        if {$t eq "\}"} { incr pos; break }
        if {$t eq ";"} { incr pos; continue }
        set name $t; incr pos
        set n [lindex $toks $pos]
        if {$n eq ":"} {
            incr pos
            set v ""
            while {$pos < [llength $toks] && [lindex $toks $pos] ne ";" && [lindex $toks $pos] ne "\}"} {
                append v [unq [lindex $toks $pos]]; incr pos
            }
            lappend items [list attr $name $v]
        } elseif {$n eq "("} {
            incr pos
            set args {}
            while {$pos < [llength $toks] && [lindex $toks $pos] ne ")"} {
                set a [lindex $toks $pos]
                if {$a ne ","} { lappend args [unq $a] }
                incr pos
            }
            incr pos
            if {[lindex $toks $pos] eq "\{"} {
                incr pos
                set sub [body]
                lappend items [list group $name $args $sub]
            } else {
                lappend items [list attr $name $args]
            }
        } else {
            error "liberty: unexpected token '$n' after '$name' at token $pos"
        }
    }
    return $items
}
# helpers on an item list
proc lib::groups {items type {arg *}} {
    set r {}
    foreach it $items {
        if {[lindex $it 0] eq "group" && [lindex $it 1] eq $type && [string match $arg [join [lindex $it 2] ,]]} { lappend r $it }
    }
    return $r
}
proc lib::attr {items name {default ""}} {
    foreach it $items {
        if {[lindex $it 0] eq "attr" && [lindex $it 1] eq $name} { return [lindex $it 2] }
    }
    return $default
}
proc lib::attrs {items name} {
    set r {}
    foreach it $items { if {[lindex $it 0] eq "attr" && [lindex $it 1] eq $name} { lappend r [lindex $it 2] } }
    return $r
}
proc lib::kids {group} { return [lindex $group 3] }
# numbers of a "1, 2, 3" string list (index or one values row)
proc lib::nums {s} {
    set r {}
    foreach x [split [join $s ,] ,] { set x [string trim $x]; if {$x ne ""} { lappend r $x } }
    return $r
}
# a table group (cell_rise ...) -> dict index_1 index_2 values(rows) template
proc lib::table {libkids tgroup} {
    set it [lindex $tgroup 3]
    set tmpl [lindex $tgroup 2 0]
    set d [dict create template $tmpl]
    # template variables
    set v1 ""; set v2 ""
    foreach kind {lu_table_template power_lut_template} {
        foreach tg [groups $libkids $kind $tmpl] {
            set v1 [attr [kids $tg] variable_1]; set v2 [attr [kids $tg] variable_2]
            set ti1 [attr [kids $tg] index_1]; set ti2 [attr [kids $tg] index_2]
        }
    }
    dict set d variable_1 $v1; dict set d variable_2 $v2
    set i1 [attr $it index_1]; set i2 [attr $it index_2]
    if {$i1 eq "" && [info exists ti1]} { set i1 $ti1 }
    if {$i2 eq "" && [info exists ti2]} { set i2 $ti2 }
    dict set d index_1 [nums $i1]; dict set d index_2 [nums $i2]
    set rows {}
    foreach r [attr $it values] { lappend rows [nums $r] }
    dict set d values $rows
    return $d
}
# value of a table at (i, j) in index_1 / index_2 positions
proc lib::at {tab i j} { return [lindex [dict get $tab values] $i $j] }
# value of a table at (x = input transition, y = load) in the table's units, bilinear in its own
# axes and variable order (exact at the table points); "" when outside the axes
proc lib::interp {tab slew load} {
    if {[string match *transition* [dict get $tab variable_1]]} {
        set x $slew; set y $load; set swap 0
    } else {
        set x $load; set y $slew; set swap 0
    }
    set i1 [dict get $tab index_1]; set i2 [dict get $tab index_2]
    set vals [dict get $tab values]
    if {[llength $i2] == 0} { set i2 {0}; set vals [lmap r $vals {list $r}] }
    lassign [bracket $i1 $x] a fa
    lassign [bracket $i2 $y] b fb
    if {$a eq "" || $b eq ""} { return "" }
    set b1 [expr {min($b+1, [llength $i2]-1)}]; set a1 [expr {min($a+1, [llength $i1]-1)}]
    set v00 [lindex $vals $a $b];  set v01 [lindex $vals $a $b1]
    set v10 [lindex $vals $a1 $b]; set v11 [lindex $vals $a1 $b1]
    return [expr {(1-$fa)*((1-$fb)*$v00+$fb*$v01) + $fa*((1-$fb)*$v10+$fb*$v11)}]
}
# position of x in an ascending axis: {index fraction}; exact points give fraction 0
proc lib::bracket {axis x} {
    set n [llength $axis]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $axis $i]
        if {abs($x-$a) <= 1e-9*max(abs($a),1e-30)} { return [list $i 0.0] }
    }
    if {$n == 1} { return {{} {}} }
    for {set i 0} {$i < $n-1} {incr i} {
        set a [lindex $axis $i]; set b [lindex $axis [expr {$i+1}]]
        if {$x > $a && $x < $b} { return [list $i [expr {($x-$a)/($b-$a)}]] }
    }
    return {{} {}}
}
