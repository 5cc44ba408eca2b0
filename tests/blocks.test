package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts blocks.tcl]

proc rounded {values {digits 4}} {
    lmap value $values {format %.${digits}g $value}
}

test line-known {points on y = 2x + 1} -body {
    rounded [blocks::line {0 1 3} {1 3 7}]
} -result {2 1}

test line-falling {a negative slope keeps its sign} -body {
    rounded [blocks::line {1 2 4} {5 3 -1}]
} -result {-2 7}

test line-short {one point is no line} -body {
    blocks::line {1} {2}
} -returnCodes error -match glob -result {*at least two points*}

test line-vertical {points that share one x} -body {
    blocks::line {2 2} {1 3}
} -returnCodes error -match glob -result {*share one x*}

test line-garbled {a word among the values} -body {
    blocks::line {1 2 x} {1 2 3}
} -returnCodes error -match glob -result {*not a number*}

test line-uneven {more x than y} -body {
    blocks::line {1 2 3} {1 2}
} -returnCodes error -match glob -result {*as many x as y*}

# 700 kohm with the clamp 10 mV high
proc generator {r vos vins} {
    lmap vin $vins {expr {($vin - 1.2 - $vos)/$r}}
}

test resistor-known {r and vos come back} -body {
    set fit [blocks::resistor {1.7 2.4 3.6} [generator 700e3 0.010 {1.7 2.4 3.6}] 1.2]
    rounded [list [dict get $fit r] [dict get $fit vos]]
} -result {7e+05 0.01}

test resistor-sign {a clamp low by 10 mV reads negative} -body {
    set fit [blocks::resistor {1.7 3.6} [generator 350e3 -0.010 {1.7 3.6}] 1.2]
    rounded [list [dict get $fit r] [dict get $fit vos]]
} -result {3.5e+05 -0.01}

test resistor-residual {a current 1% high at 3.6 V shows in the residual} -body {
    set currents [generator 700e3 0 {1.7 2.0 2.4 3.0 3.6}]
    lset currents end [expr {1.01*[lindex $currents end]}]
    set fit [blocks::resistor {1.7 2.0 2.4 3.0 3.6} $currents 1.2]
    expr {[dict get $fit residual] > 0.002 && [dict get $fit residual] < 0.01}
} -result 1

test resistor-falling {a current that falls with vin is refused} -body {
    blocks::resistor {1.7 3.6} {3e-6 1e-6} 1.2
} -returnCodes error -match glob -result {*does not grow*}

test resistor-missing {an empty current is refused} -body {
    blocks::resistor {1.7 3.6} {{} 3e-6} 1.2
} -returnCodes error -match glob -result {*not a number*}

# 150 fF, ramp 0.4 ns early, vref 0.5 V
proc crossing {c advance current} {
    expr {$c*0.5/$current + $advance}
}

test capacitance-known {c and the advance come back} -body {
    set fit [blocks::capacitance 0.5 0.7e-6 [crossing 150e-15 -0.4e-9 0.7e-6] 3.5e-6 [crossing 150e-15 -0.4e-9 3.5e-6]]
    rounded [list [dict get $fit c] [dict get $fit advance]]
} -result {1.5e-13 -4e-10}

test capacitance-order {the runs may come in either order} -body {
    set fit [blocks::capacitance 0.5 3.5e-6 [crossing 150e-15 0.4e-9 3.5e-6] 0.7e-6 [crossing 150e-15 0.4e-9 0.7e-6]]
    rounded [list [dict get $fit c] [dict get $fit advance]]
} -result {1.5e-13 4e-10}

test capacitance-swapped {times that fall with the current are refused} -body {
    blocks::capacitance 0.5 0.7e-6 20e-9 3.5e-6 100e-9
} -returnCodes error -match glob -result {*sooner at the lower current*}

test capacitance-same {two runs at one current are refused} -body {
    blocks::capacitance 0.5 1e-6 50e-9 1e-6 60e-9
} -returnCodes error -match glob -result {*one current*}

test capacitance-garbled {a word for a time is refused} -body {
    blocks::capacitance 0.5 0.7e-6 late 3.5e-6 20e-9
} -returnCodes error -match glob -result {*not a number*}

# 5 mV late and 2 ns on ramps of 4.5 and 22 mV/ns
proc late {offset delay slope} {
    expr {$offset/$slope + $delay}
}

test threshold-known {offset and delay come back} -body {
    set fit [blocks::threshold 4.5e6 [late 5e-3 2e-9 4.5e6] 22e6 [late 5e-3 2e-9 22e6]]
    rounded [list [dict get $fit offset] [dict get $fit delay]]
} -result {0.005 2e-09}

test threshold-early {an early trip gives a negative offset, in either order} -body {
    set fit [blocks::threshold 22e6 [late -3e-3 1e-9 22e6] 4.5e6 [late -3e-3 1e-9 4.5e6]]
    rounded [list [dict get $fit offset] [dict get $fit delay]]
} -result {-0.003 1e-09}

test threshold-same {two runs on one slope are refused} -body {
    blocks::threshold 4.5e6 2e-9 4.5e6 3e-9
} -returnCodes error -match glob -result {*one slope*}

test threshold-flat {a flat ramp is refused} -body {
    blocks::threshold 0 2e-9 22e6 1e-9
} -returnCodes error -match glob -result {*positive*}

test threshold-garbled {a missing delay is refused} -body {
    blocks::threshold 4.5e6 {} 22e6 1e-9
} -returnCodes error -match glob -result {*not a number*}


test lead-early {an early crossing of 2.6 ns on 124 fF is 21 kohm in series} -body {
    set lead [blocks::lead 124e-15 -2.6e-9]
    list [format %.1f [expr {[dict get $lead rs]/1e3}]] [dict get $lead late]
} -result {21.0 0.0}

test lead-late {a late crossing goes to the delay, with no series resistor} -body {
    set lead [blocks::lead 124e-15 0.4e-9]
    list [dict get $lead rs] [format %.2f [expr {[dict get $lead late]*1e9}]]
} -result {0.0 0.40}

test lead-garbled {a missing advance fails} -body {
    blocks::lead 124e-15 {}
} -returnCodes error -match glob -result {*advance '' is not a number*}

test lead-no-capacitance {a capacitance of zero fails} -body {
    blocks::lead 0 -1e-9
} -returnCodes error -match glob -result {*capacitance must be positive*}

cleanupTests
