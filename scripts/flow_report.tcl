# usage: tclsh scripts/flow_report.tcl REPORT.log ROUTE_DRC.rpt

namespace eval flow_report {
    variable corners {slow fast}
}

proc flow_report::read {path} {
    if {![file readable $path]} {
        error "flow_report: cannot read $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return $text
}

# Slack of each path in one report_checks listing. A latch that borrows time
# shows a slack of 0 at its D pin, so its setup margin is taken as the borrow
# still allowed before the closing edge.
proc flow_report::paths {text} {
    set slacks {}
    set slack ""
    set allowed ""
    foreach line [split $text \n] {
        if {[regexp {^Startpoint:} $line]} {
            if {$slack ne ""} {
                lappend slacks $slack
            }
            set slack ""
            set allowed ""
        } elseif {[regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)} $line -> value]} {
            if {![string is double -strict $value] || $slack ne ""} {
                error "flow_report: garbled slack line: $line"
            }
            set slack $value
        } elseif {[regexp {^max time borrow\s+(\S+)} $line -> value]} {
            set allowed $value
        } elseif {[regexp {^actual time borrow\s+(\S+)} $line -> value]} {
            if {$allowed eq "" || ![string is double -strict $allowed] || ![string is double -strict $value]} {
                error "flow_report: garbled time borrowing: $line"
            }
            if {$value > 0} {
                set slack [expr {$slack < 0 ? min($slack, $allowed - $value) : $allowed - $value}]
            }
        }
    }
    if {$slack ne ""} {
        lappend slacks $slack
    }
    return $slacks
}

# {setup {corner slack ...} hold {...} antenna N}, the worst path of each listing
proc flow_report::timing {text} {
    variable corners
    set sections [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^== (.*)$} $line -> name]} {
            if {[dict exists $sections $name]} {
                error "flow_report: section '$name' is given twice"
            }
            dict set sections $name ""
        } elseif {$name ne ""} {
            dict append sections $name $line\n
        }
    }
    set found [dict create setup {} hold {}]
    foreach corner $corners {
        foreach check {setup hold} {
            set section "corner $corner $check"
            if {![dict exists $sections $section]} {
                error "flow_report: no $check report at the $corner corner"
            }
            set slacks [paths [dict get $sections $section]]
            if {$slacks eq {}} {
                error "flow_report: the $check report at the $corner corner holds no path"
            }
            dict set found $check $corner [tcl::mathfunc::min {*}$slacks]
        }
    }
    if {![dict exists $sections antenna] ||
        ![regexp {antenna_nets (\d+)\s*$} [dict get $sections antenna] -> antenna]} {
        error "flow_report: no antenna count"
    }
    dict set found antenna $antenna
    return $found
}

# The detailed router writes one block a violation, each opening with its type.
# A clean route leaves the file empty.
proc flow_report::drc {text} {
    set count 0
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr count
        } elseif {[string trim $line] ne "" && ![regexp {^\s*(srcs|bbox|congestion|comment)\M} $line]} {
            error "flow_report: unexpected line in the DRC report: $line"
        }
    }
    return $count
}

proc flow_report::figures {report route} {
    set timing [timing $report]
    set violations [expr {[drc $route] + [dict get $timing antenna]}]
    set result [list violations $violations]
    foreach check {setup hold} {
        set worst [tcl::mathfunc::min {*}[dict values [dict get $timing $check]]]
        lappend result ${check}_slack_ns [format %.4f $worst]
    }
    return $result
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/flow_report.tcl REPORT.log ROUTE_DRC.rpt"
        exit 2
    }
    if {[catch {
        lassign $argv report route
        foreach {name value} [flow_report::figures [flow_report::read $report] [flow_report::read $route]] {
            puts "$name = $value"
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
