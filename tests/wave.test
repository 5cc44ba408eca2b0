package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts wave.tcl]

proc run_script {name args} {
    set command [list [info nameofexecutable] [file join $::root scripts $name] {*}$args]
    set status [catch {exec {*}$command 2>@1} output]
    list $status $output
}

test read-good {a wrdata table reads by vector name} -body {
    set table [wave::read [file join $cases pulses_good.txt]]
    list [llength [wave::column $table time]] [lindex [wave::column $table v(out)] 4]
} -result {14 3.6}

test read-missing {a missing table fails} -body {
    wave::read [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {*cannot read*}

test read-garbled {a word among the numbers fails} -body {
    wave::read [file join $cases pulses_garbled.txt]
} -returnCodes error -match glob -result {*line 4*not a number*}

test read-short-row {a row short of a field fails} -body {
    wave::read [file join $cases pulses_short_row.txt]
} -returnCodes error -match glob -result {*line 3 has 5 fields, not 6*}

test read-no-header {a table without names fails} -body {
    wave::read [file join $cases pulses_no_header.txt]
} -returnCodes error -match glob -result {*not vector names*}

test read-backwards {time running backwards fails} -body {
    wave::read [file join $cases pulses_backwards.txt]
} -returnCodes error -match glob -result {*backwards*}

test column-missing {an absent vector fails} -body {
    wave::column [dict create time {0 1}] v(out)
} -returnCodes error -match glob -result {*no vector 'v(out)'*}

test peak-window {the largest sample inside the window, not the larger one before it} -body {
    list [wave::peak {0 1 2 3 4} {5.0 1.0 3.0 2.0 0.5} 1 3] [wave::peak {0 1 2 3 4} {5.0 1.0 3.0 2.0 0.5} 3]
} -result {3.0 2.0}

test peak-empty {a window with no sample fails} -body {
    wave::peak {0 1 2} {1.0 2.0 3.0} 5
} -returnCodes error -match glob -result {*no sample*}

test edges-interpolated {crossings fall between samples in proportion} -body {
    set edges [wave::edges {0 1e-9 2e-9 3e-9} {0 2 2 0} 0.5]
    lmap edge $edges {list [lindex $edge 0] [format %.3e [lindex $edge 1]]}
} -result {{rise 2.500e-10} {fall 2.750e-09}}

test pulses-width {one pulse from rise to fall} -body {
    set pulse [lindex [wave::pulses {0 1e-9 2e-9 5e-9 6e-9 8e-9} {0 0 1 1 0 0} 0.5] 0]
    format %.3e [expr {[lindex $pulse 1] - [lindex $pulse 0]}]
} -result {4.000e-09}

test pulses-open {a pulse still high at the end has no fall} -body {
    set pulse [lindex [wave::pulses {0 1e-9 2e-9} {0 0 1} 0.5] 0]
    list [format %.3e [lindex $pulse 0]] [lindex $pulse 1]
} -result {1.500e-09 {}}

test pulses-starts-high {a signal that starts high fails} -body {
    wave::pulses {0 1e-9} {1 0} 0.5
} -returnCodes error -match glob -result {*starts high*}

test judge-good {a pulse of the right width after its trigger} -body {
    set verdict [wave::judge {1e-9} {{2e-9 25e-9}} 23e-9 0.3 10e-9]
    list [dict get $verdict good] [dict get $verdict bad] [expr {abs([dict get $verdict worst]) < 1e-9}]
} -result {1 0 1}

test judge-double-width {a pulse twice as long is wrong} -body {
    dict get [wave::judge {1e-9} {{2e-9 48e-9}} 23e-9 0.3 10e-9] bad
} -result 1

test judge-half-width {a pulse half as long is wrong} -body {
    dict get [wave::judge {1e-9} {{2e-9 13.5e-9}} 23e-9 0.3 10e-9] bad
} -result 1

test judge-second-pulse {a second pulse for one trigger is wrong} -body {
    set verdict [wave::judge {1e-9} {{2e-9 25e-9} {30e-9 53e-9}} 23e-9 0.3 40e-9]
    list [dict get $verdict good] [dict get $verdict bad]
} -result {1 1}

test judge-before-trigger {a pulse before any trigger is wrong} -body {
    dict get [wave::judge {50e-9} {{2e-9 25e-9}} 23e-9 0.3 10e-9] bad
} -result 1

test judge-late {a pulse past the latency is wrong} -body {
    dict get [wave::judge {1e-9} {{20e-9 43e-9}} 23e-9 0.3 10e-9] bad
} -result 1

test judge-worst-both-orders {the worst error is found whichever pulse holds it} -body {
    set a [wave::judge {0 100e-9} {{1e-9 21e-9} {101e-9 125e-9}} 23e-9 0.3 10e-9]
    set b [wave::judge {0 100e-9} {{1e-9 25e-9} {101e-9 121e-9}} 23e-9 0.3 10e-9]
    list [format %.4f [dict get $a worst]] [format %.4f [dict get $b worst]]
} -result {-0.1304 -0.1304}

test pulses-script-good {two good pulses count two} -body {
    run_script pulses.tcl [file join $cases pulses_good.txt]
} -match glob -result {0 *pulse_count = 2*width_err_pct = -0.541*}

test pulses-script-double {a doubled and a long pulse count against the good one} -body {
    run_script pulses.tcl [file join $cases pulses_double.txt]
} -match glob -result {0 *pulses_seen = 3*pulse_count = -1*}

test pulses-script-garbled {a garbled table exits non-zero} -body {
    lindex [run_script pulses.tcl [file join $cases pulses_garbled.txt]] 0
} -result 1

test pulses-script-missing {a missing table exits non-zero} -body {
    lindex [run_script pulses.tcl [file join $cases no_such_table.txt]] 0
} -result 1

cleanupTests
