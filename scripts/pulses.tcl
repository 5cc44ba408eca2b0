# usage: tclsh scripts/pulses.tcl [table]
source [file join [file dirname [info script]] wave.tcl]

set invariant 55.5e-9
set tolerance 0.30
set latency 10e-9

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values]/double([llength $values])}
}

# vin, vdd and vout of a table, as means
proc levels {table} {
    set vin [mean [wave::column $table v(vin)]]
    set vdd [mean [wave::column $table v(vdd)]]
    set vout [mean [wave::column $table v(vout_src)]]
    if {$vin - $vout <= 0.1} {
        error "pulses: vin $vin is too close to vout $vout"
    }
    list $vin $vdd $vout
}

proc judge {path} {
    set table [wave::read $path]
    set time [wave::column $table time]
    set trig [wave::column $table v(trig)]
    set out [wave::column $table v(out)]
    lassign [levels $table] vin vdd vout

    set triggers [wave::rises $time $trig [expr {$vdd/2}]]
    set pulses [wave::pulses $time $out [expr {$vin/2}]]
    set width [expr {$::invariant/($vin - $vout)}]
    set verdict [wave::judge $triggers $pulses $width $::tolerance $::latency]

    puts "triggers_seen = [llength $triggers]"
    puts "pulses_seen = [llength $pulses]"
    puts "pulse_count = [expr {[dict get $verdict good] - [dict get $verdict bad]}]"
    puts "width_err_pct = [format %.3f [expr {100*[dict get $verdict worst]}]]"
}

# A lone pulse, then a second trigger. The second pulse is short when out stays more than
# reach below vin, and the trigger counts as dropped when out stays under a tenth of vin.
set reach 0.05

proc pair {path} {
    set table [wave::read $path]
    set time [wave::column $table time]
    set out [wave::column $table v(out)]
    lassign [levels $table] vin vdd vout

    set triggers [wave::rises $time [wave::column $table v(trig)] [expr {$vdd/2}]]
    if {[llength $triggers] != 2} {
        error "pulses: $path holds [llength $triggers] triggers, not two"
    }
    lassign $triggers trigger next
    set pulses [wave::pulses $time $out [expr {$vin/2}]]
    lassign [lindex $pulses 0] rise fall
    if {$rise eq "" || $fall eq "" || $rise < $trigger || $fall > $next} {
        error "pulses: the first trigger in $path gave no whole pulse before the second"
    }
    set gap [expr {$next - $fall}]
    set first [expr {$fall - $rise}]

    set peak [wave::peak $time $out $next]
    set later [lrange $pulses 1 end]
    if {[llength $later] == 0} {
        set state [expr {$peak < $vin/10 ? "dropped" : "short"}]
        return [dict create gap $gap first $first second {} peak $peak state $state]
    }

    lassign [lindex $later 0] rise fall
    if {$fall eq ""} {
        error "pulses: the second pulse in $path has not ended by the end of the run"
    }
    if {$rise - $next > $::latency} {
        error "pulses: the second pulse in $path starts [format %.2f [expr {1e9*($rise - $next)}]] ns after its trigger"
    }
    set peak [wave::peak $time $out $rise $fall]
    if {[llength $later] > 1} {
        set state extra
    } elseif {$peak < $vin - $::reach} {
        set state short
    } else {
        set state full
    }
    dict create gap $gap first $first second [expr {$fall - $rise}] peak $peak state $state
}

wave::main [info script] ::judge pulses.txt
