# usage: tclsh scripts/jitter.tcl [folder]
source [file join [file dirname [info script]] wave.tcl]

namespace eval jitter {
    variable boltzmann 1.380649e-23
    # s V, the invariant Ton (VIN - VOUT)
    variable invariant 55.5e-9
}

# one 'name = number' line of the run's log, exactly once
proc jitter::value {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value] && $key eq $name} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "jitter: '$name' appears [llength $found] times in the run's log"
    }
    set value [lindex $found 0]
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "jitter: '$name' is '$value', not a number"
    }
    return $value
}

# {frequency density} pairs of one column, rising in frequency, densities never negative
proc jitter::spectrum {table column} {
    set frequencies [wave::column $table frequency]
    set values [wave::column $table $column]
    set pairs {}
    set last 0
    foreach f $frequencies value $values {
        if {$f <= $last} {
            error "jitter: $column: frequency $f does not rise"
        }
        if {$value < 0} {
            error "jitter: $column is negative at $f Hz"
        }
        lappend pairs [list $f $value]
        set last $f
    }
    if {[llength $pairs] < 2} {
        error "jitter: $column holds fewer than two points"
    }
    return $pairs
}

# density at f, straight between points on log scales
proc jitter::at {pairs f} {
    set i 0
    set count [llength $pairs]
    while {$i < $count - 2 && [lindex $pairs [expr {$i + 1}] 0] < $f} {
        incr i
    }
    lassign [lindex $pairs $i] fa sa
    lassign [lindex $pairs [expr {$i + 1}]] fb sb
    if {$sa <= 0 || $sb <= 0} {
        return [expr {$sa + ($sb - $sa)*($f - $fa)/($fb - $fa)}]
    }
    return [expr {$sa*exp(log($sb/$sa)*log($f/$fa)/log($fb/$fa))}]
}

# integral of the density over the spectrum's span, each interval as a power law
proc jitter::total {pairs} {
    set sum 0.0
    foreach a [lrange $pairs 0 end-1] b [lrange $pairs 1 end] {
        lassign $a fa sa
        lassign $b fb sb
        if {$sa <= 0 || $sb <= 0} {
            set sum [expr {$sum + ($sa + $sb)*($fb - $fa)/2}]
            continue
        }
        set k [expr {log($sb/$sa)/log($fb/$fa)}]
        if {abs($k + 1) < 1e-9} {
            set sum [expr {$sum + $sa*$fa*log($fb/$fa)}]
        } else {
            set sum [expr {$sum + $sa*$fa*(pow($fb/$fa, $k + 1) - 1)/($k + 1)}]
        }
    }
    return $sum
}

# Variance of a current density (A^2/Hz) integrated over a window of width T,
# weighted by |sin(pi f T)/(pi f)|^2. Each interval of the spectrum is cut into steps
# of at most 1/(32 T). Above 64/T the weight is replaced by its mean, which the
# spectrum's power-law pieces then integrate exactly.
proc jitter::window {pairs width} {
    set pi [expr {acos(-1)}]
    set last [lindex $pairs end 0]
    set knee [expr {min($last, 64.0/$width)}]
    set sum 0.0
    foreach a [lrange $pairs 0 end-1] b [lrange $pairs 1 end] {
        set fa [lindex $a 0]
        set fb [expr {min([lindex $b 0], $knee)}]
        if {$fa >= $knee} {
            break
        }
        set steps [expr {max(4, int(ceil(($fb - $fa)*$width*32)))}]
        set step [expr {($fb - $fa)/$steps}]
        for {set i 0} {$i <= $steps} {incr i} {
            set f [expr {$fa + $i*$step}]
            set x [expr {$pi*$f*$width}]
            set term [expr {[at $pairs $f]*pow(sin($x)/($pi*$f), 2)*$step}]
            if {$i == 0 || $i == $steps} {
                set term [expr {$term/2}]
            }
            set sum [expr {$sum + $term}]
        }
    }
    if {$knee < $last} {
        set tail [list [list $knee [expr {[at $pairs $knee]/(2*pow($pi*$knee, 2))}]]]
        foreach pair $pairs {
            lassign $pair f s
            if {$f > $knee} {
                lappend tail [list $f [expr {$s/(2*pow($pi*$f, 2))}]]
            }
        }
        if {[llength $tail] > 1} {
            set sum [expr {$sum + [total $tail]}]
        }
    }
    return $sum
}

proc jitter::estimate {folder} {
    variable boltzmann
    variable invariant
    set path [file join $folder run.log]
    if {![file readable $path]} {
        error "jitter: cannot read $path"
    }
    set handle [open $path r]
    set log [read $handle]
    close $handle
    foreach name {temp_c vin_v vout_v vref_v iramp_ua} {
        set $name [value $log $name]
    }
    if {$vin_v <= $vout_v || $iramp_ua <= 0 || $vref_v <= 0} {
        error "jitter: no working point with vin $vin_v V, vout $vout_v V, vref $vref_v V, iramp $iramp_ua uA"
    }
    set kelvin [expr {$temp_c + 273.15}]
    set current [expr {$iramp_ua*1e-6}]
    set ton [expr {$invariant/($vin_v - $vout_v)}]
    set slope [expr {$vref_v/$ton}]
    set ramp_c [expr {$current*$ton/$vref_v}]

    # charging current over the pulse
    set generator [spectrum [wave::read [file join $folder gen_noise.txt]] gen_a2]
    set sigma_current [expr {sqrt([window $generator $ton])/$current}]

    # kT/C left on the ramp as the reset switch opens
    set sigma_reset [expr {sqrt($boltzmann*$kelvin/$ramp_c)/$slope}]

    # comparator, output noise over its band referred through the low-frequency gain
    set table [wave::read [file join $folder comp_noise.txt]]
    set comparator [spectrum $table comp_v2]
    set gain [lindex [wave::column $table comp_gain] 0]
    if {$gain <= 0} {
        error "jitter: comparator gain $gain is not positive"
    }
    set comp_in [expr {sqrt([total $comparator])/$gain}]
    set sigma_comp [expr {$comp_in/$slope}]

    set sigma_gen [expr {hypot($sigma_current, $sigma_reset)}]
    set sigma_total [expr {hypot($sigma_gen, $sigma_comp)}]
    return [dict create ton_ns [expr {$ton*1e9}] ramp_c_ff [expr {$ramp_c*1e15}] \
        comp_in_uv [expr {$comp_in*1e6}] sigma_current_ps [expr {$sigma_current*1e12}] \
        sigma_reset_ps [expr {$sigma_reset*1e12}] sigma_gen_ps [expr {$sigma_gen*1e12}] \
        sigma_comp_ps [expr {$sigma_comp*1e12}] sigma_total_ps [expr {$sigma_total*1e12}]]
}

proc jitter::main {folder} {
    dict for {name value} [estimate $folder] {
        puts "$name = [format %.4g $value]"
    }
}

wave::main [info script] ::jitter::main ""
