* bort_ramp, written by cells/bort_ramp_netlist.tcl, not by hand
.subckt bort_ramp ramp rst t0 t1 t2 t3 vdd vss

* The comparator's input, the mirror's output and the wiring are nearly half of the ramp and
* do not follow the MIM corner, so a step of MIM alone would grow and shrink against the ramp.
* A trim cell therefore has the ramp's own mix: a chain of 4 units in series for its MIM
* part, about a quarter unit, and its switch, s and an lvt gate for the rest. The lvt gate is
* in weak inversion near vref, as the comparator's input pair is, so the step also follows
* that input's rise when fast and hot. An off cell leaves only its switch's drain on cap.
* Every chain node is kept near ground by an nfet held off.

* bit 0
XMs0_0 cap t0 s0_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMc0_0 vss s0_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the step's share of comparator-like capacitance
XC0_0_1 s0_0 m0_0_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 $ the kit's smallest unit
XMk0_0_1 m0_0_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, off
XC0_0_2 m0_0_1 m0_0_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk0_0_2 m0_0_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC0_0_3 m0_0_2 m0_0_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk0_0_3 m0_0_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC0_0_4 m0_0_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* bit 1
XMs1_0 cap t1 s1_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc1_0 vss s1_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_0_1 s1_0 m1_0_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk1_0_1 m1_0_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_0_2 m1_0_1 m1_0_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk1_0_2 m1_0_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_0_3 m1_0_2 m1_0_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk1_0_3 m1_0_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_0_4 m1_0_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMs1_1 cap t1 s1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc1_1 vss s1_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_1_1 s1_1 m1_1_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk1_1_1 m1_1_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_1_2 m1_1_1 m1_1_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk1_1_2 m1_1_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_1_3 m1_1_2 m1_1_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk1_1_3 m1_1_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1_1_4 m1_1_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* bit 2
XMs2_0 cap t2 s2_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc2_0 vss s2_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_0_1 s2_0 m2_0_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk2_0_1 m2_0_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_0_2 m2_0_1 m2_0_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk2_0_2 m2_0_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_0_3 m2_0_2 m2_0_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk2_0_3 m2_0_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_0_4 m2_0_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMs2_1 cap t2 s2_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc2_1 vss s2_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_1_1 s2_1 m2_1_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk2_1_1 m2_1_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_1_2 m2_1_1 m2_1_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk2_1_2 m2_1_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_1_3 m2_1_2 m2_1_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk2_1_3 m2_1_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_1_4 m2_1_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMs2_2 cap t2 s2_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc2_2 vss s2_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_2_1 s2_2 m2_2_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk2_2_1 m2_2_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_2_2 m2_2_1 m2_2_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk2_2_2 m2_2_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_2_3 m2_2_2 m2_2_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk2_2_3 m2_2_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_2_4 m2_2_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMs2_3 cap t2 s2_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc2_3 vss s2_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_3_1 s2_3 m2_3_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk2_3_1 m2_3_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_3_2 m2_3_1 m2_3_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk2_3_2 m2_3_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_3_3 m2_3_2 m2_3_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk2_3_3 m2_3_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC2_3_4 m2_3_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* bit 3
XMs3_0 cap t3 s3_0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc3_0 vss s3_0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_0_1 s3_0 m3_0_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_0_1 m3_0_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_0_2 m3_0_1 m3_0_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_0_2 m3_0_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_0_3 m3_0_2 m3_0_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_0_3 m3_0_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_0_4 m3_0_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMs3_1 cap t3 s3_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc3_1 vss s3_1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_1_1 s3_1 m3_1_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_1_1 m3_1_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_1_2 m3_1_1 m3_1_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_1_2 m3_1_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_1_3 m3_1_2 m3_1_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_1_3 m3_1_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_1_4 m3_1_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMs3_2 cap t3 s3_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc3_2 vss s3_2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_2_1 s3_2 m3_2_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_2_1 m3_2_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_2_2 m3_2_1 m3_2_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_2_2 m3_2_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_2_3 m3_2_2 m3_2_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_2_3 m3_2_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_2_4 m3_2_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMs3_3 cap t3 s3_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc3_3 vss s3_3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_3_1 s3_3 m3_3_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_3_1 m3_3_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_3_2 m3_3_1 m3_3_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_3_2 m3_3_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_3_3 m3_3_2 m3_3_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_3_3 m3_3_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_3_4 m3_3_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMs3_4 cap t3 s3_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc3_4 vss s3_4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_4_1 s3_4 m3_4_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_4_1 m3_4_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_4_2 m3_4_1 m3_4_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_4_2 m3_4_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_4_3 m3_4_2 m3_4_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_4_3 m3_4_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_4_4 m3_4_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMs3_5 cap t3 s3_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc3_5 vss s3_5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_5_1 s3_5 m3_5_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_5_1 m3_5_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_5_2 m3_5_1 m3_5_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_5_2 m3_5_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_5_3 m3_5_2 m3_5_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_5_3 m3_5_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_5_4 m3_5_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMs3_6 cap t3 s3_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc3_6 vss s3_6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_6_1 s3_6 m3_6_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_6_1 m3_6_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_6_2 m3_6_1 m3_6_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_6_2 m3_6_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_6_3 m3_6_2 m3_6_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_6_3 m3_6_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_6_4 m3_6_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMs3_7 cap t3 s3_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc3_7 vss s3_7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_7_1 s3_7 m3_7_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_7_1 m3_7_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_7_2 m3_7_1 m3_7_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_7_2 m3_7_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_7_3 m3_7_2 m3_7_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMk3_7_3 m3_7_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC3_7_4 m3_7_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* base
* The count sets the step against the ramp; the generator's resistor then sets code 8.
XCbase0 cap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XCbase1 cap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XCbase2 cap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XCbase3 cap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XCbase4 cap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XCbase5 cap vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* centring chain
* a trim cell's chain with no switch, always on, about 2 % of the ramp: finer than a base unit,
* it keeps the step under 3.5 % at tt and the range over 25 % at ff_hot.
XCc_1 cap mc_1 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMkc_1 mc_1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc_2 mc_1 mc_2 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMkc_2 mc_2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc_3 mc_2 mc_3 sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0
XMkc_3 mc_3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCc_4 mc_3 vss sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0

* series resistor
* The ramp leads cap by the drop across it, so the comparator sees vref a fixed Rs*C early,
* which cancels the delay from the crossing to out falling. Rs tracks the generator's
* resistor, so the trim code that sets R*C sets the advance too.
XRs0 ramp r1 vss sky130_fd_pr__res_high_po_0p35 l=3.65
XRs1 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=3.65
XRs2 r2 tap vss sky130_fd_pr__res_high_po_0p35 l=3.65
XRs3 tap cap vss sky130_fd_pr__res_high_po_0p35 l=3.65

* reset
* It holds the tap three quarters of the way along Rs, so the mirror current leaves the ramp
* as far ahead of cap at release as it runs once the ramp and the array share the current.
* Held at cap, the drop across rs fell after release and cap rose 3 mV early at vin 3.6 V. The last
* leg adds about 1 ns to the array's discharge, against about 10 ns before ready.
XM0 tap rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longer injects more charge at release

.ends
