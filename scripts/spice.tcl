namespace eval spice {
    variable marker "@@spice-done@@"
    # any of these in ngspice's answer fails the run
    variable faults {
        {(?i)\merror\M}
        {(?i)failed!?}
        {(?i)timestep too small}
        {(?i)aborted}
        {(?i)no such vector}
        {(?i)singular matrix}
        {(?i)iteration limit reached}
    }
}

proc spice::start {deck {program ngspice}} {
    if {![file readable $deck]} {
        error "spice: cannot read deck $deck"
    }
    set handle [open [list | $program -p 2>@1] r+]
    fconfigure $handle -buffering line -translation lf
    send $handle [list "source [file normalize $deck]"]
    return $handle
}

# send commands, wait for the marker, return what ngspice printed
proc spice::send {handle commands} {
    variable marker
    foreach command $commands {
        puts $handle $command
    }
    puts $handle "echo $marker"
    flush $handle
    set output {}
    while {1} {
        if {[gets $handle line] < 0} {
            error "spice: ngspice ended before answering:\n[join $output \n]"
        }
        # After a netlist error ngspice asks on stdin whether to go on and takes the next
        # command as its answer, so the marker never comes. Stop at the question.
        if {[regexp {Run Spice anyway\?} $line]} {
            error "spice: ngspice stopped on a netlist error:\n[join $output \n]"
        }
        if {[string first $marker $line] >= 0 && ![string match "*echo $marker*" $line]} {
            break
        }
        lappend output $line
    }
    set output [join $output \n]
    check $output
    return $output
}

# A failed stepping method is only a warning while a later one completes, because
# ngspice then goes on from a converged operating point.
proc spice::check {output} {
    variable faults
    set stepping ""
    foreach line [split $output \n] {
        if {[regexp {(?i)stepping failed} $line]} {
            set stepping [string trim $line]
            continue
        }
        if {[regexp {(?i)stepping completed} $line]} {
            set stepping ""
            continue
        }
        foreach pattern $faults {
            if {[regexp $pattern $line]} {
                error "spice: ngspice reported: [string trim $line]"
            }
        }
    }
    if {$stepping ne ""} {
        error "spice: ngspice reported: $stepping, and no stepping completed"
    }
}

# one 'name = number' line, exactly once
proc spice::value {output name} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> key value] && $key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "spice: '$name' appears [llength $found] times in ngspice's answer"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "spice: '$name' is '$value', not a number"
    }
    return $value
}

proc spice::stop {handle} {
    puts $handle quit
    flush $handle
    while {[gets $handle line] >= 0} {}
    close $handle
}
