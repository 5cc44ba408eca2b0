bort supply current, idle and retriggered
.param vin=3.6 vout=1.2 vref=0.5 vdd=1.8
.param period=100n
.include bort_fixture.sp
.include ../cells/bort.spice

* idle until 600 ns, then a trigger every period
Ven en_src 0 {vdd}
Vtrig trig_src 0 pulse(0 {vdd} 600n 200p 200p 5n {period})

* gear, because trapezoidal steps ring in the supply currents while trig is high
.option method=gear
.tran 50p {600n + 5*period}
.save v(out) i(vvin) i(vvdd) i(vload)

.control
run
let period = 100n
let t_avg = 700n
let t_end = t_avg + 4*period
let supply = -i(vvin) - i(vvdd)
let charge = (i(vload) + abs(i(vload)))/2
meas tran i_idle avg supply from=300n to=590n
meas tran i_run avg supply from=$&t_avg to=$&t_end
meas tran i_load avg charge from=$&t_avg to=$&t_end
let iidle_ua = 1e6*i_idle
let iavg_ua = 1e6*(i_run - i_load)
echo "iidle_ua = $&iidle_ua"
echo "iavg_ua = $&iavg_ua"
.endc
.end
