package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts oneshot.tcl]

# 40 ns plus one and a half widths
test stop-between-rows {vin 1.8 V, 178.75 ns, is rounded up} -body {
    oneshot::stop_time 1.8 1.2
} -result 179n

test stop-aligned {a whole nanosecond stays} -body {
    oneshot::stop_time 2.31 1.2
} -result 115n

test stop-high-vin {vin 3.6 V, 74.69 ns} -body {
    oneshot::stop_time 3.6 1.2
} -result 75n

test stop-no-headroom {vin at vout has no pulse} -body {
    oneshot::stop_time 1.2 1.2
} -returnCodes error -match glob -result {*no pulse width*}

test stop-garbled {a word is no vin} -body {
    oneshot::stop_time high 1.2
} -returnCodes error -match glob -result {*no pulse width*}
