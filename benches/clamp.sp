bort_gen clamp loop gain
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8

Vdd vdd 0 {vdd}
Vin vin 0 {vin}
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

Ibias vdd ibias 1u
Xdut vin vout vdd 0 en ibias iramp icomp bort_gen
Xramp iramp vdd 0 0 0 vdd vdd 0 bort_ramp
Xcomp icomp icomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tian's method on the probe pair that the cell places at g:
* one run with the series voltage, one with the shunt current
.control
save v(xdut.g) i(v.xdut.vprobe)
op
let g_op = v(xdut.g)
echo "info g at op $&g_op"
alter @v.xdut.vprobe[acmag] = 1
alter @i.xdut.iprobe[acmag] = 0
ac dec 40 1k 2g
alter @v.xdut.vprobe[acmag] = 0
alter @i.xdut.iprobe[acmag] = 1
ac dec 40 1k 2g
let a = ac1.v(xdut.g)
let b = -ac1.i(v.xdut.vprobe)
let c = ac2.v(xdut.g)
let d = -ac2.i(v.xdut.vprobe)
let loop = (2*(a*d - b*c) - a + d) / (2*(b*c - a*d) + a - d + 1)
let loop_mag = mag(loop)
let loop_ph = 180/pi * cph(loop)
let dc_gain_db = 20*log10(loop_mag[0])
echo "info loop gain at 1 khz $&dc_gain_db db"
let ugf = -1
let pm = -1
meas ac ugf when loop_mag=1 fall=1
meas ac ph_ugf find loop_ph at=ugf
let pm = 180 + ph_ugf
if ugf < 0
  let pm = -1
end
let ugf_mhz = ugf / 1e6
let pm_deg = pm
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
