* bort_ctl
.subckt bort_ctl trig en vref trip q qb comp_en rst run vok vdd vss

* supply detector
* three equal lvt diodes, each in its own well tied to its source, divide vdd by three whatever their current,
* and tap1 is compared with vref, so vok rises as vdd passes about 1.45 v
XMV1 tap2 tap2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tens of na
XMV2 tap1 tap1 tap2 tap2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xmv1
XMV3 vss vss tap1 tap1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xmv1
* equal capacitors across the diodes divide a fast vdd step by three as well, because the
* diodes alone cannot discharge the taps when vdd falls
XCV1 vdd tap2 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 ff, well above the tap's parasitics
XCV2 tap2 tap1 sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcv1
XCV3 tap1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ matches xcv1
XMVT vtail vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail near 0.5 ua
XMVP1 vd1 tap1 vtail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ area for offset, 27 mv sigma of the trip in vdd
XMVP2 vo vref vtail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmvp1
XMVN1 vd1 vd1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ area for offset
XMVN2 vo vd1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmvn1
* Below about 1 v the pair passes picoamperes, and the gate coupling of the inverter and pair
* would carry vo up with vdd. The capacitor keeps vo near ground until the pair can decide.
* Its lower plate is on vok, which sits at ground until then. When vdd sags, vok falls
* with it and carries vo down at once.
XCV vo vok sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* fast sag path
* With vdd at 0.8 to 1.1 v the pair passes only tens of na, and at ss, -20 c vo took up
* to 2 us to fall. vh keeps the earlier vdd for a few hundred ns, so a fast fall deeper
* than one lvt threshold turns on xmds, which grounds vo at once. Shallower or slower
* falls are left to the pair and xcv.
XMDR1 vdd vss vhm vh sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ vh follows vdd within a few hundred ns
XMDR2 vhm vss vh vh sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmdr1
XCDH vh vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 ff, charge for the pull-down's gate
XMDS drop vdd vh vh sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt for the lowest trip
XMDL drop vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, and weaker still with vdd sagged
XMDV vo drop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the first inverter barely conducts at 0.8 v, so drop also pulls vok down itself
XMDK vok drop vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long inverter limits the crowbar current while vo slews, its threshold above mid-rail
* so that vok falls early as vdd leaves its range
XMVI1P vokb vo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt to switch with vdd sagged, long because vo rests only 0.6 to 0.84 v under vdd and this device conducts at idle
XMVI1N vokb vo vin1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* vokb is also held high while vref is absent
XMVI3P vokb vrp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMVI3N vin1 vrp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series with xmvi1n, wide
XMVI2P vok vokb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMVI2N vok vokb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ lvt and wide, vok carries the 100 ff coupling of bort_drv
* wire to bort_drv
Cvok vok vss 5f

* vref presence
* A vref that rises with vdd keeps vdd/3 above it at any vdd, so the detector above cannot
* see vdd below its range. vref must also pass an absolute threshold, that of a wide lvt nfet
* against a weak load: 0.39 v at tt, 0.45 v at ss_cold and 0.33 v at ff_hot. The load is lvt,
* so that it still wins at low vdd while a vref rising with vdd is under the nfet's threshold.
XMRN vrd vref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for a trip well under 0.5 v at ss, cold
XMRL1 vrl1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 0.15 ua with the two below
XMRL2 vrl2 vss vrl1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmrl1
XMRL3 vrd vss vrl2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as xmrl1
* long inverter limits the crowbar current while vref slews
XMRIP vrp vrd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRIN vrp vrd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* run latch
* Any en low or vdd out of range clears run at once. run is set again only once the
* settling node has been recharged, so even a glitch too short to recharge it restarts
* the whole hold-off, and the generator, driven from run, sees exactly the same events.
* off = nand(en, vok), series pair doubled
XMOP1 off en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMOP2 off vok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON1 off en on1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMON2 on1 vok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* clr = nor(off, enok): no request and the settling node recharged
XMKLP1 kl1 off vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMKLP2 clr enok kl1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMKLN1 clr off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKLN2 clr enok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cross-coupled nor pair, off and clr are never high together
XMRLP1 rl1 off vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMRLP2 runl runlb rl1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMRLN1 runl off vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRLN2 runl runlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRBP1 rb1 clr vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMRBP2 runlb runl rb1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMRBN1 runlb clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRBN2 runlb runl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* buffer for the settling stack's gates and the generator's enable, about 0.7 pf
XMUB1P runi runl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMUB1N runi runl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUB2P run runi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUB2N run runi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire to bort_gen
Crun run vss 5f

