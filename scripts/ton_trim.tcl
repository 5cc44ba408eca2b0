# usage: tclsh scripts/ton_trim.tcl ?tilt?, as a signoff command bench
source [file join [file dirname [file normalize [info script]]] oneshot.tcl]

proc main {} {
    set vin [oneshot::need SIGNOFF_VIN]
    set vout [oneshot::need SIGNOFF_VOUT]
    set handle [oneshot::start [file join [oneshot::need SIGNOFF_DIR] ton_trim.cir] "bort ton with trim search"]

    set ton_mid [oneshot::ton $handle $vin $oneshot::mid_code]
    if {$vin == $oneshot::trim_vin} {
        lassign [oneshot::solve $handle $oneshot::step] code checked
    } else {
        lassign [oneshot::solve $handle] code checked
    }
    if {$vin == $oneshot::trim_vin} {
        set ton $checked
    } elseif {$code == $oneshot::mid_code} {
        set ton $ton_mid
    } else {
        set ton [oneshot::ton $handle $vin $code]
    }
    spice::stop $handle

    puts "ton_mid_ns = [format %.5f [expr {1e9*$ton_mid}]]"
    puts "trim_code = $code"
    puts "ton_ns = [format %.5f [expr {1e9*$ton}]]"
    puts "ton_err_pct = [format %.4f [oneshot::error_pct $ton $vin $vout]]"
}

# every vin of the corner row at the one code solved at the trim vin
proc tilt {} {
    set vout [oneshot::need SIGNOFF_VOUT]
    set handle [oneshot::start [file join [oneshot::need SIGNOFF_DIR] ton_tilt.cir] "bort ton over vin, one trim code"]
    lassign [oneshot::solve $handle $oneshot::step] code checked
    set errors {}
    foreach vin $oneshot::tilt_vins {
        set ton [oneshot::trimmed $handle $vin $code $checked]
        set error [oneshot::error_pct $ton $vin $vout]
        puts "ton_err_pct_[string map {. v} $vin] = [format %.4f $error]"
        lappend errors $error
    }
    spice::stop $handle

    puts "trim_code = $code"
    puts "ton_tilt_pts = [format %.4f [oneshot::spread $errors]]"
}

if {[catch {if {$argv eq "tilt"} tilt else main} message]} {
    puts stderr $message
    exit 1
}
