package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases jitter]
source [file join $root scripts jitter.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance*abs($expected)}
}

# a copy of the white case, with one file replaced by the given text
proc garbled {file text} {
    set folder [makeDirectory jitter_run]
    foreach name {run.log gen_noise.txt comp_noise.txt} {
        file copy -force [file join $::cases white $name] $folder
    }
    if {$text eq ""} {
        file delete [file join $folder $file]
    } else {
        set handle [open [file join $folder $file] w]
        puts -nonewline $handle $text
        close $handle
    }
    return $folder
}

# white current noise of 1e-24 A^2/Hz over 46.25 ns at 1 uA gives sqrt(S T/2)/I = 152.07 ps,
# kT/C on 92.5 fF at 27 C 19.58 ps, and 316.2 uV of comparator noise on 10.81 mV/ns 29.25 ps
test estimate-white {known sigmas of the white case} -body {
    set figures [jitter::estimate [file join $cases white]]
    list [near [dict get $figures ton_ns] 46.25 1e-6] \
        [near [dict get $figures sigma_current_ps] 152.07 0.005] \
        [near [dict get $figures sigma_reset_ps] 19.579 0.005] \
        [near [dict get $figures sigma_comp_ps] 29.250 0.005] \
        [near [dict get $figures sigma_total_ps] 156.09 0.005]
} -result {1 1 1 1 1}

test window-slow {noise far below 1/T counts with the weight T^2} -body {
    set pairs {{1e3 1e-24} {1e4 1e-24} {1e5 1e-24}}
    near [jitter::window $pairs 50e-9] [expr {1e-24*pow(50e-9, 2)*(1e5 - 1e3)}] 0.002
} -result 1

test window-width {a longer window integrates more white noise, in proportion} -body {
    set pairs {{1e3 1e-24} {1e6 1e-24} {1e9 1e-24} {1e11 1e-24}}
    set short [jitter::window $pairs 20e-9]
    set long [jitter::window $pairs 100e-9]
    list [near $short 1e-32 0.01] [near $long 5e-32 0.01]
} -result {1 1}

test total-pole {a single pole integrates to S fp pi/2} -body {
    set pairs {}
    for {set i 0} {$i <= 280} {incr i} {
        set f [expr {1e3*pow(10, $i/40.0)}]
        lappend pairs [list $f [expr {1e-12/(1 + pow($f/1e6, 2))}]]
    }
    near [jitter::total $pairs] [expr {1e-12*1e6*(atan(1e4) - atan(1e-3))}] 0.01
} -result 1

test value-twice {a figure printed twice fails} -body {
    jitter::value "iramp_ua = 1\niramp_ua = 2\n" iramp_ua
} -returnCodes error -match glob -result {*appears 2 times*}

test estimate-negative {a negative noise density fails} -setup {
    set folder [garbled gen_noise.txt " frequency gen_a2\n 1e3 1e-24\n 1e4 -1e-24\n 1e5 1e-24\n"]
} -body {
    jitter::estimate $folder
} -cleanup {
    removeDirectory jitter_run
} -returnCodes error -match glob -result {*negative at 1e4 Hz}

test estimate-backwards {frequencies that do not rise fail} -setup {
    set folder [garbled comp_noise.txt " frequency comp_v2 comp_gain\n 1e3 1e-12 10\n 1e5 1e-12 10\n 1e4 1e-12 10\n"]
} -body {
    jitter::estimate $folder
} -cleanup {
    removeDirectory jitter_run
} -returnCodes error -match glob -result {*line 4*backwards*}

test estimate-missing {a run without the comparator's spectrum fails} -setup {
    set folder [garbled comp_noise.txt ""]
} -body {
    jitter::estimate $folder
} -cleanup {
    removeDirectory jitter_run
} -returnCodes error -match glob -result {*cannot read*comp_noise.txt}

test estimate-no-current {a log without the ramp current fails} -setup {
    set folder [garbled run.log "temp_c = 27\nvin_v = 2.4\nvout_v = 1.2\nvref_v = 0.5\n"]
} -body {
    jitter::estimate $folder
} -cleanup {
    removeDirectory jitter_run
} -returnCodes error -match glob -result {*iramp_ua' appears 0 times*}

test estimate-word {a word in a spectrum fails} -setup {
    set folder [garbled gen_noise.txt " frequency gen_a2\n 1e3 1e-24\n 1e4 none\n 1e5 1e-24\n"]
} -body {
    jitter::estimate $folder
} -cleanup {
    removeDirectory jitter_run
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
