* bort_comp
.subckt bort_comp inp inn en ibias out vdd vss

* enable inverter
XMen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges

* input connect, about 4 ns after en
* The pair's gate is held at ground while the comparator turns on and joins the ramp only once the
* tail and loads have settled. Turn-on then draws its gate charge from ground, not from the released ramp.
* The delay is timed by a bias-mirror current into tc, which keeps its spread over the corners to 1.7 ns.
XMts tc ibias top vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sets the delay, 4.1 ns at ff_hot for the ramp start
XMtr tc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMd1n ed1 tc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMd1p ed1 tc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMd2n ed2 ed1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMd2p ed2 ed1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges
XMk1p connb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ en low disconnects at once
XMk2p connb ed2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xmk1p
XMk1n connb en kn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMk2n kn ed2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair
XMk3n conn connb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMk3p conn connb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges
XMis gate conn inp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.1 ns of rc with the pair at ss_cold
XMid inp connb inp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy, takes back the switch's channel charge
XMih gate connb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* bias diode and switched tail
XMb0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit for 1 ua
XMbyp vdd ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate bypass, see below
* The switch lifts top by about 0.4 V, which reaches ibias through the tail source's gate. The bypass
* holds ibias, so that the tail settles within the connect delay at ff_hot instead of about 10 ns.
XMsw top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 23 mv drop with the tail alone at tt
XMt tail ibias top vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 27 ua at tt, as the narrow diode has the lower threshold

* preamplifier
* The pair's well is on vdd, not on the tail. With the well on the tail, the tail's rise at turn-on
* reached the ramp through the gate-to-well capacitance after the ramp was released. The body effect
* lifts the tail to about 1.14 V at ss_cold, which the tail source still tolerates, and keeps the pair
* out of triode at ff_hot.
XM1 d1 gate tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 5.6 um2 for offset, weak inversion for cin
XM2 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xm1

* diode loads
* long loads lift the preamplifier gain above 1. No cross-coupled share is used, because it
* pulled the idle side to ground at the start of the ramp and its recovery cost 0.4 ns.
* No bleed feeds the loads either, since its current lowers the gain and the tail is worth more.
XMl1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1.2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ gain, and headroom at ff
XMl2 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1.2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matches xml1

* starved load boost
* While the gate is held, d2 is charged from a mirror so that it sits near its working level at the connect.
* Only d2 is boosted, because d1 carries the tail then and any later step on d1 reaches the ramp through xm1.
XMbst nb ibias top vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 18 ua, d2 near 0.65 v at the connect at ss_cold
XMbsw d2 conn nb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off from the connect on
XMbdm d1 vdd d1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy, matches the switch on d1
* nb is grounded while off. The switch alone lets it fall only to a threshold, and the charge
* it kept a few ns after a pulse raised d2 above d1 before the connect and tripped the output.
XMc4 nb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* preamplifier off clamps
XMc1 d1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMc2 d2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* The tail is grounded while off. Left to float, it rested at 0.4 V a few ns after a pulse and
* at 0.12 V after a long off time, so a pulse soon after another started from a higher tail.
XMc3 tail enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the tail is off within 1 ns

* self-biased second stage
* the pmos halves are kept weak, so that the trip point follows the diode level rather than vdd
XMp3 ps bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ tail current at ss
XMs4 ps4 enb ps vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ low drop against the lvt half
XMs5 ps5 enb ps vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ matches xms4
XMp4 bias d1 ps4 vdd sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ weak half, short for delay
XMp5 o d2 ps5 vdd sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 $ matches xmp4
XMn4 bias d1 ns vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ short, its gate is most of d1
XMn5 o d2 ns vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xmn4
XMn3 ns bias vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ strong tail, pulls ns down at the decision

* second stage off state
* bias is held at ground and o at vdd, so that the nmos tail opens only after the pmos half is up and o never dips
* at start-up. The per-branch switches above break the path from o to bias while off.
XMcb bias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMco o en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output gate
* out is a nor of o and enb, one stage, since an inverter pair after it cost 0.3 ns at ss_cold.
* Its trip sits above o at balance, so the pull-down is kept narrow to avoid an early trip at ff_hot.
XMo5 out o vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the trip with xmo7
XMo6 out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMo7 nor o vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, rising edge
XMo8 out enb nor vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, rising edge

.ends
