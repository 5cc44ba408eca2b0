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

test error-high {23.125 ns at 3.6 V is the invariant plus 0 %} -body {
    format %.4f [oneshot::error_pct 23.125e-9 3.6 1.2]
} -result 0.0000

test error-sign {a long pulse reads positive, a short one negative} -body {
    list [format %.3f [oneshot::error_pct 121.0e-9 1.7 1.2]] [format %.3f [oneshot::error_pct 101.0e-9 1.7 1.2]]
} -result {9.009 -9.009}

test error-garbled {a missing width fails} -body {
    oneshot::error_pct {} 2.4 1.2
} -returnCodes error -match glob -result {*ton '' is not a number*}

test error-no-headroom {vin at vout fails} -body {
    oneshot::error_pct 46e-9 1.2 1.2
} -returnCodes error -match glob -result {*no error*}

test spread-known {from -4.5 to +3.0 is 7.5 points} -body {
    oneshot::spread {-4.5 -2.0 0.5 1.5 3.0}
} -result 7.5

test spread-order {the same spread in either order} -body {
    list [oneshot::spread {3.0 -4.5 1.0}] [oneshot::spread {-4.5 1.0 3.0}]
} -result {7.5 7.5}

test spread-one {a single error is no spread} -body {
    oneshot::spread {1.0}
} -returnCodes error -match glob -result {*two errors*}

test spread-garbled {a word among the errors fails} -body {
    oneshot::spread {1.0 nan 2.0}
} -returnCodes error -match glob -result {*not a number*}

test worst-known {the largest error keeps its sign} -body {
    oneshot::worst {1.5 -6.0 3.0}
} -result -6.0

test worst-order {the same worst in either order} -body {
    list [oneshot::worst {-2.0 4.0 1.0}] [oneshot::worst {1.0 -2.0 4.0}]
} -result {4.0 4.0}

test worst-empty {no error has no worst} -body {
    oneshot::worst {}
} -returnCodes error -match glob -result {*no error*}

test worst-garbled {a word among the errors fails} -body {
    oneshot::worst {1.0 nan 2.0}
} -returnCodes error -match glob -result {*not a number*}
