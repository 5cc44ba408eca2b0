# usage: tclsh scripts/pulses_trim.tcl, as a signoff command bench
source [file join [file dirname [file normalize [info script]]] oneshot.tcl]
source [file join [file dirname [file normalize [info script]]] pulses.tcl]

proc main {} {
    set vin [oneshot::need SIGNOFF_VIN]
    set vdd [oneshot::need SIGNOFF_VDD]
    set folder [oneshot::need SIGNOFF_DIR]
    set handle [oneshot::start [file join $folder pulses.cir] "bort four triggers, trimmed" \
        {v(trig) v(out) v(vin) v(vdd) v(vout_src)}]

    # the code this corner would be trimmed to, then four triggers at the row's vin
    lassign [oneshot::solve $handle] code
    oneshot::set_code $handle $code
    set period [expr {$vin < 2.5 ? 250e-9 : 100e-9}]
    set table [file join $folder pulses.txt]
    spice::send $handle [list "alter vvin dc=$vin" \
        "alter @vtrig\[pulse\] = \[ 0 $vdd 20n 200p 200p 5n $period \]" \
        "tran 50p [expr {4*$period}]" \
        "set wr_singlescale" "set wr_vecnames" \
        "wrdata $table v(trig) v(out) v(vin) v(vdd) v(vout_src)"]
    spice::stop $handle

    puts "trim_code = $code"
    judge $table
}

if {[catch main message]} {
    puts stderr $message
    exit 1
}
