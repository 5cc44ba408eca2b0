# usage: tclsh scripts/ton_trim.tcl, as a signoff command bench
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here spice.tcl]
source [file join $here trim.tcl]

set invariant 55.5e-9
set trim_vin 2.4
set solve_codes {4 12}
set mid_code 8
# extra checks after the solved code, at most
set retries 2

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "ton_trim: $name is not set"
    }
    return $::env($name)
}

proc write_deck {path} {
    set handle [open $path w]
    puts $handle "bort ton with trim search"
    puts $handle ".include [need SIGNOFF_HEADER]"
    puts $handle ".include [need SIGNOFF_NETLIST]"
    puts $handle ".include [file join $::root cells bort.spice]"
    puts $handle ".include [file join $::root benches bort_fixture.sp]"
    puts $handle "Ven en_src 0 {vdd}"
    puts $handle "Vtrig trig_src 0 pulse(0 {vdd} 10n 200p 200p 5n 10u)"
    puts $handle ".save v(out)"
    puts $handle ".end"
    close $handle
}

# Ton at one vin and code, from out's edges at vin/2
proc ton {handle vin code} {
    set vdd [need SIGNOFF_VDD]
    set vout [need SIGNOFF_VOUT]
    set commands [list "alter vvin dc=$vin"]
    foreach bit [trim::bits $code] source {vt0 vt1 vt2 vt3} {
        lappend commands "alter $source dc=[expr {$bit*$vdd}]"
    }
    set stop [expr {40e-9 + 1.5*$::invariant/($vin - $vout)}]
    set half [expr {$vin/2.0}]
    lappend commands "tran 20p $stop" \
        "meas tran t_up when v(out)=$half rise=1" \
        "meas tran t_dn when v(out)=$half fall=1" \
        "destroy all"
    set output [spice::send $handle $commands]
    set width [expr {[spice::value $output t_dn] - [spice::value $output t_up]}]
    if {$width <= 0} {
        error "ton_trim: out fell before it rose at vin $vin, code $code"
    }
    puts "run: vin $vin code $code ton [format %.4f [expr {1e9*$width}]] ns"
    return $width
}

proc main {} {
    set vin [need SIGNOFF_VIN]
    set vout [need SIGNOFF_VOUT]
    set deck [file join [need SIGNOFF_DIR] ton_trim.cir]
    write_deck $deck
    set handle [spice::start $deck]

    set ton_mid [ton $handle $vin $::mid_code]

    # solve at the trim vin from two codes, then check
    set target [expr {$::invariant/($::trim_vin - $vout)}]
    lassign $::solve_codes code_a code_b
    set ton_a [ton $handle $::trim_vin $code_a]
    set ton_b [ton $handle $::trim_vin $code_b]
    set slope [trim::slope $code_a $ton_a $code_b $ton_b]
    set code [trim::solve $code_a $ton_a $code_b $ton_b $target]
    set checked [ton $handle $::trim_vin $code]
    for {set try 0} {$try < $::retries} {incr try} {
        set next [trim::neighbour $code $checked $target $slope]
        if {$next eq ""} {
            break
        }
        set ton_next [ton $handle $::trim_vin $next]
        if {[trim::nearer $target $code $checked $next $ton_next] != $next} {
            break
        }
        set code $next
        set checked $ton_next
    }

    if {$vin == $::trim_vin} {
        set ton_final $checked
    } else {
        set ton_final [ton $handle $vin $code]
    }
    spice::stop $handle

    puts "ton_mid_ns = [format %.5f [expr {1e9*$ton_mid}]]"
    puts "trim_code = $code"
    puts "ton_ns = [format %.5f [expr {1e9*$ton_final}]]"
    puts "ton_err_pct = [format %.4f [expr {100*($ton_final*($vin - $vout)/$::invariant - 1)}]]"
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
