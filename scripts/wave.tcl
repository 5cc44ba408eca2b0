namespace eval wave {}

# ngspice wrdata table, written with wr_singlescale and wr_vecnames
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "wave: $path holds [llength $lines] lines, too few for a waveform"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "wave: $path has no header of vector names"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "wave: $path starts with numbers, not vector names"
        }
        set columns($name) {}
    }

    set row 1
    set last -Inf
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "wave: $path line $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "wave: $path line $row: '$field' is not a number"
            }
            lappend columns($name) $field
        }
        set time [lindex $fields 0]
        if {$time < $last} {
            error "wave: $path line $row: time runs backwards"
        }
        set last $time
    }

    set table [dict create]
    foreach name $names {
        dict set table $name $columns($name)
    }
    return $table
}

proc wave::column {table name} {
    if {![dict exists $table $name]} {
        error "wave: no vector '$name' (have [join [dict keys $table] {, }])"
    }
    return [dict get $table $name]
}

# level crossings, linearly interpolated
proc wave::edges {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "wave: edges need two equal lists of at least two points"
    }
    set edges {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            lappend edges [list rise [expr {$t0 + ($level - $v0)*($t1 - $t0)/($v1 - $v0)}]]
        } elseif {$v0 >= $level && $v1 < $level} {
            lappend edges [list fall [expr {$t0 + ($v0 - $level)*($t1 - $t0)/($v0 - $v1)}]]
        }
        set t0 $t1
        set v0 $v1
    }
    return $edges
}

# pulses as {rise fall}; a pulse still high at the end has an empty fall
proc wave::pulses {times values level} {
    set pulses {}
    set rise {}
    if {[lindex $values 0] >= $level} {
        error "wave: the signal starts high, so its first pulse has no start"
    }
    foreach edge [edges $times $values $level] {
        lassign $edge kind time
        if {$kind eq "rise"} {
            set rise $time
        } elseif {$rise ne ""} {
            lappend pulses [list $rise $time]
            set rise {}
        }
    }
    if {$rise ne ""} {
        lappend pulses [list $rise {}]
    }
    return $pulses
}

proc wave::rises {times values level} {
    set rises {}
    foreach edge [edges $times $values $level] {
        if {[lindex $edge 0] eq "rise"} {
            lappend rises [lindex $edge 1]
        }
    }
    return $rises
}

# largest value over the samples from one time to another, ends included
proc wave::peak {times values from {to Inf}} {
    set peak {}
    foreach t $times v $values {
        if {$t >= $from && $t <= $to && ($peak eq "" || $v > $peak)} {
            set peak $v
        }
    }
    if {$peak eq ""} {
        error "wave: no sample from $from to $to"
    }
    return $peak
}

# Each pulse is matched to the latest trigger before it. It is good when
# it starts within latency of that trigger, that trigger has no other
# pulse, and its width lies within tolerance (a fraction) of width.
proc wave::judge {triggers pulses width tolerance latency} {
    if {$width <= 0 || $tolerance <= 0 || $latency <= 0} {
        error "wave: width, tolerance and latency must be positive"
    }
    set good 0
    set bad 0
    set worst 0.0
    array set used {}
    foreach pulse $pulses {
        lassign $pulse rise fall
        set owner {}
        foreach trigger $triggers {
            if {$trigger <= $rise} {
                set owner $trigger
            }
        }
        set ok 1
        if {$owner eq "" || $rise - $owner > $latency || [info exists used($owner)]} {
            set ok 0
        }
        if {$fall eq ""} {
            set ok 0
        } else {
            set error [expr {($fall - $rise)/$width - 1.0}]
            if {abs($error) > abs($worst)} {
                set worst $error
            }
            if {abs($error) > $tolerance} {
                set ok 0
            }
        }
        if {$owner ne ""} {
            set used($owner) 1
        }
        if {$ok} {
            incr good
        } else {
            incr bad
        }
    }
    return [dict create good $good bad $bad worst $worst]
}

# Entry point of a post script: the path named on the command line, or the
# default file in $SIGNOFF_DIR. Any error exits non-zero.
proc wave::main {script command default} {
    global argv0 argv env
    if {![info exists argv0] || [file tail $argv0] ne [file tail $script]} {
        return
    }
    set name [file rootname [file tail $script]]
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) $default]
    } else {
        puts stderr "$name: no input named and SIGNOFF_DIR unset"
        exit 2
    }
    if {[catch {{*}$command $path} message]} {
        puts stderr $message
        exit 1
    }
}
