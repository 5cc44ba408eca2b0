package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases results]
source [file join $root scripts results.tcl]

# a folder holding one of the case files as values.csv, beside the case table
proc run_folder {values} {
    set folder [makeDirectory results_run]
    file copy -force [file join $::cases $values] [file join $folder values.csv]
    file copy -force [file join $::cases table.md] [file join $folder table.md]
    return $folder
}

test table-known {vin sorted within a corner, limits and status from the run} -setup {
    set folder [run_folder values.csv]
} -body {
    results::table $folder [list [file join $cases limits.toml]]
} -cleanup {
    removeDirectory results_run
} -result {| row | limit | tt | ss_cold | unit | netlist | status |
|---|---|---|---|---|---|---|
| ton_typ | at least -5, at most 5 | -2.756 / 2.476 (vin 1.7/3.6) | -4.04 (vin 1.7) | % | schematic | met on the schematic |
| ton_sigma | at most 0.04 | 0.0259 (vin 1.7) |  |  | extracted | met on the extracted layout |}

test table-swept {another swept parameter is named, many samples give their range} -setup {
    set folder [run_folder values_swept.csv]
} -body {
    lrange [split [results::table $folder [list [file join $cases limits.toml]]] \n] 2 end
} -cleanup {
    removeDirectory results_run
} -result {{| ton_typ | at least -5, at most 5 | 158.4 / 84.5 (vsag 0.8/1.1) | ns | schematic | met on the schematic |} {| ton_sigma | at most 0.04 | 1.41 to 1.49 (7 values) | V | schematic | met on the extracted layout |}}

test splice-known {the old table is replaced, the markers and the rest kept} -body {
    results::splice [file join $cases readme.md] "| new |"
} -result {# title

<!-- results begin: typed by scripts/results.tcl -->
| new |
<!-- results end -->

after
}

test values-missing {a run folder without values fails} -setup {
    set folder [makeDirectory results_empty]
} -body {
    results::table $folder [list [file join $cases limits.toml]]
} -cleanup {
    removeDirectory results_empty
} -returnCodes error -match glob -result {*cannot read*}

test values-short {a line with a field missing fails} -setup {
    set folder [run_folder values_short.csv]
} -body {
    results::table $folder [list [file join $cases limits.toml]]
} -cleanup {
    removeDirectory results_run
} -returnCodes error -match glob -result {*4 fields*}

test values-word {a value that is no number fails} -setup {
    set folder [run_folder values_word.csv]
} -body {
    results::table $folder [list [file join $cases limits.toml]]
} -cleanup {
    removeDirectory results_run
} -returnCodes error -match glob -result {*not a number*}

test values-unknown {a row in no configuration fails} -setup {
    set folder [run_folder values_unknown.csv]
} -body {
    results::table $folder [list [file join $cases limits.toml]]
} -cleanup {
    removeDirectory results_run
} -returnCodes error -match glob -result {*in no configuration*}

test readme-bare {a README without the markers fails} -body {
    results::splice [file join $cases readme_bare.md] "| new |"
} -returnCodes error -match glob -result {*no results markers*}

test fields-quoted {a quoted field keeps its comma} -body {
    results::fields {ton_sigma,"tt vin=1.7, sigma/mean",0.02,,schematic}
} -result {ton_sigma {tt vin=1.7, sigma/mean} 0.02 {} schematic}
