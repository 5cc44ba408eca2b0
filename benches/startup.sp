bort_gen start-up after enable
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8

Vdd vdd 0 {vdd}
Vin vin 0 {vin}
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Ven en_src 0 pwl(0 0 5u 0 5.0002u {vdd})
Ren en_src en 1k

Ibias vdd ibias 1u
Xdut vin vout vdd 0 en ibias iramp icomp bort_gen
Viramp iramp ramp 0
Xramp ramp vdd 0 0 0 vdd vdd 0 bort_ramp
Xcomp icomp icomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gear, because trapezoidal steps ring in the branch current of the stiff ramp node
.option method=gear

.control
save v(en) i(viramp) v(xdut.g) v(xdut.x) i(vin) i(vdd)
tran 1n 8u 0 2n
let ir = abs(i(viramp))
let ifinal = -1
let ten = -1
let vdd50 = 0.5 * v(en)[length(time)-1]
let tlast = -1
meas tran ifinal avg ir from=7.5u to=8u
meas tran ten when v(en)=vdd50 rise=1
let tol = 0.01 * ifinal
let dev = abs(ir - ifinal)
meas tran tlast when dev=tol cross=last
let settle_us = (tlast - ten) * 1e6
if tlast < 0
  let settle_us = 100
end
let ifinal_ua = ifinal * 1e6
meas tran ivin avg i(vin) from=7.5u to=8u
meas tran ivdd avg i(vdd) from=7.5u to=8u
let ivin_ua = -ivin * 1e6
let ivdd_ua = -ivdd * 1e6
echo "info final iramp $&ifinal_ua ua, supply vin $&ivin_ua ua, vdd $&ivdd_ua ua"
echo "settle_us = $&settle_us"
.endc
.end
