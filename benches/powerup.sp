bort power-up with en tied to vdd
.param vin=2.4 vout=1.2 vref=0.5 vdd=1.8
.param tramp=10u tvref=5u
* vref and ibias steady (0), rising with vdd (1), or vref rising after vdd (2)
.param vreframp=0
.param vref0={vreframp == 0 ? vref : 0}
.param vref1={vreframp == 2 ? 0 : vref}
.param ibias0={vreframp == 1 ? 0 : 1u}
.param tstop={tramp + 3.5u + (vreframp == 2 ? tvref : 0)}

* vin steady, vdd ramped from 0, en on vdd through its pin resistance, a trigger every 500 ns
Vvin vin 0 {vin}
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})
Ibias vdd ibias pwl(0 {ibias0} {tramp} 1u)
Ren vdd en 1k
Vtrig trig_src 0 pulse(0 {vdd} 300n 200p 200p 5n 500n)
Rtrig trig_src trig 1k
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Vvref vref_src 0 pwl(0 {vref0} {tramp} {vref1} {tramp + tvref} {vref})
Rvref vref_src vref 1k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 vdd 1k

.include ../cells/bort.spice
Xdut vin vout vdd 0 en trig vref ibias t0 t1 t2 t3 out bort
Cload out 0 200f

* With the default trtol a 1 ns step let an edge move by a whole step, 2.2 % of a 46 ns pulse.
* trtol=1 refines the steps at the edges and reads within 0.06 ns of a 100 ps run.
.option trtol=1
.tran 1n {tstop}
.save v(trig) v(out) v(en) v(vin) v(vdd) v(vref) v(vout_src) v(xdut.xgen.x) v(xdut.vok) v(xdut.run)

.control
set wr_singlescale
set wr_vecnames
run
let vmid = v(vdd)[length(time)-1]/2
meas tran x_max max v(xdut.xgen.x)
meas tran t_ok when v(xdut.vok)=$&vmid rise=1
meas tran vdd_ok find v(vdd) at=t_ok
echo "powerup_x_v = $&x_max"
echo "powerup_vdd_ok_v = $&vdd_ok"
* named as the enable bench's table, so that scripts/enable.tcl reads both
wrdata enable v(en) v(trig) v(out) v(vin) v(vdd) v(vout_src)
.endc
.end
