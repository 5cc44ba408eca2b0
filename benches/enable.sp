bort triggers soon after enable, and after short en glitches
.param vin=3.6 vout=1.2 vref=0.5 vdd=1.8
.include bort_fixture.sp
.include ../cells/bort.spice

* en low from the start and high at 200 ns, then low for 0.5, 1, 2, 4, 8 and 16 ns,
* returning at 3.45 us and every 3 us after
Ven en_src 0 pwl(0 0 200n 0 200.2n {vdd}
+ 3.4494u {vdd} 3.4496u 0 3.4499u 0 3.4501u {vdd}
+ 6.4489u {vdd} 6.4491u 0 6.4499u 0 6.4501u {vdd}
+ 9.4479u {vdd} 9.4481u 0 9.4499u 0 9.4501u {vdd}
+ 12.4459u {vdd} 12.4461u 0 12.4499u 0 12.4501u {vdd}
+ 15.4419u {vdd} 15.4421u 0 15.4499u 0 15.4501u {vdd}
+ 18.4339u {vdd} 18.4341u 0 18.4499u 0 18.4501u {vdd})

* a trigger every 500 ns from 300 ns, and 20, 100 and 400 ns after each glitch;
* the sources add in series, and no two are high together
Vtrig trig_src tr1 pulse(0 {vdd} 300n 200p 200p 5n 500n)
Vtrig20 tr1 tr2 pulse(0 {vdd} 3.47u 200p 200p 5n 3u)
Vtrig100 tr2 tr3 pulse(0 {vdd} 3.55u 200p 200p 5n 3u)
Vtrig400 tr3 0 pulse(0 {vdd} 3.85u 200p 200p 5n 3u)

* 400 ps steps keep each width within 0.25 % of a 200 ps run in half the time, 1 ns steps do not
.tran 200p 21.4u 0 400p
.save v(trig) v(out) v(en) v(vin) v(vdd) v(vout_src)

.control
set wr_singlescale
set wr_vecnames
run
wrdata enable v(en) v(trig) v(out) v(vin) v(vdd) v(vout_src)
.endc
.end
