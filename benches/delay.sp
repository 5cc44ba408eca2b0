bort trigger to output delay and output levels
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8
.param tstop={60n + 1.5*55.5n/(vin-vout)}
.include bort_fixture.sp
.include ../cells/bort.spice

Ven en_src 0 {vdd}
Vtrig trig_src 0 pulse(0 {vdd} 10n 200p 200p 5n 10u)

.tran 50p {tstop}
.save v(out) v(vin) v(vdd) v(trig)

.control
run
let vhalf = v(vin)[0]/2
let vmid = v(vdd)[0]/2
meas tran t_trig when v(trig)=$&vmid rise=1
meas tran t_up when v(out)=$&vhalf rise=1
meas tran t_dn when v(out)=$&vhalf fall=1
let delay_ns = 1e9*(t_up - t_trig)
echo "delay_ns = $&delay_ns"

* levels once settled, 5 ns after each edge
let t_hi = t_up + 5n
let t_lo = t_dn + 5n
let t_end = t_dn + 40n
let t_hi_end = t_dn - 3n
meas tran v_hi min v(out) from=$&t_hi to=$&t_hi_end
meas tran v_lo max v(out) from=$&t_lo to=$&t_end
meas tran v_idle max v(out) from=0 to=t_trig
let out_high_mv = 1000*(v(vin)[0] - v_hi)
let out_low_mv = 1000*max(v_lo, v_idle)
echo "out_high_mv = $&out_high_mv"
echo "out_low_mv = $&out_low_mv"
.endc
.end
