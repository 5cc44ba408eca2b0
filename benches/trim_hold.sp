bort trim code moved during a pulse
.param vin=3.6 vout=1.2 vref=0.5 vdd=1.8
.param ton_nom={55.5n/(vin - vout)}
.param period={max(100n, 2*ton_nom + 30n)}
.param move=1
.include ../cells/bort.spice

* supplies and references as in the shared fixture
Vvin vin 0 {vin}
Vvdd vdd 0 {vdd}
Ibias vdd ibias 1u
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Vvref vref_src 0 {vref}
Rvref vref_src vref 1k
Ren en_src en 1k
Rtrig trig_src trig 1k
Ven en_src 0 {vdd}
Vtrig trig_src 0 pulse(0 {vdd} 10n 200p 200p 5n {period})

* Code 8, moved to 0 halfway through the first pulse and to 15 halfway through
* the third, back to 8 between the second and third. move=0 keeps code 8.
.param t_down={10n + 2n + ton_nom/2}
.param t_back={10n + 1.5*period}
.param t_up={10n + 2*period + 2n + ton_nom/2}
Vt0 t0_src 0 pwl(0 0 {t_up} 0 {t_up + 200p} {move*vdd})
Vt1 t1_src 0 pwl(0 0 {t_up} 0 {t_up + 200p} {move*vdd})
Vt2 t2_src 0 pwl(0 0 {t_up} 0 {t_up + 200p} {move*vdd})
Vt3 t3_src 0 pwl(0 {vdd} {t_down} {vdd} {t_down + 200p} {(1 - move)*vdd} {t_back} {(1 - move)*vdd} {t_back + 200p} {vdd})
Rt0 t0_src t0 1k
Rt1 t1_src t1 1k
Rt2 t2_src t2 1k
Rt3 t3_src t3 1k

Xdut vin vout vdd 0 en trig vref ibias t0 t1 t2 t3 out bort
Cload out 0 200f

.ic v(xdut.q)=0 v(xdut.qb)={vdd}
.tran 50p {10n + 3*period + 3*ton_nom}
.save v(out) v(vin)

.control
* the same four pulses without the moves, then with them
foreach run 0 1
  alterparam move=$run
  reset
  run
  let half = v(vin)[0]/2
  meas tran up0 when v(out)=$&half rise=1
  meas tran dn0 when v(out)=$&half fall=1
  meas tran up1 when v(out)=$&half rise=2
  meas tran dn1 when v(out)=$&half fall=2
  meas tran up2 when v(out)=$&half rise=3
  meas tran dn2 when v(out)=$&half fall=3
  meas tran up3 when v(out)=$&half rise=4
  meas tran dn3 when v(out)=$&half fall=4
  let width = vector(4)
  let width[0] = dn0 - up0
  let width[1] = dn1 - up1
  let width[2] = dn2 - up2
  let width[3] = dn3 - up3
  if $run = 0
    set fixed = ( $&width )
  end
end

* results stay in the last run's plot, the first run's widths in a variable
let fixed = vector(4)
let fixed[0] = $fixed[1]
let fixed[1] = $fixed[2]
let fixed[2] = $fixed[3]
let fixed[3] = $fixed[4]
let change = 100*(width/fixed - 1)
let hold_down_pct = change[0]
let hold_up_pct = change[2]
let next_down_pct = change[1]
let next_up_pct = change[3]
echo "hold_change_pct = $&hold_down_pct"
echo "hold_change_pct = $&hold_up_pct"
echo "next_down_pct = $&next_down_pct"
echo "next_up_pct = $&next_up_pct"
let next_step_pct = -next_down_pct
if next_up_pct < next_step_pct
  let next_step_pct = next_up_pct
end
echo "next_step_pct = $&next_step_pct"
.endc
.end
