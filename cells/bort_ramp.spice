* bort_ramp
.subckt bort_ramp ramp rst t0 t1 t2 t3 vdd vss

* Each bit is 2^k copies of one cell: a unit from the ramp to a middle node and a unit
* from there to ground, which the bit's switch shorts. Off, the pair stays on the ramp
* in series, so the step is half a unit, and the junctions scale with the bit.
* The unit is 2.15 um square, not the smallest 2 um, so that the fixed parasitics on the
* ramp leave both the trim range and the trim step inside their limits.

* bit 0
XC1a0 ramp mid0 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC1b0 mid0 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XM1 mid0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 0.42 um per cell
XM1k mid0 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the floating middle node

* bit 1
XC2a0 ramp mid1 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC2a1 ramp mid1 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC2b0 mid1 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC2b1 mid1 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XM2 mid1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2k mid1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2
XC3a0 ramp mid2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC3a1 ramp mid2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC3a2 ramp mid2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC3a3 ramp mid2 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC3b0 mid2 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC3b1 mid2 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC3b2 mid2 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC3b3 mid2 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XM3 mid2 t2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM3k mid2 rst vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* bit 3
XC4a0 ramp mid3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4a1 ramp mid3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4a2 ramp mid3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4a3 ramp mid3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4a4 ramp mid3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4a5 ramp mid3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4a6 ramp mid3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4a7 ramp mid3 sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4b0 mid3 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4b1 mid3 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4b2 mid3 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4b3 mid3 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4b4 mid3 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4b5 mid3 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4b6 mid3 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XC4b7 mid3 vss sky130_fd_pr__cap_mim_m3_1 w=2.15 l=2.15
XM4 mid3 t3 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XM4k mid3 rst vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* reset switch, ron*c near 0.7 ns advances the crossing against the end-path delay
XM0 ramp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
