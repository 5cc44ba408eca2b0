bort ton at trim code 8
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8
.param tstop={40n + 1.5*55.5n/(vin-vout)}
.include bort_fixture.sp
.include ../cells/bort.spice

Ven en_src 0 {vdd}
Vtrig trig_src 0 pulse(0 {vdd} 10n 200p 200p 5n 10u)

.tran 50p {tstop}
.save v(out) v(vin) v(vdd) v(vout_src) v(vref_src) v(xdut.xramp.cap) v(xdut.rst)

.control
run
let vhalf = v(vin)[0]/2
let vmid = v(vdd)[0]/2
meas tran t_up when v(out)=$&vhalf rise=1
meas tran t_dn when v(out)=$&vhalf fall=1
let ton = t_dn - t_up
let ton_ns = ton*1e9
let ton_err_pct = 100*(ton*(v(vin)[0] - v(vout_src)[0])/55.5e-9 - 1)
echo "ton_ns = $&ton_ns"
echo "ton_err_pct = $&ton_err_pct"

* ramp 1 ns after release against a straight line through its first 5 ns
meas tran t_rel when v(xdut.rst)=$&vmid fall=1
let t_a = t_rel + 1n
let t_b = t_rel + 6n
meas tran v_a find v(xdut.xramp.cap) at=$&t_a
meas tran v_b find v(xdut.xramp.cap) at=$&t_b
meas tran v_0 find v(xdut.xramp.cap) at=$&t_rel
let slope = (v_b - v_a)/5n
let ramp_dev_mv = 1000*(v_a - v_0 - slope*1n)
echo "ramp_dev_mv = $&ramp_dev_mv"

* least-squares line through the ramp between 30 and 70% of vref, extrapolated back to the release
let v_lo = 0.3*v(vref_src)[0]
let v_hi = 0.7*v(vref_src)[0]
meas tran t_lo when v(xdut.xramp.cap)=$&v_lo rise=1 from=$&t_rel
meas tran t_hi when v(xdut.xramp.cap)=$&v_hi rise=1 from=$&t_rel
let tv = time*v(xdut.xramp.cap)
meas tran s_v integ v(xdut.xramp.cap) from=$&t_lo to=$&t_hi
meas tran s_tv integ tv from=$&t_lo to=$&t_hi
let span = t_hi - t_lo
let t_mean = (t_lo + t_hi)/2
let fit_slope = 12*(s_tv - t_mean*s_v)/(span*span*span)
let fit_start = s_v/span + fit_slope*(t_rel - t_mean)
let ramp_kick_mv = 1000*(fit_start - v_0)
echo "ramp_kick_mv = $&ramp_kick_mv"
.endc
.end
