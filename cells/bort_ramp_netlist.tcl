# writes cells/bort_ramp.spice: tclsh cells/bort_ramp_netlist.tcl > cells/bort_ramp.spice
set unit 2.78
set length 2.52
set nfet "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
set mim "sky130_fd_pr__cap_mim_m3_1 w=$unit l=$length"

# Each of the four legs of the series resistor sets the advance, about 2.5 um a nanosecond,
# and must equal the leg that layout/bort_ramp.tcl draws.
set leg 6.0

puts "* bort_ramp"
puts ".subckt bort_ramp ramp rst t0 t1 t2 t3 vdd vss"
puts ""
puts "* Every trim bit is 2^k copies of one cell: an upper unit from the array's node cap to the"
puts "* cell's middle node m, a lower unit from m to n, and the bit's switch from n to ground. Off,"
puts "* n floats and the cell leaves only a small residue on cap. m has no other dc path than its"
puts "* keeper, an nfet held off whose leakage sets m to ground. A reset switched by rst put its"
puts "* channel charge on m at release, and through the upper unit 12 mV on the ramp. Every"
puts "* parasitic of a cell is repeated with it, so the steps stay equal."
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
        puts "XCa${bit}_$copy cap $m $mim[expr {$first ? [dict get $notes a] : {}}]"
        puts "XCb${bit}_$copy $m $n $mim"
        puts "XMs${bit}_$copy $n t$bit vss vss $nfet[expr {$first ? [dict get $notes s] : {}}]"
        puts "XMk${bit}_$copy $m vss vss vss $nfet[expr {$first ? [dict get $notes r] : {}}]"
    }
}

puts ""
puts "* base unit, the first of the pair row: its plate is kept like a cell's m, so it adds only"
puts "* about 2 fF, which centres code 8 without changing the step"
puts "XCbase cap m_base $mim"
puts "XMk_base m_base vss vss vss $nfet"

puts ""
puts "* series resistor"
puts "* The ramp leads cap by the drop across it, so the comparator sees vref a fixed Rs*C early,"
puts "* which cancels the delay from the crossing to out falling. Rs tracks the generator's"
puts "* resistor, so the trim code that sets R*C sets the advance too."
puts "XRs0 ramp r1 vss sky130_fd_pr__res_high_po_0p35 l=$leg"
puts "XRs1 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=$leg"
puts "XRs2 r2 tap vss sky130_fd_pr__res_high_po_0p35 l=$leg"
puts "XRs3 tap cap vss sky130_fd_pr__res_high_po_0p35 l=$leg"
puts ""
puts "* reset"
puts "* It holds the tap three quarters of the way along Rs, so the mirror current leaves the ramp"
puts "* as far ahead of cap at release as it runs once the ramp and the array share the current."
puts "* Held at cap, the drop across rs fell after release and cap rose 3 mV early at vin 3.6 V. The last"
puts "* leg adds about 1 ns to the array's discharge, against about 10 ns before ready."
puts "XM0 tap rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 \$ longer injects more charge at release"
puts ""
puts ".ends"
