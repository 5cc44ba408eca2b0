# usage: tclsh scripts/bench_records.tcl noise|trim CSV
source [file join [file dirname [info script]] jitter.tcl]
source [file join [file dirname [info script]] results.tcl]

namespace eval bench_records {
    variable corners {tt ss_cold ff_hot}
    variable config signoff/bort.toml
    variable noise_vins {1.7 3.6}
    variable trim_vin 2.4
    variable vout 1.2
    # s V, the invariant Ton (VIN - VOUT)
    variable invariant 55.5e-9
    variable codes 16
}

proc bench_records::slurp {path} {
    return [results::slurp $path]
}

# the sixteen values of the trim deck's 'print tons' table, code 0 first
proc bench_records::tons {log} {
    set lines [split $log \n]
    set start [lsearch -regexp $lines {^Index\s+tons\s*$}]
    if {$start < 0} {
        error "records: the log holds no table of tons"
    }
    variable codes
    set tons {}
    foreach line [lrange $lines [expr {$start + 2}] end] {
        if {![regexp {^\s*(\d+)\s+(\S+)\s*$} $line -> index value]} {
            break
        }
        if {$index != [llength $tons]} {
            error "records: tons row $index where row [llength $tons] was due"
        }
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            error "records: ton at code $index is '$value', not a positive number"
        }
        lappend tons $value
    }
    if {[llength $tons] != $codes} {
        error "records: the tons table has [llength $tons] rows, not $codes"
    }
    return $tons
}

proc bench_records::trim_lines {corner tons} {
    variable trim_vin
    variable vout
    variable invariant
    set lines {}
    set code 0
    foreach ton $tons {
        set error [expr {100*($ton*($trim_vin - $vout)/$invariant - 1)}]
        lappend lines [format "%s,%d,%.4f,%.3f" $corner $code [expr {$ton*1e9}] $error]
        incr code
    }
    return $lines
}

proc bench_records::noise_line {corner vin log} {
    set values {}
    foreach name {ton_ns sigma_gen_ps sigma_comp_ps sigma_total_ps} {
        lappend values [jitter::value $log $name]
    }
    join [list $corner $vin {*}$values] ,
}

# every run of the bench printed its figures, as 'name=value' pairs after its place
proc bench_records::check {output bench corners vins} {
    foreach corner $corners {
        foreach vin $vins {
            set place "$bench $corner vin=$vin: "
            set lines [lsearch -all -inline -glob [split $output \n] "$place*"]
            if {[llength $lines] != 1} {
                error "records: [llength $lines] lines for the run '[string trim $place { :}]' in signoff's output"
            }
            set figures [string range [lindex $lines 0] [string length $place] end]
            if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=[-0-9.eE+]+(\.\.[-0-9.eE+]+)?(, [A-Za-z_][A-Za-z0-9_]*=[-0-9.eE+]+(\.\.[-0-9.eE+]+)?)*$} $figures]} {
                error "records: the run '[string trim $place { :}]' printed no figures: $figures"
            }
        }
    }
}

# One signoff sim of a bench at every corner, into a folder of its own so that other
# runs leave it alone. Two cores at most, each run is one ngspice process.
proc bench_records::simulate {bench vins} {
    variable config
    variable corners
    set program signoff
    if {[info exists ::env(SIGNOFF)]} {
        set program $::env(SIGNOFF)
    }
    set out [file join build records $bench]
    set command [list $program sim $config $bench --corner [join $corners ,] \
        --at vin=[join $vins ,] -j 2 --out $out]
    puts [join $command]
    # signoff sim exits non-zero when a row misses at a corner it was not written for,
    # so each run's own line of figures is checked instead
    if {[catch {exec {*}$command 2>@1} output]} {
        regsub {\n?child process exited abnormally$} $output {} output
    }
    puts $output
    check $output $bench $corners $vins
    set folders [dict create]
    foreach corner $corners {
        foreach vin $vins {
            set folder [file join $out spec $bench ${corner}_vin_$vin]
            if {![file isdirectory $folder]} {
                error "records: no run folder $folder"
            }
            dict set folders $corner $vin $folder
        }
    }
    return $folders
}

proc bench_records::write {path comment header lines} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "# $comment"
    puts $handle $header
    puts $handle [join $lines \n]
    close $handle
}

proc bench_records::main {argv} {
    variable corners
    variable noise_vins
    variable trim_vin
    variable config
    if {[llength $argv] != 2} {
        error "usage: tclsh scripts/bench_records.tcl noise|trim CSV"
    }
    lassign $argv kind path
    set lines {}
    switch -- $kind {
        noise {
            set folders [simulate noise $noise_vins]
            foreach corner $corners {
                foreach vin $noise_vins {
                    set folder [dict get $folders $corner $vin]
                    lappend lines [noise_line $corner $vin [slurp [file join $folder post.log]]]
                }
            }
            set comment "make records: signoff sim $config noise --corner [join $corners ,] --at vin=[join $noise_vins ,], figures from scripts/jitter.tcl"
            set header "corner,vin_v,ton_ns,sigma_gen_ps,sigma_comp_ps,sigma_total_ps"
        }
        trim {
            set folders [simulate trim [list $trim_vin]]
            foreach corner $corners {
                set folder [dict get $folders $corner $trim_vin]
                lappend lines {*}[trim_lines $corner [tons [slurp [file join $folder run.log]]]]
            }
            set comment "make records: signoff sim $config trim --corner [join $corners ,] --at vin=$trim_vin, Ton of each code from the deck's table"
            set header "corner,code,ton_ns,err_pct"
        }
        default {
            error "records: unknown record '$kind', not noise or trim"
        }
    }
    write $path $comment $header $lines
}

if {[info exists argv0] && [file tail $argv0] eq "bench_records.tcl"} {
    if {[catch {bench_records::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
