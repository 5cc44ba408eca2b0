bort ton over the sixteen trim codes, each pulse 600 ns after the last
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8
.include ../cells/bort.spice

* supplies and references as in the shared fixture, with the trim pins moved below
Vvin vin 0 {vin}
Vvdd vdd 0 {vdd}
Ibias vdd ibias 1u
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Vvref vref_src 0 {vref}
Rvref vref_src vref 1k
Ren en_src en 1k
Rtrig trig_src trig 1k
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k
Xdut vin vout vdd 0 en trig vref ibias t0 t1 t2 t3 out bort
Cload out 0 200f
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

* en rises as on a chip; the first trigger comes 3.3 us later, well after the hold-off
* (1.8 to 2.4 us at the three corners), then one every 600 ns
Ven en_src 0 pwl(0 0 100n 0 100.2n {vdd})
Vtrig trig_src 0 pulse(0 {vdd} 3.4u 200p 200p 5n 600n)

* a lead pulse at code 8, then codes 0 to 15 in turn, each set 300 ns before its trigger
.param tc=3.7u
Vt0 t0_src 0 pwl(0 0
+ {tc+0.6u} 0 {tc+0.6002u} {vdd} {tc+1.2u} {vdd} {tc+1.2002u} 0
+ {tc+1.8u} 0 {tc+1.8002u} {vdd} {tc+2.4u} {vdd} {tc+2.4002u} 0
+ {tc+3.0u} 0 {tc+3.0002u} {vdd} {tc+3.6u} {vdd} {tc+3.6002u} 0
+ {tc+4.2u} 0 {tc+4.2002u} {vdd} {tc+4.8u} {vdd} {tc+4.8002u} 0
+ {tc+5.4u} 0 {tc+5.4002u} {vdd} {tc+6.0u} {vdd} {tc+6.0002u} 0
+ {tc+6.6u} 0 {tc+6.6002u} {vdd} {tc+7.2u} {vdd} {tc+7.2002u} 0
+ {tc+7.8u} 0 {tc+7.8002u} {vdd} {tc+8.4u} {vdd} {tc+8.4002u} 0
+ {tc+9.0u} 0 {tc+9.0002u} {vdd})
Vt1 t1_src 0 pwl(0 0
+ {tc+1.2u} 0 {tc+1.2002u} {vdd} {tc+2.4u} {vdd} {tc+2.4002u} 0
+ {tc+3.6u} 0 {tc+3.6002u} {vdd} {tc+4.8u} {vdd} {tc+4.8002u} 0
+ {tc+6.0u} 0 {tc+6.0002u} {vdd} {tc+7.2u} {vdd} {tc+7.2002u} 0
+ {tc+8.4u} 0 {tc+8.4002u} {vdd})
Vt2 t2_src 0 pwl(0 0
+ {tc+2.4u} 0 {tc+2.4002u} {vdd} {tc+4.8u} {vdd} {tc+4.8002u} 0
+ {tc+7.2u} 0 {tc+7.2002u} {vdd})
Vt3 t3_src 0 pwl(0 {vdd} {tc} {vdd} {tc+0.0002u} 0 {tc+4.8u} 0 {tc+4.8002u} {vdd})

* the widths are differences of times near 10 us, so the step is held at 50 ps throughout
.tran 50p 13.1u 0 50p
.save v(out) v(trig) v(vin) v(vdd)

.control
run
let vhalf = v(vin)[0]/2
let vmid = v(vdd)[0]/2

* pulse k+2 is code k; each must start within 10 ns of its own trigger, so a dropped
* or extra pulse fails the run
let tons = vector(16)
let lag_max_ns = 0
let pulse = 1
while pulse <= 17
  meas tran t_trig when v(trig)=$&vmid rise=$&pulse
  meas tran t_up when v(out)=$&vhalf rise=$&pulse
  meas tran t_dn when v(out)=$&vhalf fall=$&pulse
  let lag_ns = 1e9*(t_up - t_trig)
  if lag_ns > lag_max_ns
    let lag_max_ns = lag_ns
  end
  if lag_ns < 0
    let lag_max_ns = 999
  end
  if pulse > 1
    let tons[pulse - 2] = t_dn - t_up
  end
  let pulse = pulse + 1
end
echo "info largest trigger to out rise $&lag_max_ns ns"

* the widths as a table of their own, out of the transient's time scale
setplot const
let tons = tran1.tons
let lag_max_ns = tran1.lag_max_ns
print tons

* range and steps about the centre of the array, midway between codes 7 and 8
let centre = (tons[7] + tons[8])/2
let range_down_pct = 100*(centre - tons[0])/centre
let range_up_pct = 100*(tons[15] - centre)/centre
let step_max_pct = 0
let code = 1
while code < 16
  let prev = code - 1
  let step = 100*abs(tons[code] - tons[prev])/centre
  if step > step_max_pct
    let step_max_pct = step
  end
  let code = code + 1
end

* no figures unless every pulse followed its own trigger
if lag_max_ns > 10
  echo "trim: a pulse does not follow its trigger"
else
  echo "range_down_pct = $&range_down_pct"
  echo "range_up_pct = $&range_up_pct"
  echo "step_max_pct = $&step_max_pct"
end
.endc
.end
