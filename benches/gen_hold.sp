bort_gen hold with vdd absent
.param vin=3.6 vout=1.2 vref=0.5 vdd=1.8

* vdd stays at 0 while vin comes up, so bias and enable are absent too
Vdd vdd 0 {0 * vdd}
Vin vin 0 pwl(0 0 5u {vin})
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Ven en_src 0 0
Ren en_src en 1k
Ibias vdd ibias 0

Xdut vin vout vdd 0 en ibias iramp icomp bort_gen
Viramp iramp ramp 0
Xramp ramp vdd 0 0 0 vdd vdd 0 bort_ramp
Xcomp icomp icomp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(vin) v(xdut.x) v(xdut.sw) v(xdut.hold) v(xdut.rtop) i(vin)
tran 5n 20u 0 10n
let n = length(time) - 1
let x_max_v = vecmax(v(xdut.x))
let swen_off_v = v(xdut.sw)[n] - v(vin)[n]
let hold_v = v(xdut.hold)[n]
let ivin_ua = -i(vin)[n] * 1e6
echo "info hold node $&hold_v v, vin current $&ivin_ua ua"
echo "x_max_v = $&x_max_v"
echo "swen_off_v = $&swen_off_v"
.endc
.end
