# block runs that give the Verilog-A view its parameters, and runs of the view itself
source [file join [file dirname [file normalize [info script]]] oneshot.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # ends of the vin range, where the paths and the ramp are measured
    variable vin_lo 1.7
    variable vin_hi 3.6
    # the end path runs from a trip edge this long after the trigger
    variable trip_after 30e-9
    # largest step of the block transients; 100 ps moves no parameter by more than 10 ps or 0.1 %
    variable step 100p
}

proc blocks::number {name value} {
    if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
        error "blocks: $name '$value' is not a number"
    }
    return $value
}

# least-squares line y = slope*x + intercept
proc blocks::line {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        error "blocks: line needs as many x as y values"
    }
    set count [llength $xs]
    if {$count < 2} {
        error "blocks: line needs at least two points, not $count"
    }
    set sx 0.0
    set sy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + [number x $x]}]
        set sy [expr {$sy + [number y $y]}]
    }
    set mx [expr {$sx/$count}]
    set my [expr {$sy/$count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mx)**2}]
        set sxy [expr {$sxy + ($x - $mx)*($y - $my)}]
    }
    if {$sxx == 0} {
        error "blocks: line through points that share one x"
    }
    set slope [expr {$sxy/$sxx}]
    list $slope [expr {$my - $slope*$mx}]
}

# I = (vin - vout - vos)/r fitted to the generator's current; returns r, vos and the worst residual
proc blocks::resistor {vins currents vout} {
    set drops {}
    foreach vin $vins {
        lappend drops [expr {[number vin $vin] - $vout}]
    }
    lassign [line $drops $currents] slope intercept
    if {$slope <= 0} {
        error "blocks: the generator's current does not grow with vin"
    }
    set r [expr {1.0/$slope}]
    set vos [expr {-$intercept*$r}]
    set worst 0.0
    foreach drop $drops current $currents {
        set fit [expr {($drop - $vos)/$r}]
        set residual [expr {$current/$fit - 1}]
        if {abs($residual) > abs($worst)} {
            set worst $residual
        }
    }
    dict create r $r vos $vos residual $worst
}

# Ramp crossing times t = c*vref/i + advance at two currents give c and the advance.
proc blocks::capacitance {vref i_lo t_lo i_hi t_hi} {
    foreach name {vref i_lo t_lo i_hi t_hi} {
        number $name [set $name]
    }
    if {$i_lo <= 0 || $i_hi <= 0 || $vref <= 0} {
        error "blocks: ramp currents and vref must be positive"
    }
    if {$i_lo == $i_hi} {
        error "blocks: both ramp runs have one current"
    }
    set c [expr {($t_lo - $t_hi)/($vref/$i_lo - $vref/$i_hi)}]
    if {$c <= 0} {
        error "blocks: the ramp crosses vref sooner at the lower current"
    }
    dict create c $c advance [expr {$t_hi - $c*$vref/$i_hi}]
}

# A ramp that crosses early leads by the series resistor's drop, which the view takes as rs = -advance/c.
# A late one adds its advance to the delay.
proc blocks::lead {c advance} {
    number c $c
    number advance $advance
    if {$c <= 0} {
        error "blocks: the ramp capacitance must be positive"
    }
    if {$advance < 0} {
        return [dict create rs [expr {-$advance/$c}] late 0.0]
    }
    dict create rs 0.0 late $advance
}

# Comparator delays d = offset/slope + delay on two ramp slopes give the offset and the delay.
proc blocks::threshold {slope_lo delay_lo slope_hi delay_hi} {
    foreach name {slope_lo delay_lo slope_hi delay_hi} {
        number $name [set $name]
    }
    if {$slope_lo <= 0 || $slope_hi <= 0} {
        error "blocks: ramp slopes must be positive"
    }
    if {$slope_lo == $slope_hi} {
        error "blocks: both comparator runs have one slope"
    }
    set offset [expr {($delay_lo - $delay_hi)/(1.0/$slope_lo - 1.0/$slope_hi)}]
    dict create offset $offset delay [expr {$delay_hi - $offset/$slope_hi}]
}

