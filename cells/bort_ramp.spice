* bort_ramp
.subckt bort_ramp ramp rst t0 t1 t2 t3 vdd vss

* Every trim bit is 2^k copies of one cell: an upper unit from the array's node cap to the
* cell's middle node m, a lower unit from m to n, and the bit's switch from n to ground. Off,
* n floats and the cell leaves only a small residue on cap. m has no other dc path than its
* keeper, an nfet held off whose leakage sets m to ground. A reset switched by rst put its
* channel charge on m at release, and through the upper unit 12 mV on the ramp. Every
* parasitic of a cell is repeated with it, so the steps stay equal.
* This file is written by bort_ramp_netlist.tcl.

* bit 0
XCa0_0 cap m0_0 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52 $ unit, sets the step against the fixed ramp load
XCb0_0 m0_0 n0_0 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs0_0 n0_0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, its junction is the off residue
XMk0_0 m0_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off

* bit 1
XCa1_0 cap m1_0 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XCb1_0 m1_0 n1_0 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs1_0 n1_0 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1_0 m1_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa1_1 cap m1_1 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XCb1_1 m1_1 n1_1 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs1_1 n1_1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk1_1 m1_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
XCa2_0 cap m2_0 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XCb2_0 m2_0 n2_0 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs2_0 n2_0 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2_0 m2_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa2_1 cap m2_1 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XCb2_1 m2_1 n2_1 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs2_1 n2_1 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2_1 m2_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa2_2 cap m2_2 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XCb2_2 m2_2 n2_2 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs2_2 n2_2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2_2 m2_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa2_3 cap m2_3 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XCb2_3 m2_3 n2_3 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs2_3 n2_3 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk2_3 m2_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
XCa3_0 cap m3_0 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XCb3_0 m3_0 n3_0 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs3_0 n3_0 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3_0 m3_0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa3_1 cap m3_1 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XCb3_1 m3_1 n3_1 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs3_1 n3_1 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3_1 m3_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa3_2 cap m3_2 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XCb3_2 m3_2 n3_2 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs3_2 n3_2 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3_2 m3_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa3_3 cap m3_3 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XCb3_3 m3_3 n3_3 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs3_3 n3_3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3_3 m3_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa3_4 cap m3_4 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XCb3_4 m3_4 n3_4 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs3_4 n3_4 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3_4 m3_4 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa3_5 cap m3_5 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XCb3_5 m3_5 n3_5 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs3_5 n3_5 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3_5 m3_5 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa3_6 cap m3_6 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XCb3_6 m3_6 n3_6 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs3_6 n3_6 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3_6 m3_6 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCa3_7 cap m3_7 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XCb3_7 m3_7 n3_7 sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMs3_7 n3_7 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMk3_7 m3_7 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* base unit, the first of the pair row: its plate is kept like a cell's m, so it adds only
* about 2 fF, which centres code 8 without changing the step
XCbase cap m_base sky130_fd_pr__cap_mim_m3_1 w=2.78 l=2.52
XMk_base m_base vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* series resistor
* The ramp leads cap by the drop across it, so the comparator sees vref a fixed Rs*C early,
* which cancels the delay from the crossing to out falling. Rs tracks the generator's
* resistor, so the trim code that sets R*C sets the advance too.
XRs0 ramp r1 vss sky130_fd_pr__res_high_po_0p35 l=6.0
XRs1 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=6.0
XRs2 r2 tap vss sky130_fd_pr__res_high_po_0p35 l=6.0
XRs3 tap cap vss sky130_fd_pr__res_high_po_0p35 l=6.0

* reset
* It holds the tap three quarters of the way along Rs, so the mirror current leaves the ramp
* as far ahead of cap at release as it runs once the ramp and the array share the current.
* Held at cap, the drop across rs fell after release and cap rose 3 mV early at vin 3.6 V. The last
* leg adds about 1 ns to the array's discharge, against about 10 ns before ready.
XM0 tap rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longer injects more charge at release

.ends
