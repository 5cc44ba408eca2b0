bort_gen start-up after enable, alone
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8

Vdd vdd 0 {vdd}
Vin vin 0 {vin}
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Ven en_src 0 pwl(0 0 5u 0 5.0002u {vdd})
Ren en_src en 1k

Ibias vdd ibias 1u
Xdut vin vout vdd 0 en ibias iramp icomp bort_gen

* the ramp held by its reset switch, and the comparator's bias diode
Viramp iramp ramp 0
Xreset ramp vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcap ramp 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Xcomp icomp icomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gear, because trapezoidal steps ring in the branch current of the stiff ramp node
.option method=gear

.control
save v(en) i(viramp) v(xdut.g) v(xdut.x)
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
meas tran x_max max v(xdut.x) from=5u to=6u
echo "info x peak after enable $&x_max v"
echo "settle_us = $&settle_us"
.endc
.end
