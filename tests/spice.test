package require tcltest 2
namespace import ::tcltest::*
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts spice.tcl]

proc slurp {name} {
    set handle [open [file join $::cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test value-good {both measures read back exactly} -body {
    set text [slurp meas_good.txt]
    list [spice::value $text t_up] [spice::value $text t_dn]
} -result {1.234500e-08 3.567800e-08}

test value-missing {a measure that is absent fails} -body {
    spice::value [slurp meas_good.txt] t_mid
} -returnCodes error -match glob -result {*appears 0 times*}

test value-twice {a measure printed twice fails} -body {
    spice::value [slurp meas_twice.txt] t_up
} -returnCodes error -match glob -result {*appears 2 times*}

test value-garbled {a measure that is no number fails} -body {
    spice::value [slurp meas_garbled.txt] t_up
} -returnCodes error -match glob -result {*not a number*}

test check-failed {a failed measure is an error} -body {
    spice::check [slurp meas_failed.txt]
} -returnCodes error -match glob -result {*ngspice reported*}

test check-stepped {an operating point that a later stepping method reaches passes} -body {
    spice::check [slurp op_stepped.txt]
} -result {}

test check-unconverged {an operating point that no stepping method reaches fails} -body {
    spice::check [slurp op_unconverged.txt]
} -returnCodes error -match glob -result {*source stepping failed, and no stepping completed*}

test check-clean {a clean answer passes} -body {
    spice::check [slurp meas_good.txt]
} -result {}

test driver-rc {ngspice in pipe mode measures an rc step: 0.693 ns past the edge} -constraints ngspice -body {
    set handle [spice::start [file join $cases rc.cir]]
    set output [spice::send $handle {
        "tran 1p 5n"
        "meas tran t_half when v(out)=0.5 rise=1"
    }]
    set late [expr {[spice::value $output t_half] - 1e-9}]
    set output [spice::send $handle {"alter r1 2k" "tran 1p 5n" "meas tran t_half when v(out)=0.5 rise=1"}]
    set later [expr {[spice::value $output t_half] - 1e-9}]
    spice::stop $handle
    list [expr {abs($late/0.6931e-9 - 1) < 0.01}] [expr {abs($later/1.3863e-9 - 1) < 0.01}]
} -result {1 1}

test driver-error {a measure that cannot succeed stops the run} -constraints ngspice -body {
    set handle [spice::start [file join $cases rc.cir]]
    set status [catch {spice::send $handle {"tran 1p 5n" "meas tran t_half when v(out)=2 rise=1"}} message]
    spice::stop $handle
    list $status [string match {*ngspice reported*} $message]
} -result {1 1}

test driver-netlist-error {an undefined parameter stops the run instead of waiting at ngspice's question} -constraints ngspice -body {
    spice::start [file join $cases undefined_param.cir]
} -returnCodes error -match glob -result {*stopped on a netlist error*rmissing*}

test driver-no-deck {a missing deck fails before ngspice starts} -body {
    spice::start [file join $cases no_such_deck.cir]
} -returnCodes error -match glob -result {*cannot read deck*}

cleanupTests
