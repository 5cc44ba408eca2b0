# usage: tclsh scripts/model.tcl, as a signoff command bench
source [file join [file dirname [file normalize [info script]]] blocks.tcl]

proc main {} {
    set vin [oneshot::need SIGNOFF_VIN]
    set vout [oneshot::need SIGNOFF_VOUT]
    set folder [oneshot::need SIGNOFF_DIR]

    # transistors first, the deck that opens the process
    set handle [oneshot::start [file join $folder model_ton.cir] "bort ton at code 8 for the model"]
    set ton_transistors [oneshot::ton $handle $vin $oneshot::mid_code]

    set parameters [blocks::parameters $handle $folder $oneshot::mid_code]
    set ton_model [blocks::view_ton $handle $folder $parameters $vin]
    spice::stop $handle

    dict with parameters {
        puts "r_kohm = [format %.4f [expr {$r*1e-3}]]"
        puts "vos_mv = [format %.4f [expr {$vos*1e3}]]"
        puts "r_fit_pct = [format %.4f [expr {100*$residual}]]"
        puts "c_ff = [format %.4f [expr {$c*1e15}]]"
        puts "ramp_advance_ns = [format %.4f [expr {$advance*1e9}]]"
        puts "offset_mv = [format %.4f [expr {$offset*1e3}]]"
        puts "comp_delay_ns = [format %.4f [expr {$comp_delay*1e9}]]"
        puts "release_ns = [format %.4f [expr {$release_hi*1e9}]]"
        puts "start_ns = [format %.4f [expr {$start_hi*1e9}]]"
        puts "end_ns = [format %.4f [expr {$end_hi*1e9}]]"
        puts "start_lo_ns = [format %.4f [expr {$start_lo*1e9}]]"
        puts "end_lo_ns = [format %.4f [expr {$end_lo*1e9}]]"
        puts "delay_ns = [format %.4f [expr {$delay*1e9}]]"
    }
    puts "ton_transistors_ns = [format %.5f [expr {1e9*$ton_transistors}]]"
    puts "ton_model_ns = [format %.5f [expr {1e9*$ton_model}]]"
    puts "model_err_pct = [format %.4f [expr {100*($ton_model/$ton_transistors - 1)}]]"
    puts "model_ton_err_pct = [format %.4f [expr {100*($ton_model*($vin - $vout)/$oneshot::invariant - 1)}]]"
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