* reset term
* rn is high while running and not tripped, pull-up doubled for the series pair
XMEP enb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMEN enb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP1 rn1 trip vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMRP2 rn enb rn1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* trip side wider, it sits on the end path
XMRN1 rn trip vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRN2 rn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* trigger inverter, minimum
XMTP0 trign trig vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN0 trign trig vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* arm latch
* arm is set by ready only while trig is low and is cleared with ready. An edge that came before
* ready is therefore dropped, and the set pulse ends as soon as the pulse's own q clears ready.
* series pairs at twice minimum
XMAP1 ap1 trign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP2 armb arm ap1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAP3 armb ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN1 armb trign an1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN2 armb arm an1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN3 an1 ready vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum inverter
XMAP4 arm armb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN4 arm armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* set pulse
* nand at twice minimum for the series pair
XMSP1 setb trig vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSP2 setb arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN1 setb trig sn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN2 sn1 arm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives the latch's two set gates
XMSP3 set setb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMSN3 set setb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset-dominant latch
* qb drives the shifter, so its series pull-up is doubled
XMLP1 lp1 set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMLP2 qb q lp1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMLP3 qb rn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLN1 qb set ln1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLN2 qb q ln1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLN3 ln1 rn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* q carries about 30 ff of gates and wire
XMQP q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMQN q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wire to bort_drv
Cq q vss 5f
Cqb qb vss 5f

* comparator enable
* comp_en rises with qb falling and falls one gate after q, so that trip outlasts the latch's flip
* minimum inverter
XMDP qd q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDN qd q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 25 ff load in about 0.2 ns
XMCP1 comp_en qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCP2 comp_en qd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCN1 comp_en qb cn1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMCN2 cn1 qd vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* wire to bort_comp
Ccomp_en comp_en vss 5f

* ramp release
* qrep replicates the shifter's rising delay at vin 3.6, so that the ramp starts as out rises
* minimum first stage keeps the load on q small
XMRD1P rd1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRD1N rd1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* long channel sets the delay
XMRD2P qrep rd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRD2N qrep rd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rst rises one gate after q falls, twice minimum for the series pair
XMXP1 rst q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMXP2 rst qrep vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMXN1 rst q xn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMXN2 xn1 qrep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* wire to bort_ramp
Crst rst vss 5f

* hold-off after a pulse
* hold is cleared at once by q and recharges through a long pmos, 4 to 10 ns over the corners
XMHP hp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHL hold vss hp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN hold q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* long channels limit the crowbar current on the slow edge
XMH1P hd1 hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMH1N hd1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter
XMH2P hd2 hd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMH2N hd2 hd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ready
* nand at twice minimum for the series pair
XMYP1 readyb hd2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMYP2 readyb enok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMYN1 readyb hd2 yn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMYN2 yn1 enok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum inverter
XMYP3 ready readyb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMYN3 ready readyb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable settling delay
* run low precharges slow, and run high drains it through a long nmos stack, so slow rests at a rail
* either way. It takes about 2 us (1.8 to 2.4 us over the corners).
* resets the 0.4 pf node within a few ns
XMWP slow run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* seven of w 0.55 l 20, because the kit's w 0.42 l 20 bin fails the ss operating point with floating stack nodes
XMWN1 slow run sw1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMWN2 sw1 run sw2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMWN3 sw2 run sw3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMWN4 sw3 run sw4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMWN5 sw4 run sw5 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMWN6 sw5 run sw6 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMWN7 sw6 run vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* 0.4 pf timing capacitor
XCW slow vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* schmitt detector
* long input devices limit the crowbar current while slow crosses the threshold
XMKP1 kp slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP2 enok slow kp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN1 enok slow kn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN2 kn slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum feedback devices set the hysteresis
XMKP3 kp enok vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN3 kn enok vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
