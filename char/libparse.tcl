# Small Liberty reader/writer used by the Verilog writer and the consistency gates.
#   libparse::read <file>        -> tree: list of statements {kind name args body}
#       kind attr:  name : value ;         args = {}        body = value (string)
#       kind cattr: name (a, b, ...) ;     args = list      body = {}
#       kind group: name (args) { ... }    args = list      body = list of statements
#   libparse::write <tree> <file>  writes a tree back (canonical layout)
#   libparse::flat <tree>        -> list of {path attr values}: every attribute with its group path;
#       repeated groups of the same name and arguments get #<n> suffixes; values is a list of strings
#       (a values/index table is flattened into its numbers)
#   libparse::kind <path> <attr> -> the entry type a figure belongs to (delay, transition, capacitance,
#       power, leakage, axis, or other)
namespace eval libparse {}

proc libparse::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\s*\n} $text { } text
    return [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^\s(){}:;,"]+|[(){}:;,]} $text]
}

proc libparse::read {file} {
    set f [open $file]; set text [::read $f]; close $f
    variable toks [tokens $text]
    variable pos 0
    set tree [stmts]
    if {$pos < [llength $toks]} { error "$file: parse stopped at token $pos ([lindex $toks $pos])" }
    return $tree
}

proc libparse::unq {s} {
    if {[string index $s 0] eq "\""} { return [string range $s 1 end-1] }
    return $s
}

proc libparse::stmts {} {
    variable toks; variable pos
    set out {}
    while {$pos < [llength $toks] && [lindex $toks $pos] ne "\}"} {
        set name [lindex $toks $pos]; incr pos
        set t [lindex $toks $pos]
        if {$t eq ":"} {
            incr pos
            set v {}
            while {[lindex $toks $pos] ne ";"} {
                if {$pos >= [llength $toks]} { error "unterminated attribute $name" }
                lappend v [unq [lindex $toks $pos]]; incr pos
            }
            incr pos
            lappend out [list attr $name {} [join $v " "]]
        } elseif {$t eq "("} {
            incr pos
            set args {}
            while {[lindex $toks $pos] ne ")"} {
                set a [lindex $toks $pos]
                if {$a ne ","} { lappend args [unq $a] }
                incr pos
                if {$pos >= [llength $toks]} { error "unterminated ( after $name" }
            }
            incr pos
            if {[lindex $toks $pos] eq "\{"} {
                incr pos
                set body [stmts]
                if {[lindex $toks $pos] ne "\}"} { error "unterminated group $name" }
                incr pos
                lappend out [list group $name $args $body]
            } else {
                if {[lindex $toks $pos] eq ";"} { incr pos }
                lappend out [list cattr $name $args {}]
            }
        } else {
            error "unexpected token '$t' after '$name'"
        }
    }
    return $out
}

# strings that need quotes when written back
proc libparse::qv {v} {
    if {[regexp {^[A-Za-z0-9_.+\-]+$} $v]} { return $v }
    return "\"$v\""
}

proc libparse::wr {f tree ind} {
    foreach s $tree {
        lassign $s kind name args body
        switch $kind {
            attr  { puts $f "$ind$name : [qv $body];" }
            cattr { puts $f "$ind$name ([join [lmap a $args {qv $a}] {, }]);" }
            group {
                puts $f "$ind$name ([join [lmap a $args {qv $a}] {, }]) \{"
                wr $f $body "$ind    "
                puts $f "$ind\}"
            }
        }
    }
}
proc libparse::write {tree file} {
    set f [open $file w]; wr $f $tree ""; close $f
}

proc libparse::flat {tree {path {}}} {
    set out {}
    set seen [dict create]
    foreach s $tree {
        lassign $s kind name args body
        switch $kind {
            attr  { lappend out [list $path $name [list $body]] }
            cattr {
                set vals {}
                foreach a $args { foreach x [split $a ,] { set x [string trim $x]; if {$x ne ""} { lappend vals $x } } }
                lappend out [list $path $name $vals]
            }
            group {
                set key "$name\([join $args ,]\)"
                set n [expr {[dict exists $seen $key] ? [dict get $seen $key] : 0}]
                dict set seen $key [expr {$n + 1}]
                if {$n} { append key "#$n" }
                lappend out {*}[flat $body [concat $path [list $key]]]
            }
        }
    }
    return $out
}

