# usage: tclsh scripts/datasheet.tcl SPEC_FOLDER RUN_LABEL DOCUMENT CONFIG...
#        tclsh scripts/datasheet.tcl records TRIM_CSV NOISE_CSV DOCUMENT
source [file join [file dirname [info script]] results.tcl]

namespace eval datasheet {
    variable typical tt

    # group titles and rows in the order of the document, with the parameter's name there
    # or, where it is empty, the row's about text. Rows that no configuration holds are left out.
    variable groups {
        "Pulse width" {
            ton_typ "Ton error against 55.5 ns V, code 8"
            ton_corners "Ton error, code chosen at 2.4 V"
            case_trim_between "Ton error, code chosen at 2.4 V"
            ton_sigma "Ton sigma over mean, mismatch, code 8"
            ton_sigma_trimmed "Ton sigma over mean, each sample trimmed"
            model_agree ""
            review_model_ton ""
        }
        "Trim" {
            trim_down "Range below the centre, code 0"
            trim_up "Range above the centre, code 15"
            trim_step "Largest step"
            case_trim_hold "Pulse width, code moved during the pulse"
            case_trim_next "Change of the next pulse, code moved"
        }
        "Output" {
            delay "Trigger to output rising edge"
            out_high "Output high, below vin"
            out_low "Output low, above ground"
        }
        "Supply current" {
            iavg "Average, retrigger every 100 ns, load charge excluded"
            iidle "Idle, en high"
            iidle_stretch "Idle, en high, stretch"
        }
        "Stability and start-up" {
            clamp_pm "Clamp loop phase margin"
            gen_settle "Generator within 1 % of final after en"
            comp_ready "Comparator decision after its bias is switched on"
        }
        "Comparator and ramp" {
            review_comp_delay "Comparator delay, 22 mV/ns ramp"
            review_comp_delay_typ "Comparator delay, 22 mV/ns ramp"
            review_comp_early "Comparator delay, 4.5 mV/ns ramp"
            review_ramp_start "Ramp deviation 1 ns after release"
            review_ramp_kick "Ramp intercept at release"
        }
        "Function" {
            function_typ "Correct pulses of four triggers"
            function_corners "Correct pulses of four triggers"
            review_retrigger "Wrong pulses, second trigger near the pulse end"
            case_enable "Wrong pulses after en rises or glitches"
            case_enable_x "Highest x after en rises"
            case_powerup "Wrong pulses while vdd ramps, en tied to vdd"
            case_powerup_longest "Longest pulse over the settled width, vdd ramp"
            case_powerup_x "Highest x while vdd ramps"
        }
        "Supply loss" {
            review_hold_out "Output while vdd is absent or lost"
            review_hold_x "Highest x while vdd is absent or lost"
            review_hold_lost "vdd falling during a pulse, to out low"
            case_gen_hold "Highest x, vdd at 0 V"
            case_vdd_sag "Pulse with vdd sagging below its range"
            case_vok "Supply detector threshold"
            case_vok_mismatch "Supply detector threshold, mismatch"
        }
        "Trim hold logic" {
            logic_bench ""
            logic_reset ""
            flow_violations ""
            flow_setup ""
            flow_hold ""
        }
    }
}

# the run's word for a netlist, as the datasheet marks it; rows that judge the
# Verilog-A view (model_agree, review_model_ton) are marked model, the logic's
# rows by what they run: the RTL with the routed netlist, or the routed design
proc datasheet::source {row netlists} {
    if {[string match model_* $row] || [string match review_model_* $row]} {
        return model
    }
    if {[string match logic_* $row]} {
        return "RTL, routed"
    }
    if {[string match flow_* $row]} {
        return routed
    }
    set words {}
    foreach netlist $netlists {
        switch -- $netlist {
            configured - extracted { lappend words extracted }
            default { lappend words $netlist }
        }
    }
    return [join [lsort -unique $words] ", "]
}

