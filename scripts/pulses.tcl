# usage: tclsh scripts/pulses.tcl [table]
source [file join [file dirname [info script]] wave.tcl]

set invariant 55.5e-9
set tolerance 0.30
set latency 10e-9

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values]/double([llength $values])}
}

proc judge {path} {
    set table [wave::read $path]
    set time [wave::column $table time]
    set trig [wave::column $table v(trig)]
    set out [wave::column $table v(out)]
    set vin [mean [wave::column $table v(vin)]]
    set vdd [mean [wave::column $table v(vdd)]]
    set vout [mean [wave::column $table v(vout_src)]]
    if {$vin - $vout <= 0.1} {
        error "pulses: vin $vin is too close to vout $vout"
    }

    set triggers [wave::rises $time $trig [expr {$vdd/2}]]
    set pulses [wave::pulses $time $out [expr {$vin/2}]]
    set width [expr {$::invariant/($vin - $vout)}]
    set verdict [wave::judge $triggers $pulses $width $::tolerance $::latency]

    puts "triggers_seen = [llength $triggers]"
    puts "pulses_seen = [llength $pulses]"
    puts "pulse_count = [expr {[dict get $verdict good] - [dict get $verdict bad]}]"
    puts "width_err_pct = [format %.3f [expr {100*[dict get $verdict worst]}]]"
}

wave::main [info script] ::judge pulses.txt
