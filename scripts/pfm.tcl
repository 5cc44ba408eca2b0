# usage: tclsh scripts/pfm.tcl PARAMS OUT, the behavioural pfm loop at each corner of PARAMS
source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval pfm {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vins {1.7 2.4 3.6}
    variable vout 1.2
    variable vref 0.5
    variable target 7.5e-3
    # a pulse is a coil current above this, and pulses before settle are left out
    variable level 1e-3
    variable settle 1e-6
    variable stop 20e-6
}

# peak of each excursion above level; one still open at either end is left out
proc pfm::peaks {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "pfm: peaks need two equal lists of at least two points"
    }
    set peaks {}
    set open [expr {[lindex $values 0] > $level ? "cut" : "no"}]
    set peak 0.0
    foreach time $times value $values {
        if {$value > $level} {
            if {$open eq "no"} {
                set open yes
                set peak $value
            } elseif {$value > $peak} {
                set peak $value
            }
        } else {
            if {$open eq "yes"} {
                lappend peaks $peak
            }
            set open no
        }
    }
    return $peaks
}

# mean, least and greatest peak, and the mean's error against target in percent
proc pfm::spread {peaks target} {
    if {[llength $peaks] == 0} {
        error "pfm: no pulses to judge"
    }
    if {$target <= 0} {
        error "pfm: the target peak must be positive"
    }
    set sum 0.0
    foreach peak $peaks {
        set sum [expr {$sum + $peak}]
    }
    set mean [expr {$sum/[llength $peaks]}]
    dict create count [llength $peaks] mean $mean \
        min [tcl::mathfunc::min {*}$peaks] max [tcl::mathfunc::max {*}$peaks] \
        error_pct [expr {100*($mean/$target - 1)}]
}

proc pfm::run {folder corner parameters vin} {
    variable root
    variable vout
    variable vref
    variable stop
    set name [string map {. p} "${corner}_$vin"]
    set deck [file join $folder $name.cir]
    set table [file join $folder $name.txt]
    set handle [open $deck w]
    puts $handle "bort pfm loop, $corner, vin $vin"
    puts $handle ".param vin=$vin vout=$vout vref=$vref vdd=[dict get $parameters vdd_v]"
    foreach {key name} {r_kohm r vos_mv vos c_ff c offset_mv offset delay_ns delay} {
        set scale [dict get {r_kohm 1e3 vos_mv 1e-3 c_ff 1e-15 offset_mv 1e-3 delay_ns 1e-9} $key]
        puts $handle ".param $name=[expr {[dict get $parameters $key]*$scale}]"
    }
    puts $handle ".include [file join $root benches pfm.sp]"
    puts $handle ".control"
    puts $handle "tran 0.1n $stop 0 0.1n"
    puts $handle "set wr_singlescale"
    puts $handle "set wr_vecnames"
    puts $handle "wrdata $table i(vsense)"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle

    file delete $table
    if {[catch {exec env SPICE_USERINIT_DIR=$folder ngspice -b $deck 2>@1} output]} {
        error "pfm: ngspice failed on $deck:\n$output"
    }
    spice::check $output
    return $table
}

proc pfm::main {params out} {
    variable root
    variable vins
    variable level
    variable settle
    variable target
    set folder [file join $root build pfm]
    file mkdir $folder
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    puts $init "set ngbehavior=hsa"
    puts $init "osdi '[file join $root build model bort.osdi]'"
    close $init

    set rows {}
    foreach parameters [records::dicts $params] {
        set corner [dict get $parameters corner]
        foreach vin $vins {
            set table [wave::read [run $folder $corner $parameters $vin]]
            set times [wave::column $table time]
            set current [wave::column $table i(vsense)]
            set first [lsearch -sorted -real -bisect $times $settle]
            set peaks [peaks [lrange $times $first end] [lrange $current $first end] $level]
            set result [spread $peaks $target]
            lappend rows [list $corner $vin [dict get $result count] \
                [format %.4f [expr {1e3*[dict get $result mean]}]] \
                [format %.4f [expr {1e3*[dict get $result min]}]] \
                [format %.4f [expr {1e3*[dict get $result max]}]] \
                [format %.3f [dict get $result error_pct]]]
            puts "pfm $corner vin $vin: [lindex $rows end]"
        }
    }
    records::write $out "make pfm (tclsh scripts/pfm.tcl $params $out)" \
        {corner vin_v pulses ilpk_mean_ma ilpk_min_ma ilpk_max_ma ilpk_err_pct} $rows
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/pfm.tcl PARAMS OUT"
        exit 2
    }
    if {[catch {pfm::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