# a 'where' field: corner, then swept parameters, a sample number or a note
proc datasheet::where {text} {
    set parts [split $text ,]
    set head [regexp -all -inline {\S+} [lindex $parts 0]]
    set corner [lindex $head 0]
    if {$corner eq ""} {
        error "datasheet: empty place in the run's values"
    }
    set conditions {}
    set sample ""
    foreach word [lrange $head 1 end] {
        if {[regexp {^([A-Za-z_]+)=([-0-9.eE+]+)$} $word -> name value]} {
            lappend conditions "$name $value"
        } elseif {$word eq "sample"} {
            set sample next
        } elseif {$sample eq "next" && [string is integer -strict $word]} {
            set sample $word
        } else {
            error "datasheet: cannot read '$text'"
        }
    }
    foreach note [lrange $parts 1 end] {
        lappend conditions [string trim $note]
    }
    list $corner [join $conditions ", "] $sample
}

# row to conditions to corner to values, in the order of the file, with units and netlists
proc datasheet::figures {path} {
    set lines [split [string trim [results::slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path has no values header"
    }
    set figures [dict create]
    set units [dict create]
    set netlists [dict create]
    set samples [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [results::fields $line]
        if {[llength $fields] != 5} {
            error "datasheet: values line with [llength $fields] fields: $line"
        }
        lassign $fields row place value unit netlist
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "datasheet: value '$value' of $row is not a number"
        }
        lassign [where $place] corner conditions sample
        set pairs {}
        if {[dict exists $figures $row $conditions]} {
            set pairs [dict get $figures $row $conditions]
        }
        dict set figures $row $conditions [linsert $pairs end [list $corner $value]]
        if {$sample ne ""} {
            dict set samples $row $conditions 1
        }
        dict set units $row $unit
        dict lappend netlists $row $netlist
    }
    list $figures $units $netlists $samples
}

# least, typical and greatest: the typical corner's one value, the others over every
# corner and sample, and nothing but the typical value where only one value stands
proc datasheet::spread {pairs} {
    variable typical
    set values [lmap pair $pairs {lindex $pair 1}]
    set typicals {}
    foreach pair $pairs {
        if {[lindex $pair 0] eq $typical} {
            lappend typicals [lindex $pair 1]
        }
    }
    set typ ""
    if {[llength $typicals] == 1} {
        set typ [results::number [lindex $typicals 0]]
    }
    if {[llength $values] == 1} {
        return [list "" [results::number [lindex $values 0]] ""]
    }
    set sorted [lsort -real $values]
    list [results::number [lindex $sorted 0]] $typ [results::number [lindex $sorted end]]
}

proc datasheet::corners {pairs samples} {
    set corners {}
    foreach pair $pairs {
        if {[lindex $pair 0] ni $corners} {
            lappend corners [lindex $pair 0]
        }
    }
    set text [join $corners ", "]
    if {$samples} {
        append text ", [llength $pairs] samples"
    }
    return $text
}

# a simple table of reStructuredText, each column as wide as its widest cell
proc datasheet::layout {header rows} {
    set widths [lmap title $header {string length $title}]
    foreach row $rows {
        set i 0
        foreach text $row {
            lset widths $i [expr {max([lindex $widths $i], [string length $text])}]
            incr i
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {string cat %- $width s}] "  "]
    set lines [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {
        set cells [concat $row [lrepeat [expr {[llength $header] - [llength $row]}] ""]]
        lappend lines [string trimright [format $format {*}$cells]]
    }
    lappend lines $rule
    return $lines
}

proc datasheet::table {folder label configs} {
    variable groups
    set abouts [results::abouts $configs]
    set judged [results::judged [file join $folder table.md]]
    lassign [figures [file join $folder values.csv]] figures units netlists samples

    set listed {}
    set other {}
    foreach {title rows} $groups {
        lappend listed {*}[dict keys $rows]
    }
    foreach row [dict keys $figures] {
        if {$row ni $listed} {
            lappend other $row [expr {[dict exists $abouts $row] ? [dict get $abouts $row] : $row}]
            puts stderr "datasheet: row $row is in no group, typed under Other rows"
        }
    }
    set all $groups
    if {[llength $other] > 0} {
        lappend all "Other rows" $other
    }

    set table {}
    foreach {title rows} $all {
        set body {}
        dict for {row parameter} $rows {
            if {![dict exists $abouts $row]} {
                continue
            }
            set about [dict get $abouts $row]
            if {$parameter eq ""} {
                set parameter $about
            }
            set limit ""
            set status "not in this run"
            if {[dict exists $judged $about]} {
                lassign [dict get $judged $about] limit status
            }
            if {![dict exists $figures $row]} {
                lappend body [list $parameter "" "" "" "" "" "" $limit "" $status]
                continue
            }
            set source [source $row [dict get $netlists $row]]
            dict for {conditions pairs} [dict get $figures $row] {
                set sampled [dict exists $samples $row $conditions]
                lassign [spread $pairs] least typ greatest
                lappend body [list $parameter $conditions [corners $pairs $sampled] \
                    $least $typ $greatest [dict get $units $row] $limit $source $status]
            }
        }
        if {[llength $body] > 0} {
            lappend table [list "**$title**"] {*}$body
        }
    }
    set header {Parameter Conditions Corners Min Typ Max Unit Limit Source Status}
    set lines [list "Typed from $label." ""]
    lappend lines {*}[layout $header $table]
    return [join $lines \n]
}

# replaces what stands between a pair of markers, keeping both marker lines
proc datasheet::splice {text table {name characteristics}} {
    return [results::between $text ".. $name begin" ".. $name end" "\n$table\n\n" \
        "datasheet: the document has no $name markers"]
}

# a record of doc/results: its comment line, then a header, then rows of as many fields
proc datasheet::record {path header} {
    set lines [split [string trim [results::slurp $path]] \n]
    if {![string match "#*" [lindex $lines 0]]} {
        error "datasheet: $path does not begin with the comment naming its command"
    }
    if {[lindex $lines 1] ne $header} {
        error "datasheet: $path has no header '$header'"
    }
    set columns [llength [split $header ,]]
    set rows {}
    foreach line [lrange $lines 2 end] {
        set fields [split $line ,]
        if {[llength $fields] != $columns} {
            error "datasheet: $path line with [llength $fields] fields: $line"
        }
        foreach field [lrange $fields 1 end] {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "datasheet: $path: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "datasheet: $path holds no rows"
    }
    list [string range [lindex $lines 0] 1 end] $rows
}

# Ton and its error for each code, a pair of columns for each corner
proc datasheet::trim_table {path} {
    lassign [record $path corner,code,ton_ns,err_pct] comment rows
    set corners {}
    set cells [dict create]
    foreach row $rows {
        lassign $row corner code ton error
        if {$corner ni $corners} {
            lappend corners $corner
        }
        if {[dict exists $cells $code $corner]} {
            error "datasheet: $path holds code $code twice at $corner"
        }
        dict set cells $code $corner [list [format %.2f $ton] [format %.2f $error]]
    }
    set header Code
    foreach corner $corners {
        lappend header "$corner (ns)" "$corner (%)"
    }
    set table {}
    foreach code [lsort -integer [dict keys $cells]] {
        set line [list $code]
        foreach corner $corners {
            if {![dict exists $cells $code $corner]} {
                error "datasheet: $path has no code $code at $corner"
            }
            lappend line {*}[dict get $cells $code $corner]
        }
        lappend table $line
    }
    join [list "Typed from $path ([string trim $comment])." "" {*}[layout $header $table]] \n
}

proc datasheet::noise_table {path} {
    lassign [record $path corner,vin_v,ton_ns,sigma_gen_ps,sigma_comp_ps,sigma_total_ps] comment rows
    set header {Corner "VIN (V)" "Ton (ns)" "Ramp (ps)" "Comparator (ps)" "Total (ps)" "Total (% of Ton)"}
    set table {}
    foreach row $rows {
        lassign $row corner vin ton generator comparator total
        lappend table [list $corner $vin $ton $generator $comparator $total \
            [format %.3f [expr {100*$total*1e-3/$ton}]]]
    }
    join [list "Typed from $path ([string trim $comment])." "" {*}[layout $header $table]] \n
}

proc datasheet::main {argv} {
    if {[lindex $argv 0] eq "records"} {
        if {[llength $argv] != 4} {
            error "usage: tclsh scripts/datasheet.tcl records TRIM_CSV NOISE_CSV DOCUMENT"
        }
        lassign $argv -> trim noise document
        set text [results::slurp $document]
        set text [splice $text [trim_table $trim] trim]
        set text [splice $text [noise_table $noise] noise]
    } else {
        if {[llength $argv] < 4} {
            error "usage: tclsh scripts/datasheet.tcl SPEC_FOLDER RUN_LABEL DOCUMENT CONFIG..."
        }
        set configs [lassign $argv folder label document]
        set text [splice [results::slurp $document] [table $folder $label $configs]]
    }
    set handle [open $document w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
