bort supply current by block, idle and retriggered
.param vin=3.6 vout=1.2 vref=0.5 vdd=1.8
.param period=100n

* supplies
Vvin vin 0 {vin}
Vvdd vdd 0 {vdd}
Ibias vdd ibias 1u

* references, trim code 8, enable and trigger through their pin resistance
Vvout vout_src 0 {vout}
Rvout vout_src vout 1k
Vvref vref_src 0 {vref}
Rvref vref_src vref 1k
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 vdd 1k
Ren vdd en 1k
Vtrig trig_src 0 pulse(0 {vdd} 600n 200p 200p 5n {period})
Rtrig trig_src trig 1k

* the top cell's wiring, each block on its own ammeters
Vgen_dd vdd dd_gen 0
Vgen_in vin in_gen 0
Vtrim_dd vdd dd_trim 0
Vramp_dd vdd dd_ramp 0
Vcomp_dd vdd dd_comp 0
Vctl_dd vdd dd_ctl 0
Vdrv_dd vdd dd_drv 0
Vdrv_in vin in_drv 0
Xgen in_gen vout dd_gen 0 run ibias ramp icomp bort_gen
Xtrim q t0 t1 t2 t3 tr0 tr1 tr2 tr3 dd_trim 0 bort_trim
Xramp ramp rst tr0 tr1 tr2 tr3 dd_ramp 0 bort_ramp
Xcomp ramp vref comp_en icomp trip dd_comp 0 bort_comp
Xctl trig en vref trip q qb comp_en rst run vok dd_ctl 0 bort_ctl
Xdrv q qb vok in_drv dd_drv 0 out bort_drv
Cramp ramp 0 3f
Cicomp icomp 0 2f
Ctrip trip 0 1f

* pre-driver load, its charge taken apart from the driver's own current
Cload out load 200f
Vload load 0 0

.ic v(q)=0 v(qb)={vdd}

* gear, as in the power bench
.option method=gear
.tran 50p {600n + 5*period}
.save i(vvin) i(vvdd) i(vload) i(vgen_dd) i(vgen_in) i(vtrim_dd) i(vramp_dd) i(vcomp_dd)
+ i(vctl_dd) i(vdrv_dd) i(vdrv_in)

.control
run
let period = 100n
let t_avg = 700n
let t_end = t_avg + 4*period
let charge = (i(vload) + abs(i(vload)))/2
meas tran load_run avg charge from=$&t_avg to=$&t_end
let load_ua = 1e6*load_run

foreach block gen_dd gen_in trim_dd ramp_dd comp_dd ctl_dd drv_dd drv_in
  meas tran idle avg i(v$block) from=300n to=590n
  meas tran busy avg i(v$block) from=$&t_avg to=$&t_end
  let idle_ua = 1e6*idle
  let run_ua = 1e6*busy
  echo "idle_ua_$block = $&idle_ua"
  echo "run_ua_$block = $&run_ua"
end
echo "load_ua = $&load_ua"
meas tran all_idle avg i(vvdd) from=300n to=590n
meas tran in_idle avg i(vvin) from=300n to=590n
meas tran all_run avg i(vvdd) from=$&t_avg to=$&t_end
meas tran in_run avg i(vvin) from=$&t_avg to=$&t_end
let iidle_ua = -1e6*(all_idle + in_idle)
let iavg_ua = -1e6*(all_run + in_run) - load_ua
echo "iidle_ua = $&iidle_ua"
echo "iavg_ua = $&iavg_ua"
.endc
.end
