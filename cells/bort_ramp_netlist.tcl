# writes cells/bort_ramp.spice: tclsh cells/bort_ramp_netlist.tcl > cells/bort_ramp.spice
set unit 2.52
set nfet "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
set mim "sky130_fd_pr__cap_mim_m3_1 w=$unit l=$unit"

puts "* bort_ramp"
puts ".subckt bort_ramp ramp rst t0 t1 t2 t3 vdd vss"
puts ""
puts "* Every trim bit is 2^k copies of one cell: an upper unit from the ramp to the cell's middle"
puts "* node m, a lower unit from m to n, and the bit's switch from n to ground. Off, n floats and"
puts "* the cell leaves only a small residue on the ramp. m has no other dc path than its keeper,"
puts "* an nfet held off whose leakage sets m to ground. A reset switched by rst put its channel"
puts "* charge on m at release, and through the upper unit 12 mV on the ramp. Every parasitic"
puts "* of a cell is repeated with it, so the steps stay equal."
puts "* This file is written by bort_ramp_netlist.tcl."

set notes {
    a " $ unit, sets the step against the fixed ramp load"
    b ""
    s " $ minimum, its junction is the off residue"
    r " $ minimum, off"
}
for {set bit 0} {$bit < 4} {incr bit} {
    puts ""
    puts "* bit $bit"
    for {set copy 0} {$copy < (1 << $bit)} {incr copy} {
        set m m${bit}_$copy
        set n n${bit}_$copy
        set first [expr {$bit == 0}]
        puts "XCa${bit}_$copy ramp $m $mim[expr {$first ? [dict get $notes a] : {}}]"
        puts "XCb${bit}_$copy $m $n $mim"
        puts "XMs${bit}_$copy $n t$bit vss vss $nfet[expr {$first ? [dict get $notes s] : {}}]"
        puts "XMk${bit}_$copy $m vss vss vss $nfet[expr {$first ? [dict get $notes r] : {}}]"
    }
}

puts ""
puts "* reset switch, ron*c near 0.7 ns advances the crossing against the end-path delay"
puts "XM0 ramp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 \$ longer injects more charge at release"
puts ""
puts ".ends"
