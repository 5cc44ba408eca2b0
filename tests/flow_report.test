package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_report.tcl]

proc case {name} {
    return [flow_report::read [file join $::root tests cases flow $name]]
}

test flow_report-known {worst slack over both corners, a borrowing latch by its margin} -body {
    flow_report::figures [case report_slow_first.log] [case route_drc_two.rpt]
} -result {violations 4 setup_slack_ns 8.7100 hold_slack_ns 4.9900}

test flow_report-order {the corners in the other order give the same} -body {
    flow_report::figures [case report_fast_first.log] [case route_drc_clean.rpt]
} -result {violations 2 setup_slack_ns 8.7100 hold_slack_ns 4.9900}

test flow_report-violated {a latch borrowing past its limit gives a negative slack} -body {
    dict get [flow_report::figures [case report_violated.log] [case route_drc_clean.rpt]] setup_slack_ns
} -result -1.4900

test flow_report-drc {routing violations are counted by block} -body {
    flow_report::drc [case route_drc_two.rpt]
} -result 2

test flow_report-missing {a missing report fails} -body {
    flow_report::read [file join $root tests cases flow absent.log]
} -returnCodes error -match glob -result {*cannot read*}

test flow_report-no-path {a corner with no hold path fails} -body {
    flow_report::timing [case report_no_hold_path.log]
} -returnCodes error -match glob -result {*hold report at the fast corner holds no path*}

test flow_report-garbled {a garbled slack fails} -body {
    flow_report::timing [case report_garbled.log]
} -returnCodes error -match glob -result {*garbled slack*}

test flow_report-garbled-drc {a DRC report of another shape fails} -body {
    flow_report::drc [case route_drc_garbled.rpt]
} -returnCodes error -match glob -result {*unexpected line*}

test flow_report-no-antenna {a report without the antenna count fails} -body {
    set text [case report_slow_first.log]
    flow_report::timing [string range $text 0 [string first "== antenna" $text]-1]
} -returnCodes error -match glob -result {*no antenna count*}

cleanupTests
