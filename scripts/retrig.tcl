# usage: tclsh scripts/retrig.tcl [folder]
source [file join [file dirname [info script]] wave.tcl]

# a second trigger sooner than this after the pulse end must be dropped
set ready_min 2.5e-9
set tolerance 0.02
set latency 10e-9
set cases 5

proc levels {table} {
    set vin [lindex [wave::column $table v(vin)] 0]
    set vdd [lindex [wave::column $table v(vdd)] 0]
    list [expr {$vin/2}] [expr {$vdd/2}]
}

proc main {folder} {
    set lone [wave::read [file join $folder retrig_0]]
    lassign [levels $lone] out_level trig_level
    set pulses [wave::pulses [wave::column $lone time] [wave::column $lone v(out)] $out_level]
    if {[llength $pulses] != 1 || [lindex $pulses 0 1] eq ""} {
        error "retrig: the lone trigger gave [llength $pulses] pulses, not one"
    }
    lassign [lindex $pulses 0] rise fall
    set width [expr {$fall - $rise}]

    set bad 0
    set worst 0.0
    for {set case 1} {$case <= $::cases} {incr case} {
        set table [wave::read [file join $folder retrig_$case]]
        set time [wave::column $table time]
        set triggers [wave::rises $time [wave::column $table v(trig)] $trig_level]
        if {[llength $triggers] != 2} {
            error "retrig: case $case has [llength $triggers] triggers, not two"
        }
        set pulses [wave::pulses $time [wave::column $table v(out)] $out_level]
        set verdict [wave::judge $triggers $pulses $width $::tolerance $::latency]
        set early [expr {[lindex $triggers 1] - [lindex $pulses 0 1] < $::ready_min}]
        set extra [expr {$early && [llength $pulses] > 1 ? [llength $pulses] - 1 : 0}]
        incr bad [expr {[dict get $verdict bad] + $extra}]
        if {abs([dict get $verdict worst]) > abs($worst)} {
            set worst [dict get $verdict worst]
        }
        puts "case $case: [llength $pulses] pulses, offset [format %.2f [expr {1e9*([lindex $triggers 1] - $fall)}]] ns"
    }
    puts "retrig_bad = $bad"
    puts "retrig_width_err_pct = [format %.3f [expr {100*$worst}]]"
}

wave::main [info script] ::main ""
