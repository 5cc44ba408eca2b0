bort ton at -20, 27 and 85 C with the trim code held at 8
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8
.param tstop={40n + 1.6*55.5n/(vin-vout)}
.include bort_fixture.sp
.include ../cells/bort.spice

Ven en_src 0 {vdd}
Vtrig trig_src 0 pulse(0 {vdd} 10n 200p 200p 5n 10u)

.tran 20p {tstop}
.save v(out) v(vin)

* the deck sets its own temperatures, so the corner's is not used
.control
let temps = vector(3)
let temps[0] = -20
let temps[1] = 27
let temps[2] = 85
let widths = vector(3)
let case = 0
while case < 3
  let t_now = temps[case]
  option temp=$&t_now
  run
  let vhalf = v(vin)[0]/2
  meas tran t_up when v(out)=$&vhalf rise=1
  meas tran t_dn when v(out)=$&vhalf fall=1
  let width_ns = (t_dn - t_up)*1e9
  setplot const
  let widths[case] = tran1.width_ns
  echo "info ton at $&t_now C: $&tran1.width_ns ns"
  destroy all
  let case = case + 1
end
let cold_pct = 100*(widths[0]/widths[1] - 1)
let hot_pct = 100*(widths[2]/widths[1] - 1)
let ton_temp_pct = hot_pct
if abs(cold_pct) > abs(hot_pct)
  let ton_temp_pct = cold_pct
end
echo "ton_cold_pct = $&cold_pct"
echo "ton_hot_pct = $&hot_pct"
echo "ton_temp_pct = $&ton_temp_pct"
.endc
.end
