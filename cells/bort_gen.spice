* bort_gen
.subckt bort_gen vin vout vdd vss en ibias iramp icomp

* segment length of the resistor, about 77 kohm each, eight in series
.param lseg=76.3

* enable, core domain
XMen1n enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enb must fall within the kick on vc
XMen1p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos

* enable shifter to vin, sw low turns swen on
* narrow long loads so that 1.62 v on the thick nmos wins at vin 3.6 v
XMls1n sw en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, 1.62 v drive
XMls2n swb enb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, 1.62 v drive
XMls1p sw swb vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load
XMls2p swb sw vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak load

* vdd-absent hold
* the long pull-up sees vin less vdd, so it draws little while vdd is up
* two in series, the model stops at l=20
XMhp1 holdm vdd vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 0.2 ua
XMhp2 hold vdd holdm vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ under 0.2 ua
XMhn hold vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, trips near 1 v
XMhs swb hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beats the shifter load

* resistor feed and x hold
XMswen rtop sw vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ron far below r
XMxh x swb vout vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leakage only
* x clamp, on only while x runs above vout after enable
XMxc x x vout vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low threshold, x at most vout + 0.6 v

* reference resistor
* the kit model already puts the body capacitance at both ends of each segment, so no wire load is added here
XR1 rtop r1 vss sky130_fd_pr__res_high_po_0p35 l={lseg} $ body on vss
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l={lseg} $ body on vss
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l={lseg} $ body on vss
XR4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l={lseg} $ body on vss
XR5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l={lseg} $ body on vss
XR6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l={lseg} $ body on vss
XR7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 l={lseg} $ body on vss
XR8 r7 x vss sky130_fd_pr__res_high_po_0p35 l={lseg} $ body on vss

* bias input
* the resistor sets the g hold level a little above the diode, so that g starts near its
* working level at vin 1.7 v once the enable edge has kicked it up; the x clamp takes the overshoot at 3.6 v
XRhold ibias ibd vss sky130_fd_pr__res_high_po_0p35 l=40 $ about 37 kohm
XMib ibd ibd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vdsat for the tail

* tail gate, switched with en
XMtgn ibd en tg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only
XMtgp ibd enb tg vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only
XMtgo tg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only

* tail bleed while en is low
* A fifth of the bias holds the ota's tail near its working level. Left floating, the tail
* rests about 0.5 v higher and the ota does nothing for the first 150 ns after enable.
XMtz tail enb tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
XMtb tb ibd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 0.2 ua from the mib diode

* clamp ota, thick pair to keep its tail low
* the pair is degenerated so that gm of the ota stays well below gm of ms, which the nulling resistor needs
XMtail tail tg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three quarters of a unit, 0.75 ua, for slew at enable
XMinp da x sp vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vgs, area for offset
XMinn g vout sn vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low vgs, area for offset
XRsp sp tail vss sky130_fd_pr__res_high_po_0p35 l=200 $ about 190 kohm
XRsn sn tail vss sky130_fd_pr__res_high_po_0p35 l=200 $ about 190 kohm
XMlda da da vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=5.6 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ area for offset, mirror pole near 5 mhz
XMldo g da vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=5.6 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ area for offset, mirror pole near 5 mhz

* g held at the bias input while en is low
XMghn g enb ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only
XMghp g en ibias vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate node only

* miller compensation with nulling resistor
XRz g gz vss sky130_fd_pr__res_high_po_0p35 l=450 $ about 420 kohm, above 1/gm of ms
XCc x gz sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 ff, ugf near 1 mhz; x on the top plate, away from the substrate

* sink and twin
* long devices, so that gm/id and the current mismatch stay low within the g window.
* w 6 rather than 4 keeps ms in saturation and g under the ota's top at ss, 85 c, 3.7 ua
XMs s1 g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ area and vov for matching
XMc s2 g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ area and vov for matching
XMsc x vc s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, low vgs
XMcc pa vc s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, low vgs

* cascode bias legs
* a quarter-size twin of ms feeds the pmos cascode bias, so vpc follows the ramp current
* and the mirror's input cascode stays saturated from 0.6 to 2.9 ua
XMb vpc g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=12 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter unit
XMbp vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ long, vpc below the mains
XMbq vc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=8 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ copy of the vpc diode
XMbc vc vc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps ms drain above its vdsat
* cascodes off while en is low, so that the hold switch carries no current
XMbo vc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so it takes little of the kick before enb falls
* en kicks vc up through this capacitor, so that the cascodes conduct before swen closes.
* the quarter bias leg alone takes about 150 ns to lift vc, while the resistor current overdrives x
XCkick vc en sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ about 150 ff, vc near 1 v at once with the wiring; bottom plate on en

* wide-swing cascoded mirror to the ramp
XMpa pm pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18 $ area for matching
XMpac pa vpc pm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, low vsg
XMpo qo pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.3 l=11.3 ad=3.277 as=3.277 pd=23.18 ps=23.18 $ area for matching
XMpoc iramp vpc qo vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, low vsg

* mirror bleed while en is low
* About 0.2 uA through the mirror's input holds pa near its working level, so that the
* large mirror gate does not slew from vdd after enable.
XMmz pa enb mb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch only
XMmb mb ibd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 0.2 ua from the mib diode

* comparator bias, off with en
XMcm icd ibd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same unit as mib
XMcs icomp en icd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch in the drain

.ends
