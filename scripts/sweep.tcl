# usage: tclsh scripts/sweep.tcl, as a signoff command bench with no row
source [file join [file dirname [file normalize [info script]]] blocks.tcl]
source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval sweep {
    variable points 40
    variable first 1.7
    variable last 3.6
    variable transistor_vins {1.7 2.4 3.6}
}

proc sweep::vins {} {
    variable points
    variable first
    variable last
    set vins {}
    for {set index 0} {$index < $points} {incr index} {
        lappend vins [format %.4f [expr {$first + $index*($last - $first)/($points - 1)}]]
    }
    return $vins
}

proc sweep::error_pct {ton vin vout} {
    format %.4f [oneshot::error_pct $ton $vin $vout]
}

proc main {} {
    set corner [oneshot::need SIGNOFF_CORNER]
    set vout [oneshot::need SIGNOFF_VOUT]
    set folder [oneshot::need SIGNOFF_DIR]
    set command "make sweep (signoff sim signoff/bort.toml sweep --corner $corner)"

    # transistors at the code that the trim search solves
    set handle [oneshot::start [file join $folder model_sweep.cir] "bort ton at the solved code for the sweep"]
    lassign [oneshot::solve $handle $oneshot::step] code checked
    set rows {}
    foreach vin $sweep::transistor_vins {
        set ton [oneshot::trimmed $handle $vin $code $checked]
        lappend rows [list $corner extracted $vin [format %.4f [expr {1e9*$ton}]] [sweep::error_pct $ton $vin $vout]]
    }

    # the view with parameters taken at that code
    set parameters [blocks::parameters $handle $folder $code]
    set worst 0.0
    foreach vin [sweep::vins] {
        set ton [blocks::view_ton $handle $folder $parameters $vin]
        set error [sweep::error_pct $ton $vin $vout]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
        lappend rows [list $corner model $vin [format %.4f [expr {1e9*$ton}]] $error]
    }
    spice::stop $handle

    records::write [file join $folder sweep.csv] $command {corner source vin_v ton_ns err_pct} $rows
    dict with parameters {
        records::write [file join $folder model_params.csv] $command \
            {corner vdd_v code r_kohm vos_mv c_ff offset_mv delay_ns} \
            [list [list $corner [oneshot::need SIGNOFF_VDD] $code [format %.4f [expr {$r*1e-3}]] [format %.4f [expr {$vos*1e3}]] \
                [format %.4f [expr {$c*1e15}]] [format %.4f [expr {$offset*1e3}]] [format %.4f [expr {$delay*1e9}]]]]
    }
    puts "trim_code = $code"
    puts "model_worst_err_pct = $worst"
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[catch main message]} {
        puts stderr $message
        exit 1
    }
}
