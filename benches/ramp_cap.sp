bort ramp capacitance at trim code 8, cell alone
.param vdd=1.8

Vvdd vdd 0 {vdd}
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 {vdd}
Vrst rst 0 pulse({vdd} 0 5n 200p 200p 1u 2u)

* 2 ua into the ramp, about 13 mv/ns
Iramp 0 ramp 2u

Xdut ramp rst t0 t1 t2 t3 vdd 0 bort_ramp

.tran 10p 60n
.save v(ramp)

.control
run
meas tran t_low when v(ramp)=0.1 rise=1
meas tran t_high when v(ramp)=0.4 rise=1
let ramp_ff = 1e15*2e-6*(t_high - t_low)/0.3
echo "ramp_ff = $&ramp_ff"
.endc
.end
