* bort_drv
.subckt bort_drv in inb vok vin vdd vss out

* level shifter
* pull-downs four times the loads, to win at vdd 1.62 against vin 3.6
XMNA a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB b inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* narrow loads keep the contention charge low at vin 3.6
XMPA a b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB b a vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffer
* taper of three into the 200 ff load
XMP1 o1 b vin vin sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 o1 b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sized for edges under 1 ns at vin 1.7
XMP3 out o1 vin vin sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMN3 out o1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* vdd-absent hold
* The load and the pull-down are gated by vok, the supply detector's output, which sits at vdd
* while vdd is in range and at ground while vdd is absent or below about 1.4 v. The hold
* therefore also takes over when vdd sags too low for the shifter's pull-downs to flip.
* two long devices hold the load's current near 0.15 uA at vin 3.6
XMPS1 ps1 vok vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS2 sense vok ps1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong against the load whenever vok is high
XMNS sense vok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the load it overrides
XMNH b sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* fast pull-up of sense
* The load above needs tens of ns to lift sense. A fast fall of vdd is coupled onto the gate
* of a strong pull-up instead, which lifts sense within a few ns. While vin ramps with vdd
* absent, the gate's own bias cannot conduct before the pull-up does, so sense follows vin
* from the start. The gate rests at vin, so the pull-up draws nothing while vdd is steady,
* and a slow fall of vdd is left to the supply detector in bort_ctl.
XCF vdd fg sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 ff, couples the fall of vdd
* When vdd sags to 0.8 to 1.1 v, its own fall is not enough to turn the thick pull-up on at vin 1.7 v.
* vok then falls on to ground, and this capacitor adds that second step to fg.
XCK vok fg sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 ff, as xcf
XMFB1 fb1 vss vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rc of 0.2 to 1 us with xcf and xck
XMFB2 fg vss fb1 vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rc of 0.2 to 1 us with xcf and xck
XMPF sense fg vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tens of ua once coupled on

.ends
