package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts records.tcl]
set cases [file join $root tests cases records]

test read-known {the comment is skipped, header and rows come back} -body {
    records::read [file join $cases params.csv]
} -result {{corner code r_kohm} {{tt 8 683.87} {ss_cold 3 736.69}}}

test read-dicts {rows keyed by the header} -body {
    dict get [lindex [records::dicts [file join $cases params.csv]] 1] r_kohm
} -result 736.69

test read-short {a row with a field missing fails} -body {
    records::read [file join $cases params_short.csv]
} -returnCodes error -match glob -result {*line 3 has 2 fields, not 3*}

test read-empty {a file with no rows fails} -body {
    records::read [file join $cases params_empty.csv]
} -returnCodes error -match glob -result {*holds no rows*}

test read-missing {a missing file fails} -body {
    records::read [file join $cases absent.csv]
} -returnCodes error -match glob -result {*cannot read*}

test write-known {comment line first, then header and rows} -setup {
    set path [makeFile {} written.csv]
} -body {
    records::write $path "make sweep" {corner vin_v} {{tt 1.7} {tt 3.6}}
    viewFile $path
} -cleanup {
    removeFile written.csv
} -result "# make sweep\ncorner,vin_v\ntt,1.7\ntt,3.6"

test write-uneven {a row longer than the header fails} -body {
    records::write [file join [temporaryDirectory] uneven.csv] x {corner vin_v} {{tt 1.7 2}}
} -returnCodes error -match glob -result {*has 3 fields, not 2*}

test write-comma {a field holding a comma fails} -body {
    records::write [file join [temporaryDirectory] comma.csv] x {corner vin_v} {{tt,ss 1.7}}
} -returnCodes error -match glob -result {*holds a comma*}

test write-empty {a missing value fails} -body {
    records::write [file join [temporaryDirectory] empty.csv] x {corner vin_v} {{tt {}}}
} -returnCodes error -match glob -result {*is empty*}

test merge-known {rows of two files under one header, in order} -setup {
    set path [makeFile {} merged.csv]
} -body {
    records::merge $path "make sweep" [list [file join $cases params.csv] [file join $cases params_bare.csv]]
    records::read $path
} -cleanup {
    removeFile merged.csv
} -result {{corner code r_kohm} {{tt 8 683.87} {ss_cold 3 736.69} {ff_hot 13 640.2}}}

test merge-other {files with other columns are refused} -body {
    records::merge [file join [temporaryDirectory] other.csv] x \
        [list [file join $cases params.csv] [file join $cases sweep_other.csv]]
} -returnCodes error -match glob -result {*has the columns*}

cleanupTests
