bort vdd sag during a pulse
.param vin=1.7 vout=1.2 vref=0.5 vdd=1.8 vsag=0.9

* vdd falls to vsag over 10 ns, 5 ns into a pulse at 2 us, and stays there; en follows vdd
Vvin vin 0 {vin}
Vvdd vdd 0 pwl(0 {vdd} 2.005u {vdd} 2.015u {vsag})
Ibias vdd ibias 1u
Ren vdd en 1k
Vtrig trig_src 0 pwl(0 0 2u 0 2.0002u {vdd} 2.003u {vdd} 2.0032u 0)
Rtrig trig_src trig 1k
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Vvref vref_src 0 {vref}
Rvref vref_src vref 1k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 vdd 1k

.include ../cells/bort.spice
Xdut vin vout vdd 0 en trig vref ibias t0 t1 t2 t3 out bort
Cload out 0 200f
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* 1 ns steps read the pulse within 3 ns of 200 ps runs, against a bound of 250 ns
.tran 200p 3u 0 1n
.save v(out) v(vin) v(vdd)

.control
run
meas tran vin_on find v(vin) at=1.9u
let out_half = vin_on/2
* an out that never falls keeps t_out at 1 s
let t_out = 1
meas tran t_on when v(out)=$&out_half rise=1 td=1.9u
meas tran t_out when v(out)=$&out_half fall=1 td=1.9u
let sag_pulse_ns = 1e9*(t_out - t_on)
echo "sag_pulse_ns = $&sag_pulse_ns"
.endc
.end