# entry type of a figure
proc libparse::kind {path attr} {
    set g [lindex $path end]
    regexp {^[^(]+} $g gname
    if {$attr in {index_1 index_2 index_3}} { return axis }
    if {$attr eq "values"} {
        switch -glob -- $gname {
            cell_rise - cell_fall { return delay }
            rise_transition - fall_transition { return transition }
            rise_power - fall_power - power { return power }
        }
        return other
    }
    if {$attr in {capacitance rise_capacitance fall_capacitance} && [string match pin(* $g]} { return capacitance }
    if {$attr eq "cell_leakage_power"} { return leakage }
    if {$attr eq "value" && [string match leakage_power* $gname]} { return leakage }
    return other
}

# scales every number of one entry type by factor (or adds `add` to it); returns the new tree
proc libparse::perturb {tree type factor {add 0.0} {path {}}} {
    set out {}
    set seen [dict create]
    foreach s $tree {
        lassign $s kind name args body
        switch $kind {
            attr {
                if {[kind $path $name] eq $type && [string is double -strict $body]} {
                    set body [format %.10g [expr {$body * $factor + $add}]]
                }
                lappend out [list attr $name {} $body]
            }
            cattr {
                if {[kind $path $name] eq $type} {
                    set args [lmap a $args {
                        join [lmap x [split $a ,] {format %.10g [expr {[string trim $x] * $factor + $add}]}] ", "
                    }]
                }
                lappend out [list cattr $name $args {}]
            }
            group {
                set key "$name\([join $args ,]\)"
                lappend out [list group $name $args [perturb $body $type $factor $add [concat $path [list $key]]]]
            }
        }
    }
    return $out
}

# the table `tname` (cell_rise, ...) of `cell` as a list of rows, with its axes: {index_1 index_2 rows}
proc libparse::table {tree cell tname} {
    foreach it [flat $tree] {
        lassign $it path attr vals
        if {[lindex $path 1] ne "cell($cell)" || ![string match "$tname\(*" [lindex $path end]]} continue
        dict set t $attr $vals
    }
    if {![info exists t]} { error "no table $tname for cell $cell" }
    set i1 [dict get $t index_1]; set i2 [dict get $t index_2]
    set rows {}
    set v [dict get $t values]
    for {set i 0} {$i < [llength $i1]} {incr i} {
        lappend rows [lrange $v [expr {$i * [llength $i2]}] [expr {($i + 1) * [llength $i2] - 1}]]
    }
    return [list $i1 $i2 $rows]
}

# edits attribute `attr` in every group whose joined path matches `pathglob`: op set (to `val`; a
# complex attribute takes `val` as its argument list) or del (removes it), or op add (a new simple
# attribute `attr : val` in every group whose own joined path matches); returns {tree count}
proc libparse::edit {tree pathglob attr op {val {}} {path {}}} {
    set out {}; set count 0
    foreach s $tree {
        lassign $s kind name args body
        if {$op ne "add" && $kind ne "group" && $name eq $attr && [string match $pathglob [join $path /]]} {
            incr count
            if {$op eq "del"} continue
            if {$kind eq "attr"} { set body $val } else { set args $val }
            lappend out [list $kind $name $args $body]
            continue
        }
        if {$kind eq "group"} {
            set gp [concat $path [list "$name\([join $args ,]\)"]]
            lassign [edit $body $pathglob $attr $op $val $gp] body n
            incr count $n
            # op add: a new attribute `attr : val` at the end of every group whose own path matches
            if {$op eq "add" && [string match $pathglob [join $gp /]]} {
                lappend body [list attr $attr {} $val]
                incr count
            }
        }
        lappend out [list $kind $name $args $body]
    }
    return [list $out $count]
}
