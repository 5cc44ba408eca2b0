* bort_ramp
.subckt bort_ramp ramp rst t0 t1 t2 t3 vdd vss

* base capacitor, nine unit cells
XC0a ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC0b ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC0c ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC0d ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC0e ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC0f ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC0g ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC0h ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC0i ramp vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* bit 0, half cell as two units in series
XC1a ramp mid0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1b mid0 bot0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* the series node has no dc path of its own, so it is cleared with the ramp
XM1k mid0 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1 bot0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1, one unit
XC2a ramp bot1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XM2 bot1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2, two units
XC3a ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3b ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XM3 bot2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 3, four units
XC4a ramp bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4b ramp bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4c ramp bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4d ramp bot3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XM4 bot3 t3 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* reset switch, about 3.7 kohm so that ron*c advances the crossing by 0.5 ns
XM0 ramp rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
