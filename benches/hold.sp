bort vin before vdd, and vdd lost during a pulse
.param vin=3.6 vout=1.2 vref=0.5 vdd=1.8

* vin from the start, vdd ramped from 2 us, en once vdd is up, vdd lost 5 ns into a pulse at 6 us
Vvin vin 0 {vin}
Vvdd vdd 0 pwl(0 0 2u 0 3u {vdd} 6.005u {vdd} 6.015u 0)
Ven en_src 0 pwl(0 0 3.2u 0 3.2002u {vdd} 6.005u {vdd} 6.015u 0)
Ibias vdd ibias pwl(0 0 2u 0 3u 1u 6.005u 1u 6.015u 0)
Vtrig trig_src 0 pwl(0 0 6u 0 6.0002u {vdd} 6.003u {vdd} 6.0032u 0)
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

.tran 1n 7u
.save v(out) v(vdd) v(xdut.xgen.x)

.control
run
meas tran out_absent max v(out) from=0 to=1.9u
meas tran out_lost max v(out) from=6.1u to=7u
meas tran x_absent max v(xdut.xgen.x) from=0 to=3.19u
meas tran x_enable max v(xdut.xgen.x) from=3.19u to=6u
meas tran x_lost max v(xdut.xgen.x) from=6u to=7u
let hold_out_mv = 1000*max(out_absent, out_lost)
let hold_x_v = max(x_absent, x_lost)
echo "hold_out_mv = $&hold_out_mv"
echo "hold_x_v = $&hold_x_v"
echo "enable_x_v = $&x_enable"
.endc
.end
