package require tcltest 2
namespace import ::tcltest::*
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts spice.tcl]

# the ton bench's own lines, from the release time to the intercept
proc kick_lines {} {
    set handle [open [file join $::root benches ton.sp] r]
    set text [read $handle]
    close $handle
    set start [string first "meas tran t_rel" $text]
    set stop [string first "echo \"ramp_kick_mv" $text]
    set stop [string first "\n" $text $stop]
    set lines {run "let vmid = v(vdd)\[0\]/2"}
    foreach line [split [string range $text $start $stop] \n] {
        if {[string trim $line] eq "" || [string match "\\**" $line]} continue
        lappend lines $line
    }
    return $lines
}

proc kick {params} {
    set handle [spice::start [file join $::root tests cases ramp_kick.cir]]
    try {
        set commands {}
        foreach {name value} $params {lappend commands "alterparam $name = $value"}
        if {[llength $commands]} {lappend commands reset}
        set output [spice::send $handle [concat $commands [kick_lines]]]
        return [spice::value $output ramp_kick_mv]
    } finally {
        spice::stop $handle
    }
}

test kick-up {a step of +8 mV at release reads +8 mV} -constraints ngspice -body {
    expr {abs([kick {}] - 8.0) < 0.2}
} -result 1

test kick-down {a step of -8 mV at release reads -8 mV} -constraints ngspice -body {
    expr {abs([kick {kick -8m}] + 8.0) < 0.2}
} -result 1

test kick-short {a ramp that never reaches 70% of vref fails} -constraints ngspice -body {
    kick {slope 5e6}
} -returnCodes error -match glob -result {*t_hi*}

cleanupTests
