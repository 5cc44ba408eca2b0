# usage: tclsh scripts/enable.tcl [table]
source [file join [file dirname [info script]] wave.tcl]

# every pulse after enable must match the settled one, the last of the run
set tolerance 0.02
set latency 10e-9

proc main {path} {
    set table [wave::read $path]
    set time [wave::column $table time]
    set vin [lindex [wave::column $table v(vin)] end]
    set vdd [lindex [wave::column $table v(vdd)] end]

    # vdd itself may ramp, so levels are taken at the end of the run
    set enables [wave::rises $time [wave::column $table v(en)] [expr {$vdd/2}]]
    if {[llength $enables] == 0} {
        error "enable: en never rises"
    }
    set triggers [wave::rises $time [wave::column $table v(trig)] [expr {$vdd/2}]]
    set pulses [wave::pulses $time [wave::column $table v(out)] [expr {$vin/2}]]
    if {[llength $pulses] < 2} {
        error "enable: [llength $pulses] pulses, too few to judge against the settled one"
    }
    lassign [lindex $pulses end] rise fall
    if {$fall eq ""} {
        error "enable: the last pulse does not end"
    }
    set settled [expr {$fall - $rise}]
    set verdict [wave::judge $triggers $pulses $settled $::tolerance $::latency]
    set longest 0.0
    foreach pulse $pulses {
        lassign $pulse rise fall
        if {$fall eq ""} {
            error "enable: a pulse at [format %.4g $rise] s does not end"
        }
        set longest [expr {max($longest, $fall - $rise)}]
    }

    puts "enable_pulses = [llength $pulses]"
    puts "enable_first_us = [format %.4f [expr {1e6*([lindex $pulses 0 0] - [lindex $enables 0])}]]"
    puts "enable_bad = [dict get $verdict bad]"
    puts "enable_width_err_pct = [format %.3f [expr {100*[dict get $verdict worst]}]]"
    puts "enable_longest_pct = [format %.3f [expr {100*($longest/$settled - 1)}]]"
}

wave::main [info script] ::main enable
