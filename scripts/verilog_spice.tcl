# usage: tclsh scripts/verilog_spice.tcl NETLIST.v KIT.spice > NETLIST.spice

namespace eval verilog_spice {
    variable supplies {VPWR vdd VPB vdd VGND vss VNB vss}
}

# t_in[2] becomes t_in_2
proc verilog_spice::net {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    regsub -all {\[(\d+)\]} $name {_\1} name
    regsub -all {[^\w]} $name _ name
    if {![regexp {^[A-Za-z_]\w*$} $name]} {
        error "verilog_spice: '$name' cannot be a SPICE name"
    }
    return $name
}

# {ports {...} instances {{cell name {pin net ...}} ...}}
proc verilog_spice::parse {text} {
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    set module ""
    set widths [dict create]
    set header {}
    set instances {}
    set taken [dict create]
    foreach statement [split $text ";"] {
        set statement [string trim [regsub -all {\s+} $statement " "]]
        if {$statement eq ""} continue
        if {[regexp {^endmodule\M} $statement]} {
            set statement [string trim [string range $statement 9 end]]
            if {$statement eq ""} continue
        }
        if {[regexp {^module (\S+) ?\((.*)\)$} $statement -> module list]} {
            foreach port [split $list ,] {
                lappend header [string trim $port]
            }
        } elseif {[regexp {^(input|output|inout) (?:wire )?(?:\[(\d+):(\d+)\] )?(.+)$} $statement -> direction high low names]} {
            foreach port [split $names ,] {
                if {$high eq ""} {
                    dict set widths [string trim $port] {}
                } else {
                    dict set widths [string trim $port] [list $high $low]
                }
            }
        } elseif {[regexp {^(wire|supply0|supply1) } $statement]} {
            continue
        } elseif {[regexp {^assign } $statement]} {
            error "verilog_spice: assign statements are not supported: $statement"
        } elseif {[regexp {^(\S+) (\S+) ?\((.*)\)$} $statement -> cell name pins]} {
            set connections {}
            foreach {all pin value} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $pins] {
                lappend connections $pin [string trim $value]
            }
            if {$connections eq {}} {
                error "verilog_spice: instance $name has no named pins"
            }
            set name [net $name]
            if {[dict exists $taken $name]} {
                error "verilog_spice: two instances are named $name"
            }
            dict set taken $name $cell
            lappend instances [list $cell $name $connections]
        } else {
            error "verilog_spice: cannot read '$statement'"
        }
    }
    if {$module eq "" || $header eq {}} {
        error "verilog_spice: no module with ports"
    }
    # buses from bit 0 up
    set ports {}
    foreach port $header {
        if {![dict exists $widths $port]} {
            error "verilog_spice: port $port has no direction"
        }
        set range [dict get $widths $port]
        if {$range eq {}} {
            lappend ports [net $port]
            continue
        }
        lassign $range high low
        for {set bit [expr {min($high, $low)}]} {$bit <= max($high, $low)} {incr bit} {
            lappend ports [net "$port\[$bit\]"]
        }
    }
    return [list module $module ports $ports instances $instances]
}

# {cell {ports} text} of every subcircuit in the kit file
proc verilog_spice::library {text} {
    set cells [dict create]
    set lines [split [string map {"\n+" " "} $text] \n]
    set current ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> cell ports]} {
            set current $cell
            dict set cells $cell [list [split [regsub -all {\s+} [string trim $ports] " "]] [list $line]]
        } elseif {$current ne ""} {
            lassign [dict get $cells $current] ports body
            lappend body $line
            dict set cells $current [list $ports $body]
            if {[regexp -nocase {^\.ends} $line]} {
                set current ""
            }
        }
    }
    return $cells
}

proc verilog_spice::convert {verilog kit} {
    variable supplies
    set design [parse $verilog]
    set cells [library $kit]
    set lines [list ".subckt [dict get $design module] [dict get $design ports] vdd vss"]
    set used {}
    set spare 0
    foreach instance [dict get $design instances] {
        lassign $instance cell name connections
        if {![dict exists $cells $cell]} {
            error "verilog_spice: $cell is not in the kit's SPICE"
        }
        set nodes {}
        foreach pin [lindex [dict get $cells $cell] 0] {
            if {[dict exists $supplies $pin]} {
                lappend nodes [dict get $supplies $pin]
            } elseif {![dict exists $connections $pin]} {
                error "verilog_spice: pin $pin of $name ($cell) is not connected"
            } elseif {[dict get $connections $pin] eq ""} {
                lappend nodes "open_[incr spare]"
            } else {
                lappend nodes [net [dict get $connections $pin]]
            }
        }
        lappend lines "X$name [join $nodes] $cell"
        if {$cell ni $used} {
            lappend used $cell
        }
    }
    lappend lines ".ends" ""
    foreach cell [lsort $used] {
        lappend lines {*}[lindex [dict get $cells $cell] 1] ""
    }
    return [join $lines \n]
}

proc verilog_spice::read {path} {
    if {![file readable $path]} {
        error "verilog_spice: cannot read $path"
    }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return $text
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/verilog_spice.tcl NETLIST.v KIT.spice"
        exit 2
    }
    if {[catch {
        puts [verilog_spice::convert [verilog_spice::read [lindex $argv 0]] [verilog_spice::read [lindex $argv 1]]]
    } message]} {
        puts stderr $message
        exit 1
    }
}
