bort vin before vdd, and vdd lost during a pulse
.param vin=3.6 vout=1.2 vref=0.5 vdd=1.8

* vin ramped over 10 us from 100 ns, vdd ramped from 11 us, en once vdd is up, vdd lost 5 ns into
* a pulse at 15 us. The vin ramp is slow, so that the fast vdd-loss path of bort_drv cannot stand in
* for the hold's own response to vin.
Vvin vin 0 pwl(0 0 100n 0 10.1u {vin})
Vvdd vdd 0 pwl(0 0 11u 0 12u {vdd} 15.005u {vdd} 15.015u 0)
Ven en_src 0 pwl(0 0 12.2u 0 12.2002u {vdd} 15.005u {vdd} 15.015u 0)
Ibias vdd ibias pwl(0 0 11u 0 12u 1u 15.005u 1u 15.015u 0)
Vtrig trig_src 0 pwl(0 0 15u 0 15.0002u {vdd} 15.003u {vdd} 15.0032u 0)
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Vvref vref_src 0 {vref}
Rvref vref_src vref 1k
Ren en_src en 1k
Rtrig trig_src trig 1k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 vdd 1k

.include ../cells/bort.spice
Xdut vin vout vdd 0 en trig vref ibias t0 t1 t2 t3 out bort
Cload out 0 200f

.tran 1n 16u
.save v(out) v(vin) v(vdd) v(xdut.xgen.x)

.control
run
meas tran out_absent max v(out) from=0 to=10.9u
meas tran out_lost max v(out) from=15.1u to=16u
meas tran x_absent max v(xdut.xgen.x) from=0 to=12.19u
meas tran x_enable max v(xdut.xgen.x) from=12.19u to=15u
meas tran x_lost max v(xdut.xgen.x) from=15u to=16u
meas tran vdd_on find v(vdd) at=14.9u
meas tran vin_on find v(vin) at=14.9u
let vdd_fall = 0.9*vdd_on
let out_half = vin_on/2
* an out that never falls keeps t_out at 1 s
let t_out = 1
meas tran t_vdd when v(vdd)=$&vdd_fall fall=1 td=15u
meas tran t_out when v(out)=$&out_half fall=1 td=15u
let hold_lost_ns = 1e9*(t_out - t_vdd)
let hold_out_mv = 1000*max(out_absent, out_lost)
let hold_x_v = max(x_absent, x_lost)
echo "hold_out_mv = $&hold_out_mv"
echo "hold_x_v = $&hold_x_v"
echo "enable_x_v = $&x_enable"
echo "hold_lost_ns = $&hold_lost_ns"
.endc
.end
