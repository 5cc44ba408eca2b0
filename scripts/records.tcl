# small csv records: a '#' line naming the command that wrote them, a header, rows
namespace eval records {}

proc records::field {value} {
    if {$value eq "" || [regexp {[,"\n]} $value]} {
        error "records: field '$value' is empty or holds a comma, quote or newline"
    }
    return $value
}

proc records::write {path command header rows} {
    if {[llength $header] == 0} {
        error "records: no columns for $path"
    }
    if {[llength $rows] == 0} {
        error "records: no rows for $path"
    }
    set lines [list "# $command" [join [lmap name $header {field $name}] ,]]
    foreach row $rows {
        if {[llength $row] != [llength $header]} {
            error "records: row '$row' has [llength $row] fields, not [llength $header]"
        }
        lappend lines [join [lmap value $row {field $value}] ,]
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# returns the header and the rows; '#' lines are skipped
proc records::read {path} {
    if {![file readable $path]} {
        error "records: cannot read $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split $line ,]
        if {$header eq ""} {
            set header $fields
            continue
        }
        if {[llength $fields] != [llength $header]} {
            error "records: $path line $number has [llength $fields] fields, not [llength $header]"
        }
        lappend rows $fields
    }
    if {$header eq "" || [llength $rows] == 0} {
        error "records: $path holds no rows"
    }
    list $header $rows
}

# rows as dicts keyed by the header
proc records::dicts {path} {
    lassign [read $path] header rows
    lmap row $rows {
        set entry {}
        foreach name $header value $row {
            dict set entry $name $value
        }
        set entry
    }
}

# one file from several with the same header
proc records::merge {path command sources} {
    set header {}
    set rows {}
    foreach source $sources {
        lassign [read $source] names part
        if {$header eq ""} {
            set header $names
        } elseif {$names ne $header} {
            error "records: $source has the columns '[join $names ,]', not '[join $header ,]'"
        }
        lappend rows {*}$part
    }
    if {$header eq ""} {
        error "records: nothing to merge into $path"
    }
    write $path $command $header $rows
}

# usage: tclsh scripts/records.tcl OUT COMMAND SOURCE...
if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/records.tcl OUT COMMAND SOURCE..."
        exit 2
    }
    if {[catch {records::merge [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} message]} {
        puts stderr $message
        exit 1
    }
}
