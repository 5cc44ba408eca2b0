bort triggers near the end of a pulse
.param vin=3.6 vout=1.2 vref=0.5 vdd=1.8
.include bort_fixture.sp
.include ../cells/bort.spice

Ven en_src 0 {vdd}
Vtrig trig_src 0 pwl(0 0 10n 0 10.2n {vdd} 12n {vdd} 12.2n 0)

.save v(trig) v(out) v(vin) v(vdd) v(vout_src)

.control
set wr_singlescale
set wr_vecnames

* lone pulse
op
let vd = v(vdd)
let vh = v(vin)/2
let ts = 1n*ceil((60n + 2*55.5n/(v(vin) - v(vout_src)))/1n)
setplot const
let vdd_v = op1.vd
let vhalf = op1.vh
let vmid = vdd_v/2
let tstop = op1.ts
destroy all
tran 50p $&tstop
meas tran t_trig when v(trig)=$&vmid rise=1
meas tran t_end when v(out)=$&vhalf fall=1
wrdata retrig_0 v(trig) v(out) v(vin) v(vdd) v(vout_src)
setplot const
let t_first = tran1.t_trig
let t_last = tran1.t_end
destroy all

* second trigger at the pulse end plus each offset
let offsets = vector(5)
let offsets[0] = -1.5n
let offsets[1] = -0.5n
let offsets[2] = 0.5n
let offsets[3] = 2n
let offsets[4] = 10n
let case = 0
while case < 5
  let t_a = t_last + offsets[case] - (t_first - 10n)
  let t_b = t_a + 0.2n
  let t_c = t_a + 2n
  let t_d = t_a + 2.2n
  let stop = 1n*ceil((t_last + offsets[case] + 1.5*(t_last - t_first) + 20n)/1n)
  alter @vtrig[pwl] = [ 0 0 10n 0 10.2n $&vdd_v 12n $&vdd_v 12.2n 0 $&t_a 0 $&t_b $&vdd_v $&t_c $&vdd_v $&t_d 0 ]
  tran 50p $&stop
  let file = case + 1
  set name = "retrig_$&file"
  wrdata $name v(trig) v(out) v(vin) v(vdd) v(vout_src)
  setplot const
  destroy all
  let case = case + 1
end
.endc
.end
