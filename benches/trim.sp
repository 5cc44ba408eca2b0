bort ton over the sixteen trim codes
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8
.include bort_fixture.sp
.include ../cells/bort.spice

Ven en_src 0 {vdd}
Vtrig trig_src 0 pulse(0 {vdd} 10n 200p 200p 5n 10u)

.save v(out) v(vin) v(vdd) v(vout_src)

.control
op
let vd = v(vdd)
let vh = v(vin)/2
let ts = 1n*ceil((40n + 1.5*55.5n/(v(vin) - v(vout_src)))/1n)
setplot const
let vdd_v = op1.vd
let vhalf = op1.vh
let tstop = op1.ts
destroy op1
let tons = vector(16)
let code = 0
while code < 16
  let b0 = vdd_v*(code % 2)
  let b1 = vdd_v*(floor(code/2) % 2)
  let b2 = vdd_v*(floor(code/4) % 2)
  let b3 = vdd_v*(floor(code/8) % 2)
  alter vt0 dc = $&b0
  alter vt1 dc = $&b1
  alter vt2 dc = $&b2
  alter vt3 dc = $&b3
  tran 50p $&tstop
  meas tran t_up when v(out)=$&vhalf rise=1
  meas tran t_dn when v(out)=$&vhalf fall=1
  let tons[code] = t_dn - t_up
  setplot const
  destroy all
  let code = code + 1
end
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
echo "range_down_pct = $&range_down_pct"
echo "range_up_pct = $&range_up_pct"
echo "step_max_pct = $&step_max_pct"
.endc
.end