# deck of one block: the corner's header and netlist, the values found so far, the bench
proc blocks::deck {path title bench {values {}}} {
    variable root
    set handle [open $path w]
    puts $handle $title
    puts $handle ".include [oneshot::need SIGNOFF_HEADER]"
    puts $handle ".include [oneshot::need SIGNOFF_NETLIST]"
    dict for {name value} $values {
        puts $handle ".param $name=$value"
    }
    puts $handle ".include [file join $root benches $bench]"
    puts $handle ".end"
    close $handle
    return $path
}

proc blocks::measure {output names} {
    set values {}
    foreach name $names {
        dict set values $name [spice::value $output $name]
    }
    return $values
}

# generator current over vin, ramp held at vref/2
proc blocks::run_resistor {handle folder} {
    variable vin_lo
    variable vin_hi
    set vout [oneshot::need SIGNOFF_VOUT]
    set table [file join $folder model_gen.txt]
    spice::send $handle [list "source [deck [file join $folder model_gen.cir] {bort_gen for the model} model_gen.sp]" \
        "dc vvin $vin_lo $vin_hi 0.05" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $table i(vramp)" \
        "destroy all"]
    set sweep [wave::read $table]
    set names [dict keys $sweep]
    resistor [wave::column $sweep [lindex $names 0]] [wave::column $sweep [lindex $names 1]] $vout
}

# start and end paths at both ends of vin, times from the trigger's edge
proc blocks::run_paths {handle folder} {
    variable vin_lo
    variable vin_hi
    variable trip_after
    set vdd [oneshot::need SIGNOFF_VDD]
    set values [dict create vin_lo $vin_lo vin_hi $vin_hi trip_after $trip_after]
    set commands [list "source [deck [file join $folder model_paths.cir] {bort_ctl and bort_drv for the model} model_paths.sp $values]" \
        "tran $blocks::step [expr {$trip_after + 40e-9}]"]
    foreach side {l h} vin [list $vin_lo $vin_hi] {
        set half [expr {$vin/2.0}]
        set mid [expr {$vdd/2.0}]
        lappend commands \
            "meas tran t_trig$side when v(trig$side)=$mid rise=1" \
            "meas tran t_en$side when v(comp_en$side)=$mid rise=1" \
            "meas tran t_rel$side when v(rst$side)=$mid fall=1" \
            "meas tran t_up$side when v(out$side)=$half rise=1" \
            "meas tran t_trip$side when v(trip$side)=$mid rise=1" \
            "meas tran t_dn$side when v(out$side)=$half fall=1"
    }
    lappend commands "destroy all"
    set output [spice::send $handle $commands]
    set paths {}
    foreach side {l h} key {lo hi} {
        set t [measure $output [lmap name {t_trig t_en t_rel t_up t_trip t_dn} {string cat $name $side}]]
        set trig [dict get $t t_trig$side]
        set release [dict get $t t_rel$side]
        set up [dict get $t t_up$side]
        if {$up <= $trig || $release <= $trig} {
            error "blocks: the paths at vin_$key did not start on the trigger"
        }
        dict set paths $key [dict create \
            release [expr {$release - $trig}] \
            lead [expr {$release - [dict get $t t_en$side]}] \
            start [expr {$release - $up}] \
            end [expr {[dict get $t t_dn$side] - [dict get $t t_trip$side]}]]
    }
    return $paths
}

# ramp and comparator at both ends of vin, charged by the generator
proc blocks::run_ramp {handle folder resistor paths code} {
    variable vin_lo
    variable vin_hi
    set vout [oneshot::need SIGNOFF_VOUT]
    set vref [oneshot::need SIGNOFF_VREF]
    set vdd [oneshot::need SIGNOFF_VDD]
    set r [dict get $resistor r]
    set vos [dict get $resistor vos]
    set i_lo [expr {($vin_lo - $vout - $vos)/$r}]
    set i_hi [expr {($vin_hi - $vout - $vos)/$r}]
    set values [dict create vin_lo $vin_lo vin_hi $vin_hi \
        lead_lo [dict get $paths lo lead] lead_hi [dict get $paths hi lead]]
    foreach bit [trim::bits $code] pin {t0 t1 t2 t3} {
        dict set values $pin [expr {$bit*$vdd}]
    }
    set stop [oneshot::stop_time $vin_lo $vout]
    set mid [expr {$vdd/2.0}]
    set commands [list "source [deck [file join $folder model_ramp.cir] {bort_ramp and bort_comp for the model} model_ramp.sp $values]" \
        "tran $blocks::step $stop"]
    foreach side {l h} {
        lappend commands \
            "meas tran t_rel$side when v(rst$side)=$mid fall=1" \
            "meas tran t_below$side when v(ramp$side)=[expr {0.8*$vref}] rise=1" \
            "meas tran t_cross$side when v(ramp$side)=$vref rise=1" \
            "meas tran t_trip$side when v(trip$side)=$mid rise=1"
    }
    lappend commands "destroy all"
    set output [spice::send $handle $commands]
    foreach side {l h} key {lo hi} {
        set t [measure $output [lmap name {t_rel t_below t_cross t_trip} {string cat $name $side}]]
        set cross [dict get $t t_cross$side]
        set rise($key) [expr {$cross - [dict get $t t_rel$side]}]
        set slope($key) [expr {0.2*$vref/($cross - [dict get $t t_below$side])}]
        set late($key) [expr {[dict get $t t_trip$side] - $cross}]
    }
    set ramp [capacitance $vref $i_lo $rise(lo) $i_hi $rise(hi)]
    set comparator [threshold $slope(lo) $late(lo) $slope(hi) $late(hi)]
    dict create c [dict get $ramp c] advance [dict get $ramp advance] \
        offset [dict get $comparator offset] comp_delay [dict get $comparator delay]
}

# every parameter of the view at this corner and trim code
proc blocks::parameters {handle folder code} {
    set resistor [run_resistor $handle $folder]
    set paths [run_paths $handle $folder]
    set ramp [run_ramp $handle $folder $resistor $paths $code]
    set start [dict get $paths hi start]
    set end [dict get $paths hi end]
    set lead [lead [dict get $ramp c] [dict get $ramp advance]]
    set delay [expr {[dict get $ramp comp_delay] + [dict get $lead late] + $start + $end}]
    if {$delay <= 0} {
        error "blocks: the paths add up to [format %.3g $delay] s, and the view needs a positive delay"
    }
    dict create r [dict get $resistor r] vos [dict get $resistor vos] \
        c [dict get $ramp c] offset [dict get $ramp offset] delay $delay rs [dict get $lead rs] \
        residual [dict get $resistor residual] advance [dict get $ramp advance] \
        comp_delay [dict get $ramp comp_delay] \
        release_lo [dict get $paths lo release] release_hi [dict get $paths hi release] \
        start_lo [dict get $paths lo start] start_hi $start \
        end_lo [dict get $paths lo end] end_hi $end
}

# Ton of the view at one vin, from out's edges at vin/2
proc blocks::view_ton {handle folder parameters vin} {
    variable root
    set vout [oneshot::need SIGNOFF_VOUT]
    set stop [oneshot::stop_time $vin $vout]
    set path [file join $folder model_view.cir]
    set deck [open $path w]
    puts $deck "bort verilog-a view"
    puts $deck ".param vin=$vin vout=$vout vref=[oneshot::need SIGNOFF_VREF] vdd=[oneshot::need SIGNOFF_VDD]"
    foreach name {r vos c offset delay rs} {
        puts $deck ".param $name=[dict get $parameters $name]"
    }
    puts $deck ".param hold=[expr {[string trimright $stop n]*1e-9 - 20e-9}]"
    puts $deck ".include [file join $root benches model_bort.sp]"
    puts $deck ".end"
    close $deck
    set width [oneshot::width $handle [list "source $path"] $vin $stop]
    if {$width <= 0} {
        error "blocks: the view's out fell before it rose at vin $vin"
    }
    return $width
}
