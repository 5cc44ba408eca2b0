bort pulse 40 ns after the last one ended, against a lone pulse
.param vin=1.7 vout=1.2 vref=0.5 vdd=1.8
.include bort_fixture.sp
.include ../cells/bort.spice

Ven en_src 0 {vdd}
Vtrig trig_src 0 pwl(0 0 10n 0 10.2n {vdd} 15n {vdd} 15.2n 0)

.save v(trig) v(out) v(vin) v(vdd) v(vout_src)

.control
* lone pulse
op
let vh = v(vin)/2
let vd = v(vdd)
let ts = 1n*ceil((60n + 1.5*55.5n/(v(vin) - v(vout_src)))/1n)
setplot const
let vhalf = op1.vh
let vdd_v = op1.vd
let vmid = vdd_v/2
let tstop = op1.ts
destroy all
tran 50p $&tstop
meas tran t_trig when v(trig)=$&vmid rise=1
meas tran t_up when v(out)=$&vhalf rise=1
meas tran t_dn when v(out)=$&vhalf fall=1
setplot const
let lag = tran1.t_up - tran1.t_trig
let t_end = tran1.t_dn
let width_lone = tran1.t_dn - tran1.t_up
destroy all

* second trigger placed so that its pulse starts 40 ns after the first one ended
* on a 10 ps grid, since an unaligned breakpoint near a time step stops the run at ff_hot
let t_a = 10p*ceil((t_end + 40n - lag - 0.1n)/10p)
let t_b = t_a + 0.2n
let t_c = t_a + 5n
let t_d = t_a + 5.2n
let stop = 1n*ceil((t_end + 60n + 1.5*width_lone)/1n)
alter @vtrig[pwl] = [ 0 0 10n 0 10.2n $&vdd_v 15n $&vdd_v 15.2n 0 $&t_a 0 $&t_b $&vdd_v $&t_c $&vdd_v $&t_d 0 ]
tran 50p $&stop
meas tran t_up2 when v(out)=$&vhalf rise=2
meas tran t_dn2 when v(out)=$&vhalf fall=2
meas tran t_dn1 when v(out)=$&vhalf fall=1
let gap_ns = 1e9*(t_up2 - t_dn1)
let width_lone_ns = 1e9*const.width_lone
let width_next_ns = 1e9*(t_dn2 - t_up2)
let history_pct = 100*(width_next_ns/width_lone_ns - 1)
echo "info gap $&gap_ns ns"
echo "width_lone_ns = $&width_lone_ns"
echo "width_next_ns = $&width_next_ns"
echo "history_pct = $&history_pct"
.endc
.end
