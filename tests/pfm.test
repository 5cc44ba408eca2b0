package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts pfm.tcl]

proc milliamps {values} {
    lmap value $values {format %.2f [expr {1e3*$value}]}
}

# two triangles of 7 and 8 mA above a 1 mA level
test peaks-known {each excursion gives its own peak} -body {
    milliamps [pfm::peaks {0 1 2 3 4 5 6 7 8} {0 4e-3 7e-3 2e-3 0 3e-3 8e-3 5e-4 0} 1e-3]
} -result {7.00 8.00}

test peaks-open {excursions cut by either end are left out} -body {
    milliamps [pfm::peaks {0 1 2 3 4 5 6} {5e-3 2e-3 0 6e-3 0 0 9e-3} 1e-3]
} -result 6.00

test peaks-negative {a negative swing is no pulse} -body {
    milliamps [pfm::peaks {0 1 2 3 4} {0 -7e-3 0 7.5e-3 0} 1e-3]
} -result 7.50

test peaks-uneven {times and values of different length fail} -body {
    pfm::peaks {0 1 2} {0 1} 0.5
} -returnCodes error -match glob -result {*two equal lists*}

test spread-known {mean, extremes and error against 7.5 mA} -body {
    set result [pfm::spread {7.2e-3 7.8e-3 7.5e-3 8.1e-3} 7.5e-3]
    lmap key {count mean min max error_pct} {format %.4g [dict get $result $key]}
} -result {4 0.00765 0.0072 0.0081 2}

test spread-low {a short peak reads negative} -body {
    format %.3f [dict get [pfm::spread {6.75e-3} 7.5e-3] error_pct]
} -result -10.000

test spread-none {no pulses fail} -body {
    pfm::spread {} 7.5e-3
} -returnCodes error -match glob -result {*no pulses*}

cleanupTests
