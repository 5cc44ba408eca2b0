bort ton of a pulse triggered gap ns after the previous one ended, trim code 8
.param vin=1.7 vout=1.2 vref=0.5 vdd=1.8 gap=7
.include bort_fixture.sp
.include ../cells/bort.spice

Ven en_src 0 {vdd}
Vtrig trig_src 0 pwl(0 0 10n 0 10.2n {vdd} 15n {vdd} 15.2n 0)
* the gap in ns as a voltage, for the control block to read
Vgap gap_ns 0 {gap}

.save v(trig) v(out) v(vin) v(vdd) v(vout_src) v(gap_ns)

.control
* the first pulse alone gives the time it ends
op
let vh = v(vin)/2
let vd = v(vdd)
let dv = v(vin) - v(vout_src)
let gp = v(gap_ns)
let ts = 1n*ceil((30n + 1.2*55.5n/(v(vin) - v(vout_src)))/1n)
setplot const
let vhalf = op1.vh
let vdd_v = op1.vd
let vmid = vdd_v/2
let drop = op1.dv
let tstop = op1.ts
let gap = op1.gp
destroy all
tran 50p $&tstop
meas tran t_dn when v(out)=$&vhalf fall=1
setplot const
let t_end = tran1.t_dn
destroy all

* second trigger crossing vdd/2 at the first pulse's end plus gap,
* on a 10 ps grid, since an unaligned breakpoint near a time step stops the run at ff_hot
let t_a = 10p*ceil((t_end + gap*1n - 0.1n)/10p)
let t_b = t_a + 0.2n
let t_c = t_a + 5n
let t_d = t_a + 5.2n
let stop = 1n*ceil((t_a + 30n + 1.2*55.5n/drop)/1n)
alter @vtrig[pwl] = [ 0 0 10n 0 10.2n $&vdd_v 15n $&vdd_v 15.2n 0 $&t_a 0 $&t_b $&vdd_v $&t_c $&vdd_v $&t_d 0 ]
tran 50p $&stop
meas tran t_dn1 when v(out)=$&vhalf fall=1
meas tran t_trig2 when v(trig)=$&vmid rise=2
meas tran t_up1 when v(out)=$&vhalf rise=1
meas tran t_up2 when v(out)=$&vhalf rise=2
meas tran t_dn2 when v(out)=$&vhalf fall=2
let gap_ns = 1e9*(t_trig2 - t_dn1)
let width_first_ns = 1e9*(t_dn1 - t_up1)
let width_next_ns = 1e9*(t_dn2 - t_up2)
let first_err_pct = 100*(width_first_ns*1e-9*drop/55.5e-9 - 1)
let ton_err_pct = 100*(width_next_ns*1e-9*drop/55.5e-9 - 1)
echo "info trigger $&gap_ns ns after the first pulse ended"
echo "width_first_ns = $&width_first_ns"
echo "width_next_ns = $&width_next_ns"
echo "first_err_pct = $&first_err_pct"
echo "ton_err_pct = $&ton_err_pct"
.endc
.end
