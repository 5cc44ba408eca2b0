package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts pulses.tcl]

# a wrdata table at vin 1.7 V from plateaus {start end level} in ns, with 0.2 ns edges centred on each time
proc pair_table {name trig out} {
    set times {0 400}
    foreach plateau [concat $trig $out] {
        lassign $plateau start end
        lappend times [expr {$start - 0.1}] [expr {$start + 0.1}] [expr {$end - 0.1}] [expr {$end + 0.1}]
    }
    set rows [list "time v(trig) v(out) v(vin) v(vdd) v(vout_src)"]
    foreach time [lsort -real -unique $times] {
        if {$time > 400} continue
        set row [list [expr {$time*1e-9}]]
        foreach plateaus [list $trig $out] {
            set value 0.0
            foreach plateau $plateaus {
                lassign $plateau start end level
                if {$time >= $start - 0.1 && $time <= $end + 0.1} {
                    set rise [expr {min(1.0, ($time - $start + 0.1)/0.2)}]
                    set fall [expr {min(1.0, ($end + 0.1 - $time)/0.2)}]
                    set value [expr {$level*min($rise, $fall)}]
                }
            }
            lappend row $value
        }
        lappend row 1.7 1.8 1.2
        lappend rows [join $row " "]
    }
    makeFile [join $rows \n] $name
}

proc ns {value} {
    format %.2f [expr {1e9*$value}]
}

set triggers {{10 15 1.8} {131 136 1.8}}

test pair-full {a whole second pulse 8 ns after the first} -setup {
    set path [pair_table pair_full.txt $triggers {{12 123 1.7} {133 245 1.7}}]
} -body {
    set result [pair $path]
    list [ns [dict get $result gap]] [ns [dict get $result first]] [ns [dict get $result second]] [dict get $result state]
} -cleanup {
    removeFile pair_full.txt
} -result {8.00 111.00 112.00 full}

test pair-short {a pulse that stops short of vin} -setup {
    set path [pair_table pair_short.txt $triggers {{12 123 1.7} {133 137 1.5}}]
} -body {
    set result [pair $path]
    list [format %.1f [expr {1e9*[dict get $result second]}]] [format %.2f [dict get $result peak]] [dict get $result state]
} -cleanup {
    removeFile pair_short.txt
} -result {4.0 1.50 short}

test pair-runt {out rising under vin/2 after the trigger is a short pulse} -setup {
    set path [pair_table pair_runt.txt $triggers {{12 123 1.7} {133 134 0.6}}]
} -body {
    set result [pair $path]
    list [dict get $result second] [format %.2f [dict get $result peak]] [dict get $result state]
} -cleanup {
    removeFile pair_runt.txt
} -result {{} 0.60 short}

test pair-dropped {no pulse after the second trigger} -setup {
    set path [pair_table pair_dropped.txt $triggers {{12 123 1.7}}]
} -body {
    dict get [pair $path] state
} -cleanup {
    removeFile pair_dropped.txt
} -result dropped

test pair-extra {two pulses after one trigger} -setup {
    set path [pair_table pair_extra.txt $triggers {{12 123 1.7} {133 140 1.7} {150 200 1.7}}]
} -body {
    dict get [pair $path] state
} -cleanup {
    removeFile pair_extra.txt
} -result extra

test pair-open {a second pulse still high at the end fails} -setup {
    set path [pair_table pair_open.txt $triggers {{12 123 1.7} {133 500 1.7}}]
} -body {
    pair $path
} -cleanup {
    removeFile pair_open.txt
} -returnCodes error -match glob -result {*not ended*}

test pair-one-trigger {a table with one trigger fails} -setup {
    set path [pair_table pair_one.txt {{10 15 1.8}} {{12 123 1.7}}]
} -body {
    pair $path
} -cleanup {
    removeFile pair_one.txt
} -returnCodes error -match glob -result {*1 triggers, not two*}

test pair-garbled {a garbled table fails} -body {
    pair [file join $root tests cases pulses_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test pair-missing {a missing table fails} -body {
    pair [file join $root tests cases no_such_table.txt]
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
