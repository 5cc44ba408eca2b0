bort four triggers on the whole circuit
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8
.param period={vin < 2.5 ? 250n : 100n}
.include bort_fixture.sp
.include ../cells/bort.spice

Ven en_src 0 {vdd}
Vtrig trig_src 0 pulse(0 {vdd} 20n 200p 200p 5n {period})

.tran 50p {4*period}
.save v(trig) v(out) v(vin) v(vdd) v(vout_src)

.control
set wr_singlescale
set wr_vecnames
run
wrdata pulses.txt v(trig) v(out) v(vin) v(vdd) v(vout_src)
.endc
.end
