package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

# a table of the vectors retrig.tcl and enable.tcl read, from lists of edges in ns
proc table {path columns} {
    set times {0}
    foreach {name edges} $columns {
        foreach edge $edges {
            lassign $edge start end
            lappend times [expr {$start - 0.1}] $start $end [expr {$end + 0.1}]
        }
    }
    lappend times 400
    set times [lsort -real -unique $times]
    set handle [open $path w]
    puts $handle "time [join [dict keys $columns]] v(vin) v(vdd) v(vout_src)"
    foreach time $times {
        set row [list [expr {$time*1e-9}]]
        foreach {name edges} $columns {
            set level [expr {$name eq "v(out)" ? 3.6 : 1.8}]
            set value 0.0
            foreach edge $edges {
                lassign $edge start end
                if {$time >= $start && $time <= $end} {
                    set value $level
                }
            }
            lappend row $value
        }
        lappend row 3.6 1.8 1.2
        puts $handle [join $row " "]
    }
    close $handle
}

# lone pulse 12 to 35 ns from a trigger at 10 ns; case k's second trigger at 35 + offset
proc cases {folder {second {}}} {
    file mkdir $folder
    table [file join $folder retrig_0] {v(trig) {{10 12}} v(out) {{12 35}}}
    set offsets {-1.5 -0.5 0.5 2 10}
    for {set case 1} {$case <= 5} {incr case} {
        set trigger [expr {35 + [lindex $offsets $case-1]}]
        set pulses {{12 35}}
        if {[dict exists $second $case]} {
            lappend pulses [dict get $second $case]
        }
        table [file join $folder retrig_$case] [list v(trig) [list {10 12} [list $trigger [expr {$trigger + 2}]]] v(out) $pulses]
    }
}

proc run_script {name args} {
    set status [catch {exec [info nameofexecutable] [file join $::root scripts $name] {*}$args 2>@1} output]
    list $status $output
}

test retrig-clean {dropped early triggers and a correct late pulse} -setup {
    set folder [makeDirectory retrig_clean]
    cases $folder {5 {47 70}}
} -body {
    run_script retrig.tcl $folder
} -cleanup {
    removeDirectory retrig_clean
} -match glob -result {0 *retrig_bad = 0*retrig_width_err_pct = *0.000*}

test retrig-refire {a second pulse after a trigger before ready is wrong} -setup {
    set folder [makeDirectory retrig_refire]
    cases $folder {3 {37 60}}
} -body {
    run_script retrig.tcl $folder
} -cleanup {
    removeDirectory retrig_refire
} -match glob -result {0 *retrig_bad = 1*}

test retrig-long {a late pulse 10% long is wrong} -setup {
    set folder [makeDirectory retrig_long]
    cases $folder {5 {47 72.31}}
} -body {
    run_script retrig.tcl $folder
} -cleanup {
    removeDirectory retrig_long
} -match glob -result {0 *retrig_bad = 1*retrig_width_err_pct = 10.000*}

test retrig-short {a late pulse 10% short is wrong, with its sign} -setup {
    set folder [makeDirectory retrig_short]
    cases $folder {5 {47 67.69}}
} -body {
    run_script retrig.tcl $folder
} -cleanup {
    removeDirectory retrig_short
} -match glob -result {0 *retrig_bad = 1*retrig_width_err_pct = -10.000*}

test retrig-missing {a missing case exits non-zero} -setup {
    set folder [makeDirectory retrig_missing]
    cases $folder
    file delete [file join $folder retrig_4]
} -body {
    lindex [run_script retrig.tcl $folder] 0
} -cleanup {
    removeDirectory retrig_missing
} -result 1

test enable-known {the first pulse after en is timed, and a long first pulse is wrong} -setup {
    set folder [makeDirectory enable_known]
    table [file join $folder enable] {
        v(en) {{100 400}} v(trig) {{200 202} {300 302}} v(out) {{203 230} {303 326}}
    }
} -body {
    run_script enable.tcl [file join $folder enable]
} -cleanup {
    removeDirectory enable_known
} -match glob -result {0 *enable_pulses = 2*enable_first_us = 0.1030*enable_bad = 1*enable_width_err_pct = 17.316*}

test enable-settled {pulses equal to the settled one pass} -setup {
    set folder [makeDirectory enable_settled]
    table [file join $folder enable] {
        v(en) {{100 400}} v(trig) {{200 202} {300 302}} v(out) {{203 226} {303 326}}
    }
} -body {
    run_script enable.tcl [file join $folder enable]
} -cleanup {
    removeDirectory enable_settled
} -match glob -result {0 *enable_bad = 0*}

test enable-missing {a missing table exits non-zero} -body {
    lindex [run_script enable.tcl [file join $root tests cases no_such_table]] 0
} -result 1

cleanupTests
