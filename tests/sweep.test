package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts sweep.tcl]

test vins-ends {40 points from 1.7 to 3.6 V} -body {
    set vins [sweep::vins]
    list [llength $vins] [lindex $vins 0] [lindex $vins 1] [lindex $vins end]
} -result {40 1.7000 1.7487 3.6000}

test error-known {46.25 ns at 2.4 V is the invariant} -body {
    sweep::error_pct 46.25e-9 2.4 1.2
} -result 0.0000

test error-sign {a long pulse reads positive, a short one negative} -body {
    list [sweep::error_pct 48.5625e-9 2.4 1.2] [sweep::error_pct 23.125e-9 3.6 1.2]
} -result {5.0000 0.0000}

test error-garbled {a word for Ton fails} -body {
    sweep::error_pct long 2.4 1.2
} -returnCodes error -match glob -result {*ton 'long' is not a number*}

cleanupTests
