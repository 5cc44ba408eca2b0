# usage: tclsh scripts/logic.tcl, as a signoff command bench

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable step 10e-9
    variable settle 8e-9
    variable start 400e-9
    variable edge 0.2e-9
}

proc logic::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "logic: $name is not set"
    }
    return $::env($name)
}

proc logic::read {path} {
    if {![file readable $path]} {
        error "logic: cannot read $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return $text
}

# each name's count, printed exactly once as 'name = N' by a bench that finished
proc logic::counts {text names} {
    if {![regexp {\$finish called} $text]} {
        error "logic: the bench did not reach its \$finish"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (.*)$} $line -> name value] && $name in $names} {
            if {[dict exists $found $name]} {
                error "logic: $name is printed twice"
            }
            if {![string is integer -strict $value] || $value < 0} {
                error "logic: $name is '$value', not a count"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "logic: the bench printed no $name"
        }
    }
    return $found
}

proc logic::icarus {folder name bench names} {
    variable root
    set program [file join $folder $name.vvp]
    exec iverilog -g2012 -o $program [file join $root rtl bort_trim.sv] [file join $root benches logic $bench] 2>@1
    set output [exec -ignorestderr vvp -n $program 2>@1]
    set handle [open [file join $folder $name.log] w]
    puts $handle $output
    close $handle
    return [counts $output $names]
}

# rows of 'step t_in q t_out' as written by the bench
proc logic::vectors {text} {
    set rows {}
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "step t_in q t_out"} {
        error "logic: the vector file has no header"
    }
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 4} {
            error "logic: vector row '$line' is not four numbers"
        }
        foreach value $line {
            if {![string is integer -strict $value] || $value < 0} {
                error "logic: vector row '$line' is not four numbers"
            }
        }
        lappend rows $line
    }
    if {$rows eq {}} {
        error "logic: the vector file holds no vectors"
    }
    return $rows
}

# 1 or 0 within 10 % of a rail, else x
proc logic::level {volts vdd} {
    if {![string is double -strict $volts]} {
        error "logic: '$volts' is not a voltage"
    }
    if {$volts <= 0.1*$vdd} {
        return 0
    }
    if {$volts >= 0.9*$vdd} {
        return 1
    }
    return x
}

proc logic::ports {netlist} {
    foreach line [split [read $netlist] \n] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> path]} {
            foreach inner [split [read $path] \n] {
                if {[regexp -nocase {^\.subckt\s+bort_trim\s+(.*)$} $inner -> ports]} {
                    return $ports
                }
            }
        } elseif {[regexp -nocase {^\.subckt\s+bort_trim\s+(.*)$} $line -> ports]} {
            return $ports
        }
    }
    error "logic: $netlist holds no bort_trim"
}

proc logic::pwl {points} {
    return "pwl([join $points])"
}

# The supply ramps with q low and the pins at 0, as bort_ctl holds q until the
# supply is up. The vectors follow from 'start', one a step.
proc logic::netlist_deck {path rows ports vdd} {
    variable step
    variable settle
    variable start
    variable edge
    set wave [dict create q {0 0} t_in_0 {0 0} t_in_1 {0 0} t_in_2 {0 0} t_in_3 {0 0}]
    set last [dict create q 0 t_in_0 0 t_in_1 0 t_in_2 0 t_in_3 0]
    set checks [list [list power 300e-9 0]]
    foreach row $rows {
        lassign $row index code level expected
        set time [expr {$start + $index*$step}]
        set want [dict create q $level]
        for {set bit 0} {$bit < 4} {incr bit} {
            dict set want t_in_$bit [expr {($code >> $bit) & 1}]
        }
        dict for {pin value} $want {
            if {$value != [dict get $last $pin]} {
                dict lappend wave $pin $time [expr {[dict get $last $pin]*$vdd}] \
                    [expr {$time + $edge}] [expr {$value*$vdd}]
                dict set last $pin $value
            }
        }
        lappend checks [list $index [expr {$time + $settle}] $expected]
    }
    set stop [expr {$start + ([lindex $rows end 0] + 1)*$step}]

    set lines [list "bort_trim routed netlist against the reference vectors" \
        ".include [need SIGNOFF_HEADER]" ".include [need SIGNOFF_NETLIST]" \
        "Vvdd vdd 0 pwl(0 0 200n $vdd)"]
    foreach pin {q t_in_0 t_in_1 t_in_2 t_in_3} {
        lappend lines "V$pin $pin 0 [pwl [dict get $wave $pin]]"
    }
    set nodes {}
    foreach port $ports {
        switch -- $port {
            vss {lappend nodes 0}
            default {lappend nodes $port}
        }
    }
    lappend lines "Xtrim $nodes bort_trim"
    # the ramp's trim switch gates, with wiring
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "Cout$bit t_out_$bit 0 10f"
    }
    lappend lines ".tran 0.1n $stop" ".control" "set num_threads=1" "run"
    foreach check $checks {
        lassign $check index time
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "meas tran v_${index}_$bit find v(t_out_$bit) at=$time"
        }
    }
    lappend lines ".endc" ".end"
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $checks
}

# {checks N failures N unknown N} from the measured outputs
proc logic::judge {output checks vdd} {
    set failures 0
    set unknown 0
    foreach check $checks {
        lassign $check index time expected
        set seen 0
        set vague 0
        for {set bit 0} {$bit < 4} {incr bit} {
            set name v_${index}_$bit
            if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> volts]} {
                error "logic: ngspice printed no $name"
            }
            set level [level $volts $vdd]
            if {$level eq "x"} {
                set vague 1
            } else {
                set seen [expr {$seen | ($level << $bit)}]
            }
        }
        if {$vague} {
            incr unknown
            puts "netlist: step $index has an output between the rails"
        } elseif {$seen != $expected} {
            incr failures
            puts "netlist: step $index gives $seen, expected $expected"
        }
    }
    return [list checks [llength $checks] failures $failures unknown $unknown]
}

proc logic::main {} {
    set folder [need SIGNOFF_DIR]
    set vdd [need SIGNOFF_VDD]
    cd $folder

    set bench [icarus $folder main bort_trim_tb.sv {checks failures}]
    set reset [icarus $folder reset bort_trim_reset_tb.sv {reset_checks unknown_outputs}]

    set deck [file join $folder netlist.sp]
    set checks [netlist_deck $deck [vectors [read [file join $folder vectors.txt]]] \
        [ports [need SIGNOFF_NETLIST]] $vdd]
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "logic: ngspice failed on the routed netlist:\n$output"
    }
    if {[regexp -nocase -line {^.*(error|failed|no such vector).*$} $output line]} {
        error "logic: ngspice reported: $line"
    }
    set routed [judge $output $checks $vdd]

    puts "rtl_checks = [dict get $bench checks]"
    puts "rtl_failures = [dict get $bench failures]"
    puts "rtl_unknown_outputs = [dict get $reset unknown_outputs]"
    puts "netlist_checks = [dict get $routed checks]"
    puts "netlist_failures = [dict get $routed failures]"
    puts "netlist_unknown_outputs = [dict get $routed unknown]"
    puts "failures = [expr {[dict get $bench failures] + [dict get $routed failures]}]"
    puts "unknown_outputs = [expr {[dict get $reset unknown_outputs] + [dict get $routed unknown]}]"
}

if {[info script] eq $::argv0} {
    if {[catch logic::main message]} {
        puts stderr $message
        exit 1
    }
}
