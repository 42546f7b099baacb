# Makes a modified copy of a Liberty file for the gate cases (text level).
# usage: tclsh libmod.tcl <in.lib> <out.lib> [-cell <name>] <op> args...
#   -cell: the operation applies inside that cell's group only (a Liberty holds every cell of the library);
#   without it, to the first match in the file
#   scale <table> <factor>                  every value of the table x factor
#   scale_at <table> <i> <j> <factor>       one entry x factor (i = row of index_1, j = index_2)
#   set_at <table> <i> <j> <value>          one entry set to value (Liberty units)
#   swap <tableA> <tableB>                  values of two tables exchanged
#   swap_at <table> <i1> <j1> <i2> <j2>     two entries of one table exchanged (e.g. the first and last index_1 of
#                                           one load column: min for max)
#   swap_col <tableA> <tableB> <j>          column j (index_2) exchanged between two tables (e.g. rise and fall
#                                           power at one load only)
#   transpose <table>                       values[i][j] <- values[j][i] (square tables)
#   flip <table> <1|2>                      values read from the other end of index_1 (rows reversed) or
#                                           of index_2 (each row reversed): min for max on that axis
#   attr <name> <old> <new>                 `name : old;` -> `name : new;` (first match)
#   pin_attr <pin> <name> <value>           pin's `name : v;` set to value
#   leak <when> <value>                     leakage_power block with this `when` set to value
#   swap_leak <whenA> <whenB>               values of two leakage_power blocks exchanged (swapped states)
#   drop_table <table>                      the first group `table (...) { ... }` removed (a garbled Liberty)
#   drop_attr <pin> <name>                  pin's `name : v;` removed
#   drop_leak <when>                        the leakage_power group with this `when` removed
proc tables_values {text table} {
    # returns the start and end offsets of the inside of values ( ... ) in the first group `table (...)`
    if {![regexp -indices "\\m${table}\\s*\\(\[^)\]*\\)\\s*\\x7b" $text g]} { error "no table $table" }
    set from [lindex $g 1]
    if {![regexp -indices -start $from {values\s*\(} $text v]} { error "no values in $table" }
    set s [expr {[lindex $v 1]+1}]
    set e [string first ")" $text $s]
    return [list $s [expr {$e-1}]]
}
proc rows_of {inside} {
    set rows {}
    foreach q [regexp -all -inline {"[^"]*"} $inside] {
        set r {}
        foreach x [split [string trim $q \"] ,] { set x [string trim $x]; if {$x ne ""} { lappend r $x } }
        lappend rows $r
    }
    return $rows
}
proc emit {rows} {
    set qs {}
    foreach r $rows { lappend qs "\"[join [lmap x $r {format %.7g $x}] {, }]\"" }
    return [join $qs ", \\\n                        "]
}
proc with_rows {text table script} {
    lassign [tables_values $text $table] s e
    set rows [rows_of [string range $text $s $e]]
    set rows [apply [list rows $script] $rows]
    return [string replace $text $s $e [emit $rows]]
}
set args [lassign $argv in out op]
set f [open $in]; set text [read $f]; close $f
set cell ""
if {$op eq "-cell"} { set args [lassign $args cell op] }
# the span of the cell's group `cell (name) { ... }` (braces counted; Liberty strings hold none)
proc cellspan {text cell} {
    if {![regexp -indices "\\mcell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)\\s*\\x7b" $text g]} { error "no cell $cell" }
    set depth 0
    for {set i [lindex $g 1]} {$i < [string length $text]} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "\x7b"} { incr depth } elseif {$ch eq "\x7d"} { incr depth -1; if {$depth == 0} { return [list [lindex $g 0] $i] } }
    }
    error "cell $cell not closed"
}
# text with its two (disjoint) spans {start end} exchanged
proc swap_spans {text a b} {
    lassign $a sa ea; lassign $b sb eb
    set va [string range $text $sa $ea]; set vb [string range $text $sb $eb]
    if {$sa < $sb} {
        set text [string replace $text $sb $eb $va]; return [string replace $text $sa $ea $vb]
    }
    set text [string replace $text $sa $ea $vb]; return [string replace $text $sb $eb $va]
}
# the offsets of the value of the leakage_power group whose `when` is when
proc leak_value {text when} {
    set start 0
    while {[regexp -indices -start $start {leakage_power\s*\(\s*\)\s*\{([^\}]*)\}} $text g body]} {
        set b [string range $text {*}$body]
        if {[regexp {when\s*:\s*"?([^";]+)"?\s*;} $b -> w] && [string map {" " ""} $w] eq $when} {
            regexp -indices {value\s*:\s*([^;]+);} $b -> vi
            return [list [expr {[lindex $body 0]+[lindex $vi 0]}] [expr {[lindex $body 0]+[lindex $vi 1]}]]
        }
        set start [lindex $g 1]
    }
    error "no leakage_power when $when"
}
if {$cell ne ""} {
    lassign [cellspan $text $cell] cs ce
    set whole $text
    set text [string range $whole $cs $ce]
}
switch -- $op {
    scale {
        lassign $args t k
        set text [with_rows $text $t "lmap r \$rows {lmap x \$r {expr {\$x*$k}}}"]
    }
    scale_at {
        lassign $args t i j k
        set text [with_rows $text $t "lset rows $i $j \[expr {\[lindex \$rows $i $j\]*$k}\]; set rows"]
    }
    set_at {
        lassign $args t i j v
        set text [with_rows $text $t "lset rows $i $j $v; set rows"]
    }
    swap {
        lassign $args a b
        set text [swap_spans $text [tables_values $text $a] [tables_values $text $b]]
    }
    swap_at {
        lassign $args t i1 j1 i2 j2
        set text [with_rows $text $t "set a \[lindex \$rows $i1 $j1\]; lset rows $i1 $j1 \[lindex \$rows $i2 $j2\]; lset rows $i2 $j2 \$a; set rows"]
    }
    swap_col {
        lassign $args ta tb j
        lassign [tables_values $text $ta] sa ea
        lassign [tables_values $text $tb] sb eb
        set ra [rows_of [string range $text $sa $ea]]; set rb [rows_of [string range $text $sb $eb]]
        if {[llength $ra] != [llength $rb]} { error "swap_col: $ta and $tb have different row counts" }
        for {set i 0} {$i < [llength $ra]} {incr i} {
            set a [lindex $ra $i $j]; lset ra $i $j [lindex $rb $i $j]; lset rb $i $j $a
        }
        # replace the later span first so the earlier offsets stay valid
        if {$sa > $sb} {
            set text [string replace $text $sa $ea [emit $ra]]; set text [string replace $text $sb $eb [emit $rb]]
        } else {
            set text [string replace $text $sb $eb [emit $rb]]; set text [string replace $text $sa $ea [emit $ra]]
        }
    }
    transpose {
        lassign $args t
        set text [with_rows $text $t {
            set n [llength $rows]; set r2 {}
            for {set j 0} {$j < [llength [lindex $rows 0]]} {incr j} {
                set row {}
                for {set i 0} {$i < $n} {incr i} { lappend row [lindex $rows $i $j] }
                lappend r2 $row
            }
            set r2
        }]
    }
    flip {
        lassign $args t axis
        switch -- $axis {
            1 { set text [with_rows $text $t {lreverse $rows}] }
            2 { set text [with_rows $text $t {lmap r $rows {lreverse $r}}] }
            default { error "flip: axis 1 or 2" }
        }
    }
    attr {
        lassign $args name old new
        if {![regsub "(\\m${name}\\s*:\\s*)\"?${old}\"?(\\s*;)" $text "\\1${new}\\2" text]} { error "no $name : $old" }
    }
    pin_attr {
        lassign $args pin name v
        if {![regexp -indices "\\mpin\\s*\\(\\s*\"?${pin}\"?\\s*\\)\\s*\\x7b" $text g]} { error "no pin $pin" }
        if {![regexp -indices -start [lindex $g 1] "\\m${name}\\s*:\\s*(\[^;\]+);" $text m vi]} { error "no $name in pin $pin" }
        set text [string replace $text {*}$vi $v]
    }
    leak {
        lassign $args when v
        lassign [leak_value $text $when] s e
        set text [string replace $text $s $e $v]
    }
    swap_leak {
        lassign $args wa wb
        set text [swap_spans $text [leak_value $text $wa] [leak_value $text $wb]]
    }
    drop_table {
        lassign $args t
        if {![regexp -indices "\\m${t}\\s*\\(\[^)\]*\\)\\s*\\x7b\[^\\x7d\]*\\x7d\\s*" $text g]} { error "no table $t" }
        set text [string replace $text {*}$g]
    }
    drop_attr {
        lassign $args pin name
        if {![regexp -indices "\\mpin\\s*\\(\\s*\"?${pin}\"?\\s*\\)\\s*\\x7b" $text g]} { error "no pin $pin" }
        if {![regexp -indices -start [lindex $g 1] "\\m${name}\\s*:\\s*\[^;\]+;\\s*" $text m]} { error "no $name in pin $pin" }
        set text [string replace $text {*}$m]
    }
    drop_leak {
        lassign $args when
        lassign [leak_value $text $when] s e
        # the group around the value: from its `leakage_power` to its closing brace
        set gs [string last leakage_power $text $s]
        set ge [string first "\x7d" $text $e]
        set text [string replace $text $gs $ge]
    }
    default { error "unknown op $op" }
}
if {$cell ne ""} { set text [string replace $whole $cs $ce $text] }
set f [open $out w]; puts -nonewline $f $text; close $f
