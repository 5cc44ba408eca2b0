# writes cells/bort_ramp.spice: tclsh cells/bort_ramp_netlist.tcl > cells/bort_ramp.spice
# unit, chain, switch and gate sizes, base count and leg must equal those of layout/bort_ramp.tcl
set unit 2.0
set chain 4
set switch_l 0.15
set base 6
set mim "sky130_fd_pr__cap_mim_m3_1 w=$unit l=$unit"
set keeper "sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
set switch "sky130_fd_pr__nfet_01v8 w=0.42 l=$switch_l ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
set gate_w 0.42
set gate_l 0.31
set area [format %.4g [expr {0.29*$gate_w}]]
set perimeter [format %.4g [expr {2*$gate_w + 0.58}]]
set gate "sky130_fd_pr__nfet_01v8_lvt w=$gate_w l=$gate_l ad=$area as=$area pd=$perimeter ps=$perimeter"

# Each of the four legs of the series resistor sets the advance, and must equal the leg that
# layout/bort_ramp.tcl draws.
set leg 3.65

puts "* bort_ramp, written by cells/bort_ramp_netlist.tcl, not by hand"
puts ".subckt bort_ramp ramp rst t0 t1 t2 t3 vdd vss"
puts ""
puts "* The comparator's input, the mirror's output and the wiring are nearly half of the ramp and"
puts "* do not follow the MIM corner, so a step of MIM alone would grow and shrink against the ramp."
puts "* A trim cell therefore has the ramp's own mix: a chain of $chain units in series for its MIM"
puts "* part, about a quarter unit, and its switch, s and an lvt gate for the rest. The lvt gate is"
puts "* in weak inversion near vref, as the comparator's input pair is, so the step also follows"
puts "* that input's rise when fast and hot. An off cell leaves only its switch's drain on cap."
puts "* Every chain node is kept near ground by an nfet held off."

set notes [dict create \
    switch " $ minimum" \
    gate " $ sets the step's share of comparator-like capacitance" \
    unit " $ the kit's smallest unit" \
    keeper " $ minimum, off"]
# count units in series from top to vss, a keeper on each node between them; notes on the first
proc units {cell top count first} {
    global mim keeper notes
    for {set k 1} {$k <= $count} {incr k} {
        set bottom [expr {$k == $count ? "vss" : "m${cell}_$k"}]
        puts "XC${cell}_$k $top $bottom $mim[expr {$first && $k == 1 ? [dict get $notes unit] : {}}]"
        if {$bottom ne "vss"} {
            puts "XMk${cell}_$k $bottom vss vss vss $keeper[expr {$first && $k == 1 ? [dict get $notes keeper] : {}}]"
        }
        set top $bottom
    }
}

for {set bit 0} {$bit < 4} {incr bit} {
    puts ""
    puts "* bit $bit"
    for {set copy 0} {$copy < (1 << $bit)} {incr copy} {
        set cell ${bit}_$copy
        set first [expr {$bit == 0}]
        puts "XMs$cell cap t$bit s$cell vss $switch[expr {$first ? [dict get $notes switch] : {}}]"
        puts "XMc$cell vss s$cell vss vss $gate[expr {$first ? [dict get $notes gate] : {}}]"
        units $cell s$cell $chain $first
    }
}

puts ""
puts "* base"
puts "* The count sets the step against the ramp; the generator's resistor then sets code 8."
for {set copy 0} {$copy < $base} {incr copy} {
    puts "XCbase$copy cap vss $mim"
}

puts ""
puts "* centring chain"
puts "* a trim cell's chain with no switch, always on, about 2 % of the ramp: finer than a base unit,"
puts "* it keeps the step under 3.5 % at tt and the range over 25 % at ff_hot."
units c cap $chain 0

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
