package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts trim.tcl]

test bits-mid {code 8 sets t3 alone} -body {
    trim::bits 8
} -result {0 0 0 1}

test bits-odd {code 5 is t0 and t2} -body {
    trim::bits 5
} -result {1 0 1 0}

test bits-range {code 16 is outside the array} -body {
    trim::bits 16
} -returnCodes error -match glob -result {*not an integer from 0 to 15*}

test bits-garbled {a word is no code} -body {
    trim::bits eight
} -returnCodes error -match glob -result {*not an integer*}

# ton = 40 ns + 1 ns per code
test solve-known {target 48.3 ns lands on code 8} -body {
    trim::solve 4 44e-9 12 52e-9 48.3e-9
} -result 8

test solve-order {the runs may come in either order} -body {
    list [trim::solve 12 52e-9 4 44e-9 45.6e-9] [trim::solve 4 44e-9 12 52e-9 45.6e-9]
} -result {6 6}

test solve-scale {a slope of 2 ns per code halves the distance} -body {
    trim::solve 4 44e-9 12 60e-9 52e-9
} -result 8

test solve-clamp {targets past the ends hold to 0 and 15} -body {
    list [trim::solve 4 44e-9 12 52e-9 80e-9] [trim::solve 4 44e-9 12 52e-9 10e-9]
} -result {15 0}

test solve-falling {ton falling with code is refused} -body {
    trim::solve 4 52e-9 12 44e-9 48e-9
} -returnCodes error -match glob -result {*falls or stays flat*}

test solve-same {two runs at one code are refused} -body {
    trim::solve 4 44e-9 4 45e-9 48e-9
} -returnCodes error -match glob -result {*both runs*}

test solve-missing {an empty ton is refused} -body {
    trim::solve 4 {} 12 52e-9 48e-9
} -returnCodes error -match glob -result {*not a positive number*}

test solve-garbled {a word for a ton is refused} -body {
    trim::solve 4 44e-9 12 nan 48e-9
} -returnCodes error -match glob -result {*not a positive number*}

test neighbour-within {half a step or less keeps the code} -body {
    trim::neighbour 8 48.4e-9 48.0e-9 1e-9
} -result {}

test neighbour-up {ton short of the target moves up} -body {
    trim::neighbour 8 46.9e-9 48.0e-9 1e-9
} -result 9

test neighbour-down {ton past the target moves down} -body {
    trim::neighbour 8 49.1e-9 48.0e-9 1e-9
} -result 7

test neighbour-edge {no code past the array} -body {
    list [trim::neighbour 15 40e-9 48e-9 1e-9] [trim::neighbour 0 60e-9 48e-9 1e-9]
} -result {{} {}}

test nearer-both-orders {the nearer run wins whichever comes first} -body {
    list [trim::nearer 48e-9 8 48.9e-9 9 48.2e-9] [trim::nearer 48e-9 9 48.2e-9 8 48.9e-9]
} -result {9 9}

cleanupTests
