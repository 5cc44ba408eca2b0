# usage: tclsh scripts/results.tcl SPEC_FOLDER README CONFIG...
# Types the results table of the README from one sign-off run: the figures from
# spec/values.csv, each row's limit and status as the run's spec/table.md gives them.

namespace eval results {
    variable begin "<!-- results begin"
    variable end "<!-- results end -->"
}

proc results::slurp {path} {
    if {![file readable $path]} {
        error "results: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# one csv line, with quoted fields
proc results::fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "results: unterminated quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# row name to its about text, from the [[spec]] tables of the configurations
proc results::abouts {paths} {
    set abouts [dict create]
    foreach path $paths {
        set name ""
        foreach line [split [slurp $path] \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                set name ""
                set spec [expr {$line eq {[[spec]]}}]
                continue
            }
            if {![info exists spec] || !$spec} {
                continue
            }
            if {[regexp {^name\s*=\s*"([^"]*)"} $line -> value]} {
                set name $value
            } elseif {$name ne "" && [regexp {^about\s*=\s*"([^"]*)"} $line -> value]} {
                dict set abouts $name $value
            }
        }
        unset -nocomplain spec
    }
    return $abouts
}

# about text to {limit status}, from the run's table
proc results::judged {path} {
    set judged [dict create]
    foreach line [split [slurp $path] \n] {
        if {![string match "|*" $line] || [string match "| Row |*" $line] || [string match "|---*" $line]} {
            continue
        }
        set cells [lrange [split $line |] 1 end-1]
        if {[llength $cells] != 8} {
            error "results: table line with [llength $cells] cells: $line"
        }
        set cells [lmap cell $cells {string trim $cell}]
        dict set judged [lindex $cells 0] [list [lindex $cells 1] [lindex $cells 7]]
    }
    return $judged
}

# row to corner to list of {vin value}, in the order of the file
proc results::figures {path} {
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "results: $path has no values header"
    }
    set figures [dict create]
    set units [dict create]
    set netlists [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [fields $line]
        if {[llength $fields] != 5} {
            error "results: values line with [llength $fields] fields: $line"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "results: value '$value' of $row is not a number"
        }
        set corner [lindex [split $where " ,"] 0]
        # the swept parameter of the row, if any, as name=value
        set point ""
        regexp {([A-Za-z_]+=[-0-9.eE+]+)} $where -> point
        set pairs {}
        if {[dict exists $figures $row $corner]} {
            set pairs [dict get $figures $row $corner]
        }
        dict set figures $row $corner [linsert $pairs end [list $point $value]]
        dict set units $row $unit
        dict lappend netlists $row $netlist
    }
    return [list $figures $units $netlists]
}

proc results::number {value} {
    if {abs($value) >= 100 && abs($value) < 1e5} {
        return [format %.1f $value]
    }
    return [format %.4g $value]
}

# the figures of one row at one corner: each value with its swept point, or the
# least and greatest of many (mismatch samples)
proc results::cell {pairs} {
    if {[llength $pairs] > 6} {
        set values [lsort -real [lmap pair $pairs {lindex $pair 1}]]
        return "[number [lindex $values 0]] to [number [lindex $values end]] ([llength $values] values)"
    }
    set points [lmap pair $pairs {lindex $pair 0}]
    if {[lsearch -exact $points ""] >= 0} {
        return [join [lmap pair $pairs {number [lindex $pair 1]}] " / "]
    }
    set name [lindex [split [lindex $points 0] =] 0]
    set pairs [lsort -real -index 0 [lmap pair $pairs {
        list [lindex [split [lindex $pair 0] =] 1] [lindex $pair 1]
    }]]
    set text [join [lmap pair $pairs {number [lindex $pair 1]}] " / "]
    return "$text ($name [join [lmap pair $pairs {lindex $pair 0}] /])"
}

proc results::table {folder configs} {
    set abouts [abouts $configs]
    set judged [judged [file join $folder table.md]]
    lassign [figures [file join $folder values.csv]] figures units netlists

    set corners {}
    dict for {row byCorner} $figures {
        foreach corner [dict keys $byCorner] {
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
    }
    set lines {}
    lappend lines "| row | limit | [join $corners { | }] | unit | netlist | status |"
    lappend lines "|---|---|[string repeat ---| [llength $corners]]---|---|---|"
    dict for {row byCorner} $figures {
        if {![dict exists $abouts $row]} {
            error "results: row $row is in no configuration"
        }
        set about [dict get $abouts $row]
        if {![dict exists $judged $about]} {
            error "results: row $row ($about) is not in the run's table"
        }
        lassign [dict get $judged $about] limit status
        set cells {}
        foreach corner $corners {
            if {![dict exists $byCorner $corner]} {
                lappend cells ""
                continue
            }
            lappend cells [cell [dict get $byCorner $corner]]
        }
        set netlist [lsort -unique [dict get $netlists $row]]
        lappend lines "| $row | $limit | [join $cells { | }] | [dict get $units $row] | [join $netlist {, }] | $status |"
    }
    return [join $lines \n]
}

# text with what stands between the lines that hold begin and end replaced by middle;
# both marker lines are kept, and a text without them is an error worded by missing
proc results::between {text begin end middle missing} {
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error $missing
    }
    set close [string first \n $text $first]
    set head [string range $text 0 $close]
    set tail [string range $text $last end]
    return "$head$middle$tail"
}

# replaces the table between the README's markers
proc results::splice {readme table} {
    variable begin
    variable end
    return [between [slurp $readme] $begin $end "$table\n" "results: $readme has no results markers"]
}

proc results::main {argv} {
    if {[llength $argv] < 3} {
        error "usage: tclsh scripts/results.tcl SPEC_FOLDER README CONFIG..."
    }
    set configs [lassign $argv folder readme]
    set text [splice $readme [table $folder $configs]]
    set handle [open $readme w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq "results.tcl"} {
    if {[catch {results::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
