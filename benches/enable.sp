bort triggers soon after enable
.param vin=3.6 vout=1.2 vref=0.5 vdd=1.8
.include bort_fixture.sp
.include ../cells/bort.spice

* en low from the start, high at 200 ns, a trigger 100 ns later and every 500 ns after
Ven en_src 0 pwl(0 0 200n 0 200.2n {vdd})
Vtrig trig_src 0 pulse(0 {vdd} 300n 200p 200p 5n 500n)

.tran 100p 6.2u
.save v(trig) v(out) v(en) v(vin) v(vdd) v(vout_src)

.control
set wr_singlescale
set wr_vecnames
run
wrdata enable v(en) v(trig) v(out) v(vin) v(vdd) v(vout_src)
.endc
.end
