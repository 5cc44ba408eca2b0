# ngspice runs of the whole one-shot for the command benches
source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] trim.tcl]

namespace eval oneshot {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable invariant 55.5e-9
    variable trim_vin 2.4
    # the vin values of the tilt, those of the corner row
    variable tilt_vins {1.7 2.0 2.4 3.0 3.6}
    variable solve_codes {4 12}
    variable mid_code 8
    # extra checks after the solved code, at most
    variable retries 2
    # Largest time step of a width run. 50 ps reads Ton within 0.02 % of a 20 ps run in
    # half the time, and runs that only choose the code take 200 ps (0.06 %).
    variable step 50p
    variable probe_step 200p
}

proc oneshot::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "oneshot: $name is not set"
    }
    return $::env($name)
}

# the shared fixture, one trigger at 10 ns, out saved
proc oneshot::start {path title {saves {v(out)}} {trigger "pulse(0 {vdd} 10n 200p 200p 5n 10u)"}} {
    variable root
    set handle [open $path w]
    puts $handle $title
    puts $handle ".include [need SIGNOFF_HEADER]"
    puts $handle ".include [need SIGNOFF_NETLIST]"
    puts $handle ".include [file join $root cells bort.spice]"
    puts $handle ".include [file join $root benches bort_fixture.sp]"
    puts $handle "Ven en_src 0 {vdd}"
    puts $handle "Vtrig trig_src 0 $trigger"
    puts $handle ".save [join $saves]"
    puts $handle ".end"
    close $handle
    return [spice::start $path]
}

proc oneshot::set_code {handle code} {
    set vdd [need SIGNOFF_VDD]
    set commands {}
    foreach bit [trim::bits $code] source {vt0 vt1 vt2 vt3} {
        lappend commands "alter $source dc=[expr {$bit*$vdd}]"
    }
    spice::send $handle $commands
}

# Rounded up to a whole nanosecond, because ngspice cannot land on an unaligned
# stop time and aborts there with a time step too small.
proc oneshot::stop_time {vin vout} {
    variable invariant
    if {![string is double -strict $vin] || ![string is double -strict $vout] || $vin <= $vout} {
        error "oneshot: no pulse width for vin '$vin' and vout '$vout'"
    }
    set stop [expr {40e-9 + 1.5*$invariant/($vin - $vout)}]
    return [format %.0fn [expr {ceil($stop*1e9 - 1e-6)}]]
}

# width of the first pulse on out, between its edges at vin/2
proc oneshot::width {handle setup vin stop {run_step ""}} {
    variable step
    if {$run_step eq ""} {
        set run_step $step
    }
    set half [expr {$vin/2.0}]
    set output [spice::send $handle [list {*}$setup \
        "tran $run_step $stop" \
        "meas tran t_up when v(out)=$half rise=1" \
        "meas tran t_dn when v(out)=$half fall=1" \
        "destroy all"]]
    expr {[spice::value $output t_dn] - [spice::value $output t_up]}
}

# Ton at one vin and code
proc oneshot::ton {handle vin code {run_step ""}} {
    variable step
    if {$run_step eq ""} {
        set run_step $step
    }
    set_code $handle $code
    set stop [stop_time $vin [need SIGNOFF_VOUT]]
    set width [width $handle [list "alter vvin dc=$vin"] $vin $stop $run_step]
    if {$width <= 0} {
        error "oneshot: out fell before it rose at vin $vin, code $code"
    }
    puts "run: vin $vin code $code ton [format %.4f [expr {1e9*$width}]] ns"
    return $width
}

# code solved at the trim vin from two runs, then checked; returns code and its Ton
# The checks run at the probes' step unless their Ton is reported, as the run at the trim vin is.
proc oneshot::solve {handle {check_step ""}} {
    variable invariant
    variable trim_vin
    variable solve_codes
    variable retries
    variable probe_step
    if {$check_step eq ""} {
        set check_step $probe_step
    }
    set target [expr {$invariant/($trim_vin - [need SIGNOFF_VOUT])}]
    lassign $solve_codes code_a code_b
    set ton_a [ton $handle $trim_vin $code_a $probe_step]
    set ton_b [ton $handle $trim_vin $code_b $probe_step]
    set slope [trim::slope $code_a $ton_a $code_b $ton_b]
    set code [trim::solve $code_a $ton_a $code_b $ton_b $target]
    set checked [ton $handle $trim_vin $code $check_step]
    for {set try 0} {$try < $retries} {incr try} {
        set next [trim::neighbour $code $checked $target $slope]
        if {$next eq ""} {
            break
        }
        set ton_next [ton $handle $trim_vin $next $check_step]
        if {[trim::nearer $target $code $checked $next $ton_next] != $next} {
            break
        }
        set code $next
        set checked $ton_next
    }
    list $code $checked
}

# Ton at the solved code, taken from the check where vin is the trim vin
proc oneshot::trimmed {handle vin code checked} {
    variable trim_vin
    if {$vin == $trim_vin} {
        return $checked
    }
    ton $handle $vin $code
}

# Ton error against the invariant, in percent
proc oneshot::error_pct {ton vin vout} {
    variable invariant
    foreach {name value} [list ton $ton vin $vin vout $vout] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "oneshot: $name '$value' is not a number"
        }
    }
    if {$ton <= 0 || $vin <= $vout} {
        error "oneshot: no error for ton $ton at vin $vin and vout $vout"
    }
    expr {100*($ton*($vin - $vout)/$invariant - 1)}
}

# largest minus least of the errors over vin
proc oneshot::spread {errors} {
    if {[llength $errors] < 2} {
        error "oneshot: a spread needs two errors or more, got [llength $errors]"
    }
    foreach value $errors {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "oneshot: error '$value' is not a number"
        }
    }
    expr {[tcl::mathfunc::max {*}$errors] - [tcl::mathfunc::min {*}$errors]}
}

# the error of largest size, with its sign
proc oneshot::worst {errors} {
    if {[llength $errors] == 0} {
        error "oneshot: no error to take the worst of"
    }
    set worst [lindex $errors 0]
    foreach value $errors {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "oneshot: error '$value' is not a number"
        }
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}
