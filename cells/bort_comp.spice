* bort_comp
.subckt bort_comp inp inn en ibias out vdd vss

* enable inverter
XMen1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMen2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges

* input connect, about 3 ns after en
* The pair's gate is held at ground while the comparator turns on and joins the ramp only once the
* tail and loads have settled. Turn-on then draws its gate charge from ground, not from the released ramp.
XMd1n ed1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall sets the delay
XMd1p ed1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ fast reset
XMdc vss ed1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ timing load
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

* bias diode and switched tail, 32:1
XMb0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ unit for 1 ua
XMbyp vdd ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gate bypass, see below
* The switch lifts top by about 0.4 V, which reaches ibias through the tail source's gate. The bypass
* holds ibias, so that the tail settles within the connect delay at ff_hot instead of about 10 ns.
XMsw top enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ few mv drop at 34 ua
XMt tail ibias top vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 32 units, about 19 ua drawn at tt, as the narrow unit has the lower threshold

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
XMl1 d1 d1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1.2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ gain, and headroom at ff
XMl2 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1.2 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matches xml1

* load bleeds
* 3 uA into each load keeps the starved diode near threshold, so that it recovers quickly as the ramp nears vref.
* It also lifts d2 from ground during the connect delay, which is most of the decision time after turn-on.
XMbl1 d1 ibias top vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three units, four trip early at ff_hot
XMbl2 d2 ibias top vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three units

* preamplifier off clamps
XMc1 d1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMc2 d2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* self-biased second stage
* the pmos halves are kept weak, so that the trip point follows the diode level rather than vdd
XMp3 ps bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ tail current at ss
XMs4 ps4 enb ps vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ low drop against the lvt half
XMs5 ps5 enb ps vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ matches xms4
XMp4 bias d1 ps4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak half, short for delay
XMp5 o d2 ps5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches xmp4
XMn4 bias d1 ns vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 um2 for offset
XMn5 o d2 ns vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xmn4
XMn3 ns bias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as one half

* second stage off state
* bias is held at ground and o at vdd, so that the nmos tail opens only after the pmos half is up and o never dips
* at start-up. The per-branch switches above break the path from o to bias while off.
XMcb bias enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMco o en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output inverters and clamp
* each stage is skewed toward the decision's edge, since enb clears out directly
XMo1 x o vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trip near o at balance, so no early trip at ff
XMo2 x o vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ high trip, answers the first part of o's fall
XMo3 y x vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ low trip for the rising x
XMo4 y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges
XMo5 out y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMo6 out enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMo7 nor y vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, rising edge
XMo8 out enb nor vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ series pair, rising edge

.ends
