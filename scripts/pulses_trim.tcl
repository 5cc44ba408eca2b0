# usage: tclsh scripts/pulses_trim.tcl ?retrig?, as a signoff command bench
source [file join [file dirname [file normalize [info script]]] oneshot.tcl]
source [file join [file dirname [file normalize [info script]]] pulses.tcl]

# gaps from the first pulse's end to the second trigger, in ns
set gaps {8 12 16 20 24 28}
# 100 ps reads a pulse within 0.03 ns of a 25 ps run
set pair_step 100p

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

# a lone pulse, then for each gap a pulse with a second trigger that long after it ends
proc retrig {} {
    set vin [oneshot::need SIGNOFF_VIN]
    set vout [oneshot::need SIGNOFF_VOUT]
    set vdd [oneshot::need SIGNOFF_VDD]
    set folder [oneshot::need SIGNOFF_DIR]
    set handle [oneshot::start [file join $folder pairs.cir] "bort pulse pairs, trimmed" \
        {v(trig) v(out) v(vin) v(vdd) v(vout_src)} "pwl(0 0 10n 0 10.2n {vdd} 15n {vdd} 15.2n 0)"]

    lassign [oneshot::solve $handle] code
    oneshot::set_code $handle $code
    set stop [oneshot::stop_time $vin $vout]
    set output [spice::send $handle [list "alter vvin dc=$vin" \
        "tran $::pair_step $stop" \
        "meas tran t_up when v(out)=[expr {$vin/2.0}] rise=1" \
        "meas tran t_dn when v(out)=[expr {$vin/2.0}] fall=1" \
        "destroy all"]]
    set end [spice::value $output t_dn]
    set lone [expr {$end - [spice::value $output t_up]}]

    set errors {}
    set short 0
    set dropped 0
    foreach gap $::gaps {
        # the second trigger crosses vdd/2 gap ns after out falls; its corners lie on a 10 ps grid,
        # since an unaligned breakpoint near a time step stops the run
        set start [expr {1e-11*ceil(($end + $gap*1e-9 - 0.1e-9)/1e-11)}]
        set edges [list 0 0 10n 0 10.2n $vdd 15n $vdd 15.2n 0 \
            $start 0 [expr {$start + 0.2e-9}] $vdd [expr {$start + 5e-9}] $vdd [expr {$start + 5.2e-9}] 0]
        set run_stop [format %.0fn [expr {ceil(1e9*$start) + [string range $stop 0 end-1]}]]
        set table [file join $folder pair_$gap.txt]
        spice::send $handle [list "alter @vtrig\[pwl\] = \[ $edges \]" \
            "tran $::pair_step $run_stop" \
            "set wr_singlescale" "set wr_vecnames" \
            "wrdata $table v(trig) v(out) v(vin) v(vdd) v(vout_src)" \
            "destroy all"]
        set result [pair $table]

        set offset [format %.2f [expr {1e9*[dict get $result gap]}]]
        set state [dict get $result state]
        set peak [format %.3f [dict get $result peak]]
        if {$state eq "dropped"} {
            incr dropped
            puts "info gap $offset ns: the trigger was dropped"
            continue
        }
        if {$state ne "full"} {
            incr short
        }
        if {[dict get $result second] eq ""} {
            puts "info gap $offset ns: $state, out peaks at $peak V"
            continue
        }
        set error [oneshot::error_pct [dict get $result second] $vin $vout]
        lappend errors $error
        puts "info gap $offset ns: $state, [format %.3f [expr {1e9*[dict get $result second]}]] ns\
            ([format %+.3f $error] %), out peaks at $peak V"
    }
    spice::stop $handle

    puts "trim_code = $code"
    puts "first_err_pct = [format %.4f [oneshot::error_pct $lone $vin $vout]]"
    puts "retrig_dropped = $dropped"
    puts "retrig_short = $short"
    puts "ton_err_pct = [format %.4f [oneshot::worst $errors]]"
}

if {[catch {if {$argv eq "retrig"} retrig else main} message]} {
    puts stderr $message
    exit 1
}
