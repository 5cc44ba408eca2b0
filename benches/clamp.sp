bort_gen clamp loop gain
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8

Vdd vdd 0 {vdd}
Vin vin 0 {vin}
Vvout vout_src 0 dc {vout} ac 1
Rvout vout_src vout 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

Ibias vdd ibias 1u
Xdut vin vout vdd 0 en ibias iramp icomp bort_gen
Xramp iramp vdd 0 0 0 vdd vdd 0 bort_ramp
Xcomp icomp icomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* x follows vout with H = L/(1 + L), so the loop gain is H/(1 - H).
* the vout input skips the pole of the ota's diode load and feeds g through the gate-drain
* capacitance of minn, so this reads 1 to 6 degrees above a break at g
.control
save v(xdut.x) v(vout) v(xdut.g)
op
let g_op = v(xdut.g)
echo "info g at op $&g_op"
ac dec 40 1k 2g
let h = v(xdut.x) / v(vout)
let loop = h / (1 - h)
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
