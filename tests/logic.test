package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic.tcl]

proc case {name} {
    return [logic::read [file join $::root tests cases logic $name]]
}

test logic-counts {counts read from a finished bench} -body {
    logic::counts [case main_good.log] {checks failures}
} -result {checks 2731 failures 3}

test logic-unfinished {a bench that never reached its end fails} -body {
    logic::counts [case main_unfinished.log] {checks failures}
} -returnCodes error -match glob -result {*did not reach*}

test logic-garbled {a count that is not a number fails} -body {
    logic::counts [case main_garbled.log] {checks failures}
} -returnCodes error -match glob -result {*not a count*}

test logic-twice {a count printed twice fails} -body {
    logic::counts [case main_twice.log] {checks failures}
} -returnCodes error -match glob -result {*printed twice*}

test logic-missing-count {a count that is not printed fails} -body {
    logic::counts [case main_missing.log] {checks failures}
} -returnCodes error -match glob -result {*printed no failures*}

test logic-missing-file {a missing log fails} -body {
    case absent.log
} -returnCodes error -match glob -result {*cannot read*}

test logic-vectors {vectors read as rows} -body {
    logic::vectors [case vectors_good.txt]
} -result {{0 8 0 8} {1 8 1 8} {2 0 1 8} {3 0 0 0}}

test logic-vectors-header {vectors without their header fail} -body {
    logic::vectors [case vectors_no_header.txt]
} -returnCodes error -match glob -result {*no header*}

test logic-vectors-short {a short vector row fails} -body {
    logic::vectors [case vectors_short_row.txt]
} -returnCodes error -match glob -result {*not four numbers*}

test logic-level {levels within 10 % of a rail, else unknown} -body {
    list [logic::level 0.17 1.8] [logic::level 1.63 1.8] [logic::level 0.9 1.8] [logic::level 0.19 1.8]
} -result {0 1 x x}

test logic-level-garbled {a voltage that is not a number fails} -body {
    logic::level 1,8 1.8
} -returnCodes error -match glob -result {*not a voltage*}

test logic-judge {a wrong code and an output between the rails are counted apart} -body {
    set output "v_0_0 = 1.8\nv_0_1 = 0\nv_0_2 = 0\nv_0_3 = 0\nv_1_0 = 0\nv_1_1 = 0\nv_1_2 = 0.9\nv_1_3 = 0\nv_2_0 = 0\nv_2_1 = 0\nv_2_2 = 0\nv_2_3 = 1.79"
    logic::judge $output {{0 1e-9 1} {1 2e-9 0} {2 3e-9 4}} 1.8
} -output {*} -match glob -result {checks 3 failures 1 unknown 1}

test logic-judge-missing {a measure that ngspice did not print fails} -body {
    logic::judge "v_0_0 = 1.8" {{0 1e-9 1}} 1.8
} -returnCodes error -match glob -result {*printed no v_0_1*}

cleanupTests
