# usage: tclsh scripts/ton_trim.tcl, as a signoff command bench
source [file join [file dirname [file normalize [info script]]] oneshot.tcl]

proc main {} {
    set vin [oneshot::need SIGNOFF_VIN]
    set vout [oneshot::need SIGNOFF_VOUT]
    set handle [oneshot::start [file join [oneshot::need SIGNOFF_DIR] ton_trim.cir] "bort ton with trim search"]

    set ton_mid [oneshot::ton $handle $vin $oneshot::mid_code]
    lassign [oneshot::solve $handle] code checked
    if {$vin == $oneshot::trim_vin} {
        set ton $checked
    } else {
        set ton [oneshot::ton $handle $vin $code]
    }
    spice::stop $handle

    puts "ton_mid_ns = [format %.5f [expr {1e9*$ton_mid}]]"
    puts "trim_code = $code"
    puts "ton_ns = [format %.5f [expr {1e9*$ton}]]"
    puts "ton_err_pct = [format %.4f [expr {100*($ton*($vin - $vout)/$oneshot::invariant - 1)}]]"
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
