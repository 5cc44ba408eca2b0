package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]
source [file join $root scripts datasheet.tcl]

# a folder holding one of the case files as values.csv, beside the case table
proc run_folder {values} {
    set folder [makeDirectory datasheet_run]
    file copy -force [file join $::cases $values] [file join $folder values.csv]
    file copy -force [file join $::cases table.md] [file join $folder table.md]
    return $folder
}

# delay: least and greatest come from ff_hot and ss_cold at 1.7 V, the other way round at 3.6 V
test table-known {groups, spread over corners and samples, marks and status} -setup {
    set folder [run_folder values.csv]
} -body {
    datasheet::table $folder "a test run" [list [file join $cases limits.toml]]
} -cleanup {
    removeDirectory datasheet_run
} -result {Typed from a test run.

=====================================  =================================  ===================  ====  ======  ====  ====  ============  =========  =======================
Parameter                              Conditions                         Corners              Min   Typ     Max   Unit  Limit         Source     Status
=====================================  =================================  ===================  ====  ======  ====  ====  ============  =========  =======================
**Pulse width**
Ton sigma over mean, mismatch, code 8  vin 1.7, sigma/mean of 30 samples  tt                         0.0272              at most 0.04  schematic  met on the schematic
Model against transistors                                                                                                at most 4                not measured
**Output**
Trigger to output rising edge          vin 1.7                            tt, ss_cold, ff_hot  2.3   2.7     3.5   ns    at most 5     schematic  met on the schematic
Trigger to output rising edge          vin 3.6                            tt, ss_cold, ff_hot  1     1.1     1.4   ns    at most 5     schematic  met on the schematic
**Stability and start-up**
Clamp loop phase margin                                                   tt                         72            deg   at least 50   extracted  met
**Supply loss**
Supply detector threshold, mismatch                                       tt, 3 samples        1.38          1.49  V     at least 1.3  schematic  met on the schematic
**Other rows**
A row of no group                                                         tt                         3                   at most 0     schematic  missed on the schematic
=====================================  =================================  ===================  ====  ======  ====  ====  ============  =========  =======================}

test spread-one {a lone value is typical only} -body {
    datasheet::spread {{tt 2.5}}
} -result {{} 2.5 {}}

test spread-order {least and greatest whatever the order of the corners} -body {
    list [datasheet::spread {{tt 2} {ss_cold 3} {ff_hot 1}}] [datasheet::spread {{ff_hot 3} {tt 2} {ss_cold 1}}]
} -result {{1 2 3} {1 2 3}}

test where-note {a swept parameter and a note} -body {
    datasheet::where "tt vin=1.7, sigma/mean of 30 samples"
} -result {tt {vin 1.7, sigma/mean of 30 samples} {}}

test where-sample {a sample number} -body {
    datasheet::where "tt sample 12"
} -result {tt {} 12}

test source-marks {configured is extracted, model rows are model} -body {
    list [datasheet::source clamp_pm {configured configured}] [datasheet::source delay {schematic}] \
        [datasheet::source model_agree {configured}] [datasheet::source review_model_ton {schematic}] \
        [datasheet::source review_ramp_kick {schematic}] [datasheet::source logic_bench {configured}] \
        [datasheet::source flow_setup {configured}]
} -result {extracted schematic model model schematic {RTL, routed} routed}

test splice-known {the old table is replaced, both markers and the rest kept} -body {
    datasheet::splice [results::slurp [file join $cases document.rst]] "| new |"
} -result {Datasheet
=========

Text before.

.. characteristics begin: typed by scripts/datasheet.tcl

| new |

.. characteristics end

Text after.
}

test values-word {a value that is no number fails} -setup {
    set folder [run_folder values_word.csv]
} -body {
    datasheet::table $folder "a test run" [list [file join $cases limits.toml]]
} -cleanup {
    removeDirectory datasheet_run
} -returnCodes error -match glob -result {*'fast' of delay is not a number*}

test values-where {a place that cannot be read fails} -setup {
    set folder [run_folder values_where.csv]
} -body {
    datasheet::table $folder "a test run" [list [file join $cases limits.toml]]
} -cleanup {
    removeDirectory datasheet_run
} -returnCodes error -match glob -result {*cannot read 'tt at noon'*}

test values-missing {a run folder without values fails} -setup {
    set folder [makeDirectory datasheet_empty]
} -body {
    datasheet::table $folder "a test run" [list [file join $cases limits.toml]]
} -cleanup {
    removeDirectory datasheet_empty
} -returnCodes error -match glob -result {*cannot read*}

test document-bare {a document without the markers fails} -body {
    datasheet::splice [results::slurp [file join $cases document_bare.rst]] "| new |"
} -returnCodes error -match glob -result {*no characteristics markers*}

# ff_hot's codes stand in reverse order in the file
test trim-known {codes in order, a pair of columns for each corner} -body {
    datasheet::trim_table [file join $cases trim.csv]
} -result "Typed from [file join $cases trim.csv] (made by hand for the tests).

====  =======  ======  ===========  ==========
Code  tt (ns)  tt (%)  ff_hot (ns)  ff_hot (%)
====  =======  ======  ===========  ==========
0     33.36    -27.88  24.50        -47.03
1     34.90    -24.55  26.00        -43.78
====  =======  ======  ===========  =========="

test trim-bare {a record without its comment line fails} -body {
    datasheet::trim_table [file join $cases trim_bare.csv]
} -returnCodes error -match glob -result {*does not begin with the comment*}

test trim-gap {a code missing at one corner fails} -body {
    datasheet::trim_table [file join $cases trim_gap.csv]
} -returnCodes error -match glob -result {*no code 1 at ff_hot}

# 219.3 ps of 111 ns is 0.198 %
test noise-known {the estimate with its share of Ton} -body {
    lindex [split [datasheet::noise_table [file join $cases noise.csv]] \n] 5
} -result {tt      1.7      111       214.5      45.22            219.3       0.198}

test noise-short {a row short of a field fails} -body {
    datasheet::noise_table [file join $cases noise_short.csv]
} -returnCodes error -match glob -result {*line with 5 fields*}

cleanupTests
