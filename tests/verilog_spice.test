package require tcltest 2
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts verilog_spice.tcl]

proc convert {name} {
    set folder [file join $::root tests cases netlist]
    return [verilog_spice::convert [verilog_spice::read [file join $folder $name]] \
        [verilog_spice::read [file join $folder kit.spice]]]
}

test verilog_spice-known {ports, pins in the kit's order, supplies, used cells only} -body {
    set text [convert routed.v]
    list [lrange [split $text \n] 0 4] [regexp -all {\.subckt} $text] [string match *buf_1* $text]
} -result {{{.subckt tiny a y_0 y_1 b vdd vss} {Xy_0__INV_ a vss vss vdd vdd y_0 sky130_fd_sc_hd__inv_1} {X_2_ a b vss vss vdd vdd y_1 sky130_fd_sc_hd__nand2_1} {Xlatch a b vss vss vdd vdd open_1 sky130_fd_sc_hd__dlxtn_1} .ends} 4 0}

test verilog_spice-unknown-cell {a cell missing from the kit fails} -body {
    convert unknown_cell.v
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__nor2_1 is not in the kit*}

test verilog_spice-open-pin {an input left out of an instance fails} -body {
    convert open_pin.v
} -returnCodes error -match glob -result {*pin B of _2_*}

test verilog_spice-missing {a missing netlist fails} -body {
    verilog_spice::read [file join $root tests cases netlist absent.v]
} -returnCodes error -match glob -result {*cannot read*}

test verilog_spice-garbled {a netlist that is not Verilog fails} -body {
    verilog_spice::convert "module tiny (a); input a; this is not verilog (; endmodule" ""
} -returnCodes error -match glob -result {*cannot read*}

cleanupTests
