bort noise at the working points of the generator and the comparator
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8

Vdd vdd 0 {vdd}
Vin vin 0 {vin}
Ven en 0 {vdd}
Btemp tc 0 v=temper

* generator, ramp current sunk at mid-ramp
Vvout vout 0 dc {vout} ac 1
Ibias vdd ibias 1u
Xgen vin vout vdd 0 en ibias iramp icomp bort_gen
Vramp iramp 0 {vref/2}
Xcd icomp icomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Hsense isense 0 Vramp 1

* comparator, both inputs near vref, loaded by the latch's reset gate
Vinn inn 0 {vref}
Icb icb 0 1u
Xcmp inp inn en icb trip vdd 0 bort_comp
XLn lt trip 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLp lt trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* The comparator is held at its trip point by a servo on inp that puts the first inverter
* after the second stage at vdd/2. Its pole near 1e-10 Hz leaves it open from 1 kHz up.
Gservo 0 ctl value={1e-6*(v(vdd)/2 - v(xcmp.x))}
Rservo ctl inn 1g
Cservo ctl inn 1
Vinp inp ctl dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
op
setplot const
let temp_c = op1.v(tc)
let vin_v = op1.v(vin)
let vout_v = op1.v(vout)
let vref_v = op1.v(inn)
let iramp_ua = op1.i(vramp)*1e6
echo "temp_c = $&temp_c"
echo "vin_v = $&vin_v"
echo "vout_v = $&vout_v"
echo "vref_v = $&vref_v"
echo "iramp_ua = $&iramp_ua"

* generator: output noise current of the ramp mirror
noise v(isense) Vvout dec 40 1k 10g
setplot noise1
let gen_a2 = onoise_spectrum^2
wrdata gen_noise.txt gen_a2

setplot const
let offset_mv = (op1.v(inp) - op1.v(inn))*1e3
let x_v = op1.v(xcmp.x)
echo "comp_offset_mv = $&offset_mv"
echo "comp_x_v = $&x_v"

* comparator: noise at the second stage output, and its gain from the input
noise v(xcmp.o) Vinp dec 40 1k 10g
setplot noise3
let comp_v2 = onoise_spectrum^2
let comp_gain = onoise_spectrum/inoise_spectrum
wrdata comp_noise.txt comp_v2 comp_gain
.endc
.end
